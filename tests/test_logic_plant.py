"""Tests of the logic bench's plant (tb/plant.py): the filter's exact solution, the VCO's phase, the
divider's period, the PFD's sign and the table readers (garbled and missing inputs raise)."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
import plant as pl  # noqa: E402

V = [0.5, 0.7, 0.9, 1.1, 1.3]


def linear_table(f0=2.4e9, k=60e6, step=25e6):
    """f = f0 + step (band - 8) + k (v - 0.9): a table with a known slope."""
    return np.array([[f0 + step * (b - 8) + k * (v - 0.9) for v in V] for b in range(16)])


def plant_at(v=0.9, trim=16, **ctl):
    p = pl.Plant(pl.Vco(V, linear_table()))
    p.x = [v, v, v]
    c = dict(band=8, trim=trim, p=4, cp_en=0, pre=0, psel=1, vco_en=1, div_rst_n=1, pfd_rst_n=0)
    c.update(ctl)
    p.c = pl.Controls(**c)
    p.vco_on_at = 0.0
    p.div_run = bool(c["div_rst_n"])
    p.rel_at = 0.0
    return p


class TestFilter(unittest.TestCase):
    def test_charge(self):
        """A constant current for 1 us puts I t on the three capacitors (the loop's integrator)."""
        f = pl.Filter()
        i, t = 10e-6, 1e-6
        z = f.to_modal(False, [0.5, 0.5, 0.5])
        zt, _ = f.advance(False, z, i, t)
        x = f.to_nodes(False, zt)
        q = pl.C1 * (x[0] - 0.5) + pl.C2 * (x[1] - 0.5) + pl.C3 * (x[2] - 0.5)
        self.assertAlmostEqual(q / (i * t), 1.0, places=6)

    def test_against_small_steps(self):
        """The exact update against 20000 small Euler steps, nodes and the integral of vctl."""
        f = pl.Filter()
        a, _, _, _, _ = f.modes[False]
        i, t = 50e-6, 20e-9
        x = np.array([0.9, 1.0, 0.8])
        z = f.to_modal(False, x.tolist())
        zt, iv = f.advance(False, z, i, t)
        xe = np.array(f.to_nodes(False, zt))
        n = 20000
        h = t / n
        y = x.copy()
        s = 0.0
        for _ in range(n):
            dv = np.array([(y[1] - y[0]) / (pl.R1 * pl.C1),
                           (i - (y[1] - y[0]) / pl.R1 - (y[1] - y[2]) / pl.R3) / pl.C2,
                           (y[1] - y[2]) / (pl.R3 * pl.C3)])
            s += (y[2] + 0.5 * h * dv[2]) * h
            y = y + h * dv
        self.assertLess(np.max(np.abs(xe - y)), 1e-4)
        self.assertLess(abs(iv - s) / abs(s), 1e-4)

    def test_preset(self):
        """pre = 1: every node settles to vpre (1.1 V at psel 2) through R_PRE."""
        p = plant_at(v=0.0, pre=1, psel=2)
        p.advance_to(100e-6)
        for v in p.x:
            self.assertAlmostEqual(v, 1.1, places=4)


class TestVcoAndDivider(unittest.TestCase):
    def test_table_slope(self):
        vco = pl.Vco(V, linear_table())
        self.assertAlmostEqual(vco.chord(8, 0.9, 1.1) / 60e6, 1.0, places=6)
        self.assertAlmostEqual(vco.f(9, 0.9) - vco.f(8, 0.9), 25e6, delta=1.0)
        vco.set(scale=2.0)
        self.assertAlmostEqual(vco.chord(8, 0.9, 1.1) / 120e6, 1.0, places=6)
        self.assertAlmostEqual(vco.f(8, 0.9), 2.4e9, delta=1.0)
        # outside the table: straight on with the end slope
        self.assertAlmostEqual((vco.f(8, 0.3) - vco.f(8, 0.5)) / -0.2 / 120e6, 1.0, places=4)

    def test_phase_and_period(self):
        """At a fixed vctl the VCO runs f t cycles, and a divided period is 2 (8 + p) of them."""
        p = plant_at(v=0.9)
        p.advance_to(10e-9)
        self.assertAlmostEqual(p.phase / (2.4e9 * 10e-9), 1.0, places=9)
        p.next_target = p.phase + 24.0
        t = p.next_div_rise(1e-6)
        self.assertAlmostEqual((t - 10e-9) / (24 / 2.4e9), 1.0, places=6)
        p.next_target = p.phase + 2.0 * (8 + 6)
        t = p.next_div_rise(1e-6)
        self.assertAlmostEqual((t - 10e-9) / (28 / 2.4e9), 1.0, places=6)

    def test_release(self):
        """The first divided edge: the next even VCO cycle after T_REL, then 3 cycles."""
        p = plant_at(v=0.9)
        p.advance_to(5e-9)
        p.rel_at = 5e-9 + pl.T_REL
        p.next_target = None
        t = p.next_div_rise(1e-6)
        ph_rel = 2.4e9 * p.rel_at
        expect = (2 * math.ceil(ph_rel / 2) + 3) / 2.4e9
        self.assertAlmostEqual(t / expect, 1.0, places=6)

    def test_pfd_sign(self):
        """A reference edge first: up current, vctl rises; a divided edge first: it falls."""
        for first, sign in (("ref", 1), ("div", -1)):
            p = plant_at(v=0.9, cp_en=1, pfd_rst_n=1)
            p.next_target = 1e9
            if first == "ref":
                p.on_ref_rise(0.0)
            else:
                p.on_div_rise(0.0, 4)
            p.advance_to(2e-9)
            self.assertEqual(math.copysign(1, p.vctl - 0.9), sign, first)
            # Icp 100 uA (or the offset 12.5 uA) over 2 ns into C2 mostly: millivolts, not volts
            self.assertLess(abs(p.vctl - 0.9), 0.05)


class TestTables(unittest.TestCase):
    def test_csv(self):
        with tempfile.TemporaryDirectory() as d:
            os.makedirs(os.path.join(d, "tests", "cases"))
            path = os.path.join(d, "tests", "cases", "vco_table_typical.csv")
            with open(path, "w") as fh:
                fh.write("# generated by: a test\n")
                fh.write("band,vctl_v,f_hz,vdiff_pk_v,vcm_v,vpk_v\n")
                for b in range(16):
                    for v in V:
                        fh.write("%d,%.4f,%.6e,0.4,1.0,1.2\n" % (b, v, 2.2e9 + 25e6 * b + 60e6 * v))
            bands, vctl, f = pl.load_vco_table("typical", root=d)
            self.assertEqual(list(vctl), V)
            self.assertAlmostEqual(f[3, 2], 2.2e9 + 75e6 + 54e6, delta=1)
            with open(path, "a") as fh:
                fh.write("3,0.9,garbage,0,0,0\n")
            with self.assertRaises(pl.PlantError):
                pl.load_vco_table("typical", root=d)
            with self.assertRaises(pl.PlantError):
                pl.load_vco_table("slow", root=d)

    def test_falling_table(self):
        with self.assertRaises(pl.PlantError):
            pl._as_table({b: {0.5: 2e9, 0.9: 1.9e9, 1.3: 2.1e9} for b in range(16)}, "t")
        with self.assertRaises(pl.PlantError):
            pl._as_table({b: {0.5: 2e9, 0.9: 2.1e9, 1.3: 2.2e9} for b in range(15)}, "t")


if __name__ == "__main__":
    unittest.main()
