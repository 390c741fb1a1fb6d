"""Figures of the vco bench from the tables that benches/vco.sp writes in its run folder.

Reads $SIGNOFF_DIR/vco_tune.txt (band, vctl_v, f_hz, vdiff_pk_v, vcm_v, vpk_v; one line per band
and vctl step, a header line first), $SIGNOFF_DIR/vco_point.txt ("name = value" lines measured
at band 8, vctl 0.9 V), and $SIGNOFF_DIR/vco_hold.txt with the raw files it names (time, vd =
outp - outn, i(vm) = the current into the vctl pin, v(vctl)). Prints "name = number":

  fmin_ghz         lowest frequency that some band reaches with vctl anywhere in 0.5..1.3 V
  fmax_ghz         highest such frequency
  overlap_min_mhz  smallest overlap of two adjacent bands, each tuned over 0.5..1.3 V (a gap < 0)
  kvco_min_mhz_v   smallest local gain (f difference over vctl difference between neighbouring
  kvco_max_mhz_v   steps inside 0.5..1.3 V), and the largest, over all bands; signed
  fmax_vdd_ghz     band 15 with vctl at vdd (the logic's clock limit is read at the fast corner)
  vdiff_min_v      smallest differential peak swing over all bands and steps
  tank_peak_v      highest single-ended tank voltage over all bands and steps
  and the point figures: power_mw, swing_pk_v, vdiff_pk_v, vcm_v, startup_ns, buf_power_mw,
  buf_rise_ps, buf_fall_ps, buf_duty_pct
  vctl_leak_na     largest magnitude of the DC current into the vctl pin over the leak holds
                   that vco_hold.txt lists (the deck's: bands 15 and 0 at 0.5 and 1.3 V), nA
  vctl_load_0v5_pf, vctl_load_0v9_pf, vctl_load_1v3_pf
                   load capacitance on vctl with the VCO oscillating (band 8): charge of a
                   20 mV step from the nominal vctl over the step, pF

A hold's DC current is the charge that i(vm) delivers between two rising zero crossings of vd
that are an even number of periods apart (div2 loads outp with a pattern at f0 / 2), over the
time between them. The charge is the trapezoid sum of i(vm) at the simulator's own points, which
trap integration keeps consistent with the device charges; at a crossing it is interpolated by the
cubic through the four nearest charges (a straight line between two charges errs by tens of aC
there, tens of nA over an 8 ns hold, where i(vm) swings by milliamperes).

It copies the tuning table to $SIGNOFF_DIR/vco_table.csv (comma separated, same columns) for the
loop model. A missing, short or garbled table, a step with no oscillation, a missing point
figure, a missing or garbled hold line or raw file, or a hold with fewer than MIN_PERIODS whole
periods ends it with a message and exit status 1: no figure is printed from a partial table.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw, vector  # noqa: E402

BANDS = 16
VLO, VHI = 0.5, 1.3
VTOL = 0.02          # vctl is read back from the run; the source sits on the nominal step
COLUMNS = ["band", "vctl_v", "f_hz", "vdiff_pk_v", "vcm_v", "vpk_v"]
MIN_PERIODS = 8      # whole periods a hold window must hold (an 8 ns hold holds 17 to 22)
VREAD = 2e-9         # vctl is read back over the last 2 ns before a step and before a cap window's end
CAP_LEVELS = {0.5: "vctl_load_0v5_pf", 0.9: "vctl_load_0v9_pf", 1.3: "vctl_load_1v3_pf"}
POINT_NAMES = ["power_mw", "swing_pk_v", "vdiff_pk_v", "vcm_v", "startup_ns", "buf_power_mw",
               "buf_rise_ps", "buf_fall_ps", "buf_duty_pct"]


class TableError(Exception):
    """The bench's output is missing or cannot be trusted."""


def parse_tune(text):
    """Rows of the tuning table as tuples of floats (band as int); raises TableError."""
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise TableError("tuning table is empty")
    if lines[0].split()[0] != "band":
        raise TableError("tuning table has no header line")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(COLUMNS):
            raise TableError("line %d: %d columns, expected %d: %r" % (n, len(parts), len(COLUMNS), ln))
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise TableError("line %d: not a number: %r" % (n, ln))
        band = vals[0]
        if band != int(band) or not 0 <= band < BANDS:
            raise TableError("line %d: band %r out of 0..%d" % (n, parts[0], BANDS - 1))
        if not all(math.isfinite(v) for v in vals):
            raise TableError("line %d: band %d at vctl %.3f V: no oscillation measured"
                             % (n, int(band), vals[1]))
        if vals[2] <= 0:
            raise TableError("line %d: frequency %r is not positive" % (n, parts[2]))
        rows.append((int(band),) + tuple(vals[1:]))
    return rows


def parse_point(text):
    """name = value pairs; '#' lines are comments. Raises TableError on a garbled line."""
    out = {}
    for n, ln in enumerate(text.splitlines(), start=1):
        ln = ln.strip()
        if not ln or ln.startswith("#"):
            continue
        if "=" not in ln:
            raise TableError("point file line %d is not 'name = value': %r" % (n, ln))
        name, val = (s.strip() for s in ln.split("=", 1))
        try:
            out[name] = float(val)
        except ValueError:
            raise TableError("point file line %d: not a number: %r" % (n, ln))
    return out


def band_curves(rows):
    """{band: [(vctl, f_hz), ...] sorted by vctl}, checked for every band and the 0.5..1.3 V span."""
    curves = {}
    for r in rows:
        curves.setdefault(r[0], []).append((r[1], r[2]))
    missing = [b for b in range(BANDS) if b not in curves]
    if missing:
        raise TableError("bands missing from the table: %s" % missing)
    for b, pts in curves.items():
        pts.sort()
        inside = [v for v, _ in pts if VLO - VTOL <= v <= VHI + VTOL]
        if len(inside) < 2 or min(inside) > VLO + VTOL or max(inside) < VHI - VTOL:
            raise TableError("band %d does not span vctl %.1f..%.1f V: %s" % (b, VLO, VHI, inside))
    return curves


def figures(rows, point):
    """All printed figures, from parsed rows and point values."""
    curves = band_curves(rows)
    lo, hi, kv = {}, {}, []
    for b, pts in curves.items():
        inside = [(v, f) for v, f in pts if VLO - VTOL <= v <= VHI + VTOL]
        fs = [f for _, f in inside]
        lo[b], hi[b] = min(fs), max(fs)
        for (v1, f1), (v2, f2) in zip(inside, inside[1:]):
            if v2 - v1 < 1e-6:
                raise TableError("band %d: two steps at the same vctl %.3f V" % (b, v1))
            kv.append((f2 - f1) / (v2 - v1))
    overlaps = [min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1]) for b in range(BANDS - 1)]
    top = curves[BANDS - 1][-1]
    if top[0] <= VHI + VTOL:
        raise TableError("band %d has no step above %.1f V (vctl at vdd)" % (BANDS - 1, VHI))
    for name in POINT_NAMES:
        if name not in point:
            raise TableError("point figure %s missing" % name)
        if point[name] == -1:
            raise TableError("point figure %s: its measurement failed" % name)
    out = {
        "fmin_ghz": min(lo.values()) / 1e9,
        "fmax_ghz": max(hi.values()) / 1e9,
        "overlap_min_mhz": min(overlaps) / 1e6,
        "kvco_min_mhz_v": min(kv) / 1e6,
        "kvco_max_mhz_v": max(kv) / 1e6,
        "fmax_vdd_ghz": top[1] / 1e9,
        "vdiff_min_v": min(r[3] for r in rows),
        "tank_peak_v": max(r[5] for r in rows),
    }
    for name in POINT_NAMES:
        out[name] = point[name]
    return out


# ---- the hold windows: DC current into vctl and its load capacitance ----

def parse_hold(text):
    """Lines of vco_hold.txt as dicts; raises TableError on a garbled or missing part."""
    holds = []
    for n, ln in enumerate(text.splitlines(), start=1):
        ln = ln.strip()
        if not ln or ln.startswith("#"):
            continue
        parts = ln.split()
        kind = parts[0]
        want = {"leak": 6, "cap": 8}.get(kind)
        if want is None or len(parts) != want:
            raise TableError("hold line %d is not 'leak RAW BAND V FROM TO' or 'cap RAW BAND V FROM TO "
                             "STEP END': %r" % (n, ln))
        try:
            band = int(parts[2])
            nums = [float(p) for p in parts[3:]]
        except ValueError:
            raise TableError("hold line %d: not a number: %r" % (n, ln))
        if not all(math.isfinite(x) for x in nums):
            raise TableError("hold line %d: not a finite number: %r" % (n, ln))
        h = {"kind": kind, "raw": parts[1], "band": band, "vnom": nums[0], "t_from": nums[1],
             "t_to": nums[2]}
        if not h["t_from"] < h["t_to"]:
            raise TableError("hold line %d: window ends before it starts: %r" % (n, ln))
        if kind == "cap":
            h["t_step"], h["t_end"] = nums[3], nums[4]
            if not h["t_to"] <= h["t_step"] < h["t_end"]:
                raise TableError("hold line %d: step must follow the window and precede the end: %r"
                                 % (n, ln))
        holds.append(h)
    if not any(h["kind"] == "leak" for h in holds):
        raise TableError("no leak hold in vco_hold.txt")
    caps = sorted(h["vnom"] for h in holds if h["kind"] == "cap")
    for v in CAP_LEVELS:
        if not any(abs(c - v) < 1e-6 for c in caps):
            raise TableError("no cap hold at vctl %.1f V in vco_hold.txt" % v)
    return holds


def rising_crossings(t, v):
    """Times where v crosses 0 upwards, linearly interpolated."""
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def charge(t, i):
    """Charge delivered by i since t[0] at each point (trapezoid sum)."""
    return np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])


def charge_at(t, q, tc):
    """Charge at times tc: the cubic through the four charges around each time. The charges at
    the simulator's points are smooth (they are the devices' charges); the current samples are
    not (trap's recursion leaves an alternating ripple in them), so only charges are used."""
    tc = np.atleast_1d(np.asarray(tc, dtype=float))
    k = np.clip(np.searchsorted(t, tc, side="right") - 2, 0, len(t) - 4)
    out = np.zeros_like(tc)
    for a in range(4):
        term = q[k + a].copy()
        for b in range(4):
            if b != a:
                term *= (tc - t[k + b]) / (t[k + a] - t[k + b])
        out += term
    return out


def even_span(z, t_from, t_to, what):
    """First and last rising crossing in (t_from, t_to) an even number of periods apart."""
    w = z[(z > t_from) & (z < t_to)]
    n = len(w) - 1
    n -= n % 2
    if n < MIN_PERIODS:
        raise TableError("%s: %d whole periods in %.2f..%.2f ns, %d needed"
                         % (what, max(n, 0), t_from * 1e9, t_to * 1e9, MIN_PERIODS))
    return w[0], w[n]


def window_current(wave, t_from, t_to, what):
    """Mean current (A) over whole even periods inside the window."""
    t, q, z = wave["t"], wave["q"], wave["z"]
    a, b = even_span(z, t_from, t_to, what)
    qa, qb = charge_at(t, q, [a, b])
    return (qb - qa) / (b - a)


def mean_between(t, v, a, b):
    """Time-weighted mean of v over [a, b]."""
    m = (t >= a) & (t <= b)
    if m.sum() < 2:
        raise TableError("fewer than two points in %.2f..%.2f ns" % (a * 1e9, b * 1e9))
    return np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0])


def step_capacitance(wave, h, what):
    """Charge of the cap hold's step over the step in vctl (F), less the current before the step."""
    t, q, z, v = wave["t"], wave["q"], wave["z"], wave["v"]
    base = window_current(wave, h["t_from"], h["t_to"], what)
    before = z[(z > h["t_from"]) & (z < h["t_step"])]
    if len(before) == 0:
        raise TableError("%s: no crossing before the step" % what)
    za = before[-1]
    after = z[(z > h["t_step"]) & (z < h["t_end"])]
    if len(after) < MIN_PERIODS:
        raise TableError("%s: %d periods after the step, %d needed" % (what, len(after), MIN_PERIODS))
    n_after = len(after) if len(after) % 2 == 0 else len(after) - 1
    zb = after[n_after - 1]
    qa, qb = charge_at(t, q, [za, zb])
    dq = qb - qa - base * (zb - za)
    dv = (mean_between(t, v, h["t_end"] - VREAD, h["t_end"])
          - mean_between(t, v, h["t_step"] - VREAD, h["t_step"]))
    if abs(dv) < 1e-3:
        raise TableError("%s: vctl moved %.2g V over the step" % (what, dv))
    return dq / dv


def load_wave(path):
    """The hold vectors of one raw file."""
    try:
        vec = read_raw(path)
        t = vector(vec, "time")
        i = vector(vec, "i(vm)")
        vd = vector(vec, "vd")
        v = vector(vec, "vctl")
    except RawError as e:
        raise TableError("%s: %s" % (os.path.basename(path), e))
    if len(t) < 3 or np.any(np.diff(t) <= 0):
        raise TableError("%s: time is not increasing" % os.path.basename(path))
    return {"t": t, "q": charge(t, i), "z": rising_crossings(t, vd), "v": v}


def hold_figures(holds, run_dir):
    """vctl_leak_na and the three load capacitances from the holds."""
    waves = {}
    leaks = []
    caps = {}
    for h in holds:
        if h["raw"] not in waves:
            waves[h["raw"]] = load_wave(os.path.join(run_dir, h["raw"]))
        wave = waves[h["raw"]]
        what = "%s hold, band %d, vctl %.2f V" % (h["kind"], h["band"], h["vnom"])
        if h["kind"] == "leak":
            leaks.append(window_current(wave, h["t_from"], h["t_to"], what))
        else:
            for v, name in CAP_LEVELS.items():
                if abs(h["vnom"] - v) < 1e-6:
                    caps[name] = step_capacitance(wave, h, what)
    out = {"vctl_leak_na": max(abs(x) for x in leaks) * 1e9}
    for name in CAP_LEVELS.values():
        out[name] = caps[name] * 1e12
    return out


def write_csv(rows, path):
    with open(path, "w") as fh:
        fh.write(",".join(COLUMNS) + "\n")
        for r in rows:
            fh.write("%d,%.4f,%.6e,%.4f,%.4f,%.4f\n" % r)


def main(argv):
    run_dir = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not run_dir:
        print("vco_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        try:
            with open(os.path.join(run_dir, "vco_tune.txt")) as fh:
                rows = parse_tune(fh.read())
            with open(os.path.join(run_dir, "vco_point.txt")) as fh:
                point = parse_point(fh.read())
            with open(os.path.join(run_dir, "vco_hold.txt")) as fh:
                holds = parse_hold(fh.read())
        except OSError as e:
            raise TableError("cannot read the bench output: %s" % e)
        figs = figures(rows, point)
        figs.update(hold_figures(holds, run_dir))
    except TableError as e:
        print("vco_post: %s" % e, file=sys.stderr)
        return 1
    write_csv(rows, os.path.join(run_dir, "vco_table.csv"))
    for name, val in figs.items():
        print("%s = %.6g" % (name, val))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
