# ==============================================================================
# test_retiming.py                    dout flop setup and hold at measured slews
# ==============================================================================

import os
import pathlib
import tempfile
import unittest

from benches import retiming
from benches.waveform import MeasureError

VDD    = 1.2
STEP   = 1e-12
PERIOD = 1.25e-9
FIRST  = 1.0e-9
EDGES  = 4
SLOW   = {"process": "ss", "vdd": 1.08, "temp": 125}

# ------------------------------------------------------------------------------
# Liberty fixture
# ------------------------------------------------------------------------------
# Rows are data slews of 0.01 and 0.21 ns, columns clock slews of the same.
# Setup grows with data slew and falls with clock slew, hold the other way, and
# every table differs, so a swapped table or axis moves the answer.

TABLES = {
    ("setup_rising", "rise"): ((0.10, 0.05), (0.30, 0.25)),
    ("setup_rising", "fall"): ((0.20, 0.15), (0.40, 0.35)),
    ("hold_rising",  "rise"): ((0.02, 0.06), (-0.08, -0.04)),
    ("hold_rising",  "fall"): ((0.04, 0.08), (-0.06, -0.02)),
}


def liberty_text(tables=TABLES, derate=1.0, lower=20, upper=80, cell="sg13g2_dfrbpq_1", garble=None):
    timings = []
    for timing_type in ("setup_rising", "hold_rising"):
        groups = []
        for edge in ("rise", "fall"):
            if (timing_type, edge) not in tables:
                continue
            rows = tables[timing_type, edge]
            values = ", \\\n".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in rows)
            if garble == (timing_type, edge):
                values = '"0.1, 0.2", \\\n"0.3"'
            groups.append(f"""        {edge}_constraint (CONSTRAINT_2x2) {{
          values ( \\
{values} \\
          );
        }}""")
        timings.append(f"""      timing () {{
        related_pin : "CLK";
        timing_type : {timing_type};
{chr(10).join(groups)}
      }}""")
    return f"""/* fixture of the retiming tests */
library (fixture) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  slew_derate_from_library : {derate};
  slew_lower_threshold_pct_fall : {lower};
  slew_lower_threshold_pct_rise : {lower};
  slew_upper_threshold_pct_fall : {upper};
  slew_upper_threshold_pct_rise : {upper};
  lu_table_template (CONSTRAINT_2x2) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.21");
    index_2 ("0.01, 0.21");
  }}
  cell (sg13g2_inv_1) {{
    area : 5.4432;
  }}
  cell ({cell}) {{
    area : 48.98;
    pin (D) {{
      direction : "input";
      capacitance : 0.00134516;
{chr(10).join(timings)}
    }}
  }}
}}
"""


def folder_with(files):
    folder = tempfile.TemporaryDirectory()
    for name, text in files.items():
        (pathlib.Path(folder.name) / f"sg13g2_stdcell_{name}.lib").write_text(text)
    return folder


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
# A linear edge of full time T has a 20 to 80 % slew of 0.6 T.

def edge_wave(time, events, start_level):
    """Linear edges centred on each (time of the half level, full edge time, level) event."""
    values, level = [], start_level
    pending = sorted(events)
    for moment in time:
        while pending and moment >= pending[0][0] + pending[0][1] / 2:
            level = pending.pop(0)[2]
        value = level
        if pending and moment >= pending[0][0] - pending[0][1] / 2:
            share = (moment - pending[0][0] + pending[0][1] / 2) / pending[0][1]
            value = level + share * (pending[0][2] - level)
        values.append(value * VDD)
    return values


def clock_edges():
    return [FIRST + index * PERIOD for index in range(EDGES)]


def waves(changes, start_level=0, clock_slew=60e-12):
    """Data with (time, 20-80 slew) changes that toggle it, clock rising at clock_edges()."""
    time = [index * STEP for index in range(int((FIRST + EDGES * PERIOD) / STEP))]
    clock_events = []
    for edge in clock_edges():
        clock_events += [(edge, clock_slew / 0.6, 1), (edge + PERIOD / 2, clock_slew / 0.6, 0)]
    data_events, level = [], start_level
    for moment, slew in changes:
        level = 1 - level
        data_events.append((moment, slew / 0.6, level))
    return time, edge_wave(time, data_events, start_level), edge_wave(time, clock_events, 0)


def margins(changes, files=None, corner=SLOW, **options):
    with folder_with(files or {"slow_1p08V_125C": liberty_text()}) as folder:
        time, data, clock = waves(changes, **options)
        return retiming.flop_margins(time, data, clock, VDD, 0.0, FIRST + EDGES * PERIOD, corner, folder)


def bilinear(table, data_slew, clock_slew):
    row, column = (data_slew - 10e-12) / 200e-12, (clock_slew - 10e-12) / 200e-12
    low = table[0][0] + column * (table[0][1] - table[0][0])
    high = table[1][0] + column * (table[1][1] - table[1][0])
    return low + row * (high - low)


EDGE = clock_edges()[1]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

class KnownAnswers(unittest.TestCase):

    def test_rising_data(self):
        # Slews of 60 ps sit a quarter into each axis: setup 0.1375 ns, hold 0.005 ns.
        result = margins([(EDGE - 0.5e-9, 60e-12)])
        self.assertAlmostEqual(result["setup_margin_ns"], 0.5 - 0.1375, delta=0.002)
        self.assertAlmostEqual(result["hold_margin_ns"], 0.75 - 0.005, delta=0.002)
        self.assertAlmostEqual(result["setup_data_slew_ps"], 60, delta=1)
        self.assertAlmostEqual(result["setup_clock_slew_ps"], 60, delta=1)
        self.assertEqual(result["setup_data_rising"], 1)

    def test_falling_data_takes_the_fall_tables(self):
        result = margins([(EDGE - 0.5e-9, 60e-12)], start_level=1)
        self.assertAlmostEqual(result["setup_margin_ns"], 0.5 - 0.2375, delta=0.002)
        self.assertAlmostEqual(result["hold_margin_ns"], 0.75 - 0.025, delta=0.002)
        self.assertEqual(result["hold_data_rising"], 0)

    def test_clock_slew_moves_the_requirement(self):
        result = margins([(EDGE - 0.5e-9, 60e-12)], clock_slew=120e-12)
        expected = bilinear(TABLES["setup_rising", "rise"], 60e-12, 120e-12)
        self.assertAlmostEqual(result["setup_requirement_ns"], expected, delta=0.001)
        self.assertAlmostEqual(result["setup_clock_slew_ps"], 120, delta=1)

    def test_derate_scales_the_slew_to_the_table(self):
        # A derate of 0.5 puts a measured 60 ps at 120 ps of the table.
        result = margins([(EDGE - 0.5e-9, 60e-12)], files={"slow_1p08V_125C": liberty_text(derate=0.5)})
        self.assertAlmostEqual(result["setup_data_slew_ps"], 120, delta=2)
        expected = bilinear(TABLES["setup_rising", "rise"], 120e-12, 120e-12)
        self.assertAlmostEqual(result["setup_requirement_ns"], expected, delta=0.001)

    def test_library_thresholds(self):
        # The same edge measures 80 ps between 10 and 90 %.
        result = margins([(EDGE - 0.5e-9, 60e-12)], files={"slow_1p08V_125C": liberty_text(lower=10, upper=90)})
        self.assertAlmostEqual(result["setup_data_slew_ps"], 80, delta=1)

    def test_kit_slow_liberty(self):
        library = retiming.liberty(str(retiming.liberty_folder() / "sg13g2_stdcell_slow_1p08V_125C.lib"))
        value, notes = library.tables["setup", "rise"].lookup(18.6e-12, 18.6e-12)
        self.assertAlmostEqual(value * 1e9, 0.190725, places=5)
        value, notes = library.tables["hold", "rise"].lookup(18.6e-12, 2.5074e-9)
        self.assertAlmostEqual(value * 1e9, 0.0855195, places=6)


# ------------------------------------------------------------------------------
# Worst edge
# ------------------------------------------------------------------------------

class WorstEdge(unittest.TestCase):

    def test_setup_in_both_orders(self):
        for windows in ((0.5e-9, 0.4e-9), (0.4e-9, 0.5e-9)):
            changes = [(clock_edges()[index + 1] - window, 60e-12) for index, window in enumerate(windows)]
            result = margins(changes)
            # The second change falls, so 0.4 ns meets either table.
            expected = min(window - bilinear(TABLES["setup_rising", edge], 60e-12, 60e-12) * 1e-9
                           for window, edge in zip(windows, ("rise", "fall"))) * 1e9
            self.assertAlmostEqual(result["setup_margin_ns"], expected, delta=0.002)

    def test_hold_in_both_orders(self):
        for windows in ((0.3e-9, 0.2e-9), (0.2e-9, 0.3e-9)):
            changes = [(clock_edges()[index] + window, 60e-12) for index, window in enumerate(windows)]
            result = margins(changes)
            expected = min(window - bilinear(TABLES["hold_rising", edge], 60e-12, 60e-12) * 1e-9
                           for window, edge in zip(windows, ("rise", "fall"))) * 1e9
            self.assertAlmostEqual(result["hold_margin_ns"], expected, delta=0.002)

    def test_two_changes_in_one_cycle(self):
        # Setup counts from the last change before the edge, hold to the first after it.
        edges = clock_edges()
        result = margins([(edges[0] + 0.2e-9, 60e-12), (edges[1] - 0.3e-9, 60e-12)])
        self.assertAlmostEqual(result["setup_margin_ns"], 0.3 - 0.2375, delta=0.002)
        self.assertAlmostEqual(result["hold_margin_ns"], 0.2 - 0.005, delta=0.002)
        self.assertEqual(result["setup_data_rising"], 0)

    def test_each_edge_at_its_own_slew(self):
        # The wider window has the slower edge and the smaller margin.
        edges = clock_edges()
        for first, last in (((0.50e-9, 180e-12), (0.45e-9, 60e-12)), ((0.45e-9, 60e-12), (0.50e-9, 180e-12))):
            changes = [(edges[1] - first[0], first[1]), (edges[2] - 0.9e-9, 60e-12), (edges[3] - last[0], last[1])]
            result = margins(changes)
            expected = 0.5 - bilinear(TABLES["setup_rising", "rise"], 180e-12, 60e-12)
            self.assertAlmostEqual(result["setup_margin_ns"], expected, delta=0.002)
            self.assertAlmostEqual(result["setup_data_slew_ps"], 180, delta=2)


# ------------------------------------------------------------------------------
# Slews off the table
# ------------------------------------------------------------------------------

class OffTable(unittest.TestCase):

    def test_fast_data_clamps_setup_and_extends_hold(self):
        result = margins([(EDGE - 0.5e-9, 5e-12)])
        self.assertAlmostEqual(result["setup_requirement_ns"], bilinear(TABLES["setup_rising", "rise"], 10e-12, 60e-12),
                               delta=0.001)
        self.assertAlmostEqual(result["hold_requirement_ns"], bilinear(TABLES["hold_rising", "rise"], 5e-12, 60e-12),
                               delta=0.001)
        self.assertTrue(any("data slew" in note and "extended" in note for note in result.notes))

    def test_slow_clock_beyond_the_hold_table_fails(self):
        with self.assertRaises(MeasureError):
            margins([(EDGE - 0.5e-9, 60e-12)], clock_slew=300e-12)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

class Corners(unittest.TestCase):

    def test_files_of_each_corner(self):
        cases = [({"process": "tt", "vdd": 1.2, "temp": 27}, ["typ_1p20V_25C"]),
                 ({"process": "ff", "vdd": 1.32, "temp": -40}, ["fast_1p32V_m40C"]),
                 ({"process": "ss", "vdd": 1.08, "temp": -40}, ["slow_1p08V_125C", "typ_1p20V_25C"]),
                 ({"process": "ff", "vdd": 1.08, "temp": 125},
                  ["fast_1p32V_m40C", "typ_1p20V_25C", "slow_1p08V_125C"])]
        for corner, names in cases:
            files = retiming.liberty_files(corner, "/lib")
            self.assertEqual([path.name for path in files], [f"sg13g2_stdcell_{name}.lib" for name in names])

    def test_slow_cold_takes_the_larger_of_two_files(self):
        smaller = {key: tuple(tuple(value - 0.05 for value in row) for row in rows) for key, rows in TABLES.items()}
        larger = {key: tuple(tuple(value + 0.05 for value in row) for row in rows) for key, rows in TABLES.items()}
        cold = {"process": "ss", "vdd": 1.08, "temp": -40}
        for slow, typical in ((smaller, larger), (larger, smaller)):
            files = {"slow_1p08V_125C": liberty_text(slow), "typ_1p20V_25C": liberty_text(typical)}
            result = margins([(EDGE - 0.5e-9, 60e-12)], files=files, corner=cold)
            self.assertAlmostEqual(result["setup_margin_ns"], 0.5 - 0.1375 - 0.05, delta=0.002)
            self.assertAlmostEqual(result["hold_margin_ns"], 0.75 - 0.005 - 0.05, delta=0.002)

    def test_corner_without_a_rule_fails(self):
        for corner in ({"process": "ff", "vdd": 1.2, "temp": 27}, {"process": "tt", "vdd": 1.32, "temp": 27},
                       {"process": "sf", "vdd": 1.2, "temp": 27}):
            with self.assertRaises(MeasureError):
                retiming.liberty_files(corner, "/lib")

    def test_corner_as_an_object(self):
        class Corner:
            process, vdd, temp = "ss", 1.08, 125
        self.assertEqual(retiming.liberty_files(Corner(), "/lib")[0].name, "sg13g2_stdcell_slow_1p08V_125C.lib")

    def test_environment_without_a_corner_fails(self):
        saved = {key: os.environ.pop(key) for key in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP") if key in os.environ}
        try:
            with self.assertRaises(MeasureError):
                retiming.corner_from_environment()
        finally:
            os.environ.update(saved)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

class BadInputs(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            margins([(EDGE - 0.5e-9, 60e-12)], files={"typ_1p20V_25C": liberty_text()})

    def test_missing_slow_cold_partner_fails(self):
        with self.assertRaises(MeasureError):
            margins([(EDGE - 0.5e-9, 60e-12)], corner={"process": "ss", "vdd": 1.08, "temp": -40})

    def test_missing_cell_fails(self):
        with self.assertRaises(MeasureError):
            margins([(EDGE - 0.5e-9, 60e-12)], files={"slow_1p08V_125C": liberty_text(cell="sg13g2_dfrbp_1")})

    def test_missing_table_fails(self):
        tables = {key: rows for key, rows in TABLES.items() if key != ("hold_rising", "fall")}
        with self.assertRaises(MeasureError):
            margins([(EDGE - 0.5e-9, 60e-12)], files={"slow_1p08V_125C": liberty_text(tables)})

    def test_garbled_table_fails(self):
        with self.assertRaises(MeasureError):
            margins([(EDGE - 0.5e-9, 60e-12)],
                    files={"slow_1p08V_125C": liberty_text(garble=("setup_rising", "fall"))})

    def test_unreadable_value_fails(self):
        text = liberty_text().replace('"0.3, 0.25"', '"0.3, O.25"')
        with self.assertRaises(MeasureError):
            margins([(EDGE - 0.5e-9, 60e-12)], files={"slow_1p08V_125C": text})

    def test_truncated_file_fails(self):
        text = liberty_text()
        with self.assertRaises(MeasureError):
            margins([(EDGE - 0.5e-9, 60e-12)], files={"slow_1p08V_125C": text[:text.index("hold_rising") + 40]})

    def test_still_data_fails(self):
        with self.assertRaises(MeasureError):
            margins([])

    def test_data_that_never_reaches_a_threshold_fails(self):
        time, data, clock = waves([(EDGE - 0.5e-9, 60e-12)])
        clipped = [min(value, 0.7 * VDD) for value in data]
        with folder_with({"slow_1p08V_125C": liberty_text()}) as folder:
            with self.assertRaises(MeasureError):
                retiming.flop_margins(time, clipped, clock, VDD, 0.0, time[-1], SLOW, folder)


if __name__ == "__main__":
    unittest.main()
