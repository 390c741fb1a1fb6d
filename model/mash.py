"""The MASH 1-1 of rtl/kutani_mash2.sv as equations, one sample a divided period.

    acc1:  c1, s1 = divmod(s1 + frac + d, 2^20)     d in {-1, 0, +1}: the zero-mean dither; c1 in -1..1
    acc2:  c2, s2 = divmod(s2 + s1, 2^20)           fed with acc1's new sum
    y     = c1 + c2 - c2(z^-1)                      in -2..+2 (-2 only at frac = 0)
    modulus = nint + y

Dither: b = lfsr[14] of a 15-bit maximal-length LFSR (x^15 + x^14 + 1, seed 0x2A6D) before each shift;
d = 2 b - 1, except d = 0 in the one state of the period where the LFSR is all ones. Over the period of
32767 samples d sums to exactly zero (16383 of +1, 16383 of -1, one 0), so the mean word is
nint + frac / 2^20 exactly.

The accumulated error of the divided phase, in modulus steps (one step = one ck2 period = two VCO periods),
from reset, is

    E_n = sum(y - (frac + d) / 2^20) = c2_n - s1_n / 2^20 = (s2_(n-1) - s2_n) / 2^20      (-1 < E <= 1)

(acc2's equation c2 2^20 + s2_n = s2_(n-1) + s1_n gives the last form). The cancellation code is the same
difference taken on s2's top five bits, T = floor(s2 / 2^15):

    q_n = T_(n-1) - T_n           in -31..+31, in units of 1/32 step
    E_n - q_n / 32 = eps_(n-1) - eps_n,    eps = (s2 mod 2^15) / 2^20 in [0, 1/32)

so the error the DAC leaves is the first difference of a truncation error below 1/32 step: shaped out of the
loop's band, where plain truncation of E would leave a 1/32-step sawtooth in band (second review, case 1).
The pipelined RTL gives the same modulus and q 12 divided edges later (tests/rtl).
"""
import numpy as np

FRAC_BITS = 20
LFSR_SEED = 0x2A6D
LFSR_ZERO_STATE = 0x7FFF     # the state whose +1 is replaced by 0: the period's sum is then zero
Q_BITS = 5                   # s2's bits taken for the code: q in units of 2^-5 step


def dither_bits(n, seed=LFSR_SEED):
    """The RTL's signed dither d in {-1, 0, +1} of each of n samples (lfsr[14] before each shift, as
    2 b - 1, and 0 in the all-ones state)."""
    lfsr = seed
    out = np.empty(n, dtype=np.int64)
    for k in range(n):
        b = (lfsr >> 14) & 1
        out[k] = 0 if lfsr == LFSR_ZERO_STATE else 2 * b - 1
        fb = ((lfsr >> 14) ^ (lfsr >> 13)) & 1
        lfsr = ((lfsr << 1) | fb) & 0x7FFF
    return out


def mash2(nint, frac, n, s1=0, s2=0, c2_prev=0, dither=None, with_q=False):
    """Run n samples from the given state; return (modulus, s1 after each sample, c2 of each sample, d),
    and q (the cancellation code of each sample) after them when with_q."""
    if not 0 <= frac < 2 ** FRAC_BITS:
        raise ValueError("frac out of range")
    d = dither_bits(n) if dither is None else np.asarray(dither, dtype=np.int64)
    if d.size < n or np.any(np.abs(d) > 1):
        raise ValueError("dither: need n values in -1..1")
    mod = np.empty(n, dtype=np.int64)
    s1_out = np.empty(n, dtype=np.int64)
    c2_out = np.empty(n, dtype=np.int64)
    q_out = np.empty(n, dtype=np.int64)
    m = 2 ** FRAC_BITS
    sh = FRAC_BITS - Q_BITS
    for k in range(n):
        c1, s1 = divmod(s1 + frac + int(d[k]), m)     # floor division: c1 = -1 below zero
        t_prev = s2 >> sh
        c2, s2 = divmod(s2 + s1, m)
        mod[k] = nint + c1 + c2 - c2_prev
        q_out[k] = t_prev - (s2 >> sh)
        c2_prev = c2
        s1_out[k] = s1
        c2_out[k] = c2
    if with_q:
        return mod, s1_out, c2_out, d, q_out
    return mod, s1_out, c2_out, d


def accumulated_error(s1, c2):
    """E = c2 - s1 / 2^20 after each sample, in modulus steps (-1 < E <= 1)."""
    return np.asarray(c2, dtype=float) - np.asarray(s1, dtype=float) / 2 ** FRAC_BITS
