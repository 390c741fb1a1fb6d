"""Bench `agree`: the loop model against the settling run at modulus 12, at the corner of the run.

run_agree(p, sim) takes the corner's CornerParams (benches/model_bench.py characterises them in the same
command) and:
  1. calibrates as the logic does (model/cal.py calibrate at word 12): the band and the trim code;
  2. runs the transistor settling run (benches/settle.py settling_runs: transistor bias, PFD, pump and
     filter, behavioural VCO and dividers from the same table): (a) lock, (b) a phase step of STEP_S,
     (c) a frequency step of DF_HZ;
  3. runs the model's responses to the same stimuli (model/step.py phase_step and freq_step), each from
     its own lock, and the model's value in lock (the same calls with a zero step);
  4. compares them, each as a response against its value before the step:
        phase_step_pct = max_k |dphi_run(t_k) - dphi_model(t_k)| / max_k |dphi_run(t_k)| x 100
        freq_step_pct  = max_k |dv_run(t_k) - dv_model(t_k)| / |dv_total| x 100
     over the settling run's samples t_k (t = 0 at the step) inside both records, the model's response
     interpolated linearly between its reference cycles. dv_total, the control voltage's total change,
     is where the table gives the same frequency after the step: v(f_target - df) - v(f_target), by the
     model's reading of the table (a type-2 loop ends with no frequency error);
  5. draws both responses, model over transistors, into sim.workdir/agree_steps.png.

Returned (name, value) pairs, in the units their names end with:
    lock_ppm             |mean VCO frequency - 2.4 GHz| / 2.4 GHz over the last 200 reference cycles of
                         run (a), ppm (row lock_settling)
    phase_step_pct       row agree_phase;  freq_step_pct   row agree_freq
    informative: phase_err_start_ns (run (a)'s start error), lag_run_ns and lag_model_ns (phi in lock),
    phase_peak_run_ns, phase_peak_model_ns, phase_half_run_us, phase_half_model_us (the time to recover
    half the step), phase_end_run_ps, phase_end_model_ps (the last sample: the slow tail's overshoot),
    freq_total_mv, freq_end_run_mv, freq_end_model_mv (the last sample), freq_peak_run_mv,
    freq_peak_model_mv, freq_half_run_us, freq_half_model_us (half the total change), band, code,
    settle_run_min (ngspice's time for the settling run).
"""
from __future__ import annotations

import os
import sys

import numpy as np

for _d in (os.path.dirname(os.path.abspath(__file__)),
           os.path.dirname(os.path.dirname(os.path.abspath(__file__)))):
    if _d not in sys.path:
        sys.path.insert(0, _d)

STEP_S = 0.5e-9          # the phase step: reference edges 0.5 ns later
DF_HZ = 3e6              # the frequency step: the VCO's table 3 MHz higher (40 to 60 mV of vctl)
MIN_COMMON = 20          # samples both records must share
HALF = 0.5               # the informative response times: to half the step, or half the total change


class AgreeError(Exception):
    """The responses cannot be compared."""


def _series(t, y, name):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size == 0:
        raise AgreeError(f"{name}: time and value missing or of unequal lengths ({t.shape}, {y.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise AgreeError(f"{name}: non-finite samples")
    if t.size > 1 and not np.all(np.diff(t) > 0):
        raise AgreeError(f"{name}: time does not increase")
    return t, y


def align(t_run, y_run, t_model, y_model, min_common=MIN_COMMON):
    """The two responses on the run's samples from t = 0 to the end of the shorter record.

    Both times are from the step (t = 0). The model's response is interpolated linearly between its
    samples; run samples before t = 0 or outside the model's record are dropped. Returns
    (t, y_run, y_model) as arrays; fails with fewer than min_common shared samples."""
    tr, yr = _series(t_run, y_run, "settling run")
    tm, ym = _series(t_model, y_model, "model")
    keep = (tr >= 0.0) & (tr >= tm[0]) & (tr <= tm[-1])
    if np.count_nonzero(keep) < min_common:
        raise AgreeError(f"only {np.count_nonzero(keep)} samples shared by the two records; "
                         f"{min_common} needed")
    return tr[keep], yr[keep], np.interp(tr[keep], tm, ym)


def largest_difference_pct(y_run, y_model, scale):
    """max |y_run - y_model| as a percentage of |scale|."""
    y_run = np.asarray(y_run, dtype=float)
    y_model = np.asarray(y_model, dtype=float)
    if y_run.shape != y_model.shape or y_run.size == 0:
        raise AgreeError("responses of unequal lengths")
    if not np.isfinite(scale) or scale == 0:
        raise AgreeError(f"scale {scale} is zero or not finite")
    return float(np.max(np.abs(y_run - y_model)) / abs(scale) * 100.0)


def phase_step_pct(t_run, phi_run, t_model, phi_model):
    """Largest difference of the phase-error responses as a share of the settling run's peak, %."""
    t, a, b = align(t_run, phi_run, t_model, phi_model)
    return largest_difference_pct(a, b, float(np.max(np.abs(a))))


def freq_step_pct(t_run, v_run, t_model, v_model, total_v):
    """Largest difference of the control-voltage responses as a share of its total change, %."""
    t, a, b = align(t_run, v_run, t_model, v_model)
    return largest_difference_pct(a, b, total_v)


def half_time(t, y, start, final):
    """The first time the response has moved half way from start to final, linearly interpolated;
    fails if it never does."""
    t, y = _series(t, y, "response")
    if final == start:
        raise AgreeError("start and final values are equal")
    x = (y - start) / (final - start)
    i = np.nonzero(x >= HALF)[0]
    if i.size == 0:
        raise AgreeError("the response never reaches half way")
    k = i[0]
    if k == 0:
        return float(t[0])
    return float(t[k - 1] + (HALF - x[k - 1]) * (t[k] - t[k - 1]) / (x[k] - x[k - 1]))


def table_change(p, band, code, df_hz, word=12.0):
    """Control voltage's total change after the table moves up by df_hz: where the band's curve gives
    the same frequency, as the model reads the table (model/loop.py Loop.lock_voltage)."""
    from model.loop import Loop
    loop = Loop(p, band, code)
    f_t = 2.0 * word * p.f_ref
    return float(loop.lock_voltage(f_t - df_hz) - loop.lock_voltage(f_t))


def plot(path, run, model, corner, title=None):
    """Two panels: phase-error and control-voltage responses, model over the settling run; the title
    names the run (by default bench agree at the corner)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.6))
    (tp, pr, pm), (tf, vr, vm) = run, model
    ax[0].plot(tp * 1e6, pr * 1e9, lw=2.2, color="0.6", label="settling run")
    ax[0].plot(tp * 1e6, pm * 1e9, lw=1.0, color="C0", label="model")
    ax[0].set_xlabel("time after the phase step (us)")
    ax[0].set_ylabel("phase error change (ns)")
    ax[0].set_title(f"reference 0.5 ns later ({corner})", fontsize=10)
    ax[1].plot(tf * 1e6, vr * 1e3, lw=2.2, color="0.6", label="settling run")
    ax[1].plot(tf * 1e6, vm * 1e3, lw=1.0, color="C1", label="model")
    ax[1].set_xlabel("time after the frequency step (us)")
    ax[1].set_ylabel("vctl change (mV)")
    ax[1].set_title(f"VCO table {DF_HZ / 1e6:.0f} MHz higher ({corner})", fontsize=10)
    for a in ax:
        a.grid(alpha=0.3)
        a.legend(fontsize=8)
    fig.suptitle(title or (f"bench agree, {corner}: settling run on the schematic (transistor bias, PFD, "
                           "pump and filter; behavioural VCO and dividers) against the model"), fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def run_agree(p, sim, band=None, code=None, n_phase=150, n_freq=150):
    """The bench's figures as (name, value) pairs (see the module's text). band and code default to
    the model's calibration at word 12."""
    from model.cal import calibrate
    from model.step import freq_step, phase_step
    from settle import settling_runs

    if band is None or code is None:
        cal = calibrate(p, 12.0)
        if not cal.ok:
            raise AgreeError(f"calibration failed: {cal.reason}")
        band, code = cal.band, cal.code
    run = settling_runs(sim, p, band, code, step_s=STEP_S, df_hz=DF_HZ, n_phase=n_phase, n_freq=n_freq)

    # the model: responses from lock, and its values in lock (zero steps) as their zero
    tm_p, phi_m = phase_step(p, band, code, STEP_S, n_phase + 5)
    _, phi_lock = phase_step(p, band, code, 0.0, 20)
    tm_f, v_m = freq_step(p, band, code, DF_HZ, n_freq + 5)
    _, v_lock = freq_step(p, band, code, 0.0, 20)
    dphi_m = np.asarray(phi_m) - float(np.mean(phi_lock))
    dv_m = np.asarray(v_m) - float(np.mean(v_lock))

    total = table_change(p, band, code, DF_HZ)
    tp, pr, pm = align(run["phase_t_s"], run["phase_phi_s"], tm_p, dphi_m)
    tf, vr, vm = align(run["freq_t_s"], run["freq_vctl_v"], tm_f, dv_m)
    ph_pct = largest_difference_pct(pr, pm, float(np.max(np.abs(pr))))
    fr_pct = largest_difference_pct(vr, vm, total)
    plot(os.path.join(str(sim.workdir), "agree_steps.png"), (tp, pr, pm), (tf, vr, vm),
         getattr(p, "corner", ""))

    return [
        ("lock_ppm", abs(run["lock_ppm"])),
        ("phase_step_pct", ph_pct),
        ("freq_step_pct", fr_pct),
        ("phase_err_start_ns", run["phase_err_start_s"] * 1e9),
        ("lag_run_ns", run["lag_s"] * 1e9),
        ("lag_model_ns", float(np.mean(phi_lock)) * 1e9),
        ("phase_peak_run_ns", float(np.max(np.abs(pr))) * 1e9),
        ("phase_peak_model_ns", float(np.max(np.abs(pm))) * 1e9),
        ("phase_half_run_us", half_time(tp, pr, -STEP_S, 0.0) * 1e6),
        ("phase_half_model_us", half_time(tp, pm, -STEP_S, 0.0) * 1e6),
        ("phase_end_run_ps", float(pr[-1]) * 1e12),
        ("phase_end_model_ps", float(pm[-1]) * 1e12),
        ("freq_total_mv", total * 1e3),
        ("freq_end_run_mv", float(vr[-1]) * 1e3),
        ("freq_end_model_mv", float(vm[-1]) * 1e3),
        ("freq_peak_run_mv", float(vr[np.argmax(np.abs(vr))]) * 1e3),
        ("freq_peak_model_mv", float(vm[np.argmax(np.abs(vm))]) * 1e3),
        ("freq_half_run_us", half_time(tf, vr, 0.0, total) * 1e6),
        ("freq_half_model_us", half_time(tf, vm, 0.0, total) * 1e6),
        ("band", int(band)),
        ("code", int(code)),
        ("settle_run_min", run["seconds"] / 60.0),
    ]
