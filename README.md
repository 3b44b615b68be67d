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

The channel is built from the cells below. Leaf cells are xschem schematics in
sg13_lv devices and the kit's rppd, and the levels above them are hand-written
SPICE.

```
 light_p ->|PD|--inp--+--[tia]--tiap--+                 +--[slicer]--q--[flop]--> dout
                      |  (sink)       +--[la 1]--[la 2]-+     ^            ^
 light_n ->|PD|--inn--+--[tia]--tian--+                   clk_sample    clk_buf
                      |                                       ^            ^
              [injector]<--[flop]<-- tx_bit      clk -->[clock buffer and delay]
                  ^ nbias
 iref -->[bias]---+--> sinks, LA tails, injector     [brurx_selftest] -> test_pass,
                                                                        test_errors[7:0]
```

The sources are arranged as the following table shows.

| Cell | Source | Contents |
|---|---|---|
| tia | schematics/tia.sch | CMOS inverter, rppd feedback resistor, common-mode sink |
| la | schematics/la.sch | two resistively loaded NMOS differential pairs |
| afe | spice/afe.spice, layout/afe.tcl | tia for each rail and la, drawn in Magic Tcl |
| slicer | schematics/slicer.sch | StrongARM latch and NAND SR latch |
| injector | schematics/injector.sch | NMOS sink steered to either TIA input or to vdd |
| bias | schematics/bias.sch | NMOS mirror diode fed by iref |
| brurx_rx | spice/brurx_rx.spice | the channel, with kit inverters for the clock and kit flops |
| brurx_selftest | rtl/brurx_selftest.sv | PRBS7 generator, checker and saturating error counter |
| brurx_model | rtl/brurx_model.sv | real-number model of the channel for chip simulations |

## 2 Results

Every figure below was printed by `signoff run signoff/brurx.toml`, run by
`make test` from .ci/run on a clean clone of commit 9e57781. The commits
after it change documents, records and the defaults of brurx_model. The core afe is simulated from the netlist that Magic
extracts from its drawn layout, with capacitance only, and bias, injector
and slicer from their schematics. The table that signoff writes labels these
rows "met on the schematic", although its netlist folder holds the extracted
afe.spice and the la_headroom run finds the 60 and 30 finger groups of the
drawn tails. The model rows come from brurx_model with the parameters that
the model bench reads from the extracted afe at the same corner. The worst
corner of each row is given. The run ended SIGNOFF OPEN, because four
project rows of the wiring stand in signoff/pending (below).

| Row | Limit | Worst figure | Where | Run | Source |
|---|---|---|---|---|---|
| PRBS7 errors, 20 uA pp, background 0 to 20 uA | 0 bits | 0 bits | tt | channel_prbs | extracted afe |
| PRBS7 errors, 20 uA pp, 10 uA background | 0 bits | 0 bits | every corner | channel_prbs | extracted afe |
| PRBS7 errors, 8 uA pp, background 0 and 10 uA | 0 bits | 0 bits | tt | channel_prbs | extracted afe |
| supply power, 800 Mb/s, 20 uA pp | 8 mW | 2.353 mW | tt | channel_prbs | extracted afe |
| TIA differential transimpedance | 68 dBOhm min | 69.541 dBOhm | ff_cold | tia_ac | extracted afe |
| TIA -3 dB bandwidth | 500 MHz min | 609.5 MHz | ss_cold | tia_ac | extracted afe |
| input noise, 1 MHz to 1.2 GHz (estimate from .noise) | 0.8 uA | 0.1958 uA | ss_hot | tia_ac | extracted afe |
| TIA loop phase margin | 45 deg min | 66.16 deg | ss_cold | tia_stb | extracted afe |
| start-up after the supply ramp | 100 ns | 81.25 ns | ss_hot | startup | extracted afe |
| offset sigma, 30 samples | 2.5 uA | 0.956 uA | tt | offset | extracted afe |
| self-test pass, diodes dark | 1 min | 1 | every corner | selftest | extracted afe and RTL |
| self-test errors, diodes dark | 0 bits | 0 bits | every corner | selftest | extracted afe and RTL |
| injected test current (stretch) | 14.4 to 17.6 uA | 14.793 uA | ss_cold | injector | extracted afe |
| transimpedance on the model | 68 dBOhm min | 69.57 dBOhm | ff_cold | model | model |
| model less the transistors | -1 to 1 dB | 0.086 dB | ss_cold | model | model and extracted afe |
| PRBS7 errors at 1.25 Gb/s, 20 uA pp (stretch) | 0 bits | 0 bits | tt | model | model |
| self-test logic bench failures | 0 | 0 | RTL | logic | RTL |
| unknown outputs after reset | 0 | 0 | RTL | logic | RTL |
| routing violations | 0 | 0 | flow | flow | routed logic |
| worst setup slack, 5 % derate | 0 ns min | 0.0401 ns | flow | flow | routed logic |
| worst hold slack, 5 % derate | 0 ns min | 0.06 ns | flow | flow | routed logic |

The drawn core has its own sign-off, `signoff run signoff/afe.toml`, in the
same `make test`. It gave SIGNOFF PASS. It passes the kit's DRC deck with no
error, matches its schematic in LVS, measures 3286.9 um2, and its row is
given below.

| Row | Limit | Worst figure | Where | Run | Source |
|---|---|---|---|---|---|
| TIA differential transimpedance of the drawn core | 68 dBOhm min | 69.541 dBOhm | ff_cold | tia_ac (afe_tia_ac.spice) | extracted afe |

The project adds rows of its own for the design targets of the plan, all
from the same run of `signoff run signoff/brurx.toml`. The rows named full
overlap set pre_layout = 1 on every extracted device, since Magic's
extraction leaves out the gate-to-contact fringe that pre_layout = 0 assumes
(datasheet, Section 9). The wiring rows read the extracted capacitance of
the TIA nodes once, from the one netlist that every corner simulates. Four
of them miss the layout's budgets and stand open in signoff/pending, with the
attempts in the design failures, Section 5.7.

| Row | Limit | Worst figure | Where | Run | Source |
|---|---|---|---|---|---|
| TIA -3 dB bandwidth, full overlap on every block | 500 MHz min | 524.2 MHz | ss_cold | tia_full_overlap | extracted afe |
| LA stage-1 tail Vds - Vdsat, dark | 50 mV min | 95.0 mV | ss_cold | la_headroom | extracted afe |
| LA stage-2 tail Vds - Vdsat, dark | 100 mV min | 114.2 mV | ss_hot | la_headroom | extracted afe |
| SR latch output settled after the slicer's edge, 8 uA pp | 450 ps | 362.7 ps | ss_hot | channel_prbs | extracted afe |
| dout flop setup margin from the buffered clock, 8 uA pp | 0.2 ns min | 0.327 ns | ss_hot | channel_prbs | extracted afe |
| dout flop hold margin from the buffered clock, 8 uA pp | 0.05 ns min | 0.309 ns | ff_cold | channel_prbs | extracted afe |
| SR latch settled, full overlap on the slicer | 450 ps | 381.9 ps | ss_hot | slicer_full_overlap | slicer schematic |
| dout flop setup margin, full overlap on the slicer | 0.2 ns min | 0.307 ns | ss_hot | slicer_full_overlap | slicer schematic |
| sample position in the injected data | 0.3 UI min | 0.322 UI | ff_cold | selftest | extracted afe and RTL |
| LA zero crossing to the next sampling edge | 0.1 UI min | 0.489 UI | ss_cold | channel_prbs | extracted afe |
| sampling edge to the next LA zero crossing | 0.1 UI min | 0.379 UI | ss_hot | channel_prbs | extracted afe |
| wiring of inp, open | 8 fF | 13.59 fF | one netlist | wiring | extracted afe |
| wiring of inn, open | 8 fF | 15.35 fF | one netlist | wiring | extracted afe |
| wiring of tiap | 10 fF | 9.85 fF | one netlist | wiring | extracted afe |
| wiring of tian, open | 10 fF | 10.27 fF | one netlist | wiring | extracted afe |
| coupling from inp to inn, open | 1 fF | 1.32 fF | one netlist | wiring | extracted afe |

channel_prbs measures the dout flop's margins against the kit's Liberty of
the corner at the slews of q and the clock. The planted faults sink_off,
feedback_resistor and zero_seed, and layout_contact of the drawn core, were
caught in the same runs.

The run used 81.5 core-minutes in all, as .ci/run prints from the
processor time of `make test`, against a budget of 150. The table below gives
each bench's runs and core-minutes, which .ci/run prints from the span of
each run folder. The two configurations and their runs shared the 8 cores,
so the spans add up to more than the processor time.

| Bench | Runs | Core-minutes |
|---|---|---|
| selftest | 4 | 49.5 |
| channel_prbs | 11 | 27.8 |
| offset | 30 | 13.6 |
| startup | 4 | 7.3 |
| slicer_full_overlap | 4 | 3.7 |
| flow | 1 | 1.6 |
| injector | 4 | 0.5 |
| model, and the feedback_resistor fault | 8 | 0.5 |
| tia_ac (both configurations), tia_full_overlap, tia_stb, la_headroom and the sink_off fault | 24 | 0.7 |
| logic, the zero_seed fault, wiring | 6 | 0.2 |
| all spans, before rounding | 96 | 105.2 |

Runs outside CI are recorded in doc/mismatch.txt (`make mismatch`),
doc/long_prbs.txt (`make long-prbs`), doc/bathtub.txt (`make bathtub`) and
doc/time_step.txt (`make time-step`), in the design failures
(doc/failures.rst, the recorded self-test runs of `make selftest-dc` and
`make selftest-bridge`) and in the datasheet (the crossings of the ranges,
`make crossings`, and the curves of `make plots`). The datasheet is
doc/datasheet.rst.

## 3 Use

The project needs ngspice, xschem, Magic, Netgen, KLayout with its Python
module under `$PYTHON_EXE`, Icarus Verilog, Yosys, OpenROAD-flow-scripts, the
IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the sign-off command installed
on this machine. .ci/run installs make, Python, rsync, patch and GNU time
from Debian's packages where they are missing, and checks that the others
are there. `signoff run` simulates every bench at every corner of its row and judges
each figure against the specification. Only its last line `SIGNOFF PASS` is a
sign-off. `SIGNOFF OPEN` means that everything that failed is listed in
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
| `make plots` | tia_ac at every corner and channel_prbs at tt on the extracted afe | doc/tia_zt.png, doc/la_eye.png |
| `make mismatch` | channel_prbs at 8 uA pp over ten seeds of mismatch | doc/mismatch.txt |
| `make crossings` | the shortest bench of each block at the crossings of the ranges | datasheet, Section 11 |
| `make selftest-dc`, `make selftest-bridge` | the selftest bench with dc light and with slow bridges | design failures, Section 4.2 |
| `make time-step` | channel_prbs at tt with time steps of 2, 5 and 10 ps | doc/time_step.txt |
