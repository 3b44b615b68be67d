# ==============================================================================
# slicer_timing.py                 SR latch output settling and stillness
# ==============================================================================

from benches import prbs7
from benches.waveform import MeasureError, crossings, read_wrdata, value_at

# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------
# q has settled once it is inside 10% of its new rail, and has stayed still
# while it is inside 10% of its old one.

BAND = 0.1

COMPARED = (prbs7.bit_start(prbs7.PREAMBLE), prbs7.bit_start(prbs7.PREAMBLE + prbs7.COMPARED))


def cycle_timing(time, q, edge, next_edge, vdd):
    """Times after edge at which q leaves its old rail and settles on its new one, or None."""
    before = value_at(time, q, edge)
    after = value_at(time, q, next_edge)
    if before is None or after is None:
        raise MeasureError(f"the waveform does not cover the cycle at {edge:.4g} s")
    old, new = before > vdd / 2, after > vdd / 2
    inside = lambda moments: [moment for moment in moments if edge < moment <= next_edge]
    if old:
        leaving = inside(crossings(time, q, (1 - BAND) * vdd, -1))
    else:
        leaving = inside(crossings(time, q, BAND * vdd, +1))
    if not leaving:
        return None
    if new:
        arriving = inside(crossings(time, q, (1 - BAND) * vdd, +1))
    else:
        arriving = inside(crossings(time, q, BAND * vdd, -1))
    if not arriving or arriving[-1] < leaving[0]:
        raise MeasureError(f"q left its rail after {edge:.4g} s and never settled")
    return leaving[0] - edge, arriving[-1] - edge


def settling(time, q, clock, vdd, start, stop):
    """Latest settling and earliest departure of q after the rising clock edges in start .. stop."""
    edges = [edge for edge in crossings(time, clock, vdd / 2, +1) if start <= edge <= stop]
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges in the compared bits")
    still, settle = [], []
    for edge, next_edge in zip(edges, edges[1:]):
        timing = cycle_timing(time, q, edge, next_edge, vdd)
        if timing is not None:
            still.append(timing[0])
            settle.append(timing[1])
    if not settle:
        raise MeasureError("q never changed between clock edges")
    return {
        "settle_ps":  max(settle) * 1e12,
        "still_ps":   min(still) * 1e12,
    }


def figures(path, vdd, start, stop):
    time, waves = read_wrdata(path, ["q", "clock"])
    return settling(time, waves["q"], waves["clock"], vdd, start, stop)
