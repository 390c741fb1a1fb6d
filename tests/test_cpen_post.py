"""Tests of benches/cpen_post.py: known excursions and ready times, factor 2, signs, order, bad input."""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import cpen_post  # noqa: E402

T_EN = 105e-9
T_PRE = 295e-9
HEADER = "time xa xp iu id"
DECK = ".param ten=105n\n.param tpre=295n\n"


def clean_up(t):
    """Up-held pump: off before cp_en, Iup = 100 uA until pre falls, then Iup - Ibleed = 87.5 uA."""
    return np.where(t < T_EN, 0.0, np.where(t < T_PRE, 100e-6, 87.5e-6))


def clean_down(t):
    return np.where(t < T_EN, 0.0, -100e-6)


def record(xa=None, xp=None, iu=None, idn=None, t_end=1.5e-6, dt=0.5e-9):
    """A table on a uniform grid: each argument a function of time (defaults: settled, clean pump)."""
    t = np.arange(0.0, t_end + dt / 2, dt)
    zero = lambda tt: 0.0 * tt  # noqa: E731
    cols = [t] + [f(t) for f in (xa or zero, xp or zero, iu or clean_up, idn or clean_down)]
    return {name: col for name, col in zip(cpen_post.COLUMNS, cols)}


def pulse(t0, width, value):
    return lambda t: np.where((t >= t0) & (t < t0 + width), value, 0.0)


class Excursion(unittest.TestCase):
    def test_clean_record(self):
        out = cpen_post.figures(record(), T_EN, T_PRE)
        self.assertAlmostEqual(out["enable_excursion_mv"], 0.0, places=9)
        self.assertAlmostEqual(out["pre_excursion_mv"], 0.0, places=9)
        self.assertAlmostEqual(out["ready_ns"], 0.0, delta=0.3)  # a step at the release: one grid step
        self.assertAlmostEqual(out["pre_ready_ns"], 0.0, delta=0.3)

    def test_known_dip_whole_cycles(self):
        # -168 mV held over cycles 2..4 after cp_en: the cycle means read 168 mV, P reads nothing
        out = cpen_post.figures(record(xa=pulse(T_EN + 20e-9, 30e-9, -0.168)), T_EN, T_PRE)
        self.assertAlmostEqual(out["enable_excursion_mv"], 168.0, delta=0.5)
        self.assertAlmostEqual(out["pre_excursion_mv"], 0.0, places=6)

    def test_factor_two_and_sign(self):
        small = cpen_post.figures(record(xp=pulse(T_PRE + 50e-9, 40e-9, 0.05)), T_EN, T_PRE)["pre_excursion_mv"]
        large = cpen_post.figures(record(xp=pulse(T_PRE + 50e-9, 40e-9, -0.10)), T_EN, T_PRE)["pre_excursion_mv"]
        self.assertAlmostEqual(small, 50.0, delta=0.3)
        self.assertAlmostEqual(large, 100.0, delta=0.3)

    def test_ripple_inside_a_cycle_averages_out(self):
        # a zero-mean sawtooth of 30 mV inside each reference cycle: cycle means stay at zero, the peak not
        saw = lambda t: 0.03 * (((t - T_EN) % 10e-9) / 10e-9 - 0.5)  # noqa: E731
        out = cpen_post.figures(record(xa=saw, dt=0.05e-9), T_EN, T_PRE)
        self.assertLess(out["enable_excursion_mv"], 0.2)
        self.assertAlmostEqual(out["enable_peak_mv"], 15.0, delta=0.5)

    def test_settled_value_is_the_end_not_zero(self):
        out = cpen_post.figures(record(xa=lambda t: 0.02 + 0.0 * t), T_EN, T_PRE)
        self.assertAlmostEqual(out["enable_excursion_mv"], 0.0, places=6)

    def test_before_release_not_counted(self):
        out = cpen_post.figures(record(xa=pulse(20e-9, 50e-9, -0.3), xp=pulse(200e-9, 50e-9, 0.3)), T_EN, T_PRE)
        self.assertAlmostEqual(out["enable_excursion_mv"], 0.0, places=6)
        self.assertAlmostEqual(out["pre_excursion_mv"], 0.0, places=6)


class Ready(unittest.TestCase):
    def test_known_ready_after_enable(self):
        iu = lambda t: np.where(t < T_EN + 60e-9, 0.0, clean_up(t))  # noqa: E731
        out = cpen_post.figures(record(iu=iu), T_EN, T_PRE)
        self.assertAlmostEqual(out["ready_ns"], 60.0, delta=0.6)
        self.assertAlmostEqual(out["pre_ready_ns"], 0.0, delta=0.6)

    def test_later_of_up_and_down_both_orders(self):
        iu1 = lambda t: np.where(t < T_EN + 30e-9, 0.0, clean_up(t))  # noqa: E731
        id1 = lambda t: np.where(t < T_EN + 70e-9, 0.0, clean_down(t))  # noqa: E731
        iu2 = lambda t: np.where(t < T_EN + 70e-9, 0.0, clean_up(t))  # noqa: E731
        id2 = lambda t: np.where(t < T_EN + 30e-9, 0.0, clean_down(t))  # noqa: E731
        a = cpen_post.figures(record(iu=iu1, idn=id1), T_EN, T_PRE)["ready_ns"]
        b = cpen_post.figures(record(iu=iu2, idn=id2), T_EN, T_PRE)["ready_ns"]
        self.assertAlmostEqual(a, 70.0, delta=0.6)
        self.assertAlmostEqual(b, 70.0, delta=0.6)

    def test_exponential_settling_after_pre(self):
        # after pre falls the bleed comes in with 1 - exp(-t / 20 ns): the 12.5 uA step is within 2 % of
        # 87.5 uA (1.75 uA) after 20 ns x ln(12.5 / 1.75) = 39.3 ns
        def iu(t):
            tail = 12.5e-6 * (1 - np.exp(-np.clip(t - T_PRE, 0, None) / 20e-9))
            return np.where(t < T_EN, 0.0, 100e-6 - np.where(t < T_PRE, 0.0, tail))
        out = cpen_post.figures(record(iu=iu, dt=0.1e-9), T_EN, T_PRE)
        self.assertAlmostEqual(out["pre_ready_ns"], 20.0 * np.log(12.5 / 1.75), delta=0.3)

    def test_wrong_sign_fails(self):
        with self.assertRaises(cpen_post.PostError):
            cpen_post.figures(record(iu=lambda t: -clean_up(t)), T_EN, T_PRE)
        with self.assertRaises(cpen_post.PostError):
            cpen_post.figures(record(idn=lambda t: -clean_down(t)), T_EN, T_PRE)

    def test_unsettled_fails(self):
        ramp = lambda t: 87.5e-6 * (0.5 + t / 1.5e-6)  # noqa: E731
        with self.assertRaises(cpen_post.PostError):
            cpen_post.figures(record(iu=ramp), T_EN, T_PRE)

    def test_releases_out_of_order_fail(self):
        with self.assertRaises(cpen_post.PostError):
            cpen_post.figures(record(), T_PRE, T_EN)


class BadInput(unittest.TestCase):
    def write(self, folder, text, name):
        path = os.path.join(folder, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def run_main(self, folder, table_text, deck_text=DECK):
        table = self.write(folder, table_text, "cpen_table.txt")
        deck = self.write(folder, deck_text, "run.sp")
        script = os.path.join(HERE, "..", "benches", "cpen_post.py")
        return subprocess.run([sys.executable, script, table, deck], capture_output=True, text=True)

    def good_text(self):
        rec = record()
        rows = np.column_stack([rec[name] for name in cpen_post.COLUMNS])
        return HEADER + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n"

    def test_good_file_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            proc = self.run_main(folder, self.good_text())
            self.assertEqual(proc.returncode, 0, proc.stderr)
            self.assertIn("enable_excursion_mv = 0", proc.stdout)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            script = os.path.join(HERE, "..", "benches", "cpen_post.py")
            proc = subprocess.run([sys.executable, script, os.path.join(folder, "none.txt"),
                                   os.path.join(folder, "run.sp")], capture_output=True, text=True)
            self.assertNotEqual(proc.returncode, 0)

    def test_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            text = self.good_text().replace("e-", "x-", 1)
            self.assertNotEqual(self.run_main(folder, text).returncode, 0)
            short = "\n".join(self.good_text().splitlines()[:300])
            self.assertNotEqual(self.run_main(folder, short).returncode, 0)
            swapped = self.good_text().replace("iu id", "id iu", 1)
            self.assertNotEqual(self.run_main(folder, swapped).returncode, 0)

    def test_deck_without_releases_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.run_main(folder, self.good_text(), "* none\n").returncode, 0)
            self.assertNotEqual(self.run_main(folder, self.good_text(), ".param ten=105n\n").returncode, 0)


if __name__ == "__main__":
    unittest.main()
