# ==============================================================================
# channel_prbs.py                   error count and retiming margins of dout
# ==============================================================================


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


def retiming_windows(time, data, clock, vdd, start, stop):
    """Least time from a data change to the next clock edge, and from an edge to the next change."""
    edges = [edge for edge in crossings(time, clock, vdd / 2, +1) if start <= edge <= stop]
    changes = crossings(time, data, vdd / 2, 0)
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges in the compared bits")
    setup, hold = [], []
    for earlier, later in zip(edges, edges[1:]):
        inside = [change for change in changes if earlier < change <= later]
        if inside:
            setup.append(later - inside[-1])
            hold.append(inside[0] - earlier)
    if not setup:
        raise MeasureError("the data never changed between clock edges")
    return min(setup), min(hold)


def figures(path, vdd):
    time, waves = read_wrdata(path, ["dout", "q", "clock"])
    expected = prbs7.stream()[prbs7.PREAMBLE:prbs7.PREAMBLE + prbs7.COMPARED]
    errors = count_errors(time, waves["dout"], waves["clock"], vdd, expected)
    start, stop = prbs7.bit_start(prbs7.PREAMBLE), prbs7.bit_start(prbs7.PREAMBLE + prbs7.COMPARED)
    setup, hold = retiming_windows(time, waves["q"], waves["clock"], vdd, start, stop)
    return {
        "errors":           errors,
        "setup_margin_ns":  (setup - FLOP_SETUP) * 1e9,
        "hold_margin_ns":   (hold - FLOP_HOLD) * 1e9,
    }


if __name__ == "__main__":
    run_post("channel_prbs", lambda folder, vdd: figures(folder / "channel_prbs.dat", vdd))
