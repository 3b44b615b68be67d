# ==============================================================================
# model_timing.py          clock-to-sample delay of the channel for the model
# ==============================================================================

import os
from pathlib import Path

from benches.command import ROOT, run_ngspice
from benches.waveform import MeasureError, crossings, read_wrdata, value_at

STDCELLS      = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
UNIT_INTERVAL = 1.25e-9
START         = 2e-9
EDGE          = 50e-12
INPUT         = 40e-3
INPUT_EDGE    = 10e-12
TIME_STEP     = 2e-12
HELD_CYCLES   = 6
BRACKET       = (-150e-12, 300e-12)
SEARCH_POINTS = 5
SEARCH_RUNS   = 3
HELD_FILE     = "timing_held.dat"
VECTORS       = ["clk", "clk_sample", "q", "input"]


# ------------------------------------------------------------------------------
# Decision instant
# ------------------------------------------------------------------------------
# The StrongARM latch weighs its input over a short window after clk_sample
# rises and then regenerates. Its decision instant is taken as the instant at
# which a sign change of its input is decided either way: earlier changes are
# decided with the new sign, later ones with the old. The held run times clk
# to clk_sample, times the input's quiet delay from its source through the
# LA's load to the slicer, and checks that q follows the sign of the input.
# Each step run changes the sign of the input at offsets around clk_sample
# in both directions, one offset a cycle, and narrows each direction's
# bracket. The two directions are averaged, so that an offset of the latch,
# which moves them apart, drops out.

def deck(header, netlist, stdcells, common, inputs, cycles, record):
    """Clock buffer, delay chain and slicer as in the channel, inputs a list of (time, differential)."""
    rows = {sign: "\n".join(f"+ {time:.6g} {common + sign * level / 2:.6g}" for time, level in inputs)
            for sign in (+1, -1)}
    stop = START + (cycles + 1) * UNIT_INTERVAL
    return f"""* model_timing clock buffer, delay chain and slicer
.include {header}
.include {netlist}
.include {stdcells}
.include {ROOT / 'spice' / 'brurx_rx.spice'}

vsupply   vdd 0               {{vdd}}
vclock    clock_source 0      pulse(0 {{vdd}} {START - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {UNIT_INTERVAL / 2 - EDGE:.6g} {UNIT_INTERVAL:.6g})
rclock    clock_source clk    50

* The held input reaches the slicer through the LA's output load, as the LA
* drives it in the channel.
vlevelp   level_p 0           pwl(
{rows[+1]}
+ )
vleveln   level_n 0           pwl(
{rows[-1]}
+ )
xloadp    level_p lap 0       rppd w=1e-6 l=10.2e-6 m=1 b=0
xloadn    level_n lan 0       rppd w=1e-6 l=10.2e-6 m=1 b=0

xclock    clk clk_buf clk_sample vdd 0                    brurx_clock
xslicer   lap lan clk_sample q qb vdd 0                   brurx_slicer
xwiring   0 0 lap lan clk_sample 0 0 0                    brurx_wiring
xdout     dout clk_buf q vdd vdd 0                        sg13g2_dfrbpq_1
xtx       tx_data clk_buf 0 vdd vdd 0                     sg13g2_dfrbpq_1
cdout     dout 0              10f

.control
save v(clk) v(clk_sample) v(q) v(lap) v(lan)
tran {TIME_STEP:.6g} {stop:.6g}
wrdata {record} v(clk) v(clk_sample) v(q) v(lap)-v(lan)
.endc
.end
"""


def edge(cycle):
    return START + cycle * UNIT_INTERVAL


def held_inputs(cycles):
    """The input of each cycle set at its clock edge, sign alternating from plus."""
    points = [(0.0, INPUT)]
    for cycle in range(1, cycles):
        level = INPUT if cycle % 2 == 0 else -INPUT
        points += [(edge(cycle), -level), (edge(cycle) + INPUT_EDGE, level)]
    return points


def step_inputs(plan, delay):
    """The input of a step run: each cycle set to minus its direction in the clock's low phase, then changed
    at its offset from clk_sample. plan holds (offset, direction) a cycle."""
    points, level = [(0.0, -INPUT)], -INPUT
    for cycle, (offset, direction) in enumerate(plan):
        sample = edge(cycle) + delay
        for moment, new in ((sample - UNIT_INTERVAL / 4, -direction * INPUT), (sample + offset, direction * INPUT)):
            if new != level:
                points += [(moment - INPUT_EDGE / 2, level), (moment + INPUT_EDGE / 2, new)]
                level = new
    return points


def search_plan(brackets, first):
    """(offset, direction) of each cycle of one step run: SEARCH_POINTS offsets inside each direction's
    bracket, and its two ends in the first run."""
    plan = []
    for direction, (low, high) in brackets.items():
        offsets = [low + (high - low) * k / (SEARCH_POINTS + 1) for k in range(1, SEARCH_POINTS + 1)]
        if first:
            offsets = [low] + offsets + [high]
        plan += [(offset, direction) for offset in offsets]
    return plan


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def cycle_edges(time, clock, sample, vdd, cycles):
    """(clk, clk_sample) rising crossings of each cycle, clk_sample the first one after its clk."""
    clock_edges  = crossings(time, clock, vdd / 2, +1)
    sample_edges = crossings(time, sample, vdd / 2, +1)
    if len(clock_edges) < cycles:
        raise MeasureError(f"{len(clock_edges)} clock edges, expected {cycles}")
    found = []
    for cycle, moment in enumerate(clock_edges[:cycles]):
        if abs(moment - edge(cycle)) > UNIT_INTERVAL / 4:
            raise MeasureError(f"clock edge {cycle} at {moment:.4g} s, expected near {edge(cycle):.4g} s")
        later = [other for other in sample_edges if moment < other < moment + UNIT_INTERVAL]
        if not later:
            raise MeasureError(f"no clk_sample edge within a unit interval of the clock edge at {moment:.4g} s")
        found.append((moment, later[0]))
    return found


def decisions(time, q, edges, vdd, settled=True):
    """q of each cycle, read just ahead of the next cycle's clk_sample edge. With settled, q must sit on a
    rail; a step run may change its input inside the latch's aperture, where the latch resolves slowly, so
    there q is read by the half of the supply it lies in."""
    found = []
    for (_, sample), (_, next_sample) in zip(edges, edges[1:]):
        value = value_at(time, q, next_sample - 10e-12)
        if value is None:
            raise MeasureError(f"q is not recorded ahead of {next_sample:.4g} s")
        if settled and min(abs(value), abs(value - vdd)) > 0.2 * vdd:
            raise MeasureError(f"q is {value:.3g} V ahead of {next_sample:.4g} s, on neither rail")
        found.append(value > vdd / 2)
    return found


def held_delay(time, waves, vdd, cycles=HELD_CYCLES):
    """Mean delays from clk to clk_sample and from the source's change to the change at the slicer's inputs,
    which the held run makes while clk_sample is low; fails unless q follows the sign of the held input."""
    edges = cycle_edges(time, waves["clk"], waves["clk_sample"], vdd, cycles + 1)
    for cycle, (decided, (_, sample)) in enumerate(zip(decisions(time, waves["q"], edges, vdd), edges)):
        level = value_at(time, waves["input"], sample)
        if level is None or abs(level) < INPUT / 2:
            raise MeasureError(f"the held input reads {level} V at clk_sample of cycle {cycle}")
        if decided != (level > 0):
            raise MeasureError(f"q does not follow the sign of the input in cycle {cycle}")
    delays = [sample - clock for clock, sample in edges[:cycles]]
    quiet = []
    for cycle in range(1, cycles):
        change = edge(cycle) + INPUT_EDGE / 2
        moments = [moment for moment in crossings(time, waves["input"], 0.0, 0) if change < moment < change + 0.2e-9]
        if len(moments) != 1:
            raise MeasureError(f"the held input changes {len(moments)} times after the clock edge of cycle {cycle}")
        quiet.append(moments[0] - change)
    return sum(delays) / len(delays), sum(quiet) / len(quiet)


def transition(points):
    """The last point decided with the new sign and the first with the old, from (offset, measured offset,
    new sign decided) points; fails unless the decisions change once, from the new sign to the old."""
    ordered = sorted(points)
    kept = [decided for _, _, decided in ordered]
    changes = [index for index in range(1, len(kept)) if kept[index] != kept[index - 1]]
    if len(ordered) < 2 or len(changes) != 1 or not kept[0] or kept[-1]:
        raise MeasureError("the decisions against offset do not change once from the new sign to the old")
    return ordered[changes[0] - 1], ordered[changes[0]]


def step_points(time, waves, vdd, delay, plan):
    """(offset, time from clk_sample to the change at the source, new sign decided) of each direction. The
    change at the slicer's inputs is bent by the latch's kickback once it evaluates, so it is referred to the
    source, and the source's quiet delay to the inputs is added afterwards."""
    edges = cycle_edges(time, waves["clk"], waves["clk_sample"], vdd, len(plan) + 1)
    found = decisions(time, waves["q"], edges, vdd, settled=False)
    points = {+1: [], -1: []}
    for cycle, ((offset, direction), decided) in enumerate(zip(plan, found)):
        sample = edges[cycle][1]
        points[direction].append((offset, edge(cycle) + delay + offset - sample, decided == (direction > 0)))
    return points


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def stdcell_path():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(pdk) / STDCELLS
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def search(simulate, runs=SEARCH_RUNS):
    """Decision instant of each direction after clk_sample, less the source's quiet delay. simulate takes a
    plan and returns step_points. Each run narrows the bracket of each direction to the two offsets around
    its change, the ends of the bracket carried from the run before."""
    brackets, found = {+1: BRACKET, -1: BRACKET}, {}
    for run in range(runs):
        points = simulate(search_plan(brackets, run == 0), run)
        found  = {direction: transition(points[direction] + list(found.get(direction, ())))
                  for direction in brackets}
        brackets = {direction: (new[0], old[0]) for direction, (new, old) in found.items()}
    return {direction: (new[1] + old[1]) / 2 for direction, (new, old) in found.items()}


def clock_to_sample(folder, header, netlist, common, vdd):
    """Delays from clk to clk_sample and to the slicer's decision instant, in seconds."""
    folder   = Path(folder)
    stdcells = stdcell_path()
    (folder / HELD_FILE).unlink(missing_ok=True)
    run_ngspice(folder, "timing_held",
                deck(header, netlist, stdcells, common, held_inputs(HELD_CYCLES), HELD_CYCLES, HELD_FILE))
    delay, quiet = held_delay(*read_wrdata(folder / HELD_FILE, VECTORS), vdd)

    def simulate(plan, run):
        name = f"timing_step{run + 1}"
        (folder / f"{name}.dat").unlink(missing_ok=True)
        run_ngspice(folder, name, deck(header, netlist, stdcells, common, step_inputs(plan, delay), len(plan),
                                       f"{name}.dat"))
        return step_points(*read_wrdata(folder / f"{name}.dat", VECTORS), vdd, delay, plan)

    instants = {direction: instant + quiet for direction, instant in search(simulate).items()}
    return {"clock_to_clk_sample": delay,
            "clock_to_sample":     delay + (instants[+1] + instants[-1]) / 2,
            "sample_rising":       instants[+1],
            "sample_falling":      instants[-1],
            "input_delay":         quiet}
