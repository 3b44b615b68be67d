# ==============================================================================
# prbs7.py                          PRBS7 light pattern of the channel bench
# ==============================================================================
# Running the module writes benches/prbs7_bits.inc, which is committed.

import pathlib

# ------------------------------------------------------------------------------
# Pattern timing
# ------------------------------------------------------------------------------

UNIT_INTERVAL = 1.25e-9
START         = 20e-9
EDGE          = 50e-12
PREAMBLE      = 16
COMPARED      = 127
TAIL          = 4
PERIOD        = 127


def sequence(count, seed=0b1111111):
    """Bits of x^7 + x^6 + 1, oldest state bit first."""
    state, bits = seed, []
    for _ in range(count):
        bits.append(state >> 6 & 1)
        feedback = (state >> 6 ^ state >> 5) & 1
        state = (state << 1 | feedback) & 0x7F
    return bits


def stream():
    """The bits sent, with the compared pattern at PREAMBLE .. PREAMBLE + COMPARED - 1."""
    pattern = sequence(PERIOD)
    return pattern[PERIOD - PREAMBLE:] + pattern + pattern[:TAIL]


def bit_start(index):
    return START + index * UNIT_INTERVAL


def stop_time():
    return bit_start(len(stream()))


def pwl(bits):
    points, level = [(0.0, bits[0])], bits[0]
    for index, bit in enumerate(bits):
        if bit != level:
            points += [(bit_start(index), level), (bit_start(index) + EDGE, bit)]
            level = bit
    points.append((stop_time(), level))
    return points


def include_text():
    lines = [
        "* " + "=" * 78,
        "* prbs7_bits.inc" + "PRBS7 bit pattern, generated".rjust(63),
        "* " + "=" * 78,
        "* Written by python3 -m benches.prbs7; edit the generator, not this file.",
        "",
        f".param unit_interval = {UNIT_INTERVAL:.6g}",
        f".param pattern_start = {START:.6g}",
        f".param pattern_stop  = {stop_time():.6g}",
        f".param compare_start = {bit_start(PREAMBLE):.6g}",
        "",
        "vbit bit 0 pwl(",
    ]
    lines += [f"+ {time:.6g} {level}" for time, level in pwl(stream())]
    lines += ["+ )", ""]
    return "\n".join(lines)


INCLUDE = pathlib.Path(__file__).with_name("prbs7_bits.inc")

if __name__ == "__main__":
    INCLUDE.write_text(include_text())
