"""Tuning curves of the 16 VCO bands and the local gain of bands 7..11, from vco bench tables.

usage: python3 benches/plot_vco.py TABLE.csv [TABLE.csv ...] OUT.png

Each TABLE is a vco_table.csv that benches/vco_post.py writes in a vco bench's run folder, or a
copy of one (tests/cases/vco_table_CORNER.csv, whose '#' first line is skipped); one column of
panels per table, titled with the corner named in the file's name or folder. Top: frequency
against vctl; solid lines are the 0.5..1.3 V range that the rows read, the dotted tail runs to
the step at vdd; the shaded strip is 2.34..2.46 GHz. Bottom: local gain of bands 7..11, the
frequency difference of neighbouring steps over their vctl difference, at the steps' mid-point.
"""

import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

GAIN_BANDS = range(7, 12)


def load(path):
    """{band: [(vctl_v, f_ghz), ...] sorted}; every band 0..15 must be there."""
    bands = {}
    with open(path) as fh:
        lines = [ln for ln in fh if not ln.startswith("#")]
    for r in csv.DictReader(lines):
        try:
            bands.setdefault(int(r["band"]), []).append((float(r["vctl_v"]), float(r["f_hz"]) / 1e9))
        except (KeyError, TypeError, ValueError):
            raise SystemExit("plot_vco: %s: garbled row %r" % (path, r))
    if sorted(bands) != list(range(16)):
        raise SystemExit("plot_vco: %s does not hold bands 0..15" % path)
    return {b: sorted(p) for b, p in bands.items()}


def corner_of(path):
    m = re.search(r"(typical|slow|fast)", os.path.abspath(path))
    return m.group(1) if m else os.path.basename(path)


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    paths, out = argv[1:-1], argv[-1]
    n = len(paths)
    fig, axes = plt.subplots(2, n, figsize=(3.4 * n, 5.6), dpi=80, squeeze=False,
                             gridspec_kw={"height_ratios": [3, 2]})
    cmap = plt.get_cmap("viridis")
    for k, path in enumerate(paths):
        bands = load(path)
        ax, ag = axes[0][k], axes[1][k]
        ax.axhspan(2.34, 2.46, color="0.88", zorder=0)
        for b, pts in bands.items():
            inside = [(v, f) for v, f in pts if v <= 1.32]
            c = cmap(b / 15)
            ax.plot([v for v, _ in inside], [f for _, f in inside], "-o", ms=2, lw=1.0, color=c)
            ax.plot([inside[-1][0]] + [v for v, _ in pts if v > 1.32],
                    [inside[-1][1]] + [f for v, f in pts if v > 1.32], ":", lw=0.8, color=c)
            if b % 3 == 0 or b == 15:
                ax.annotate(str(b), (inside[-1][0], inside[-1][1]), xytext=(2, -2),
                            textcoords="offset points", fontsize=6, color=c)
            if b in GAIN_BANDS:
                mids = [(v1 + v2) / 2 for (v1, _), (v2, _) in zip(inside, inside[1:])]
                gain = [(f2 - f1) * 1e3 / (v2 - v1) for (v1, f1), (v2, f2) in zip(inside, inside[1:])]
                ag.plot(mids, gain, "-o", ms=2.5, lw=1.0, color=c, label="band %d" % b)
        ax.set_title("%s, schematic" % corner_of(path), fontsize=9)
        ax.set_xlabel("vctl (V)", fontsize=8)
        ag.set_xlabel("vctl (V)", fontsize=8)
        ax.set_ylim(2.0, 2.8)
        ag.set_ylim(0, 100)
        ag.set_xlim(0.45, 1.35)
        for a in (ax, ag):
            a.grid(True, lw=0.3)
            a.tick_params(labelsize=7)
        if k == 0:
            ax.set_ylabel("frequency (GHz)", fontsize=8)
            ag.set_ylabel("local gain (MHz/V)", fontsize=8)
            ag.legend(fontsize=6, loc="lower center", ncol=2)
    fig.suptitle("VCO tuning, bands 0..15 (bench vco)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
