# ==============================================================================
# test_channel_prbs.py                  error count and retiming margins
# ==============================================================================

import pathlib
import tempfile
import unittest

from benches import channel_prbs, prbs7
from tests import signals

VDD    = 1.2
UI     = prbs7.UNIT_INTERVAL
STEP   = 10e-12
CORNER = {"process": "tt", "vdd": 1.2, "temp": 27}


def ramp(time, events, start_level):
    """A logic waveform with 20 ps edges at the given (time, level) events."""
    level, values = start_level, []
    pending = sorted(events)
    for moment in time:
        while pending and moment >= pending[0][0] + 20e-12:
            level = pending.pop(0)[1]
        if pending and moment >= pending[0][0]:
            share = (moment - pending[0][0]) / 20e-12
            values.append(level + share * (pending[0][1] - level))
        else:
            values.append(level)
    return [value * VDD for value in values]


def channel(phase=0.6 * UI, latency=2, flipped=(), q_delay=0.3 * UI, q_delays=None, la_delays=(0.3,), sample_delay=0.0):
    """A clean channel: edges at phase into each bit; q after the edge of its bit, dout a bit later.

    The LA output crosses zero la_delays UI after the edge before each change of the bit, in turn, and the
    slicer's clock follows the buffered clock by sample_delay."""
    bits = prbs7.stream()
    stop = prbs7.stop_time() + 3 * UI
    time = [index * STEP for index in range(int(stop / STEP))]
    clock_events = []
    for index in range(len(bits) + 3):
        edge = prbs7.bit_start(index) + phase
        clock_events += [(edge, 1), (edge + UI / 2, 0)]
    q_events, dout_events, la_events = [], [], []
    for index, bit in enumerate(bits):
        if index and bit != bits[index - 1]:
            edge = prbs7.bit_start(index - 1) + phase
            la_events.append((edge + la_delays[len(la_events) % len(la_delays)] * UI - signals.EDGE / 2, bit))
        received = bit ^ (index - prbs7.PREAMBLE in flipped)
        edge = prbs7.bit_start(index) + phase
        delay = q_delays[index % len(q_delays)] if q_delays else q_delay
        q_events.append((edge + delay, received))
        dout_events.append((edge + (latency - 1) * UI + 0.1 * UI, received))
    clock = ramp(time, clock_events, 0)
    return time, {
        "dout":  ramp(time, dout_events, bits[0]),
        "q":     ramp(time, q_events, bits[0]),
        "clock": clock,
        "la":    signals.ramp(time, la_events, bits[0], -0.4, 0.4),
        "sample_clock": ramp(time, [(moment + sample_delay, level) for moment, level in clock_events], 0),
    }


def write(folder, time, waves):
    folder = pathlib.Path(folder)
    rows = [" ".join(f"{time[i]:.6e} {waves[name][i]:.6e}" for name in ("dout", "q", "clock", "sample_clock")) for i in range(len(time))]
    (folder / "channel_prbs.dat").write_text("\n".join(rows) + "\n")
    rows = [" ".join(f"{time[i]:.6e} {waves[name][i]:.6e}" for name in ("la", "sample_clock")) for i in range(len(time))]
    (folder / "channel_prbs_la.dat").write_text("\n".join(rows) + "\n")
    return folder


class ErrorCount(unittest.TestCase):
    def figures(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            return channel_prbs.figures(write(folder, *channel(**options)), VDD, CORNER)

    def test_clean_channel_has_no_error(self):
        self.assertEqual(self.figures()["errors"], 0)

    def test_each_flipped_bit_counts_once(self):
        self.assertEqual(self.figures(flipped=(0, 40, 126))["errors"], 3)
        self.assertEqual(self.figures(flipped=(5,))["errors"], 1)

    def test_wrong_latency_fails_about_half(self):
        errors = self.figures(latency=3)["errors"]
        self.assertGreater(errors, 40)
        self.assertLess(errors, 90)

    def test_inverted_channel_fails_every_bit(self):
        self.assertEqual(self.figures(flipped=range(127))["errors"], 127)

    def test_dead_channel_fails_every_bit(self):
        time, waves = channel()
        waves["dout"] = [0.5 * VDD] * len(time)
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(channel_prbs.figures(write(folder, time, waves), VDD, CORNER)["errors"], 127)

    def test_bit_never_compared_is_an_error(self):
        time, waves = channel()
        keep = [i for i, moment in enumerate(time) if moment < prbs7.bit_start(prbs7.PREAMBLE + 100)]
        time = [time[i] for i in keep]
        waves = {name: [values[i] for i in keep] for name, values in waves.items()}
        with tempfile.TemporaryDirectory() as folder:
            self.assertGreaterEqual(channel_prbs.figures(write(folder, time, waves), VDD, CORNER)["errors"], 27)


class Retiming(unittest.TestCase):
    """Margins are the window less the kit's requirement at the measured slews."""

    def figures(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            return channel_prbs.figures(write(folder, *channel(**options)), VDD, CORNER)

    def windows(self, **options):
        result = self.figures(**options)
        return (result["setup_margin_ns"] + result["setup_requirement_ns"],
                result["hold_margin_ns"] + result["hold_requirement_ns"])

    def test_known_windows(self):
        setup, hold = self.windows(q_delay=0.3 * UI)
        self.assertAlmostEqual(setup, 0.7 * UI * 1e9, delta=0.02)
        self.assertAlmostEqual(hold, 0.3 * UI * 1e9, delta=0.02)

    def test_requirements_are_the_kits(self):
        result = self.figures()
        self.assertGreater(result["setup_requirement_ns"], 0.02)
        self.assertLess(result["setup_requirement_ns"], 0.5)
        self.assertLess(result["setup_margin_ns"], 0.7 * UI * 1e9)

    def test_late_data_moves_setup_down_and_hold_up(self):
        early_setup, early_hold = self.windows(q_delay=0.2 * UI)
        late_setup, late_hold = self.windows(q_delay=0.5 * UI)
        self.assertAlmostEqual(early_setup - late_setup, 0.3 * UI * 1e9, delta=0.02)
        self.assertAlmostEqual(late_hold - early_hold, 0.3 * UI * 1e9, delta=0.02)

    def test_worst_is_taken_in_either_order(self):
        for delays in ((0.2 * UI, 0.5 * UI), (0.5 * UI, 0.2 * UI)):
            setup, hold = self.windows(q_delays=delays)
            self.assertAlmostEqual(setup, 0.5 * UI * 1e9, delta=0.02)
            self.assertAlmostEqual(hold, 0.2 * UI * 1e9, delta=0.02)

    def test_settling_is_measured_from_the_slicer_clock(self):
        # q reaches 90 % 18 ps into its ramp and the clocks cross half the supply at
        # 10 ps, within a few ps of interpolation on the 10 ps grid.
        self.assertAlmostEqual(self.figures(q_delay=0.3 * UI)["settle_ps"], 0.3 * UI * 1e12 + 8, delta=5)
        late = self.figures(q_delay=0.3 * UI, sample_delay=0.1 * UI)["settle_ps"]
        self.assertAlmostEqual(late, 0.2 * UI * 1e12 + 8, delta=5)

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, *channel())
            with self.assertRaises(channel_prbs.MeasureError):
                channel_prbs.figures(folder, VDD, {"process": "tt", "vdd": 1.5, "temp": 85})


class SamplingWindow(unittest.TestCase):
    def windows(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            result = channel_prbs.figures(write(folder, *channel(**options)), VDD, CORNER)
        return result["sample_setup_ui"], result["sample_hold_ui"]

    def test_known_window(self):
        setup, hold = self.windows(la_delays=(0.3,))
        self.assertAlmostEqual(setup, 0.7, delta=0.01)
        self.assertAlmostEqual(hold, 0.3, delta=0.01)

    def test_late_crossing_moves_hold_up_and_setup_down(self):
        setup, hold = self.windows(la_delays=(0.85,))
        self.assertAlmostEqual(setup, 0.15, delta=0.01)
        self.assertAlmostEqual(hold, 0.85, delta=0.01)

    def test_edges_are_those_of_the_slicer_clock(self):
        setup, hold = self.windows(la_delays=(0.4,), sample_delay=0.1 * UI)
        self.assertAlmostEqual(setup, 0.7, delta=0.01)
        self.assertAlmostEqual(hold, 0.3, delta=0.01)

    def test_worst_is_taken_in_either_order(self):
        for delays in ((0.2, 0.6), (0.6, 0.2)):
            setup, hold = self.windows(la_delays=delays)
            self.assertAlmostEqual(setup, 0.4, delta=0.01)
            self.assertAlmostEqual(hold, 0.2, delta=0.01)

    def test_crossings_outside_the_compared_bits_are_left_out(self):
        time, waves = channel(la_delays=(0.4,))
        glitch = prbs7.bit_start(4) + 0.6 * UI + 0.05 * UI
        waves["la"] = [-value if glitch <= moment < glitch + 0.02 * UI else value for moment, value in zip(time, waves["la"])]
        with tempfile.TemporaryDirectory() as folder:
            result = channel_prbs.figures(write(folder, time, waves), VDD, CORNER)
        self.assertAlmostEqual(result["sample_hold_ui"], 0.4, delta=0.01)


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(channel_prbs.MeasureError):
            channel_prbs.figures("/nonexistent", VDD, CORNER)

    def test_missing_la_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, *channel())
            (pathlib.Path(folder) / "channel_prbs_la.dat").unlink()
            with self.assertRaises(channel_prbs.MeasureError):
                channel_prbs.figures(folder, VDD, CORNER)

    def test_garbled_la_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, *channel())
            with open(pathlib.Path(folder) / "channel_prbs_la.dat", "a") as file:
                file.write("1e-6 0.3 1e-6 0.1 1e-6\n")
            with self.assertRaises(channel_prbs.MeasureError):
                channel_prbs.figures(folder, VDD, CORNER)

    def test_flat_slicer_clock_fails(self):
        time, waves = channel()
        waves["sample_clock"] = [0.0] * len(time)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(channel_prbs.MeasureError):
                channel_prbs.figures(write(folder, time, waves), VDD, CORNER)

    def test_flat_la_output_fails(self):
        time, waves = channel()
        waves["la"] = [0.4] * len(time)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(channel_prbs.MeasureError):
                channel_prbs.figures(write(folder, time, waves), VDD, CORNER)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, *channel())
            path = pathlib.Path(folder) / "channel_prbs.dat"
            path.write_text("0 0 0 0 0 0\n1e-9 0.1 1e-9 nan? 1e-9 0\n")
            with self.assertRaises(channel_prbs.MeasureError):
                channel_prbs.figures(folder, VDD, CORNER)

    def test_short_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, *channel())
            path = pathlib.Path(folder) / "channel_prbs.dat"
            path.write_text("0 0 0 0 0 0\n1e-9 0.1 1e-9 0\n")
            with self.assertRaises(channel_prbs.MeasureError):
                channel_prbs.figures(folder, VDD, CORNER)

    def test_flat_clock_fails(self):
        time, waves = channel()
        waves["clock"] = [0.0] * len(time)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(channel_prbs.MeasureError):
                channel_prbs.figures(write(folder, time, waves), VDD, CORNER)


class Pattern(unittest.TestCase):
    def test_prbs7_period_and_weight(self):
        bits = prbs7.sequence(254)
        self.assertEqual(bits[:127], bits[127:])
        self.assertEqual(sum(bits[:127]), 64)
        self.assertEqual(bits[:10], [1, 1, 1, 1, 1, 1, 1, 0, 0, 0])

    def test_committed_include_is_current(self):
        self.assertEqual(prbs7.INCLUDE.read_text(), prbs7.include_text())
