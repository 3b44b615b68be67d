* offset: input-referred current offset of the whole channel
* ==============================================================================
* offset.spice                        current offset of the clocked channel
* ==============================================================================

.include ../spice/brurx_rx.spice
.include photodiode.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* idiff is the dc differential photocurrent, rail p less rail n. The search
* keeps the mismatch of the run and moves idiff with alterparam and reset.

.param vdd    = 1.2
.param ibg    = 10u
.param idiff  = 0
.param period = 1.25n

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

vclock    clock_source 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
rclock    clock_source clk 50

* ------------------------------------------------------------------------------
* Light on the two diodes
* ------------------------------------------------------------------------------

blightp   lightp 0 v = ({ibg} + {idiff}/2)/0.56
blightn   lightn 0 v = ({ibg} - {idiff}/2)/0.56
xdiodep   inp 0 lightp photodiode
xdioden   inn 0 lightn photodiode

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

xrx       inp inn clk iref test_en tx_bit dout vdd 0 brurx_rx
cdout     dout 0 10f

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* The first rising edge decides at 0.65 ns, the second retimes that decision
* into dout, which is read at 2.4 ns. Ten halvings of a 20 uA range leave 20 nA.
* A result at either end of the range means the search did not bracket the
* flip, and no figure is printed.

.csparam supply   = {vdd}
.csparam stop     = {2*period-50p}
.csparam read     = {2*period-100p}

.control
save v(dout)
let low   = -10e-6
let high  = 10e-6
let step  = 0
while step < 10
  let middle = (low + high)/2
  alterparam idiff = $&middle
  reset
  tran 10p $&stop
  meas tran decision find v(dout) at=$&read
  setplot const
  if tran1.decision > supply/2
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset = (low + high)/2*1e6
if abs(offset) < 9.9
  echo "offset_ua = $&offset"
else
  echo "offset search did not bracket the flip: $&offset uA"
end
.endc

.end
