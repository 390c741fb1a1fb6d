"""The edge-by-edge model on the whole transistor loop's own run: its time interval error beside the loop's.

The loop bench (benches/loop.sp, noiseless) closes the transistor loop at the word of its d_cosim line
from preset filter voltages, with the MASH's own moduli; benches/loop_post.py prints the TIE of the
VCO over the run's last microsecond (a straight line fitted out). Here the model (model/loop.py, the
corner's parameters from bench `model`) runs the same case:

    band, trim    the deck's .param band, trim
    filter        every node at the deck's vpre0 (the pump is tri-stated until the close)
    moduli        the record's own: the divided periods counted in VCO cycles between its divided edges
                  (loop_post.divided_moduli), from the last divided edge before the first reference edge
                  after tclose to the record's end; so the MASH's sequence, its pipeline's first periods
                  at the reset modulus included, is the one the transistor loop saw
    start         the model's VCO phase is zero at that last divided edge (its time from the record) and
                  the pump runs from the first reference edge after tclose (reference edges from the
                  record); no mismatch; the cancellation DAC off, and on (the _dac figures) with the
                  corner's table (bench model's char_dac.code_table) fed the codes q that the MASH gives
                  with the record's moduli (mash_alignment: the sequence from reset after the pipeline's
                  periods at the reset modulus, q = 0 in those), as the loop bench's DAC receives them
Printed by tie_figures: the TIE at the reference edges inside the window, the VCO's phase there less a
least-squares straight line in time, over the mean frequency (rms and peak to peak), as loop_post's
loop_tie_ref_* figures. A model keeps the VCO's phase at reference edges only: within-cycle ripple is not
in its figure, and the loop's all-edge TIE (loop_tie_rms_ps) may exceed its reference-sampled one by it.
"""
from __future__ import annotations

import numpy as np

from model.loop import Loop


class TieError(Exception):
    """The model cannot be run on the loop's case."""


def ref_sampled_tie(t_ref, theta, t_from, t_to):
    """(rms, peak to peak, count) of the time error at reference edges t_ref in [t_from, t_to], theta the
    VCO's phase (cycles) there: a least-squares line in time fitted out, over its slope (mean frequency)."""
    t = np.asarray(t_ref, dtype=float)
    th = np.asarray(theta, dtype=float)
    if t.shape != th.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(th))):
        raise TieError("reference edges and phases do not pair, or are not finite")
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 8:
        raise TieError(f"{np.count_nonzero(sel)} reference edges in the window")
    t, th = t[sel], th[sel]
    k = np.polyfit(t - t[0], th, 1)
    if not k[0] > 0:
        raise TieError("the VCO's phase does not advance")
    tie = -(th - np.polyval(k, t - t[0])) / k[0]
    return float(np.sqrt(np.mean(tie ** 2))), float(np.ptp(tie)), int(t.size)


def mash_alignment(mods, word, max_offset=48):
    """(matching, offset): how many of the record's moduli the MASH's sequence from reset gives at its
    best start offset, and that offset (periods at the reset modulus before the sequence; the smaller
    offset wins a tie)."""
    from model import mash
    mods = np.asarray(mods)
    nint = int(np.floor(word))
    frac = int(round((word - nint) * 2 ** mash.FRAC_BITS))
    seq, *_ = mash.mash2(nint, frac, mods.size + 64)
    best, best_off = -1, 0
    for off in range(0, max_offset):
        m = np.concatenate([np.full(off, nint), seq[:mods.size - off]])
        c = int(np.count_nonzero(m == mods))
        if c > best:
            best, best_off = c, off
    return best, best_off


def aligned_codes(word, n, offset):
    """The DAC's codes q for n periods of a record whose MASH sequence starts after `offset` periods at
    the reset modulus (q = 0 there: kutani_mash2's reset code)."""
    from model import mash
    if not 0 <= offset < n:
        raise TieError(f"offset {offset} outside the record's {n} periods")
    nint = int(np.floor(word))
    frac = int(round((word - nint) * 2 ** mash.FRAC_BITS))
    *_, q = mash.mash2(nint, frac, n - offset, with_q=True)
    return np.concatenate([np.zeros(offset, dtype=np.int64), q])


def model_run(p, band, code, v_pre, t_div_prev, ref_edges, mods, memory=True, settled_word=None,
              dac_a=None):
    """The model's record on the loop's case (see the module's text): reference edges ref_edges (s, the
    first the first pair's), mods the divided periods from the divided edge at t_div_prev on (one a
    reference edge); dac_a, the cancellation DAC's current for each period (Loop.run), or None: off."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    mods = np.asarray(mods, dtype=float)
    if ref_edges.size < 16 or mods.size != ref_edges.size:
        raise TieError(f"{ref_edges.size} reference edges and {mods.size} moduli: they must pair")
    if dac_a is not None and np.asarray(dac_a).size != mods.size:
        raise TieError(f"{np.asarray(dac_a).size} DAC currents for {mods.size} moduli: they must pair")
    if not (t_div_prev < ref_edges[0] and np.all(np.diff(ref_edges) > 0)):
        raise TieError("the start's divided edge must come before the first reference edge")
    if np.any(mods < 8) or np.any(mods > 17) or np.any(mods != np.round(mods)):
        raise TieError("moduli outside the divider's 8..17")
    loop = Loop(p, int(band), int(code), 0.0, memory=memory)
    if settled_word is not None:
        # locked at the word before the first pair (every filter node at the lock voltage, the
        # divided edge at the lock phase): no start transient
        loop.start_locked(float(settled_word), t0=float(ref_edges[0]))
        return loop.run(mods, t_refs=ref_edges, dac_a=dac_a)
    loop.set_x([v_pre, v_pre, v_pre])
    loop.t = float(t_div_prev)
    loop.theta = 0.0
    loop.thr = 0.0
    # the first pair's history: the loop's pump never ran before it
    loop.hist_on[:] = False
    return loop.run(mods, t_refs=ref_edges, dac_a=dac_a)


def lock_voltage(p, band, code, word):
    """The model's settled control voltage at the word (its VCO table's f = 2 word f_ref)."""
    return float(Loop(p, int(band), int(code)).lock_voltage(2.0 * word * p.f_ref))


def tie_figures(p, band, code, v_pre, t_div_prev, ref_edges, mods, t_from, t_to, word=None,
                preset_offset_v=None, dac_a=None):
    """{model_tie_ref_rms_ps, model_tie_ref_pkpk_ps, ... no_memory ...} over [t_from, t_to] from the
    deck's preset; with word, also from a locked start (_settled) and, with preset_offset_v (the loop's
    preset less its settled vctl), from the model's own lock voltage plus that offset (_offset). With
    dac_a (the DAC's current for each period), the same with the DAC on: _dac, _dac_settled and
    _dac_offset."""
    out = {}
    cases = [("", True, v_pre, None, None), ("_no_memory", False, v_pre, None, None)]
    if dac_a is not None:
        cases.append(("_dac", True, v_pre, None, dac_a))
    if word is not None:
        cases.append(("_settled", True, v_pre, word, None))
        if dac_a is not None:
            cases.append(("_dac_settled", True, v_pre, word, dac_a))
        if preset_offset_v is not None:
            v_lock = lock_voltage(p, band, code, word)
            out["model_lock_v"] = v_lock
            cases.append(("_offset", True, v_lock + preset_offset_v, None, None))
            if dac_a is not None:
                cases.append(("_dac_offset", True, v_lock + preset_offset_v, None, dac_a))
    for tag, mem, v0, settled, da in cases:
        rec = model_run(p, band, code, v0, t_div_prev, ref_edges, mods, memory=mem, settled_word=settled,
                        dac_a=da)
        rms, pp, n = ref_sampled_tie(rec.t_ref, rec.theta, t_from, t_to)
        out[f"model_tie_ref{tag}_rms_ps"] = rms * 1e12
        out[f"model_tie_ref{tag}_pkpk_ps"] = pp * 1e12
        out["model_tie_ref_edges"] = n
        win = (rec.t_ref >= t_from) & (rec.t_ref <= t_to)
        out[f"model_pfd_lag{tag}_ns"] = float(np.mean(rec.phi[win])) * 1e9
    return out


def mash_share_at_word(p, word, f_splits=(10e3, 1e6), f2=50e6):
    """The model's MASH share of jitter at the word with the DAC off, as bench model's rows compute it
    (the settled edge-by-edge record, Hann window, integrated to f2) from each lower bound of f_splits:
    {f1: seconds rms}. Shows how much of the MASH's error lies below a window's reach."""
    from model import rows, spectrum, transfer
    cal = rows.calibrate(p, rows.word_mean(word))
    if not cal.ok:
        raise TieError(f"word {word}: calibration failed ({cal.reason})")
    rec = rows.record_run(p, word, cal, 0.0, dac=None)
    fm, sm = spectrum.phase_psd(rows.vco_phase_rad(rec, word), p.f_ref)
    fv = 2 * rows.word_mean(word) * p.f_ref
    return {f1: transfer.integrate_jitter_s(fm, sm, fv, f1, f2) for f1 in f_splits}
