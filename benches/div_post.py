#!/usr/bin/env python3
"""Figures of the div bench (benches/div.sp): div2 and mmd from a VCO-like source.

Reads the files that the deck wrote with wrdata in $SIGNOFF_DIR (or the folder given as the first
argument): one per input frequency, columns time, v(vd2), v(src), v(outn), v(div), v(p0..p2),
v(rst_n), v(xmmd.pc). Edges are crossings of half the supply, interpolated linearly.

For every divided period (from one rising edge of div to the next) the VCO cycles are counted and
compared with twice the modulus that was sent: 8 + p, p read on the pins 0.1 ns before the edge
that starts the period (the contract: p set after div edge k takes effect from edge k+1, so the
value standing at edge k+1 is the one sent for that period). count_errors_mNN counts the wrong
periods of the required runs whose sent modulus is NN (8 to 15); count_errors adds to their sum
the periods that a run lacks. mmd takes rst_n on a falling ck2 edge
(F0), passes it to its reset flip-flop on the next rising one, and times div's rising edge on a falling
one; the delay and the latency (from the falling edge that takes rst_n) are measured on those edges.

The second run (div_ftop.txt) is at 1.2 x the top band's frequency at the corner; the deck writes
that input frequency as "fin_top_ghz = X" in div_fin.txt, and a missing or garbled div_fin.txt, or
a source that is not at that frequency, ends the script with an error.

Run 4 (div_sb.txt, div_sb_nodes.txt) holds a standby: rst_n falls, div2 stops the clocks, restarts
them, rst_n rises again. While the clocks are stopped every node of mmd listed in div_sb_nodes.txt
(each one that drives a gate, and div) must sit at a rail; div must stay low from the reset on; the
periods after the wake are counted as above. Prints "name = number" lines; exits non-zero when a
file is missing or garbled.
"""
import os
import sys

import numpy as np

# (file, nominal input frequency in GHz, least number of periods the run must show, required):
# 2.4 GHz is the band; div_ftop.txt runs at 1.2 x the top band's frequency at the corner, which
# the deck writes as "fin_top_ghz = X" in div_fin.txt (None here: read from that file); 4.0 GHz
# only shows the margin and counts toward fmax alone.
RUNS = [("div_f24.txt", 2.4, 35, True), ("div_ftop.txt", None, 2, True),
        ("div_f40.txt", 4.0, 2, False)]
FIN_FILE = "div_fin.txt"
FIN_RANGE = (2.5, 4.0)        # a top-band run outside this is a garbled div_fin.txt
COLUMNS = ["v(vd2)", "v(src)", "v(outn)", "v(div)", "v(p0)", "v(p1)", "v(p2)", "v(rst_n)",
           "v(xmmd.pc)"]
P_SAMPLE_BEFORE = 0.1e-9      # p is read this long before the edge that starts a period
CK2_SKIP = 2e-9               # div2 is judged after this start-up time
SB_FILE, SB_NODES = "div_sb.txt", "div_sb_nodes.txt"
SB_NODE_COUNT = 40            # mmd's nodes that drive a gate (39) and div
SB_SETTLE = 2e-9              # the stopped clocks are judged from this long after ck2's last edge
SB_END = 0.5e-9               # ... to this long before the first edge after the restart
SB_MIN_STOP = 5e-9            # a stop shorter than this is no standby
SB_WAKE_PERIODS = 2           # periods that must follow the wake


class BenchError(Exception):
    """The deck's output cannot be measured."""


def load(path, required=COLUMNS):
    """Read a wrdata file (single scale, names in the first line) into a dict of arrays."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    with open(path) as f:
        header = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise BenchError(f"{path}: not numeric ({e})")
    if not header or header[0] != "time":
        raise BenchError(f"{path}: first line is not a header starting with time")
    if data.shape[1] != len(header):
        raise BenchError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    if data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: too few rows or values not finite")
    cols = {name.lower(): data[:, i] for i, name in enumerate(header)}
    for c in ["time"] + list(required):
        if c not in cols:
            raise BenchError(f"{path}: no column {c}")
    if np.any(np.diff(cols["time"]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return cols


def rising(t, v, th):
    """Times at which v crosses th going up."""
    i = np.where((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def falling(t, v, th):
    """Times at which v crosses th going down."""
    return rising(t, -v, -th)


def last_before(times, x):
    """The last of the sorted times that is <= x, or None."""
    j = np.searchsorted(times, x, side="right") - 1
    return times[j] if j >= 0 else None


def count_periods(t, cols, div, tvco, th, vdd):
    """Each period between consecutive div edges against the modulus read on the p pins."""
    periods = []
    for k in range(len(div) - 1):
        ts = div[k] - P_SAMPLE_BEFORE
        bits = []
        for b in ("v(p0)", "v(p1)", "v(p2)"):
            v = float(np.interp(ts, t, cols[b]))
            if abs(v - th) < 0.3 * vdd:
                raise BenchError(f"p pin {b} at {v:.2f} V, mid-swing, at {ts * 1e9:.2f} ns")
            bits.append(1 if v > th else 0)
        modulus = 8 + bits[0] + 2 * bits[1] + 4 * bits[2]
        span = (div[k + 1] - div[k]) / tvco
        count = int(np.rint(span))
        on_grid = abs(span - count) < 0.25
        periods.append({"start": div[k], "modulus": modulus, "count": count,
                        "ok": on_grid and count == 2 * modulus})
    return periods


def latency(ck2r, ck2f, t_rel, first_div, tvco):
    """ck2 periods from the falling ck2 edge that takes rst_n (mmd's F0) to the falling one timing div,
    and the time from rst_n's release to that taking edge. ck2r is kept in the signature for the
    callers; only falling edges take and time."""
    take = ck2f[ck2f > t_rel]
    times = last_before(ck2f, first_div)
    if len(take) == 0 or times is None or times < take[0]:
        raise BenchError("no ck2 edge between rst_n's release and div's first edge")
    return round(2 * (times - take[0]) / (2 * tvco)) / 2, take[0] - t_rel


def analyse(cols, nominal_ghz, min_periods):
    """Measure one run. Returns a dict of results; raises BenchError on unusable data."""
    t = cols["time"]
    vdd = float(np.mean(cols["v(vd2)"]))
    if not 1.5 < vdd < 2.0:
        raise BenchError(f"supply {vdd:.3f} V is not a 1.8 V corner")
    th = vdd / 2
    vco = rising(t, cols["v(src)"], th)
    if len(vco) < 20:
        raise BenchError("the source has fewer than 20 cycles")
    tvco = float(np.median(np.diff(vco)))
    fin = 1.0 / tvco
    if abs(fin / (nominal_ghz * 1e9) - 1) > 0.01:
        raise BenchError(f"source at {fin / 1e9:.3f} GHz, run named {nominal_ghz} GHz")
    rst = rising(t, cols["v(rst_n)"], th)
    if len(rst) != 1:
        raise BenchError(f"rst_n rises {len(rst)} times, the deck releases it once")
    t_rst = rst[0]

    res = {"fin_ghz": fin / 1e9}
    # div2: every ck2 period (outn rising to rising) holds two VCO cycles
    ck2 = rising(t, cols["v(outn)"], th)
    ck2_ok = ck2[ck2 > CK2_SKIP]
    n_ck2 = np.rint(np.diff(ck2_ok) / tvco) if len(ck2_ok) > 1 else np.array([])
    expected_ck2 = int((t[-1] - CK2_SKIP) / (2 * tvco)) - 2
    res["div2_errors"] = int(np.sum(n_ck2 != 2) + max(0, expected_ck2 - len(n_ck2)))

    # div edges after release; each period against the modulus sent
    div = rising(t, cols["v(div)"], th)
    div = div[div > t_rst]
    fall = falling(t, cols["v(div)"], th)
    res["edges"] = len(div)
    periods = count_periods(t, cols, div, tvco, th, vdd)
    res["periods"] = periods
    missing = max(0, min_periods - len(periods))
    res["count_errors"] = sum(not p["ok"] for p in periods) + missing

    # delay from the VCO edge to div's edge: mmd retimes div on ck2's falling edge, so the delay
    # runs from the VCO edge before the falling ck2 edge before div's edge
    ck2f = falling(t, cols["v(outn)"], th)
    delays = []
    for k, te in enumerate(div):
        tc = last_before(ck2f, te)
        tv = last_before(vco, tc) if tc is not None else None
        if tv is None:
            raise BenchError(f"no ck2 or VCO edge before div edge {k}")
        ends = periods[k - 1]["modulus"] if k >= 1 else None
        delays.append((ends, te - tv))
    res["delays"] = delays

    # reset latency: from the falling ck2 edge that takes rst_n (mmd's F0 is clocked on ck2's falling
    # edge) to the falling ck2 edge that times div's first edge, in ck2 periods
    if len(div):
        res["latency_ck2"], margin = latency(ck2, ck2f, t_rst, div[0], tvco)
        res["rst_margin_ps"] = margin * 1e12
    # p capture (pc rising: mmd's p latches close) ahead of the div edge that starts the period
    # it sets
    pc = rising(t, cols["v(xmmd.pc)"], th)
    leads = [te - last_before(pc, te) for te in div[1:] if last_before(pc, te) is not None]
    res["p_lead"] = leads
    # p pin changes after each div edge
    changes = []
    for b in ("v(p0)", "v(p1)", "v(p2)"):
        edges = np.concatenate([rising(t, cols[b], th), falling(t, cols[b], th)])
        for e in edges:
            tk = last_before(div, e)
            if tk is not None:
                changes.append(e - tk)
    res["p_changes"] = changes
    # high time of div, and its low time before each rising edge after the first
    highs = []
    for te in div:
        nxt = fall[fall > te]
        if len(nxt):
            highs.append(nxt[0] - te)
    res["highs"] = highs
    res["lows"] = [te - last_before(fall, te) for te in div[1:]
                   if last_before(fall, te) is not None and last_before(fall, te) > div[0]]
    return res


def standby(cols, nodes):
    """Figures of run 4: nodes at the rails with the clocks stopped in reset, div low, the wake."""
    t = cols["time"]
    vdd = float(np.mean(cols["v(vd2)"]))
    if not 1.5 < vdd < 2.0:
        raise BenchError(f"supply {vdd:.3f} V is not a 1.8 V corner")
    th = vdd / 2
    rise, fall = rising(t, cols["v(rst_n)"], th), falling(t, cols["v(rst_n)"], th)
    if len(rise) != 2 or len(fall) != 1 or not rise[0] < fall[0] < rise[1]:
        raise BenchError("run 4's rst_n must rise, fall and rise again")
    t_as, t_rw = fall[0], rise[1]
    ck2r, ck2f = rising(t, cols["v(outn)"], th), falling(t, cols["v(outn)"], th)
    edges = np.sort(np.concatenate([ck2r, ck2f]))
    inside = edges[(edges > t_as) & (edges < t_rw)]
    bounds = np.concatenate([[t_as], inside, [t_rw]])
    k = int(np.argmax(np.diff(bounds)))
    start, end = bounds[k] + SB_SETTLE, bounds[k + 1] - SB_END
    if bounds[k + 1] - bounds[k] < SB_MIN_STOP or end <= start:
        raise BenchError("the clocks did not stop in run 4's reset")
    tn = nodes["time"]
    if len(tn) != len(t) or not np.allclose(tn, t):
        raise BenchError("run 4's two files have different time points")
    names = [n for n in nodes if n != "time"]
    if len(names) != SB_NODE_COUNT:
        raise BenchError(f"{len(names)} node columns in run 4, not {SB_NODE_COUNT}")
    window = (t >= start) & (t <= end)
    offrail = max(float(np.max(np.minimum(np.abs(nodes[n][window]),
                                          np.abs(nodes[n][window] - vdd)))) for n in names)
    in_reset = (t >= t_as + SB_SETTLE) & (t <= t_rw)
    res = {"offrail": offrail, "stop": bounds[k + 1] - bounds[k],
           "div_max": float(np.max(cols["v(div)"][in_reset]))}
    vco = rising(t, cols["v(src)"], th)
    tvco = float(np.median(np.diff(vco)))
    div = rising(t, cols["v(div)"], th)
    wake = div[div > t_rw]
    if len(wake) < SB_WAKE_PERIODS + 1:
        raise BenchError(f"{max(0, len(wake) - 1)} periods after the wake, not {SB_WAKE_PERIODS}")
    periods = count_periods(t, cols, wake, tvco, th, vdd)
    res["wake_errors"] = sum(not p["ok"] for p in periods)
    res["wake_latency"], _ = latency(ck2r, ck2f, t_rw, wake[0], tvco)
    return res


def spread(delays):
    """Max minus min of the mean delay of each modulus group (edges ending a period of it)."""
    groups = {}
    for m, d in delays:
        if m is not None:
            groups.setdefault(m, []).append(d)
    if len(groups) < 2:
        raise BenchError("fewer than two moduli to compare delays")
    means = {m: float(np.mean(v)) for m, v in groups.items()}
    return max(means.values()) - min(means.values()), means


def read_ftop(folder):
    """The top-band run's nominal frequency (GHz) from the deck's div_fin.txt."""
    path = os.path.join(folder, FIN_FILE)
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    found = None
    with open(path) as f:
        for line in f:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            name, _, val = line.partition("=")
            if name.strip() != "fin_top_ghz":
                continue
            try:
                found = float(val)
            except ValueError:
                raise BenchError(f"{path}: not a number: {line!r}")
    if found is None or not FIN_RANGE[0] <= found <= FIN_RANGE[1]:
        raise BenchError(f"{path}: no fin_top_ghz within {FIN_RANGE[0]}..{FIN_RANGE[1]} GHz")
    return found


def figures(folder):
    """All figures of the bench as an ordered list of (name, value)."""
    ftop = read_ftop(folder)
    runs = sorted(((f, ftop if ghz is None else ghz, n, req) for f, ghz, n, req in RUNS),
                  key=lambda r: r[1])
    results = [(ghz, analyse(load(os.path.join(folder, f)), ghz, n), req)
               for f, ghz, n, req in runs]
    main = [r for ghz, r, _ in results if ghz == 2.4][0]
    required = [r for _, r, req in results if req]
    out = []
    out.append(("count_errors", sum(r["count_errors"] for r in required)))
    out.append(("count_errors_2g4", main["count_errors"]))
    for m in range(8, 16):
        out.append((f"count_errors_m{m:02d}", sum(1 for r in required for p in r["periods"]
                                                  if p["modulus"] == m and not p["ok"])))
    out.append(("periods_checked", sum(len(r["periods"]) for r in required)))
    out.append(("div2_errors", sum(r["div2_errors"] for r in required)))
    fmax = fmax_div2 = 0.0
    for ghz, r, _ in results:         # ascending; the highest that passes with all below it
        if r["count_errors"] or r["div2_errors"]:
            break
        fmax = ghz
    for ghz, r, _ in results:
        if r["div2_errors"]:
            break
        fmax_div2 = ghz
    out.append(("fin_top_ghz", ftop))
    out.append(("fmax_ghz", fmax))
    out.append(("div2_fmax_ghz", fmax_div2))
    sp, means = spread(main["delays"])
    out.append(("delay_spread_ps", sp * 1e12))
    all_d = [d for m, d in main["delays"]]
    out.append(("delay_ps", float(np.mean(all_d)) * 1e12))
    out.append(("delay_pp_ps", (max(all_d) - min(all_d)) * 1e12))
    for m in sorted(means):
        out.append((f"delay_m{m:02d}_ps", means[m] * 1e12))
    if "latency_ck2" not in main:
        raise BenchError("no div edge after release in the 2.4 GHz run")
    out.append(("latency_ck2", main["latency_ck2"]))
    out.append(("rst_margin_ps", main["rst_margin_ps"]))
    if not main["p_lead"] or not main["p_changes"] or not main["highs"] or not main["lows"]:
        raise BenchError("no p capture, p change or div high or low time in the 2.4 GHz run")
    out.append(("p_lead_ns", min(main["p_lead"]) * 1e9))
    out.append(("p_change_min_ns", min(main["p_changes"]) * 1e9))
    out.append(("p_change_max_ns", max(main["p_changes"]) * 1e9))
    out.append(("high_min_ns", min(main["highs"]) * 1e9))
    out.append(("low_min_ns", min(main["lows"]) * 1e9))
    sb = standby(load(os.path.join(folder, SB_FILE)),
                 load(os.path.join(folder, SB_NODES), required=[]))
    out.append(("standby_offrail_mv", sb["offrail"] * 1e3))
    out.append(("standby_stop_ns", sb["stop"] * 1e9))
    out.append(("standby_div_max_mv", sb["div_max"] * 1e3))
    out.append(("wake_count_errors", sb["wake_errors"]))
    out.append(("wake_latency_ck2", sb["wake_latency"]))
    return out


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figs = figures(folder)
    except BenchError as e:
        print(f"div_post: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
