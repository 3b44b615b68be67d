# ==============================================================================
# run_time.py                   wall minutes of each bench of a sign-off run
# ==============================================================================

import pathlib
import sys

from benches.waveform import MeasureError

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
# signoff gives every simulation a folder of its own under spec, which holds
# the log of its deck (run.log) or of its command (command.log). Each run takes
# one thread, and its wall time is the span from the first file written there
# to the last. Runs that share the cores with others run longer, so the spans
# overstate the processor time, which .ci/run prints for the whole test. A
# planted fault reruns its row in faults/NAME/run/spec, and the run.log beside
# that folder is the log of the whole rerun, not a simulation.

LOGS    = ("run.log", "command.log")
CONFIGS = ("brurx", "afe", "slicer", "injector", "bias")


def run_folders(root):
    root = pathlib.Path(root)
    if not root.is_dir():
        raise MeasureError(f"{root} is missing")
    folders = {log.parent for name in LOGS for log in root.rglob(name)}
    return sorted(folder for folder in folders if "spec" in folder.relative_to(root).parts)


def span(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if not times:
        raise MeasureError(f"{folder} holds no file")
    return max(times) - min(times)


def bench_of(root, folder):
    """The bench of a run folder, with the fault that planted it where there is one."""
    parts = folder.relative_to(root).parts
    if "spec" not in parts:
        raise MeasureError(f"{folder} lies under no spec folder")
    index = parts.index("spec")
    if index + 1 >= len(parts):
        raise MeasureError(f"{folder} names no bench")
    bench = parts[index + 1]
    owner = [part for part in parts[:index] if part not in ("faults", "run")]
    return f"fault {'/'.join(owner)}: {bench}" if owner else bench


def tally(root):
    """{bench: (runs, core-minutes)} over every run folder under root."""
    root = pathlib.Path(root)
    folders = run_folders(root)
    if not folders:
        raise MeasureError(f"{root} holds no run folder")
    found = {}
    for folder in folders:
        bench = bench_of(root, folder)
        runs, minutes = found.get(bench, (0, 0.0))
        found[bench] = (runs + 1, minutes + span(folder) / 60)
    return found


def report(roots):
    lines, total = [], 0.0
    for root in roots:
        for bench, (runs, minutes) in sorted(tally(root).items()):
            lines.append(f"{pathlib.Path(root).name:<10} {bench:<36} {runs:>5} {minutes:>8.1f}")
            total += minutes
    header = f"{'config':<10} {'bench':<36} {'runs':>5} {'wall-min':>8}"
    return [header] + lines + [f"{'':<10} {'wall time of every run':<36} {'':>5} {total:>8.1f}"]


if __name__ == "__main__":
    try:
        print("\n".join(report(sys.argv[1:] or [f"build/signoff/{name}" for name in CONFIGS])))
    except (MeasureError, OSError) as error:
        sys.exit(f"run_time: {error}")
