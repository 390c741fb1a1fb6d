"""Tests of benches/agree.py's comparison: alignment in time, largest difference as a share of the peak or
of the total change, response times; known answers, a factor of 2, a swapped sign, unequal lengths and
missing input."""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import agree  # noqa: E402
from agree import AgreeError  # noqa: E402

T = 10e-9


def phase_resp(t, step=0.5e-9, tau=0.4e-6):
    """A phase-step response: -step at t = 0, recovering with tau."""
    return -step * np.exp(-t / tau)


def freq_resp(t, total=-28e-3, tau=0.5e-6):
    """A control-voltage response settling to total with an overshoot."""
    return total * (1 - np.exp(-t / tau) * np.cos(t / tau))


class Align(unittest.TestCase):
    def test_interpolates_the_model_onto_the_run(self):
        tm = np.arange(100) * T + 0.5e-9            # model: k T + step
        tr = np.arange(100) * T + 0.55e-9           # run: 50 ps later (the reference's inverters)
        t, a, b = agree.align(tr, 3.0 * tr, tm, 3.0 * tm)
        np.testing.assert_allclose(a, b, rtol=1e-12)
        self.assertEqual(t.size, 99)                # the run's last sample lies past the model's record

    def test_drops_samples_before_the_step_and_past_the_shorter_record(self):
        tr = np.arange(-5, 60) * T
        tm = np.arange(40) * T
        t, a, b = agree.align(tr, np.ones(tr.size), tm, np.ones(tm.size))
        self.assertEqual(t[0], 0.0)
        self.assertAlmostEqual(t[-1], 39 * T)
        # the other way round: the model longer
        t, a, b = agree.align(tm, np.ones(tm.size), tr, np.ones(tr.size))
        self.assertEqual(t.size, 40)

    def test_missing_or_garbled_input_fails(self):
        t = np.arange(50) * T
        with self.assertRaises(AgreeError):
            agree.align([], [], t, t)
        with self.assertRaises(AgreeError):
            agree.align(t, t[:-1], t, t)                # unequal lengths within one record
        with self.assertRaises(AgreeError):
            agree.align(t, np.where(t > 1e-7, np.nan, 0), t, t)
        with self.assertRaises(AgreeError):
            agree.align(t[::-1], t, t, t)               # time running backwards
        with self.assertRaises(AgreeError):
            agree.align(t[:10], t[:10], t, t)           # too few shared samples
        with self.assertRaises(AgreeError):
            agree.align(t, t, t + 1e-6, t)              # records that do not overlap


class LargestDifference(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(300) * T + 0.5e-9
        self.run = phase_resp(self.t)

    def test_identical_is_zero(self):
        self.assertEqual(agree.phase_step_pct(self.t, self.run, self.t, self.run), 0.0)

    def test_factor_of_two_and_swapped_sign(self):
        # the model twice the run: the difference equals the run's peak, 100 %
        self.assertAlmostEqual(agree.phase_step_pct(self.t, self.run, self.t, 2 * self.run), 100.0)
        # half the run: 50 %
        self.assertAlmostEqual(agree.phase_step_pct(self.t, self.run, self.t, 0.5 * self.run), 50.0)
        # the sign swapped: twice the peak, 200 %
        self.assertAlmostEqual(agree.phase_step_pct(self.t, self.run, self.t, -self.run), 200.0)

    def test_share_of_the_runs_peak_not_the_models(self):
        # the model 20 ps off everywhere; the run's peak is 0.5 ns: 4 %
        self.assertAlmostEqual(agree.phase_step_pct(self.t, self.run, self.t, self.run + 20e-12), 4.0, delta=0.01)
        # a run of twice the size with the same 20 ps: 2 %
        self.assertAlmostEqual(agree.phase_step_pct(self.t, 2 * self.run, self.t, 2 * self.run + 20e-12),
                               2.0, delta=0.01)

    def test_worst_difference_found_early_or_late(self):
        a = np.zeros(50)
        b = np.zeros(50)
        b[3], b[40] = 0.3, 0.1
        self.assertAlmostEqual(agree.largest_difference_pct(a, b, 1.0), 30.0)
        b[3], b[40] = 0.1, 0.3
        self.assertAlmostEqual(agree.largest_difference_pct(a, b, 1.0), 30.0)
        b[3], b[40] = -0.3, 0.1
        self.assertAlmostEqual(agree.largest_difference_pct(a, b, 1.0), 30.0)

    def test_freq_share_of_the_total_change(self):
        t = np.arange(250) * T
        run = freq_resp(t)
        model = freq_resp(t) + 2.8e-3 * (t > 1e-6)      # 2.8 mV off late: 10 % of 28 mV
        self.assertAlmostEqual(agree.freq_step_pct(t, run, t, model, -28e-3), 10.0)
        # the sign of the total change does not matter; its size does
        self.assertAlmostEqual(agree.freq_step_pct(t, run, t, model, 28e-3), 10.0)
        self.assertAlmostEqual(agree.freq_step_pct(t, run, t, model, 14e-3), 20.0)
        # a model with the response's sign swapped
        self.assertAlmostEqual(agree.freq_step_pct(t, run, t, -run, -28e-3),
                               200 * np.max(np.abs(run)) / 28e-3, places=6)

    def test_zero_scale_or_unequal_lengths_fail(self):
        with self.assertRaises(AgreeError):
            agree.largest_difference_pct(np.ones(5), np.ones(5), 0.0)
        with self.assertRaises(AgreeError):
            agree.largest_difference_pct(np.ones(5), np.ones(4), 1.0)
        with self.assertRaises(AgreeError):
            agree.largest_difference_pct(np.ones(5), np.ones(5), float("nan"))


class HalfTime(unittest.TestCase):
    def test_known_answers_both_directions(self):
        t = np.arange(1000) * T
        y = -0.5e-9 * np.exp(-t / 1e-6)                  # recovers half the step at ln 2 us
        self.assertAlmostEqual(agree.half_time(t, y, -0.5e-9, 0.0), 0.6931e-6, delta=0.01 * T)
        v = -40e-3 * (1 - np.exp(-t / 0.5e-6))           # half of -40 mV at 0.5 ln 2 us
        self.assertAlmostEqual(agree.half_time(t, v, 0.0, -40e-3), 0.3466e-6, delta=0.01 * T)
        # twice as slow reads twice the time
        v2 = -40e-3 * (1 - np.exp(-t / 1e-6))
        self.assertAlmostEqual(agree.half_time(t, v2, 0.0, -40e-3) / agree.half_time(t, v, 0.0, -40e-3),
                               2.0, places=3)

    def test_wrong_sign_or_flat_fails(self):
        t = np.arange(100) * T
        with self.assertRaises(AgreeError):
            agree.half_time(t, +40e-3 * (1 - np.exp(-t / 1e-7)), 0.0, -40e-3)
        with self.assertRaises(AgreeError):
            agree.half_time(t, np.zeros(100), 0.0, 0.0)


if __name__ == "__main__":
    unittest.main()
