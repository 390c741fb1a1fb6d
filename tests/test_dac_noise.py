"""benches/dac_noise.py: the cell's noise deck, the pulse-state check and the duty-scaled spectrum."""
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dac_noise as dn  # noqa: E402


class Post(unittest.TestCase):
    def test_duty_known_answer(self):
        # 4 ck2 periods of 2 / 2.4 GHz in a 10 ns cycle: a third
        self.assertAlmostEqual(dn.duty(2.4e9, 100e6), 1 / 3, places=12)
        for bad in ((0.2e9, 100e6), (float("nan"), 100e6)):
            with self.assertRaises(dn.DacNoiseError):
                dn.duty(*bad)

    def test_duty_scaled_spectrum(self):
        f = np.logspace(3, 9, 61)
        s = 1e-24 * (1 + 1e5 / f)             # white with a 100 kHz flicker corner
        g = np.array([1e4, 1e5, 1e6, 5e7])
        y = dn.dac_noise_from(g, f, s, 1 / 3)
        np.testing.assert_allclose(y, 1e-24 * (1 + 1e5 / g) / 3, rtol=1e-3)
        # a factor of 2 in the duty shows
        self.assertAlmostEqual(float(dn.dac_noise_from(g, f, s, 2 / 3)[0] / y[0]), 2.0, places=9)

    def test_garbled_record_fails(self):
        f = np.logspace(3, 9, 61)
        s = np.full(f.size, 1e-24)
        g = np.array([1e4, 5e7])
        for ff, ss in ((f[:-1], s), (f[::-1], s), (f, np.where(f > 1e6, np.nan, s)), (f, -s),
                       (f, np.zeros(f.size))):
            with self.assertRaises(dn.DacNoiseError):
                dn.dac_noise_from(g, ff, ss, 1 / 3)
        with self.assertRaises(dn.DacNoiseError):        # the grid beyond the run
            dn.dac_noise_from(np.array([1e2, 5e7]), f, s, 1 / 3)
        with self.assertRaises(dn.DacNoiseError):
            dn.dac_noise_from(g, f, s, 1.5)

    def test_pulse_state_check(self):
        icp = dn.icp(16)                       # 100 uA
        dn.check_pulse_state(-31 * icp / 128, 16)
        dn.check_pulse_state(-31 * icp / 128 * 1.1, 16)
        for bad in (31 * icp / 128, 0.0, -31 * icp / 64, float("nan")):   # sign swapped, off, 2x
            with self.assertRaises(dn.DacNoiseError):
                dn.check_pulse_state(bad, 16)

    def test_op_file(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "dac_op.txt"
            p.write_text("i31 -2.4e-05\ni0 1.0e-08\n")
            self.assertEqual(dn.read_op(p), {"i31": -2.4e-05, "i0": 1.0e-08})
            p.write_text("i31 -2.4e-05\n")
            with self.assertRaises(dn.DacNoiseError):
                dn.read_op(p)
            p.write_text("i31 x\ni0 0\n")
            with self.assertRaises(dn.DacNoiseError):
                dn.read_op(p)
            with self.assertRaises(dn.DacNoiseError):
                dn.read_op(Path(d) / "none.txt")


class Deck(unittest.TestCase):
    def test_codes_and_ports(self):
        self.assertEqual(dn.code_levels(0), ([1, 1, 1, 1, 0, 0, 0], [0] * 7))
        self.assertEqual(dn.code_levels(31), ([1] * 7, [1] * 7))
        self.assertEqual(dn.code_levels(-32), ([0] * 7, [0] * 7))
        r, c = dn.code_levels(-23)            # u = 9: one segment, one column unit
        self.assertEqual((sum(r), sum(c)), (1, 1))
        with self.assertRaises(dn.DacNoiseError):
            dn.code_levels(32)
        d = dn.deck(16, 0.9)
        self.assertIn("xd vdd 0 tref en r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 c4 c5 c6 div ck2 out cdac", d)
        self.assertIn("vhold0 xd.p 0 {vdd}", d)
        self.assertIn("set num_threads=1", d)
        # q = 31 first, then q = 0: rows 4..6 and every column turned off (their sources to vdd)
        self.assertEqual(d.count("alter "), 10)
        self.assertIn("alter vr4 dc = $&vdd_now", d)
        self.assertNotIn("alter vr3", d)


if __name__ == "__main__":
    unittest.main()
