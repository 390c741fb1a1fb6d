"""Tests of benches/model_bench.py: the printing of figures and the parameters; failures exit non-zero."""
import io
import os
import sys
import types
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_bench as mb  # noqa: E402

ROWS = {"frac_spur_dbc": -52.25, "bandwidth_khz": 512.5, "phase_margin_deg": 58.1,
        "jitter_ps": 1.234, "relock_us": 6.5, "cal_fail_words": 0}


class FigureLinesTest(unittest.TestCase):
    def test_lines_and_units(self):
        lines = mb.figure_lines(ROWS)
        self.assertIn("frac_spur_dbc = -52.25", lines)
        self.assertIn("jitter_ps = 1.234", lines)          # ps, not 1.234e-12
        self.assertIn("relock_us = 6.5", lines)
        self.assertIn("cal_fail_words = 0", lines)
        self.assertEqual(len(lines), len(ROWS))

    def test_missing_figure_fails(self):
        for name in mb.ROW_FIGURES:
            rows = dict(ROWS)
            del rows[name]
            with self.assertRaises(mb.BenchError):
                mb.figure_lines(rows)

    def test_garbled_figure_fails(self):
        for bad in (float("nan"), float("inf"), "x", None, True):
            rows = dict(ROWS, jitter_ps=bad)
            with self.assertRaises(mb.BenchError):
                mb.figure_lines(rows)
        with self.assertRaises(mb.BenchError):
            mb.figure_lines(dict(ROWS, **{"bad name": 1.0}))

    def test_unit_suffix_checked(self):
        mb.check_units(ROWS)
        with self.assertRaises(mb.BenchError):
            mb.check_units(ROWS, {"jitter_s": "ps"})
        with self.assertRaises(mb.BenchError):
            mb.check_units(ROWS, {"relock_ns": "us"})

    def test_agree_lines(self):
        pairs = [("lock_ppm", 3.5), ("phase_step_pct", 12.0), ("freq_step_pct", 8.25)]
        self.assertEqual(mb.agree_lines(pairs), ["lock_ppm = 3.5", "phase_step_pct = 12",
                                                 "freq_step_pct = 8.25"])
        with self.assertRaises(mb.BenchError):
            mb.agree_lines(pairs[:2])
        with self.assertRaises(mb.BenchError):
            mb.agree_lines(pairs + [("lock_ppm", 1.0)])
        with self.assertRaises(mb.BenchError):
            mb.agree_lines([("lock_ppm",)])


class CheckParamsTest(unittest.TestCase):
    def test_nan_part_fails(self):
        from model.params import Wake
        with self.assertRaises(mb.BenchError):
            mb.check_params(Wake(droop_v=0.0, vco_restart_s=float("nan"), first_edge_err_s=0.0,
                                 pump_ready_s=1e-7))
        mb.check_params(Wake(droop_v=0.0, vco_restart_s=1e-8, first_edge_err_s=0.0, pump_ready_s=1e-7))
        with self.assertRaises(mb.BenchError):
            mb.check_params(np.array([]))


class CharacteriseTest(unittest.TestCase):
    def test_failed_calibration_stops_the_bench(self):
        """A VCO table that cannot reach 2.4 GHz: the calibration fails and no part is measured."""
        from model.params import VcoTable
        calls = []
        vctl = np.array([0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5])
        f = np.array([[1.5e9 + 1e6 * b + 1e7 * v for v in vctl] for b in range(16)])
        fake_vco = types.SimpleNamespace(
            vco_table=lambda sim, bands: calls.append("vco") or VcoTable(np.arange(16.0), vctl, f))
        fake_pump = types.SimpleNamespace(pump_table=lambda *a, **k: calls.append("pump"))
        fake_wake = types.SimpleNamespace(wake_run=lambda *a, **k: calls.append("wake"))
        sim = types.SimpleNamespace(corner="typical")
        env = dict(os.environ, SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
        with mock.patch.dict(sys.modules, {"char_vco": fake_vco, "char_pump": fake_pump,
                                           "char_wake": fake_wake}), \
                mock.patch.dict(os.environ, env, clear=True):
            with self.assertRaises(mb.BenchError):
                mb.characterise(sim, log=lambda *a, **k: None)
        self.assertEqual(calls, ["vco"])


class MainTest(unittest.TestCase):
    def run_main(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            rc = mb.main(argv)
        return rc, out.getvalue(), err.getvalue()

    def test_usage(self):
        self.assertEqual(self.run_main([])[0], 2)
        self.assertEqual(self.run_main(["rows"])[0], 2)

    def test_outside_signoff_fails_without_figures(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        with mock.patch.dict(os.environ, env, clear=True):
            rc, out, err = self.run_main(["model"])
        self.assertEqual(rc, 1)
        self.assertEqual(out, "")
        self.assertIn("SIGNOFF_", err)


if __name__ == "__main__":
    unittest.main()
