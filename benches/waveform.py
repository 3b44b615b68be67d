# ==============================================================================
# waveform.py                         ngspice wrdata reader and crossings
# ==============================================================================

import os
import pathlib
import sys


class MeasureError(Exception):
    pass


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
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return time, dict(zip(names, columns))


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1), falling (-1) or either (0)."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        rising, falling = before < 0 <= after, before >= 0 > after
        if (rising and direction >= 0) or (falling and direction <= 0):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        return None
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (moment - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def run_post(name, figures, supply=True):
    """Prints the figures of a post script from its run folder, or exits non-zero."""
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR must be set")
        arguments = [pathlib.Path(folder)]
        if supply:
            vdd = os.environ.get("SIGNOFF_VDD")
            if not vdd:
                raise MeasureError("SIGNOFF_VDD must be set")
            arguments.append(float(vdd))
        result = figures(*arguments)
        for figure, value in result.items():
            print(f"{figure} = {value:.6g}")
        for note in getattr(result, "notes", []):
            print(f"note: {note}")
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
