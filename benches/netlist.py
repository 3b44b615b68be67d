# ==============================================================================
# netlist.py                    SPICE subcircuits read and flattened by nets
# ==============================================================================
# Extraction renumbers devices and splits them into finger groups, so benches
# find devices by the nets they sit on, never by name.

import re
from dataclasses import dataclass, field

from benches.waveform import MeasureError


@dataclass
class Element:
    name:   str
    model:  str
    nodes:  list
    words:  list = field(repr=False)


@dataclass
class Subcircuit:
    name:     str
    ports:    list
    elements: list


@dataclass
class Device:
    path:   str
    model:  str
    nodes:  list
    params: dict


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing before it: {raw[:60]}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def element(words):
    """One element line; an instance ends with its subcircuit name before the parameters."""
    name = words[0]
    if name[0] == "x":
        named = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if named < 3:
            raise MeasureError(f"instance {name} has no nodes")
        return Element(name, words[named - 1], words[1:named - 1], words)
    if name[0] in "rc":
        if len(words) < 4:
            raise MeasureError(f"element {name} has fewer than two nodes and a value")
        return Element(name, name[0], words[1:3], words)
    if name[0] == "m":
        return Element(name, words[5] if len(words) > 5 else "", words[1:5], words)
    return Element(name, name[0], [], words)


def parse(text):
    """Subcircuits of a netlist by lower-case name."""
    subcircuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends with no open subcircuit")
            subcircuits[current.name] = current
            current = None
        elif current is not None and not words[0].startswith("."):
            current.elements.append(element(words))
    if current is not None:
        raise MeasureError(f"subcircuit {current.name} is never closed")
    return subcircuits


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------
# Inner nets take ngspice's names below the top subcircuit (xla.tail1), and
# ports of the top keep their own.

def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key] = value
    return found


def flatten(subcircuits, top, depth=0):
    """Devices of subcircuit top that are no subcircuit of the netlist, with their nets."""
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top} in the netlist")
    if depth > 20:
        raise MeasureError(f"subcircuit {top} nests too deep")
    devices = []
    for item in subcircuits[top].elements:
        if item.model in subcircuits:
            child = subcircuits[item.model]
            if len(child.ports) != len(item.nodes):
                raise MeasureError(f"{item.name} gives {len(item.nodes)} nodes to {child.name} of {len(child.ports)} ports")
            mapping = dict(zip(child.ports, item.nodes))
            for inner in flatten(subcircuits, child.name, depth + 1):
                nodes = [mapping.get(node, f"{item.name}.{node}") for node in inner.nodes]
                devices.append(Device(f"{item.name}.{inner.path}", inner.model, nodes, inner.params))
        else:
            params = parameters(item.words)
            if item.model == "c" and "c" not in params:
                params["c"] = item.words[3]
            devices.append(Device(item.name, item.model, list(item.nodes), params))
    return devices


NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$")
SCALES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text}")
    number, unit = match.groups()
    scale = next((factor for suffix, factor in SCALES if unit.startswith(suffix)), 1.0)
    return float(number) * scale


# ------------------------------------------------------------------------------
# Devices by their nets
# ------------------------------------------------------------------------------
# Kit MOS subcircuits take their nodes as drain, gate, source, bulk.

def transistors(devices, model):
    return [device for device in devices if device.model == model and len(device.nodes) == 4]


def one_net(nets, what):
    nets = set(nets)
    if len(nets) != 1:
        raise MeasureError(f"{what}: expected one net, found {sorted(nets) or 'none'}")
    return nets.pop()
