* slicer_timing: settling and stillness of the SR latch output after the edge
* ==============================================================================
* slicer_timing.spice                 SR latch output timing on PRBS7 light
* ==============================================================================

.include ../spice/brurx_rx.spice
.include photodiode.spice
.include prbs7_bits.inc

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The smallest specified light gives the smallest slicer input and so the
* slowest decisions. phase is the one of channel_prbs.

.param vdd   = 1.2
.param ipp   = 8u
.param ibg   = 10u
.param phase = 0.875n

* ------------------------------------------------------------------------------
* Supply, reference and controls
* ------------------------------------------------------------------------------

vsupply   vdd 0       {vdd}
iref      vdd iref    20u
vtest     test_en 0   0
vtx       tx_bit 0    0

* ------------------------------------------------------------------------------
* Clock from 50 Ohm with 50 ps edges
* ------------------------------------------------------------------------------

vclock    clock_source 0 pulse(0 {vdd} {pattern_start+phase-25p} 50p 50p {unit_interval/2-50p} {unit_interval})
rclock    clock_source clk 50

* ------------------------------------------------------------------------------
* Light on the two diodes
* ------------------------------------------------------------------------------

blightp   lightp 0 v = ({ibg} + {ipp}/2*v(bit))/0.56
blightn   lightn 0 v = ({ibg} + {ipp}/2*(1-v(bit)))/0.56
xdiodep   inp 0 lightp photodiode
xdioden   inn 0 lightn photodiode

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

xrx       inp inn clk iref test_en tx_bit dout vdd 0 brurx_rx
cdout     dout 0 10f

.csparam stop_time = {pattern_stop}

.control
save v(xrx.q) v(xrx.clk_sample)
tran 2p $&stop_time
wrdata slicer_timing.dat v(xrx.q) v(xrx.clk_sample)
.endc

.end
