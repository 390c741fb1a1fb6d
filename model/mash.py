"""The MASH 1-1 of rtl/kutani_mash2.sv as equations, one sample a divided period.

    acc1:  c1, s1 = divmod(s1 + frac + d, 2^20)     d: the LSB dither, x^15 + x^14 + 1 LFSR, seed 0x2A6D
    acc2:  c2, s2 = divmod(s2 + s1, 2^20)           fed with acc1's new sum
    y     = c1 + c2 - c2(z^-1)                      in -1..+2
    modulus = nint + y

The pipelined RTL gives the same sequence 12 divided edges later (tests/rtl). The accumulated error of the
divided phase, in modulus steps, is E = sum(y - (frac + d) / 2^20) = c2 - s1 / 2^20: the MASH's phase error
at the PFD that the cancellation DAC is to take out (one step = two VCO periods).
"""
import numpy as np

FRAC_BITS = 20
LFSR_SEED = 0x2A6D


def dither_bits(n, seed=LFSR_SEED):
    """The RTL's dither bit of each of n samples: lfsr[14] before each shift."""
    lfsr = seed
    out = np.empty(n, dtype=np.int64)
    for k in range(n):
        out[k] = (lfsr >> 14) & 1
        fb = ((lfsr >> 14) ^ (lfsr >> 13)) & 1
        lfsr = ((lfsr << 1) | fb) & 0x7FFF
    return out


def mash2(nint, frac, n, s1=0, s2=0, c2_prev=0, dither=None):
    """Run n samples from the given state; return (modulus, s1 after each sample, c2 of each sample, d)."""
    if not 0 <= frac < 2 ** FRAC_BITS:
        raise ValueError("frac out of range")
    d = dither_bits(n) if dither is None else np.asarray(dither, dtype=np.int64)
    mod = np.empty(n, dtype=np.int64)
    s1_out = np.empty(n, dtype=np.int64)
    c2_out = np.empty(n, dtype=np.int64)
    m = 2 ** FRAC_BITS
    for k in range(n):
        c1, s1 = divmod(s1 + frac + int(d[k]), m)
        c2, s2 = divmod(s2 + s1, m)
        mod[k] = nint + c1 + c2 - c2_prev
        c2_prev = c2
        s1_out[k] = s1
        c2_out[k] = c2
    return mod, s1_out, c2_out, d


def accumulated_error(s1, c2):
    """E = c2 - s1 / 2^20 after each sample, in modulus steps (-1 < E <= 1)."""
    return np.asarray(c2, dtype=float) - np.asarray(s1, dtype=float) / 2 ** FRAC_BITS
