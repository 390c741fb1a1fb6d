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
        np.testing.assert_allclose(d.net_units(q), q)
        i = d.current_a(q, ICP)
        # q > 0 sinks: the LSB's charge is Icp T_ck2 / 32 = 2.604 fC at 100 uA and 2.4 GHz
        np.testing.assert_allclose(i * T_CK2, -q * ICP * T_CK2 / 32, rtol=1e-12)
        self.assertAlmostEqual(i[3] * T_CK2, -2.6042e-15, delta=1e-19)

    def test_thermometer_steps_one_unit_in_order(self):
        d = loop.Dac.drawn(seed=7, sigma_unit=0.05)
        steps = np.diff(d.net_units(np.arange(-32, 32)))    # code q-1 to q switches unit q + 32 on
        np.testing.assert_allclose(steps, d.units, rtol=1e-12)
        # q = 0: the 32 units sunk against the mid-scale source
        self.assertAlmostEqual(float(d.net_units([0])[0]), d.units[:32].sum() - 32 * d.mid, places=12)

    def test_mismatch_draw(self):
        # Pelgrom: 10 /V x 3.356 mV um and 0.344 % um over sqrt(2.5 um x 20 um)
        self.assertAlmostEqual(loop.DAC_SIGMA_UNIT, math.hypot(10 * 3.356e-3, 3.443e-3) / math.sqrt(50.0),
                               places=12)
        a, b = loop.Dac.drawn(seed=3), loop.Dac.drawn(seed=3)
        np.testing.assert_array_equal(a.units, b.units)
        self.assertFalse(np.array_equal(a.units, loop.Dac.drawn(seed=4).units))
        u = np.concatenate([loop.Dac.drawn(seed=s, sigma_unit=0.01).units for s in range(200)])
        self.assertAlmostEqual(float(np.std(u)), 0.01, delta=0.0005)
        self.assertAlmostEqual(float(np.mean(u)), 1.0, delta=0.0005)

    def test_garbled(self):
        d = loop.Dac.ideal()
        for bad in ([32], [-33], [1.5]):
            with self.assertRaises(ValueError):
                d.net_units(bad)
        with self.assertRaises(ValueError):
            loop.Dac(units=np.ones(31), mid=1.0).net_units([0])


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
