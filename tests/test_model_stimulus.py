# ==============================================================================
# test_model_stimulus.py          light of the model bench, run in Icarus
# ==============================================================================

import math
import shutil
import tempfile
import unittest
from pathlib import Path

from benches.command import ROOT
from benches.model import model_errors, model_transimpedance, run_model
from benches.model_measure import light_figures, read_light
from benches.waveform import MeasureError

CASE = ROOT / "tests" / "cases" / "model_tt_parameters.svh"

# Figures of the case file
RAILS = [dict(rf=3949.5, gm=6.742e-3, go=423.9e-6), dict(rf=3949.5, gm=6.742e-3, go=423.9e-6)]


class Bench(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        shutil.copy(CASE, self.folder / "brurx_model_parameters.svh")

    def light(self, **settings):
        run_model(self.folder, "light", **settings)
        return light_figures(*read_light(self.folder / "model_light.txt"))

    def assertFollows(self, figures, ipp, ibg):
        self.assertAlmostEqual(figures["swing"],  ipp, delta=0.01 * ipp)
        self.assertAlmostEqual(figures["slope"],  ipp, delta=0.01 * ipp)
        self.assertAlmostEqual(figures["dark_p"], ibg, delta=0.01 * ipp)
        self.assertAlmostEqual(figures["dark_n"], ibg, delta=0.01 * ipp)


# ------------------------------------------------------------------------------
# Light
# ------------------------------------------------------------------------------
# Unequal ipp and ibg in both orders, so that a swap of the two or a factor
# on either reads wrong.

class PrbsLight(Bench):

    def test_8u_on_10u(self):
        figures = self.light(MODE=1, IPP=8e-6, IBG=10e-6, BITS=200, STEP=25e-12, LIGHT_RECORDS=127)
        self.assertFollows(figures, 8e-6, 10e-6)

    def test_20u_on_4u(self):
        figures = self.light(MODE=1, IPP=20e-6, IBG=4e-6, BITS=200, STEP=25e-12, LIGHT_RECORDS=127)
        self.assertFollows(figures, 20e-6, 4e-6)

    def test_record_length(self):
        self.light(MODE=1, IPP=8e-6, IBG=10e-6, BITS=200, STEP=25e-12, LIGHT_RECORDS=127)
        self.assertEqual(len(read_light(self.folder / "model_light.txt")[0]), 127)

    def test_no_record_by_default(self):
        run_model(self.folder, "light", MODE=1, IPP=8e-6, IBG=10e-6, BITS=200, STEP=25e-12)
        self.assertFalse((self.folder / "model_light.txt").exists())


class SineLight(Bench):

    def test_1u_on_10u(self):
        figures = self.light(MODE=0, IPP=1e-6, IBG=10e-6, PERIODS=1, POINTS=400, LIGHT_RECORDS=400)
        self.assertFollows(figures, 1e-6, 10e-6)

    def test_12u_on_3u(self):
        figures = self.light(MODE=0, IPP=12e-6, IBG=3e-6, PERIODS=1, POINTS=400, LIGHT_RECORDS=400)
        self.assertFollows(figures, 12e-6, 3e-6)


# ------------------------------------------------------------------------------
# Transimpedance
# ------------------------------------------------------------------------------
# A stimulus at twice or half its stated current reads 6 dB off.

class Transimpedance(Bench):

    def test_closed_form(self):
        expected = []
        for rail in RAILS:
            gain = rail["gm"] / rail["go"]
            expected.append(rail["rf"] * (1 - 1 / (rail["gm"] * rail["rf"])) * gain / (1 + gain))
        zt_db, pole = model_transimpedance(self.folder)
        self.assertAlmostEqual(zt_db, 20 * math.log10(sum(expected) / 2), delta=0.05)
        self.assertGreater(pole, 0)


# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------
# The stated offset favours ones. It is passed by the differential signal of
# ipp/2 while it is smaller, and every zero fails once it is larger.

class Decision(Bench):

    def errors(self, offset):
        return model_errors(self.folder, "prbs", 8e-6, 10e-6, BITS=400, STEP=25e-12, OFFSET=offset)

    def test_offset_below_half_the_swing(self):
        self.assertEqual(self.errors(2e-6)[0], 0)

    def test_offset_above_half_the_swing(self):
        errors, _, bits = self.errors(6e-6)
        self.assertGreater(errors, 0.4 * bits)

    def test_too_few_bits_fail(self):
        with self.assertRaises(MeasureError):
            model_errors(self.folder, "prbs", 8e-6, 10e-6, BITS=140, STEP=25e-12)


if __name__ == "__main__":
    unittest.main()
