# Design window tests

import itertools
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "window"
sys.path.insert(0, str(ROOT / "benches" / "window"))
import tank  # noqa: E402
import window  # noqa: E402

OMEGA = 2 * math.pi * 4e9


def ideal_fit(bank=None, ends=(0.30, 0.85)):
    """A lossless tank: no pair capacitance, a varactor of fixed C per um at each end, a bank of plain capacitors."""
    per_um = {0.30: 1e-15, 0.85: 2e-15}
    table = {end: {"c0": 0.0, "c1": per_um[end], "q": 1e12} for end in ends}
    bank = bank if bank is not None else {code: (7 - code) * 50e-15 for code in range(8)}
    return {
        "coil": {"Ls": 0.75e-9, "Rs": 1e-9, "CL": 20e-15, "Rp": 1e15},
        "tail": {"current": 2.5e-3, "vsat": 0.2, "vmax": 1.0},
        "pair": {"widths": np.array([10.0, 100.0]), "current": np.array([1.25e-3, 1.25e-3]),
                 "vcm": np.array([0.5, 0.5]), "vtail": np.array([0.9, 0.9]),
                 "mucox_n": 300e-6, "mucox_p": 100e-6, "lambda_n": 1e-9, "lambda_p": 1e-9,
                 "length_n": 0.13, "length_p": 0.13, "c0": 0.0, "c1": 0.0},
        "varactor": {"table": table, "high_c": 0.85, "low_c": 0.30, "ratio": 2.0},
        "rest": {"load": 40e-15, "c": dict(bank), "g": {code: 0.0 for code in bank}},
        "vdd": 1.2,
    }


TARGETS = {"f_low": 3.62e9, "f_high": 4.40e9, "fine": 0.06, "swing_min": 0.25, "gain": 3.0}


class IdealTank(unittest.TestCase):
    def test_resonance_is_closed_form(self):
        print("window test: ideal tank resonance", flush=True)
        fit = ideal_fit()
        cvmax = 0.6e-12
        wvar = tank.varactor_width(fit, cvmax)
        self.assertAlmostEqual(wvar, 300.0, places=6)
        for code, end, cv in ((0, 0.85, 0.6e-12), (7, 0.30, 0.3e-12)):
            side = cv + 20e-15 + 40e-15 + (7 - code) * 50e-15
            # Differential inductance 2 Ls against half the capacitance of one side
            expected = 1 / (2 * math.pi * math.sqrt(2 * 0.75e-9 * side / 2))
            case = tank.evaluate(fit, 50.0, cvmax, code, end)
            self.assertAlmostEqual(case["f"] / expected, 1.0, places=6)

    def test_series_resistance_lowers_resonance(self):
        print("window test: resonance of a lossy coil", flush=True)
        fit = ideal_fit()
        fit["coil"]["Rs"] = 2.0
        cvmax = 0.6e-12
        side = 0.6e-12 + 20e-15 + 40e-15 + 7 * 50e-15
        # Series R and L across C resonate where the admittance's imaginary part is zero
        expected = math.sqrt(1 / (0.75e-9 * side) - (2.0 / 0.75e-9) ** 2) / (2 * math.pi)
        case = tank.evaluate(fit, 50.0, cvmax, 0, 0.85)
        self.assertAlmostEqual(case["f"] / expected, 1.0, places=6)
        self.assertLess(case["f"], 1 / (2 * math.pi * math.sqrt(0.75e-9 * side)))

    def test_divider_load_follows_the_swing(self):
        print("window test: divider load from a driven capacitor and resistor", flush=True)
        time = np.arange(0, window.DIVIDER_STOP + 1e-15, window.DIVIDER_STEP)
        omega = 2 * math.pi * window.FREQUENCY
        amplitudes = (0.4, 0.6)
        # 25 fF and 40 uS at the low swing, 30 fF and 50 uS at the high one
        waves = np.array([amplitude * (c * omega * np.cos(omega * time) + g * np.sin(omega * time))
                          for amplitude, c, g in zip(amplitudes, (25e-15, 30e-15), (40e-6, 50e-6))])
        divider = window.divider_fit(time, waves, amplitudes)
        self.assertAlmostEqual(divider["c"][0] / 25e-15, 1.0, places=3)
        self.assertAlmostEqual(divider["g"][1] / 50e-6, 1.0, places=3)
        fit = {**ideal_fit(), "divider": divider}
        self.assertAlmostEqual(tank.divider_load(fit, 0.5)[0] / 27.5e-15, 1.0, places=3)
        with self.assertRaises(window.BenchError):
            window.divider_fit(time[:50], waves[:, :50], amplitudes)

    def test_third_harmonic_of_a_known_current(self):
        print("window test: third harmonic of the tank from the pair's current", flush=True)
        time = np.arange(0, window.SWING_CYCLES[1] / window.FREQUENCY + 1e-15, window.SWING_STEP / 4)
        omega = 2 * math.pi * window.FREQUENCY
        coil = {"Ls": 0.75e-9}
        # 2 mA at three times the drive into the pair, so 2 mA flows out of the tank's capacitance
        currents = np.array([[2e-3 * np.cos(3 * omega * time)]])
        third = window.third_harmonic_drive(time, currents, coil)[0, 0]
        susceptance = 8 / 3 / (omega * 0.75e-9)
        self.assertAlmostEqual(abs(third) / (2e-3 / susceptance), 1.0, places=3)
        self.assertAlmostEqual(np.angle(third), math.pi / 2, places=3)

    def test_frequency_lines_use_band_ends(self):
        print("window test: frequency lines on the ideal tank", flush=True)
        fit = ideal_fit()
        margins, figures = tank.lines(fit, 50.0, 0.6e-12, TARGETS)
        top = 1 / (2 * math.pi * math.sqrt(0.75e-9 * (0.3e-12 + 60e-15)))
        bottom = 1 / (2 * math.pi * math.sqrt(0.75e-9 * (0.6e-12 + 60e-15 + 350e-15)))
        self.assertAlmostEqual(figures["f_top"] / top, 1.0, places=6)
        self.assertAlmostEqual(figures["f_bottom"] / bottom, 1.0, places=6)
        self.assertAlmostEqual(margins["high"], top / 4.40e9 - 1, places=9)
        self.assertAlmostEqual(margins["low"], 1 - bottom / 3.62e9, places=9)

    def test_mucox_per_width(self):
        print("window test: muCox taken per width where the core bench gives it", flush=True)
        fit = ideal_fit()
        self.assertEqual(tank.mucox_at(fit["pair"], "n", 40.0), 300e-6)
        fit["pair"]["mucox_n_width"] = np.array([200e-6, 400e-6])
        self.assertAlmostEqual(tank.mucox_at(fit["pair"], "n", 55.0) / 300e-6, 1.0, places=9)
        self.assertAlmostEqual(tank.mucox_at(fit["pair"], "n", 100.0) / 400e-6, 1.0, places=9)
        self.assertEqual(tank.mucox_at(fit["pair"], "p", 55.0), 100e-6)

    def test_swing_and_gain(self):
        print("window test: swing and loop gain of a lossy ideal tank", flush=True)
        fit = ideal_fit()
        fit["coil"]["Rp"] = 500.0
        case = tank.evaluate(fit, 40.0, 0.6e-12, 0, 0.85)
        self.assertAlmostEqual(case["g"], 1 / 500.0, delta=1e-8)
        self.assertAlmostEqual(case["swing"] / (4 / math.pi * 2.5e-3 * 500.0), 1.0, places=5)
        gm = math.sqrt(2 * 300e-6 * 40 / 0.13 * 1.25e-3) + math.sqrt(2 * 100e-6 * 40 / 0.13 * 1.25e-3)
        self.assertAlmostEqual(case["gain"] / (gm * 500.0), 1.0, places=5)


class TankVoltageMax(unittest.TestCase):
    """The tail node follows 0.5 V plus the swing, so with 1.2 V and a 0.2 V saturation voltage the limit is 0.5 V."""

    def driven_fit(self):
        fit = ideal_fit()
        amplitudes = np.array([0.05, 0.35, 0.5, 0.65])
        fit["pair"]["swing"] = {"amplitudes": amplitudes, "widths": np.array([10.0, 100.0]),
                                "tail_peak": np.array([0.5 + amplitudes, 0.5 + amplitudes])}
        return fit

    def test_graded_against_swing(self):
        print("window test: maximum tank-voltage line below, at and above the tail's limit", flush=True)
        fit = self.driven_fit()
        for amplitude, expected in ((0.4, 0.5), (0.5, 0.0), (0.6, -0.5), (0.65, -0.75)):
            self.assertAlmostEqual(tank.tail_margin(fit, 50.0, amplitude), expected, places=9)
        self.assertAlmostEqual(tank.tank_voltage_max(fit, 50.0), 0.5, places=6)
        self.assertGreater(tank.tail_margin(fit, 50.0, 0.499), 0)
        self.assertLess(tank.tail_margin(fit, 50.0, 0.501), 0)

    def test_no_saturated_swing(self):
        print("window test: a tail out of saturation at every swing", flush=True)
        fit = self.driven_fit()
        fit["pair"]["swing"]["tail_peak"] = fit["pair"]["swing"]["tail_peak"] + 0.6
        self.assertEqual(tank.tank_voltage_max(fit, 50.0), 0.0)
        self.assertAlmostEqual(tank.tail_margin(fit, 50.0, 0.05), -0.75, places=9)

    def lossy_fit(self, amplitude, reverse):
        """Bank codes lose more toward code 0, so code 7 swings widest at this amplitude."""
        bank = {code: (7 - code) * 50e-15 for code in range(8)}
        if reverse:
            bank = dict(reversed(list(bank.items())))
        fit = ideal_fit(bank=bank, ends=(0.85, 0.30) if reverse else (0.30, 0.85))
        fit["coil"]["Rp"] = amplitude / (4 / math.pi * 2.5e-3)
        fit["rest"]["g"] = {code: (7 - code) * 2e-4 for code in bank}
        return fit

    def test_widest_swing_sets_the_line_in_both_orders(self):
        print("window test: maximum tank-voltage line takes the widest swing in both orders", flush=True)
        for amplitude, expected in ((0.4, 0.5), (0.5, 0.0), (0.6, -0.5)):
            for reverse in (False, True):
                margins, figures = tank.lines(self.lossy_fit(amplitude, reverse), 50.0, 0.6e-12, TARGETS)
                self.assertAlmostEqual(margins["vmax"], expected, places=5)
                self.assertAlmostEqual(figures["swing_max"], amplitude, places=6)

    def test_simulated_line_takes_highest_tail(self):
        print("window test: simulated tail peak, highest case in either position", flush=True)
        fit = ideal_fit()
        base = [{"started": True, "f": f, "swing": 0.45, "current": 2.5e-3, "tail_peak": 0.9} for f in (3.8e9, 3.9e9, 4.2e9, 4.1e9)]
        for position in range(4):
            figures = [dict(case) for case in base]
            figures[position]["tail_peak"] = 1.1
            margins = window.simulated_margins(figures, [3.5] * 4, fit, TARGETS, 50.0)
            self.assertAlmostEqual(margins["vmax"], -0.5, places=9)
        margins = window.simulated_margins(base, [3.5] * 4, fit, TARGETS, 50.0)
        self.assertAlmostEqual(margins["vmax"], 0.5, places=9)


class Coil(unittest.TestCase):
    def test_coil_from_file(self):
        print("window test: coil bench output of a known pi network", flush=True)
        coil = window.read_coil(CASES / "coil_ideal.txt")
        self.assertAlmostEqual(coil["Ls"] * 1e9, 0.75, places=6)
        self.assertAlmostEqual(coil["Rs"], 1.0, places=6)
        self.assertAlmostEqual(coil["CL"] * 1e15, 20.0, places=4)
        self.assertAlmostEqual(coil["Rp"], 1e4, places=1)

    def test_coil_conductance(self):
        print("window test: coil conductance of equation 17", flush=True)
        coil = {"Ls": 0.75e-9, "Rs": 1.0, "CL": 0.0, "Rp": 2000.0}
        exact = 1 / 2000.0 + (1 / complex(1.0, OMEGA * 0.75e-9)).real
        self.assertAlmostEqual(tank.coil_conductance(coil, OMEGA) / exact, 1.0, delta=0.01)

    def test_swapped_port_sign_fails(self):
        print("window test: a swapped port sign is refused", flush=True)
        series = 1 / complex(2.0, OMEGA * 1.5e-9)
        with self.assertRaises(ValueError):
            tank.coil_from_ports(OMEGA, series, series)


class WorstCases(unittest.TestCase):
    def test_picks_in_both_orders(self):
        print("window test: worst case in both orders", flush=True)
        cases = [("a", 3.0), ("b", 1.0), ("c", 2.0)]
        for order in (cases, cases[::-1]):
            self.assertEqual(tank.worst_low(order, lambda case: case[1])[0], "b")
            self.assertEqual(tank.worst_high(order, lambda case: case[1])[0], "a")

    def test_band_order_does_not_matter(self):
        print("window test: bank codes and tune ends fed in both orders", flush=True)
        forward = ideal_fit()
        bank = {code: (7 - code) * 50e-15 for code in reversed(range(8))}
        backward = ideal_fit(bank=bank, ends=(0.85, 0.30))
        forward["coil"]["Rp"] = backward["coil"]["Rp"] = 800.0
        one, _ = tank.lines(forward, 60.0, 0.5e-12, TARGETS)
        other, _ = tank.lines(backward, 60.0, 0.5e-12, TARGETS)
        for name in one:
            self.assertAlmostEqual(one[name], other[name], places=12)

    def test_varactor_ends_in_both_orders(self):
        print("window test: varactor ends in both orders", flush=True)
        widths = np.array(window.VARACTOR_WIDTHS, float)
        low, high = 1j * OMEGA * 1e-15 * widths + 1e-5, 1j * OMEGA * 2e-15 * widths + 1e-5
        for ends, columns in (((0.30, 0.85), (low, high)), ((0.85, 0.30), (high, low))):
            fit = window.varactor_fit(np.stack(columns, axis=1), ends)
            self.assertEqual(fit["high_c"], 0.85)
            self.assertEqual(fit["low_c"], 0.30)
            self.assertAlmostEqual(fit["ratio"], 2.0, places=9)

    def test_varactor_line_over_width(self):
        print("window test: varactor line and Q of a known network", flush=True)
        widths = np.array(window.VARACTOR_WIDTHS, float)[:, None]
        capacitance = 30e-15 + np.array([[1.2e-15, 3.0e-15]]) * widths
        admittance = 1j * OMEGA * capacitance + OMEGA * capacitance / 20
        fit = window.varactor_fit(admittance, (0.30, 0.85))
        self.assertAlmostEqual(fit["table"][0.85]["c1"] / 3.0e-15, 1.0, places=9)
        self.assertAlmostEqual(fit["table"][0.30]["c0"] / 30e-15, 1.0, places=6)
        self.assertAlmostEqual(fit["table"][0.85]["q"], 20.0, places=6)
        with self.assertRaises(window.BenchError):
            window.varactor_fit(admittance[::-1], (0.30, 0.85))

    def swing_currents(self, per_um, loss_per_um, ends_order):
        """Current into a linear capacitor and conductor of the given size per um under each drive."""
        time = np.arange(0, window.VARACTOR_STOP + 1e-15, 2.5e-12)
        widths = np.array(window.VARACTOR_WIDTHS, float)
        amplitudes = np.array(window.VARACTOR_AMPLITUDES, float)
        currents = np.zeros((len(widths), len(ends_order), len(amplitudes), len(time)))
        for row, width in enumerate(widths):
            for column, end in enumerate(ends_order):
                for step, amplitude in enumerate(amplitudes):
                    capacitance = per_um[end](amplitude) * width
                    conductance = loss_per_um * width
                    currents[row, column, step] = amplitude * (capacitance * OMEGA * np.cos(OMEGA * time)
                                                               + conductance * np.sin(OMEGA * time))
        return time, currents

    def test_swing_fit_of_known_branch(self):
        print("window test: driven varactor of a known capacitance per amplitude, ends in both orders", flush=True)
        per_um = {0.30: lambda amplitude: (1.0 + amplitude) * 1e-15, 0.85: lambda amplitude: (3.0 - amplitude) * 1e-15}
        for ends in ((0.30, 0.85), (0.85, 0.30)):
            time, currents = self.swing_currents(per_um, 2e-6, ends)
            fit = window.varactor_swing_fit(time, currents, ends, window.VARACTOR_AMPLITUDES)
            for end in ends:
                for amplitude, c1, g1, c0 in zip(fit[end]["amplitudes"], fit[end]["c1"], fit[end]["g1"], fit[end]["c0"]):
                    self.assertAlmostEqual(c1 / per_um[end](amplitude), 1.0, places=3)
                    self.assertAlmostEqual(g1 / 2e-6, 1.0, places=3)
                    self.assertLess(abs(c0), 1e-18)

    def test_swing_fit_too_short_fails(self):
        print("window test: a driven varactor run too short to measure", flush=True)
        per_um = {0.30: lambda amplitude: 1e-15, 0.85: lambda amplitude: 2e-15}
        time, currents = self.swing_currents(per_um, 0.0, (0.30, 0.85))
        keep = time < 2e-9
        with self.assertRaises(window.BenchError):
            window.varactor_swing_fit(time[keep], currents[..., keep], (0.30, 0.85), window.VARACTOR_AMPLITUDES)

    def test_branch_follows_the_swing(self):
        print("window test: varactor capacitance and loss taken at the running swing", flush=True)
        varactor = {"table": {0.30: {"c0": 0.0, "c1": 1e-15, "q": 10.0}},
                    "swing": {0.30: {"amplitudes": np.array([0.3, 0.5]), "c0": np.array([10e-15, 20e-15]),
                                     "c1": np.array([1e-15, 2e-15]), "g0": np.zeros(2), "g1": np.array([1e-6, 3e-6])}}}
        self.assertAlmostEqual(tank.varactor_branch(varactor, 0.30, 100.0, 0.4) / 165e-15, 1.0, places=9)
        self.assertAlmostEqual(tank.varactor_conductance(varactor, 0.30, 100.0, 0.4, 0.0, OMEGA) / 2e-4, 1.0, places=9)
        self.assertAlmostEqual(tank.varactor_branch(varactor, 0.30, 100.0, 0.9) / 220e-15, 1.0, places=9)
        del varactor["swing"]
        self.assertAlmostEqual(tank.varactor_branch(varactor, 0.30, 100.0, 0.4) / 100e-15, 1.0, places=9)
        self.assertAlmostEqual(tank.varactor_conductance(varactor, 0.30, 100.0, 0.4, 100e-15, OMEGA) / (100e-15 * OMEGA / 10), 1.0, places=9)

    def test_choose_takes_largest_least_margin(self):
        print("window test: design point choice", flush=True)
        margins = {"one": np.array([[0.1, 0.5], [0.3, -0.2]]), "two": np.array([[0.4, 0.2], [0.35, 0.9]])}
        self.assertEqual(tank.choose(margins, [1.0, 2.0], [10.0, 20.0]), (1.0, 20.0, 0.3))


class CommonPoint(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="window_test_"))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    FILES = [CASES / f"corner_{corner}.json" for corner in ("tt", "ss_hot", "ff_cold")]

    def test_corners_in_every_order(self):
        print("window test: common point of unequal corners in every order", flush=True)
        for order in itertools.permutations(self.FILES):
            point = window.choose_common([window.read_corner(path) for path in order])
            self.assertEqual((point["wn"], point["wvar"]), (40.0, 200.0))
            self.assertAlmostEqual(point["least"], 0.12, places=12)
            self.assertEqual(point["worst"]["ff_cold"], ("high", 0.12))
            self.assertEqual(point["worst"]["tt"][0], "startup")

    def test_single_corner_differs(self):
        print("window test: each corner alone picks its own point", flush=True)
        alone = {window.choose_common([window.read_corner(path)])["wn"] for path in self.FILES}
        self.assertEqual(alone, {20.0, 40.0, 60.0})

    def test_missing_corner_fails(self):
        print("window test: a missing corner file", flush=True)
        with self.assertRaises(window.BenchError):
            window.read_corner(CASES / "corner_slow.json")
        done = self.choose(self.FILES[:2] + [CASES / "corner_slow.json"])
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("wn_um", done.stdout)

    def test_garbled_corner_fails(self):
        print("window test: a garbled corner file", flush=True)
        with self.assertRaises(window.BenchError):
            window.read_corner(CASES / "corner_garbled.json")
        done = self.choose([self.FILES[0], CASES / "corner_garbled.json", self.FILES[2]])
        self.assertNotEqual(done.returncode, 0)

    def test_short_plane_fails(self):
        print("window test: a corner file whose line misses part of the plane", flush=True)
        record = json.loads(self.FILES[1].read_text())
        record["margins"]["vmin"] = record["margins"]["vmin"][:1]
        with self.assertRaises(window.BenchError):
            window.read_corner(self.write(record))

    def test_repeated_corner_fails(self):
        print("window test: a corner given twice", flush=True)
        with self.assertRaises(window.BenchError):
            window.choose_common([window.read_corner(self.FILES[0])] * 2)

    def test_choose_command(self):
        print("window test: the choice as a command", flush=True)
        done = self.choose(self.FILES[::-1])
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("wn_um = 40\n", done.stdout)
        self.assertIn("wvar_um = 200\n", done.stdout)
        self.assertIn("least_margin_pct = 12.00\n", done.stdout)

    def test_design_point(self):
        print("window test: the committed defaults", flush=True)
        vco = window.read_vco((CASES / "vco_small.spice").read_text())
        self.assertEqual(window.design_point(vco), (20.0, 40.0))

    def choose(self, paths):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "window" / "window.py"), "--choose", *map(str, paths)],
                              capture_output=True, text=True, timeout=60)

    def write(self, record):
        path = self.folder / "corner.json"
        path.write_text(json.dumps(record))
        return path


class Measurements(unittest.TestCase):
    def test_sine_waveform(self):
        print("window test: frequency, swing and current of a known sine", flush=True)
        time = np.arange(0, 10e-9, 2e-12)
        positive = 0.5 + 0.3 * np.sin(2 * math.pi * 4.0e9 * time)
        negative = 0.5 - 0.3 * np.sin(2 * math.pi * 4.0e9 * time)
        supply = np.full_like(time, -2.5e-3)
        tail = 0.9 + 0.05 * np.cos(2 * math.pi * 8.0e9 * time)
        figures = window.waveform_figures(time, positive, negative, supply, 5e-9, tail)
        self.assertAlmostEqual(figures["tail_peak"], 0.95, places=4)
        self.assertTrue(figures["started"])
        self.assertAlmostEqual(figures["f"] / 4.0e9, 1.0, places=4)
        self.assertAlmostEqual(figures["swing"], 0.3, places=3)
        self.assertAlmostEqual(figures["current"], 2.5e-3, places=9)

    def test_grid_window_holds_the_lowest_band(self):
        print("window test: the grid's measuring window reads a 2.6 GHz sine", flush=True)
        time = np.arange(0, window.TRAN_STOP + 1e-15, window.TRAN_STEP)
        positive = 0.5 + 0.3 * np.sin(2 * math.pi * 2.6e9 * time)
        negative = 1.0 - positive
        figures = window.waveform_figures(time, positive, negative, np.full_like(time, -2.5e-3), window.TRAN_SETTLED)
        self.assertTrue(figures["started"])
        self.assertAlmostEqual(figures["f"] / 2.6e9, 1.0, places=4)

    def test_flat_waveform_did_not_start(self):
        print("window test: a flat waveform has not started", flush=True)
        time = np.arange(0, 10e-9, 5e-12)
        flat = np.full_like(time, 0.5) + 1e-4 * np.sin(2 * math.pi * 4e9 * time)
        figures = window.waveform_figures(time, flat, np.full_like(time, 0.5), -np.ones_like(time) * 1e-3, 5e-9)
        self.assertFalse(figures["started"])

    def test_tank_gain(self):
        print("window test: start-up gain of a biased tank against its idle copy", flush=True)
        frequency = np.linspace(3e9, 5e9, 401)
        susceptance = 2 * math.pi * frequency * 1e-12 - 1 / (2 * math.pi * frequency * 1.6e-9)
        idle = 5e-3 + 1j * susceptance
        biased = -10e-3 + 1j * susceptance
        self.assertAlmostEqual(window.tank_gain(frequency, biased, idle), 3.0, places=6)
        self.assertEqual(window.tank_gain(frequency, biased.conjugate(), idle), 0.0)

    def test_tail_saturation(self):
        print("window test: tail saturation voltage", flush=True)
        drain = np.linspace(0, 1.2, 121)
        current = 2.5e-3 * np.minimum(1.0, (1.2 - drain) / 0.3)
        tail = window.tail_fit(drain, -current, 1.2)
        self.assertAlmostEqual(tail["current"], 2.5e-3, places=9)
        self.assertAlmostEqual(tail["vsat"], 0.285, places=6)
        self.assertAlmostEqual(tail["vmax"], 0.915, places=6)

    def test_disagreement_is_listed(self):
        print("window test: a disagreement is listed", flush=True)
        inside = {"high": 0.1, "startup": 0.2}
        line = window.compare((30, 0.31e-12), inside, {"high": 0.1, "startup": -0.1})
        self.assertEqual(line, "miss wn=30 cvmax=0.31p predicted inside, simulated misses startup")
        self.assertIsNone(window.compare((30, 0.31e-12), inside, inside))


class BadInput(unittest.TestCase):
    def test_missing_output_fails(self):
        print("window test: missing bench output", flush=True)
        with self.assertRaises(window.BenchError):
            window.read_coil(CASES / "no_such_output.txt")

    def test_garbled_output_fails(self):
        print("window test: garbled bench output", flush=True)
        with self.assertRaises(window.BenchError):
            window.read_coil(CASES / "coil_garbled.txt")

    def test_short_output_fails(self):
        print("window test: bench output with too few columns", flush=True)
        with self.assertRaises(window.BenchError):
            window.read_coil(CASES / "coil_short.txt")

    def test_output_without_header_fails(self):
        print("window test: bench output written without vector names", flush=True)
        with self.assertRaises(window.BenchError):
            window.read_coil(CASES / "coil_no_header.txt")

    def test_netlist_without_pair_fails(self):
        print("window test: a netlist without the whole pair", flush=True)
        with self.assertRaises(window.BenchError):
            window.read_vco((CASES / "vco_no_pair.spice").read_text())

    def test_script_without_bench_exits_nonzero(self):
        print("window test: the script outside a bench exits non-zero", flush=True)
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "window" / "window.py")], env=environment,
                              capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)


class Netlist(unittest.TestCase):
    def test_groups(self):
        print("window test: netlist groups", flush=True)
        vco = window.read_vco((CASES / "vco_small.spice").read_text())
        names = lambda group: sorted(item["name"] for item in group)  # noqa: E731
        self.assertEqual(names(vco["cross"]), ["Xn1", "Xn2", "Xp1", "Xp2"])
        self.assertEqual(vco["tail"], "tail")
        self.assertEqual(names(vco["bias"]), ["Xdiode", "Xtail"])
        self.assertEqual(names(vco["varactor"]), ["Xcvp", "Xrvp", "Xvarn", "Xvarp"])
        self.assertEqual(names(vco["rest"]), ["Cwirep", "Xb0p", "Xinv0n", "Xsw0"])
        self.assertEqual(window.device_length(vco["kinds"]["p"][0]), 0.13)


if __name__ == "__main__":
    unittest.main(verbosity=2)
