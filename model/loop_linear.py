#!/usr/bin/env python3
"""Linear model of Kutani's loop for the loop bench's start: how a start error decays into lock_ppm.

The PFD and pump are taken as their average, a current Icp x (phase error in time) / Tref into the
third-order passive filter of blocks/lf.spice; the VCO integrates Kvco x vctl. State x = (v_in, v_c1,
v_ctl, e), with e the divided edge's lag behind its settled lag, in seconds:

    C2 dv_in/dt  = Icp e / Tref - (v_in - v_c1) / R1 - (v_in - v_ctl) / R3
    C1 dv_c1/dt  = (v_in - v_c1) / R1
    C3 dv_ctl/dt = (v_in - v_ctl) / R3
    de/dt        = -Kvco v_ctl / (N fref)          (VCO fast: the divided edge comes earlier)

The voltages are deviations from the settled ones. lock_ppm over a window [t0, t0 + T] is
|e(t0 + T) - e(t0)| / T: the mean frequency error of the divided clock, and so of the VCO.
x(t) = exp(A t) x(0), taken through A's eigenvectors (trajectory); close_response gives vctl's and the
lag's deviations after a close with a phase error alone, which benches/loop_post.py sets beside the loop
bench's measured close.

Values: typical elements of blocks/lf.spice (simulated one by one; C3 0.97 pF as drawn for the VCO's
larger load, its corner value taken as nominal), C3 with the VCO's load at the loop bench's lock voltage (1.2 pF: the VCO bench's 1.43 and 1.03 pF at 0.5 and 0.9 V, typical, taken at about
0.7 V), Icp = 100 uA (trim 16), N = 24.2 (word 12.1, with div2), Kvco = 68 MHz/V (band 9 of the VCO
bench's table near its 2.42 GHz point, 0.7 V, typical).
"""
import argparse

import numpy as np
import scipy.linalg as la

TYPICAL = dict(icp=100e-6, kvco=68e6, n=24.2, fref=100e6,
               r1=13.41e3, c1=120.0e-12, c2=4.01e-12, r3=10.71e3, c3=0.97e-12 + 1.2e-12)


def system(p):
    """State matrix A of dx/dt = A x, x = (v_in, v_c1, v_ctl, e)."""
    tref = 1.0 / p["fref"]
    a = np.zeros((4, 4))
    g1, g3 = 1.0 / p["r1"], 1.0 / p["r3"]
    a[0] = [-(g1 + g3) / p["c2"], g1 / p["c2"], g3 / p["c2"], p["icp"] / tref / p["c2"]]
    a[1] = [g1 / p["c1"], -g1 / p["c1"], 0.0, 0.0]
    a[2] = [g3 / p["c3"], 0.0, -g3 / p["c3"], 0.0]
    a[3] = [0.0, 0.0, -p["kvco"] / (p["n"] * p["fref"]), 0.0]
    return a


def window_ppm(a, x0, t0, t_window):
    """|e(t0 + T) - e(t0)| / T in ppm, from the start state x0."""
    e0 = (la.expm(a * t0) @ x0)[3]
    e1 = (la.expm(a * (t0 + t_window)) @ x0)[3]
    return abs(e1 - e0) / t_window * 1e6


def trajectory(a, x0, times):
    """States x(t) for each t in times (s, t >= 0) from x(0) = x0: rows of an array of shape (len, 4)."""
    times = np.asarray(times, dtype=float)
    if np.any(times < 0):
        raise ValueError("times must not be negative")
    w, v = np.linalg.eig(a)
    c = np.linalg.solve(v, x0)
    return np.real((v[None, :, :] * (c * np.exp(np.outer(times, w)))[:, None, :]).sum(axis=2))


def close_response(p, phase_s, times, preset_v=0.0):
    """(vctl deviation (V), lag deviation (s)) at times after a close with the phase error phase_s and
    every filter node preset_v from its settled voltage."""
    x = trajectory(system(p), np.array([preset_v, preset_v, preset_v, phase_s]), times)
    return x[:, 2], x[:, 3]


def slow_mode_preset(p, phase_s):
    """The common filter preset (V from the settled voltage) that, with the start error phase_s, leaves
    the loop's slowest mode unexcited.

    The slowest pole (near the filter's zero) sets how long a start error takes to leave the lock window.
    With l its left eigenvector of A (l A = lambda l), the mode's amplitude from x0 is l . x0; for
    x0 = (v, v, v, e) it vanishes at v = -l_e e / (l_in + l_c1 + l_ctl). The other modes decay at
    fc and above, so a start from this preset settles with them alone (the loop still corrects e).
    """
    w, vl = la.eig(system(p), left=True, right=False)
    k = int(np.argmin(np.abs(w.real)))
    l = vl[:, k].conj()
    return float(np.real(-l[3] * phase_s / (l[0] + l[1] + l[2])))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--phase-ns", type=float, default=0.55, help="start phase error, ns")
    ap.add_argument("--preset-mv", type=float, default=0.0, help="error of every filter preset, mV")
    ap.add_argument("--window-us", type=float, default=2.0, help="window: 200 reference cycles")
    args = ap.parse_args(argv)
    a = system(TYPICAL)
    poles = np.linalg.eigvals(a)
    print("poles_khz = " + ", ".join("%.1f%+.1fj" % (z.real / 2e3 / np.pi, z.imag / 2e3 / np.pi)
                                     for z in sorted(poles, key=lambda z: z.real)))
    v = args.preset_mv * 1e-3
    x0 = np.array([v, v, v, args.phase_ns * 1e-9])
    print("slow_mode_preset_mv = %.2f" % (slow_mode_preset(TYPICAL, args.phase_ns * 1e-9) * 1e3))
    for t_end in (3.5, 4.0, 5.2, 5.6, 6.0):
        t0 = (t_end - args.window_us) * 1e-6
        print("run %.1f us: window from %.1f us, lock_ppm = %.2f" %
              (t_end, t0 * 1e6, window_ppm(a, x0, t0, args.window_us * 1e-6)))


if __name__ == "__main__":
    main()
