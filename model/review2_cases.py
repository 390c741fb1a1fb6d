#!/usr/bin/env python3
"""Checks of the plan's arithmetic for the cases of the second review of the plan (docs/review.md).

Each case is run on the MASH's equations (model/mash.py), not on circuits: the parts that the cases
concern (the cancellation DAC, the sequencer's standby rule, the lock detector) are not built yet.
Prints one line a case with the figure that decides whether the case holds for the plan.
Run: python3 model/review2_cases.py
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mash import FRAC_BITS, accumulated_error, mash2  # noqa: E402

F_REF = 100e6
STEP_S = 2 / 2.4e9          # one modulus step at the PFD: two VCO periods at 2.4 GHz


def spur_dbc(err_steps, f_vco=2.4e9):
    """Largest spectral line of a per-reference-cycle time error (in steps) as a VCO phase spur, dBc.

    Inside the loop's bandwidth the VCO's time error follows the PFD's, so a line of amplitude a (s)
    gives a phase deviation 2 pi f_vco a and sidebands 20 log10(pi f_vco a) below the carrier.
    """
    x = np.asarray(err_steps, dtype=float) * STEP_S
    x = x - x.mean()
    n = x.size
    spec = np.abs(np.fft.rfft(x * np.hanning(n))) * 2 / (0.5 * n)
    k = int(np.argmax(spec[1:])) + 1
    return 20 * np.log10(np.pi * f_vco * spec[k]), k * F_REF / n


def case1():
    """Plain 6-bit truncation of E (LSB 1/32 step) at 12 + 2^-14, against the noise-shaped code."""
    n = 2 ** 17
    mod, s1, c2, _ = mash2(12, 2 ** (FRAC_BITS - 14), n)
    e = accumulated_error(s1, c2)
    plain = e - np.floor(e * 32) / 32                    # what a 6-bit DAC leaves uncorrected
    spur_plain, f_plain = spur_dbc(plain)
    # Suggested fix: 5-bit truncation of acc2's residue, first difference sent: the residue left is the
    # first difference of a truncation error, shaped out of band.
    r5 = np.floor(s1 / 2 ** (FRAC_BITS - 5)) / 32
    t = s1 / 2 ** FRAC_BITS - r5
    shaped = np.diff(t, prepend=t[0])
    spur_shaped, f_shaped = spur_dbc(shaped)
    print(f"case 1: plain truncation spur {spur_plain:.1f} dBc at {f_plain / 1e3:.0f} kHz; "
          f"noise-shaped code {spur_shaped:.1f} dBc at {f_shaped / 1e3:.0f} kHz (limit -40 dBc)")


def case2():
    """Cycles from a standby request until |E| <= 1/4 step, and <= 1/2 step, at 12.0 with e1 = 0.5."""
    n = 2 ** 21
    _, s1, c2, _ = mash2(12, 0, n, s1=2 ** (FRAC_BITS - 1))
    e = np.abs(accumulated_error(s1, c2))
    q = np.nonzero(e <= 0.25)[0]
    h = np.nonzero(e <= 0.5)[0]
    quarter = f"{q[0]} cycles ({q[0] / F_REF * 1e3:.2f} ms)" if q.size else f"none in {n} cycles ({n / F_REF * 1e3:.0f} ms)"
    print(f"case 2: at 12.0 from e1 = 0.5, first |E| <= 1/4 step after {quarter}; "
          f"first |E| <= 1/2 step after {h[0] if h.size else 'none'} cycles")


def case4():
    """Charge error of a DAC pulse one divided period long: E x (modulus / 12 - 1), rms in steps and ps."""
    mod, s1, c2, _ = mash2(12, 314159, 2 ** 16)
    e = accumulated_error(s1, c2)
    code = e - e.mean()
    err = code * (mod / 12.0 - 1)
    print(f"case 4: correction {np.std(code):.2f} step rms, modulus {np.std(mod):.2f} rms, "
          f"width-borne error {np.std(err):.4f} step rms = {np.std(err) * STEP_S * 1e12:.1f} ps rms")


def case5(w=1024, offset_ppm=-830.0, windows=64):
    """Window counts of divided edges against W reference cycles, divided clock offset_ppm off."""
    f_div = F_REF * (1 + offset_ppm * 1e-6)
    edges = np.arange(0, (windows + 1) * w * 1.1) / f_div
    bounds = np.arange(windows + 1) * w / F_REF
    counts = np.diff(np.searchsorted(edges, bounds))
    within1 = np.all(np.abs(counts - w) <= 1)
    drift = np.cumsum(counts - w)
    print(f"case 5: counts {counts.min()}..{counts.max()} against W = {w}: every window within +-1: "
          f"{within1}; accumulated count error after {windows} windows: {drift[-1]}")


def main():
    case1()
    case2()
    case4()
    case5()


if __name__ == "__main__":
    main()
