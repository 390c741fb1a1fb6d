"""Step responses of the edge-by-edge loop, the stimuli of the comparison with the transistor settling run.

Both start from lock at the integer modulus 12 (total ratio 24, no MASH) in the given band and trim
code, with no pump mismatch: every filter node at the lock voltage, the divided edge at the lock phase,
then N_SETTLE reference cycles to let the pump's ripple reach its periodic state. t = 0 is a reference
edge; the record holds reference cycles k = 0 .. n_cycles - 1 at t_k = k T_ref (+ step_s for the phase
step).

    phase_step: from t = 0 the reference edges come step_s LATER: t_k = k T_ref + step_s. The record is
                the phase error phi_k = t_div,k - t_k (so phi drops by step_s at k = 0 and recovers).
    freq_step:  from t = 0 the VCO's whole table is df_hz higher: f(v) -> f(v) + df_hz. The record is
                v_ctl at each reference edge (it settles df_hz / Kvco lower).
"""
from __future__ import annotations

import numpy as np

from model.loop import Loop
from model.params import CornerParams

MODULUS = 12
N_SETTLE = 3000        # 30 us: over 20 time constants of the loop's slowest pole (about 120 kHz)


def _locked(p: CornerParams, band: int, code: int) -> Loop:
    if not (isinstance(band, (int, np.integer)) and isinstance(code, (int, np.integer))):
        raise TypeError("band and code must be integers")
    loop = Loop(p, int(band), int(code), m=0.0)
    loop.start_locked(MODULUS, t0=-N_SETTLE / p.f_ref)
    loop.run(np.full(N_SETTLE, float(MODULUS)))
    return loop


def phase_step(p: CornerParams, band: int, code: int, step_s: float, n_cycles: int):
    """(t_s, phi_s): phase error per reference cycle after the reference edges move later by step_s."""
    if n_cycles < 1:
        raise ValueError("n_cycles must be positive")
    loop = _locked(p, band, code)
    t_ref = 1.0 / p.f_ref
    k = np.arange(n_cycles)
    t = k * t_ref + step_s
    rec = loop.run(np.full(n_cycles, float(MODULUS)), t_refs=t)
    return t, rec.phi.copy()


def freq_step(p: CornerParams, band: int, code: int, df_hz: float, n_cycles: int):
    """(t_s, vctl_v): v_ctl per reference cycle after the VCO's table moves up by df_hz at t = 0."""
    if n_cycles < 1:
        raise ValueError("n_cycles must be positive")
    loop = _locked(p, band, code)
    loop.df_after = float(df_hz)
    loop.t_df = 0.0
    t = np.arange(n_cycles) / p.f_ref
    rec = loop.run(np.full(n_cycles, float(MODULUS)), t_refs=t)
    return t, rec.vctl.copy()
