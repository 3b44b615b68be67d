# ==============================================================================
# test_time_step.py          channel figures against the transient time step
# ==============================================================================

import pathlib
import tempfile
import unittest

from benches import time_step
from benches.waveform import MeasureError


def runs(root, steps, drop=None):
    for step, setup in steps.items():
        folder = pathlib.Path(root, "spec", "channel_prbs", f"tt_ibg_10u_ipp_20u_time_step_{step}p")
        folder.mkdir(parents=True)
        figures = {"errors": 0, "setup_margin_ns": setup, "hold_margin_ns": 0.37, "settle_ps": 250,
                   "sample_setup_ui": 0.54, "sample_hold_ui": 0.45}
        figures.pop(drop, None)
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return root


class Record(unittest.TestCase):

    def test_move_from_the_finest_step(self):
        for steps in ({"2": 0.600, "10": 0.595}, {"10": 0.595, "2": 0.600}):
            with tempfile.TemporaryDirectory() as root:
                lines = time_step.table(time_step.step_figures(runs(root, steps)))
                row = next(line for line in lines if line.startswith("setup_margin_ns"))
                self.assertAlmostEqual(float(row.split()[-1]), 0.005, places=6)
                self.assertTrue(lines[0].split()[1:3] == ["2", "ps"], lines[0])

    def test_single_step_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(MeasureError):
                time_step.step_figures(runs(root, {"10": 0.6}))

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(MeasureError):
                time_step.step_figures(runs(root, {"2": 0.6, "10": 0.6}, drop="settle_ps"))

    def test_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as root:
            runs(root, {"2": 0.6, "10": "0.6x"})
            with self.assertRaises(MeasureError):
                time_step.step_figures(root)


if __name__ == "__main__":
    unittest.main()
