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
of NMOS sinks of about 50 uA draws the same current from both TIA inputs and
lifts the TIA output common mode by about 0.2 V, so the first LA stage keeps
its tail in saturation at 1.08 V and -40 C. A dc-coupled two-stage LA drives a
StrongARM latch that resolves on the rising edge of the buffered clock,
delayed by a chain of eight kit inverters. The chain slows at the slow
corners as the front end does, so the self-test samples near the middle of
the injected data at every corner. A NAND SR latch holds the decision and a
kit flop retimes it on the next rising edge of the buffered clock.

In test mode a mirrored current of 8 uA is steered to one TIA input or the
other by the retimed PRBS7 bit of the self-test logic, and the checker counts
the errors of the retimed decisions. Outside test mode the same sink is
steered to a dump at vdd, so the bias sees no step when the test starts.

2 Ports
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

3 Blocks
========

The main devices and their currents at typical are listed below. The
inverter current was read from the operating point of the tia_ac run at tt on
the schematic, and the other currents are the mirror ratios from the 20 uA
reference.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Operating point
   * - tia
     - inverter of 12 um / 0.13 um NMOS (4 fingers) and 36 um / 0.13 um PMOS
       (8 fingers), rppd Rf of 4.0 kOhm at 1 um by 15.1 um, sink of ten
       strings of two 2 um / 1 um units in series
     - 0.39 mA in the inverter, 50 uA in the sink
   * - la
     - stage 1 pair 50 um / 0.35 um (8 fingers) with 850 Ohm loads, stage 2 pair
       28 um / 0.25 um with 2.7 kOhm loads
     - tails of 600 uA and 300 uA
   * - slicer
     - StrongARM latch with an 8 um / 0.25 um input pair, NAND SR latch
     - dynamic
   * - injector
     - sink of 1.58 um / 1 um, three steering switches of 2 um / 0.13 um
     - 8 uA
   * - bias
     - diode of 4 um / 1 um, 1.3 kOhm rppd filter on nbias
     - 20 uA

4 Performance
=============

Every figure below comes from `signoff run signoff/brurx.toml`, run by make
test on the sources of this release, from the benches channel_prbs, tia_ac,
tia_stb, startup, offset, selftest and injector, and from la_headroom and
slicer_timing for the project rows. The core afe is simulated from the
netlist extracted from its drawn layout, and bias, injector and slicer from
their schematics. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C),
ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), and the table gives the
worst corner of each row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
   * - PRBS7 errors, 20 uA pp, background 0 to 20 uA
     - 0 bits
     - 0 bits
     - tt
   * - PRBS7 errors, 20 uA pp, 10 uA background
     - 0 bits
     - 0 bits
     - every corner
   * - PRBS7 errors, 8 uA pp
     - 0 bits
     - 0 bits
     - tt
   * - supply power
     - 8 mW
     - 2.33 mW
     - tt
   * - differential transimpedance
     - 68 dBOhm
     - 70.2 dBOhm
     - ff_cold
   * - -3 dB bandwidth
     - 500 MHz
     - 570 MHz
     - ss_cold
   * - input noise, 1 MHz to 1.2 GHz (estimate from .noise)
     - 0.8 uA
     - 0.179 uA
     - ss_hot
   * - TIA loop phase margin
     - 45 deg
     - 65.1 deg
     - ss_cold
   * - start-up after the supply ramp
     - 100 ns
     - 76.3 ns
     - ss_hot
   * - offset sigma, 30 samples
     - 2.5 uA
     - 0.993 uA
     - tt
   * - self-test pass, diodes dark
     - 1
     - 1
     - every corner
   * - self-test errors
     - 0 bits
     - 0 bits
     - every corner
   * - injected test current (stretch)
     - 14.4 to 17.6 uA
     - 14.80 uA
     - ss_cold

make mismatch runs channel_prbs at 8 uA pp and 10 uA of background at tt
over ten fixed seeds of mismatch, outside CI. On the extracted afe no seed
had an error, as doc/mismatch.txt records.

The project adds its own rows for the design targets of the plan.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
   * - LA stage-1 tail Vds - Vdsat, dark
     - 50 mV
     - 80.6 mV
     - ss_cold
   * - LA stage-2 tail Vds - Vdsat, dark
     - 100 mV
     - 115.6 mV
     - ss_hot
   * - SR latch settled after the edge
     - 450 ps
     - 422 ps
     - ss_hot
   * - SR latch still after the edge
     - 100 ps
     - 106 ps
     - ff_cold
   * - sample position in the injected data
     - 0.3 UI
     - 0.336 UI
     - ff_cold
   * - LA zero crossing to the next sampling edge
     - 0.1 UI
     - 0.446 UI
     - ss_cold
   * - sampling edge to the next LA zero crossing
     - 0.1 UI
     - 0.401 UI
     - ss_hot

The curve below shows the differential transimpedance at the four corners,
from `make plots` on the schematic with estimated wire loads, before the
core was drawn.

.. image:: tia_zt.png

The eye below shows the LA output at 8 uA pp and 10 uA of background at
typical, from the channel_prbs run of `make plots` on the same schematic.

.. image:: la_eye.png

5 Self-test
===========

After test_en rises and rst_n is released through two flops, the checker
waits 16 cycles and then locks to the loop latency of 1 to 6 cycles at which
16 received bits match the delayed generator sequence. A stuck or inverted
channel never locks and reads 255. Each compare uses ===, so an unknown bit
counts as an error. The error bit is registered before the 8-bit counter.
test_pass rises only after 127 bits have been compared since lock with no
error and 64 ones in the reference window. The received bit, the match flags
and the expected bit are registered for timing at 800 MHz on the slow cells,
so the lock and the first compare come a few cycles later than the plan
gives. The counts of the windows are LFSR counts, and test_errors is an 8-bit
binary count.

6 Drawn core
============

The core afe, both TIAs and the LA, is drawn by layout/afe.tcl with Magic's
generators for the kit's own devices, and make layout writes
build/layout/afe.gds. The floorplan is mirrored about a vertical axis that
carries nbias on Metal3. The TIA inverters of both rails share one NMOS row
and one PMOS row in common centroid, the sinks of both rails alternate in two
rows, and the two feedback resistors lie side by side between dummy strips.
The LA stage-1 pair is drawn in common centroid between its tail and its
loads, and stage 2 is mirrored about the axis. The picture below is rendered
from the built GDS by make layout-png.

.. image:: afe_layout.png

The core measures 43.5 um by 69.2 um (3010.6 um2, afe.area_um2 of
`signoff run signoff/afe.toml`). It passes the kit's KLayout DRC deck and
matches its schematic in LVS. Every bench of the channel simulates the netlist
that Magic extracts from it, with capacitance only. The table below gives the
extracted capacitance of the TIA nodes, each to ground and to every other
net, from the wiring bench, beside the estimates of the schematic that it
replaces.

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted
     - Estimate
   * - inp, inn
     - 18.08 fF, 17.56 fF
     - 3 fF
   * - tiap, tian
     - 21.89 fF, 20.83 fF
     - 5 fF
   * - inp to nbias, inn to nbias
     - 3.19 fF, 3.21 fF
     -
   * - inp or inn to an LA output
     - 0 fF
     -

The extracted devices carry pre_layout = 0, which drops part of the overlap
capacitance that the schematic models. The tia_ac run at ss_cold gives
570.3 MHz on the extracted core and 623.0 MHz on the schematic with no wire
loads, so the wiring costs more bandwidth than the comparison alone shows.

7 Crossings of the ranges
=========================

Besides the four corners of the sign-off, the shortest bench of each block
was run once, outside CI, at the crossings that the specification's ranges
allow. The crossings are fast and hot at low supply (ff_hot_low, 1.08 V,
125 C, low passives), slow devices with the low resistors and capacitors
(ss_low_cold and ss_low_hot, 1.08 V, -40 C and 125 C), and fast devices with
the high ones (ff_high_cold and ff_high_hot, 1.32 V, -40 C and 125 C). Slow
and cold with high passives is the ss_cold corner of the sign-off. make
crossings writes the configuration of these crossings with
benches/crossings.py and runs every bench below with signoff sim. The
figures come from that command run in three parts on the extracted afe:
tia_ac, tia_stb, la_headroom and injector before the SR latch of the slicer
took its present form, which leaves the slicer's input devices as they are,
and startup, slicer_timing and channel_prbs on the present design.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_hot_low
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
     - ff_high_hot
   * - transimpedance, dBOhm (tia_ac)
     - 70.2
     - 69.0
     - 69.9
     - 71.9
     - 72.0
   * - bandwidth, MHz (tia_ac)
     - 1117
     - 650
     - 931
     - 1083
     - 983
   * - input noise, uA (tia_ac)
     - 0.192
     - 0.154
     - 0.202
     - 0.149
     - 0.169
   * - phase margin, deg (tia_stb)
     - 73.0
     - 65.5
     - 65.3
     - 74.5
     - 80.1
   * - stage-1 tail headroom, mV (la_headroom)
     - 169.7
     - 52.5
     - 59.3
     - 332.4
     - 323.1
   * - stage-2 tail headroom, mV (la_headroom)
     - 231.4
     - 195.7
     - 159.7
     - 417.7
     - 386.9
   * - start-up, ns (startup)
     - 68.75
     - 55.00
     - 71.25
     - 57.50
     - 73.75
   * - injected current, uA pp (injector)
     - 16.60
     - 14.80
     - 15.61
     - 17.15
     - 17.20
   * - SR latch settled, ps (slicer_timing)
     - 290
     - 383
     - 420
     - 167
     - 211
   * - SR latch still, ps (slicer_timing)
     - 194
     - 259
     - 290
     - 107
     - 137
   * - PRBS7 errors, 20 uA pp (channel_prbs)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - LA crossing to sampling edge, UI (channel_prbs)
     - 0.575
     - 0.539
     - 0.653
     - 0.480
     - 0.493
   * - sampling edge to LA crossing, UI (channel_prbs)
     - 0.424
     - 0.446
     - 0.344
     - 0.519
     - 0.507
   * - supply power, mW (channel_prbs)
     - 2.51
     - 1.29
     - 1.63
     - 3.83
     - 4.87

Every block works at every crossing, and every figure meets the limit or
design target that holds at the corners. The closest are the stage-1 tail
headroom of 52.5 mV at ss_low_cold against the 50 mV target, because the low
resistors lift the TIA output less, and the transimpedance of 69.0 dBOhm
there against 68 dBOhm. No crossing is kept as a row of its own.

8 Open items
============

The rows and parts not met or not built yet are listed in signoff/pending,
which CI prints. All of them wait for the channel model, with its long PRBS
runs, its bathtub and the planted fault of a feedback resistor of half its
length. The curves of Section 4 are still those of the schematic.
