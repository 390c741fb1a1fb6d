"""Tests of benches/cp_post.py: known answers, the worst picked in either order, a swapped sign, bad input."""

import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cp_post.py"
spec = importlib.util.spec_from_file_location("cp_post", SCRIPT)
cp_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cp_post)

VOLTS = [0.5 + 0.1 * k for k in range(9)]


def table_text(up, down, bleed=12.5e-6, power=0.8e-3, volts=VOLTS, codes=(0, 16, 31)):
    """Rows as benches/cp.sp writes them. up(code, v) and down(code, v) are the currents in amperes."""
    rows = []
    for code in codes:
        for v in volts:
            neither = -bleed
            rows.append((v, code, 0, neither, power))
            rows.append((v, code, 1, neither + up(code, v), power * 1.01))
            rows.append((v, code, 2, neither - down(code, v), power * 0.99))
    return "".join(f" {v:.8e}  {c:.8e}  {s:.8e}  {i:.8e}  {p:.8e} \n" for v, c, s, i, p in rows)


def run_script(text=None, name="cp_table.txt", use_env=True):
    """Run the script as signoff does, on a table written to a fresh folder; return (code, stdout)."""
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            Path(folder, name).write_text(text)
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        argv = [sys.executable, str(SCRIPT)]
        if use_env:
            env["SIGNOFF_DIR"] = folder
        else:
            argv.append(str(Path(folder, name)))
        done = subprocess.run(argv, capture_output=True, text=True, env=env)
        return done.returncode, done.stdout


def figures_of(stdout):
    found = {}
    for line in stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


class KnownAnswers(unittest.TestCase):
    def test_figures_of_a_known_table(self):
        # Iup 100 uA, Idn 98 uA everywhere: mismatch 2/99 = 2.0202 %; offset 12.5 uA = 12.5 %.
        code, out = run_script(table_text(lambda c, v: 100e-6, lambda c, v: 98e-6))
        self.assertEqual(code, 0)
        values = figures_of(out)
        self.assertAlmostEqual(values["mismatch_pct"], 2 / 99 * 100, places=4)
        self.assertAlmostEqual(values["icp16_ua"], 100.0, places=4)
        self.assertAlmostEqual(values["offset_pct"], 12.5, places=4)
        self.assertAlmostEqual(values["power_mw"], 0.8, places=6)

    def test_equal_currents_give_zero(self):
        code, out = run_script(table_text(lambda c, v: 50e-6 * (16 + c) / 16, lambda c, v: 50e-6 * (16 + c) / 16))
        self.assertEqual(code, 0)
        self.assertLess(abs(figures_of(out)["mismatch_pct"]), 1e-9)

    def test_icp16_is_read_at_0v9_and_code_16(self):
        # Iup rises with v and with code: only code 16 at 0.9 V may give 100 uA.
        up = lambda c, v: (100e-6 + (v - 0.9) * 10e-6) * (16 + c) / 32
        code, out = run_script(table_text(up, up))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures_of(out)["icp16_ua"], 100.0, places=3)

    def test_offset_is_over_icp16(self):
        code, out = run_script(table_text(lambda c, v: 80e-6, lambda c, v: 80e-6, bleed=10e-6))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures_of(out)["offset_pct"], 12.5, places=4)


class WorstInEitherOrder(unittest.TestCase):
    def worst(self, up, down):
        values, code, vout = cp_post.figures(cp_post.read_table(self.write(table_text(up, down))))
        return values["mismatch_pct"], code, round(vout, 3)

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_worst_code_first_or_last(self):
        # 3 % at one code, 1 % at the others; the worst must be found wherever it sits.
        for bad in (0, 31):
            down = lambda c, v, bad=bad: 100e-6 * (1 - (0.03 if c == bad else 0.01))
            mismatch, code, _ = self.worst(lambda c, v: 100e-6, down)
            self.assertEqual(code, bad)
            self.assertAlmostEqual(mismatch, 3 / 98.5 * 100, places=4)

    def test_worst_voltage_first_or_last(self):
        for bad in (0.5, 1.3):
            down = lambda c, v, bad=bad: 100e-6 * (0.96 if abs(v - bad) < 1e-9 else 0.995)
            mismatch, _, vout = self.worst(lambda c, v: 100e-6, down)
            self.assertEqual(vout, bad)
            self.assertAlmostEqual(mismatch, 4 / 98 * 100, places=4)

    def test_sign_of_the_difference_does_not_matter(self):
        # Idn larger than Iup by the same amount gives the same figure.
        a, _, _ = self.worst(lambda c, v: 100e-6, lambda c, v: 97e-6)
        b, _, _ = self.worst(lambda c, v: 97e-6, lambda c, v: 100e-6)
        self.assertAlmostEqual(a, b, places=9)
        self.assertAlmostEqual(a, 3 / 98.5 * 100, places=4)


class WrongSign(unittest.TestCase):
    def test_swapped_up_and_down_fail(self):
        # A pump whose up lowers out: I(up only) below I(neither), I(down only) above it.
        code, out = run_script(table_text(lambda c, v: -100e-6, lambda c, v: -100e-6))
        self.assertNotEqual(code, 0)
        self.assertNotIn("mismatch_pct", out)

    def test_one_current_of_the_wrong_sign_fails(self):
        code, _ = run_script(table_text(lambda c, v: 100e-6, lambda c, v: -5e-6 if c == 31 else 100e-6))
        self.assertNotEqual(code, 0)

    def test_a_sourcing_offset_fails(self):
        code, _ = run_script(table_text(lambda c, v: 100e-6, lambda c, v: 100e-6, bleed=-12.5e-6))
        self.assertNotEqual(code, 0)


class BadInput(unittest.TestCase):
    def good(self):
        return table_text(lambda c, v: 100e-6, lambda c, v: 99e-6)

    def test_good_table_passes_by_path_too(self):
        code, out = run_script(self.good(), use_env=False)
        self.assertEqual(code, 0)
        self.assertIn("mismatch_pct", figures_of(out))

    def test_missing_file(self):
        self.assertNotEqual(run_script(None)[0], 0)

    def test_empty_file(self):
        self.assertNotEqual(run_script("")[0], 0)

    def test_no_folder_and_no_path(self):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
        self.assertNotEqual(done.returncode, 0)

    def test_text_in_a_row(self):
        lines = self.good().splitlines()
        words = lines[5].split()
        words[3] = "1.0e-O5"
        lines[5] = " ".join(words)
        self.assertNotEqual(run_script("\n".join(lines) + "\n")[0], 0)

    def test_short_row(self):
        lines = self.good().splitlines()
        lines[7] = " ".join(lines[7].split()[:4])
        self.assertNotEqual(run_script("\n".join(lines) + "\n")[0], 0)

    def test_nan(self):
        lines = self.good().splitlines()
        words = lines[3].split()
        words[3] = "nan"
        lines[3] = " ".join(words)
        self.assertNotEqual(run_script("\n".join(lines) + "\n")[0], 0)

    def test_missing_code(self):
        self.assertNotEqual(run_script(table_text(lambda c, v: 1e-4, lambda c, v: 1e-4, codes=(0, 16)))[0], 0)

    def test_missing_state(self):
        text = "".join(line + "\n" for line in self.good().splitlines() if float(line.split()[2]) != 2)
        self.assertNotEqual(run_script(text)[0], 0)

    def test_unknown_code(self):
        self.assertNotEqual(run_script(table_text(lambda c, v: 1e-4, lambda c, v: 1e-4, codes=(0, 16, 31, 7)))[0], 0)

    def test_voltage_span_too_short(self):
        volts = [0.6 + 0.1 * k for k in range(7)]
        self.assertNotEqual(run_script(table_text(lambda c, v: 1e-4, lambda c, v: 1e-4, volts=volts))[0], 0)

    def test_no_point_at_0v9(self):
        volts = [0.5, 0.75, 1.05, 1.3]
        self.assertNotEqual(run_script(table_text(lambda c, v: 1e-4, lambda c, v: 1e-4, volts=volts))[0], 0)

    def test_grids_that_differ(self):
        lines = self.good().splitlines()
        words = lines[-1].split()
        words[0] = "1.25"
        lines[-1] = " ".join(words)
        self.assertNotEqual(run_script("\n".join(lines) + "\n")[0], 0)

    def test_repeated_voltage(self):
        lines = self.good().splitlines()
        self.assertNotEqual(run_script("\n".join(lines + lines[:1]) + "\n")[0], 0)


if __name__ == "__main__":
    unittest.main()
