.. =============================================================================
.. failures.rst                     design failures met while building
.. =============================================================================

=====================
brurx Design Failures
=====================

1 Front end
===========

1.1 Noise of the photodiode model
---------------------------------

The first tia_ac run on the schematic read 3.24 uA rms of input noise at
typical. The 1 Ohm resistor that shapes the carrier response of the
photodiode model made thermal noise, which the responsivity turned into
about 3 uA of false photocurrent noise. The resistor is now marked silent,
since it is a filter element and no part of the diode. Dark current, shunt
and series resistance keep their noise. A hand run of a copy of the tia_ac
deck with the feedback resistor made silent gave 0.138 uA against 0.171 uA
with it, so the rppd makes noise.

1.2 LA tails in triode
----------------------

With input pairs of L = 0.13 um and mirror copies of 5 um and 10 um fingers,
the la_headroom run on the schematic gave -40 mV of Vds - Vdsat on the
stage-1 tail at ss_cold. The PSP saturation voltage of the tails read in
that run is 0.15 V cold and 0.24 V hot. The pairs were lengthened to 0.35 um
and 0.25 um, which lowers their threshold, and the stage-1 load drop was set
to 0.26 V.

1.3 Mirror copies off ratio
---------------------------

In operating-point hand runs of the schematic, copies of nbias built from
5 um and 10 um fingers drew 23 % to 29 % more current than their ratio to
the 2 um fingers of the bias diode. Every copy now uses 2 um fingers, so
ng = W / 2 um.

1.4 Start-up measure and clock ripple
-------------------------------------

A plain band measure on tiap in the startup run gave 149 ns of settling at
ff_cold on the schematic. The slicer's kick puts about 8 mV pp of ripple on
the TIA outputs in every clock period. The start-up measure now takes the
mean of each clock period.

1.5 Noise analysis without data
-------------------------------

ngspice stopped the .noise analysis with "no data saved" after a save list of
the AC analysis. The tia_ac deck runs `delete all` before the noise analysis.

1.6 Start-up slower than its budget
-----------------------------------

The startup run of the sign-off, on the schematic, settled in 80 ns at
ss_hot, inside the 100 ns limit but well over the 30 ns budget. The 5.2 kOhm
filter of the bias cell drives about 2.4 pF of mirror gates, mostly the LA
tails. With the filter cut to 1.3 kOhm (rppd of 2.5 um) the startup run at
ss_hot on the schematic settled in 56.25 ns, and nbias itself in 51.25 ns.
That is close to the time the 20 uA reference needs to charge the mirror
gates to 0.44 V, so the filter no longer sets it. The sink strings of
section 1.8 add gate area on nbias, and the startup run at ss_hot then read
72.5 ns. The 30 ns budget is not met, and a faster start would need more
current into nbias at power-up. The filter's own noise reaches both sinks
alike, and the tia_ac run at ss_hot read 0.180 uA of input noise with the
1.3 kOhm filter.

1.7 LA gain below its target
----------------------------

Hand AC runs of copies of the tia_ac deck on the schematic give an LA gain of
21.4 dB at tt and 18.5 dB at ss_hot, against a target of about 24 dB. The
stage-1 load drop is capped by the stage-2 tail headroom at ss_hot (115.8 mV
against the 100 mV row), and the output resistance of the short pairs costs
about 20 %. The channel still receives 8 uA pp with no error at typical, so
no fix is in yet.

1.8 Offset over its budget
--------------------------

The offset run on the schematic, with the TIA fingers at ng = 4 and 8 and no
wire loads, gave 2.10 uA of sigma over the 30 samples at tt, against a budget
of 1.3 uA. Scratch copies of the 30 sample decks, with the mismatch of one
device group on at a time and the same seeds, gave the breakdown in the
table below. The kit's mm_ok = 0 skips a device's draw and so shifts the
draws of every later device, so the scratch copies took each draw and scaled
it by zero instead. With every group on they gave the sign-off's 2.103 uA
exactly.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma before
     - Sigma after
   * - common-mode sinks
     - 1.028 uA
     - 0.510 uA
   * - Rf mismatch times the 60 uA through it
     - 0.830 uA
     - 0.404 uA
   * - TIA inverters
     - 0.804 uA
     - not rerun
   * - LA stage 1
     - 0.580 uA
     - not rerun
   * - LA stage 2
     - 0.204 uA
     - not rerun
   * - slicer
     - 0.142 uA
     - not rerun
   * - injector, bias, clock inverters and flops
     - 0.009 uA
     - not rerun

The 2.10 uA is above the 1.67 uA root sum of squares because the 30 fixed
draws happen to correlate between groups, by 0.39 at most. Each sink is now
ten strings of two 2u/1u units in series, four times the area of the five
single units, and Rf is 1 um wide and 15.1 um long. The offset run at tt on
the schematic then gave 1.137 uA. Strings of three units with a 2 um wide Rf
gave 1.02 uA in the scratch copies for about nine times the sink area, and
were not kept. The strings draw 47.7 uA at ss_cold against 50.4 uA before,
which cost 8 mV of stage-1 tail headroom (80.6 mV in the la_headroom run at
ss_cold), and the tia_ac run at ss_cold fell from 637 MHz to 623 MHz. The
inverters keep 0.80 uA against their 0.7 uA budget, since larger devices put
more capacitance across Rf.

1.9 Bandwidth on the full-overlap bound
--------------------------------------

The extracted devices carry pre_layout = 0, which in the kit's models
shortens the overlap length by about 30 %, on the assumption that the
extractor adds the gate-to-contact fringe. Magic's capacitance extraction
does not add it. The tia_full_overlap bench sets pre_layout back to 1 on
every extracted device, and on the landed core, with the channel's 3 fF wire
loads on each input, it read 489.6 MHz at ss_cold against 566.4 MHz in
tia_ac. Copies of its deck with the extracted netlist edited gave the
figures below at ss_cold.

.. list-table::
   :header-rows: 1

   * - Change to the landed core
     - ss_cold
     - ss_hot
   * - none
     - 489.6 MHz
     - 692.4 MHz
   * - TIA node wiring scaled to its budget
     - 513.1 MHz
     - 721.9 MHz
   * - Rf at 0.9 of its length
     - 513.7 MHz
     - 735.7 MHz
   * - both
     - 538.6 MHz
     - 767.3 MHz
   * - wiring at its budget, drain-side sink units at half width
     - 515.4 MHz
     - 748.2 MHz

Layout alone does not reach the 530 MHz target, and the drain-side sink unit
buys little. Rf was cut to 13.6 um from 15.1 um, which cost 0.9 dB of
transimpedance (69.3 dBOhm at ff_cold in the tia_ac run of the redrawn core)
and a little noise. With the core redrawn (Section 5.7) the bound read
532.6 MHz at ss_cold and 760.0 MHz at ss_hot, and 531.4 MHz and 744.4 MHz
with the twelve sink strings of Section 1.10. Section 1.11 gives the final
length of 14.0 um.

1.10 Stage-1 headroom with low passives
---------------------------------------

The shorter Rf lifts the TIA output less, and the la_headroom run at ss_cold
read 64.5 mV of stage-1 tail headroom, inside the 50 mV target. At the
crossings of the ranges with low passives it read 39.3 mV at ss_low_cold and
45.7 mV at ss_low_hot. Each sink now has twelve strings in place of ten
(60 uA), which restores the lift: la_headroom read 89.8 mV at ss_cold,
59.5 mV at ss_low_cold and 68.6 mV at ss_low_hot. Six groups of strings
for each rail fill both sink rows with three of each rail, so the two rails'
sinks now share one centroid. The cost is about 4 % more input noise and
0.02 mW. Stage 2 keeps 114.6 mV at ss_hot.

The offset run of the sign-off then read 1.314 uA of sigma at tt, against
0.993 uA before the changes of Sections 1.9 and 1.10 and the budget of
1.3 uA, within the 2.5 uA limit. With Rf at 14.0 um (Section 1.11) it read
0.956 uA. A 3 % longer Rf does not explain that change, and the likely
cause is that the thirty fixed draws land on other devices once the layout,
and with it the order of the extracted devices, changes. This was not
checked further, and the breakdown by device group of Section 1.8 was not
rerun.

1.11 Transimpedance with slow devices and low passives
------------------------------------------------------

With Rf at 13.6 um and twelve sink strings, the tia_ac run of make crossings
read 67.95 dBOhm at ss_low_cold (slow devices, low passives, 1.08 V,
-40 C), under the 68 dBOhm limit of the specification, which holds over the
whole range. The inverter works in weak inversion there, and gm Rf and the
inverter's own gain take 1.8 dB off Rf. Rf is now 14.0 um, which reads
68.24 dBOhm there. The tia_full_overlap run at ss_cold then read 524.2 MHz
and at ss_hot 731.5 MHz, so the design target of 530 MHz at ss_cold on the
full-overlap bound is missed by about 6 MHz, while the 500 MHz row is met.
The limit of the specification was put ahead of the target. More bandwidth
now needs less input wiring (Section 5.7) or more inverter current.

2 Decision and test current
===========================

2.1 Slicer that repeated its decision
-------------------------------------

In hand transient runs of the slicer schematic with the NAND SR latch
straight on the latch nodes, a 10 mV input kept giving the previous answer.
The NAND input capacitance depends on the latch state, because the source of
its series NMOS is either grounded or floating, so the two latch nodes
carried unequal loads into each decision. Two inverters now sit on each
latch node, so both nodes see the same load in reset.

2.2 Latch nodes not reset in time
---------------------------------

In the same hand runs at ss_hot, reset switches of 0.5 um left the two latch
nodes 0.1 V to 0.15 V apart at the next edge, and 10 mV decisions went
wrong. The reset switches are now 1.5 um wide.

2.3 Slicer offset
-----------------

The first cut had 11 mV of offset sigma at the slicer input (0.20 uA at the
channel input), mostly from latch NMOS of 2 um / 0.13 um. The latch NMOS now
have L = 0.25 um and the input pair is 8 um / 0.25 um, which gives about
7.5 mV (0.14 uA). This was a hand run with an ideal gain stage ahead of the
slicer and 12 seeds, outside signoff.

2.4 Injector current low at ss_cold
-----------------------------------

With 1 um switches the injector run on the schematic gave 14.74 uA pp at
ss_cold, because its sink drain sat 0.1 V below the TIA input. The switches
are now 2 um wide and the sink 1.58 um, which places the corners between
14.80 and 17.14 uA.

2.5 Slicer settling at ss_hot
-----------------------------

The slicer_timing run of the sign-off, on the schematic, had the SR latch
output settled 533 ps after the clock edge at ss_hot, against a budget of
450 ps. Wider tail, wider latch, unskewed buffers and larger gates each came
within about 10 ps of that. A probe run then showed the slicer input at
145 mV either way on every edge, so the LA limits even at 8 uA pp and the
kickback does not bind. The latch nodes crossed half the supply 133 ps after
the edge and set_n or reset_n fell at 280 ps, but q fell 80 ps later than it
rose, because a reset waited for qb to switch through the other NAND and its
series pull-down. Three attempts followed, each in hand runs of the deck at
ss_hot and ff_cold. A direct pull-down of q and qb from the other side's
buffer gave 414.5 ps but left q still for only 97.4 ps at ff_cold, against
the 100 ps row. A pull-down into the stack beside the holding NMOS gave
451.8 ps. The same with 0.5 um holding pull-ups and 2 um set pull-ups gave
426.4 ps and 107.2 ps, and is kept. The slicer_timing runs on the extracted
afe then gave 422.06 ps at ss_hot and 106.06 ps still at ff_cold.

2.6 Slicer settling on the full-overlap bound
---------------------------------------------

The kit's models shorten the overlap length of a device that carries
pre_layout = 0, which extraction writes, so a drawn slicer would read about
80 ps faster than its schematic. The SR latch and its buffers are therefore
sized on the short slicer bench, slicer_full_overlap, with the schematic's
full overlap and with the slicer's internal wire loads doubled, as a drawn
slicer may have. As landed, that case settled 487.3 ps after the edge at
ss_hot, with 0.212 ns of dout setup margin. The first buffer rose in about
100 ps through its 0.6 um PMOS, and q fell about 65 ps after it through two
NMOS in series against the holding pull-up. The attempts below are hand runs
of copies of the bench deck, doubled loads, at ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - Change
     - ss_hot settled, setup margin
     - ff_cold settled, hold margin
   * - as landed
     - 487.3 ps, 0.212 ns
     - 187.8 ps, 0.356 ns
   * - first-buffer PMOS 0.6 um to 1.2 um
     - 445.1 ps, 0.256 ns
     - 170.5 ps, 0.339 ns
   * - and second-buffer NMOS 0.5 um to 1 um
     - 438.4 ps, 0.264 ns
     - 167.9 ps, 0.337 ns
   * - and the SR latch NMOS 1 um to 2 um
     - 434.0 ps, 0.256 ns
     - 165.7 ps, 0.328 ns
   * - second buffer, and holding pull-ups 0.5 um to 0.3 um
     - 430.0 ps, 0.272 ns
     - 164.0 ps, 0.334 ns
   * - and the reset pull-downs 1 um to 2 um, kept
     - 413.8 ps, 0.276 ns
     - 157.2 ps, 0.328 ns

Wider SR latch NMOS loaded set_n and slowed the rise of q. With the kept
sizes and the schematic's own wire loads the slicer_full_overlap run of the
sign-off reads 381.9 ps and 0.307 ns of setup margin at ss_hot.
The input pair, the latch and the reset switches are unchanged, so the load
on the LA is too. The slicer's own offset was not measured again.

2.7 Injector sink in split fingers
----------------------------------

The first layout of the injector drew its 1.58 um sink as two fingers of
0.79 um, to share one diffusion with its dummies. A one-device operating
point on the kit's models, with 20 uA into the bias diode, gave 8.04 uA from
the two narrow fingers against 9.03 uA from one finger of 1.58 um at
ss_cold, about 11 % less, which would put the injected current near 13.2 uA
pp under the 14.4 uA floor. Narrow fingers mirror unequally, as Section 1.3
found for wide ones. The sink is one finger of 1.58 um with a dummy on each
side of one three-finger diffusion, and the injector run on the drawn
injector gives 14.73 uA pp at ss_cold.

3 Self-test logic
=================

3.1 Lock path
-------------

The first run of the flow bench gave -0.47 ns of setup slack on the path from the match
counters through the lock choice to the latency register. Each "16 matches"
flag is now registered, and then the lock choice, so the lock comes one
cycle later.

3.2 Latency multiplexer
-----------------------

The path from the latency multiplexer into the ones count and the error
compare missed by 0.43 ns. The expected bit is now registered one cycle
ahead, and the first cycle after lock is not compared.

3.3 Counter enables
-------------------

The enables of the window count and the error counter missed by 0.14 ns to
0.24 ns. They now come from registered "full" flags. With these changes the
worst setup slack was still -0.143 ns at the slow corner with the 5 % derate,
spread over the search counter, the ones count, the reseed of the generator
and the match counts behind the rx_bit port budget. Shift-register counts
gave -0.158 ns and were taken out again.

3.4 Carry chains in one cycle
-----------------------------

The search counter, the ones count and the 8-bit error increment each put
four to five gate levels of 0.2 ns to 0.3 ns into one cycle at the slow
corner. The search window and the compared and ones counts are now LFSR
counts with registered terminal flags, and the error count steps in three
parts on registered all-ones flags of the parts below, so test_errors stays
an 8-bit binary saturating count.

3.5 Fanout of the received bit
------------------------------

One received-bit flop fed the compares of all six latencies, and its buffer
tree added 0.24 ns (-0.043 ns of slack). rx_bit is now compared with each sent
bit and registered separately for each latency.

3.6 Zero state of the generator
-------------------------------

Detecting the zero state in the same cycle as the reseed mapped onto slow
four-input gates around the reset flops (-0.035 ns). The zero state is now
registered first, so the generator sends one more zero after an upset. An
upset right after a run of six zeros then reads as a dead generator, which
fails safe with 255.

3.7 Repair that stops at zero slack
-----------------------------------

The flow's timing repair stops at zero slack on estimated wires, so routed
slack landed within 0.05 ns of zero either way on the same logic.
SETUP_SLACK_MARGIN of 0.1 ns makes it repair further, and the flow bench of
the sign-off now gives a routed worst setup slack of +0.040 ns, on the paths
from error_step, which drives about 13 loads.

4 Test loop
===========

4.1 Sample position at the slow corners
---------------------------------------

The selftest run on the schematic placed the slicer's sampling edge
0.113 UI inside the open window of the injected data at ss_cold, against a
budget of 0.3 UI. From the buffered clock edge, the launch flop took 114 ps
at ff_cold and 282 ps at ss_cold, the injector 143 ps and 275 ps up to the
crossing of the TIA inputs, the TIA 137 ps and 323 ps, and the LA 187 ps and
210 ps, so the loop delay spreads by 0.41 UI. The injector switch turns on
only near the top of its gate swing, because its source sits at about
0.43 V at ss_cold. The attempts are listed below with their sample position
at ss_cold and ff_cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold
     - ff_cold
     - Run
   * - launch flop on the clock pin, 2 um injector PMOS, faster data inverter
     - 0.217 UI
     - 0.374 UI
     - hand run, schematic
   * - the same with a pass gate to balance the steering paths
     - 0.178 UI
     - 0.415 UI
     - hand run, schematic
   * - slicer clock four kit inverters after the buffered clock
     - 0.293 UI
     - 0.368 UI
     - hand run, schematic
   * - six inverters
     - 0.299 UI
     - 0.360 UI
     - selftest, extracted afe
   * - eight inverters, kept
     - 0.367 UI
     - 0.331 UI
     - selftest, extracted afe

The chain of kit inverters slows at the slow corners as the loop does, so
the slicer now samples near the middle of the injected data at every
corner. The dout and tx_bit flops stay on the buffered clock. The launch
flop and injector changes were taken out again.

4.2 Recorded self-test runs
---------------------------

The self-test was run outside CI in the cases of review findings 4 and 5, by
make selftest-dc and make selftest-bridge on the extracted afe, with the
slicer on its delayed clock. test_en rises at 30.625 ns, half a cycle away
from the clock edges, after 1 uA of dc differential current of either sign
has reached the diodes. The table below gives each case with its result.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
   * - late test_en, 1 uA dc more on rail p
     - pass, 0 errors, 0.392 UI
     - pass, 0 errors, 0.320 UI
   * - late test_en, 1 uA dc more on rail n
     - pass, 0 errors, 0.368 UI
     - pass, 0 errors, 0.308 UI
   * - bridges at 0.1 ns
     - pass, 0 errors, 0.387 UI
     - pass, 0 errors, 0.340 UI
   * - bridges at 0.85 ns
     - pass, 0 errors, 0.387 UI
     - pass, 0 errors, 0.340 UI

Hand runs of the same cases on the schematic passed with no error too.

4.3 Sample position on the full-overlap bound
---------------------------------------------

The self-test's sampling position was first read on the full-overlap bound
at ff_cold alone, where the injected data arrive earliest, and read 0.394 UI
there with every block extracted. A run of the same bench at ss_cold, where
the front end is slowest, read 0.185 UI against the plan's 0.3 UI, while the
self-test still passed with no error, and the selftest run with pre_layout =
0 reads 0.315 UI at ss_cold. The slower TIA and LA on the bound move the
crossings of the injected data towards the next sampling edge. The row now
runs at ff_cold and ss_cold and stays open. A longer delay chain before
clk_sample would move the edge away, but it would take the same time from
the dout flop's setup margin on the bound at ss_hot, which reads 0.236 ns
against 0.2 ns, so no change is in yet.

5 Drawn core
============

5.1 Gate contacts of neighbouring fingers
-----------------------------------------

The first rows drew each TIA row as one generated device with separate gates
at L = 0.13 um, and Magic's DRC of the afe layout found gate pads 0.08 um
apart against the 0.18 um of M1.b. Each finger group is now a device of its
own with joined gates, and dummies are one-finger devices. A single-finger
gate pad of 0.51 by 0.16 um also broke M1.d (0.09 um2) and is widened.
Section 5.7 gives the later form, one diffusion with a joined gate head for
each pair of fingers.

5.2 Resistor heads and stacked vias
-----------------------------------

The rppd generator's Metal2 head pad is 0.133 um2 against 0.144 um2 (M2.d),
and the Metal3 of a Via2 and Via3 stack is 0.09 um2. Both pads are enlarged.
With the stage-1 loads 1.6 um apart the kit's deck found one EXTB.b
(EXTBlock space 0.31 um), and the resistors are now 2 um apart.

5.3 EXTBlock and the vdd straps
-------------------------------

Magic writes rppd without EXTBlock, so KLayout sees no resistor. The build
adds EXTBlock on the pSD of each rppd cell. The first extraction reported
the port vdd open, with the strap of the PMOS row and the top strap not
joined. Metal3 lines at both edges now join the vdd straps, and others join
the vss straps.

5.4 Wiring capacitance of the TIA nodes
---------------------------------------

The first drawn core read 18.1 fF on inp and 24.7 fF on tiap in the
extraction, and tia_ac on the extracted afe gave 574.92 MHz at ss_cold,
against 637 MHz on the schematic with estimated wire loads. With the inp and
inn capacitors removed from the extracted netlist, the bandwidth read
613.72 MHz, and without the tiap and tian capacitors 613.01 MHz. The sources
of rail-connected rows now run straight to their strap in Metal1, which
removes a Metal2 track beside each drain track, and the TIA outputs climb to
the LA on Metal4. The extraction then read 12.01 fF on inp and 20.91 fF on
tiap, and tia_ac gave 590.69 MHz at ss_cold.

5.5 Drain and source order in the extraction
--------------------------------------------

Magic names the drain and source of each finger in its own order, so in the
extracted afe a stage-1 finger can read tail1 as its drain. la_headroom
stopped with "source of the stage-1 pair: expected one net" on the extracted
core. It now reads both ends of every finger alike and finds the tail as the
one net that every finger of a pair shares.

5.6 Sink strings in the drawn core
----------------------------------

The sinks of ten strings of two 2u/1u units each need four nets in a row,
the two inputs and the two inner nodes, and four Metal2 tracks do not fit
over a 2 um diffusion. The inner nodes now run on tracks between the
diffusion and the strap, in two rows of groups vss sink in sink vss. With the
same track order in both rows, inn lay beside the gate tracks and inp beside
its inner node in both, and the extraction read 4.69 fF from inn to nbias
against 1.95 fF from inp. The order now turns over from one row to the
other, and both read 3.19 fF and 3.21 fF. The inputs read 18.08 fF and
17.56 fF against 12.01 fF and 11.66 fF before, and tia_ac on the extracted
afe gave 570.28 MHz at ss_cold, 601.80 MHz with the inp and inn capacitors
removed, against 623.01 MHz on the schematic. Single strings in the order
A B A B read 22.36 fF on inp and 557.44 MHz, so each group keeps two strings
on one input strip.

5.7 Continuous diffusions and wiring budgets
--------------------------------------------

Each finger group of the common-centroid rows was a device of its own, so
the fingers of the two rails sat at diffusion edges in unequal numbers (TIA
NMOS 4 of 4 for inp against 2 of 4 for inn). The TIA NMOS, the TIA PMOS and
the LA stage-1 pair are now each one generator call on one continuous
diffusion, A B B A with shared source strips and one dummy finger at each
end. The gate pads that broke M1.b in Section 5.1 are avoided by one joined
poly head over the drain strip that the two fingers of a pair share. The
floorplan was turned over, so the LA pairs sit right above the TIA rows and
the tails and sinks lie below them, with nbias and the tail lines on Metal5.

The wiring budgets are 8 fF on each TIA input, 10 fF on each output and 1 fF
between the inputs. The attempts below were each checked by the wiring bench
and the tia_full_overlap run at ss_cold of signoff sim on the rebuilt core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - inp, inn
     - tiap, tian
     - inp to inn
   * - landed core
     - 18.08 fF, 17.56 fF
     - 21.89 fF, 20.83 fF
     - 3.85 fF
   * - continuous rows, gates of the two rails on opposite sides, LA above
       the TIA
     - 17.81 fF, 20.51 fF
     - 16.74 fF, 15.44 fF
     -
   * - sink tracks 1.1 um from the diffusion, straps 1.2 um from the inn
       tracks
     - 15.79 fF, 18.02 fF
     - 16.6 fF, 15.56 fF
     -
   * - contacts on 60 % of each strip
     - 15.22 fF
     - 12.82 fF, 11.69 fF
     -
   * - sink inputs split over Metal3 and Metal4, nbias and inner nodes on
       Metal5
     - 12.63 fF, 15.04 fF
     - 11.5 fF, 10.32 fF
     - 1.03 fF
   * - contacts on 30 % of the PMOS and pair strips, pair row moved, output
       verticals on Metal4
     - 12.55 fF, 14.27 fF
     - 9.85 fF, 10.27 fF
     - 1.02 fF
   * - twelve sink strings (Section 1.10), kept
     - 13.56 fF, 15.32 fF
     - 9.85 fF, 10.27 fF
     - 1.32 fF
   * - Rf of 14.0 um (Section 1.11), kept
     - 13.59 fF, 15.35 fF
     - 9.85 fF, 10.27 fF
     - 1.32 fF

The input wiring is set by length. The sink input tracks run across both
sink rows, about 48 um for each input, because the alternating groups spread
each rail over the whole row, and another 22 to 27 um climb past Rf to the
TIA. inn reads more than inp, since its gate heads take two outer tracks and
a vertical between them. About 0.5 fF of the coupling between the inputs
comes from the gates at the A B boundaries of each TIA row, which every
A B B A order has. Three project rows miss their budgets (inp, inn and the
coupling between them) and tian misses by 0.27 fF, and they stand in
signoff/pending. Sink rows on one diffusion with all gates joined by the
generator failed LVS, since a dummy with its gate on nbias and its drain and
source on vss is not dropped, so the rows keep their own gate heads and tie
the dummies to vss.

The two rails' fingers at a diffusion end are counted by the wiring bench
from the extracted strip areas and perimeters. The perimeter of a strip less
twice its length is one finger width where the strip is shared and two where
it ends the diffusion. Every active finger of the three rows now sits
between two others.

5.8 Balanced rows and mirrored inputs
-------------------------------------

The common-centroid rows were D A A B B B B A A D, so rail A's fingers sat
one or two pitches from the diffusion ends. Each rail's mean of 1/SA + 1/SB
over its fingers, worked out from the drawn rows, was 0.847 against 0.458
per um in the TIA PMOS row and 1.197 against 0.798 in the TIA NMOS row. The
orders A B B A A B B A with eight fingers a rail and A B B A with two
dummies at each end still differ by 21.7 % and 29 %, since a
mirror-symmetric order puts one rail at both ends. The point-symmetric order
A B B A B A A B with two dummies at each end balances the two rails exactly
and keeps one centroid, so the TIA rows, the LA stage-1 pair and the LA
stage-2 pair, now one common-centroid row on the axis, are drawn that way,
with the TIA NMOS at eight fingers of 1.5 um a rail.

A first try of these orders with the old inputs read 12.13 fF on tiap and
14.0 fF on inp in the wiring bench, against 9.85 fF and 13.59 fF, since each
rail's tracks now span the whole row. Both inputs now run on Metal2 tracks
between the PMOS and NMOS rows that swap places at the axis, and the sinks
sit in two mirrored blocks beside the TIA rows. The inputs then differ by
0.015 fF in total and by 0.0008 fF to vdd, against 1.76 fF and 1.08 fF
before. The attempts on the node rows, in the wiring bench at tt, were
these: NMOS contacts on 60 % and then 40 % of each strip (tiap 11.48 fF),
PMOS contacts on 20 % (tiap 11.24 fF, tiap to tian 2.84 fF), drain tracks on
Metal3 and straps pulled closer to the rows (both failed DRC), each input's
two sink rows joined inside the block rather than by long stubs (inp 16.53
to 15.35 fF, inp to inn 4.27 to 3.29 fF), Rf folded into two strips (inp
13.46 fF, which tia_stb's break of the loop at one rppd does not allow, and
two heads add 70 Ohm), the tian NMOS track beside the row (tiap 10.54 fF,
tian 12.31 fF), and last minimum-width tracks with the NMOS drain tracks 0.4
um off the row's centre. The last gives inp 14.25 fF, inn 14.23 fF, tiap
10.82 fF, tian 11.05 fF and 2.261 fF from inp to inn. tiap, met before, now
misses its 10 fF budget by 0.82 fF, and interleaving the stage-1 gate tracks
costs 0.64 fF of it. TIA bandwidth on the full-overlap bound at ss_cold fell
from 527.5 MHz to 505.0 MHz in the same tree, and tia_ac reads 587.0 MHz
there. The four node rows and the coupling row stay open with these figures.

6 Channel model
===============

6.1 Rail admittance moved by nbias
----------------------------------

The model bench first read each rail's two-port with that rail driven alone.
Scratch runs of that form at tt on the extracted afe gave Cf of -69 fF at
1 MHz, 16.0 fF at 50 MHz and 19.7 fF at 100 MHz, and Ci of 304 fF, 171 fF
and 165 fF. One rail's swing reaches nbias through its sink, and nbias
settles slowly behind its filter. A scratch run with 1 uF from nbias to
ground made the readings flat. The bench now takes each rail's admittance
with the other rail in antiphase, as the rails swing with data, which holds
nbias still. The readings then agree within 0.3 % from 1 MHz to 100 MHz.
The output capacitance reads 228 fF in antiphase against 152 fF with one
rail driven, because the LA input loads each rail harder when both swing.

6.2 LA limit read on its knee
-----------------------------

The LA limit was first read with 40 uA of differential dc current. The LA
limits softly, and the reading was 0.761 V at tt and 0.672 V with the
feedback resistors halved, against 0.778 V and 0.766 V with 150 uA. The
model bench now drives 150 uA.

6.3 Model pole below the transistors' bandwidth
-----------------------------------------------

The model takes its TIA pole from the first-order term of the expression
with gm, go, Rf, Ci, Cf and Co. In the model bench of make model-corners it
reads 930 MHz, 684 MHz, 476 MHz and 1176 MHz at tt, ss_hot, ss_cold and
ff_cold, against 1061 MHz, 808 MHz, 570 MHz and 1273 MHz for the
transistors in the same runs. Worked out from the parameter files of the
same runs, the second-order term of the denominator gives a Q near 0.9 and a
-3 dB frequency of 1226 MHz, 885 MHz, 609 MHz and 1614 MHz, 8 % to 27 %
above the transistors, so neither lumped form follows them closely. The
output capacitance, read at 50 MHz, holds the Miller capacitance of the LA's
first stage, which falls above the LA's own band. The single pole that the
architecture gives is kept, since it errs on the slow side. The model's eye
is then narrower than the channel's, and its long runs and bathtub are
pessimistic. No limit bears on the pole. On the core redrawn in Section 5.7
the model bench of the sign-off reads 994 MHz, 724 MHz, 510 MHz and
1266 MHz against 1120 MHz, 851 MHz, 609 MHz and 1342 MHz for the
transistors, 6 % to 16 % below them.

6.4 Model bench at twice its current
------------------------------------

The model bench swung each rail by IPP/2 around IBG in antiphase, so its
differential current was 2 IPP peak to peak, while every transistor bench
puts ibg + (ipp/2) b on rail p and its complement on rail n. The sensitivity
of 4 to 5 uA pp in the bathtub, the long runs at 8 and 20 uA pp and
model_1g25 were all at twice their stated current. The bench now defines
each rail once as IBG + (IPP/2) b, checks the light it drove in every run,
and a unit test runs it in Icarus and fails at twice, half or swapped
currents. With the stated offset of 3.0 uA, the runs of make long-prbs and
make bathtub on the repaired bench show errors at 8 uA pp, recorded in
Section 8.4 of the datasheet. The offset takes 3 uA of the 4 uA of signal
that 8 uA pp gives at the decision, and every error is the first zero after
one or more ones, which the model's slow TIA pole has not let settle.

6.5 Model and transistors read at different instants
----------------------------------------------------

model_eye_agreement compares the TIA's differential output at each one's own
decision instant, the model's at its clock-to-sample delay and the
transistors' at clk_sample, on a 36-bit pattern with PRBS7's worst runs at 8
uA pp on the full-overlap bound. The model bench times its delay on the
clock chain and the slicer as the instant at which a sign change of the
slicer's input is decided either way, which falls 61 ps after clk_sample at
tt and 116 ps after it at ss_hot. At ss_hot the lone bit's output is already
moving then. The row read 10.49 % against its 10 % limit on the core
before its redraw and the first drawn slicer, and 14.93 % in the run of the
README. Read at one instant, clk_sample plus the slicer's resolution, the
model and the transistors differ by 0.89 % and 1.09 % there, so the
model's time response follows the transistors and the miss comes from the
two instants. Just after clk_sample the slicer's kickback also reaches the
TIA outputs through the LA, about 1.3 mV of a 12 mV output at ff_cold. The
row stands as defined and is open in signoff/pending.

6.6 Model bench after the cell prefix
-------------------------------------

After the cells took the prefix brurx_, the model bench stopped with
ngspice's "unknown subckt" for the injector, since the rewiring of its front
end still named the injector without the prefix. The bench names
brurx_injector.

7 Run time
==========

7.1 Time step of the channel bench
----------------------------------

channel_prbs took 15 to 17 minutes a run on the extracted afe with a 2 ps
step, and the CI of the landed core used about 290 core-minutes. ngspice
takes the smaller of TSTEP and a fiftieth of the run as its largest step, so
TSTEP bounds the step count. At tt on the landed core, with 20 uA pp, the
same run took 7.6 minutes at 2 ps, 3.9 minutes at 5 ps and 2.9 minutes at
10 ps on an otherwise idle machine. Against 2 ps, 10 ps moved the setup
margin by 4.9 ps, the hold margin by 3.0 ps, the sampling windows by 3.3 ps
and the power by 0.02 %, and the error count not at all. The bench now runs
at 10 ps, fitted to the 50 ps edges of the clock and the light, and make
time-step keeps that record on the present core in doc/time_step.txt, where
10 ps moves the setup margin by 5.2 ps, the settling of the SR latch by
2.4 ps and the sampling windows by 3.4 ps against 2 ps.

7.2 Benches that ran the same simulation
----------------------------------------

slicer_timing ran the whole channel at 8 uA pp at every corner only to read
the SR latch output, which channel_prbs can read in the same run. The bench
is gone, and channel_prbs at 8 uA pp and 10 uA background, which the
retiming rows ask for at every corner, prints the settling of the SR latch
as well. The two configurations now run side by side.

7.3 Retiming at the fast hot crossings
--------------------------------------

The first make crossings on the repaired core gave no figure for
channel_prbs at ff_hot_low and ff_high_hot, since the kit has no fast
Liberty at 125 C and the retiming measure fails at a corner with no rule
rather than borrow one. Fast hot now takes the largest requirement of the
fast, typical and slow files, and both crossings then had no error, with
0.599 ns and 0.725 ns of setup margin.

7.4 Self-test run time
----------------------

The self-test run took about 12 core-minutes a corner in the sign-off of the
repaired core, against 2.5 for a channel run of similar length, and 8.0
minutes at tt with the cells prefixed. In 40 ns copies of its deck at tt,
the deck as it was took 74 s, and 35 s with the logic and every bridge taken
out and tx_bit driven by a pulse. One adc_bridge and one XSPICE inverter on
the clock, with no logic, took 62 s, and halved the median time step from
8.8 ps to 4.0 ps, so the event-driven bridges set most of the cost, not the
logic. The logic through d_cosim as a Verilator library in place of Icarus
took 63.6 s. Taking out the output bridges of the pass flag and the error
count or the data bridge, or giving the clock bridge or d_cosim other
delays, moved that time by at most 6 %. The deck now runs the logic as the
Verilator library, and a whole self-test run at tt took 7.2 minutes against
3.0 minutes for a channel run of 204 ns, 1.75 s against 0.88 s of processor
time per simulated ns.

8 Drawn slicer, injector and bias
=================================

8.1 Dummy of the injector sink in LVS
-------------------------------------

The sink's right-hand dummy had both strips on the sink node and its gate on
vss. netgen did not drop it as a shorted dummy and counted 11 devices
against 10. The dummy's gate is tied to the sink node as well, so every
terminal shares one net.

8.2 Minimum areas in the injector
---------------------------------

The first DRC of the injector failed Metal2's minimum area at three stacks
of Via1 and Via2 and found a 0.085 um Metal1 notch between the PMOS drain
strips and the output lines. Each stack has a short piece of Metal2, and the
drain jog covers the whole height of the strip.

8.3 Slicer timing on the full-overlap bound
-------------------------------------------

The first drawn slicer met its own sign-off, but copies of the channel deck
at ss_hot with pre_layout = 1 on every device, and the other blocks as
schematics, read 507 ps of SR latch settling and 0.110 ns of dout setup
margin against 450 ps and 0.2 ns. With the slicer's extracted wiring deleted
the same copies read 369.3 ps and 0.250 ns, so the wiring set the miss.
Deleting one group at a time gained 33 ps on the latch nodes, 34 ps on the
buffer and set nodes, 23 ps on the pair drains and the tail and 12 ps on the
clock. Moving the clock away from the inputs, running the digital wiring on
two metals and q and qb on Metal3 over the rows brought the copies to 479.5
ps and 0.136 ns. In copies with devices widened in the extracted netlist,
only a wider first buffer after the latch paid (459.6 ps with 1.75 times its
width), while wider second buffers, latch devices or SR latch devices each
read 488 to 496 ps, since they load the nodes before them. The first buffer
is drawn at 2.1 um and 1.4 um and the second at 1.5 um. The copies then read
470.0 ps and 0.154 ns with the schematic core, and the channel_full_overlap
run with every block extracted and the redrawn core of Section 5.8 reads
437.9 ps and 0.256 ns at ss_hot. No run split that gain between the slicer's
buffers and the redrawn core.
