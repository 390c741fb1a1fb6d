"""Figures of the cpen bench from the table that benches/cpen.sp writes.

The table (cpen_table.txt in the run folder, $SIGNOFF_DIR) has a header line of names and one row a time
point:
    time  xa  xp  iu  id
xa, xp are out - n1 of the enable fixture (A) and the preset fixture (P): the voltage across the filter's
R1, which is Ibleed x R1 (168 mV) when the bleed flows alone. iu is the current that the up-held pump
delivers into its held output, id that of the dn-held pump: both are released by cp_en at ten with pre = 1
(iu = Iup, id = -Idn), and at tpre pre falls (iu becomes Iup - Ibleed, id stays). A's cp_en rises at ten,
P's pre falls at tpre; the times come from the deck (run.sp, `.param ten=<ns>n`, `.param tpre=<ns>n`).

Printed:
  enable_excursion_mv, pre_excursion_mv
      the largest |mean of out - n1 over a reference cycle - its settled value| over the cycles that start
      in [t, t + 1 us] after the release t (ten for A, tpre for P); cycles are [t + k T, t + (k + 1) T],
      T = 10 ns; the settled value is the mean over the last 20 cycles of the record (the PFD's pulses make
      a ripple inside each cycle, which is the reference spur's, not the release's)
  enable_peak_mv, pre_peak_mv
      the same with the instantaneous value in place of the cycle means (ripple included)
  ready_ns
      time from ten until iu and id both stay within 2 % of their settled values before tpre (the mean
      over the 100 ns before tpre): the later of the two
  pre_ready_ns
      the same from tpre, against the settled values at the end of the record (the mean of its last 100 ns)
A current that has not settled (the means over the two halves of the last 100 ns of its span differ by
more than 0.5 %) or has the wrong sign stops the script, as does a missing, garbled or
short table.
"""

import math
import os
import re
import sys

import numpy as np

COLUMNS = ("time", "xa", "xp", "iu", "id")
TREF = 10e-9            # reference period
WINDOW = 1e-6           # the excursion is taken over the first microsecond after the release
SETTLED_CYCLES = 20     # cycles at the end of the record that give the settled value
TAIL = 100e-9           # the held currents' settled values: mean over the last 100 ns
BAND = 0.02             # ready: within 2 % of settled
DRIFT = 0.005           # a held current whose mean moves more than this between TAIL's two halves


class PostError(Exception):
    """The table or deck cannot give the figures."""


def read_table(path):
    """Dict of column name -> array, checked for names, shape, numbers and time order."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream.read().splitlines() if line.strip()]
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise PostError(f"{path}: empty")
    head = [name.lower() for name in lines[0]]
    if tuple(head) != COLUMNS:
        raise PostError(f"{path}: header {' '.join(lines[0])[:80]} is not {' '.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(COLUMNS):
            raise PostError(f"{path}:{number}: {len(words)} columns, not {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PostError(f"{path}:{number}: not numbers") from None
        if not all(map(math.isfinite, values)):
            raise PostError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    data = np.array(rows)
    if data.shape[0] < 10:
        raise PostError(f"{path}: only {data.shape[0]} rows")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PostError(f"{path}: time does not increase")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def release_times(deck_path):
    """The deck's `.param ten=<value>n` and `.param tpre=<value>n`, in seconds."""
    try:
        with open(deck_path, encoding="utf-8", errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise PostError(f"cannot read the deck {deck_path}: {error.strerror}") from None
    times = []
    for name in ("ten", "tpre"):
        found = re.findall(r"^\.param\s+" + name + r"\s*=\s*([0-9.]+)n\s*$", text, re.M | re.I)
        if len(found) != 1:
            raise PostError(f"{deck_path}: expected one line '.param {name}=<ns>n', found {len(found)}")
        times.append(float(found[0]) * 1e-9)
    return tuple(times)


def mean_over(t, y, t0, t1):
    """Time average of the piecewise-linear y(t) over [t0, t1] (inside the record)."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise PostError(f"window {t0 * 1e9:.1f}..{t1 * 1e9:.1f} ns is outside the record")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def excursion(t, x, t_rel):
    """(largest |cycle mean - settled|, largest |instantaneous - settled|) over [t_rel, t_rel + WINDOW], V."""
    t_end = t[-1]
    settled = mean_over(t, x, t_end - SETTLED_CYCLES * TREF, t_end)
    if t_rel + WINDOW > t_end - SETTLED_CYCLES * TREF:
        raise PostError("the record ends before the window and the settled cycles after it")
    starts = t_rel + TREF * np.arange(int(round(WINDOW / TREF)))
    means = np.array([mean_over(t, x, a, a + TREF) for a in starts])
    inside = (t >= t_rel) & (t <= t_rel + WINDOW)
    peak = float(np.max(np.abs(x[inside] - settled)))
    return float(np.max(np.abs(means - settled))), peak


def ready_time(t, i, t_rel, t_end, sign):
    """Time from t_rel until i stays within BAND of its settled value (the mean over [t_end - TAIL, t_end])
    for the rest of [t_rel, t_end]; sign: the settled value's sign."""
    settled = mean_over(t, i, t_end - TAIL, t_end)
    if settled * sign <= 0:
        raise PostError(f"settled current {settled * 1e6:.3f} uA has the wrong sign (expected {'+' if sign > 0 else '-'})")
    first = mean_over(t, i, t_end - TAIL, t_end - TAIL / 2)
    second = mean_over(t, i, t_end - TAIL / 2, t_end)
    if abs(second - first) > DRIFT * abs(settled):
        raise PostError(f"current not settled: its mean moves {1e6 * (second - first):.3f} uA between the two halves "
                        f"of the {TAIL * 1e9:.0f} ns before {t_end * 1e9:.0f} ns")
    span = (t >= t_rel) & (t < t_end - 1e-12)
    if not np.any(span):
        raise PostError("no samples after the release")
    outside = np.nonzero(span & (np.abs(i - settled) > BAND * abs(settled)))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= t.size or t[k + 1] > t_end:
        raise PostError("the current is outside its band at the end of its span")
    # interpolate where it re-enters the band between samples k and k + 1
    edge = settled + np.sign(i[k] - settled) * BAND * abs(settled)
    frac = (edge - i[k]) / (i[k + 1] - i[k]) if i[k + 1] != i[k] else 1.0
    return float(t[k] + min(max(frac, 0.0), 1.0) * (t[k + 1] - t[k]) - t_rel)


def figures(table, t_en, t_pre):
    t = table["time"]
    if not t[0] < t_en < t_pre < t[-1]:
        raise PostError(f"releases at {t_en * 1e9:.1f} and {t_pre * 1e9:.1f} ns are not in order inside the record")
    out = {}
    for tag, x, t_rel in (("enable", "xa", t_en), ("pre", "xp", t_pre)):
        worst, peak = excursion(t, table[x], t_rel)
        out[f"{tag}_excursion_mv"] = worst * 1e3
        out[f"{tag}_peak_mv"] = peak * 1e3
    out["ready_ns"] = 1e9 * max(ready_time(t, table["iu"], t_en, t_pre, +1),
                                ready_time(t, table["id"], t_en, t_pre, -1))
    out["pre_ready_ns"] = 1e9 * max(ready_time(t, table["iu"], t_pre, t[-1], +1),
                                    ready_time(t, table["id"], t_pre, t[-1], -1))
    return out


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table_path = argv[1] if len(argv) > 1 else os.path.join(folder, "cpen_table.txt")
    deck_path = argv[2] if len(argv) > 2 else os.path.join(folder, "run.sp")
    try:
        values = figures(read_table(table_path), *release_times(deck_path))
    except PostError as problem:
        print(f"cpen_post: {problem}", file=sys.stderr)
        return 1
    for name in ("enable_excursion_mv", "ready_ns", "pre_excursion_mv", "pre_ready_ns", "enable_peak_mv",
                 "pre_peak_mv"):
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
