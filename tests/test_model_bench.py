"""Tests of benches/model_bench.py: the printing of figures and the parameters; the steps side by side
(the serial parameters, inputs before steps, at most three runs at once); failures exit non-zero and
stop every run."""
import io
import json
import os
import sys
import tempfile
import threading
import time
import types
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import model_bench as mb  # noqa: E402
import model.cal  # noqa: E402,F401  (imported before any sys.modules patch: mock.patch.dict drops
import model.rows  # noqa: E402,F401   what was first imported under it, and numpy's C parts reload badly)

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
            vco_table=lambda sim, bands, **k: calls.append("vco") or VcoTable(np.arange(16.0), vctl, f))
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


# ---- the steps side by side: fakes of the three char modules whose steps make (fake) runs ----

VCTL = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
LOCK = types.SimpleNamespace(ok=True, band=7, code=16, v_lock=0.9, reason="")


class RecordingSim:
    """Records each run's start and end; a run takes DUR[name] (default 0.03 s); two runs under one
    name at once fail, as benches/sim.py's Sim."""
    DUR = {"pump_phase": 0.5, "pump_ready": 0.25, "charwake_wake": 0.2, "charvco_pn_noise": 0.15}

    def __init__(self):
        self.corner = "typical"
        self.lock = threading.Lock()
        self.active = set()
        self.spans = {}
        self.peak = 0
        self.aborted = None

    def run(self, name, body="", outputs=()):
        with self.lock:
            if name in self.active or name in self.spans:
                raise AssertionError(f"{name} run twice")
            self.active.add(name)
            self.peak = max(self.peak, len(self.active))
            t0 = time.monotonic()
        time.sleep(self.DUR.get(name, 0.03))
        with self.lock:
            self.active.discard(name)
            self.spans[name] = (t0, time.monotonic())
        return name

    def abort(self, reason):
        self.aborted = reason


def fake_modules(calls):
    """char_vco, char_pump, char_wake stand-ins whose figures follow their inputs, so that an input
    handed over wrong (or a step run before its inputs were in) changes the parameters."""
    from model.params import Filter, Pump, VcoTable, Wake

    def serial(jobs):
        return [j() for j in jobs]

    def vco_table(sim, bands, run_all=None):
        run = run_all or serial
        run([lambda b=b: sim.run(f"charvco_coarse_b{b}", "") for b in (0, 15)])
        def band(b):
            sim.run(f"charvco_table_b{b}", "")
            return [2.2e9 + 2e7 * b + 3e8 * v for v in VCTL]
        rows = run([lambda b=b: band(b) for b in bands])
        return VcoTable(np.array(bands, dtype=float), np.array(VCTL), np.array(rows))

    def vco_phase_noise(sim, band, vctl, f_hz):
        for n in ("charvco_pn_probe", "charvco_pn_kick", "charvco_pn_noise"):
            sim.run(n, "")
        return -90.0 - 20 * np.log10(f_hz / 1e5) + 0.01 * band + vctl

    def make_pump(code):
        return Pump(icp_a=1e-4 + 1e-7 * code, codes=np.array([0.0, 16.0, 31.0]),
                    icp_at_codes_a=np.array([8e-5, 1e-4, 1.2e-4]), i_bleed_a=5e-6,
                    phase_s=np.array([-1e-9, 0.0, 1e-9, 2e-9]), q_up_c=np.array([0.0, 1e-14, 1e-13, 2e-13]),
                    q_dn_c=np.array([1e-13, 1e-14, 1e-14, 1e-14]), t_ready_s=float("nan"))

    def pump_table(sim, code, vctl, sources=None):
        sim.run("pump_dc", "")
        sim.run("pump_phase", "")
        pump_table.last = {"dc": (1e-4 + 1e-7 * code, 9.9e-5, 5e-6),
                           "t_dn_at": lambda phi: 1.5e-10 + 0.01 * phi,
                           "hist_s": np.zeros((4, 3))}
        sources["pump.icp_a"] = "pump_dc (pump_dc/pump_dc.sp)"
        sources["pump.phase_s, q_up_c, q_dn_c"] = "pump_phase (pump_phase/pump_phase.sp)"
        return make_pump(code)

    def pump_memory_run(sim, code, vctl, sources=None):
        """The MASH-like lags with a known memory of 2 fC/ns one cycle back on a straight table."""
        sim.run("pump_memory", "")
        sources["pump.memory_c_s"] = "pump_memory (pump_memory/pump_memory.sp)"
        rng = np.random.default_rng(7)
        phi = 1.2e-9 + 0.5e-9 * rng.uniform(-1, 1, 60)
        phi[:4] = 1.2e-9
        from model.memory import table_charge, predict_with_memory
        pump = make_pump(code)
        q = predict_with_memory(phi, table_charge(pump, phi, 1e-8, np.zeros(0)), [2e-6, 0.0, 0.0], 4)
        return phi, q

    def lock_lag(pump):
        return 1.2e-9 + vctl_seen[0] * 1e-12

    vctl_seen = [LOCK.v_lock]

    def pump_ready(sim, code, vctl, sources=None):
        sim.run("pump_ready", "")
        sources["pump.t_ready_s"] = "pump_ready (pump_ready/pump_ready.sp)"
        return 2e-7 + 1e-10 * code

    def filter_elements(sim, band, vctl, sources=None):
        sim.run("lf_parts", "")
        sim.run("vco_load", "")
        sources["filt.r1, r3, c1, c2, c3"] = "lf_parts (lf_parts/lf_parts.sp)"
        return Filter(r1=13e3, c1=120e-12, c2=10e-12, r3=5e3, c3=2e-12 + 1e-15 * band), 1.1e-12 + 1e-14 * band

    def loop_noise(sim, code, vctl, lag, t_reset, c_vco, f_hz, dc, sources=None):
        calls.append(("loop_noise", lag, t_reset, c_vco, dc))
        for n in ("pump_noise_neither", "pump_noise_up", "pump_noise_both", "lf_noise"):
            sim.run(n, "")
        sources["noise.filter_v2_hz"] = "lf_noise (lf_noise/lf_noise.sp)"
        base = np.ones_like(f_hz)
        return base * 1e-24 * lag / 1e-9, base * 1e-25 * t_reset / 1e-10, base * 1e-16 * c_vco / 1e-12

    def wake_sims(sim, band, code, vctl):
        sim.run("charwake_standby", "")
        sim.run("charwake_wake", "")
        return {"band": band, "vctl": vctl}

    def wake_figures(runs, lag_s, pump_ready_s):
        calls.append(("wake_figures", lag_s, pump_ready_s))
        return Wake(droop_v=-1e-3 * runs["vctl"], vco_restart_s=2e-8, first_edge_err_s=0.1 * lag_s,
                    pump_ready_s=pump_ready_s, restart_dv=1e-3 * runs["band"])

    ns = types.SimpleNamespace
    return {"char_vco": ns(vco_table=vco_table, vco_phase_noise=vco_phase_noise),
            "char_pump": ns(pump_table=pump_table, lock_lag=lock_lag, pump_ready=pump_ready,
                            filter_elements=filter_elements, loop_noise=loop_noise,
                            pump_memory_run=pump_memory_run, MEMORY_WARM=4),
            "char_wake": ns(wake_sims=wake_sims, wake_figures=wake_figures),
            "char_dac": fake_code_table(calls),
            "dac_noise": ns(dac_noise=fake_dac_noise(calls))}


def fake_dac_noise(calls):
    def dac_noise(sim, trim, vout, f_hz, f_vco, f_ref, sources=None):
        calls.append(("dac_noise", trim, vout, f_vco, f_ref))
        sim.run("model_dac_noise", "")
        sources["noise.dac_a2_hz"] = "model_dac_noise"
        return np.full(np.asarray(f_hz).size, 3e-25 * (16 + trim))
    return dac_noise


def fake_code_table(calls, gain=0.98, sign=1.0):
    """char_dac.code_table's stand-in: one run, a table of known gain and offset at the trim given."""
    def code_table(sim, trim, vout, name):
        calls.append(("code_table", trim, vout, name))
        sim.run(name, "")
        codes = np.arange(-32, 32)
        lsb = 3.125e-6 * (16 + trim) * (1 / 1.2e9) / 32
        return {"codes": codes[::-1].copy(), "charge_c": (sign * (0.3 - gain * codes) * lsb)[::-1].copy(),
                "lsb_c": lsb, "gain": gain, "inl_lsb": 0.01, "dnl_lsb": 0.02, "zero_c": 0.3 * lsb,
                "memory": 0.004}
    return types.SimpleNamespace(code_table=code_table)


def characterise_with(modules, sim, workers, memory=False, with_dac=False):
    env = dict(os.environ, SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    with mock.patch.dict(sys.modules, modules), mock.patch.dict(os.environ, env, clear=True), \
            mock.patch("model.cal.calibrate", lambda *a, **k: LOCK):
        return mb.characterise(sim, log=lambda *a, **k: None, workers=workers, memory=memory,
                               with_dac=with_dac)


def without_cost(p):
    from model.params import to_json
    d = json.loads(to_json(p))
    cost = d["sources"].pop("cost_s")
    return d, cost


class DacTableTest(unittest.TestCase):
    def test_table_in_the_parameters(self):
        calls = []
        mods = fake_modules(calls)
        mods["char_dac"] = fake_code_table(calls)
        sim = RecordingSim()
        p = characterise_with(mods, sim, 3, with_dac=True)
        self.assertIn(("code_table", LOCK.code, LOCK.v_lock, mb.DAC_RUN), calls)
        np.testing.assert_allclose(p.dac.charge_lsb, 0.3 - 0.98 * np.arange(-32, 32), rtol=1e-12)
        self.assertEqual(p.dac.trim, LOCK.code)
        self.assertEqual(p.dac.vout_v, LOCK.v_lock)
        self.assertAlmostEqual(p.dac.memory, 0.004)
        self.assertIn(mb.DAC_STEP, p.sources["cost_s"])
        self.assertIn(mb.DAC_NOISE_STEP, p.sources["cost_s"])
        self.assertIn(("dac_noise", LOCK.code, LOCK.v_lock, 2.0 * model.rows.word_mean(mb.WORD_CAL) * 100e6,
                       100e6), calls)
        np.testing.assert_allclose(p.noise.dac_a2_hz, 3e-25 * (16 + LOCK.code))
        self.assertIn("noise.dac_a2_hz", p.sources)
        self.assertIn("dac", p.sources)
        from model import rows
        r = rows.dac_rows(p)
        self.assertAlmostEqual(r["dac_gain"], 0.98)
        self.assertAlmostEqual(r["dac_zero_lsb"], 0.3)
        # without with_dac (bench agree) no table is run and none is carried
        p0 = characterise_with(fake_modules([]), RecordingSim(), 3)
        self.assertIsNone(p0.dac)
        self.assertEqual(p0.noise.dac_a2_hz.size, 0)

    def test_bad_tables_fail(self):
        codes = np.arange(-32, 32)
        good = {"codes": codes, "charge_c": -codes * 1e-15, "lsb_c": 1e-15, "gain": 1.0, "inl_lsb": 0.0,
                "dnl_lsb": 0.0, "zero_c": 0.0, "memory": 0.0}
        mb.dac_params(good, 16, 0.9)
        for change in ({"charge_c": codes * 1e-15}, {"charge_c": -codes[:63] * 1e-15},
                       {"charge_c": np.where(codes == 3, np.nan, -codes * 1e-15)}, {"lsb_c": -1.0},
                       {"gain": float("nan")}, {"memory": "x"}):
            with self.assertRaises(mb.BenchError):
                mb.dac_params(dict(good, **change), 16, 0.9)
        for k in mb.DAC_KEYS:
            bad = dict(good)
            del bad[k]
            with self.assertRaises(mb.BenchError):
                mb.dac_params(bad, 16, 0.9)
        with self.assertRaises(mb.BenchError):
            mb.dac_params(None, 16, 0.9)
        # a wrongly signed cell stops the bench
        mods = fake_modules([])
        mods["char_dac"] = fake_code_table([], sign=-1.0)
        with self.assertRaises(mb.BenchError):
            characterise_with(mods, RecordingSim(), 3, with_dac=True)
        # no code_table in char_dac: the bench fails rather than run without the DAC
        mods = fake_modules([])
        mods["char_dac"] = types.SimpleNamespace()
        with self.assertRaises(mb.BenchError):
            characterise_with(mods, RecordingSim(), 3, with_dac=True)


class ParallelCharacteriseTest(unittest.TestCase):
    def test_side_by_side_gives_the_serial_parameters(self):
        """Three workers: the same parameters and sources (their order too) as one worker, at most
        three runs at once and more than one, every step after its inputs."""
        calls3, calls1 = [], []
        sim3, sim1 = RecordingSim(), RecordingSim()
        p3 = characterise_with(fake_modules(calls3), sim3, 3)
        p1 = characterise_with(fake_modules(calls1), sim1, 1)
        d3, cost3 = without_cost(p3)
        d1, cost1 = without_cost(p1)
        self.assertEqual(d3, d1)
        self.assertEqual(list(d3["sources"]), list(d1["sources"]))
        self.assertEqual(list(cost3), list(mb.STEP_ORDER))
        self.assertEqual(sorted(calls3), sorted(calls1))
        self.assertEqual(sim1.peak, 1)
        self.assertGreaterEqual(sim3.peak, 2)
        self.assertLessEqual(sim3.peak, 3)
        self.assertEqual(len(sim3.spans), len(sim1.spans))
        sp = sim3.spans
        # every band after the coarse pass, every lock-point step after every band (the calibration)
        coarse_end = max(sp[f"charvco_coarse_b{b}"][1] for b in (0, 15))
        table_end = max(sp[f"charvco_table_b{b}"][1] for b in range(16))
        self.assertTrue(all(sp[f"charvco_table_b{b}"][0] >= coarse_end for b in range(16)))
        for n in ("pump_dc", "pump_ready", "charwake_standby", "lf_parts", "charvco_pn_probe"):
            self.assertGreaterEqual(sp[n][0], table_end)
        # loop_noise after pump_table and filter_elements; its inputs are theirs
        self.assertGreaterEqual(sp["pump_noise_neither"][0], max(sp["pump_phase"][1], sp["vco_load"][1]))
        lag = 1.2e-9 + 0.9e-12
        self.assertIn(("loop_noise", lag, 1.5e-10 + 0.01 * lag, 1.1e-12 + 7e-14,
                       (1e-4 + 1.6e-6, 9.9e-5, 5e-6)), calls3)
        self.assertIn(("wake_figures", lag, 2e-7 + 1.6e-9), calls3)
        self.assertEqual(p3.pump.t_ready_s, 2e-7 + 1.6e-9)
        # side by side: the wake's runs and pump_ready overlap pump_phase
        self.assertLess(sp["charwake_wake"][0], sp["pump_phase"][1])
        self.assertLess(sp["pump_ready"][0], sp["pump_phase"][1])

    def test_one_step_failing_fails_the_bench(self):
        """pump_ready raises: characterise raises it, the wake's figures and loop_noise are never
        computed, the Sim is aborted and no thread is left running."""
        calls = []
        mods = fake_modules(calls)

        def bad_ready(sim, code, vctl, sources=None):
            raise RuntimeError("pump_ready: no settled pair")
        mods["char_pump"].pump_ready = bad_ready
        sim = RecordingSim()
        before = threading.active_count()
        with self.assertRaises(RuntimeError) as e:
            characterise_with(mods, sim, 3)
        self.assertIn("no settled pair", str(e.exception))
        self.assertIn("no settled pair", sim.aborted)
        self.assertEqual(calls, [])
        self.assertEqual(threading.active_count(), before)


class FailureStopsRunsTest(unittest.TestCase):
    """A failing step with benches/sim.py's Sim running real processes (tests/test_sim.py's stand-in
    for ngspice, which sleeps a minute for a deck named 'slow'): the bench fails within seconds and
    no process outlives it."""

    def setUp(self):
        import test_sim
        self.ts = test_sim
        self.dir = tempfile.TemporaryDirectory()
        self.sim = test_sim.fake_sim(self.dir.name)

    def tearDown(self):
        self.sim.abort("test over")
        self.dir.cleanup()

    def slow_modules(self, failing):
        """Fakes whose steps run 'slow' decks, but the step `failing`, whose deck fails."""
        mods = fake_modules([])
        sim = self.sim

        def runner(step, name):
            return lambda *a, **k: sim.run(name + ("_fail" if step == failing else "_slow"), "")
        mods["char_pump"].pump_table = runner("pump_table", "pump_phase")
        mods["char_pump"].pump_ready = runner("pump_ready", "pump_ready")
        mods["char_wake"].wake_sims = runner("wake_run", "charwake_wake")
        mods["char_pump"].filter_elements = runner("filter_elements", "vco_load")
        mods["char_vco"].vco_phase_noise = runner("vco_phase_noise", "charvco_pn_kick")
        return mods

    def started(self):
        return {p.parent.name: int(p.read_text()) for p in Path(self.dir.name).glob("*/*.pid")
                if p.read_text()}

    def check_all_stopped(self, t0):
        self.assertLess(time.monotonic() - t0, 30)          # not the sleepers' minute
        self.assertEqual(self.sim.running(), [])
        pids = self.started()
        self.assertTrue(pids)
        self.assertEqual({n: self.ts.alive(p) for n, p in pids.items()}, {n: False for n in pids})

    def test_failed_step_kills_the_others_runs(self):
        mods = self.slow_modules("wake_run")
        t0 = time.monotonic()
        with self.assertRaises(Exception) as e:
            characterise_with(mods, self.sim, 3)
        self.assertIn("charwake_wake_fail", str(e.exception))
        self.check_all_stopped(t0)
        # the queued steps never started: three workers held pump_table, pump_ready and the wake
        self.assertNotIn("charvco_pn_kick_slow", self.started())

    def test_failed_band_kills_the_other_bands(self):
        mods = fake_modules([])
        sim = self.sim

        def vco_table(s, bands, run_all=None):
            run_all([lambda b=b: sim.run(f"charvco_table_b{b}_" + ("fail" if b == 1 else "slow"), "")
                     for b in bands])
        mods["char_vco"].vco_table = vco_table
        t0 = time.monotonic()
        with self.assertRaises(Exception) as e:
            characterise_with(mods, sim, 3)
        self.assertIn("charvco_table_b1_fail", str(e.exception))
        self.check_all_stopped(t0)

    def test_main_exits_non_zero_without_figures(self):
        mods = self.slow_modules("pump_ready")
        env = dict(os.environ, SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
        out, err = io.StringIO(), io.StringIO()
        t0 = time.monotonic()
        with mock.patch.dict(sys.modules, mods), mock.patch.dict(os.environ, env, clear=True), \
                mock.patch("model.cal.calibrate", lambda *a, **k: LOCK), \
                mock.patch("sim.Sim", lambda: self.sim), redirect_stdout(out), redirect_stderr(err):
            rc = mb.main(["model"])
        self.assertEqual(rc, 1)
        self.assertEqual(out.getvalue(), "")
        self.assertIn("pump_ready_fail", err.getvalue())
        self.check_all_stopped(t0)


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


class MemoryFiguresTest(unittest.TestCase):
    def test_memory_run_figures_printed_or_the_bench_fails(self):
        """Bench model's characterisation runs the memory run and carries its fit; a run without its
        figures prints nothing."""
        p = characterise_with(fake_modules([]), RecordingSim(), 3, memory=True)
        self.assertIn("pump_memory", p.sources["cost_s"])
        figs = mb.memory_lines(p)
        # the fake run holds 2 fC/ns one cycle back on a straight table
        self.assertAlmostEqual(figs["pump_memory_a1_fc_per_ns"], 2.0, places=3)
        self.assertLess(abs(figs["pump_memory_a2_fc_per_ns"]), 1e-3)
        self.assertAlmostEqual(p.pump.memory_c_s[0], 2e-6, delta=1e-9)
        del p.sources["pump_memory_figures"]
        with self.assertRaises(mb.BenchError):
            mb.memory_lines(p)
