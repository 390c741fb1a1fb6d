#!/usr/bin/env python3
"""The model's long sweeps (make sweep-words, sweep-mismatch, sweep-wake): each a signoff command bench
that characterises the corner's blocks on transistors (benches/model_bench.py characterise, in the same
command, never from a file of figures) and then runs the edge-by-edge model (model/rows.py,
model/loop.py) over many more cases than the rows do. Figures are the model's.

    python3 benches/sweeps.py words      (inside signoff, config benches/sweeps.toml, bench sweep_words;
                                          one corner a run, the make target runs the row's three)
    python3 benches/sweeps.py mismatch   (bench sweep_mismatch)
    python3 benches/sweeps.py wake       (bench sweep_wake; one corner a run, the make target runs three)
    python3 benches/sweeps.py dac        (bench sweep_dac; one corner a run, the make target runs three)
    python3 benches/sweeps.py summary NAME   prints build/sweeps/NAME/summary.txt's figures from the CSVs

words     frac_spur at m = +2 % and -2 % and jitter (cancellation DAC as the chip runs it: the cell's table, rows.CHIP)
          at every word of sweep_words(): 11.7 to 12.3 in 2^-10 steps, and near every integer n in that
          range n +- k 2^-11 (k = 1..16) and n +- 2^-i (i = 5..14); words equal in their 20-bit fraction
          are run once. Worst: the strongest spur (dBc) and the largest jitter (ps).
mismatch  N_MC seeded samples (SEED_MC) of the pump's up/down mismatch m and its offset current's error
          e_bl, from Pelgrom's law on the matched devices of blocks/cp.spice (see pump_sigmas);
          each sample's frac_spur over rows.SPUR_WORDS (the row's figure at that sample's m and
          I_bleed (1 + e_bl)) at the bench's corner (typical).
wake      N_WAKE_CYCLES standby/wake cycles (SEED_WAKE): cycle i at word RELOCK_WORDS[i mod 4], the
          MASH frozen after a settled run of N_SETTLE + r_i cycles (r_i uniform in 0..R_SPAN-1, so a
          different MASH state at each freeze) and the first divided edge's error drawn uniformly over
          the wake run's measured span (rows.first_edge_span: a different VCO restart phase); relock as
          rows.relock_one. Count over RELOCK_LIMIT_US.
dac       N_DAC seeded draws (SEED_DAC + i) of the cancellation DAC's unit mismatch on top of the cell's
          measured table at the corner (model/loop.py Dac.with_mismatch: 7 row segments of 8 units at
          DAC_SIGMA_UNIT / sqrt(8) relative, 7 column units at DAC_SIGMA_UNIT, the mid source at
          DAC_SIGMA_MID); each draw's frac_spur over DAC_WORDS at m = +2 % and -2 % and its jitter at
          DAC_JITTER_WORD. The rows judge the measured table alone (the schematic's equal devices);
          this sweep records what the units' mismatch adds. Count over SPUR_LIMIT_DBC.

Each run writes build/sweeps/NAME/ (CORNER.csv and summary_CORNER.txt; mismatch: mismatch.csv and
summary.txt). A sweep exits non-zero
when a case fails to compute; a word that fails calibration is a row of the CSV with its flag and counts
as a failure in the summary (never as a pass).
"""
from __future__ import annotations

import csv
import dataclasses
import math
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
for _p in (str(HERE), str(ROOT)):
    if _p not in sys.path:
        sys.path.insert(0, _p)

from model import rows  # noqa: E402
from model.loop import AVT_NFET, ATOX_NFET  # noqa: E402

OUT = ROOT / "build" / "sweeps"
SPUR_LIMIT_DBC = -40.0          # frac_spur's row (signoff/kutani.limits.toml): a word above it fails
RELOCK_LIMIT_US = 10.0          # relock's row
N_MC = 200
SEED_MC = 20261221
N_WAKE_CYCLES = 100
SEED_WAKE = 0xC0FFEE
R_SPAN = 4096                   # cycles over which the freeze's start is drawn
N_DAC = 24
SEED_DAC = 0x5EED
DAC_WORDS = rows.SPUR_WORDS     # the row's words
DAC_JITTER_WORD = 12 + 2 ** -10

# The kit's mismatch coefficients: sky130A/libs.tech/ngspice/parameters/invariant.spice, the device's
# relative sigma per sqrt(W L / um^2): vth0_slope (V um) and toxe_slope (relative, um).
AVT_PFET = 5.856e-3             # sky130_fd_pr__pfet_01v8__vth0_slope
ATOX_PFET = 4.443e-3            # sky130_fd_pr__pfet_01v8__toxe_slope
# gm/I of each mirror at Icp = 100 uA (code 16), estimated by the square law from its W/L and current
# (k'n ~ 250 uA/V^2, k'p ~ 60 uA/V^2): gm/I = 2 / Vov.
GMI_PUP = 11.0                  # xpup / xprp: W/L = 100 x 4 units ... 400, Vov ~ 0.18 V
GMI_NDN = 7.0                   # xndn / xnrp: W/L = 10, Vov ~ 0.28 V
GMI_NREF = 9.0                  # xn0 / xn1 / xbl units: W/L = 2 at Icp/8 a unit, Vov ~ 0.22 V
GMI_PREF = 11.0                 # xp1 against xpup: like xpup's density


def device_sigma(avt, atox, gmi, wl_um2):
    """Relative current sigma of one device (Pelgrom): sqrt((gm/I A_vt)^2 + A_tox^2) / sqrt(W L)."""
    if not (wl_um2 > 0 and gmi > 0):
        raise ValueError("device area and gm/I must be positive")
    return math.hypot(gmi * avt, atox) / math.sqrt(wl_um2)


def pump_sigmas():
    """(sigma of m, sigma of e_bl), relative, from blocks/cp.spice's sizes.

    m: the replica servo sets the down sink's gate so that the replica's down current equals the
    replica's up current; the core's up and down then differ by the mismatch of xpup against its copy
    xprp (4 x w 75 l 3: 900 um^2 each) and of xndn against xnrp (w 60 l 6: 360 um^2 each), a pair's
    difference sqrt(2) times one device's. The servo OTA's offset acts through the sinks' output
    conductance only (vrep against out) and is left out.
    e_bl: the bleed xbl (one xn0 unit, w 8 l 4 = 32 um^2) against the diode xn0 (two units), relative to
    Icp, which follows xn1 (two units) against xn0 and xp1 (w 74 l 3) against a quarter of xpup."""
    s_p = device_sigma(AVT_PFET, ATOX_PFET, GMI_PUP, 4 * 75 * 3)
    s_n = device_sigma(AVT_NFET, ATOX_NFET, GMI_NDN, 60 * 6)
    sig_m = math.sqrt(2.0) * math.hypot(s_p, s_n)
    u = device_sigma(AVT_NFET, ATOX_NFET, GMI_NREF, 8 * 4)
    s_bl = u * math.sqrt(1 + 1 / 2)                     # xbl (1 unit) against xn0 (2 units)
    s_n1 = u * math.sqrt(1 / 2 + 1 / 2)                 # xn1 (2 units) against xn0 (2 units)
    s_p1 = device_sigma(AVT_PFET, ATOX_PFET, GMI_PREF, 74 * 3) * math.sqrt(1 + 1 / 4)
    return sig_m, math.sqrt(s_bl ** 2 + s_n1 ** 2 + s_p1 ** 2)


# ---------------------------------------------------------------------------------------------------
def sweep_words(lo=11.7, hi=12.3):
    """The words of sweep-words: the 2^-10 grid over [lo, hi] and the near-integer words of each
    integer in range, one per 20-bit word, ascending."""
    if not (lo < hi):
        raise ValueError("empty word range")
    grid = [k / 1024 for k in range(math.ceil(lo * 1024), math.floor(hi * 1024) + 1)]
    near = []
    for n in range(math.ceil(lo), math.floor(hi) + 1):
        near += [n + s * k * 2 ** -11 for k in range(1, 17) for s in (-1, 1)]
        near += [n + s * 2.0 ** -i for i in range(5, 15) for s in (-1, 1)]
    out = {}
    for w in grid + near:
        if lo <= w <= hi:
            out.setdefault(rows.word_bits(w), w)
    return [out[k] for k in sorted(out)]


def worst(records, key, larger_is_worse=True):
    """The record with the worst `key` (records: list of dicts). A record without a finite key raises:
    a missing figure is never skipped."""
    if not records:
        raise ValueError("no records")
    best = None
    for r in records:
        v = r.get(key)
        try:
            v = float(v)
        except (TypeError, ValueError):
            raise ValueError(f"record {r!r}: {key} is not a number") from None
        if not math.isfinite(v):
            raise ValueError(f"record {r!r}: {key} is not finite")
        if best is None or (v > best[0] if larger_is_worse else v < best[0]):
            best = (v, r)
    return best[1]


def distribution(values, limit, above_fails=True):
    """(median, worst, count beyond the limit) of a list of finite numbers."""
    a = np.asarray(values, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ValueError("empty or non-finite values")
    bad = int(np.count_nonzero(a > limit)) if above_fails else int(np.count_nonzero(a < limit))
    return float(np.median(a)), float(a.max() if above_fails else a.min()), bad


# ---------------------------------------------------------------------------------------------------
def _cal_ok(c):
    return bool(c.ok and np.isfinite(c.v_lock))


def run_words(p, words=None, log=None):
    """One record per word: spur at +2 % and -2 % (the strongest line, or the bound), jitter (DAC on)."""
    words = sweep_words() if words is None else words
    cals = rows.calibrate_words(p, words)
    out = []
    for w in words:
        c = cals[w]
        r = {"word": w, "frac": rows.word_bits(w)[1], "cal_ok": int(_cal_ok(c))}
        if not r["cal_ok"]:
            r.update(spur_p2_dbc=0.0, spur_m2_dbc=0.0, spur_dbc=0.0, jitter_ps=1e3)
            out.append(r)
            continue
        for tag, m in (("p2", 0.02), ("m2", -0.02)):
            s = rows.spur_rows(p, {w: c}, words=(w,), ms=(m,))
            r[f"spur_{tag}_dbc"] = float(s["frac_spur_dbc"])
            r[f"spur_{tag}_bound"] = int(s["frac_spur_is_bound"])
            r[f"spur_{tag}_khz"] = float(s["frac_spur_f_khz"])
        r["spur_dbc"] = max(r["spur_p2_dbc"], r["spur_m2_dbc"])
        jw, _ = rows._jitter_worst(p, {w: c}, (w,), rows.N_RECORD, rows.CHIP)
        r["jitter_ps"] = jw[0] * 1e12
        out.append(r)
        if log:
            log(f"# word {w:.9f}: {r['spur_dbc']:.2f} dBc, {r['jitter_ps']:.3f} ps")
    return out


def draw_mismatch(n=N_MC, seed=SEED_MC):
    """n seeded (m, e_bl) pairs."""
    sig_m, sig_bl = pump_sigmas()
    rng = np.random.default_rng(seed)
    z = rng.standard_normal((n, 2))
    return [(float(a * sig_m), float(b * sig_bl)) for a, b in z]


def run_mismatch(p, samples=None, words=rows.SPUR_WORDS, log=None):
    samples = draw_mismatch() if samples is None else samples
    cals = rows.calibrate_words(p, words)
    out = []
    for i, (m, e_bl) in enumerate(samples):
        ps = dataclasses.replace(p, pump=dataclasses.replace(p.pump, i_bleed_a=p.pump.i_bleed_a * (1 + e_bl)))
        s = rows.spur_rows(ps, cals, words=words, ms=(m,))
        r = {"sample": i, "m_pct": m * 100, "bleed_err_pct": e_bl * 100,
             "spur_dbc": float(s["frac_spur_dbc"]), "cal_fail": int(s.get("frac_spur_cal_fail", 0)),
             "spur_word": float(s["frac_spur_word"]), "spur_bound": int(s.get("frac_spur_is_bound", 0))}
        out.append(r)
        if log:
            log(f"# sample {i}: m {m * 100:+.3f} %, bleed {e_bl * 100:+.3f} %: {r['spur_dbc']:.2f} dBc")
    return out


def wake_base_at(p, word, cal, r0):
    """rows.wake_base with the freeze searched from N_SETTLE + r0 (a different MASH state)."""
    mods, e = rows.mash_run(word, rows.N_SETTLE + r0 + rows.T_ACK_CYCLES + rows.N_WAKE + 2)
    j = rows.freeze_cycle(e, start=rows.N_SETTLE + r0)
    loop = rows.settled_loop(p, word, cal, 0.0)
    rec_j = loop.run(mods[:j + 1])
    x_freeze = loop.x.copy()
    mods_after = mods[j + 1:j + 1 + rows.N_WAKE]
    rec_b = loop.run(mods_after)
    return x_freeze, mods_after, rec_b, float(rec_j.phi[-1]), float(abs(e[j]))


def run_wake(p, n=N_WAKE_CYCLES, seed=SEED_WAKE, words=rows.RELOCK_WORDS, log=None):
    t_ref = 1.0 / p.f_ref
    if p.wake.vco_restart_s > rows.T_VCO_CYCLES * t_ref or p.wake.pump_ready_s > rows.T_CP_CYCLES * t_ref:
        raise RuntimeError("the wake's waits are shorter than the restart or the pump's ready time")
    cals = rows.calibrate_words(p, words)
    rng = np.random.default_rng(seed)
    out = []
    for i in range(n):
        w = words[i % len(words)]
        c = cals[w]
        r0 = int(rng.integers(0, R_SPAN))
        u = float(rng.random())
        r = {"cycle": i, "word": w, "freeze_start": rows.N_SETTLE + r0}
        if not _cal_ok(c):
            r.update(relock_us=1e3, settled=0, err_ns=float("nan"), cal_ok=0)
            out.append(r)
            continue
        base = wake_base_at(p, w, c, r0)
        t2 = 2.0 / (2.0 * rows.word_mean(w) * p.f_ref)
        lo, hi = rows.first_edge_span(p.wake.first_edge_err_s, t2)
        err = lo + u * (hi - lo)
        t, ok, dphi = rows.relock_one(p, w, c, err, base)
        r.update(relock_us=t * 1e6, settled=int(ok), err_ns=err * 1e9, first_pair_ns=dphi * 1e9,
                 freeze_err_steps=base[4], cal_ok=1)
        out.append(r)
        if log:
            log(f"# cycle {i}: word {w}, freeze from {r['freeze_start']}, err {err * 1e9:.3f} ns: "
                f"{r['relock_us']:.3f} us")
    return out


def run_dac(p, n=N_DAC, seed=SEED_DAC, words=DAC_WORDS, log=None):
    """One record a seeded draw: the table with the draw on top, its spur (worst of words and +-2 %)
    and its jitter at DAC_JITTER_WORD."""
    from model.loop import DAC_SIGMA_MID, DAC_SIGMA_UNIT
    base = rows.chip_dac(p)
    jw_word = DAC_JITTER_WORD
    cals = rows.calibrate_words(p, sorted(set(words) | {jw_word}))
    out = []
    for i in range(n):
        d = base.with_mismatch(np.random.default_rng(seed + i), DAC_SIGMA_UNIT, DAC_SIGMA_MID)
        s = rows.spur_rows(p, cals, words=words, ms=rows.SPUR_M, dac=d)
        jw, _ = rows._jitter_worst(p, {jw_word: cals[jw_word]}, (jw_word,), rows.N_RECORD, d)
        steps = -np.diff(d.charge_lsb)
        r = {"sample": i, "seed": seed + i, "spur_dbc": float(s["frac_spur_dbc"]),
             "spur_word": float(s["frac_spur_word"]), "spur_m_pct": float(s.get("frac_spur_m_pct", 0.0)),
             "spur_bound": int(s.get("frac_spur_is_bound", 0)), "cal_fail": int(s.get("frac_spur_cal_fail", 0)),
             "jitter_ps": (1e3 if jw is None else jw[0] * 1e12),
             "dnl_lsb": float(np.max(np.abs(steps / np.mean(steps) - 1.0)))}
        out.append(r)
        if log:
            log(f"# draw {i}: {r['spur_dbc']:.2f} dBc at {r['spur_word']:.9f}, {r['jitter_ps']:.3f} ps")
    return out


# ---------------------------------------------------------------------------------------------------
def write_csv(path, records, first_line):
    if not records:
        raise ValueError("no records to write")
    keys = []
    for r in records:
        keys += [k for k in r if k not in keys]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        fh.write(f"# {first_line}\n")
        wr = csv.DictWriter(fh, fieldnames=keys)
        wr.writeheader()
        for r in records:
            wr.writerow(r)


def read_csv(path):
    """Records of a CSV written by write_csv, numbers as floats; an empty or garbled file raises."""
    with open(path) as fh:
        lines = [ln for ln in fh if not ln.startswith("#")]
    recs = list(csv.DictReader(lines))
    if not recs:
        raise ValueError(f"{path}: no records")
    out = []
    for r in recs:
        try:
            out.append({k: float(v) for k, v in r.items() if v != ""})
        except (TypeError, ValueError):
            raise ValueError(f"{path}: a value is not a number: {r!r}") from None
    return out


def summarise(name, recs_by_corner):
    """Summary lines (`name = value`) of a sweep's records."""
    lines = []
    for corner, recs in recs_by_corner.items():
        pre = f"{name}_{corner}" if corner else name
        if name == "words":
            bad_cal = [r for r in recs if not r.get("cal_ok", 0)]
            ok = [r for r in recs if r.get("cal_ok", 0)]
            ws = worst(ok, "spur_dbc")
            wj = worst(ok, "jitter_ps")
            over = sum(1 for r in ok if r["spur_dbc"] > SPUR_LIMIT_DBC)
            lines += [f"{pre}_words = {len(recs)}", f"{pre}_cal_fail_words = {len(bad_cal)}",
                      f"{pre}_spur_worst_dbc = {ws['spur_dbc']:.3f}", f"{pre}_spur_worst_word = {ws['word']:.15g}",
                      f"{pre}_spur_over_limit_words = {over}",
                      f"{pre}_jitter_worst_ps = {wj['jitter_ps']:.4f}", f"{pre}_jitter_worst_word = {wj['word']:.15g}"]
        elif name == "mismatch":
            bad = sum(1 for r in recs if r.get("cal_fail", 0))
            med, wst, over = distribution([r["spur_dbc"] for r in recs], SPUR_LIMIT_DBC)
            wr = worst(recs, "spur_dbc")
            lines += [f"{pre}_samples = {len(recs)}", f"{pre}_cal_fail = {bad}",
                      f"{pre}_spur_median_dbc = {med:.3f}", f"{pre}_spur_worst_dbc = {wst:.3f}",
                      f"{pre}_spur_worst_m_pct = {wr['m_pct']:.4f}",
                      f"{pre}_spur_worst_bleed_err_pct = {wr['bleed_err_pct']:.4f}",
                      f"{pre}_spur_over_limit = {over}"]
        elif name == "dac":
            bad = sum(1 for r in recs if r.get("cal_fail", 0))
            med, wst, over = distribution([r["spur_dbc"] for r in recs], SPUR_LIMIT_DBC)
            jmed, jwst, _ = distribution([r["jitter_ps"] for r in recs], math.inf)
            wr = worst(recs, "spur_dbc")
            lines += [f"{pre}_samples = {len(recs)}", f"{pre}_cal_fail = {bad}",
                      f"{pre}_spur_median_dbc = {med:.3f}", f"{pre}_spur_worst_dbc = {wst:.3f}",
                      f"{pre}_spur_worst_seed = {int(wr['seed'])}", f"{pre}_spur_over_limit = {over}",
                      f"{pre}_jitter_median_ps = {jmed:.4f}", f"{pre}_jitter_worst_ps = {jwst:.4f}"]
        elif name == "wake":
            med, wst, over = distribution([r["relock_us"] for r in recs], RELOCK_LIMIT_US)
            uns = sum(1 for r in recs if not r.get("settled", 0))
            lines += [f"{pre}_cycles = {len(recs)}", f"{pre}_relock_median_us = {med:.4f}",
                      f"{pre}_relock_worst_us = {wst:.4f}", f"{pre}_relock_over_limit = {over}",
                      f"{pre}_unsettled = {uns}"]
        else:
            raise ValueError(f"unknown sweep {name!r}")
    return lines


def summary_from_files(name, folder=None):
    folder = Path(folder) if folder else OUT / name
    files = sorted(folder.glob("*.csv"))
    if not files:
        raise FileNotFoundError(f"{folder}: no CSV")
    by = {}
    for f in files:
        by["" if f.stem == name else f.stem] = read_csv(f)
    return summarise(name, by)


# ---------------------------------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "summary":
        try:
            print("\n".join(summary_from_files(argv[1])))
        except Exception as e:
            print(f"sweeps summary: {type(e).__name__}: {e}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1 or argv[0] not in ("words", "mismatch", "wake", "dac"):
        print("usage: sweeps.py words|mismatch|wake|dac | summary NAME", file=sys.stderr)
        return 2
    name = argv[0]

    def log(msg):
        print(msg, file=sys.stderr, flush=True)

    try:
        from sim import Sim
        from model_bench import characterise
        from model.params import to_json
        sim = Sim()
        t0 = time.monotonic()
        p = characterise(sim, log=print, with_dac=True)
        (Path(sim.workdir) / "corner_params.json").write_text(to_json(p))
        t1 = time.monotonic()
        fn = {"words": run_words, "mismatch": run_mismatch, "wake": run_wake, "dac": run_dac}[name]
        recs = fn(p, log=log)
        t2 = time.monotonic()
        corner = p.corner or "corner"
        per_corner = name in ("words", "wake", "dac")          # the rows' corners: every one; mismatch: typical
        stem = corner if per_corner else name
        head = (f"generated by benches/sweeps.py {name} (model, corner {corner}, characterised in the same "
                f"run: {sim.workdir}); characterisation {t1 - t0:.0f} s, sweep {t2 - t1:.0f} s")
        write_csv(OUT / name / f"{stem}.csv", recs, head)
        lines = summarise(name, {(corner if per_corner else ""): recs})
        lines += [f"{name}_characterise_s = {t1 - t0:.0f}", f"{name}_sweep_s = {t2 - t1:.0f}"]
        (OUT / name / (f"summary_{corner}.txt" if per_corner else "summary.txt")).write_text(
            f"# {head}\n" + "\n".join(lines) + "\n")
    except Exception as e:
        print(f"sweeps {name}: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
