# ==============================================================================
# test_slicer_timing.py                 SR latch output settling and stillness
# ==============================================================================

import pathlib
import tempfile
import unittest

from benches import slicer_timing
from benches.waveform import MeasureError
from tests.signals import ramp

VDD   = 1.2
UI    = 1.25e-9
STEP  = 2e-12
EDGES = 12


def waves(delays, inverted=False, toggle=True):
    """Clock edges at 0.5 UI into each bit, q toggling after each edge by the given delays."""
    time = [index * STEP for index in range(int((EDGES + 1) * UI / STEP))]
    clock_events, q_events, level = [], [], 0
    for index in range(EDGES):
        edge = index * UI + 0.5 * UI
        clock_events += [(edge, 0 if inverted else 1), (edge + UI / 2, 1 if inverted else 0)]
        if toggle:
            level = 1 - level
            q_events.append((edge + delays[index % len(delays)], level))
    return time, ramp(time, q_events, 0, 0.0, VDD), ramp(time, clock_events, 1 if inverted else 0, 0.0, VDD)


def write(folder, time, q, clock, garble=False):
    path = pathlib.Path(folder) / "slicer_timing.dat"
    rows = [f"{time[i]:.6e} {q[i]:.6e} {time[i]:.6e} {clock[i]:.6e}" for i in range(len(time))]
    if garble:
        rows[len(rows) // 2] = "0.1 nan-ish 0.2"
    path.write_text("\n".join(rows) + "\n")
    return path


def measure(delays, **options):
    with tempfile.TemporaryDirectory() as folder:
        path = write(folder, *waves(delays, **options))
        return slicer_timing.figures(path, VDD, 0.0, EDGES * UI)


class Timing(unittest.TestCase):

    def test_known_delay(self):
        # The clock crosses vdd/2 10 ps into its ramp, q reaches 10% and 90% at 2 and 18 ps.
        result = measure([300e-12])
        self.assertAlmostEqual(result["settle_ps"], 308, delta=3)
        self.assertAlmostEqual(result["still_ps"], 292, delta=3)

    def test_worst_in_both_orders(self):
        for delays in ([200e-12, 400e-12], [400e-12, 200e-12]):
            result = measure(delays)
            self.assertAlmostEqual(result["settle_ps"], 408, delta=3)
            self.assertAlmostEqual(result["still_ps"], 192, delta=3)

    def test_falling_edge_is_not_the_reference(self):
        result = measure([300e-12], inverted=True)
        self.assertGreater(result["settle_ps"], 600)

    def test_still_output_fails(self):
        with self.assertRaises(MeasureError):
            measure([300e-12], toggle=False)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                slicer_timing.figures(pathlib.Path(folder) / "slicer_timing.dat", VDD, 0.0, EDGES * UI)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, *waves([300e-12]), garble=True)
            with self.assertRaises(MeasureError):
                slicer_timing.figures(path, VDD, 0.0, EDGES * UI)


if __name__ == "__main__":
    unittest.main()
