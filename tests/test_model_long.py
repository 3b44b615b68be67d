# ==============================================================================
# test_model_long.py                     tests of the bathtub figures
# ==============================================================================

import unittest

from benches.model_long import open_phases, sensitivity, worst_sensitivity
from benches.waveform import MeasureError


class Sensitivity(unittest.TestCase):

    def test_lowest_open_current(self):
        points = [(2e-6, 1000, 300), (4e-6, 1000, 12), (6e-6, 1000, 0), (8e-6, 1000, 0), (20e-6, 1000, 0)]
        self.assertEqual(sensitivity(points), 6e-6)

    def test_order_of_points_does_not_matter(self):
        points = [(8e-6, 1000, 0), (2e-6, 1000, 300), (20e-6, 1000, 0), (6e-6, 1000, 0), (4e-6, 1000, 12)]
        self.assertEqual(sensitivity(points), 6e-6)

    def test_errors_above_a_clean_point_close_the_range(self):
        points = [(4e-6, 1000, 0), (6e-6, 1000, 3), (8e-6, 1000, 0), (20e-6, 1000, 0)]
        self.assertEqual(sensitivity(points), 8e-6)

    def test_failed_run_is_no_pass(self):
        points = [(4e-6, 1000, 0), (8e-6, 0, -1), (20e-6, 1000, 0)]
        self.assertEqual(sensitivity(points), 20e-6)

    def test_errors_at_the_top_give_none(self):
        self.assertIsNone(sensitivity([(8e-6, 1000, 0), (20e-6, 1000, 1)]))

    def test_no_points_fail(self):
        with self.assertRaises(MeasureError):
            sensitivity([])


class OpenPhases(unittest.TestCase):

    def points(self, errors):
        return [(round(-0.5 + 0.1 * n, 2), 1000, count) for n, count in enumerate(errors)]

    def test_range_around_zero(self):
        self.assertEqual(open_phases(self.points([50, 9, 0, 0, 0, 0, 0, 0, 2, 40, 80])), (-0.3, 0.2))

    def test_unequal_sides_in_both_orders(self):
        self.assertEqual(open_phases(self.points([9, 0, 0, 0, 0, 0, 1, 5, 9, 9, 9])), (-0.4, 0.0))
        self.assertEqual(open_phases(self.points([9, 9, 9, 5, 1, 0, 0, 0, 0, 0, 9])), (0.0, 0.4))

    def test_errors_at_zero_give_none(self):
        self.assertIsNone(open_phases(self.points([0, 0, 0, 0, 0, 3, 0, 0, 0, 0, 0])))

    def test_failed_run_closes_the_range(self):
        points = self.points([0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0])
        points[7] = (0.2, 0, -1)
        self.assertEqual(open_phases(points), (-0.5, 0.1))

    def test_no_zero_phase_fails(self):
        with self.assertRaises(MeasureError):
            open_phases([(-0.25, 1000, 0), (0.25, 1000, 0)])


class WorstSensitivity(unittest.TestCase):

    def test_highest_current_in_both_orders(self):
        self.assertEqual(worst_sensitivity({"tt": 4e-6, "ss_cold": 6e-6}), ("ss_cold", 6e-6))
        self.assertEqual(worst_sensitivity({"ss_cold": 6e-6, "tt": 4e-6}), ("ss_cold", 6e-6))

    def test_corner_with_no_open_current(self):
        self.assertEqual(worst_sensitivity({"tt": 4e-6, "ff_cold": None}), ("ff_cold", None))


if __name__ == "__main__":
    unittest.main()
