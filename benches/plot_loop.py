#!/usr/bin/env python3
"""Plot the closed loop's lock transient from a loop-bench run folder.

Usage: plot_loop.py RUN_DIR OUT.png
Reads loop_trace.csv (vctl against time), loop_phase.csv (each divided edge's lag behind its reference
edge) and loop_model.csv (the linear model's vctl and lag from the same start, model/loop_linear.py), all
written by benches/loop_post.py, and draws them one above the other, the model dashed. Fails on a missing
file.
"""
import os
import sys

import numpy as np


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = argv[1], argv[2]
    try:
        trace = np.loadtxt(os.path.join(run, "loop_trace.csv"), delimiter=",", skiprows=1, ndmin=2)
        phase = np.loadtxt(os.path.join(run, "loop_phase.csv"), delimiter=",", skiprows=1, ndmin=2)
        model = np.loadtxt(os.path.join(run, "loop_model.csv"), delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        print(f"plot_loop: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True, dpi=100)
    a1.plot(trace[:, 0] * 1e6, trace[:, 1], lw=0.8, label="transistors")
    a1.plot(model[:, 0] * 1e6, model[:, 1], "--", lw=1.0, label="linear model, same start")
    a1.legend(fontsize=7, loc="lower right")
    a1.set_ylabel("vctl (V)")
    a1.grid(alpha=0.3)
    a2.plot(phase[:, 0] * 1e6, phase[:, 1] * 1e9, ".", ms=1.5)
    # Mean lag over 20 reference cycles, to show the settling under the MASH's swing.
    if phase.shape[0] >= 20:
        k = np.arange(phase.shape[0] // 20) * 20
        mean = [phase[i:i + 20, 1].mean() * 1e9 for i in k]
        a2.plot(phase[k + 10, 0] * 1e6, mean, lw=1.2)
    a2.plot(model[:, 0] * 1e6, model[:, 2] * 1e9, "--", lw=1.0)
    a2.set_ylabel("divided edge lag (ns)")
    a2.set_xlabel("time (us)")
    a2.grid(alpha=0.3)
    fig.suptitle("Closed loop at typical on transistors (PFD and pump extracted; DAC and the rest schematic)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
