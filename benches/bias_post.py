#!/usr/bin/env python3
"""Figures of the bias bench (benches/bias.sp): the bias cell's start-up and the VCO's swing on it.

Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
  bias_a.raw, bias_b1ns.raw, bias_b20us.raw   the three starts of fixture 1: time, i(vvl) and i(vcl)
        (the supply currents of the VCO's and the pump's reference diodes, negative when they
        deliver), v(vpre), v(xbias.st), v(xbias.nb), v(xbias.pb), v(bias_en), v(vdd1)
  bias_vco.raw   fixture 2: time, vd (outp - outn), v(div), v(vco_en), v(vdd2), v(ib_vco2),
        v(xbiasv.st), v(xbiasv.nb)
Start instants, from the records themselves:
  mode A (bias_a)        the supply is settled from the first point; the start is bias_en's rising
                         crossing of half the supply
  mode B (bias_b*, vco)  the supply starts at 0 V (extrapolated to t = 0 from the first two points:
                         a run with uic writes its first point a time step after 0); the start is
                         the end of its ramp, the first point at SETTLED of its final value
                         (bias_en must then be high)
Each start's figures are means over the READ_SPAN that ends READ_AFTER after its start. The VCO's
differential peak swing is half the span of vd over the SWING_SPAN that ends SWING_AFTER after the
ramp; div_edges_100ns counts div's rising crossings of half the supply over the 100 ns before that.
Prints "name = number" lines: per start (a, b1ns, b20us) ib_vco_*_ua, ib_cp_*_ua, vpre_*_v, st_*_v,
nb_*_v, pb_*_v; the worst over the starts: ib_vco_ua and ib_cp_ua (smallest), st_v (highest: a stuck
start-up holds st high), nb_v (lowest); and vco_swing_v, div_edges_100ns, vco_en_delay_us, st_vco_v,
ib_vco_node_v. Exits non-zero when a file is missing, garbled or too short, or a start is not the
one described above.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rawfile import read_in, vector_or  # noqa: E402

STARTS = [("a", "bias_a.raw", "bias_en"), ("b1ns", "bias_b1ns.raw", "ramp"),
          ("b20us", "bias_b20us.raw", "ramp")]
VCO_FILE = "bias_vco.raw"
READ_AFTER = 7e-6        # the bias cell is read this long after its start
READ_SPAN = 0.1e-6       # ... as the mean over this span
SWING_AFTER = 1.5e-6     # the VCO's swing is read this long after the ramp
SWING_SPAN = 5e-9        # ... over this span (12 cycles at 2.4 GHz)
DIV_SPAN = 100e-9        # div's edges are counted over this span before the swing's read
SETTLED = 0.99999        # a ramp has ended when the supply reaches this share of its final value
OFF_V = 0.01             # a supply at most this high at t = 0 is off
ON_SHARE = 0.99          # mode A's supply must be at least this share of its final value at t = 0
VCO_EN_DELAY = (0.2e-6, 0.4e-6)   # vco_en must rise within this after the ramp


class PostError(Exception):
    """The deck's records cannot be measured."""


def load(folder, name):
    return read_in(folder, name, PostError)


def get(vecs, name):
    return vector_or(vecs, name, PostError)


def rising(t, v, level):
    """Times at which v crosses level going up, interpolated linearly."""
    i = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def mean_over(t, y, t0, t1):
    """Time average of y over [t0, t1] by trapezoids, the ends interpolated."""
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12) or t1 <= t0:
        raise PostError(f"window {t0 * 1e6:.4f} to {t1 * 1e6:.4f} us outside the record "
                        f"(it ends at {t[-1] * 1e6:.4f} us)")
    t1 = min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def supply_at_zero(t, vdd):
    """The supply at t = 0, extrapolated from the first two points (a transient run with uic
    writes its first point one time step after 0)."""
    if t[0] <= 0:
        return float(vdd[0])
    return float(vdd[0] - t[0] * (vdd[1] - vdd[0]) / (t[1] - t[0]))


def ramp_end(t, vdd, what):
    """End of a supply ramp from 0 V: the first point at SETTLED of the final value."""
    v0 = supply_at_zero(t, vdd)
    if abs(v0) > OFF_V:
        raise PostError(f"{what}: the supply is at {v0:.3f} V at t = 0, not off")
    final = float(vdd[-1])
    if final < 1.0:
        raise PostError(f"{what}: the supply ends at {final:.3f} V")
    at = np.where(vdd >= SETTLED * final)[0]
    return float(t[at[0]]), final


def start_of(rec, kind, what):
    """The start instant of one fixture-1 record and its supply."""
    t = get(rec, "time")
    vdd = get(rec, "v(vdd1)")
    en = get(rec, "v(bias_en)")
    if kind == "bias_en":
        final = float(vdd[-1])
        if final < 1.0 or vdd[0] < ON_SHARE * final:
            raise PostError(f"{what}: the supply is not settled at t = 0 ({vdd[0]:.3f} V, "
                            f"{final:.3f} V at the end)")
        if en[0] > 0.5 * final:
            raise PostError(f"{what}: bias_en is high at t = 0")
        up = rising(t, en, 0.5 * final)
        if len(up) == 0:
            raise PostError(f"{what}: bias_en never rises")
        return float(up[0]), final
    t0, final = ramp_end(t, vdd, what)
    if np.interp(t0, t, en) < 0.9 * final:
        raise PostError(f"{what}: bias_en does not follow the supply ({np.interp(t0, t, en):.3f} V "
                        f"at the ramp's end)")
    return t0, final


def start_figures(rec, kind, what):
    """ib_vco, ib_cp (uA) and vpre, st, nb, pb (V) read READ_AFTER after the start."""
    t0, _ = start_of(rec, kind, what)
    t = get(rec, "time")
    a, b = t0 + READ_AFTER - READ_SPAN, t0 + READ_AFTER
    if b > t[-1] * (1 + 1e-12):
        raise PostError(f"{what}: the record ends at {t[-1] * 1e6:.4f} us, before the read at "
                        f"{b * 1e6:.4f} us")
    return {"ib_vco_ua": -mean_over(t, get(rec, "i(vvl)"), a, b) * 1e6,
            "ib_cp_ua": -mean_over(t, get(rec, "i(vcl)"), a, b) * 1e6,
            "vpre_v": mean_over(t, get(rec, "v(vpre)"), a, b),
            "st_v": mean_over(t, get(rec, "v(xbias.st)"), a, b),
            "nb_v": mean_over(t, get(rec, "v(xbias.nb)"), a, b),
            "pb_v": mean_over(t, get(rec, "v(xbias.pb)"), a, b)}


def vco_figures(rec):
    """The VCO's differential peak swing SWING_AFTER after the ramp, and what goes with it."""
    t = get(rec, "time")
    t0, final = ramp_end(t, get(rec, "v(vdd2)"), VCO_FILE)
    en = rising(t, get(rec, "v(vco_en)"), 0.5 * final)
    if len(en) == 0:
        raise PostError(f"{VCO_FILE}: vco_en never rises")
    delay = float(en[0]) - t0
    if not VCO_EN_DELAY[0] <= delay <= VCO_EN_DELAY[1]:
        raise PostError(f"{VCO_FILE}: vco_en rises {delay * 1e6:.3f} us after the ramp")
    tr = t0 + SWING_AFTER
    if tr > t[-1] * (1 + 1e-12):
        raise PostError(f"{VCO_FILE}: the record ends at {t[-1] * 1e6:.4f} us, before the read at "
                        f"{tr * 1e6:.4f} us")
    win = (t >= tr - SWING_SPAN) & (t <= tr)
    if np.count_nonzero(win) < 50:
        raise PostError(f"{VCO_FILE}: {np.count_nonzero(win)} points in the swing's window")
    vd = get(rec, "vd")[win]
    edges = rising(t, get(rec, "v(div)"), 0.5 * final)
    n_div = int(np.count_nonzero((edges > tr - DIV_SPAN) & (edges <= tr)))
    return {"vco_swing_v": 0.5 * float(np.max(vd) - np.min(vd)),
            "div_edges_100ns": n_div,
            "vco_en_delay_us": delay * 1e6,
            "st_vco_v": float(np.interp(tr, t, get(rec, "v(xbiasv.st)"))),
            "ib_vco_node_v": float(np.interp(tr, t, get(rec, "v(ib_vco2)")))}


def analyse(folder):
    out = {}
    per = {}
    for tag, name, kind in STARTS:
        per[tag] = start_figures(load(folder, name), kind, name)
        for k, v in per[tag].items():
            name, unit = k.rsplit("_", 1)
            out[f"{name}_{tag}_{unit}"] = v
    out["ib_vco_ua"] = min(p["ib_vco_ua"] for p in per.values())
    out["ib_cp_ua"] = min(p["ib_cp_ua"] for p in per.values())
    out["st_v"] = max(p["st_v"] for p in per.values())
    out["nb_v"] = min(p["nb_v"] for p in per.values())
    out.update(vco_figures(load(folder, VCO_FILE)))
    return out


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        res = analyse(folder)
    except PostError as e:
        print(f"bias_post: {e}", file=sys.stderr)
        return 1
    for k, v in res.items():
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
