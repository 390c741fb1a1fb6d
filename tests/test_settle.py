"""Tests of benches/settle.py: the settling run's measurements, its reference, its wiring from top.spice,
and the behavioural VCO's edge timing in ngspice against the integral of its frequency."""
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import settle  # noqa: E402
from settle import SettleError  # noqa: E402

T = 10e-9


def square(edges, t_end, vdd=1.8, tr=50e-12, dt=5e-12):
    """Sampled clock with rising edges (10-90 linear ramps of tr) at the given times, high for T/2."""
    t = np.arange(0.0, t_end, dt)
    v = np.zeros_like(t)
    for e in edges:
        up = np.clip((t - (e - tr / 2)) / tr, 0, 1)
        down = np.clip((t - (e + T / 2 - tr / 2)) / tr, 0, 1)
        v += vdd * (up - down)
    return t, v


class Crossings(unittest.TestCase):
    def test_rising_and_falling_at_half_vdd(self):
        t, v = square([3e-9, 13e-9], 20e-9)
        r = settle.crossings(t, v, 0.9)
        f = settle.crossings(t, v, 0.9, rising=False)
        np.testing.assert_allclose(r, [3e-9, 13e-9], atol=0.2e-12)
        np.testing.assert_allclose(f, [8e-9, 18e-9], atol=0.2e-12)

    def test_garbled_input_fails(self):
        with self.assertRaises(SettleError):
            settle.crossings([0, 1], [0, 1], 0.5)
        with self.assertRaises(SettleError):
            settle.crossings([0, 1, 2, 3], [0, 1, np.nan, 1], 0.5)
        with self.assertRaises(SettleError):
            settle.crossings([0, 2, 1, 3], [0, 1, 0, 1], 0.5)


class PairEdges(unittest.TestCase):
    def test_phi_is_div_minus_ref_with_sign(self):
        r = np.arange(10) * T + 1e-9
        d = r + 1.2e-9                      # divided edge late: phi > 0
        tr, phi = settle.pair_edges(r, d, T)
        np.testing.assert_allclose(phi, 1.2e-9, atol=1e-15)
        tr, phi = settle.pair_edges(r, r - 0.7e-9, T)   # early: phi < 0
        np.testing.assert_allclose(phi, -0.7e-9, atol=1e-15)

    def test_missing_divided_edge_fails(self):
        r = np.arange(10) * T + 1e-9
        d = np.delete(r + 1e-9, 5)
        with self.assertRaises(SettleError):
            settle.pair_edges(r, d, T)

    def test_too_few_edges_fail(self):
        with self.assertRaises(SettleError):
            settle.pair_edges([1e-9], [2e-9], T)


class LockPpm(unittest.TestCase):
    def test_known_offset_and_sign(self):
        # divided period 10 ns x (1 - 5e-6): the VCO 5 ppm fast
        d = np.arange(400) * T * (1 - 5e-6)
        self.assertAlmostEqual(settle.lock_ppm(d, d[-1], 100e6), 5.0, places=4)
        d = np.arange(400) * T * (1 + 2e-5)
        self.assertAlmostEqual(settle.lock_ppm(d, d[-1], 100e6), -20.0, places=3)

    def test_window_is_the_last_200_periods_before_t_end(self):
        # slow for the first 150 periods, exact after: the window from edge 150 on reads 0
        per = np.r_[np.full(150, T * 1.001), np.full(300, T)]
        d = np.r_[0.0, np.cumsum(per)]
        self.assertAlmostEqual(settle.lock_ppm(d, d[-1], 100e6), 0.0, places=6)
        # ending at edge 250 the window holds 100 slow periods: 1000 ppm x 100/200 slow
        self.assertAlmostEqual(settle.lock_ppm(d, d[250], 100e6), -1e6 * (1 - 1 / (1 + 0.001 * 0.5)),
                               places=3)

    def test_short_record_fails(self):
        with self.assertRaises(SettleError):
            settle.lock_ppm(np.arange(150) * T, 2e-6, 100e6)


class StepResponse(unittest.TestCase):
    def test_against_the_mean_before(self):
        t = np.arange(60) * T
        y = np.where(t >= 30 * T, 2.0, 1.0) + np.where(t < 30 * T, (-1.0) ** np.arange(60) * 0.1, 0)
        ts, dy, y0 = settle.step_response(t, y, 30 * T, pre=20, post=10)
        self.assertAlmostEqual(y0, 1.0)
        np.testing.assert_allclose(dy, 1.0)
        self.assertEqual(ts.size, 10)
        self.assertAlmostEqual(ts[0], 0.0)

    def test_short_before_or_after_fails(self):
        t = np.arange(30) * T
        with self.assertRaises(SettleError):
            settle.step_response(t, t, 10 * T, pre=20)
        with self.assertRaises(SettleError):
            settle.step_response(t, t, 25 * T, pre=20, post=10)
        with self.assertRaises(SettleError):
            settle.step_response(t, t[:-1], 25 * T)


class Reference(unittest.TestCase):
    def test_edges_after_the_step_are_later(self):
        text = settle.ref_pwl(2e-9, T, 6, 2e-9 + 3 * T, 0.5e-9, 1.8)
        pts = np.array([[float(x) for x in ln.lstrip("+").split()] for ln in text.splitlines()])
        t, v = pts[:, 0], pts[:, 1]
        self.assertTrue(np.all(np.diff(t) > 0))
        rise = t[:-1][(v[:-1] == 0) & (v[1:] > 0)]
        np.testing.assert_allclose(rise, [2e-9, 12e-9, 22e-9, 32.5e-9, 42.5e-9, 52.5e-9], atol=1e-15)


class Wiring(unittest.TestCase):
    def test_top_lines_has_the_four_cells_and_their_wires(self):
        lines = settle.top_lines()
        cells = sorted(ln.split()[-1] for ln in lines if ln.lower().startswith("x"))
        self.assertEqual(cells, ["bias", "cp", "lf", "pfd"])
        self.assertTrue(any(ln.startswith("cw_vctl") for ln in lines))
        self.assertFalse(any("vco" == ln.split()[-1] for ln in lines))

    def test_a_new_undriven_port_fails(self):
        top = (ROOT / "blocks" / "top.spice").read_text()
        top = top.replace("cpout cp_tref cp\n", "q0 cpout cp_tref cp\n")
        self.assertIn("q0 cpout cp_tref cp", top)
        with tempfile.TemporaryDirectory() as d:
            f = Path(d) / "top.spice"
            f.write_text(top)
            with self.assertRaises(SettleError):
                settle.top_lines(f)

    def test_garbled_cap_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            f = Path(d) / "c3.txt"
            f.write_text("Index frequency cap\n0\t1e5\t1.7e-12,\t0\n")
            self.assertAlmostEqual(settle.read_cap(f), 1.7e-12)
            f.write_text("no numbers here\n")
            with self.assertRaises(SettleError):
                settle.read_cap(f)
            f.write_text("0\t1e5\t1.7e-9,\t0\n")       # a nanofarad is not a C3
            with self.assertRaises(SettleError):
                settle.read_cap(f)


class BehaviouralVcoTiming(unittest.TestCase):
    """The d_osc block in ngspice: at a constant control its divided period is exact; while the
    frequency ramps, each half period is early by f' (T/8) (d_osc reads the frequency at three quarters
    of the half period before); the frequency step adds df from its time on."""

    def test_edges_against_the_integral(self):
        v = np.arange(0.5, 1.3001, 0.005)
        f = 2.2e9 + 0.25e9 * (v - 0.5) / 0.8          # 312.5 MHz/V
        block = settle.behav_block(v, f, 0.5e-12, 3e6, 1.8)
        # vctl 0.98 V (2.35 GHz) to 200 ns, a ramp of 0.2 V/us to 1.06 V at 600 ns, then flat; df from 800 ns
        deck = f"""behavioural VCO timing
{block}
Vc vc 0 pwl(0 0.98 200n 0.98 600n 1.06)
Vd dfn 0 pwl(0 0 800n 0 800.01n 1)
xv vc dfn out 0 vco_div_behav
.control
set num_threads=1
tran 10p 1200n 0 300p
set filetype=ascii
wrdata out.txt v(out)
.endc
.end
"""
        with tempfile.TemporaryDirectory() as d:
            (Path(d) / "t.sp").write_text(deck)
            proc = subprocess.run(["ngspice", "-b", "t.sp"], cwd=d, capture_output=True, text=True,
                                  timeout=300)
            self.assertEqual(proc.returncode, 0, proc.stdout[-2000:] + proc.stderr[-2000:])
            data = np.loadtxt(Path(d) / "out.txt")
        t, y = data[:, 0], data[:, 1]
        edges = settle.crossings(t, y, 0.9)

        def fvco(tt):
            vc = np.interp(tt, [0, 200e-9, 600e-9, 2e-6], [0.98, 0.98, 1.06, 1.06])
            return np.interp(vc, v, f) + 3e6 * (tt >= 800e-9)

        tt = np.arange(0.0, 1.2e-6, 0.5e-12)
        phase = np.r_[0.0, np.cumsum(0.5 * (fvco(tt[1:]) + fvco(tt[:-1])) * 0.5e-12)] / 24
        # edge k is where the divided phase reaches phase(edge 0) + k
        ph0 = np.interp(edges[0], tt, phase)
        ideal = np.interp(ph0 + np.arange(edges.size), phase, tt)
        err = edges - ideal
        flat = edges < 200e-9
        self.assertLess(np.max(np.abs(err[flat])), 0.05e-12)
        # ramp: f' = 312.5 MHz/V x 0.2 V/us = 6.25e13 Hz/s; the edges drift early at (f'/f)(T/8)
        # seconds a second, T the divided period
        ramp = (edges > 250e-9) & (edges < 600e-9)
        slope = np.polyfit(edges[ramp], err[ramp], 1)[0]
        f_vco = 2.3625e9
        expect = -(6.25e13 / f_vco) * (24 / f_vco) / 8
        self.assertAlmostEqual(slope / expect, 1.0, delta=0.25)
        # after the ramp the error stays put; after the step the period holds the new frequency
        late = edges > 900e-9
        per = np.diff(edges[late])
        f_late = np.interp(1.06, v, f) + 3e6
        np.testing.assert_allclose(per, 24 / f_late, rtol=1e-6)


if __name__ == "__main__":
    unittest.main()
