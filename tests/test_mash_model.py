"""The MASH's equations (model/mash.py) against the RTL's unpipelined reference in Icarus."""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import mash  # noqa: E402


def rtl_sequence(nint, frac, cycles):
    """(modulus, q) of each sample from the reference in Icarus."""
    with tempfile.TemporaryDirectory() as d:
        vvp = os.path.join(d, "dump")
        subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "tests/rtl/mash2_dump_tb.sv"),
                        os.path.join(ROOT, "tests/rtl/mash2_ref.sv")], check=True, capture_output=True)
        out = subprocess.run(["vvp", "-n", vvp, f"+nint={nint}", f"+frac={frac}", f"+cycles={cycles}"],
                             check=True, capture_output=True, text=True).stdout
    rows = [line.split() for line in out.splitlines()]
    rows = [r for r in rows if len(r) == 2 and all(x.lstrip("-").isdigit() for x in r)]
    return np.array([int(r[0]) for r in rows]), np.array([int(r[1]) for r in rows])


class MashEquations(unittest.TestCase):
    def test_equals_rtl_reference(self):
        for nint, frac in ((11, 734003), (12, 104858), (12, 0), (12, 2 ** 20 - 1)):
            mod_rtl, q_rtl = rtl_sequence(nint, frac, 600)
            model, _, _, _, q = mash.mash2(nint, frac, 600, with_q=True)
            self.assertEqual(mod_rtl.size, 600)
            np.testing.assert_array_equal(model, mod_rtl)
            np.testing.assert_array_equal(q, q_rtl)

    def test_mean_range_and_error(self):
        frac = 734003
        mod, s1, c2, d = mash.mash2(11, frac, 2 ** 15)
        self.assertGreaterEqual(mod.min(), 9)
        self.assertLessEqual(mod.max(), 13)
        e = mash.accumulated_error(s1, c2)
        running = np.cumsum(mod - 11 - (frac + d) / 2 ** 20)
        np.testing.assert_allclose(e, running, atol=1e-9)   # E is the accumulated phase error
        self.assertTrue(np.all(e > -1) and np.all(e <= 1))

    def test_code_within_a_32nd_of_the_error(self):
        # q / 32 follows E within 1/32 step, both signs, and spans most of -31..31
        for nint, frac in ((11, 734003), (12, 0), (12, 64)):
            mod, s1, c2, d, q = mash.mash2(nint, frac, 2 ** 14, with_q=True)
            e = mash.accumulated_error(s1, c2)
            r = e - q / 32
            self.assertTrue(np.all(np.abs(r) < 1 / 32), (nint, frac, np.abs(r).max()))
            self.assertTrue(np.all(np.abs(q) <= 31))
        self.assertLess(q.min(), -20)
        self.assertGreater(q.max(), 20)
        # late edge (E > 0) gives q > 0: the sign the DAC's sink takes
        big = np.abs(e) > 0.5
        self.assertTrue(np.all(np.sign(q[big]) == np.sign(e[big])))

    def test_dither_zero_mean(self):
        d = mash.dither_bits(32767)
        self.assertEqual(int(d.sum()), 0)
        self.assertEqual(int(np.count_nonzero(d == 1)), 16383)
        self.assertEqual(int(np.count_nonzero(d == 0)), 1)
        # the mean modulus at 12.0 over one dither period is 12 exactly, to the end states
        mod, s1, c2, _ = mash.mash2(12, 0, 32767)
        self.assertLessEqual(abs(int(mod.sum()) - 12 * 32767), 1)

    def test_bad_word(self):
        with self.assertRaises(ValueError):
            mash.mash2(12, 2 ** 20, 10)
        with self.assertRaises(ValueError):
            mash.mash2(12, 0, 10, dither=[2] * 10)


if __name__ == "__main__":
    unittest.main()
