# ==============================================================================
# crossings.py             sign-off configuration at the crossings of the ranges
# ==============================================================================
# Writes build/crossings/crossings.toml, the channel's cells and benches with
# the crossings of process, supply, temperature and passives in place of the
# locked corners and with no rows, for runs outside CI.

import pathlib
import sys

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "signoff" / "brurx.toml"
TARGET = ROOT / "build" / "crossings" / "crossings.toml"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

CROSSINGS = [
    ("ff_hot_low",  "ff", 1.08,  125, "bcs"),
    ("ss_low_cold", "ss", 1.08,  -40, "bcs"),
    ("ss_low_hot",  "ss", 1.08,  125, "bcs"),
    ("ff_high_cold", "ff", 1.32, -40, "wcs"),
    ("ff_high_hot", "ff", 1.32,  125, "wcs"),
]

HEAD = '''# Written by python3 -m benches.crossings from signoff/brurx.toml.

kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "runs at the crossings of the ranges, outside the sign-off"
'''


def blocks(text):
    """The configuration cut at each table header, with the lines before the first."""
    found, current = [], []
    for line in text.splitlines():
        if line.startswith("["):
            found.append(current)
            current = []
        current.append(line)
    found.append(current)
    return found


def configuration(text):
    kept = []
    for block in blocks(text):
        header = block[0] if block else ""
        if header.startswith("[[spec]]") or header.startswith("[[fault]]"):
            continue
        if not header.startswith("["):
            continue
        kept.append("\n".join(block).rstrip())
    corners = []
    for name, process, vdd, temp, passives in CROSSINGS:
        corners.append(f'[[corner]]\nname    = "{name}"\nprocess = "{process}"\nvdd     = {vdd}\n'
                       f'temp    = {temp}\nres     = "{passives}"\ncap     = "{passives}"\nhbt     = "{passives}"')
    return HEAD + "\n" + "\n\n".join(kept) + "\n\n" + "\n\n".join(corners) + "\n"


if __name__ == "__main__":
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    TARGET.write_text(configuration(SOURCE.read_text()))
    print(TARGET.relative_to(ROOT))
    sys.exit(0)
