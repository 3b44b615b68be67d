# ==============================================================================
# test_selftest.py                 sampling position inside the injected eye
# ==============================================================================

import pathlib
import tempfile
import unittest

from benches import prbs7, selftest
from tests.signals import EDGE, ramp

VDD  = 1.2
UI   = 1.25e-9
STEP = 5e-12


def loop(phase=0.35, phases=None, idle=20, offset=0.1 * UI, wake=(), glitch=(), sign=1, buffer=80e-12, dout_delays=(300e-12,), sample_delay=0.0):
    """Clock edges at offset + k UI; data launched after idle bits crosses the slicer input phase UI after an edge.

    The channel's clock pin leads the buffered clock by buffer, and dout follows a pin edge by dout_delays in turn.
    The slicer's clock follows the buffered clock by sample_delay."""
    bits = prbs7.sequence(160)
    count = idle + len(bits) + 4
    time = [index * STEP for index in range(int(count * UI / STEP))]
    clock_events, pin_events = [], []
    for index in range(count):
        edge = offset + index * UI
        clock_events += [(edge - EDGE / 2, 1), (edge + UI / 2 - EDGE / 2, 0)]
        pin_events += [(edge - buffer - EDGE / 2, 1), (edge - buffer + UI / 2 - EDGE / 2, 0)]
    data_events, input_events, dout_events = [], [], []
    level = 1
    for number, bit in enumerate(bits):
        edge = offset + (idle + number) * UI
        data_events.append((edge + 0.1 * UI - EDGE / 2, bit))
        if bit != (dout_events[-1][1] if dout_events else 1):
            dout_events.append((edge - buffer + dout_delays[len(dout_events) % len(dout_delays)] - EDGE / 2, bit))
        if bit != level:
            shift = phases[len(input_events) % len(phases)] if phases else phase
            input_events.append((edge + shift * UI - EDGE / 2, bit))
            level = bit
    input_events += [(moment - EDGE / 2, bit) for moment, bit in wake]
    data_events += [(moment - EDGE / 2, bit) for moment, bit in glitch]
    clock = ramp(time, clock_events, 0, 0.0, VDD)
    data = ramp(time, data_events, 1, 0.0, VDD)
    difference = ramp(time, input_events, 1, -0.2 * sign, 0.2 * sign)
    return time, {
        "lap":   [0.6 + value / 2 for value in difference],
        "lan":   [0.6 - value / 2 for value in difference],
        "clock": clock,
        "data":  data,
        "bench_clock": ramp(time, pin_events, 0, 0.0, VDD),
        "dout":  ramp(time, dout_events, 1, 0.0, VDD),
        "sample_clock": ramp(time, [(moment + sample_delay, level) for moment, level in clock_events], 0, 0.0, VDD),
    }


def write(folder, time, waves):
    path = pathlib.Path(folder) / "selftest.dat"
    names = ("lap", "lan", "clock", "data", "bench_clock", "dout", "sample_clock")
    rows = [" ".join(f"{time[i]:.6e} {waves[name][i]:.6e}" for name in names) for i in range(len(time))]
    path.write_text("\n".join(rows) + "\n")
    return path


def position(**options):
    with tempfile.TemporaryDirectory() as folder:
        return selftest.figures(write(folder, *loop(**options)), VDD)["sample_ui"]


class SamplePosition(unittest.TestCase):
    def test_known_position_after_the_edge(self):
        self.assertAlmostEqual(position(phase=0.3), 0.3, delta=0.01)

    def test_known_position_before_the_edge(self):
        self.assertAlmostEqual(position(phase=0.8), 0.2, delta=0.01)

    def test_centre_of_the_eye(self):
        self.assertAlmostEqual(position(phase=0.5), 0.5, delta=0.01)

    def test_edges_are_those_of_the_slicer_clock(self):
        self.assertAlmostEqual(position(phase=0.5, sample_delay=0.2 * UI), 0.3, delta=0.01)
        self.assertAlmostEqual(position(phase=0.3, sample_delay=0.2 * UI), 0.1, delta=0.01)

    def test_clock_offset_does_not_matter(self):
        self.assertAlmostEqual(position(phase=0.3, offset=0.45 * UI), 0.3, delta=0.01)

    def test_inverted_input_gives_the_same_window(self):
        self.assertAlmostEqual(position(phase=0.3, sign=-1), 0.3, delta=0.01)

    def test_worst_is_taken_in_either_order(self):
        for phases in ((0.4, 0.25), (0.25, 0.4), (0.6, 0.85), (0.85, 0.6)):
            with self.subTest(phases=phases):
                self.assertAlmostEqual(position(phases=phases), 0.15 if 0.85 in phases else 0.25, delta=0.01)

    def test_crossings_before_the_generator_runs_are_left_out(self):
        glitch = [(1.5 * UI, 0), (2.5 * UI, 1)]
        wake = [(3.02 * UI + 0.1 * UI, 0), (5.02 * UI + 0.1 * UI, 1)]
        self.assertAlmostEqual(position(phase=0.3, wake=wake, glitch=glitch), 0.3, delta=0.01)
        self.assertAlmostEqual(position(phase=0.3, wake=wake), 0.3, delta=0.01)


class PortDelays(unittest.TestCase):
    def delays(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            result = selftest.figures(write(folder, *loop(**options)), VDD)
        return result["clock_buffer_ns"], result["dout_min_ns"], result["dout_max_ns"]

    def sample_delay(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            return selftest.figures(write(folder, *loop(**options)), VDD)["clock_sample_ns"]

    def test_known_slicer_clock_delay(self):
        self.assertAlmostEqual(self.sample_delay(buffer=80e-12, sample_delay=200e-12), 0.28, delta=0.003)

    def test_known_test_data_delay(self):
        with tempfile.TemporaryDirectory() as folder:
            result = selftest.figures(write(folder, *loop(buffer=80e-12)), VDD)
        self.assertAlmostEqual(result["test_data_ns"], 0.08 + 0.125, delta=0.003)

    def test_slicer_clock_counts_from_the_pin(self):
        self.assertAlmostEqual(self.sample_delay(buffer=160e-12, sample_delay=200e-12), 0.36, delta=0.003)

    def test_known_delays(self):
        buffer, least, most = self.delays(buffer=80e-12, dout_delays=(300e-12,))
        self.assertAlmostEqual(buffer, 0.08, delta=0.003)
        self.assertAlmostEqual(least, 0.3, delta=0.003)
        self.assertAlmostEqual(most, 0.3, delta=0.003)

    def test_longer_buffer_reads_longer(self):
        self.assertAlmostEqual(self.delays(buffer=160e-12)[0], 0.16, delta=0.003)

    def test_least_and_most_in_either_order(self):
        for delays in ((250e-12, 400e-12), (400e-12, 250e-12)):
            with self.subTest(delays=delays):
                _, least, most = self.delays(dout_delays=delays)
                self.assertAlmostEqual(least, 0.25, delta=0.003)
                self.assertAlmostEqual(most, 0.4, delta=0.003)

    def test_still_dout_fails(self):
        time, waves = loop()
        waves["dout"] = [0.0] * len(time)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(selftest.MeasureError):
                selftest.figures(write(folder, time, waves), VDD)


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(selftest.MeasureError):
            selftest.figures("/nonexistent/selftest.dat", VDD)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "selftest.dat"
            path.write_text("0 0 0 0 0 0 0 0 0 0 0 0 0 0\n1e-9 0.1 1e-9 nan? 1e-9 0 1e-9 0 1e-9 0 1e-9 0 1e-9 0\n")
            with self.assertRaises(selftest.MeasureError):
                selftest.figures(path, VDD)

    def test_short_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "selftest.dat"
            path.write_text("0 0 0 0 0 0 0 0 0 0 0 0 0 0\n1e-9 0.1 1e-9 0\n")
            with self.assertRaises(selftest.MeasureError):
                selftest.figures(path, VDD)

    def test_still_data_fails(self):
        time, waves = loop()
        waves["data"] = [VDD] * len(time)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(selftest.MeasureError):
                selftest.figures(write(folder, time, waves), VDD)

    def test_dead_slicer_input_fails(self):
        time, waves = loop()
        waves["lap"] = [value + 0.1 for value in waves["lan"]]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(selftest.MeasureError):
                selftest.figures(write(folder, time, waves), VDD)

    def test_flat_slicer_clock_fails(self):
        time, waves = loop()
        waves["sample_clock"] = [0.0] * len(time)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(selftest.MeasureError):
                selftest.figures(write(folder, time, waves), VDD)

    def test_flat_clock_fails(self):
        time, waves = loop()
        waves["clock"] = [0.0] * len(time)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(selftest.MeasureError):
                selftest.figures(write(folder, time, waves), VDD)
