# ==============================================================================
# test_model_measure.py             tests of the model's amplitude and errors
# ==============================================================================

import math
import tempfile
import unittest
from pathlib import Path

from benches.model_measure import (check_light, error_count, fitted_amplitude, light_figures, read_light, read_prbs, read_sine,
                                   sine_amplitude)
from benches.waveform import MeasureError


def sine(amplitude, frequency, periods=3, points=200, offset=0.0, phase=0.3, harmonic=0.0):
    step  = 1.0 / (frequency * points)
    times = [20e-9 + n * step for n in range(periods * points)]
    values = [offset + amplitude * math.sin(2 * math.pi * frequency * t + phase)
              + harmonic * math.sin(6 * math.pi * frequency * t) for t in times]
    return times, values


def prbs7(count):
    state, bits = 0b1111111, []
    for _ in range(count):
        bits.append(state >> 6 & 1)
        state = (state << 1 & 0b1111111) | ((state >> 6 ^ state >> 5) & 1)
    return bits


def delayed(bits, latency, fill=0):
    return [fill] * latency + bits[:len(bits) - latency]


def rails(levels, ipp, ibg):
    """Photocurrents of rails p and n for levels b of rail p."""
    return [ibg + ipp / 2 * b for b in levels], [ibg + ipp / 2 * (1 - b) for b in levels]


class LightFigures(unittest.TestCase):

    levels = prbs7(127)

    def test_known_prbs(self):
        figures = light_figures(self.levels, *rails(self.levels, 8e-6, 10e-6))
        self.assertAlmostEqual(figures["swing"],  8e-6, delta=1e-12)
        self.assertAlmostEqual(figures["slope"],  8e-6, delta=1e-12)
        self.assertAlmostEqual(figures["dark_p"], 10e-6, delta=1e-12)
        self.assertAlmostEqual(figures["dark_n"], 10e-6, delta=1e-12)
        check_light(figures, 8e-6, 10e-6)

    def test_known_sine(self):
        levels  = [(1 + math.sin(2 * math.pi * n / 400)) / 2 for n in range(400)]
        figures = light_figures(levels, *rails(levels, 1e-6, 10e-6))
        self.assertAlmostEqual(figures["slope"], 1e-6, delta=1e-12)
        check_light(figures, 1e-6, 10e-6)

    def test_rails_in_antiphase_around_the_background_fail(self):
        p = [10e-6 + (4e-6 if b else -4e-6) for b in self.levels]
        n = [10e-6 - (4e-6 if b else -4e-6) for b in self.levels]
        figures = light_figures(self.levels, p, n)
        self.assertAlmostEqual(figures["swing"], 16e-6, delta=1e-12)
        with self.assertRaises(MeasureError):
            check_light(figures, 8e-6, 10e-6)

    def test_twice_and_half_the_current_fail(self):
        for ipp in (16e-6, 4e-6):
            with self.assertRaises(MeasureError):
                check_light(light_figures(self.levels, *rails(self.levels, ipp, 10e-6)), 8e-6, 10e-6)

    def test_swapped_rails_fail(self):
        p, n    = rails(self.levels, 8e-6, 10e-6)
        figures = light_figures(self.levels, n, p)
        self.assertAlmostEqual(figures["slope"], -8e-6, delta=1e-12)
        with self.assertRaises(MeasureError):
            check_light(figures, 8e-6, 10e-6)

    def test_dark_rail_off_its_background_fails(self):
        p, n = rails(self.levels, 8e-6, 10e-6)
        with self.assertRaises(MeasureError):
            check_light(light_figures(self.levels, p, [value + 0.2e-6 for value in n]), 8e-6, 10e-6)
        with self.assertRaises(MeasureError):
            check_light(light_figures(self.levels, [value - 0.2e-6 for value in p], n), 8e-6, 10e-6)

    def test_background_and_current_swapped_fail(self):
        with self.assertRaises(MeasureError):
            check_light(light_figures(self.levels, *rails(self.levels, 10e-6, 8e-6)), 8e-6, 10e-6)

    def test_one_level_fails(self):
        with self.assertRaises(MeasureError):
            light_figures([1] * 20, *rails([1] * 20, 8e-6, 10e-6))

    def test_unequal_columns_fail(self):
        p, n = rails(self.levels, 8e-6, 10e-6)
        with self.assertRaises(MeasureError):
            light_figures(self.levels, p, n[:-1])


class SineAmplitude(unittest.TestCase):

    def test_known_amplitude(self):
        times, values = sine(3.2e-3, 10e6)
        self.assertAlmostEqual(sine_amplitude(times, values, 10e6), 3.2e-3, delta=3.2e-9)

    def test_offset_and_harmonic_rejected(self):
        times, values = sine(1.0, 10e6, offset=0.6, harmonic=0.2)
        self.assertAlmostEqual(sine_amplitude(times, values, 10e6), 1.0, delta=1e-6)

    def test_twice_the_amplitude(self):
        small = sine_amplitude(*sine(1.0, 10e6), 10e6)
        large = sine_amplitude(*sine(2.0, 10e6), 10e6)
        self.assertAlmostEqual(large / small, 2.0, delta=1e-6)

    def test_wrong_frequency_reads_low(self):
        times, values = sine(1.0, 10e6, periods=4)
        self.assertLess(sine_amplitude(times, values, 20e6), 0.1)

    def test_part_period_fails(self):
        times, values = sine(1.0, 10e6)
        with self.assertRaises(MeasureError):
            sine_amplitude(times[:-50], values[:-50], 10e6)

    def test_uneven_spacing_fails(self):
        times, values = sine(1.0, 10e6)
        times[10] += 1e-11
        with self.assertRaises(MeasureError):
            sine_amplitude(times, values, 10e6)


class FittedAmplitude(unittest.TestCase):
    """A spacing rounded to 1 ps leaves no whole number of periods."""

    def record(self, amplitude, frequency, spacing=8e-12, count=400, offset=0.0, harmonic=0.0):
        times = [20e-9 + n * spacing for n in range(count)]
        return times, [offset + amplitude * math.sin(2 * math.pi * frequency * time + 0.7)
                       + harmonic * math.sin(6 * math.pi * frequency * time) for time in times]

    def test_known_amplitudes(self):
        for amplitude, frequency in ((2e-3, 1.137e9), (5e-4, 0.731e9), (1e-2, 2.9e9)):
            with self.subTest(frequency=frequency):
                found = fitted_amplitude(*self.record(amplitude, frequency), frequency)
                self.assertAlmostEqual(found / amplitude, 1, delta=1e-9)

    def test_offset_is_rejected(self):
        found = fitted_amplitude(*self.record(2e-3, 1.137e9, offset=0.8), 1.137e9)
        self.assertAlmostEqual(found / 2e-3, 1, delta=1e-9)

    def test_harmonic_hardly_moves_it(self):
        found = fitted_amplitude(*self.record(2e-3, 1.137e9, harmonic=2e-4), 1.137e9)
        self.assertAlmostEqual(found / 2e-3, 1, delta=0.01)

    def test_less_than_a_period_fails(self):
        with self.assertRaises(MeasureError):
            fitted_amplitude(*self.record(2e-3, 1.137e9, count=50), 1.137e9)

    def test_too_few_points_fail(self):
        with self.assertRaises(MeasureError):
            fitted_amplitude([0.0, 1e-9], [0.0, 1.0], 1e9)


class Record(unittest.TestCase):

    name = "record.txt"

    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / self.name
        path.write_text(text)
        return path


class SineRecord(Record):

    name = "model_sine.txt"

    def test_reads_columns(self):
        text = "".join(f"{n * 1e-10:.6e} {n * 0.5:.9e}\n" for n in range(10))
        times, values = read_sine(self.write(text))
        self.assertEqual(len(times), 10)
        self.assertAlmostEqual(values[4], 2.0)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_sine("/nonexistent/model_sine.txt")

    def test_garbled_value_fails(self):
        text = "".join(f"{n * 1e-10:.6e} 1.0\n" for n in range(10)) + "1e-9 abc\n"
        with self.assertRaises(MeasureError):
            read_sine(self.write(text))

    def test_not_finite_fails(self):
        text = "".join(f"{n * 1e-10:.6e} 1.0\n" for n in range(10)) + "1e-9 nan\n"
        with self.assertRaises(MeasureError):
            read_sine(self.write(text))

    def test_empty_fails(self):
        with self.assertRaises(MeasureError):
            read_sine(self.write(""))


class LightRecord(Record):

    name = "model_light.txt"

    def lines(self, count=10):
        return "".join(f"{n * 1.25:.6e} {n % 2:.6f} {10e-6 + 4e-6 * (n % 2):.9e} {14e-6 - 4e-6 * (n % 2):.9e}\n"
                       for n in range(count))

    def test_reads_columns(self):
        levels, currents_p, currents_n = read_light(self.write(self.lines()))
        self.assertEqual(levels[3], 1.0)
        self.assertAlmostEqual(currents_p[3], 14e-6, delta=1e-15)
        self.assertAlmostEqual(currents_n[3], 10e-6, delta=1e-15)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_light("/nonexistent/model_light.txt")

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            read_light(self.write(self.lines() + "1e1 1.0 abc 1e-5\n"))

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            read_light(self.write(self.lines() + "1e1 1.0 1e-5\n"))

    def test_not_finite_fails(self):
        with self.assertRaises(MeasureError):
            read_light(self.write(self.lines() + "1e1 1.0 inf 1e-5\n"))

    def test_level_out_of_range_fails(self):
        with self.assertRaises(MeasureError):
            read_light(self.write(self.lines() + "1e1 2.0 1e-5 1e-5\n"))

    def test_short_record_fails(self):
        with self.assertRaises(MeasureError):
            read_light(self.write(self.lines(5)))


class ErrorCount(unittest.TestCase):

    def test_clean_channel(self):
        sent = prbs7(400)
        self.assertEqual(error_count(sent, delayed(sent, 2), 20), (0, 2, 380))

    def test_known_flips(self):
        sent     = prbs7(400)
        received = delayed(sent, 3)
        for k in (50, 120, 399):
            received[k] ^= 1
        self.assertEqual(error_count(sent, received, 20)[:2], (3, 3))

    def test_unknown_counts(self):
        sent     = prbs7(400)
        received = delayed(sent, 2)
        received[200] = None
        self.assertEqual(error_count(sent, received, 20)[0], 1)

    def test_inverted_channel(self):
        sent     = prbs7(400)
        received = [1 - bit for bit in delayed(sent, 2)]
        self.assertGreater(error_count(sent, received, 20)[0], 100)

    def test_fewest_errors_in_both_orders(self):
        sent = prbs7(400)
        for first, second in ((2, 5), (5, 2)):
            received = delayed(sent, first)
            for k in range(100, 110):
                received[k] = sent[k - second]
            errors, latency, _ = error_count(sent, received, 20)
            self.assertEqual(latency, first)
            self.assertGreater(errors, 0)

    def test_unequal_lengths_fail(self):
        sent = prbs7(100)
        with self.assertRaises(MeasureError):
            error_count(sent, sent[:-1], 20)

    def test_skip_past_the_end_fails(self):
        sent = prbs7(100)
        with self.assertRaises(MeasureError):
            error_count(sent, sent, 100)


class PrbsRecord(Record):

    name = "model_prbs.txt"

    def test_reads_bits(self):
        sent, received = read_prbs(self.write("0 1 x\n1 0 1\n2 1 0\n"))
        self.assertEqual(sent, [1, 0, 1])
        self.assertEqual(received, [None, 1, 0])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_prbs("/nonexistent/model_prbs.txt")

    def test_garbled_bit_fails(self):
        with self.assertRaises(MeasureError):
            read_prbs(self.write("0 1 1\n1 0 2\n"))

    def test_skipped_record_fails(self):
        with self.assertRaises(MeasureError):
            read_prbs(self.write("0 1 1\n2 0 1\n"))

    def test_empty_fails(self):
        with self.assertRaises(MeasureError):
            read_prbs(self.write(""))


if __name__ == "__main__":
    unittest.main()
