"""Figures of the cp bench from the table that benches/cp.sp writes.

The table (cp_table.txt in the run folder, $SIGNOFF_DIR) has one row a DC point:
    vout_v  code  state  iout_a  pdd_w
state 0 is neither up nor down, 1 up only, 2 down only; iout_a is the current that the pump delivers
into out (positive raises vctl); pdd_w is the pump's supply power. At each code and output voltage
    Iup = I(up only) - I(neither)        Idn = I(neither) - I(down only)
both positive for a pump that works, and
    mismatch = |Iup - Idn| / ((Iup + Idn) / 2).
Printed: mismatch_pct (worst over codes 0, 16, 31 and every voltage), icp16_ua (Iup at code 16 and
0.9 V), offset_pct (the offset current, sunk from out with neither input, over Iup, at code 16 and
0.9 V) and power_mw (the pump's supply power at code 16, 0.9 V, neither input).
A missing, garbled or incomplete table, or a current of the wrong sign, stops it with exit code 1.
"""

import math
import os
import sys

CODES = (0, 16, 31)
STATES = (0, 1, 2)
SPAN = (0.5, 1.3)      # output voltages that the row covers
NOMINAL_V = 0.9        # where icp16, offset and power are read


class TableError(Exception):
    """The table cannot give the figures."""


def read_table(path):
    """{(code, state): [(vout, iout, pdd), ...] sorted by vout} from the file, checked for shape."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    table = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 5:
            raise TableError(f"{path}:{number}: {len(words)} columns, not 5")
        try:
            vout, code, state, iout, pdd = map(float, words)
        except ValueError:
            raise TableError(f"{path}:{number}: not numbers: {line.strip()[:60]}") from None
        if not all(map(math.isfinite, (vout, code, state, iout, pdd))):
            raise TableError(f"{path}:{number}: a value is not finite")
        key = (round(code), round(state))
        if key[0] not in CODES or key[1] not in STATES or abs(code - key[0]) > 1e-6 or abs(state - key[1]) > 1e-6:
            raise TableError(f"{path}:{number}: code {code:g}, state {state:g} is not one the bench sweeps")
        table.setdefault(key, []).append((vout, iout, pdd))
    missing = [key for key in ((c, s) for c in CODES for s in STATES) if key not in table]
    if missing:
        raise TableError(f"{path}: no rows for code/state {', '.join(f'{c}/{s}' for c, s in missing)}")
    grid = None
    for key, rows in table.items():
        rows.sort()
        volts = [round(row[0], 6) for row in rows]
        if len(set(volts)) != len(volts):
            raise TableError(f"{path}: code {key[0]} state {key[1]} repeats an output voltage")
        if grid is None:
            grid = volts
        elif volts != grid:
            raise TableError(f"{path}: code {key[0]} state {key[1]} has other output voltages than the rest")
    if len(grid) < 2 or grid[0] > SPAN[0] + 1e-6 or grid[-1] < SPAN[1] - 1e-6:
        raise TableError(f"{path}: output voltages {grid[0]:g}..{grid[-1]:g} V do not span {SPAN[0]:g}..{SPAN[1]:g} V")
    if not any(abs(v - NOMINAL_V) < 1e-6 for v in grid):
        raise TableError(f"{path}: no point at {NOMINAL_V:g} V")
    return table


def figures(table):
    """The bench's figures, and where the worst mismatch is. Raises TableError on a wrong sign."""
    worst = (-1.0, None, None)
    at_nominal = {}
    for code in CODES:
        rows = {state: table[(code, state)] for state in STATES}
        for (vout, i_none, pdd), (_, i_up, _), (_, i_down, _) in zip(rows[0], rows[1], rows[2]):
            up = i_up - i_none
            down = i_none - i_down
            if up <= 0 or down <= 0:
                raise TableError(f"code {code} at {vout:.3f} V: Iup = {up * 1e6:.3f} uA, Idn = {down * 1e6:.3f} uA;"
                                 " both must be positive (up raises out, down lowers it)")
            mismatch = abs(up - down) / ((up + down) / 2) * 100
            if mismatch > worst[0]:
                worst = (mismatch, code, vout)
            if code == 16 and abs(vout - NOMINAL_V) < 1e-6:
                at_nominal = {"up": up, "offset": -i_none, "power": pdd}
    if at_nominal["offset"] <= 0:
        raise TableError(f"the offset current at code 16, {NOMINAL_V:g} V is {at_nominal['offset'] * 1e6:.3f} uA: it must sink")
    values = {
        "mismatch_pct": worst[0],
        "icp16_ua": at_nominal["up"] * 1e6,
        "offset_pct": at_nominal["offset"] / at_nominal["up"] * 100,
        "power_mw": at_nominal["power"] * 1e3,
    }
    return values, worst[1], worst[2]


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    path = argv[1] if len(argv) > 1 else (os.path.join(folder, "cp_table.txt") if folder else None)
    if path is None:
        print("cp_post: give the table's path or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        values, code, vout = figures(read_table(path))
    except TableError as problem:
        print(f"cp_post: {problem}", file=sys.stderr)
        return 1
    print(f"# worst mismatch at code {code}, out {vout:.3f} V")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
