#!/usr/bin/env python3
"""Post script of the `loop` bench: lock figures of the closed transistor loop.

Reads loop.raw (written by benches/loop.sp) and the deck's fractional word, and prints:

  lock_ppm      |mean VCO frequency over the last N reference cycles / commanded - 1| x 1e6
  lock_err_ppm  the same error with its sign (positive: VCO fast)
  mod_min, mod_max, mod_mean, mod_changes
                moduli of the divided periods in that window, counted in VCO cycles (half of the VCO
                cycles between successive divided edges); mod_changes counts periods whose modulus
                differs from the one before, which shows the MASH acting
  pfd_lag_ns    mean lag of the divided edge behind the reference edge in the window (the lock offset)
  phase_err_start_ns
                the phase error that the closed loop started from: the VCO's phase against the reference
                at the first reference edge after the PFD and pump are released (the deck's tclose), less
                its mean in the window, in ns, signed as a lag of the divided edge (positive: the VCO
                behind). Taken on the VCO, not on the divided edges, so the MASH's quantization error,
                up to a modulus step (0.8 ns) on a single divided edge, does not enter it
  close_vctl_extreme_mv, model_vctl_extreme_mv, close_vctl_rms_mv,
  close_lag_overshoot_ns, model_lag_overshoot_ns, close_lag_rms_ns
                the close against model/loop_linear.py (typical elements, the measured start error): the
                signed extreme of vctl's reference-cycle means less its settled value in the 3 us (or to the
                record's end) after the
                first reference edge after tclose, measured and model; the lag's overshoot past its settled
                value (20-edge means, against the start error's sign), measured and model; and the rms of
                measured less model over those 3 us (vctl in 10 ns means, lag in 20-edge means)
  time_steps, sim_minutes, ms_per_step
                the run's cost from ngspice's rusage lines in run.log (DR-14)
  loop_tie_rms_ps, loop_tie_pkpk_ps, loop_tie_edges, loop_tie_window_us
                the time interval error of the VCO's rising edges (outp - outn through zero) over the
                run's last TIE_WINDOW_S (to its last VCO edge): each edge's time less the least-squares
                straight line through edge times against edge count (the mean frequency taken out);
                rms and peak to peak. The bench is noiseless: this is the MASH's and the ripple's error
                as the whole transistor loop leaves it (transistor figure, not a noise estimate)
  loop_tie_ref_rms_ps, loop_tie_ref_pkpk_ps
                the same error sampled at the reference edges in that window (the VCO's phase
                interpolated there, a straight line in time fitted out, divided by the mean frequency):
                what an edge-by-edge model, which keeps the VCO's phase at reference edges, compares
                with (benches/tie_compare.py)

The mean frequency is measured on the VCO itself: the VCO phase (its cycle count, interpolated between
rising zero crossings of outp - outn) at the reference edge that ends the window and at the one N cycles
before; mean frequency = cycles / time. The commanded frequency is 2 x word x f_ref with f_ref measured
from the same two reference edges, so the ratio is (VCO cycles per reference cycle) / (2 x word).
The word is nint + frac / 2^20: the MASH's LSB dither has zero mean.
It also writes loop_trace.csv (time, vctl, decimated), loop_phase.csv (per divided edge) and loop_model.csv
(the linear model's vctl and lag from the same start, on the settled values) for plots.
Any missing or garbled input exits non-zero.
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw, vector  # noqa: E402

FRAC_BITS = 20


class MeasureError(Exception):
    """The waveform does not hold what the figure needs."""


# The row's start condition: the loop is closed with a phase error of at least this much (either sign).
MIN_START_S = 0.5e-9


def check_start(err_start_s, minimum_s=MIN_START_S):
    """A run that started the loop with less than the row's phase error measures no lock_typical."""
    if not abs(err_start_s) >= minimum_s:
        raise MeasureError(f"the loop started {err_start_s * 1e9:+.4f} ns from lock, under the row's "
                           f"{minimum_s * 1e9:.1f} ns: the run does not measure the row")



def rising_crossings(t, v, level=None):
    """Times where v rises through level (default: the middle of its range), linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 3:
        raise MeasureError("waveform too short or time and value differ in length")
    if level is None:
        level = 0.5 * (np.max(v) + np.min(v))
    below = v[:-1] < level
    above = v[1:] >= level
    idx = np.nonzero(below & above)[0]
    if idx.size == 0:
        return np.array([])
    t0, t1 = t[idx], t[idx + 1]
    v0, v1 = v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycles_at(crossings, times):
    """VCO phase in cycles at each time: index of the last crossing plus the interpolated fraction."""
    c = np.asarray(crossings, dtype=float)
    times = np.asarray(times, dtype=float)
    if c.size < 2 or np.any(times < c[0]) or np.any(times >= c[-1]):
        raise MeasureError("the VCO crossings do not span the window")
    k = np.searchsorted(c, times, side="right") - 1
    return k + (times - c[k]) / (c[k + 1] - c[k])


def refs_in_record(vco_cross, ref_edges, ncycles):
    """(VCO crossings, reference edges inside them) as arrays; at least ncycles + 1 edges, or it fails."""
    r = np.asarray(ref_edges, dtype=float)
    c = np.asarray(vco_cross, dtype=float)
    if c.size < 2:
        raise MeasureError("fewer than two VCO crossings")
    r = r[(r > c[0]) & (r < c[-1])]
    if r.size < ncycles + 1:
        raise MeasureError(f"only {r.size} reference edges inside the VCO record; {ncycles + 1} needed")
    return c, r


def lock_error_ppm(vco_cross, ref_edges, word, ncycles=200):
    """Signed error (ppm) of the mean VCO frequency over the last ncycles reference cycles.

    The window ends at the last reference edge that the VCO crossings cover.
    """
    c, r = refs_in_record(vco_cross, ref_edges, ncycles)
    t0, t1 = r[-ncycles - 1], r[-1]
    n0, n1 = cycles_at(c, [t0, t1])
    ratio = (n1 - n0) / ncycles / (2.0 * word)
    return (ratio - 1.0) * 1e6, (t0, t1)


def divided_moduli(vco_cross, div_edges, t0, t1):
    """Modulus of each divided period that lies inside [t0, t1]: half its VCO-cycle count, rounded."""
    d = np.asarray(div_edges, dtype=float)
    d = d[(d >= t0) & (d <= t1)]
    if d.size < 3:
        raise MeasureError("fewer than three divided edges in the window")
    n = cycles_at(vco_cross, d)
    counts = np.diff(n)
    mods = counts / 2.0
    return np.rint(mods).astype(int), counts


def pfd_lags(ref_edges, div_edges):
    """For each divided edge, its lag behind the nearest reference edge (s)."""
    r = np.asarray(ref_edges, dtype=float)
    d = np.asarray(div_edges, dtype=float)
    if r.size < 2 or d.size < 1:
        raise MeasureError("too few reference or divided edges")
    k = np.clip(np.searchsorted(r, d), 1, r.size - 1)
    nearer = np.where(np.abs(d - r[k - 1]) <= np.abs(d - r[k]), k - 1, k)
    return d - r[nearer]


def run_cost(path):
    """(accepted time points, transient seconds) from ngspice's `rusage all` lines in the run's log."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read the run log {path}: {e}") from e
    steps = re.findall(r"^Accepted timepoints\s*=\s*(\d+)", text, re.M)
    secs = re.findall(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)", text, re.M)
    if len(steps) != 1 or len(secs) != 1:
        raise MeasureError(f"{path}: expected one rusage report, found {len(steps)} and {len(secs)}")
    return int(steps[0]), float(secs[0])


def vco_phase_error(vco_cross, ref_edges, word, t_start, ncycles=200):
    """Phase error (s) at the first reference edge after t_start, against its mean in the lock window.

    theta_k = VCO cycles at reference edge k less 2 x word x k. In lock theta is constant on average, so
    (theta_start - mean theta over the last ncycles + 1 edges) / f_vco is how far the VCO stood from its
    locked phase; the sign is that of a divided edge's lag (VCO behind: the divided edge comes late).
    """
    c, r = refs_in_record(vco_cross, ref_edges, ncycles)
    after = np.nonzero(r > t_start)[0]
    if after.size == 0 or after[0] >= r.size - ncycles - 1:
        raise MeasureError("the loop is closed inside or after the lock window")
    theta = cycles_at(c, r) - 2.0 * word * np.arange(r.size)
    tref = (r[-1] - r[0]) / (r.size - 1)
    fvco = 2.0 * word / tref
    return -(theta[after[0]] - np.mean(theta[-ncycles - 1:])) / fvco


def cycle_means(t, y, t_start, period, count):
    """Mean of the piecewise-linear y(t) over each [t_start + k period, t_start + (k + 1) period]."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    edges = t_start + period * np.arange(count + 1)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("the cycles asked for run outside the record")
    # integral of y from t[0] to each edge, by the trapezoid rule on the samples and the edge itself
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    k = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, t.size - 2)
    y_edge = y[k] + (edges - t[k]) * (y[k + 1] - y[k]) / (t[k + 1] - t[k])
    area = cum[k] + 0.5 * (y[k] + y_edge) * (edges - t[k])
    return np.diff(area) / period


def close_comparison(t, vctl, div_edges, lags, t_start, err_start, vctl_settled, lag_settled, params,
                     span=3e-6, tref=10e-9, group=20, preset_v=0.0):
    """The loop's close against the linear model (model/loop_linear.py) started from the same phase error.

    Measured: vctl's mean over each reference cycle less its settled value, and the divided edges' lag in
    groups of `group` edges less its settled value; model: close_response(params, err_start, ...) at the
    same times after t_start, every filter node starting preset_v from its settled voltage. Returns
    (volts and seconds)
      vctl_extreme, model_vctl_extreme   the signed deviation of largest magnitude in the span
      lag_overshoot, model_lag_overshoot the largest excursion past the settled lag, against the start's sign
      vctl_rms, lag_rms                  rms of measured less model over the span
    """
    import loop_linear  # model/, put on the path by the caller
    n = int(min(span, float(np.asarray(t)[-1]) - t_start) / tref)
    if n < 20:
        raise MeasureError("the record ends within 200 ns of the close")
    span = n * tref
    vm = cycle_means(t, vctl, t_start, tref, n) - vctl_settled
    tc = t_start + tref * (np.arange(n) + 0.5)
    model_v, _ = loop_linear.close_response(params, err_start, tc - t_start, preset_v)
    d = np.asarray(div_edges, dtype=float)
    lg = np.asarray(lags, dtype=float)
    keep = (d >= t_start) & (d < t_start + span)
    d, lg = d[keep], lg[keep]
    m = (d.size // group) * group
    if m < 2 * group:
        raise MeasureError("too few divided edges after the close for the comparison")
    d_mean = d[:m].reshape(-1, group).mean(axis=1)
    lag_mean = lg[:m].reshape(-1, group).mean(axis=1) - lag_settled
    _, model_e = loop_linear.close_response(params, err_start, d_mean - t_start, preset_v)
    _, model_e_fine = loop_linear.close_response(params, err_start, tc - t_start, preset_v)
    against = -np.sign(err_start) if err_start != 0 else 1.0
    return {
        "vctl_extreme": float(vm[np.argmax(np.abs(vm))]),
        "model_vctl_extreme": float(model_v[np.argmax(np.abs(model_v))]),
        "lag_overshoot": float(max(0.0, np.max(against * lag_mean))),
        "model_lag_overshoot": float(max(0.0, np.max(against * model_e_fine))),
        "vctl_rms": float(np.sqrt(np.mean((vm - model_v) ** 2))),
        "lag_rms": float(np.sqrt(np.mean((lag_mean - model_e) ** 2))),
    }


TIE_WINDOW_S = 1e-6


def _window_edges(edges, t_from, t_to, what):
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or e.size < 3 or not np.all(np.isfinite(e)) or not np.all(np.diff(e) > 0):
        raise MeasureError(f"{what}: edges missing, not finite or not in time order")
    if not t_to > t_from:
        raise MeasureError(f"{what}: empty window")
    sel = e[(e >= t_from) & (e <= t_to)]
    if sel.size < 8:
        raise MeasureError(f"{what}: {sel.size} edges in the window")
    period = float(np.median(np.diff(sel)))
    # the record must cover the window: no gap at either end or inside longer than two periods
    if sel[0] - t_from > 2 * period or t_to - sel[-1] > 2 * period or np.max(np.diff(sel)) > 2 * period:
        raise MeasureError(f"{what}: the edges do not cover {t_from * 1e9:.1f} to {t_to * 1e9:.1f} ns")
    return sel


def edge_tie(edges, t_from, t_to):
    """(rms, peak to peak, count) of the time interval error of the edges in [t_from, t_to]: each edge's
    time less the least-squares line through (edge count, time)."""
    e = _window_edges(edges, t_from, t_to, "TIE")
    n = np.arange(e.size, dtype=float)
    c = np.polyfit(n, e - e[0], 1)
    tie = e - e[0] - np.polyval(c, n)
    return float(np.sqrt(np.mean(tie ** 2))), float(np.ptp(tie)), int(e.size)


def ref_tie(vco_cross, ref_edges, t_from, t_to):
    """(rms, peak to peak, count) of the VCO's time error at the reference edges in [t_from, t_to]: its
    phase (cycles, interpolated between crossings) less the least-squares line in time, over the mean
    frequency."""
    _window_edges(vco_cross, t_from, t_to, "TIE (VCO)")
    c = np.asarray(vco_cross, dtype=float)
    r = np.asarray(ref_edges, dtype=float)
    r = r[(r >= t_from) & (r <= t_to) & (r > c[0]) & (r < c[-1])]
    if r.size < 8:
        raise MeasureError(f"TIE: {r.size} reference edges in the window")
    th = cycles_at(c, r)
    k = np.polyfit(r - r[0], th, 1)
    tie = -(th - np.polyval(k, r - r[0])) / k[0]
    return float(np.sqrt(np.mean(tie ** 2))), float(np.ptp(tie)), int(r.size)


def read_deck(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise MeasureError(f"cannot read the deck {path}: {e}") from e


def param_from_deck(path, name):
    """A `.param NAME=VALUEn` of the deck, in seconds (the value is written in ns)."""
    text = read_deck(path)
    found = re.findall(r"^\.param\s+" + re.escape(name) + r"\s*=\s*([0-9.]+)n\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one line '.param {name}=<ns>n', found {len(found)}")
    return float(found[0]) * 1e-9


def word_from_deck(path):
    """The fractional word from the d_cosim line's +nint= and +frac= arguments."""
    text = read_deck(path)
    m_int = re.findall(r"\+nint=(\d+)", text)
    m_frac = re.findall(r"\+frac=(\d+)", text)
    if len(m_int) != 1 or len(m_frac) != 1:
        raise MeasureError(f"{path}: expected one +nint= and one +frac= argument, found {m_int} {m_frac}")
    nint, frac = int(m_int[0]), int(m_frac[0])
    if not (0 <= frac < 2 ** FRAC_BITS) or not (8 <= nint <= 15):
        raise MeasureError(f"{path}: word out of range: nint {nint}, frac {frac}")
    return nint + frac / 2 ** FRAC_BITS      # the MASH's dither has zero mean


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--raw", default="loop.raw")
    ap.add_argument("--deck", default="run.sp")
    ap.add_argument("--log", default="run.log")
    ap.add_argument("--ncycles", type=int, default=200)
    a = ap.parse_args(argv)
    raw_path = os.path.join(a.dir, a.raw)
    deck_path = os.path.join(a.dir, a.deck)
    try:
        word = word_from_deck(deck_path)
        t_close = param_from_deck(deck_path, "tclose")
        v = read_raw(raw_path)
        t = vector(v, "time")
        vco = rising_crossings(t, vector(v, "vcod"), level=0.0)
        ref = rising_crossings(t, vector(v, "vref"))
        div = rising_crossings(t, vector(v, "vdiv"))
        err, (t0, t1) = lock_error_ppm(vco, ref, word, a.ncycles)
        mods, _ = divided_moduli(vco, div, t0, t1)
        lags = pfd_lags(ref, div)
        div_in = (div >= t0) & (div <= t1)
        lag_lock = float(np.mean(lags[div_in]))
        err_start = vco_phase_error(vco, ref, word, t_close, a.ncycles)
        check_start(err_start)
        vctl = vector(v, "vctl")
        steps, secs = run_cost(os.path.join(a.dir, a.log))
        # the close against the linear model, from the first reference edge after tclose
        t_start = float(ref[ref > t_close][0])
        win = (t >= t0) & (t <= t1)
        vctl_settled = float(cycle_means(t, vctl, t0, t1 - t0, 1)[0]) if np.any(win) else None
        if vctl_settled is None:
            raise MeasureError("no vctl samples in the window")
        sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
        import loop_linear  # noqa: E402
        # the filter's preset against the settled voltage: vctl's mean over the cycle before the close
        # (the pump is tri-stated until then, so every filter node sits at it)
        preset_v = float(cycle_means(t, vctl, t_start - 10e-9, 10e-9, 1)[0]) - vctl_settled
        close = close_comparison(t, vctl, div, lags, t_start, err_start, vctl_settled, lag_lock,
                                 loop_linear.TYPICAL, preset_v=preset_v)
        t_tie = float(vco[-1])
        tie = edge_tie(vco, t_tie - TIE_WINDOW_S, t_tie)
        tie_ref = ref_tie(vco, ref, t_tie - TIE_WINDOW_S, t_tie)
    except (RawError, MeasureError) as e:
        print(f"loop_post: error: {e}", file=sys.stderr)
        return 1
    print(f"lock_ppm = {abs(err):.4f}")
    print(f"lock_err_ppm = {err:.4f}")
    print(f"mod_min = {mods.min()}")
    print(f"mod_max = {mods.max()}")
    print(f"mod_mean = {mods.mean():.5f}")
    print(f"mod_changes = {int(np.count_nonzero(np.diff(mods)))}")
    print(f"pfd_lag_ns = {lag_lock * 1e9:.4f}")
    print(f"phase_err_start_ns = {err_start * 1e9:.4f}")
    print(f"preset_offset_mv = {preset_v * 1e3:.2f}")
    print(f"word = {word:.10f}")
    print(f"close_vctl_extreme_mv = {close['vctl_extreme'] * 1e3:.2f}")
    print(f"model_vctl_extreme_mv = {close['model_vctl_extreme'] * 1e3:.2f}")
    print(f"close_vctl_rms_mv = {close['vctl_rms'] * 1e3:.2f}")
    print(f"close_lag_overshoot_ns = {close['lag_overshoot'] * 1e9:.4f}")
    print(f"model_lag_overshoot_ns = {close['model_lag_overshoot'] * 1e9:.4f}")
    print(f"close_lag_rms_ns = {close['lag_rms'] * 1e9:.4f}")
    print(f"time_steps = {steps}")
    print(f"sim_minutes = {secs / 60:.1f}")
    print(f"ms_per_step = {1e3 * secs / steps:.2f}")
    print(f"loop_tie_rms_ps = {tie[0] * 1e12:.4f}")
    print(f"loop_tie_pkpk_ps = {tie[1] * 1e12:.4f}")
    print(f"loop_tie_edges = {tie[2]}")
    print(f"loop_tie_window_us = {TIE_WINDOW_S * 1e6:.3f}")
    print(f"loop_tie_ref_rms_ps = {tie_ref[0] * 1e12:.4f}")
    print(f"loop_tie_ref_pkpk_ps = {tie_ref[1] * 1e12:.4f}")
    # Traces for the plots: vctl decimated to about 4000 points, and the lag of each divided edge.
    step = max(1, t.size // 4000)
    np.savetxt(os.path.join(a.dir, "loop_trace.csv"), np.column_stack([t[::step], vctl[::step]]),
               delimiter=",", header="time_s,vctl_v", comments="")
    np.savetxt(os.path.join(a.dir, "loop_phase.csv"), np.column_stack([div, lags]),
               delimiter=",", header="div_edge_s,lag_s", comments="")
    # The linear model's close from the same start, on the settled values, for the plot.
    tm = t_start + np.linspace(0.0, t[-1] - t_start, 2000)
    mv, me = loop_linear.close_response(loop_linear.TYPICAL, err_start, tm - t_start, preset_v)
    np.savetxt(os.path.join(a.dir, "loop_model.csv"),
               np.column_stack([tm, vctl_settled + mv, lag_lock + me]),
               delimiter=",", header="time_s,vctl_v,lag_s", comments="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
