"""The model's rows (model/rows.py): jitter by source, relock, and parameters that are missing or garbled."""
import dataclasses
import json
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import rows, spectrum, synthetic, transfer  # noqa: E402
from model.cal import calibrate  # noqa: E402
from model.params import Noise, Wake, from_json, to_json  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


class Jitter(unittest.TestCase):
    def test_flat_vco_noise_known_answer(self):
        # L = -140 dBc/Hz flat: S_theta = 2e-14 rad^2/Hz; above fc the loop passes it, so over 10 kHz to
        # 50 MHz the jitter is nearly sqrt(2e-14 x 50e6) / (2 pi 2.4 GHz) = 66.3 fs
        f = np.logspace(3, 8, 11)
        z = np.zeros(f.size)
        p = synthetic.params(noise=Noise(f, z, z, z, np.full(f.size, -140.0)))
        c = calibrate(p, rows.word_mean(12.0))
        fg, spec, _, fv = rows.noise_spectra(p, 12.0, c, n_record=2 ** 12)
        j = transfer.integrate_jitter_s(fg, spec["vco"], fv)
        self.assertAlmostEqual(j / 66.3e-15, 1.0, delta=0.03)
        self.assertLess(transfer.integrate_jitter_s(fg, spec["pump"], fv), 1e-20)

    def test_pump_noise_in_band_gain(self):
        # in band the loop holds theta / i_n at 2 pi N / Kpd
        from model.params import Filter
        h = transfer.current_to_phase(Filter(**synthetic.TYPICAL_FILTER), 100e-6, 60e6, 24, np.array([1e3]))
        self.assertAlmostEqual(abs(h[0]) / (2 * np.pi * 24 / 100e-6), 1.0, delta=0.01)

    def test_mash_share_against_linear_loop(self):
        # the edge-by-edge run's phase spectrum at m = 0 against the MASH's accumulated error E (two VCO
        # periods a step) through the linear closed loop G / (1 + G)
        p = synthetic.params()
        w = 12.1
        c = calibrate(p, rows.word_mean(w))
        n = 2 ** 15
        rec = rows.record_run(p, w, c, 0.0, n_record=n)
        fv = 2 * rows.word_mean(w) * p.f_ref
        fm, sm = spectrum.phase_psd(rows.vco_phase_rad(rec, w), p.f_ref)
        edge = transfer.integrate_jitter_s(fm, sm, fv)
        _, e = rows.mash_run(w, rows.N_SETTLE + n)
        fe, se = spectrum.phase_psd(2 * np.pi * 2 * e[rows.N_SETTLE:], p.f_ref)
        kpd, kvco, nn = rows.loop_gains(p, c, w)
        g = transfer.open_loop(p.filt, kpd, kvco, nn, fe)
        lin = transfer.integrate_jitter_s(fe, se * np.abs(g / (1 + g)) ** 2, fv)
        self.assertAlmostEqual(edge / lin, 1.0, delta=0.1)
        self.assertGreater(edge, 0.5e-12)

    def test_worst_word_in_both_orders(self):
        p = synthetic.params()
        words = (12.1, 12 + 2 ** -10)
        cals = {w: calibrate(p, rows.word_mean(w)) for w in words}
        a, _ = rows.jitter_rows(p, cals, words=words, n_record=2 ** 14)
        b, _ = rows.jitter_rows(p, cals, words=words[::-1], n_record=2 ** 14)
        self.assertEqual(a["jitter_word"], b["jitter_word"])
        self.assertAlmostEqual(a["jitter_ps"], b["jitter_ps"], places=9)


class Relock(unittest.TestCase):
    def base(self, p, word):
        c = calibrate(p, rows.word_mean(word))
        mods, e = rows.mash_run(word, rows.N_SETTLE + 4 * 2 ** 12 + rows.N_WAKE + 1)
        i_f = rows.freeze_cycle(e)
        self.assertLessEqual(abs(e[i_f]), 0.5)
        lp = rows.settled_loop(p, word, c, 0.0)
        lp.run(mods[:i_f])
        x = lp.x.copy()
        after = mods[i_f:i_f + rows.N_WAKE]
        return c, (x, after, lp.run(after))

    def test_error_droop_and_waits_lengthen_relock(self):
        p = synthetic.params()
        c, base = self.base(p, 12.1)
        # the run without standby has its first pair at phi_b: a wake edge there is no error at all
        phi0 = 1.25e-9
        at = base[2].phi[0] - phi0
        t_small, ok1, _ = rows.relock_one(p, 12.1, c, at + 0.05e-9, base)
        t_late, ok2, _ = rows.relock_one(p, 12.1, c, at + 0.6e-9, base)
        t_early, ok3, _ = rows.relock_one(p, 12.1, c, at - 0.6e-9, base)
        self.assertTrue(ok1 and ok2 and ok3)
        self.assertGreater(t_late, t_small + 1e-6)
        self.assertGreater(t_early, t_small + 1e-6)
        self.assertLess(t_small, 10e-6)
        pd = dataclasses.replace(p, wake=Wake(droop_v=-20e-3, vco_restart_s=0, first_edge_err_s=0, pump_ready_s=0))
        t_droop, _, _ = rows.relock_one(pd, 12.1, c, at + 0.05e-9, base)
        self.assertGreater(t_droop, t_small)
        pw = dataclasses.replace(p, wake=Wake(droop_v=0, vco_restart_s=30e-9, first_edge_err_s=0, pump_ready_s=1e-6))
        t_wait, _, _ = rows.relock_one(pw, 12.1, c, at + 0.05e-9, base)
        self.assertAlmostEqual(t_wait - t_small, 1.03e-6, delta=1e-12)   # 3 + 100 whole cycles

    def test_relock_row_both_signs(self):
        # the sweep takes +-first_edge_err: the worst of 0.3 ns either way is the same row whichever sign
        # the wake run measured
        p = synthetic.params(wake=Wake(0.0, 0.0, 0.3e-9, 0.0))
        q = synthetic.params(wake=Wake(0.0, 0.0, -0.3e-9, 0.0))
        cals = {12.1: calibrate(p, rows.word_mean(12.1))}
        a = rows.relock_rows(p, cals, words=(12.1,))
        b = rows.relock_rows(q, cals, words=(12.1,))
        self.assertAlmostEqual(a["relock_us"], b["relock_us"], places=9)
        self.assertEqual(a["relock_settled"], 1)
        self.assertGreater(abs(a["relock_first_edge_err_ns"]), 0.3)


class AllRows(unittest.TestCase):
    def test_model_rows_finite_and_named(self):
        p = synthetic.params(noise=Noise(np.logspace(3, 8, 11), np.full(11, 1e-23), np.full(11, 1e-24),
                                         np.full(11, 1e-16), np.linspace(-60, -160, 11)),
                             wake=Wake(-5e-3, 30e-9, 0.2e-9, 0.5e-6))
        with tempfile.TemporaryDirectory() as d:
            png = os.path.join(d, "pn.png")
            r = rows.model_rows(p, plot_path=png, n_record=2 ** 14)
            self.assertGreater(os.path.getsize(png), 1000)
        for name in ("frac_spur_dbc", "bandwidth_khz", "bandwidth_min_khz", "bandwidth_max_khz",
                     "phase_margin_deg", "jitter_ps", "jitter_pump_ps", "jitter_filter_ps", "jitter_vco_ps",
                     "jitter_mash_ps", "jitter_bias_ps", "relock_us", "frac_spur_word", "frac_spur_m_pct"):
            self.assertIn(name, r)
            self.assertTrue(np.isfinite(r[name]), name)
        self.assertEqual(r["cal_fail_words"], 0)
        self.assertLessEqual(r["bandwidth_min_khz"], r["bandwidth_khz"])
        self.assertLessEqual(r["bandwidth_khz"], r["bandwidth_max_khz"])
        parts = sum(r[f"jitter_{k}_ps"] ** 2 for k in ("pump", "filter", "vco", "mash", "bias"))
        self.assertAlmostEqual(r["jitter_ps"], np.sqrt(parts), places=9)
        self.assertIn(abs(r["frac_spur_m_pct"]), (2.0,))
        text = rows.format_rows(r)
        self.assertIn("relock_us = ", text)

    def test_no_line_prints_a_bound(self):
        p = synthetic.params()
        w = 12 - 2 ** -8
        cals = {w: calibrate(p, rows.word_mean(w))}
        r = rows.spur_rows(p, cals, words=(w,), ms=(0.02,), n_record=2 ** 14)
        self.assertEqual(r["frac_spur_is_bound"], 1)
        self.assertTrue(np.isfinite(r["frac_spur_f_khz"]) and r["frac_spur_dbc"] < -40)


class BadParams(unittest.TestCase):
    def read(self):
        with open(os.path.join(CASES, "params_typical.json")) as fh:
            return json.load(fh)

    def test_case_files_read(self):
        for c in ("typical", "slow", "fast"):
            with open(os.path.join(CASES, f"params_{c}.json")) as fh:
                p = from_json(fh.read())
            self.assertEqual(p.corner, c)
            self.assertEqual(p.vco.f_hz.shape, (16, p.vco.vctl.size))

    def test_missing_part_or_field(self):
        d = self.read()
        del d["pump"]
        with self.assertRaises(KeyError):
            from_json(json.dumps(d))
        d = self.read()
        del d["noise"]["vco_dbc_hz"]
        with self.assertRaises(TypeError):
            from_json(json.dumps(d))
        with self.assertRaises(ValueError):
            from_json("{corner: typical")

    def test_garbled_noise_fails(self):
        p = synthetic.params()
        short = dataclasses.replace(p, noise=Noise(np.array([1e5, 1e6]), np.zeros(2), np.zeros(2), np.zeros(2),
                                                   np.array([-100.0, -120.0])))
        c = calibrate(p, rows.word_mean(12.1))
        with self.assertRaises(rows.RowError):
            rows.noise_spectra(short, 12.1, c, n_record=2 ** 12)
        f = p.noise.f_hz
        bad = dataclasses.replace(p, noise=Noise(f, np.full(f.size, np.nan), np.zeros(f.size), np.zeros(f.size),
                                                 np.zeros(f.size)))
        with self.assertRaises(rows.RowError):
            rows.noise_spectra(bad, 12.1, c, n_record=2 ** 12)

    def test_command_fails_on_garbled_file(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "p.json")
            with open(path, "w") as fh:
                fh.write(to_json(synthetic.params())[:200])
            r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "rows.py"), path],
                               capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)
            self.assertNotIn(" = ", r.stdout)


if __name__ == "__main__":
    unittest.main()
