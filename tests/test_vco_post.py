"""Tests of benches/vco_post.py on synthetic tables with known answers."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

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


F0 = 2.4e9          # tank frequency of the synthetic holds
DT = 1e-12          # their time step (the simulator's own points; trapezoid sum is its charge)


def write_raw(path, vectors):
    """Write {name: array} as an ngspice binary raw file (real), time first."""
    names = list(vectors)
    n = len(vectors[names[0]])
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            "No. Variables: %d" % len(names), "No. Points: %d" % n, "Variables:"]
    head += ["\t%d\t%s\t%s" % (k, name, "time" if name == "time" else "voltage")
             for k, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[k], dtype="<f8") for k in names])
    with open(path, "wb") as fh:
        fh.write(("\n".join(head) + "\nBinary:\n").encode())
        fh.write(data.tobytes())


def hold_wave(t_stop, levels, dc, cap=0.6e-12, ramp=0.1e-9):
    """A VCO hold as the deck writes it: vd at F0, vctl stepping through levels [(t, v)] with
    raised-cosine ramps, and i(vm) = dc(t) + cap dvctl/dt + milliampere tones at F0, 2 F0 and
    F0 / 2 (the tones integrate to zero over an even number of periods); dc is [(t_from, amps)].
    As in a trap-integrated run, the trapezoid sum of the i(vm) samples is the exact charge at
    every point: the samples are solved from the charge, not taken from the current."""
    rng = np.random.default_rng(1)
    t = np.cumsum(np.concatenate([[0.0], DT * (0.6 + 0.8 * rng.random(int(t_stop / DT)))]))
    t = t[t <= t_stop]
    v = np.full_like(t, levels[0][1])
    for (ts, lv), (_, prev) in zip(levels[1:], levels[:-1]):
        v += (lv - prev) * 0.5 * (1 - np.cos(np.pi * np.clip((t - ts) / ramp, 0, 1)))
    q = cap * (v - v[0])
    for (t0, amps), (t1, prev) in zip(dc, [(0.0, 0.0)] + dc[:-1]):
        q += (amps - prev) * np.clip(t - t0, 0, None)
    w = 2 * np.pi * F0
    tones = [(1.2e-3, 2 * w, 0.3), (3e-4, w, 1.1), (6e-5, 0.5 * w, 0.7)]
    i0 = dc[0][1] if dc[0][0] == 0 else 0.0
    for a, om, ph in tones:
        q += -a / om * (np.cos(om * t + ph) - np.cos(ph))
        i0 += a * np.sin(ph)
    s = 2 * np.diff(q) / np.diff(t)               # i(k) + i(k+1) = 2 dq / dt
    sign = (-1.0) ** np.arange(len(t))
    u = i0 + np.concatenate([[0.0], np.cumsum(-sign[:-1] * s)])
    return {"time": t, "vd": np.sin(w * t), "i(vm)": sign * u, "v(vctl)": v}


def write_holds(d, leak15=(3e-9, -7e-9), leak0=(1e-9, 2e-9), base=0.5e-6, caps=(0.77e-12, 0.59e-12, 0.31e-12)):
    """vco_hold.txt and its three raw files: leak holds at 0.5 V (16..24 ns) and 1.3 V (32..40 ns)
    for bands 15 and 0; cap holds at 0.9, 0.5 and 1.3 V with a 20 mV step, base current before
    each step, the load capacitance from 0.5, 0.9 and 1.3 V in caps."""
    lines = ["# kind raw band vctl_nom_v t_from_s t_to_s [t_step_s t_end_s]"]
    c05, c09, c13 = caps
    segs = [(0.9, 56e-9, c09), (0.5, 78e-9, c05), (1.3, 100e-9, c13)]
    # one raw a cap level (the charge of each step follows that level's capacitance)
    for k, (lv, ts, c) in enumerate(segs):
        name = "vco_r0_%d.raw" % k
        write_raw(os.path.join(d, name), hold_wave(ts + 8e-9, [(0, lv), (ts, lv + 0.02)],
                                                  [(0, base)], cap=c))
        lines.append("cap %s 8 %.1f %.4g %.4g %.4g %.4g" % (name, lv, ts - 8e-9, ts, ts, ts + 8e-9))
    for band, (i05, i13) in [(15, leak15), (0, leak0)]:
        name = "vco_leak%d.raw" % band
        write_raw(os.path.join(d, name), hold_wave(40e-9, [(0, 0.5), (24e-9, 1.3)],
                                                  [(0, i05), (24.5e-9, i13)]))
        lines.append("leak %s %d 0.5 16e-9 24e-9" % (name, band))
        lines.append("leak %s %d 1.3 32e-9 40e-9" % (name, band))
    with open(os.path.join(d, "vco_hold.txt"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


_GOOD_HOLDS = None


def good_holds():
    """A folder holding the default holds, written once."""
    global _GOOD_HOLDS
    if _GOOD_HOLDS is None:
        _GOOD_HOLDS = tempfile.mkdtemp()
        write_holds(_GOOD_HOLDS)
    return _GOOD_HOLDS


def point_text(point=POINT):
    return "# point\n" + "".join("%s = %s\n" % kv for kv in point.items())


def even_bands(step=25e6, kv=60e6, base=2.2e9):
    return [base + step * b for b in range(16)], [kv] * 16


class RunPost(unittest.TestCase):
    """Runs the script as the bench does, in a folder of its own."""

    def run_post(self, tune, point=None, holds=good_holds):
        """holds: a function returning a folder whose hold files are copied, or one that writes
        them into the folder it is given (takes an argument), or None for no hold files."""
        d = tempfile.mkdtemp()
        if holds is good_holds:
            for name in os.listdir(good_holds()):
                shutil.copy(os.path.join(good_holds(), name), d)
        elif holds is not None:
            holds(d)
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


class HoldAnswers(RunPost):
    """DC current into vctl and its load capacitance from synthetic holds with known answers."""

    def good(self):
        return linear_table(*even_bands())

    def test_leak_and_load_known(self):
        code, figs, _, err = self.run_post(self.good(), point_text())
        self.assertEqual(code, 0, err)
        # worst of +3, -7, +1, +2 nA is the -7 nA hold: magnitude 7, within 0.1 nA
        self.assertAlmostEqual(figs["vctl_leak_na"], 7.0, delta=0.1)
        # 0.77 / 0.59 / 0.31 pF, with a 500 nA base current taken out of each step's charge
        self.assertAlmostEqual(figs["vctl_load_0v5_pf"], 0.77, delta=0.005)
        self.assertAlmostEqual(figs["vctl_load_0v9_pf"], 0.59, delta=0.005)
        self.assertAlmostEqual(figs["vctl_load_1v3_pf"], 0.31, delta=0.005)

    def test_worst_leak_in_both_orders(self):
        # the larger magnitude wins wherever it sits, and its sign does not matter
        cases = [((4e-9, -9e-9), (1e-9, 2e-9), 9.0), ((-9e-9, 4e-9), (1e-9, 2e-9), 9.0),
                 ((1e-9, 2e-9), (4e-9, -9e-9), 9.0), ((1e-9, 2e-9), (9e-9, 4e-9), 9.0),
                 ((2e-9, 5e-9), (-5e-9, 1e-9), 5.0)]
        for leak15, leak0, want in cases:
            code, figs, _, err = self.run_post(
                self.good(), point_text(), holds=lambda d, a=leak15, b=leak0: write_holds(d, a, b))
            self.assertEqual(code, 0, err)
            self.assertAlmostEqual(figs["vctl_leak_na"], want, delta=0.1, msg=(leak15, leak0))

    def test_leak_is_not_the_ac_current(self):
        # a hold with no DC current reads under 0.1 nA against milliampere tones
        code, figs, _, err = self.run_post(
            self.good(), point_text(), holds=lambda d: write_holds(d, (0.0, 0.0), (0.0, 0.0)))
        self.assertEqual(code, 0, err)
        self.assertLess(figs["vctl_leak_na"], 0.1)

    def test_uneven_caps_keep_their_levels(self):
        code, figs, _, err = self.run_post(
            self.good(), point_text(),
            holds=lambda d: write_holds(d, caps=(0.31e-12, 0.9e-12, 0.77e-12)))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figs["vctl_load_0v5_pf"], 0.31, delta=0.005)
        self.assertAlmostEqual(figs["vctl_load_0v9_pf"], 0.90, delta=0.005)
        self.assertAlmostEqual(figs["vctl_load_1v3_pf"], 0.77, delta=0.005)

    def test_charge_between_points_is_cubic(self):
        # q = 1 - cos t at uneven points: the cubic through four charges is within 1e-5 of it at
        # 0.16, where a straight line between the two nearest charges errs by about 1.8e-3
        t = np.array([0.0, 0.1, 0.22, 0.3, 0.43])
        q = 1 - np.cos(t)
        exact = 1 - np.cos(0.16)
        self.assertAlmostEqual(float(vco_post.charge_at(t, q, 0.16)[0]), exact, delta=1e-5)
        self.assertGreater(abs(float(np.interp(0.16, t, q)) - exact), 1e-3)


class BadHolds(RunPost):
    def good(self):
        return linear_table(*even_bands())

    def with_hold_text(self, edit):
        def make(d):
            write_holds(d)
            p = os.path.join(d, "vco_hold.txt")
            with open(p) as fh:
                text = fh.read()
            with open(p, "w") as fh:
                fh.write(edit(text))
        return make

    def assertHoldFails(self, holds):
        code, figs, _, err = self.run_post(self.good(), point_text(), holds=holds)
        self.assertNotEqual(code, 0)
        self.assertEqual(figs, {}, "a failed hold must print no figure")
        self.assertIn("vco_post:", err)

    def test_no_hold_file(self):
        self.assertHoldFails(None)

    def test_missing_raw(self):
        def make(d):
            write_holds(d)
            os.remove(os.path.join(d, "vco_leak0.raw"))
        self.assertHoldFails(make)

    def test_raw_cut_short(self):
        def make(d):
            write_holds(d)
            p = os.path.join(d, "vco_leak15.raw")
            with open(p, "rb") as fh:
                blob = fh.read()
            with open(p, "wb") as fh:
                fh.write(blob[: len(blob) // 2])
        self.assertHoldFails(make)

    def test_raw_without_the_meter(self):
        def make(d):
            write_holds(d)
            w = hold_wave(40e-9, [(0, 0.5), (24e-9, 1.3)], [(0, 1e-9)])
            del w["i(vm)"]
            write_raw(os.path.join(d, "vco_leak15.raw"), w)
        self.assertHoldFails(make)

    def test_garbled_hold_line(self):
        self.assertHoldFails(self.with_hold_text(lambda s: s.replace("16e-9", "16e-9x", 1)))

    def test_short_hold_line(self):
        self.assertHoldFails(self.with_hold_text(lambda s: s.replace(" 32e-9 40e-9", " 32e-9", 1)))

    def test_unknown_kind(self):
        self.assertHoldFails(self.with_hold_text(lambda s: s.replace("leak ", "lake ", 1)))

    def test_no_leak_hold(self):
        self.assertHoldFails(self.with_hold_text(
            lambda s: "\n".join(ln for ln in s.splitlines() if not ln.startswith("leak"))))

    def test_missing_cap_level(self):
        self.assertHoldFails(self.with_hold_text(
            lambda s: "\n".join(ln for ln in s.splitlines() if " 8 1.3 " not in ln)))

    def test_window_too_short(self):
        # 1 ns holds two periods at 2.4 GHz: too few to read a DC current
        self.assertHoldFails(self.with_hold_text(lambda s: s.replace("16e-9 24e-9", "23e-9 24e-9")))

    def test_window_reversed(self):
        self.assertHoldFails(self.with_hold_text(lambda s: s.replace("16e-9 24e-9", "24e-9 16e-9")))


if __name__ == "__main__":
    unittest.main()
