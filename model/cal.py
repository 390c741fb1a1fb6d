"""The calibration that Kutani's logic computes (kutani_bandcal, kutani_trim, kutani_seq), as rules on the
VCO table.

Counting. Every window is a whole number of ticks of the reference side's time base (a tick every 64
reference cycles, kutani_refside): W_B = 16 ticks = 1024 cycles, W_T = 256 ticks = 16384 cycles. The
divided side's edge counter runs freely; a count is the difference of its values snapped at the two
ticks, which is the number of divided edges between the two tick instants (the snap's two-flip-flop
delay is the same number of edges at both ends). With psi(t) the divided clock's phase in cycles,

    count = floor(psi(t_close)) - floor(psi(t_open)),   d psi / dt = f(band, v_ctl(t)) / (2 M)

so at a steady f a count is floor(W f / (2 M f_ref) + phase0), phase0 = frac(psi(t_open)), and at the
target f = 2 M f_ref it is W. psi is carried through the whole calibration: phase0 of the first window
is the argument (0.5 by default, the expected count rounded), every later one follows from the
frequencies between, as the RTL's timing makes them (divided edges e_k counted from a window's closing
tick; ticks from the same tick):
    band change after a band count    at e5 (tick through two flip-flops, snap, count, evaluate);
                                      the next window opens 1 + T_BAND = 2 ticks after the close
    kept band after the last count    at e6 (its misses and step registered first, then the compares)
    trim's first preset               requested at e8 after the band search's last close (its done,
                                      the sequencer, the trim's start), in force 3 reference edges
                                      after e10 (the mode word, its toggle, two flip-flops, the
                                      reference side); the window opens 1 + T_PRE = 33 ticks after
    trim's 0.9 V count                requested at e5 after the first trim window's close, in force
                                      3 reference edges after e7; the window opens 33 ticks after
    retry                             band 8 four edges after the failing block's done (e6 for the
                                      band search and a bracket failure, e20 or e28 for a pinned code);
                                      the window opens 33 ticks after the close
After a preset change v_ctl moves as the bias ladder's mux feeds C1 through R1 (kutani_seq):
    v(t) = v_new + (v_old - v_new) PRESET_SHARE exp(-(t - t_apply) / TAU_PRESET)
the settling only sets the phase of the next window, not the count's expectation (e^-7.6 left).

Presets are the bias cell's ladder taps (blocks/bias.spice): 7/18, 9/18 and 11/18 of vdd (0.7, 0.9 and
1.1 V at 1.8 V).

Band search, W_B = 1024, v_ctl at the middle preset:
    band = 0; for bit 3, 2, 1, 0: count band | bit; keep the bit when count < W_B (VCO still too slow).
    Count the resulting band b again (c_b), then the neighbour on the target's side, n = b + 1 when
    c_b < W_B, else b - 1; where that does not exist (b = 15 or 0) the other neighbour, for the step
    alone (c_n). Keep n only if on the target's side and |c_n - W_B| < |c_b - W_B| (b wins a tie).
    Fail when 2 |c_keep - W_B| > |c_b - c_n|: the lock voltage would lie beyond the trim's presets.

Trim, W_T = 16384: the high bracket (0.9 to 1.1 V) when c_keep < W_B (the loop will lock above the
middle preset), else the low one (0.7 to 0.9 V); the off-centre preset is counted first, 0.9 V last.
    D      = c(high preset) - c(low preset)
    M_q    = nint x 256 + frac[19:12]                        (M to 8 fractional bits, truncated)
    q2     = min(255, floor(2 N_K / (D M_q))),   2 N_K = 16106128 = 2 round(32 C_K 256)
    code   = clamp(floor((q2 + 1) / 2) - 16, 0, 31),   C_K = 60e6 x 0.2 x W_T / (2 f_ref) = 983.04
i.e. code = round(32 C_K / (D M)) - 16 in the logic's integers. Icp = 3.125 uA x (16 + code) holds
Icp x Kvco near 100 uA x 60 MHz/V. Failures: D <= 0; the target beyond the bracket by more than one
chord, W_T - c(1.1 V) > D (high bracket) or c(0.7 V) - W_T > D (low); a code of 0 or 31.

Failures are retried (N_RETRY = 3 times: band search and trim again from band 8) and then flag
cal_fail. psi runs on through a retry, so a count that sat on an edge may come out the other way.

The lock voltage is where the kept band's f(v) equals 2 M f_ref. CalResult.ok is the logic's verdict;
v_lock is nan where the kept band does not reach the target inside its table (0.5 V to vdd), which
the logic cannot see: across a gap between two bands wider than their tuning, the half-step rule
measures the step across the gap and passes. The model's rows count such a word as failed.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from model.loop import check_vco_table, vco_curve

TICK = 64                                     # reference cycles a tick
W_B = 16 * TICK                               # 1024
W_T = 256 * TICK                              # 16384
T_PRE = 32                                    # ticks: preset settling (kutani_seq)
T_BAND = 1                                    # ticks: after a band change
N_RETRY = 3
C_K = 60e6 * 0.2 * W_T / (2 * 100e6)          # 983.04
NK2 = 16106128                                # 2 N_K = 2 round(32 C_K 256), kutani_trim
PRESET_RATIOS = (7 / 18, 9 / 18, 11 / 18)     # of vdd: low, middle, high
N_BANDS = 16
FRAC_BITS = 20
# v_ctl after a preset change (kutani_seq's sizing: the ladder's mux about 9 kOhm, R1 13.4 kOhm, C1 120 pF)
TAU_PRESET = (9e3 + 13.41e3) * 120e-12        # 2.7 us
PRESET_SHARE = 9e3 / (9e3 + 13.41e3)          # the part of the step that waits for C1
# divided edges from a window's closing tick (the edge counter's snap comes on the third)
E_BAND = 5            # a band count evaluated, the band changed
E_BAND_DONE = 6       # the last band count: misses registered, then the kept band and done
E_TRIM_CHK = 6        # the trim's last count: D and the excess registered, then the bracket check
E_TRIM_REQ_FIRST = 10  # the trim's first preset: its mode word toggled
E_TRIM_REQ_09 = 7     # the trim's 0.9 V preset: its mode word toggled
REF_EDGES_MODE = 3    # reference edges from the toggle to psel (two flip-flops, the reference side)
E_RETRY = 4           # from the failing block's done to band 8


@dataclass
class CalResult:
    ok: bool
    reason: str
    band: int
    code: int
    counts: list            # (band, preset name, W, count) in the logic's order, every attempt
    d: int
    v_lock: float
    presets: tuple          # (low, high) preset voltages of the trim
    attempts: int = 1       # band searches run (1 + retries)
    phases: list = field(default_factory=list)   # frac(psi) at each window's start


def count(f_hz, word, w, f_ref, phase0=0.5):
    """Divided edges in w reference cycles at a steady f from the divided phase phase0."""
    return int(math.floor(w * f_hz / (2.0 * word * f_ref) + phase0))


def round_half_up(x):
    return int(math.floor(x + 0.5))


def word_bits(word):
    """(nint, frac) of a mean word M: frac = floor((M - nint) 2^20) (a mean word carries the dither's
    half LSB, which the floor drops)."""
    nint = int(math.floor(word))
    frac = int(math.floor((word - nint) * 2 ** FRAC_BITS + 1e-9))
    return nint, min(frac, 2 ** FRAC_BITS - 1)


def trim_code_bits(d, nint, frac):
    """(code, code_raw) from the chord count D in kutani_trim's integers."""
    mq = nint * 256 + (frac >> 12)
    q2 = min(255, NK2 // (d * mq))
    raw = (q2 + 1) // 2 - 16
    return min(max(raw, 0), 31), raw


def trim_code(d, word):
    """(code, ok) from the chord count D at the word M; ok is False for D <= 0 or a code of 0 or 31."""
    if d <= 0:
        return 0, False
    code, raw = trim_code_bits(d, *word_bits(word))
    return code, 0 < raw < 31


class _DividedClock:
    """psi(t), the divided clock's phase in cycles, with the band and v_ctl that set its rate."""

    def __init__(self, curves, word, f_ref, band, v, phase0):
        self.curves, self.word, self.t_ref = curves, word, 1.0 / f_ref
        self.band, self.v_from, self.v_to, self.t_apply = band, v, v, 0.0
        self.t, self.psi = 0.0, phase0

    def v(self, t):
        t = np.asarray(t, dtype=float)
        settling = self.v_to + (self.v_from - self.v_to) * PRESET_SHARE * np.exp(
            -np.maximum(t - self.t_apply, 0.0) / TAU_PRESET)
        return np.where(t <= self.t_apply, self.v_from, settling)

    def rate(self, t):
        return np.asarray(self.curves(self.band).f(self.v(t)), dtype=float) / (2.0 * self.word)

    def run_to(self, t_end):
        """Advance psi to t_end (Simpson's rule where v_ctl moves, exact where it stands)."""
        if t_end < self.t - 1e-15:
            raise ValueError("time runs backward")
        if self.v_from == self.v_to or self.t >= self.t_apply + 40 * TAU_PRESET:
            self.psi += float(self.rate(t_end)) * (t_end - self.t)
        else:
            n = 2 * max(8, int(math.ceil((t_end - self.t) / (0.02 * TAU_PRESET))))
            ts = np.linspace(self.t, t_end, n + 1)
            r = self.rate(ts)
            h = (t_end - self.t) / n
            self.psi += h / 3 * (r[0] + r[-1] + 4 * r[1:-1:2].sum() + 2 * r[2:-1:2].sum())
        self.t = t_end

    def run_edges(self, k):
        """Advance to the k-th divided edge after now (the rate steady over a few edges)."""
        target = math.floor(self.psi) + k
        self.t += (target - self.psi) / float(self.rate(self.t))
        self.psi = float(target)

    def set_band(self, band):
        self.band = band

    def set_preset(self, v_new):
        """The preset takes force REF_EDGES_MODE reference edges after now."""
        v_now = float(self.v(self.t))
        k = math.floor(self.t / self.t_ref + 1e-9) + REF_EDGES_MODE
        self.run_to(k * self.t_ref)
        self.v_from, self.v_to, self.t_apply = v_now, v_new, self.t


def calibrate(p, word: float, phase0: float = 0.5) -> CalResult:
    """Band search and trim at the mean word M, retried as the logic does; the lock voltage of the
    kept band. p needs vco, vdd and f_ref."""
    if not 8 <= word < 16:
        raise ValueError(f"word {word} outside the divider's moduli")
    if not 0.0 <= phase0 < 1.0:
        raise ValueError(f"phase0 {phase0} outside [0, 1)")
    check_vco_table(p)
    bands = sorted(int(b) for b in np.asarray(p.vco.bands))
    if bands != list(range(N_BANDS)):
        raise ValueError(f"VCO table must hold bands 0..15, has {bands}")
    nint, frac = word_bits(word)
    cache = {}

    def curve(b):
        if b not in cache:
            cache[b] = vco_curve(p, b)
        return cache[b]

    v_lo, v_mid, v_hi = (r * p.vdd for r in PRESET_RATIOS)
    names = {v_lo: "low", v_mid: "mid", v_hi: "high"}
    t_tick = TICK / p.f_ref
    clk = _DividedClock(curve, word, p.f_ref, 8, v_mid, phase0)
    counts, phases = [], []
    t_open = [0.0]          # the next window opens here (a tick)

    def window(w_ticks, v):
        clk.run_to(t_open[0])
        phases.append(clk.psi - math.floor(clk.psi))
        n0 = math.floor(clk.psi)
        clk.run_to(t_open[0] + w_ticks * t_tick)
        c = int(math.floor(clk.psi) - n0)
        counts.append((clk.band, names[v], w_ticks * TICK, c))
        return c

    def open_after(t_close, ticks):
        """The next window opens ticks after the close at t_close."""
        t_open[0] = t_close + ticks * t_tick

    def after_close(edges, band, ticks):
        """The band changes on the edges-th divided edge after the close; next window ticks later."""
        t_close = clk.t
        clk.run_edges(edges)
        clk.set_band(band)
        open_after(t_close, ticks)

    def preset_window(edges, v, t_close):
        """A trim count: the preset v requested on the edges-th divided edge after now, the W_T window
        opened 1 + T_PRE ticks after the close at t_close."""
        clk.run_edges(edges)
        clk.set_preset(v)
        open_after(t_close, 1 + T_PRE)
        return window(256, v)

    result = None
    for attempt in range(1 + N_RETRY):
        # band search
        band = 0
        for bit in (8, 4, 2, 1):
            trial = band | bit
            c = window(16, v_mid)
            if c < W_B:
                band = trial
            nxt = band | (bit >> 1) if bit > 1 else band
            after_close(E_BAND, nxt, 1 + T_BAND)
        c_b = window(16, v_mid)
        side_ok = (band != N_BANDS - 1) if c_b < W_B else (band != 0)
        if c_b < W_B:
            nb = band + 1 if side_ok else band - 1
        else:
            nb = band - 1 if side_ok else band + 1
        after_close(E_BAND, nb, 1 + T_BAND)
        c_nb = window(16, v_mid)
        kept, c_kept = band, c_b
        if side_ok and abs(c_nb - W_B) < abs(c_b - W_B):
            kept, c_kept = nb, c_nb
        step = abs(c_b - c_nb)
        t_close = clk.t
        clk.run_edges(E_BAND_DONE)
        clk.set_band(kept)
        v_lock = _solve_lock(curve(kept), 2.0 * word * p.f_ref)
        if 2 * abs(c_kept - W_B) > step:
            result = CalResult(False, f"band miss {c_kept - W_B} counts exceeds half the step {step}",
                               kept, 0, counts, 0, v_lock, (), attempt + 1, phases)
            clk.run_edges(E_RETRY)
            clk.set_band(8)
            open_after(t_close, 1 + T_PRE)
            continue
        # trim: the off-centre preset first, 0.9 V last
        hi = c_kept < W_B
        v_off = v_hi if hi else v_lo
        c_a = preset_window(E_TRIM_REQ_FIRST - E_BAND_DONE, v_off, t_close)
        t_close = clk.t
        c_09 = preset_window(E_TRIM_REQ_09, v_mid, t_close)
        t_close = clk.t
        c_hi, c_lo = (c_a, c_09) if hi else (c_09, c_a)
        d = c_hi - c_lo
        beyond = (W_T - c_hi) if hi else (c_lo - W_T)
        presets = (v_mid, v_hi) if hi else (v_lo, v_mid)
        if d <= 0 or beyond > d:
            why = f"trim D = {d} <= 0" if d <= 0 else f"target {beyond} counts beyond the bracket, D = {d}"
            result = CalResult(False, why, kept, 0, counts, d, v_lock, presets, attempt + 1, phases)
            e_done = E_TRIM_CHK
        else:
            code, raw = trim_code_bits(d, nint, frac)
            if 0 < raw < 31:
                return CalResult(True, "", kept, code, counts, d, v_lock, presets, attempt + 1, phases)
            result = CalResult(False, f"trim D = {d} gives code {code} (pinned)", kept, code, counts, d,
                               v_lock, presets, attempt + 1, phases)
            e_done = 20 if NK2 >= 256 * d * (nint * 256 + (frac >> 12)) else 28
        clk.run_edges(e_done + E_RETRY)
        clk.set_band(8)
        open_after(t_close, 1 + T_PRE)
    result.reason += f" (after {N_RETRY} retries: cal_fail)"
    return result


def _solve_lock(curve, f_target):
    grid = curve.v0 + curve.dv * np.arange(curve.ftab.size)
    f = curve.ftab
    if f_target <= f[0] or f_target >= f[-1]:
        return float("nan")         # beyond the table: v_ctl would rail
    return float(np.interp(f_target, f, grid))
