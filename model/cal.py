"""The calibration that Kutani's logic computes (kutani_bandcal, kutani_trim), as rules on the VCO table.

Counting. With v_ctl held at a preset and the MASH at the word M (total ratio 2M), the logic counts the
divided clock's rising edges over W reference cycles. The count of a VCO at f is

    count(f, W) = floor(W f / (2 M f_ref) + phase0)

phase0 in [0, 1) being the divided clock's phase at the window's start (0.5 by default: the expected
count rounded). At the target f = 2 M f_ref the count is W.

Presets are the bias cell's ladder taps (blocks/bias.spice): 7/18, 9/18 and 11/18 of vdd (0.7, 0.9 and
1.1 V at 1.8 V), each allowed to settle before a count.

Band search, W_B = 1024, v_ctl at the middle preset:
    band = 0; for bit 3, 2, 1, 0: try band | bit; keep the bit when count < W_B (VCO still too slow).
    The neighbour on the target's side: band + 1 when count(band) < W_B, else band - 1 (where it
    exists; at band 0 or 15 the other neighbour serves only for the step). Keep whichever of the two
    has the smaller |count - W_B| (a tie keeps the searched band).
    Fail when 2 |count(kept) - W_B| > |count(band) - count(neighbour)|: the lock voltage would lie
    beyond the trim's presets.

Trim, W_T = 16384: presets (middle, high) when count(kept, middle) < W_B (the loop will lock above
the middle preset), else (low, middle).
    D    = count(high preset) - count(low preset)
    code = clamp(round(32 C_K / (D M)) - 16, 0, 31),  C_K = 60e6 x 0.2 x W_T / (2 f_ref) = 983.04
    round(x) = floor(x + 1/2). Icp = 3.125 uA x (16 + code) holds Icp x Kvco near 100 uA x 60 MHz/V.
    D <= 0, or a code pinned at 0 or 31, is a failure.

Failures are retried by the logic (bounded, 3 times) and then flag cal_fail; the counts here are
deterministic, so a retry gives the same result and the model reports the failure at once.

The lock voltage is where the kept band's f(v) equals 2 M f_ref. CalResult.ok is the logic's verdict;
v_lock is nan where the kept band does not reach the target inside its table (0.5 V to vdd), which
the logic cannot see: across a gap between two bands wider than their tuning, the half-step rule
measures the step across the gap and passes. The model's rows count such a word as failed.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from model.loop import check_vco_table, vco_curve
from model.params import CornerParams

W_B = 1024
W_T = 16384
C_K = 60e6 * 0.2 * W_T / (2 * 100e6)          # 983.04
PRESET_RATIOS = (7 / 18, 9 / 18, 11 / 18)     # of vdd: low, middle, high
N_BANDS = 16


@dataclass
class CalResult:
    ok: bool
    reason: str
    band: int
    code: int
    counts: dict            # (band, preset name, W) -> count
    d: int
    v_lock: float
    presets: tuple          # (low, high) preset voltages of the trim


def count(f_hz, word, w, f_ref, phase0=0.5):
    return int(math.floor(w * f_hz / (2.0 * word * f_ref) + phase0))


def round_half_up(x):
    return int(math.floor(x + 0.5))


def trim_code(d, word):
    """(code, ok) from the chord count D: clamp(round(32 C_K / (D M)) - 16, 0, 31)."""
    if d <= 0:
        return 0, False
    raw = round_half_up(32.0 * C_K / (d * word)) - 16
    code = min(max(raw, 0), 31)
    return code, 0 < code < 31


def calibrate(p: CornerParams, word: float, phase0: float = 0.5) -> CalResult:
    """Band search and trim at the word M; the lock voltage of the kept band."""
    if not 8 <= word < 16:
        raise ValueError(f"word {word} outside the divider's moduli")
    check_vco_table(p)
    bands = sorted(int(b) for b in np.asarray(p.vco.bands))
    if bands != list(range(N_BANDS)):
        raise ValueError(f"VCO table must hold bands 0..15, has {bands}")
    curves = {}
    counts = {}
    v_lo, v_mid, v_hi = (r * p.vdd for r in PRESET_RATIOS)
    names = {v_lo: "low", v_mid: "mid", v_hi: "high"}

    def cnt(band, v, w):
        if band not in curves:
            curves[band] = vco_curve(p, band)
        c = count(float(curves[band].f(v)), word, w, p.f_ref, phase0)
        counts[(band, names[v], w)] = c
        return c

    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if cnt(trial, v_mid, W_B) < W_B:
            band = trial
    c_band = cnt(band, v_mid, W_B)
    nb = band + 1 if c_band < W_B else band - 1
    side_ok = 0 <= nb < N_BANDS
    if not side_ok:
        nb = band - 1 if band == N_BANDS - 1 else band + 1
    c_nb = cnt(nb, v_mid, W_B)
    kept, c_kept = band, c_band
    if side_ok and abs(c_nb - W_B) < abs(c_band - W_B):
        kept, c_kept = nb, c_nb
    step = abs(c_band - c_nb)
    if 2 * abs(c_kept - W_B) > step:
        return CalResult(False, f"band miss {c_kept - W_B} counts exceeds half the step {step}",
                         kept, 0, counts, 0, float("nan"), ())
    lo, hi = (v_mid, v_hi) if c_kept < W_B else (v_lo, v_mid)
    d = cnt(kept, hi, W_T) - cnt(kept, lo, W_T)
    code, ok = trim_code(d, word)
    curve = curves[kept]
    v_lock = _solve_lock(curve, 2.0 * word * p.f_ref)
    if not ok:
        return CalResult(False, f"trim D = {d} gives code {code} (pinned or D <= 0)", kept, code,
                         counts, d, v_lock, (lo, hi))
    return CalResult(True, "", kept, code, counts, d, v_lock, (lo, hi))


def _solve_lock(curve, f_target):
    grid = curve.v0 + curve.dv * np.arange(curve.ftab.size)
    f = curve.ftab
    if f_target <= f[0] or f_target >= f[-1]:
        return float("nan")         # beyond the table: v_ctl would rail
    return float(np.interp(f_target, f, grid))
