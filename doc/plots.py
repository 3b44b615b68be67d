# ==============================================================================
# plots.py                          datasheet curves from the bench runs
# ==============================================================================
# Generates doc/tia_zt.png and doc/la_eye.png from the run folders that
# `make plots` fills. It needs matplotlib, which nothing else here uses.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS        = ["tt", "ss_hot", "ss_cold", "ff_cold"]
UNIT_INTERVAL  = 1.25e-9
EYE_START      = 40e-9
CLOCK_EDGE     = 20.75e-9


def columns(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            rows.append([float(word) for word in line.split()])
    if not rows:
        raise SystemExit(f"plots: {path} is empty")
    return rows


# ------------------------------------------------------------------------------
# Transimpedance
# ------------------------------------------------------------------------------

def transimpedance(folder, target):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        rows = columns(Path(folder) / f"tia_ac_{corner}" / "spec" / "tia_ac" / corner / "tia_ac_zt.dat")
        axes.semilogx([row[0] for row in rows], [row[1] for row in rows], label=corner)
    axes.axhline(68, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(1e6, 2e10)
    axes.set_ylim(40, 76)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential Zt (dBOhm)")
    axes.set_title("TIA transimpedance, 100 fF per input (tia_ac)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


# ------------------------------------------------------------------------------
# LA output eye
# ------------------------------------------------------------------------------
# Two unit intervals wide, centred on a rising edge of the bench clock.

def eye(folder, target):
    rows = columns(Path(folder) / "channel" / "spec" / "channel_prbs" / "tt_ibg_10u_ipp_8u" / "channel_prbs_la.dat")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    trace_t, trace_v, last = [], [], None
    for time, value in rows:
        if time < EYE_START:
            continue
        shifted = (time - CLOCK_EDGE + UNIT_INTERVAL) % (2 * UNIT_INTERVAL)
        if last is not None and shifted < last:
            axes.plot(trace_t, trace_v, color="tab:blue", linewidth=0.5, alpha=0.4)
            trace_t, trace_v = [], []
        trace_t.append((shifted - UNIT_INTERVAL) * 1e12)
        trace_v.append(value * 1e3)
        last = shifted
    axes.plot(trace_t, trace_v, color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.axvline(0, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("time from the bench clock edge (ps)")
    axes.set_ylabel("LA output, differential (mV)")
    axes.set_title("LA output at 8 uA pp, 800 Mb/s, tt (channel_prbs)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py RUN_FOLDER DOC_FOLDER")
    folder, doc = sys.argv[1], Path(sys.argv[2])
    transimpedance(folder, doc / "tia_zt.png")
    eye(folder, doc / "la_eye.png")


if __name__ == "__main__":
    main()
