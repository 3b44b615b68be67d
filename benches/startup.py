# ==============================================================================
# startup.py                     settling time of the channel after power-up
# ==============================================================================


from benches.waveform import MeasureError, crossings, read_wrdata, value_at, run_post

NODES         = ["tiap", "tian", "nbias"]
BAND          = 5e-3
FINAL_WINDOWS = 8


def rising_edges(time, values):
    """Times at which values rise through the middle of their range."""
    return crossings(time, values, (min(values) + max(values)) / 2, +1)


def window_mean(time, values, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    def at(moment):
        value = value_at(time, values, moment)
        if value is None:
            raise MeasureError(f"{moment:g} s lies outside the waveform")
        return value

    points = [(start, at(start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, at(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
# Each node is averaged over every clock period, so the kick of the slicer on
# each edge does not count as a change of operating point.

def settle_time(time, values, edges):
    """Time from the first edge to the start of the last run of periods within BAND of the final mean."""
    if len(edges) < FINAL_WINDOWS + 2:
        raise MeasureError(f"{len(edges)} clock edges, at least {FINAL_WINDOWS + 2} needed")
    means = [window_mean(time, values, start, stop) for start, stop in zip(edges, edges[1:])]
    final = sum(means[-FINAL_WINDOWS:]) / FINAL_WINDOWS
    if any(abs(mean - final) > BAND / 2 for mean in means[-FINAL_WINDOWS:]):
        raise MeasureError("still moving at the end of the run")
    first = len(means)
    while first > 0 and abs(means[first - 1] - final) <= BAND:
        first -= 1
    return edges[first] - edges[0]


def figures(path):
    time, waves = read_wrdata(path, NODES + ["clock"])
    if time[0] > 0:
        raise MeasureError("the waveform does not start at zero")
    edges = rising_edges(time, waves["clock"])
    settle = max(settle_time(time, waves[node], edges) for node in NODES)
    return {"settle_ns": settle * 1e9}


if __name__ == "__main__":
    run_post("startup", lambda folder: figures(folder / "startup.dat"), supply=False)
