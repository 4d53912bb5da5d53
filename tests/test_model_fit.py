# ----------------------------------------------------------------------------
# test_model_fit.py   fits of the model parameters
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_fit as mf  # noqa: E402


class Transfer(unittest.TestCase):
    def test_line_known_answer(self):
        x = np.linspace(-0.4, 0.4, 9)
        offset, gain = mf.fit_line(x, 1.2e-3 + 0.9981 * x)
        self.assertAlmostEqual(offset, 1.2e-3, places=9)
        self.assertAlmostEqual(gain, 0.9981, places=9)

    def test_cubic_sign_and_size(self):
        x = np.linspace(-0.4, 0.4, 33)
        offset, gain, a3 = mf.fit_transfer(x, -2e-4 + 0.999 * x + 3e-3 * x ** 2 - 0.012 * x ** 3)
        self.assertAlmostEqual(offset, -2e-4, places=9)
        self.assertAlmostEqual(gain, 0.999, places=9)
        self.assertAlmostEqual(a3, -0.012, places=9)

    def test_equal_inputs_fail(self):
        with self.assertRaises(mf.FitError):
            mf.fit_line([0.1, 0.1, 0.1], [0.0, 0.1, 0.2])

    def test_short_or_garbled_records_fail(self):
        with self.assertRaises(mf.FitError):
            mf.fit_transfer([0.0, 0.1, 0.2], [0.0, 0.1, 0.2])
        with self.assertRaises(mf.FitError):
            mf.fit_line([0.0, 0.1, 0.2], [0.0, float("nan"), 0.2])
        with self.assertRaises(mf.FitError):
            mf.fit_line([0.0, 0.1, 0.2], [0.0, 0.1])


class Settling(unittest.TestCase):
    def test_small_step_is_exponential(self):
        value = mf.settled(0.0, 0.05, [0.0, 2.0, 4.0], tau=2.0, slew=0.1)
        np.testing.assert_allclose(value, 0.05 * (1 - np.exp([0.0, -1.0, -2.0])), rtol=1e-12)

    def test_large_step_slews_first(self):
        value = mf.settled(0.0, -0.4, [1.0, 20.0], tau=2.0, slew=0.05)
        lead = (0.4 - 0.1) / 0.05
        self.assertAlmostEqual(value[0], -0.05, places=12)
        self.assertAlmostEqual(value[1], -0.4 + 0.1 * np.exp(-(20.0 - lead) / 2.0), places=12)

    def test_delay_holds_the_start(self):
        value = mf.settled(0.1, 0.3, [1.0, 2.0, 4.0], tau=2.0, slew=1.0, delay=2.0)
        np.testing.assert_allclose(value, [0.1, 0.1, 0.3 - 0.2 * np.exp(-1.0)], rtol=1e-12)

    def test_fit_recovers_delay_tau_and_slew(self):
        t = np.linspace(0, 60, 601)
        for target in (0.4, -0.4):
            record = mf.settled(0.0, target, t, tau=2.5, slew=0.04, delay=1.5)
            delay, tau, slew, rms = mf.fit_settling(t, record, target)
            self.assertAlmostEqual(delay, 1.5, delta=0.01)
            self.assertAlmostEqual(tau / 2.5, 1, delta=0.02)
            self.assertAlmostEqual(slew / 0.04, 1, delta=0.02)
            self.assertLess(rms, 1e-4)

    def test_fit_without_step_fails(self):
        t = np.linspace(0, 60, 61)
        with self.assertRaises(mf.FitError):
            mf.fit_settling(t, np.zeros_like(t), 0.0)

    def test_fit_of_garbled_time_fails(self):
        t = np.linspace(0, 60, 61)[::-1]
        with self.assertRaises(mf.FitError):
            mf.fit_settling(t, mf.settled(0.0, 0.4, t[::-1], 2.0, 0.05), 0.4)


class Comparison(unittest.TestCase):
    def test_worst_in_both_orders(self):
        first = [0.1, -0.2, 0.3]
        second = [0.1003, -0.2007, 0.2998]
        self.assertAlmostEqual(mf.worst_difference(first, second), 7e-4, places=12)
        self.assertAlmostEqual(mf.worst_difference(second, first), 7e-4, places=12)

    def test_unequal_or_empty_records_fail(self):
        with self.assertRaises(mf.FitError):
            mf.worst_difference([0.1, 0.2], [0.1])
        with self.assertRaises(mf.FitError):
            mf.worst_difference([], [])


if __name__ == "__main__":
    unittest.main()
