"""Waveform measurement tests"""

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "measure")


class Crossings(unittest.TestCase):
    def test_sine_frequency(self):
        print("measure: 2.000 GHz sine gives its frequency")
        time = np.linspace(0, 10e-9, 20001)
        wave = 0.6 + 0.5 * np.sin(2 * np.pi * 2.0e9 * time)
        edges = measure.crossings(time, wave, 0.6)
        self.assertAlmostEqual(measure.mean_frequency(edges) / 1e9, 2.0, places=5)

    def test_rising_and_falling_differ(self):
        print("measure: rising and falling edges of a 30 % pulse train")
        time = np.linspace(0, 10e-9, 10001)
        wave = ((time * 1e9) % 1.0 < 0.3).astype(float)
        rising = measure.crossings(time, wave, 0.5, rising=True)
        falling = measure.crossings(time, wave, 0.5, rising=False)
        following = falling[np.searchsorted(falling, rising[:-1])]
        high = np.mean(following - rising[:-1])
        self.assertAlmostEqual(high * 1e9, 0.3, places=2)

    def test_too_few_edges(self):
        print("measure: one edge gives no frequency")
        with self.assertRaises(measure.MeasureError):
            measure.mean_frequency([1e-9])


class Counts(unittest.TestCase):
    def test_counts_follow_ratio(self):
        print("measure: clock edges per divider period follow 13, 14, 12")
        clock = np.arange(0, 60) * 0.5e-9
        divider = clock[[2, 15, 29, 41]] + 0.1e-9
        self.assertEqual(list(measure.cycle_counts(clock, divider)), [13, 14, 12])


class Power(unittest.TestCase):
    def test_uneven_steps(self):
        print("measure: mean power over uneven time steps")
        time = np.array([0.0, 1e-9, 1.5e-9, 4e-9])
        current = np.array([1e-3, 1e-3, 3e-3, 3e-3])
        power = measure.mean_power(time, current, 1.2, 0.0, 4e-9)
        expected = 1.2 * (1e-3 * 1e-9 + 2e-3 * 0.5e-9 + 3e-3 * 2.5e-9) / 4e-9
        self.assertAlmostEqual(power, expected, places=12)

    def test_window_outside(self):
        print("measure: a window past the run fails")
        with self.assertRaises(measure.MeasureError):
            measure.mean_power([0, 1e-9], [1e-3, 1e-3], 1.2, 0.0, 2e-9)


class Files(unittest.TestCase):
    def test_good_file(self):
        print("measure: reads a wrdata file")
        data = measure.read_wrdata(os.path.join(CASES, "good.txt"), ["v(vtune)"])
        self.assertEqual(len(data["time"]), 3)
        self.assertAlmostEqual(data["v(vtune)"][-1], 0.61)

    def test_missing_file(self):
        print("measure: a missing file fails")
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(os.path.join(CASES, "absent.txt"), ["v(vtune)"])

    def test_garbled_file(self):
        print("measure: a garbled file fails")
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(os.path.join(CASES, "garbled.txt"), ["v(vtune)"])

    def test_missing_column(self):
        print("measure: a missing column fails")
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(os.path.join(CASES, "good.txt"), ["v(ref)"])

    def test_empty_file(self):
        print("measure: an empty file fails")
        with tempfile.NamedTemporaryFile("w", suffix=".txt") as handle:
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(handle.name, ["v(vtune)"])


if __name__ == "__main__":
    unittest.main(verbosity=1)
