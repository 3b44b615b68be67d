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
     - Row tia_bw at every corner. tia_ac also prints cf_ff. They exist.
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
       current of each sign before test_en does not exist yet.
   * - 5
     - Loop latency across the d_cosim boundary. Default bridge delays of
       1 ns add a cycle, so a fixed-latency checker fails a good die.
     - serious
     - Bridges with a stated 100 ps delay and 50 ps edges, tx_bit retimed in
       brurx_rx by a kit flop, and a checker that locks to the latency (1 to
       6 cycles) at which 16 bits match.
     - Logic bench cases at latencies 1 to 6 and the selftest run at every
       corner exist. selftest also prints sample_ui, which misses its 0.3 UI
       budget at ss_hot and ss_cold. The run with bridge delays of 0.1 ns and
       0.85 ns does not exist yet.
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
     - Row model_agreement at ss_cold. The model does not exist yet.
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
     - The CI log prints the run time of all benches together (500 s on
       8 cores in the last run). Each bench's own run time is not printed
       yet.
