# ==============================================================================
# full_overlap.py        channel and self-test runs on the full-overlap bound
# ==============================================================================

import re
import sys

from benches import channel_prbs, retiming, selftest
from benches.command import ROOT, bound_netlist, environment, measured, run_ngspice, stdcell_spice
from benches.waveform import MeasureError

BENCHES = ROOT / "benches"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Each run takes the .param lines of its own deck, less vdd, which the header
# sets for the corner, with the light of the run in place of the deck's. The
# channel runs at the sensitivity row's light, where the slicer's input is
# smallest.

RUNS = {
    "channel": {"deck": "channel_prbs", "light": {"ipp": "8u", "ibg": "10u"}, "includes": ["prbs7_bits.inc"],
                "figures": ["errors", "settle_ps", "setup_margin_ns", "hold_margin_ns",
                            "sample_setup_ui", "sample_hold_ui"]},
    "selftest": {"deck": "selftest", "light": {}, "includes": [],
                 "figures": ["pass", "errors", "sample_ui"]},
}


def conditions(text, light):
    """The deck's .param lines less vdd, with light in place of the deck's own values."""
    lines = []
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", text, re.MULTILINE):
        if name != "vdd":
            lines.append(f".param {name:<14}= {light.get(name, value)}")
    missing = set(light) - {line.split()[1] for line in lines}
    if missing:
        raise MeasureError(f"the deck has no parameter {', '.join(sorted(missing))}")
    return "\n".join(lines)


def body(folder, name):
    """The bench body with $ROOT read in, each file that it loads linked into folder."""
    text = (BENCHES / f"{name}.inc").read_text()
    for index, path in enumerate(re.findall(r'"\$ROOT/([^"]+)"', text)):
        target = ROOT / path
        if not target.is_file():
            raise MeasureError(f"{target} is missing")
        link = folder / f"cosim{index}{target.suffix}"
        link.unlink(missing_ok=True)
        link.symlink_to(target)
        text = text.replace(f'"$ROOT/{path}"', f'"./{link.name}"')
    copy = folder / f"{name}.inc"
    copy.write_text(text)
    return copy


def deck(run, folder, header, bound, stdcells):
    settings = RUNS[run]
    includes = [ROOT / "spice" / "brurx_rx.spice", BENCHES / "photodiode.spice"]
    includes += [BENCHES / name for name in settings["includes"]]
    lines = [f"* {run}_full_overlap", f".include {header}", f".include {bound}", f".include {stdcells}"]
    lines += [f".include {path}" for path in includes]
    lines += [conditions((BENCHES / f"{settings['deck']}.spice").read_text(), settings["light"])]
    lines += [f".include {body(folder, settings['deck'])}", ".end", ""]
    return "\n".join(lines)


def figures(run, folder, log, corner):
    if run == "channel":
        values = channel_prbs.figures(folder, corner["vdd"], corner)
        return values, values.notes
    values = measured(log, ["pass", "errors"])
    values.update(selftest.figures(folder / "selftest.dat", corner["vdd"]))
    return values, []


def main(run):
    try:
        if run not in RUNS:
            raise MeasureError(f"no run {run}; the runs are {', '.join(RUNS)}")
        folder, header, netlist = environment()
        corner = retiming.corner_from_environment()
        bound, devices = bound_netlist(folder, netlist)
        log = run_ngspice(folder, f"{run}_full_overlap", deck(run, folder, header, bound, stdcell_spice()))
        values, notes = figures(run, folder, log, corner)
    except (MeasureError, OSError) as error:
        print(f"full_overlap: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name in RUNS[run]["figures"]:
        print(f"{name} = {values[name]:.6g}")
    print(f"devices_set = {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) == 2 else ""))
