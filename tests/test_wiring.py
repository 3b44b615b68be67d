# ==============================================================================
# test_wiring.py                     tests of the TIA node capacitance reader
# ==============================================================================

import unittest

from benches import wiring
from benches.netlist import flatten, parse
from benches.waveform import MeasureError

FLAT = """* extracted
.subckt afe inp inn tiap tian outp outn nbias vdd vss
X0 tiap inp vss vss sg13_lv_nmos w=3u l=0.13u ng=1
C0 inp vss 2f
C1 inp nbias 0.5f
C2 tiap tian 1.5f
C3 tiap vss 4f
X9 inn vss cparasitic c=3f
.ends
"""


def totals(text):
    return wiring.node_capacitance(flatten(parse(text), "afe"))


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
        found = totals(".subckt afe inp inn tiap tian outp outn nbias vdd vss\nX0 tiap inp vss vss sg13_lv_nmos w=3u l=0.13u\n.ends\n")
        self.assertEqual(set(found.values()), {0.0})

    def test_coupling_in_either_order(self):
        devices = flatten(parse(FLAT.replace("C1 inp nbias 0.5f", "C1 inp nbias 0.5f\nC5 nbias inp 0.25f")), "afe")
        found = wiring.coupling(devices)
        self.assertAlmostEqual(found[("inp", "nbias")], 0.75, places=9)
        self.assertAlmostEqual(found[("inn", "nbias")], 0.0, places=9)

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            totals(FLAT.replace("C0 inp vss 2f", "C0 inp vss 2ff?"))

    def test_missing_value_fails(self):
        with self.assertRaises(MeasureError):
            totals(FLAT.replace("X9 inn vss cparasitic c=3f", "X9 inn vss cparasitic"))

    def test_missing_core_fails(self):
        with self.assertRaises(MeasureError):
            totals(FLAT.replace(".subckt afe", ".subckt core"))
