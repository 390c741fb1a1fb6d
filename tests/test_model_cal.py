"""The band search and trim rules (model/cal.py) on hand-made VCO tables with known answers."""
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import cal, synthetic  # noqa: E402
from model.params import VcoTable  # noqa: E402


def table(f_at_09, kvco=60e6):
    """16 straight bands with f(0.9 V) given per band."""
    v = synthetic.VCTL
    f = np.array([fb + kvco * (v - 0.9) for fb in f_at_09])
    return VcoTable(bands=np.arange(16, dtype=float), vctl=v.copy(), f_hz=f)


def evenly(f8=2.4e9, step=25e6, kvco=60e6):
    return table([f8 + (b - 8) * step for b in range(16)], kvco)


class Counting(unittest.TestCase):
    def test_count_is_w_at_target_and_floors(self):
        self.assertEqual(cal.count(2.4e9, 12.0, 1024, 100e6), 1024)
        self.assertEqual(cal.count(2.4e9 * (1 + 0.4 / 1024), 12.0, 1024, 100e6), 1024)
        self.assertEqual(cal.count(2.4e9 * (1 + 0.6 / 1024), 12.0, 1024, 100e6), 1025)
        self.assertEqual(cal.count(2.4e9 * (1 + 0.6 / 1024), 12.0, 1024, 100e6, phase0=0.0), 1024)

    def test_trim_code_formula(self):
        # 60 MHz/V over 0.2 V at M = 12: D = 16384 x 12 MHz / 2.4 GHz = 81.92, code 16
        self.assertEqual(cal.trim_code(82, 12.0), (16, True))
        self.assertEqual(cal.trim_code(61, 12.0), (27, True))          # 45 MHz/V: more current
        self.assertEqual(cal.trim_code(123, 12.0), (5, True))          # 90 MHz/V: less current
        self.assertEqual(cal.trim_code(41, 12.0), (31, False))         # 30 MHz/V: pinned at 31
        self.assertEqual(cal.trim_code(300, 12.0), (0, False))         # pinned at 0
        self.assertEqual(cal.trim_code(0, 12.0)[1], False)
        self.assertEqual(cal.trim_code(-3, 12.0)[1], False)
        self.assertAlmostEqual(cal.C_K, 983.04, places=9)
        self.assertEqual(cal.round_half_up(2.5), 3)
        self.assertEqual(cal.round_half_up(-0.5), 0)


class BandSearch(unittest.TestCase):
    def test_exact_band(self):
        p = synthetic.params(vco=evenly())
        r = cal.calibrate(p, 12.0)
        self.assertTrue(r.ok, r.reason)
        self.assertEqual(r.band, 8)
        self.assertEqual(r.code, 16)
        self.assertAlmostEqual(r.v_lock, 0.9, delta=1e-3)
        self.assertAlmostEqual(r.presets[0], 0.7, places=9)          # count(0.9 V) = W_B: 0.7 to 0.9 V

    def test_nearer_neighbour_in_both_orders(self):
        # the target sits 0.3 band steps above band 7's f(0.9 V), then 0.7 steps: band 7, then band 8
        for frac, expect, presets in ((0.3, 7, (0.9, 1.1)), (0.7, 8, (0.7, 0.9))):
            p = synthetic.params(vco=evenly(f8=2.4e9 + (1 - frac) * 25e6))
            r = cal.calibrate(p, 12.0)
            self.assertTrue(r.ok, r.reason)
            self.assertEqual(r.band, expect, frac)
            np.testing.assert_allclose(r.presets, presets, atol=1e-9)
            # the lock voltage: 0.9 V + the miss over Kvco, on the side the presets bracket
            miss = 2.4e9 - (2.4e9 + (1 - frac) * 25e6 + (expect - 8) * 25e6)
            self.assertAlmostEqual(r.v_lock, 0.9 + miss / 60e6, delta=1e-3)

    def test_presets_follow_vdd(self):
        p = synthetic.params(vco=evenly(f8=2.4e9 - 5e6), vdd=1.71)
        r = cal.calibrate(p, 12.0)
        np.testing.assert_allclose(r.presets, (1.71 * 9 / 18, 1.71 * 11 / 18), atol=1e-9)

    def test_target_past_top_band(self):
        # band 15 at 2.4 GHz - 0.4 step: kept with a miss under half a step; 0.6 step: failure
        ok = synthetic.params(vco=evenly(f8=2.4e9 - 7 * 25e6 - 0.4 * 25e6))
        r = cal.calibrate(ok, 12.0)
        self.assertTrue(r.ok, r.reason)
        self.assertEqual(r.band, 15)
        bad = synthetic.params(vco=evenly(f8=2.4e9 - 7 * 25e6 - 0.6 * 25e6))
        r = cal.calibrate(bad, 12.0)
        self.assertFalse(r.ok)
        self.assertEqual(r.band, 15)
        self.assertIn("half the step", r.reason)

    def test_target_below_band_zero_fails(self):
        r = cal.calibrate(synthetic.params(vco=evenly(f8=2.4e9 + 8 * 25e6 + 0.6 * 25e6)), 12.0)
        self.assertFalse(r.ok)
        self.assertEqual(r.band, 0)

    def test_gap_between_bands(self):
        # bands 0..7 end 60 MHz below the target, bands 8..15 start 60 MHz above: a 120 MHz gap,
        # each side 2.4 steps of 25 MHz from the target
        f = [2.4e9 - 60e6 - (7 - b) * 25e6 for b in range(8)] + [2.4e9 + 60e6 + (b - 8) * 25e6 for b in range(8, 16)]
        r = cal.calibrate(synthetic.params(vco=table(f)), 12.0)
        self.assertTrue(r.ok)          # the half-step rule measures the step between the two bands: 120 MHz
        self.assertTrue(np.isnan(r.v_lock))   # but 60 MHz at 60 MHz/V needs 1.9 V: beyond the table
        f2 = [2.4e9 - 70e6 - (7 - b) * 25e6 for b in range(8)] + [2.4e9 + 30e6 + (b - 8) * 25e6 for b in range(8, 16)]
        r2 = cal.calibrate(synthetic.params(vco=table(f2)), 12.0)
        self.assertTrue(r2.ok)
        self.assertEqual(r2.band, 8)   # the nearer of the two

    def test_trim_pinned_and_flat(self):
        r = cal.calibrate(synthetic.params(vco=evenly(kvco=30e6)), 12.0)
        self.assertFalse(r.ok)
        self.assertEqual(r.code, 31)
        r = cal.calibrate(synthetic.params(vco=evenly(kvco=0.0)), 12.0)
        self.assertFalse(r.ok)

    def test_kvco_both_ends_of_reach(self):
        for kvco, code in ((45e6, 27), (90e6, 5)):
            r = cal.calibrate(synthetic.params(vco=evenly(kvco=kvco)), 12.0)
            self.assertTrue(r.ok, r.reason)
            self.assertAlmostEqual(r.code, code, delta=1)

    def test_garbled_tables_fail(self):
        t = evenly()
        with self.assertRaises(ValueError):
            cal.calibrate(synthetic.params(vco=VcoTable(t.bands[:8], t.vctl, t.f_hz[:8])), 12.0)
        f = t.f_hz.copy()
        f[3, 2] = np.nan
        with self.assertRaises(ValueError):
            cal.calibrate(synthetic.params(vco=VcoTable(t.bands, t.vctl, f)), 12.0)
        with self.assertRaises(ValueError):
            cal.calibrate(synthetic.params(vco=VcoTable(t.bands, t.vctl[::-1], t.f_hz)), 12.0)
        with self.assertRaises(ValueError):
            cal.calibrate(synthetic.params(vco=t), 17.0)


if __name__ == "__main__":
    unittest.main()
