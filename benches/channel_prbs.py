# ==============================================================================
# channel_prbs.py             errors, retiming margins and LA sampling window
# ==============================================================================

import pathlib

from benches import prbs7
from benches.waveform import MeasureError, crossings, read_wrdata, value_at, run_post

# ------------------------------------------------------------------------------
# Retiming requirements
# ------------------------------------------------------------------------------
# sg13g2_dfrbpq_1 setup and hold at the sharpest data slew, worst entry of the
# kit's slow, typical and fast Liberty (slow 1.08 V 125 C in both cases).

FLOP_SETUP = 0.191e-9
FLOP_HOLD  = 0.0855e-9

LOW_FRACTION  = 0.3
HIGH_FRACTION = 0.7


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def bit_edges(clock_edges, count, first=prbs7.PREAMBLE):
    """The clock edge inside each bit of the stream, from the first compared bit on, or None."""
    edges = []
    for index in range(first, first + count + 2):
        start, stop = prbs7.bit_start(index), prbs7.bit_start(index + 1)
        inside = [edge for edge in clock_edges if start <= edge < stop]
        edges.append(inside[0] if len(inside) == 1 else None)
    return edges


def count_errors(time, dout, clock, vdd, expected):
    """Bits of expected not received; dout just before the edge two bits on carries a bit."""
    edges = bit_edges(crossings(time, clock, vdd / 2, +1), len(expected))
    errors = 0
    for index, bit in enumerate(expected):
        edge = edges[index + 2]
        level = value_at(time, dout, edge - 0.05 * prbs7.UNIT_INTERVAL) if edge is not None else None
        if level is None:
            errors += 1
        elif bit == 1 and level > HIGH_FRACTION * vdd:
            continue
        elif bit == 0 and level < LOW_FRACTION * vdd:
            continue
        else:
            errors += 1
    return errors


def windows(edges, changes):
    """Least time from a change to the next edge, and from an edge to the next change."""
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges in the compared bits")
    before, after = [], []
    for earlier, later in zip(edges, edges[1:]):
        inside = [change for change in changes if earlier < change <= later]
        if inside:
            before.append(later - inside[-1])
            after.append(inside[0] - earlier)
    if not before:
        raise MeasureError("the signal never changed between clock edges")
    return min(before), min(after)


def compared_edges(time, clock, vdd, start, stop):
    return [edge for edge in crossings(time, clock, vdd / 2, +1) if start <= edge <= stop]


def retiming_windows(time, data, clock, vdd, start, stop):
    """Least time from a data change to the next clock edge, and from an edge to the next change."""
    return windows(compared_edges(time, clock, vdd, start, stop), crossings(time, data, vdd / 2, 0))


def sampling_windows(time, difference, clock, vdd, start, stop):
    """Least time from an LA zero crossing to the next slicer edge, and from an edge to the next crossing, in UI."""
    edges = compared_edges(time, clock, vdd, start, stop)
    before, after = windows(edges, crossings(time, difference, 0.0, 0))
    return before / prbs7.UNIT_INTERVAL, after / prbs7.UNIT_INTERVAL


def figures(folder, vdd):
    folder = pathlib.Path(folder)
    time, waves = read_wrdata(folder / "channel_prbs.dat", ["dout", "q", "clock"])
    la_time, la = read_wrdata(folder / "channel_prbs_la.dat", ["difference", "sample_clock"])
    expected = prbs7.stream()[prbs7.PREAMBLE:prbs7.PREAMBLE + prbs7.COMPARED]
    errors = count_errors(time, waves["dout"], waves["clock"], vdd, expected)
    start, stop = prbs7.bit_start(prbs7.PREAMBLE), prbs7.bit_start(prbs7.PREAMBLE + prbs7.COMPARED)
    setup, hold = retiming_windows(time, waves["q"], waves["clock"], vdd, start, stop)
    sample_setup, sample_hold = sampling_windows(la_time, la["difference"], la["sample_clock"], vdd, start, stop)
    return {
        "errors":           errors,
        "setup_margin_ns":  (setup - FLOP_SETUP) * 1e9,
        "hold_margin_ns":   (hold - FLOP_HOLD) * 1e9,
        "sample_setup_ui":  sample_setup,
        "sample_hold_ui":   sample_hold,
    }


if __name__ == "__main__":
    run_post("channel_prbs", figures)
