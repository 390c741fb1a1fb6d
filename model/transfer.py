"""Kutani's loop as linear transfer functions: open loop, bandwidth, phase margin and noise transfers.

The PFD and pump are their small-signal gain Kpd = dQ/dphi (A: charge a cycle per second of phase
error, Icp for an ideal pump) at the lock point, the filter its transimpedance Z(s) from the pump's
output to v_ctl, the VCO Kvco = df/dvctl (Hz/V) at the lock voltage, the divider 1/N (N = 2 x modulus):

    Z(s)  = c (s I - A)^-1 b               (A, b, c of model/loop.py's filter)
    G(s)  = Kpd Kvco Z(s) / (N s)          open-loop gain; fc where |G(j 2 pi fc)| = 1,
                                           phase margin = 180 deg + arg G(j 2 pi fc)

Transfers to the VCO's output phase theta (rad), one-sided spectra S_theta (rad^2/Hz):

    pump or bias current noise i_n (A^2/Hz):     theta / i_n = 2 pi Kvco Z(s) / (s (1 + G(s)))
    filter noise at v_ctl v_n (V^2/Hz):          theta / v_n = 2 pi Kvco / (s (1 + G(s)))
    the free-running VCO's phase noise L(f):     S_theta = 2 x 10^(L / 10) |1 / (1 + G(s))|^2
    a charge error a cycle dq (C) at f_ref:      as a current dq f_ref, through theta / i_n

The integrated rms jitter of a one-sided S_theta over [f1, f2] is sqrt(int S_theta df) / (2 pi f_vco).
"""
from __future__ import annotations

import numpy as np
from scipy.optimize import brentq

from model.loop import filter_matrix


def z_filter(filt, f_hz):
    """Transimpedance in -> v_ctl (ohm) at the frequencies f_hz."""
    a, b = filter_matrix(filt.r1, filt.c1, filt.c2, filt.r3, filt.c3)
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    out = np.empty(f.size, dtype=complex)
    eye = np.eye(3)
    for k, fk in enumerate(f):
        out[k] = np.linalg.solve(2j * np.pi * fk * eye - a, b)[2]
    return out


def open_loop(filt, kpd, kvco, n, f_hz):
    s = 2j * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
    return kpd * kvco * z_filter(filt, f_hz) / (n * s)


def fc_pm(filt, kpd, kvco, n):
    """(unity-gain frequency in Hz, phase margin in degrees) of the open loop."""
    if not (kpd > 0 and kvco > 0 and n > 0):
        raise ValueError(f"loop gains must be positive (Kpd {kpd}, Kvco {kvco}, N {n})")

    def mag(lf):
        return np.log(abs(open_loop(filt, kpd, kvco, n, np.exp(lf))[0]))

    lo, hi = np.log(1e3), np.log(100e6)
    if not mag(lo) > 0 > mag(hi):
        raise ValueError("open loop has no unity crossing between 1 kHz and 100 MHz")
    fc = float(np.exp(brentq(mag, lo, hi, xtol=1e-10)))
    pm = 180.0 + np.degrees(np.angle(open_loop(filt, kpd, kvco, n, fc)[0]))
    return fc, float(pm)


def current_to_phase(filt, kpd, kvco, n, f_hz):
    """theta / i_n (rad/A) for a current injected at the pump's output."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    g = open_loop(filt, kpd, kvco, n, f_hz)
    return 2 * np.pi * kvco * z_filter(filt, f_hz) / (s * (1 + g))


def vctl_to_phase(filt, kpd, kvco, n, f_hz):
    """theta / v_n (rad/V) for a noise voltage at v_ctl."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    g = open_loop(filt, kpd, kvco, n, f_hz)
    return 2 * np.pi * kvco / (s * (1 + g))


def vco_to_phase(filt, kpd, kvco, n, f_hz):
    """theta / theta_vco: the loop's high-pass on the free-running VCO's phase."""
    return 1.0 / (1 + open_loop(filt, kpd, kvco, n, f_hz))


def integrate_jitter_s(f_hz, s_theta, f_vco, f1=10e3, f2=50e6):
    """rms jitter (s) of a one-sided phase spectrum S_theta (rad^2/Hz) over [f1, f2], trapezoids in
    log-frequency on the given grid (which must span [f1, f2])."""
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(s_theta, dtype=float)
    if f.shape != s.shape or f.size < 2 or not np.all(np.diff(f) > 0):
        raise ValueError("spectrum: frequencies must rise and match the values")
    if f[0] > f1 * (1 + 1e-9) or f[-1] < f2 * (1 - 1e-9):
        raise ValueError(f"spectrum spans {f[0]:.3g}..{f[-1]:.3g} Hz, not {f1:.3g}..{f2:.3g} Hz")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ValueError("spectrum: negative or non-finite values")
    sel = (f >= f1 * (1 - 1e-9)) & (f <= f2 * (1 + 1e-9))
    fi, si = f[sel], s[sel]
    # add the exact ends by log-log interpolation
    if fi[0] > f1:
        fi = np.r_[f1, fi]
        si = np.r_[np.exp(np.interp(np.log(f1), np.log(f), np.log(np.maximum(s, 1e-300)))), si]
    if fi[-1] < f2:
        fi = np.r_[fi, f2]
        si = np.r_[si, np.exp(np.interp(np.log(f2), np.log(f), np.log(np.maximum(s, 1e-300))))]
    var = np.trapezoid(si, fi)
    return float(np.sqrt(var) / (2 * np.pi * f_vco))
