"""layout/pair_loads.py: each pair's line loads from an extraction, in fF, and their difference."""
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import pair_loads as pl  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "pair_loads.spice")
SCRIPT = os.path.join(ROOT, "layout", "pair_loads.py")


class PairLoads(unittest.TestCase):
    def setUp(self):
        with open(CASE) as f:
            self.lines = f.readlines()

    def test_known_loads(self):
        rows = {r[0]: r for r in pl.table(self.lines)}
        # upo 10 + 1 (to upx), upx 12 + 1: difference -2 fF (sign a - b)
        self.assertAlmostEqual(rows["upo"][1], 11.0, places=6)
        self.assertAlmostEqual(rows["upo"][3], 13.0, places=6)
        self.assertAlmostEqual(rows["upo"][4], -2.0, places=6)
        self.assertAlmostEqual(rows["dnbo"][4], 0.5, places=6)
        # the coupling capacitor counts on both lines; a continuation line is read
        self.assertAlmostEqual(rows["guo"][1], 2.5, places=6)
        self.assertAlmostEqual(rows["guo"][3], 3.0, places=6)
        self.assertAlmostEqual(rows["gdo"][4], 0.0, places=6)

    def test_missing_net_fails(self):
        lines = [l for l in self.lines if "gdx" not in l]
        with self.assertRaises(pl.LoadError):
            pl.table(lines)

    def test_net_without_capacitor_fails(self):
        lines = [l for l in self.lines if not l.startswith("C8")]
        with self.assertRaises(pl.LoadError):
            pl.table(lines)

    def test_garbled_value_fails(self):
        lines = [l.replace("3f", "3q") if l.startswith("C8") else l for l in self.lines]
        with self.assertRaises(pl.LoadError):
            pl.table(lines)

    def test_command(self):
        r = subprocess.run([sys.executable, SCRIPT, CASE], capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("largest difference 2.00 fF", r.stdout)
        r = subprocess.run([sys.executable, SCRIPT, CASE + ".missing"], capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
