"""Tests of benches/pfd_post.py on waveforms with known answers, written as the pfd deck writes them."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pfd_post  # noqa: E402

VDD = 1.8
NS = 1e-9
PS = 1e-12
EDGE = 20 * PS
NAMES = ["time", "v(ref)", "v(div)", "v(rst_n)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(vpfd)"]


def pwl(times, start, toggles):
    """Full-swing wave starting at level start (0/1), toggling with 50% crossings at toggles."""
    v = np.full(len(times), float(start) * VDD)
    level = start
    for tc in sorted(toggles):
        a, b = tc - EDGE / 2, tc + EDGE / 2
        ramp = np.clip((times - a) / (b - a), 0, 1)
        lo, hi = (0.0, VDD) if level == 0 else (VDD, 0.0)
        m = times >= a
        v[m] = lo + (hi - lo) * ramp[m]
        level = 1 - level
    return v


def grid(toggle_lists, t_end):
    pts = [0.0, t_end]
    for tl in toggle_lists:
        for tc in tl:
            pts += [tc - EDGE / 2, tc + EDGE / 2]
    pts += list(np.arange(0, t_end, 0.5 * NS))
    return np.unique(np.round(np.clip(pts, 0, t_end) / 1e-15)) * 1e-15


def write_runs(path, runs):
    with open(path, "w") as f:
        for run in runs:
            f.write(" " + "  ".join(f"{n:<16}" for n in NAMES) + "\n")
            for row in zip(*(run[n] for n in NAMES)):
                f.write(" " + "  ".join(f"{x: .14e}" for x in row) + "\n")


def make_run(ref_r, div_r, up_pulses, dn_pulses, t_end, rst_rise=1 * NS, rst_fall=None,
             skew_up=(0, 0), skew_dn=(0, 0), ipfd=-50e-6, high=5 * NS):
    """Waveforms from edge times: ref/div rising edges (high for `high`), output pulses (rise, fall)."""
    ref_t = sorted([t for r in ref_r for t in (r, r + high)])
    div_t = sorted([t for r in div_r for t in (r, r + high)])
    up_t = [t for p in up_pulses for t in p]
    dn_t = [t for p in dn_pulses for t in p]
    upb_t = [t + (skew_up[0] if i % 2 == 0 else skew_up[1]) for i, t in enumerate(up_t)]
    dnb_t = [t + (skew_dn[0] if i % 2 == 0 else skew_dn[1]) for i, t in enumerate(dn_t)]
    rst_t = [rst_rise] + ([rst_fall] if rst_fall else [])
    t = grid([ref_t, div_t, up_t, dn_t, upb_t, dnb_t, rst_t], t_end)
    return {
        "time": t,
        "v(ref)": pwl(t, 0, ref_t),
        "v(div)": pwl(t, 0, div_t),
        "v(rst_n)": pwl(t, 0, rst_t),
        "v(up)": pwl(t, 0, up_t),
        "v(upb)": pwl(t, 1, upb_t),
        "v(dn)": pwl(t, 0, dn_t),
        "v(dnb)": pwl(t, 1, dnb_t),
        "i(vpfd)": np.full(len(t), ipfd),
    }


def phase_run(phases, reset=200 * PS, lead_extra=0.0, widths=None, swap=False, **kw):
    """One cycle per phase (after a settling cycle): up - dn = phase + sign(phase) * lead_extra."""
    ref_r, div_r, ups, dns = [], [], [], []
    for k, ph in enumerate([0.0] + list(phases)):
        tr = 4 * NS + 10 * NS * k
        td = tr + ph
        w = reset if widths is None or k == 0 else widths[k - 1]
        end = max(tr, td) + w
        up = (tr, end + (lead_extra if ph > 0 else 0))
        dn = (td, end + (lead_extra if ph < 0 else 0))
        ref_r.append(tr)
        div_r.append(td)
        ups.append(up)
        dns.append(dn)
    if swap:
        ups, dns = dns, ups
    t_end = 4 * NS + 10 * NS * (len(phases) + 1)
    return make_run(ref_r, div_r, ups, dns, t_end, **kw)


def rst_run(held=True):
    """up set at 4 ns (div stopped), rst_n falls at 15 ns; ref and div edges at 24 ns."""
    up_fall = 15.2 * NS if held else 26 * NS
    return make_run([4 * NS, 14 * NS, 24 * NS], [24 * NS], [(4.1 * NS, up_fall)], [], 28 * NS,
                    rst_rise=1 * NS, rst_fall=15 * NS, high=20 * NS)


def freq_run(ref_faster, swap=False):
    """ref 10 ns against div 12.5 ns (or 8 ns): the faster input's output holds the long pulses."""
    ref_r = [4 * NS + 10 * NS * k for k in range(5)]
    if ref_faster:
        div_r = [4 * NS + 12.5 * NS * k for k in range(4)]
        long = [(r, r + 4 * NS) for r in ref_r[1:]]
        short = [(d, d + 0.2 * NS) for d in div_r[1:]]
        ups, dns = long, short
    else:
        div_r = [4 * NS + 8 * NS * k for k in range(6)]
        long = [(d, d + 3 * NS) for d in div_r[1:]]
        short = [(r, r + 0.2 * NS) for r in ref_r[1:]]
        ups, dns = short, long
    if swap:
        ups, dns = dns, ups
    return make_run(ref_r, div_r, ups, dns, 50 * NS, high=2.5 * NS)


def lf_z(freq, r1=13.4e3, c1=120e-12, c2=4e-12, r3=10.7e3, c3=2e-12):
    s = 2j * np.pi * freq
    y = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return (1 / y) / (1 + s * r3 * c3)


def write_ac(path, z_of_f, header=("frequency", "v(vctl)", "v(vctl)")):
    f = np.logspace(3, 8, 201)
    z = z_of_f(f)
    with open(path, "w") as fh:
        fh.write(" " + "  ".join(header) + "\n")
        for fi, zi in zip(f, z):
            fh.write(f" {fi: .10e}  {zi.real: .10e}  {zi.imag: .10e}\n")


PHASES = [-1 * NS, -0.5 * NS, 0.0, 0.5 * NS, 1 * NS]


class Bench:
    """A run folder with every file that the deck writes, built from the parts given."""

    def __init__(self, phase=None, rst=None, fup=None, fdn=None, ac=lf_z):
        self.dir = tempfile.TemporaryDirectory()
        d = self.dir.name
        write_runs(os.path.join(d, "pfd_phase.txt"), phase or [phase_run(PHASES)])
        write_runs(os.path.join(d, "pfd_rst.txt"), [rst or rst_run()])
        write_runs(os.path.join(d, "pfd_fup.txt"), [fup or freq_run(True)])
        write_runs(os.path.join(d, "pfd_fdn.txt"), [fdn or freq_run(False)])
        write_ac(os.path.join(d, "lf_ac.txt"), ac)

    def path(self, name):
        return os.path.join(self.dir.name, name)

    def run(self, vdd="1.8", args=()):
        env = dict(os.environ, SIGNOFF_DIR=self.dir.name, SIGNOFF_VDD=vdd)
        p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "pfd_post.py"), *args],
                           capture_output=True, text=True, env=env)
        figs = {}
        for line in p.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figs[name.strip()] = float(value)
        return p.returncode, figs, p.stderr

    def figures(self):
        rc, figs, err = self.run()
        if rc != 0:
            raise AssertionError(f"post failed: {err}")
        return figs


class BenchCase(unittest.TestCase):
    def bench(self, **kw):
        b = Bench(**kw)
        self.addCleanup(b.dir.cleanup)
        return b


class KnownAnswers(BenchCase):
    def test_ideal_detector(self):
        f = self.bench().figures()
        self.assertAlmostEqual(f["reset_ps"], 200.0, delta=0.5)
        self.assertLess(f["linearity_ps"], 0.5)
        self.assertAlmostEqual(f["pfd_gain"], 1.0, delta=0.002)
        self.assertLess(f["skew_ps"], 0.5)
        self.assertEqual(f["rst_ok"], 1)
        self.assertEqual(f["freq_ok"], 1)
        self.assertAlmostEqual(f["power_mw"], 1.8 * 50e-6 * 1e3, delta=1e-4)  # 0.09 mW

    def test_linearity_of_a_step_at_zero(self):
        # up - dn = phase + 10 ps sign(phase) at 0, +-0.5, +-1 ns: the line through zero has slope
        # 1 + 1.2 x 0.01 and the worst deviation is 0.4 x 10 ps at +-0.5 ns
        f = self.bench(phase=[phase_run(PHASES, lead_extra=10 * PS)]).figures()
        self.assertAlmostEqual(f["linearity_ps"], 4.0, delta=0.2)
        self.assertAlmostEqual(f["pfd_gain"], 1.012, delta=0.001)

    def test_linearity_worst_point_in_either_order(self):
        f = self.bench(phase=[phase_run(PHASES[::-1], lead_extra=10 * PS)]).figures()
        self.assertAlmostEqual(f["linearity_ps"], 4.0, delta=0.2)

    def test_swapped_up_and_dn_give_negative_gain(self):
        f = self.bench(phase=[phase_run(PHASES, swap=True)]).figures()
        self.assertAlmostEqual(f["pfd_gain"], -1.0, delta=0.002)

    def test_phases_outside_1ns_are_not_judged(self):
        f = self.bench(phase=[phase_run(PHASES + [2 * NS], lead_extra=0.0),
                         phase_run([-2 * NS, 2 * NS], lead_extra=30 * PS)]).figures()
        self.assertLess(f["linearity_ps"], 0.5)

    def test_reset_width_takes_the_narrower_zero_phase_cycle_both_orders(self):
        for widths in ([200 * PS, 240 * PS], [240 * PS, 200 * PS]):
            run = phase_run([0.0, 0.0, -1 * NS, 1 * NS], widths=widths + [220 * PS, 220 * PS])
            f = self.bench(phase=[run]).figures()
            self.assertAlmostEqual(f["reset_ps"], 200.0, delta=0.5)

    def test_min_pulse_takes_the_narrowest_cycle_at_any_phase_both_orders(self):
        for widths in ([230 * PS, 190 * PS], [190 * PS, 230 * PS]):
            run = phase_run([-1 * NS, 1 * NS, 0.0], widths=widths + [210 * PS])
            f = self.bench(phase=[run]).figures()
            self.assertAlmostEqual(f["min_pulse_ps"], 190.0, delta=0.5)
            self.assertAlmostEqual(f["reset_ps"], 210.0, delta=0.5)

    def test_skew_takes_the_worst_edge_both_orders(self):
        for su, sd in (((5 * PS, 8 * PS), (12 * PS, -3 * PS)), ((12 * PS, -3 * PS), (5 * PS, 8 * PS))):
            f = self.bench(phase=[phase_run(PHASES, skew_up=su, skew_dn=sd)]).figures()
            self.assertAlmostEqual(f["skew_ps"], 12.0, delta=0.3)

    def test_power_scales_with_current_and_supply(self):
        f = self.bench(phase=[phase_run(PHASES, ipfd=-100e-6)]).figures()
        self.assertAlmostEqual(f["power_mw"], 0.18, delta=2e-4)

    def test_loop_figures_of_a_plain_resistor(self):
        # G = Icp Kvco R / (N s): unity at Icp Kvco R / (2 pi N), phase margin 90 degrees
        f = self.bench(ac=lambda fr: np.full(len(fr), 10e3 + 0j)).figures()
        self.assertAlmostEqual(f["fc_khz"], 100e-6 * 60e6 * 10e3 / (2 * math.pi * 24) / 1e3, delta=0.5)
        self.assertAlmostEqual(f["pm_deg"], 90.0, delta=0.05)

    def test_loop_figures_of_the_filter_design(self):
        # the lf element values: 500 kHz and 61.6 degrees from the closed-form transimpedance
        f = self.bench().figures()
        self.assertAlmostEqual(f["fc_khz"], 499.8, delta=2.0)
        self.assertAlmostEqual(f["pm_deg"], 61.58, delta=0.2)


class Checks(BenchCase):
    def test_rst_not_holding_is_zero(self):
        f = self.bench(rst=rst_run(held=False)).figures()
        self.assertEqual(f["rst_ok"], 0)

    def test_frequency_sign_swapped_is_zero(self):
        self.assertEqual(self.bench(fup=freq_run(True, swap=True)).figures()["freq_ok"], 0)
        self.assertEqual(self.bench(fdn=freq_run(False, swap=True)).figures()["freq_ok"], 0)

    def test_frequency_runs_in_the_wrong_files_fail(self):
        rc, _, err = self.bench(fup=freq_run(False), fdn=freq_run(True)).run()
        self.assertNotEqual(rc, 0)
        self.assertIn("periods", err)


class DrawnBench(BenchCase):
    """--no-filter: the drawn PFD's deck writes no filter run."""

    def test_no_filter_reads_no_ac_and_prints_no_loop_figures(self):
        b = self.bench()
        os.remove(b.path("lf_ac.txt"))
        rc, figs, err = b.run(args=["--no-filter"])
        self.assertEqual(rc, 0, err)
        self.assertNotIn("fc_khz", figs)
        self.assertNotIn("pm_deg", figs)
        self.assertIn("reset_ps", figs)

    def test_no_filter_gives_the_same_reset_pulse(self):
        b = self.bench()
        self.assertEqual(b.run(args=["--no-filter"])[1]["reset_ps"], b.figures()["reset_ps"])

    def test_no_filter_still_needs_the_transient_files(self):
        for name in ("pfd_phase.txt", "pfd_rst.txt", "pfd_fup.txt", "pfd_fdn.txt"):
            b = self.bench()
            os.remove(b.path(name))
            rc, _, err = b.run(args=["--no-filter"])
            self.assertNotEqual(rc, 0, name)
            self.assertIn("missing", err)

    def test_unknown_argument_fails(self):
        rc, _, _ = self.bench().run(args=["--no-filters"])
        self.assertNotEqual(rc, 0)


class BadInput(BenchCase):
    def test_missing_files_fail(self):
        for name in ("pfd_phase.txt", "pfd_rst.txt", "pfd_fup.txt", "pfd_fdn.txt", "lf_ac.txt"):
            b = self.bench()
            os.remove(b.path(name))
            rc, figs, err = b.run()
            self.assertNotEqual(rc, 0, name)
            self.assertIn("missing", err)

    def test_garbled_number_fails(self):
        b = self.bench()
        with open(b.path("pfd_phase.txt")) as f:
            lines = f.readlines()
        lines[50] = lines[50].replace("e", "x", 1)
        with open(b.path("pfd_phase.txt"), "w") as f:
            f.writelines(lines)
        rc, _, err = b.run()
        self.assertNotEqual(rc, 0)
        self.assertIn("garbled", err)

    def test_nan_fails(self):
        b = self.bench()
        with open(b.path("pfd_fup.txt")) as f:
            lines = f.readlines()
        words = lines[30].split()
        words[4] = "nan"
        lines[30] = " " + "  ".join(words) + "\n"
        with open(b.path("pfd_fup.txt"), "w") as f:
            f.writelines(lines)
        rc, _, err = b.run()
        self.assertNotEqual(rc, 0)
        self.assertIn("not a number", err)

    def test_truncated_row_fails(self):
        b = self.bench()
        with open(b.path("pfd_rst.txt"), "a") as f:
            f.write(" 1.0e-07  0.5\n")
        rc, _, _ = b.run()
        self.assertNotEqual(rc, 0)

    def test_missing_column_fails(self):
        run = phase_run(PHASES)
        b = self.bench()
        with open(b.path("pfd_phase.txt"), "w") as f:
            names = [n for n in NAMES if n != "v(dnb)"]
            f.write(" " + "  ".join(names) + "\n")
            for row in zip(*(run[n] for n in names)):
                f.write(" " + "  ".join(f"{x: .14e}" for x in row) + "\n")
        rc, _, err = b.run()
        self.assertNotEqual(rc, 0)
        self.assertIn("v(dnb)", err)

    def test_empty_file_fails(self):
        b = self.bench()
        open(b.path("pfd_fdn.txt"), "w").close()
        rc, _, _ = b.run()
        self.assertNotEqual(rc, 0)

    def test_wrong_ac_header_fails(self):
        d = self.bench()
        write_ac(d.path("lf_ac.txt"), lf_z, header=("frequency", "v(in)", "v(in)"))
        rc, _, _ = d.run()
        self.assertNotEqual(rc, 0)

    def test_no_zero_phase_cycle_fails(self):
        rc, _, err = self.bench(phase=[phase_run([-1 * NS, -0.5 * NS, 0.5 * NS, 1 * NS])]).run()
        self.assertNotEqual(rc, 0)
        self.assertIn("zero phase", err)

    def test_one_sided_phases_fail(self):
        rc, _, _ = self.bench(phase=[phase_run([0.0, 0.5 * NS, 1 * NS])]).run()
        self.assertNotEqual(rc, 0)

    def test_missing_environment_fails(self):
        p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "pfd_post.py")],
                           capture_output=True, text=True,
                           env={k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")})
        self.assertNotEqual(p.returncode, 0)

    def test_garbled_supply_fails(self):
        rc, _, _ = self.bench().run(vdd="one point eight")
        self.assertNotEqual(rc, 0)


class Parts(unittest.TestCase):
    def test_time_above_counts_partial_ramps(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        v = np.array([0.0, 1.8, 1.8, 0.0])
        self.assertAlmostEqual(pfd_post.time_above(t, v, 0.9, 0.0, 3.0), 2.0)

    def test_crossings_direction(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        v = np.array([0.0, 1.8, 1.8, 0.0])
        self.assertEqual(list(pfd_post.crossings(t, v, 0.9, True)), [0.5])
        self.assertEqual(list(pfd_post.crossings(t, v, 0.9, False)), [2.5])


if __name__ == "__main__":
    unittest.main()
