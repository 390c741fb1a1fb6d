"""The cancellation DAC's model (model/loop.py's Dac and Loop.run's dac_a): code to charge, sign,
scale, mismatch draw, and the cancellation itself in the edge-by-edge loop."""
import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import loop, mash, synthetic  # noqa: E402

ICP = 100e-6
T_CK2 = 2 / 2.4e9            # ck2 period at word 12.0 (2.4 GHz)


class DacCode(unittest.TestCase):
    def test_code_to_charge(self):
        d = loop.Dac.ideal()
        q = np.array([-31, -1, 0, 1, 31])
        np.testing.assert_allclose(d.charges_lsb(q), -q)
        i = d.current_a(q, ICP)
        # q > 0 sinks: the LSB's charge is Icp T_ck2 / 32 = 2.604 fC at 100 uA and 2.4 GHz
        np.testing.assert_allclose(i * T_CK2, -q * ICP * T_CK2 / 32, rtol=1e-12)
        self.assertAlmostEqual(i[3] * T_CK2, -2.6042e-15, delta=1e-19)

    def test_known_table_known_current(self):
        # a cell whose gain is 0.97 with +0.25 LSB at every code, measured at trim 0 (Icp 50 uA) in a
        # run whose LSB is 1.3021 fC: the model at Icp = 100 uA gives (0.25 - 0.97 q) x 100 uA / 32
        codes = np.arange(-32, 32)
        lsb = 50e-6 * T_CK2 / 32
        perm = np.random.default_rng(1).permutation(64)           # any order of the codes
        d = loop.Dac.from_table(codes[perm], ((0.25 - 0.97 * codes) * lsb)[perm], lsb)
        q = np.array([-32, -5, 0, 7, 31])
        np.testing.assert_allclose(d.current_a(q, ICP), (0.25 - 0.97 * q) * ICP / 32, rtol=1e-12)
        # the memory: a cycle after code q_prev carries beta q_prev LSB more than after q = 0
        dm = loop.Dac.from_table(codes, -codes * lsb, lsb, memory=0.02)
        np.testing.assert_allclose(dm.charges_lsb(np.array([0, 10, 10, -4])),
                                   [0.0, -10.0, -10 + 0.2, 4 + 0.2], rtol=1e-12)

    def test_bad_tables_fail(self):
        codes = np.arange(-32, 32)
        lsb = 1e-15
        good = -codes * lsb
        with self.assertRaises(ValueError):        # the wrong length
            loop.Dac.from_table(codes[:63], good[:63], lsb)
        with self.assertRaises(ValueError):
            loop.Dac(charge_lsb=-np.arange(-31, 32.0))
        bad = good.copy()
        bad[5] = np.nan
        with self.assertRaises(ValueError):        # non-finite
            loop.Dac.from_table(codes, bad, lsb)
        with self.assertRaises(ValueError):        # rising with q: the wrong sign
            loop.Dac.from_table(codes, -good, lsb)
        with self.assertRaises(ValueError):        # a code twice
            loop.Dac.from_table(np.concatenate([codes[:-1], [0]]), good, lsb)
        with self.assertRaises(ValueError):
            loop.Dac.from_table(codes, good, 0.0)

    def test_segmented_mismatch_draw(self):
        # Pelgrom: 10 /V x 3.356 mV um and 0.344 % um over sqrt(2.5 um x 20 um)
        self.assertAlmostEqual(loop.DAC_SIGMA_UNIT, math.hypot(10 * 3.356e-3, 3.443e-3) / math.sqrt(50.0),
                               places=12)
        base = loop.Dac.ideal()
        a = base.with_mismatch(np.random.default_rng(3), sigma_unit=0.05, sigma_mid=0.0)
        b = base.with_mismatch(np.random.default_rng(3), sigma_unit=0.05, sigma_mid=0.0)
        np.testing.assert_array_equal(a.charge_lsb, b.charge_lsb)
        steps = -np.diff(a.charge_lsb)              # units switched on from code q - 1 to q
        # within a row the steps are the column units; at each row carry (l 7 -> 0) the row segment
        # comes on and the seven column units go off
        u = np.arange(1, 64)
        col_steps = steps[u % 8 != 0]
        self.assertGreater(np.std(col_steps), 0.01)
        # the row segment's own relative sigma is sigma / sqrt(8): 8 x 0.05 / sqrt(8) in units
        segs = []
        for s in range(400):
            d = base.with_mismatch(np.random.default_rng(s), sigma_unit=0.05, sigma_mid=0.0)
            segs.append(-(d.charge_lsb[8] - d.charge_lsb[0]) - 8)      # code -32 -> -24: segment 0
        self.assertAlmostEqual(float(np.std(segs)), 8 * 0.05 / math.sqrt(8), delta=0.015)
        # q = 0 (u = 32: four segments) against the mid source
        d = base.with_mismatch(np.random.default_rng(9), sigma_unit=0.0, sigma_mid=0.01)
        self.assertAlmostEqual(float(np.ptp(d.charge_lsb + np.arange(-32, 32))), 0.0, places=12)

    def test_garbled(self):
        d = loop.Dac.ideal()
        for bad in ([32], [-33], [1.5]):
            with self.assertRaises(ValueError):
                d.charges_lsb(np.array(bad))


class DacInLoop(unittest.TestCase):
    def test_constant_code_moves_lock_phase(self):
        # q = +4 every cycle sinks 4 Icp T_ck2 / 32 = Icp T_ck2 / 8: the up pulse grows by T_ck2 / 8 =
        # 104.2 ps over the bleed's 1.25 ns; q = -4 shrinks it as much
        p = synthetic.params()
        d = loop.Dac.ideal()
        for q, want in ((4, 1.25e-9 + T_CK2 / 8), (-4, 1.25e-9 - T_CK2 / 8)):
            lp = loop.Loop(p, 8, 16)
            lp.start_locked(12.0, t0=0.0)
            rec = lp.run(np.full(4000, 12.0), dac_a=d.current_a(np.full(4000, q), ICP))
            self.assertAlmostEqual(rec.phi[-1], want, delta=0.5e-12)
        with self.assertRaises(ValueError):
            lp.run(np.full(10, 12.0), dac_a=np.zeros(9))
        with self.assertRaises(ValueError):
            lp.run(np.full(3, 12.0), dac_a=np.array([0.0, np.nan, 0.0]))

    def test_cancellation(self):
        # at 12.1 with an ideal pump, the DAC driven by the MASH's q takes out most of the VCO's phase
        # wander; with q's sign swapped it doubles the error instead
        p = synthetic.params()
        n = 6000
        mods, s1, c2, _, q = mash.mash2(12, 104858, n, with_q=True)
        word = 12 + 104858 / 2 ** 20
        d = loop.Dac.ideal()

        def wander(dac_a):
            lp = loop.Loop(p, 8, 16)
            lp.start_locked(word, t0=0.0)
            rec = lp.run(mods.astype(float), dac_a=dac_a)
            k = np.arange(n)
            th = rec.theta - rec.theta[0] - 2 * word * k
            th = th[2000:] - np.mean(th[2000:])
            return float(np.std(th))

        off = wander(None)
        on = wander(d.current_a(q, ICP))
        swapped = wander(d.current_a(-q, ICP))
        self.assertLess(on, off / 10)
        self.assertGreater(swapped, 1.5 * off)


if __name__ == "__main__":
    unittest.main()
