# ==============================================================================
# test_model_timing.py          tests of the model's clock-to-sample delay
# ==============================================================================

import unittest

from benches import model_timing as timing
from benches.waveform import MeasureError

VDD  = 1.2
GRID = 1e-12
RAMP = 20e-12


# ------------------------------------------------------------------------------
# Virtual clock chain and slicer
# ------------------------------------------------------------------------------
# clk rises CLOCK after each nominal edge and clk_sample SAMPLE after clk. The
# input follows its source QUIET later. The slicer takes the sign that the
# input has at clk_sample plus the instant of the direction in which the
# input changes, and q shows it 100 ps later.

CLOCK  = 3e-12
SAMPLE = 300e-12
QUIET  = 25e-12


def ramp_up(time, moment):
    return min(1.0, max(0.0, (time - moment) / RAMP + 0.5))


def pwl_at(points, moment):
    if moment <= points[0][0]:
        return points[0][1]
    for (low, first), (high, second) in zip(points, points[1:]):
        if low <= moment <= high:
            return first + (second - first) * (moment - low) / (high - low) if high > low else second
    return points[-1][1]


def waves(inputs, cycles, instants, invert=False, sample=SAMPLE):
    stop = timing.START + (cycles + 1) * timing.UNIT_INTERVAL
    time = [n * GRID for n in range(int(stop / GRID) + 1)]
    rises = [timing.edge(cycle) + CLOCK for cycle in range(cycles + 1)]
    half = timing.UNIT_INTERVAL / 2

    def square(moment, delay):
        return VDD * sum(ramp_up(moment, rise + delay) - ramp_up(moment, rise + delay + half) for rise in rises)

    decided = []
    for rise in rises:
        sample_edge = rise + sample
        rising  = pwl_at(inputs, sample_edge + instants[+1] - QUIET)
        falling = pwl_at(inputs, sample_edge + instants[-1] - QUIET)
        ends    = pwl_at(inputs, sample_edge + max(instants.values()) - QUIET)
        level   = rising if ends > 0 else falling
        decided.append((sample_edge + 100e-12, (level > 0) != invert))
    q = []
    for moment in time:
        state = False
        for change, value in decided:
            if moment >= change:
                state = value
        q.append(VDD if state else 0.0)
    return time, {"clk":        [square(moment, 0.0) for moment in time],
                  "clk_sample": [square(moment, sample) for moment in time],
                  "q":          q,
                  "input":      [pwl_at(inputs, moment - QUIET) for moment in time]}


class Held(unittest.TestCase):

    def test_known_delays(self):
        inputs = timing.held_inputs(timing.HELD_CYCLES)
        delay, quiet = timing.held_delay(*waves(inputs, timing.HELD_CYCLES, {+1: 40e-12, -1: 40e-12}), VDD)
        self.assertAlmostEqual(delay, SAMPLE, delta=1e-12)
        self.assertAlmostEqual(quiet, QUIET, delta=1.5e-12)

    def test_other_delay(self):
        inputs = timing.held_inputs(timing.HELD_CYCLES)
        found = waves(inputs, timing.HELD_CYCLES, {+1: 40e-12, -1: 40e-12}, sample=480e-12)
        self.assertAlmostEqual(timing.held_delay(*found, VDD)[0], 480e-12, delta=1e-12)

    def test_inverted_q_fails(self):
        inputs = timing.held_inputs(timing.HELD_CYCLES)
        with self.assertRaises(MeasureError):
            timing.held_delay(*waves(inputs, timing.HELD_CYCLES, {+1: 40e-12, -1: 40e-12}, invert=True), VDD)

    def test_missing_clock_edges_fail(self):
        inputs = timing.held_inputs(timing.HELD_CYCLES)
        time, found = waves(inputs, timing.HELD_CYCLES - 3, {+1: 40e-12, -1: 40e-12})
        with self.assertRaises(MeasureError):
            timing.held_delay(time, found, VDD)

    def test_unresolved_q_fails_a_held_run(self):
        time = [0.0, 1e-9, 2e-9, 3e-9]
        edges = [(0.0, 0.5e-9), (1.25e-9, 1.75e-9)]
        with self.assertRaises(MeasureError):
            timing.decisions(time, [0.0, 0.85, 0.85, 0.85], edges, 1.08)

    def test_unresolved_q_of_a_step_run_reads_by_its_half(self):
        time = [0.0, 1e-9, 2e-9, 3e-9]
        edges = [(0.0, 0.5e-9), (1.25e-9, 1.75e-9)]
        self.assertEqual(timing.decisions(time, [0.0, 0.85, 0.85, 0.85], edges, 1.08, settled=False), [True])
        self.assertEqual(timing.decisions(time, [0.0, 0.25, 0.25, 0.25], edges, 1.08, settled=False), [False])

    def test_inputs_alternate_from_plus(self):
        inputs = timing.held_inputs(4)
        levels = [pwl_at(inputs, timing.edge(cycle) + 0.3e-9) for cycle in range(4)]
        self.assertEqual(levels, [timing.INPUT, -timing.INPUT, timing.INPUT, -timing.INPUT])


# ------------------------------------------------------------------------------
# Transition and search
# ------------------------------------------------------------------------------

class Transition(unittest.TestCase):

    def test_known_pair_in_any_order(self):
        points = [(0.0, 10.0, True), (20.0, 30.0, True), (40.0, 50.0, False), (60.0, 70.0, False)]
        for ordered in (points, points[::-1], points[1::2] + points[::2]):
            self.assertEqual(timing.transition(ordered), ((20.0, 30.0, True), (40.0, 50.0, False)))

    def test_change_the_wrong_way_fails(self):
        with self.assertRaises(MeasureError):
            timing.transition([(0.0, 0.0, False), (10.0, 10.0, True)])

    def test_two_changes_fail(self):
        with self.assertRaises(MeasureError):
            timing.transition([(0.0, 0.0, True), (10.0, 10.0, False), (20.0, 20.0, True), (30.0, 30.0, False)])

    def test_no_change_fails(self):
        with self.assertRaises(MeasureError):
            timing.transition([(0.0, 0.0, True), (10.0, 10.0, True)])


class Plan(unittest.TestCase):

    def test_first_run_holds_the_ends(self):
        plan = timing.search_plan({+1: (-100e-12, 200e-12), -1: (0.0, 60e-12)}, True)
        rising = [offset for offset, direction in plan if direction > 0]
        self.assertEqual(len(rising), timing.SEARCH_POINTS + 2)
        self.assertAlmostEqual(rising[0], -100e-12)
        self.assertAlmostEqual(rising[-1], 200e-12)
        self.assertAlmostEqual(rising[1], -100e-12 + 300e-12 / (timing.SEARCH_POINTS + 1))

    def test_later_runs_hold_the_inside_only(self):
        plan = timing.search_plan({+1: (0.0, 60e-12), -1: (0.0, 60e-12)}, False)
        self.assertEqual(len(plan), 2 * timing.SEARCH_POINTS)
        self.assertTrue(all(0.0 < offset < 60e-12 for offset, _ in plan))

    def test_step_inputs_change_at_their_offsets(self):
        plan = [(50e-12, +1), (-20e-12, -1)]
        inputs = timing.step_inputs(plan, SAMPLE)
        first, second = timing.edge(0) + SAMPLE, timing.edge(1) + SAMPLE
        self.assertEqual(pwl_at(inputs, first + 40e-12), -timing.INPUT)
        self.assertEqual(pwl_at(inputs, first + 60e-12), timing.INPUT)
        self.assertEqual(pwl_at(inputs, second - 30e-12), timing.INPUT)
        self.assertEqual(pwl_at(inputs, second - 10e-12), -timing.INPUT)


class Deck(unittest.TestCase):

    def test_clock_chain_and_slicer_as_in_the_channel(self):
        text = timing.deck("header.spice", "bound.spice", "cells.spice", 0.8, timing.held_inputs(3), 3, "held.dat")
        self.assertIn("xclock    clk clk_buf clk_sample vdd 0", text)
        self.assertIn("xslicer   lap lan clk_sample q qb vdd 0", text)
        self.assertIn("rclock    clock_source clk    50", text)
        self.assertIn(f"pulse(0 {{vdd}} {timing.START - 25e-12:.6g} 5e-11 5e-11", text)
        self.assertIn(".include cells.spice", text)
        self.assertNotIn("@", text)

    def test_inputs_about_the_common_mode(self):
        text = timing.deck("header.spice", "bound.spice", "cells.spice", 0.8, [(0.0, 0.04)], 1, "held.dat")
        self.assertIn("+ 0 0.82\n", text)
        self.assertIn("+ 0 0.78\n", text)


class Search(unittest.TestCase):

    def virtual(self, instants):
        def simulate(plan, run):
            inputs = timing.step_inputs(plan, SAMPLE)
            time, found = waves(inputs, len(plan), instants)
            return timing.step_points(time, found, VDD, SAMPLE, plan)
        return simulate

    def test_known_instants(self):
        found = timing.search(self.virtual({+1: 43e-12, -1: 37e-12}))
        self.assertAlmostEqual(found[+1] + QUIET, 43e-12, delta=2.5e-12)
        self.assertAlmostEqual(found[-1] + QUIET, 37e-12, delta=2.5e-12)

    def test_unequal_directions_in_both_orders(self):
        found = timing.search(self.virtual({+1: 30e-12, -1: 90e-12}))
        self.assertAlmostEqual(found[+1] + QUIET, 30e-12, delta=2.5e-12)
        self.assertAlmostEqual(found[-1] + QUIET, 90e-12, delta=2.5e-12)
        found = timing.search(self.virtual({+1: 90e-12, -1: 30e-12}))
        self.assertAlmostEqual(found[+1] + QUIET, 90e-12, delta=2.5e-12)
        self.assertAlmostEqual(found[-1] + QUIET, 30e-12, delta=2.5e-12)

    def test_instant_outside_the_bracket_fails(self):
        with self.assertRaises(MeasureError):
            timing.search(self.virtual({+1: 400e-12, -1: 400e-12}), runs=1)


if __name__ == "__main__":
    unittest.main()
