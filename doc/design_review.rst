.. =============================================================================
.. design_review.rst                      review findings of the channel plan
.. =============================================================================

=========================
brurx Design Review Table
=========================

1 Findings
==========

The plan was read for faults that a concrete case can show, at the worst
corner, with real loads. The table below gives each finding with its failing
case, its severity, the fix carried into the design and the test or run that
covers it. The last column says plainly whether that test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - LA stage 1 at ss_cold, 1.08 V, diodes dark. The TIA inverter runs in
       weak inversion with its trip point near 0.55 V, and the stage-1 tail
       falls into triode.
     - serious
     - Matched NMOS sinks of about 50 uA per rail, mirrored from nbias, lift
       the TIA output common mode by about 0.2 V. Their noise and offset are
       charged to the budgets.
     - Project rows la_headroom_1 and la_headroom_2 (bench la_headroom) at
       every corner. They exist.
   * - 2
     - TIA bandwidth at ss_hot. Cgd of both inverter devices sits across Rf,
       and a skewed or large inverter drops the bandwidth below 500 MHz.
     - serious
     - Small unskewed inverter of about 0.4 mA at typical, feedback
       capacitance of at most 25 fF.
     - Row tia_bw at every corner exists. tia_ac printed the feedback
       capacitance cf_ff while it ran on the schematic, and no longer does,
       since the extracted afe has no device of that name (finding 10).
   * - 3
     - Retiming. A falling-edge dout flop leaves no setup margin at ss_hot
       with the 5 % derate.
     - serious
     - The SR latch holds its decision for a full cycle and a kit flop
       retimes it on the next rising edge.
     - channel_prbs prints setup_margin_ns and hold_margin_ns at every corner
       of its rows, and the flow rows use rx_bit and tx_bit budgets measured
       by the selftest bench at ss_cold and ff_cold. They exist.
   * - 4
     - Entering test mode. The first comparisons hold decisions made before
       the injected current arrived, and a sink switched on late dips nbias.
     - serious
     - rst_n is released through two flops, a 16-cycle hold-off precedes the
       lock, test_pass needs 127 compared bits with no error and 64 ones,
       and the injector's sink stays on, steered to a dump at vdd.
     - Logic bench cases with the first bits complemented and with one error
       after bit 127 exist. The selftest run with a 1 uA dc differential
       current of each sign before test_en exists as make selftest-dc.
   * - 5
     - Loop latency across the d_cosim boundary. Default bridge delays of
       1 ns add a cycle, so a fixed-latency checker fails a good die.
     - serious
     - Bridges with a stated 100 ps delay and 50 ps edges, tx_bit retimed in
       brurx_rx by a kit flop, and a checker that locks to the latency (1 to
       6 cycles) at which 16 bits match.
     - Logic bench cases at latencies 1 to 6 and the selftest run at every
       corner exist. selftest also prints sample_ui, held at 0.3 UI by a
       project row. The run with bridge delays of 0.1 ns and 0.85 ns exists
       as make selftest-bridge.
   * - 6
     - The self-test passes a dead channel. A zero seed or a split reset
       release locks the generator at zero, and an unknown dout compares as
       correct.
     - serious
     - Seed 1111111, synchronous release, reseed on zero, compare with ===,
       and 64 ones in the reference window.
     - Logic bench cases stuck at 0, stuck at 1, inverted and unknown, and
       the planted fault zero_seed. They exist.
   * - 7
     - The model's transimpedance leaves out the current that passes
       straight through Rf, which costs 0.8 to 1.6 dB at ss_cold.
     - moderate
     - The model uses Zt = Rf (1 - 1/(gm Rf)) a/(1+a) with gm, go and Rf
       from the block run.
     - Row model_agreement at every corner exists. The model bench reads
       0.072 dB at ss_cold, the largest of the four corners.
   * - 8
     - Self-test logic at 800 MHz on the slow cells with the 5 % derate. The
       counter's top bit misses setup by 0.14 ns.
     - moderate
     - The error bit is registered before the counter. The received bit and
       the match flags are registered too, and the window counts are LFSR
       counts.
     - Row flow_setup exists and is met.
   * - 9
     - CI time. Thirty offset samples as full-chain transients take two
       thirds of the CI budget.
     - moderate
     - Run-time budgets of 3 core-minutes for channel_prbs, 4 for selftest
       and 0.5 a sample for offset.
     - The CI log prints the run time of all benches together. It was 500 s
       on 8 cores on the schematic, 1378 s in the make test run of the
       channel on the extracted afe, and 1183 s with the model bench in the
       .ci/run of a clean clone, which took about 20.5 minutes in all.
       .ci/run now prints the core-minutes of the whole test and of each
       bench (finding 24).

2 Findings on the drawn core and the model
==========================================

The plan of the drawn core and the model was read again against a flat
netlist of afe in the form that extraction writes. The table below gives each
finding with its failing case, its severity, the fix and the test or run that
covers it, and says whether that test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - Benches that read devices by name stop with "no such device" on the
       extracted core, since extraction renumbers devices and splits them into
       finger groups. tia_ac read Cf from the rail-p inverter and la_headroom
       read the LA tails by name.
     - serious
     - la_headroom is a command bench that finds the tails by their nets in
       the netlist it simulates and takes the worst of every finger group.
       tia_ac no longer prints Cf. No other bench probes a device.
     - tia_ac and la_headroom at every corner on the extracted afe exist. The
       model bench reads its parameters from port-level AC, DC and noise
       runs, with no probe of a device.
   * - 11
     - A label names a net but cannot split it, so the TIA loop cannot be
       broken at a label, and the extracted afe holds no tia subcircuit to
       edit.
     - serious
     - tia_stb renames the tiap end of the one rppd between inp and tiap. On
       the extracted afe that resistor is in afe itself, and on the schematic
       a copy of each subcircuit on the way down is opened. The Rf dummy
       strips have both ends on vss, so that resistor stays unique.
     - tia_stability at every corner on the extracted afe exists.
   * - 12
     - A circuit fault patched into a schematic never reaches the extracted
       core, and a probe of an inner net that a faulty layout renames crashes,
       which is no catch.
     - serious
     - sink_off patches layout/afe.tcl and tia.sch together and is rebuilt by
       make layout netlists. The LA tails are labelled in the top cell as
       xla_tail1 and xla_tail2.
     - sink_off on la_headroom_1 with the extracted afe exists.
   * - 13
     - Rf of half length on one rail moves the differential Zt only to
       67.8 dB to 68.5 dB, inside the model's 1 dB agreement.
     - serious
     - Both Rf take their length from rf_l in layout/afe.tcl and from the one
       tia.sch that both rails instantiate.
     - The planted fault feedback_resistor halves that length on both and is
       caught on model_zt at every corner. The model bench reads Rf of each
       rail from its own sources.
   * - 14
     - The core's row afe_zt ran a deck that instantiates bias, injector and
       slicer, which are no cells of the core's sign-off.
     - serious
     - afe.toml has its own deck, afe_tia_ac.spice, which includes the built
       netlists of bias, injector and slicer and shares the bench body
       tia_ac.inc with the channel's tia_ac.
     - afe_zt at every corner exists.
   * - 15
     - ABBA groups of an odd finger count put drains at the row ends, so an
       end dummy hangs on tiap alone.
     - moderate
     - The TIA inverters have NMOS ng = 4 and PMOS ng = 8, and the LA stage-1
       pair ng = 8, each in groups of an even count that end on a source.
     - lvs, and tia_bw and offset at every corner after the change, exist.
   * - 16
     - Sinks interdigitated with bias units put bias devices inside afe.
     - moderate
     - The two sinks are interdigitated with each other only, in groups of
       two strings that share one input strip (A B A B A over B A B A B),
       which keeps the input diffusion half that of single strings.
     - lvs exists.
   * - 17
     - The extracted devices carry pre_layout = 0, which drops part of the
       overlap capacitance that the schematic models, so the extracted
       bandwidth reads high against the schematic.
     - moderate
     - Extracted margins are read with this in mind, and the wiring bench
       prints the capacitance of inp, inn, tiap and tian beside the 3 fF and
       5 fF estimates they replace.
     - The wiring bench exists.
   * - 18
     - Common centroid across the axis makes inp and inn cross the nbias
       line.
     - moderate
     - inp and inn may cross nbias once each on another metal at right
       angles. In the drawn core each crosses it once, on Metal2 over the
       upper sink row.
     - The wiring bench prints the coupling of inp and inn to nbias and to the
       LA outputs. Noise and offset run on the extracted afe.

3 Repairs of the first cut
==========================

The first cut that worked on the schematic was measured against the plan's
budgets, and six faults were found. The table below gives each with its
failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Offset sigma of 2.03 uA at tt against a budget of 1.3 uA. At 8 uA pp a
       die at two sigma loses its errorless reception.
     - serious
     - The sinks are strings of two mirror units at four times the area, and
       Rf is 1 um wide. The breakdown by device group is in the design
       failures, Section 1.8.
     - Row offset (0.993 uA on the extracted afe) exists. make mismatch runs
       the channel at 8 uA pp over ten seeds, outside CI.
   * - R2
     - The sample position in the injected data was 0.099 UI at ss_cold and
       the SR latch settled 531 ps after the edge at ss_hot.
     - moderate
     - The slicer samples eight kit inverters after the clock that launches
       the injected data, and the SR latch's reset pulls the other NAND's
       stack down directly.
     - Project rows sample_ui and slicer_settle exist and are met.
   * - R3
     - One sampling phase serves every corner, and the LA output crossed
       zero 0.14 UI before the sampling edge at ss_cold.
     - moderate
     - channel_prbs prints the least time from an LA zero crossing to the
       next sampling edge and from the edge to the next crossing.
     - Project rows sample_setup and sample_hold (0.1 UI at every corner)
       exist.
   * - R4
     - Start-up took 80 ns at ss_hot against the 100 ns limit, and the drawn
       nbias wire adds load.
     - moderate
     - The bias filter is 1.3 kOhm. The 20 uA reference charging the mirror
       gates now sets the time.
     - Row startup (76.25 ns at ss_hot on the extracted afe) exists. The
       30 ns budget is not met.
   * - R5
     - tia_stb edited the tia subcircuit, which the extracted afe does not
       have.
     - serious
     - The loop is broken at the tiap end of the one rppd between inp and
       tiap, as finding 11 gives.
     - Row tia_stability on the extracted afe exists.
   * - R6
     - The self-test runs of findings 4 and 5 were not recorded.
     - moderate
     - selftest takes bench parameters for a late test_en with a dc current
       and for the bridge delay, whose defaults keep the signed-off run.
     - make selftest-dc and make selftest-bridge exist, with their results in
       the design failures, Section 4.2.

4 Findings on the drawn core as landed
======================================

The landed channel, with afe drawn and extracted, was read again against its
sign-off run. The table below gives each finding with its failing case, its
severity, the fix and the test or run that covers it, and says whether that
test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - The extracted devices carry pre_layout = 0, which shortens the overlap
       length by about 30 % on the assumption that the extractor adds the
       gate-to-contact fringe, and Magic's capacitance extraction does not.
       With pre_layout = 1 the extracted afe read 492.5 MHz at ss_cold, so
       the 500 MHz row was not shown. The inputs carried 18 fF of wiring
       against a 3 fF estimate, with 3.85 fF from inp to inn.
     - serious
     - A project row on the full-overlap bound, at least 500 MHz at every
       corner, on all four blocks with the channel's wire loads between
       them. Rf is 14.0 um long in place of 15.1 um, and the core is redrawn
       with shorter input and output runs and the gate tracks of the two
       rails apart.
     - Row tia_bw_full_overlap (bench tia_full_overlap, all four blocks as
       cells, the channel's wire loads between them) at every corner
       exists, and reads 524.2 MHz at ss_cold. The wiring rows of finding 23
       bound the wiring of the TIA nodes.
   * - 20
     - Each finger group of the common-centroid rows was a device of its own,
       so the fingers of the two rails sat at diffusion edges in unequal
       numbers (TIA NMOS 4 of 4 against 2 of 4). The kit's models take no
       diffusion-length parameters, so no simulation shows the offset that
       the unequal stress gives.
     - serious
     - Each common-centroid row lies on one continuous diffusion with shared
       source strips and a dummy finger at each end of the same diffusion.
     - The wiring bench counts the fingers of each rail at a diffusion end
       from the extracted strip areas, and the datasheet gives them in
       Section 9. This exists. No simulation shows the stress itself.
   * - 21
     - The model bench swung each rail by IPP/2 in antiphase, so the
       difference swung by 2 IPP peak to peak against ipp in the transistor
       benches. The sensitivity of the bathtub, the long runs and model_1g25
       were at twice their stated current.
     - serious
     - One definition of the stimulus, I = ibg + (ipp/2) b on rail p and its
       complement on rail n, in the model bench as in every deck.
     - A unit test runs the model bench in Icarus and fails at twice, half
       or swapped currents, and every model run checks the light it drove.
       make long-prbs and make bathtub were rerun. They exist.
   * - 22
     - slicer_still measured the SR latch output from the slicer's clock,
       but the dout flop samples on the buffered clock, 164 to 389 ps
       earlier, so the row guarded nothing, and the flop's setup and hold
       margins had no row.
     - moderate
     - slicer_still is dropped. The dout flop's setup and hold margins are
       measured from the buffered clock at 8 uA pp, against the kit's
       setup and hold at the slews that q and the clock have.
     - Project rows dout_setup (0.2 ns) and dout_hold (50 ps) on
       channel_prbs at every corner exist.
   * - 23
     - The wiring bench did not run in CI, since no row used it, while the
       README cited its figures as from the same run.
     - moderate
     - Project rows on the extracted capacitance of the TIA nodes, with the
       layout's budgets as limits.
     - Project rows wiring_inp, wiring_inn, wiring_tiap, wiring_tian and
       wiring_inputs exist. tiap meets its budget, and the other four stand
       in signoff/pending with their best figures.
   * - 24
     - channel_prbs took 15 to 17 minutes a run on the extracted afe with a
       2 ps step, and CI took 39 minutes on 8 cores.
     - moderate
     - channel_prbs runs with a 10 ps step, fitted to the 50 ps edges of
       the clock and the light. slicer_timing is gone, since channel_prbs
       at 8 uA pp gives its figures. The configurations run side by side.
     - make time-step records the channel's figures at 2, 5 and 10 ps, and
       .ci/run prints the core-minutes of the whole test and of each bench.
       They exist. The .ci/run of a clean clone used 81.5 core-minutes and
       took about 19 minutes on 8 cores.

5 Findings on the plan for the rest of the channel
==================================================

The plan for drawing slicer, injector and bias and for the repairs above was
read against copies of the CI's decks, run one at a time. The table below
gives each finding in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - A full-overlap target of 550 MHz at ss_cold cannot come from layout
       alone. With the TIA wiring at its budget the bound read 515.4 MHz and
       with no TIA wiring 534.7 MHz, since each sink string presents 18.2 fF
       on its input.
     - serious
     - The input budget carries the sink's 18 fF, and the target on the
       full-overlap bound is 530 MHz at ss_cold and 700 MHz at ss_hot,
       reached by sizing with its costs charged. Rf is 14.0 um in place of
       15.1 um, which costs about 0.6 dB of transimpedance, and the sinks
       carry 60 uA in place of 50 uA to keep the stage-1 tail headroom with
       low passives. The bound reads about 524 MHz at ss_cold, short of the
       530 MHz target, because the transimpedance with slow devices and low
       passives sets how short Rf can be (design failures, Section 1.11).
     - Row tia_bw_full_overlap at every corner exists.
   * - 26
     - CI time. The configurations ran one after another, and the new locked
       rows add selftest and startup at every corner and one channel run.
     - serious
     - The budget is in core-minutes for the whole of CI, the per-block
       decks carry the other blocks as schematics, and the configurations
       run side by side.
     - .ci/run prints the core-minutes of the whole test and of each bench.
       It exists.
   * - 27
     - The slicer's timing on the extracted slicer with pre_layout = 0 is
       about 80 ps faster than with the full overlap, and with doubled wire
       loads it fails 450 ps on the full overlap while the dout flop's setup
       margin at ss_hot falls to its 0.2 ns budget.
     - serious
     - Project rows for the SR latch settling and the dout flop's setup
       margin on the full-overlap bound of the slicer, on a short slicer
       bench, with the SR latch and its buffers sized for margin there.
       slicer_still gives way to the flop's hold row.
     - Project rows slicer_settle_full_overlap (450 ps) and
       slicer_setup_full_overlap (0.2 ns) on the short bench
       slicer_full_overlap at every corner exist. The slicer is not drawn
       yet, so they run on its schematic, which carries the full overlap
       already.
   * - 28
     - afe.toml's deck loads afe with the schematics of the other blocks,
       which lose their wire loads once drawn, and brurx_rx carried no
       wiring between blocks, so a full-overlap row there is not
       conservative.
     - moderate
     - tia_bw_full_overlap runs in brurx.toml with all four blocks as cells,
       and brurx_rx carries estimated loads on the nets between the blocks
       (the TIA inputs, the LA outputs, clk_sample, nbias and iref).
     - Row tia_bw_full_overlap exists. The loads of nbias and iref moved
       from the bias schematic to brurx_rx.
   * - 29
     - An injector sink built from one of the bias diode's 2 um units
       mirrors 10 uA, 18.7 to 21.7 uA pp, outside the 14.4 to 17.6 uA window
       at every corner.
     - moderate
     - The ratio is the requirement, not a shared unit. The sink of
       1.58 um keeps the injected current inside the window.
     - Row injector_16u (stretch) exists. The injector is not drawn yet, so
       its drawn ratio is not tested yet.

6 Findings on the repaired core and the plan for the trim
=========================================================

The repaired core was read against its sign-off run, its run folders and
copies of the channel deck with the full overlap on every extracted device,
and the plan for the offset trim, the cell prefix and the model's timing was
read against the landed files. The table below gives the findings that the
drawing of the other blocks and the model's repairs answer. Findings 38, 39,
41, 42 and 43 bear on the offset trim, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - The slicer's full-overlap rows judged nothing. The slicer was a
       schematic, its input a table of LA levels typed in from another run,
       and the bench set no device.
     - serious
     - The whole channel runs at 8 uA pp on the full-overlap netlist of the
       four extracted blocks, and the bench fails unless it set every
       transistor of the netlist. The typed-in levels are gone.
     - Bench channel_full_overlap with rows slicer_settle_full_overlap,
       dout_setup_full_overlap, sample_setup_full_overlap and
       sample_hold_full_overlap at every corner, and bench
       selftest_full_overlap with row sample_ui_full_overlap at ff_cold.
       They exist.
   * - 31
     - The inputs were loaded unequally, 13.59 against 15.35 fF in total and
       1.42 against 2.50 fF to vdd, from different contact tracks.
     - moderate
     - Both inputs run on Metal2 tracks between the TIA rows that swap
       places at the axis.
     - Rows wiring_input_balance (0.5 fF) and wiring_input_vdd_balance
       (0.3 fF). They exist and are met.
   * - 32
     - The matched rows were D A A B B B B A A D, a systematic stress
       offset that the models cannot show, and the LA stage-2 pair was two
       mirrored devices.
     - moderate
     - Two dummies at each end and the order A B B A B A A B in every
       matched row, and the stage-2 pair common centroid.
     - The wiring bench prints each rail's mean of 1/SA + 1/SB from the
       drawn rows, and the datasheet's matching table gives them. They
       exist.
   * - 33
     - The model bench sampled 1.022 ns after the bit starts at tt, the
       channel about 1.196 ns, so the bathtub's zero lay at an instant the
       chip does not use.
     - serious
     - The model bench clocks at the phase of channel_prbs and times the
       model's clock-to-sample delay on the clock chain and the slicer at
       its corner. The records are rerun.
     - Row model_eye_agreement, make long-prbs and make bathtub. The row
       misses at ss_hot (design failures, Section 6.5).
   * - 34
     - The model's one pole lay 6 % to 16 % below the transistors'
       bandwidth, and no row compared bandwidth or time response.
     - serious
     - A second-order section fitted to the AC run of the blocks, and rows
       on the bandwidth and on the output at the decision instants.
     - Rows model_bw_agreement and model_eye_agreement. They exist.
   * - 35
     - The self-test run cost about 12 core-minutes a corner against 2.5
       for a channel run of similar length.
     - moderate
     - The logic runs through d_cosim as a Verilator library. The bridges
       set most of the remaining cost (design failures, Section 7.4).
     - .ci/run prints the core-minutes of the whole test and of each bench.
       It exists.
   * - 36
     - doc/mismatch.txt predated the repaired core, the README quoted the
       run of an earlier commit, and the ss_cold retiming rows rested on an
       unwritten choice of Liberty.
     - moderate
     - make mismatch rerun, the README quotes the run of its own commit,
       and the choice is written beside the rows and in the datasheet.
     - Records. They exist.
   * - 37
     - The bandwidth margin on the bound rests on estimated loads between
       the blocks, and the channel top is not drawn.
     - moderate
     - signoff/pending lists the undrawn channel top, and the sinks sit
       beside the TIA rows.
     - signoff/pending and the wiring rows. They exist.
   * - 40
     - A fit on the pre_layout = 0 run would be 16 % to 19 % faster than
       the bound, and the model's clock-to-sample delay was a fixed 321 ps.
     - moderate
     - The fit and the bandwidth row on the full-overlap bound, and the
       clock chain and the slicer timed in the model bench.
     - Rows model_bw_agreement and model_eye_agreement. They exist.
   * - 44
     - With four fingers a rail the TIA NMOS can only be A B B A, which
       leaves rail A at the ends, and interleaving adds A-B boundaries that
       couple the rails.
     - moderate
     - Eight fingers a rail of 1.5 um in the order A B B A B A A B. The
       order A B B A A B B A that the plan named still differs by 21.7 %,
       since a mirror-symmetric order puts one rail at both ends.
     - Matching figures of the wiring bench, and the row wiring_inputs,
       which misses at 2.261 fF against 1 fF (design failures, Section 5.8).
