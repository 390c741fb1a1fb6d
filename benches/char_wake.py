"""The loop model's wake parameters at one corner: a transistor run of the IP through 100 us of standby.

    wake_run(sim, band, code, vctl_lock, lag_s=LAG, pump_ready_s=None) -> model.params.Wake
        = wake_figures(wake_sims(sim, band, code, vctl_lock), lag_s, pump_ready_s)

wake_sims makes the two runs, which need only the lock point; wake_figures reads them, and needs the
locked lag (first_edge_err_s) and the pump's ready time, so the model bench starts the runs before the
pump's table and ready time are known.

Called by the model bench (benches/model_bench.py) with a benches/sim.py Sim at the corner. The IP is
blocks/top.spice, included here (its cells come from the corner's netlist), with the chip's
surroundings: the reference through 50 ohm and two kit inverters (the chip's input inverter), vco_en
through a kit inverter, div_rst_n as kutani_refside makes it (a kit flip-flop clocked by the reference,
through a kit clock inverter loaded as a clock tree's last stage, and a kit buffer to the pin), the codes (band, trim, the frozen MASH's modulus
12, psel, pre = 0) and the controls that stay put in these runs (bias_en = 1, cp_en = 0,
pfd_rst_n = 0) held at the gates by sources, the divided clock into a kit clock buffer (the logic's)
and clk_out into its 200 fF tree. Two runs, in the order the chip goes through them:

  standby  the IP in standby (cp_en = 0, pfd_rst_n = 0, div_rst_n = 0, vco_en = 0, bias on; the pump
           tri-stated, cp.spice's en = 0 state) with the loop filter's three nodes preset at
           vctl_lock, 100 us with time steps up to 1 us (everything is static). The reference's
           edges are left out here: the PFD is held clear and its outputs stay low, so the pump sees
           none of them. Only the filter's node voltages carry over to the wake run; every other
           node is at its standby operating point.
  wake     from the standby's end: vco_en rises on a reference edge; kicks of kT/C size (0.13 fC,
           one a nanosecond for 20 ns, into outp) stand in for the tank's thermal noise, without
           which a balanced tank never starts; div_rst_n released by the flip-flop on the
           reference edge WAKE_CYCLES cycles later (its D high half a cycle before); the run ends
           WAKE_AFTER after the release.
           Trap, 7 ps steps (50 a cycle up to 2.86 GHz; a faster VCO stops the run).

Standby entry is not simulated: the varactors' charge is a function of the node voltages around
them, so what they hand to the filter when the tank stops comes back when it restarts; in 100 us it
spreads over the whole filter (C1 120 pF). The restart's share is in the wake run: as the tail turns
on, the tank's common mode falls from vdd to its running value and the swing builds, and both move
charge through the varactors into vctl before C2 and C1 can answer (wake_run.last: restart_dip_v,
the lowest vctl after vco_en less the standby's end, and v_release, vctl's mean over the 2 ns
before the release).

Figures (model.params.Wake):
  droop_v           vctl at the end of the standby less vctl_lock (leakage into the filter)
  vco_restart_s     vco_en's mid-rail crossing to the time after which the tank's differential
                    swing (peak |outp - outn| of each half cycle) stays within 5 % of its value over
                    the last 5 ns before the release
  first_edge_err_s  the first divided edge (div's mid-rail rising crossing) less the latest reference
                    edge (ref's pin) before it, less the locked lag lag_s; signed as phi (> 0: the
                    divided edge late). The run gives it at one VCO phase; mmd takes div_rst_n on a
                    falling ck2 edge, so over the VCO's phase at the release it spans one ck2 period
                    (phase_range: the run's wait for that edge taken out). Returned: the end of that
                    span of the larger magnitude, the worst wake (DR-8); the run's own value and the
                    span are in wake_run.last (phase_range, take_edge)
  restart_dv        vctl's mean over the 2 ns before the release (v_release) less vctl at the end of
                    the standby: the VCO restart's disturbance that is still on vctl at the release,
                    WAKE_RELEASE_S (model.params) after vco_en
  pump_ready_s      pump_ready_s if given (the model bench's own pump_ready run: pass it, or the run
                    is made twice), else benches/char_pump.py pump_ready (the pump woken in the
                    chip's order: PFD held clear, cp_en, the PFD released half a cycle later) at this
                    code and vctl
wake_run.last holds the parts (standby end, restart dip, vctl at the release, the filter's other two
nodes' offsets at the release, latency) for the record.
Cost at one corner: see COST.
"""
from __future__ import annotations

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
for _p in (HERE, ROOT):
    if _p not in sys.path:
        sys.path.insert(0, _p)
from rawfile import RawError, read_raw, vector  # noqa: E402
from model.params import WAKE_RELEASE_S, Wake  # noqa: E402

COST = """One core, `signoff sim build/charvco/try.toml charvco` with the machine's other cores busy:
standby 100 us at up to 1 us steps (about 120 points, 6 s), wake 47 ns at 7 ps steps: 122 s
typical, 121 s slow, 153 s fast, without pump_ready (pass pump_ready_s to avoid its second run)."""

LAG = 1.2e-9              # the divided edge's mean lag behind the reference in lock (loop bench)
T_REF = 10e-9             # reference period
T_REF0 = 1e-9             # first reference edge at the source
T_STANDBY = 100e-6
WAKE_CYCLES = int(round(WAKE_RELEASE_S / T_REF))   # vco_en on reference edge 0, div_rst_n on edge 4
WAKE_AFTER = 6e-9         # wake run continues this long after the release
TMAX = 7e-12              # 50 points a cycle up to 2.86 GHz (known traps: trap, 50 a cycle)
KICK_Q = 0.13e-15         # sqrt(k T C) for about 4 pF: the tank's thermal charge
SETTLE_BAND = 0.05
TAKE_TO_DIV = 2.0         # ck2 periods from the falling edge that takes rst_n to the one timing div
CLK_LEAF_F = 30e-15       # the logic clock's last stage load (flip-flops and wire) on the kit inverter
FILTER_NODES = ("vctl", "xip.cpout", "xip.xlf.n1")


class WakeError(Exception):
    """A wake run failed or its output cannot be trusted."""


# ---- measurements (pure functions, tested in tests/test_char_wake.py) ----

def edges(t, v, level, rising=True):
    """Times where v crosses level (rising or falling), linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.size < 2 or t.size != v.size:
        raise WakeError("waveform missing or short")
    if rising:
        k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        k = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def swing_envelope(t, vd):
    """(time, peak |vd|) of each half cycle between zero crossings of vd."""
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    s = np.signbit(vd)
    k = np.nonzero(s[1:] != s[:-1])[0] + 1
    out_t, out_a = [], []
    for a, b in zip(k[:-1], k[1:]):
        i = a + int(np.argmax(np.abs(vd[a:b])))
        out_t.append(t[i])
        out_a.append(abs(vd[i]))
    return np.array(out_t), np.array(out_a)


def restart_time(t, vd, t_en, t_ref_from, t_ref_to, band=SETTLE_BAND):
    """Time from t_en until the swing envelope stays within band of its mean over
    [t_ref_from, t_ref_to]. Raises WakeError if it never settles or has no reference window."""
    et, ea = swing_envelope(t, vd)
    ref = ea[(et >= t_ref_from) & (et <= t_ref_to)]
    if len(ref) < 4:
        raise WakeError("no steady swing in %.1f..%.1f ns" % (t_ref_from * 1e9, t_ref_to * 1e9))
    final = ref.mean()
    if final < 0.05:
        raise WakeError("the tank did not start (swing %.3f V)" % final)
    third = max(1, len(ref) // 3)
    drift = abs(ref[-third:].mean() - ref[:third].mean())
    if drift > 0.5 * band * final:
        raise WakeError("swing still moving by %.1f %% over its reference window" % (100 * drift / final))
    upto = et <= t_ref_to
    et, ea = et[upto], ea[upto]
    bad = np.nonzero(np.abs(ea - final) > band * final)[0]
    if len(bad) == 0:
        raise WakeError("swing within %.0f %% from the first half cycle: no start seen" % (band * 100))
    if bad[-1] + 1 >= len(et):
        raise WakeError("swing not settled by %.1f ns" % (t_ref_to * 1e9))
    return et[bad[-1] + 1] - t_en


def first_edge_error(ref_edges, div_edges, t_release, lag):
    """First divided edge after t_release less the latest reference edge before it, less lag
    (signed as phi: > 0 the divided edge late). Returns (error, latency from the release)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    d = div_edges[div_edges > t_release]
    if len(d) == 0:
        raise WakeError("no divided edge after the release at %.2f ns" % (t_release * 1e9))
    r = ref_edges[ref_edges <= d[0]]
    if len(r) == 0:
        raise WakeError("no reference edge before the first divided edge")
    return d[0] - r[-1] - lag, d[0] - t_release


def take_edge(ck2_rise, ck2_fall, t_div, t_ck2):
    """The falling ck2 edge that took div_rst_n, found back from the first divided edge t_div: mmd
    takes rst_n on a falling ck2 edge (its flip-flop F0), passes it on at the next rising one (FR) and
    times div's rising edge on the falling ck2 edge TAKE_TO_DIV ck2 periods after the one that took it
    (blocks/mmd.spice, latency). Returns (t_take, d_r1), d_r1 the timing edge's delay to div.
    ck2_rise is checked for a rising edge half a period after the take (FR's)."""
    ck2_rise = np.asarray(ck2_rise, dtype=float)
    ck2_fall = np.asarray(ck2_fall, dtype=float)
    f = ck2_fall[ck2_fall < t_div]
    if len(f) == 0 or not t_ck2 > 0:
        raise WakeError("no falling ck2 edge before the first divided edge")
    d_r1 = t_div - f[-1]
    if not 0 < d_r1 < 0.75 * t_ck2:
        raise WakeError("div follows the falling ck2 edge by %.3f ns, not within a period" % (d_r1 * 1e9))
    want = f[-1] - TAKE_TO_DIV * t_ck2
    k = int(np.argmin(np.abs(f - want)))
    if abs(f[k] - want) > 0.25 * t_ck2:
        raise WakeError("no falling ck2 edge %.1f periods before the divided edge's" % TAKE_TO_DIV)
    if len(ck2_rise) == 0 or np.min(np.abs(ck2_rise - (f[k] + 0.5 * t_ck2))) > 0.25 * t_ck2:
        raise WakeError("no rising ck2 edge half a period after the take")
    return f[k], d_r1


def phase_range(err, wait, t_ck2):
    """The first-edge error over every VCO phase at the release: (lo, hi), one ck2 period wide.
    mmd takes rst_n on a falling ck2 edge: the latency is the wait for that edge (from 0 to one ck2
    period, set by the VCO's phase at the release) and a fixed part. wait: this run's, from the
    release (div_rst_n's mid-rail crossing) to the edge that took it, which may precede the
    crossing a little (mmd's release flip-flop clocks on an inverted ck2)."""
    if not (t_ck2 > 0 and -0.5 * t_ck2 < wait <= t_ck2 * 1.001):
        raise WakeError("wait %.3g s for the ck2 edge does not fit a period of %.3g s" % (wait, t_ck2))
    lo = err - wait
    return lo, lo + t_ck2


def worst(lo, hi):
    """The end of [lo, hi] of the larger magnitude (signed)."""
    return hi if abs(hi) >= abs(lo) else lo


def window_mean(t, v, a, b):
    """Time-weighted mean of v over [a, b] (trapezoids at the simulator's points)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    m = (t >= a) & (t <= b)
    if m.sum() < 2:
        raise WakeError("fewer than two points in %.2f..%.2f ns" % (a * 1e9, b * 1e9))
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def restart_offset(t, v, t_release, v_before):
    """v's mean over the 2 ns before t_release less v_before: what the VCO's restart leaves on a filter
    node at the release (restart_dv for vctl)."""
    return window_mean(t, v, t_release - 2e-9, t_release) - float(v_before)


# ---- the decks ----

def _bits(value, n):
    return [(int(value) >> k) & 1 for k in range(n)]


def _fixture(band, code, vco_en_pwl, rel_d_pwl, rel_rb_pwl, ref_on, ics, kicks):
    """The IP and its surroundings. vco_en_pwl: PWL text of the source that drives the kit inverter
    into vco_en (the pin's complement); rel_d_pwl, rel_rb_pwl: D and RESET_B of the kit flip-flop that
    releases div_rst_n on a reference edge (kutani_refside's); ics: {node: volts} for .ic."""
    lines = [".include %s" % os.path.join(ROOT, "blocks", "top.spice"),
             ".option method=trap",
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}"]
    if ref_on:
        lines.append("vrefs refs 0 pulse(0 {vdd} %.4e 100p 100p 4.9n %.4e)" % (T_REF0, T_REF))
    else:
        lines.append("vrefs refs 0 0")
    lines += ["rrefs refs refr 50",
              "xrefi refr 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2",
              "xrefj refb 0 0 vddd vddd ref sky130_fd_sc_hd__inv_4"]
    static = {}
    for k, b in enumerate(_bits(band, 4)):
        static["b%d" % k] = b
    for k, b in enumerate(_bits(code, 5)):
        static["trim%d" % k] = b
    for k, b in enumerate(_bits(4, 3)):        # modulus 12 = 8 + 4: the frozen MASH's integer
        static["p%d" % k] = b
    # the cancellation DAC's thermometers as the logic's register holds them with the MASH frozen at
    # q = 0 (u = 32: rows 0..3 on, no column); its enable is the cp_en net (dac_en = cp_en)
    for k in range(7):
        static["dr%d" % k] = 1 if k < 4 else 0
        static["dc%d" % k] = 0
    static.update({"bias_en": 1, "cp_en": 0, "pfd_rst_n": 0, "pre": 0, "psel0": 1, "psel1": 0})
    for node, bit in static.items():
        lines.append("vs_%s %s 0 %s" % (node, node, "{vdd}" if bit else "0"))
    # vco_en: a source drives the complement into a kit inverter whose output is the pin
    lines += ["vr_ven ven_n 0 pwl(%s)" % vco_en_pwl,
              "xi_ven ven_n 0 0 vddd vddd vco_en sky130_fd_sc_hd__inv_1",
              # div_rst_n as the logic makes it: a flip-flop on the reference (the logic's clock, a
              # kit clock inverter from the input inverter's output, loaded as a tree's last stage)
              # and a kit buffer to the pin
              "xi_lck refb 0 0 vddd vddd lck sky130_fd_sc_hd__clkinv_4",
              "c_lck lck 0 %.4e" % CLK_LEAF_F,
              "vr_d rel_d 0 pwl(%s)" % rel_d_pwl,
              "vr_rb rel_rb 0 pwl(%s)" % rel_rb_pwl,
              "xi_rel lck rel_d rel_rb 0 0 vddd vddd rel_q sky130_fd_sc_hd__dfrtp_1",
              "xi_drn rel_q 0 0 vddd vddd div_rst_n sky130_fd_sc_hd__buf_2",
              "xip vdda 0 ref pfd_rst_n div_rst_n bias_en vco_en cp_en pre psel0 psel1",
              "+ b0 b1 b2 b3 trim0 trim1 trim2 trim3 trim4 p0 p1 p2",
              "+ cp_en dr0 dr1 dr2 dr3 dr4 dr5 dr6 dc0 dc1 dc2 dc3 dc4 dc5 dc6 clk_out div vctl kutani",
              "ctree clk_out 0 200f",
              "xclkb div 0 0 vddd vddd clkd sky130_fd_sc_hd__clkbuf_2"]
    if kicks:
        lines.append(kicks)
    if ics:
        lines.append(".ic " + " ".join("v(%s)=%.6f" % (n, v) for n, v in ics.items()))
    return "\n".join(lines) + "\n"


def _control(tran, writes, opts=("option reltol=1e-3",)):
    return "\n".join([".control", "set num_threads=1", "set filetype=binary", *opts, tran,
                      "let vd = v(xip.outp) - v(xip.outn)", *writes, ".endc"]) + "\n"


def _read(folder, name, names):
    try:
        vec = read_raw(os.path.join(folder, name))
        out = {n: vector(vec, n) for n in names}
    except RawError as e:
        raise WakeError("%s: %s" % (name, e))
    if len(out["time"]) < 3 or np.any(np.diff(out["time"]) <= 0):
        raise WakeError("%s: time is not increasing" % name)
    return out


def _end_values(w):
    return {n: float(w[n][-1]) for n in FILTER_NODES}


def wake_run(sim, band, code, vctl_lock, lag_s=LAG, pump_ready_s=None):
    """Wake parameters at the sim's corner for the locked band, trim code and vctl (see the module)."""
    runs = wake_sims(sim, band, code, vctl_lock)
    if pump_ready_s is None:
        import char_pump
        pump_ready_s = char_pump.pump_ready(sim, int(code), float(vctl_lock))
    return wake_figures(runs, lag_s, pump_ready_s)


def wake_sims(sim, band, code, vctl_lock):
    """The standby and wake runs at the locked band, trim code and vctl: a dict of what wake_figures
    reads (the standby's end values, the wake run's vectors, vctl_lock)."""
    band, code = int(band), int(code)
    if not (0 <= band < 16 and 0 <= code < 32) or not (0.0 < vctl_lock < 1.8):
        raise WakeError("band %r, code %r or vctl %r out of range" % (band, code, vctl_lock))
    vl = float(vctl_lock)
    save = (".save v(vctl) v(xip.cpout) v(xip.xlf.n1) v(xip.outp) v(xip.outn) v(vco_en) v(ref) v(div) "
            "v(div_rst_n) v(xip.ck2)")
    preset = {n: vl for n in FILTER_NODES}

    # standby: static, large steps
    body = _fixture(band, code, "0 {vdd}", "0 0", "0 0", False, preset, "") + save + "\n" + _control(
        "tran 1e-8 %.4e 0 1e-6" % T_STANDBY,
        ["write wake_standby.raw v(vctl) v(xip.cpout) v(xip.xlf.n1)"])
    folder = sim.run("charwake_standby", body, outputs=["wake_standby.raw"])
    ws = _read(folder, "wake_standby.raw", ("time", *FILTER_NODES))
    if ws["time"][-1] < T_STANDBY * 0.999:
        raise WakeError("standby run ended at %.3g s" % ws["time"][-1])
    start = {n: float(ws[n][0]) for n in FILTER_NODES}
    if max(abs(v - vl) for v in start.values()) > 1e-3:
        raise WakeError("standby run does not start at the preset %.4f V: %s" % (vl, start))
    standby = _end_values(ws)

    # wake: vco_en on reference edge 0, div_rst_n by the flip-flop on edge WAKE_CYCLES; the
    # flip-flop's reset lifted and its D raised half a cycle before edges (between them)
    t_en = T_REF0
    t_rel = T_REF0 + WAKE_CYCLES * T_REF
    t_end = t_rel + WAKE_AFTER
    en_rise = "0 {vdd} %.4e {vdd} %.4e 0" % (t_en, t_en + 0.1e-9)
    t_d = t_rel - T_REF / 2
    rel_d = "0 0 %.4e 0 %.4e {vdd}" % (t_d, t_d + 0.1e-9)
    rel_rb = "0 0 %.4e 0 %.4e {vdd}" % (t_en + T_REF / 2, t_en + T_REF / 2 + 0.1e-9)
    amp = KICK_Q / 20e-12
    kicks = "ikick 0 xip.outp pulse(0 %.4e %.4e 10p 10p 10p 1n 20)" % (amp, t_en + 0.2e-9)
    body = _fixture(band, code, en_rise, rel_d, rel_rb, True, standby, kicks) + save + "\n" + _control(
        "tran %.4e %.4e 0 %.4e" % (TMAX, t_end, TMAX),
        ["write wake_wake.raw vd v(vctl) v(xip.cpout) v(xip.xlf.n1) v(vco_en) v(ref) v(div) v(div_rst_n) "
         "v(xip.ck2)"])
    folder = sim.run("charwake_wake", body, outputs=["wake_wake.raw"])
    ww = _read(folder, "wake_wake.raw",
               ("time", "vd", *FILTER_NODES, "vco_en", "ref", "div", "div_rst_n", "xip.ck2"))
    return {"vctl_lock": vl, "standby": standby, "wake": ww}


def wake_figures(runs, lag_s, pump_ready_s):
    """model.params.Wake from wake_sims' runs, the locked lag and the pump's ready time (see the
    module); the parts go to wake_run.last."""
    if not (pump_ready_s is not None and np.isfinite(pump_ready_s) and np.isfinite(lag_s)):
        raise WakeError("lag %r or pump ready time %r not finite" % (lag_s, pump_ready_s))
    vl, standby, ww = runs["vctl_lock"], runs["standby"], runs["wake"]
    t = ww["time"]
    vdd = float(np.max(ww["vco_en"]))
    if vdd < 1.5:
        raise WakeError("vco_en never rose (max %.2f V)" % vdd)
    ten = edges(t, ww["vco_en"], vdd / 2)
    trel = edges(t, ww["div_rst_n"], vdd / 2)
    if len(ten) != 1 or len(trel) != 1:
        raise WakeError("vco_en rose %d times, div_rst_n %d times; one each expected" % (len(ten), len(trel)))
    restart = restart_time(t, ww["vd"], ten[0], trel[0] - 5e-9, trel[0])
    zr = edges(t, ww["vd"], 0.0)
    zr = zr[(zr > trel[0] - 5e-9) & (zr < trel[0])]
    if len(zr) < 4:
        raise WakeError("no oscillation before the release")
    f_wake = (len(zr) - 1) / (zr[-1] - zr[0])
    if f_wake * TMAX * 50 > 1.0:
        raise WakeError("%.3f GHz: fewer than 50 points a cycle at %.1f ps" % (f_wake / 1e9, TMAX * 1e12))
    err, latency = first_edge_error(edges(t, ww["ref"], vdd / 2), edges(t, ww["div"], vdd / 2), trel[0],
                                    lag_s)
    ck2 = edges(t, ww["xip.ck2"], vdd / 2)
    before = ck2[(ck2 < trel[0]) & (ck2 > trel[0] - 5e-9)]
    if len(before) < 3:
        raise WakeError("ck2 does not run around the release")
    t_ck2 = (before[-1] - before[0]) / (len(before) - 1)
    t_take, d_r1 = take_edge(ck2, edges(t, ww["xip.ck2"], vdd / 2, rising=False), trel[0] + latency, t_ck2)
    lo, hi = phase_range(err, t_take - trel[0], t_ck2)
    v_rel = window_mean(t, ww["vctl"], trel[0] - 2e-9, trel[0])
    restart_dv = restart_offset(t, ww["vctl"], trel[0], standby["vctl"])
    others = {n: restart_offset(t, ww[n], trel[0], standby[n]) for n in FILTER_NODES[1:]}
    droop = standby["vctl"] - vl
    wake_run.last = {"vctl_standby_end": standby["vctl"], "v_release": v_rel,
                     "restart_dip_v": float(np.min(ww["vctl"][t > ten[0]])) - standby["vctl"],
                     "latency_s": float(latency), "first_edge_this_phase_s": float(err),
                     "first_edge_range_s": (float(lo), float(hi)), "t_ck2_s": float(t_ck2),
                     "ck2_wait_s": float(t_take - trel[0]), "ck2_fall_to_div_s": float(d_r1),
                     "f_wake_hz": float(f_wake), "t_release_s": float(trel[0]), "t_en_s": float(ten[0]),
                     "release_dv_nodes": {n: float(v) for n, v in others.items()}}
    return Wake(droop_v=float(droop), vco_restart_s=float(restart), first_edge_err_s=float(worst(lo, hi)),
                pump_ready_s=float(pump_ready_s), restart_dv=float(restart_dv))
