# ==============================================================================
# wiring.py               wiring capacitance and edge fingers of afe
# ==============================================================================
# Reads the capacitors of the netlist that the channel simulates, which on the
# schematic holds none. The edge fingers need the strip areas of an extracted
# netlist, one device a finger, so the bench fails on the schematic.

import os
import sys
from pathlib import Path

from benches.netlist import flatten, parse, transistors, value
from benches.waveform import MeasureError

NODES     = ["inp", "inn", "tiap", "tian"]
COUPLINGS = [("inp", "nbias"), ("inn", "nbias"), ("inp", "outp"), ("inp", "outn"), ("inn", "outp"), ("inn", "outn"),
             ("inp", "inn"), ("tiap", "tian")]

# Matched devices by model and the gates of rails p and n
MATCHED = [("tia_nmos", "sg13_lv_nmos", "inp",  "inn"),
           ("tia_pmos", "sg13_lv_pmos", "inp",  "inn"),
           ("pair1",    "sg13_lv_nmos", "tiap", "tian")]

# A finger's drain or source strip reads perimeter = w + 2 area / w when its
# neighbour finger shares the strip, and 2 w + 2 area / w at a diffusion end.
SHARED    = 1.0
END       = 2.0
TOLERANCE = 0.05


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


# ------------------------------------------------------------------------------
# Edge fingers
# ------------------------------------------------------------------------------

def number(device, key):
    if key not in device.params:
        raise MeasureError(f"{device.path} has no {key}")
    return value(device.params[key])


def strip_at_end(device, area_key, perimeter_key):
    """True for a strip at a diffusion end, False for one shared with a neighbour."""
    width     = number(device, "w") * 1e6
    area      = number(device, area_key) * 1e12
    perimeter = number(device, perimeter_key) * 1e6
    if width <= 0 or area <= 0 or perimeter <= 0:
        raise MeasureError(f"{device.path}: {area_key} and {perimeter_key} must be positive to classify the strip")
    edges = (perimeter - 2 * area / width) / width
    if abs(edges - SHARED) < TOLERANCE:
        return False
    if abs(edges - END) < TOLERANCE:
        return True
    raise MeasureError(f"{device.path}: {area_key}={device.params[area_key]} {perimeter_key}="
                       f"{device.params[perimeter_key]} is neither a shared nor an end strip")


def edge_fingers(devices, matched=MATCHED):
    """Fingers of each rail at a diffusion end, and the shorted dummies, by matched device."""
    found = {}
    for name, model, gate_p, gate_n in matched:
        fets = transistors(devices, model)
        rails = {"p": [fet for fet in fets if fet.nodes[1] == gate_p],
                 "n": [fet for fet in fets if fet.nodes[1] == gate_n]}
        sizes = set()
        for rail, fingers in rails.items():
            if not fingers:
                raise MeasureError(f"{name}: no {model} with its gate on {gate_p if rail == 'p' else gate_n}")
            for fet in fingers:
                if "ng" in fet.params and value(fet.params["ng"]) != 1:
                    raise MeasureError(f"{fet.path}: ng={fet.params['ng']}, strips need one device a finger")
                sizes.add((fet.params.get("w"), fet.params.get("l")))
        if len(sizes) != 1:
            raise MeasureError(f"{name}: fingers of unequal size {sorted(sizes)}")
        shared_area, end_area = [], []
        for rail, fingers in rails.items():
            count = 0
            for fet in fingers:
                ends = [strip_at_end(fet, "ad", "pd"), strip_at_end(fet, "as", "ps")]
                for at_end, key in zip(ends, ("ad", "as")):
                    (end_area if at_end else shared_area).append(number(fet, key))
                count += any(ends)
            found[f"{name}_edge_{rail}"] = count
        if end_area and shared_area and min(end_area) <= max(shared_area):
            raise MeasureError(f"{name}: an end strip is no larger than a shared one")
        size = sizes.pop()
        found[f"{name}_dummies"] = sum(
            1 for fet in fets
            if fet.nodes[0] == fet.nodes[2] and (fet.params.get("w"), fet.params.get("l")) == size
            and fet.nodes[1] not in (gate_p, gate_n))
    return found


def main():
    try:
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"wiring: {missing} is not set", file=sys.stderr)
        return 1
    try:
        devices = flatten(parse(Path(netlist).read_text()), "brurx_afe")
        totals  = node_capacitance(devices)
        between = coupling(devices)
        edges   = edge_fingers(devices)
    except (MeasureError, OSError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for node, femtofarads in totals.items():
        print(f"{node}_ff = {femtofarads:.4g}")
    for (first, second), femtofarads in between.items():
        print(f"{first}_{second}_ff = {femtofarads:.4g}")
    for name, count in edges.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
