#!/usr/bin/env python3
"""Phase noise by source at the VCO's output, L(f) = S_theta(f) / 2 in dBc/Hz, as a small PNG.

The sources are those of model/rows.py's jitter estimate (pump, bias, filter, VCO and cancellation-DAC
noise through the loop's linear transfer functions, the MASH's quantization from the edge-by-edge run with
the cancellation DAC on, and, dashed, with it off); the figures are estimates from sensitivities and device
noise, not a noise transient.

Run: python3 model/plot_noise.py PARAMS.json docs/plots/phase_noise.png
"""
from __future__ import annotations

import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

COLOURS = {"pump": "tab:red", "bias": "tab:orange", "filter": "tab:green", "vco": "tab:blue",
           "mash": "tab:purple", "dac": "tab:brown"}


def smooth_db(f, s, points=200):
    """The MASH's FFT spectrum averaged in log-spaced bins (power average), for plotting."""
    edges = np.logspace(np.log10(f[0]), np.log10(f[-1]), points + 1)
    idx = np.digitize(f, edges) - 1
    fc, sc = [], []
    for j in range(points):
        sel = idx == j
        if np.any(sel):
            fc.append(np.sqrt(edges[j] * edges[j + 1]))
            sc.append(np.mean(s[sel]))
    return np.array(fc), np.array(sc)


def plot_phase_noise(f, spec, f_mash, s_mash, path, title="", mash_off=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    total = np.zeros_like(f)
    for name, s in spec.items():
        ax.semilogx(f, 10 * np.log10(np.maximum(s / 2, 1e-30)), color=COLOURS[name], lw=1.2, label=name)
        total += s
    sel = (f_mash >= f[0]) & (f_mash <= f[-1])
    fm, sm = smooth_db(f_mash[sel], s_mash[sel])
    ax.semilogx(fm, 10 * np.log10(np.maximum(sm / 2, 1e-30)), color=COLOURS["mash"], lw=1.2,
                label="mash, DAC on")
    total += np.exp(np.interp(np.log(f), np.log(fm), np.log(np.maximum(sm, 1e-30))))
    if mash_off is not None:
        fo, so = mash_off
        sel = (fo >= f[0]) & (fo <= f[-1])
        fo, so = smooth_db(fo[sel], so[sel])
        ax.semilogx(fo, 10 * np.log10(np.maximum(so / 2, 1e-30)), color=COLOURS["mash"], lw=1.0, ls="--",
                    label="mash, DAC off")
    ax.semilogx(f, 10 * np.log10(total / 2), color="k", lw=1.6, label="total")
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-170, -70)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=3, loc="upper right")
    if title:
        ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    from model.params import from_json
    from model.rows import calibrate_words, jitter_rows

    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("params")
    ap.add_argument("png")
    a = ap.parse_args(argv)
    with open(a.params) as fh:
        p = from_json(fh.read())
    from model.rows import JITTER_WORDS
    cals = calibrate_words(p, JITTER_WORDS)
    rows, data = jitter_rows(p, cals)
    if data is None:
        raise SystemExit("jitter: a word failed calibration; no plot")
    f, spec, fm, sm, fv = data[:5]
    plot_phase_noise(f, spec, fm, sm, a.png, mash_off=data[5],
                     title=f"{p.corner}, word {rows['jitter_word']:.6g}: {rows['jitter_ps']:.2f} ps rms "
                           f"10 kHz-50 MHz (model estimate)\n{os.path.basename(a.params)}, noise: "
                           f"{p.sources.get('noise', 'not named')}")
    for k, v in rows.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
