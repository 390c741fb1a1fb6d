"""The edge-by-edge loop (model/loop.py) with a linear pump and a constant Kvco against the linear loop.

The closed-form reference is model/loop_linear.py's state matrix: cutting it at the phase error e gives
the open loop G(s) = -a_32 [(s I - A_3)^-1 B]_ctl / s, whose unity crossing and margin are computed
here. The edge model's open loop is measured: the reference edges are phase-modulated by a small sine
at f_m, the divided edges' response H = (divided time deviation) / (reference time deviation) is read by
complex demodulation over whole periods, and G = H / (1 - H).
"""
import os
import sys
import unittest

import numpy as np
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop_linear as ll  # noqa: E402
from model import loop, synthetic, transfer  # noqa: E402
from model.params import Filter  # noqa: E402

ICP, KVCO, WORD = 100e-6, 60e6, 12.0


def linear_open_loop(p, f):
    a4 = ll.system(p)
    a3, bcol, a32 = a4[:3, :3], a4[:3, 3], a4[3, 2]
    s = 2j * np.pi * f
    return -a32 * np.linalg.solve(s * np.eye(3) - a3, bcol)[2] / s


def linear_fc_pm(p):
    fc = np.exp(brentq(lambda lf: np.log(abs(linear_open_loop(p, np.exp(lf)))), np.log(1e4), np.log(1e7)))
    return fc, 180 + np.degrees(np.angle(linear_open_loop(p, fc)))


def measured_open_loop(p, f_m, amp=20e-12):
    lp = loop.Loop(p, 8, 16)
    t_ref = 1 / p.f_ref
    n_settle = 1500
    lp.start_locked(WORD, t0=-n_settle * t_ref)
    lp.run(np.full(n_settle, WORD))
    per = int(round(p.f_ref / f_m))          # f_m chosen so a period is whole cycles
    n = 12 * per
    k = np.arange(n)
    dev = amp * np.sin(2 * np.pi * k / per)
    rec = lp.run(np.full(n, WORD), t_refs=k * t_ref + dev)
    phi0 = lp.pump.lock_phase(t_ref)
    div_dev = rec.t_div - k * t_ref - phi0
    sel = k >= 4 * per                        # whole periods after the start transient
    ph = np.exp(-2j * np.pi * k[sel] / per)
    h = np.sum(div_dev[sel] * ph) / np.sum(dev[sel] * ph)
    return h / (1 - h)


class LinearLoopAgreement(unittest.TestCase):
    def test_fc_and_phase_margin(self):
        p = synthetic.params(vco=synthetic.linear_vco(kvco=KVCO), pump=synthetic.ideal_pump(icp=ICP))
        lin = dict(ll.TYPICAL, icp=ICP, kvco=KVCO, n=2 * WORD, **synthetic.TYPICAL_FILTER)
        fc_lin, pm_lin = linear_fc_pm(lin)
        # the project's transfer functions give the same closed form
        fc_t, pm_t = transfer.fc_pm(Filter(**synthetic.TYPICAL_FILTER), ICP, KVCO, 2 * WORD)
        self.assertAlmostEqual(fc_t / fc_lin, 1.0, places=6)
        self.assertAlmostEqual(pm_t, pm_lin, places=4)
        self.assertTrue(400e3 < fc_lin < 600e3 and 55 < pm_lin < 70)
        # the edge model, measured at four frequencies around fc, interpolated in log-log
        fs = np.array([p.f_ref / n for n in (250, 200, 160, 125)])     # 400, 500, 625, 800 kHz
        g = np.array([measured_open_loop(p, f) for f in fs])
        mag = np.log(np.abs(g))
        j = int(np.nonzero(mag < 0)[0][0])
        w = mag[j - 1] / (mag[j - 1] - mag[j])
        fc_edge = np.exp(np.log(fs[j - 1]) + w * (np.log(fs[j]) - np.log(fs[j - 1])))
        ang = np.unwrap(np.angle(g))
        pm_edge = 180 + np.degrees(ang[j - 1] + w * (ang[j] - ang[j - 1]))
        self.assertAlmostEqual(fc_edge / fc_lin, 1.0, delta=0.03)
        # the PFD samples once a cycle: about half a reference period of delay, 0.9 deg at 500 kHz
        self.assertAlmostEqual(pm_edge, pm_lin, delta=2.0)

    def test_gain_sign_and_factor(self):
        # doubling Icp x Kvco moves fc up (by about 1.7x for this filter); a halved one moves it down
        f = Filter(**synthetic.TYPICAL_FILTER)
        fc1, _ = transfer.fc_pm(f, ICP, KVCO, 24)
        fc2, _ = transfer.fc_pm(f, 2 * ICP, KVCO, 24)
        fc05, _ = transfer.fc_pm(f, ICP, KVCO / 2, 24)
        self.assertGreater(fc2 / fc1, 1.5)
        self.assertLess(fc05 / fc1, 0.7)
        with self.assertRaises(ValueError):
            transfer.fc_pm(f, -ICP, KVCO, 24)


class LockPoint(unittest.TestCase):
    def test_locks_at_bleed_phase_and_frequency(self):
        p = synthetic.params()
        lp = loop.Loop(p, 8, 16)
        lp.start_locked(12.1, t0=0.0, phi_extra=0.3e-9)
        rec = lp.run(np.full(4000, 12.1))
        # the offset Icp / 8 holds the divided edge T_ref / 8 = 1.25 ns behind the reference
        self.assertAlmostEqual(rec.phi[-1], 1.25e-9, delta=1e-12)
        # the VCO runs at 2 x 12.1 x 100 MHz: 2.42 GHz, 0.9 V + 20 MHz / 60 MHz/V
        f = (rec.theta[-1] - rec.theta[-1001]) / 1000 * p.f_ref
        self.assertAlmostEqual(f / 2.42e9, 1.0, delta=1e-9)
        self.assertAlmostEqual(rec.vctl[-1], 0.9 + 20e6 / 60e6, delta=2e-3)
        # the start error of 0.3 ns (VCO behind) first raises vctl above its lock value
        self.assertGreater(np.max(rec.vctl[:200]), rec.vctl[-1] + 1e-3)

    def test_extra_charge_moves_lock_phase(self):
        # 10 fC more a cycle from outside the pump: the pump must deliver 10 fC less, phi drops by
        # 10 fC / Icp = 100 ps
        p = synthetic.params()
        lp = loop.Loop(p, 8, 16)
        lp.start_locked(12.0, t0=0.0)
        rec = lp.run(np.full(4000, 12.0), q_extra=np.full(4000, 10e-15))
        self.assertAlmostEqual(rec.phi[-1], 1.25e-9 - 100e-12, delta=1e-12)
        with self.assertRaises(ValueError):
            lp.run(np.full(10, 12.0), q_extra=np.zeros(9))


if __name__ == "__main__":
    unittest.main()
