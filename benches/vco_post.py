"""Figures of the vco bench from the tables that benches/vco.sp writes in its run folder.

Reads $SIGNOFF_DIR/vco_tune.txt (band, vctl_v, f_hz, vdiff_pk_v, vcm_v, vpk_v; one line per band
and vctl step, a header line first) and $SIGNOFF_DIR/vco_point.txt ("name = value" lines measured
at band 8, vctl 0.9 V). Prints "name = number":

  fmin_ghz         lowest frequency that some band reaches with vctl anywhere in 0.5..1.3 V
  fmax_ghz         highest such frequency
  overlap_min_mhz  smallest overlap of two adjacent bands, each tuned over 0.5..1.3 V (a gap < 0)
  kvco_min_mhz_v   smallest local gain (f difference over vctl difference between neighbouring
  kvco_max_mhz_v   steps inside 0.5..1.3 V), and the largest, over all bands; signed
  fmax_vdd_ghz     band 15 with vctl at vdd (the logic's clock limit is read at the fast corner)
  vdiff_min_v      smallest differential peak swing over all bands and steps
  tank_peak_v      highest single-ended tank voltage over all bands and steps
  and the point figures: power_mw, swing_pk_v, vdiff_pk_v, vcm_v, startup_ns, buf_power_mw,
  buf_rise_ps, buf_fall_ps, buf_duty_pct

It copies the tuning table to $SIGNOFF_DIR/vco_table.csv (comma separated, same columns) for the
loop model. A missing, short or garbled table, a step with no oscillation, or a missing point
figure ends it with a message and exit status 1: no figure is printed from a partial table.
"""

import math
import os
import sys

BANDS = 16
VLO, VHI = 0.5, 1.3
VTOL = 0.02          # vctl is read back from the run; the source sits on the nominal step
COLUMNS = ["band", "vctl_v", "f_hz", "vdiff_pk_v", "vcm_v", "vpk_v"]
POINT_NAMES = ["power_mw", "swing_pk_v", "vdiff_pk_v", "vcm_v", "startup_ns", "buf_power_mw",
               "buf_rise_ps", "buf_fall_ps", "buf_duty_pct"]


class TableError(Exception):
    """The bench's output is missing or cannot be trusted."""


def parse_tune(text):
    """Rows of the tuning table as tuples of floats (band as int); raises TableError."""
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise TableError("tuning table is empty")
    if lines[0].split()[0] != "band":
        raise TableError("tuning table has no header line")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(COLUMNS):
            raise TableError("line %d: %d columns, expected %d: %r" % (n, len(parts), len(COLUMNS), ln))
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise TableError("line %d: not a number: %r" % (n, ln))
        band = vals[0]
        if band != int(band) or not 0 <= band < BANDS:
            raise TableError("line %d: band %r out of 0..%d" % (n, parts[0], BANDS - 1))
        if not all(math.isfinite(v) for v in vals):
            raise TableError("line %d: band %d at vctl %.3f V: no oscillation measured"
                             % (n, int(band), vals[1]))
        if vals[2] <= 0:
            raise TableError("line %d: frequency %r is not positive" % (n, parts[2]))
        rows.append((int(band),) + tuple(vals[1:]))
    return rows


def parse_point(text):
    """name = value pairs; '#' lines are comments. Raises TableError on a garbled line."""
    out = {}
    for n, ln in enumerate(text.splitlines(), start=1):
        ln = ln.strip()
        if not ln or ln.startswith("#"):
            continue
        if "=" not in ln:
            raise TableError("point file line %d is not 'name = value': %r" % (n, ln))
        name, val = (s.strip() for s in ln.split("=", 1))
        try:
            out[name] = float(val)
        except ValueError:
            raise TableError("point file line %d: not a number: %r" % (n, ln))
    return out


def band_curves(rows):
    """{band: [(vctl, f_hz), ...] sorted by vctl}, checked for every band and the 0.5..1.3 V span."""
    curves = {}
    for r in rows:
        curves.setdefault(r[0], []).append((r[1], r[2]))
    missing = [b for b in range(BANDS) if b not in curves]
    if missing:
        raise TableError("bands missing from the table: %s" % missing)
    for b, pts in curves.items():
        pts.sort()
        inside = [v for v, _ in pts if VLO - VTOL <= v <= VHI + VTOL]
        if len(inside) < 2 or min(inside) > VLO + VTOL or max(inside) < VHI - VTOL:
            raise TableError("band %d does not span vctl %.1f..%.1f V: %s" % (b, VLO, VHI, inside))
    return curves


def figures(rows, point):
    """All printed figures, from parsed rows and point values."""
    curves = band_curves(rows)
    lo, hi, kv = {}, {}, []
    for b, pts in curves.items():
        inside = [(v, f) for v, f in pts if VLO - VTOL <= v <= VHI + VTOL]
        fs = [f for _, f in inside]
        lo[b], hi[b] = min(fs), max(fs)
        for (v1, f1), (v2, f2) in zip(inside, inside[1:]):
            if v2 - v1 < 1e-6:
                raise TableError("band %d: two steps at the same vctl %.3f V" % (b, v1))
            kv.append((f2 - f1) / (v2 - v1))
    overlaps = [min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1]) for b in range(BANDS - 1)]
    top = curves[BANDS - 1][-1]
    if top[0] <= VHI + VTOL:
        raise TableError("band %d has no step above %.1f V (vctl at vdd)" % (BANDS - 1, VHI))
    for name in POINT_NAMES:
        if name not in point:
            raise TableError("point figure %s missing" % name)
        if point[name] == -1:
            raise TableError("point figure %s: its measurement failed" % name)
    out = {
        "fmin_ghz": min(lo.values()) / 1e9,
        "fmax_ghz": max(hi.values()) / 1e9,
        "overlap_min_mhz": min(overlaps) / 1e6,
        "kvco_min_mhz_v": min(kv) / 1e6,
        "kvco_max_mhz_v": max(kv) / 1e6,
        "fmax_vdd_ghz": top[1] / 1e9,
        "vdiff_min_v": min(r[3] for r in rows),
        "tank_peak_v": max(r[5] for r in rows),
    }
    for name in POINT_NAMES:
        out[name] = point[name]
    return out


def write_csv(rows, path):
    with open(path, "w") as fh:
        fh.write(",".join(COLUMNS) + "\n")
        for r in rows:
            fh.write("%d,%.4f,%.6e,%.4f,%.4f,%.4f\n" % r)


def main(argv):
    run_dir = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not run_dir:
        print("vco_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        try:
            with open(os.path.join(run_dir, "vco_tune.txt")) as fh:
                rows = parse_tune(fh.read())
            with open(os.path.join(run_dir, "vco_point.txt")) as fh:
                point = parse_point(fh.read())
        except OSError as e:
            raise TableError("cannot read the bench output: %s" % e)
        figs = figures(rows, point)
    except TableError as e:
        print("vco_post: %s" % e, file=sys.stderr)
        return 1
    write_csv(rows, os.path.join(run_dir, "vco_table.csv"))
    for name, val in figs.items():
        print("%s = %.6g" % (name, val))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
