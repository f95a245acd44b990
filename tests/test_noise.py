"""Noise budget and loop filter tests"""

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import filter as loop_filter  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import simulator_outputs  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")
BOLTZMANN_T = 1.380649e-23 * 300.0


class Integration(unittest.TestCase):
    def test_resistor_through_rc(self):
        print("noise: 4kTR through an RC integrates to kT/C")
        resistance, capacitance = 10e3, 1e-12
        corner = 1 / (2 * np.pi * resistance * capacitance)
        f = np.logspace(0, np.log10(corner) + 5, 20000)
        density = 4 * BOLTZMANN_T * resistance / (1 + (f / corner) ** 2)
        rms = loop_filter.integrate(f, density, band=(f[0], f[-1]))
        self.assertAlmostEqual(rms / np.sqrt(BOLTZMANN_T / capacitance), 1.0, delta=0.01)

    def test_white_band(self):
        print("noise: white time density over 10 kHz-30 MHz")
        f = np.logspace(4, np.log10(30e6), 300)
        density = np.full(len(f), 1e-31)
        expected = np.sqrt(1e-31 * (30e6 - 1e4))
        self.assertAlmostEqual(loop_filter.integrate(f, density) / expected, 1.0, places=4)

    def test_band_outside_grid(self):
        print("noise: a band that misses the grid fails")
        with self.assertRaises(ValueError):
            loop_filter.integrate(np.array([1e3, 2e3]), np.array([1.0, 1.0]))

    def test_reference_corners(self):
        print("noise: reference at 10 kHz and far out")
        at = noise.reference_density(np.array([1e4, 1e9]))
        self.assertAlmostEqual(10 * np.log10(at[0] / 2), -130.0, places=6)
        self.assertAlmostEqual(10 * np.log10(at[1] / 2), -150.0, delta=0.01)


class Modulator(unittest.TestCase):
    def test_white_quantisation_total(self):
        print("noise: MASH 1-1 phase error over the whole band is one sixth of a cycle squared")
        f = np.linspace(1.0, loop_filter.FREF / 2, 200001)
        closed = np.full(len(f), 1e12, dtype=complex)
        density = loop_filter.mash_density(f, closed)
        rms = loop_filter.integrate(f, density, band=(f[0], f[-1]))
        self.assertAlmostEqual(rms * loop_filter.FCORE, np.sqrt(1 / 6), delta=0.002)

    def test_sinusoidal_deviation(self):
        print("noise: a 3 MHz sine of 2 ps reads 1.414 ps, a 50 MHz one reads nothing")
        n = np.arange(1 << 15)
        inside = 2e-12 * np.sin(2 * np.pi * 3e6 * n / loop_filter.FREF)
        outside = 2e-12 * np.sin(2 * np.pi * 50e6 * n / loop_filter.FREF)
        self.assertAlmostEqual(loop_filter.deviation_jitter(inside, skip=0) / 1e-12, np.sqrt(2), delta=0.03)
        self.assertLess(loop_filter.deviation_jitter(outside, skip=0), 0.02e-12)

    def test_time_domain_matches_linear(self):
        print("noise: time-domain loop follows G / (1 + G) of the linear loop at 1.5 MHz")
        values = (5.78e3, 60e-12, 0.6e-12, 3.83e3, 4e-12)
        n = np.arange(6000)
        modulation = 5e-12 * np.sin(2 * np.pi * 1.5e6 * n / loop_filter.FREF)
        deviation = loop_filter.simulate_loop(np.full(len(n), 13), values, reference=modulation)
        tone = np.exp(-2j * np.pi * 1.5e6 * n[2000:] / loop_filter.FREF)
        measured = abs(np.sum(deviation[2000:] * tone)) / abs(np.sum(modulation[2000:] * tone))
        f = np.array([1.5e6])
        g = loop_filter.open_loop(f, loop_filter.impedances(f, *values)[1], delay=0.0)
        self.assertAlmostEqual(20 * np.log10(measured), 20 * np.log10(abs(g / (1 + g))[0]), delta=0.15)

    def test_copy_holds_the_word(self):
        print("noise: the modulator copy averages to its word and stays within -1..+2")
        fraction = int(0.94 * (1 << loop_filter.FRACTION_BITS))
        divides = loop_filter.modulator(fraction, 12, 20000)
        self.assertAlmostEqual(np.mean(divides[10:]), 12 + fraction / (1 << 24), places=3)
        self.assertEqual((divides.min(), divides.max()), (11, 14))


class Loop(unittest.TestCase):
    def test_single_pole_crossover(self):
        print("noise: G = K / s crosses at K / 2 pi with 90 degrees of margin")
        f = np.logspace(4, 8, 4001)
        g = 2 * np.pi * 1.5e6 / (2j * np.pi * f)
        fc, pm, peaking = loop_filter.loop_figures(f, g)
        self.assertAlmostEqual(fc / 1.5e6, 1.0, places=3)
        self.assertAlmostEqual(pm, 90.0, places=2)
        self.assertAlmostEqual(peaking, 0.0, places=3)

    def test_no_crossing(self):
        print("noise: an open loop that never crosses unity fails")
        f = np.logspace(4, 8, 100)
        with self.assertRaises(ValueError):
            loop_filter.loop_figures(f, np.full(len(f), 10.0))


class Output(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def rawfile(self, kind="whole"):
        return simulator_outputs.write(self.folder.name, f"spectrum_{kind}.raw", simulator_outputs.spectrum(kind))

    def test_spectrum(self):
        print("noise: device totals and flicker parts from a rawfile")
        f, total, devices, flicker = noise.device_spectra(self.rawfile())
        self.assertEqual(sorted(devices), ["xcp.xmn3", "xlpf.xr1"])
        self.assertAlmostEqual(devices["xlpf.xr1"][1] / 4e-18, 1.0, places=9)
        self.assertAlmostEqual(flicker["xcp.xmn3"][0] / 16e-18, 1.0, places=9)
        self.assertAlmostEqual(total[2] / (4e-18 + 9e-18 + 16e-22), 1.0, places=9)
        groups = noise.grouped(devices, {"filter": ("xlpf.",), "pump": ("xcp.",)})
        self.assertAlmostEqual(groups["pump"][0] / (25e-18), 1.0, places=9)

    def test_garbled(self):
        print("noise: a garbled rawfile fails")
        with self.assertRaises(measure.MeasureError):
            noise.device_spectra(self.rawfile("garbled"))

    def test_short(self):
        print("noise: a rawfile cut short fails")
        with self.assertRaises(measure.MeasureError):
            noise.device_spectra(self.rawfile("short"))

    def test_missing(self):
        print("noise: a missing rawfile fails")
        with self.assertRaises(measure.MeasureError):
            noise.device_spectra(os.path.join(CASES, "absent.raw"))


class Spectra(unittest.TestCase):
    def test_written_levels(self):
        print("noise: two sources at -120 dBc/Hz are written as such, their total 3 dB higher")
        clock = 2e9
        f = np.logspace(4, np.log10(30e6), 5)
        density = np.full(len(f), 2 * 1e-12 / (2 * np.pi * clock) ** 2)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "phase_noise.txt")
            noise.write_spectra(path, f, {"filter resistors": density, "pump": density}, clock, "corner tt")
            with open(path) as handle:
                note, header = handle.readline(), handle.readline()
            data = np.loadtxt(path, skiprows=2)
        self.assertEqual(note, "# corner tt\n")
        self.assertEqual(header.split(), ["frequency_hz", "filter_resistors", "pump", "total"])
        self.assertEqual(data.shape, (5, 4))
        self.assertTrue(np.allclose(data[:, 0] / f, 1.0, atol=1e-5))
        self.assertTrue(np.allclose(data[:, 1:3], -120.0, atol=1e-3))
        self.assertTrue(np.allclose(data[:, 3], -120.0 + 10 * np.log10(2), atol=1e-3))

    def test_zero_density(self):
        print("noise: a source with no noise is written at a finite floor")
        self.assertTrue(np.all(np.isfinite(noise.phase_noise_dbc(np.zeros(3), 2e9))))


class Oscillator(unittest.TestCase):
    @staticmethod
    def frozen(points, into_p, into_n, device="xvco.xtail"):
        """Synthetic frozen points: one device with fixed densities into each node, unrelated."""
        f = np.array([1e4, 1e6, 4e9])
        spectra = [(f, into_p, {device: into_p}, {}),
                   (f, into_n, {device: into_n}, {}),
                   (f, into_p + into_n, {device: into_p + into_n}, {})]
        return [spectra] * points

    @staticmethod
    def total(parts):
        return sum(parts.values())

    def test_white_sine_isf(self):
        print("noise: white current into tank_p with a sine ISF gives L = h^2 S / (4 w^2)")
        places = np.arange(16) / 16
        density = np.full(3, 1e-22)

        def isf(x):
            return 1e12 * np.sin(2 * np.pi * np.asarray(x))
        offsets = np.array([1e6])
        parts, _ = noise.oscillator_noise(self.frozen(16, density, np.zeros(3)), places, isf, offsets)
        expected = (1e12 ** 2 / 2) * 1e-22 / (2 * (2 * np.pi * 1e6) ** 2)
        self.assertAlmostEqual(self.total(parts)[0] / expected, 1.0, places=6)

    def test_white_counted_once(self):
        print("noise: white current with a constant ISF counts once, not again through the mean")
        places = np.arange(16) / 16
        offsets = np.array([1e6])
        parts, _ = noise.oscillator_noise(self.frozen(16, np.full(3, 1e-22), np.zeros(3)), places,
                                          lambda x: 1e12 + 0 * np.asarray(x), offsets)
        expected = 1e24 * 1e-22 / (2 * (2 * np.pi * 1e6) ** 2)
        self.assertAlmostEqual(self.total(parts)[0] / expected, 1.0, places=6)

    def test_slow_noise_needs_mean(self):
        print("noise: slow noise through a sine ISF cancels, through a constant one it does not")
        places = np.arange(16) / 16
        offsets = np.array([1e6])
        slow = np.array([4e-20, 4e-20, 0.0])
        frozen = self.frozen(16, slow, np.zeros(3))
        sine, _ = noise.oscillator_noise(frozen, places, lambda x: 1e12 * np.sin(2 * np.pi * np.asarray(x)), offsets)
        flat, _ = noise.oscillator_noise(frozen, places, lambda x: 1e12 + 0 * np.asarray(x), offsets)
        expected = 1e24 * 4e-20 / (2 * (2 * np.pi * 1e6) ** 2)
        self.assertLess(self.total(sine)[0], 1e-6 * expected)
        self.assertAlmostEqual(self.total(flat)[0] / expected, 1.0, places=6)

    def test_filtered_source_at_offset(self):
        print("noise: a source filtered off at the carrier counts by its density at the offset")
        places = np.arange(16) / 16
        offsets = np.array([1e6])
        density = np.array([1e-18, 1e-21, 0.0])
        parts, _ = noise.oscillator_noise(self.frozen(16, density, np.zeros(3), device="xvco.xfilter"), places,
                                          lambda x: 1e12 + 0 * np.asarray(x), offsets)
        expected = 1e24 * 1e-21 / (2 * (2 * np.pi * 1e6) ** 2)
        self.assertAlmostEqual(parts["tail filter"][0] / expected, 1.0, places=6)
        self.assertEqual(parts["oscillator"][0], 0.0)

    def test_groups(self):
        print("noise: each source falls in its own group, first match first")
        names = {"xvco.xfilter": "tail filter", "xbias.xout_vco": "bias reference", "xvco.xtail": "oscillator",
                 "xlpf.xr1": None}
        for device, group in names.items():
            self.assertEqual(noise.group_of(device, noise.OSCILLATOR_GROUPS), group)
        names = {"xvco.xbias_low_p": "low gate resistors", "xvco.xbias_high_n": "high gate resistors",
                 "xvco.xdivider_top": "gate tap divider", "xcp.xoffset_ref": "pump offset pair",
                 "xcp.xmn3": "bias", "xvco.xfilter": None, "xvco.xbank_bias0_p": None}
        for device, group in names.items():
            self.assertEqual(noise.group_of(device, noise.VTUNE_GROUPS), group)

    def test_kick_steps(self):
        print("noise: phase steps of known kicks on a drifting sine are recovered")
        period = 1 / 4e9
        time = np.arange(0, 40e-9, 1e-12)
        centres = 5e-9 + np.arange(20) * 1.5e-9 + (0.6180339887 * np.arange(20) % 1.0) * period
        steps = 0.01 * np.cos(2 * np.pi * np.arange(20) / 20)
        phase = 2 * np.pi * 4e9 * time * (1 + 2e-5 * time / 40e-9)
        for centre, step in zip(centres, steps):
            phase = phase + step * (time > centre)
        data = {"time": time, "v(tank_p)": 0.6 + 0.25 * np.sin(phase), "v(tank_n)": 0.6 - 0.25 * np.sin(phase)}
        _, found, measured_period, _ = noise.impulse_sensitivity(data, centres, 4e-9)
        self.assertLess(np.max(np.abs(found - steps)), 5e-4)
        self.assertAlmostEqual(measured_period / period, 1.0, delta=1e-4)


class Sections(unittest.TestCase):
    @staticmethod
    def copy(frequency, low, high, time):
        phase = 2 * np.pi * frequency * time
        swing = 0.4 * np.sin(phase)
        return np.sin(phase), {"low": low + swing, "high": high + swing}

    def test_whole_cycle_means(self):
        print("noise: a copy's frequency and gate means over whole cycles, the swing left out")
        time = np.arange(0, 3e-9, 1e-12)
        differential, gates = self.copy(3.97e9, 0.015, 0.125, time)
        frequency, means = noise.copy_figures(time, differential, gates, 0.5e-9, 2.9e-9)
        self.assertAlmostEqual(frequency / 3.97e9, 1.0, places=5)
        self.assertAlmostEqual(means[0], 0.015, delta=2e-5)
        self.assertAlmostEqual(means[1], 0.125, delta=2e-5)

    def test_gains_solved_together(self):
        print("noise: both sections' gains from pulls that move the other section too")
        low, high = 300e6, 330e6
        base = (4.0e9, [0.0, 0.1])
        pulled = {"low": [0.015, 0.101], "high": [0.0005, 0.125]}
        figures = {"base": base}
        for name, means in pulled.items():
            figures[name] = (base[0] + low * means[0] + high * (means[1] - 0.1), means)
        gains, moves = noise.section_gains(figures)
        self.assertAlmostEqual(gains[0] / low, 1.0, places=9)
        self.assertAlmostEqual(gains[1] / high, 1.0, places=9)
        self.assertAlmostEqual(moves[1, 1], 0.025)

    def test_fitted_tuning(self):
        print("noise: the loop's fit, a cubic about 0.57 V, gives the scan and a cubic in vtune")
        fit = {band: [3.9e9 + 4e7 * band, -6e8, 1e8, 2e8] for band in range(8)}
        scan, cubics = noise.fitted_tuning(fit)
        x = 0.71 - 0.57
        self.assertAlmostEqual(scan[5][0.71] / (4.1e9 - 6e8 * x + 1e8 * x ** 2 + 2e8 * x ** 3), 1.0, places=12)
        self.assertAlmostEqual(noise.slope(cubics[5], 0.57) / -6e8, 1.0, places=9)
        with self.assertRaises(measure.MeasureError):
            noise.fitted_tuning({band: fit[band] for band in range(7)})


class Gain(unittest.TestCase):
    def test_parts_sum(self):
        print("noise: calibration errors sum on each side")
        parts, low, high = noise.gain_parts([0.8, 1.0, 1.1], {-40.0: 400e6, 125.0: 440e6},
                                            {"counts": 0.05, "code step": 0.0625, "icp r1": 0.03})
        self.assertAlmostEqual(parts["local slope"][0], 0.2)
        self.assertAlmostEqual(parts["local slope"][1], 0.1)
        self.assertAlmostEqual(parts["kvco drift"][0], 0.1)
        self.assertAlmostEqual(low, 1 - 0.1425 - 0.2 - 0.1)
        self.assertAlmostEqual(high, 1 + 0.1425 + 0.1 + 0.1)

    def test_drift_either_order(self):
        print("noise: Kvco drift is the same whichever end is colder")
        _, low_a, high_a = noise.gain_parts([1.0], {-40.0: 400e6, 125.0: 440e6})
        _, low_b, high_b = noise.gain_parts([1.0], {-40.0: 440e6, 125.0: 400e6})
        self.assertAlmostEqual(low_a, low_b)
        self.assertAlmostEqual(high_a, high_b)

    def test_past_full_scale(self):
        print("noise: errors summing past 100 % fail")
        with self.assertRaises(ValueError):
            noise.gain_parts([0.1], {-40.0: 400e6, 125.0: 800e6})

    def test_lock_side(self):
        print("noise: the half-chord lies on the lock point's side of 0.57 V")
        coefficients = np.array([0.0, 1e8, -5e8, 4.3e9])
        below, end_below = noise.half_chord(coefficients, 0.40)
        above, end_above = noise.half_chord(coefficients, 0.70)
        self.assertEqual((end_below, end_above), (0.30, 0.85))
        self.assertNotAlmostEqual(below, above, places=-3)

    def test_nearest_band_either_order(self):
        print("noise: the band nearest the target, with the scan in either order")
        scan = {2: {0.57: 4.02e9}, 5: {0.57: 3.99e9}, 3: {0.57: 4.05e9}}
        self.assertEqual(noise.nearest_band(scan, 4.0e9), 5)
        self.assertEqual(noise.nearest_band(dict(reversed(list(scan.items()))), 4.0e9), 5)
        with self.assertRaises(measure.MeasureError):
            noise.nearest_band({}, 4.0e9)


class Pump(unittest.TestCase):
    def test_white_duty(self):
        print("noise: white noise in short pulses reaches the mean current by the duty cycle")
        period = 1 / 150e6
        source_f = np.logspace(4, np.log10(2e11), 4000)
        density = np.full(len(source_f), 1e-22)
        sampled = noise.pump_sampled(np.array([1e6]), source_f, density, (0.3e-9,), period)
        self.assertAlmostEqual(sampled[0] / (1e-22 * 0.3e-9 / period), 1.0, delta=0.03)

    def test_slow_noise_squared(self):
        print("noise: noise far slower than the pulse reaches it by the duty cycle squared")
        period = 1 / 150e6
        source_f = np.logspace(4, np.log10(2e10), 2000)
        density = np.where(source_f < 1e7, 1e-22, 1e-40)
        sampled = noise.pump_sampled(np.array([1e6]), source_f, density, (0.3e-9,), period)
        self.assertAlmostEqual(sampled[0] / (1e-22 * (0.3e-9 / period) ** 2), 1.0, delta=0.01)

    def test_balance_either_order(self):
        print("noise: the pump's balance point, with cycles in either order")
        offsets = np.array([-100e-12, -10e-12, 40e-12, 100e-12])
        charges = 1e-4 * (offsets + 12e-12)
        self.assertAlmostEqual(noise.balance_point(offsets, charges) / -12e-12, 1.0, places=6)
        self.assertAlmostEqual(noise.balance_point(offsets[::-1], charges[::-1]) / -12e-12, 1.0, places=6)
        self.assertAlmostEqual(noise.balance_point(offsets, -charges) / -12e-12, 1.0, places=6)

    def test_no_balance(self):
        print("noise: a pump that never balances fails")
        with self.assertRaises(measure.MeasureError):
            noise.balance_point([-1e-10, 1e-10], [1e-15, 2e-15])


if __name__ == "__main__":
    unittest.main()
