"""Tests of benches/char_wake.py's measurements on synthetic signals with known answers."""

import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, ".."))
import char_wake as cw  # noqa: E402


def clock(edges_at, t_end, rise=50e-12, high=1e-9, vdd=1.8, dt=5e-12):
    """A pulse train: rising ramps at edges_at, high for `high`, then falling ramps."""
    t = np.arange(0, t_end, dt)
    v = np.zeros_like(t)
    for e in edges_at:
        up = np.clip((t - (e - rise / 2)) / rise, 0, 1)
        down = np.clip((t - (e + high - rise / 2)) / rise, 0, 1)
        v = np.maximum(v, vdd * (up - down))
    return t, v


class Edges(unittest.TestCase):
    def test_rising_and_falling(self):
        t, v = clock([2e-9, 12e-9], 20e-9)
        np.testing.assert_allclose(cw.edges(t, v, 0.9), [2e-9, 12e-9], atol=1e-13)
        np.testing.assert_allclose(cw.edges(t, v, 0.9, rising=False), [3e-9, 13e-9], atol=1e-13)

    def test_short_input_fails(self):
        with self.assertRaises(cw.WakeError):
            cw.edges([0.0], [0.0], 0.9)


class FirstEdge(unittest.TestCase):
    REF = [1e-9, 11e-9, 21e-9, 31e-9, 41e-9]

    def test_late_edge_is_positive(self):
        err, lat = cw.first_edge_error(self.REF, [42.5e-9, 52.5e-9], 41.05e-9, 1.2e-9)
        self.assertAlmostEqual(err, 0.3e-9, delta=1e-15)
        self.assertAlmostEqual(lat, 1.45e-9, delta=1e-15)

    def test_early_edge_is_negative(self):
        err, _ = cw.first_edge_error(self.REF, [41.9e-9], 41.05e-9, 1.2e-9)
        self.assertAlmostEqual(err, -0.3e-9, delta=1e-15)

    def test_edges_before_the_release_do_not_count(self):
        err, _ = cw.first_edge_error(self.REF, [30e-9, 42.0e-9], 41.05e-9, 1.2e-9)
        self.assertAlmostEqual(err, -0.2e-9, delta=1e-15)

    def test_paired_with_the_latest_reference_edge(self):
        # a divided edge 9 ns after the release pairs with the next reference edge
        err, lat = cw.first_edge_error(self.REF + [51e-9], [52.0e-9], 41.05e-9, 1.2e-9)
        self.assertAlmostEqual(err, -0.2e-9, delta=1e-15)
        self.assertAlmostEqual(lat, 10.95e-9, delta=1e-15)

    def test_missing_edges_fail(self):
        with self.assertRaises(cw.WakeError):
            cw.first_edge_error(self.REF, [30e-9], 41.05e-9, 1.2e-9)
        with self.assertRaises(cw.WakeError):
            cw.first_edge_error([50e-9], [42e-9], 41.05e-9, 1.2e-9)


def growing(t_en, tau, a0=0.9, f=2.4e9, t_end=60e-9, dt=7e-12):
    t = np.arange(0, t_end, dt)
    a = np.where(t > t_en, a0 * (1 - np.exp(-(t - t_en) / tau)), 0.0)
    return t, a * np.sin(2 * math.pi * f * t)


class Restart(unittest.TestCase):
    def test_known_settling(self):
        # envelope a0 (1 - exp(-(t - t_en)/tau)) is within 5 % after tau ln 20
        t_en, tau = 2e-9, 3e-9
        t, vd = growing(t_en, tau)
        r = cw.restart_time(t, vd, t_en, 50e-9, 55e-9)
        self.assertAlmostEqual(r / (tau * math.log(20)), 1.0, delta=0.03)

    def test_twice_the_time_constant_reads_twice(self):
        t, vd1 = growing(2e-9, 2e-9)
        _, vd2 = growing(2e-9, 4e-9)
        r1 = cw.restart_time(t, vd1, 2e-9, 50e-9, 55e-9)
        r2 = cw.restart_time(t, vd2, 2e-9, 50e-9, 55e-9)
        self.assertAlmostEqual(r2 / r1, 2.0, delta=0.05)

    def test_no_start_or_no_settling_fails(self):
        t = np.arange(0, 60e-9, 7e-12)
        with self.assertRaises(cw.WakeError):
            cw.restart_time(t, 1e-3 * np.sin(2 * math.pi * 2.4e9 * t), 2e-9, 50e-9, 55e-9)
        ramp = np.clip(t / 60e-9, 0, 1) * 0.9 * np.sin(2 * math.pi * 2.4e9 * t)   # still growing
        with self.assertRaises(cw.WakeError):
            cw.restart_time(t, ramp, 2e-9, 50e-9, 55e-9)
        t, vd = growing(2e-9, 3e-9)
        with self.assertRaises(cw.WakeError):
            cw.restart_time(t, vd, 2e-9, 70e-9, 75e-9)      # no reference window in the record


class PhaseRange(unittest.TestCase):
    T = 0.83e-9

    def test_wait_taken_out(self):
        lo, hi = cw.phase_range(0.25e-9, 0.2e-9, self.T)
        self.assertAlmostEqual(lo, 0.05e-9, delta=1e-15)
        self.assertAlmostEqual(hi - lo, self.T, delta=1e-15)
        lo, _ = cw.phase_range(0.25e-9, -0.05e-9, self.T)       # edge a little before the crossing
        self.assertAlmostEqual(lo, 0.30e-9, delta=1e-15)

    def test_take_edge(self):
        rise = 40e-9 + self.T * np.arange(8)
        fall = rise + self.T / 2
        t_div = fall[2] + 2.0 * self.T + 0.15e-9                  # taken on fall[2] (F0), FR on rise[3]
        take, d = cw.take_edge(rise, fall, t_div, self.T)
        self.assertAlmostEqual(take, fall[2], delta=1e-15)
        self.assertAlmostEqual(d, 0.15e-9, delta=1e-15)
        # a rising edge is never the take, whichever edge sits 1.5 periods before
        take, _ = cw.take_edge(rise, fall, rise[5] + 0.5 * self.T + 0.15e-9, self.T)
        self.assertAlmostEqual(take, fall[3], delta=1e-15)

    def test_worst_keeps_the_sign(self):
        self.assertEqual(cw.worst(-0.5e-9, 0.33e-9), -0.5e-9)
        self.assertEqual(cw.worst(-0.2e-9, 0.63e-9), 0.63e-9)

    def test_inconsistent_inputs_fail(self):
        with self.assertRaises(cw.WakeError):
            cw.phase_range(0.2e-9, 1.0e-9, self.T)                # wait longer than a period
        with self.assertRaises(cw.WakeError):
            cw.phase_range(0.2e-9, 0.2e-9, 0.0)
        rise = 40e-9 + self.T * np.arange(8)
        with self.assertRaises(cw.WakeError):
            cw.take_edge(rise, rise + self.T / 2, rise[0] + 0.6 * self.T, self.T)   # no edge 1.5 T before
        with self.assertRaises(cw.WakeError):
            cw.take_edge(rise, [], rise[3], self.T)
        fall = rise + self.T / 2
        with self.assertRaises(cw.WakeError):                     # no FR edge half a period after the take
            cw.take_edge(rise[:2], fall, fall[5] + 0.1e-9, self.T)


class Fixture(unittest.TestCase):
    def test_release_through_the_logic_flip_flop(self):
        deck = cw._fixture(8, 12, "0 {vdd}", "0 0 36n 0", "0 0", True, {}, "")
        lines = [ln.split() for ln in deck.splitlines() if ln.strip()]
        drivers = [ln for ln in lines if "div_rst_n" in ln[1:-1] or (len(ln) > 1 and ln[1] == "div_rst_n")]
        ff = [ln for ln in lines if ln[-1] == "sky130_fd_sc_hd__dfrtp_1"]
        self.assertEqual(len(ff), 1)
        self.assertEqual(ff[0][1], "lck")                         # clocked by the reference's branch
        buf = [ln for ln in lines if ln[-1] == "sky130_fd_sc_hd__buf_2"]
        self.assertEqual(len(buf), 1)
        self.assertEqual(buf[0][1], ff[0][-2])                    # the flip-flop's Q into the buffer
        self.assertEqual(buf[0][-2], "div_rst_n")
        self.assertFalse([ln for ln in lines if ln[0].startswith("v") and "div_rst_n" in ln[1:3]])
        self.assertTrue(drivers)


class WindowMean(unittest.TestCase):
    def test_ramp(self):
        t = np.linspace(0, 10e-9, 1001)
        self.assertAlmostEqual(cw.window_mean(t, 0.5 + 1e7 * t, 2e-9, 4e-9), 0.53, places=9)
        with self.assertRaises(cw.WakeError):
            cw.window_mean(t, t, 20e-9, 30e-9)


class RestartOffset(unittest.TestCase):
    def test_dip_then_offset_at_the_release(self):
        # vctl at 0.9 V, dips 90 mV at 10 ns and recovers to +15 mV by 30 ns; release at 41 ns
        t = np.arange(0, 45e-9, 5e-12)
        v = 0.9 - 0.09 * np.exp(-((t - 10e-9) / 3e-9) ** 2) + 0.015 * (t > 30e-9)
        self.assertAlmostEqual(cw.restart_offset(t, v, 41e-9, 0.9), 0.015, delta=1e-6)
        self.assertAlmostEqual(cw.restart_offset(t, v, 41e-9, 0.92), -0.005, delta=1e-6)
        # a ramp: the mean over the 2 ns before the release, not its end
        self.assertAlmostEqual(cw.restart_offset(t, 1e6 * t, 41e-9, 0.0), 0.040, delta=1e-5)

    def test_no_points_before_the_release_fails(self):
        with self.assertRaises(cw.WakeError):
            cw.restart_offset([0.0, 1e-9], [0.9, 0.9], 41e-9, 0.9)

    def test_release_time_matches_the_model(self):
        from model.params import WAKE_RELEASE_S
        self.assertEqual(cw.WAKE_CYCLES * cw.T_REF, WAKE_RELEASE_S)
        self.assertEqual(cw.WAKE_CYCLES, 4)


if __name__ == "__main__":
    unittest.main()
