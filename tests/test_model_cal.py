"""The band search and trim rules (model/cal.py) on hand-made VCO tables with known answers."""
import math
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
        # 0.75 step: a miss of 8 counts +-1 against a step of 10.7 +-1, a failure at any window phase
        bad = synthetic.params(vco=evenly(f8=2.4e9 - 7 * 25e6 - 0.75 * 25e6))
        r = cal.calibrate(bad, 12.0)
        self.assertFalse(r.ok)
        self.assertEqual(r.band, 15)
        self.assertIn("half the step", r.reason)

    def test_target_below_band_zero_fails(self):
        # 0.75 step below band 0: a failure at any window phase (at 0.6 step, a miss of 6.4 counts
        # against a step of 10.7, one count either way of each passes on some phases)
        r = cal.calibrate(synthetic.params(vco=evenly(f8=2.4e9 + 8 * 25e6 + 0.75 * 25e6)), 12.0)
        self.assertFalse(r.ok)
        self.assertEqual(r.band, 0)

    def test_gap_between_bands(self):
        # bands 0..7 end 60 MHz below the target, bands 8..15 start 60 MHz above: a 120 MHz gap, each
        # side 2.4 steps of 25 MHz from the target. The half-step rule passes (it measures the 120 MHz
        # step); the trim's bracket rule fails it: 60 MHz at 60 MHz/V is 1 V past 0.9 V, 0.8 V beyond
        # the 0.9 to 1.1 V bracket, four chords (the old rules, without it, passed this word)
        f = [2.4e9 - 60e6 - (7 - b) * 25e6 for b in range(8)] + [2.4e9 + 60e6 + (b - 8) * 25e6 for b in range(8, 16)]
        r = cal.calibrate(synthetic.params(vco=table(f)), 12.0)
        self.assertFalse(r.ok)
        self.assertIn("beyond the bracket", r.reason)
        self.assertEqual(r.attempts, 1 + cal.N_RETRY)
        self.assertTrue(np.isnan(r.v_lock))   # 1.9 V: beyond the table too
        # 15 MHz above band 8, 85 below band 7: band 8, lock at 0.65 V, 0.05 V past the 0.7 V preset
        f2 = [2.4e9 - 85e6 - (7 - b) * 25e6 for b in range(8)] + [2.4e9 + 15e6 + (b - 8) * 25e6 for b in range(8, 16)]
        r2 = cal.calibrate(synthetic.params(vco=table(f2)), 12.0)
        self.assertTrue(r2.ok, r2.reason)
        self.assertEqual(r2.band, 8)   # the nearer of the two
        self.assertAlmostEqual(r2.v_lock, 0.65, delta=1e-3)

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


class RtlRules(unittest.TestCase):
    """Where kutani_bandcal / kutani_trim / kutani_seq differ from the rules the model held before."""

    def test_trim_code_in_the_logic_integers(self):
        # M_q truncates frac to 8 bits: at frac = 16949 (M = 12.01616) M_q = 12.015625; with D = 68
        # 32 C_K / (D M) = 38.4987 rounds to 38 (code 22), the logic's q2 = floor(16106128 / (68 x
        # 3076)) = 77, (77 + 1) / 2 = 39: code 23
        self.assertEqual(cal.trim_code_bits(68, 12, 16949), (23, 23))
        self.assertEqual(cal.trim_code(68, 12 + 16949.5 / 2 ** 20), (23, True))
        self.assertEqual(cal.round_half_up(32 * cal.C_K / (68 * (12 + 16949.5 / 2 ** 20))) - 16, 22)
        self.assertEqual(cal.word_bits(12 + 16949.5 / 2 ** 20), (12, 16949))
        # q2 saturates at 255: code 31, pinned
        self.assertEqual(cal.trim_code_bits(20, 12, 0), (31, 112))

    def test_bracket_rule_both_brackets(self):
        # 13 MHz past a preset at 60 MHz/V is 0.217 V, more than the 0.2 V chord: fails in both
        # directions; 11 MHz (0.183 V) passes
        for sign in (1.0, -1.0):
            for off, ok in ((13e6, False), (11e6, True)):
                # the target 0.2 V + off beyond 0.9 V on the sign's side: band 8's f(0.9 V) moved
                f8 = 2.4e9 - sign * (12e6 + off)
                r = cal.calibrate(synthetic.params(vco=evenly(f8=f8, step=80e6)), 12.0)
                self.assertEqual(r.band, 8)
                self.assertEqual(r.ok, ok, (sign, off, r.reason))
                np.testing.assert_allclose(r.presets, (0.9, 1.1) if sign > 0 else (0.7, 0.9), atol=1e-9)
                if not ok:
                    self.assertIn("beyond the bracket", r.reason)

    def test_trim_order_off_centre_first(self):
        for f8, first in ((2.4e9 - 5e6, "high"), (2.4e9 + 5e6, "low")):
            r = cal.calibrate(synthetic.params(vco=evenly(f8=f8)), 12.0)
            self.assertTrue(r.ok, r.reason)
            trim = [c for c in r.counts if c[2] == cal.W_T]
            self.assertEqual([c[1] for c in trim], [first, "mid"])
            hi, lo = (trim[0][3], trim[1][3]) if first == "high" else (trim[1][3], trim[0][3])
            self.assertEqual(r.d, hi - lo)

    def test_phase_carried_between_windows(self):
        # band 8 at 2.4 GHz + 0.6 count (rate r8 = 1 + 0.6 / 1024 divided cycles a reference cycle):
        # window 1 from phase0 = 0.5 counts floor(1025.1) = 1025, too fast: band 4 next. Band 4 changes
        # on the 5th divided edge after the close; the next window opens 128 reference cycles after it.
        f8 = 2.4e9 * (1 + 0.6 / 1024)
        step = 25e6
        p = synthetic.params(vco=evenly(f8=f8, step=step))
        r = cal.calibrate(p, 12.0, phase0=0.5)
        self.assertEqual(r.counts[0][:4], (8, "mid", 1024, 1025))
        r8 = f8 / 2.4e9
        r4 = (f8 - 4 * step) / 2.4e9
        psi = 0.5 + 1024 * r8
        used = (math.floor(psi) + 5 - psi) / r8          # reference cycles to the 5th edge
        psi2 = math.floor(psi) + 5 + r4 * (128 - used)
        self.assertAlmostEqual(r.phases[1], psi2 - math.floor(psi2), places=9)
        self.assertEqual(r.counts[1][0], 4)
        self.assertEqual(r.counts[1][3], math.floor(psi2 + 1024 * r4) - math.floor(psi2))
        # the first count follows phase0: at 0.1 it reads 1024 (count >= W_B: bit 8 still cleared)
        r0 = cal.calibrate(p, 12.0, phase0=0.1)
        self.assertEqual(r0.counts[0][3], 1024)
        self.assertEqual(r0.counts[1][0], 4)
        self.assertAlmostEqual(r0.phases[0], 0.1, places=12)
        with self.assertRaises(ValueError):
            cal.calibrate(p, 12.0, phase0=1.0)

    def test_searched_band_counted_again(self):
        # six band counts: four trials, b, then its neighbour; the kept band obeys the rules on them
        for frac in (0.1, 0.3, 0.5, 0.7, 0.9):
            for ph in (0.05, 0.5, 0.95):
                p = synthetic.params(vco=evenly(f8=2.4e9 + (1 - frac) * 25e6))
                r = cal.calibrate(p, 12.0, phase0=ph)
                band_counts = [c for c in r.counts if c[2] == cal.W_B][:6]
                self.assertEqual(len(band_counts), 6)
                (b, _, _, c_b), (n, _, _, c_n) = band_counts[4], band_counts[5]
                self.assertEqual(n, b + 1 if c_b < cal.W_B else b - 1)
                keep_n = abs(c_n - cal.W_B) < abs(c_b - cal.W_B)
                self.assertEqual(r.band, n if keep_n else b, (frac, ph))

    def test_tie_keeps_searched_band(self):
        # bands 7 and 8 symmetric about the target (-6 and +6 counts at 0.9 V): a tie keeps b = 7
        f = [2.4e9 * (1 - 6 / 1024) + (b - 7) * 2.4e9 * 12 / 1024 for b in range(16)]
        r = cal.calibrate(synthetic.params(vco=table(f)), 12.0, phase0=0.0)
        band_counts = [c for c in r.counts if c[2] == cal.W_B]
        self.assertEqual([c[3] - cal.W_B for c in band_counts[4:6]], [-6, 6])
        self.assertEqual(r.band, 7)

    def test_cal_fail_after_retries(self):
        r = cal.calibrate(synthetic.params(vco=evenly(kvco=30e6)), 12.0)
        self.assertFalse(r.ok)
        self.assertEqual(r.attempts, 1 + cal.N_RETRY)
        self.assertIn("cal_fail", r.reason)
        self.assertEqual(len([c for c in r.counts if c[2] == cal.W_B]), 6 * (1 + cal.N_RETRY))


if __name__ == "__main__":
    unittest.main()
