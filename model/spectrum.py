"""Spectra of per-reference-cycle phase records: spectral lines (spurs) and phase-noise density.

A record x_k (rad) is the VCO's phase at reference edge k, less the commanded phase; it is sampled at
f_ref, so it holds offsets up to f_ref / 2 (50 MHz). Before any transform its mean and straight-line
trend (a residual frequency offset) are removed.

Lines. Window w (4-term Blackman-Harris, sidelobes below -92 dB), X = DFT(w x). A line
x = beta cos(2 pi f t) puts, by Parseval, the power

    P = sum over its main lobe of |X_j|^2 = N beta^2 sum(w^2) / 4      (one side of the spectrum)

so beta = sqrt(4 P / (N sum(w^2))), independent of where f falls between bins, and the line is
20 log10(beta / 2) dBc (each of its two sidebands). P is summed over LOBE bins either side of a local
maximum. The noise's own P around bin j is the median of P over NEIGHBOUR bins either side (skipping
the lobe and its skirt); a line stands above the noise when its P exceeds that median by LINE_DB.
The resolution bandwidth is the window's noise bandwidth, 2.00 bins of f_ref / N.

Noise density. One-sided S_theta(f_j) = 2 |X_j|^2 / (f_ref sum(w^2)) (rad^2/Hz), Hann window.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.ndimage import maximum_filter1d
from scipy.signal import windows

LOBE = 4          # main lobe of the 4-term Blackman-Harris window: +-4 bins
NEIGHBOUR = 96    # bins either side for the noise's median
SKIRT = 12        # bins either side left out of the median
LINE_DB = 10.0    # a line stands LINE_DB above the noise's median
ENBW_BINS = 2.004  # noise bandwidth of the 4-term Blackman-Harris window, in bins


@dataclass
class Line:
    f_hz: float
    dbc: float
    above_noise_db: float


def _clean(x):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 4 * NEIGHBOUR:
        raise ValueError(f"phase record too short ({x.size} samples)")
    if not np.all(np.isfinite(x)):
        raise ValueError("phase record holds non-finite samples")
    k = np.arange(x.size)
    a, b = np.polyfit(k, x, 1)
    return x - (a * k + b)


def lobe_power(x):
    """(f_bins, P): the main-lobe power at each bin of the Blackman-Harris spectrum, and N sum(w^2)."""
    x = _clean(x)
    n = x.size
    w = windows.blackmanharris(n, sym=False)
    p = np.abs(np.fft.rfft(w * x)) ** 2
    kern = np.ones(2 * LOBE + 1)
    pl = np.convolve(p, kern, mode="same")
    return p, pl, n * np.sum(w ** 2)


def level_dbc(p_lobe, norm):
    beta = np.sqrt(4.0 * np.maximum(p_lobe, 1e-300) / norm)
    return 20.0 * np.log10(beta / 2.0)


def find_lines(x, f_ref, f_min=10e3, f_max=None):
    """(lines, bound, rbw): the lines of the record that stand LINE_DB above the noise, strongest first;
    the largest lobe level in the band as a Line (an upper bound for any line hidden in the noise); the
    resolution bandwidth in Hz."""
    p, pl, norm = lobe_power(x)
    n = 2 * (p.size - 1)
    df = f_ref / n
    f_max = f_ref / 2 if f_max is None else f_max
    j0 = max(int(np.ceil(f_min / df)), LOBE + 1)
    j1 = min(int(np.floor(f_max / df)), p.size - 1 - LOBE)
    if j1 <= j0:
        raise ValueError("band too narrow for the record")
    lines = []
    peak = maximum_filter1d(p, 2 * LOBE + 1, mode="nearest")
    for j in np.nonzero(p[j0:j1 + 1] >= peak[j0:j1 + 1])[0] + j0:
        # a local maximum of the raw spectrum inside its lobe
        a = max(j - SKIRT - NEIGHBOUR, 0)
        b = min(j + SKIRT + NEIGHBOUR + 1, p.size)
        ref = np.r_[pl[a:max(j - SKIRT, a)], pl[min(j + SKIRT + 1, b):b]]
        if ref.size < NEIGHBOUR // 2:
            continue
        floor = np.median(ref)
        above = 10 * np.log10(pl[j] / max(floor, 1e-300))
        if above >= LINE_DB:
            lines.append(Line(f_hz=j * df, dbc=float(level_dbc(pl[j], norm)), above_noise_db=float(above)))
    lines.sort(key=lambda ln: -ln.dbc)
    jb = j0 + int(np.argmax(pl[j0:j1 + 1]))
    bound = Line(f_hz=jb * df, dbc=float(level_dbc(pl[jb], norm)), above_noise_db=float("nan"))
    return lines, bound, ENBW_BINS * df


def phase_psd(x, f_ref):
    """(f_hz, S_theta): one-sided phase-noise density of the record (rad^2/Hz), Hann window."""
    x = _clean(x)
    n = x.size
    w = windows.hann(n, sym=False)
    xf = np.fft.rfft(w * x)
    s = 2.0 * np.abs(xf) ** 2 / (f_ref * np.sum(w ** 2))
    f = np.arange(xf.size) * f_ref / n
    return f[1:], s[1:]
