#!/usr/bin/env python3
"""The drawn pump's netlist for simulation: signoff's extraction with its parallel fingers merged.

    python3 layout/merge_fingers.py build/extracted/cp.spice build/extracted/cp_sim.spice

`signoff extract` writes the drawn block flat, one device per drawn finger: the pump's 111 schematic
instances (133 units) come out as 283 transistors, and the whole-transistor loop, which evaluates each of
them at every time point, ran 1.40 times slower on it (docs/design-notes.md). Fingers that share every
terminal, the model, W and L are one device to the simulator; this writes each such group as one
instance with mult = m = N, the schematic's own form (the kit scales a device's mismatch by
1/sqrt(l w mult), so N merged fingers keep the spread of N drawn ones). Each finger's drain and source
areas and perimeters are taken on the group's own drain net (a finger drawn the other way round swaps
them) and averaged, so the merged device carries the drawn junctions' total area and perimeter.
Every other line (the subcircuit's ports, the capacitors that the extraction found, MIM devices, devices
with no parallel twin) is written as it came. signoff checks the result against the schematic where a
configuration names it (`extracted`).
"""
import sys
from collections import OrderedDict

MOS_TAG = "fet_"
AREAS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


def number(text):
    """A SPICE number: 1.5, 2e-3, 1.53956k, 3meg."""
    t = text.strip().lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if t.endswith(suffix):
            try:
                return float(t[: -len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(t)
    except ValueError:
        raise NetlistError(f"unreadable number {text!r}") from None


def _mos(tokens):
    """(name, d, g, s, b, model, {param: text}) of a transistor line, or None for any other line."""
    if len(tokens) < 6 or tokens[0][0] not in "xX" or MOS_TAG not in tokens[5]:
        return None
    params = OrderedDict()
    for t in tokens[6:]:
        if "=" not in t:
            raise NetlistError(f"transistor {tokens[0]}: unreadable parameter {t!r}")
        k, v = t.split("=", 1)
        params[k.lower()] = v
    for k in ("w", "l"):
        if k not in params:
            raise NetlistError(f"transistor {tokens[0]} has no {k}")
    if "m" in params or "mult" in params:
        raise NetlistError(f"transistor {tokens[0]} is already multiplied")
    return tokens[0], tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], params


def merge(lines):
    """The netlist's lines with parallel transistors merged; returns (lines, devices in, devices out)."""
    if not any(l.lower().startswith(".subckt") for l in lines):
        raise NetlistError("no .subckt line")
    groups = OrderedDict()        # key -> [first line index, d, s, [params oriented to d], name, g, b, model]
    slot = {}                     # line index -> key of the group written there
    n_in = 0
    out = list(lines)
    for i, line in enumerate(lines):
        if line.startswith("+"):
            raise NetlistError(f"line {i + 1}: continuation lines are not read")
        dev = _mos(line.split())
        if dev is None:
            continue
        n_in += 1
        name, d, g, s, b, model, p = dev
        key = (model, g, b, frozenset((d, s)), p["w"], p["l"])
        if key not in groups:
            groups[key] = [i, d, s, [], name, g, b, model]
            slot[i] = key
        else:
            out[i] = None
        gd = groups[key][1]
        oriented = OrderedDict(p)
        if d != gd:               # drawn the other way round: its source sits on the group's drain net
            for a, b2 in AREAS.items():
                if b2 in p:
                    oriented[a] = p[b2]
        groups[key][3].append(oriented)
    for i, key in slot.items():
        _, d, s, members, name, g, b, model = groups[key]
        n = len(members)
        if n == 1:
            continue              # written as it came
        p = OrderedDict(members[0])
        for a in AREAS:
            if a in p:
                p[a] = f"{sum(number(m[a]) for m in members) / n:.6g}"
        text = " ".join(f"{k}={v}" for k, v in p.items())
        out[i] = f"{name} {d} {g} {s} {b} {model} {text} mult={n} m={n}\n"
    return [l for l in out if l is not None], n_in, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            lines = f.readlines()
        merged, n_in, n_out = merge(lines)
    except (OSError, NetlistError) as e:
        print(f"merge_fingers: {e}", file=sys.stderr)
        return 1
    if n_in == 0:
        print(f"merge_fingers: no transistor in {argv[1]}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(f"* generated by layout/merge_fingers.py from {argv[1]}: {n_in} drawn fingers as {n_out} devices\n")
        f.writelines(merged)
    print(f"merge_fingers: {n_in} transistors -> {n_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
