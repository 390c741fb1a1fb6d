"""Step responses (model/step.py) against the linear loop (model/loop_linear.py) on a straight VCO and
an ideal pump, with their signs."""
import os
import sys
import unittest

import numpy as np
import scipy.linalg as la

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop_linear as ll  # noqa: E402
from model import step, synthetic  # noqa: E402

KVCO = 60e6


def linear_response(a, x0, t, row):
    """(exp(A t) x0)[row] at each t, through A's eigenvectors (the linear loop's poles are distinct)."""
    lam, v = np.linalg.eig(a)
    z0 = np.linalg.solve(v, x0)
    return np.real(np.exp(np.outer(t, lam)) @ (v[row] * z0))


class Steps(unittest.TestCase):
    def setUp(self):
        self.p = synthetic.params(vco=synthetic.linear_vco(kvco=KVCO))
        self.lin = dict(ll.TYPICAL, icp=100e-6, kvco=KVCO, n=24.0, **synthetic.TYPICAL_FILTER)

    def test_phase_step_against_linear(self):
        s = 0.5e-9
        t, phi = step.phase_step(self.p, 8, 16, s, 800)
        self.assertEqual(t.size, 800)
        self.assertAlmostEqual(t[1] - t[0], 10e-9, delta=1e-15)
        self.assertAlmostEqual(t[0], s, delta=1e-15)            # the reference edges come later
        phi_lock = 1.25e-9
        self.assertAlmostEqual(phi[0], phi_lock - s, delta=5e-12)
        self.assertAlmostEqual(phi[-1], phi_lock, delta=5e-12)
        a = ll.system(self.lin)
        e = linear_response(a, np.array([0, 0, 0, -s]), t - s, 3)
        np.testing.assert_allclose(e[100], (la.expm(a * (t[100] - s)) @ np.array([0, 0, 0, -s]))[3], atol=1e-15)
        err = np.max(np.abs((phi - phi_lock) - e)) / s
        self.assertLess(err, 0.05)
        # the correction has the right sign: phi climbs back from its dip
        self.assertGreater(phi[50], phi[0])

    def test_freq_step_settles_lower_by_df_over_kvco(self):
        df = 5e6
        t, v = step.freq_step(self.p, 8, 16, df, 1500)
        self.assertEqual(t.size, 1500)
        self.assertAlmostEqual(v[0], 0.9, delta=3e-3)
        self.assertAlmostEqual(v[-1] - v[0], -df / KVCO, delta=1e-3)
        # against the linear loop: a VCO df_hz fast is a vctl offset of df/Kvco in its state
        a = ll.system(self.lin)
        x0 = np.array([df / KVCO] * 3 + [0.0])
        lin = linear_response(a, x0, t, 2) - df / KVCO
        err = np.max(np.abs((v - v[0]) - lin)) / (df / KVCO)
        self.assertLess(err, 0.05)

    def test_bad_arguments(self):
        with self.assertRaises(ValueError):
            step.phase_step(self.p, 8, 16, 1e-10, 0)
        with self.assertRaises(TypeError):
            step.freq_step(self.p, 8.5, 16, 1e6, 10)
        with self.assertRaises(ValueError):
            step.freq_step(self.p, 16, 16, 1e6, 10)         # no band 16


if __name__ == "__main__":
    unittest.main()
