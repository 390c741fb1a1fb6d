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
from model.loop import Dac  # noqa: E402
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
        rec = rows.record_run(p, w, c, 0.0, n_record=n, dac=None)     # the MASH alone: DAC off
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
    def test_freeze_holds_the_sample_after_the_checked_one(self):
        e = np.array([0.9, -0.7, 0.3, -0.2, 0.8])
        self.assertEqual(rows.freeze_cycle(e, start=0), 2)
        self.assertEqual(rows.freeze_cycle(e[::-1], start=0), 1)
        # none within the reference side's wait: the divider stops anyway, on the span's last sample
        self.assertEqual(rows.freeze_cycle(np.array([0.9, -0.7, 0.6, 0.1]), start=0, span=3), 2)
        self.assertEqual(rows.freeze_cycle(np.array([0.9, -0.7, 0.6, 0.1]), start=0, span=4), 3)
        p = synthetic.params()
        c = calibrate(p, rows.word_mean(12.1))
        mods, e = rows.mash_run(12.1, rows.N_SETTLE + rows.T_ACK_CYCLES + rows.N_WAKE + 2)
        j = rows.freeze_cycle(e)
        base = rows.wake_base(p, 12.1, c)
        np.testing.assert_array_equal(base[1][:5], mods[j + 1:j + 6])      # h = j + 1 first
        self.assertAlmostEqual(base[4], abs(e[j]), places=12)
        self.assertLessEqual(base[4], 0.5)

    def test_first_edge_span_both_signs(self):
        t2 = 0.8e-9
        self.assertEqual(rows.first_edge_span(1.0e-9, t2), (1.0e-9 - t2, 1.0e-9))
        self.assertEqual(rows.first_edge_span(-1.0e-9, t2), (-1.0e-9, -1.0e-9 + t2))
        self.assertEqual(rows.first_edge_span(0.3e-9, t2), (0.3e-9 - t2, 0.3e-9))

    def test_first_pair_is_two_steps_short(self):
        # the wake's first pair (the third divided edge, reference edge 2) against the run without
        # standby's: the first edge at phi0 + err, then 2 (M_h - 1) + 2 (M_h+1 - 1) VCO cycles; the run
        # without standby's edge h + 1 follows edge j (at phi_j) by 2 (M_h + M_h+1) cycles. So the
        # difference is phi0 + err - phi_j - 4 / f_vco, to the VCO's drift over two cycles.
        p = synthetic.params()
        c = calibrate(p, rows.word_mean(12.1))
        base = rows.wake_base(p, 12.1, c)
        t_vco2 = 2.0 / (2.0 * rows.word_mean(12.1) * p.f_ref)
        phi0 = 1.25e-9
        for err in (0.3e-9, -0.2e-9):
            _, _, dphi = rows.relock_one(p, 12.1, c, err, base)
            self.assertAlmostEqual(dphi, phi0 + err - base[3] - 2 * t_vco2, delta=5e-12)
        rec, phi = rows.wake_record(p, 12.1, c, 0.0, base)
        self.assertAlmostEqual(phi, phi0, delta=2e-12)
        self.assertAlmostEqual(rec.t_ref[rows.WAKE_PAIR], 2.0 / p.f_ref, places=15)   # the pair: edge 2
        # the second divided edge (cycle 0, unpaired) follows the first by 2 (M_h - 1) VCO cycles
        rec2, _ = rows.wake_record(p, 12.1, c, 0.4e-9, base)
        self.assertAlmostEqual(rec2.phi[0] - rec.phi[0], 0.4e-9, delta=5e-12)

    def test_first_edge_after_the_pfd_release_fails(self):
        p = synthetic.params()
        c = calibrate(p, rows.word_mean(12.1))
        base = rows.wake_base(p, 12.1, c)
        with self.assertRaises(rows.RowError):
            rows.relock_one(p, 12.1, c, 6.0e-9, base)         # second edge past 1.25 + 6 + 8.3 ns: after
        late = synthetic.params(wake=Wake(0.0, 0.0, 6.5e-9, 0.0))  # the PFD's release at 15 ns
        r = rows.relock_rows(late, {12.1: c}, words=(12.1,))
        self.assertEqual(r["relock_us"], 1e3)
        self.assertEqual(r["relock_first_edge_late"], 1)

    def test_error_droop_restart_lengthen_relock(self):
        p = synthetic.params()
        c = calibrate(p, rows.word_mean(12.1))
        base = rows.wake_base(p, 12.1, c)
        t_vco2 = 2.0 / (2.0 * rows.word_mean(12.1) * p.f_ref)
        at = base[3] + 2 * t_vco2 - 1.25e-9      # the first-edge error that leaves the first pair exact
        t_small, ok1, d1 = rows.relock_one(p, 12.1, c, at, base)
        self.assertAlmostEqual(d1, 0.0, delta=5e-12)
        t_late, ok2, _ = rows.relock_one(p, 12.1, c, at + 0.6e-9, base)
        t_early, ok3, _ = rows.relock_one(p, 12.1, c, at - 0.6e-9, base)
        self.assertTrue(ok1 and ok2 and ok3)
        self.assertGreater(t_late, t_small + 1e-6)
        self.assertGreater(t_early, t_small + 1e-6)
        self.assertLess(t_small, 10e-6)
        # the VCO's restart and the pump's ready time run side by side (cp_en with vco_en), not in series
        self.assertEqual(rows.wake_wait_cycles(), max(rows.T_VCO_CYCLES, rows.T_CP_CYCLES) + 1)
        self.assertGreaterEqual(t_small, rows.wake_wait_cycles() / p.f_ref)   # from vco_en
        pd = dataclasses.replace(p, wake=Wake(droop_v=-20e-3, vco_restart_s=0, first_edge_err_s=0, pump_ready_s=0))
        t_droop, _, _ = rows.relock_one(pd, 12.1, c, at, base)
        self.assertGreater(t_droop, t_small)
        # the restart's offset is on vctl at the release: at reference edge 1 (10 ns on, R3 C3 = 22 ns)
        # part of it is left, of the offset's sign, the same for +-20 mV
        v1 = {}
        for dv in (0.02, 0.0, -0.02):
            pr = dataclasses.replace(p, wake=Wake(0.0, 0.0, 0.0, 0.0, restart_dv=dv))
            rec, _ = rows.wake_record(pr, 12.1, c, at, base)
            v1[dv] = rec.vctl[0]
        up, down = v1[0.02] - v1[0.0], v1[-0.02] - v1[0.0]
        self.assertGreater(up, 0.2 * 0.02)
        self.assertLess(up, 0.02)
        self.assertAlmostEqual(up, -down, delta=0.01 * up)
        # restart and pump-ready times within T_VCO and T_CP leave the release where it was
        pw = dataclasses.replace(p, wake=Wake(droop_v=0, vco_restart_s=30e-9, first_edge_err_s=0, pump_ready_s=1e-6))
        t_wait, _, _ = rows.relock_one(pw, 12.1, c, at, base)
        self.assertAlmostEqual(t_wait, t_small, delta=1e-12)

    def test_wait_too_short_fails_the_row(self):
        c = calibrate(synthetic.params(), rows.word_mean(12.1))
        for wake, key in ((Wake(0.0, 0.25e-6, 0.3e-9, 0.5e-6), "relock_vco_short"),
                          (Wake(0.0, 30e-9, 0.3e-9, 1.2e-6), "relock_pump_short")):
            r = rows.relock_rows(synthetic.params(wake=wake), {12.1: c}, words=(12.1,))
            self.assertEqual(r["relock_us"], 1e3)
            self.assertEqual(r[key], 1)

    def test_relock_row_sweeps_the_span(self):
        # +0.3 ns: the span runs 0.3 ns - t_ck2 .. 0.3 ns; -0.3 ns: -0.3 .. -0.3 + t_ck2 ns
        t2 = 2.0 / (2.0 * rows.word_mean(12.1) * 100e6)
        cals = {12.1: calibrate(synthetic.params(), rows.word_mean(12.1))}
        for err in (0.3e-9, -0.3e-9):
            r = rows.relock_rows(synthetic.params(wake=Wake(0.0, 0.0, err, 0.0)), cals, words=(12.1,))
            lo, hi = rows.first_edge_span(err, t2)
            self.assertEqual(r["relock_settled"], 1)
            self.assertGreaterEqual(r["relock_first_edge_err_ns"], lo * 1e9 - 1e-9)
            self.assertLessEqual(r["relock_first_edge_err_ns"], hi * 1e9 + 1e-9)


class AllRows(unittest.TestCase):
    def test_model_rows_finite_and_named(self):
        p = synthetic.params(noise=Noise(np.logspace(3, 8, 11), np.full(11, 1e-23), np.full(11, 1e-24),
                                         np.full(11, 1e-16), np.linspace(-60, -160, 11)),
                             wake=Wake(-5e-3, 30e-9, 0.2e-9, 0.5e-6))
        with tempfile.TemporaryDirectory() as d:
            png = os.path.join(d, "pn.png")
            r = rows.model_rows(p, plot_path=png, n_record=2 ** 14)
            self.assertGreater(os.path.getsize(png), 1000)
        self.assertEqual(r["jitter_dac_noise_run"], 0)
        self.assertAlmostEqual(r["dac_gain"], 1.0)
        for name in ("frac_spur_dbc", "bandwidth_khz", "bandwidth_min_khz", "bandwidth_max_khz",
                     "phase_margin_deg", "jitter_ps", "jitter_pump_ps", "jitter_filter_ps", "jitter_vco_ps",
                     "jitter_mash_ps", "jitter_bias_ps", "jitter_dac_ps", "jitter_dac_off_ps",
                     "jitter_mash_dac_off_ps", "relock_us", "frac_spur_word", "frac_spur_m_pct"):
            self.assertIn(name, r)
            self.assertTrue(np.isfinite(r[name]), name)
        self.assertEqual(r["cal_fail_words"], 0)
        self.assertLessEqual(r["bandwidth_min_khz"], r["bandwidth_khz"])
        self.assertLessEqual(r["bandwidth_khz"], r["bandwidth_max_khz"])
        parts = sum(r[f"jitter_{k}_ps"] ** 2 for k in ("pump", "filter", "vco", "mash", "bias", "dac"))
        self.assertAlmostEqual(r["jitter_ps"], np.sqrt(parts), places=9)
        # the DAC on takes the MASH's share down; its own noise is a share of the pump's
        self.assertLess(r["jitter_mash_ps"], r["jitter_mash_dac_off_ps"])
        self.assertLess(r["jitter_dac_ps"], r["jitter_pump_ps"])
        self.assertIn(abs(r["frac_spur_m_pct"]), (2.0,))
        text = rows.format_rows(r)
        self.assertIn("relock_us = ", text)

    def test_no_line_prints_a_bound(self):
        # a straight pump, the DAC off, 12.1 over the row's 655 us: no line stands out (a shorter record
        # shows the dithered MASH's error as false lines near -43 dBc, known-traps.md)
        p = synthetic.params()
        w = 12.1
        cals = {w: calibrate(p, rows.word_mean(w))}
        r = rows.spur_rows(p, cals, words=(w,), ms=(0.02,), n_record=rows.N_RECORD, dac=None)
        self.assertEqual(r["frac_spur_is_bound"], 1)
        self.assertTrue(np.isfinite(r["frac_spur_f_khz"]) and r["frac_spur_dbc"] < -40)


class DacTableRows(unittest.TestCase):
    def test_table_figures_and_missing_table(self):
        from model import synthetic
        p = synthetic.params(dac=synthetic.ideal_dac_table(trim=0, charge_lsb=0.5 - 0.98 * np.arange(-32, 32)))
        r = rows.dac_rows(p)
        self.assertEqual(r["dac_trim"], 0)
        self.assertAlmostEqual(r["dac_zero_lsb"], 0.5, places=12)
        self.assertAlmostEqual(float(rows.chip_dac(p).current_a(np.array([1]), 100e-6)[0]),
                               (0.5 - 0.98) * 100e-6 / 32, places=18)
        with self.assertRaises(rows.RowError):
            rows.dac_rows(synthetic.params(dac=None))
        c = calibrate(p, rows.word_mean(12.1))
        with self.assertRaises(rows.RowError):          # a record with the DAC on needs the table
            rows.record_run(synthetic.params(dac=None), 12.1, c, 0.0, n_record=16)
        with self.assertRaises(rows.RowError):          # rising with q
            rows.chip_dac(synthetic.params(dac=synthetic.ideal_dac_table(charge_lsb=np.arange(-32, 32.0))))

    def test_measured_dac_noise_replaces_estimate(self):
        # a white 1e-24 A^2/Hz DAC noise reaches the phase through the pump's transfer, times s
        from model import synthetic
        f = np.logspace(3, 8, 11)
        z = np.zeros(f.size)
        pump = np.full(f.size, 4e-24)
        p = synthetic.params(noise=Noise(f, pump, z, z, np.full(f.size, -300.0), dac_a2_hz=np.full(f.size, 1e-24)))
        c = calibrate(p, rows.word_mean(12.0))
        fg, spec, _, _ = rows.noise_spectra(p, 12.0, c, n_record=2 ** 12)
        np.testing.assert_allclose(spec["dac"], spec["pump"] / 4, rtol=1e-9)
        q = synthetic.params(noise=Noise(f, pump, z, z, np.full(f.size, -300.0)))
        _, spec_e, _, _ = rows.noise_spectra(q, 12.0, c, n_record=2 ** 12)
        np.testing.assert_allclose(spec_e["dac"], spec["pump"] * rows.dac_noise_ratio(q, c), rtol=1e-9)
        bad = synthetic.params(noise=Noise(f, pump, z, z, np.full(f.size, -300.0), dac_a2_hz=np.full(3, 1e-24)))
        with self.assertRaises(rows.RowError):
            rows.noise_spectra(bad, 12.0, c, n_record=2 ** 12)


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
        d = self.read()
        del d["wake"]["first_edge_err_s"]
        with self.assertRaises(TypeError):
            from_json(json.dumps(d))

    def test_restart_dv_defaults_to_none_and_round_trips(self):
        d = self.read()
        d["wake"].pop("restart_dv", None)
        self.assertEqual(from_json(json.dumps(d)).wake.restart_dv, 0.0)
        d["wake"]["restart_dv"] = 0.0148
        p = from_json(json.dumps(d))
        self.assertEqual(p.wake.restart_dv, 0.0148)
        self.assertEqual(from_json(to_json(p)).wake.restart_dv, 0.0148)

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
