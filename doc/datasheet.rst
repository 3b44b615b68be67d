.. =============================================================================
.. datasheet.rst                      brurx receiver channel datasheet
.. =============================================================================

===============================================
brurx Dual-Rail Optical Receiver Channel
===============================================

1 Description
=============

brurx is one channel of a dual-rail optical receiver in IHP SG13G2 at 1.2 V.
Two photodiodes lit by complementary beams drive a pseudo-differential pair of
shunt-feedback inverter TIAs. Because the decision follows the difference of
the two photocurrents, background light common to both rails cancels. A pair
of NMOS sinks of 60 uA draws the same current from both TIA inputs and lifts
the TIA output common mode by about 0.2 V, so the first LA stage keeps its
tail in saturation at 1.08 V and -40 C. A dc-coupled two-stage LA drives a
StrongARM latch that resolves on the rising edge of the buffered clock,
delayed by a chain of eight kit inverters. The chain slows at the slow
corners as the front end does, so the self-test samples near the middle of
the injected data at every corner. A NAND SR latch holds the decision and a
kit flop retimes it on the next rising edge of the buffered clock.

In test mode an injector replaces the light with a current steered by the
PRBS7 bit of the self-test logic, brurx_selftest, which counts the errors of
the retimed decisions (Section 7). A real-number model of the channel,
brurx_model, serves chip simulations and takes its parameters from the
extracted blocks at each corner (Section 8). Every cell of the IP carries the
prefix brurx_, so its GDS, LEF and netlists never collide with a chip's own
cells.

2 Block diagram
===============

The channel is built from the blocks below. brurx_afe holds both TIAs and
the LA. brurx_afe, brurx_slicer, brurx_injector and brurx_bias are drawn in
Magic and extracted (Section 9). The channel top, brurx_rx, is SPICE, and the
clock buffer and the two flops are kit cells.

.. code-block:: text

    light_p ->|PD|--inp--+--[brurx_tia]--tiap--+                 +--[brurx_slicer]--q--[flop]--> dout
                         |  (sink)             +--[brurx_la]-----+       ^               ^
    light_n ->|PD|--inn--+--[brurx_tia]--tian--+                     clk_sample        clk_buf
                         |                                               ^               ^
              [brurx_injector]<--tx_data--[flop]<-- tx_bit     clk -->[clock buffer and delay]
                     ^ nbias
    iref -->[brurx_bias]-+--> sinks, LA tails, injector    [brurx_selftest] --> test_pass,
                                                                               test_errors[7:0]

2.1 Blocks
----------

The main devices and their currents at typical are listed below. The
inverter current was read from the operating point of the tia_ac run at tt on
the schematic, and the other currents are the mirror ratios from the 20 uA
reference.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Operating point
   * - brurx_tia
     - inverter of 12 um / 0.13 um NMOS (8 fingers) and 36 um / 0.13 um PMOS
       (8 fingers), rppd Rf of 3.7 kOhm at 1 um by 14.0 um, sink of twelve
       strings of two 2 um / 1 um units in series
     - 0.39 mA in the inverter, 60 uA in the sink
   * - brurx_la
     - stage 1 pair 50 um / 0.35 um (8 fingers) with 850 Ohm loads, stage 2 pair
       28 um / 0.25 um (8 fingers) with 2.7 kOhm loads
     - tails of 600 uA and 300 uA
   * - brurx_slicer
     - StrongARM latch with an 8 um / 0.25 um input pair (8 fingers), two
       buffers on each latch node (the first of 2.1 um and 1.4 um, the second
       of 1.5 um), NAND SR latch
     - dynamic
   * - brurx_injector
     - sink of 1.58 um / 1 um, three steering switches of 2 um / 0.13 um
       (2 fingers each)
     - 8 uA
   * - brurx_bias
     - diode of 4 um / 1 um (2 fingers), 1.3 kOhm rppd filter on nbias
     - 20 uA

3 Ports
=======

The channel top, brurx_rx, has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - analog in
     - photodiode cathodes of rail p and rail n
   * - clk
     - in
     - bench clock, 800 MHz, rising edge samples
   * - iref
     - analog in
     - reference current of 20 uA from vdd
   * - test_en
     - in
     - high selects the injected test current
   * - tx_bit
     - in
     - PRBS7 bit from the self-test logic, retimed inside
   * - dout
     - out
     - retimed decision, high when rail p carries more light
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V

The self-test logic, brurx_selftest, has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the channel's clock
   * - rst_n
     - in
     - asynchronous reset, released through two flops
   * - test_en
     - in
     - low holds the logic in reset
   * - rx_bit
     - in
     - dout of the channel
   * - tx_bit
     - out
     - PRBS7 x^7 + x^6 + 1 from seed 1111111
   * - test_pass
     - out
     - high after 127 compared bits with no error and 64 ones
   * - test_errors[7:0]
     - out
     - saturating error count, 255 when no latency locks

The model of Section 8, brurx_model, has the ports of brurx_rx. The table
below gives the ports whose type differs.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - inp, inn
     - real, A
     - photocurrent of rail p and rail n, drawn out of the TIA input
   * - iref
     - real, A
     - reference current, 20 uA
   * - vdd, vss
     - real, V
     - supply, 1.08 V to 1.32 V between them

4 Operating conditions
======================

The channel is specified and signed off over the conditions below. The
photodiode is the bench model of the specification, a 30 um by 30 um
graded-junction N+N/P diode with 37 fF of array wiring, 100 fF per input.

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - reference current iref
     -
     - 20
     -
     - uA
   * - clock frequency
     -
     - 800
     -
     - MHz
   * - differential photocurrent, peak to peak
     - 8
     - 20
     -
     - uA
   * - background photocurrent on each rail
     - 0
     - 10
     - 20
     - uA
   * - capacitance on each input, diode and wiring
     -
     - 100
     -
     - fF

The four corners of the sign-off are tt (1.2 V, 27 C, typical devices and
passives), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C), both with slow
devices and high resistors and capacitors, and ff_cold (1.32 V, -40 C) with
fast devices and low passives. The other crossings of the ranges are in
Section 11.

5 Electrical characteristics
============================

The figures of this section have not been renewed for the drawn blocks of
this release, whose run the README gives. Every figure of this section comes
from one run of .ci/run on a clean clone of commit 9e57781, whose `make test` runs `signoff run signoff/brurx.toml`.
The commits after it change documents, records and the defaults of the
model. The core afe is simulated from the netlist that Magic
extracts from its drawn layout, with capacitance only, and bias, injector
and slicer from their schematics. The minimum and maximum are taken over the
four corners of Section 4 where the row runs at every corner, and the typical
figure is that at tt. The source column says whether the figure comes from
the transistors with the extracted afe, from the model or from the RTL. The
table below gives the rows of the specification.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Run
   * - PRBS7 errors, 20 uA pp, 10 uA background
     - 0
     - 0
     - 0
     - bits
     - 0
     - extracted afe
     - channel_prbs
   * - PRBS7 errors, 20 uA pp, background 0 and 20 uA, tt
     - 0
     - 0
     - 0
     - bits
     - 0
     - extracted afe
     - channel_prbs
   * - PRBS7 errors, 8 uA pp, background 0 and 10 uA, tt
     - 0
     - 0
     - 0
     - bits
     - 0
     - extracted afe
     - channel_prbs
   * - supply power, 800 Mb/s, 20 uA pp, tt
     -
     - 2.35
     -
     - mW
     - 8 max
     - extracted afe
     - channel_prbs
   * - differential transimpedance
     - 69.54 (ff_cold)
     - 70.34
     - 71.00 (ss_hot)
     - dBOhm
     - 68 min
     - extracted afe
     - tia_ac
   * - -3 dB bandwidth, 100 fF per input
     - 609 (ss_cold)
     - 1120
     - 1342 (ff_cold)
     - MHz
     - 500 min
     - extracted afe
     - tia_ac
   * - input noise, 1 MHz to 1.2 GHz
     - 0.189 (tt)
     - 0.189
     - 0.196 (ss_hot)
     - uA rms
     - 0.8 max
     - extracted afe, .noise
     - tia_ac
   * - TIA loop phase margin
     - 66.2 (ss_cold)
     - 69.2
     - 73.2 (ff_cold)
     - deg
     - 45 min
     - extracted afe
     - tia_stb
   * - start-up after the supply ramp
     - 56.25 (ff_cold)
     - 66.25
     - 81.25 (ss_hot)
     - ns
     - 100 max
     - extracted afe
     - startup
   * - input offset sigma, 30 samples, tt
     -
     - 0.956
     -
     - uA
     - 2.5 max
     - extracted afe
     - offset
   * - self-test pass, diodes dark
     - 1
     - 1
     - 1
     -
     - 1
     - extracted afe and RTL
     - selftest
   * - self-test errors, diodes dark
     - 0
     - 0
     - 0
     - bits
     - 0
     - extracted afe and RTL
     - selftest
   * - injected test current (stretch)
     - 14.79 (ss_cold)
     - 16.26
     - 17.15 (ff_cold)
     - uA pp
     - 14.4 to 17.6
     - extracted afe
     - injector
   * - transimpedance on the model
     - 69.57 (ff_cold)
     - 70.38
     - 71.05 (ss_hot)
     - dBOhm
     - 68 min
     - model
     - model
   * - model less the transistors
     - 0.028 (ff_cold)
     - 0.037
     - 0.086 (ss_cold)
     - dB
     - -1 to 1
     - model and extracted afe
     - model
   * - PRBS7 errors at 1.25 Gb/s, 20 uA pp, tt (stretch)
     -
     - 0
     -
     - bits
     - 0
     - model
     - model

The input noise is an estimate from .noise, since ngspice has no periodic
noise analysis, and the specification asks for it at tt and ss_hot. The
offset is the sigma of 30 fixed-seed samples of mismatch at tt. It read
1.314 uA with Rf at 13.6 um, a change that the design alone does not explain
(design failures, Section 1.10). make mismatch runs channel_prbs at 8 uA pp and
10 uA of background at tt over ten fixed seeds of mismatch, outside CI. On
the core of this release no seed had an error, as doc/mismatch.txt records.

The self-test logic is judged in Icarus and through the kit's OpenROAD flow,
in the same run. The table below gives its rows.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Figure
     - Unit
     - Limit
     - Source
     - Run
   * - self-test logic bench failures
     - 0
     -
     - 0 max
     - RTL
     - logic
   * - unknown outputs after reset
     - 0
     -
     - 0 max
     - RTL
     - logic
   * - routing violations
     - 0
     -
     - 0 max
     - routed logic
     - flow
   * - worst setup slack, 5 % derate
     - 0.0401
     - ns
     - 0 min
     - routed logic
     - flow
   * - worst hold slack, 5 % derate
     - 0.060
     - ns
     - 0 min
     - routed logic
     - flow

The project adds rows of its own for the design targets of the plan, in the
same run. All are on the extracted afe. The rows named full overlap set
pre_layout = 1 on every extracted device (Section 9). The slicer is not
drawn yet, so its schematic, which carries the full overlap already, stands
for it. The wiring rows hold the budgets of the layout, and four of them
are open in signoff/pending. The table below gives them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Target
     - Run
   * - TIA -3 dB bandwidth, full overlap on every block
     - 524 (ss_cold)
     - 948
     - 1124 (ff_cold)
     - MHz
     - 500 min
     - tia_full_overlap
   * - LA stage-1 tail Vds - Vdsat, dark
     - 95.0 (ss_cold)
     - 214.3
     - 318.3 (ff_cold)
     - mV
     - 50 min
     - la_headroom
   * - LA stage-2 tail Vds - Vdsat, dark
     - 114.2 (ss_hot)
     - 294.2
     - 463.3 (ff_cold)
     - mV
     - 100 min
     - la_headroom
   * - SR latch output settled after the slicer's edge, 8 uA pp
     - 138 (ff_cold)
     - 216
     - 363 (ss_hot)
     - ps
     - 450 max
     - channel_prbs
   * - dout flop setup margin, 8 uA pp
     - 0.327 (ss_hot)
     - 0.690
     - 0.881 (ff_cold)
     - ns
     - 0.2 min
     - channel_prbs
   * - dout flop hold margin, 8 uA pp
     - 0.309 (ff_cold)
     - 0.473
     - 0.771 (ss_hot)
     - ns
     - 0.05 min
     - channel_prbs
   * - SR latch settled, full overlap on the slicer
     - 148 (ff_cold)
     - 229
     - 382 (ss_hot)
     - ps
     - 450 max
     - slicer_full_overlap
   * - dout flop setup margin, full overlap on the slicer
     - 0.307 (ss_hot)
     - 0.676
     - 0.872 (ff_cold)
     - ns
     - 0.2 min
     - slicer_full_overlap
   * - sample position in the injected data
     - 0.322 (ff_cold)
     - 0.370
     - 0.437 (ss_hot)
     - UI
     - 0.3 min
     - selftest
   * - LA zero crossing to the next sampling edge
     - 0.489 (ss_cold)
     - 0.561
     - 0.621 (ss_hot)
     - UI
     - 0.1 min
     - channel_prbs
   * - sampling edge to the next LA zero crossing
     - 0.379 (ss_hot)
     - 0.438
     - 0.486 (ss_cold)
     - UI
     - 0.1 min
     - channel_prbs
   * - wiring of inp, extracted
     -
     - 13.59
     -
     - fF
     - 8 max, open
     - wiring
   * - wiring of inn, extracted
     -
     - 15.35
     -
     - fF
     - 8 max, open
     - wiring
   * - wiring of tiap, extracted
     -
     - 9.85
     -
     - fF
     - 10 max
     - wiring
   * - wiring of tian, extracted
     -
     - 10.27
     -
     - fF
     - 10 max, open
     - wiring
   * - coupling from inp to inn, extracted
     -
     - 1.32
     -
     - fF
     - 1 max, open
     - wiring

6 Timing
========

clk is the bench clock of 800 MHz, and its rising edge is the reference of
every delay. The slicer samples on the buffered clock delayed by eight kit
inverters. dout carries the decision of the previous rising edge and
changes shortly after the next one, so a receiver of dout takes it on the
rising edge after that. tx_bit is retimed by a kit flop on the rising edge
before it steers the injector. The table below gives the delays from the
clk pin, measured by the selftest bench in the same run, with the channel's
own clock buffer, slicer and flops.

.. list-table::
   :header-rows: 1

   * - Delay from clk
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - clk to the buffered clock, median
     - 71
     - 106
     - 107
     - 52
     - ps
   * - clk to the slicer's clock, median
     - 321
     - 502
     - 503
     - 218
     - ps
   * - clk to the injected data, median
     - 229
     - 357
     - 364
     - 155
     - ps
   * - clk to a change of dout, least
     - 244
     - 384
     - 387
     - 168
     - ps
   * - clk to a change of dout, most
     - 253
     - 394
     - 401
     - 171
     - ps

channel_prbs measures the dout flop's setup and hold margins from the
buffered clock, against the requirement of the kit's Liberty of the corner
at the slews that q and the clock have at each edge. ss_cold has no Liberty
of its own and takes the larger of the slow and typical requirements. In the
same run at 8 uA pp the least setup margin is 0.327 ns at ss_hot, against a
setup of 0.195 ns at a q slew of 37.7 ps, and the least hold margin is
0.309 ns at ff_cold. At ff_cold the slews of q and of the clock lie just
below the first entry of the fast Liberty's tables, so the tables are
extended there, as the notes of those runs say.

7 Test mode
===========

With test_en high the injector steers a mirrored current of 8 uA to one TIA
input or the other by the retimed bit of brurx_selftest, a differential
current of 16 uA pp, and the diodes stay dark. Outside test mode the same
sink is steered to a dump at vdd, so the bias sees no step when the test
starts.

After test_en rises and rst_n is released through two flops, the checker
waits 16 cycles and then locks to the loop latency of 1 to 6 cycles at which
16 received bits match the delayed generator sequence. A stuck or inverted
channel never locks and reads 255. Each compare uses ===, so an unknown bit
counts as an error. The error bit is registered before the 8-bit counter.
The received bit, the match flags and the expected bit are registered for
timing at 800 MHz on the slow cells, so the lock and the first compare come
a few cycles later than the plan gives. The counts of the windows are LFSR
counts, and test_errors is an 8-bit binary count.

The pass rule of a die is given below.

.. list-table::
   :header-rows: 1

   * - Output
     - Pass
     - Meaning
   * - test_pass
     - 1
     - 127 bits compared since lock with no error, and 64 ones in the
       reference window
   * - test_errors[7:0]
     - 0
     - errors since lock, saturating at 255, and 255 when no latency locks

test_pass cannot rise earlier than 161 cycles after test_en rises, the two
release flops, the 16-cycle hold-off, at least 16 cycles of lock and 127
compared bits. The logic benches read the outputs 420 cycles after test_en
rises. The selftest bench runs the whole channel in transistors with the
logic through d_cosim, as a library that ngspice's vlnggen compiles with
Verilator, and passes with no error at every corner (Section 5).

8 Channel model
===============

brurx_model (rtl/brurx_model.sv) is a real-number model of the channel in
SystemVerilog for chip simulations. It is not for synthesis and runs in
Icarus Verilog with -g2012. Its ports are those of brurx_rx, with the two
photocurrents, iref, vdd and vss as reals in A and V. Each rail's TIA has
the low-frequency transimpedance Zt = Rf (1 - 1/(gm Rf)) a/(1+a) with a =
gm/go, behind a second-order section of unit gain with the natural frequency
TIA_FREQUENCY and the quality TIA_QUALITY. The LA limits as LA_LIMIT
tanh(LA_GAIN v / LA_LIMIT) ahead of its own pole at LA_BANDWIDTH. The slicer
decides CLOCK_TO_SAMPLE after each rising clock edge on the LA output plus a
seeded Gaussian input noise of NOISE_CURRENT rms, which is drawn once a
decision and referred to the LA output by the small-signal gain.
OFFSET_CURRENT adds an input offset. The decision is held and taken to dout
CLOCK_TO_OUTPUT after the next rising edge, as the SR latch and the dout
flop do. tx_bit is retimed on the rising edge and, in test mode, steers
INJECTOR_CURRENT / 2 to the rail of the bit. Without iref, with the supply
out of range or with an unknown test current, the decision is unknown.

8.1 Parameters
--------------

The model bench (model, a command bench of `signoff run signoff/brurx.toml`)
simulates the four extracted blocks at its corner. Port-level DC and noise
runs give Rf, gm, go and the noise, with each rail's admittance read with
the other rail in antiphase (design failures, Section 6.1), and no device is
probed by name. The TIA's second-order section is fitted by least squares to
an AC run of the blocks with pre_layout = 1 on every extracted device, the
full-overlap bound of Section 9.3, with the diode's carrier pole divided
out, and the LA's gain and bandwidth are read on the same bound. A short
transient of the clock buffer, the delay chain and the slicer times
CLOCK_TO_SAMPLE as the instant at which a sign change of the slicer's input
is decided either way. The table below gives the parameters of each corner
from the runs of make model-corners on the code of this release. The
defaults of brurx_model are the tt figures of an earlier run on the core
before its redraw, so a chip simulation sets every parameter of its corner
from this table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - Rf, each rail
     - 3666.8
     - 4101.1
     - 3993.0
     - 3280.6
     - Ohm
   * - gm, each rail
     - 6.384
     - 3.423
     - 1.734
     - 11.681
     - mS
   * - go, each rail
     - 414.6
     - 245.2
     - 97.5
     - 743.5
     - uS
   * - TIA_FREQUENCY, fitted on the bound
     - 975.5
     - 677.9
     - 466.4
     - 1375.9
     - MHz
   * - TIA_QUALITY, fitted on the bound
     - 0.732
     - 0.790
     - 0.805
     - 0.657
     - 
   * - LA_GAIN, on the bound
     - 11.81
     - 8.51
     - 17.30
     - 14.61
     - 
   * - LA_BANDWIDTH, on the bound
     - 838.6
     - 817.5
     - 712.1
     - 864.7
     - MHz
   * - LA_LIMIT
     - 0.778
     - 0.761
     - 0.796
     - 0.762
     - V
   * - NOISE_CURRENT
     - 0.188
     - 0.195
     - 0.148
     - 0.174
     - uA rms
   * - INJECTOR_CURRENT
     - 16.25
     - 15.57
     - 14.73
     - 17.17
     - uA
   * - clk to clk_sample
     - 323.6
     - 504.3
     - 505.8
     - 220.5
     - ps
   * - CLOCK_TO_SAMPLE, clk to the decision instant
     - 384.5
     - 620.0
     - 642.9
     - 257.5
     - ps

8.2 Agreement with the transistors
----------------------------------

The model bench runs brurx_model in Icarus on a 1 uA pp sine of light at 10
MHz and measures its transimpedance from the model's own TIA output, and
finds its -3 dB bandwidth by a sine search in Icarus. It subtracts the
transistors' figures of the same corner, from an AC run on the extracted
blocks for the transimpedance and on the full-overlap bound for the
bandwidth. It then runs the whole channel on the bound and the model on a
36-bit pattern that holds PRBS7's worst runs (seven ones then a lone zero,
and the reverse) at 8 uA pp, and compares the TIA's differential output at
each one's decision instant, the transistors' at clk_sample and the model's
at CLOCK_TO_SAMPLE, as a percentage of the transistors' swing. The model's
figures are simulated from its parameters, not copied from the transistor
figures. The table below gives them at each corner, from the same runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - model transimpedance, model.zt_db
     - 70.360
     - 71.016
     - 70.197
     - 69.553
     - dBOhm
   * - transistor transimpedance
     - 70.322
     - 70.960
     - 70.105
     - 69.525
     - dBOhm
   * - model less transistors, model.zt_diff_db
     - 0.038
     - 0.055
     - 0.093
     - 0.029
     - dB
   * - model -3 dB bandwidth
     - 927.8
     - 717.0
     - 510.9
     - 1095.3
     - MHz
   * - transistors' -3 dB bandwidth on the bound
     - 932.5
     - 714.4
     - 504.9
     - 1111.4
     - MHz
   * - model less transistors, model.bw_diff_pct
     - -0.51
     - 0.37
     - 1.19
     - -1.44
     - %
   * - TIA output at each one's instant, model.eye_diff_pct
     - 1.10
     - 14.93
     - 9.14
     - 0.25
     - % of swing
   * - TIA output at one instant, model.eye_decision_diff_pct
     - 1.86
     - 1.09
     - 1.19
     - 3.18
     - % of swing
   * - PRBS7 errors at 1.25 Gb/s, 20 uA pp
     - 0
     - 0
     - 0
     - 0
     - bits

model_eye_agreement misses its 10 % at ss_hot. The slicer decides 116 ps
after clk_sample there, late in a lone bit, where the TIA output is already
moving, and read at that one instant the model and the transistors differ by
1.09 % (design failures, Section 6.5). The row is open in signoff/pending.

The planted fault feedback_resistor halves the one Rf length constant of the
layout script and the schematic, so both rails change. signoff rebuilds the
layout and the netlists with it. In the faults check of the same make test
run, the model transimpedance read 63.89 dBOhm to 65.36 dBOhm, so model_zt
failed at all four corners. A `signoff sim` of the model bench at the four
corners on a copy of the project with the patch applied read Rf of 1804 Ohm
to 2241 Ohm on each rail.

8.3 Use in a chip simulation
----------------------------

A chip simulation instantiates brurx_model in place of brurx_rx and sets the
parameters of its corner from the table of Section 8.1, and CLOCK_TO_OUTPUT
and CLOCK_TO_TEST from the table of Section 6 (the dout delay and the
injected data). STEP is the time step of the model, 5 ps by default.
NOISE_SEED sets the noise draws, and OFFSET_CURRENT an offset for a given
die, with a sigma of 0.96 uA from Section 5. The example below shows an
instance at ss_cold with the TIA, LA and sampling parameters of that corner.

.. code-block:: systemverilog

    brurx_model #(
        .TIA_FREQUENCY   (466.4e6),
        .TIA_QUALITY     (0.805),
        .LA_GAIN         (17.30),
        .LA_BANDWIDTH    (712.1e6),
        .CLOCK_TO_SAMPLE (642.9e-12),
        .OFFSET_CURRENT  (1.0e-6),
        .NOISE_SEED      (7)
    ) channel (
        .inp (photocurrent_p), .inn (photocurrent_n), .clk (clk), .iref (20e-6),
        .test_en (test_en), .tx_bit (tx_bit), .dout (dout), .vdd (1.08), .vss (0.0)
    );

The self-test logic's bench closes the loop around the model
(tests/logic/brurx_loop_tb.sv). brurx_selftest drives the model's injector
and checks its retimed bit. The loop passes at the model's own latency of 3
cycles and with 1 to 3 more cycles of wiring, and never passes one cycle
past the latencies it searches. It passes with 1 uA of differential light of
each sign and with 4 uA on one rail. Light of 20 uA on one rail, an inverted
dout and a missing iref read 255 errors and never pass, and a pulse of light
after a pass drops it. logic_bench counts the failures of this bench and of
the bench of the logic alone.

8.4 Long runs and bathtub
-------------------------

make long-prbs runs the model bench at every corner and then 10^6 bits of
PRBS7 at 800 Mb/s on brurx_model, at 8 uA and 20 uA pp of differential
current with 10 uA of background on each rail, the noise of each corner and
a stated offset of 3.0 uA, about three sigma of the extracted offset. Each
rail carries ibg + (ipp/2) b, as in every transistor bench. The clock rises
0.875 ns after each bit starts, as in channel_prbs, and the model decides
its CLOCK_TO_SAMPLE later (Section 8.1). doc/long_prbs.txt records the runs
on the blocks of this release. The table below gives their errors.

.. list-table::
   :header-rows: 1

   * - Corner
     - 8 uA pp
     - 20 uA pp
   * - tt
     - 0 errors in 999980 bits
     - 0 errors in 999980 bits
   * - ss_hot
     - 113 errors in 999980 bits
     - 0 errors in 999980 bits
   * - ss_cold
     - 0 errors in 999980 bits
     - 0 errors in 999980 bits
   * - ff_cold
     - 0 errors in 999980 bits
     - 0 errors in 999980 bits

At 8 uA pp the decision sees 4 uA either way, and the offset of 3.0 uA,
which favours ones, leaves 1 uA for the zeros. At ss_hot the model decides
116 ps after clk_sample, the latest of the four corners, and the noise of
that corner is the largest. The errors are recorded as they are, and their
bit patterns were not counted. The transistor rows at 8 uA pp, without an
offset, have no error at any corner.

make bathtub runs 10^5 bits at each point, with the same noise and offset,
against the differential photocurrent at the nominal sampling instant, the
channel's own, and against the sampling phase at 8 uA pp. doc/bathtub.txt
records every point. The table below gives the least current with no error
at it and above it, and the phases with no error at 8 uA pp.

.. list-table::
   :header-rows: 1

   * - Corner
     - No error from
     - Phases with no error, 8 uA pp
   * - tt
     - 8 uA pp
     - -0.20 to +0.10 UI
   * - ss_hot
     - 10 uA pp
     - none
   * - ss_cold
     - 8 uA pp
     - -0.15 to +0.00 UI
   * - ff_cold
     - 8 uA pp
     - -0.15 to +0.20 UI

With the stated offset of 3.0 uA the model receives 8 uA pp with no error in
the 10^5 bits of a point at tt, ss_cold and ff_cold at the channel's own
sampling instant, and needs 10 uA pp at ss_hot. channel_prbs at 8 uA pp,
without an offset, had no error at any corner in the run of the README.

9 Drawn blocks
==============

The four analog blocks are drawn by short Magic Tcl scripts with Magic's
generators for the kit's own devices: layout/afe.tcl, layout/slicer.tcl,
layout/injector.tcl and layout/bias.tcl, which share the painting procedures
of layout/paint.tcl. make layout writes each block's GDS and LEF into
build/layout. Each block passes the kit's KLayout DRC deck with no error,
matches its schematic in LVS and has its own sign-off configuration of kind
analog, and every bench of the channel simulates the netlists that Magic
extracts from them, with capacitance only. The picture below is rendered
from the built GDS by make layout-png, with brurx_afe, brurx_slicer,
brurx_injector and brurx_bias from left to right.

.. image:: layout.png

The table below gives the size of each block, from the LEF check and the
area figure of its own `signoff run`.

.. list-table::
   :header-rows: 1

   * - Block
     - Width by height
     - Area
     - Locked row of its configuration
   * - brurx_afe
     - 59.64 um by 61.21 um
     - 3650.6 um2
     - afe_zt, transimpedance of the drawn core
   * - brurx_slicer
     - 18.40 um by 21.65 um
     - 398.4 um2
     - slicer_ber_8u, PRBS7 errors at 8 uA pp, tt
   * - brurx_injector
     - 16.10 um by 9.40 um
     - 151.3 um2
     - injector_selftest, self-test pass at every corner
   * - brurx_bias
     - 9.12 um by 7.81 um
     - 71.2 um2
     - bias_startup, settling after the supply ramp

9.1 Floorplan and matching
--------------------------

brurx_afe is mirrored about a vertical axis, with nbias on the axis. The TIA
NMOS and PMOS rows, the LA stage-1 pair and the LA stage-2 pair are each one
device on one continuous diffusion, in pairs of fingers that share a drain
strip, with shared source strips and two dummy fingers at each end. The pairs
follow the order A B B A B A A B. This order is point-symmetric, so both rails
share one centroid and see the same distances to the diffusion ends. The
kit's models carry no diffusion-length terms, so no simulation shows that
stress, and the table below gives each rail's mean of 1/SA + 1/SB over its
fingers (SA and SB the distances from a finger to the two ends of its
diffusion), which the wiring bench prints from the drawn rows, beside those
of the core before it was redrawn. The sink strings sit in two mirrored
blocks beside the TIA rows, and both TIA inputs run on Metal2 tracks between
the PMOS and NMOS rows that swap places at the axis, so they carry the same
capacitance.

.. list-table::
   :header-rows: 1

   * - Row
     - Rail p
     - Rail n
     - Before, rail p and rail n
   * - TIA PMOS, 8 fingers a rail
     - 0.5191 per um
     - 0.5191 per um
     - 0.8467 and 0.4579 per um
   * - TIA NMOS, 8 fingers a rail
     - 0.5191 per um
     - 0.5191 per um
     - 1.197 and 0.798 per um, 4 fingers a rail
   * - LA stage-1 pair, 8 fingers a rail
     - 0.3771 per um
     - 0.3771 per um
     - 0.328 and 0.640 per um
   * - LA stage-2 pair, 8 fingers a rail
     - 0.4306 per um
     - 0.4306 per um
     - two mirrored devices
   * - slicer input pair, 8 fingers a rail
     - 0.4306 per um
     - 0.4306 per um
     - not drawn

brurx_slicer has the StrongARM latch below its vdd strap and the SR latch
with its buffers above it, each half mirrored about the axis, with the
clocked tail on the axis. brurx_injector has its three steering switches as
pairs of one diffusion with a dummy at each end, the sink of 1.58 um as one
finger between two dummies, and its logic to the right, and the left side is
kept free for the trim DAC. brurx_bias has the diode's two 2 um fingers on
one diffusion with a dummy at each end and the filter resistor beside them.

9.2 Wiring
----------

The table below gives the extracted wiring capacitance of the TIA nodes, each
to ground and to every other net, from the wiring bench, against the budgets
of the layout that the wiring rows hold. The two inputs now carry the same
load, but the node rows miss their budgets, tiap by 0.82 fF after it had
been met, and they stand in signoff/pending with the attempts of the design
failures, Sections 5.7 and 5.8.

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted
     - Budget
   * - inp, inn
     - 14.25 fF, 14.23 fF
     - 8 fF
   * - inp less inn, in total
     - 0.015 fF
     - 0.5 fF
   * - inp less inn, to vdd
     - -0.0008 fF
     - 0.3 fF
   * - tiap, tian
     - 10.82 fF, 11.05 fF
     - 10 fF
   * - inp to inn
     - 2.261 fF
     - 1 fF

The extracted wiring of the other blocks, from their extracted netlists, is
0.60 fF on each of the injector's outputs outp and outn, 4.81 fF and 4.70 fF
on the slicer's latch nodes, and 3.53 fF and 3.40 fF on its inputs.

9.3 Full-overlap bound
----------------------

The extracted devices carry pre_layout = 0, which in the kit's models
shortens the overlap length by about 30 % on the assumption that the
extractor adds the gate-to-contact fringe. Magic's capacitance extraction
does not add it, so the TIA bandwidth is given on two bounds. tia_ac
simulates the extracted netlist as it is, and tia_full_overlap the same
netlist with pre_layout = 1, the kit's default that the schematics already
simulate, on all four blocks with the channel's wire loads between them.
The second is the conservative bound, and its row holds 500 MHz at every
corner. The table below gives both from the run of the README.

.. list-table::
   :header-rows: 1

   * - Bound
     - Device model
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - tia_ac
     - pre_layout = 0, as extracted
     - 1101 MHz
     - 832 MHz
     - 587 MHz
     - 1326 MHz
   * - tia_full_overlap
     - pre_layout = 1, full overlap
     - 933 MHz
     - 715 MHz
     - 505 MHz
     - 1112 MHz

channel_full_overlap runs the whole channel at 8 uA pp on the same bound and
fails unless it set every transistor of the four blocks (313). Its SR latch
settles in 437.9 ps at ss_hot against 450 ps, with 0.256 ns of dout setup
margin, and selftest_full_overlap reads the self-test's sampling position at
0.399 UI at ff_cold and 0.185 UI at ss_cold, under the plan's 0.3 UI, while
the self-test passes there with no error (design failures, Section 4.3).

10 Curves
=========

The curve below shows the differential transimpedance of the TIA pair at the
four corners, with the dark diodes on the inputs. It is drawn by `make
plots` from tia_ac runs of `signoff sim` on the extracted afe.

.. image:: tia_zt.png

The eye below shows the differential LA output at 8 uA pp and 10 uA of
background at tt, centred on the slicer's sampling edge. It is drawn by
`make plots` from a channel_prbs run of `signoff sim` on the extracted afe.

.. image:: la_eye.png

The bathtub below shows the error ratio of brurx_model against the
differential photocurrent and against the sampling phase at the four
corners, from `make bathtub` (Section 8.4). A point with no error is drawn
at one over the bits compared, as an upper bound.

.. image:: bathtub.png

11 Crossings of the ranges
==========================

Besides the four corners of the sign-off, the shortest bench of each block
was run once, outside CI, at the crossings that the specification's ranges
allow. The crossings are fast and hot at low supply (ff_hot_low, 1.08 V,
125 C, low passives), slow devices with the low resistors and capacitors
(ss_low_cold and ss_low_hot, 1.08 V, -40 C and 125 C), and fast devices with
the high ones (ff_high_cold and ff_high_hot, 1.32 V, -40 C and 125 C). Slow
and cold with high passives is the ss_cold corner of the sign-off. make
crossings writes the configuration of these crossings with
benches/crossings.py and runs every bench below with signoff sim, on the
extracted afe of commit 9e57781, with the other blocks as schematics. The
crossings were not run again on the four drawn blocks of this release. The fast hot crossings have no Liberty of
their own, so the dout flop's margins there take the largest requirement of
the kit's fast, typical and slow files. The slicer's short bench carries LA
levels for the four corners alone and is not run here, and channel_prbs
reads the SR latch at each crossing instead.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_hot_low
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
     - ff_high_hot
   * - transimpedance, dBOhm (tia_ac)
     - 69.43
     - 68.24
     - 69.19
     - 71.25
     - 71.23
   * - bandwidth, MHz (tia_ac)
     - 1166
     - 695
     - 983
     - 1142
     - 1018
   * - bandwidth with full overlap, MHz (tia_full_overlap)
     - 984
     - 600
     - 848
     - 946
     - 844
   * - input noise, uA (tia_ac)
     - 0.207
     - 0.170
     - 0.219
     - 0.163
     - 0.182
   * - phase margin, deg (tia_stb)
     - 74.0
     - 66.5
     - 66.1
     - 75.0
     - 81.3
   * - stage-1 tail headroom, mV (la_headroom)
     - 184.8
     - 63.7
     - 72.9
     - 351.9
     - 342.5
   * - stage-2 tail headroom, mV (la_headroom)
     - 230.5
     - 194.6
     - 158.6
     - 415.9
     - 385.6
   * - start-up, ns (startup)
     - 75.00
     - 58.75
     - 76.25
     - 61.25
     - 78.75
   * - injected current, uA pp (injector)
     - 16.59
     - 14.80
     - 15.60
     - 17.14
     - 17.19
   * - PRBS7 errors, 20 uA pp (channel_prbs)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SR latch settled, ps (channel_prbs)
     - 229
     - 311
     - 335
     - 136
     - 168
   * - dout setup margin, ns (channel_prbs)
     - 0.599
     - 0.377
     - 0.356
     - 0.884
     - 0.725
   * - dout hold margin, ns (channel_prbs)
     - 0.476
     - 0.704
     - 0.741
     - 0.307
     - 0.353
   * - LA crossing to sampling edge, UI (channel_prbs)
     - 0.592
     - 0.575
     - 0.675
     - 0.495
     - 0.507
   * - sampling edge to LA crossing, UI (channel_prbs)
     - 0.407
     - 0.417
     - 0.322
     - 0.505
     - 0.492
   * - supply power, mW (channel_prbs)
     - 2.53
     - 1.32
     - 1.65
     - 3.86
     - 4.88

Every block works at every crossing, and every figure meets the limit or
design target that holds at the corners. The crossings first showed
67.95 dBOhm of transimpedance at ss_low_cold with Rf at 13.6 um, and 39.3 mV
of stage-1 headroom with ten sink strings, and both were mended (design
failures, Sections 1.10 and 1.11). The closest figures now are that
transimpedance, 68.24 dBOhm against 68 dBOhm, and the stage-1 headroom of
63.7 mV there against the 50 mV target. No crossing is kept as a row of
its own.

12 Open items
=============

signoff/pending, which CI prints, holds the rows and parts below. Every row
of the specification is met.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - wiring_inp, wiring_inn, wiring_tiap, wiring_tian, wiring_inputs
     - project rows on the extracted wiring of the TIA nodes, 14.25 fF,
       14.23 fF, 10.82 fF, 11.05 fF and 2.261 fF against 8 fF, 8 fF, 10 fF,
       10 fF and 1 fF, with the attempts in the design failures, Sections
       5.7 and 5.8. wiring_tiap was met before the matched rows were
       redrawn.
   * - sample_ui_full_overlap
     - the self-test's sampling position on the full-overlap bound,
       0.185 UI at ss_cold against the plan's 0.3 UI, with the self-test
       passing there (design failures, Section 4.3)
   * - model_eye_agreement
     - the model's TIA output less the transistors' at their own decision
       instants, 14.93 % at ss_hot against 10 % (Section 8.2)
   * - channel_top
     - brurx_rx is not drawn, so the loads between the blocks are the
       estimates of brurx_wiring in spice/brurx_rx.spice

The start-up budget of 30 ns of the plan is not met, as the design failures
record in Section 1.6, and the 100 ns row is. The design target of 530 MHz
at ss_cold on the full-overlap bound is missed by about 25 MHz after the
matched rows were redrawn (design failures, Sections 1.11 and 5.8), and the
500 MHz row is met. The run time of CI is over the plan's budget of 180
core-minutes (Section 5).
