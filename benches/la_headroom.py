# ==============================================================================
# la_headroom.py                      Vds - Vdsat of the LA tails by their nets
# ==============================================================================

import sys
from pathlib import Path

from benches.command import dark_front_end, environment, printed, run_ngspice
from benches.netlist import flatten, one_net, parse, transistors
from benches.waveform import MeasureError


# ------------------------------------------------------------------------------
# Tails by their nets
# ------------------------------------------------------------------------------
# Stage 1 is the pair gated by the TIA outputs, stage 2 the pair gated by the
# drains of stage 1. A tail is every finger group gated by nbias between vss
# and the common source of a pair, so Vds is the tail node voltage. Extraction
# names drain and source of each finger in its own order, so both are read
# alike.

def terminals(device):
    return {device.nodes[0], device.nodes[2]}


def common_source(pair, what):
    shared = set.intersection(*(terminals(device) for device in pair))
    return one_net(shared, f"source of the {what} pair")


def tails(devices):
    nmos  = transistors(devices, "sg13_lv_nmos")
    first = [device for device in nmos if device.nodes[1] in ("tiap", "tian")]
    if not first:
        raise MeasureError("no NMOS gated by tiap or tian")
    tail1  = common_source(first, "stage-1")
    stage1 = set.union(*(terminals(device) for device in first)) - {tail1}

    second = [device for device in nmos if device.nodes[1] in stage1]
    if not second:
        raise MeasureError("no NMOS gated by the stage-1 drains")
    tail2 = common_source(second, "stage-2")

    found = {}
    for stage, net in (("stage1", tail1), ("stage2", tail2)):
        group = [device for device in nmos if device.nodes[1] == "nbias" and net in terminals(device)]
        if not group:
            raise MeasureError(f"no nbias device on {stage} tail net {net}")
        if any(terminals(device) != {net, "vss"} for device in group):
            raise MeasureError(f"a {stage} tail device does not sit between {net} and vss")
        found[stage] = (net, group)
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, found):
    probes = []
    for stage, (net, group) in found.items():
        probes.append(f"let {stage}_node = v(xafe.{net})")
        probes.append(f'echo "{stage}_node = $&{stage}_node"')
        for index, device in enumerate(group):
            probes.append(f"let {stage}_vdss_{index} = @n.xafe.{device.path}.nsg13_lv_nmos[vdss]")
            probes.append(f'echo "{stage}_vdss_{index} = $&{stage}_vdss_{index}"')
    probes = "\n".join(probes)
    front_end = dark_front_end(header, netlist, "xafe      inp inn tiap tian lap lan nbias vdd 0           brurx_afe")
    return f"""* la_headroom operating point
{front_end}
.control
option sparse
op
{probes}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Vds - Vdsat of the worst finger group of each tail, in mV.

def headroom(log, found):
    names = [f"{stage}_node" for stage in found]
    names += [f"{stage}_vdss_{index}" for stage, (_, group) in found.items() for index in range(len(group))]
    values  = printed(log, names)
    figures = {}
    for stage, (_, group) in found.items():
        vdss = [values[f"{stage}_vdss_{index}"] for index in range(len(group))]
        figures[f"{stage}_mv"] = (values[f"{stage}_node"] - max(vdss)) * 1000
        figures[f"{stage}_groups"] = len(group)
    return figures


def main():
    try:
        folder, header, netlist = environment()
        found   = tails(flatten(parse(Path(netlist).read_text()), "brurx_afe"))
        figures = headroom(run_ngspice(folder, "la_headroom", deck(header, netlist, found)), found)
    except (MeasureError, OSError) as error:
        print(f"la_headroom: {error}", file=sys.stderr)
        return 1
    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
