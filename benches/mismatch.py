# ==============================================================================
# mismatch.py                      seeds with errors in a mismatch run
# ==============================================================================

import math
import pathlib
import re
import sys

from benches.waveform import MeasureError

SAMPLE = re.compile(r"_sample_(\d+)$")
ERRORS = re.compile(r"^errors = (\S+)\s*$", re.M)


# ------------------------------------------------------------------------------
# Errors of each seed
# ------------------------------------------------------------------------------
# signoff keeps one run folder for each seed, named ..._sample_N, and keeps
# what the post script printed in its post.log. A run that stopped before its
# post script gave no count.

def count_of(text, log):
    """The error count printed as text, a whole number of at least 0."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{log} gives an unreadable error count {text!r}") from None
    if not math.isfinite(value) or value < 0 or value != int(value):
        raise MeasureError(f"{log} gives an impossible error count {text}")
    return int(value)


def sample_errors(folder):
    """{seed: error count, or None where the run gave no count} of the sample folders under folder."""
    found = {}
    for path in pathlib.Path(folder).rglob("*"):
        match = SAMPLE.search(path.name)
        if not (match and path.is_dir()):
            continue
        seed = int(match.group(1))
        log = path / "post.log"
        counts = ERRORS.findall(log.read_text()) if log.is_file() else []
        if len(counts) > 1:
            raise MeasureError(f"{log} gives {len(counts)} error counts")
        found[seed] = count_of(counts[0], log) if counts else None
    if not found:
        raise MeasureError(f"no sample folder under {folder}")
    return found


def summary(found, expected):
    """Lines of the record, and the number of seeds that had errors or gave no count."""
    missing = sorted(set(range(1, expected + 1)) - set(found))
    if missing:
        raise MeasureError(f"no run folder for seeds {missing}")
    extra = sorted(set(found) - set(range(1, expected + 1)))
    if extra:
        raise MeasureError(f"run folders of seeds {extra} beyond the {expected} asked for")
    lines = ["seed  errors"]
    for seed in sorted(found):
        count = found[seed]
        lines.append(f"{seed:4d}  {'no count' if count is None else count}")
    with_errors = sum(1 for count in found.values() if count is not None and count > 0)
    failed = sum(1 for count in found.values() if count is None)
    lines.append(f"seeds_with_errors = {with_errors}")
    lines.append(f"seeds_failed      = {failed}")
    lines.append(f"seeds             = {len(found)}")
    return lines, with_errors + failed


if __name__ == "__main__":
    try:
        folder, expected, record = sys.argv[1], int(sys.argv[2]), pathlib.Path(sys.argv[3])
        header = sys.argv[4:]
        lines, bad = summary(sample_errors(folder), expected)
    except (MeasureError, IndexError, ValueError) as error:
        sys.exit(f"mismatch: {error}")
    text = "\n".join(header + lines) + "\n"
    print(text, end="")
    record.write_text(text)
    sys.exit(1 if bad else 0)
