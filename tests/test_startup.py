# ==============================================================================
# test_startup.py                       settling time after power-up
# ==============================================================================

import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

from benches import startup

STEP   = 10e-12
PERIOD = 1.25e-9
START  = 1e-9
STOP   = 150e-9


def clock(moment):
    """0 until START, then a square wave rising at START + k PERIOD, 50 ps edges."""
    if moment < START - 25e-12:
        return 0.0
    phase = (moment - START + 25e-12) % PERIOD
    if phase < 50e-12:
        return 1.2 * phase / 50e-12
    if phase < PERIOD / 2:
        return 1.2
    if phase < PERIOD / 2 + 50e-12:
        return 1.2 * (1 - (phase - PERIOD / 2) / 50e-12)
    return 0.0


def kick(moment, size):
    """A zero-mean disturbance on each clock period."""
    if moment < START:
        return 0.0
    return size * math.sin(2 * math.pi * (moment - START) / PERIOD)


def rising(final, tau, size=0.0):
    return lambda t: (final * (1 - math.exp(-(t - START) / tau)) if t > START else 0.0) + kick(t, size)


def falling(final, step, tau):
    return lambda t: (final + step * math.exp(-(t - START) / tau)) if t > START else 0.0


def write(folder, nodes, lines=None):
    path = pathlib.Path(folder) / "startup.dat"
    if lines is None:
        lines = []
        for index in range(int(STOP / STEP) + 1):
            moment = index * STEP
            values = [nodes[name](moment) for name in ("tiap", "tian", "nbias")] + [clock(moment)]
            lines.append(" ".join(f"{moment:.6e} {value:.6e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


class Settling(unittest.TestCase):
    def settle(self, tiap, tian, nbias):
        with tempfile.TemporaryDirectory() as folder:
            return startup.figures(write(folder, {"tiap": tiap, "tian": tian, "nbias": nbias}))["settle_ns"]

    def test_exponential_settles_at_known_time(self):
        # 0.8 V with 10 ns: within 5 mV after 10 ln(160) = 50.75 ns
        node = rising(0.8, 10e-9)
        self.assertAlmostEqual(self.settle(node, node, rising(0.4, 1e-9)), 50.75, delta=1.3)

    def test_slowest_node_wins_in_any_order(self):
        slow, fast = rising(0.8, 10e-9), rising(0.8, 5e-9)
        self.assertAlmostEqual(self.settle(slow, fast, fast), 50.75, delta=1.3)
        self.assertAlmostEqual(self.settle(fast, slow, fast), 50.75, delta=1.3)
        self.assertAlmostEqual(self.settle(fast, fast, slow), 50.75, delta=1.3)
        self.assertAlmostEqual(self.settle(fast, fast, fast), 25.4, delta=1.3)

    def test_approach_from_above(self):
        # 0.3 V above with 10 ns: within 5 mV after 10 ln(60) = 40.9 ns
        node = falling(0.8, 0.3, 10e-9)
        self.assertAlmostEqual(self.settle(node, node, node), 40.9, delta=1.3)

    def test_clock_kick_larger_than_band_is_not_unsettled(self):
        node = rising(0.8, 1e-9, size=0.02)
        self.assertLess(self.settle(node, node, node), 10)

    def test_drift_at_the_end_fails(self):
        drifting = lambda t: 0.5 + 1e6 * t
        with self.assertRaises(startup.MeasureError):
            self.settle(drifting, rising(0.8, 1e-9), rising(0.4, 1e-9))


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(startup.MeasureError):
                startup.figures(pathlib.Path(folder) / "startup.dat")

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, None, ["0 0 0 0 0 0 0 0", "1e-9 0.1 1e-9 0.1 1e-9 x 1e-9 0"])
            with self.assertRaises(startup.MeasureError):
                startup.figures(path)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, None, ["0 0 0 0 0 0", "1e-9 0.1 1e-9 0.1 1e-9 0.1"])
            with self.assertRaises(startup.MeasureError):
                startup.figures(path)

    def test_too_few_clock_edges_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            lines = [f"{t:.6e} 0.8 {t:.6e} 0.8 {t:.6e} 0.4 {t:.6e} {clock(t):.6e}" for t in [i * STEP for i in range(500)]]
            with self.assertRaises(startup.MeasureError):
                startup.figures(write(folder, None, lines))

    def test_command_exits_non_zero_without_data(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, "-m", "benches.startup"], capture_output=True, text=True,
                                 env=dict(os.environ, SIGNOFF_DIR=folder))
            self.assertNotEqual(run.returncode, 0)
            self.assertIn("missing", run.stderr)


if __name__ == "__main__":
    unittest.main()
