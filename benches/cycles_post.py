#!/usr/bin/env python3
"""Figures of the ten-cycle deck (benches/cycles.sp): the IP on transistors, ten reference cycles in lock.

Reads the six binary records that the deck wrote in $SIGNOFF_DIR (or the folder given as the first
argument):
  cycles_k1.raw, cycles_k2.raw    the PFD held clear, vctl preset below and above the lock voltage:
                                  the VCO's frequency at two vctl gives Kvco and its sign (DR-15)
  cycles_lag.raw, cycles_lead.raw started in lock with the divided edges late (lag) or early (lead)
                                  against the reference by a small offset; the PFD released one
                                  reference cycle before the ten cycles
  cycles_lag_off.raw, cycles_lead_off.raw   the same two runs with the cancellation DAC disabled
                                  (dac_en = 0, the same code sent)

Edges are crossings of half the supply ($SIGNOFF_VDD), VCO cycles rising zero crossings of
outp - outn, interpolated linearly. Prints
  cycles.count_errors   divided periods (every complete one after the divider's release, in all four
                        runs) whose VCO cycle count differs from twice the modulus sent: 8 + p, p read on
                        the pins 0.1 ns before the edge that starts the period (the p contract)
  cycles.correction_fc  the net pump charge over the ten cycles, signed so that a correcting charge is
                        positive: the lag case wants the frequency up, so its charge counts with the sign
                        of the measured Kvco, the lead case's against it; the smaller of the two
  cycles.dac_corr       the Pearson correlation over the ten cycles between each cycle's DAC charge and
                        minus the code sent for it; the worse of the lag and the lead case. A cycle's
                        code is read on the IP's thermometer pins (dr0..dr6, dc0..dc6) DAC_READ_AFTER
                        its divided edge (q = 8 sum(dr) + sum(dc) - 32), and must follow the deck's
                        pattern DAC_CODES; its DAC charge is the filter's charge (R1, R3, C2) from the
                        divided edge over DAC_WINDOW (the pulse, F3 to F7, and 2 ns after it) with the
                        DAC on less the same window's with it off. A DAC that acts a cycle late reads
                        near 0, one of the wrong sign near -1.
and the figures behind them (each case's charge and mean lag, Kvco, the periods counted). The pump's
charge is what leaves the pump's output into the filter: the currents of R1 and R3 (resistor bodies)
and of C2, integrated over ten reference cycles from 2 ns before the first reference edge after the
PFD's first pair (the wire load on cpout, 10 fF, and the resistors' end capacitance are left out: under
1 fC for the tens of mV that cpout moves). The moduli read must follow the deck's pattern; any file missing, cut short or
garbled, any edge missing, exits non-zero.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rawfile import read_in, vector_or  # noqa: E402

P_SAMPLE_BEFORE = 0.1e-9      # p is read this long before the edge that starts a period
TREF = 10e-9                  # reference period
WINDOW_LEAD = 2e-9            # the ten-cycle window opens this long before a reference edge (quiet)
CYCLES = 10
KVCO_WINDOW_START = 32e-9     # the VCO's frequency is taken from here to the record's end (k runs)
# The deck's modulus pattern: the period that starts at divided edge j (j = 1 first after the
# release) holds PATTERN[(j - 1) % 10].
PATTERN = (12, 12, 13, 11, 13, 11, 13, 12, 12, 12)
MIN_PERIODS_K = 3             # a k run must show at least this many complete periods
MIN_PERIODS_CASE = 12         # a lead or lag run: the pair before the ten cycles and the ten
# The DAC's code of each of the ten cycles (divided edges 4 .. 13 of the lag and lead runs), as the
# deck sends it (benches/cycles.sp, qc4 .. qc13).
DAC_CODES = (-2, 4, -3, 23, -18, 24, 16, -1, -24, -21)
DAC_FIRST_EDGE = 4            # the ten cycles start at divided edge 4 (edge 1 first after the release)
DAC_READ_AFTER = 1.2e-9       # the code is settled this long after div's rising edge (the interface)
DAC_WINDOW = 7.5e-9           # a cycle's DAC charge: from its divided edge over this long


class PostError(Exception):
    """The deck's records cannot be measured."""


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (upward, or downward with rising=False), interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not rising:
        v, level = -v, -level
    i = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def vco_frequency(t, vd, t0, t1=None):
    """Mean frequency over the whole VCO cycles between t0 and t1 (rising zero crossings of vd)."""
    z = crossings(t, vd, 0.0)
    z = z[(z >= t0) & (z <= (t[-1] if t1 is None else t1))]
    if len(z) < 11:
        raise PostError(f"only {len(z)} VCO cycles after {t0 * 1e9:.1f} ns")
    return (len(z) - 1) / (z[-1] - z[0])


def kvco(f1, v1, f2, v2):
    """Kvco in Hz/V from the frequencies at two control voltages."""
    if v2 == v1:
        raise PostError("the two k runs have the same vctl")
    return (f2 - f1) / (v2 - v1)


def modulus_at(t, bits, ts, vdd):
    """The modulus 8 + p read on the pins at time ts; a pin mid-swing is an error."""
    p = 0
    for weight, v in zip((1, 2, 4), bits):
        x = float(np.interp(ts, t, v))
        if abs(x - vdd / 2) < 0.3 * vdd:
            raise PostError(f"p pin at {x:.2f} V, mid-swing, at {ts * 1e9:.2f} ns")
        p += weight if x > vdd / 2 else 0
    return 8 + p


# the divided edges' phase on the VCO's cycle must gather this tightly (mean resultant length) for the
# counting windows to be placed between VCO crossings
MIN_PHASE_RESULTANT = 0.8


def window_shift(z, div_edges):
    """The shift that puts the counting windows' ends half a VCO cycle away from the VCO's crossings.

    mmd retimes div on a ck2 edge, so each divided edge sits at a fixed phase r of the VCO's cycle (r in
    [0, 1) from the crossing before it). Where r is near 0 or 1 an edge and a crossing coincide and a
    count between edges gains or loses a cycle on the simulator's step alone. The windows' ends are moved
    by (1/2 - mean r) of a cycle, the mean taken on the circle; both ends of every window move alike, so
    a divider that counts a wrong modulus still shows. Fails when the edges' phases spread (resultant
    under MIN_PHASE_RESULTANT) or no edge lies between two crossings."""
    z = np.asarray(z, dtype=float)
    rs = []
    for a in div_edges:
        k = int(np.searchsorted(z, a))
        if 0 < k < len(z):
            rs.append((a - z[k - 1]) / (z[k] - z[k - 1]))
    if not rs or len(z) < 2:
        raise PostError("no divided edge between two VCO crossings: the counting windows cannot be placed")
    m = np.mean(np.exp(2j * np.pi * np.asarray(rs)))
    if abs(m) < MIN_PHASE_RESULTANT:
        raise PostError(f"the divided edges' phase on the VCO's cycle spreads (resultant {abs(m):.2f}): "
                        "the divider's delay is not fixed")
    r_mean = (np.angle(m) / (2 * np.pi)) % 1.0
    period = float(np.median(np.diff(z)))
    return (0.5 - r_mean) * period


def periods(t, vd, div_edges, bits, vdd):
    """Each complete divided period: its start, the VCO cycles counted in it (between the edges moved by
    window_shift), the modulus sent (read on the pins before the edge itself)."""
    z = crossings(t, vd, 0.0)
    s = window_shift(z, div_edges)
    out = []
    for a, b in zip(div_edges[:-1], div_edges[1:]):
        count = int(np.count_nonzero((z > a + s) & (z <= b + s)))
        out.append({"start": a, "count": count,
                    "modulus": modulus_at(t, bits, a - P_SAMPLE_BEFORE, vdd)})
    return out


def count_errors(plist):
    """Periods whose VCO cycle count differs from twice the modulus sent."""
    return sum(1 for p in plist if p["count"] != 2 * p["modulus"])


def check_pattern(plist):
    """The moduli read, period by period from the divider's first edge, must be the deck's pattern."""
    got = [p["modulus"] for p in plist]
    want = [PATTERN[j % len(PATTERN)] for j in range(len(got))]
    if got != want:
        raise PostError(f"moduli read {got} differ from the pattern {want}: the flip-flops' timing or "
                        "the deck's D sources are wrong")


def integrate(t, y, t0, t1):
    """Integral of y over [t0, t1] (trapezoids, ends interpolated)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise PostError(f"window {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns outside the record "
                        f"({t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns)")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def ten_cycle_window(ref_edges, t_release):
    """The ten reference cycles: from 2 ns before the second reference edge after the PFD's release
    (the first pairs the PFD's first up pulse) to 2 ns before the twelfth."""
    after = np.asarray(ref_edges)[np.asarray(ref_edges) > t_release]
    if len(after) < 2:
        raise PostError("no reference edges after the PFD's release")
    start = after[1] - WINDOW_LEAD
    return start, start + CYCLES * TREF, after[1]


def mean_lag(ref_edges, div_edges, t0, t1):
    """Mean delay of each divided edge behind the last reference edge before it, in [t0, t1]."""
    ref_edges = np.asarray(ref_edges)
    lags = []
    for d in div_edges:
        if t0 <= d <= t1:
            r = ref_edges[ref_edges <= d]
            if len(r) == 0:
                raise PostError("a divided edge with no reference edge before it")
            lags.append(d - r[-1])
    if len(lags) != CYCLES:
        raise PostError(f"{len(lags)} divided edges in the ten-cycle window, {CYCLES} expected")
    return float(np.mean(lags))


def correction(q_lag, q_lead, k):
    """Signed corrections: a late divided edge (lag) wants more frequency, so the lag case's charge
    counts with the sign of Kvco and the lead case's against it. Returns (lag, lead, smaller)."""
    s = float(np.sign(k))
    if s == 0:
        raise PostError("Kvco measured as zero: no sign")
    lag, lead = s * q_lag, -s * q_lead
    return lag, lead, min(lag, lead)


def thermometer_code(t, rows, cols, ts, vdd):
    """The code q = 8 m + l - 32 read on the thermometer pins at ts; a pin mid-swing, or lines that are
    not a thermometer (a 1 above a 0), is an error."""
    def levels(lines):
        bits = []
        for v in lines:
            x = float(np.interp(ts, t, v))
            if abs(x - vdd / 2) < 0.3 * vdd:
                raise PostError(f"DAC thermometer pin at {x:.2f} V, mid-swing, at {ts * 1e9:.2f} ns")
            bits.append(1 if x > vdd / 2 else 0)
        if any(b1 > b0 for b0, b1 in zip(bits[:-1], bits[1:])):
            raise PostError(f"DAC lines {bits} at {ts * 1e9:.2f} ns are not a thermometer")
        return sum(bits)
    if len(rows) != 7 or len(cols) != 7:
        raise PostError("seven row and seven column lines expected")
    return 8 * levels(rows) + levels(cols) - 32


def pearson(x, y):
    """Pearson correlation of two equal-length sequences; a constant sequence has none (error)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 3:
        raise PostError(f"correlation of {len(x)} and {len(y)} values")
    dx, dy = x - x.mean(), y - y.mean()
    den = float(np.sqrt(np.sum(dx * dx) * np.sum(dy * dy)))
    if den == 0.0 or not np.isfinite(den):
        raise PostError("a constant sequence has no correlation")
    return float(np.sum(dx * dy) / den)


def dac_cycles(on, off, vdd):
    """The ten cycles' codes (read on the pins of the DAC-on run) and DAC charges (on less off)."""
    t_on, t_off = get(on, "time"), get(off, "time")
    div = crossings(t_on, get(on, "v(div)"), vdd / 2)
    first = DAC_FIRST_EDGE - 1
    if len(div) < first + CYCLES:
        raise PostError(f"{len(div)} divided edges, at least {first + CYCLES} expected for the DAC")
    en_on = float(np.median(get(on, "v(dac_en)")))
    en_off = float(np.max(np.abs(get(off, "v(dac_en)"))))
    if en_on < 0.9 * vdd or en_off > 0.1 * vdd:
        raise PostError(f"dac_en at {en_on:.2f} V in the DAC-on run and up to {en_off:.2f} V in the "
                        "DAC-off run")
    rows = [get(on, f"v(dr{i})") for i in range(7)]
    cols = [get(on, f"v(dc{i})") for i in range(7)]
    rows_off = [get(off, f"v(dr{i})") for i in range(7)]
    cols_off = [get(off, f"v(dc{i})") for i in range(7)]
    i_on = get(on, "ir1") + get(on, "ir3") + get(on, "ic2")
    i_off = get(off, "ir1") + get(off, "ir3") + get(off, "ic2")
    codes, charges = [], []
    for k in range(first, first + CYCLES):
        a = div[k]
        b = a + DAC_WINDOW
        if k + 1 < len(div) and div[k + 1] < b:
            raise PostError(f"divided edge {k + 2} at {div[k + 1] * 1e9:.2f} ns inside the DAC window "
                            f"of edge {k + 1}")
        q = thermometer_code(t_on, rows, cols, a + DAC_READ_AFTER, vdd)
        if thermometer_code(t_off, rows_off, cols_off, a + DAC_READ_AFTER, vdd) != q:
            raise PostError(f"the DAC-off run sent another code at edge {k + 1}")
        codes.append(q)
        charges.append(integrate(t_on, i_on, a, b) - integrate(t_off, i_off, a, b))
    if tuple(codes) != DAC_CODES:
        raise PostError(f"DAC codes read {codes} differ from the pattern {list(DAC_CODES)}")
    return codes, charges


def dac_correlation(codes, charges):
    """Correlation between each cycle's DAC charge and minus its code."""
    return pearson(charges, -np.asarray(codes, dtype=float))


def load(folder, name):
    return read_in(folder, name, PostError)


def get(vecs, name):
    """A vector by name (rawfile.vector also finds a saved current written as i(name))."""
    return vector_or(vecs, name, PostError)


def run_periods(vecs, vdd, minimum):
    t = get(vecs, "time")
    div = crossings(t, get(vecs, "v(div)"), vdd / 2)
    bits = [get(vecs, f"v(p{i})") for i in range(3)]
    plist = periods(t, get(vecs, "vd"), div, bits, vdd)
    if len(plist) < minimum:
        raise PostError(f"{len(plist)} divided periods, at least {minimum} expected")
    check_pattern(plist)
    return plist, div


def analyse(folder, vdd):
    res = {}
    allp = []
    f = {}
    for k in ("k1", "k2"):
        v = load(folder, f"cycles_{k}.raw")
        t = get(v, "time")
        plist, _ = run_periods(v, vdd, MIN_PERIODS_K)
        allp += plist
        f[k] = vco_frequency(t, get(v, "vd"), KVCO_WINDOW_START)
        sel = t >= KVCO_WINDOW_START
        f[k + "v"] = float(np.mean(get(v, "v(vctl)")[sel]))
    k = kvco(f["k1"], f["k1v"], f["k2"], f["k2v"])
    res["kvco_mhz_per_v"] = k / 1e6
    q = {}
    for case in ("lag", "lead"):
        v = load(folder, f"cycles_{case}.raw")
        t = get(v, "time")
        plist, div = run_periods(v, vdd, MIN_PERIODS_CASE)
        allp += plist
        ref = crossings(t, get(v, "v(ref)"), vdd / 2)
        rel = crossings(t, get(v, "v(pfd_rst_n)"), vdd / 2)
        if len(rel) != 1:
            raise PostError(f"{case}: pfd_rst_n rose {len(rel)} times, once expected")
        t0, t1, _ = ten_cycle_window(ref, rel[0])
        ipump = get(v, "ir1") + get(v, "ir3") + get(v, "ic2")
        q[case] = integrate(t, ipump, t0, t1)
        res[f"charge_{case}_fc"] = q[case] * 1e15
        res[f"lag_{case}_ns"] = mean_lag(ref, div, t0 + WINDOW_LEAD, t1 + WINDOW_LEAD) * 1e9
        res[f"fvco_{case}_ghz"] = vco_frequency(t, get(v, "vd"), t0, t1) / 1e9
        off = load(folder, f"cycles_{case}_off.raw")
        codes, qd = dac_cycles(v, off, vdd)
        res[f"dac_corr_{case}"] = dac_correlation(codes, qd)
        res[f"dac_charges_{case}_fc"] = [x * 1e15 for x in qd]
        # the DAC's gain: charge a code step, from the fit of the charges against minus the code
        res[f"dac_fc_per_code_{case}"] = float(np.polyfit(-np.asarray(codes, float), qd, 1)[0]) * 1e15
    res["dac_corr"] = min(res["dac_corr_lag"], res["dac_corr_lead"])
    lag, lead, worst = correction(q["lag"], q["lead"], k)
    res["correction_lag_fc"] = lag * 1e15
    res["correction_lead_fc"] = lead * 1e15
    res["correction_fc"] = worst * 1e15
    res["count_errors"] = count_errors(allp)
    res["periods"] = len(allp)
    return res


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd_s = os.environ.get("SIGNOFF_VDD")
    if not vdd_s:
        print("cycles_post: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        res = analyse(folder, float(vdd_s))
    except (PostError, ValueError) as e:
        print(f"cycles_post: {e}", file=sys.stderr)
        return 1
    for name in ("count_errors", "periods"):
        print(f"{name} = {res[name]}")
    for name in ("correction_fc", "correction_lag_fc", "correction_lead_fc", "charge_lag_fc",
                 "charge_lead_fc", "lag_lag_ns", "lag_lead_ns", "kvco_mhz_per_v", "fvco_lag_ghz",
                 "fvco_lead_ghz", "dac_corr", "dac_corr_lag", "dac_corr_lead", "dac_fc_per_code_lag",
                 "dac_fc_per_code_lead"):
        print(f"{name} = {res[name]:.6g}")
    for case in ("lag", "lead"):
        print(f"# DAC charges, {case} (fC, cycles 1..10): "
              + " ".join(f"{x:.2f}" for x in res[f"dac_charges_{case}_fc"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
