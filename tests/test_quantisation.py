"""Long-record quantisation tests"""

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import filter as loop_filter  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import quantisation  # noqa: E402

FREF = quantisation.REF_FREQUENCY
FCORE = 2e9


def white_record(cycles, seed=7):
    """Divide values of a MASH 1-1 with white quantisation, x + (1 - z^-1)^2 e, e uniform over a period, and
    the words that difference 16 e truncated, as the modulator's do."""
    e = np.random.default_rng(seed).uniform(0.0, 1.0, cycles + 2)
    levels = np.floor(16 * e)
    return 13 + 1 / 3 + e[2:] - 2 * e[1:-1] + e[:-2], levels[2:] - levels[1:-1]


def white_error(cycles, clock, seed=7):
    """Time error of a white record through a matched pump with no cancellation, as the bench forms it."""
    divides, words = white_record(cycles, seed)
    return quantisation.loop_error(divides, words, clock)


def white_jitter(fclock, rate=FREF, band=quantisation.BAND):
    """Closed form of white MASH 1-1 quantisation with no loop in band (s rms).

    The divider's error (1 - z^-1) e, e uniform over one clock period, has the one-sided density
    (2 / 12) / rate * 4 sin^2(pi f / rate) / fclock^2, whose integral is taken exactly.
    """
    def integral(f):
        return f / 2 - rate / (4 * np.pi) * np.sin(2 * np.pi * f / rate)

    return float(np.sqrt((8 / 12) / rate * (integral(band[1]) - integral(band[0]))) / fclock)


def everywhere(f):
    return np.ones(len(f))


def brick_wall(corner):
    return lambda f: (np.asarray(f) <= corner).astype(float)


class WhiteQuantisation(unittest.TestCase):
    def test_open_band(self):
        print("quantisation: white MASH 1-1 with no loop against its closed-form integral")
        error = white_error(1 << 18, FCORE)
        figure = quantisation.band_rms(error, everywhere)
        self.assertAlmostEqual(figure / white_jitter(FCORE), 1.0, delta=0.03)

    def test_known_loop(self):
        print("quantisation: white MASH 1-1 through a 1.5 MHz brick-wall loop against its closed form")
        error = white_error(1 << 18, FCORE, seed=11)
        figure = quantisation.band_rms(error, brick_wall(1.5e6))
        expected = white_jitter(FCORE, band=(quantisation.BAND[0], 1.5e6))
        self.assertAlmostEqual(figure / expected, 1.0, delta=0.03)

    def test_cancelled_record(self):
        print("quantisation: the words at the DAC's full gain take a white record's error down by more than ten")
        divides, words = white_record(1 << 17, seed=9)
        whole = quantisation.band_rms(quantisation.loop_error(divides, words, FCORE), everywhere)
        left = quantisation.band_rms(quantisation.loop_error(divides, words, FCORE, dac_gain=1.0), everywhere)
        self.assertLess(left, whole / 10)

    def test_clock_scales(self):
        print("quantisation: the figure follows the clock that the divider counts")
        error = white_error(1 << 17, FCORE)
        slower = white_error(1 << 17, FCORE / 2)
        ratio = quantisation.band_rms(slower, everywhere) / quantisation.band_rms(error, everywhere)
        self.assertAlmostEqual(ratio, 2.0, places=6)

    def test_closed_form_value(self):
        print("quantisation: the closed form over the whole band is one sixth of a period squared")
        whole = white_jitter(FCORE, band=(0.0, FREF / 2))
        self.assertAlmostEqual(whole * FCORE, np.sqrt(1 / 6), places=9)

    def test_linear_estimate_agrees(self):
        print("quantisation: the record through a loop agrees with the filter script's linear estimate")
        values = (5.67e3, 60e-12, 0.3e-12, 1.96e3, 4e-12)

        def response(f):
            g = loop_filter.open_loop(f, loop_filter.impedances(f, *values)[1])
            return np.abs(g / (1 + g)) ** 2

        error = white_error(1 << 18, FCORE, seed=3)
        figure = quantisation.band_rms(error, response)
        f = np.logspace(4, np.log10(30e6), 4000)
        g = loop_filter.open_loop(f, loop_filter.impedances(f, *values)[1])
        linear = loop_filter.integrate(f, loop_filter.mash_density(f, g))
        self.assertAlmostEqual(figure / linear, 1.0, delta=0.04)


class Windows(unittest.TestCase):
    def setUp(self):
        quiet = white_error(300_000, FCORE, seed=5) * 0.25
        loud = white_error(300_000, FCORE, seed=6)
        self.pieces = (quiet, loud)

    def test_both_orders(self):
        print("quantisation: a quiet and a loud half give the same least and worst windows in both orders")
        quiet, loud = self.pieces
        first = quantisation.record_jitter(np.concatenate((quiet, loud)), everywhere)
        second = quantisation.record_jitter(np.concatenate((loud, quiet)), everywhere)
        self.assertEqual(len(first["windows"]), 4)
        self.assertAlmostEqual(first["worst"] / first["least"], second["worst"] / second["least"], delta=0.02)
        self.assertGreater(first["worst"] / first["least"], 3.5)
        self.assertLess(first["windows"][0], first["windows"][-1])
        self.assertGreater(second["windows"][0], second["windows"][-1])
        self.assertTrue(first["least"] <= first["whole"] <= first["worst"])

    def test_worst_end_both_orders(self):
        print("quantisation: the worse end of the gain range is picked in both orders")
        self.assertEqual(model_bench.worst_end({"low": (0.5, 1.2), "high": (1.3, 3.1)}), "high")
        self.assertEqual(model_bench.worst_end({"high": (1.3, 0.9), "low": (0.5, 2.4)}), "low")

    def test_no_window(self):
        print("quantisation: a record shorter than one window fails")
        with self.assertRaises(measure.MeasureError):
            quantisation.record_jitter(self.pieces[0][:100_000], everywhere)


class Garbled(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "record.bin")

    def write(self, values, words=None):
        words = np.zeros(len(values)) if words is None else words
        np.column_stack((values, words)).astype(np.int8).tofile(self.path)

    def test_missing(self):
        print("quantisation: a missing record fails")
        with self.assertRaises(measure.MeasureError):
            quantisation.read_record(self.path, 1000, 40 / 3)

    def test_short(self):
        print("quantisation: a record shorter than asked for fails")
        self.write(np.full(999, 13))
        with self.assertRaises(measure.MeasureError):
            quantisation.read_record(self.path, 1000, 13.0)

    def test_out_of_range(self):
        print("quantisation: a divide value outside 8 to 15 fails")
        values = np.full(1000, 13)
        values[500] = 16
        self.write(values)
        with self.assertRaises(measure.MeasureError):
            quantisation.read_record(self.path, 1000, 13.0)

    def test_wrong_mean(self):
        print("quantisation: a record whose mean is not its word fails")
        self.write(np.full(3000, 13))
        with self.assertRaises(measure.MeasureError):
            quantisation.read_record(self.path, 3000, 40 / 3)

    def test_word_out_of_range(self):
        print("quantisation: a word outside -15 to +15 fails")
        words = np.zeros(3000)
        words[10] = -16
        self.write(np.tile([13, 13, 14], 1000), words)
        with self.assertRaises(measure.MeasureError):
            quantisation.read_record(self.path, 3000, 40 / 3)

    def test_odd_length(self):
        print("quantisation: a record cut inside a cycle fails")
        self.write(np.tile([13, 13, 14], 1000))
        with open(self.path, "ab") as handle:
            handle.write(b"\x0d")
        with self.assertRaises(measure.MeasureError):
            quantisation.read_record(self.path, 3000, 40 / 3)

    def test_right_record(self):
        print("quantisation: a record of the right length, range and mean is read, each word one cycle on")
        words = np.tile([1, 2, 3], 1000)
        self.write(np.tile([13, 13, 14], 1000), words)
        values, aligned = quantisation.read_record(self.path, 3000, 40 / 3)
        self.assertEqual(len(values), 2999)
        self.assertTrue(np.array_equal(aligned, words[1:]))

    def test_not_finite(self):
        print("quantisation: a divide sequence with a NaN fails")
        divides, words = white_record(1000)
        divides[500] = np.nan
        with self.assertRaises(measure.MeasureError):
            quantisation.loop_error(divides, words, FCORE)

    def test_too_short_for_band(self):
        print("quantisation: a record that cannot resolve 10 kHz fails")
        with self.assertRaises(measure.MeasureError):
            quantisation.band_rms(np.zeros(20_000), everywhere)

    def test_bad_response(self):
        print("quantisation: a response that is not a finite power gain fails")
        error = white_error(1 << 17, FCORE)
        with self.assertRaises(measure.MeasureError):
            quantisation.band_rms(error, lambda f: -np.ones(len(f)))
        with self.assertRaises(measure.MeasureError):
            quantisation.band_rms(error, lambda f: np.full(len(f), np.nan))


def modulated(cycles, seed=2):
    """Divide values of an ideal MASH 1-1 and the words of its second accumulator's top four bits."""
    rng = np.random.default_rng(seed)
    acc2 = rng.integers(0, 1 << 24, cycles + 1)
    levels = acc2 >> 20
    divides = 13 + np.diff(np.concatenate(([0], -np.diff(acc2) / (1 << 24))))
    words = -np.diff(levels)
    return divides, words


class PhaseError(unittest.TestCase):
    def test_words_follow(self):
        print("quantisation: words within a step of 16 times the phase error are taken")
        divides, words = modulated(20_000)
        error = quantisation.phase_error(divides, words)
        self.assertLess(np.max(np.abs(16 * error - words)[16:]), 1.0)

    def test_words_one_cycle_off(self):
        print("quantisation: words one cycle off their divide values fail")
        divides, words = modulated(20_000)
        with self.assertRaises(measure.MeasureError):
            quantisation.phase_error(divides[1:], words[:-1])

    def test_lengths_differ(self):
        print("quantisation: divide values and words of different lengths fail")
        divides, words = modulated(2_000)
        with self.assertRaises(measure.MeasureError):
            quantisation.phase_error(divides, words[:-1])


class PumpFold(unittest.TestCase):
    def test_matched_pump(self):
        print("quantisation: a matched pump passes the phase error less its mean")
        error = np.sin(np.arange(1000) * 0.3)
        referred = quantisation.pump_referred(error)
        self.assertTrue(np.allclose(referred, error - np.mean(error), atol=1e-9))

    def test_mean_charge_zero(self):
        print("quantisation: the static phase leaves no mean charge, in both orders of the currents")
        error = np.random.default_rng(4).uniform(-1, 1, 5000)
        for up_down in (1.04, 1 / 1.04):
            referred = quantisation.pump_referred(error, up_down=up_down, reset=0.8)
            self.assertAlmostEqual(float(np.mean(referred)), 0.0, places=9)

    def test_fold_of_a_known_error(self):
        print("quantisation: a 4 % stronger source folds a +-1 square into its own fold")
        error = np.tile([1.0, -1.0], 500)
        referred = quantisation.pump_referred(error, up_down=1.04)
        sink, source = 2 / 2.04, 2 * 1.04 / 2.04
        offset = (source - sink) / (sink + source)
        expected = np.where(error + offset > 0, sink, source) * (error + offset)
        self.assertTrue(np.allclose(referred, expected, atol=1e-9))

    def test_cancellation(self):
        print("quantisation: words at full gain leave a sixteenth of the error, at the wrong sign twice it")
        divides, words = modulated(50_000)
        error = quantisation.phase_error(divides, words)
        whole = np.std(quantisation.pump_referred(error))
        left = np.std(quantisation.pump_referred(error, dac_gain=1.0, words=words))
        wrong = np.std(quantisation.pump_referred(error, dac_gain=-1.0, words=words))
        self.assertLess(left, whole / 10)
        self.assertAlmostEqual(wrong / whole, 2.0, delta=0.05)


class Recorder(unittest.TestCase):
    def test_matches_copy(self):
        print("quantisation: the build's record of rtl/mash2.sv equals the filter script's copy at three ratios")
        program = os.path.join(quantisation.spice.ROOT, quantisation.BUILT_RECORDER)
        self.assertTrue(os.path.isfile(program), f"{program} is missing; run the build first")
        folder = tempfile.mkdtemp()
        for ratio in (12.94, 40 / 3, 13.67):
            integer, fraction = quantisation.word_parts(ratio)
            record, words = quantisation.modulator_record(program, folder, ratio, cycles=4001)
            copy = loop_filter.modulator(fraction, integer, 4000)
            self.assertTrue(np.array_equal(record[1:], copy[:-1]), f"the record differs at {ratio}")
            quantisation.phase_error(record, words)


if __name__ == "__main__":
    unittest.main()
