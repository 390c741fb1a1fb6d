"""Tests of benches/char_vco.py's measurements on synthetic signals with known answers."""

import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, ".."))
import char_vco as cv  # noqa: E402


def sine(f, t_end, steps=50, phase=0.0):
    t = np.arange(0, t_end, 1 / (steps * f))
    return t, np.sin(2 * math.pi * f * t + phase)


class Frequency(unittest.TestCase):
    def test_known_frequency(self):
        t, v = sine(2.4e9, 10e-9)
        self.assertAlmostEqual(cv.frequency(t, v, 2e-9, 9e-9) / 2.4e9, 1.0, places=5)

    def test_half_frequency_reads_half(self):
        t, v = sine(1.2e9, 20e-9)
        self.assertAlmostEqual(cv.frequency(t, v, 2e-9, 19e-9) / 1.2e9, 1.0, places=5)

    def test_too_few_periods_fails(self):
        t, v = sine(2.4e9, 10e-9)
        with self.assertRaises(cv.CharError):
            cv.frequency(t, v, 2e-9, 3e-9)

    def test_flat_or_garbled_input_fails(self):
        t = np.linspace(0, 10e-9, 500)
        with self.assertRaises(cv.CharError):
            cv.frequency(t, np.full_like(t, 0.3), 0, 10e-9)
        with self.assertRaises(cv.CharError):
            cv.frequency(t[::-1], np.sin(t * 1e10), 0, 10e-9)
        with self.assertRaises(cv.CharError):
            cv.frequency(t[:2], t[:2], 0, 10e-9)

    def test_step_windows(self):
        w = cv.step_windows(3, t_start=8e-9, t_step=5e-9, t_read=3.6e-9)
        self.assertEqual(len(w), 3)
        for (a, b), end in zip(w, (8e-9, 13e-9, 18e-9)):
            self.assertAlmostEqual(b, end)
            self.assertAlmostEqual(b - a, 3.6e-9)


class Bands(unittest.TestCase):
    def test_band_estimate_exact_for_a_linear_bank(self):
        L, c0, cu = 1e-9, 2.5e-12, 0.12e-12
        f = np.array([1 / (2 * math.pi * math.sqrt(L * (c0 + (15 - b) * cu))) for b in range(16)])
        est = cv.band_estimate(f[0], f[15])
        np.testing.assert_allclose(est, f, rtol=1e-12)
        self.assertTrue(np.all(np.diff(est) > 0))          # code 15 the highest band

    def test_band_estimate_rejects_bad_input(self):
        with self.assertRaises(cv.CharError):
            cv.band_estimate(0.0, 2.6e9)
        with self.assertRaises(cv.CharError):
            cv.band_estimate(float("nan"), 2.6e9)

    def test_pick_bands(self):
        lo = 2.20e9 + 25e6 * np.arange(16)
        hi = lo + 50e6
        # bands that meet 2.34..2.46 GHz: hi >= 2.34 (b >= 4) and lo <= 2.46 (b <= 10); plus neighbours
        self.assertEqual(cv.pick_bands(lo, hi, 2.34e9, 2.46e9), list(range(3, 12)))
        # at the edges no neighbour past 0 or 15
        self.assertEqual(cv.pick_bands(lo, hi, 2.0e9, 2.21e9), [0, 1])
        self.assertEqual(cv.pick_bands(lo, hi, 2.61e9, 2.8e9), [14, 15])

    def test_pick_bands_fails_without_a_band_or_with_a_short_list(self):
        lo = 2.20e9 + 25e6 * np.arange(16)
        with self.assertRaises(cv.CharError):
            cv.pick_bands(lo, lo + 50e6, 3.0e9, 3.1e9)
        with self.assertRaises(cv.CharError):
            cv.pick_bands(lo[:15], lo[:15] + 50e6, 2.34e9, 2.46e9)


class Crossings(unittest.TestCase):
    def test_cubic_crossings_of_a_coarse_sine(self):
        f, ph = 2.4e9, 0.37
        t, v = sine(f, 5e-9, steps=20, phase=ph)
        z = cv.crossings(t, v)
        # zeros of sin(2 pi f t + ph): t = (k pi - ph) / (2 pi f)
        k = np.round((2 * math.pi * f * z + ph) / math.pi)
        exact = (k * math.pi - ph) / (2 * math.pi * f)
        self.assertLess(np.max(np.abs(z - exact)), 2e-15)
        self.assertTrue(np.all(np.diff(k) == 1))          # rising and falling alternate, none lost


def kicked_pair(f0, kicks, q, tau=0.8e-9, ring=0.3, t_end=None, steps=80):
    """Reference sine and a copy whose phase steps by g q at each kick (settling with tau)."""
    t_end = t_end or kicks[-1][0] + 3e-9
    t = np.arange(0, t_end, 1 / (steps * f0))
    theta = np.zeros_like(t)
    for tk, g in kicks:
        after = t > tk
        dth = g * q
        theta[after] += dth * (1 + ring * np.exp(-(t[after] - tk) / tau))
    return t, np.sin(2 * math.pi * f0 * t), np.sin(2 * math.pi * f0 * t + theta)


class KickSensitivity(unittest.TestCase):
    def setUp(self):
        self.f0 = 2.4e9
        self.q = 20e-15
        self.sched = [(5e-9 + k * 2.5e-9 + 0.1e-9 * k, "D" if k % 2 else "C") for k in range(6)]
        self.g = [3e11, -2e11, 4.5e11, 1e11, -4e11, 0.5e11]

    def test_recovers_sensitivity_phase_and_sign(self):
        kicks = [(tc, g) for (tc, _), g in zip(self.sched, self.g)]
        t, vr, vk = kicked_pair(self.f0, kicks, self.q)
        phi, g, kinds, f0 = cv.kick_sensitivity(t, vr, t, vk, self.sched, self.q)
        np.testing.assert_allclose(g, self.g, rtol=0.02, atol=2e9)
        self.assertEqual(kinds, [k for _, k in self.sched])
        self.assertAlmostEqual(f0 / self.f0, 1.0, places=4)
        exact = (2 * math.pi * self.f0 * np.array([tc for tc, _ in self.sched])) % (2 * math.pi)
        np.testing.assert_allclose(phi, exact, atol=0.02)

    def test_run_too_short_fails(self):
        kicks = [(tc, g) for (tc, _), g in zip(self.sched, self.g)]
        t, vr, vk = kicked_pair(self.f0, kicks, self.q, t_end=self.sched[-1][0] + 0.5e-9)
        with self.assertRaises(cv.CharError):
            cv.kick_sensitivity(t, vr, t, vk, self.sched, self.q)

    def test_misaligned_runs_fail(self):
        t, vr, _ = kicked_pair(self.f0, [(5e-9, 0.0)], self.q, t_end=25e-9)
        with self.assertRaises(cv.CharError):
            cv.kick_sensitivity(t, vr, t, -vr, self.sched, self.q)   # half a period off

    def test_fourier_fit(self):
        phi = np.linspace(0, 2 * math.pi, 13, endpoint=False)
        g = 1e11 + 4e11 * np.sin(phi - 0.3) + 0.5e11 * np.cos(2 * phi)
        fit = cv.fourier_fit(phi, g, 2)
        x = np.linspace(0, 2 * math.pi, 50)
        np.testing.assert_allclose(fit(x), 1e11 + 4e11 * np.sin(x - 0.3) + 0.5e11 * np.cos(2 * x),
                                   atol=1e3)
        with self.assertRaises(cv.CharError):
            cv.fourier_fit(phi[:4], g[:4], 2)

    def test_fourier_fit_refuses_a_gap_in_the_cycle(self):
        phi = np.concatenate([np.linspace(0.1, 0.4, 4), np.linspace(4.2, 4.4, 4), [5.4, 5.45, 5.5, 5.6]])
        g = np.sin(phi)
        with self.assertRaises(cv.CharError):
            cv.fourier_fit(phi, g, 3)
        self.assertAlmostEqual(cv.largest_gap([0.5, 1.0, 6.0]), 5.0, places=12)
        self.assertAlmostEqual(cv.largest_gap([6.0, 0.5, 1.0]), 5.0, places=12)   # order does not matter
        self.assertAlmostEqual(cv.largest_gap([0.2, 3.0]), 2 * math.pi - 2.8, places=12)


class HarmonicsCovered(unittest.TestCase):
    def test_lowered_to_what_the_phases_cover(self):
        even = np.linspace(0, 2 * math.pi, 12, endpoint=False)           # gap 0.52 rad
        self.assertEqual(cv.harmonics_covered(even), 3)
        gappy = np.concatenate([np.linspace(0, 4.9, 11), [5.0]])          # gap 1.28 rad: 2 harmonics
        self.assertEqual(cv.harmonics_covered(gappy), 2)
        self.assertEqual(cv.harmonics_covered(gappy[::-1]), 2)             # order does not matter
        self.assertEqual(cv.harmonics_covered(np.linspace(0, 2 * math.pi, 20, endpoint=False)), 4)

    def test_too_wide_a_gap_fails(self):
        with self.assertRaises(cv.CharError):
            cv.harmonics_covered(np.linspace(0, 4.0, 12))                 # gap 2.28 rad > pi/2
        with self.assertRaises(cv.CharError):
            cv.harmonics_covered(np.linspace(0, 6, 5))                    # too few points for 2


class KickSchedule(unittest.TestCase):
    def phases(self, period):
        sched = cv.kick_schedule(period)
        t0 = sched[0][0]
        out = {}
        for t, kind in sched:
            out.setdefault(kind, []).append(2 * math.pi * ((t - t0) / period % 1.0))
        return sched, out

    def test_each_kind_fills_the_cycle_at_any_frequency(self):
        # 2.5 ns / 6.0096: the slow corner's band 11, where the first schedule clustered the
        # common-mode kicks at three phases; and two other frequencies
        for period in (cv.PN_SEP / 6.0096, cv.PN_SEP / 6.5, 1 / 2.87e9):
            sched, ph = self.phases(period)
            self.assertEqual(len(sched), cv.PN_KICKS)
            self.assertEqual((len(ph["D"]), len(ph["C"])), (20, 12))
            self.assertLess(cv.largest_gap(ph["C"]), math.pi / 3)
            self.assertLess(cv.largest_gap(ph["D"]), math.pi / 4)
            gaps = np.diff([t for t, _ in sched])
            self.assertGreater(gaps.min(), cv.PN_SEP - period - 1e-15)   # settled before the next
            self.assertTrue(np.all(gaps > 0))

    def test_the_first_schedule_would_have_been_refused(self):
        period = cv.PN_SEP / 6.0096
        old = [cv.PN_SETTLE + k * cv.PN_SEP + ((k * cv.GOLD) % 1.0) * 0.6e-9 for k in range(32)]
        phi_c = [2 * math.pi * (t / period % 1.0) for k, t in enumerate(old) if k % 8 in (1, 4, 6)]
        self.assertGreater(cv.largest_gap(phi_c), math.pi / 3)

    def test_bad_period_fails(self):
        for bad in (0.0, -1e-9, float("nan")):
            with self.assertRaises(cv.CharError):
                cv.kick_schedule(bad)


class Combine(unittest.TestCase):
    F = np.logspace(3, 10, 71)

    def one(self, g_d, g_c, sd, sc, sp, f=(1e6,), f0=2.4e9):
        return cv.combine_phase_noise(np.array(f), f0, np.asarray(g_d, float), np.asarray(g_c, float),
                                      self.F, {"k": sd}, {"k": sc}, {"k": sp})

    def white(self, s, m=4):
        return np.full((m, self.F.size), s)

    def test_white_differential_source(self):
        # i_p = -i_n (a source across the tank): S_D = S0, S_C = 0, S_P = S0
        G, S0 = 3e11, 1e-21
        out = self.one([G] * 4, [0] * 4, self.white(S0), self.white(0.0), self.white(S0), f=(1e6, 1e7))
        want = 10 * math.log10(G ** 2 * S0 / (2 * (2 * math.pi * 1e6) ** 2))
        self.assertAlmostEqual(out[0], want, places=6)
        self.assertAlmostEqual(out[0] - out[1], 20.0, places=6)       # 1/f^2
        twice = self.one([G] * 4, [0] * 4, self.white(2 * S0), self.white(0.0), self.white(2 * S0))
        self.assertAlmostEqual(twice[0] - out[0], 10 * math.log10(2), places=6)

    def test_antisymmetric_isf_cancels_low_frequency_noise_only(self):
        # g_D = +G, -G at two phases, a noise far above the white at low frequency: only the noise at
        # f0 counts (<e>^2 = 0 at the offset), the mean of e^2 at f0 less <e>^2 at f0
        G, S0 = 3e11, 1e-21
        low = np.where(self.F < 1e8, 1e-17, S0)
        sd = np.array([low, low])
        out = self.one([G, -G], [0, 0], sd, np.zeros_like(sd), sd)
        want = 10 * math.log10(G ** 2 * S0 / (2 * (2 * math.pi * 1e6) ** 2))
        self.assertAlmostEqual(out[0], want, places=4)

    def test_flicker_upconverts_through_the_mean(self):
        # a common-mode source (S_P = S_C, S_D = 0) with constant g_C: noise at the offset counts whole
        G, S0, fc = 1e11, 1e-21, 1e8
        s = S0 * (1 + fc / self.F)
        sc = np.array([s] * 4)
        out = self.one([0] * 4, [G] * 4, np.zeros_like(sc), sc, sc, f=(1e4, 1e5))
        s_at = S0 * (1 + fc / np.array([1e4, 1e5]))
        s_f0 = S0 * (1 + fc / 2.4e9)
        want = 10 * np.log10((G ** 2 * s_at + G ** 2 * s_f0 - G ** 2 * s_f0)
                             / (2 * (2 * math.pi * np.array([1e4, 1e5])) ** 2))
        np.testing.assert_allclose(out, want, atol=0.05)
        self.assertAlmostEqual(out[0] - out[1], 30.0, delta=0.1)     # 1/f^3 where flicker rules

    def test_correlation_sign_from_i_p(self):
        # a source into outp alone: i_d = i_c = i/2, S_D = S_C = S/4, S_P = S: e = g_C + g_D times i/2.
        # The same magnitudes with S_P = 0 (the source into outn alone) give g_C - g_D.
        gd, gc, S = 3e11, 1e11, 4e-21
        sd = self.white(S / 4)
        p = self.one([gd] * 4, [gc] * 4, sd, sd, self.white(S), f=(1e6,))
        n = self.one([gd] * 4, [gc] * 4, sd, sd, self.white(0.0), f=(1e6,))
        w = 2 * (2 * math.pi * 1e6) ** 2
        self.assertAlmostEqual(p[0], 10 * math.log10((gc + gd) ** 2 * S / 4 / w), places=4)
        self.assertAlmostEqual(n[0], 10 * math.log10((gc - gd) ** 2 * S / 4 / w), places=4)

    def test_bad_inputs_fail(self):
        sd = self.white(1e-21)
        with self.assertRaises(cv.CharError):      # a generator missing from one output
            cv.combine_phase_noise(np.array([1e6]), 2.4e9, np.ones(4), np.ones(4), self.F,
                                   {"a": sd}, {"a": sd}, {"b": sd})
        with self.assertRaises(cv.CharError):      # offset below the grid
            self.one([1] * 4, [1] * 4, sd, sd, sd, f=(10.0,))
        with self.assertRaises(cv.CharError):      # shape against the bias points
            self.one([1] * 3, [1] * 3, sd, sd, sd)
        with self.assertRaises(cv.CharError):
            self.one([1] * 4, [1] * 4, sd, sd, sd, f=(-1e6,))
        with self.assertRaises(cv.CharError):      # no generators at all
            cv.combine_phase_noise(np.array([1e6]), 2.4e9, np.ones(4), np.ones(4), self.F, {}, {}, {})


def write_raw(path, vectors):
    """An ngspice binary raw file (real) of {name: array}, the first name the scale."""
    names = list(vectors)
    n = len(vectors[names[0]])
    head = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
            "No. Variables: %d" % len(names), "No. Points: %d" % n, "Variables:"]
    head += ["\t%d\t%s\tvoltage" % (i, nm) for i, nm in enumerate(names)]
    data = np.stack([np.asarray(vectors[nm], dtype="<f8") for nm in names], axis=1)
    with open(path, "wb") as fh:
        fh.write(("\n".join(head) + "\nBinary:\n").encode())
        fh.write(data.tobytes())


class NoiseRaw(unittest.TestCase):
    def setUp(self):
        import tempfile
        self.dir = tempfile.mkdtemp()
        self.f = np.array([1e3, 1e6, 1e9])
        self.a = np.array([3e-11, 2e-11, 1e-11])
        self.b = np.array([4e-11, 1e-11, 1e-11])

    def tearDown(self):
        import shutil
        shutil.rmtree(self.dir)

    def path(self, vec):
        p = os.path.join(self.dir, "n.raw")
        write_raw(p, vec)
        return p

    def test_nan_generator_left_out_when_the_rest_sums(self):
        vec = {"frequency": self.f, "onoise_spectrum": np.sqrt(self.a ** 2 + self.b ** 2),
               "onoise.m.x.m1": np.sqrt(self.a ** 2 + self.b ** 2), "onoise.m.x.m1.id": self.a,
               "onoise.m.x.m1.1overf": self.b, "onoise.m.x.m2.id": np.full(3, np.nan)}
        out, nan = cv.read_noise_raw(self.path(vec))
        self.assertEqual(nan, ["onoise.m.x.m2.id"])
        self.assertEqual(cv.generators(out), ["onoise.m.x.m1.1overf", "onoise.m.x.m1.id"])

    def test_generators_not_summing_fail(self):
        vec = {"frequency": self.f, "onoise_spectrum": 2 * self.a, "onoise.m.x.m1.id": self.a}
        with self.assertRaises(cv.CharError):
            cv.read_noise_raw(self.path(vec))

    def test_missing_or_garbled_fail(self):
        with self.assertRaises(cv.CharError):
            cv.read_noise_raw(self.path({"frequency": self.f, "onoise.m.x.m1.id": self.a}))
        p = self.path({"frequency": self.f, "onoise_spectrum": self.a, "onoise.m.x.m1.id": self.a})
        with open(p, "r+b") as fh:
            fh.truncate(os.path.getsize(p) - 8)
        with self.assertRaises(cv.CharError):
            cv.read_noise_raw(p)
        with self.assertRaises(cv.CharError):
            cv.read_noise_raw(os.path.join(self.dir, "none.raw"))


class Generators(unittest.TestCase):
    def test_leaves_only(self):
        names = ["frequency", "onoise_spectrum", "inoise_spectrum",
                 "onoise_r.x.r1", "onoise_r.x.r1_thermal",
                 "onoise.m.x.m1", "onoise.m.x.m1.id", "onoise.m.x.m1.1overf",
                 "onoise.m.x.m10", "onoise.m.x.m10.id"]
        self.assertEqual(cv.generators(names), ["onoise.m.x.m1.1overf", "onoise.m.x.m1.id",
                                                "onoise.m.x.m10.id", "onoise_r.x.r1_thermal"])


if __name__ == "__main__":
    unittest.main()
