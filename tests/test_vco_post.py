"""Tests of benches/vco_post.py on synthetic tables with known answers."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "vco_post.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import vco_post  # noqa: E402

STEPS = [0.5, 0.7, 0.9, 1.1, 1.3]
VDD = 1.8
POINT = {"power_mw": 5.97, "swing_pk_v": 0.55, "vdiff_pk_v": 1.1, "vcm_v": 1.16,
         "startup_ns": 21.0, "buf_power_mw": 5.2, "buf_rise_ps": 43.0, "buf_fall_ps": 37.0,
         "buf_duty_pct": 49.0}


def linear_table(f0, kv, steps=STEPS, vdd=VDD):
    """Rows for bands with f = f0[b] + kv[b] (vctl - 0.5), at each step and at vdd."""
    lines = ["band vctl_v f_hz vdiff_pk_v vcm_v vpk_v"]
    for b in range(16):
        for v in list(steps) + [vdd]:
            f = f0[b] + kv[b] * (v - 0.5)
            amp = 1.0 + 0.01 * b
            lines.append("%d %.4f %.6e %.4f %.4f %.4f" % (b, v, f, amp, 1.15, 1.15 + amp / 2))
    return "\n".join(lines) + "\n"


def point_text(point=POINT):
    return "# point\n" + "".join("%s = %s\n" % kv for kv in point.items())


def even_bands(step=25e6, kv=60e6, base=2.2e9):
    return [base + step * b for b in range(16)], [kv] * 16


class RunPost(unittest.TestCase):
    """Runs the script as the bench does, in a folder of its own."""

    def run_post(self, tune, point=None):
        d = tempfile.mkdtemp()
        if tune is not None:
            with open(os.path.join(d, "vco_tune.txt"), "w") as fh:
                fh.write(tune)
        if point is not None:
            with open(os.path.join(d, "vco_point.txt"), "w") as fh:
                fh.write(point)
        env = dict(os.environ, SIGNOFF_DIR=d)
        p = subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)
        figs = {}
        for ln in p.stdout.splitlines():
            name, val = ln.split("=")
            figs[name.strip()] = float(val)
        return p.returncode, figs, d, p.stderr

    def assertFails(self, tune, point=None):
        code, figs, _, err = self.run_post(tune, point if point is not None else point_text())
        self.assertNotEqual(code, 0)
        self.assertEqual(figs, {}, "a failed table must print no figure")
        self.assertIn("vco_post:", err)


class KnownAnswers(RunPost):
    def test_even_bands(self):
        f0, kv = even_bands()
        code, figs, d, _ = self.run_post(linear_table(f0, kv), point_text())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figs["fmin_ghz"], 2.2, places=6)
        self.assertAlmostEqual(figs["fmax_ghz"], 2.2 + 0.375 + 0.048, places=6)
        self.assertAlmostEqual(figs["overlap_min_mhz"], 48.0 - 25.0, places=3)
        self.assertAlmostEqual(figs["kvco_min_mhz_v"], 60.0, places=3)
        self.assertAlmostEqual(figs["kvco_max_mhz_v"], 60.0, places=3)
        self.assertAlmostEqual(figs["fmax_vdd_ghz"], 2.575 + 0.060 * 1.3, places=6)
        self.assertAlmostEqual(figs["power_mw"], 5.97, places=6)
        self.assertAlmostEqual(figs["vdiff_min_v"], 1.0, places=6)
        self.assertAlmostEqual(figs["tank_peak_v"], 1.15 + 1.15 / 2, places=6)
        with open(os.path.join(d, "vco_table.csv")) as fh:
            rows = fh.read().splitlines()
        self.assertEqual(rows[0], "band,vctl_v,f_hz,vdiff_pk_v,vcm_v,vpk_v")
        self.assertEqual(len(rows), 1 + 16 * 6)
        b, v, f = rows[1].split(",")[:3]
        self.assertEqual((int(b), float(v), float(f)), (0, 0.5, 2.2e9))

    def test_the_vdd_step_stays_out_of_the_range(self):
        # a step at vdd reaching far above the 1.3 V step must not set fmax
        f0, kv = even_bands()
        code, figs, _, _ = self.run_post(linear_table(f0, kv, vdd=3.0), point_text())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figs["fmax_ghz"], 2.623, places=6)
        self.assertAlmostEqual(figs["fmax_vdd_ghz"], 2.575 + 0.060 * 2.5, places=6)

    def test_smallest_overlap_first_and_last(self):
        for first, last in [(10.0, 8.0), (8.0, 10.0)]:
            f0 = [2.2e9]
            for b in range(1, 16):
                step = 25e6
                if b == 1:
                    step = 48e6 - first * 1e6
                if b == 15:
                    step = 48e6 - last * 1e6
                f0.append(f0[-1] + step)
            code, figs, _, _ = self.run_post(linear_table(f0, [60e6] * 16), point_text())
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figs["overlap_min_mhz"], 8.0, places=3)

    def test_gap_prints_negative(self):
        f0 = [2.2e9]
        for b in range(1, 16):
            f0.append(f0[-1] + (53e6 if b == 7 else 25e6))
        code, figs, _, _ = self.run_post(linear_table(f0, [60e6] * 16), point_text())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figs["overlap_min_mhz"], -5.0, places=3)

    def test_kvco_extremes_in_both_orders(self):
        f0, _ = even_bands()
        for kv in ([40e6] + [60e6] * 14 + [90e6], [90e6] + [60e6] * 14 + [40e6]):
            code, figs, _, _ = self.run_post(linear_table(f0, kv), point_text())
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figs["kvco_min_mhz_v"], 40.0, places=3)
            self.assertAlmostEqual(figs["kvco_max_mhz_v"], 90.0, places=3)

    def test_local_kvco_within_a_band(self):
        # one band bends: 50, 70, 30, 80 MHz/V over its four segments
        rows = vco_post.parse_tune(linear_table(*even_bands()))
        bent = []
        for r in rows:
            if r[0] == 3:
                f = {0.5: 0.0, 0.7: 10e6, 0.9: 24e6, 1.1: 30e6, 1.3: 46e6, 1.8: 50e6}[round(r[1], 4)]
                r = (3, r[1], 2.275e9 + f) + r[3:]
            bent.append(r)
        figs = vco_post.figures(bent, POINT)
        self.assertAlmostEqual(figs["kvco_min_mhz_v"], 30.0, places=3)
        self.assertAlmostEqual(figs["kvco_max_mhz_v"], 80.0, places=3)

    def test_falling_tuning_keeps_its_sign(self):
        f0, _ = even_bands(step=-25e6, base=2.6e9)
        code, figs, _, _ = self.run_post(linear_table(f0, [-60e6] * 16), point_text())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figs["kvco_max_mhz_v"], -60.0, places=3)
        self.assertAlmostEqual(figs["fmin_ghz"], 2.6 - 0.375 - 0.048, places=6)
        self.assertAlmostEqual(figs["fmax_ghz"], 2.6, places=6)


class BadInput(RunPost):
    def good(self):
        return linear_table(*even_bands())

    def test_missing_table(self):
        self.assertFails(None)

    def test_missing_point_file(self):
        code, figs, _, _ = self.run_post(self.good(), None)
        self.assertNotEqual(code, 0)
        self.assertEqual(figs, {})

    def test_empty_table(self):
        self.assertFails("")

    def test_no_header(self):
        self.assertFails("\n".join(self.good().splitlines()[1:]))

    def test_not_a_number(self):
        self.assertFails(self.good().replace("2.200000e+09", "2.2O0000e+09", 1))

    def test_short_line(self):
        lines = self.good().splitlines()
        lines[5] = " ".join(lines[5].split()[:3])
        self.assertFails("\n".join(lines))

    def test_no_oscillation(self):
        lines = self.good().splitlines()
        lines[9] = "1 0.9000 nan nan nan nan"
        self.assertFails("\n".join(lines))

    def test_missing_band(self):
        lines = [ln for ln in self.good().splitlines() if not ln.startswith("9 ")]
        self.assertFails("\n".join(lines))

    def test_band_out_of_range(self):
        self.assertFails(self.good() + "16 0.9 2.4e9 1 1.1 1.6\n")

    def test_band_short_of_1p3_volt(self):
        lines = [ln for ln in self.good().splitlines() if not ln.startswith("4 1.3000")]
        self.assertFails("\n".join(lines))

    def test_missing_point_figure(self):
        point = dict(POINT)
        del point["power_mw"]
        self.assertFails(self.good(), point_text(point))

    def test_failed_point_measurement(self):
        point = dict(POINT, buf_rise_ps=-1)
        self.assertFails(self.good(), point_text(point))

    def test_garbled_point_line(self):
        self.assertFails(self.good(), point_text() + "power_mw 5.9\n")


if __name__ == "__main__":
    unittest.main()
