* ==============================================================================
* startup.inc                                      channel after the supply ramp
* ==============================================================================
* The channel's configuration and the drawn blocks' own share this bench body.
* The decks that include it supply the cells and the parameters.

* ------------------------------------------------------------------------------
* Supply ramp and reference
* ------------------------------------------------------------------------------
* The reference current ramps with the supply, as a reference fed from vdd
* would, so no node is driven before the supply exists.

vsource   supply 0     pwl(0 0 {ramp} {vdd})
rsource   supply vdd   2
iref      vdd iref     pwl(0 0 {ramp} 20u)
vtest     test_en 0    0
vtx       tx_bit 0     0

* ------------------------------------------------------------------------------
* Clock from 50 Ohm with 50 ps edges, running from the end of the ramp
* ------------------------------------------------------------------------------
* The settling time is counted from the first rising edge.

vclock    clock_source 0 pulse(0 {vdd} {ramp} 50p 50p 575p 1.25n)
rclock    clock_source clk 50

* ------------------------------------------------------------------------------
* Dark diodes and the channel
* ------------------------------------------------------------------------------

vlightp   lightp 0     0
vlightn   lightn 0     0
xdiodep   inp 0 lightp photodiode
xdioden   inn 0 lightn photodiode

xrx       inp inn clk iref test_en tx_bit dout vdd 0 brurx_rx
cdout     dout 0 10f

.control
option sparse
save v(xrx.tiap) v(xrx.tian) v(xrx.nbias) v(clk)
tran 10p 150n
wrdata startup.dat v(xrx.tiap) v(xrx.tian) v(xrx.nbias) v(clk)
.endc
