# ==============================================================================
# model_long.py               long PRBS runs and bathtub on the channel model
# ==============================================================================

import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from benches.model import model_errors
from benches.waveform import MeasureError

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
# The stated offset is about three sigma of the extracted core's untrimmed
# offset, and favours ones. A 25 ps step gives 50 steps a unit interval.

BIT_RATE    = 800e6
BACKGROUND  = 10e-6
OFFSET      = 3e-6
STEP        = 25e-12
SKIP        = 20

LONG_BITS       = 1_000_000
LONG_CURRENTS   = [8e-6, 20e-6]

BATHTUB_BITS     = 100_000
BATHTUB_CURRENTS = [2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6, 10e-6, 12e-6, 16e-6, 20e-6]
BATHTUB_PHASES   = [round(-0.5 + 0.05 * n, 2) for n in range(21)]
BATHTUB_AT       = 8e-6


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
# Each run works in a folder of its own with the parameter file of its corner.
# MODEL_BITS, where set, replaces the bit count of every run for a quick
# check, and its record is not one to keep.

def one_run(job):
    corner, sweep, value, current, phase, bits, seed, parameters, folder = job
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(parameters, folder / "brurx_model_parameters.svh")
    try:
        errors, latency, compared = model_errors(folder, "prbs", current, BACKGROUND, skip=SKIP, BIT_RATE=BIT_RATE,
                                                 BITS=bits, PHASE=phase, OFFSET=OFFSET, SEED=seed, STEP=STEP)
        return corner, sweep, value, compared, errors, ""
    except (MeasureError, OSError) as error:
        return corner, sweep, value, 0, -1, str(error)


def run_all(jobs):
    workers = int(os.environ.get("MODEL_JOBS", "4"))
    if os.environ.get("MODEL_BITS"):
        jobs = [job[:5] + (int(os.environ["MODEL_BITS"]),) + job[6:] for job in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one_run, jobs))


def parameter_file(runs, corner):
    path = Path(runs) / corner / "brurx_model_parameters.svh"
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run the model bench at {corner} first")
    return path


# ------------------------------------------------------------------------------
# Bathtub figures
# ------------------------------------------------------------------------------
# points are (value, bits, errors). A run that gave no count has errors -1
# and closes the open range like an error.

def sensitivity(points):
    """Lowest current from which every higher current gave zero errors."""
    if not points:
        raise MeasureError("no bathtub points")
    lowest = None
    for value, bits, errors in sorted(points, reverse=True):
        if errors != 0 or bits <= 0:
            break
        lowest = value
    return lowest


def open_phases(points):
    """Earliest and latest phase of the zero-error range around phase 0."""
    ordered = sorted(points)
    centre = [index for index, point in enumerate(ordered) if abs(point[0]) < 1e-9]
    if not centre:
        raise MeasureError("the phase sweep has no point at 0")
    if ordered[centre[0]][2] != 0 or ordered[centre[0]][1] <= 0:
        return None
    low = high = centre[0]
    while low > 0 and ordered[low - 1][2] == 0 and ordered[low - 1][1] > 0:
        low -= 1
    while high < len(ordered) - 1 and ordered[high + 1][2] == 0 and ordered[high + 1][1] > 0:
        high += 1
    return ordered[low][0], ordered[high][0]


def worst_sensitivity(by_corner):
    """Corner and current of the highest sensitivity, None where none opened."""
    worst = None
    for corner, current in by_corner.items():
        if current is None:
            return corner, None
        if worst is None or current > worst[1]:
            worst = (corner, current)
    return worst


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def header(title, command):
    return (f"# {title}\n"
            f"# Written by benches/model_long.py ({command}) from the model bench's parameters of each\n"
            f"# corner, on the four extracted blocks. brurx_model, PRBS7 at {BIT_RATE / 1e6:.0f} Mb/s. Each rail carries"
            f" {BACKGROUND * 1e6:.0f} uA + (ipp/2) b,\n"
            f"# b the bit on rail p and its complement on rail n, so ipp is the differential peak-to-peak"
            f" current.\n"
            f"# Differential offset {OFFSET * 1e6:.1f} uA favouring ones, against ipp/2 of signal at the"
            f" decision. Noise from .noise\n"
            f"# of the corner drawn once a decision, fixed seeds, the first {SKIP} bits skipped. The clock"
            f" rises 0.875 ns\n"
            f"# after each bit starts, as in channel_prbs, and the model decides its clock-to-sample delay"
            f" later, timed\n"
            f"# on the clock chain and slicer of each corner on the full-overlap bound.\n")


def long_prbs(runs, target):
    jobs = []
    for index, corner in enumerate(CORNERS):
        for current in LONG_CURRENTS:
            folder = Path("build/model_long") / f"{corner}_{current * 1e6:.0f}u"
            jobs.append((corner, "current", current, current, 0.0, LONG_BITS, 1 + index,
                         parameter_file(runs, corner), folder))
    results = run_all(jobs)
    lines = [header("Long PRBS runs on the channel model", "make long-prbs"),
             f"{'corner':<10}{'ipp_ua':>8}{'bits':>10}{'errors':>8}  note"]
    failed = 0
    for corner, _, current, bits, errors, note in results:
        failed += errors < 0
        lines.append(f"{corner:<10}{current * 1e6:>8.0f}{bits:>10}{errors:>8}  {note or ('' if errors == 0 else 'errors')}")
    Path(target).write_text("\n".join(lines) + "\n")
    print(Path(target).read_text())
    return 1 if failed else 0


def bathtub(runs, csv_folder, target):
    jobs = []
    for index, corner in enumerate(CORNERS):
        parameters = parameter_file(runs, corner)
        for current in BATHTUB_CURRENTS:
            jobs.append((corner, "current", current, current, 0.0, BATHTUB_BITS, 11 + index, parameters,
                         Path("build/model_bathtub") / f"{corner}_current_{current * 1e6:.0f}u"))
        for phase in BATHTUB_PHASES:
            jobs.append((corner, "phase", phase, BATHTUB_AT, phase, BATHTUB_BITS, 21 + index, parameters,
                         Path("build/model_bathtub") / f"{corner}_phase_{phase:+.2f}"))
    results = run_all(jobs)

    csv_folder = Path(csv_folder)
    csv_folder.mkdir(parents=True, exist_ok=True)
    lines = [header("Bathtub of the channel model", "make bathtub"),
             f"# Phase runs at {BATHTUB_AT * 1e6:.0f} uA pp, current runs at the nominal sampling instant.",
             f"{'corner':<10}{'sweep':<9}{'value':>10}{'bits':>9}{'errors':>8}  note"]
    failed, sensitivities, summary = 0, {}, []
    for corner in CORNERS:
        rows = [result for result in results if result[0] == corner]
        with open(csv_folder / f"{corner}.csv", "w") as csv:
            csv.write("sweep,value,bits,errors\n")
            for _, sweep, value, bits, errors, note in rows:
                failed += errors < 0
                csv.write(f"{sweep},{value:.6g},{bits},{errors}\n")
                shown = f"{value * 1e6:.0f}u" if sweep == "current" else f"{value:+.2f}"
                lines.append(f"{corner:<10}{sweep:<9}{shown:>10}{bits:>9}{errors:>8}  {note}")
        currents = [(value, bits, errors) for _, sweep, value, bits, errors, _ in rows if sweep == "current"]
        phases   = [(value, bits, errors) for _, sweep, value, bits, errors, _ in rows if sweep == "phase"]
        sensitivities[corner] = sensitivity(currents)
        window = open_phases(phases)
        summary.append(f"# {corner}: zero errors from "
                       + (f"{sensitivities[corner] * 1e6:.0f} uA pp up" if sensitivities[corner] else "no current")
                       + ", phases with zero errors "
                       + (f"{window[0]:+.2f} to {window[1]:+.2f} UI" if window else "none"))
    worst = worst_sensitivity(sensitivities)
    summary.append(f"# worst sensitivity: {worst[0]}, "
                   + (f"{worst[1] * 1e6:.0f} uA pp" if worst[1] else "no current with zero errors"))
    Path(target).write_text("\n".join(lines[:2] + summary + lines[2:]) + "\n")
    print(Path(target).read_text())
    return 1 if failed else 0


def main():
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "long-prbs":
            return long_prbs(sys.argv[2], sys.argv[3])
        if len(sys.argv) == 5 and sys.argv[1] == "bathtub":
            return bathtub(sys.argv[2], sys.argv[3], sys.argv[4])
    except (MeasureError, OSError) as error:
        print(f"model_long: {error}", file=sys.stderr)
        return 1
    print("usage: model_long.py long-prbs RUNS RESULT | bathtub RUNS CSV_FOLDER RESULT", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
