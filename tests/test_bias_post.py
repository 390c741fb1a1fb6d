"""Tests of benches/bias_post.py on synthetic records with known answers."""
import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_post as bp  # noqa: E402
from test_cycles_post import write_raw  # noqa: E402

VDD = 1.8


def start_record(kind="ramp", t_start=1e-6, t_end=8.01e-6, slope=5.0, ib0=0.0, icp=25e-6,
                 st=0.03, nb=0.69, vdd0=None):
    """One fixture-1 start. kind "bias_en": the supply settled, bias_en rising at t_start; kind
    "ramp": the supply rising from 0 V, its ramp ending at t_start, bias_en following it. After the
    start ib_vco is ib0 + slope x (t - start) (slope in uA/us), so the read instant shows in it."""
    t = np.linspace(0, t_end, 4001)
    t = np.union1d(t, [0.01 * t_start, 0.02 * t_start, t_start])
    if kind == "bias_en":
        vdd = np.full_like(t, VDD if vdd0 is None else vdd0)
        vdd[-1] = VDD
        en = VDD * np.clip((t - (t_start - 25e-12)) / 50e-12, 0, 1)
    else:
        vdd = VDD * np.clip(t / t_start, 0, 1) if vdd0 is None else np.full_like(t, vdd0)
        vdd[-1] = VDD
        en = vdd.copy()
    after = np.clip(t - t_start, 0, None)
    ib = ib0 + slope * 1e-6 * after * 1e6
    return {"time": t, "i(vvl)": -ib, "i(vcl)": np.full_like(t, -icp),
            "v(vpre)": np.full_like(t, 0.9), "v(xbias.st)": np.full_like(t, st),
            "v(xbias.nb)": np.full_like(t, nb), "v(xbias.pb)": np.full_like(t, 0.61),
            "v(bias_en)": en, "v(vdd1)": vdd}


def vco_record(a0=0.2, a1=0.6, f=2.4e9, t_ramp=1e-9, t_end=1.505e-6, en_delay=0.3e-6, vdd0=0.0):
    """Fixture 2: the supply ramps in t_ramp, vco_en rises en_delay later, vd a sine whose peak
    grows linearly from a0 at the ramp to a1 at 1.5 us after it; div a 100 MHz square."""
    t = np.arange(0, t_end, 5e-12)
    vdd = VDD * np.clip(t / t_ramp, 0, 1)
    vdd[0] = vdd0
    amp = a0 + (a1 - a0) * np.clip((t - t_ramp) / 1.5e-6, 0, None)
    vd = amp * np.sin(2 * np.pi * f * t)
    div = VDD * ((np.floor(t / 5e-9 - 0.3) % 2) == 0)
    ven = VDD * np.clip((t - t_ramp - en_delay) / 50e-12, 0, 1)
    return {"time": t, "vd": vd, "v(div)": div.astype(float), "v(vco_en)": ven, "v(vdd2)": vdd,
            "v(ib_vco2)": np.full_like(t, 0.52), "v(xbiasv.st)": np.full_like(t, 0.03),
            "v(xbiasv.nb)": np.full_like(t, 0.69)}


def defaults():
    return {"bias_a.raw": start_record("bias_en", 1e-6, 8.01e-6),
            "bias_b1ns.raw": start_record("ramp", 1e-9, 7.01e-6),
            "bias_b20us.raw": start_record("ramp", 20e-6, 27.01e-6),
            "bias_vco.raw": vco_record()}


class TestBiasPost(unittest.TestCase):
    def run_on(self, **over):
        recs = defaults()
        recs.update({k.replace("_raw", ".raw"): v for k, v in over.items()})
        with tempfile.TemporaryDirectory() as d:
            for name, rec in recs.items():
                if rec is not None:
                    write_raw(Path(d) / name, rec)
            return bp.analyse(d)

    def test_known_answer(self):
        res = self.run_on()
        # 5 uA/us from the start, mean over 6.9..7.0 us after it: 34.75 uA, in every start
        for tag in ("a", "b1ns", "b20us"):
            self.assertAlmostEqual(res[f"ib_vco_{tag}_ua"], 34.75, delta=0.01)
            self.assertAlmostEqual(res[f"ib_cp_{tag}_ua"], 25.0, delta=1e-6)
        self.assertAlmostEqual(res["ib_vco_ua"], 34.75, delta=0.01)
        self.assertAlmostEqual(res["st_v"], 0.03, delta=1e-9)
        self.assertAlmostEqual(res["nb_v"], 0.69, delta=1e-9)
        # peak 0.2 + 0.4 x (t / 1.5 us): 0.5987 to 0.6 over the last 5 ns; half the span, not the span
        self.assertAlmostEqual(res["vco_swing_v"], 0.6, delta=0.002)
        self.assertEqual(res["div_edges_100ns"], 10)
        self.assertAlmostEqual(res["vco_en_delay_us"], 0.3, delta=0.001)

    def test_read_follows_bias_en(self):
        # bias_en at 2 us instead of 1 us: the read moves with it (a fixed 8 us read gives 29.75)
        res = self.run_on(bias_a_raw=start_record("bias_en", 2e-6, 9.01e-6))
        self.assertAlmostEqual(res["ib_vco_a_ua"], 34.75, delta=0.01)

    def test_current_sign(self):
        # the supply source delivers (negative current) into a sinking bias: positive ib
        rec = start_record("ramp", 1e-9, 7.01e-6, slope=0.0, ib0=50e-6)
        res = self.run_on(bias_b1ns_raw=rec)
        self.assertAlmostEqual(res["ib_vco_b1ns_ua"], 50.0, delta=1e-6)
        self.assertGreater(res["ib_vco_ua"], 0)

    def test_worst_of_starts_both_orders(self):
        lo = dict(slope=0.0, ib0=2e-6, icp=20e-6, st=1.68, nb=0.58)
        hi = dict(slope=0.0, ib0=50e-6, icp=25e-6, st=0.03, nb=0.69)
        for first, second in ((lo, hi), (hi, lo)):
            res = self.run_on(bias_a_raw=start_record("bias_en", 1e-6, 8.01e-6, **first),
                              bias_b20us_raw=start_record("ramp", 20e-6, 27.01e-6, **second))
            self.assertAlmostEqual(res["ib_vco_ua"], 2.0, delta=1e-6)
            self.assertAlmostEqual(res["ib_cp_ua"], 20.0, delta=1e-6)
            self.assertAlmostEqual(res["st_v"], 1.68, delta=1e-9)
            self.assertAlmostEqual(res["nb_v"], 0.58, delta=1e-9)

    def test_uic_record_without_t0(self):
        # ngspice with uic writes its first point one step after 0: the ramp still starts at 0 V
        rec = start_record("ramp", 1e-9, 7.01e-6)
        rec = {k: v[1:] for k, v in rec.items()}
        res = self.run_on(bias_b1ns_raw=rec)
        self.assertAlmostEqual(res["ib_vco_b1ns_ua"], 34.75, delta=0.01)
        # a settled supply written the same way is no ramp from 0 V
        rec = start_record("ramp", 1e-9, 7.01e-6, vdd0=1.8)
        with self.assertRaises(bp.PostError):
            self.run_on(bias_b1ns_raw={k: v[1:] for k, v in rec.items()})

    def test_swing_read_after_the_ramp(self):
        # a 20 ns ramp: the read moves with the ramp's end, still 0.6 V
        res = self.run_on(bias_vco_raw=vco_record(t_ramp=20e-9, t_end=1.525e-6))
        self.assertAlmostEqual(res["vco_swing_v"], 0.6, delta=0.002)

    def test_dead_vco(self):
        res = self.run_on(bias_vco_raw=vco_record(a0=1e-14, a1=1e-14))
        self.assertLess(res["vco_swing_v"], 1e-13)

    def test_short_records_fail(self):
        with self.assertRaises(bp.PostError):
            self.run_on(bias_a_raw=start_record("bias_en", 1e-6, 7.9e-6))
        with self.assertRaises(bp.PostError):
            self.run_on(bias_b20us_raw=start_record("ramp", 20e-6, 26.5e-6))
        with self.assertRaises(bp.PostError):
            self.run_on(bias_vco_raw=vco_record(t_end=1.4e-6))

    def test_wrong_starts_fail(self):
        # a ramp that does not start from 0 V, a settled start whose supply is not settled
        with self.assertRaises(bp.PostError):
            self.run_on(bias_b1ns_raw=start_record("ramp", 1e-9, 7.01e-6, vdd0=1.8))
        with self.assertRaises(bp.PostError):
            self.run_on(bias_a_raw=start_record("bias_en", 1e-6, 8.01e-6, vdd0=0.0))
        with self.assertRaises(bp.PostError):
            self.run_on(bias_vco_raw=vco_record(vdd0=1.8))
        # vco_en at 1 us after the ramp instead of 0.3 us
        with self.assertRaises(bp.PostError):
            self.run_on(bias_vco_raw=vco_record(en_delay=1e-6))

    def test_missing_and_garbled_fail(self):
        with self.assertRaises(bp.PostError):
            self.run_on(bias_b20us_raw=None)
        rec = defaults()["bias_a.raw"]
        del rec["v(xbias.st)"]
        with self.assertRaises(bp.PostError):
            self.run_on(bias_a_raw=rec)
        with tempfile.TemporaryDirectory() as d:
            for name, r in defaults().items():
                write_raw(Path(d) / name, r)
            (Path(d) / "bias_vco.raw").write_bytes(b"Title: x\nNo. Variables: 2\ngarbage")
            err, out = io.StringIO(), io.StringIO()
            with redirect_stderr(err), redirect_stdout(out):
                self.assertNotEqual(bp.main(["bias_post", d]), 0)
            self.assertEqual(out.getvalue(), "")

    def test_main_prints_figures(self):
        with tempfile.TemporaryDirectory() as d:
            for name, r in defaults().items():
                write_raw(Path(d) / name, r)
            out = io.StringIO()
            with redirect_stdout(out):
                self.assertEqual(bp.main(["bias_post", d]), 0)
        lines = dict(line.split(" = ") for line in out.getvalue().splitlines())
        self.assertAlmostEqual(float(lines["ib_vco_ua"]), 34.75, delta=0.01)
        self.assertEqual(lines["div_edges_100ns"], "10")
        self.assertIn("vco_swing_v", lines)


if __name__ == "__main__":
    unittest.main()
