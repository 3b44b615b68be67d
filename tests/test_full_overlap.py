# ==============================================================================
# test_full_overlap.py              decks of the runs on the full-overlap bound
# ==============================================================================

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from benches import channel_prbs, full_overlap
from benches.retiming import Margins
from benches.command import ROOT
from benches.waveform import MeasureError

DECK = """* channel
.param vdd   = 1.2
.param ipp   = 20u
.param ibg   = 10u
.param stop  = {max(a, b) + 2*c}
"""


class Conditions(unittest.TestCase):

    def test_light_replaces_the_deck_values(self):
        text = full_overlap.conditions(DECK, {"ipp": "8u", "ibg": "0"})
        self.assertIn(".param ipp", text)
        self.assertRegex(text, r"\.param ipp\s+= 8u\n")
        self.assertRegex(text, r"\.param ibg\s+= 0\n")

    def test_vdd_is_left_to_the_header(self):
        self.assertNotIn("vdd", full_overlap.conditions(DECK, {}))

    def test_expression_is_kept_whole(self):
        self.assertIn("= {max(a, b) + 2*c}", full_overlap.conditions(DECK, {}))

    def test_missing_parameter_fails(self):
        with self.assertRaises(MeasureError):
            full_overlap.conditions(DECK, {"phase": "1n"})

    def test_channel_deck_holds_the_light(self):
        text = full_overlap.conditions((ROOT / "benches" / "channel_prbs.spice").read_text(),
                                       full_overlap.RUNS["channel"]["light"])
        self.assertRegex(text, r"\.param ipp\s+= 8u\n")
        self.assertRegex(text, r"\.param phase\s+= ")


class Body(unittest.TestCase):

    def test_cosim_file_is_linked(self):
        with tempfile.TemporaryDirectory() as folder:
            target = ROOT / "build" / "selftest" / "brurx_selftest_cosim.so"
            if not target.is_file():
                with self.assertRaises(MeasureError):
                    full_overlap.body(Path(folder), "selftest")
                return
            copy = full_overlap.body(Path(folder), "selftest")
            text = copy.read_text()
            self.assertNotIn("$ROOT", text)
            self.assertIn('"./cosim0.so"', text)
            self.assertEqual((Path(folder) / "cosim0.so").resolve(), target.resolve())

    def test_missing_body_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                full_overlap.body(Path(folder), "no_such_bench")


class Figures(unittest.TestCase):

    def test_channel_figures_carry_their_notes(self):
        def figures(folder, vdd, corner):
            self.assertEqual((vdd, corner["process"]), (1.08, "ss"))
            return Margins({"settle_ps": 451.0}, ["slew outside the table"])
        original = channel_prbs.figures
        channel_prbs.figures = figures
        try:
            values, notes = full_overlap.figures("channel", Path("."), "", {"process": "ss", "vdd": 1.08, "temp": 125.0})
        finally:
            channel_prbs.figures = original
        self.assertEqual(values["settle_ps"], 451.0)
        self.assertEqual(notes, ["slew outside the table"])

    def test_selftest_figures_need_the_printed_flags(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                full_overlap.figures("selftest", Path(folder), "errors = 0\n", {"vdd": 1.2})


class Command(unittest.TestCase):

    def run_bench(self, run, environment):
        return subprocess.run([sys.executable, "-m", "benches.full_overlap", run], env=environment,
                              capture_output=True, text=True, cwd=ROOT)

    def test_unknown_run_fails(self):
        self.assertNotEqual(self.run_bench("nothing", dict(os.environ)).returncode, 0)

    def test_exits_non_zero_without_its_environment(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        self.assertNotEqual(self.run_bench("channel", environment).returncode, 0)

    def test_exits_non_zero_on_a_schematic_block(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "cells.spice").write_text(".subckt brurx_slicer a\nXM1 a a a a sg13_lv_nmos w=1u l=0.13u\n.ends\n")
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=f"{folder}/header.spice",
                               SIGNOFF_NETLIST=f"{folder}/cells.spice", SIGNOFF_PROCESS="ss",
                               SIGNOFF_VDD="1.08", SIGNOFF_TEMP="125")
            run = self.run_bench("channel", environment)
            self.assertNotEqual(run.returncode, 0)
            self.assertIn("not every block is extracted", run.stderr)


if __name__ == "__main__":
    unittest.main()
