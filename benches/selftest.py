# ==============================================================================
# selftest.py                 sampling position inside the injected data eye
# ==============================================================================

import statistics

from benches.waveform import MeasureError, crossings, read_wrdata, run_post

# ------------------------------------------------------------------------------
# Limits of the measurement
# ------------------------------------------------------------------------------
# PRBS7 holds a level for at most 7 bits, so a longer gap in the injected data
# means the generator has not started yet.

LONGEST_RUN     = 7.5
LEAST_CROSSINGS = 32


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def running_from(changes, unit_interval):
    """Time of the first change of the injected data after its last gap of more than 7 bits."""
    if len(changes) < 2:
        raise MeasureError("the injected data never toggled")
    start = changes[0]
    for earlier, later in zip(changes, changes[1:]):
        if later - earlier > LONGEST_RUN * unit_interval:
            start = later
    return start


def sample_position(time, difference, clock, data, vdd):
    """Least distance, in UI, from a slicer clock edge to a crossing of its differential input."""
    edges = crossings(time, clock, vdd / 2, +1)
    if len(edges) < 3:
        raise MeasureError("fewer than three clock edges")
    unit_interval = statistics.median(later - earlier for earlier, later in zip(edges, edges[1:]))
    start = running_from(crossings(time, data, vdd / 2, 0), unit_interval)
    inside = [moment for moment in crossings(time, difference, 0.0, 0) if start <= moment and edges[0] <= moment <= edges[-1]]
    if len(inside) < LEAST_CROSSINGS:
        raise MeasureError(f"{len(inside)} crossings of the slicer input while the data ran, expected {LEAST_CROSSINGS} or more")
    worst = None
    for moment in inside:
        nearest = min(abs(moment - edge) for edge in edges)
        worst = nearest if worst is None else min(worst, nearest)
    return worst / unit_interval


def after_pins(pins, moments):
    """Time from the latest pin edge to each moment that follows one."""
    delays = []
    for moment in moments:
        before = [pin for pin in pins if pin <= moment]
        if before:
            delays.append(moment - before[-1])
    return delays


def port_delays(time, bench_clock, clock, dout, sample_clock, vdd):
    """Delays from the channel's clock pin, in ns: to the buffered clock and to the slicer's clock (medians),
    and the least and most to a change of dout."""
    pins     = crossings(time, bench_clock, vdd / 2, +1)
    buffered = crossings(time, clock, vdd / 2, +1)
    sampling = crossings(time, sample_clock, vdd / 2, +1)
    if len(pins) < 3 or len(buffered) < 3 or len(sampling) < 3:
        raise MeasureError("fewer than three clock edges")
    delays = after_pins(pins, crossings(time, dout, vdd / 2, 0))
    if len(delays) < LEAST_CROSSINGS:
        raise MeasureError(f"{len(delays)} changes of dout after a clock edge, expected {LEAST_CROSSINGS} or more")
    return (statistics.median(after_pins(pins, buffered)) * 1e9, statistics.median(after_pins(pins, sampling)) * 1e9,
            min(delays) * 1e9, max(delays) * 1e9)


def figures(path, vdd):
    time, waves = read_wrdata(path, ["lap", "lan", "clock", "data", "bench_clock", "dout", "sample_clock"])
    difference = [positive - negative for positive, negative in zip(waves["lap"], waves["lan"])]
    buffer_ns, sample_ns, dout_min_ns, dout_max_ns = port_delays(time, waves["bench_clock"], waves["clock"],
                                                                 waves["dout"], waves["sample_clock"], vdd)
    data_delays = after_pins(crossings(time, waves["bench_clock"], vdd / 2, +1), crossings(time, waves["data"], vdd / 2, 0))
    if len(data_delays) < LEAST_CROSSINGS:
        raise MeasureError(f"{len(data_delays)} changes of the injected data after a clock edge")
    data_ns = statistics.median(data_delays) * 1e9
    return {
        "sample_ui":       sample_position(time, difference, waves["sample_clock"], waves["data"], vdd),
        "clock_buffer_ns": buffer_ns,
        "clock_sample_ns": sample_ns,
        "test_data_ns":    data_ns,
        "dout_min_ns":     dout_min_ns,
        "dout_max_ns":     dout_max_ns,
    }


if __name__ == "__main__":
    run_post("selftest", lambda folder, vdd: figures(folder / "selftest.dat", vdd))
