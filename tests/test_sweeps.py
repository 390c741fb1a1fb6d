"""benches/sweeps.py: the words swept, the worst picked, the distribution, the pump's sigmas, the CSVs."""
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import sweeps  # noqa: E402
from model import rows  # noqa: E402


class Words(unittest.TestCase):
    def test_grid_and_near_integer_words(self):
        w = sweeps.sweep_words()
        fr = {rows.word_bits(x) for x in w}
        self.assertEqual(len(fr), len(w))                       # one per 20-bit word
        self.assertEqual(w, sorted(w))
        self.assertAlmostEqual(w[0], math.ceil(11.7 * 1024) / 1024)
        self.assertAlmostEqual(w[-1], math.floor(12.3 * 1024) / 1024)
        for x in (12 - 2 ** -9, 12 + 2 ** -14, 12 - 2 ** -14, 12 - 15 * 2 ** -11, 12 + 2 ** -5):
            self.assertIn(rows.word_bits(x), fr)
        self.assertNotIn(rows.word_bits(12 + 17 * 2 ** -11), fr)   # k stops at 16, and it is off the grid
        # 615 grid words, 16 odd multiples of 2^-11, 6 powers 2^-12..2^-14 on each side not on the grids
        self.assertEqual(len(w), 615 + 16 + 6)

    def test_empty_range_raises(self):
        with self.assertRaises(ValueError):
            sweeps.sweep_words(12.3, 11.7)


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        a = {"word": 11.9, "spur_dbc": -41.0}
        b = {"word": 12.1, "spur_dbc": -39.8}
        self.assertIs(sweeps.worst([a, b], "spur_dbc"), b)
        self.assertIs(sweeps.worst([b, a], "spur_dbc"), b)
        self.assertIs(sweeps.worst([a, b], "spur_dbc", larger_is_worse=False), a)
        self.assertIs(sweeps.worst([b, a], "spur_dbc", larger_is_worse=False), a)

    def test_missing_or_garbled_figure_raises(self):
        for bad in ({"word": 1}, {"spur_dbc": "x"}, {"spur_dbc": float("nan")}):
            with self.assertRaises(ValueError):
                sweeps.worst([{"spur_dbc": -50.0}, bad], "spur_dbc")
        with self.assertRaises(ValueError):
            sweeps.worst([], "spur_dbc")

    def test_distribution(self):
        med, wst, over = sweeps.distribution([3.0, 12.0, 5.0, 11.0, 1.0], 10.0)
        self.assertEqual((med, wst, over), (5.0, 12.0, 2))
        med, wst, over = sweeps.distribution([12.0, 1.0, 11.0, 3.0, 5.0], 10.0)
        self.assertEqual((med, wst, over), (5.0, 12.0, 2))
        with self.assertRaises(ValueError):
            sweeps.distribution([1.0, float("nan")], 10.0)
        with self.assertRaises(ValueError):
            sweeps.distribution([], 10.0)


class PumpSigmas(unittest.TestCase):
    def test_pelgrom(self):
        # one device: sqrt((gm/I A_vt)^2 + A_tox^2) / sqrt(W L); 4x the area halves it
        s1 = sweeps.device_sigma(5e-3, 4e-3, 10.0, 1.0)
        self.assertAlmostEqual(s1, math.hypot(0.05, 0.004), places=12)
        self.assertAlmostEqual(sweeps.device_sigma(5e-3, 4e-3, 10.0, 4.0), s1 / 2, places=12)
        with self.assertRaises(ValueError):
            sweeps.device_sigma(5e-3, 4e-3, 10.0, 0.0)

    def test_pump_figures(self):
        sig_m, sig_bl = sweeps.pump_sigmas()
        # the matched pairs (900 and 360 um^2) give a few tenths of a per cent; the 32 um^2 units about 1 %
        self.assertTrue(0.002 < sig_m < 0.006, sig_m)
        self.assertTrue(0.005 < sig_bl < 0.02, sig_bl)

    def test_draw_seeded(self):
        a = sweeps.draw_mismatch(50, seed=1)
        b = sweeps.draw_mismatch(50, seed=1)
        self.assertEqual(a, b)
        self.assertNotEqual(a, sweeps.draw_mismatch(50, seed=2))
        sig_m, _ = sweeps.pump_sigmas()
        big = sweeps.draw_mismatch(4000, seed=3)
        s = math.sqrt(sum(m * m for m, _ in big) / len(big))
        self.assertAlmostEqual(s / sig_m, 1.0, delta=0.05)


class Files(unittest.TestCase):
    def test_csv_round_trip_and_summary(self):
        recs = [{"cycle": 0, "word": 12.0, "relock_us": 4.5, "settled": 1},
                {"cycle": 1, "word": 11.7, "relock_us": 10.5, "settled": 1},
                {"cycle": 2, "word": 12.1, "relock_us": 3.0, "settled": 0}]
        with tempfile.TemporaryDirectory() as d:
            sweeps.write_csv(Path(d) / "typical.csv", recs, "test records")
            lines = sweeps.summary_from_files("wake", d)
        got = dict(ln.split(" = ") for ln in lines)
        self.assertEqual(float(got["wake_typical_relock_median_us"]), 4.5)
        self.assertEqual(float(got["wake_typical_relock_worst_us"]), 10.5)
        self.assertEqual(int(got["wake_typical_relock_over_limit"]), 1)
        self.assertEqual(int(got["wake_typical_unsettled"]), 1)

    def test_words_summary_picks_worst_word(self):
        recs = [{"word": 11.9, "cal_ok": 1, "spur_dbc": -45.0, "jitter_ps": 1.9},
                {"word": 11.998046875, "cal_ok": 1, "spur_dbc": -39.8, "jitter_ps": 1.2},
                {"word": 12.2, "cal_ok": 0, "spur_dbc": 0.0, "jitter_ps": 1e3}]
        for order in (recs, recs[::-1]):
            got = dict(ln.split(" = ") for ln in sweeps.summarise("words", {"fast": order}))
            self.assertEqual(float(got["words_fast_spur_worst_word"]), 11.998046875)
            self.assertEqual(float(got["words_fast_jitter_worst_word"]), 11.9)
            self.assertEqual(int(got["words_fast_spur_over_limit_words"]), 1)
            self.assertEqual(int(got["words_fast_cal_fail_words"]), 1)

    def test_garbled_or_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(FileNotFoundError):
                sweeps.summary_from_files("wake", d)
            (Path(d) / "typical.csv").write_text("# x\ncycle,relock_us\n0,abc\n")
            with self.assertRaises(ValueError):
                sweeps.summary_from_files("wake", d)
            (Path(d) / "typical.csv").write_text("# x\n")
            with self.assertRaises(ValueError):
                sweeps.summary_from_files("wake", d)
        with self.assertRaises(ValueError):
            sweeps.summarise("nosuch", {"": [{"x": 1.0}]})

    def test_cli_summary_exits_nonzero_without_files(self):
        old = sweeps.OUT
        try:
            with tempfile.TemporaryDirectory() as d:
                sweeps.OUT = Path(d)
                self.assertNotEqual(sweeps.main(["summary", "words"]), 0)
        finally:
            sweeps.OUT = old
        self.assertEqual(sweeps.main(["bogus"]), 2)


class WakeBase(unittest.TestCase):
    """The freeze from a later start: at offset 0 it is rows.wake_base itself (tests/cases/params_typical.json)."""

    def test_offset_zero_is_the_rows_freeze(self):
        from model.params import from_json
        p = from_json((ROOT / "tests" / "cases" / "params_typical.json").read_text())
        w = 12.1
        c = rows.calibrate_words(p, [w])[w]
        if not (c.ok and math.isfinite(c.v_lock)):
            self.fail(f"calibration at {w} failed on the test parameters")
        a = rows.wake_base(p, w, c)
        b = sweeps.wake_base_at(p, w, c, 0)
        self.assertEqual(list(a[0]), list(b[0]))
        self.assertEqual(list(a[1]), list(b[1]))
        self.assertEqual(a[3:], b[3:])
        later = sweeps.wake_base_at(p, w, c, 777)
        self.assertNotEqual(list(a[1][:64]), list(later[1][:64]))    # another MASH state at the freeze


class DacSweep(unittest.TestCase):
    def test_draws_on_the_table_recorded_and_summarised(self):
        from model import synthetic
        p = synthetic.params()
        recs = sweeps.run_dac(p, n=2, words=(12.1,))
        self.assertEqual([r["seed"] for r in recs], [sweeps.SEED_DAC, sweeps.SEED_DAC + 1])
        for r in recs:
            self.assertTrue(math.isfinite(r["spur_dbc"]) and r["spur_dbc"] < 0)
            self.assertTrue(0 < r["jitter_ps"] < 100)
            self.assertGreater(r["dnl_lsb"], 0.0)          # the draw is on: steps no longer equal
        again = sweeps.run_dac(p, n=1, words=(12.1,))
        self.assertEqual(again[0]["spur_dbc"], recs[0]["spur_dbc"])      # seeded
        lines = sweeps.summarise("dac", {"typical": recs})
        self.assertIn("dac_typical_samples = 2", lines)
        worst = max(r["spur_dbc"] for r in recs)
        self.assertIn(f"dac_typical_spur_worst_dbc = {worst:.3f}", lines)
        with self.assertRaises(rows.RowError):            # no table: no sweep
            sweeps.run_dac(synthetic.params(dac=None), n=1, words=(12.1,))


if __name__ == "__main__":
    unittest.main()
