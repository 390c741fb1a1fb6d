#!/usr/bin/env python3
"""The drawn pump's switch-pair line loads, from signoff's extraction.

    python3 layout/pair_loads.py build/extracted/cp.spice

A pair's two lines must switch together, so their loads must be equal, not just small (R-6). For each
pair (the inverters' outputs upo/upx and dnbo/dnx, the switch gate lines guo/gux and gdo/gdx) this
prints each line's extracted wiring capacitance, the sum of every capacitor with one plate on the net
(to ground and to any other net), in fF, and the pair's difference. Device capacitances (gates,
junctions) are the models' and are not in these lines. A net missing from the extraction, or one
that no capacitor touches, is an error: a line that can't be measured fails.
"""
import sys

PAIRS = (("upo", "upx"), ("dnbo", "dnx"), ("guo", "gux"), ("gdo", "gdx"))
SCALE = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class LoadError(Exception):
    pass


def number(text):
    t = text.strip().lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if t.endswith(suffix):
            t, mul = t[: -len(suffix)], SCALE[suffix]
            break
    else:
        mul = 1.0
    try:
        return float(t) * mul
    except ValueError:
        raise LoadError(f"unreadable capacitance {text!r}") from None


def loads(lines):
    """Sum of capacitance on each net (farads), and the set of nets that appear at all."""
    text = []
    for line in lines:                       # join continuation lines
        if line.startswith("+") and text:
            text[-1] += " " + line[1:].strip()
        else:
            text.append(line.strip())
    total, nets = {}, set()
    for line in text:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            nets.update(tok[2:])
            continue
        if tok[0][0] in "xXmM":
            nets.update(t for t in tok[1:] if "=" not in t)
            continue
        if tok[0][0] in "cC":
            if len(tok) < 4:
                raise LoadError(f"short capacitor line: {line!r}")
            a, b, c = tok[1], tok[2], number(tok[3])
            nets.update((a, b))
            for n in {a, b}:
                total[n] = total.get(n, 0.0) + c
    return total, nets


def table(lines, pairs=PAIRS):
    total, nets = loads(lines)
    rows = []
    for a, b in pairs:
        for n in (a, b):
            if n not in nets:
                raise LoadError(f"net {n} is not in the extraction")
            if n not in total:
                raise LoadError(f"no capacitor on net {n}: the extraction carries no wiring")
        ca, cb = total[a] * 1e15, total[b] * 1e15
        rows.append((a, ca, b, cb, ca - cb))
    return rows


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            rows = table(f.readlines())
    except (OSError, LoadError) as e:
        print(f"pair_loads: {e}", file=sys.stderr)
        return 1
    print(f"pair line loads, extracted wiring ({argv[1]})")
    print(f"{'pair':<11}{'line a fF':>10}{'line b fF':>10}{'a - b fF':>10}")
    for a, ca, b, cb, d in rows:
        print(f"{a + '/' + b:<11}{ca:>10.2f}{cb:>10.2f}{d:>+10.2f}")
    print(f"largest difference {max(abs(r[4]) for r in rows):.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
