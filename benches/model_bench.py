#!/usr/bin/env python3
"""The model bench: characterise every block at the corner on transistors, run the loop model, print rows.

    python3 benches/model_bench.py model     bench `model`: rows frac_spur, bandwidth, phase_margin,
                                             jitter, relock (model/rows.py)
    python3 benches/model_bench.py agree     bench `agree`: the same characterisation, then the settling
                                             run and the comparison (benches/agree.py)

Both run inside a signoff command bench with every cell: benches/sim.py's Sim includes the corner's
$SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST in each deck and runs it in its own folder under
$SIGNOFF_DIR. Nothing is cached: each command simulates what it prints.

characterise(sim) fills one model.params.CornerParams, in this order:
    vco     benches/char_vco.py vco_table: every band (the calibration's search visits any of them)
    cal     model/cal.py calibrate at word 12 + 1/2 LSB: the band, the trim code and the lock voltage
            that the logic computes from that table
    pump    benches/char_pump.py pump_table at that code and voltage; t_ready_s from pump_ready, the
            pump woken in the chip's order (PFD held clear, cp_en, the PFD released half a cycle later;
            up-leading and dn-leading fixtures): cp_en to the first pair from which every pair stays
            within 2 % of settled
    memory  (bench `model` only) benches/char_pump.py pump_memory_run at that code and voltage: the PFD
            and pump on the MASH's own lags at word 12 + 2^-9, one phase a cycle; model/memory.py compares each
            cycle's charge with the pump table's and fits the memory term that the model carries
            (Pump.memory_c_s). Bench `agree` leaves it out: its settling run at integer modulus 12
            moves the phase slowly, where the term (phi_(k-j) - phi_k) is nil, and agree runs one
            simulation at a time in CI's tail
    filt    benches/char_pump.py filter_elements at that band and voltage (c3 with the VCO's load)
    noise   benches/char_pump.py loop_noise at the lock's lag and reset pulse (device-noise estimates)
            and benches/char_vco.py vco_phase_noise at the band and voltage, on F_GRID
    wake    benches/char_wake.py's runs (wake_sims) at the band, code and voltage; its figures
            (wake_figures) at the lock's lag, with the pump's ready time
    dac     (bench `model` and the sweeps, with_dac) benches/char_dac.py code_table at that trim code
            with out held at the lock voltage: the cancellation DAC cell's charge at each of its 64
            codes, its LSB, memory and figures (dac_params: model.params.DacTable), from which the
            model's DAC is built (model/rows.py chip_dac); and benches/dac_noise.py dac_noise at the
            same trim and voltage: the cell's current noise into out with its pulse state held by a
            bench probe, times the pulse's duty (Noise.dac_a2_hz). Bench `agree` leaves both out: its
            settling run runs no DAC, and its configuration's cells hold no cdac
Each part's run is named in CornerParams.sources. The parameters go to SIGNOFF_DIR/corner_params.json
(a record of the run) and the phase noise by source to SIGNOFF_DIR/phase_noise.png.

The runs go side by side, WORKERS ngspice runs at once (threads calling Sim.run: each run is its own
ngspice process, one thread a run, in its own folder), in the order of their inputs:
    vco_table's runs (the coarse pass's two, then the 16 bands', one deck each) -> the calibration;
    then, from the lock point (band, code, vctl) alone, pump_table (pump_dc, then pump_phase) and
    pump_ready (the longest two), the wake's two runs (char_wake.wake_sims), vco_phase_noise and
    filter_elements; loop_noise once pump_table (lag, reset pulse, currents) and filter_elements
    (the VCO's load) are in; the wake's figures (char_wake.wake_figures) once the lag and pump_ready
    are. Every step writes its own sources dict, merged in STEP_ORDER (the order in which the steps ran
    one after another before); the decks and the numbers are those of the steps run one after
    another (characterise(sim, workers=1) runs them so). A failed step stops the bench: the steps not
    started are dropped, the Sim's running ngspice processes are killed (Sim.abort), and the error
    is raised once every thread has ended, so no figure comes from a step that did not run and no
    ngspice outlives the bench.

Printed: every figure of model_rows as `name = value` in the unit its name ends with (dBc, kHz, deg,
ps, us); the rows' figures must be there and finite. Any failure (a simulation, a missing figure, a
part not built) exits non-zero: a missing part is never printed as a zero.
"""
from __future__ import annotations

import math
import os
import re
import signal
import sys
import time
import types
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
for p in (str(HERE), str(ROOT)):
    if p not in sys.path:
        sys.path.insert(0, p)

from model.params import F_REF, CornerParams, Noise, to_json  # noqa: E402

WORD_CAL = 12.0            # the word whose calibration sets the pump's code and the lock voltage
F_GRID = np.logspace(4, math.log10(50e6), 75)    # 10 kHz to 50 MHz, 20 points a decade
F_GRID[0], F_GRID[-1] = 10e3, 50e6                # the ends exact (logspace leaves 49999999.99...)
# the model rows' figures and the unit each must carry (the locked rows' units)
ROW_FIGURES = {"frac_spur_dbc": "dBc", "bandwidth_khz": "kHz", "phase_margin_deg": "deg",
               "jitter_ps": "ps", "relock_us": "us"}
AGREE_FIGURES = ("lock_ppm", "phase_step_pct", "freq_step_pct")
UNIT_SUFFIX = re.compile(r"_(dbc|khz|mhz|ghz|hz|deg|ps|ns|us|ms|s|pct|ppm|mv|v|ua|na|a|pf|ff|fc|mw)$")


class BenchError(Exception):
    """The bench cannot print its figures."""


# ---------------------------------------------------------------------------------------------
# the characterisation

WORKERS = 3        # ngspice runs at once: a fixed count, one thread (one core) a run
# The bench's modes: `model` characterises with WORKERS side by side (the planted fault cp_offset_width
# reruns it at three corners after the spec checks, CI's tail, when the machine is free); `agree` runs
# only in the spec checks, beside the loop and the corners' decks, where model's and agree's three runs
# at three corners each loaded the machine to 17 to 20 (the clean-clone CI run of commit 2cc12a4: the
# vco bench at typical and the spur bench at slow ran past their time-outs), so it characterises one run
# at a time and gains nothing on CI's time by doing otherwise.
MODE_WORKERS = {"model": WORKERS, "agree": 1}
STEP_ORDER = ("vco_table", "pump_table", "filter_elements", "loop_noise", "vco_phase_noise",
              "pump_ready", "wake_run")
MEMORY_STEP = "pump_memory"     # bench `model` only
DAC_STEP = "dac_table"          # bench `model` and the sweeps'
DAC_RUN = "model_dac"           # the code table's run name (char_dac.code_table's name)
DAC_NOISE_STEP = "dac_noise"    # with the table: the cell's .noise (benches/dac_noise.py)
DAC_KEYS = ("codes", "charge_c", "lsb_c", "gain", "inl_lsb", "dnl_lsb", "zero_c", "memory")


class Steps:
    """The characterisation's steps on a fixed pool of worker threads (one ngspice run a thread).

    start(name, fn, ...) queues a step and returns its future (its time goes to clock[name]);
    result(future) waits for it, raising at once the error of any step that has failed; run_all(jobs)
    runs callables side by side and returns their results in order (char_vco's run_all). Leaving the
    `with` block on an error drops the queued steps, aborts the Sim (its ngspice processes killed, later
    runs refused) and waits for every thread to end before the error goes on."""

    def __init__(self, sim, workers=WORKERS, log=print):
        if int(workers) < 1:
            raise BenchError(f"{workers} workers")
        self.sim = sim
        self.log = log
        self.pool = ThreadPoolExecutor(max_workers=int(workers), thread_name_prefix="char")
        self.futures = []
        self.clock = {}

    def __enter__(self):
        return self

    def __exit__(self, kind, err, tb):
        if kind is not None:
            for f in self.futures:
                f.cancel()
            abort = getattr(self.sim, "abort", None)
            if abort is not None:
                abort(f"{kind.__name__}: {err}")
        self.pool.shutdown(wait=True)
        return False

    def _submit(self, fn, *a, **k):
        f = self.pool.submit(fn, *a, **k)
        self.futures.append(f)
        return f

    def start(self, name, fn, *a, **k):
        def timed():
            t0 = time.monotonic()
            out = fn(*a, **k)
            self.clock[name] = time.monotonic() - t0
            self.log(f"# {name}: {self.clock[name]:.0f} s", file=sys.stderr)
            return out
        return self._submit(timed)

    def result(self, fut):
        while True:
            for f in self.futures:
                if f.done() and not f.cancelled() and f.exception() is not None:
                    raise f.exception()
            if fut.done():
                return fut.result()
            # a bounded wait: the main thread stays free for signals (main's SIGTERM handler)
            wait([f for f in self.futures if not f.done()], timeout=1.0, return_when=FIRST_COMPLETED)

    def run_all(self, jobs):
        futs = [self._submit(job) for job in jobs]
        return [self.result(f) for f in futs]


def dac_params(table, trim, vout):
    """model.params.DacTable of char_dac.code_table's dict (codes -32..31 in any order, charge_c in C,
    lsb_c, gain, inl_lsb, dnl_lsb, zero_c, memory); a missing key, a garbled or wrongly signed table
    raises BenchError."""
    from model.loop import Dac
    from model.params import DacTable
    if not isinstance(table, dict):
        raise BenchError(f"code_table returned {type(table).__name__}, not a dict")
    missing = [k for k in DAC_KEYS if k not in table]
    if missing:
        raise BenchError(f"code_table left no {', '.join(missing)}")
    try:
        lsb = float(table["lsb_c"])
        d = Dac.from_table(table["codes"], table["charge_c"], lsb, memory=float(table["memory"]))
        figs = {k: float(table[k]) for k in ("gain", "inl_lsb", "dnl_lsb", "zero_c")}
    except (TypeError, ValueError) as e:
        raise BenchError(f"DAC table: {e}") from None
    if not all(math.isfinite(v) for v in figs.values()):
        raise BenchError("DAC table: a figure is not finite")
    return DacTable(codes=np.arange(-32, 32, dtype=float), charge_lsb=d.charge_lsb, memory=d.memory,
                    trim=float(trim), vout_v=float(vout), lsb_c=lsb, **figs)


def dac_cycle_text(table):
    """The table run's cycle, code timing and memory for CornerParams.sources, with the next code's share
    and the unit fit's residual where the run gives them (char_dac.table_from_charges has already
    refused a run whose share or memory is out of bounds)."""
    parts = []
    if {"ndiv", "q_delay_s", "win_before_s"} <= set(table):
        parts.append(f"cycles of {int(table['ndiv'])} ck2 periods, the code changed "
                     f"{float(table['q_delay_s']) * 1e9:.2f} ns after div, each cycle's charge from div - "
                     f"{float(table['win_before_s']) * 1e9:.1f} ns to the next div - "
                     f"{float(table['win_before_s']) * 1e9:.1f} ns")
    parts.append(f"memory {float(table['memory']):+.4f} LSB a code")
    if "lead" in table:
        parts.append(f"next code's share {float(table['lead']):+.5f} LSB a code")
    if isinstance(table.get("fit"), dict) and "resid_lsb" in table["fit"]:
        parts.append(f"unit fit residual {float(table['fit']['resid_lsb']):.3f} LSB")
    if "wall_s" in table:
        parts.append(f"wall {float(table['wall_s']):.0f} s")
    return "; ".join(parts)


def characterise(sim, log=print, workers=WORKERS, memory=False, with_dac=False) -> CornerParams:
    """One CornerParams from transistor runs at the sim's corner (see the module's text); with memory,
    the memory run too: its figures go to sources["pump_memory_figures"]; with with_dac, the DAC cell's
    code table (p.dac)."""
    import char_pump
    import char_vco
    import char_wake
    from model.cal import calibrate
    from model.rows import word_mean

    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be set (run through signoff)")
    corner = sim.corner or os.environ.get("SIGNOFF_CORNER", "")
    src = {k: {} for k in ("pump", "filt", "noise", "ready", "memory", "dac_noise")}   # one dict a step: no shared writes

    def pump_step():
        pump = char_pump.pump_table(sim, code, v_lock, src["pump"])
        return pump, char_pump.pump_table.last      # read in the same thread as it was written

    with Steps(sim, workers, log) as steps:
        t0 = time.monotonic()
        vco = char_vco.vco_table(sim, list(range(16)), run_all=steps.run_all)
        steps.clock["vco_table"] = time.monotonic() - t0
        log(f"# vco_table: {steps.clock['vco_table']:.0f} s", file=sys.stderr)
        cal = calibrate(types.SimpleNamespace(vco=vco, vdd=vdd, f_ref=F_REF), word_mean(WORD_CAL))
        if not (cal.ok and math.isfinite(cal.v_lock)):
            raise BenchError(f"calibration at word {WORD_CAL} failed: {cal.reason}")
        band, code, v_lock = int(cal.band), int(cal.code), float(cal.v_lock)
        # from the lock point, the longest first (a worker takes the next step as it frees): pump_table
        # (then loop_noise) and pump_ready, 200 to 350 s each, and the wake's runs start at once; the
        # phase noise goes to the first worker free, the filter (30 to 40 s) last, before pump_table ends
        f_pump = steps.start("pump_table", pump_step)
        f_mem = (steps.start(MEMORY_STEP, char_pump.pump_memory_run, sim, code, v_lock, src["memory"])
                 if memory else None)
        f_dac = f_dac_noise = None
        if with_dac:
            import char_dac
            if not hasattr(char_dac, "code_table"):
                raise BenchError("benches/char_dac.py has no code_table: the DAC cell's table cannot run")
            f_dac = steps.start(DAC_STEP, char_dac.code_table, sim, code, v_lock, DAC_RUN)
            import dac_noise
            f_dac_noise = steps.start(DAC_NOISE_STEP, dac_noise.dac_noise, sim, code, v_lock, F_GRID,
                                      2.0 * word_mean(WORD_CAL) * F_REF, F_REF, src["dac_noise"])
        f_ready = steps.start("pump_ready", char_pump.pump_ready, sim, code, v_lock, src["ready"])
        f_wake = steps.start("wake_run", char_wake.wake_sims, sim, band, code, v_lock)
        f_vpn = steps.start("vco_phase_noise", char_vco.vco_phase_noise, sim, band, v_lock, F_GRID)
        f_filt = steps.start("filter_elements", char_pump.filter_elements, sim, band, v_lock, src["filt"])
        pump, pump_last = steps.result(f_pump)
        lag = char_pump.lock_lag(pump)
        t_reset = pump_last["t_dn_at"](lag)
        filt, c_vco = steps.result(f_filt)
        f_noise = steps.start("loop_noise", char_pump.loop_noise, sim, code, v_lock, lag, t_reset, c_vco,
                              F_GRID, pump_last["dc"], src["noise"])
        pump.t_ready_s = steps.result(f_ready)
        wake = char_wake.wake_figures(steps.result(f_wake), lag_s=lag, pump_ready_s=pump.t_ready_s)
        vco_dbc = steps.result(f_vpn)
        pump_a2, bias_a2, filt_v2 = steps.result(f_noise)
        mem_figs = None
        # without the memory run (bench agree: see the module's text) the model runs on the table alone
        pump.q_mem_c = np.zeros(np.asarray(pump.phase_s).size)
        if f_mem is not None:
            from model.memory import MEMORY_CYCLES as J, memory_figures
            phi_m, q_m = steps.result(f_mem)
            mem_figs, pump.memory_c_s, pump.q_mem_c = memory_figures(
                phi_m, q_m, pump, 1.0 / F_REF, first=char_pump.MEMORY_WARM, table_hist=pump_last["hist_s"])
            if pump.memory_c_s.size != J:
                raise BenchError("the memory fit gave the wrong number of coefficients")
        dac = None
        dac_table = None
        dac_a2 = np.zeros(0)
        if f_dac is not None:
            dac_table = steps.result(f_dac)
            dac = dac_params(dac_table, code, v_lock)
            dac_a2 = np.asarray(steps.result(f_dac_noise), dtype=float)
            if dac_a2.shape != F_GRID.shape or not np.all(np.isfinite(dac_a2)) or np.any(dac_a2 <= 0):
                raise BenchError("the DAC's noise run gave no spectrum on the model's grid")
        clock = dict(steps.clock)

    sources = {"vco": "charvco_coarse_b*, charvco_table_b* (benches/char_vco.py vco_table, every band, "
                      "one deck a band)",
               "lock point": (f"model/cal.py at word {WORD_CAL}: band {band}, code {code}, "
                              f"vctl {v_lock:.4f} V")}
    sources.update(src["pump"])
    sources.update(src["filt"])
    sources.update(src["noise"])
    sources["noise.vco_dbc_hz"] = ("device-noise estimate: charvco_pn_probe, charvco_pn_kick, "
                                   "charvco_pn_noise (benches/char_vco.py vco_phase_noise)")
    sources.update(src["ready"])
    sources.update(src["memory"])
    sources.update(src["dac_noise"])
    if mem_figs is not None:
        sources["pump_memory_figures"] = mem_figs
        # the run's per-cycle series, a record of the run (nothing reads it back)
        sources["pump_memory_series"] = {"phi_s": [float(x) for x in phi_m], "q_c": [float(x) for x in q_m]}
    sources["wake"] = ("charwake_standby, charwake_wake (benches/char_wake.py wake_sims, wake_figures); "
                       "pump_ready_s from pump_ready")
    if dac is not None:
        sources["dac"] = (f"{DAC_RUN} (benches/char_dac.py code_table, one cdac cell at trim {code}, out "
                          f"held at {v_lock:.4f} V; {dac_cycle_text(dac_table)})")
    order = STEP_ORDER + ((MEMORY_STEP,) if memory else ()) + ((DAC_STEP, DAC_NOISE_STEP) if with_dac else ())
    missing = [k for k in order if k not in clock]
    if missing:
        raise BenchError(f"steps without a time: {', '.join(missing)}")
    sources["cost_s"] = {k: round(clock[k], 1) for k in order}
    p = CornerParams(corner=corner, vdd=vdd, temp_c=temp, vco=vco, pump=pump, filt=filt,
                     noise=Noise(f_hz=F_GRID.copy(), pump_a2_hz=pump_a2, bias_a2_hz=bias_a2,
                                 filter_v2_hz=filt_v2, vco_dbc_hz=np.asarray(vco_dbc, dtype=float),
                                 dac_a2_hz=dac_a2),
                     wake=wake, f_ref=F_REF, sources=sources, dac=dac)
    check_params(p)
    return p


def check_params(p: CornerParams):
    """Every number of p finite (a part that was not measured is never a default)."""
    def walk(x, name):
        if isinstance(x, dict):
            return
        if x is None and name == "params.dac":       # not measured (bench agree): rows that need it fail
            return
        if name == "params.noise.dac_a2_hz" and np.asarray(x).size == 0:
            return                                    # no DAC noise run: the rows say they estimate it
        if hasattr(x, "__dataclass_fields__"):
            for k in x.__dataclass_fields__:
                walk(getattr(x, k), f"{name}.{k}")
            return
        if isinstance(x, str):
            return
        a = np.asarray(x, dtype=float)
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise BenchError(f"{name} is empty or not finite")
    walk(p, "params")


# ---------------------------------------------------------------------------------------------
# printing

def figure_lines(rows, required=ROW_FIGURES):
    """`name = value` lines of a figures dict; a required figure missing or not finite raises, as
    does any figure that is not a number."""
    for name in required:
        if name not in rows:
            raise BenchError(f"the model printed no {name}")
    lines = []
    for name, v in rows.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise BenchError(f"figure name {name!r} is not a plain name")
        if isinstance(v, (bool, np.bool_)):
            raise BenchError(f"{name} is not a number: {v!r}")
        if isinstance(v, (int, np.integer)):
            lines.append(f"{name} = {int(v)}")
            continue
        try:
            x = float(v)
        except (TypeError, ValueError):
            raise BenchError(f"{name} is not a number: {v!r}") from None
        if not math.isfinite(x):
            raise BenchError(f"{name} is not finite: {x}")
        lines.append(f"{name} = {x:.6g}")
    return lines


def memory_lines(p):
    """The memory run's figures (model/memory.py), which bench `model` must print."""
    figs = p.sources.get("pump_memory_figures")
    if not isinstance(figs, dict) or "pump_memory_rms_pct" not in figs:
        raise BenchError("the memory run left no figures")
    return dict(figs)


def check_units(rows, units=ROW_FIGURES):
    """The rows' figures carry their units in their names (a figure in s where ps is judged fails)."""
    for name, unit in units.items():
        m = UNIT_SUFFIX.search(name)
        if not m or m.group(1) != unit.lower():
            raise BenchError(f"{name}: its name does not end in _{unit.lower()}")


def agree_lines(pairs):
    """`name = value` lines of run_agree's (name, value) list; each of AGREE_FIGURES required."""
    rows = {}
    for item in pairs:
        try:
            name, value = item
        except (TypeError, ValueError):
            raise BenchError(f"agree returned {item!r}, not (name, value)") from None
        if name in rows:
            raise BenchError(f"agree returned {name} twice")
        rows[name] = value
    return figure_lines(rows, required=AGREE_FIGURES)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("model", "agree"):
        print("usage: model_bench.py model|agree", file=sys.stderr)
        return 2
    mode = argv[0]

    def stop(signum, frame):        # a time-out's SIGTERM: unwind, so that Steps kills the ngspice runs
        raise SystemExit(128 + signum)
    try:
        old_term = signal.signal(signal.SIGTERM, stop)
    except ValueError:              # not the main thread (an embedding caller): leave it
        old_term = None
    try:
        return _main(mode)
    finally:
        if old_term is not None:
            signal.signal(signal.SIGTERM, old_term)


def _main(mode):
    try:
        from sim import Sim
        sim = Sim()
        t0 = time.monotonic()
        p = characterise(sim, log=print, workers=MODE_WORKERS[mode], memory=(mode == "model"),
                         with_dac=(mode == "model"))
        out_dir = Path(sim.workdir)
        (out_dir / "corner_params.json").write_text(to_json(p))
        t1 = time.monotonic()
        if mode == "model":
            from model.rows import model_rows
            rows = model_rows(p, plot_path=str(out_dir / "phase_noise.png"), memory_off_rows=True)
            check_units(rows)
            lines = figure_lines({**memory_lines(p), **rows})
        else:
            import agree
            lines = agree_lines(agree.run_agree(p, sim))
        t2 = time.monotonic()
        print(f"# characterisation {t1 - t0:.0f} s, {mode} {t2 - t1:.0f} s", file=sys.stderr)
    except Exception as e:      # any failure: no figure printed from a part that did not run
        print(f"model_bench {mode}: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
