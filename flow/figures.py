"""The routed logic's figures from flow/run's reports, printed as `name = value` lines.

    python3 flow/figures.py --sta slow=STA_SLOW.rpt --sta fast=STA_FAST.rpt \
        --route-log 5_2_route.log --power POWER.rpt

Each STA report is flow/report.tcl's output at one corner, in sections headed "== NAME" and closed by
"== end": OpenSTA's "worst slack max S" (setup) and "worst slack min S" (hold), the divided clock's
period ("clk_div P"), and OpenROAD's antenna check ("Found N net violations"). The setup and hold
figures are the worst (least) over the corners; the antenna count the largest. The route log is the
detailed router's: its last "Number of violations = N" is the DRC count that routing ended with. The
power report is OpenSTA's report_power; its Total row's last column, in watts, gives power_mw.
A missing file, section or line, or an unreadable number, raises FigureError (exit 1).
"""
import argparse
import math
import re
import sys


class FigureError(Exception):
    pass


def read(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as e:
        raise FigureError("cannot read %s: %s" % (path, e))


def sections(text, where="report"):
    """{name: body} of a report in '== NAME' sections; it must end with '== end'."""
    parts = {}
    name = None
    for line in text.splitlines():
        m = re.match(r"^== (\w+)\s*$", line)
        if m:
            name = m.group(1)
            if name in parts:
                raise FigureError("%s: section %s twice" % (where, name))
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    if "end" not in parts:
        raise FigureError("%s: no '== end' (the report stopped early)" % where)
    return {k: "\n".join(v) for k, v in parts.items()}


def number(text):
    try:
        x = float(text)
    except ValueError:
        raise FigureError("not a number: %r" % text)
    if not math.isfinite(x):
        raise FigureError("not a finite number: %r (no constrained path?)" % text)
    return x


def section(parts, name, where):
    if name not in parts:
        raise FigureError("%s: no section %s" % (where, name))
    return parts[name]


def one(pattern, text, what, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FigureError("%s: %s: expected one line, found %d" % (where, what, len(found)))
    return found[0]


def sta_figures(text, where="sta"):
    """{setup, hold, period, antenna} of one corner's STA report."""
    parts = sections(text, where)
    setup = number(one(r"^worst slack max (\S+)\s*$", section(parts, "setup", where), "setup slack", where))
    hold = number(one(r"^worst slack min (\S+)\s*$", section(parts, "hold", where), "hold slack", where))
    period = number(one(r"^clk_div (\S+)\s*$", section(parts, "period", where), "clk_div period", where))
    ant = int(one(r"Found (\d+) net violations", section(parts, "antenna", where), "antenna count", where))
    return {"setup": setup, "hold": hold, "period": period, "antenna": ant}


def route_drc(text, where="route log"):
    """The detailed router's last 'Number of violations = N'."""
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise FigureError("%s: no 'Number of violations' line" % where)
    return int(found[-1])


def power_mw(text, where="power"):
    """Total power in mW from the Total row of OpenSTA's report_power (watts)."""
    body = section(sections(text, where), "power", where)
    row = one(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", body, "Total row", where)
    internal, switching, leakage, total = (number(x) for x in row)
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FigureError("%s: Total row does not add up: %r" % (where, row))
    return total * 1e3


def worst(corners):
    """Worst setup and hold slack over {corner: sta_figures}, with the corner that set each."""
    if not corners:
        raise FigureError("no corner")
    s_corner = min(corners, key=lambda c: corners[c]["setup"])
    h_corner = min(corners, key=lambda c: corners[c]["hold"])
    periods = {c: f["period"] for c, f in corners.items()}
    if len(set(periods.values())) != 1:
        raise FigureError("the corners read different clk_div periods: %r" % periods)
    return {"setup": corners[s_corner]["setup"], "setup_corner": s_corner,
            "hold": corners[h_corner]["hold"], "hold_corner": h_corner,
            "period": next(iter(periods.values())),
            "antenna": max(f["antenna"] for f in corners.values())}


def figures(sta, route_log, power):
    """The printed lines from {corner: path}, the route log's path and the power report's path."""
    corners = {c: sta_figures(read(p), "%s (%s)" % (p, c)) for c, p in sta.items()}
    w = worst(corners)
    drc = route_drc(read(route_log), route_log)
    lines = []
    for c, f in corners.items():
        lines.append("setup_slack_%s_ns = %.4f" % (c, f["setup"]))
        lines.append("hold_slack_%s_ns = %.4f" % (c, f["hold"]))
    lines += ["setup_slack_ns = %.4f" % w["setup"],
              "hold_slack_ns = %.4f" % w["hold"],
              "route_drc = %d" % drc,
              "antenna_violations = %d" % w["antenna"],
              "route_violations = %d" % (drc + w["antenna"]),
              "period_ns = %.3f" % w["period"],
              "power_mw = %.3f" % power_mw(read(power), power)]
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sta", action="append", required=True, metavar="CORNER=PATH")
    ap.add_argument("--route-log", required=True)
    ap.add_argument("--power", required=True)
    a = ap.parse_args(argv)
    sta = {}
    try:
        for item in a.sta:
            corner, sep, path = item.partition("=")
            if not sep or not corner or not path or corner in sta:
                raise FigureError("--sta wants CORNER=PATH, each corner once: %r" % item)
            sta[corner] = path
        lines = figures(sta, a.route_log, a.power)
    except FigureError as e:
        print("figures: error: %s" % e)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
