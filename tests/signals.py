# ==============================================================================
# signals.py                       logic waveforms with ramped edges for tests
# ==============================================================================

EDGE = 20e-12


def ramp(time, events, start_level, low, high):
    """A waveform with 20 ps edges between low and high at the given (time, level) events."""
    level, values = start_level, []
    pending = sorted(events)
    for moment in time:
        while pending and moment >= pending[0][0] + EDGE:
            level = pending.pop(0)[1]
        if pending and moment >= pending[0][0]:
            share = (moment - pending[0][0]) / EDGE
            bit = level + share * (pending[0][1] - level)
        else:
            bit = level
        values.append(low + bit * (high - low))
    return values
