"""Tests of the loop bench's measurement (benches/loop_post.py) and the raw reader (benches/rawfile.py)."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop_post  # noqa: E402
from rawfile import RawError, read_raw  # noqa: E402

FREF = 100e6


def put(path, text):
    with open(path, "wb" if isinstance(text, bytes) else "w") as f:
        f.write(text)


def write_raw(path, vectors):
    """Write {name: array} as an ngspice binary raw file (real), time first."""
    names = list(vectors)
    n = len(vectors[names[0]])
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[k], dtype="<f8") for k in names])
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(data.tobytes())


def square(t, period, delay, vdd=1.8, edge=50e-12):
    """A clock with linear edges: high for the first half of each period after delay."""
    ph = np.mod(t - delay, period) / period
    rise = np.clip(ph * period / edge, 0, 1)
    fall = np.clip((ph - 0.5) * period / edge, 0, 1)
    return vdd * (rise - fall)


def loop_waves(word, err_ppm, ncycles=205, step=8e-12, lag=1.2e-9, start_cycles=0.0):
    """start_cycles: the VCO's phase lead at the close (CLOSE's 5 ns), in VCO cycles, gone by 40 ns;
    1.5 cycles is a start error of -0.62 ns (the divided edge early); the Main tests start with it so
    that each fails only for the fault it plants."""
    t = np.arange(0, ncycles / FREF, step)
    fvco = 2 * word * FREF * (1 + err_ppm * 1e-6)
    lead = start_cycles * np.clip((40e-9 - t) / 20e-9, 0.0, 1.0)
    vcod = 0.8 * np.sin(2 * np.pi * (fvco * t + lead) + 0.3)
    vref = square(t, 1 / FREF, 1e-9)
    # Divided clock: period 2 x word VCO cycles on average, here the reference period, lagging by lag.
    vdiv = square(t, 1 / FREF, 1e-9 + lag)
    vctl = 0.9 + 0 * t
    return {"time": t, "vcod": vcod, "vref": vref, "vdiv": vdiv, "vctl": vctl}


LOG = "Total iterations = 100\nAccepted timepoints = 4000\nRejected timepoints = 7\nTransient analysis time = 120.5\n"
DECK = ".model mash d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/rtl/loop_mash\" \"+nint={n}\" \"+frac={f}\"]\n"
CLOSE = ".param tclose=5n\n"


class Crossings(unittest.TestCase):
    def test_rising_only_and_interpolated(self):
        t = np.linspace(0, 10e-9, 10001)
        v = np.sin(2 * np.pi * 1e9 * t - np.pi / 2)  # rises through 0 at 0.25 ns + k ns
        c = loop_post.rising_crossings(t, v, level=0.0)
        self.assertEqual(c.size, 10)
        self.assertAlmostEqual(c[0], 0.25e-9, delta=1e-14)
        self.assertAlmostEqual(float(np.mean(np.diff(c))), 1e-9, delta=1e-15)

    def test_short_wave_fails(self):
        with self.assertRaises(loop_post.MeasureError):
            loop_post.rising_crossings([0, 1], [0, 1])


class LockError(unittest.TestCase):
    def test_known_offsets_with_sign(self):
        word = 12 + (104858 + 0.5) / 2 ** 20
        for ppm in (+20.0, -7.0):
            w = loop_waves(word, ppm)
            vco = loop_post.rising_crossings(w["time"], w["vcod"], level=0.0)
            ref = loop_post.rising_crossings(w["time"], w["vref"])
            err, _ = loop_post.lock_error_ppm(vco, ref, word)
            self.assertAlmostEqual(err, ppm, delta=0.3)

    def test_wrong_word_shows(self):
        # Judged against the word of 12.1 a VCO at 2 x 12.05 x f_ref is about -4100 ppm off, not near zero.
        w = loop_waves(12.05, 0.0, ncycles=203)
        vco = loop_post.rising_crossings(w["time"], w["vcod"], level=0.0)
        ref = loop_post.rising_crossings(w["time"], w["vref"])
        err, _ = loop_post.lock_error_ppm(vco, ref, 12.1)
        self.assertAlmostEqual(err, (12.05 / 12.1 - 1) * 1e6, delta=1.0)

    def test_too_few_reference_edges(self):
        w = loop_waves(12.1, 0.0, ncycles=150)
        vco = loop_post.rising_crossings(w["time"], w["vcod"], level=0.0)
        ref = loop_post.rising_crossings(w["time"], w["vref"])
        with self.assertRaises(loop_post.MeasureError):
            loop_post.lock_error_ppm(vco, ref, 12.1)


class Moduli(unittest.TestCase):
    def test_counts_in_order(self):
        vco = np.arange(0, 400) * 1e-9 / 2.4  # 2.4 GHz crossings
        counts = [24, 26, 22, 28, 24]
        idx = np.concatenate([[10], 10 + np.cumsum(counts)])
        div = vco[idx] + 0.1e-9  # each divided edge a little after a VCO crossing
        mods, c = loop_post.divided_moduli(vco, div, 0, 1)
        self.assertEqual(list(mods), [12, 13, 11, 14, 12])
        self.assertEqual(list(np.rint(c).astype(int)), counts)

    def test_lags_both_signs(self):
        ref = np.arange(10) * 10e-9
        div = ref[1:] + np.array([1.2, -0.4, 0.5, 1.0, -1.0, 0.0, 2.0, 1.5, 0.1]) * 1e-9
        lags = loop_post.pfd_lags(ref, div)
        np.testing.assert_allclose(lags * 1e9, [1.2, -0.4, 0.5, 1.0, -1.0, 0.0, 2.0, 1.5, 0.1], atol=1e-9)


def shifted_vco(word, delta_cycles, t1, t2, ncycles=500):
    """Rising crossings of a VCO at exactly 2 x word x FREF whose phase leads by delta_cycles before t1,
    then returns linearly to the reference by t2 (delta negative: it lags)."""
    f = 2 * word * FREF
    t = np.linspace(0, ncycles / FREF, 400001)
    off = delta_cycles * np.clip((t2 - t) / (t2 - t1), 0.0, 1.0)
    phase = f * t + off
    j = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(j, phase, t)


class StartError(unittest.TestCase):
    WORD = 12 + (104858 + 0.5) / 2 ** 20

    def ref(self):
        return np.arange(500) / FREF + 1e-9

    def test_known_error_both_signs(self):
        fvco = 2 * self.WORD * FREF
        for delta in (1.5, -1.5, 0.4):
            vco = shifted_vco(self.WORD, delta, 300e-9, 600e-9)
            err = loop_post.vco_phase_error(vco, self.ref(), self.WORD, 45e-9)
            # Leading by delta cycles: the divided edge comes early, a lag of -delta / f_vco.
            self.assertAlmostEqual(err * 1e9, -delta / fvco * 1e9, delta=0.002)
        self.assertAlmostEqual(-1.5 / fvco * 1e9, -0.6198, places=3)

    def test_start_taken_after_the_close(self):
        # Before 100 ns the VCO lags by 1 cycle, from 100 to 300 ns it leads by 0.5: a close at 150 ns
        # must read the lead, one at 50 ns the lag.
        fvco = 2 * self.WORD * FREF
        f = fvco
        t = np.linspace(0, 500 / FREF, 800001)
        off = np.where(t < 100e-9, -1.0 + 1.5 * np.clip((t - 60e-9) / 40e-9, 0, 1), 0.5)
        off = np.where(t > 300e-9, 0.5 * np.clip((600e-9 - t) / 300e-9, 0, 1), off)
        phase = f * t + off
        vco = np.interp(np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1), phase, t)
        early = loop_post.vco_phase_error(vco, self.ref(), self.WORD, 35e-9)
        late = loop_post.vco_phase_error(vco, self.ref(), self.WORD, 150e-9)
        self.assertAlmostEqual(early * 1e9, 1.0 / fvco * 1e9, delta=0.002)
        self.assertAlmostEqual(late * 1e9, -0.5 / fvco * 1e9, delta=0.002)

    def test_close_inside_window_fails(self):
        vco = shifted_vco(self.WORD, 1.0, 300e-9, 600e-9)
        with self.assertRaises(loop_post.MeasureError):
            loop_post.vco_phase_error(vco, self.ref(), self.WORD, 3.5e-6)


class Deck(unittest.TestCase):
    def test_close_time_parsed(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "run.sp")
            put(p, "* tclose in a comment\n.param tclose=405n\n.param trel=100n\n")
            self.assertAlmostEqual(loop_post.param_from_deck(p, "tclose"), 405e-9, places=15)
            put(p, ".param trel=100n\n")
            with self.assertRaises(loop_post.MeasureError):
                loop_post.param_from_deck(p, "tclose")
            put(p, ".param tclose=405n\n.param tclose=300n\n")
            with self.assertRaises(loop_post.MeasureError):
                loop_post.param_from_deck(p, "tclose")
            put(p, ".param tclose=405u\n")
            with self.assertRaises(loop_post.MeasureError):
                loop_post.param_from_deck(p, "tclose")

    def test_word_parsed_zero_mean_dither(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "run.sp")
            put(p, DECK.format(n=11, f=734003))
            self.assertAlmostEqual(loop_post.word_from_deck(p), 11 + 734003 / 2 ** 20, places=12)

    def test_missing_or_double_word_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "run.sp")
            put(p, "no word here\n")
            with self.assertRaises(loop_post.MeasureError):
                loop_post.word_from_deck(p)
            put(p, DECK.format(n=12, f=1) + DECK.format(n=12, f=2))
            with self.assertRaises(loop_post.MeasureError):
                loop_post.word_from_deck(p)
            with self.assertRaises(loop_post.MeasureError):
                loop_post.word_from_deck(os.path.join(d, "absent.sp"))


class Main(unittest.TestCase):
    def run_main(self, d):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            rc = loop_post.main(["--dir", d])
        return rc, out.getvalue()

    def test_whole_run(self):
        word = 12 + (104858 + 0.5) / 2 ** 20
        with tempfile.TemporaryDirectory() as d:
            put(os.path.join(d, "run.sp"), DECK.format(n=12, f=104858) + CLOSE)
            put(os.path.join(d, "run.log"), LOG)
            write_raw(os.path.join(d, "loop.raw"), loop_waves(word, 5.0, start_cycles=1.5))
            rc, out = self.run_main(d)
            self.assertEqual(rc, 0, out)
            figs = dict(line.split(" = ") for line in out.strip().splitlines())
            self.assertAlmostEqual(float(figs["lock_ppm"]), 5.0, delta=0.3)
            self.assertAlmostEqual(float(figs["pfd_lag_ns"]), 1.2, delta=0.01)
            self.assertAlmostEqual(float(figs["phase_err_start_ns"]), -0.6198, delta=0.02)
            self.assertTrue(os.path.exists(os.path.join(d, "loop_trace.csv")))
            self.assertEqual(figs["time_steps"], "4000")
            self.assertAlmostEqual(float(figs["ms_per_step"]), 30.125, places=2)

    def test_start_under_half_a_ns_fails_in_either_sign(self):
        word = 12 + (104858 + 0.5) / 2 ** 20
        fvco = 2 * word * FREF
        for cycles, ok in ((1.5, True), (-1.5, True), (1.0, False), (-1.0, False), (0.0, False)):
            with self.subTest(cycles=cycles), tempfile.TemporaryDirectory() as d:
                put(os.path.join(d, "run.sp"), DECK.format(n=12, f=104858) + CLOSE)
                put(os.path.join(d, "run.log"), LOG)
                write_raw(os.path.join(d, "loop.raw"), loop_waves(word, 5.0, start_cycles=cycles))
                rc, out = self.run_main(d)
                self.assertEqual(rc, 0 if ok else 1, out)
                if ok:
                    figs = dict(line.split(" = ") for line in out.strip().splitlines())
                    self.assertAlmostEqual(float(figs["phase_err_start_ns"]), -cycles / fvco * 1e9, delta=0.02)

    def test_check_start_bounds(self):
        loop_post.check_start(0.5e-9)
        loop_post.check_start(-0.51e-9)
        for bad in (0.49e-9, -0.49e-9, float("nan")):
            with self.assertRaises(loop_post.MeasureError):
                loop_post.check_start(bad)

    def test_missing_garbled_and_short_inputs_fail(self):
        word = 12 + (104858 + 0.5) / 2 ** 20
        with tempfile.TemporaryDirectory() as d:
            put(os.path.join(d, "run.sp"), DECK.format(n=12, f=104858) + CLOSE)
            put(os.path.join(d, "run.log"), LOG)
            self.assertEqual(self.run_main(d)[0], 1)  # no raw file
            put(os.path.join(d, "loop.raw"), b"Title: x\nNo. Variables: 2\ngarbage")
            self.assertEqual(self.run_main(d)[0], 1)
            w = loop_waves(word, 0.0, start_cycles=1.5)
            write_raw(os.path.join(d, "loop.raw"), w)
            with open(os.path.join(d, "loop.raw"), "r+b") as f:  # cut the data short
                f.truncate(os.path.getsize(os.path.join(d, "loop.raw")) - 100)
            self.assertEqual(self.run_main(d)[0], 1)
            del w["vdiv"]
            write_raw(os.path.join(d, "loop.raw"), w)
            self.assertEqual(self.run_main(d)[0], 1)

    def test_missing_close_time_fails(self):
        word = 12 + (104858 + 0.5) / 2 ** 20
        with tempfile.TemporaryDirectory() as d:
            put(os.path.join(d, "run.sp"), DECK.format(n=12, f=104858))
            put(os.path.join(d, "run.log"), LOG)
            write_raw(os.path.join(d, "loop.raw"), loop_waves(word, 0.0, start_cycles=1.5))
            self.assertEqual(self.run_main(d)[0], 1)

    def test_missing_cost_report_fails(self):
        word = 12 + (104858 + 0.5) / 2 ** 20
        with tempfile.TemporaryDirectory() as d:
            put(os.path.join(d, "run.sp"), DECK.format(n=12, f=104858) + CLOSE)
            write_raw(os.path.join(d, "loop.raw"), loop_waves(word, 0.0, start_cycles=1.5))
            self.assertEqual(self.run_main(d)[0], 1)  # no run.log
            put(os.path.join(d, "run.log"), "Transient analysis time = 1\n")
            self.assertEqual(self.run_main(d)[0], 1)  # no time points

    def test_raw_reader_rejects_nan(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "x.raw")
            write_raw(p, {"time": np.array([0.0, 1.0, 2.0]), "a": np.array([0.0, np.nan, 1.0])})
            with self.assertRaises(RawError):
                read_raw(p)


class CloseAgainstModel(unittest.TestCase):
    """close_comparison: the measured close against model/loop_linear.py."""

    def setUp(self):
        sys.path.insert(0, os.path.join(ROOT, "model"))
        import loop_linear
        self.ll = loop_linear
        # the first loop's typical values, fixed so that the known answers do not follow TYPICAL
        self.p = dict(icp=100e-6, kvco=69.7e6, n=24.2, fref=100e6,
                      r1=13.41e3, c1=120.0e-12, c2=4.01e-12, r3=10.71e3, c3=2.1e-12)
        self.t = np.arange(0.0, 4e-6, 0.5e-9)
        self.t_start = 0.405e-6

    def waves(self, err, scale_v=1.0, scale_e=1.0, settled_v=1.0, settled_lag=1.2e-9):
        after = np.clip(self.t - self.t_start, 0.0, None)
        v, e = self.ll.close_response(self.p, err, after)
        vctl = settled_v + scale_v * np.where(self.t >= self.t_start, v, 0.0)
        div = self.t_start + 10e-9 * np.arange(300) + 1.2e-9
        _, ed = self.ll.close_response(self.p, err, div - self.t_start)
        lags = settled_lag + scale_e * ed
        return vctl, div, lags

    def compare(self, err, **kw):
        vctl, div, lags = self.waves(err, **kw)
        return loop_post.close_comparison(self.t, vctl, div, lags, self.t_start, err, 1.0, 1.2e-9, self.p)

    def test_model_against_itself(self):
        c = self.compare(-0.67e-9)
        self.assertLess(c["vctl_rms"], 0.3e-3)
        self.assertLess(c["lag_rms"], 10e-12)
        self.assertAlmostEqual(c["vctl_extreme"], c["model_vctl_extreme"], delta=1.5e-3)
        # the model's dip for a 0.67 ns early start: about -66 mV, overshoot about 0.10 ns
        self.assertAlmostEqual(c["model_vctl_extreme"], -66e-3, delta=2e-3)
        self.assertAlmostEqual(c["model_lag_overshoot"], 0.10e-9, delta=0.01e-9)

    def test_twice_the_model_and_sign(self):
        once = self.compare(-0.67e-9)
        twice = self.compare(-0.67e-9, scale_v=2.0, scale_e=2.0)
        self.assertAlmostEqual(twice["vctl_extreme"], 2 * once["vctl_extreme"], delta=2e-3)
        self.assertGreater(twice["vctl_rms"], 15e-3)
        late = self.compare(+0.67e-9)
        self.assertGreater(late["vctl_extreme"], 0.0)  # divided clock late: vctl rises
        self.assertLess(once["vctl_extreme"], 0.0)
        flipped = self.compare(-0.67e-9, scale_v=-1.0)
        self.assertGreater(flipped["vctl_extreme"], 0.0)
        self.assertGreater(flipped["vctl_rms"], 20e-3)

    def test_cycle_means_known(self):
        t = np.linspace(0, 100e-9, 1001)
        y = np.where(np.mod(t, 10e-9) < 5e-9, 1.0, 3.0)
        m = loop_post.cycle_means(t, y, 0.0, 10e-9, 5)
        np.testing.assert_allclose(m, 2.0, atol=0.02)
        ramp = loop_post.cycle_means(t, t, 10e-9, 20e-9, 2)
        np.testing.assert_allclose(ramp, [20e-9, 40e-9], rtol=1e-9)
        with self.assertRaises(loop_post.MeasureError):
            loop_post.cycle_means(t, y, 50e-9, 10e-9, 10)

    def test_record_too_short_fails(self):
        vctl, div, lags = self.waves(-0.67e-9)
        with self.assertRaises(loop_post.MeasureError):
            loop_post.close_comparison(self.t, vctl, div, lags, 3.9e-6, -0.67e-9, 1.0, 1.2e-9, self.p)


if __name__ == "__main__":
    unittest.main()


class TimeIntervalError(unittest.TestCase):
    """loop_post's TIE of the VCO's edges: known sine and ramp, missing records."""
    T = 1 / 2.42e9

    def edges(self, amp=0.0, fm=5e6, n=4000, drift=0.0):
        """n edges; a cosine TIE of amp at fm even about the centre of the last microsecond (so the
        fitted line takes none of it)."""
        k = np.arange(n)
        t = k * self.T * (1 + drift)
        tc = t[-1] - 0.5e-6
        return t + amp * np.cos(2 * np.pi * fm * (t - tc))

    def test_sine_gives_its_rms_and_peak_to_peak(self):
        e = self.edges(amp=2e-12)
        rms, pp, n = loop_post.edge_tie(e, e[-1] - 1e-6, e[-1])
        self.assertAlmostEqual(rms / (2e-12 / np.sqrt(2)), 1.0, delta=0.01)
        self.assertAlmostEqual(pp / 4e-12, 1.0, delta=0.01)
        self.assertGreater(n, 2400)
        rms2, _, _ = loop_post.edge_tie(self.edges(amp=4e-12), e[-1] - 1e-6, e[-1])
        self.assertAlmostEqual(rms2 / rms, 2.0, delta=0.01)

    def test_frequency_offset_is_fitted_out(self):
        e = self.edges(drift=3e-4)              # a ramp of TIE against the nominal period
        rms, pp, _ = loop_post.edge_tie(e, e[-1] - 1e-6, e[-1])
        self.assertLess(rms, 1e-16)
        self.assertLess(pp, 1e-15)

    def test_parabola_is_not_fitted_out(self):
        e = self.edges()
        t = e - e[-1] + 0.5e-6
        e = e + 1e-12 * (t / 0.5e-6) ** 2        # a slow settling left over the window
        rms, pp, _ = loop_post.edge_tie(e, e[-1] - 1e-6, e[-1])
        # x^2 on [-1, 1] less its line (the mean 1/3): -1/3 to 2/3, rms sqrt(1/5 - 1/9)
        self.assertAlmostEqual(pp / 1e-12, 1.0, delta=0.01)
        self.assertAlmostEqual(rms / 1e-12, np.sqrt(1 / 5 - 1 / 9), delta=0.01)

    def test_reference_sampled_tie_of_a_sine(self):
        e = self.edges(amp=2e-12, fm=5e6)
        tc = e[-1] - 0.5e-6
        ref = tc + 1e-8 * np.arange(-49, 50) + 1e-10          # 99 edges symmetric about the centre
        rms, pp, n = loop_post.ref_tie(e, ref, tc - 0.495e-6, tc + 0.495e-6)
        self.assertAlmostEqual(rms / (2e-12 / np.sqrt(2)), 1.0, delta=0.03)
        self.assertAlmostEqual(pp / 4e-12, 1.0, delta=0.03)
        self.assertEqual(n, 99)

    def test_missing_record_fails(self):
        e = self.edges()
        with self.assertRaises(loop_post.MeasureError):
            loop_post.edge_tie(e[:1000], e[-1] - 1e-6, e[-1])       # the record ends early
        gap = np.delete(e, np.arange(2000, 2010))
        with self.assertRaises(loop_post.MeasureError):
            loop_post.edge_tie(gap, e[-1] - 1e-6, e[-1])            # edges missing inside
        bad = e.copy()
        bad[3000] = np.nan
        with self.assertRaises(loop_post.MeasureError):
            loop_post.edge_tie(bad, e[-1] - 1e-6, e[-1])
        with self.assertRaises(loop_post.MeasureError):
            loop_post.edge_tie(np.array([]), 0.0, 1e-6)
        with self.assertRaises(loop_post.MeasureError):
            loop_post.ref_tie(e, np.array([1e-9]), e[-1] - 1e-6, e[-1])
