"""The model's TIE on the loop's case (model/tie.py) and its comparison script (benches/tie_compare.py)."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for p in (ROOT, os.path.join(ROOT, "benches")):
    if p not in sys.path:
        sys.path.insert(0, p)

import tie_compare  # noqa: E402
from model import tie  # noqa: E402
from model.params import from_json  # noqa: E402


def params():
    with open(os.path.join(ROOT, "tests", "cases", "params_typical.json")) as fh:
        return from_json(fh.read())


class RefSampledTie(unittest.TestCase):
    def test_cosine_phase_gives_its_rms_and_sign_free_peak(self):
        f = 2.42e9
        t = 1e-8 * np.arange(-50, 51)
        for amp in (1e-12, -2e-12):
            th = f * t + f * amp * np.cos(2 * np.pi * 5e6 * t)
            rms, pp, n = tie.ref_sampled_tie(t, th, t[0], t[-1])
            self.assertAlmostEqual(rms / (abs(amp) / np.sqrt(2)), 1.0, delta=0.03)
            self.assertAlmostEqual(pp / (2 * abs(amp)), 1.0, delta=0.03)
            self.assertEqual(n, 101)

    def test_frequency_offset_fitted_out_and_bad_inputs_fail(self):
        t = 1e-8 * np.arange(100)
        rms, _, _ = tie.ref_sampled_tie(t, 2.42e9 * 1.001 * t, t[0], t[-1])
        self.assertLess(rms, 1e-17)
        with self.assertRaises(tie.TieError):
            tie.ref_sampled_tie(t, t[:-1], t[0], t[-1])
        with self.assertRaises(tie.TieError):
            tie.ref_sampled_tie(t, 2.42e9 * t, 2e-6, 3e-6)        # window outside the run
        bad = 2.42e9 * t
        bad[4] = np.nan
        with self.assertRaises(tie.TieError):
            tie.ref_sampled_tie(t, bad, t[0], t[-1])


class ModelRun(unittest.TestCase):
    def test_integer_modulus_settles_to_nothing_and_mash_does_not(self):
        p = params()
        n = 3000
        ref = 240e-9 + 1e-8 * np.arange(n)
        v = 0.9
        from model.loop import Loop
        f = float(Loop(p, 9, 16).vco.f(v))
        t_prev = ref[0] - 24.0 / f + 1.2e-9      # the first divided edge near the lock lag
        flat = tie.tie_figures(p, 9, 16, v, t_prev, ref, np.full(n, 12.0), ref[-100], ref[-1])
        from model import mash
        mods, *_ = mash.mash2(12, 104858, n)
        frac = tie.tie_figures(p, 9, 16, v, t_prev, ref, mods.astype(float), ref[-100], ref[-1])
        self.assertLess(flat["model_tie_ref_rms_ps"], 0.05)
        self.assertGreater(frac["model_tie_ref_rms_ps"], 10 * flat["model_tie_ref_rms_ps"])
        self.assertGreater(frac["model_tie_ref_rms_ps"], 0.2)

    def test_settled_and_offset_starts(self):
        """A locked start leaves nothing to settle at integer modulus; the offset start from the model's
        own lock voltage plus a preset offset leaves a transient that grows with the offset."""
        p = params()
        n = 300
        ref = 240e-9 + 1e-8 * np.arange(n)
        figs = {}
        for dv in (0.0, 0.01):
            figs[dv] = tie.tie_figures(p, 9, 16, 0.9, ref[0] - 4e-9, ref, np.full(n, 12.0), ref[-100], ref[-1],
                                       word=12.0, preset_offset_v=dv)
        self.assertLess(figs[0.0]["model_tie_ref_settled_rms_ps"], 0.01)
        from model.loop import Loop
        lock = Loop(p, 9, 16).pump.lock_phase(1e-8)
        self.assertAlmostEqual(figs[0.0]["model_pfd_lag_settled_ns"], lock * 1e9, delta=0.01)
        self.assertGreater(figs[0.01]["model_tie_ref_offset_rms_ps"], figs[0.0]["model_tie_ref_offset_rms_ps"])

    def test_unpaired_inputs_fail(self):
        p = params()
        ref = 1e-8 * np.arange(100)
        with self.assertRaises(tie.TieError):
            tie.model_run(p, 9, 16, 0.9, -5e-9, ref, np.full(99, 12.0))
        with self.assertRaises(tie.TieError):
            tie.model_run(p, 9, 16, 0.9, 1e-9, ref, np.full(100, 12.0))   # start after the first edge
        with self.assertRaises(tie.TieError):
            tie.model_run(p, 9, 16, 0.9, -5e-9, ref, np.full(100, 12.5))


class DacOnTheLoopCase(unittest.TestCase):
    def test_mash_alignment_finds_the_offset(self):
        from model import mash
        seq, *_ = mash.mash2(12, 104858, 400)
        for off in (0, 7, 16):
            mods = np.concatenate([np.full(off, 12), seq[:400 - off]])
            matched, found = tie.mash_alignment(mods, 12 + 104858 / 2 ** 20)
            self.assertEqual(found, off)
            self.assertEqual(matched, 400)

    def test_aligned_codes_zero_in_the_reset_periods(self):
        from model import mash
        *_, q = mash.mash2(12, 104858, 300, with_q=True)
        c = tie.aligned_codes(12 + 104858 / 2 ** 20, 305, 5)
        self.assertTrue(np.all(c[:5] == 0))
        self.assertTrue(np.array_equal(c[5:], q))
        with self.assertRaises(tie.TieError):
            tie.aligned_codes(12.1, 10, 10)

    def test_ideal_dac_cancels_and_a_wrong_sign_or_late_code_does_not(self):
        from model import mash
        from model.loop import Dac, Loop, icp_at_code
        p = params()
        n = 1200
        word = 12 + 104858 / 2 ** 20
        ref = 240e-9 + 1e-8 * np.arange(n)
        v = 0.9
        f = float(Loop(p, 9, 16).vco.f(v))
        t_prev = ref[0] - 24.0 / f + 1.2e-9
        mods, *_, q = mash.mash2(12, 104858, n, with_q=True)
        dac = Dac.ideal().current_a(q, icp_at_code(p, 16))
        late = np.concatenate([[0.0], dac[:-1]])
        figs = {}
        for name, da in (("off", None), ("on", dac), ("sign", -dac), ("late", late)):
            figs[name] = tie.tie_figures(p, 9, 16, v, t_prev, ref, mods.astype(float), ref[-100], ref[-1],
                                         word=word, dac_a=da)
        off = figs["off"]["model_tie_ref_settled_rms_ps"]
        self.assertLess(figs["on"]["model_tie_ref_dac_settled_rms_ps"], 0.5 * off)
        self.assertGreater(figs["sign"]["model_tie_ref_dac_settled_rms_ps"], off)
        self.assertGreater(figs["late"]["model_tie_ref_dac_settled_rms_ps"],
                           figs["on"]["model_tie_ref_dac_settled_rms_ps"])
        with self.assertRaises(tie.TieError):
            tie.model_run(p, 9, 16, v, t_prev, ref, mods.astype(float), dac_a=dac[:-1])


class LoopCase(unittest.TestCase):
    def test_pairs_and_moduli_from_edges(self):
        f = 2.4e9
        vco = np.arange(0, 80000) / f
        mods = np.tile([12, 13, 11, 12], 40)
        div_idx = np.concatenate([[100], 100 + np.cumsum(2 * mods)])
        div = vco[div_idx]
        ref = div[1:] - 0.5e-9 + 1e-12                       # each divided edge 0.5 ns after its reference
        ref = np.concatenate([ref[:1] - 1e-8, ref])
        t_prev, r, m, lags = tie_compare.loop_case(vco, ref, div, ref[0] + 1e-9)
        self.assertEqual(t_prev, div[0])          # the divided edge before the first pair's
        self.assertTrue(np.all(m == mods[:m.size]))
        self.assertAlmostEqual(float(np.mean(lags)), 0.5e-9 - 1e-12, places=15)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as d:
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                rc = tie_compare.main(["--loop", d, "--params",
                                       os.path.join(ROOT, "tests", "cases", "params_typical.json")])
            self.assertEqual(rc, 1)
            self.assertEqual(out.getvalue(), "")
            self.assertIn("tie_compare: error", err.getvalue())


if __name__ == "__main__":
    unittest.main()
