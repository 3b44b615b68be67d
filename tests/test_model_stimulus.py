# ==============================================================================
# test_model_stimulus.py          light of the model bench, run in Icarus
# ==============================================================================

import math
import shutil
import tempfile
import unittest
from pathlib import Path

from benches import model_eye
from benches.command import ROOT
from benches.model import model_bandwidth, model_errors, model_eye as run_eye, model_transimpedance, run_model
from benches.model_fit import section
from benches.model_measure import light_figures, read_light
from benches.waveform import MeasureError

CASE = ROOT / "tests" / "cases" / "model_tt_parameters.svh"

# Figures of the case file
RAILS           = [dict(rf=3666.85048, gm=0.00671443628, go=0.000433525635),
                   dict(rf=3666.8505, gm=0.00671443629, go=0.000433525637)]
TIA_FREQUENCY   = 1.00814422e+09
TIA_QUALITY     = 0.726226409
CLOCK_TO_SAMPLE = 3.54020224e-10
CARRIER         = 2.21e9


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
        self.assertAlmostEqual(model_transimpedance(self.folder), 20 * math.log10(sum(expected) / 2), delta=0.05)


# ------------------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------------------
# The model's section behind the carrier pole of the light has a -3 dB
# frequency known from its parameters, which a wrong step of the section or
# a factor on its frequency moves by far more than the tolerance.

def expected_bandwidth():
    low, high = 1e7, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        level = abs(section(middle, TIA_FREQUENCY, TIA_QUALITY) / complex(1, middle / CARRIER))
        low, high = (middle, high) if level > 10 ** (-3 / 20) else (low, middle)
    return low


class Bandwidth(Bench):

    def test_known_bandwidth(self):
        zt_db = model_transimpedance(self.folder)
        found = model_bandwidth(self.folder, zt_db, 0.8e9)
        self.assertAlmostEqual(found / expected_bandwidth(), 1, delta=5e-3)

    def test_search_on_a_known_response(self):
        def one_pole(folder, frequency):
            return 70 - 10 * math.log10(1 + (frequency / 0.6e9) ** 2)
        corner = 0.6e9 * math.sqrt(10 ** 0.3 - 1)
        self.assertAlmostEqual(model_bandwidth(None, 70, 1e9, one_pole) / corner, 1, delta=1e-3)
        self.assertAlmostEqual(model_bandwidth(None, 70, 0.3e9, one_pole) / corner, 1, delta=1e-3)

    def test_no_crossing_in_range_fails(self):
        with self.assertRaises(MeasureError):
            model_bandwidth(None, 70, 1e9, lambda folder, frequency: 70.0)


# ------------------------------------------------------------------------------
# Decision instants
# ------------------------------------------------------------------------------
# The pattern run records the TIA output CLOCK_TO_SAMPLE after each clock
# edge, which rises at the channel's phase less half its light ramp after the
# step of light. After seven ones or seven zeros the output has settled at
# plus or minus Zt ipp/2.

class Eye(Bench):

    def test_instants_and_settled_levels(self):
        samples = run_eye(self.folder)
        self.assertEqual(len(samples), len(model_eye.PATTERN))
        records = [line.split() for line in (self.folder / "model_eye.txt").read_text().splitlines()]
        step = 5e-12
        for index, (bit, time, _) in enumerate(records):
            expected = (16 + index) * 1.25e-9 + step / 2 + 0.875e-9 - 25e-12 + CLOCK_TO_SAMPLE
            self.assertEqual(int(bit), index)
            self.assertAlmostEqual(float(time), expected, delta=1.5e-12)
        expected = []
        for rail in RAILS:
            gain = rail["gm"] / rail["go"]
            expected.append(rail["rf"] * (1 - 1 / (rail["gm"] * rail["rf"])) * gain / (1 + gain))
        settled = sum(expected) / 2 * 8e-6 / 2
        text = "".join(str(bit) for bit in model_eye.PATTERN)
        ones, zeros = text.index("1111111") + 6, text.index("0000000") + 6
        self.assertAlmostEqual(samples[ones], settled, delta=0.02 * settled)
        self.assertAlmostEqual(samples[zeros], -settled, delta=0.02 * settled)

    def test_pattern_light(self):
        run_eye(self.folder)
        figures = light_figures(*read_light(self.folder / "model_light.txt"))
        self.assertFollows(figures, 8e-6, 10e-6)

    def test_garbled_pattern_fails(self):
        with self.assertRaises(MeasureError):
            run_eye(self.folder, [0, 1, 2, 1])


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

    def test_centred_at_1g25(self):
        errors, _, bits = model_errors(self.folder, "prbs", 20e-6, 10e-6, BITS=400, BIT_RATE=1.25e9, CENTRED=1)
        self.assertEqual(errors, 0)
        self.assertGreater(bits, 300)

    def test_too_few_bits_fail(self):
        with self.assertRaises(MeasureError):
            model_errors(self.folder, "prbs", 8e-6, 10e-6, BITS=140, STEP=25e-12)


if __name__ == "__main__":
    unittest.main()
