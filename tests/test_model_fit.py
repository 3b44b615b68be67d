# ==============================================================================
# test_model_fit.py            tests of the TIA section on the full-overlap bound
# ==============================================================================

import math
import tempfile
import unittest
from pathlib import Path

from benches import model_fit
from benches.command import ROOT
from benches.waveform import MeasureError

CARRIER = 2.21e9


def sweep(start=1e6, stop=20e9, points=50):
    count = int(round(points * math.log10(stop / start)))
    return [start * (stop / start) ** (k / count) for k in range(count + 1)]


def response(natural, quality, gain=3500.0, carrier=CARRIER):
    return [(frequency, [gain * model_fit.section(frequency, natural, quality) / complex(1, frequency / carrier)])
            for frequency in sweep()]


def bandwidth(natural, quality, carrier=CARRIER):
    """-3 dB frequency of the section behind the carrier pole, by bisection."""
    low, high = 1e7, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        level = abs(model_fit.section(middle, natural, quality) / complex(1, middle / carrier))
        low, high = (middle, high) if level > 10 ** (-3 / 20) else (low, middle)
    return low


class FitSection(unittest.TestCase):

    def test_known_sections(self):
        for natural, quality in ((1.0e9, 0.72), (0.55e9, 0.5), (0.8e9, 0.35), (1.3e9, 1.1)):
            with self.subTest(natural=natural, quality=quality):
                found = model_fit.fit_section(response(natural, quality), CARRIER, bandwidth(natural, quality))
                self.assertAlmostEqual(found[0] / natural, 1, delta=1e-3)
                self.assertAlmostEqual(found[1] / quality, 1, delta=2e-3)

    def test_gain_does_not_move_it(self):
        found = model_fit.fit_section(response(1e9, 0.7, gain=1.0), CARRIER, bandwidth(1e9, 0.7))
        self.assertAlmostEqual(found[0] / 1e9, 1, delta=1e-3)

    def test_carrier_is_divided_out(self):
        natural, quality = model_fit.fit_section(response(1e9, 0.7, carrier=1e15), 1e15, bandwidth(1e9, 0.7, 1e15))
        self.assertAlmostEqual(natural / 1e9, 1, delta=1e-3)
        kept = model_fit.fit_section(response(1e9, 0.7), 1e15, bandwidth(1e9, 0.7))
        self.assertGreater(abs(kept[0] / 1e9 - 1) + abs(kept[1] / 0.7 - 1), 0.05)

    def test_rising_response_fails(self):
        rising = [(frequency, [complex(1, frequency / 1e9)]) for frequency in sweep()]
        with self.assertRaises(MeasureError):
            model_fit.fit_section(rising, CARRIER, 1e9)

    def test_not_finite_fails(self):
        rows = response(1e9, 0.7)
        rows[180] = (rows[180][0], [complex("nan")])
        with self.assertRaises(MeasureError):
            model_fit.fit_section(rows, CARRIER, bandwidth(1e9, 0.7))

    def test_too_few_points_fail(self):
        rows = [row for row in response(1e9, 0.7) if row[0] < 1.2e7 or row[0] > 3e9]
        with self.assertRaises(MeasureError):
            model_fit.fit_section(rows, CARRIER, bandwidth(1e9, 0.7))

    def test_bandwidth_below_midband_fails(self):
        with self.assertRaises(MeasureError):
            model_fit.fit_section(response(1e9, 0.7), CARRIER, 5e6)


class Section(unittest.TestCase):

    def test_known_values(self):
        self.assertAlmostEqual(abs(model_fit.section(1e9, 1e9, 0.7)), 0.7, places=12)
        self.assertAlmostEqual(abs(model_fit.section(1e3, 1e9, 0.7)), 1, places=9)
        self.assertLess(model_fit.section(1e9, 1e9, 0.7).imag, 0)


# ------------------------------------------------------------------------------
# Figures from a sweep file
# ------------------------------------------------------------------------------

def wrdata(rows):
    return "".join(" ".join(f"{frequency:.12e} {value.real:.12e} {value.imag:.12e}" for value in values) + "\n"
                   for frequency, values in rows)


LOG = "la_common = 7.875106104388e-01\n"


class Figures(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def write(self, natural=1e9, quality=0.7, la_pole=0.87e9):
        rows = []
        for frequency, (zt,) in response(natural, quality):
            tia = zt * 0.56
            la  = 11.8 / complex(1, frequency / la_pole)
            rows.append((frequency, [tia, -tia, la * tia, -la * tia]))
        (self.folder / model_fit.BOUND_FILE).write_text(wrdata(rows))

    def test_every_figure(self):
        self.write()
        found = model_fit.figures(self.folder, LOG, 0.56, CARRIER)
        self.assertAlmostEqual(found["tia_frequency"] / 1e9, 1, delta=1e-3)
        self.assertAlmostEqual(found["tia_quality"] / 0.7, 1, delta=1e-3)
        self.assertAlmostEqual(found["bound_zt_db"], 20 * math.log10(3500), delta=0.01)
        self.assertAlmostEqual(found["bound_bandwidth"] / bandwidth(1e9, 0.7), 1, delta=2e-3)
        self.assertAlmostEqual(found["bound_la_gain"], 11.8, delta=0.01)
        self.assertAlmostEqual(found["la_common"], 0.7875106104388)

    def test_missing_sweep_fails(self):
        with self.assertRaises(MeasureError):
            model_fit.figures(self.folder, LOG, 0.56, CARRIER)

    def test_missing_common_mode_fails(self):
        self.write()
        with self.assertRaises(MeasureError):
            model_fit.figures(self.folder, "la_common = nan\n", 0.56, CARRIER)


class Deck(unittest.TestCase):

    def test_bound_and_light(self):
        text = model_fit.deck("header.spice", "bound.spice")
        self.assertIn(".include bound.spice", text)
        self.assertIn("vlightn   lightn 0     dc 0 ac 1 180", text)
        self.assertNotIn("@", text)

    def test_carrier_of_the_bench_diode(self):
        text = (ROOT / "benches" / "photodiode.spice").read_text()
        self.assertEqual(model_fit.carrier_frequency(text), 2.21e9)

    def test_garbled_carrier_fails(self):
        for text in ("", ".param fcarrier = abc\n", ".param fcarrier = -1\n"):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                model_fit.carrier_frequency(text)

    def test_bound_netlist_sets_every_device(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text("X0 d g s b sg13_lv_nmos w=1u l=0.13u pre_layout=0\n"
                               "X1 d g s b sg13_lv_pmos w=1u l=0.13u pre_layout = 0\n")
            bound, devices = model_fit.bound_netlist(folder, netlist)
            self.assertEqual(devices, 2)
            self.assertNotIn("pre_layout=0", bound.read_text().replace(" ", ""))


if __name__ == "__main__":
    unittest.main()
