<!-- ========================================================================== -->
<!-- README.md                          brurx dual-rail optical receiver channel -->
<!-- ========================================================================== -->

# brurx

brurx is one channel of a dual-rail optical receiver in IHP SG13G2 at 1.2 V.
It receives 800 Mb/s NRZ from two photodiodes lit by complementary beams and
delivers a bit retimed on the bench clock. A pseudo-differential pair of
shunt-feedback inverter TIAs follows the difference of the two photocurrents,
so background light on both rails cancels. A two-stage limiting amplifier
drives a StrongARM latch, an SR latch holds each decision for a cycle, and a
kit flop retimes it. For wafer sort, a current injector driven by a PRBS7
generator replaces the light, and a checker counts the errors of the retimed
bits.

## 1 Block diagram

The channel is built from the cells below. Leaf cells are xschem schematics in
sg13_lv devices and the kit's rppd, and the levels above them are hand-written
SPICE.

```
 light_p ->|PD|--inp--+--[tia]--tiap--+                 +--[slicer]--q--[flop]--> dout
                      |  (sink)       +--[la 1]--[la 2]-+     ^          ^
 light_n ->|PD|--inn--+--[tia]--tian--+                    clk_buf    clk_buf
                      |                                       ^
              [injector]<--[flop]<-- tx_bit      clk -->[clock buffer]
                  ^ nbias
 iref -->[bias]---+--> sinks, LA tails, injector     [brurx_selftest] -> test_pass,
                                                                        test_errors[7:0]
```

The sources are arranged as the following table shows.

| Cell | Source | Contents |
|---|---|---|
| tia | schematics/tia.sch | CMOS inverter, rppd feedback resistor, common-mode sink |
| la | schematics/la.sch | two resistively loaded NMOS differential pairs |
| afe | spice/afe.spice | tia for each rail and la |
| slicer | schematics/slicer.sch | StrongARM latch and NAND SR latch |
| injector | schematics/injector.sch | NMOS sink steered to either TIA input or to vdd |
| bias | schematics/bias.sch | NMOS mirror diode fed by iref |
| brurx_rx | spice/brurx_rx.spice | the channel, with kit inverters for the clock and kit flops |
| brurx_selftest | rtl/brurx_selftest.sv | PRBS7 generator, checker and saturating error counter |

## 2 Results

RESULTS

## 3 Use

The project needs ngspice, xschem, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT` and `signoff`, the sign-off command installed on this machine.
`signoff run` simulates every bench at every corner of its row and judges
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
