# Oscillator bench measurement tests

import itertools
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "vco"
sys.path.insert(0, str(ROOT / "benches"))
import drift_post  # noqa: E402
import vco_post  # noqa: E402

TUNES = vco_post.TUNES
STEPS = np.diff(TUNES)

# Local slopes in MHz/V whose window mean is exactly 600 MHz/V, 15 % off it at both ends
CURVED = (690, 600, 600, 600, 600, 510)
FLAT = (600,) * 6


def band_curve(top_hz, slopes_mhz_v):
    """Frequencies at the seven tune points of a band that starts at top_hz and falls by these slopes."""
    frequency = [top_hz]
    for slope, step in zip(slopes_mhz_v, STEPS):
        frequency.append(frequency[-1] - slope * 1e6 * step)
    return np.array(frequency)


def vco_points(tops=None, slopes=None, tail=None, settle_hz=0.0, margin=None):
    tops = tops if tops is not None else [3.70e9 + 0.05e9 * band for band in range(8)]
    slopes = slopes if slopes is not None else [FLAT] * 8
    late = np.array([band_curve(top, slope) for top, slope in zip(tops, slopes)])
    tail = tail if tail is not None else np.full((8, 7), 3.0e-3)
    margin = margin if margin is not None else np.full((8, 7), 0.07)
    return {"f_early": late - settle_hz, "f_late": late, "amplitude": np.full((8, 7), 0.5),
            "common": np.full((8, 7), 0.49), "tail": np.asarray(tail, dtype=float),
            "tail_margin": np.asarray(margin, dtype=float), "tail_least": np.asarray(margin, dtype=float) - 0.01}


def write_vco_table(path, points, drop=None, repeat=None):
    rows = []
    for band in range(8):
        for tune_index, tune in enumerate(TUNES):
            if drop == (band, tune_index):
                continue
            row = [band, tune, points["f_early"][band, tune_index], points["f_late"][band, tune_index],
                   points["amplitude"][band, tune_index], points["common"][band, tune_index],
                   points["tail"][band, tune_index], points["tail_margin"][band, tune_index],
                   points["tail_least"][band, tune_index], 1]
            rows.append(row)
            if repeat == (band, tune_index):
                rows.append(row)
    lines = [" ".join(vco_post.COLUMNS)]
    lines += [" ".join(f"{value:.10e}" for value in [index] + row) for index, row in enumerate(rows)]
    Path(path).write_text("\n".join(lines) + "\n")


class VcoFigures(unittest.TestCase):
    def test_flat_slopes_give_the_slope(self):
        print("vco test: straight tuning curves", flush=True)
        figures = vco_post.figures(vco_points())
        self.assertAlmostEqual(figures["kvco_min_mhz_v"], 600.0, places=6)
        self.assertAlmostEqual(figures["kvco_max_mhz_v"], 600.0, places=6)
        self.assertAlmostEqual(figures["kvco_spread_pct"], 0.0, places=6)

        # Each band spans 330 MHz and the next one starts 50 MHz higher
        self.assertAlmostEqual(figures["overlap_min_mhz"], 280.0, places=6)
        self.assertAlmostEqual(figures["f_low_ghz"], 3.70 - 0.33, places=9)
        self.assertAlmostEqual(figures["f_high_ghz"], 4.05, places=9)
        self.assertAlmostEqual(figures["fine_min_pct"], 0.33 / ((4.05 + 3.72) / 2) * 100, places=6)
        self.assertAlmostEqual(figures["margin_low_mhz"], 3863 - 3370, places=6)
        self.assertAlmostEqual(figures["margin_high_mhz"], 4050 - 4101, places=6)

    def test_curved_band_gives_its_spread(self):
        print("vco test: a band 15 % off its mean at both ends", flush=True)
        slopes = [FLAT] * 8
        slopes[3] = CURVED
        figures = vco_post.figures(vco_points(slopes=slopes))
        self.assertAlmostEqual(figures["kvco_spread_pct"], 15.0, places=6)
        self.assertAlmostEqual(figures["kvco_min_mhz_v"], 510.0, places=6)
        self.assertAlmostEqual(figures["kvco_max_mhz_v"], 690.0, places=6)

    def test_room_each_side_of_the_middle(self):
        print("vco test: room each side of 0.57 V", flush=True)
        points = vco_points(slopes=[CURVED] * 8)
        top = points["f_late"][7]
        # 690 x 0.09 + 600 x 0.18 MHz above the middle and 600 x 0.19 + 510 x 0.09 MHz below it,
        # the least share in the highest band
        middle = top[0] - (690 * 0.09 + 600 * 0.18) * 1e6
        self.assertAlmostEqual(middle, top[3], delta=1.0)
        figures = vco_post.figures(points)
        self.assertAlmostEqual(figures["room_below_pct"], (top[0] / middle - 1) * 100, places=6)
        self.assertAlmostEqual(figures["room_above_pct"], (1 - (middle - (600 * 0.19 + 510 * 0.09) * 1e6) / middle) * 100, places=6)
        self.assertGreater(figures["room_below_pct"], figures["room_above_pct"])

    def test_rising_curve_reads_negative_slope(self):
        print("vco test: a curve that rises with vtune", flush=True)
        slopes = [FLAT] * 8
        slopes[5] = (600, 600, -300, 600, 600, 600)
        figures = vco_post.figures(vco_points(slopes=slopes))
        self.assertAlmostEqual(figures["kvco_min_mhz_v"], -300.0, places=6)

    def test_worst_band_in_either_order(self):
        print("vco test: worst band picked in either order", flush=True)
        low = (600, 600, 600, 600, 600, 450)
        high = (750, 600, 600, 600, 600, 600)
        for first, last in ((low, high), (high, low)):
            slopes = [FLAT] * 8
            slopes[0], slopes[7] = first, last
            figures = vco_post.figures(vco_points(slopes=slopes))
            self.assertAlmostEqual(figures["kvco_min_mhz_v"], 450.0, places=6)
            self.assertAlmostEqual(figures["kvco_max_mhz_v"], 750.0, places=6)
            spread_low = abs(450 / (sum(np.multiply(low, STEPS)) / 0.55) - 1)
            spread_high = abs(750 / (sum(np.multiply(high, STEPS)) / 0.55) - 1)
            self.assertAlmostEqual(figures["kvco_spread_pct"], max(spread_low, spread_high) * 100, places=6)

    def test_spread_below_and_above_the_mean(self):
        print("vco test: spread below and above the mean", flush=True)
        below = (700, 650, 650, 650, 650, 400)
        above = (450, 560, 560, 560, 560, 780)
        for first, last in itertools.permutations((below, above)):
            slopes = [FLAT] * 8
            slopes[2], slopes[6] = first, last
            figures = vco_post.figures(vco_points(slopes=slopes))
            expected = max(max(abs(np.array(curve) / (sum(np.multiply(curve, STEPS)) / 0.55) - 1)) for curve in (below, above))
            self.assertAlmostEqual(figures["kvco_spread_pct"], expected * 100, places=6)

    def test_least_overlap_in_either_order(self):
        print("vco test: least overlap picked in either order", flush=True)
        for narrow, wide in ((1, 5), (5, 1)):
            tops = [3.70e9 + 0.05e9 * band for band in range(8)]
            for band in range(8):
                tops[band] += 0.20e9 * (band > narrow) + 0.15e9 * (band > wide)
            figures = vco_post.figures(vco_points(tops=tops))
            # 330 MHz of tuning less a 250 MHz step at the narrow pair
            self.assertAlmostEqual(figures["overlap_min_mhz"], 80.0, places=6)

    def test_tail_current_is_the_largest(self):
        print("vco test: largest tail current in either order", flush=True)
        for band, tune in ((0, 6), (7, 0)):
            tail = np.full((8, 7), 3.0e-3)
            tail[band, tune] = 3.8e-3
            tail[7 - band, 6 - tune] = 2.0e-3
            self.assertAlmostEqual(vco_post.figures(vco_points(tail=tail))["tail_ma"], 3.8, places=9)

    def test_tail_margin_is_the_least(self):
        print("vco test: least tail margin in either order", flush=True)
        for band, tune in ((0, 6), (7, 0)):
            margin = np.full((8, 7), 0.08)
            margin[band, tune] = 0.025
            margin[7 - band, 6 - tune] = 0.2
            figures = vco_post.figures(vco_points(margin=margin))
            self.assertAlmostEqual(figures["tail_margin_mv"], 25.0, places=9)
            self.assertAlmostEqual(figures["tail_margin_least_mv"], 15.0, places=9)

    def test_tail_in_triode_reads_negative(self):
        print("vco test: a tail in triode gives a negative margin", flush=True)
        margin = np.full((8, 7), 0.08)
        margin[3, 2] = -0.04
        self.assertAlmostEqual(vco_post.figures(vco_points(margin=margin))["tail_margin_mv"], -40.0, places=9)

    def test_band_that_does_not_tune_fails(self):
        print("vco test: a band that does not tune", flush=True)
        slopes = [FLAT] * 8
        slopes[4] = (-600,) * 6
        with self.assertRaises(vco_post.BenchError):
            vco_post.figures(vco_points(slopes=slopes))


class VcoSettling(unittest.TestCase):
    def test_largest_window_difference(self):
        print("vco test: two-window check", flush=True)
        points = vco_points()
        points["f_early"][2, 3] = points["f_late"][2, 3] + 0.4e6
        points["f_early"][6, 1] = points["f_late"][6, 1] - 0.55e6
        self.assertAlmostEqual(vco_post.settle(points), 0.55e6, places=3)

    def test_unsettled_point_fails(self):
        print("vco test: unsettled point", flush=True)
        for sign in (1, -1):
            points = vco_points()
            points["f_early"][5, 5] = points["f_late"][5, 5] + sign * 1.2e6
            with self.assertRaises(vco_post.BenchError):
                vco_post.settle(points)

    def test_dead_point_fails(self):
        print("vco test: point without oscillation", flush=True)
        points = vco_points()
        points["f_late"][1, 2] = 0.0
        points["f_early"][1, 2] = 0.0
        with self.assertRaises(vco_post.BenchError):
            vco_post.settle(points)


class VcoTable(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="vco_test_"))

    def tearDown(self):
        for path in self.folder.iterdir():
            path.unlink()
        self.folder.rmdir()

    def test_table_round_trip(self):
        print("vco test: points table read back", flush=True)
        points = vco_points(slopes=[CURVED] * 8, settle_hz=0.2e6)
        path = self.folder / vco_post.POINTS_FILE
        write_vco_table(path, points)
        read = vco_post.read_points(path)
        for name in ("f_early", "f_late", "tail", "tail_margin", "tail_least"):
            np.testing.assert_allclose(read[name], points[name], rtol=1e-9)

    def test_missing_point_fails(self):
        print("vco test: missing point", flush=True)
        path = self.folder / vco_post.POINTS_FILE
        write_vco_table(path, vco_points(), drop=(3, 4))
        with self.assertRaises(vco_post.BenchError):
            vco_post.read_points(path)

    def test_repeated_point_fails(self):
        print("vco test: point given twice", flush=True)
        path = self.folder / vco_post.POINTS_FILE
        write_vco_table(path, vco_points(), repeat=(0, 0))
        with self.assertRaises(vco_post.BenchError):
            vco_post.read_points(path)

    def test_missing_file_fails(self):
        print("vco test: missing table", flush=True)
        with self.assertRaises(vco_post.BenchError):
            vco_post.read_points(self.folder / "none.txt")

    def test_garbled_cases_fail(self):
        print("vco test: garbled tables", flush=True)
        for case in ("points_garbled.txt", "points_no_header.txt", "points_short_row.txt", "points_foreign_tune.txt"):
            with self.subTest(case=case), self.assertRaises(vco_post.BenchError):
                vco_post.read_points(CASES / case)

    def test_script_exits_nonzero(self):
        print("vco test: post script fails on a garbled table", flush=True)
        (self.folder / vco_post.POINTS_FILE).write_text((CASES / "points_garbled.txt").read_text())
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder))
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "vco_post.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)
        environment.pop("SIGNOFF_DIR")
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "vco_post.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_script_prints_figures(self):
        print("vco test: post script prints the figures", flush=True)
        write_vco_table(self.folder / vco_post.POINTS_FILE, vco_points())
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder))
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "vco_post.py")], env=environment,
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        self.assertAlmostEqual(float(values["kvco_min_mhz_v"]), 600.0, places=3)
        self.assertAlmostEqual(float(values["settle_max_mhz"]), 0.0, places=9)
        self.assertAlmostEqual(float(values["tail_margin_mv"]), 70.0, places=3)

    def test_tuning_sweep_gives_no_figures(self):
        print("vco test: a 12-point tuning sweep prints no figures", flush=True)
        tunes = [0.30 + 0.05 * step for step in range(12)]
        lines = [" ".join(vco_post.COLUMNS)]
        for band in range(8):
            for tune in tunes:
                row = [len(lines) - 1, band, tune, 4e9, 4e9, 0.5, 0.5, 3e-3, 0.07, 0.06, 1]
                lines.append(" ".join(f"{value:.10e}" for value in row))
        (self.folder / vco_post.POINTS_FILE).write_text("\n".join(lines) + "\n")
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder))
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "vco_post.py")], env=environment,
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertNotIn(" = ", done.stdout)
        self.assertIn("tuning sweep of 12", done.stdout)


def drift_table(cold, hot):
    return np.array([cold, hot], dtype=float)


def flat_bands(tops, slope_hz_v=600e6):
    """Frequencies [band, tune] at 0.30, 0.57 and 0.85 V of straight bands starting at tops."""
    tops = np.asarray(tops, dtype=float)
    offsets = np.array(drift_post.TUNES) - 0.30
    return tops[:, None] - slope_hz_v * offsets[None, :]


class DriftPick(unittest.TestCase):
    def test_nearest_band(self):
        print("drift test: calibration picks the nearest band", flush=True)
        middle = [3.90e9, 3.95e9, 4.00e9, 4.05e9]
        self.assertEqual(drift_post.pick_band(middle, 3.96e9), 1)
        self.assertEqual(drift_post.pick_band(middle, 3.99e9), 2)
        self.assertEqual(drift_post.pick_band(middle[::-1], 3.96e9), 2)

    def test_tie_takes_the_lower_band(self):
        print("drift test: a tie takes the lower band", flush=True)
        self.assertEqual(drift_post.pick_band([3.90e9, 3.95e9, 4.00e9], 3.975e9), 1)
        self.assertEqual(drift_post.pick_band([4.00e9, 3.95e9, 3.90e9], 3.975e9), 0)


class DriftRoom(unittest.TestCase):
    @staticmethod
    def one_band_near_centre():
        """Bands 10 % apart, band 3 centred on the spread with 2 % room above it and 3 % below."""
        centre = 2 * 150e6 * 13.0 * (1 - 0.0025)
        cold = np.array([[centre * (1 + shift)] * 3 for shift in np.arange(-0.3, 0.45, 0.1)])
        cold[3] = (centre * (1.0025 + 0.02), centre, centre * (0.9975 - 0.03))
        return cold

    def test_known_room(self):
        print("drift test: room of a single ratio", flush=True)
        cold = self.one_band_near_centre()
        least, ratio, _, side = drift_post.room(drift_table(cold, cold), ratios=[13.0])
        self.assertAlmostEqual(least, 2.0, places=9)
        self.assertEqual((ratio, side), (13.0, 1))
        # Heating by -0.5 % leaves 1.0225 x 0.995 - 1.0025 of the centre above the spread
        least, _, calibrated, side = drift_post.room(drift_table(cold, cold * 0.995), ratios=[13.0])
        self.assertAlmostEqual(least, (1.0225 * 0.995 - 1.0025) * 100, places=9)
        self.assertEqual((calibrated, side), (0, 1))
        # Heating by +1.5 % leaves 0.9975 - 0.9675 x 1.015 below it
        least, _, calibrated, side = drift_post.room(drift_table(cold, cold * 1.015), ratios=[13.0])
        self.assertAlmostEqual(least, (0.9975 - 0.9675 * 1.015) * 100, places=9)
        self.assertEqual((calibrated, side), (0, -1))

    def test_direction_in_either_order(self):
        print("drift test: worst direction in either order", flush=True)
        cold = self.one_band_near_centre()
        for scale in (0.995, 1.015):
            forward = drift_post.room(drift_table(cold, cold * scale), ratios=[13.0])
            backward = drift_post.room(drift_table(cold * scale, cold), ratios=[13.0])
            self.assertAlmostEqual(forward[0], backward[0], places=9)
            self.assertEqual(backward[2], 1 - forward[2])
            self.assertEqual(backward[3], forward[3])

    def test_worst_ratio_in_either_order(self):
        print("drift test: worst ratio in either order", flush=True)
        tops = [3.80e9 + 0.08e9 * band for band in range(8)]
        cold = flat_bands(tops)
        hot = cold * (1 - 0.004)
        forward = drift_post.room(drift_table(cold, hot), ratios=[12.94, 13.30, 13.67])
        backward = drift_post.room(drift_table(cold, hot), ratios=[13.67, 13.30, 12.94])
        self.assertEqual(forward[:2], backward[:2])
        single = min(drift_post.room(drift_table(cold, hot), ratios=[ratio])[0] for ratio in (12.94, 13.30, 13.67))
        self.assertAlmostEqual(forward[0], single, places=9)


class DriftShifts(unittest.TestCase):
    def test_known_shift(self):
        print("drift test: shift and gain shift", flush=True)
        cold = flat_bands([3.80e9 + 0.08e9 * band for band in range(8)])
        hot = flat_bands([3.80e9 + 0.08e9 * band for band in range(8)], slope_hz_v=660e6)
        hot = hot + 0.0
        shift, gain_shift = drift_post.shifts(drift_table(cold, hot))
        np.testing.assert_allclose(gain_shift, 10.0, rtol=1e-9)
        self.assertAlmostEqual(shift[0, 0], 0.0, places=9)
        self.assertLess(shift[0, 2], 0.0)
        self.assertAlmostEqual(shift[0, 2], ((3.80e9 - 660e6 * 0.55) / (3.80e9 - 600e6 * 0.55) - 1) * 100, places=9)


class DriftTable(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="drift_test_"))

    def tearDown(self):
        for path in self.folder.iterdir():
            path.unlink()
        self.folder.rmdir()

    def write(self, frequency, temperatures=drift_post.TEMPERATURES, drop=None):
        lines = [" ".join(drift_post.COLUMNS)]
        index = 0
        for t, temperature in enumerate(temperatures):
            for band in range(8):
                for k, tune in enumerate(drift_post.TUNES):
                    if drop == (t, band, k):
                        continue
                    value = frequency[t, band, k]
                    lines.append(" ".join(f"{x:.10e}" for x in (index, temperature, band, tune, value, value, 1)))
                    index += 1
        path = self.folder / drift_post.POINTS_FILE
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_table_round_trip(self):
        print("drift test: points table read back", flush=True)
        cold = flat_bands([3.80e9 + 0.08e9 * band for band in range(8)])
        frequency = drift_table(cold, cold * 0.99)
        read = drift_post.read_points(self.write(frequency))
        np.testing.assert_allclose(read["f_late"], frequency, rtol=1e-9)

    def test_missing_temperature_fails(self):
        print("drift test: a temperature missing", flush=True)
        cold = flat_bands([3.80e9 + 0.08e9 * band for band in range(8)])
        with self.assertRaises(vco_post.BenchError):
            drift_post.read_points(self.write(drift_table(cold, cold), temperatures=(-40.0, 27.0)))

    def test_missing_point_fails(self):
        print("drift test: a point missing", flush=True)
        cold = flat_bands([3.80e9 + 0.08e9 * band for band in range(8)])
        with self.assertRaises(vco_post.BenchError):
            drift_post.read_points(self.write(drift_table(cold, cold), drop=(1, 7, 2)))

    def test_garbled_case_fails(self):
        print("drift test: garbled table", flush=True)
        with self.assertRaises(vco_post.BenchError):
            drift_post.read_points(CASES / "drift_garbled.txt")

    def test_script_exits_nonzero(self):
        print("drift test: post script fails without its table", flush=True)
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder))
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "drift_post.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)


if __name__ == "__main__":
    unittest.main()
