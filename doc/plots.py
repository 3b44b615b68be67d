# ==============================================================================
# plots.py                          datasheet curves from the bench runs
# ==============================================================================

import math
import sys
from pathlib import Path

# The script runs by its path, so the project root goes on the path for benches.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import prbs7
from benches.waveform import MeasureError, crossings, read_wrdata

CORNERS        = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS        = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
BOUND_SIZES    = {"tt": 9, "ss_hot": 7.5, "ss_cold": 6, "ff_cold": 4.5}
FIGURE_SIZE    = (6, 3.6)
BATHTUB_SIZE   = (8, 3.6)
DPI            = 100
CAPTION_SIZE   = 7
BATHTUB_HEADER = "sweep,value,bits,errors"
SWEEPS         = ("current", "phase")


class PlotError(Exception):
    pass


def pyplot():
    # matplotlib loads only when drawing, so the readers run under any python3.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, target):
    figure.savefig(target, pil_kwargs={"optimize": True})
    plt.close(figure)


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=CAPTION_SIZE, color="dimgrey", ha="left", va="bottom")


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
# signoff copies each netlist it simulates into the run's netlists folder, a
# schematic as CELL.schematic.spice and an extracted layout as CELL.spice.

def afe_netlist(run):
    folder    = Path(run) / "netlists"
    schematic = (folder / "brurx_afe.schematic.spice").is_file()
    extracted = (folder / "brurx_afe.spice").is_file()
    if schematic == extracted:
        raise PlotError(f"{folder}: expected one of brurx_afe.spice and brurx_afe.schematic.spice")
    return "extracted afe" if extracted else "schematic afe"


def one_netlist(runs):
    netlists = {afe_netlist(run) for run in runs}
    if len(netlists) != 1:
        raise PlotError(f"the runs simulated different netlists: {', '.join(sorted(netlists))}")
    return netlists.pop()


def columns(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if not rows:
        raise PlotError(f"{path} is empty")
    return rows


# ------------------------------------------------------------------------------
# Transimpedance
# ------------------------------------------------------------------------------

def transimpedance(folder, target):
    runs    = {corner: Path(folder) / f"tia_ac_{corner}" for corner in CORNERS}
    netlist = one_netlist(runs.values())
    curves  = {corner: columns(run / "spec" / "tia_ac" / corner / "tia_ac_zt.dat") for corner, run in runs.items()}
    plt     = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for corner, rows in curves.items():
        axes.semilogx([row[0] for row in rows], [row[1] for row in rows], label=corner, color=COLOURS[corner])
    axes.axhline(68, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(1e6, 2e10)
    axes.set_ylim(40, 76)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential Zt (dBOhm)")
    axes.set_title("TIA transimpedance, 100 fF per input")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"tia_ac at each corner, {netlist}, make plots")
    save(plt, figure, target)


# ------------------------------------------------------------------------------
# LA output eye
# ------------------------------------------------------------------------------
# Two unit intervals of the LA output around each rising edge of the slicer's
# delayed sampling clock, over the compared bits.

def eye_traces(time, difference, clock):
    level = (max(clock) + min(clock)) / 2
    start = prbs7.bit_start(prbs7.PREAMBLE)
    stop  = prbs7.bit_start(prbs7.PREAMBLE + prbs7.COMPARED)
    edges = [edge for edge in crossings(time, clock, level, +1) if start <= edge <= stop]
    if len(edges) < 2:
        raise PlotError("fewer than two sampling edges in the compared bits")
    traces = []
    for edge in edges:
        points = [(moment - edge, value) for moment, value in zip(time, difference)
                  if abs(moment - edge) <= prbs7.UNIT_INTERVAL]
        traces.append(([point[0] for point in points], [point[1] for point in points]))
    return traces


def eye(folder, target):
    run     = Path(folder) / "channel"
    netlist = one_netlist([run])
    try:
        time, waves = read_wrdata(run / "spec" / "channel_prbs" / "tt_ibg_10u_ipp_8u" / "channel_prbs_la.dat",
                                  ["difference", "sample_clock"])
    except MeasureError as error:
        raise PlotError(str(error)) from None
    traces = eye_traces(time, waves["difference"], waves["sample_clock"])
    plt    = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for times, values in traces:
        axes.plot([moment * 1e12 for moment in times], [value * 1e3 for value in values],
                  color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.axvline(0, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(-prbs7.UNIT_INTERVAL * 1e12, prbs7.UNIT_INTERVAL * 1e12)
    axes.set_xlabel("time from the slicer's sampling edge (ps)")
    axes.set_ylabel("LA output, differential (mV)")
    axes.set_title("LA output at 8 uA pp, 10 uA background, 800 Mb/s, tt")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"channel_prbs, {netlist}, make plots")
    save(plt, figure, target)


# ------------------------------------------------------------------------------
# Bathtub
# ------------------------------------------------------------------------------
# One file a corner. A point with no errors is drawn at 1/bits, the least
# ratio that its run could show, and is marked as an upper bound. The bound
# markers of the corners nest by size, since runs of equal length put them on
# one spot.

def number(text, kind, path, line):
    try:
        value = kind(text)
    except ValueError:
        raise PlotError(f"{path}:{line}: '{text}' is not a number") from None
    if isinstance(value, float) and not math.isfinite(value):
        raise PlotError(f"{path}:{line}: '{text}' is not finite")
    return value


def bathtub_points(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != BATHTUB_HEADER:
        raise PlotError(f"{path}:1: header is not '{BATHTUB_HEADER}'")
    points = {sweep: [] for sweep in SWEEPS}
    for line, text in enumerate(lines[1:], 2):
        if not text.strip():
            continue
        fields = [field.strip() for field in text.split(",")]
        if len(fields) != 4 or not all(fields):
            raise PlotError(f"{path}:{line}: expected 4 fields in '{text.strip()}'")
        sweep, value, bits, errors = fields
        if sweep not in points:
            raise PlotError(f"{path}:{line}: sweep '{sweep}' is neither current nor phase")
        value  = number(value, float, path, line)
        bits   = number(bits, int, path, line)
        errors = number(errors, int, path, line)
        if bits <= 0:
            raise PlotError(f"{path}:{line}: {bits} bits")
        if not 0 <= errors <= bits:
            raise PlotError(f"{path}:{line}: {errors} errors in {bits} bits")
        if sweep == "current" and value <= 0:
            raise PlotError(f"{path}:{line}: photocurrent {value} A is not positive")
        if any(point[0] == value for point in points[sweep]):
            raise PlotError(f"{path}:{line}: {sweep} {value} repeated")
        points[sweep].append((value, bits, errors))
    for sweep in SWEEPS:
        if not points[sweep]:
            raise PlotError(f"{path}: no {sweep} rows")
        points[sweep].sort()
    return points


def error_ratios(points):
    """Value, ratio and whether the ratio is only an upper bound, for each point."""
    return [(value, (errors if errors else 1) / bits, errors == 0) for value, bits, errors in points]


def bathtub_panel(axes, corner, ratios, scale):
    # A bound becomes a gap in the line, so no segment joins a bound.
    colour = COLOURS[corner]
    bounds = [(value * scale, ratio) for value, ratio, bound in ratios if bound]
    axes.plot([value * scale for value, _, _ in ratios],
              [math.nan if bound else ratio for _, ratio, bound in ratios],
              color=colour, marker="o", markersize=4, linewidth=1)
    if bounds:
        axes.plot([point[0] for point in bounds], [point[1] for point in bounds], linestyle="none",
                  marker="v", markersize=BOUND_SIZES[corner], markerfacecolor="none", markeredgecolor=colour)


def bathtub(folder, target):
    corners = {corner: bathtub_points(Path(folder) / f"{corner}.csv") for corner in CORNERS}
    plt     = pyplot()
    from matplotlib.lines import Line2D
    figure, (current, phase) = plt.subplots(1, 2, figsize=BATHTUB_SIZE, dpi=DPI)
    for corner, points in corners.items():
        bathtub_panel(current, corner, error_ratios(points["current"]), 1e6)
        bathtub_panel(phase, corner, error_ratios(points["phase"]), 1)
    for axes in (current, phase):
        axes.set_yscale("log")
        axes.set_ylabel("error ratio")
        axes.grid(True, linewidth=0.3)
    current.set_xlabel("differential photocurrent (uA pp)")
    phase.set_xlabel("sampling phase offset (UI, negative earlier)")
    handles = [Line2D([], [], color=COLOURS[corner], marker="o", markersize=4, label=corner)
               for corner in CORNERS]
    handles.append(Line2D([], [], color="grey", linestyle="none", marker="v", markersize=6,
                          markerfacecolor="none", label="no errors, 1/bits (upper bound)"))
    current.legend(handles=handles, loc="best", fontsize=7)
    figure.suptitle("brurx_model, bathtub runs", fontsize=11)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, "open triangles, nested by corner: no error in the run, drawn at 1/bits as an upper bound")
    save(plt, figure, target)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

USAGE = "usage: plots.py RUN_FOLDER DOC_FOLDER | plots.py bathtub BATHTUB_FOLDER DOC_FOLDER"


def main(arguments):
    if arguments[:1] == ["bathtub"]:
        if len(arguments) != 3:
            raise SystemExit(USAGE)
        bathtub(arguments[1], Path(arguments[2]) / "bathtub.png")
    elif len(arguments) == 2:
        doc = Path(arguments[1])
        transimpedance(arguments[0], doc / "tia_zt.png")
        eye(arguments[0], doc / "la_eye.png")
    else:
        raise SystemExit(USAGE)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        raise SystemExit(f"plots: {error}")
