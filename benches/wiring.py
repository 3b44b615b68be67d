# ==============================================================================
# wiring.py                     wiring capacitance of the TIA nodes of afe
# ==============================================================================
# Reads the capacitors of the netlist that the channel simulates. On the
# schematic afe holds none, so every figure is zero there.

import os
import sys
from pathlib import Path

from benches.netlist import flatten, parse, value
from benches.waveform import MeasureError

NODES     = ["inp", "inn", "tiap", "tian"]
COUPLINGS = [("inp", "nbias"), ("inn", "nbias"), ("inp", "outp"), ("inp", "outn"), ("inn", "outp"), ("inn", "outn")]


def node_capacitance(devices, nodes=NODES):
    """Total capacitance on each node, to ground and to every other net, in fF."""
    totals = {node: 0.0 for node in nodes}
    for device in devices:
        if device.model not in ("c", "cparasitic"):
            continue
        if len(device.nodes) != 2:
            raise MeasureError(f"capacitor {device.path} has {len(device.nodes)} nodes")
        if "c" not in device.params:
            raise MeasureError(f"capacitor {device.path} has no value")
        farads = value(device.params["c"])
        for node in set(device.nodes):
            if node in totals:
                totals[node] += farads * 1e15
    return totals


def coupling(devices, pairs=COUPLINGS):
    """Capacitance between each pair of nets, in fF."""
    totals = {pair: 0.0 for pair in pairs}
    for device in devices:
        if device.model not in ("c", "cparasitic"):
            continue
        for pair in pairs:
            if set(device.nodes) == set(pair):
                totals[pair] += value(device.params["c"]) * 1e15
    return totals


def main():
    try:
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"wiring: {missing} is not set", file=sys.stderr)
        return 1
    try:
        devices = flatten(parse(Path(netlist).read_text()), "afe")
        totals  = node_capacitance(devices)
        between = coupling(devices)
    except (MeasureError, OSError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for node, femtofarads in totals.items():
        print(f"{node}_ff = {femtofarads:.4g}")
    for (first, second), femtofarads in between.items():
        print(f"{first}_{second}_ff = {femtofarads:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
