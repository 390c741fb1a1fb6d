#!/usr/bin/env python3
"""Checks of the plan's arithmetic for the cases of the second review of the plan (docs/review.md).

Each case is run on the MASH's equations (model/mash.py), not on circuits. Cases 1 and 4 take the code q
that kutani_mash2 now gives and the DAC's pulse of model/loop.py (the cell cdac is not drawn yet).
Prints one line a case with the figure that decides whether the case holds for the plan.
Run: python3 model/review2_cases.py
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mash import FRAC_BITS, accumulated_error, mash2  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.loop import DAC_N_CK2  # noqa: E402

F_REF = 100e6
STEP_S = 2 / 2.4e9          # one modulus step at the PFD: two VCO periods at 2.4 GHz


def spur_dbc(err_steps, f_vco=2.4e9, f_max=1e6):
    """Largest spectral line below f_max of a per-reference-cycle time error (in steps) as a VCO phase
    spur, dBc.

    Inside the loop's bandwidth the VCO's time error follows the PFD's, so a line of amplitude a (s)
    gives a phase deviation 2 pi f_vco a and sidebands 20 log10(pi f_vco a) below the carrier; f_max
    (1 MHz, twice the loop's bandwidth) keeps the lines the loop passes.
    """
    x = np.asarray(err_steps, dtype=float) * STEP_S
    x = x - x.mean()
    n = x.size
    spec = np.abs(np.fft.rfft(x * np.hanning(n))) * 2 / (0.5 * n)
    kmax = int(f_max * n / F_REF)
    k = int(np.argmax(spec[1:kmax])) + 1
    return 20 * np.log10(np.pi * f_vco * spec[k]), k * F_REF / n


def case1():
    """Plain 6-bit truncation of E (LSB 1/32 step) at 12 + 2^-14, against kutani_mash2's code q (the
    first difference of s2's top five bits): the error each leaves uncancelled, as a spur."""
    n = 2 ** 17
    mod, s1, c2, _, q = mash2(12, 2 ** (FRAC_BITS - 14), n, with_q=True)
    e = accumulated_error(s1, c2)
    plain = e - np.floor(e * 32) / 32                    # what a 6-bit truncated code leaves
    spur_plain, f_plain = spur_dbc(plain)
    shaped = e - q / 32                                  # what kutani_mash2's q leaves
    spur_shaped, f_shaped = spur_dbc(shaped)
    print(f"case 1: plain truncation spur {spur_plain:.1f} dBc at {f_plain / 1e3:.0f} kHz; "
          f"kutani_mash2's q {spur_shaped:.1f} dBc at {f_shaped / 1e3:.0f} kHz (limit -40 dBc), lines below 1 MHz; "
          f"|E - q/32| <= {np.max(np.abs(shaped)) * 32:.3f}/32 step")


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
    """Charge error of a DAC pulse one divided period long, E x (modulus / 12 - 1), against the built
    pulse of a fixed DAC_N_CK2 ck2 periods, whose length follows only the VCO's frequency (ppm)."""
    mod, s1, c2, _, q = mash2(12, 314159, 2 ** 16, with_q=True)
    e = accumulated_error(s1, c2)
    code = e - e.mean()
    err = code * (mod / 12.0 - 1)
    print(f"case 4: correction {np.std(code):.2f} step rms, modulus {np.std(mod):.2f} rms, "
          f"width-borne error {np.std(err):.4f} step rms = {np.std(err) * STEP_S * 1e12:.1f} ps rms with a "
          f"one-period pulse; the built pulse lasts {DAC_N_CK2} ck2 periods whatever the modulus "
          f"(model/loop.py's Dac), so no modulus term is left")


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
