"""Model measurement tests"""

import os
import re
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import simulator_outputs  # noqa: E402
PERIOD = 1 / 150e6


def clock_cycles(frequency, times, phase=None):
    """Accumulated cycles of a clock at each time, with an optional phase in cycles."""
    cycles = frequency * np.asarray(times)
    return cycles if phase is None else cycles + phase(np.asarray(times))


ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def subckt_nodes(cell, name):
    """Lines of an analog cell's file as fields, and the ports and the device nodes of one subcircuit in it."""
    with open(os.path.join(ROOT, "analog", cell)) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("*")]
    first = next(index for index, fields in enumerate(lines) if fields[:2] == [".subckt", name])
    last = next(index for index in range(first, len(lines)) if lines[index][0] == ".ends")
    ports = {port for port in lines[first][2:] if "=" not in port}
    nodes = {node for fields in lines[first + 1:last] for node in fields[1:5]}
    return lines, ports, nodes


class Errors(unittest.TestCase):
    def test_ppm_sign_and_size(self):
        print("model: a clock 250 ppm fast and one 250 ppm slow read +250 and -250 ppm")
        starts = np.arange(200) * PERIOD
        for sign in (1, -1):
            cycles = clock_cycles(2e9 * (1 + sign * 250e-6), starts)
            errors = measure.window_error_ppm(cycles, starts, 64, PERIOD, 2e9)
            np.testing.assert_allclose(errors, sign * 250.0, atol=1e-6)

    def test_pattern_bound(self):
        print("model: a 3-cycle pattern of 1 ps reads at most 2 ps over 64 periods, 4.7 ppm")
        starts = np.arange(400) * PERIOD
        wobble = lambda t: 2e9 * 1e-12 * np.sin(2 * np.pi * np.round(t / PERIOD) / 3)
        errors = measure.window_error_ppm(clock_cycles(2e9, starts, wobble), starts, 64, PERIOD, 2e9)
        bound = 2 * 1e-12 * np.sin(2 * np.pi / 3) / (64 * PERIOD) * 1e6
        self.assertAlmostEqual(np.max(np.abs(errors)), bound, places=6)

    def test_too_short(self):
        print("model: fewer samples than a window fail")
        with self.assertRaises(measure.MeasureError):
            measure.window_error_ppm(np.arange(10.0), np.arange(10) * PERIOD, 64, PERIOD, 2e9)


class Settling(unittest.TestCase):
    def test_settle_after_last_excursion(self):
        print("model: the settled window is the one after the last excursion over the limit")
        errors = np.array([5000, 900, 40, 150, 60, 20, 10, 5, 2])
        self.assertEqual(measure.settle_index(errors, 100), 4)
        self.assertEqual(measure.settle_index(-errors, 100), 4)

    def test_never_settles(self):
        print("model: a run that ends outside the limit has no settling time")
        self.assertIsNone(measure.settle_index(np.array([5000, 20, 300]), 100))

    def test_garbled(self):
        print("model: a non-finite error fails")
        with self.assertRaises(measure.MeasureError):
            measure.settle_index(np.array([1.0, np.nan]), 100)
        with self.assertRaises(measure.MeasureError):
            measure.settle_index(np.array([]), 100)


class Spreading(unittest.TestCase):
    def spread(self, depth, rate, sign=1.0, noise=0.0):
        rng = np.random.default_rng(7)
        time = np.arange(0, 45e-6, 64 * PERIOD)
        top = 2e9
        shape = measure.triangle(time, 1 / rate, 3e-6)
        frequency = top * (1 - sign * depth * shape) + noise * top * rng.standard_normal(len(time))
        return time, frequency

    def test_depth_and_rate(self):
        print("model: a 0.50 % triangle at 31.997 kHz reads back its depth and rate")
        time, frequency = self.spread(0.005, 31.997e3, noise=2e-6)
        shape = measure.triangle_fit(time, frequency, 1 / 32e3)
        self.assertAlmostEqual(100 * shape["depth"] / shape["top"], 0.5, places=3)
        self.assertAlmostEqual(1e-3 / shape["period"], 31.997, places=1)

    def test_half_depth_and_double_rate(self):
        print("model: a 0.25 % triangle at 36 kHz is told apart from the plan")
        time, frequency = self.spread(0.0025, 36e3)
        shape = measure.triangle_fit(time, frequency, 1 / 32e3)
        self.assertAlmostEqual(100 * shape["depth"] / shape["top"], 0.25, places=3)
        self.assertAlmostEqual(1e-3 / shape["period"], 36.0, places=1)

    def test_upward_spread_reads_its_top(self):
        print("model: a triangle upward from the word reads its top 0.5 % high, one down from it at the word")
        time, frequency = self.spread(0.005, 32e3)
        figures = measure.spread(time, frequency, 2e9, 1 / 32e3)
        self.assertAlmostEqual(figures["depth_pct"], 0.5, places=3)
        self.assertLess(abs(figures["top_ppm"]), 10)
        time, frequency = self.spread(0.005, 32e3, sign=-1.0)
        self.assertGreater(measure.spread(time, frequency, 2e9, 1 / 32e3)["top_ppm"], 4000)

    def test_short_run_fails(self):
        print("model: a run shorter than a period fails")
        time, frequency = self.spread(0.005, 32e3)
        with self.assertRaises(measure.MeasureError):
            measure.triangle_fit(time[:40], frequency[:40], 1 / 32e3)


class TimeDeviation(unittest.TestCase):
    rate = 150e6
    samples = np.arange(1200)

    def test_tone_in_band(self):
        print("model: a 2 ps tone at 4.5 MHz gives 1.414 ps rms")
        deviation = 2e-12 * np.sin(2 * np.pi * 4.5e6 * self.samples / self.rate)
        value = measure.time_deviation_rms(deviation, self.rate, 125e3, 30e6)
        self.assertAlmostEqual(value * 1e12, np.sqrt(2), delta=0.03)

    def test_tone_out_of_band(self):
        print("model: a 2 ps tone at 50 MHz is left out, a 1 ps tone at 7.5 MHz is kept")
        deviation = 2e-12 * np.sin(2 * np.pi * 50e6 * self.samples / self.rate)
        deviation += 1e-12 * np.sin(2 * np.pi * 7.5e6 * self.samples / self.rate)
        value = measure.time_deviation_rms(deviation, self.rate, 125e3, 30e6)
        self.assertAlmostEqual(value * 1e12, 1 / np.sqrt(2), delta=0.02)

    def test_frequency_offset_is_no_jitter(self):
        print("model: a steady frequency offset gives no time deviation")
        deviation = 1e-9 * self.samples / len(self.samples)
        self.assertLess(measure.time_deviation_rms(deviation, self.rate, 125e3, 30e6), 1e-15)

    def test_garbled(self):
        print("model: a short or non-finite record fails, as does a band past Nyquist")
        with self.assertRaises(measure.MeasureError):
            measure.time_deviation_rms(np.zeros(10), self.rate, 125e3, 30e6)
        with self.assertRaises(measure.MeasureError):
            measure.time_deviation_rms(np.full(200, np.nan), self.rate, 125e3, 30e6)
        with self.assertRaises(measure.MeasureError):
            measure.time_deviation_rms(np.zeros(200), self.rate, 125e3, 100e6)


class Interpolation(unittest.TestCase):
    def test_cubic_is_exact(self):
        print("model: Hermite interpolation of a cubic with its slope is exact")
        time = np.array([0.0, 1.0, 2.5, 4.0])
        value, slope = time ** 3 - 2 * time, 3 * time ** 2 - 2
        at = np.array([0.3, 1.7, 3.9])
        np.testing.assert_allclose(measure.hermite(time, value, slope, at), at ** 3 - 2 * at, rtol=1e-12)

    def test_outside(self):
        print("model: interpolation outside the run fails")
        with self.assertRaises(measure.MeasureError):
            measure.hermite([0.0, 1.0], [0.0, 1.0], [1.0, 1.0], [1.5])


class Events(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def vcd(self, name, text):
        return simulator_outputs.write(self.folder.name, name, text)

    def test_read(self):
        print("model: reads a VCD and decodes its bus and lock drops")
        events = measure.read_vcd(self.vcd("events.vcd", simulator_outputs.EVENTS))
        values = measure.bus_at(events, "prdata", 3, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9])
        self.assertEqual(list(values), [0, 1, 2, 6])
        self.assertEqual(measure.falls(events["lock"], 0.0, 10e-9), 1)
        self.assertEqual(measure.falls(events["lock"], 5.5e-9, 10e-9), 0)

    def test_garbled(self):
        print("model: a garbled, headless or missing VCD fails")
        paths = [self.vcd("garbled.vcd", simulator_outputs.EVENTS_GARBLED),
                 self.vcd("no_header.vcd", simulator_outputs.EVENTS_NO_HEADER),
                 os.path.join(self.folder.name, "absent.vcd")]
        for path in paths:
            with self.assertRaises(measure.MeasureError):
                measure.read_vcd(path)

    def test_missing_bit(self):
        print("model: a bus with a missing bit fails")
        events = measure.read_vcd(self.vcd("events.vcd", simulator_outputs.EVENTS))
        with self.assertRaises(measure.MeasureError):
            measure.bus_at(events, "prdata", 4, [1e-9])


class Worst(unittest.TestCase):
    def test_both_orders(self):
        print("model: the worst jitter is picked whichever ratio comes first")
        self.assertEqual(measure.worst({"jitter": 1.2, "jitter_12p94": 2.5, "jitter_13p67": 1.9}),
                         ("jitter_12p94", 2.5))
        self.assertEqual(measure.worst({"jitter_13p67": 2.5, "jitter_12p94": 1.9, "jitter": 1.2}),
                         ("jitter_13p67", 2.5))

    def test_garbled(self):
        print("model: an empty or non-finite set of figures fails")
        with self.assertRaises(measure.MeasureError):
            measure.worst({})
        with self.assertRaises(measure.MeasureError):
            measure.worst({"jitter": float("nan")})

    def test_band_choice_both_orders(self):
        print("model: the band nearest the target is chosen whatever the order")
        self.assertEqual(fit.choose_band({3: 3.95e9, 4: 4.01e9, 5: 4.06e9}), 4)
        self.assertEqual(fit.choose_band({5: 4.06e9, 4: 3.97e9, 3: 3.90e9}, 4.02e9), 5)


class Oscillator(unittest.TestCase):
    def edges(self, final, step, tau, stop):
        time = np.arange(0, stop + 1e-9, 1 / 40.9e9)
        phase = final * time + step * tau * (1 - np.exp(-time / tau))
        return np.interp(np.arange(1, int(phase[-1])), phase, time)

    def test_settling_extrapolation(self):
        print("model: windows of an exponential settling from either side give its final frequency")
        for step in (-60e6, 40e6):
            value, correction = fit.settled_frequency(self.edges(4.0932e9, step, 12e-9, 30e-9), 10e-9, 30e-9)
            self.assertAlmostEqual(value / 1e9, 4.0932, delta=2e-4)
            self.assertGreater(-correction * np.sign(step), 1e6)

    def test_settling_too_slow(self):
        print("model: a drift of 3 MHz a ns at the end fails, one of 0.15 keeps its last window")
        with self.assertRaises(measure.MeasureError):
            fit.settled_frequency(self.edges(4.0932e9, -1200e6, 400e-9, 30e-9), 10e-9, 30e-9)
        value, correction = fit.settled_frequency(self.edges(4.0932e9, -60e6, 400e-9, 30e-9), 10e-9, 30e-9)
        self.assertEqual(correction, 0.0)
        self.assertAlmostEqual(value / 1e9, 4.0932 - 0.060 * np.exp(-29 / 400), delta=3e-4)
        with self.assertRaises(measure.MeasureError):
            fit.settled_frequency(self.edges(4.0932e9, -60e6, 12e-9, 30e-9), 24e-9, 30e-9)

    def test_tank_model(self):
        print("model: an ideal LC tank with a cubic varactor is recovered, missing bands from the bank")
        inductance = 1.5e-9

        def capacitance(band, vtune):
            x = vtune - 0.57
            return 1.0e-12 - 0.08e-12 * band - 0.25e-12 * x + 0.1e-12 * x * x

        points = []
        for band, levels in ((2, (0.30, 0.57, 0.85)), (6, (0.57,)), (4, (0.57, 0.44)), (5, (0.57, 0.71))):
            for vtune in levels:
                frequency = 1 / (2 * np.pi * np.sqrt(inductance * capacitance(band, vtune)))
                points.append(dict(band=band, vtune=vtune, frequency=frequency))
        frequency, residual = fit.lc_model(points)
        self.assertLess(residual, 1e3)
        for band in (0, 7):
            expected = 1 / (2 * np.pi * np.sqrt(inductance * capacitance(band, 0.35)))
            self.assertAlmostEqual(float(frequency(band, 0.35)) / expected, 1.0, places=6)

    def test_too_few_bands(self):
        print("model: three bands cannot fill the bank")
        points = [dict(band=band, vtune=vtune, frequency=4e9 - 1e8 * band - 4e8 * vtune)
                  for band in (1, 2, 3) for vtune in (0.3, 0.57, 0.85)]
        with self.assertRaises(measure.MeasureError):
            fit.lc_model(points)


class Detector(unittest.TestCase):
    def test_start_cleared(self):
        print("model: a detector run that starts with dn set is refused, a cleared one passes")
        time = np.linspace(0, 2e-9, 5)
        cleared = {"time": time, "v(up)": np.zeros(5), "v(dn)": np.full(5, 1e-8)}
        fit.check_cleared(cleared, 1.2, "fit_pfd")
        with self.assertRaises(measure.MeasureError):
            fit.check_cleared(dict(cleared, **{"v(dn)": np.full(5, 0.8)}), 1.2, "fit_pfd")

    def test_start_names_the_flops(self):
        print("model: the detector fit's initial conditions name nodes of both flops in the schematic")
        lines, ports, nodes = subckt_nodes("pfd.spice", "pfd_flop")
        instances = {fields[0] for fields in lines if fields[0].startswith("x") and "pfd_flop" in fields}
        with open(os.path.join(ROOT, "model", "decks", "fit_pfd.sp")) as handle:
            start = [line for line in handle if line.startswith(".ic")]
        self.assertEqual(len(start), 1)
        named = [item.split("=")[0][2:-1].split(".") for item in start[0].split()[1:]]
        self.assertEqual({instance for _, instance, _ in named}, instances)
        for top, instance, node in named:
            self.assertEqual(top, "xpfd")
            self.assertIn(node, nodes)
            self.assertNotIn(node, ports)


class Bus(unittest.TestCase):
    def test_write_then_poll(self):
        print("model: a write lands on two cycles and a poll skips them")
        bus = model_bench.Bus(release=4)
        bus.write(10, model_bench.CONTROL, 0x15)
        bus.poll(model_bench.STATUS, 6, 16)
        self.assertEqual(bus.cycles[10][:3], (1, 0, 1))
        self.assertEqual(bus.cycles[11][:3], (1, 1, 1))
        self.assertEqual([bus.cycles[cycle][3] for cycle in (8, 9, 12, 13)], [model_bench.STATUS] * 4)
        self.assertEqual(bus.cycles[11][4], 0x15)
        lines = bus.lines(20)
        self.assertTrue(all(len(line.split()) == 43 for line in lines))

    def test_collision_fails(self):
        print("model: two operations in one cycle fail")
        bus = model_bench.Bus()
        bus.write(10, model_bench.CONTROL, 1)
        with self.assertRaises(measure.MeasureError):
            bus.read(11, model_bench.STATUS)

    def test_word(self):
        print("model: the ratio word holds 13 + 1/3 as 0xD555555")
        self.assertEqual(model_bench.word(40 / 3), 0xD555555)
        self.assertEqual(model_bench.word(12.94) >> 24, 12)



class StubRun:
    """A run whose core clock and STATUS reads are given as functions."""

    def __init__(self, phase=None, reads=None, ratio=40 / 3):
        self.ratio = ratio
        self.phase = phase
        self.reads = reads
        self.shift = None

    def edges(self, start, stop):
        return model_bench.Run.edges(self, start, stop)

    def cycles(self, times):
        times = np.asarray(times)
        return self.ratio * 150e6 * times + self.phase(times)

    def status(self):
        return self.reads


class Runs(unittest.TestCase):
    def test_phase_step(self):
        print("model: a 0.5 ns phase step decaying with 1 us reads back at 0.5 ns, its sign kept")
        for sign in (1, -1):
            step = lambda t, sign=sign: sign * 0.5e-9 * 2e9 * np.exp(-t / 1e-6)
            edges, error = model_bench.phase_error(StubRun(step), 0.0, 8e-6)
            self.assertAlmostEqual(error[0] / 1e-9, sign * 0.5, delta=0.01)
            self.assertLess(abs(error[-1]), 5e-12)

    def test_states(self):
        print("model: STATUS reads give the time spent in each state in order")
        times = np.arange(10) * 1e-6
        codes = np.array([1, 2, 2, 3, 3, 3, 5, 6, 6, 6])
        order, spent, _, _ = model_bench.states(StubRun(reads=(times, codes)))
        self.assertEqual(order, ["bias", "vco", "cal", "close", "lock"])
        self.assertAlmostEqual(spent["cal"], 3e-6)
        self.assertAlmostEqual(spent["vco"], 2e-6)


class StepResponse(unittest.TestCase):
    shape = np.array([1.0, 1.0, 1.0, 0.4, -0.2, -0.3, -0.1, 0.01, 0.002, 0.0, 0.0, 0.0, 0.0, 0.0])

    def test_overshoot_and_settling(self):
        print("model: a step of 0.5 ns that swings 30 % past zero reads 30 %, settled from the fifth edge after the release")
        edges = 1e-6 + np.arange(len(self.shape)) * PERIOD
        release = edges[2] + PERIOD / 2
        for sign in (1, -1):
            step, overshoot, settle = model_bench.step_response(edges, sign * 0.5e-9 * self.shape, release)
            self.assertAlmostEqual(step, sign * 0.5e-9)
            self.assertAlmostEqual(overshoot, 30.0)
            self.assertAlmostEqual(settle, edges[7] - release)

    def test_no_overshoot(self):
        print("model: a response that decays without crossing zero reads no overshoot")
        edges = np.arange(20) * PERIOD
        error = 1e-9 * np.concatenate(([1.0, 1.0], np.exp(-np.arange(18) / 2.0)))
        step, overshoot, settle = model_bench.step_response(edges, error, edges[1] + 1e-12)
        self.assertEqual(overshoot, 0.0)
        self.assertIsNotNone(settle)

    def test_never_settles(self):
        print("model: a response still outside the band at its last edge has no settling time")
        edges = np.arange(12) * PERIOD
        error = 1e-9 * np.array([1.0, 1.0, 0.5, -0.4, 0.3, -0.2, 0.2, -0.2, 0.1, -0.1, 0.1, -0.1])
        self.assertIsNone(model_bench.step_response(edges, error, edges[1] + 1e-12)[2])

    def test_garbled(self):
        print("model: a non-finite error, unequal lengths, no span of the release or no step fail")
        edges = np.arange(14) * PERIOD
        error = 1e-9 * self.shape
        with self.assertRaises(measure.MeasureError):
            model_bench.step_response(edges, np.where(edges > 5 * PERIOD, np.nan, error), edges[2] + 1e-12)
        with self.assertRaises(measure.MeasureError):
            model_bench.step_response(edges[:-1], error, edges[2] + 1e-12)
        with self.assertRaises(measure.MeasureError):
            model_bench.step_response(edges, error, edges[-3])
        with self.assertRaises(measure.MeasureError):
            model_bench.step_response(edges, 0 * error, edges[2] + 1e-12)


class BuiltLogic(unittest.TestCase):
    def tree(self, root, library_time, source_time):
        for folder in ("rtl", "model/cosim", "build/make/cosim"):
            os.makedirs(os.path.join(root, folder), exist_ok=True)
        for path, stamp in (("rtl/sscg_logic.sv", source_time), ("model/cosim/sscg_cosim.sv", source_time),
                            ("build/make/cosim/sscg_cosim.so", library_time)):
            with open(os.path.join(root, path), "w") as handle:
                handle.write("x\n")
            os.utime(os.path.join(root, path), (stamp, stamp))

    def found(self, root):
        saved = model_bench.spice.ROOT
        model_bench.spice.ROOT = root
        try:
            return model_bench.built_logic()
        finally:
            model_bench.spice.ROOT = saved

    def test_newer_library_is_taken(self):
        print("model: the build's logic top is taken when it is newer than every source")
        with tempfile.TemporaryDirectory() as root:
            self.tree(root, 2000.0, 1000.0)
            self.assertEqual(self.found(root), os.path.join(root, "build/make/cosim/sscg_cosim.so"))

    def test_patched_source_is_rebuilt(self):
        print("model: a source newer than the build's logic top, as a fault patch leaves it, is built again")
        with tempfile.TemporaryDirectory() as root:
            self.tree(root, 2000.0, 1000.0)
            os.utime(os.path.join(root, "rtl/sscg_logic.sv"), (3000.0, 3000.0))
            self.assertIsNone(self.found(root))

    def test_missing_library(self):
        print("model: no logic top in the build means the bench builds its own")
        with tempfile.TemporaryDirectory() as root:
            self.tree(root, 2000.0, 1000.0)
            os.remove(os.path.join(root, "build/make/cosim/sscg_cosim.so"))
            self.assertIsNone(self.found(root))


class Breakpoints(unittest.TestCase):
    lead = model_bench.BREAKPOINT_LEAD

    def reference(self, stop, shift=None):
        lines = model_bench.clock_lines(stop, shift) if shift else model_bench.clock_lines(stop)
        return model_bench.rising_edges(lines)

    def test_point_ahead_of_every_edge(self):
        print("model: a plain and a shifted reference get one point 80 ps ahead of every edge up to the stop")
        stop = 3e-6
        count = int(np.floor((stop - model_bench.FIRST_EDGE) / PERIOD)) + 1
        for shift in (None, (13, 0.4e-9, 4)):
            # Compare with the edges as planned, which the clock file rounds to ten digits
            played = self.reference(stop, shift)
            edges = played[:count]
            np.testing.assert_allclose(edges, model_bench.reference_time(np.arange(count), shift), rtol=1e-9, atol=0)
            forced = model_bench.breakpoints(played, 0.0, stop)
            self.assertEqual(len(forced), count)
            np.testing.assert_allclose(edges - forced, self.lead, rtol=0, atol=1e-20)

            # Find exactly one point in the lead ahead of each edge
            ahead = [np.sum((forced < edge) & (forced >= edge - self.lead - 1e-15)) for edge in edges]
            self.assertEqual(set(ahead), {1})

    def test_ramp_levels_kept(self):
        print("model: the drift ramp reads its own levels at and between the forced points")
        release = model_bench.cycle_time(model_bench.RELEASE_CYCLE)
        stop = release + model_bench.DRIFT_STOP
        ramp = [(0.0, 0.0), (release + model_bench.DRIFT_AT, 0.0),
                (release + model_bench.DRIFT_AT + model_bench.DRIFT_RAMP, 1.0)]
        forced = model_bench.breakpoints(self.reference(stop), 0.0, stop)
        points = model_bench.drift_points(ramp, forced)

        # Read the deck's text back, as the PWL source takes it
        numbers = [float(field) for field in model_bench.pwl_text(points).split()]
        times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
        self.assertTrue(np.all(np.diff(times) > 0))
        self.assertEqual(len(times), len(ramp) + len(forced))
        ramp_times, ramp_levels = (np.array(column) for column in zip(*ramp))
        for time, level in ramp:
            self.assertIn(time, times)
            self.assertEqual(levels[times == time][0], level)
        np.testing.assert_array_equal(np.interp(forced, times, levels), np.interp(forced, ramp_times, ramp_levels))
        moving = (forced > ramp_times[1]) & (forced < ramp_times[2])
        self.assertGreater(np.sum(moving), 1000)
        between = np.concatenate((0.5 * (times[1:] + times[:-1]), times[:-1] + 0.1 * np.diff(times)))
        np.testing.assert_allclose(np.interp(between, times, levels), np.interp(between, ramp_times, ramp_levels),
                                   rtol=0, atol=1e-14)

    def test_point_on_a_corner_left_out(self):
        print("model: a forced point on a ramp corner is left out, and points already given are not doubled")
        stop = 1e-6
        edges = self.reference(stop)
        forced = model_bench.breakpoints(edges, 0.0, stop)
        given = [(0.0, 0.0)] + [(time, 0.0) for time in forced]
        self.assertEqual(model_bench.drift_points(given, forced), given)
        ramp = [(0.0, 0.0), (forced[3] + 0.5e-12, 0.0), (stop, 0.5)]
        points = model_bench.drift_points(ramp, forced)
        self.assertEqual(len(points), len(ramp) + len(forced) - 1)
        self.assertNotIn(forced[3], [time for time, _ in points])

    def test_sample_age(self):
        print("model: the age of a sample is the time since the last point before its edge")
        time = np.array([0.0, 1e-9, 2.5e-9, 3e-9, 6e-9])
        edges, ages = model_bench.sample_ages(time, [0.5e-9, 2.5e-9, 5.9e-9, 7e-9])
        np.testing.assert_allclose(edges, [0.5e-9, 2.5e-9, 5.9e-9])
        np.testing.assert_allclose(ages, [0.5e-9, 1.5e-9, 2.9e-9], rtol=1e-12)

    def test_garbled(self):
        print("model: edges that do not increase, a stop before the start and a garbled clock file fail")
        edges = self.reference(1e-6)
        for bad in (edges[::-1], np.concatenate((edges[:5], edges[4:])), [5e-9, np.nan, 20e-9]):
            with self.assertRaises(measure.MeasureError):
                model_bench.breakpoints(bad, 0.0, 1e-6)
        with self.assertRaises(measure.MeasureError):
            model_bench.breakpoints(edges, 1e-6, 0.5e-6)
        with self.assertRaises(measure.MeasureError):
            model_bench.breakpoints(edges, edges[2] - 0.5 * self.lead, 1e-6)
        with self.assertRaises(measure.MeasureError):
            model_bench.breakpoints(edges, 0.0, 1e-6, lead=0.0)
        with self.assertRaises(measure.MeasureError):
            model_bench.breakpoints(edges, 2e-6, 3e-6)
        with self.assertRaises(measure.MeasureError):
            model_bench.drift_points([(0.0, 0.0), (2e-6, 1.0), (1e-6, 0.0)], [0.5e-6])
        with self.assertRaises(measure.MeasureError):
            model_bench.drift_points([(0.0, 0.0)], [0.6e-6, 0.5e-6])
        for lines in (["0 0s", "5e-9 1s", "4e-9 0s"], ["0 0s", "5e-9 high"], ["0 0s", "5e-9"], ["0 0s", "t 1s"]):
            with self.assertRaises(measure.MeasureError):
                model_bench.rising_edges(lines)


if __name__ == "__main__":
    unittest.main(verbosity=1)


class PumpLoad(unittest.TestCase):
    """The pump's replica-loop and load fits, on records made from their own equations."""

    GRID = 50e-12

    def test_clock_spans(self):
        print("model: the pump fits' clocks lag by each span's lag, one edge pair a cycle")
        text, stop = fit.clock_levels(((3, 0.9e-9), (2, -0.3e-9)), 1.2, start=10e-9)
        self.assertAlmostEqual(stop, 10e-9 + 5 * PERIOD)
        ref = np.array(text["ref"].split(), dtype=float).reshape(-1, 2)
        div = np.array(text["div"].split(), dtype=float).reshape(-1, 2)
        rises = [points[1::4, 0] for points in (ref, div)]
        self.assertEqual([len(times) for times in rises], [5, 5])
        np.testing.assert_allclose(rises[1] - rises[0], [0.9e-9] * 3 + [-0.3e-9] * 2, atol=1e-15)

    def test_trim_moved(self):
        print("model: the trim check reads a 2 % step of the cycle mean, not the edges' kicks, and refuses a short record")
        grid = 10e-12
        time = np.arange(0.0, 200e-9, grid)
        current = np.full(len(time), 100e-6)
        # Kick every cycle's edge by 20 % for 100 ps either way, which averages out, and step the current at 60 ns
        phase = (time - 10e-9) % PERIOD
        current = current + 20e-6 * ((phase < 100e-12).astype(float) - ((phase >= 100e-12) & (phase < 200e-12)))
        self.assertLess(fit.trim_moved(time, current, 10e-9, 190e-9, PERIOD)[1], 1e-3)
        current = np.where(time >= 8e-9 + 8 * PERIOD, current * 1.02, current)
        rest, moved, cycles = fit.trim_moved(time, current, 10e-9, 190e-9, PERIOD)
        self.assertAlmostEqual(rest / 100e-6, 1, places=3)
        self.assertAlmostEqual(moved, 0.02, delta=1e-3)
        self.assertEqual(cycles, int((190e-9 - 8e-9) / PERIOD))
        down = np.where(time >= 8e-9 + 8 * PERIOD, 100e-6 * 0.97, 100e-6)
        self.assertAlmostEqual(fit.trim_moved(time, down, 10e-9, 190e-9, PERIOD)[1], 0.03, delta=1e-4)
        with self.assertRaises(measure.MeasureError):
            fit.trim_moved(time[:100], current[:100], 10e-9, 190e-9, PERIOD)
        with self.assertRaises(measure.MeasureError):
            fit.trim_moved(time, np.where(time > 50e-9, np.nan, current), 10e-9, 190e-9, PERIOD)

    def test_scales_recovered(self):
        print("model: the load fit recovers the source's and sink's currents and the skew from charges by its formula")
        detector = {"tup": 250e-12, "tdn": 250e-12, "treset": 540e-12}
        rng = np.random.default_rng(1)
        lags = rng.uniform(-0.9e-9, 0.9e-9, 50)
        tu = np.full(50, detector["tup"])
        td = lags + detector["tdn"] + 20e-12
        tf = np.maximum(tu, td) + detector["treset"]
        net = 70e-6 * (tf - tu) - 75e-6 * (tf - td)
        skew, source, drain, residual = fit.scale_fit(lags, net, detector)
        self.assertAlmostEqual(skew, 20e-12, delta=0.6e-12)
        self.assertAlmostEqual(source / 70e-6, 1, places=2)
        self.assertAlmostEqual(drain / 75e-6, 1, places=2)

    def test_dac_recovered(self):
        print("model: the DAC's part of the load fit recovers its charge a step and at word 0 from charges by its "
              "formula")
        words = np.random.default_rng(1).integers(-15, 16, 50)
        step, static, residual = fit.dac_fit(words, 2.8e-15 * words - 1.3e-15)
        self.assertAlmostEqual(step / 2.8e-15, 1, places=6)
        self.assertAlmostEqual(static / -1.3e-15, 1, places=6)
        self.assertLess(residual, 1e-20)

    def test_dac_levels(self):
        print("model: the load fit's DAC pulses follow each divider edge, and each word is set before its pulse")
        lags = [0.5e-9, -0.4e-9, 0.0]
        words = [-15, 7, 0]
        divider = {"pulse_lag": 10e-12, "pulse_scale": 1.01}
        text = fit.dac_levels(lags, words, 1.2, divider, start=10e-9)
        clock = np.array(text["clock"].split(), dtype=float).reshape(-1, 2)
        falls = clock[1::4, 0]
        np.testing.assert_allclose(falls, 10e-9 + np.arange(3) * PERIOD + np.array(lags) + 10e-12, atol=1e-14)
        # Take each pulse's width at half swing, between the midpoints of its edges
        widths = (clock[3::4, 0] + clock[4::4, 0]) / 2 - (clock[1::4, 0] + clock[2::4, 0]) / 2
        np.testing.assert_allclose(widths, [2.02e-9] * 3, atol=1e-14)
        for cycle, word in enumerate(words):
            # Read each bit's level at the cycle's pulse and rebuild the two's complement word
            bits = []
            for bit in range(5):
                points = np.array(text[f"word{bit}"].split(), dtype=float).reshape(-1, 2)
                bits.append(np.interp(falls[cycle], points[:, 0], points[:, 1]) > 0.6)
            code = sum(1 << bit for bit, high in enumerate(bits) if high)
            self.assertEqual(code - 32 if code & 16 else code, word)

    def test_probed_device_in_pump(self):
        print("model: the trim check probes the pump's replica source, a device inside the cell")
        _, _, nodes = subckt_nodes("cp.spice", "cp")
        with open(os.path.join(ROOT, "analog", "cp.spice")) as handle:
            devices = {line.split()[0] for line in handle if line.startswith("x")}
        with open(os.path.join(ROOT, "model", "decks", "fit_trim.sp")) as handle:
            probed = set(re.findall(r"@n\.xcp\.(\w+)\.", handle.read()))
        self.assertEqual(probed, {"xrep_source"})
        self.assertTrue(probed <= devices)
        self.assertIn("gate", nodes)

    def test_probed_node_in_dac(self):
        print("model: the load fit probes the cancelling DAC's sense node, an inner node of the cell")
        _, ports, nodes = subckt_nodes("qnc_dac.spice", "qnc_dac")
        self.assertIn(fit.SENSE_NODE, nodes)
        self.assertNotIn(fit.SENSE_NODE, ports)

    def test_sense_capacitor_matches_model_deck(self):
        print("model: the load fit gives back the sense filter's charge on the capacitor that the model's deck carries")
        with open(os.path.join(ROOT, "model", "decks", "qnc_model.sp")) as handle:
            fields = next(line.split() for line in handle if line.startswith("cqnc_sense"))
        self.assertAlmostEqual(float(fields[3].rstrip("p")) * 1e-12, fit.SENSE_C, delta=1e-18)

    def test_integrators_start_at_zero(self):
        print("model: every fit deck that integrates a terminal's charge starts its integrator at zero")
        folder = os.path.join(ROOT, "model", "decks")
        integrating = set()
        for name in sorted(os.listdir(folder)):
            with open(os.path.join(folder, name)) as handle:
                lines = handle.read().splitlines()
            # Take the nodes that a current-controlled current source feeds: fname n+ n- vsource gain
            nodes = {fields[2] for fields in (line.split() for line in lines)
                     if len(fields) == 5 and fields[0].lower().startswith("f") and fields[3].lower().startswith("v")}
            for node in nodes:
                integrating.add(name)
                started = [line for line in lines if line.startswith(".ic") and f"v({node})=0" in line.split()]
                self.assertTrue(started, f"{name}: the integrator {node} has no .ic at zero")
        self.assertIn("fit_pump_load.sp", integrating)

    def test_model_takes_load_scales(self):
        print("model: the behavioural pump declares the load scales that the bench passes, and no trim")
        with open(os.path.join(ROOT, "model", "behav", "cp_model.spice")) as handle:
            text = handle.read()
        header = text[text.index(".subckt cp_model"):text.index("\n\n", text.index(".subckt cp_model"))]
        declared = {item.split("=")[0] for item in header.split() if "=" in item}
        self.assertTrue({"source", "sink"} <= declared)
        self.assertFalse({"crep", "slew", "vslope"} & declared)
