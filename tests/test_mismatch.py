# ==============================================================================
# test_mismatch.py                      seeds with errors in a mismatch run
# ==============================================================================

import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

from benches import mismatch
from benches.waveform import MeasureError

NOMINAL = "tt_ibg_10u_ipp_8u"


def run_folder(root, counts, nominal=0):
    """A run folder as signoff leaves it: the nominal case, then one folder for each seed."""
    base = pathlib.Path(root) / "spec" / "channel_prbs"
    (base / NOMINAL).mkdir(parents=True)
    (base / NOMINAL / "post.log").write_text(f"errors = {nominal}\nsetup_margin_ns = 0.6\n")
    for seed, count in enumerate(counts, start=1):
        folder = base / f"{NOMINAL}_sample_{seed}"
        folder.mkdir()
        if count is not None:
            (folder / "post.log").write_text(f"errors = {count}\nsetup_margin_ns = 0.61\nhold_margin_ns = 0.05\n")
    return root


class SeedCount(unittest.TestCase):
    def count(self, counts, expected=None, nominal=0):
        with tempfile.TemporaryDirectory() as root:
            found = mismatch.sample_errors(run_folder(root, counts, nominal))
            return mismatch.summary(found, expected or len(counts))

    def test_clean_seeds_count_none(self):
        lines, bad = self.count([0] * 10)
        self.assertEqual(bad, 0)
        self.assertIn("seeds_with_errors = 0", lines)

    def test_each_seed_with_errors_counts_once(self):
        lines, bad = self.count([0, 3, 0, 0, 0, 0, 1, 0, 0, 0])
        self.assertEqual(bad, 2)
        self.assertIn("seeds_with_errors = 2", lines)
        self.assertIn("   2  3", lines)
        self.assertIn("   7  1", lines)

    def test_order_of_the_seeds_does_not_matter(self):
        first, _ = self.count([5, 0, 0, 0])
        second, _ = self.count([0, 0, 0, 5])
        self.assertIn("seeds_with_errors = 1", first)
        self.assertIn("seeds_with_errors = 1", second)
        self.assertIn("   1  5", first)
        self.assertIn("   4  5", second)

    def test_nominal_case_is_no_seed(self):
        lines, bad = self.count([0, 0, 0], nominal=7)
        self.assertEqual(bad, 0)
        self.assertIn("seeds             = 3", lines)

    def test_run_without_a_count_fails(self):
        lines, bad = self.count([0, None, 0])
        self.assertEqual(bad, 1)
        self.assertIn("seeds_failed      = 1", lines)
        self.assertIn("   2  no count", lines)


class BrokenInput(unittest.TestCase):
    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(MeasureError):
                mismatch.sample_errors(pathlib.Path(root) / "absent")

    def test_missing_seed_fails(self):
        with tempfile.TemporaryDirectory() as root:
            found = mismatch.sample_errors(run_folder(root, [0] * 9))
            with self.assertRaises(MeasureError):
                mismatch.summary(found, 10)

    def test_seed_beyond_the_run_fails(self):
        with tempfile.TemporaryDirectory() as root:
            found = mismatch.sample_errors(run_folder(root, [0] * 11))
            with self.assertRaises(MeasureError):
                mismatch.summary(found, 10)

    def test_garbled_counts_fail(self):
        for text in ("abc", "-1", "2.5", "nan", "inf"):
            with tempfile.TemporaryDirectory() as root:
                run_folder(root, [0, 0])
                log = pathlib.Path(root) / "spec" / "channel_prbs" / f"{NOMINAL}_sample_2" / "post.log"
                log.write_text(f"errors = {text}\n")
                with self.assertRaises(MeasureError, msg=text):
                    mismatch.sample_errors(root)

    def test_two_counts_in_one_log_fail(self):
        with tempfile.TemporaryDirectory() as root:
            run_folder(root, [0, 0])
            log = pathlib.Path(root) / "spec" / "channel_prbs" / f"{NOMINAL}_sample_1" / "post.log"
            log.write_text("errors = 0\nerrors = 4\n")
            with self.assertRaises(MeasureError):
                mismatch.sample_errors(root)


class Command(unittest.TestCase):
    def run_command(self, counts, expected):
        with tempfile.TemporaryDirectory() as root:
            run_folder(root, counts)
            record = pathlib.Path(root) / "record.txt"
            done = subprocess.run(
                [sys.executable, "-m", "benches.mismatch", root, str(expected), str(record), "title"],
                capture_output=True, text=True, cwd=pathlib.Path(__file__).resolve().parent.parent,
                env=dict(os.environ))
            return done, record.read_text() if record.exists() else None

    def test_clean_run_passes_and_is_recorded(self):
        done, record = self.run_command([0, 0, 0], 3)
        self.assertEqual(done.returncode, 0)
        self.assertTrue(record.startswith("title\n"))
        self.assertIn("seeds_with_errors = 0", record)

    def test_seed_with_errors_fails_and_is_recorded(self):
        done, record = self.run_command([0, 2, 0], 3)
        self.assertEqual(done.returncode, 1)
        self.assertIn("seeds_with_errors = 1", record)
        self.assertIn("seeds_with_errors = 1", done.stdout)

    def test_unreadable_run_fails_without_record(self):
        done, record = self.run_command([0, 0], 3)
        self.assertNotEqual(done.returncode, 0)
        self.assertIsNone(record)
