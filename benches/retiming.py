# ==============================================================================
# retiming.py                         dout flop setup and hold at measured slews
# ==============================================================================

import functools
import math
import os
import re
from pathlib import Path

from benches.waveform import MeasureError, crossings

CELL         = "sg13g2_dfrbpq_1"
DATA_PIN     = "D"
CLOCK_PIN    = "CLK"
LIBERTY_PATH = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# ------------------------------------------------------------------------------
# Liberty of each corner
# ------------------------------------------------------------------------------
# The kit has no slow Liberty at -40 C, so slow cold takes each requirement as
# the larger of the slow 125 C and typical files. Nor has it a fast one at
# 125 C, which the crossings of the ranges reach, so fast hot takes the
# largest requirement of all three files.

LIBERTIES = [
    # process  vdd    temp   files
    ("tt",     1.20,    27,  ["typ_1p20V_25C"]),
    ("ss",     1.08,   125,  ["slow_1p08V_125C"]),
    ("ff",     1.32,   -40,  ["fast_1p32V_m40C"]),
    ("ss",     1.08,   -40,  ["slow_1p08V_125C", "typ_1p20V_25C"]),
    ("ff",     1.08,   125,  ["fast_1p32V_m40C", "typ_1p20V_25C", "slow_1p08V_125C"]),
    ("ff",     1.32,   125,  ["fast_1p32V_m40C", "typ_1p20V_25C", "slow_1p08V_125C"]),
]

VDD_TOLERANCE  = 1e-3
TEMP_TOLERANCE = 0.5

CHECKS = {"setup": "setup_rising", "hold": "hold_rising"}
EDGES  = {+1: "rise", -1: "fall"}


def corner_values(corner):
    """Process, supply and temperature of a corner given as a dict or an object."""
    try:
        if isinstance(corner, dict):
            return str(corner["process"]), float(corner["vdd"]), float(corner["temp"])
        return str(corner.process), float(corner.vdd), float(corner.temp)
    except (KeyError, AttributeError, TypeError, ValueError) as error:
        raise MeasureError(f"corner needs process, vdd and temp: {error}") from None


def corner_from_environment():
    try:
        return {"process": os.environ["SIGNOFF_PROCESS"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise MeasureError(f"unreadable corner in the environment: {error}") from None


def liberty_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    return Path(root) / LIBERTY_PATH


def liberty_files(corner, folder=None):
    """The Liberty files whose larger requirement judges the corner."""
    process, vdd, temp = corner_values(corner)
    folder = Path(folder) if folder is not None else liberty_folder()
    for rule_process, rule_vdd, rule_temp, names in LIBERTIES:
        if process == rule_process and abs(vdd - rule_vdd) < VDD_TOLERANCE and abs(temp - rule_temp) < TEMP_TOLERANCE:
            return [folder / f"sg13g2_stdcell_{name}.lib" for name in names]
    raise MeasureError(f"no Liberty rule for {process} {vdd:g} V {temp:g} C")


# ------------------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------------------
# Only the library header and the one cell are parsed, since the rest of the
# file is never read and need not follow this small grammar.

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class Group:

    def __init__(self, kind, arguments):
        self.kind, self.arguments = kind, arguments
        self.attributes, self.groups = {}, []

    def find(self, kind, argument=None):
        return [group for group in self.groups
                if group.kind == kind and (argument is None or argument in group.arguments)]

    def attribute(self, name, where):
        if name not in self.attributes:
            raise MeasureError(f"{where}: no {name}")
        return self.attributes[name]


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse_groups(text, where):
    text = re.sub(r"\\[ \t]*\n", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL))
    tokens = TOKEN.findall(text)
    root, stack, index = Group("file", []), [], 0
    current = root
    try:
        while index < len(tokens):
            token = tokens[index]
            if token == "}":
                if not stack:
                    raise MeasureError(f"{where}: unmatched closing brace")
                current = stack.pop()
                index += 1
                continue
            name = token
            if tokens[index + 1] == ":":
                value, index = tokens[index + 2], index + 3
                if value in "(){}:;,":
                    raise MeasureError(f"{where}: no value for {name}")
                if tokens[index] == ";":
                    index += 1
                current.attributes[name] = unquote(value)
            elif tokens[index + 1] == "(":
                arguments, index = [], index + 2
                while tokens[index] != ")":
                    if tokens[index] != ",":
                        arguments.append(unquote(tokens[index]))
                    index += 1
                index += 1
                if tokens[index] == "{":
                    group = Group(name, arguments)
                    current.groups.append(group)
                    stack.append(current)
                    current = group
                    index += 1
                else:
                    if tokens[index] == ";":
                        index += 1
                    current.attributes.setdefault(name, arguments)
            else:
                raise MeasureError(f"{where}: unexpected '{token}'")
    except IndexError:
        raise MeasureError(f"{where}: the text ends inside a statement") from None
    if stack:
        raise MeasureError(f"{where}: unclosed group {current.kind}")
    return root


def cell_text(text, cell, where):
    """The library header closed after its last attribute, and the text of the cell."""
    first = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    found = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text, re.MULTILINE)
    if first is None or found is None:
        raise MeasureError(f"{where}: no cell {cell}")
    depth = 0
    for index in range(found.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[:first.start()] + "\n}\n", text[found.start():index + 1]
    raise MeasureError(f"{where}: cell {cell} is not closed")


def numbers(arguments, where):
    try:
        values = [float(field) for argument in arguments for field in argument.split(",") if field.strip()]
    except ValueError:
        raise MeasureError(f"{where}: not a number in {arguments}") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{where}: no finite values in {arguments}")
    return values


def time_scale(unit, where):
    match = re.fullmatch(r"\s*(\d*\.?\d*)\s*(ps|ns|us)\s*", unit)
    if not match:
        raise MeasureError(f"{where}: unknown time_unit '{unit}'")
    return float(match.group(1) or 1) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[match.group(2)]


# ------------------------------------------------------------------------------
# Constraint tables
# ------------------------------------------------------------------------------

class Table:
    """A constraint against data slew and clock slew, in seconds."""

    def __init__(self, data_index, clock_index, values, where):
        self.data_index, self.clock_index, self.values, self.where = data_index, clock_index, values, where

    def at(self, data, clock):
        """Bilinear in the cell that holds the point, or in the edge cell beyond the table."""
        row, row_share = segment(self.data_index, data)
        column, column_share = segment(self.clock_index, clock)
        low = self.values[row][column] + column_share * (self.values[row][column + 1] - self.values[row][column])
        high = self.values[row + 1][column] + column_share * (self.values[row + 1][column + 1] - self.values[row + 1][column])
        return low + row_share * (high - low)

    def lookup(self, data, clock):
        """The requirement at the two slews, with a note where a slew lies off the table.

        Below a table's first slew the larger of the edge value and the linear
        extension is taken. Above its last slew the edge value stands only if it
        is the larger, and otherwise the lookup fails."""
        options = []
        for value, index, name in ((data, self.data_index, "data"), (clock, self.clock_index, "clock")):
            if index[0] <= value <= index[-1]:
                options.append([(value, None)])
            elif value < index[0]:
                options.append([(index[0], None), (value, f"{name} slew {value * 1e12:.1f} ps below the table, extended")])
            else:
                options.append([(index[-1], None), (value, f"{name} slew {value * 1e12:.1f} ps above the table")])
        best = max(((self.at(data_option[0], clock_option[0]), [note for note in (data_option[1], clock_option[1]) if note])
                    for data_option in options[0] for clock_option in options[1]), key=lambda pair: pair[0])
        for note in best[1]:
            if "above" in note:
                raise MeasureError(f"{self.where}: {note}, where the edge of the table is not the conservative side")
        return best[0], [f"{self.where}: {note}" for note in best[1]]


def segment(index, value):
    position = 0
    while position < len(index) - 2 and value > index[position + 1]:
        position += 1
    return position, (value - index[position]) / (index[position + 1] - index[position])


def read_table(group, templates, scale, where):
    if not group.arguments or group.arguments[0] not in templates:
        raise MeasureError(f"{where}: unknown template {group.arguments}")
    template = templates[group.arguments[0]]
    variables = [template.attributes.get("variable_1"), template.attributes.get("variable_2")]
    if variables == ["constrained_pin_transition", "related_pin_transition"]:
        swapped = False
    elif variables == ["related_pin_transition", "constrained_pin_transition"]:
        swapped = True
    else:
        raise MeasureError(f"{where}: template {group.arguments[0]} has variables {variables}")
    first = numbers(group.attributes.get("index_1") or template.attribute("index_1", where), where)
    second = numbers(group.attributes.get("index_2") or template.attribute("index_2", where), where)
    flat = numbers(group.attribute("values", where), where)
    if len(flat) != len(first) * len(second):
        raise MeasureError(f"{where}: {len(flat)} values for a {len(first)} x {len(second)} table")
    for index in (first, second):
        if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise MeasureError(f"{where}: index {index} is not increasing")
    rows = [[value * scale for value in flat[row * len(second):(row + 1) * len(second)]] for row in range(len(first))]
    if swapped:
        first, second, rows = second, first, [list(column) for column in zip(*rows)]
    return Table([value * scale for value in first], [value * scale for value in second], rows, where)


class Liberty:
    """The flop's constraints and the library's measuring rules."""

    def __init__(self, path, cell=CELL):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        where = path.name
        header_text, body = cell_text(path.read_text(errors="replace"), cell, where)
        libraries = parse_groups(header_text, where).find("library")
        if len(libraries) != 1:
            raise MeasureError(f"{where}: no library group")
        library = libraries[0]
        scale = time_scale(library.attribute("time_unit", where), where)
        try:
            self.derate = float(library.attribute("slew_derate_from_library", where))
            self.thresholds = {edge: tuple(float(library.attribute(f"{name}_{edge}", where)) / 100 for name in
                                           ("slew_lower_threshold_pct", "slew_upper_threshold_pct", "input_threshold_pct"))
                               for edge in ("rise", "fall")}
        except ValueError as error:
            raise MeasureError(f"{where}: unreadable threshold: {error}") from None
        if not 0 < self.derate <= 1:
            raise MeasureError(f"{where}: slew derate {self.derate}")
        templates = {group.arguments[0]: group for group in library.find("lu_table_template") if group.arguments}
        cells = parse_groups(body, where).find("cell", cell)
        pins = cells[0].find("pin", DATA_PIN) if cells else []
        if len(pins) != 1:
            raise MeasureError(f"{where}: {cell} has no pin {DATA_PIN}")
        self.tables = {}
        for check, timing_type in CHECKS.items():
            timings = [timing for timing in pins[0].find("timing")
                       if timing.attributes.get("timing_type") == timing_type
                       and timing.attributes.get("related_pin") == CLOCK_PIN]
            if len(timings) != 1:
                raise MeasureError(f"{where}: {cell} has {len(timings)} {timing_type} arcs from {CLOCK_PIN}")
            for edge in EDGES.values():
                tables = timings[0].find(f"{edge}_constraint")
                if len(tables) != 1:
                    raise MeasureError(f"{where}: {cell} {timing_type} has no {edge}_constraint")
                self.tables[check, edge] = read_table(tables[0], templates, scale, f"{where} {timing_type} {edge}")

    def slew(self, time, values, vdd, moment, direction):
        """The library's slew of the edge that crosses its input threshold at moment."""
        lower, upper, _ = self.thresholds[EDGES[direction]]
        start_level, end_level = (lower, upper) if direction > 0 else (upper, lower)
        starts = [crossing for crossing in crossings(time, values, start_level * vdd, direction) if crossing <= moment]
        ends = [crossing for crossing in crossings(time, values, end_level * vdd, direction) if crossing >= moment]
        if not starts or not ends:
            raise MeasureError(f"the edge at {moment:.4g} s does not span the slew thresholds")
        return (ends[0] - starts[-1]) / self.derate


@functools.lru_cache(maxsize=None)
def liberty(path):
    return Liberty(path)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

class Margins(dict):
    """Figures of the worst edges; notes says where a slew lay off a table."""

    def __init__(self, figures, notes):
        super().__init__(figures)
        self.notes = notes


def requirement(libraries, check, time, data, clock, vdd, change, direction, edge):
    """The largest requirement of the libraries, with its slews and notes."""
    best = None
    for library in libraries:
        data_slew = library.slew(time, data, vdd, change, direction)
        clock_slew = library.slew(time, clock, vdd, edge, +1)
        value, notes = library.tables[check, EDGES[direction]].lookup(data_slew, clock_slew)
        if best is None or value > best[0]:
            best = (value, data_slew, clock_slew, notes)
    return best


def flop_margins(time, data, clock, vdd, start, stop, corner, folder=None):
    """Least setup and hold margin of the dout flop over the clock edges in start .. stop."""
    libraries = [liberty(str(path)) for path in liberty_files(corner, folder)]
    if len({tuple(sorted(library.thresholds.items())) for library in libraries}) != 1:
        raise MeasureError("the Liberty files of the corner measure at different thresholds")
    thresholds = libraries[0].thresholds
    edges = [edge for edge in crossings(time, clock, thresholds["rise"][2] * vdd, +1) if start <= edge <= stop]
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges in the compared bits")
    changes = sorted([(moment, +1) for moment in crossings(time, data, thresholds["rise"][2] * vdd, +1)]
                     + [(moment, -1) for moment in crossings(time, data, thresholds["fall"][2] * vdd, -1)])
    worst, notes = {}, []
    for earlier, later in zip(edges, edges[1:]):
        inside = [change for change in changes if earlier < change[0] <= later]
        if not inside:
            continue
        for check, (change, direction), edge, window in (
                ("setup", inside[-1], later, later - inside[-1][0]),
                ("hold", inside[0], earlier, inside[0][0] - earlier)):
            value, data_slew, clock_slew, lookup_notes = requirement(
                libraries, check, time, data, clock, vdd, change, direction, edge)
            notes += lookup_notes
            margin = window - value
            if check not in worst or margin < worst[check]["margin"]:
                worst[check] = {"margin": margin, "window": window, "requirement": value, "data_slew": data_slew,
                                "clock_slew": clock_slew, "edge": edge, "direction": direction}
    if not worst:
        raise MeasureError("the data never changed between clock edges")
    figures = {}
    for check in ("setup", "hold"):
        figures[f"{check}_margin_ns"]      = worst[check]["margin"] * 1e9
        figures[f"{check}_window_ns"]      = worst[check]["window"] * 1e9
        figures[f"{check}_requirement_ns"] = worst[check]["requirement"] * 1e9
        figures[f"{check}_data_slew_ps"]   = worst[check]["data_slew"] * 1e12
        figures[f"{check}_clock_slew_ps"]  = worst[check]["clock_slew"] * 1e12
        figures[f"{check}_edge_ns"]        = worst[check]["edge"] * 1e9
        figures[f"{check}_data_rising"]    = 1 if worst[check]["direction"] > 0 else 0
    return Margins(figures, sorted(set(notes)))
