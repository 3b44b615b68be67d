* ==============================================================================
* channel_prbs.inc                                PRBS7 run of the whole channel
* ==============================================================================
* The channel's configuration and the drawn blocks' own share this bench body.
* The decks that include it supply the cells and the parameters.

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

.csparam stop_time  = {pattern_stop}
.csparam from_time  = {compare_start}
.csparam supply     = {vdd}
.csparam time_step  = {time_step}

.control
save v(dout) v(xrx.q) v(xrx.clk_buf) v(xrx.clk_sample) v(xrx.lap) v(xrx.lan) i(vsupply)
tran $&time_step $&stop_time
meas tran supply_current avg i(vsupply) from=$&from_time to=$&stop_time
let power = -supply_current*supply*1000
echo "power_mw = $&power"
wrdata channel_prbs.dat v(dout) v(xrx.q) v(xrx.clk_buf) v(xrx.clk_sample)
wrdata channel_prbs_la.dat v(xrx.lap)-v(xrx.lan) v(xrx.clk_sample)
.endc
