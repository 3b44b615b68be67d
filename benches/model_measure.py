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
