#!/usr/bin/env python3
"""The whole transistor loop's TIE beside the model's on the same case (model/tie.py).

    python3 benches/tie_compare.py --loop DIR --params JSON

DIR: a loop bench's record (signoff's run folder of bench `loop`: loop.raw, run.sp, run.log), read only.
JSON: a corner's parameters from bench `model` (its corner_params.json), at the loop's corner.
Prints, as `name = value`: loop_post's loop_tie_rms_ps and loop_tie_pkpk_ps (every VCO edge) and
loop_tie_ref_rms_ps, loop_tie_ref_pkpk_ps (at reference edges) over the record's last microsecond, the
model's model_tie_ref_* over the same reference edges with and without the pump's memory term (from the
deck's preset), from the model's own lock voltage plus the loop's preset offset (_offset) and from a
locked start (_settled), the same three with the cancellation DAC on (_dac, _dac_offset, _dac_settled:
the corner's table from bench model, fed the MASH's codes aligned with the record's moduli, as the loop
bench's DAC receives them; mash_offset_periods is that alignment), the
record's and the model's mean lag there, the word, and how many moduli of the record the MASH's own
sequence (model/mash.py from reset, after the pipeline's periods at the reset modulus) reproduces, and
the model's MASH share of jitter at the word with the DAC off (bench model's way: 655 us settled record)
from 10 kHz and from 1 MHz to 50 MHz, which tells what a 1 us window with its line fitted out cannot see.
Any missing or garbled input exits non-zero.
"""
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
for p in (HERE, ROOT):
    if p not in sys.path:
        sys.path.insert(0, p)

import loop_post  # noqa: E402
from rawfile import RawError, read_raw, vector  # noqa: E402


def deck_int(path, name):
    import re
    text = loop_post.read_deck(path)
    found = re.findall(r"^\.param\b.*?\b" + re.escape(name) + r"\s*=\s*([0-9]+)\b", text, re.M | re.I)
    if len(found) != 1:
        raise loop_post.MeasureError(f"{path}: expected one .param {name}=<integer>, found {len(found)}")
    return int(found[0])


def deck_volts(path, name):
    import re
    text = loop_post.read_deck(path)
    found = re.findall(r"^\.param\b.*?\b" + re.escape(name) + r"\s*=\s*([0-9.]+)\s", text + "\n", re.M | re.I)
    if len(found) != 1:
        raise loop_post.MeasureError(f"{path}: expected one .param {name}=<volts>, found {len(found)}")
    return float(found[0])


def loop_case(vco, ref, div, t_close):
    """(t_div_prev, reference edges from the first pair, the moduli one a reference edge): the first pair
    is the first reference edge after t_close with its nearest divided edge."""
    r = ref[ref > t_close]
    if r.size < 20:
        raise loop_post.MeasureError("too few reference edges after the close")
    k0 = int(np.argmin(np.abs(div - r[0])))
    if k0 < 1:
        raise loop_post.MeasureError("no divided edge before the first pair's")
    d = div[k0 - 1:]
    mods, counts = loop_post.divided_moduli(vco, d, d[0], d[-1])
    if np.max(np.abs(counts / 2.0 - mods)) > 0.05:
        raise loop_post.MeasureError("a divided period is not a whole number of ck2 periods")
    n = min(mods.size, r.size)
    # every divided edge pairs with one reference edge: their lags stay inside half a period
    lags = d[1:n + 1] - r[:n]
    if np.max(np.abs(lags)) > 5e-9:
        raise loop_post.MeasureError("divided and reference edges do not pair one to one")
    return float(d[0]), r[:n], mods[:n].astype(float), lags


def mash_match(mods, word):
    """How many of the record's moduli the MASH's sequence from reset gives, at its best start offset."""
    from model.tie import mash_alignment
    return mash_alignment(mods, word)[0]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--loop", required=True)
    ap.add_argument("--params", required=True)
    a = ap.parse_args(argv)
    deck = os.path.join(a.loop, "run.sp")
    try:
        from model.params import from_json
        from model.rows import RowError
        from model.tie import TieError, tie_figures
        with open(a.params) as fh:
            p = from_json(fh.read())
        word = loop_post.word_from_deck(deck)
        t_close = loop_post.param_from_deck(deck, "tclose")
        band, trim = deck_int(deck, "band"), deck_int(deck, "trim")
        v_pre = deck_volts(deck, "vpre0")
        v = read_raw(os.path.join(a.loop, "loop.raw"))
        t = vector(v, "time")
        vco = loop_post.rising_crossings(t, vector(v, "vcod"), level=0.0)
        ref = loop_post.rising_crossings(t, vector(v, "vref"))
        div = loop_post.rising_crossings(t, vector(v, "vdiv"))
        t_end = float(vco[-1])
        t_from = t_end - loop_post.TIE_WINDOW_S
        tie = loop_post.edge_tie(vco, t_from, t_end)
        tie_ref = loop_post.ref_tie(vco, ref, t_from, t_end)
        t_prev, r, mods, lags = loop_case(vco, ref, div, t_close)
        # the model's window: the same reference edges (those the loop's ref_tie used)
        r_in = r[(r >= t_from) & (r <= t_end)]
        # the loop's preset against its settled vctl (loop_post's preset_offset_mv)
        vctl = vector(v, "vctl")
        t0w, t1w = float(r_in[0]), float(r_in[-1])
        vctl_settled = float(loop_post.cycle_means(t, vctl, t0w, t1w - t0w, 1)[0])
        # the DAC's codes as the loop's DAC received them: the MASH's q aligned with the record's moduli
        from model.loop import icp_at_code
        from model.rows import chip_dac
        from model.tie import aligned_codes, mash_alignment
        matched, offset = mash_alignment(mods, word)
        q = aligned_codes(word, mods.size, offset)
        dac_a = chip_dac(p).current_a(q, icp_at_code(p, trim))
        figs = tie_figures(p, band, trim, v_pre, t_prev, r, mods, r_in[0], r_in[-1], word=word,
                           preset_offset_v=v_pre - vctl_settled, dac_a=dac_a)
        loop_lag = float(np.mean(lags[(r >= t_from) & (r <= t_end)]))
        from model.tie import mash_share_at_word
        share = mash_share_at_word(p, word)
    except (OSError, KeyError, TypeError, ValueError, RawError, loop_post.MeasureError, TieError,
            RowError) as e:
        print(f"tie_compare: error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print(f"word = {word:.10f}")
    print(f"tie_window_us = {loop_post.TIE_WINDOW_S * 1e6:.3f}")
    print(f"loop_tie_rms_ps = {tie[0] * 1e12:.4f}")
    print(f"loop_tie_pkpk_ps = {tie[1] * 1e12:.4f}")
    print(f"loop_tie_ref_rms_ps = {tie_ref[0] * 1e12:.4f}")
    print(f"loop_tie_ref_pkpk_ps = {tie_ref[1] * 1e12:.4f}")
    for tag in ("", "_no_memory", "_offset", "_settled", "_dac", "_dac_offset", "_dac_settled"):
        for k in (f"model_tie_ref{tag}_rms_ps", f"model_tie_ref{tag}_pkpk_ps", f"model_pfd_lag{tag}_ns"):
            print(f"{k} = {figs[k]:.4f}")
    print(f"loop_pfd_lag_ns = {loop_lag * 1e9:.4f}")
    print(f"loop_vctl_settled_v = {vctl_settled:.4f}")
    print(f"model_lock_v = {figs['model_lock_v']:.4f}")
    print(f"model_mash_dac_off_10k_50m_ps = {share[10e3] * 1e12:.4f}")
    print(f"model_mash_dac_off_1m_50m_ps = {share[1e6] * 1e12:.4f}")
    print(f"moduli = {mods.size}")
    print(f"moduli_matching_mash = {matched}")
    print(f"mash_offset_periods = {offset}")
    print(f"model_corner = {p.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
