# ==============================================================================
# test_la_headroom.py                  tests of the LA tail search and headroom
# ==============================================================================

import unittest

from benches import la_headroom
from benches.netlist import flatten, parse, value
from benches.waveform import MeasureError

HIERARCHY = """* schematic
.subckt brurx_la inp inn outp outn nbias vdd vss
XR1 vdd stage1_n vss rppd w=1e-6 l=3e-6 m=1 b=0
XM1 stage1_n inp tail1 vss sg13_lv_nmos w=50u l=0.35u ng=10 m=1
XM2 stage1_p inn tail1 vss sg13_lv_nmos w=50u l=0.35u ng=10 m=1
XMtail1 tail1 nbias vss vss sg13_lv_nmos w=120u l=1u ng=60 m=1
XM3 outn stage1_p tail2 vss sg13_lv_nmos w=28u l=0.25u ng=7 m=1
XM4 outp stage1_n tail2 vss sg13_lv_nmos w=28u l=0.25u ng=7 m=1
XMtail2 tail2 nbias vss vss sg13_lv_nmos w=60u l=1u ng=30 m=1
.ends brurx_la
.subckt brurx_tia in out nbias vdd vss
XM3 in nbias vss vss sg13_lv_nmos w=10u l=1u ng=5 m=1
.ends brurx_tia
.subckt brurx_afe inp inn tiap tian outp outn nbias vdd vss
xtiap inp tiap nbias vdd vss brurx_tia
xtian inn tian nbias vdd vss brurx_tia
xla tiap tian outp outn nbias vdd vss brurx_la
.ends brurx_afe
"""

FLAT = """* extracted
.subckt brurx_afe inp inn tiap tian outp outn nbias vdd vss
X0 inp nbias vss vss sg13_lv_nmos w=2u l=1u
X1 xla_stage1_n tiap xla_tail1 vss sg13_lv_nmos w=5u l=0.35u
X2 xla_tail1 tian xla_stage1_p vss sg13_lv_nmos w=5u l=0.35u
X3 vss nbias xla_tail1 vss sg13_lv_nmos w=2u l=1u
X4 xla_tail1 nbias vss vss
+ sg13_lv_nmos w=2u l=1u
X5 outn xla_stage1_p xla_tail2 vss sg13_lv_nmos w=4u l=0.25u
X6 outp xla_stage1_n xla_tail2 vss sg13_lv_nmos w=4u l=0.25u
X7 xla_tail2 nbias vss vss sg13_lv_nmos w=2u l=1u
C0 xla_tail1 vss 3.2f
.ends
"""


def found_in(text):
    return la_headroom.tails(flatten(parse(text), "brurx_afe"))


class Tails(unittest.TestCase):

    def test_hierarchy_names_nets_as_ngspice(self):
        found = found_in(HIERARCHY)
        self.assertEqual(found["stage1"][0], "xla.tail1")
        self.assertEqual([device.path for device in found["stage1"][1]], ["xla.xmtail1"])
        self.assertEqual(found["stage2"][0], "xla.tail2")

    def test_flat_core_finds_every_finger_group(self):
        found = found_in(FLAT)
        self.assertEqual(found["stage1"][0], "xla_tail1")
        self.assertEqual([device.path for device in found["stage1"][1]], ["x3", "x4"])
        self.assertEqual([device.path for device in found["stage2"][1]], ["x7"])

    def test_stage2_found_with_swapped_stage1_ends(self):
        found = found_in(FLAT)
        self.assertEqual(found["stage2"][0], "xla_tail2")

    def test_sinks_are_no_tails(self):
        paths = [device.path for group in found_in(FLAT).values() for device in group[1]]
        self.assertNotIn("x0", paths)

    def test_split_pair_source_fails(self):
        with self.assertRaises(MeasureError):
            found_in(FLAT.replace("X2 xla_tail1 tian xla_stage1_p", "X2 other tian xla_stage1_p"))

    def test_missing_tail_fails(self):
        with self.assertRaises(MeasureError):
            found_in(FLAT.replace("X7 xla_tail2 nbias", "X7 xla_tail2 vss"))

    def test_missing_core_fails(self):
        with self.assertRaises(MeasureError):
            found_in(FLAT.replace(".subckt brurx_afe", ".subckt core"))


class Headroom(unittest.TestCase):

    def setUp(self):
        self.found = found_in(FLAT)

    def log(self, vdss_first, vdss_second):
        return ("stage1_node = 0.300\nstage1_vdss_0 = {}\nstage1_vdss_1 = {}\n"
                "stage2_node = 0.250\nstage2_vdss_0 = 0.125\n").format(vdss_first, vdss_second)

    def test_known_answer(self):
        figures = la_headroom.headroom(self.log(0.2, 0.2), self.found)
        self.assertAlmostEqual(figures["stage1_mv"], 100.0, places=6)
        self.assertAlmostEqual(figures["stage2_mv"], 125.0, places=6)
        self.assertEqual(figures["stage1_groups"], 2)

    def test_worst_group_in_both_orders(self):
        first = la_headroom.headroom(self.log(0.22, 0.18), self.found)["stage1_mv"]
        second = la_headroom.headroom(self.log(0.18, 0.22), self.found)["stage1_mv"]
        self.assertAlmostEqual(first, 80.0, places=6)
        self.assertAlmostEqual(second, 80.0, places=6)

    def test_missing_value_fails(self):
        with self.assertRaises(MeasureError):
            la_headroom.headroom(self.log(0.2, 0.2).replace("stage2_vdss_0 = 0.125\n", ""), self.found)

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            la_headroom.headroom(self.log(0.2, "nan?x"), self.found)


class Numbers(unittest.TestCase):

    def test_scale_suffixes(self):
        self.assertAlmostEqual(value("3.2f"), 3.2e-15)
        self.assertAlmostEqual(value("0.5e-6"), 5e-7)
        self.assertAlmostEqual(value("1meg"), 1e6)
        self.assertAlmostEqual(value("2m"), 2e-3)

    def test_garbled_number_fails(self):
        with self.assertRaises(MeasureError):
            value("3..2f")


class Environment(unittest.TestCase):

    def test_missing_variable_fails(self):
        from unittest import mock
        from benches import command
        with mock.patch.dict("os.environ", {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h"}, clear=True):
            with self.assertRaises(MeasureError):
                command.environment()
