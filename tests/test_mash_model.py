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
    with tempfile.TemporaryDirectory() as d:
        vvp = os.path.join(d, "dump")
        subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "tests/rtl/mash2_dump_tb.sv"),
                        os.path.join(ROOT, "tests/rtl/mash2_ref.sv")], check=True)
        out = subprocess.run(["vvp", "-n", vvp, f"+nint={nint}", f"+frac={frac}", f"+cycles={cycles}"],
                             check=True, capture_output=True, text=True).stdout
    return np.array([int(line) for line in out.splitlines() if line.strip().isdigit()])


class MashEquations(unittest.TestCase):
    def test_equals_rtl_reference(self):
        for nint, frac in ((11, 734003), (12, 104858), (12, 0)):
            rtl = rtl_sequence(nint, frac, 400)
            model, _, _, _ = mash.mash2(nint, frac, 400)
            self.assertEqual(rtl.size, 400)
            np.testing.assert_array_equal(model, rtl)

    def test_mean_range_and_error(self):
        frac = 734003
        mod, s1, c2, d = mash.mash2(11, frac, 2 ** 15)
        self.assertGreaterEqual(mod.min(), 10)
        self.assertLessEqual(mod.max(), 13)
        e = mash.accumulated_error(s1, c2)
        running = np.cumsum(mod - 11 - (frac + d) / 2 ** 20)
        np.testing.assert_allclose(e, running, atol=1e-9)   # E is the accumulated phase error
        self.assertTrue(np.all(e > -1) and np.all(e <= 1))

    def test_dither_half_on_average(self):
        d = mash.dither_bits(32767)
        self.assertEqual(int(d.sum()), 16384)

    def test_bad_word(self):
        with self.assertRaises(ValueError):
            mash.mash2(12, 2 ** 20, 10)


if __name__ == "__main__":
    unittest.main()
