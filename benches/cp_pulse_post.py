"""Figures of the pump's pulse-charge bench (benches/cp_pulse.sp) from the records it writes.

Each record, cp_pulse_CODE in the run folder ($SIGNOFF_DIR) for CODE in 0, 16, 31, has a header line
    time iout_a qout_c vout_v
and one row a time point: iout_a is the current the pump delivers into its held output (positive raises
vctl), qout_c its integral (the deck's charge meter, integrated by the simulator with the circuit's own
rule), vout_v the held output voltage. The schedule comes from the deck (run.sp, its `.param` lines):
at level k = 0 .. nlev - 1 the output sits at vlo + k vstep, and window j = 0, 1, 2 spans
    [t0 + k tl + ts + j tw, t0 + k tl + ts + (j + 1) tw]
with neither input in window 0, a 1 ns up pulse in window 1 and a 1 ns down pulse in window 2.
With Q_j the charge delivered over window j (qout at its end less qout at its start, interpolated):
    Qup = Q1 - Q0          (charge into out; the offset current and leakage, in Q0 too, cancel)
    Qdn = Q0 - Q2          (charge taken from out)
    mismatch = |Qup - Qdn| / ((Qup + Qdn) / 2)
Printed:
    pulse_mismatch_pct   the largest mismatch over every code and level, in %
    pulse_worst_code     the trim code and pulse_worst_vout_v the output level where it occurs
    qup_fc_min, qup_fc_max, qdn_fc_min, qdn_fc_max   the pulse charges' range, fC
A missing or garbled record, a window outside the record, an output level off its schedule by more than
10 mV, or a charge that is not positive (a swapped edge or sign) stops the script with an error.
"""

import math
import os
import re
import sys

import numpy as np

CODES = (0, 16, 31)
COLUMNS = ("time", "iout_a", "qout_c", "vout_v")
PARAMS = ("t0", "tl", "ts", "tw", "nlev", "vlo", "vstep")
LEVEL_TOL = 0.010  # V: the held output must sit at its scheduled level
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PostError(Exception):
    """A record or the deck cannot give the figures."""


def spice_number(text):
    """A SPICE number with an optional scale suffix (10n, 0.5, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise PostError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def schedule(deck_path):
    """The windows' parameters from the deck's .param lines."""
    try:
        with open(deck_path) as stream:
            text = stream.read()
    except OSError as error:
        raise PostError(f"cannot read {deck_path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line):
                found[name.lower()] = value
    missing = [name for name in PARAMS if name not in found]
    if missing:
        raise PostError(f"{deck_path}: no .param {', '.join(missing)}")
    values = {name: spice_number(found[name]) for name in PARAMS}
    values["nlev"] = int(round(values["nlev"]))
    if values["nlev"] < 1 or min(values[n] for n in ("tl", "ts", "tw")) <= 0 or values["ts"] + 3 * values["tw"] > values["tl"]:
        raise PostError(f"{deck_path}: windows do not fit their period")
    return values


def read_record(path):
    """Dict of column -> array, checked for header, shape, numbers and time order."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream.read().splitlines() if line.strip()]
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None
    if not lines or tuple(word.lower() for word in lines[0]) != COLUMNS:
        raise PostError(f"{path}: header is not {' '.join(COLUMNS)}")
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
    if len(rows) < 10:
        raise PostError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise PostError(f"{path}: time goes back")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def charge(t, q, a, b):
    """The charge over [a, b]: q(b) - q(a), q interpolated; a and b inside the record."""
    if a < t[0] or b > t[-1] or b <= a:
        raise PostError(f"window {a:.4g}..{b:.4g} s is outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    return float(np.interp(b, t, q) - np.interp(a, t, q))


def charges(record, sched):
    """List of (level voltage, Qup, Qdn) for each level of one record."""
    t, q, v = record["time"], record["qout_c"], record["vout_v"]
    out = []
    for k in range(sched["nlev"]):
        start = sched["t0"] + k * sched["tl"] + sched["ts"]
        level = sched["vlo"] + k * sched["vstep"]
        span = (t >= start) & (t <= start + 3 * sched["tw"])
        if not np.any(span) or np.max(np.abs(v[span] - level)) > LEVEL_TOL:
            raise PostError(f"output is not held at {level:.3f} V in its windows")
        qw = [charge(t, q, start + j * sched["tw"], start + (j + 1) * sched["tw"]) for j in range(3)]
        qup, qdn = qw[1] - qw[0], qw[0] - qw[2]
        if qup <= 0 or qdn <= 0:
            raise PostError(f"at {level:.3f} V a pulse charge is not positive (Qup {qup:.3g} C, Qdn {qdn:.3g} C)")
        out.append((level, qup, qdn))
    return out


def figures(records, sched):
    """records: dict code -> record. Returns the printed figures."""
    worst = None
    qups, qdns = [], []
    for code in sorted(records):
        for level, qup, qdn in charges(records[code], sched):
            mismatch = 100.0 * abs(qup - qdn) / (0.5 * (qup + qdn))
            qups.append(qup)
            qdns.append(qdn)
            if worst is None or mismatch > worst[0]:
                worst = (mismatch, code, level)
    if worst is None:
        raise PostError("no records")
    return {"pulse_mismatch_pct": worst[0], "pulse_worst_code": worst[1], "pulse_worst_vout_v": worst[2],
            "qup_fc_min": min(qups) * 1e15, "qup_fc_max": max(qups) * 1e15,
            "qdn_fc_min": min(qdns) * 1e15, "qdn_fc_max": max(qdns) * 1e15}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        sched = schedule(os.path.join(folder, "run.sp"))
        records = {code: read_record(os.path.join(folder, f"cp_pulse_{code}")) for code in CODES}
        values = figures(records, sched)
    except PostError as problem:
        print(f"cp_pulse_post: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
