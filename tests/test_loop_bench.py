"""Loop bench measurements"""

import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import loop_bench  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

PERIOD = loop_bench.REF_PERIOD
STEP = 0.5e-9


class StubRun:
    """A run whose core clock runs at the ratio with a time error given as a function."""

    def __init__(self, error, ratio=40 / 3, shift=None):
        self.error = error
        self.ratio = ratio
        self.shift = shift

    def edges(self, start, stop):
        return model_bench.Run.edges(self, start, stop)

    def cycles(self, times):
        times = np.asarray(times, dtype=float)
        return self.ratio * 150e6 * (times + self.error(times))


RELEASE = model_bench.cycle_time(30)


def decay(tau, scale=1.0, release=RELEASE):
    """A time error that starts at -scale x 0.5 ns at the release and decays with tau."""
    return lambda t: np.where(t < release, -scale * STEP, -scale * STEP * np.exp(-(t - release) / tau))


def geometric_rms(ratio, count):
    """RMS of ratio**k for k = 0 .. count - 1, from the geometric series."""
    return np.sqrt((1 - ratio ** (2 * count)) / (1 - ratio ** 2) / count)


class StepError(unittest.TestCase):

    def test_equal_trajectories_agree(self):
        print("loop: equal trajectories differ by 0 %")
        trajectory = -STEP * np.exp(-np.arange(150) * PERIOD / 100e-9)
        self.assertEqual(loop_bench.step_error_pct(trajectory, trajectory, STEP), 0.0)

    def test_known_offset_and_sine(self):
        print("loop: 25 ps apart reads 5 %, a 50 ps sine over whole periods 7.07 %")
        base = -STEP * np.exp(-np.arange(160) * PERIOD / 100e-9)
        self.assertAlmostEqual(loop_bench.step_error_pct(base + 25e-12, base, STEP), 5.0, places=9)
        sine = 50e-12 * np.sin(2 * np.pi * np.arange(160) / 16)
        self.assertAlmostEqual(loop_bench.step_error_pct(base + sine, base, STEP), 100 * 50 / np.sqrt(2) / 500,
                               places=9)

    def test_both_orders(self):
        print("loop: the comparison reads the same in both orders")
        fast = -STEP * np.exp(-np.arange(150) * PERIOD / 100e-9)
        slow = -STEP * np.exp(-np.arange(150) * PERIOD / 130e-9)
        self.assertGreater(loop_bench.step_error_pct(fast, slow, STEP), 1.0)
        self.assertEqual(loop_bench.step_error_pct(fast, slow, STEP), loop_bench.step_error_pct(slow, fast, STEP))

    def test_factor_of_two_and_sign_are_caught(self):
        print("loop: a response twice as large or of the other sign is far past 20 %")
        fast = -STEP * np.exp(-np.arange(150) * PERIOD / 100e-9)
        self.assertGreater(loop_bench.step_error_pct(2 * fast, fast, STEP), 20)
        self.assertGreater(loop_bench.step_error_pct(-fast, fast, STEP), 40)

    def test_garbled_input_fails(self):
        print("loop: unequal lengths, a NaN, text or a zero step fail")
        fast = -STEP * np.exp(-np.arange(150) * PERIOD / 100e-9)
        with self.assertRaises(measure.MeasureError):
            loop_bench.step_error_pct(fast[:-1], fast, STEP)
        with self.assertRaises(measure.MeasureError):
            loop_bench.step_error_pct(np.where(np.arange(150) == 7, np.nan, fast), fast, STEP)
        with self.assertRaises((measure.MeasureError, ValueError)):
            loop_bench.step_error_pct(["a"] * 150, fast, STEP)
        with self.assertRaises(measure.MeasureError):
            loop_bench.step_error_pct(fast, fast, 0.0)


class StepErrors(unittest.TestCase):

    def setUp(self):
        self.release = RELEASE - 1e-12
        self.stop = self.release + 1.0e-6
        self.end = 2.5e-6

    def test_known_gain_error(self):
        print("loop: a response 20 % larger reads 20 % of its own RMS, in both orders")
        transistor, model = StubRun(decay(100e-9)), StubRun(decay(100e-9, 1.2))
        edges, first, second = loop_bench.step_errors(model, transistor, self.release, self.stop, self.end)
        count = len(edges)
        expected = 100 * 0.2 * geometric_rms(np.exp(-PERIOD / 100e-9), count)
        self.assertAlmostEqual(loop_bench.step_error_pct(first, second, STEP), expected, places=3)
        edges, first, second = loop_bench.step_errors(transistor, model, self.release, self.stop, self.end)
        self.assertAlmostEqual(loop_bench.step_error_pct(first, second, STEP), expected, places=3)

    def test_each_run_is_taken_from_its_own_settled_value(self):
        print("loop: a run that settles 40 ps away matches one that settles on target")
        transistor = StubRun(decay(100e-9))
        model = StubRun(lambda t: decay(100e-9)(t) + 40e-12)
        _, first, second = loop_bench.step_errors(model, transistor, self.release, self.stop, self.end)
        self.assertLess(loop_bench.step_error_pct(first, second, STEP), 1e-6)

    def test_step_of_the_wrong_sign_is_caught(self):
        print("loop: a model that moves the phase the other way is far past 20 %")
        transistor, model = StubRun(decay(100e-9)), StubRun(decay(100e-9, -1.0))
        _, first, second = loop_bench.step_errors(model, transistor, self.release, self.stop, self.end)
        self.assertGreater(loop_bench.step_error_pct(first, second, STEP), 40)

    def test_different_references_fail(self):
        print("loop: runs whose references differ cannot be compared")
        transistor, model = StubRun(decay(100e-9)), StubRun(decay(100e-9), shift=(13, 1e-9, 4))
        with self.assertRaises(measure.MeasureError):
            loop_bench.step_errors(model, transistor, self.release, self.stop, self.end)

    def test_garbled_run_fails(self):
        print("loop: a run whose phase is not finite fails")
        transistor = StubRun(decay(100e-9))
        model = StubRun(lambda t: np.where(t > 0.5e-6, np.nan, 0.0))
        with self.assertRaises(measure.MeasureError):
            loop_bench.step_errors(model, transistor, self.release, self.stop, self.end)


def ten_cycles(correction, held=0.5e-9, steps=None):
    """A record of ten comparisons whose divider edges come correction(k) past the held oscillator's."""
    words = np.array([13, 13, 14, 13, 13, 14, 13, 13, 14])
    cycles = np.concatenate(([0], np.cumsum(words)))
    reference = 20e-9 + PERIOD * np.arange(10)
    divider = reference[0] + 0.42e-9 + cycles * held + np.array([correction(k) for k in range(10)])
    if steps is None:
        steps = -0.01 * np.cos(np.arange(10) / 3)
    return {"held_period": held, "reference": reference, "divider": divider, "cycles": cycles,
            "steps": np.asarray(steps, dtype=float)}


class OscillatorComparison(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "record.txt")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_correction_removes_the_held_oscillator(self):
        print("loop: the correction is each divider edge less the held oscillator's, 0 at the first edge")
        record = ten_cycles(lambda k: -15e-12 * k * k)
        np.testing.assert_allclose(loop_bench.corrections(record), -15e-12 * np.arange(10) ** 2, atol=1e-18)

    def test_known_gain_error(self):
        print("loop: a correction 20 % larger reads 20 %, a held period 1000 ppm apart adds nothing")
        transistor = ten_cycles(lambda k: -20e-12 * k)
        model = ten_cycles(lambda k: -24e-12 * k, held=0.5e-9 * 1.001)
        self.assertAlmostEqual(loop_bench.oscillator_error_pct(model, transistor), 20.0, places=6)
        same = ten_cycles(lambda k: -20e-12 * k, held=0.5e-9 * 1.001)
        self.assertLess(loop_bench.oscillator_error_pct(same, transistor), 1e-6)

    def test_worst_cycle_counts(self):
        print("loop: one cycle 6 ps off a largest correction of 60 ps reads 10 %")
        transistor = ten_cycles(lambda k: -60e-12 * np.sin(np.pi * k / 9))
        model = ten_cycles(lambda k: -60e-12 * np.sin(np.pi * k / 9) + (6e-12 if k == 4 else 0.0))
        largest = 60 * np.sin(4 * np.pi / 9)
        self.assertAlmostEqual(loop_bench.oscillator_error_pct(model, transistor), 100 * 6 / largest, places=6)

    def test_known_pump_step_error(self):
        print("loop: pump steps 10 % smaller read 10 % of the largest step")
        steps = -0.02 * np.linspace(1, -1, 10)
        transistor = ten_cycles(lambda k: -20e-12 * k, steps=steps)
        model = ten_cycles(lambda k: -20e-12 * k, steps=0.9 * steps)
        self.assertAlmostEqual(loop_bench.pump_step_error_pct(model, transistor), 10.0, places=6)

    def test_record_round_trip(self):
        print("loop: a record written and read back gives the same figure")
        transistor = ten_cycles(lambda k: -20e-12 * k)
        model = ten_cycles(lambda k: -23e-12 * k)
        loop_bench.write_record(self.path, model)
        read = loop_bench.read_record(self.path)
        self.assertAlmostEqual(loop_bench.oscillator_error_pct(read, transistor), 15.0, places=4)

    def test_runs_that_differ_fail(self):
        print("loop: other reference edges, other words or no correction cannot be compared")
        transistor = ten_cycles(lambda k: -20e-12 * k)
        moved = ten_cycles(lambda k: -20e-12 * k)
        moved["reference"] = moved["reference"] + 5e-12
        with self.assertRaises(measure.MeasureError):
            loop_bench.oscillator_error_pct(moved, transistor)
        counted = ten_cycles(lambda k: -20e-12 * k)
        counted["cycles"] = counted["cycles"] + np.arange(10) // 5
        with self.assertRaises(measure.MeasureError):
            loop_bench.oscillator_error_pct(counted, transistor)
        with self.assertRaises(measure.MeasureError):
            loop_bench.oscillator_error_pct(transistor, ten_cycles(lambda k: 0.0))
        with self.assertRaises(measure.MeasureError):
            loop_bench.pump_step_error_pct(transistor, ten_cycles(lambda k: 0.0, steps=np.zeros(10)))

    def test_missing_or_garbled_record_fails(self):
        print("loop: a missing, short, garbled or impossible record fails")
        with self.assertRaises(measure.MeasureError):
            loop_bench.read_record(os.path.join(self.folder, "absent.txt"))
        loop_bench.write_record(self.path, ten_cycles(lambda k: -20e-12 * k))
        with open(self.path) as handle:
            lines = handle.read().splitlines()
        cases = [lines[:-1], [lines[0], "time divider cycles step"] + lines[2:],
                 lines[:5] + [lines[5].rsplit(" ", 1)[0] + " 5.1mV"] + lines[6:],
                 lines[:5] + ["1e-8 nan 40 0.0"] + lines[6:],
                 ["held_period_s = -5e-10"] + lines[1:], lines[:4] + [lines[5], lines[4]] + lines[6:],
                 lines[:6] + [" ".join(lines[6].split()[:2] + ["53.5"] + lines[6].split()[3:])] + lines[7:], []]
        for case in cases:
            with open(self.path, "w") as handle:
                handle.write("\n".join(case) + "\n")
            with self.assertRaises(measure.MeasureError):
                loop_bench.read_record(self.path)


class LockHeld(unittest.TestCase):

    def events(self, lock, cal_err=((0.0,), (0,))):
        return {"lock": tuple(np.array(item, dtype=float) for item in lock),
                "cal_err": tuple(np.array(item, dtype=float) for item in cal_err)}

    def test_asserted_and_held(self):
        print("loop: lock that rises after the release and stays high is held")
        events = self.events(((0.0, 2.0e-6), (0, 1)))
        self.assertEqual(loop_bench.lock_held(events, 0.15e-6, 2.6e-6), 1)
        self.assertAlmostEqual(loop_bench.first_lock(events, 0.15e-6), 2.0e-6)

    def test_drop_or_no_lock_is_not_held(self):
        print("loop: a drop, a drop and a new rise, no rise, or cal_err give 0")
        cases = [((0.0, 2.0e-6, 2.3e-6), (0, 1, 0)), ((0.0, 1.0e-6, 1.2e-6, 2.0e-6), (0, 1, 0, 1)),
                 ((0.0,), (0,))]
        for lock in cases:
            self.assertEqual(loop_bench.lock_held(self.events(lock), 0.15e-6, 2.6e-6), 0)
        failed = self.events(((0.0, 2.0e-6), (0, 1)), ((0.0, 0.5e-6), (0, 1)))
        self.assertEqual(loop_bench.lock_held(failed, 0.15e-6, 2.6e-6), 0)
        self.assertIsNone(loop_bench.first_lock(self.events(((0.0,), (0,))), 0.15e-6))

    def test_rise_inside_the_last_window_is_not_held(self):
        print("loop: lock that rises after the last 64-period window starts gives 0, before it 1")
        events = self.events(((0.0, 2.0e-6), (0, 1)))
        self.assertEqual(loop_bench.lock_held(events, 0.15e-6, 2.6e-6, 1.9e-6), 0)
        self.assertEqual(loop_bench.lock_held(events, 0.15e-6, 2.6e-6, 2.1e-6), 1)

    def test_garbled_events_fail(self):
        print("loop: unreadable or unordered lock events fail")
        for lock in (((0.0, 2.0e-6), (0, 2)), ((2.0e-6, 1.0e-6), (1, 0)), ((), ())):
            with self.assertRaises(measure.MeasureError):
                loop_bench.lock_held(self.events(lock), 0.15e-6, 2.6e-6)


class SettlingStop(unittest.TestCase):

    def run_with(self, lock):
        run = type("Run", (), {})()
        run.events = {"lock": tuple(np.array(item, dtype=float) for item in lock)}
        run.release, run.handover = 0.05e-6, 0.15e-6
        return run

    def test_stop_after_the_model_lock(self):
        print("loop: the settling run stops 80 periods after the model's lock, counted from the reset's release")
        run = self.run_with(((0.0, 1.85e-6), (0, 1)))
        self.assertAlmostEqual(loop_bench.settling_stop(run), 1.85e-6 - 0.05e-6 + 80 * PERIOD)

    def test_late_or_missing_lock_keeps_the_full_stop(self):
        print("loop: a model that locks late or never keeps the full 2.8 us")
        for lock in (((0.0, 2.6e-6), (0, 1)), ((0.0,), (0,)), ((0.0, 0.1e-6), (0, 1))):
            self.assertEqual(loop_bench.settling_stop(self.run_with(lock)), loop_bench.SETTLE_STOP)


class SettlingTime(unittest.TestCase):

    def test_end_of_first_window_that_stays_inside(self):
        print("loop: settling ends with the first window after the last one over 100 ppm, either sign")
        ends = 1e-6 + PERIOD * np.arange(6)
        for sign in (1, -1):
            errors = sign * np.array([500, 300, 150, 80, 50, 20])
            self.assertAlmostEqual(loop_bench.settling_time(ends, errors, 0.2e-6), ends[3] - 0.2e-6)

    def test_unsettled_and_garbled(self):
        print("loop: a run that ends outside 100 ppm has no settling time, a NaN fails")
        ends = 1e-6 + PERIOD * np.arange(3)
        self.assertIsNone(loop_bench.settling_time(ends, np.array([20, 50, 150]), 0.2e-6))
        with self.assertRaises(measure.MeasureError):
            loop_bench.settling_time(ends, np.array([20, np.nan, 50]), 0.2e-6)


if __name__ == "__main__":
    unittest.main()
