# ==============================================================================
# startup.py                     settling time of the channel after power-up
# ==============================================================================

import os
import pathlib
import sys

NODES         = ["tiap", "tian", "nbias"]
BAND          = 5e-3
FINAL_WINDOWS = 8


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time, then one column a vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    time, columns = [], [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        time.append(values[0])
        for column, value in zip(columns, values[1::2]):
            column.append(value)
    if len(time) < 2:
        raise MeasureError(f"{path} holds no waveform")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return time, dict(zip(names, columns))


def rising_edges(time, values):
    """Times at which values rise through the middle of their range."""
    level = (min(values) + max(values)) / 2
    edges = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after:
            share = before / (before - after)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def window_mean(time, values, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    def at(moment):
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= moment:
                low = middle
            else:
                high = middle
        share = (moment - time[low]) / (time[high] - time[low])
        return values[low] + share * (values[high] - values[low])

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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR must be set")
    for name, value in figures(pathlib.Path(folder) / "startup.dat").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
