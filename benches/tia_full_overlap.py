# ==============================================================================
# tia_full_overlap.py           TIA bandwidth on the full-overlap device bound
# ==============================================================================

import sys

from benches.command import ROOT, bound_netlist, environment, measured, run_ngspice
from benches.waveform import MeasureError

FIGURES = ["zt_db", "bw_mhz", "noise_ua"]


def deck(header, netlist):
    return f"""* tia_full_overlap
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'brurx_rx.spice'}
.include {ROOT / 'benches' / 'photodiode.spice'}
.include {ROOT / 'benches' / 'tia_ac.inc'}
.end
"""


def main():
    try:
        folder, header, netlist = environment()
        bound, devices = bound_netlist(folder, netlist)
        values = measured(run_ngspice(folder, "tia_full_overlap", deck(header, bound)), FIGURES)
    except (MeasureError, OSError) as error:
        print(f"tia_full_overlap: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    print(f"devices_set = {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
