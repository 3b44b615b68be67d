# ==============================================================================
# test_plots.py                     tests of the plot readers and the bathtub
# ==============================================================================

import importlib.util
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = "sweep,value,bits,errors\n"
GOOD   = HEADER + """current,8e-6,1000,0
current,4e-6,1000,3
phase,0.2,2000,10
phase,-0.2,2000,40
phase,0,2000,0
"""


class Folder(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path   = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path


# ------------------------------------------------------------------------------
# Bathtub files
# ------------------------------------------------------------------------------

class BathtubPoints(Folder):

    def test_sorted_by_value(self):
        points = plots.bathtub_points(self.write("tt.csv", GOOD))
        self.assertEqual([point[0] for point in points["current"]], [4e-6, 8e-6])
        self.assertEqual([point[0] for point in points["phase"]], [-0.2, 0.0, 0.2])

    def test_ratios_and_bounds(self):
        points = plots.bathtub_points(self.write("tt.csv", GOOD))
        current = plots.error_ratios(points["current"])
        self.assertAlmostEqual(current[0][1], 3e-3)
        self.assertFalse(current[0][2])
        self.assertAlmostEqual(current[1][1], 1e-3)
        self.assertTrue(current[1][2])
        phase = plots.error_ratios(points["phase"])
        self.assertAlmostEqual(phase[0][1], 0.02)
        self.assertAlmostEqual(phase[1][1], 5e-4)
        self.assertTrue(phase[1][2])
        self.assertAlmostEqual(phase[2][1], 0.005)

    def test_blank_lines_pass(self):
        points = plots.bathtub_points(self.write("tt.csv", GOOD + "\n\n"))
        self.assertEqual(len(points["phase"]), 3)

    def garbled(self, text, words):
        path = self.write("tt.csv", text)
        with self.assertRaises(plots.PlotError) as raised:
            plots.bathtub_points(path)
        self.assertIn(words, str(raised.exception))

    def test_missing_file(self):
        with self.assertRaises(plots.PlotError):
            plots.bathtub_points(self.path / "nokit.csv")

    def test_empty_file(self):
        self.garbled("", "header")

    def test_swapped_header(self):
        self.garbled(GOOD.replace("bits,errors", "errors,bits"), "header")

    def test_missing_field(self):
        self.garbled(GOOD + "phase,0.3,2000\n", "4 fields")

    def test_empty_field(self):
        self.garbled(GOOD + "phase,0.3,,5\n", "4 fields")

    def test_not_a_number(self):
        self.garbled(GOOD + "phase,early,2000,5\n", "not a number")

    def test_fractional_bits(self):
        self.garbled(GOOD + "phase,0.3,2000.5,5\n", "not a number")

    def test_not_finite(self):
        self.garbled(GOOD + "phase,nan,2000,5\n", "not finite")

    def test_unknown_sweep(self):
        self.garbled(GOOD + "voltage,0.3,2000,5\n", "neither")

    def test_more_errors_than_bits(self):
        self.garbled(GOOD + "phase,0.3,2000,2001\n", "errors in")

    def test_negative_errors(self):
        self.garbled(GOOD + "phase,0.3,2000,-1\n", "errors in")

    def test_no_bits(self):
        self.garbled(GOOD + "phase,0.3,0,0\n", "0 bits")

    def test_negative_current(self):
        self.garbled(GOOD + "current,-2e-6,1000,5\n", "not positive")

    def test_repeated_value(self):
        self.garbled(GOOD + "phase,0.2,2000,12\n", "repeated")

    def test_no_phase_rows(self):
        self.garbled(HEADER + "current,8e-6,1000,0\n", "no phase rows")

    def test_missing_corner_fails_before_drawing(self):
        for corner in plots.CORNERS[:-1]:
            self.write(f"{corner}.csv", GOOD)
        with self.assertRaises(plots.PlotError) as raised:
            plots.bathtub(self.path, self.path / "bathtub.png")
        self.assertIn(plots.CORNERS[-1], str(raised.exception))
        self.assertFalse((self.path / "bathtub.png").exists())


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

class Netlists(Folder):

    def test_extracted(self):
        self.write("run/netlists/brurx_afe.spice", "* afe\n")
        self.assertEqual(plots.afe_netlist(self.path / "run"), "extracted afe")

    def test_schematic(self):
        self.write("run/netlists/brurx_afe.schematic.spice", "* afe\n")
        self.assertEqual(plots.afe_netlist(self.path / "run"), "schematic afe")

    def test_neither(self):
        self.write("run/netlists/brurx_bias.schematic.spice", "* bias\n")
        with self.assertRaises(plots.PlotError):
            plots.afe_netlist(self.path / "run")

    def test_both(self):
        self.write("run/netlists/brurx_afe.spice", "* afe\n")
        self.write("run/netlists/brurx_afe.schematic.spice", "* afe\n")
        with self.assertRaises(plots.PlotError):
            plots.afe_netlist(self.path / "run")

    def test_mixed_runs(self):
        self.write("first/netlists/brurx_afe.spice", "* afe\n")
        self.write("second/netlists/brurx_afe.schematic.spice", "* afe\n")
        with self.assertRaises(plots.PlotError):
            plots.one_netlist([self.path / "first", self.path / "second"])
        with self.assertRaises(plots.PlotError):
            plots.one_netlist([self.path / "second", self.path / "first"])

    def test_garbled_columns(self):
        with self.assertRaises(plots.PlotError):
            plots.columns(self.write("zt.dat", "1e6 70.1\n2e6 seventy\n"))
        with self.assertRaises(plots.PlotError):
            plots.columns(self.write("empty.dat", "\n"))


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------
# A clock with rising edges 0.3 ns into each bit, and a signal equal to the
# time since the latest edge, so each trace reads its own time axis.

class Eye(unittest.TestCase):

    def test_traces_centred_on_rising_edges(self):
        step, unit = 10e-12, plots.prbs7.UNIT_INTERVAL
        time   = [index * step for index in range(25000)]
        offset = 0.3e-9
        clock  = [1.2 if ((moment - offset) % unit) < unit / 2 else 0.0 for moment in time]
        since  = [(moment - offset) % unit for moment in time]
        traces = plots.eye_traces(time, since, clock)
        start  = plots.prbs7.bit_start(plots.prbs7.PREAMBLE)
        stop   = plots.prbs7.bit_start(plots.prbs7.PREAMBLE + plots.prbs7.COMPARED)
        self.assertEqual(len(traces), round((stop - start) / unit))
        times, values = traces[10]
        for moment, value in zip(times, values):
            if 0.05 * unit < moment < 0.95 * unit:
                self.assertAlmostEqual(value, moment, delta=2 * step)
            if -0.95 * unit < moment < -0.05 * unit:
                self.assertAlmostEqual(value, moment + unit, delta=2 * step)

    def test_no_clock(self):
        time = [index * 10e-12 for index in range(25000)]
        with self.assertRaises(plots.PlotError):
            plots.eye_traces(time, [0.0] * len(time), [0.0] * len(time))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class CommandLine(unittest.TestCase):

    def test_usage(self):
        for arguments in ([], ["build/plots"], ["bathtub", "build/bathtub"], ["a", "b", "c"]):
            with self.assertRaises(SystemExit):
                plots.main(arguments)

    def test_missing_runs_fail_before_drawing(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plots.PlotError):
                plots.main([folder, folder])
            with self.assertRaises(plots.PlotError):
                plots.main(["bathtub", folder, folder])


if __name__ == "__main__":
    unittest.main()
