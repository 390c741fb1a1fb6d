#!/usr/bin/env python3
"""The model's rows at one corner: fractional spur, bandwidth and phase margin, jitter, relock.

Every word is calibrated first as the logic does (model/cal.py: band search, trim, lock voltage). A word
is M = nint + frac / 2^20 with a 20-bit frac; the MASH's LSB dither has zero mean (model/mash.py).
The MASH-error cancellation DAC (model/loop.py's Dac: q from kutani_mash2, the cell's own table at the
corner, p.dac, from benches/char_dac.py code_table in the same command) runs in every record as the chip
runs it; jitter is printed with it off too. The table's figures print as dac_gain, dac_inl_lsb,
dac_dnl_lsb, dac_zero_fc, dac_memory. Unit mismatch on top of the table is a seeded sweep
(benches/sweeps.py dac), not a row. Parameters without a table fail every row that runs the DAC.

frac_spur_dbc. For each word of SPUR_WORDS and each pump mismatch m = +2 % and -2 %, the edge-by-edge
loop (model/loop.py) runs N_SETTLE cycles from lock and then records the VCO's phase at N_RECORD
reference edges (655 us). A line of that record that stands LINE_DB above the MASH's noise around it
(model/spectrum.py: 4-term Blackman-Harris window, resolution bandwidth 2 bins = 3.1 kHz) is a
fractional spur; its level is 20 log10(beta / 2) dBc for a phase line of peak beta rad. The row is the
strongest line over words and signs; where no line stands out anywhere, the largest lobe level of the
spectra, an upper bound for a line hidden in the noise, is printed instead (frac_spur_is_bound = 1).

bandwidth_khz, phase_margin_deg. For every word of BW_WORDS (11.7 to 12.3 in steps of 0.005, so the
words that lock farthest from the band's centre are among them, and 11.7, 12.0 and 12.3 themselves),
the open loop (model/transfer.py) with Kpd the slope of the trimmed pump's charge at the lock phase,
Kvco the slope of the kept band's f(v) at the lock voltage and N = 2 M gives fc and the margin.
bandwidth_khz is the fc farthest from 500 kHz; bandwidth_min_khz and bandwidth_max_khz bound it. A word
that fails calibration has no loop: both rows then print 0 and cal_fail_words counts the words.

jitter_ps. An estimate from sensitivities and device noise, not a noise transient: for each word of
JITTER_WORDS the one-sided phase spectra at the VCO (model/transfer.py)

    pump    S_i,pump(f) s |theta/i_n|^2      s = Icp(code) / Icp(table): the pump's noise taken as
    bias    S_i,bias(f) s |theta/i_n|^2          proportional to its current
    dac     S_i,dac(f) s |theta/i_n|^2       the cancellation DAC's device noise: the cell's .noise with
                                             its pulse state held, times the pulse's duty
                                             (benches/dac_noise.py; jitter_dac_noise_run = 1); where the
                                             parameters carry no such run, S_i,pump(f) s r with
                                             r = dac_noise_ratio, an estimate (jitter_dac_noise_run = 0)
    filter  S_v(f) |theta/v_n|^2
    vco     2 10^(L(f)/10) |1 / (1 + G)|^2
    mash    the phase spectrum of the edge-by-edge run at m = 0 (Hann window, 655 us), which carries
            the MASH's quantization through the loop, less what the cancellation DAC takes out (its
            code q, its units' mismatch, its pulse fixed in ck2 periods)

are integrated from 10 kHz to 50 MHz and summed in power; the row is the worst word with the DAC on (as
the chip runs), printed with each source's share. The same with the DAC off (no dac term, the MASH's
record without the DAC) gives jitter_dac_off_ps at its own worst word and jitter_mash_dac_off_ps. The
record starts N_SETTLE cycles after the MASH's reset. The MASH's dither has zero mean, so 12.0 runs at
12.0: acc1's state walks around zero and the divided period is 12 but for rare single-period errors
(with the earlier half-LSB mean the word was 12 + 2^-21, whose slow acc2 carry pattern swept through the
loop's band: 7.4 ps in a 327 us window).

relock_us. For each word of RELOCK_WORDS, from lock, the wake as the logic makes it (kutani_refside,
kutani_seq, kutani_logic):
  freeze     on the standby request the pump is tri-stated and the PFD held; the MASH runs on until the
             sample j at its output has |E_j| <= 1/2 (kutani_mash2's ok), advances once more and holds
             sample h = j + 1 (past T_ACK cycles the divider stops without it: freeze_cycle). The
             loop's state is taken after divided edge j (the cycles between the request and the
             freeze move nothing: the pump is off and the divided edges are unpaired).
  standby    100 us with the pump tri-stated: the filter's charge redistributes with no current, then
             every node moves by Wake.droop_v.
  wake       vco_en and cp_en on reference edge -(max(T_VCO, T_CP) + 1); the divider is released on
             reference edge 0 (kutani_refside's R_WAKE, R_WDIV: 20 + 1 cycles; the VCO's restart and
             the pump's ready time run side by side). The pump's offset current waits for the PFD's first up pulse, at reference
             edge 1 (cp.spice's bleed latch), so the filter only relaxes through the wait. At the
             release vctl carries Wake.restart_dv, the VCO restart's offset that the wake run saw at
             its own release (40 ns after vco_en; the chip's comes 0.21 us after, when less of it is
             left on vctl: the replay is the pessimistic one for vctl; the restart's charge on the
             filter's other two nodes is not carried).
             A replay needs Wake.vco_restart_s <= T_VCO and Wake.pump_ready_s <= T_CP cycles; else the
             row fails (relock_wait_short). pump_ready_s is the pump's ready time as the chip wakes it
             (benches/char_pump.py pump_ready: the PFD held clear, cp_en, the PFD released half a cycle
             later; cp_en to the first pair from which every pair's charge is within 2 % of settled).
  edges      the divider's first edge lands at phi0 + err after reference edge 0 (phi0 the pump's lock
             phase, err the wake run's first-edge error); err runs over Wake.first_edge_err_s's span,
             one ck2 period (two VCO periods) from it toward zero (params.Wake), N_DELTA points. The
             next two periods are the held sample's modulus and the next one, each less WAKE_STEP
             (kutani_seq's wake_step), then the MASH goes on; the PFD, released on the falling edge
             after reference edge 1, sees neither of the first two divided edges (the second must come
             before that release, or the row fails: relock_first_edge_late) nor reference edge 1
             (cycle 0 of the record, the pump held), and its first pair is reference edge 2 with the
             third divided edge (cycle 1).
The same MASH sequence from h drives a run that never left lock. With f_avg the VCO's mean frequency
over a 1 us window, relock is the time from vco_en to the end of the first window after which
|f_avg,wake - f_avg,no standby| / f stays within 1 ppm to the end of the N_WAKE-cycle run; the row is the
worst over words and err. A run that never settles prints the run's length (relock_settled 0).
relock_first_pair_ns is the worst run's first pair's phase less the run without standby's.

A word that fails calibration has no loop, and the rows that need it print a failing value with a flag
(bandwidth and margin 0 with cal_fail_words; frac_spur 0 dBc with frac_spur_cal_fail; jitter 1000 ps
with jitter_cal_fail; relock 1000 us with relock_cal_fail). Parameters that are missing or garbled raise.

pump_table_resid_fc, a diagnostic: the rms deviation of the pump table's points inside the MASH's swing
from their cubic. Point errors act as kinks: on the ideal pump, 0.3 fC rms of error at the 20 points of
a 0.25 ns grid made a -37 dBc spur and 1 fC a -29 dBc one (build/model runs of model/rows.py's spur_rows).

Run: python3 model/rows.py PARAMS.json [--plot PNG]   prints "name = value" lines.
"""
from __future__ import annotations

import argparse
import dataclasses
import math
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import mash, spectrum, transfer  # noqa: E402
from model.cal import calibrate  # noqa: E402
from model.loop import Dac, Loop, filter_step, filter_modes, icp_at_code  # noqa: E402
from model.loop import DAC_MID, DAC_N_CK2, DAC_UNITS_PER_ICP  # noqa: E402
from model.params import CornerParams, from_json  # noqa: E402

# Near 12 every power 2^-6 .. 2^-10 on both sides: a design review found 12 - 2^-9 at fast 0.27 dB worse
# than the worst of the even powers (model); the sweep `make sweep-words` runs the whole range in 2^-10 steps.
SPUR_WORDS = (11.7, 11.8, 11.9, 12 - 2 ** -6, 12 - 2 ** -7, 12 - 2 ** -8, 12 - 2 ** -9, 12 - 2 ** -10,
              12 + 2 ** -10, 12 + 2 ** -9, 12 + 2 ** -8, 12 + 2 ** -7, 12 + 2 ** -6, 12.1, 12.2, 12.3)
SPUR_M = (0.02, -0.02)
BW_WORDS = tuple(np.round(np.arange(11.7, 12.3 + 1e-9, 0.005), 6))
JITTER_WORDS = (11.7, 11.8, 11.9, 12 - 2 ** -6, 12 - 2 ** -8, 12 - 2 ** -10, 12 + 2 ** -10, 12 + 2 ** -8,
                12 + 2 ** -6, 12.1, 12.2, 12.3, 12.0)
RELOCK_WORDS = (11.7, 12.0, 12.1, 12.3)
N_SETTLE = 3000
N_RECORD = 2 ** 16
N_WAKE = 3000
STANDBY_S = 100e-6
WINDOW_CYCLES = 100        # 1 us
RELOCK_PPM = 1.0
N_DELTA = 9
T_VCO_CYCLES = 20          # kutani_refside T_VCO: the VCO's restart after vco_en
T_CP_CYCLES = 10           # kutani_refside T_CP: the pump's ready time after cp_en (cp_en with vco_en)
T_ACK_CYCLES = 1024       # kutani_refside T_ACK: the longest wait for the MASH's freeze
WAKE_STEP = 1              # each of the first two periods after a wake: one step short (kutani_logic)
WAKE_PERIODS = 2           # kutani_seq's wake_step: the periods it shortens
WAKE_PAIR = 1              # the record's cycle of the PFD's first pair (reference edge 2)
F1, F2 = 10e3, 50e6


class RowError(Exception):
    """A row cannot be computed from these parameters."""


# ---------------------------------------------------------------------------------------------------
def word_bits(word):
    """(nint, frac) of a word: frac the nearest 20-bit fraction."""
    nint = int(math.floor(word))
    frac = int(round((word - nint) * 2 ** mash.FRAC_BITS))
    if frac == 2 ** mash.FRAC_BITS:
        nint, frac = nint + 1, 0
    return nint, frac


def word_mean(word):
    nint, frac = word_bits(word)
    return nint + frac / 2 ** mash.FRAC_BITS          # the dither's mean is zero


_MASH_CACHE = {}


def _mash(word, n):
    key = (word_bits(word), n)
    if key not in _MASH_CACHE:
        nint, frac = key[0]
        mod, s1, c2, _, q = mash.mash2(nint, frac, n, with_q=True)
        _MASH_CACHE[key] = (mod.astype(float), mash.accumulated_error(s1, c2), q)
    return _MASH_CACHE[key]


def mash_run(word, n):
    """The MASH's moduli and accumulated error E for n divided periods from reset."""
    return _mash(word, n)[:2]


def mash_codes(word, n):
    """The cancellation DAC's code q (kutani_mash2) for n divided periods from reset."""
    return _mash(word, n)[2]


CHIP = "chip"               # dac= in the runs below: the cell's own table at the corner (chip_dac)


def chip_dac(p):
    """The cancellation DAC as the cell measures at the corner: p.dac's table and memory."""
    t = p.dac
    if t is None:
        raise RowError("no cancellation DAC table in the parameters (char_dac.code_table not run)")
    codes = np.asarray(t.codes)
    if codes.shape != (64,) or not np.array_equal(codes, np.arange(-32, 32)):
        raise RowError("DAC table: codes are not -32..31 in order")
    try:
        return Dac(charge_lsb=np.asarray(t.charge_lsb, dtype=float), memory=float(t.memory))
    except ValueError as e:
        raise RowError(str(e)) from e


def dac_rows(p):
    """The table's own figures (as char_dac measured them at the corner)."""
    chip_dac(p)
    t = p.dac
    return {"dac_gain": float(t.gain), "dac_inl_lsb": float(t.inl_lsb), "dac_dnl_lsb": float(t.dnl_lsb),
            "dac_zero_fc": float(t.zero_c) * 1e15, "dac_zero_lsb": float(t.zero_c) / float(t.lsb_c),
            "dac_memory": float(t.memory), "dac_trim": int(round(float(t.trim))),
            "dac_vout_v": float(t.vout_v)}


def dac_currents(p, word, cal, n, dac):
    """Loop.run's dac_a for the first n periods from reset, or None with the DAC off (dac None)."""
    if dac is None:
        return None
    if isinstance(dac, str) and dac == CHIP:
        dac = chip_dac(p)
    return dac.current_a(mash_codes(word, n), icp_at_code(p, cal.code))


def settled_loop(p, word, cal, m):
    """A loop set up as locked at the word N_SETTLE reference cycles before t = 0 (every filter node at
    the lock voltage, the divided edge at the lock phase); the caller runs the settling cycles."""
    loop = Loop(p, cal.band, cal.code, m)
    loop.start_locked(word_mean(word), t0=-N_SETTLE / p.f_ref)
    return loop


def vco_phase_rad(rec, word):
    """The VCO's phase at each reference edge less the commanded 2 M cycles a reference cycle, rad."""
    k = np.arange(rec.theta.size)
    return 2 * np.pi * (rec.theta - rec.theta[0] - 2.0 * word_mean(word) * k)


# ---------------------------------------------------------------------------------------------------
def calibrate_words(p, words):
    out = {}
    for w in words:
        out[w] = calibrate(p, word_mean(w))
    return out


def loop_gains(p, cal, word):
    """(Kpd in A, Kvco in Hz/V, N) at the word's lock point after its trim."""
    loop = Loop(p, cal.band, cal.code, 0.0)
    phi0 = loop.pump.lock_phase(1.0 / p.f_ref)
    kpd = loop.pump.slope(phi0)
    kvco = float(loop.vco.kvco(cal.v_lock))
    return kpd, kvco, 2.0 * word_mean(word)


def dynamics_rows(p, cals):
    fails = [w for w, c in cals.items() if not (c.ok and np.isfinite(c.v_lock))]
    rows = {"cal_fail_words": len(fails)}
    if fails:
        rows.update(bandwidth_khz=0.0, bandwidth_min_khz=0.0, bandwidth_max_khz=0.0,
                    phase_margin_deg=0.0, cal_fail_first_word=float(fails[0]))
        return rows
    res = []
    for w, c in cals.items():
        kpd, kvco, n = loop_gains(p, c, w)
        fc, pm = transfer.fc_pm(p.filt, kpd, kvco, n)
        res.append((w, fc, pm, c.v_lock, c.band, c.code))
    fcs = np.array([r[1] for r in res])
    pms = np.array([r[2] for r in res])
    far = int(np.argmax(np.abs(fcs - 500e3)))
    vl = np.array([r[3] for r in res])
    rows.update(
        bandwidth_khz=fcs[far] / 1e3, bandwidth_word=res[far][0],
        bandwidth_min_khz=fcs.min() / 1e3, bandwidth_min_word=res[int(np.argmin(fcs))][0],
        bandwidth_max_khz=fcs.max() / 1e3, bandwidth_max_word=res[int(np.argmax(fcs))][0],
        phase_margin_deg=pms.min(), phase_margin_word=res[int(np.argmin(pms))][0],
        lock_v_min=vl.min(), lock_v_min_word=res[int(np.argmin(vl))][0],
        lock_v_max=vl.max(), lock_v_max_word=res[int(np.argmax(vl))][0],
        trim_code_min=min(r[5] for r in res), trim_code_max=max(r[5] for r in res))
    return rows


# ---------------------------------------------------------------------------------------------------
def record_run(p, word, cal, m, n_record=N_RECORD, dac=CHIP):
    """The settled loop's record over n_record reference cycles at the word (MASH running, the
    cancellation DAC as given: CHIP the cell's table as the chip runs it, a Dac, None off)."""
    n = N_SETTLE + n_record
    mods, _ = mash_run(word, n)
    da = dac_currents(p, word, cal, n, dac)
    loop = settled_loop(p, word, cal, m)
    loop.run(mods[:N_SETTLE], dac_a=None if da is None else da[:N_SETTLE])
    return loop.run(mods[N_SETTLE:n], dac_a=None if da is None else da[N_SETTLE:n])


def spur_rows(p, cals, words=SPUR_WORDS, ms=SPUR_M, n_record=N_RECORD, dac=CHIP):
    worst = None
    bound = None
    rbw = None
    for w in words:
        c = cals[w]
        if not (c.ok and np.isfinite(c.v_lock)):
            return {"frac_spur_dbc": 0.0, "frac_spur_word": w, "frac_spur_cal_fail": 1}
        for m in ms:
            rec = record_run(p, w, c, m, n_record, dac=dac)
            lines, b, rbw = spectrum.find_lines(vco_phase_rad(rec, w), p.f_ref, f_min=F1)
            if lines and (worst is None or lines[0].dbc > worst[0]):
                worst = (lines[0].dbc, w, m, lines[0].f_hz)
            if bound is None or b.dbc > bound[0]:
                bound = (b.dbc, w, m, b.f_hz)
    pick, is_bound = (worst, 0) if worst is not None else (bound, 1)
    resid = pump_table_residual(p, cals[words[0]])
    diag = {} if resid is None else {"pump_table_resid_fc": resid * 1e15}
    return {**diag, "frac_spur_dbc": pick[0], "frac_spur_word": pick[1], "frac_spur_m_pct": pick[2] * 100,
            "frac_spur_f_khz": pick[3] / 1e3, "frac_spur_is_bound": is_bound,
            "frac_spur_rbw_khz": rbw / 1e3, "frac_spur_record_us": n_record / p.f_ref * 1e6}


def pump_table_residual(p, cal):
    """rms deviation (C) of the pump table's net charge points inside the MASH's swing (the lock phase
    +- 1.2 steps) from their least-squares cubic: a diagnostic. Point-to-point errors act as kinks; on
    the ideal pump 0.3 fC rms of error at the 20 points of a 0.25 ns grid made a -37 dBc spur."""
    ph = np.asarray(p.pump.phase_s, dtype=float)
    q = np.asarray(p.pump.q_up_c, dtype=float) - np.asarray(p.pump.q_dn_c, dtype=float)
    loop = Loop(p, cal.band, cal.code, 0.0)
    phi0 = loop.pump.lock_phase(1.0 / p.f_ref)
    step = 2.0 / (2.0 * 12.0 * p.f_ref)
    sel = np.abs(ph - phi0) <= 1.2 * step
    if np.count_nonzero(sel) < 6:
        return None                 # too few points in the swing for a residual
    x = (ph[sel] - phi0) / step
    c = np.polyfit(x, q[sel], 3)
    return float(np.sqrt(np.mean((q[sel] - np.polyval(c, x)) ** 2)))


# ---------------------------------------------------------------------------------------------------
def _interp_noise(f_src, y, f, log_values):
    f_src = np.asarray(f_src, dtype=float)
    y = np.asarray(y, dtype=float)
    if log_values:
        if np.all(y > 0):
            return np.exp(np.interp(np.log(f), np.log(f_src), np.log(y)))
        return np.interp(np.log(f), np.log(f_src), y)
    return np.interp(np.log(f), np.log(f_src), y)


def check_noise(p):
    nz = p.noise
    f = np.asarray(nz.f_hz, dtype=float)
    if f.ndim != 1 or f.size < 2 or not np.all(np.diff(f) > 0) or not np.all(f > 0):
        raise RowError("noise.f_hz must be positive and rising")
    if f[0] > F1 or f[-1] < F2:
        raise RowError(f"noise spectra span {f[0]:.3g} to {f[-1]:.3g} Hz, not 10 kHz to 50 MHz")
    for name in ("pump_a2_hz", "bias_a2_hz", "filter_v2_hz", "vco_dbc_hz"):
        y = np.asarray(getattr(nz, name), dtype=float)
        if y.shape != f.shape or not np.all(np.isfinite(y)):
            raise RowError(f"noise.{name} missing, garbled or not on noise.f_hz")
        if name != "vco_dbc_hz" and np.any(y < 0):
            raise RowError(f"noise.{name} negative")


def dac_noise_ratio(p, cal):
    """The cancellation DAC's device noise over the pump's, an estimate: both are mirrors of the same
    trimmed reference at like current densities, so each is taken as proportional to the current it
    conducts times the time it conducts a cycle. DAC: 32 units sunk on average and 32 sourced, Icp / 128
    each, for DAC_N_CK2 ck2 periods: 2 Icp T_ck2 at 2.4 GHz. Pump: Icp through the lock phase's up pulse
    and the bleed all the cycle (the PFD's reset overlap is left out, which makes the ratio larger).
    The pump's noise it scales holds the devices independent between states in power and the shared
    reference (trim DAC up to tref, bias cell) in amplitude over the cycle, where it nearly cancels
    (benches/char_pump.py cycle_noise); the DAC's own units are independent, and the reference reaches
    its sink and source alike, so the scaled figure carries the same rule."""
    loop = Loop(p, cal.band, cal.code, 0.0)
    t_ref = 1.0 / p.f_ref
    t_ck2 = 2.0 / 2.4e9
    dac = (2.0 * DAC_MID / DAC_UNITS_PER_ICP) * DAC_N_CK2 * t_ck2
    pump = loop.pump.lock_phase(t_ref) + p.pump.i_bleed_a / p.pump.icp_a * t_ref
    if not pump > 0:
        raise RowError("pump: no conduction time at the lock phase for the DAC's noise estimate")
    return dac / pump


def noise_spectra(p, word, cal, n_record=N_RECORD, rec=None, dac=CHIP):
    """One-sided phase spectra at the VCO (rad^2/Hz) by source on a log grid from 10 kHz to 50 MHz,
    and the MASH's spectrum on its own FFT grid (the edge-by-edge record with the cancellation DAC as
    given; None: off). With the DAC on, its device noise is a source of its own ("dac": the cell's noise
    run, noise.dac_a2_hz, at the code's scale; where there is none, the estimate dac_noise_ratio). The bias's noise reaches the DAC's sink and its mid-scale source alike, whose net
    is q units of mean zero: it is left out. Returns (f, dict of arrays, (f_mash, s_mash), f_vco)."""
    check_noise(p)
    kpd, kvco, n = loop_gains(p, cal, word)
    loop = Loop(p, cal.band, cal.code, 0.0)
    s = loop.pump.scale
    f = np.logspace(np.log10(F1), np.log10(F2), 400)
    hi = np.abs(transfer.current_to_phase(p.filt, kpd, kvco, n, f)) ** 2
    hv = np.abs(transfer.vctl_to_phase(p.filt, kpd, kvco, n, f)) ** 2
    hvco = np.abs(transfer.vco_to_phase(p.filt, kpd, kvco, n, f)) ** 2
    nz = p.noise
    spec = {
        "pump": s * _interp_noise(nz.f_hz, nz.pump_a2_hz, f, True) * hi,
        "bias": s * _interp_noise(nz.f_hz, nz.bias_a2_hz, f, True) * hi,
        "filter": _interp_noise(nz.f_hz, nz.filter_v2_hz, f, True) * hv,
        "vco": 2 * 10 ** (_interp_noise(nz.f_hz, nz.vco_dbc_hz, f, False) / 10) * hvco,
    }
    if dac is not None:
        if dac_noise_measured(p):
            spec["dac"] = s * _interp_noise(nz.f_hz, nz.dac_a2_hz, f, True) * hi
        else:
            spec["dac"] = spec["pump"] * dac_noise_ratio(p, cal)
    if rec is None:
        rec = record_run(p, word, cal, 0.0, n_record, dac=dac)
    fm, sm = spectrum.phase_psd(vco_phase_rad(rec, word), p.f_ref)
    return f, spec, (fm, sm), 2 * word_mean(word) * p.f_ref


def _jitter_worst(p, cals, words, n_record, dac):
    """The worst word's (total, word, parts by source, plot data), or None when a word has no loop."""
    worst = None
    for w in words:
        c = cals[w]
        if not (c.ok and np.isfinite(c.v_lock)):
            return None, w
        f, spec, (fm, sm), fv = noise_spectra(p, w, c, n_record, dac=dac)
        parts = {k: transfer.integrate_jitter_s(f, v, fv, F1, F2) for k, v in spec.items()}
        parts["mash"] = transfer.integrate_jitter_s(fm, sm, fv, F1, F2)
        tot = math.sqrt(sum(v ** 2 for v in parts.values()))
        if worst is None or tot > worst[0]:
            worst = (tot, w, parts, (f, spec, fm, sm, fv))
    return worst, None


def dac_noise_measured(p):
    """Whether the parameters carry the cell's noise run (noise.dac_a2_hz on noise.f_hz)."""
    y = np.asarray(getattr(p.noise, "dac_a2_hz", np.zeros(0)), dtype=float)
    if y.size == 0:
        return False
    if y.shape != np.asarray(p.noise.f_hz).shape or not np.all(np.isfinite(y)) or np.any(y < 0):
        raise RowError("noise.dac_a2_hz garbled or not on noise.f_hz")
    return True


def jitter_rows(p, cals, words=JITTER_WORDS, n_record=N_RECORD, dac=CHIP):
    """jitter_ps: the worst word with the cancellation DAC as the chip runs it, by source (mash: the
    edge-by-edge record, which carries what the DAC leaves of the MASH's error, its mismatch included;
    dac: its device noise); jitter_dac_off_ps and jitter_mash_dac_off_ps: the same with the DAC off,
    at that run's own worst word."""
    on, bad = _jitter_worst(p, cals, words, n_record, dac)
    if on is None:
        return {"jitter_ps": 1e3, "jitter_cal_fail": 1, "jitter_word": bad}, None
    off, _ = _jitter_worst(p, cals, words, n_record, None)
    tot, w, parts, data = on
    rows = {"jitter_ps": tot * 1e12, "jitter_word": w}
    if dac is not None:
        rows["jitter_dac_noise_run"] = int(dac_noise_measured(p))
    for k in ("pump", "filter", "vco", "mash", "bias", "dac"):
        if k in parts:
            rows[f"jitter_{k}_ps"] = parts[k] * 1e12
    rows.update(jitter_dac_off_ps=off[0] * 1e12, jitter_dac_off_word=off[1],
                jitter_mash_dac_off_ps=off[2]["mash"] * 1e12)
    # the plot's data: the DAC-on worst word, with the MASH's spectrum at that word with the DAC off
    f_off, _, mash_off, _ = noise_spectra(p, w, cals[w], n_record, dac=None)
    return rows, data + (mash_off,)


# ---------------------------------------------------------------------------------------------------
def freeze_cycle(e, start=N_SETTLE, span=None):
    """The first sample j from `start` whose accumulated error |E_j| is at most half a step: the MASH
    freezes one sample later, holding h = j + 1 (kutani_seq's S_SWAIT, kutani_mash2's ok). The reference
    side waits T_ACK cycles for that (kutani_refside) and then stops the divider anyway: with no such
    sample in span divided periods (T_ACK_CYCLES, f_div close to f_ref), the MASH stops where it is,
    holding the sample after the span's last."""
    span = T_ACK_CYCLES if span is None else span
    cand = np.nonzero(np.abs(e[start:start + span]) <= 0.5)[0]
    if cand.size == 0:
        return start + span - 1
    return start + int(cand[0])


def first_edge_span(err_worst, t_ck2):
    """The first-edge error's span over the VCO's phase at the release: one ck2 period from the worst
    end toward zero (the wake run returns the end of larger magnitude: a positive one is the late end)."""
    return (err_worst - t_ck2, err_worst) if err_worst >= 0 else (err_worst, err_worst + t_ck2)


def wake_base(p, word, cal):
    """The run that never left lock, from the freeze: (filter state after edge j, the MASH's moduli from
    the held sample h = j + 1 on, the record of that run, phi of edge j, |E_j|)."""
    mods, e = mash_run(word, N_SETTLE + T_ACK_CYCLES + N_WAKE + 2)
    j = freeze_cycle(e)
    loop = settled_loop(p, word, cal, 0.0)
    rec_j = loop.run(mods[:j + 1])                   # through divided edge j
    x_freeze = loop.x.copy()
    mods_after = mods[j + 1:j + 1 + N_WAKE]          # h = j + 1 first
    rec_b = loop.run(mods_after)
    return x_freeze, mods_after, rec_b, float(rec_j.phi[-1]), float(abs(e[j]))


def wake_wait_cycles():
    """Reference cycles from vco_en (and cp_en, on the same edge) to the divider's release
    (kutani_refside's R_WAKE and R_WDIV)."""
    return max(T_VCO_CYCLES, T_CP_CYCLES) + 1


def wake_record(p, word, cal, err_s, base):
    """The wake run (see the module's relock): its record from the PFD's first pair on, and phi0."""
    x_freeze, mods_after = base[0], base[1]
    t_ref = 1.0 / p.f_ref
    fm = filter_modes(p.filt)
    x = filter_step(fm, x_freeze, STANDBY_S, 0.0) + p.wake.droop_v
    x = filter_step(fm, x, wake_wait_cycles() * t_ref, 0.0)
    x[2] += p.wake.restart_dv
    loop = Loop(p, cal.band, cal.code, 0.0)
    loop.set_x(x)
    phi0 = loop.pump.lock_phase(t_ref)
    t1 = phi0 + err_s                                # the first divided edge, unpaired
    f_now = float(loop.vco.f(x[2]))
    mods_w = np.array(mods_after[:N_WAKE], dtype=float)
    mods_w[:WAKE_PERIODS] -= WAKE_STEP               # wake_step: two periods one step short each
    t2 = t1 + 2.0 * mods_w[0] / f_now                # the second divided edge, unpaired
    if not (0.0 < t1 and t2 < (WAKE_PAIR + 0.5) * t_ref):
        raise RowError(f"first divided edges {t1 * 1e9:.3f} and {t2 * 1e9:.3f} ns after the release: "
                       f"the second not before the PFD's release {WAKE_PAIR + 0.5:g} cycles later")
    loop.t = 0.0
    loop.thr = 0.0
    loop.theta = -f_now * t1
    t_refs = (1 + np.arange(N_WAKE)) * t_ref         # cycle k: reference edge k + 1
    pump_on = np.ones(N_WAKE, dtype=bool)
    pump_on[:WAKE_PAIR] = False                      # the PFD held through reference edge 1
    q_extra = np.zeros(N_WAKE)
    q_extra[WAKE_PAIR] = loop.pump.i_bleed_a * t_ref  # the bleed's latch holds it off until the first up
    return loop.run(mods_w, t_refs=t_refs, pump_on=pump_on, q_extra=q_extra), phi0


def relock_one(p, word, cal, err_s, base):
    """(relock time from vco_en, settled, the first pair's phi less the run without standby's) of one
    wake with first-edge error err_s, against wake_base's run."""
    rec_base = base[2]
    t_ref = 1.0 / p.f_ref
    rec, _ = wake_record(p, word, cal, err_s, base)
    th, th_base = rec.theta, rec_base.theta
    w = WINDOW_CYCLES
    f_target = 2.0 * word_mean(word) * p.f_ref
    fa_w = (th[w:] - th[:-w]) / (w * t_ref)
    fa_b = (th_base[w:] - th_base[:-w]) / (w * t_ref)
    ppm = np.abs(fa_w - fa_b) / f_target * 1e6
    bad = np.nonzero(ppm > RELOCK_PPM)[0]
    t_wait = wake_wait_cycles() * t_ref
    dphi = float(rec.phi[WAKE_PAIR] - rec_base.phi[WAKE_PAIR])
    j = 0 if bad.size == 0 else int(bad[-1]) + 1
    if j >= ppm.size - 10:
        return t_wait + rec.t_ref[-1], False, dphi
    return t_wait + rec.t_ref[j + w], True, dphi


def relock_rows(p, cals, words=RELOCK_WORDS):
    t_ref = 1.0 / p.f_ref
    short = (p.wake.vco_restart_s > T_VCO_CYCLES * t_ref + 1e-15,
             p.wake.pump_ready_s > T_CP_CYCLES * t_ref + 1e-15)
    if any(short):
        return {"relock_us": 1e3, "relock_wait_short": 1, "relock_vco_short": int(short[0]),
                "relock_pump_short": int(short[1])}
    worst = None
    for word in words:
        c = cals[word]
        if not (c.ok and np.isfinite(c.v_lock)):
            return {"relock_us": 1e3, "relock_cal_fail": 1, "relock_word": word}
        base = wake_base(p, word, c)
        t2 = 2.0 / (2.0 * word_mean(word) * p.f_ref)
        lo, hi = first_edge_span(p.wake.first_edge_err_s, t2)
        for err in np.linspace(lo, hi, N_DELTA):
            try:
                t, ok, dphi = relock_one(p, word, c, err, base)
            except RowError:
                return {"relock_us": 1e3, "relock_first_edge_late": 1, "relock_word": word,
                        "relock_first_edge_err_ns": err * 1e9}
            if worst is None or t > worst[0]:
                worst = (t, ok, word, err, dphi, base[4])
    t, ok, word, err, dphi, e_f = worst
    return {"relock_us": t * 1e6, "relock_settled": int(ok), "relock_word": word,
            "relock_first_edge_err_ns": err * 1e9, "relock_first_pair_ns": dphi * 1e9,
            "relock_freeze_err_steps": e_f}


# ---------------------------------------------------------------------------------------------------
def without_memory(p: CornerParams) -> CornerParams:
    """p with the pump's memory term zeroed and its table as measured (as the model ran before it)."""
    a = np.asarray(p.pump.memory_c_s, dtype=float)
    return dataclasses.replace(p, pump=dataclasses.replace(p.pump, memory_c_s=np.zeros(a.size),
                                                           q_mem_c=np.zeros(0)))


def memory_off(p, cals, n_record=N_RECORD):
    """frac_spur and jitter with the pump's memory term off (frac_spur_no_memory_dbc,
    jitter_no_memory_ps, jitter_mash_no_memory_ps): what the memory term changes."""
    q = without_memory(p)
    sp = spur_rows(q, cals, n_record=n_record)
    jr, _ = jitter_rows(q, cals, n_record=n_record)
    out = {"frac_spur_no_memory_dbc": sp["frac_spur_dbc"], "frac_spur_no_memory_word": sp["frac_spur_word"]}
    if "jitter_mash_ps" in jr:
        out.update(jitter_no_memory_ps=jr["jitter_ps"], jitter_no_memory_word=jr["jitter_word"],
                   jitter_mash_no_memory_ps=jr["jitter_mash_ps"],
                   jitter_dac_off_no_memory_ps=jr["jitter_dac_off_ps"],
                   jitter_mash_dac_off_no_memory_ps=jr["jitter_mash_dac_off_ps"])
    else:
        out["jitter_no_memory_ps"] = jr["jitter_ps"]
    return out


def model_rows(p: CornerParams, plot_path=None, n_record=N_RECORD, memory_off_rows=False) -> dict:
    """Every row of the model at the corner of p, as figures by name (see the module's docstring);
    n_record shorter than N_RECORD only for tests (the row's record is N_RECORD). The rows carry the
    pump's memory term (Pump.memory_c_s); memory_off_rows adds frac_spur and jitter without it."""
    words = sorted(set(BW_WORDS) | set(SPUR_WORDS) | set(JITTER_WORDS) | set(RELOCK_WORDS))
    cals = calibrate_words(p, words)
    rows = {}
    rows.update(dac_rows(p))
    rows.update(dynamics_rows(p, {w: cals[w] for w in BW_WORDS}))
    rows.update(spur_rows(p, cals, n_record=n_record))
    jr, data = jitter_rows(p, cals, n_record=n_record)
    rows.update(jr)
    rows.update(relock_rows(p, cals))
    if memory_off_rows:
        rows.update(memory_off(p, cals, n_record=n_record))
    if plot_path and data is not None:
        from model.plot_noise import plot_phase_noise
        f, spec, fm, sm, fv = data[:5]
        plot_phase_noise(f, spec, fm, sm, plot_path, mash_off=data[5],
                         title=f"{p.corner}, word {rows['jitter_word']:.6g}: "
                               f"{rows['jitter_ps']:.2f} ps rms (model estimate)")
    return rows


def format_rows(rows):
    out = []
    for k, v in rows.items():
        if isinstance(v, (int, np.integer)):
            out.append(f"{k} = {int(v)}")
        else:
            out.append(f"{k} = {float(v):.10g}")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("params", help="CornerParams as JSON (model.params.to_json)")
    ap.add_argument("--plot", help="write the phase noise by source to this PNG")
    a = ap.parse_args(argv)
    with open(a.params) as fh:
        p = from_json(fh.read())
    print(format_rows(model_rows(p, a.plot)))


if __name__ == "__main__":
    main()
