# ==============================================================================
# test_model_blocks.py              tests of the block figures of the model
# ==============================================================================

import math
import tempfile
import unittest
from pathlib import Path

from benches import model_blocks
from benches.command import ROOT
from benches.waveform import MeasureError

RAIL_P = dict(rf=3950.0, gm=6.7e-3, go=0.42e-3, gin=10e-6, ci=170e-15, cf=19e-15, co=228e-15)
RAIL_N = dict(rf=2000.0, gm=5.0e-3, go=0.55e-3, gin=14e-6, ci=150e-15, cf=25e-15, co=200e-15)
NAMES  = dict(rf="feedback_resistance", gm="transconductance", go="output_conductance",
              gin="input_conductance", ci="input_capacitance", cf="feedback_capacitance",
              co="output_capacitance")
SWEEP  = [1e6, 2e6, 10e6, 20e6, 50e6, 100e6]


# ------------------------------------------------------------------------------
# Analytic four-port
# ------------------------------------------------------------------------------
# Two rails of the transistor model, a capacitor cc between the inputs, and a
# shared node like nbias: cx from each input, gx and cb to ground, and a sink
# on each input that draws gs times its voltage. Ports are inp, tiap, inn,
# tian, and Y gives the currents that sources push into them.

def rail_y(frequency, rf, gm, go, gin, ci, cf, co):
    s, g = 2j * math.pi * frequency, 1 / rf
    return [[gin + s * (ci + cf) + g, -(g + s * cf)],
            [gm - g - s * cf,         go + s * (co + cf) + g]]


def four_port_y(frequency, p, n, cc=4e-15, cx=10e-15, gx=200e-6, cb=2e-12, gs=300e-6):
    s = 2j * math.pi * frequency
    y = [[0j] * 5 for _ in range(5)]
    for first, rail in ((0, p), (2, n)):
        block = rail_y(frequency, **rail)
        for row in range(2):
            for column in range(2):
                y[first + row][first + column] += block[row][column]
    for a, b, admittance in ((0, 2, s * cc), (0, 4, s * cx), (2, 4, s * cx)):
        y[a][a] += admittance
        y[b][b] += admittance
        y[a][b] -= admittance
        y[b][a] -= admittance
    y[4][4] += gx + s * cb
    y[0][4] += gs
    y[2][4] += gs
    return [[y[row][column] - y[row][4] * y[4][column] / y[4][4] for column in range(4)] for row in range(4)]


def runs(p=RAIL_P, n=RAIL_N, order=(0, 1, 2, 3), **coupling):
    """Sweeps of the four runs as the deck writes them, ports taken in order."""
    found = [[] for _ in range(4)]
    for frequency in SWEEP:
        z = model_blocks.inverse(four_port_y(frequency, p, n, **coupling))
        for run in range(4):
            found[run].append((frequency, [z[order[node]][order[run]] for node in range(4)]))
    return found


def extracted(sweeps, rail, low=1e6, high=50e6):
    y_low  = model_blocks.inverse(model_blocks.port_matrix(sweeps, low))
    y_high = model_blocks.inverse(model_blocks.port_matrix(sweeps, high))
    return model_blocks.rail_parameters(model_blocks.rail_admittance(y_low, rail),
                                        model_blocks.rail_admittance(y_high, rail), high)


def expected(rail, cc=4e-15, cx=10e-15):
    values = {NAMES[key]: value for key, value in rail.items()}
    values["feedback_resistance"] = rail["rf"]
    values["input_capacitance"]   = rail["ci"] + 2 * cc + cx
    return values


class RailParameters(unittest.TestCase):

    def assert_close(self, found, wanted, tolerance=1e-4):
        for name, value in wanted.items():
            self.assertAlmostEqual(found[name] / value, 1, delta=tolerance, msg=name)

    def test_both_rails_come_back(self):
        sweeps = runs()
        self.assert_close(extracted(sweeps, "p"), expected(RAIL_P))
        self.assert_close(extracted(sweeps, "n"), expected(RAIL_N))

    def test_same_figures_at_other_frequencies(self):
        sweeps = runs()
        self.assert_close(extracted(sweeps, "p", 2e6, 20e6), expected(RAIL_P))
        self.assert_close(extracted(sweeps, "p", 1e6, 100e6), expected(RAIL_P))

    def test_rail_driven_alone_is_bent_by_the_shared_node(self):
        sweeps = runs()

        def input_capacitance(frequency):
            z = model_blocks.port_matrix(sweeps, frequency)
            y = model_blocks.inverse([row[:2] for row in z[:2]])
            return (y[0][0] + y[0][1]).imag / (2 * math.pi * frequency)

        self.assertGreater(input_capacitance(2e6) / input_capacitance(50e6), 1.05)

    def test_halved_rf_is_seen(self):
        halved = dict(RAIL_P, rf=RAIL_P["rf"] / 2)
        found  = extracted(runs(p=halved), "p")
        self.assertAlmostEqual(found["feedback_resistance"], 1975.0, delta=0.5)
        self.assertAlmostEqual(extracted(runs(p=halved), "n")["feedback_resistance"], 2000.0, delta=0.2)

    def test_swapped_rails_give_the_other_rail(self):
        found = extracted(runs(order=(2, 3, 0, 1)), "p")
        self.assertAlmostEqual(found["feedback_resistance"], RAIL_N["rf"], delta=0.2)
        self.assertGreater(abs(found["transconductance"] / RAIL_P["gm"] - 1), 0.2)

    def test_swapped_input_and_output_fail(self):
        with self.assertRaises(MeasureError):
            extracted(runs(order=(1, 0, 3, 2)), "p")

    def test_dead_inverter_fails(self):
        with self.assertRaises(MeasureError):
            extracted(runs(p=dict(RAIL_P, gm=1e-4)), "p")

    def test_reversed_sources_fail(self):
        sweeps = [[(frequency, [-value for value in values]) for frequency, values in run] for run in runs()]
        with self.assertRaises(MeasureError):
            extracted(sweeps, "p")

    def test_missing_run_fails(self):
        with self.assertRaises(MeasureError):
            model_blocks.port_matrix(runs()[:3], 1e6)

    def test_frequency_outside_sweep_fails(self):
        with self.assertRaises(MeasureError):
            extracted(runs(), "p", high=200e6)


class Inverse(unittest.TestCase):

    def test_known_inverse(self):
        found = model_blocks.inverse([[2, 1j], [0, 4]])
        for row, wanted in zip(found, [[0.5, -0.125j], [0, 0.25]]):
            for value, target in zip(row, wanted):
                self.assertAlmostEqual(abs(value - target), 0, places=12)

    def test_pivoting_on_zero_diagonal(self):
        found = model_blocks.inverse([[0, 1], [1, 0]])
        self.assertEqual(found, [[0, 1], [1, 0]])

    def test_singular_fails(self):
        with self.assertRaises(MeasureError):
            model_blocks.inverse([[1, 2], [2, 4]])

    def test_not_finite_fails(self):
        with self.assertRaises(MeasureError):
            model_blocks.inverse([[complex("nan"), 0], [0, 1]])


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def decade_sweep(start=1e6, stop=20e9, points=50):
    count = int(round(points * math.log10(stop / start)))
    return [start * (stop / start) ** (k / count) for k in range(count + 1)]


def one_pole(pole, gain=1.0):
    return [(frequency, [gain / complex(1, frequency / pole)]) for frequency in decade_sweep()]


def three_db_of_one_pole(pole, reference=10e6):
    return pole * math.sqrt((1 + (reference / pole) ** 2) * 10 ** 0.3 - 1)


class CornerFrequency(unittest.TestCase):

    def test_one_pole(self):
        for pole in (0.57e9, 1.06e9, 3.3e9):
            found = model_blocks.corner_frequency(one_pole(pole), 10e6)
            self.assertAlmostEqual(found / three_db_of_one_pole(pole), 1, delta=2e-3)

    def test_gain_does_not_move_it(self):
        found = model_blocks.corner_frequency(one_pole(1e9, gain=3500), 10e6)
        self.assertAlmostEqual(found / three_db_of_one_pole(1e9), 1, delta=2e-3)

    def test_flat_response_fails(self):
        flat = [(frequency, [1 + 0j]) for frequency in decade_sweep()]
        with self.assertRaises(MeasureError):
            model_blocks.corner_frequency(flat, 10e6)

    def test_reference_outside_sweep_fails(self):
        with self.assertRaises(MeasureError):
            model_blocks.corner_frequency(one_pole(1e9), 100e3)

    def test_zero_response_fails(self):
        response = one_pole(1e9)
        response[120] = (response[120][0], [0j])
        with self.assertRaises(MeasureError):
            model_blocks.corner_frequency(response, 10e6)


def light_rows(zt=3560.0, tia_pole=1.06e9, gain=11.8, la_pole=0.96e9, responsivity=0.56):
    rows = []
    for frequency in decade_sweep():
        tia = zt * responsivity / complex(1, frequency / tia_pole)
        la  = gain / complex(1, frequency / la_pole)
        rows.append((frequency, [tia, -tia, la * tia, -la * tia]))
    return rows


class LightFigures(unittest.TestCase):

    def test_known_answer(self):
        found = model_blocks.light_figures(light_rows(), 0.56)
        self.assertAlmostEqual(found["transistor_zt_db"], 20 * math.log10(3560.0), delta=0.01)
        self.assertAlmostEqual(found["transistor_bandwidth"] / three_db_of_one_pole(1.06e9), 1, delta=2e-3)
        self.assertAlmostEqual(found["la_gain"], 11.8, delta=0.01)
        self.assertAlmostEqual(found["la_bandwidth"] / three_db_of_one_pole(0.96e9), 1, delta=2e-3)

    def test_swapped_tia_outputs_fail(self):
        rows = [(frequency, [tian, tiap, lap, lan]) for frequency, (tiap, tian, lap, lan) in light_rows()]
        with self.assertRaises(MeasureError):
            model_blocks.light_figures(rows, 0.56)

    def test_swapped_la_outputs_fail(self):
        rows = [(frequency, [tiap, tian, lan, lap]) for frequency, (tiap, tian, lap, lan) in light_rows()]
        with self.assertRaises(MeasureError):
            model_blocks.light_figures(rows, 0.56)

    def test_nan_fails(self):
        rows = light_rows()
        rows[60] = (rows[60][0], [complex("nan"), 0j, 0j, 0j])
        with self.assertRaises(MeasureError):
            model_blocks.light_figures(rows, 0.56)


# ------------------------------------------------------------------------------
# Printed values and operating points
# ------------------------------------------------------------------------------

LOG = """No. of Data Rows : 1
noise_total = 6.187911016970e-04
limit_positive = 7.614284597008e-01
limit_negative = -7.61428459676e-01
one_p = 8.132932642784e-06
one_n = 1.882912522865e-13
zero_p = 1.882912522915e-13
zero_n = 8.132932640267e-06
"""


class Printed(unittest.TestCase):

    def test_known_values(self):
        values = model_blocks.printed(LOG, model_blocks.PRINTED)
        self.assertEqual(values["noise_total"], 6.187911016970e-04)
        self.assertEqual(values["limit_negative"], -7.61428459676e-01)

    def test_missing_value_fails(self):
        with self.assertRaises(MeasureError):
            model_blocks.printed(LOG.replace("one_n = 1.882912522865e-13\n", ""), model_blocks.PRINTED)

    def test_garbled_values_fail(self):
        for garbled in ("nan", "abc", "inf", "-nan", "1.0,0.0"):
            with self.subTest(garbled=garbled), self.assertRaises(MeasureError):
                model_blocks.printed(LOG.replace("6.187911016970e-04", garbled), model_blocks.PRINTED)


class OperatingPoints(unittest.TestCase):

    def test_limit_is_the_mean_magnitude(self):
        self.assertAlmostEqual(model_blocks.limit(0.76, -0.74), 0.75)
        self.assertAlmostEqual(model_blocks.limit(0.74, -0.76), 0.75)

    def test_limit_of_wrong_sign_fails(self):
        with self.assertRaises(MeasureError):
            model_blocks.limit(-0.76, 0.76)
        with self.assertRaises(MeasureError):
            model_blocks.limit(0.76, 0.76)

    def test_injector_known_answer(self):
        current = model_blocks.injector_current(8.13e-6, 0.2e-9, 0.2e-9, 8.13e-6)
        self.assertAlmostEqual(current, 16.26e-6 - 0.4e-9, delta=1e-12)

    def test_injector_following_inverted_data_fails(self):
        with self.assertRaises(MeasureError):
            model_blocks.injector_current(0.2e-9, 8.13e-6, 8.13e-6, 0.2e-9)


# ------------------------------------------------------------------------------
# Readers and deck
# ------------------------------------------------------------------------------

def wrdata(rows):
    return "".join(" ".join(f"{frequency:.12e} {value.real:.12e} {value.imag:.12e}" for value in values) + "\n"
                   for frequency, values in rows)


class Figures(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        for name, sweep in zip(model_blocks.PORT_FILES, runs()):
            (self.folder / name).write_text(wrdata(sweep))
        (self.folder / model_blocks.LIGHT_FILE).write_text(wrdata(light_rows()))

    def test_every_figure_from_files(self):
        found = model_blocks.figures(self.folder, LOG, 0.56)
        self.assertAlmostEqual(found["feedback_resistance_p"], RAIL_P["rf"], delta=0.5)
        self.assertAlmostEqual(found["feedback_resistance_n"], RAIL_N["rf"], delta=0.5)
        self.assertAlmostEqual(found["noise_current"], 6.187911016970e-04 / 3560.0, delta=1e-10)
        self.assertAlmostEqual(found["la_limit"], 0.7614284597, delta=1e-9)
        self.assertAlmostEqual(found["injector_current"], 16.2655e-6, delta=0.001e-6)
        self.assertEqual(len(found), 2 * 7 + 7)

    def test_missing_run_fails(self):
        (self.folder / model_blocks.PORT_FILES[2]).unlink()
        with self.assertRaises(MeasureError):
            model_blocks.figures(self.folder, LOG, 0.56)

    def test_garbled_run_fails(self):
        path = self.folder / model_blocks.LIGHT_FILE
        path.write_text(path.read_text().replace("e+06", "e+0x", 1))
        with self.assertRaises(MeasureError):
            model_blocks.figures(self.folder, LOG, 0.56)


class Deck(unittest.TestCase):

    def test_rewired_front_end(self):
        text = model_blocks.deck("header.spice", "cells.spice")
        self.assertIn("xdiodep   inp 0 lightp", text)
        self.assertIn("xdioden   inn 0 lightn", text)
        self.assertIn("xinjector sensep sensen tx_data", text)
        self.assertNotIn(" dark ", text.replace("vdark     dark 0", ""))
        self.assertIn(".include header.spice", text)
        self.assertIn(".include cells.spice", text)

    def test_no_device_is_probed(self):
        self.assertNotIn("@", model_blocks.deck("header.spice", "cells.spice"))

    def test_missing_instance_fails(self):
        with self.assertRaises(MeasureError):
            model_blocks.rewired("xdiodep inp 0 dark photodiode\n", "xdioden", "xdioden inn 0 lightn photodiode")

    def test_responsivity_of_the_bench_diode(self):
        text = (ROOT / "benches" / "photodiode.spice").read_text()
        self.assertEqual(model_blocks.responsivity(text), 0.56)

    def test_missing_responsivity_fails(self):
        with self.assertRaises(MeasureError):
            model_blocks.responsivity(".param fcarrier = 2.21e9\n")
        with self.assertRaises(MeasureError):
            model_blocks.responsivity(".param responsivity = abc\n")


class ValueAt(unittest.TestCase):

    def test_grid_point_and_between(self):
        rows = [(1e6, [1 + 1j]), (100e6, [3 + 1j])]
        self.assertEqual(model_blocks.value_at(rows, 1e6), [1 + 1j])
        self.assertAlmostEqual(abs(model_blocks.value_at(rows, 10e6)[0] - (2 + 1j)), 0, places=12)

    def test_outside_fails(self):
        with self.assertRaises(MeasureError):
            model_blocks.value_at([(1e6, [1j]), (2e6, [1j])], 3e6)

    def test_not_finite_fails(self):
        with self.assertRaises(MeasureError):
            model_blocks.value_at([(1e6, [complex("nan")]), (2e6, [1j])], 1e6)


if __name__ == "__main__":
    unittest.main()
