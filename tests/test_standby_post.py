"""Tests of benches/standby_post.py on synthetic records with known answers."""
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import standby_post as sp  # noqa: E402
from test_cycles_post import square, write_raw  # noqa: E402


def power_record(i_static=-150e-6, i_edge=-2e-3, vdd=1.8, t_end=300e-9):
    """A static supply current plus a 100 ps spike at each rising reference edge (1 ns + k 10 ns)."""
    t = np.arange(0, t_end, 5e-12)
    edges = np.arange(1e-9, t_end, 10e-9)
    idd = np.full_like(t, i_static)
    for e in edges:
        idd[(t >= e) & (t < e + 100e-12)] += i_edge
    return {"time": t, "idd": idd, "v(vdda)": np.full_like(t, vdd), "v(ref)": square(t, edges),
            "v(vctl)": np.full_like(t, 0.9)}


def droop_record(v0=0.9, slope=-2.0, t_end=100e-6):
    """vctl falling (slope in V/s) over the record."""
    t = np.linspace(0, t_end, 2001)
    return {"time": t, "v(vctl)": v0 + slope * t, "v(xip.cpout)": v0 + slope * t,
            "v(xip.xlf.n1)": v0 + slope * t}


class TestStandbyPost(unittest.TestCase):
    def write(self, d, power=None, droop=None):
        write_raw(Path(d) / "standby_power.raw", power or power_record())
        write_raw(Path(d) / "standby_droop.raw", droop or droop_record())

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d)
            res = sp.analyse(d)
        # 150 uA static + 2 mA for 100 ps in each 10 ns (20 uA mean) = 170 uA at 1.8 V: 0.306 mW
        self.assertAlmostEqual(res["power_mw"], 0.306, delta=0.002)
        # -2 V/s over 100 us: 0.2 mV
        self.assertAlmostEqual(res["droop_mv_100us"], 0.2, delta=1e-6)
        self.assertAlmostEqual(res["vctl_change_mv"], -0.2, delta=1e-6)

    def test_scales_with_supply(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, power=power_record(vdd=3.6))
            self.assertAlmostEqual(sp.analyse(d)["power_mw"], 0.612, delta=0.004)

    def test_rising_vctl_keeps_its_sign(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, droop=droop_record(slope=5.0))
            res = sp.analyse(d)
        self.assertAlmostEqual(res["droop_mv_100us"], 0.5, delta=1e-6)
        self.assertAlmostEqual(res["vctl_change_mv"], 0.5, delta=1e-6)

    def test_short_records_fail(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, droop=droop_record(t_end=50e-6))
            with self.assertRaises(sp.PostError):
                sp.analyse(d)
        with tempfile.TemporaryDirectory() as d:
            self.write(d, power=power_record(t_end=150e-9))
            with self.assertRaises(sp.PostError):
                sp.analyse(d)

    def test_missing_and_garbled_fail(self):
        with tempfile.TemporaryDirectory() as d:
            write_raw(Path(d) / "standby_power.raw", power_record())
            self.assertNotEqual(sp.main(["x", d]), 0)
            write_raw(Path(d) / "standby_droop.raw", droop_record())
            self.assertEqual(sp.main(["x", d]), 0)
            p = Path(d) / "standby_droop.raw"
            p.write_bytes(p.read_bytes()[:3000])
            self.assertNotEqual(sp.main(["x", d]), 0)


if __name__ == "__main__":
    unittest.main()
