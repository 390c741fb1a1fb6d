"""Tests of model/loop_linear.py: the linear start-error model behind the loop bench's run length."""
import os
import sys
import unittest

import numpy as np
import scipy.linalg as la

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop_linear as ll  # noqa: E402

# A fixed set (the first loop's typical values), so the known answers below do not follow TYPICAL.
FIXED = dict(icp=100e-6, kvco=69.7e6, n=24.2, fref=100e6,
             r1=13.41e3, c1=120.0e-12, c2=4.01e-12, r3=10.71e3, c3=1.51e-12 + 0.59e-12)


class LoopLinearTest(unittest.TestCase):
    def test_open_loop_frequency_offset(self):
        # Pump off: a vctl offset of 10 mV runs the VCO Kvco x 10 mV fast, and the divided edge comes
        # earlier at Kvco v / (N fref) seconds a second: 69.7e6 x 0.01 / 24.2e8 = 288.0 ppm.
        p = dict(FIXED, icp=0.0)
        a = ll.system(p)
        x0 = np.array([0.01, 0.01, 0.01, 0.0])
        self.assertAlmostEqual(ll.window_ppm(a, x0, 1e-6, 2e-6), 288.02, delta=0.05)
        e = (la.expm(a * 1e-6) @ x0)[3]
        self.assertLess(e, 0.0)  # VCO fast: the divided edge leads

    def test_settled_state_stays(self):
        a = ll.system(ll.TYPICAL)
        self.assertEqual(ll.window_ppm(a, np.zeros(4), 3e-6, 2e-6), 0.0)

    def test_loop_is_stable_with_slow_pole_near_zero(self):
        poles = np.linalg.eigvals(ll.system(ll.TYPICAL))
        self.assertTrue(np.all(poles.real < 0))
        slow = min(poles, key=lambda z: abs(z.real))
        self.assertAlmostEqual(slow.imag, 0.0)
        # The filter's zero R1 C1 is at 99 kHz; the slow closed-loop pole sits just above it.
        self.assertGreater(-slow.real / 2 / np.pi, 99e3)
        self.assertLess(-slow.real / 2 / np.pi, 150e3)

    def test_phase_step_decays(self):
        a = ll.system(ll.TYPICAL)
        x0 = np.array([0.0, 0.0, 0.0, 0.55e-9])
        early = ll.window_ppm(a, x0, 1e-6, 2e-6)
        late = ll.window_ppm(a, x0, 4e-6, 2e-6)
        self.assertGreater(early, 3 * late)
        self.assertLess(late, 10.0)

    def test_trajectory_matches_matrix_exponential(self):
        a = ll.system(ll.TYPICAL)
        x0 = np.array([0.003, -0.002, 0.001, 0.4e-9])
        times = [0.0, 37e-9, 0.5e-6, 2.2e-6]
        x = ll.trajectory(a, x0, times)
        for k, t in enumerate(times):
            np.testing.assert_allclose(x[k], la.expm(a * t) @ x0, rtol=1e-7, atol=1e-15)
        with self.assertRaises(ValueError):
            ll.trajectory(a, x0, [-1e-9])

    def test_close_response_signs_and_scale(self):
        t = np.linspace(0, 2e-6, 401)
        v_early, e_early = ll.close_response(FIXED, -0.67e-9, t)
        v_late, e_late = ll.close_response(FIXED, +0.335e-9, t)
        # divided clock early: the pump sinks, vctl dips (about 66 mV), the lag overshoots past zero
        self.assertAlmostEqual(v_early.min(), -66.2e-3, delta=1e-3)
        self.assertAlmostEqual(e_early[0], -0.67e-9)
        self.assertGreater(e_early.max(), 0.09e-9)
        # linear: half the start error of the other sign gives minus half the response
        np.testing.assert_allclose(v_late, -0.5 * v_early, atol=1e-12)
        np.testing.assert_allclose(e_late, -0.5 * e_early, atol=1e-18)

    def test_slow_mode_preset(self):
        a = ll.system(FIXED)
        e0 = -0.65e-9
        v = ll.slow_mode_preset(FIXED, e0)
        # scale and sign: twice the error twice the preset, the other sign the other sign
        self.assertAlmostEqual(ll.slow_mode_preset(FIXED, 2 * e0), 2 * v, delta=1e-9)
        self.assertAlmostEqual(ll.slow_mode_preset(FIXED, -e0), -v, delta=1e-9)
        self.assertGreater(v, 0.0)       # divided clock early: the filter starts high
        # the preset leaves the window far quieter than the plain start, and nearly still
        plain = ll.window_ppm(a, np.array([0, 0, 0, e0]), 1.6e-6, 2e-6)
        cancelled = ll.window_ppm(a, np.array([v, v, v, e0]), 1.6e-6, 2e-6)
        self.assertGreater(plain, 10.0)
        self.assertLess(cancelled, 0.1 * plain)
        # the preset with the wrong sign makes it worse, not better
        self.assertGreater(ll.window_ppm(a, np.array([-v, -v, -v, e0]), 1.6e-6, 2e-6), plain)
        # close_response carries the preset: vctl starts at it
        vr, er = ll.close_response(FIXED, e0, np.array([0.0]), v)
        self.assertAlmostEqual(vr[0], v, delta=1e-12)
        self.assertAlmostEqual(er[0], e0, delta=1e-18)


if __name__ == "__main__":
    unittest.main()
