# ==============================================================================
# model_measure.py               amplitude and error count of the model runs
# ==============================================================================

import cmath
import math
from pathlib import Path

from benches.waveform import MeasureError


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_sine(path):
    """Time and value columns of model_sine.txt."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: not finite")
        times.append(time)
        values.append(value)
    if len(times) < 8:
        raise MeasureError(f"{path}: {len(times)} points")
    return times, values


def read_prbs(path):
    """Sent and received bits of model_prbs.txt, with None for an unknown bit."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    sent, received = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(number - 1):
            raise MeasureError(f"{path}:{number}: unreadable record '{line.strip()}'")
        bits = []
        for field in fields[1:]:
            if field not in ("0", "1", "x", "z"):
                raise MeasureError(f"{path}:{number}: bit '{field}'")
            bits.append(int(field) if field in ("0", "1") else None)
        if bits[0] is None:
            raise MeasureError(f"{path}:{number}: the sent bit is unknown")
        sent.append(bits[0])
        received.append(bits[1])
    if not sent:
        raise MeasureError(f"{path} holds no record")
    return sent, received


def read_light(path):
    """Level b of rail p and the photocurrents inp and inn of model_light.txt."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    levels, currents_p, currents_n = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        if not -1e-6 <= values[1] <= 1 + 1e-6:
            raise MeasureError(f"{path}:{number}: level {fields[1]} outside 0 to 1")
        levels.append(values[1])
        currents_p.append(values[2])
        currents_n.append(values[3])
    if len(levels) < 8:
        raise MeasureError(f"{path}: {len(levels)} records")
    return levels, currents_p, currents_n


# ------------------------------------------------------------------------------
# Light
# ------------------------------------------------------------------------------
# Each rail carries ibg + (ipp/2) b, b the level of rail p and 1 - b that of
# rail n. The slope of inp - inn against b is then ipp, and its sign shows
# which rail the light reaches. Each rail's least current is its dark level.

def light_figures(levels, currents_p, currents_n):
    """Differential swing and slope against b, and the dark level of each rail."""
    count = len(levels)
    if count < 2 or count != len(currents_p) or count != len(currents_n):
        raise MeasureError("the light record is too short or its columns differ in length")
    difference      = [p - n for p, n in zip(currents_p, currents_n)]
    mean_level      = sum(levels) / count
    mean_difference = sum(difference) / count
    spread          = sum((level - mean_level) ** 2 for level in levels)
    if spread <= 0:
        raise MeasureError("the light record holds one level only")
    slope = sum((level - mean_level) * (value - mean_difference)
                for level, value in zip(levels, difference)) / spread
    return {"swing":  max(difference) - min(difference),
            "slope":  slope,
            "dark_p": min(currents_p),
            "dark_n": min(currents_n)}


def check_light(figures, ipp, ibg, tolerance=0.01):
    """Fails unless the record follows the stimulus for ipp and ibg within tolerance of ipp."""
    if not ipp > 0:
        raise MeasureError(f"ipp of {ipp:g} A is not positive")
    expected = {"swing": ipp, "slope": ipp, "dark_p": ibg, "dark_n": ibg}
    for name, value in expected.items():
        if abs(figures[name] - value) > tolerance * ipp:
            raise MeasureError(f"light {name} reads {figures[name] * 1e6:.4f} uA against {value * 1e6:.4f} uA")


# ------------------------------------------------------------------------------
# Amplitude of a sine
# ------------------------------------------------------------------------------
# The record must span whole periods at an even spacing, so that the
# correlation with one period rejects the offset and the harmonics.

def sine_amplitude(times, values, frequency):
    count = len(times)
    if count < 8 or count != len(values):
        raise MeasureError("too few points for a sine")
    spacing = (times[-1] - times[0]) / (count - 1)
    if spacing <= 0 or any(abs(times[n + 1] - times[n] - spacing) > 1e-3 * spacing for n in range(count - 1)):
        raise MeasureError("the sine record is not evenly spaced")
    periods = count * spacing * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"the sine record spans {periods:.4f} periods, not a whole number")
    total = sum(value * cmath.exp(-2j * math.pi * frequency * time) for time, value in zip(times, values))
    return 2.0 * abs(total) / count


# ------------------------------------------------------------------------------
# Error count
# ------------------------------------------------------------------------------
# received[k] is compared with sent[k - latency] from record skip on, at the
# latency with the fewest errors, as a pattern checker locks. An unknown bit
# counts as an error.

def error_count(sent, received, skip, latencies=range(1, 7)):
    if len(sent) != len(received):
        raise MeasureError("sent and received differ in length")
    if skip < max(latencies) or skip >= len(sent):
        raise MeasureError(f"skip of {skip} leaves no aligned comparison")
    best = None
    for latency in latencies:
        errors = sum(1 for k in range(skip, len(sent)) if received[k] != sent[k - latency])
        if best is None or errors < best[0]:
            best = (errors, latency)
    return best[0], best[1], len(sent) - skip


# ------------------------------------------------------------------------------
# Amplitude of a sine on any grid
# ------------------------------------------------------------------------------
# Icarus rounds the record's spacing to its time precision, so a record of a
# sine near 1 GHz spans no whole number of periods. Sine, cosine and offset
# are fitted by least squares at the record's own times.

def fitted_amplitude(times, values, frequency):
    count = len(times)
    if count < 8 or count != len(values):
        raise MeasureError("too few points for a sine")
    if not frequency > 0 or (times[-1] - times[0]) * frequency < 1:
        raise MeasureError("the record spans less than one period")
    rows = [(math.sin(2 * math.pi * frequency * time), math.cos(2 * math.pi * frequency * time), 1.0)
            for time in times]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)]
              + [sum(row[i] * value for row, value in zip(rows, values))] for i in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(normal[row][column]))
        if abs(normal[pivot][column]) < 1e-9 * count:
            raise MeasureError("the record cannot tell a sine from its offset")
        normal[column], normal[pivot] = normal[pivot], normal[column]
        for row in range(3):
            if row != column:
                factor = normal[row][column] / normal[column][column]
                normal[row] = [a - factor * b for a, b in zip(normal[row], normal[column])]
    sine, cosine = (normal[index][3] / normal[index][index] for index in range(2))
    return math.hypot(sine, cosine)
