# ==============================================================================
# command.py                 shared parts of the command benches on afe
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

from benches.waveform import MeasureError

ROOT     = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def environment():
    """Run folder, header and netlist that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None


def stdcell_spice():
    """The kit's standard-cell SPICE, for the clock inverters and flops of brurx_rx."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(pdk) / STDCELLS
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def run_ngspice(folder, name, text):
    """Writes NAME.sp into folder, runs it and returns its log; any ngspice error fails."""
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or failed(log):
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    return log


def failed(log):
    """Whether an ngspice log reports an error; a node named like error7 is no error."""
    return bool(re.search(r"^Error\b|simulation\(s\) aborted", log, re.MULTILINE | re.IGNORECASE))


def printed(log, names):
    """The finite values that a log prints as name = value."""
    found  = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"the run printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise MeasureError(f"unreadable {name} = {found[name]}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {found[name]}")
        values[name] = value
    return values


# ------------------------------------------------------------------------------
# Dark front end with the loads of the channel
# ------------------------------------------------------------------------------
# The injector sits on the TIA inputs and the slicer, clock low, in reset on
# the LA outputs, with the channel's wire loads between the blocks. core is
# the afe instance line.

def dark_front_end(header, netlist, core):
    return f""".include {header}
.include {netlist}
.include {ROOT / 'spice' / 'brurx_rx.spice'}
.include {ROOT / 'benches' / 'photodiode.spice'}
vsupply   vdd 0        {{vdd}}
iref      vdd iref     20u
vtest     test_en 0    0
vdata     tx_data 0    0
vclock    clk 0        0
vdark     dark 0       0
xdiodep   inp 0 dark                                      photodiode
xdioden   inn 0 dark                                      photodiode
xbias     iref nbias vdd 0                                brurx_bias
{core}
xinjector inp inn tx_data test_en nbias vdd 0             brurx_injector
xslicer   lap lan clk q qb vdd 0                          brurx_slicer
xwiring   inp inn lap lan clk nbias iref 0                brurx_wiring"""


# ------------------------------------------------------------------------------
# Full-overlap bound
# ------------------------------------------------------------------------------
# Extracted devices carry pre_layout = 0, which shortens the overlap length on
# the assumption that the extractor adds the gate-to-contact fringe. Magic's
# capacitance extraction does not add it, so the bound sets it back to 1, the
# kit's default that the schematics already simulate.

def full_overlap(netlist_text):
    """The netlist with every pre_layout = 0 set to 1, and the count of devices set."""
    return re.subn(r"\bpre_layout\s*=\s*0\b", "pre_layout=1", netlist_text, flags=re.IGNORECASE)


def transistor_count(netlist_text):
    """MOS instances of the kit in a netlist."""
    return len(re.findall(r"^\s*[xm]\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b", netlist_text, re.MULTILINE | re.IGNORECASE))


def bound_netlist(folder, netlist):
    """Writes the full-overlap netlist into folder; fails unless every transistor was set, so every block is extracted."""
    text, devices = full_overlap(Path(netlist).read_text())
    transistors = transistor_count(text)
    if devices == 0 or devices != transistors:
        raise MeasureError(f"the bound set {devices} of {transistors} transistors, so not every block is extracted")
    bound = Path(folder) / "cells_full_overlap.spice"
    bound.write_text(text)
    return bound, devices


def measured(log, names):
    """The finite values that a log prints as name = value, with meas's spacing too."""
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", log, re.MULTILINE))
    return printed("\n".join(f"{name} = {value}" for name, value in found.items()), names)
