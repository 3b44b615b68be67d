# ==============================================================================
# test_wiring.py          tests of the TIA node capacitance and edge fingers
# ==============================================================================

import unittest

from benches import wiring
from benches.netlist import flatten, parse
from benches.waveform import MeasureError

FLAT = """* extracted
.subckt brurx_afe inp inn tiap tian outp outn nbias vdd vss
X0 tiap inp vss vss sg13_lv_nmos w=3u l=0.13u ng=1
C0 inp vss 2f
C1 inp nbias 0.5f
C2 tiap tian 1.5f
C3 tiap vss 4f
X9 inn vss cparasitic c=3f
.ends
"""


def totals(text):
    return wiring.node_capacitance(flatten(parse(text), "brurx_afe"))


class NodeCapacitance(unittest.TestCase):

    def test_known_answer(self):
        found = totals(FLAT)
        self.assertAlmostEqual(found["inp"], 2.5, places=9)
        self.assertAlmostEqual(found["inn"], 3.0, places=9)
        self.assertAlmostEqual(found["tiap"], 5.5, places=9)
        self.assertAlmostEqual(found["tian"], 1.5, places=9)

    def test_coupling_counts_on_both_ends(self):
        found = totals(FLAT.replace("C2 tiap tian 1.5f", "C2 tian tiap 1.5f"))
        self.assertAlmostEqual(found["tiap"], 5.5, places=9)
        self.assertAlmostEqual(found["tian"], 1.5, places=9)

    def test_no_capacitor_reads_zero(self):
        found = totals(".subckt brurx_afe inp inn tiap tian outp outn nbias vdd vss\nX0 tiap inp vss vss sg13_lv_nmos w=3u l=0.13u\n.ends\n")
        self.assertEqual(set(found.values()), {0.0})

    def test_coupling_in_either_order(self):
        devices = flatten(parse(FLAT.replace("C1 inp nbias 0.5f", "C1 inp nbias 0.5f\nC5 nbias inp 0.25f")), "brurx_afe")
        found = wiring.coupling(devices)
        self.assertAlmostEqual(found[("inp", "nbias")], 0.75, places=9)
        self.assertAlmostEqual(found[("inn", "nbias")], 0.0, places=9)

    def test_coupling_between_the_rails(self):
        devices = flatten(parse(FLAT.replace("C1 inp nbias 0.5f", "C1 inp nbias 0.5f\nC6 inn inp 0.4f\nC7 tian tiap 0.2f")), "brurx_afe")
        found = wiring.coupling(devices)
        self.assertAlmostEqual(found[("inp", "inn")], 0.4, places=9)
        self.assertAlmostEqual(found[("tiap", "tian")], 1.7, places=9)

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            totals(FLAT.replace("C0 inp vss 2f", "C0 inp vss 2ff?"))

    def test_missing_value_fails(self):
        with self.assertRaises(MeasureError):
            totals(FLAT.replace("X9 inn vss cparasitic c=3f", "X9 inn vss cparasitic"))

    def test_missing_core_fails(self):
        with self.assertRaises(MeasureError):
            totals(FLAT.replace(".subckt brurx_afe", ".subckt core"))


# ------------------------------------------------------------------------------
# Input balance
# ------------------------------------------------------------------------------
# inp carries 2.5 fF, 0.7 of it to vdd, and inn 3.0 fF, 0.2 of it to vdd.

BALANCE = FLAT.replace("C0 inp vss 2f", "C0 inp vss 1.3f\nC4 inp vdd 0.7f").replace(
    "X9 inn vss cparasitic c=3f", "X9 inn vss cparasitic c=2.8f\nC8 vdd inn 0.2f")


def balance(text):
    return wiring.input_balance(flatten(parse(text), "brurx_afe"))


class InputBalance(unittest.TestCase):

    def test_known_answer(self):
        found = balance(BALANCE)
        self.assertAlmostEqual(found["input_difference_ff"], -0.5, places=9)
        self.assertAlmostEqual(found["input_vdd_difference_ff"], 0.5, places=9)

    def test_inputs_swapped(self):
        found = balance(swap_rails(BALANCE))
        self.assertAlmostEqual(found["input_difference_ff"], 0.5, places=9)
        self.assertAlmostEqual(found["input_vdd_difference_ff"], -0.5, places=9)

    def test_equal_loads_read_zero(self):
        text = BALANCE.replace("X9 inn vss cparasitic c=2.8f", "X9 inn vss cparasitic c=1.8f").replace(
            "C8 vdd inn 0.2f", "C8 vdd inn 0.7f")
        found = balance(text)
        self.assertAlmostEqual(found["input_difference_ff"], 0.0, places=9)
        self.assertAlmostEqual(found["input_vdd_difference_ff"], 0.0, places=9)

    def test_missing_input_fails(self):
        with self.assertRaises(MeasureError):
            balance("\n".join(line for line in BALANCE.splitlines() if " inn " not in line + " "))

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            balance(BALANCE.replace("C4 inp vdd 0.7f", "C4 inp vdd 0.7f?"))


# ------------------------------------------------------------------------------
# Edge fingers
# ------------------------------------------------------------------------------
# One row of w = 3u fingers: a shared strip reads 0.57p and 3.38u, an end strip
# 1.02p and 6.68u. Rail p has two fingers at an end, rail n one.

SHARED = "ad=0.57p pd=3.38u as=0.57p ps=3.38u"
ROW = f"""* extracted
.subckt brurx_afe inp inn tiap tian outp outn nbias vdd vss
X0 vss vss vss vss sg13_lv_nmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=0.13u pre_layout=0
X1 tiap inp vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X2 vss inp tiap vss sg13_lv_nmos {SHARED} w=3u l=0.13u pre_layout=0
X3 tian inn vss vss sg13_lv_nmos {SHARED} w=3u l=0.13u pre_layout=0
X4 vss inn tian vss sg13_lv_nmos {SHARED} w=3u l=0.13u pre_layout=0
X5 tiap inp vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X6 vss inp tiap vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X7 tian inn vss vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X8 vss vss vss vss sg13_lv_nmos ad=0.57p pd=3.38u as=0 ps=0 w=3u l=0.13u pre_layout=0
X9 vss nbias xsink vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
.ends
"""
NMOS_ONLY = [("tia_nmos", "sg13_lv_nmos", "inp", "inn")]


def edges(text):
    return wiring.edge_fingers(flatten(parse(text), "brurx_afe"), NMOS_ONLY)


def swap_rails(text):
    return text.replace(" inp ", " gate ").replace(" inn ", " inp ").replace(" gate ", " inn ")


class EdgeFingers(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(edges(ROW), {"tia_nmos_edge_p": 2, "tia_nmos_edge_n": 1, "tia_nmos_dummies": 2})

    def test_rails_swapped(self):
        self.assertEqual(edges(swap_rails(ROW)), {"tia_nmos_edge_p": 1, "tia_nmos_edge_n": 2, "tia_nmos_dummies": 2})

    def test_all_shared_reads_zero(self):
        text = "\n".join(line if not line.startswith(("X1 ", "X6 ", "X7 ")) else
                         " ".join(line.split()[:6]) + f" {SHARED} w=3u l=0.13u" for line in ROW.splitlines())
        self.assertEqual(edges(text)["tia_nmos_edge_p"], 0)
        self.assertEqual(edges(text)["tia_nmos_edge_n"], 0)

    def test_every_matched_device(self):
        found = wiring.edge_fingers(flatten(parse(TIA_AND_PAIR), "brurx_afe"))
        self.assertEqual(found["tia_pmos_edge_p"], 1)
        self.assertEqual(found["tia_pmos_edge_n"], 0)
        self.assertEqual(found["pair1_edge_p"], 0)
        self.assertEqual(found["pair1_edge_n"], 1)

    def test_strip_of_neither_kind_fails(self):
        with self.assertRaises(MeasureError):
            edges(ROW.replace("X3 tian inn vss vss sg13_lv_nmos ad=0.57p pd=3.38u",
                              "X3 tian inn vss vss sg13_lv_nmos ad=0.57p pd=4.9u"))

    def test_end_strip_no_larger_fails(self):
        with self.assertRaises(MeasureError):
            edges(ROW.replace("as=1.02p ps=6.68u", "as=0.3p ps=6.2u"))

    def test_missing_perimeter_fails(self):
        with self.assertRaises(MeasureError):
            edges(ROW.replace("X4 vss inn tian vss sg13_lv_nmos ad=0.57p pd=3.38u",
                              "X4 vss inn tian vss sg13_lv_nmos ad=0.57p"))

    def test_zero_area_fails(self):
        with self.assertRaises(MeasureError):
            edges(ROW.replace("X2 vss inp tiap vss sg13_lv_nmos ad=0.57p", "X2 vss inp tiap vss sg13_lv_nmos ad=0"))

    def test_garbled_area_fails(self):
        with self.assertRaises(MeasureError):
            edges(ROW.replace("X5 tiap inp vss vss sg13_lv_nmos ad=0.57p", "X5 tiap inp vss vss sg13_lv_nmos ad=0.5?7p"))

    def test_schematic_device_fails(self):
        with self.assertRaises(MeasureError):
            edges(".subckt brurx_afe inp inn tiap tian outp outn nbias vdd vss\n"
                  "X0 tiap inp vss vss sg13_lv_nmos w=12u l=0.13u ng=4\n"
                  "X1 tian inn vss vss sg13_lv_nmos w=12u l=0.13u ng=4\n.ends\n")

    def test_missing_rail_fails(self):
        with self.assertRaises(MeasureError):
            edges("\n".join(line for line in ROW.splitlines() if " inn " not in line))

    def test_missing_netlist_fails(self):
        with self.assertRaises(MeasureError):
            edges("* nothing\n")


TIA_AND_PAIR = f"""* extracted
.subckt brurx_afe inp inn tiap tian outp outn nbias vdd vss
X0 tiap inp vss vss sg13_lv_nmos {SHARED} w=3u l=0.13u
X1 tian inn vss vss sg13_lv_nmos {SHARED} w=3u l=0.13u
X2 tiap inp vdd vdd sg13_lv_pmos ad=0.855p pd=4.88u as=1.53p ps=9.68u w=4.5u l=0.13u
X3 tian inn vdd vdd sg13_lv_pmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=0.13u
X4 xla_stage1_n tiap xla_tail1 vss sg13_lv_nmos ad=1.1875p pd=6.63u as=1.1875p ps=6.63u w=6.25u l=0.35u
X5 xla_stage1_p tian xla_tail1 vss sg13_lv_nmos ad=2.125p pd=13.18u as=1.1875p ps=6.63u w=6.25u l=0.35u
.ends
"""


# ------------------------------------------------------------------------------
# End stress
# ------------------------------------------------------------------------------
# One row of six fingers 0.1 um long on a diffusion from 0 to 3.0 um, rail p
# in the two outer fingers. Rail p: SA, SB of 0.4, 2.5 and 2.5, 0.4; rail n
# 0.9, 2.0 and 1.6, 1.3 and 2.0, 0.9 and 1.3, 1.6, so the means are
# 1/0.4 + 1/2.5 = 2.9 and (1/0.9 + 1/2.0 + 1/1.3 + 1/1.6) / 2 about 1.5024.

FINGERS = """nmos inp 0.40 0.50 0.0 3.0
nmos inn 0.90 1.00 0.0 3.0
nmos inn 1.30 1.40 0.0 3.0
nmos inn 1.60 1.70 0.0 3.0
nmos inn 2.00 2.10 0.0 3.0
nmos inp 2.50 2.60 0.0 3.0
"""
ONE_ROW = [("tia_nmos", "nmos", "inp", "inn")]
RAIL_N  = (1 / 0.9 + 1 / 2.0 + 1 / 1.3 + 1 / 1.6) / 2


def stress(text):
    return wiring.end_stress(wiring.read_fingers(text), ONE_ROW)


class EndStress(unittest.TestCase):

    def test_known_answer(self):
        found = stress(FINGERS)
        self.assertAlmostEqual(found["tia_nmos_stress_p"], 2.9, places=9)
        self.assertAlmostEqual(found["tia_nmos_stress_n"], RAIL_N, places=9)
        self.assertAlmostEqual(found["tia_nmos_stress_difference_pct"],
                               round(100 * (2.9 - RAIL_N) / RAIL_N, 2), places=9)

    def test_rails_swapped(self):
        found = stress(swap_rails(FINGERS))
        self.assertAlmostEqual(found["tia_nmos_stress_p"], RAIL_N, places=9)
        self.assertAlmostEqual(found["tia_nmos_stress_n"], 2.9, places=9)
        self.assertLess(found["tia_nmos_stress_difference_pct"], -40)

    def test_point_symmetric_order_balances(self):
        text = "".join(f"nmos {gate} {0.4 + 0.5 * i:.2f} {0.5 + 0.5 * i:.2f} 0.0 4.4\n"
                       for i, gate in enumerate(["inp", "inn", "inn", "inp", "inn", "inp", "inp", "inn"]))
        found = stress(text)
        self.assertAlmostEqual(found["tia_nmos_stress_p"], found["tia_nmos_stress_n"], places=9)
        self.assertEqual(found["tia_nmos_stress_difference_pct"], 0.0)

    def test_mirrored_order_is_unequal(self):
        text = "".join(f"nmos {gate} {0.4 + 0.5 * i:.2f} {0.5 + 0.5 * i:.2f} 0.0 4.4\n"
                       for i, gate in enumerate(["inp", "inn", "inn", "inp", "inp", "inn", "inn", "inp"]))
        self.assertGreater(stress(text)["tia_nmos_stress_difference_pct"], 10)

    def test_missing_rail_fails(self):
        with self.assertRaises(MeasureError):
            stress("\n".join(line for line in FINGERS.splitlines() if " inn " not in line))

    def test_missing_row_fails(self):
        with self.assertRaises(MeasureError):
            stress(FINGERS.replace("nmos ", "pmos "))

    def test_garbled_number_fails(self):
        with self.assertRaises(MeasureError):
            wiring.read_fingers(FINGERS.replace("1.30 1.40", "1.30 1.4o"))

    def test_short_line_fails(self):
        with self.assertRaises(MeasureError):
            wiring.read_fingers(FINGERS.replace("nmos inn 1.30 1.40 0.0 3.0", "nmos inn 1.30 1.40 0.0"))

    def test_gate_outside_diffusion_fails(self):
        with self.assertRaises(MeasureError):
            wiring.read_fingers(FINGERS.replace("2.50 2.60 0.0 3.0", "2.50 3.20 0.0 3.0"))

    def test_empty_file_fails(self):
        with self.assertRaises(MeasureError):
            stress("")
