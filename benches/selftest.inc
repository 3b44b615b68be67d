* ==============================================================================
* selftest.inc                                       self-test loop, diodes dark
* ==============================================================================
* The channel's configuration and the drawn blocks' own share this bench body.
* The decks that include it supply the cells and the parameters.

* ------------------------------------------------------------------------------
* Supply, reference and controls
* ------------------------------------------------------------------------------
* test_en is high from the start unless enable_time is set, so the injector's
* sink is steered from the first edge and only rst_n starts the test.

vsupply   vdd 0           {vdd}
iref      vdd iref        20u
vtest     test_source 0   pwl(0 {enable_level} {enable_time+1p} {enable_level} {enable_time+51p} {vdd})
rtest     test_source test_en 50
vreset    reset_source 0  pwl(0 0 {release} 0 {release+50p} {vdd})
rreset    reset_source rst_n 50

* ------------------------------------------------------------------------------
* Clock from 50 Ohm with 50 ps edges
* ------------------------------------------------------------------------------

vclock    clock_source 0  pulse(0 {vdd} {unit_interval-25p} 50p 50p {unit_interval/2-50p} {unit_interval})
rclock    clock_source clk 50

* ------------------------------------------------------------------------------
* Diodes, dark unless dc_current is set
* ------------------------------------------------------------------------------

vlightp   lightp 0        {max(dc_current, 0)/0.56}
vlightn   lightn 0        {max(-dc_current, 0)/0.56}
xdiodep   inp 0 lightp    photodiode
xdioden   inn 0 lightn    photodiode

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

xrx       inp inn clk iref test_en tx_bit dout vdd 0 brurx_rx
cdout     dout 0          10f

* ------------------------------------------------------------------------------
* Self-test logic through d_cosim
* ------------------------------------------------------------------------------
* Every bridge states its delay, since XSPICE defaults to 1 ns, which would add
* a cycle to the loop. The clock is read at one threshold so that an edge
* never passes through the unknown state and clocks the logic twice. dout is
* unknown between 30% and 70% of the supply, and the checker counts an
* unknown bit as an error. d_cosim's own output delay stands for the delay of
* the dac bridges, which have none. An unknown output lands at half the
* supply, which reads as a failed pass and as a set error bit.

ain       [clk rst_n test_en]   [logic_clk logic_rst_n logic_test_en]   clock_bridge
arx       [dout]                [logic_rx_bit]                          data_bridge
alogic    [logic_clk logic_rst_n logic_test_en logic_rx_bit]
+         [logic_tx_bit logic_pass logic_error7 logic_error6 logic_error5 logic_error4
+          logic_error3 logic_error2 logic_error1 logic_error0]           selftest_logic
atx       [logic_tx_bit]        [tx_bit]                                output_bridge
aout      [logic_pass logic_error7 logic_error6 logic_error5 logic_error4
+          logic_error3 logic_error2 logic_error1 logic_error0]
+         [pass error7 error6 error5 error4 error3 error2 error1 error0]  output_bridge

.model clock_bridge   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay}
.model data_bridge    adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay={bridge_delay} fall_delay={bridge_delay}
.model output_bridge  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model selftest_logic d_cosim simulation="$ROOT/build/selftest/brurx_selftest_cosim.so" delay={bridge_delay}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.csparam stop_time = {stop_time}
.csparam read_time = {read_time}
.csparam supply    = {vdd}

.control
save v(pass) v(error7) v(error6) v(error5) v(error4) v(error3) v(error2) v(error1) v(error0)
+    v(xrx.lap) v(xrx.lan) v(xrx.clk_buf) v(xrx.tx_data) v(clk) v(dout) v(xrx.clk_sample)
tran 10p $&stop_time
meas tran pass_level   find v(pass)   at=$&read_time
meas tran error7_level find v(error7) at=$&read_time
meas tran error6_level find v(error6) at=$&read_time
meas tran error5_level find v(error5) at=$&read_time
meas tran error4_level find v(error4) at=$&read_time
meas tran error3_level find v(error3) at=$&read_time
meas tran error2_level find v(error2) at=$&read_time
meas tran error1_level find v(error1) at=$&read_time
meas tran error0_level find v(error0) at=$&read_time
let high   = 0.75*supply
let low    = 0.25*supply
let pass   = pass_level gt high
let errors = 128*(error7_level gt low) + 64*(error6_level gt low) + 32*(error5_level gt low)
+          + 16*(error4_level gt low) + 8*(error3_level gt low) + 4*(error2_level gt low)
+          + 2*(error1_level gt low) + (error0_level gt low)
echo "pass = $&pass"
echo "errors = $&errors"
wrdata selftest.dat v(xrx.lap) v(xrx.lan) v(xrx.clk_buf) v(xrx.tx_data) v(clk) v(dout) v(xrx.clk_sample)
.endc
