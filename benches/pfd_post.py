#!/usr/bin/env python3
"""Figures of the pfd bench, from the files that benches/pfd.sp writes in $SIGNOFF_DIR.

Prints, as "name = number":
  reset_ps      the reset pulse: the narrower of up and dn at zero phase error (the smallest over cycles)
  min_pulse_ps  the narrowest up or dn pulse at any phase error of the sweep (what the pump's switches see)
  linearity_ps  worst deviation of (up width - dn width) from a line through zero, |phase| <= 1 ns
  pfd_gain      slope of that line (1 for an ideal detector)
  skew_ps       worst time between an output's edge and its complement's (up/upb, dn/dnb)
  rst_ok        1 when rst_n = 0 clears a set up and holds up and dn low with both inputs running
  freq_ok       1 when up dominates with ref faster than div and dn dominates with div faster
  power_mw      mean power of the PFD's supply over the whole reference cycles at zero phase error
  fc_khz        open-loop unity-gain frequency with lf's simulated transimpedance
  pm_deg        phase margin there
With --no-filter (benches/pfd_drawn.sp: the drawn PFD alone, no loop filter in the deck) the last two are
not printed and lf_ac.txt is not read.
Phase is t(div edge) - t(ref edge) at the PFD's inputs: positive when div lags, which must widen up.
"""
import math
import os
import sys

import numpy as np

# Loop constants at which lf was designed: pump current, VCO gain, total division ratio
ICP_A = 100e-6
KVCO_HZ_PER_V = 60e6
N_DIV = 24

LIN_SPAN_S = 1e-9  # linearity is judged over |phase| <= 1 ns
ZERO_PHASE_S = 5e-12  # a cycle within 5 ps of zero counts as zero phase error

COLUMNS = ["time", "v(ref)", "v(div)", "v(rst_n)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(vpfd)"]


class BenchError(Exception):
    """The bench's output is missing or not what the deck writes."""


def read_runs(path):
    """Runs of a wrdata file with vector names: a list of dicts column -> array, one per header."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    runs, names, rows = [], None, []

    def close():
        if names is not None:
            if len(rows) < 10:
                raise BenchError(f"{path}: a run with {len(rows)} rows")
            a = np.array(rows, dtype=float)
            runs.append({n: a[:, i] for i, n in enumerate(names)})

    with open(path) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            if words[0] == "time":
                close()
                names, rows = words, []
                continue
            if names is None:
                raise BenchError(f"{path}: data before a header")
            try:
                values = [float(w) for w in words]
            except ValueError:
                raise BenchError(f"{path}: garbled line: {line.strip()[:60]}")
            if not all(math.isfinite(v) for v in values):
                raise BenchError(f"{path}: not a number: {line.strip()[:60]}")
            if len(values) != len(names):
                raise BenchError(f"{path}: {len(values)} values under {len(names)} names")
            rows.append(values)
    close()
    if not runs:
        raise BenchError(f"{path}: no data")
    for r in runs:
        if "time" in r and np.any(np.diff(r["time"]) <= 0):
            raise BenchError(f"{path}: time does not increase")
    return runs


def check_transient(run, path):
    missing = [c for c in COLUMNS if c not in run]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a >= 0) & (b < 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (level - v[idx]) / (v[idx + 1] - v[idx])


def time_above(t, v, level, t0, t1):
    """Time that v spends above level in [t0, t1], crossings interpolated."""
    m = (t >= t0) & (t <= t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[m], [np.interp(t1, t, v)]))
    total = 0.0
    for i in range(len(tt) - 1):
        a, b, dt = vv[i] - level, vv[i + 1] - level, tt[i + 1] - tt[i]
        if a >= 0 and b >= 0:
            total += dt
        elif a >= 0 > b:
            total += dt * a / (a - b)
        elif b >= 0 > a:
            total += dt * b / (b - a)
    return total


def phase_cycles(run, vdd):
    """Cycles of one run with rst_n high: (phase, up width, dn width, window start, window end)."""
    t = run["time"]
    h = vdd / 2
    ref_edges = crossings(t, run["v(ref)"], h, True)
    div_edges = crossings(t, run["v(div)"], h, True)
    if len(ref_edges) < 2 or len(div_edges) < 1:
        return []
    period = float(np.median(np.diff(ref_edges)))
    cycles = []
    for tr in ref_edges:
        td = div_edges[np.argmin(np.abs(div_edges - tr))]
        if abs(td - tr) >= period / 4:
            continue
        mid = (tr + td) / 2
        t0, t1 = mid - period / 2, mid + period / 2
        if t0 < t[0] or t1 > t[-1]:
            continue
        m = (t >= t0) & (t <= t1)
        if np.min(run["v(rst_n)"][m]) < h:
            continue
        up = time_above(t, run["v(up)"], h, t0, t1)
        dn = time_above(t, run["v(dn)"], h, t0, t1)
        cycles.append((td - tr, up, dn, t0, t1))
    return cycles


def reset_width(cycles):
    zero = [min(up, dn) for ph, up, dn, *_ in cycles if abs(ph) <= ZERO_PHASE_S]
    if not zero:
        raise BenchError("no cycle at zero phase error")
    return min(zero)


def linearity(cycles):
    """(worst deviation, slope) of up - dn against phase over |phase| <= LIN_SPAN_S, line through 0."""
    pts = [(ph, up - dn) for ph, up, dn, *_ in cycles if abs(ph) <= LIN_SPAN_S * 1.005]
    phases = np.array([p for p, _ in pts])
    diffs = np.array([d for _, d in pts])
    if len(pts) < 3 or np.max(phases) <= 0 or np.min(phases) >= 0:
        raise BenchError("linearity needs phases of both signs within 1 ns")
    gain = float(np.dot(phases, diffs) / np.dot(phases, phases))
    return float(np.max(np.abs(diffs - gain * phases))), gain


def skew(runs, vdd):
    """Worst |t(complement's edge) - t(edge)| over up/upb and dn/dnb, both directions."""
    h, worst, seen = vdd / 2, 0.0, 0
    for run in runs:
        t = run["time"]
        for o, ob in (("v(up)", "v(upb)"), ("v(dn)", "v(dnb)")):
            for rising in (True, False):
                e = crossings(t, run[o], h, rising)
                eb = crossings(t, run[ob], h, not rising)
                for te in e:
                    if len(eb) == 0:
                        raise BenchError(f"{ob} never switches")
                    worst = max(worst, float(np.min(np.abs(eb - te))))
                    seen += 1
    if not seen:
        raise BenchError("no output edge")
    return worst


def reset_ok(run, vdd):
    """1 when up, set before rst_n falls, falls and stays low with dn while ref and div run."""
    t, h = run["time"], vdd / 2
    falls = crossings(t, run["v(rst_n)"], h, False)
    if len(falls) == 0:
        raise BenchError("pfd_rst: rst_n never falls")
    tf = falls[-1]
    after = t > tf + 1e-9
    if not np.any(after) or np.max(run["v(rst_n)"][t > tf]) > h:
        raise BenchError("pfd_rst: rst_n does not stay low")
    for name in ("v(ref)", "v(div)"):
        if len(crossings(t[after], run[name][after], h, True)) < 1:
            raise BenchError(f"pfd_rst: {name} has no rising edge while rst_n is low")
    before = (t > tf - 5e-9) & (t < tf)
    if not np.any(before):
        raise BenchError("pfd_rst: no time before rst_n falls")
    set_before = np.max(run["v(up)"][before]) > 0.9 * vdd
    held = max(np.max(run["v(up)"][after]), np.max(run["v(dn)"][after])) < 0.1 * vdd
    return 1 if (set_before and held) else 0


def duty(run, name, vdd, t0):
    t = run["time"]
    return time_above(t, run[name], vdd / 2, t0, t[-1]) / (t[-1] - t0)


def periods(run, vdd):
    t = run["time"]
    r = crossings(t, run["v(ref)"], vdd / 2, True)
    d = crossings(t, run["v(div)"], vdd / 2, True)
    if len(r) < 3 or len(d) < 3:
        raise BenchError("frequency run: too few edges")
    return float(np.median(np.diff(r))), float(np.median(np.diff(d)))


def frequency_ok(fup, fdn, vdd):
    """1 when up's duty exceeds dn's by 20 points with ref faster, and the reverse with div faster."""
    ok = True
    for run, ref_faster in ((fup, True), (fdn, False)):
        pr, pd = periods(run, vdd)
        if (pr < pd) != ref_faster:
            raise BenchError("frequency run: ref and div periods are not as the deck sets them")
        t0 = run["time"][0] + 5e-9
        margin = duty(run, "v(up)", vdd, t0) - duty(run, "v(dn)", vdd, t0)
        ok = ok and (margin > 0.2 if ref_faster else margin < -0.2)
    return 1 if ok else 0


def power_mw(run, cycles, vdd):
    """Mean PFD supply power over the windows of the zero-phase cycles (whole reference periods)."""
    energy, span = 0.0, 0.0
    for ph, up, dn, t0, t1 in cycles:
        if abs(ph) > ZERO_PHASE_S:
            continue
        m = (run["time"] >= t0) & (run["time"] <= t1)
        t, i = run["time"][m], run["i(vpfd)"][m]
        energy += -vdd * float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))
        span += t[-1] - t[0]
    if span <= 0:
        raise BenchError("no zero-phase cycle to take the power over")
    if energy <= 0:
        raise BenchError("the PFD's supply delivers no power")
    return energy / span * 1e3


def loop_figures(freq, z):
    """(fc, phase margin) of G = Icp Kvco Z / (N s), Z the filter's transimpedance."""
    s = 2j * np.pi * freq
    g = ICP_A * KVCO_HZ_PER_V * z / (N_DIV * s)
    mag = np.abs(g)
    below = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(below) == 0:
        raise BenchError("lf_ac: the open-loop gain does not cross unity in the swept band")
    k = below[0]
    x = (0 - math.log(mag[k])) / (math.log(mag[k + 1]) - math.log(mag[k]))
    fc = math.exp(math.log(freq[k]) + x * (math.log(freq[k + 1]) - math.log(freq[k])))
    ph = np.unwrap(np.angle(g))
    return fc, 180.0 + math.degrees(ph[k] + x * (ph[k + 1] - ph[k]))


def read_ac(path):
    """Frequency and complex v(vctl) from the AC wrdata file."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as f:
        names = f.readline().split()
    if names != ["frequency", "v(vctl)", "v(vctl)"]:
        raise BenchError(f"{path}: expected frequency and the real and imaginary v(vctl)")
    try:
        a = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise BenchError(f"{path}: garbled: {e}")
    if a.shape[0] < 10 or a.shape[1] != 3:
        raise BenchError(f"{path}: {a.shape[0]} rows of {a.shape[1]} columns")
    freq, z = a[:, 0], a[:, 1] + 1j * a[:, 2]
    if np.any(np.diff(freq) <= 0) or np.any(freq <= 0):
        raise BenchError(f"{path}: frequencies do not increase")
    return freq, z


def figures(folder, vdd, with_filter=True):
    runs = read_runs(os.path.join(folder, "pfd_phase.txt"))
    for r in runs:
        check_transient(r, "pfd_phase.txt")
    cycles = []
    for r in runs:
        c = phase_cycles(r, vdd)
        if not c:
            raise BenchError("pfd_phase.txt: a run with no usable cycle")
        cycles.extend((r, x) for x in c)
    plain = [x for _, x in cycles]
    out = {}
    out["reset_ps"] = reset_width(plain) * 1e12
    out["min_pulse_ps"] = min(min(up, dn) for _, up, dn, *_ in plain) * 1e12
    lin, gain = linearity(plain)
    out["linearity_ps"] = lin * 1e12
    out["pfd_gain"] = gain
    out["skew_ps"] = skew(runs, vdd) * 1e12
    rst = read_runs(os.path.join(folder, "pfd_rst.txt"))[0]
    check_transient(rst, "pfd_rst.txt")
    out["rst_ok"] = reset_ok(rst, vdd)
    fup = read_runs(os.path.join(folder, "pfd_fup.txt"))[0]
    fdn = read_runs(os.path.join(folder, "pfd_fdn.txt"))[0]
    check_transient(fup, "pfd_fup.txt")
    check_transient(fdn, "pfd_fdn.txt")
    out["freq_ok"] = frequency_ok(fup, fdn, vdd)
    energy_mw_s, span = 0.0, 0.0
    for r in runs:
        zc = [x for rr, x in cycles if rr is r and abs(x[0]) <= ZERO_PHASE_S]
        if zc:
            w = sum(x[4] - x[3] for x in zc)
            energy_mw_s += power_mw(r, zc, vdd) * w
            span += w
    if span <= 0:
        raise BenchError("pfd_phase.txt: no cycle at zero phase error")
    out["power_mw"] = energy_mw_s / span
    if with_filter:
        fc, pm = loop_figures(*read_ac(os.path.join(folder, "lf_ac.txt")))
        out["fc_khz"] = fc / 1e3
        out["pm_deg"] = pm
    return out


def main(argv):
    args = argv[1:]
    if args not in ([], ["--no-filter"]):
        sys.exit("usage: pfd_post.py [--no-filter]")
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd_text:
        sys.exit("pfd_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        vdd = float(vdd_text)
        out = figures(folder, vdd, with_filter=not args)
    except (BenchError, ValueError) as e:
        sys.exit(f"pfd_post: {e}")
    bad = [name for name, value in out.items() if not math.isfinite(value)]
    if bad:
        sys.exit(f"pfd_post: no finite value for {', '.join(bad)}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
