"""The loop model's exact filter update (model/loop.py) against scipy's lsim of the same network."""
import os
import sys
import unittest

import numpy as np
from scipy import signal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import loop, synthetic  # noqa: E402
from model.params import Filter  # noqa: E402


class FilterUpdate(unittest.TestCase):
    def setUp(self):
        self.filt = Filter(**synthetic.TYPICAL_FILTER)
        self.fm = loop.filter_modes(self.filt)

    def test_against_lsim(self):
        # piecewise-constant pump current: 100 uA for 2 ns, -12.5 uA for 8 ns, then 0 for 200 ns
        seg = [(2e-9, 100e-6), (8e-9, -12.5e-6), (200e-9, 0.0)]
        x = np.array([0.9, 0.85, 0.95])
        xs = [x]
        for tau, i in seg:
            x = loop.filter_step(self.fm, x, tau, i)
            xs.append(x)
        # lsim with a fine grid and held input
        sys_ = signal.StateSpace(self.fm.a, self.fm.b.reshape(3, 1), np.eye(3), np.zeros((3, 1)))
        t_edges = np.cumsum([0.0] + [s[0] for s in seg])
        t = np.linspace(0, t_edges[-1], 21001)
        u = np.zeros_like(t)
        for (tau, i), t0 in zip(seg, t_edges[:-1]):
            u[(t >= t0 - 1e-15) & (t < t0 + tau - 1e-15)] = i
        _, _, xl = signal.lsim(sys_, u, t, X0=xs[0], interp=False)
        for k, te in enumerate(t_edges):
            j = int(np.argmin(np.abs(t - te)))
            np.testing.assert_allclose(xs[k], xl[j], atol=2e-6)
        # a 2 ns pulse of 100 uA into 4 pF moves v_in by about 50 mV: the check is not vacuous
        self.assertGreater(abs(xs[1][0] - xs[0][0]), 0.03)

    def test_charge_is_conserved_and_modal_step_matches(self):
        c = np.array([self.filt.c2, self.filt.c1, self.filt.c3])
        x0 = np.array([1.0, 0.8, 0.9])
        x1 = loop.filter_step(self.fm, x0, 37e-9, 12.5e-6)
        self.assertAlmostEqual((c @ x1 - c @ x0) / (12.5e-6 * 37e-9), 1.0, places=9)
        # the numba kernel's step equals the plain one
        z = self.fm.vinv @ x0
        out = np.empty(3)
        loop._modal_step(z, self.fm.lam, self.fm.bz, 37e-9, 12.5e-6, out)
        np.testing.assert_allclose(self.fm.v @ out, x1, atol=1e-12)
        # with no current every node goes to the charge-weighted mean
        xinf = loop.filter_step(self.fm, x0, 1e-3, 0.0)
        np.testing.assert_allclose(xinf, np.full(3, c @ x0 / c.sum()), atol=1e-9)

    def test_bad_filter_fails(self):
        for bad in (dict(r1=-1.0), dict(c3=0.0), dict(c1=float("nan")), dict(r3="10k")):
            with self.assertRaises(ValueError):
                loop.filter_modes(Filter(**dict(synthetic.TYPICAL_FILTER, **bad)))


if __name__ == "__main__":
    unittest.main()
