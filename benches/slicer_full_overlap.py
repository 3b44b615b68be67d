# ==============================================================================
# slicer_full_overlap.py          slicer timing on the full-overlap device bound
# ==============================================================================

import os
import sys
from pathlib import Path

from benches import prbs7, retiming, slicer_timing
from benches.command import ROOT, environment, full_overlap, run_ngspice
from benches.waveform import MeasureError, read_wrdata

FIGURES   = ["settle_ps", "setup_margin_ns", "hold_margin_ns"]
DETAILS   = ["setup_requirement_ns", "setup_data_slew_ps", "setup_clock_slew_ps",
             "hold_requirement_ns", "hold_data_slew_ps", "hold_clock_slew_ps"]
STDCELLS  = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PHASE     = 0.875e-9

# A 10 ps step read 0.9 ps more settling and 3.4 ps less setup margin than a
# 2 ps step at ss_hot, in a third of the run time.

TIME_STEP = 10e-12

# ------------------------------------------------------------------------------
# LA output of the channel at 8 uA pp
# ------------------------------------------------------------------------------
# Read from the LA outputs of the channel deck on the schematic front end at
# 8 uA pp with 10 uA background, bits 8 to 48. swing is the least difference
# at the slicer edges, ramp the time of a linear edge of the slope at the zero
# crossing, delay the time from the start of a bit to that crossing. A corner
# with no row fails rather than borrow another's levels.

LA_OUTPUT = [
    # process  vdd    temp   common  swing   ramp     delay
    ("tt",     1.20,    27,  0.800,  0.151,  463e-12, 444e-12),
    ("ss",     1.08,   125,  0.656,  0.118,  557e-12, 529e-12),
    ("ss",     1.08,   -40,  0.691,  0.214,  615e-12, 676e-12),
    ("ff",     1.32,   -40,  0.937,  0.170,  425e-12, 388e-12),
]


def la_output(corner):
    process, vdd, temp = retiming.corner_values(corner)
    for rule_process, rule_vdd, rule_temp, *levels in LA_OUTPUT:
        if (process == rule_process and abs(vdd - rule_vdd) < retiming.VDD_TOLERANCE
                and abs(temp - rule_temp) < retiming.TEMP_TOLERANCE):
            return levels
    raise MeasureError(f"no LA output levels for {process} {vdd:g} V {temp:g} C")


def source(name, node, sign, common, swing, ramp, delay):
    """A PWL of the LA output level on one side, the bit stream delayed to the LA output."""
    bits = prbs7.stream()
    level = lambda bit: common + sign * swing / 2 * (1 if bit else -1)
    points, previous = [(0.0, level(bits[0]))], bits[0]
    for index, bit in enumerate(bits):
        if bit != previous:
            middle = prbs7.bit_start(index) + delay
            points += [(middle - ramp / 2, level(previous)), (middle + ramp / 2, level(bit))]
            previous = bit
    points.append((prbs7.stop_time() + prbs7.UNIT_INTERVAL, level(previous)))
    rows = "\n".join(f"+ {time:.6g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl(\n{rows}\n+ )"


def deck(header, netlist, stdcells, levels):
    common, swing, ramp, delay = levels
    start = prbs7.START + PHASE - 25e-12
    return f"""* slicer_full_overlap
.include {header}
.include {netlist}
.include {stdcells}
.include {ROOT / 'spice' / 'brurx_rx.spice'}

vsupply   vdd 0               {{vdd}}
vclock    clock_source 0      pulse(0 {{vdd}} {start:.6g} 50p 50p {prbs7.UNIT_INTERVAL / 2 - 50e-12:.6g} {prbs7.UNIT_INTERVAL:.6g})
rclock    clock_source clk    50

{source('vlap', 'level_p', +1, common, swing, ramp, delay)}
{source('vlan', 'level_n', -1, common, swing, ramp, delay)}
xloadp    level_p lap 0       rppd w=1e-6 l=10.2e-6 m=1 b=0
xloadn    level_n lan 0       rppd w=1e-6 l=10.2e-6 m=1 b=0

xclock    clk clk_buf clk_sample vdd 0                    brurx_clock
xslicer   lap lan clk_sample q qb vdd 0                   brurx_slicer
xwiring   0 0 lap lan clk_sample 0 0 0                    brurx_wiring
xdout     dout clk_buf q vdd vdd 0                        sg13g2_dfrbpq_1
xtx       tx_data clk_buf 0 vdd vdd 0                     sg13g2_dfrbpq_1
cdout     dout 0              10f

.control
save v(q) v(clk_sample) v(clk_buf)
tran {TIME_STEP:.6g} {prbs7.stop_time():.6g}
wrdata slicer_timing.dat v(q) v(clk_sample)
wrdata retiming.dat v(q) v(clk_buf)
.endc

.end
"""


def figures(folder, vdd, corner, compared=slicer_timing.COMPARED):
    start, stop = compared
    timing = slicer_timing.figures(folder / "slicer_timing.dat", vdd, start, stop)
    time, waves = read_wrdata(folder / "retiming.dat", ["q", "clock"])
    margins = retiming.flop_margins(time, waves["q"], waves["clock"], vdd, start, stop, corner)
    return {"settle_ps": timing["settle_ps"], **margins}, margins.notes


def main():
    try:
        folder, header, netlist = environment()
        corner = retiming.corner_from_environment()
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise MeasureError("PDK_ROOT is not set")
        stdcells = Path(pdk) / STDCELLS
        if not stdcells.is_file():
            raise MeasureError(f"{stdcells} is missing")
        text, devices = full_overlap(Path(netlist).read_text())
        bound = folder / "cells_full_overlap.spice"
        bound.write_text(text)
        run_ngspice(folder, "slicer_full_overlap", deck(header, bound, stdcells, la_output(corner)))
        values, notes = figures(folder, corner["vdd"], corner)
    except (MeasureError, OSError) as error:
        print(f"slicer_full_overlap: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name in FIGURES + DETAILS:
        print(f"{name} = {values[name]:.6g}")
    print(f"devices_set = {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
