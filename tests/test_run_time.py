# ==============================================================================
# test_run_time.py              wall minutes of each bench of a sign-off run
# ==============================================================================

import os
import pathlib
import tempfile
import unittest

from benches import run_time
from benches.waveform import MeasureError


def run(root, path, seconds, log="run.log"):
    """A run folder whose files were written seconds apart."""
    folder = pathlib.Path(root, *path.split("/"))
    folder.mkdir(parents=True, exist_ok=True)
    first, last = folder / "run.sp", folder / log
    first.write_text("* deck\n")
    last.write_text("done\n")
    os.utime(first, (1000.0, 1000.0))
    os.utime(last, (1000.0 + seconds, 1000.0 + seconds))


class Tally(unittest.TestCase):

    def test_known_spans_add_up_by_bench(self):
        with tempfile.TemporaryDirectory() as root:
            run(root, "spec/channel_prbs/tt", 180)
            run(root, "spec/channel_prbs/ss_hot", 300)
            run(root, "spec/tia_ac/tt", 6)
            found = run_time.tally(root)
            self.assertEqual(found["channel_prbs"][0], 2)
            self.assertAlmostEqual(found["channel_prbs"][1], 8.0, places=6)
            self.assertAlmostEqual(found["tia_ac"][1], 0.1, places=6)

    def test_command_bench_and_fault_run(self):
        with tempfile.TemporaryDirectory() as root:
            run(root, "spec/model/tt", 120, log="command.log")
            run(root, "faults/sink_off/run/spec/la_headroom/ss_cold", 30, log="command.log")
            run(root, "faults/sink_off", 600)
            found = run_time.tally(root)
            self.assertAlmostEqual(found["model"][1], 2.0, places=6)
            self.assertAlmostEqual(found["fault sink_off: la_headroom"][1], 0.5, places=6)
            self.assertEqual(len(found), 2)

    def test_report_totals_both_orders(self):
        for order in ((60, 240), (240, 60)):
            with tempfile.TemporaryDirectory() as root:
                run(root, "spec/first/tt", order[0])
                run(root, "spec/second/tt", order[1])
                lines = run_time.report([root])
                self.assertTrue(lines[-1].split()[-1] == "5.0", lines)

    def test_missing_root_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(MeasureError):
                run_time.tally(pathlib.Path(root) / "absent")

    def test_root_without_runs_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(MeasureError):
                run_time.tally(root)

    def test_logs_outside_spec_alone_fail(self):
        with tempfile.TemporaryDirectory() as root:
            run(root, "cells/afe", 10)
            with self.assertRaises(MeasureError):
                run_time.tally(root)


if __name__ == "__main__":
    unittest.main()
