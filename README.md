<!-- ========================================================================== -->
<!-- README.md                          brurx dual-rail optical receiver channel -->
<!-- ========================================================================== -->

# brurx

brurx is one channel of a dual-rail optical receiver in IHP SG13G2 at 1.2 V.
It receives 800 Mb/s NRZ from two photodiodes lit by complementary beams and
delivers a bit retimed on the bench clock. A pseudo-differential pair of
shunt-feedback inverter TIAs follows the difference of the two photocurrents,
so background light on both rails cancels. A two-stage limiting amplifier
drives a StrongARM latch on a delayed copy of the clock, an SR latch holds
each decision, and a kit flop retimes it. For wafer sort, a current injector driven by a PRBS7
generator replaces the light, and a checker counts the errors of the retimed
bits.

## 1 Block diagram

The channel is built from the cells below. Every cell carries the prefix
brurx_, so the IP's GDS, LEF and netlists never collide with a chip's own
cells. Leaf cells are xschem schematics in sg13_lv devices and the kit's
rppd, and the levels above them are hand-written SPICE. The four analog
blocks are drawn in Magic Tcl and extracted, and every bench of the channel
simulates their extracted netlists.

```
 light_p ->|PD|--inp--+--[brurx_tia]--tiap--+                 +--[brurx_slicer]--q--[flop]--> dout
                      |  (sink)             +--[brurx_la]-----+       ^               ^
 light_n ->|PD|--inn--+--[brurx_tia]--tian--+                     clk_sample        clk_buf
                      |                                               ^               ^
          [brurx_injector]<--[flop]<-- tx_bit            clk -->[clock buffer and delay]
                  ^ nbias
 iref -->[brurx_bias]-+--> sinks, LA tails, injector   [brurx_selftest] -> test_pass,
                                                                          test_errors[7:0]
```

The sources are arranged as the following table shows.

| Cell | Source | Contents |
|---|---|---|
| brurx_tia | schematics/brurx_tia.sch | CMOS inverter, rppd feedback resistor, common-mode sink |
| brurx_la | schematics/brurx_la.sch | two resistively loaded NMOS differential pairs |
| brurx_afe | spice/brurx_afe.spice, layout/afe.tcl | brurx_tia for each rail and brurx_la, drawn |
| brurx_slicer | schematics/brurx_slicer.sch, layout/slicer.tcl | StrongARM latch and NAND SR latch, drawn |
| brurx_injector | schematics/brurx_injector.sch, layout/injector.tcl | NMOS sink steered to either TIA input or to vdd, drawn |
| brurx_bias | schematics/brurx_bias.sch, layout/bias.tcl | NMOS mirror diode fed by iref, drawn |
| brurx_rx | spice/brurx_rx.spice | the channel, with kit inverters for the clock and kit flops |
| brurx_selftest | rtl/brurx_selftest.sv | PRBS7 generator, checker and saturating error counter |
| brurx_model | rtl/brurx_model.sv | real-number model of the channel for chip simulations |

`make layout` writes the GDS and the LEF of each drawn block into
build/layout, and doc/layout.png shows the four blocks.

## 2 Results

Every figure below was printed by `make test`, run by .ci/run on a clean
clone of commit 51c8ead, whose code this README describes. The commits after
it change documents, records and the model-corners target, which runs
outside CI. All four analog blocks are simulated from the netlists that
Magic extracts from their drawn layouts, with capacitance only. The rows
marked full-overlap bound run the same netlists with pre_layout = 1 on every
extracted device (datasheet, Section 9.3). The model rows come from
brurx_model with the parameters that the model bench reads from the
extracted blocks at the same corner. The worst corner of each row is given.
brurx.toml ended SIGNOFF OPEN, with every failed row in signoff/pending,
and its planted faults sink_off, feedback_resistor and zero_seed were caught.

The table below gives the rows of the specification.

| Row | Limit | Worst figure | Where | Run | Source |
|---|---|---|---|---|---|
| PRBS7 errors, 20 uA pp, background 0 to 20 uA | 0 bits | 0 bits | tt | channel_prbs | extracted blocks |
| PRBS7 errors, 20 uA pp, 10 uA background | 0 bits | 0 bits | every corner | channel_prbs | extracted blocks |
| PRBS7 errors, 8 uA pp, background 0 and 10 uA | 0 bits | 0 bits | tt | channel_prbs | extracted blocks |
| supply power, 800 Mb/s, 20 uA pp | 8 mW | 2.311 mW | tt | channel_prbs | extracted blocks |
| TIA differential transimpedance | 68 dBOhm min | 69.52 dBOhm | ff_cold | tia_ac | extracted blocks |
| TIA -3 dB bandwidth | 500 MHz min | 587.0 MHz | ss_cold | tia_ac | extracted blocks |
| input noise, 1 MHz to 1.2 GHz (estimate from .noise) | 0.8 uA | 0.1946 uA | ss_hot | tia_ac | extracted blocks |
| TIA loop phase margin | 45 deg min | 66.41 deg | ss_cold | tia_stb | extracted blocks |
| start-up after the supply ramp | 100 ns | 81.25 ns | ss_hot | startup | extracted blocks |
| offset sigma, 30 samples | 2.5 uA | 0.973 uA | tt | offset | extracted blocks |
| self-test pass, diodes dark | 1 min | 1 | every corner | selftest | extracted blocks and RTL |
| self-test errors, diodes dark | 0 bits | 0 bits | every corner | selftest | extracted blocks and RTL |
| injected test current (stretch) | 14.4 to 17.6 uA | 14.73 uA | ss_cold | injector | extracted blocks |
| transimpedance on the model | 68 dBOhm min | 69.55 dBOhm | ff_cold | model | model |
| model less the transistors | -1 to 1 dB | 0.093 dB | ss_cold | model | model and extracted blocks |
| PRBS7 errors at 1.25 Gb/s, 20 uA pp (stretch) | 0 bits | 0 bits | tt | model | model |
| self-test logic bench failures | 0 | 0 | RTL | logic | RTL |
| unknown outputs after reset | 0 | 0 | RTL | logic | RTL |
| routing violations | 0 | 0 | flow | flow | routed logic |
| worst setup slack, 5 % derate | 0 ns min | 0.0401 ns | flow | flow | routed logic |
| worst hold slack, 5 % derate | 0 ns min | 0.06 ns | flow | flow | routed logic |

Each drawn block has its own sign-off in the same `make test`, whose deck
carries the other blocks as their schematics. Each gave SIGNOFF PASS: no DRC
error in the kit's KLayout deck, an LVS match, a checked LEF and its locked
row, given below.

| Configuration | Row | Limit | Worst figure | Where | Area |
|---|---|---|---|---|---|
| afe.toml | TIA transimpedance of the drawn core | 68 dBOhm min | 69.52 dBOhm | ff_cold | 3650.6 um2 |
| slicer.toml | PRBS7 errors, 8 uA pp, drawn slicer | 0 bits | 0 bits | tt | 398.4 um2 |
| injector.toml | self-test pass, drawn injector | 1 min | 1 | every corner | 151.3 um2 |
| bias.toml | start-up, drawn bias | 100 ns | 77.5 ns | ss_hot | 71.2 um2 |

The project adds rows of its own for the design targets of the plan, all
from the same run of brurx.toml. Seven of them miss and stand open in
signoff/pending, with the attempts in the design failures.

| Row | Limit | Worst figure | Where | Run | Source |
|---|---|---|---|---|---|
| TIA -3 dB bandwidth | 500 MHz min | 505.0 MHz | ss_cold | tia_full_overlap | full-overlap bound |
| LA stage-1 tail Vds - Vdsat, dark | 50 mV min | 97.0 mV | ss_cold | la_headroom | extracted blocks |
| LA stage-2 tail Vds - Vdsat, dark | 100 mV min | 111.2 mV | ss_hot | la_headroom | extracted blocks |
| SR latch settled after the slicer's edge, 8 uA pp | 450 ps | 375.0 ps | ss_hot | channel_prbs | extracted blocks |
| dout flop setup margin, 8 uA pp | 0.2 ns min | 0.324 ns | ss_hot | channel_prbs | extracted blocks |
| dout flop hold margin, 8 uA pp | 0.05 ns min | 0.311 ns | ff_cold | channel_prbs | extracted blocks |
| LA zero crossing to the next sampling edge, 20 uA pp | 0.1 UI min | 0.476 UI | ss_cold | channel_prbs | extracted blocks |
| sampling edge to the next LA zero crossing, 20 uA pp | 0.1 UI min | 0.383 UI | ss_hot | channel_prbs | extracted blocks |
| SR latch settled, 8 uA pp | 450 ps | 437.9 ps | ss_hot | channel_full_overlap | full-overlap bound |
| dout flop setup margin, 8 uA pp | 0.2 ns min | 0.256 ns | ss_hot | channel_full_overlap | full-overlap bound |
| LA zero crossing to the next sampling edge, 8 uA pp | 0.1 UI min | 0.381 UI | ss_cold | channel_full_overlap | full-overlap bound |
| sampling edge to the next LA zero crossing, 8 uA pp | 0.1 UI min | 0.441 UI | ss_hot | channel_full_overlap | full-overlap bound |
| sample position in the injected data | 0.3 UI min | 0.315 UI | ss_cold | selftest | extracted blocks and RTL |
| sample position in the injected data, open | 0.3 UI min | 0.185 UI | ss_cold | selftest_full_overlap | full-overlap bound and RTL |
| model bandwidth less the transistors' | -5 to 5 % | 1.19 % | ss_cold | model | model and full-overlap bound |
| model TIA output less the transistors' at their instants, open | 10 % | 14.93 % | ss_hot | model | model and full-overlap bound |
| wiring of inp, open | 8 fF | 14.25 fF | one netlist | wiring | extracted brurx_afe |
| wiring of inn, open | 8 fF | 14.23 fF | one netlist | wiring | extracted brurx_afe |
| wiring of tiap, open | 10 fF | 10.82 fF | one netlist | wiring | extracted brurx_afe |
| wiring of tian, open | 10 fF | 11.05 fF | one netlist | wiring | extracted brurx_afe |
| coupling from inp to inn, open | 1 fF | 2.261 fF | one netlist | wiring | extracted brurx_afe |
| inp less inn, in total | -0.5 to 0.5 fF | 0.015 fF | one netlist | wiring | extracted brurx_afe |
| inp less inn, to vdd | -0.3 to 0.3 fF | -0.0008 fF | one netlist | wiring | extracted brurx_afe |

channel_prbs measures the dout flop's margins against the kit's Liberty of
the corner at the slews of q and the clock. The kit has no slow Liberty at
-40 C, so at ss_cold each requirement is the larger of the slow 125 C and
typical figures.

The run used 227.6 core-minutes in all, as .ci/run prints from the
processor time of `make test`, against the plan's budget of 180, so the
budget is not met and stands in signoff/pending. .ci/run also prints each
bench's wall minutes from the span of its run folders. The five
configurations and their runs shared the 8 cores, so those spans add up to
379.7 minutes, more than the processor time. The largest were channel_prbs
(11 runs, 90.4 wall minutes), the self-test in brurx.toml and
injector.toml (8 runs, 91.6), selftest_full_overlap (2 runs, 80.3) and
offset (30 runs, 35.2).

Runs outside CI are recorded in doc/mismatch.txt (`make mismatch`, no error
in ten seeds on the four extracted blocks), doc/long_prbs.txt (`make
long-prbs`), doc/bathtub.txt (`make bathtub`) and doc/time_step.txt (`make
time-step`, not rerun on the drawn blocks), in the design failures
(doc/failures.rst) and in the datasheet (the crossings of the ranges, `make
crossings`, not rerun on the drawn blocks, and the curves of `make plots`).
The datasheet is doc/datasheet.rst. Its Section 5 still gives the figures of
the run of commit 9e57781 on the core before its redraw, and Sections 8 and
9 give those of this release.

## 3 Use

The project needs ngspice, xschem, Magic, Netgen, KLayout with its Python
module under `$PYTHON_EXE`, Icarus Verilog, Verilator, Yosys,
OpenROAD-flow-scripts, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`,
the sign-off command installed on this machine. .ci/run installs make,
Python, rsync, patch, g++ and GNU time from Debian's packages where they are
missing, and checks that the others are there. The self-test deck runs the
logic through d_cosim as a library that ngspice's vlnggen compiles with
Verilator and g++.

`signoff run` simulates every bench at every corner of its row and judges
each figure against the specification. Only its last line `SIGNOFF PASS` is
a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending.

The main job, PRBS7 through the whole channel at the typical corner, runs on
its own with the first command below. The second one builds everything and
passes the tests, as CI does.

```
make channel
make test
```

`make pending` prints the rows and parts that are not met or not built yet.

The runs outside CI take the targets below. make plots and make bathtub
draw with matplotlib, which they install from PyPI into build/plot-python
the first time, since nothing else needs it.

| Target | Runs | Record |
|---|---|---|
| `make long-prbs` | 10^6 PRBS7 bits on brurx_model at 8 and 20 uA pp, every corner | doc/long_prbs.txt |
| `make bathtub` | brurx_model against photocurrent and sampling phase, every corner | doc/bathtub.txt, doc/bathtub.png |
| `make plots` | tia_ac at every corner and channel_prbs at tt on the extracted blocks | doc/tia_zt.png, doc/la_eye.png |
| `make layout-png` | the four drawn blocks side by side | doc/layout.png |
| `make mismatch` | channel_prbs at 8 uA pp over ten seeds of mismatch | doc/mismatch.txt |
| `make crossings` | the shortest bench of each block at the crossings of the ranges | datasheet, Section 11 |
| `make selftest-dc`, `make selftest-bridge` | the selftest bench with dc light and with slow bridges | design failures, Section 4.2 |
| `make time-step` | channel_prbs at tt with time steps of 2, 5 and 10 ps | doc/time_step.txt |
