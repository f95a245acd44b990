"""Loop bench measurements"""

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import loop_bench  # noqa: E402
import measure  # noqa: E402

PERIOD = loop_bench.REF_PERIOD


def decaying(time, release, step, tau):
    """A time error that starts at -step at the release and decays with tau."""
    return np.where(time < release, -step, -step * np.exp(-(time - release) / tau))


class CoreTimeError(unittest.TestCase):

    def test_on_target_clock_has_no_error(self):
        time = np.linspace(0, 1e-6, 101)
        error = loop_bench.core_time_error(time, np.zeros_like(time), 4.0e9)
        self.assertLess(np.max(np.abs(error)), 1e-18)

    def test_fast_clock_gains_time(self):
        # 100 ppm fast gains 100 fs every ns, positive
        time = np.linspace(0, 1e-6, 101)
        phase = 4.0e9 * 100e-6 * time
        error = loop_bench.core_time_error(time, phase, 4.0e9)
        self.assertAlmostEqual(error[-1] / 1e-10, 1.0, places=6)

    def test_half_cycle_of_phase_is_a_quarter_core_period(self):
        error = loop_bench.core_time_error([0.0], [0.5], 4.0e9)
        self.assertAlmostEqual(error[0] / 125e-12, 1.0, places=9)


class StepResponse(unittest.TestCase):

    def setUp(self):
        self.time = np.linspace(0, 3e-6, 30001)
        self.release = 40e-9

    def test_starts_at_the_step_and_ends_at_zero(self):
        error = decaying(self.time, self.release, 0.5e-9, 100e-9) + 7e-12
        response = loop_bench.step_response(self.time, error, self.release, 1e-6)
        self.assertEqual(len(response), 150)
        self.assertAlmostEqual(response[0] / -0.5e-9, 0.968, places=2)
        self.assertLess(abs(response[-1]), 0.5e-9 * np.exp(-9))

    def test_removes_the_settled_offset(self):
        error = np.full_like(self.time, 40e-12)
        response = loop_bench.step_response(self.time, error, self.release, 1e-6)
        self.assertLess(np.max(np.abs(response)), 1e-18)

    def test_span_into_the_settled_window_fails(self):
        error = decaying(self.time, self.release, 0.5e-9, 100e-9)
        with self.assertRaises(measure.MeasureError):
            loop_bench.step_response(self.time, error, self.release, 2.6e-6)

    def test_short_span_fails(self):
        error = decaying(self.time, self.release, 0.5e-9, 100e-9)
        with self.assertRaises(measure.MeasureError):
            loop_bench.step_response(self.time, error, self.release, 5 * PERIOD)


class StepError(unittest.TestCase):

    def setUp(self):
        time = np.linspace(0, 3e-6, 30001)
        self.slow = loop_bench.step_response(time, decaying(time, 40e-9, 0.5e-9, 120e-9), 40e-9, 1e-6)
        self.fast = loop_bench.step_response(time, decaying(time, 40e-9, 0.5e-9, 100e-9), 40e-9, 1e-6)
        self.double = loop_bench.step_response(time, decaying(time, 40e-9, 1.0e-9, 100e-9), 40e-9, 1e-6)

    def test_equal_responses_agree(self):
        self.assertEqual(loop_bench.step_error_pct(self.fast, self.fast, 0.5e-9), 0.0)

    def test_order_does_not_matter(self):
        self.assertAlmostEqual(loop_bench.step_error_pct(self.fast, self.slow, 0.5e-9),
                               loop_bench.step_error_pct(self.slow, self.fast, 0.5e-9))

    def test_known_difference(self):
        # exp(-t/100n) against exp(-t/120n), RMS over 1 us, is 3.05 % of the step
        error = loop_bench.step_error_pct(self.fast, self.slow, 0.5e-9)
        expected = 100 * np.sqrt(np.mean((np.exp(-np.arange(150) * PERIOD / 100e-9)
                                          - np.exp(-np.arange(150) * PERIOD / 120e-9)) ** 2))
        self.assertAlmostEqual(error, expected, delta=0.3)

    def test_factor_of_two_is_caught(self):
        self.assertGreater(loop_bench.step_error_pct(self.double, self.fast, 0.5e-9), 20)

    def test_swapped_sign_is_caught(self):
        self.assertGreater(loop_bench.step_error_pct(-self.fast, self.fast, 0.5e-9), 40)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(measure.MeasureError):
            loop_bench.step_error_pct(self.fast[:-1], self.fast, 0.5e-9)

    def test_garbled_input_fails(self):
        with self.assertRaises((measure.MeasureError, ValueError)):
            loop_bench.step_error_pct(["a"] * 150, self.fast, 0.5e-9)


if __name__ == "__main__":
    unittest.main()
