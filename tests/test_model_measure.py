# ==============================================================================
# test_model_measure.py             tests of the model's amplitude and errors
# ==============================================================================

import math
import tempfile
import unittest
from pathlib import Path

from benches.model_measure import error_count, read_prbs, read_sine, sine_amplitude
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
