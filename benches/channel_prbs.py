# ==============================================================================
# channel_prbs.py             errors, retiming margins and LA sampling window
# ==============================================================================

import pathlib

from benches import prbs7
from benches.retiming import Margins, corner_from_environment, flop_margins
from benches.slicer_timing import settling
from benches.waveform import MeasureError, crossings, read_wrdata, value_at, run_post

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


def sampling_windows(time, difference, clock, vdd, start, stop):
    """Least time from an LA zero crossing to the next slicer edge, and from an edge to the next crossing, in UI."""
    edges = compared_edges(time, clock, vdd, start, stop)
    before, after = windows(edges, crossings(time, difference, 0.0, 0))
    return before / prbs7.UNIT_INTERVAL, after / prbs7.UNIT_INTERVAL


def figures(folder, vdd, corner=None):
    folder = pathlib.Path(folder)
    time, waves = read_wrdata(folder / "channel_prbs.dat", ["dout", "q", "clock", "sample_clock"])
    la_time, la = read_wrdata(folder / "channel_prbs_la.dat", ["difference", "sample_clock"])
    expected = prbs7.stream()[prbs7.PREAMBLE:prbs7.PREAMBLE + prbs7.COMPARED]
    errors = count_errors(time, waves["dout"], waves["clock"], vdd, expected)
    start, stop = prbs7.bit_start(prbs7.PREAMBLE), prbs7.bit_start(prbs7.PREAMBLE + prbs7.COMPARED)
    margins = flop_margins(time, waves["q"], waves["clock"], vdd, start, stop,
                           corner if corner is not None else corner_from_environment())
    settle = settling(time, waves["q"], waves["sample_clock"], vdd, start, stop)
    sample_setup, sample_hold = sampling_windows(la_time, la["difference"], la["sample_clock"], vdd, start, stop)
    return Margins({
        "errors":               errors,
        "setup_margin_ns":      margins["setup_margin_ns"],
        "hold_margin_ns":       margins["hold_margin_ns"],
        "setup_requirement_ns": margins["setup_requirement_ns"],
        "hold_requirement_ns":  margins["hold_requirement_ns"],
        "q_slew_ps":            margins["setup_data_slew_ps"],
        "settle_ps":            settle["settle_ps"],
        "sample_setup_ui":      sample_setup,
        "sample_hold_ui":       sample_hold,
    }, margins.notes)


if __name__ == "__main__":
    run_post("channel_prbs", figures)
