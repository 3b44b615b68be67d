# ==============================================================================
# test_tia_stb.py                    tests of the double-injection margin
# ==============================================================================

import math
import tempfile
import unittest
from pathlib import Path

from benches import tia_stb

TIA = """* cells
.subckt brurx_tia in out nbias vdd vss
XM1 out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XR1 in out vss rppd w=0.5e-6 l=7.7e-6 m=1 b=0
XM3 in nbias vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1
.ends brurx_tia
.subckt brurx_afe inp inn tiap tian outp outn nbias vdd vss
xtiap inp tiap nbias vdd vss brurx_tia
xtian inn tian nbias vdd vss brurx_tia
.ends brurx_afe
"""

FLAT = """* extracted
.subckt brurx_afe inp inn tiap tian outp outn nbias vdd vss
X0 tiap inp vss vss sg13_lv_nmos w=3u l=0.13u ng=1
X1 tian inn vss vss sg13_lv_nmos w=3u l=0.13u ng=1
X2 tiap inp vss rppd w=0.5u l=7.5u
X3 inn tian vss rppd w=0.5u l=7.5u
X4 vss vss vss rppd w=0.5u l=7.5u
C0 inp vss 2.1f
.ends
"""


# ------------------------------------------------------------------------------
# Synthetic loops
# ------------------------------------------------------------------------------
# A voltage-controlled source of gain -g behind impedance zs drives a load zl
# across the break. The return ratio is g zl / (zs + zl), and the two injected
# runs give the voltage ratio g + zs / zl and the current ratio (1 + g) zl / zs.

def synthetic_rows(frequencies, g, zs, zl):
    voltage_rows, current_rows = [], []
    for f in frequencies:
        gain, source, load = g(f), zs(f), zl(f)
        v_return = 1 / (1 + (gain + source / load))
        v_driver = v_return - 1
        voltage_rows.append((f, [v_driver, v_return, 0j]))
        node      = 1 / (1 / load + (1 + gain) / source)
        i_return  = -node / load
        current_rows.append((f, [node, node, i_return]))
    return voltage_rows, current_rows


def sweep(start=1e6, stop=1e11, points=40):
    count = int(round(points * math.log10(stop / start)))
    return [start * 10 ** (k / points) for k in range(count + 1)]


def double_pole(a0, pole):
    return lambda f: a0 / complex(1, f / pole) ** 2


class DoubleInjection(unittest.TestCase):

    def test_recovers_return_ratio_with_unequal_impedances(self):
        frequencies = sweep()
        g  = double_pole(4.0, 1e9)
        zs = lambda f: complex(2e3, 0)
        zl = lambda f: 1 / complex(1 / 5e3, 2 * math.pi * f * 100e-15)
        voltage_rows, current_rows = synthetic_rows(frequencies, g, zs, zl)
        for (f, value) in tia_stb.loop_gain(voltage_rows, current_rows):
            expected = g(f) * zl(f) / (zs(f) + zl(f))
            self.assertAlmostEqual(abs(value - expected), 0, delta=1e-9 * max(1, abs(expected)))

    def test_voltage_ratio_alone_is_not_the_answer(self):
        g  = double_pole(4.0, 1e9)
        zs = lambda f: complex(2e3, 0)
        zl = lambda f: complex(2e3, 0)
        voltage_rows, current_rows = synthetic_rows([1e6], g, zs, zl)
        combined = tia_stb.loop_gain(voltage_rows, current_rows)[0][1]
        voltage  = tia_stb.voltage_ratio(*voltage_rows[0][1][:2])
        self.assertAlmostEqual(combined.real, 2.0, places=4)
        self.assertAlmostEqual(voltage.real, 5.0, places=4)

    def test_swapped_current_sign_changes_result(self):
        g  = double_pole(4.0, 1e9)
        zs = lambda f: complex(2e3, 0)
        zl = lambda f: complex(8e3, 0)
        voltage_rows, current_rows = synthetic_rows([1e6], g, zs, zl)
        right = tia_stb.loop_gain(voltage_rows, current_rows)[0][1]
        f, (a, b, i_return) = current_rows[0]
        wrong = tia_stb.loop_gain(voltage_rows, [(f, [a, b, -i_return])])[0][1]
        self.assertAlmostEqual(right.real, 3.2, places=4)
        self.assertGreater(abs(wrong - right), 1)


class PhaseMargin(unittest.TestCase):

    def margin(self, a0, pole=1e8):
        gain = [(f, double_pole(a0, pole)(f)) for f in sweep(points=200)]
        return tia_stb.phase_margin(gain)

    def test_double_pole_of_four_gives_sixty_degrees(self):
        margin, crossover = self.margin(4.0)
        self.assertAlmostEqual(margin, 60.0, delta=0.3)
        self.assertAlmostEqual(crossover / 1e8, math.sqrt(3), delta=0.01)

    def test_double_pole_of_ten_gives_37_degrees(self):
        margin, crossover = self.margin(10.0)
        self.assertAlmostEqual(margin, 36.87, delta=0.3)
        self.assertAlmostEqual(crossover / 1e8, 3.0, delta=0.02)

    def test_single_pole(self):
        gain = [(f, 10 / complex(1, f / 1e8)) for f in sweep(points=200)]
        margin, _ = tia_stb.phase_margin(gain)
        self.assertAlmostEqual(margin, 180 - math.degrees(math.atan(math.sqrt(99))), delta=0.3)

    def test_phase_beyond_minus_180_unwraps(self):
        gain = [(f, 1000 / complex(1, f / 1e7) ** 3) for f in sweep(points=200)]
        margin, _ = tia_stb.phase_margin(gain)
        expected = 180 - 3 * math.degrees(math.atan(math.sqrt(1000 ** (2 / 3) - 1)))
        self.assertLess(margin, 0)
        self.assertAlmostEqual(margin, expected, delta=0.5)

    def test_gain_below_one_fails(self):
        gain = [(f, 0.5 / complex(1, f / 1e8)) for f in sweep()]
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.phase_margin(gain)

    def test_positive_feedback_fails(self):
        gain = [(f, -10 / complex(1, f / 1e8)) for f in sweep()]
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.phase_margin(gain)

    def test_no_crossover_fails(self):
        gain = [(f, 1e6 / complex(1, f / 1e8)) for f in sweep(stop=1e9)]
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.phase_margin(gain)


class LoopBreak(unittest.TestCase):

    def test_hierarchy_opens_rail_p_only(self):
        text = tia_stb.open_loop_subckt(TIA)
        self.assertIn(".subckt brurx_tia_open in out nbias vdd vss feedback", text)
        self.assertIn("xr1 in feedback vss rppd", text)
        self.assertIn("xm1 out in vss vss", text)
        self.assertIn("xm3 in nbias vss vss", text)
        self.assertIn(".subckt brurx_afe_open inp inn tiap tian outp outn nbias vdd vss feedback", text)
        self.assertIn("xtiap inp tiap nbias vdd vss feedback brurx_tia_open", text)
        self.assertIn("xtian inn tian nbias vdd vss brurx_tia\n", text)

    def test_flat_core_opens_in_place(self):
        text = tia_stb.open_loop_subckt(FLAT)
        self.assertIn("x2 feedback inp vss rppd", text)
        self.assertIn("x3 inn tian vss rppd", text)
        self.assertIn("x4 vss vss vss rppd", text)
        self.assertNotIn("brurx_tia_open", text)

    def test_missing_resistor_fails(self):
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.open_loop_subckt(TIA.replace("XR1 in out", "XR1 in other"))
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.open_loop_subckt(FLAT.replace("X2 tiap inp", "X2 tiap other"))

    def test_two_resistors_fail(self):
        doubled = TIA.replace("XM3", "XR2 out in vss rppd w=0.5e-6 l=1e-6 m=1 b=0\nXM3")
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.open_loop_subckt(doubled)
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.open_loop_subckt(FLAT.replace("C0", "X5 inp tiap vss rppd w=0.5u l=7.5u\nC0"))

    def test_missing_subckt_fails(self):
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.open_loop_subckt(TIA.replace("brurx_afe", "core"))


class Reader(unittest.TestCase):

    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "voltage.dat"
        path.write_text(text)
        return path

    def test_reads_complex_columns(self):
        path = self.write(" 1e6 1 2 1e6 3 4 1e6 5 6\n 2e6 1 0 2e6 0 1 2e6 0 0\n")
        rows = tia_stb.read_ac(path, 3)
        self.assertEqual(rows[0][0], 1e6)
        self.assertEqual(rows[0][1], [1 + 2j, 3 + 4j, 5 + 6j])

    def test_missing_file_fails(self):
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.read_ac("/nonexistent/voltage.dat", 3)

    def test_garbled_line_fails(self):
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.read_ac(self.write(" 1e6 1 2 1e6 3 4 1e6 5 6\n 2e6 nan? x\n"), 3)

    def test_wrong_column_count_fails(self):
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.read_ac(self.write(" 1e6 1 2 1e6 3 4\n 2e6 1 2 2e6 3 4\n"), 3)

    def test_empty_file_fails(self):
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.read_ac(self.write(""), 3)

    def test_sweeps_of_different_frequency_fail(self):
        one   = [(1e6, [1, 1, 1]), (2e6, [1, 1, 1])]
        other = [(1e6, [1, 1, 1]), (3e6, [1, 1, 1])]
        with self.assertRaises(tia_stb.MeasureError):
            tia_stb.loop_gain(one, other)


if __name__ == "__main__":
    unittest.main()
