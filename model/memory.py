"""The pump's memory: each cycle's charge on a phase error that changes every cycle, against the table.

The pump table (params.Pump, benches/char_pump.py pump_phase) holds each phase error for two cycles and
keeps the second, so a node of the pump that settles over more than a cycle (x above out for 20 to 30 ns
after a pulse, vnh low some 33 ns later) is in the table only as it is with the phase held. The MASH
changes the phase every cycle. The memory run (char_pump.pump_memory) drives the PFD and pump with the
MASH's own lags at a fractional word, and per cycle k

    T(phi)  = q_up(phi) - q_dn(phi) - i_bleed T_ref      the table's net charge (held phases), a
                                                         shape-preserving cubic as model/loop.py's
    d_k     = Q_k - T(phi_k)                              the cycle's charge less the table's

The memory term that the model carries (model/loop.py, Loop's pump):

    Q_k = T(phi_k) + sum_{j=1..J} a_j (phi_(k-j) - phi_k)                                  (1)

a_j in C/s, J = MEMORY_CYCLES, T the held charge. The table's runs do not hold the phase for J cycles:
the kept cycle of point i follows one cycle at its own phase and, before that, the previous point's
(pump_phase's schedule), so the table carries the memory too,

    table_i = T(phi_i) + m_i,   m_i = sum_j a_j (h_ij - phi_i)                                  (2)

h_ij the phase j cycles before point i's kept cycle. m_i changes from point to point with the table's
uneven phase steps (0.05 to 0.5 ns): a point-to-point error, which the model reads as kinks of T. The
model takes T from (2) (Pump.q_mem_c = m_i, subtracted by model/loop.py's pump_curve) and adds (1).
The a_j come from a least-squares fit of d_k = Q_k - T(phi_k) on (1, phi_(k-1) - phi_k, ...,
phi_(k-J) - phi_k) over the run's cycles from `first` on; T depends on a through (2), so the fit is
repeated with T from the last a until a moves by under 1e-3 of its size (a fixed point: (2) is linear
in a, PCHIP's slopes nearly so). The constant c0 (the table's offset against the run: it moves the lock
phase only) is fitted with them and printed, not carried. The residual is what (1) and (2) leave.

Figures are shares of Icp x 1 ns (Icp the trimmed code's current): 100 uA x 1 ns = 100 fC.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.params import MEMORY_CYCLES   # J = 3: the x and vnh recoveries span two to three cycles
SHARE_S = 1e-9             # figures are shares of Icp x SHARE_S


class PumpMemoryError(Exception):
    """The run's series cannot give the comparison."""


def mash_lags(word, n, lag_s, start=0, f_ref=100e6):
    """The MASH's own lags: phi_k = lag_s + E_k T_step for n divided periods from sample `start` after
    reset (model/mash.py's sequence at the word, its dither included); E in modulus steps, T_step =
    2 VCO periods = 1 / (word f_ref). The loop's own response to E (below its bandwidth) is left out:
    E is high-passed by the MASH, the loop tracks only what lies under its 0.5 MHz."""
    from model import mash
    nint = int(math.floor(word))
    frac = int(round((word - nint) * 2 ** mash.FRAC_BITS))
    if not (8 <= nint <= 15 and 0 < frac < 2 ** mash.FRAC_BITS):
        raise PumpMemoryError(f"word {word}: not a fractional word of the divider")
    if n < 1 or start < 0:
        raise PumpMemoryError("need n >= 1 samples from start >= 0")
    _, s1, c2, _ = mash.mash2(nint, frac, start + n)
    e = mash.accumulated_error(s1, c2)[start:]
    t_step = 1.0 / ((nint + frac / 2 ** mash.FRAC_BITS) * f_ref)
    return lag_s + e * t_step


def table_charge(pump, phi, t_ref, q_mem=None):
    """T(phi): the table's net charge a cycle (C) at phases phi, as the model interpolates it, less
    q_mem at each point (equation 2; None: pump.q_mem_c where it has one, else none)."""
    ph = np.asarray(pump.phase_s, dtype=float)
    q = np.asarray(pump.q_up_c, dtype=float) - np.asarray(pump.q_dn_c, dtype=float)
    if q_mem is None:
        q_mem = getattr(pump, "q_mem_c", np.zeros(0))
    q_mem = np.asarray(q_mem, dtype=float)
    if q_mem.size:
        if q_mem.shape != q.shape or not np.all(np.isfinite(q_mem)):
            raise PumpMemoryError("the table's memory correction does not match its points")
        q = q - q_mem
    if ph.size < 4 or q.shape != ph.shape or not np.all(np.diff(ph) > 0) or not np.all(np.isfinite(q)):
        raise PumpMemoryError("pump table: phase_s must rise and match finite q_up_c, q_dn_c")
    phi = np.asarray(phi, dtype=float)
    if phi.size and (phi.min() < ph[0] or phi.max() > ph[-1]):
        raise PumpMemoryError(f"phases {phi.min() * 1e9:.3f} to {phi.max() * 1e9:.3f} ns outside the table's "
                           f"{ph[0] * 1e9:.3f} to {ph[-1] * 1e9:.3f} ns")
    return PchipInterpolator(ph, q)(phi) - pump.i_bleed_a * t_ref


def _series(phi, q):
    phi = np.asarray(phi, dtype=float)
    q = np.asarray(q, dtype=float)
    if phi.ndim != 1 or phi.shape != q.shape:
        raise PumpMemoryError(f"phases {phi.shape} and charges {q.shape} do not pair")
    if phi.size < 3 * (MEMORY_CYCLES + 2) or not (np.all(np.isfinite(phi)) and np.all(np.isfinite(q))):
        raise PumpMemoryError(f"{phi.size} cycles, or a non-finite one: too few for the comparison")
    return phi, q


def design(phi, first, cycles=MEMORY_CYCLES):
    """Rows k = first..end of (1, phi_(k-1) - phi_k, ..., phi_(k-J) - phi_k)."""
    phi = np.asarray(phi, dtype=float)
    if first < cycles:
        raise PumpMemoryError(f"the first fitted cycle {first} has fewer than {cycles} predecessors")
    k = np.arange(first, phi.size)
    cols = [np.ones(k.size)] + [phi[k - j] - phi[k] for j in range(1, cycles + 1)]
    return np.column_stack(cols)


def compare(phi, q, pred, icp_a, first):
    """The run against the table from cycle `first` on: d = q - pred in shares (%) of icp_a x 1 ns.
    Returns {rms_pct, worst_pct (largest |d|, signed), mean_pct, n}."""
    phi, q = _series(phi, q)
    pred = np.asarray(pred, dtype=float)
    if pred.shape != q.shape or not np.all(np.isfinite(pred)):
        raise PumpMemoryError("prediction does not pair with the run's charges")
    if not (math.isfinite(icp_a) and icp_a > 0):
        raise PumpMemoryError(f"Icp {icp_a!r} is not a positive current")
    d = (q - pred)[first:] / (icp_a * SHARE_S) * 100.0
    if d.size < MEMORY_CYCLES + 2:
        raise PumpMemoryError("too few cycles after the first compared one")
    w = int(np.argmax(np.abs(d)))
    return {"rms_pct": float(np.sqrt(np.mean(d ** 2))), "worst_pct": float(d[w]),
            "mean_pct": float(np.mean(d)), "n": int(d.size)}


def fit(phi, q, pred, first, cycles=MEMORY_CYCLES):
    """Least squares of d = q - pred on design(phi, first): (c0 in C, a in C/s (J values), residual
    d less the fit, in C, from cycle `first` on). A fit whose columns are not independent (a phase that
    does not change) raises."""
    phi, q = _series(phi, q)
    pred = np.asarray(pred, dtype=float)
    if pred.shape != q.shape:
        raise PumpMemoryError("prediction does not pair with the run's charges")
    x = design(phi, first, cycles)
    d = (q - pred)[first:]
    # columns in ns so that the system is well scaled
    xs = x.copy()
    xs[:, 1:] *= 1e9
    if np.linalg.matrix_rank(xs) < xs.shape[1]:
        raise PumpMemoryError("the phases do not change enough for the memory's fit")
    coef, *_ = np.linalg.lstsq(xs, d, rcond=None)
    resid = d - xs @ coef
    return float(coef[0]), coef[1:] * 1e9, resid


def memory_term(phi_hist, phi, a):
    """The memory term of (1) for one cycle: sum_j a_j (phi_hist[j-1] - phi), phi_hist[0] the previous
    cycle's phase."""
    a = np.asarray(a, dtype=float)
    h = np.asarray(phi_hist, dtype=float)
    if h.shape != a.shape:
        raise PumpMemoryError("history and coefficients differ in length")
    return float(np.sum(a * (h - phi)))


def predict_with_memory(phi, pred, a, first):
    """pred plus (1)'s term for every cycle from `first` on (earlier ones: pred)."""
    phi = np.asarray(phi, dtype=float)
    out = np.array(pred, dtype=float, copy=True)
    a = np.asarray(a, dtype=float)
    for k in range(first, phi.size):
        out[k] += memory_term(phi[k - a.size:k][::-1], phi[k], a)
    return out


def table_memory(table_hist, phase, a):
    """m_i of equation (2): sum_j a_j (h_ij - phi_i) for the table's points; table_hist (points x J)
    holds h_ij - phi_i (benches/char_pump.py table_history)."""
    h = np.asarray(table_hist, dtype=float)
    phase = np.asarray(phase, dtype=float)
    a = np.asarray(a, dtype=float)
    if h.shape != (phase.size, a.size) or not np.all(np.isfinite(h)):
        raise PumpMemoryError(f"table history {h.shape} does not match {phase.size} points x {a.size}")
    return h @ a


def solve(phi, q, pump, t_ref, first, table_hist, iterations=20):
    """(c0, a, q_mem, residual) of the fit of (1) with T from (2) (see the module's text)."""
    a = np.zeros(np.asarray(table_hist).shape[1] if np.ndim(table_hist) == 2 else MEMORY_CYCLES)
    for _ in range(iterations):
        q_mem = table_memory(table_hist, pump.phase_s, a)
        pred = table_charge(pump, phi, t_ref, q_mem)
        c0, a_new, resid = fit(phi, q, pred, first, cycles=a.size)
        moved = np.max(np.abs(a_new - a))
        a = a_new
        if moved <= 1e-3 * max(np.max(np.abs(a)), 1e-12):
            q_mem = table_memory(table_hist, pump.phase_s, a)
            return c0, a, q_mem, resid
    raise PumpMemoryError(f"the memory fit did not settle in {iterations} passes")


def memory_figures(phi, q, pump, t_ref, first, table_hist):
    """The printed figures of a memory run (shares of Icp x 1 ns, coefficients in fC/ns) and, for the
    model, the coefficients a (C/s) and the table's correction q_mem (C): the table's prediction as it
    stands, then the fit of (1) with (2) and its residual."""
    pred = table_charge(pump, phi, t_ref, q_mem=np.zeros(0))
    c = compare(phi, q, pred, pump.icp_a, first)
    c0, a, q_mem, resid = solve(phi, q, pump, t_ref, first, table_hist)
    share = pump.icp_a * SHARE_S / 100.0
    pred2 = table_charge(pump, phi, t_ref, q_mem)
    after = compare(phi, q, predict_with_memory(phi, pred2, a, first) + c0, pump.icp_a, first)
    figs = {"pump_memory_rms_pct": c["rms_pct"], "pump_memory_worst_pct": c["worst_pct"],
            "pump_memory_mean_pct": c["mean_pct"], "pump_memory_cycles": c["n"],
            "pump_memory_offset_pct": c0 / share,
            "pump_memory_fit_rms_pct": after["rms_pct"],
            "pump_memory_fit_worst_pct": after["worst_pct"],
            "pump_memory_table_corr_rms_fc": float(np.sqrt(np.mean(q_mem ** 2))) * 1e15,
            "pump_memory_table_corr_worst_fc": float(q_mem[np.argmax(np.abs(q_mem))]) * 1e15}
    for j, aj in enumerate(a, start=1):
        figs[f"pump_memory_a{j}_fc_per_ns"] = float(aj) * 1e6
    return figs, a, q_mem
