#!/usr/bin/env python3
"""Figures of the standby deck (benches/standby.sp): the IP's supply power in standby and vctl's droop.

Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
  standby_power.raw   idd (the current of the IP's supply source, negative when it delivers), v(vdda)
                      and v(ref), 300 ns with the reference running into the held PFD
  standby_droop.raw   v(vctl) over 100 us of standby from the lock-voltage preset
Prints
  power_mw            mean of -idd x v(vdda) over the last POWER_CYCLES whole reference cycles, the
                      window starting at a rising reference edge (trapezoids on the simulator's points)
  droop_mv_100us      |vctl(0) - vctl(100 us)|, and vctl_change_mv signed (negative: vctl fell)
Exits non-zero when a file is missing, garbled or too short.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rawfile import read_in, vector_or  # noqa: E402

TREF = 10e-9
POWER_CYCLES = 20
DROOP_TIME = 100e-6


class PostError(Exception):
    """The deck's records cannot be measured."""


def rising(t, v, level):
    i = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def mean_over(t, y, t0, t1):
    """Time average of y over [t0, t1] by trapezoids, the ends interpolated."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise PostError(f"window {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns outside the record")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def power_mw(t, idd, vdd, vref):
    """Mean supply power over the last POWER_CYCLES reference cycles that fit in the record."""
    edges = rising(t, vref, 0.5 * float(np.max(vref)))
    starts = edges[edges + POWER_CYCLES * TREF <= t[-1]]
    if len(starts) == 0:
        raise PostError(f"the record holds no {POWER_CYCLES} whole reference cycles")
    t0 = starts[-1]
    return -mean_over(t, idd * vdd, t0, t0 + POWER_CYCLES * TREF) * 1e3


def droop_mv(t, vctl):
    if t[-1] < DROOP_TIME * (1 - 1e-9):
        raise PostError(f"the droop record ends at {t[-1] * 1e6:.2f} us, before {DROOP_TIME * 1e6:.0f} us")
    change = float(np.interp(DROOP_TIME, t, vctl) - vctl[0]) * 1e3
    return abs(change), change


def load(folder, name):
    return read_in(folder, name, PostError)


def get(vecs, name):
    """A vector by name (rawfile.vector also finds a saved current written as i(name))."""
    return vector_or(vecs, name, PostError)


def analyse(folder):
    p = load(folder, "standby_power.raw")
    t = get(p, "time")
    pw = power_mw(t, get(p, "idd"), get(p, "v(vdda)"), get(p, "v(ref)"))
    d = load(folder, "standby_droop.raw")
    droop, change = droop_mv(get(d, "time"), get(d, "v(vctl)"))
    return {"power_mw": pw, "droop_mv_100us": droop, "vctl_change_mv": change}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        res = analyse(folder)
    except PostError as e:
        print(f"standby_post: {e}", file=sys.stderr)
        return 1
    print(f"power_mw = {res['power_mw']:.4f}")
    print(f"droop_mv_100us = {res['droop_mv_100us']:.4f}")
    print(f"vctl_change_mv = {res['vctl_change_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
