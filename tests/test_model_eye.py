# ==============================================================================
# test_model_eye.py        tests of the TIA output at the decision instants
# ==============================================================================

import math
import tempfile
import unittest
from pathlib import Path

from benches import model_eye as eye
from benches.waveform import MeasureError

VDD = 1.2


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def runs(bits):
    """(bit, length) of each run of equal bits."""
    found = []
    for bit in bits:
        if found and found[-1][0] == bit:
            found[-1][1] += 1
        else:
            found.append([bit, 1])
    return [tuple(run) for run in found]


class Pattern(unittest.TestCase):

    def test_worst_runs_with_a_lone_bit_after(self):
        found = runs(eye.PATTERN)
        self.assertIn((1, 7), found)
        self.assertIn((0, 7), found)
        for bit in (0, 1):
            index = found.index((bit, 7))
            self.assertEqual(found[index + 1], (1 - bit, 1))

    def test_short(self):
        self.assertGreaterEqual(len(eye.PATTERN), 30)
        self.assertLessEqual(len(eye.PATTERN), 40)

    def test_pwl_edges_at_the_bit_starts(self):
        points = eye.pwl([0, 1, 1, 0])
        self.assertIn((eye.bit_start(1), 0), points)
        self.assertIn((eye.bit_start(1) + eye.EDGE, 1), points)
        self.assertIn((eye.bit_start(3), 1), points)
        self.assertIn((eye.bit_start(3) + eye.EDGE, 0), points)
        self.assertEqual(points[-1], (eye.stop_time([0, 1, 1, 0]), 0))


class Deck(unittest.TestCase):

    def test_clock_at_the_channel_phase(self):
        text = eye.deck("header.spice", "bound.spice", "cells.spice")
        start = eye.START + eye.PHASE - eye.EDGE / 2
        self.assertIn(f"pulse(0 {{vdd}} {start:.6g} {eye.EDGE:.6g}", text)
        self.assertIn("rclock    clock_source clk 50", text)
        self.assertIn(".include bound.spice", text)
        self.assertIn(".include cells.spice", text)
        self.assertNotIn("@", text)

    def test_light_of_8u_on_10u(self):
        text = eye.deck("header.spice", "bound.spice", "cells.spice")
        self.assertIn("(1e-05 + 8e-06/2*v(bit))/0.56", text)
        self.assertIn("(1e-05 + 8e-06/2*(1-v(bit)))/0.56", text)

    def test_responsivity_other_than_the_sources_fails(self):
        with self.assertRaises(MeasureError):
            eye.diode_responsivity(".param responsivity = 0.6\n")


# ------------------------------------------------------------------------------
# Channel samples
# ------------------------------------------------------------------------------
# A virtual channel: clk rises at each bit's phase, clk_sample DELAY later,
# and the TIA output is a known ramp in time.

DELAY = 0.31e-9


def channel_waves(bits, delay=DELAY, drop=None):
    stop = eye.stop_time(bits)
    time = [n * 2e-12 for n in range(int(stop / 2e-12) + 1)]
    edges = [eye.bit_start(index) + eye.PHASE for index in range(len(bits)) if index != drop]

    def clock(moment, shift):
        return VDD if any(edge + shift <= moment < edge + shift + eye.UNIT_INTERVAL / 2 for edge in edges) else 0.0

    return time, {"clk":        [clock(moment, 0.0) for moment in time],
                  "clk_sample": [clock(moment, delay) for moment in time],
                  "tia":        [1e3 * moment for moment in time]}


class ChannelSamples(unittest.TestCase):

    def test_known_instants(self):
        bits = [0, 1, 0, 1, 1]
        found = eye.channel_samples(*channel_waves(bits), VDD, len(bits))
        for index, value in enumerate(found):
            self.assertAlmostEqual(value, 1e3 * (eye.bit_start(index) + eye.PHASE + DELAY), delta=3e-9)

    def test_known_instants_after_clk_sample(self):
        bits = [0, 1, 0, 1, 1]
        found = eye.channel_samples(*channel_waves(bits), VDD, len(bits), after=88e-12)
        for index, value in enumerate(found):
            self.assertAlmostEqual(value, 1e3 * (eye.bit_start(index) + eye.PHASE + DELAY + 88e-12), delta=3e-9)

    def test_missing_clock_edge_fails(self):
        bits = [0, 1, 0, 1, 1]
        with self.assertRaises(MeasureError):
            eye.channel_samples(*channel_waves(bits, drop=2), VDD, len(bits))

    def test_no_clk_sample_fails(self):
        bits = [0, 1, 0]
        with self.assertRaises(MeasureError):
            eye.channel_samples(*channel_waves(bits, delay=2e-9), VDD, len(bits))


class ModelSamples(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = Path(folder.name) / "model_eye.txt"

    def test_known_records(self):
        self.path.write_text("0 2.1e+01 -1.3e-02\n1 2.2e+01 1.3e-02\n")
        self.assertEqual(eye.read_model_samples(self.path, 2), [-1.3e-02, 1.3e-02])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            eye.read_model_samples(self.path, 2)

    def test_garbled_records_fail(self):
        for text in ("0 2.1e+01 abc\n1 2.2e+01 1e-2\n", "0 2.1e+01 -1e-2\n2 2.2e+01 1e-2\n",
                     "0 2.1e+01 nan\n1 2.2e+01 1e-2\n", "0 2.1e+01 -1e-2\n"):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                self.path.write_text(text)
                eye.read_model_samples(self.path, 2)


# ------------------------------------------------------------------------------
# Difference
# ------------------------------------------------------------------------------

class Difference(unittest.TestCase):

    channel = [13.5e-3 * (1 if bit else -1) for bit in eye.PATTERN]

    def test_identical_reads_zero(self):
        self.assertEqual(eye.eye_difference(self.channel, list(self.channel))[0], 0.0)

    def test_offset_is_left_out(self):
        self.assertAlmostEqual(eye.eye_difference(self.channel, [value + 2e-3 for value in self.channel])[0], 0,
                               delta=1e-9)

    def test_gain_of_five_percent(self):
        found = eye.eye_difference(self.channel, [1.05 * value for value in self.channel])[0]
        mean = sum(self.channel[eye.SKIP:]) / len(self.channel[eye.SKIP:])
        worst = max(abs(0.05 * value - 0.05 * mean) for value in self.channel[eye.SKIP:])
        self.assertAlmostEqual(found, 100 * worst / 27e-3, delta=1e-9)

    def test_sign_swapped_fails_the_row(self):
        self.assertGreater(eye.eye_difference(self.channel, [-value for value in self.channel])[0], 90)

    def test_worst_bit_in_both_orders(self):
        for first, second in ((5, 20), (20, 5)):
            model = list(self.channel)
            model[first] += 1e-3
            model[second] += 3e-3
            found, bit, _ = eye.eye_difference(self.channel, model)
            self.assertEqual(bit, second)

    def test_skipped_bits_are_not_compared(self):
        model = list(self.channel)
        model[0] += 10e-3
        self.assertLess(eye.eye_difference(self.channel, model)[0], 1)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(MeasureError):
            eye.eye_difference(self.channel, self.channel[:-1])

    def test_still_channel_fails(self):
        with self.assertRaises(MeasureError):
            eye.eye_difference([1e-3] * 10, [1e-3] * 10)


if __name__ == "__main__":
    unittest.main()
