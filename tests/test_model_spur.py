"""Spurs and phase-noise density: model/spectrum.py on records with known lines, and the edge-by-edge
loop's fractional spur from a pump table with a deliberate kink, against the linear loop's prediction."""
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import rows, spectrum, synthetic, transfer  # noqa: E402
from model.cal import calibrate  # noqa: E402
from model.loop import Dac  # noqa: E402

F_REF = 100e6


class Lines(unittest.TestCase):
    def test_known_line_level_and_frequency(self):
        n = 2 ** 14
        k = np.arange(n)
        rng = np.random.default_rng(1)
        for f, beta in ((1.2345e6, 0.02), (7.0e6, 0.002)):          # off-bin, and on a bin
            x = beta * np.cos(2 * np.pi * f / F_REF * k + 0.3) + 1e-5 * rng.standard_normal(n)
            lines, bound, rbw = spectrum.find_lines(x, F_REF)
            self.assertEqual(len(lines), 1)
            self.assertAlmostEqual(lines[0].f_hz / f, 1.0, delta=F_REF / n / f)
            self.assertAlmostEqual(lines[0].dbc, 20 * np.log10(beta / 2), delta=0.1)
            self.assertAlmostEqual(bound.dbc, lines[0].dbc, delta=0.01)
            self.assertAlmostEqual(bound.f_hz, lines[0].f_hz, delta=1.5 * F_REF / n)
            self.assertAlmostEqual(rbw, 2.004 * F_REF / n, delta=1.0)

    def test_strongest_first_in_both_orders(self):
        n = 2 ** 14
        k = np.arange(n)
        for b1, b2 in ((0.01, 0.003), (0.003, 0.01)):
            x = b1 * np.sin(2 * np.pi * 0.8e6 / F_REF * k) + b2 * np.sin(2 * np.pi * 3.1e6 / F_REF * k)
            lines, _, _ = spectrum.find_lines(x, F_REF)
            self.assertEqual(len(lines), 2)
            self.assertAlmostEqual(lines[0].dbc, 20 * np.log10(max(b1, b2) / 2), delta=0.1)
            self.assertAlmostEqual(lines[0].f_hz, 0.8e6 if b1 > b2 else 3.1e6, delta=2 * F_REF / n)

    def test_noise_alone_has_no_line_and_density_is_right(self):
        rng = np.random.default_rng(7)
        sigma = 1e-3
        x = sigma * rng.standard_normal(2 ** 15)
        lines, bound, _ = spectrum.find_lines(x, F_REF)
        self.assertEqual(lines, [])
        f, s = spectrum.phase_psd(x, F_REF)
        self.assertAlmostEqual(np.mean(s) / (2 * sigma ** 2 / F_REF), 1.0, delta=0.05)
        # integrated over 10 kHz..50 MHz: the variance, nearly all of it
        j = transfer.integrate_jitter_s(f, s, 1 / (2 * np.pi), 10e3, 50e6)
        self.assertAlmostEqual(j / sigma, 1.0, delta=0.03)

    def test_bad_records_fail(self):
        with self.assertRaises(ValueError):
            spectrum.find_lines(np.zeros(100), F_REF)
        x = np.zeros(4096)
        x[7] = np.nan
        with self.assertRaises(ValueError):
            spectrum.find_lines(x, F_REF)
        with self.assertRaises(ValueError):
            transfer.integrate_jitter_s(np.array([1e5, 1e6]), np.array([1.0, 1.0]), 1e9)   # short span


def kink(icp, phi_k, extra_slope):
    return lambda ph: extra_slope * icp * np.maximum(ph - phi_k, 0.0)


class KinkedPump(unittest.TestCase):
    """A pump whose up charge gains 5 % more slope above the lock phase: a deliberate kink. To first
    order the kink injects dq_k = 0.05 Icp max(phi_k - phi_kink, 0), phi_k from the run with the straight
    pump; its line at f through the loop's current-to-phase transfer gives the spur expected."""

    WORD = 12 + 2 ** -8            # fractional frequency 390.6 kHz, inside the loop's bandwidth

    def run_word(self, p, n=2 ** 15):
        c = calibrate(p, rows.word_mean(self.WORD))
        self.assertTrue(c.ok, c.reason)
        return c, rows.record_run(p, self.WORD, c, 0.0, n_record=n, dac=Dac.ideal())   # the kink, an exact DAC

    def test_kink_spur_frequency_and_level(self):
        icp = 100e-6
        straight = synthetic.params()
        c, rec0 = self.run_word(straight)
        phi_k = 1.25e-9
        lines0, _, _ = spectrum.find_lines(rows.vco_phase_rad(rec0, self.WORD), F_REF)
        # with a straight pump and an exact DAC only the residue of q's 1/32-step truncation is left
        self.assertTrue(all(x.dbc < -70 for x in lines0), lines0[:3])
        kinked = synthetic.params(pump=synthetic.ideal_pump(icp=icp, extra_q=kink(icp, phi_k, 0.05)))
        _, rec1 = self.run_word(kinked)
        lines1, _, _ = spectrum.find_lines(rows.vco_phase_rad(rec1, self.WORD), F_REF)
        self.assertGreater(len(lines1), 0)
        f_frac = (rows.word_mean(self.WORD) - 12) * F_REF
        top = lines1[0]
        harmonic = top.f_hz / f_frac
        self.assertAlmostEqual(harmonic, round(harmonic), delta=0.02)
        self.assertGreaterEqual(round(harmonic), 1)
        # the expected level: the kink's charge line through theta / i_n at the straight loop's gains
        dq = 0.05 * icp * np.maximum(rec0.phi - phi_k, 0.0)
        n = dq.size
        k = np.arange(n)
        a = 2 * np.abs(np.sum((dq - dq.mean()) * np.exp(-2j * np.pi * top.f_hz / F_REF * k))) / n
        kpd, kvco, nn = rows.loop_gains(straight, c, self.WORD)
        h = abs(transfer.current_to_phase(straight.filt, kpd, kvco, nn, np.array([top.f_hz]))[0])
        beta = h * a * F_REF
        self.assertAlmostEqual(top.dbc, 20 * np.log10(beta / 2), delta=1.5)
        self.assertGreater(top.dbc, -60.0)

    def test_integer_word_has_no_fractional_spur(self):
        p = synthetic.params(pump=synthetic.ideal_pump(extra_q=kink(100e-6, 1.25e-9, 0.05)))
        c = calibrate(p, rows.word_mean(12.0))
        for m in (0.02, -0.02):
            rec = rows.record_run(p, 12.0, c, m, n_record=2 ** 15)
            lines, _, _ = spectrum.find_lines(rows.vco_phase_rad(rec, 12.0), F_REF)
            self.assertEqual(lines, [], f"m = {m}")

    def test_spur_row_picks_worst_in_both_orders(self):
        p = synthetic.params(pump=synthetic.ideal_pump(extra_q=kink(100e-6, 1.25e-9, 0.05)))
        words = (12 + 2 ** -8, 12.1)
        cals = {w: calibrate(p, rows.word_mean(w)) for w in words}
        a = rows.spur_rows(p, cals, words=words, ms=(0.02,), n_record=2 ** 14)
        b = rows.spur_rows(p, cals, words=words[::-1], ms=(0.02,), n_record=2 ** 14)
        self.assertEqual(a["frac_spur_word"], b["frac_spur_word"])
        self.assertAlmostEqual(a["frac_spur_dbc"], b["frac_spur_dbc"], places=9)
        self.assertEqual(a["frac_spur_word"], 12 + 2 ** -8)


class TableResidual(unittest.TestCase):
    def test_straight_table_has_none_and_noise_shows(self):
        p = synthetic.params()
        c = calibrate(p, rows.word_mean(12.1))
        self.assertLess(rows.pump_table_residual(p, c), 1e-20)
        pump = synthetic.ideal_pump()
        rng = np.random.default_rng(5)
        pump.q_up_c = pump.q_up_c + 0.3e-15 * rng.standard_normal(pump.q_up_c.size)
        noisy = synthetic.params(pump=pump)
        r = rows.pump_table_residual(noisy, c)
        self.assertTrue(0.15e-15 < r < 0.35e-15, r)     # about 0.3 fC with 37 points in the swing


if __name__ == "__main__":
    unittest.main()
