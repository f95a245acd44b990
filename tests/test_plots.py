"""Datasheet plot tests"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import plots  # noqa: E402
from measure import MeasureError  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import simulator_outputs  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")


class PhaseNoise(unittest.TestCase):
    def test_table(self):
        print("plots: corner, clock and sources from a phase noise table")
        corner, clock, f, spectra = plots.phase_noise_spectra(os.path.join(CASES, "phase_noise.txt"))
        self.assertEqual((corner, clock), ("tt", 2.0))
        self.assertEqual(list(spectra), ["pump", "oscillator", "reference", "total"])
        self.assertEqual(len(f), 12)
        self.assertAlmostEqual(spectra["reference"][0], -107.5)

    def test_plot(self):
        print("plots: the phase-noise kind draws a PNG")
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "phase_noise.png")
            status = plots.main(["phase-noise", os.path.join(CASES, "phase_noise.txt"), output])
            self.assertEqual(status, 0)
            with open(output, "rb") as handle:
                self.assertEqual(handle.read(8), b"\x89PNG\r\n\x1a\n")

    def test_garbled(self):
        print("plots: a phase noise table with a value that is not finite fails")
        with self.assertRaises(MeasureError):
            plots.phase_noise_spectra(os.path.join(CASES, "phase_noise_garbled.txt"))
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "phase_noise.png")
            self.assertEqual(plots.main(["phase-noise", os.path.join(CASES, "phase_noise_garbled.txt"), output]), 1)
            self.assertFalse(os.path.exists(output))

    def test_other_table(self):
        print("plots: a table that is not from noise.py fails")
        with tempfile.TemporaryDirectory() as folder:
            rawfile = simulator_outputs.write(folder, "spectrum.raw", simulator_outputs.spectrum())
            with self.assertRaises(MeasureError):
                plots.phase_noise_spectra(rawfile)


if __name__ == "__main__":
    unittest.main()
