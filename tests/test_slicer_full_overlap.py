# ==============================================================================
# test_slicer_full_overlap.py              slicer bench stimulus and its figures
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

from benches import prbs7, retiming, slicer_full_overlap, slicer_timing
from benches.waveform import MeasureError
from tests.test_slicer_timing import waves

VDD    = 1.2
COMMON = 0.8
SWING  = 0.15
RAMP   = 400e-12
DELAY  = 450e-12


def points(text):
    return [(float(time), float(value)) for time, value in re.findall(r"^\+ (\S+) (\S+)$", text, re.MULTILINE)]


def level_at(pairs, moment):
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0) if t1 > t0 else v1
    raise AssertionError(f"{moment} outside the PWL")


# ------------------------------------------------------------------------------
# LA output stimulus
# ------------------------------------------------------------------------------

class Stimulus(unittest.TestCase):

    def setUp(self):
        self.p = points(slicer_full_overlap.source("vlap", "level_p", +1, COMMON, SWING, RAMP, DELAY))
        self.n = points(slicer_full_overlap.source("vlan", "level_n", -1, COMMON, SWING, RAMP, DELAY))
        self.bits = prbs7.stream()

    def test_difference_follows_the_bit(self):
        for index in (20, 40, 60, 100):
            moment = prbs7.bit_start(index) + DELAY + prbs7.UNIT_INTERVAL / 2
            difference = level_at(self.p, moment) - level_at(self.n, moment)
            self.assertAlmostEqual(difference, SWING if self.bits[index] else -SWING, places=6)

    def test_common_mode(self):
        for index in (20, 40):
            moment = prbs7.bit_start(index) + 0.3e-9
            self.assertAlmostEqual((level_at(self.p, moment) + level_at(self.n, moment)) / 2, COMMON, places=6)

    def test_zero_crossing_after_the_delay(self):
        index = next(index for index in range(1, len(self.bits)) if self.bits[index] != self.bits[index - 1])
        middle = prbs7.bit_start(index) + DELAY
        self.assertAlmostEqual(level_at(self.p, middle), COMMON, places=6)
        start = level_at(self.p, middle - RAMP / 2)
        self.assertAlmostEqual(start, COMMON + (SWING / 2 if self.bits[index - 1] else -SWING / 2), places=6)
        quarter = level_at(self.p, middle + RAMP / 4)
        self.assertAlmostEqual(abs(quarter - COMMON), SWING / 4, places=6)

    def test_covers_the_run(self):
        self.assertGreater(self.p[-1][0], prbs7.stop_time())
        self.assertTrue(all(later[0] >= earlier[0] for earlier, later in zip(self.p, self.p[1:])))


# ------------------------------------------------------------------------------
# Levels of each corner
# ------------------------------------------------------------------------------

class Levels(unittest.TestCase):

    def test_every_corner_of_the_channel(self):
        corners = [("tt", 1.2, 27), ("ss", 1.08, 125), ("ss", 1.08, -40), ("ff", 1.32, -40)]
        commons = []
        for process, vdd, temp in corners:
            common, swing, ramp, delay = slicer_full_overlap.la_output({"process": process, "vdd": vdd, "temp": temp})
            self.assertTrue(0.5 < common < vdd and 0.05 < swing < 0.5 and 0 < ramp < prbs7.UNIT_INTERVAL)
            commons.append(common)
        self.assertEqual(len(set(commons)), 4)

    def test_corner_without_levels_fails(self):
        with self.assertRaises(MeasureError):
            slicer_full_overlap.la_output({"process": "ff", "vdd": 1.08, "temp": 125})


# ------------------------------------------------------------------------------
# Figures from the run folder
# ------------------------------------------------------------------------------

def write(path, time, first, second):
    path.write_text("\n".join(f"{t:.6e} {a:.6e} {t:.6e} {b:.6e}" for t, a, b in zip(time, first, second)) + "\n")


class Figures(unittest.TestCase):

    def run_folder(self, folder, delays):
        time, q, clock = waves(delays)
        shifted = [0.0] * 30 + clock[:-30]
        write(folder / "slicer_timing.dat", time, q, clock)
        write(folder / "retiming.dat", time, q, shifted)
        return time, q, shifted

    def test_settling_from_the_sample_clock_and_margins_from_the_buffered_clock(self):
        # The retiming clock runs 60 ps behind the sample clock, and q crosses half
        # the supply 300 ps after the sample edge.
        corner = {"process": "ss", "vdd": 1.08, "temp": 125}
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            time, q, clock = self.run_folder(folder, [300e-12])
            values, notes = slicer_full_overlap.figures(folder, VDD, corner, (0.0, time[-1]))
            margins = retiming.flop_margins(time, q, clock, VDD, 0.0, time[-1], corner)
        self.assertAlmostEqual(values["settle_ps"], 308, delta=3)
        self.assertAlmostEqual(values["setup_window_ns"], 1.25 - 0.24, delta=0.003)
        self.assertAlmostEqual(values["hold_window_ns"], 0.24, delta=0.003)
        self.assertAlmostEqual(values["setup_margin_ns"], margins["setup_margin_ns"], places=9)

    def test_missing_retiming_file_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.run_folder(folder, [300e-12])
            (folder / "retiming.dat").unlink()
            with self.assertRaises(MeasureError):
                slicer_full_overlap.figures(folder, VDD, {"process": "ss", "vdd": 1.08, "temp": 125})


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

class Command(unittest.TestCase):

    def test_exits_non_zero_without_its_environment(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        run = subprocess.run([sys.executable, "-m", "benches.slicer_full_overlap"], env=environment,
                             capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)

    def test_exits_non_zero_on_a_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=f"{folder}/header.spice",
                               SIGNOFF_NETLIST=f"{folder}/cells.spice", SIGNOFF_PROCESS="ss",
                               SIGNOFF_VDD="1.08", SIGNOFF_TEMP="125")
            run = subprocess.run([sys.executable, "-m", "benches.slicer_full_overlap"], env=environment,
                                 capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            self.assertIn("slicer_full_overlap:", run.stderr)


if __name__ == "__main__":
    unittest.main()
