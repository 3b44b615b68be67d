# ==============================================================================
# wiring.py          wiring capacitance, edge fingers and end stress of afe
# ==============================================================================
# Reads the capacitors of the netlist that the channel simulates, which on the
# schematic holds none. The edge fingers need the strip areas of an extracted
# netlist, one device a finger, so the bench fails on the schematic. The end
# stress of the matched rows comes from the finger file that the layout script
# writes beside the drawn core, since the extracted netlist holds no positions.

import os
import sys
from pathlib import Path

from benches.netlist import flatten, parse, transistors, value
from benches.waveform import MeasureError

ROOT      = Path(__file__).resolve().parents[1]
FINGERS   = ROOT / "build" / "layout" / "afe" / "brurx_afe_fingers.txt"

NODES     = ["inp", "inn", "tiap", "tian"]
COUPLINGS = [("inp", "nbias"), ("inn", "nbias"), ("inp", "outp"), ("inp", "outn"), ("inn", "outp"), ("inn", "outn"),
             ("inp", "inn"), ("tiap", "tian"), ("inp", "vdd"), ("inn", "vdd")]
INPUTS    = ("inp", "inn")

# Matched devices by model and the gates of rails p and n
MATCHED = [("tia_nmos", "sg13_lv_nmos", "inp",  "inn"),
           ("tia_pmos", "sg13_lv_pmos", "inp",  "inn"),
           ("pair1",    "sg13_lv_nmos", "tiap", "tian")]

# Matched rows by their row in the finger file and the gates of rails p and n
STRESSED = [("tia_nmos", "nmos",  "inp",      "inn"),
            ("tia_pmos", "pmos",  "inp",      "inn"),
            ("pair1",    "pair1", "tiap",     "tian"),
            ("pair2",    "pair2", "stage1_n", "stage1_p")]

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


def input_balance(devices, inputs=INPUTS):
    """Total and vdd capacitance of the first input less the second's, in fF."""
    for node in inputs:
        if not any(device.model in ("c", "cparasitic") and node in device.nodes for device in devices):
            raise MeasureError(f"no capacitor on the input {node}")
    first, second = inputs
    totals  = node_capacitance(devices, list(inputs))
    to_vdd  = coupling(devices, [(first, "vdd"), (second, "vdd")])
    return {"input_difference_ff":     totals[first] - totals[second],
            "input_vdd_difference_ff": to_vdd[(first, "vdd")] - to_vdd[(second, "vdd")]}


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


# ------------------------------------------------------------------------------
# End stress
# ------------------------------------------------------------------------------
# Each line of the finger file is row, gate, the two gate edges and the two
# diffusion ends, in um. SA and SB run from the gate edges to the diffusion
# ends, as in the BSIM stress model.

def read_fingers(text):
    fingers = []
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 6:
            raise MeasureError(f"finger line {line_number}: expected 6 fields, read {len(words)}")
        try:
            left, right, start, end = (float(word) for word in words[2:])
        except ValueError:
            raise MeasureError(f"finger line {line_number}: {line.strip()!r} is not four numbers")
        if not start < left < right < end:
            raise MeasureError(f"finger line {line_number}: gate {left} to {right} not inside {start} to {end}")
        fingers.append((words[0], words[1], left - start, end - right))
    return fingers


def end_stress(fingers, stressed=STRESSED):
    """Mean 1/SA + 1/SB of each rail's fingers in 1/um, and rail p less rail n in percent of n."""
    found = {}
    for name, row, gate_p, gate_n in stressed:
        means = []
        for gate in (gate_p, gate_n):
            terms = [1.0 / sa + 1.0 / sb for finger_row, finger_gate, sa, sb in fingers
                     if finger_row == row and finger_gate == gate]
            if not terms:
                raise MeasureError(f"{name}: no finger of row {row} with its gate on {gate}")
            means.append(sum(terms) / len(terms))
        found[f"{name}_stress_p"] = means[0]
        found[f"{name}_stress_n"] = means[1]
        found[f"{name}_stress_difference_pct"] = round(100.0 * (means[0] - means[1]) / means[1], 2) + 0.0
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
        balance = input_balance(devices)
        stress  = end_stress(read_fingers(FINGERS.read_text()))
    except (MeasureError, OSError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for node, femtofarads in totals.items():
        print(f"{node}_ff = {femtofarads:.4g}")
    for (first, second), femtofarads in between.items():
        print(f"{first}_{second}_ff = {femtofarads:.4g}")
    # Fixed decimals, since a small difference in exponent form reads as a
    # figure without its unit prefix
    for name, femtofarads in balance.items():
        print(f"{name} = {femtofarads:.4f}")
    for name, count in edges.items():
        print(f"{name} = {count}")
    for name, figure in stress.items():
        print(f"{name} = {figure:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
