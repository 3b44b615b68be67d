# ==============================================================================
# test_command.py           full-overlap bound and printed figures of a log
# ==============================================================================

import re
import tempfile
import unittest
from pathlib import Path

from benches.command import bound_netlist, failed, full_overlap, measured, transistor_count
from benches.waveform import MeasureError

NETLIST = """.subckt brurx_afe inp inn
X0 tiap inp vss vss sg13_lv_nmos w=3u l=0.13u pre_layout=0
X1 tian inn vss vss sg13_lv_nmos w=3u l=0.13u PRE_LAYOUT = 0
X2 vss vss vss rppd l=14u w=1u
X3 out in vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=10
.ends brurx_afe
"""


class FullOverlap(unittest.TestCase):

    def test_every_extracted_device_is_set(self):
        text, count = full_overlap(NETLIST)
        self.assertEqual(count, 2)
        self.assertNotIn("pre_layout=0", text)
        self.assertEqual(len(re.findall(r"pre_layout=1\b", text)), 2)

    def test_other_values_are_left(self):
        text, _ = full_overlap(NETLIST)
        self.assertIn("pre_layout=10", text)
        self.assertIn("X2 vss vss vss rppd l=14u w=1u", text)

    def test_schematic_netlist_sets_none(self):
        self.assertEqual(full_overlap(".subckt brurx_tia in out\nXM1 out in vss vss sg13_lv_nmos w=12u\n.ends\n")[1], 0)


class Bound(unittest.TestCase):

    def write(self, folder, text):
        path = Path(folder) / "cells.spice"
        path.write_text(text)
        return path

    def test_count_of_transistors(self):
        self.assertEqual(transistor_count(NETLIST), 3)
        self.assertEqual(transistor_count("XM1 d g s b sg13_lv_pmos w=1u\n* X9 d g s b sg13_lv_nmos\n"), 1)

    def test_every_transistor_extracted_passes(self):
        text = NETLIST.replace("pre_layout=10", "pre_layout=0")
        with tempfile.TemporaryDirectory() as folder:
            bound, devices = bound_netlist(folder, self.write(folder, text))
            self.assertEqual(devices, 3)
            self.assertNotIn("pre_layout=0", bound.read_text())

    def test_a_schematic_block_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                bound_netlist(folder, self.write(folder, NETLIST))

    def test_no_extracted_block_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                bound_netlist(folder, self.write(folder, ".subckt x a\nX1 a a a a rppd l=1u w=1u\n.ends\n"))

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                bound_netlist(folder, Path(folder) / "cells.spice")


class Log(unittest.TestCase):

    def test_errors_fail(self):
        for log in ("Error: no such vector x\n", "ERROR: fatal error in ngspice\n", "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"):
            self.assertTrue(failed(log), log)

    def test_error_nodes_pass(self):
        self.assertFalse(failed("error7                                       0\nerror7_level        =  0.000000e+00\nerrors = 0\n"))


class Measured(unittest.TestCase):
    LOG = "zt_db               =  7.034445e+01\nbw_hz  =  5.2e+08\nbw_mhz = 524.213\nnoise_ua = 0.1383\n"

    def test_meas_and_echo_spacing(self):
        values = measured(self.LOG, ["zt_db", "bw_mhz", "noise_ua"])
        self.assertAlmostEqual(values["zt_db"], 70.34445, places=5)
        self.assertAlmostEqual(values["bw_mhz"], 524.213, places=3)

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            measured(self.LOG, ["pm_deg"])

    def test_garbled_figure_fails(self):
        for bad in ("bw_mhz = nan\n", "bw_mhz = 5x2\n"):
            with self.assertRaises(MeasureError):
                measured(bad, ["bw_mhz"])


if __name__ == "__main__":
    unittest.main()
