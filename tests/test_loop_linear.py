"""Tests of model/loop_linear.py: the linear start-error model behind the loop bench's run length."""
import os
import sys
import unittest

import numpy as np
import scipy.linalg as la

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop_linear as ll  # noqa: E402


class LoopLinearTest(unittest.TestCase):
    def test_open_loop_frequency_offset(self):
        # Pump off: a vctl offset of 10 mV runs the VCO Kvco x 10 mV fast, and the divided edge comes
        # earlier at Kvco v / (N fref) seconds a second: 69.7e6 x 0.01 / 24.2e8 = 288.0 ppm.
        p = dict(ll.TYPICAL, icp=0.0)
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


if __name__ == "__main__":
    unittest.main()
