"""Tuning curves of the 16 VCO bands from a vco bench run's vco_table.csv.

usage: python3 benches/plot_vco.py RUN_DIR/vco_table.csv docs/plots/vco_tuning.png [LABEL]

Without LABEL, the title names the corner of the run folder (signoff's .../spec/vco/CORNER/).

Solid lines are the 0.5..1.3 V range that the rows read; the dotted tail runs to the step at vdd.
The shaded strip is the 2.34..2.46 GHz output range.
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(path):
    bands = {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            bands.setdefault(int(r["band"]), []).append((float(r["vctl_v"]), float(r["f_hz"]) / 1e9))
    if sorted(bands) != list(range(16)):
        raise SystemExit("plot_vco: %s does not hold bands 0..15" % path)
    return {b: sorted(p) for b, p in bands.items()}


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    bands = load(argv[1])
    label = argv[3] if len(argv) > 3 else ""
    corner = os.path.basename(os.path.dirname(os.path.abspath(argv[1])))
    if not label and corner in ("typical", "slow", "fast"):
        label = corner + " corner, schematic"
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    ax.axhspan(2.34, 2.46, color="0.88", zorder=0, label="2.34..2.46 GHz")
    cmap = plt.get_cmap("viridis")
    for b, pts in bands.items():
        inside = [(v, f) for v, f in pts if v <= 1.32]
        c = cmap(b / 15)
        ax.plot([v for v, _ in inside], [f for _, f in inside], "-o", ms=2.5, lw=1.2, color=c)
        ax.plot([inside[-1][0]] + [v for v, _ in pts if v > 1.32],
                [inside[-1][1]] + [f for v, f in pts if v > 1.32], ":", lw=1, color=c)
        ax.annotate(str(b), (inside[-1][0], inside[-1][1]), xytext=(3, -2),
                    textcoords="offset points", fontsize=6, color=c)
    ax.set_xlabel("vctl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("VCO tuning, bands 0..15" + (" (" + label + ")" if label else ""), fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=7)
    fig.tight_layout()
    fig.savefig(argv[2])


if __name__ == "__main__":
    main(sys.argv)
