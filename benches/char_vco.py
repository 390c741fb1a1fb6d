"""The loop model's VCO parameters at one corner, from transistor runs of blocks/vco.spice.

Called by the model bench (benches/model_bench.py) inside its command, with a benches/sim.py Sim that
holds the corner's header and netlist; nothing is cached between benches.

    vco_table(sim, bands=None, vctl=VCTL, run_all=None)   -> model.params.VcoTable
    vco_phase_noise(sim, band, vctl, f_hz)                -> L(f) in dBc/Hz at the offsets f_hz

vco_table runs one deck a band (charvco_coarse_bB, charvco_table_bB), each the control block's
`alterparam` and `reset` of that band alone: ngspice starts each band's transient from the parsed deck,
so a band's run reads the same alone as after other bands in one deck (`signoff sim signoff/kutani.toml
model --corner typical`, schematic, one deck for the table against one deck a band: all 18 bands' raw
files the same, bit for bit; a check outside signoff needs its spice settings, SPICE_USERINIT_DIR's
.spiceinit, without which every run's points differ from signoff's). run_all takes the runs as a
list of callables and returns their results in order (default: one after another); the model bench
passes one that runs them side by side.

The harness is the one of benches/vco.sp (the deck is written here, its measurements are imported
from benches/vco_post.py): the VCO with its real loads, div2 on outp (its outputs into mmd's input
load) and buf on outn (into the 200 fF clock tree); vco_en, bias_en, psel and the band bits held at
the gates by sources (they do not switch during a run); ib sunk by the bias cell, whose pump
reference feeds a copy of the pump's input diode; vctl from a stepped source.

Frequency: rising zero crossings of outp - outn over a settled window of each vctl step, whole
periods only, trap integration at 50 or more time points a cycle of the highest frequency seen in
the coarse pass (default tolerances). At 50 points a cycle trap reads about 0.07 % low against
100 (benches/vco.sp's note), alike for every band and step.

Cost at one corner (one core, measured on `signoff sim build/charvco/try.toml charvco`): see
COST below; the VCO's numbers are never assumed: the bands come from the coarse pass at the corner.
"""
from __future__ import annotations

import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
from rawfile import RawError, read_raw, vector  # noqa: E402
from vco_post import mean_between, rising_crossings  # noqa: E402
from model.params import F_REF, VcoTable  # noqa: E402

COST = """One core, `signoff sim build/charvco/try.toml charvco` with the machine's other cores busy
(schematic, the VCO with AC-coupled varactors):
vco_table: 2 coarse runs (bands 0 and 15, 13 ns each) and one 38 ns run a band: 104 s for the
  8 bands it picks at typical, 79 s for 7 at the slow corner, 156 s for 9 at the fast corner;
  12 to 17 s a band, so all 16 cost 200 to 280 s;
vco_phase_noise: an 8 ns probe, the kicked and reference transients (96 ns each, 80 points a cycle,
  reltol 1e-5) and 48 .noise analyses: 90 s typical, 85 s slow, 130 s fast. The kicks now stand a
  whole number of periods apart (kick_schedule): 6 or 7 periods each near 2.4 GHz, up to about
  110 ns a run."""

BANDS = 16
VCTL = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)      # default table grid, V
COARSE_VCTL = (0.5, 1.3)                       # the calibration's vctl window
WORDS = (11.7, 12.3)                           # the fractional words the rows lock at
RATIO = 2.0                                    # div2 before the mmd: f_vco = 2 x word x f_ref
STEPS_PER_CYCLE = 50                           # trap points a cycle for frequency (known traps)
T_START = 8e-9                                 # first step: start-up kick and settling
T_STEP = 5e-9                                  # each further vctl step
T_READ = 3.6e-9                                # read the last T_READ of each step
MIN_PERIODS = 6


class CharError(Exception):
    """A characterisation run failed or its output cannot be trusted."""


# ---- measurements (pure functions, tested in tests/test_char_vco.py) ----

def frequency(t, v, t_from, t_to, min_periods=MIN_PERIODS):
    """Frequency (Hz) from the rising zero crossings of v inside [t_from, t_to]: whole periods
    between the first and the last crossing. Raises CharError with fewer than min_periods."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 3 or t.size != v.size or np.any(np.diff(t) <= 0):
        raise CharError("time vector missing, short or not increasing")
    z = rising_crossings(t, v)
    z = z[(z >= t_from) & (z <= t_to)]
    n = len(z) - 1
    if n < min_periods:
        raise CharError("%d whole periods in %.3f..%.3f ns, %d needed"
                        % (max(n, 0), t_from * 1e9, t_to * 1e9, min_periods))
    return n / (z[-1] - z[0])


def step_windows(n_steps, t_start=T_START, t_step=T_STEP, t_read=T_READ):
    """(from, to) read windows of the stepped vctl source: the last t_read of each step."""
    ends = [t_start + k * t_step for k in range(n_steps)]
    return [(e - t_read, e) for e in ends]


def pick_bands(f_lo, f_hi, f_min, f_max, n_bands=BANDS):
    """Bands needed to lock anywhere in f_min..f_max: those whose estimated range [f_lo[b], f_hi[b]]
    meets it, and one neighbour on each side. f_lo, f_hi: arrays over all bands (Hz)."""
    f_lo = np.asarray(f_lo, dtype=float)
    f_hi = np.asarray(f_hi, dtype=float)
    if f_lo.shape != (n_bands,) or f_hi.shape != (n_bands,) or not np.all(np.isfinite(f_lo + f_hi)):
        raise CharError("band estimate is not %d finite values" % n_bands)
    hit = [b for b in range(n_bands) if f_hi[b] >= f_min and f_lo[b] <= f_max]
    if not hit:
        raise CharError("no band reaches %.4f..%.4f GHz (bands span %.4f..%.4f GHz)"
                        % (f_min / 1e9, f_max / 1e9, f_lo.min() / 1e9, f_hi.max() / 1e9))
    return list(range(max(min(hit) - 1, 0), min(max(hit) + 1, n_bands - 1) + 1))


def band_estimate(f0, f15, n_bands=BANDS):
    """Frequencies of every band from bands 0 and 15 at one vctl: the bank adds capacitance
    linearly in 15 - code, so 1/f^2 is linear in the code."""
    if not (f0 > 0 and f15 > 0):
        raise CharError("coarse frequencies must be positive: %r, %r" % (f0, f15))
    a, b = f0 ** -2, f15 ** -2
    codes = np.arange(n_bands)
    return (a + (b - a) * codes / (n_bands - 1)) ** -0.5


# ---- the harness: VCO and its loads (the deck text) ----

def _harness(vctl_levels, band_params=True, extra=""):
    """The VCO with its real loads, controls held at the gates, vctl stepped through vctl_levels
    (first held T_START, then T_STEP each)."""
    pwl = ["0 %.4f" % vctl_levels[0]]
    t = T_START
    for prev, v in zip(vctl_levels, vctl_levels[1:]):
        pwl.append("%.6e %.4f %.6e %.4f" % (t, prev, t + 0.1e-9, v))
        t += T_STEP
    return f"""
.option method=trap
.param bit0=0 bit1=0 bit2=0 bit3=0
vsup vdd 0 {{vdd}}
* controls held at the gates: static during each run
vb0 b0 0 {{vdd*bit0}}
vb1 b1 0 {{vdd*bit1}}
vb2 b2 0 {{vdd*bit2}}
vb3 b3 0 {{vdd*bit3}}
ven en 0 {{vdd}}
vbe bias_en 0 {{vdd}}
vps0 psel0 0 {{vdd}}
vps1 psel1 0 0
* bias cell sinks ib from the VCO's diode; its pump reference into a copy of the pump's input diode
xbias vdd 0 bias_en ib_cp ib psel0 psel1 vpre bias
xcpin ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpre vpre 0 1p
vctl vctl 0 pwl({" ".join(pwl)})
xdut vdd 0 en ib vctl b0 b1 b2 b3 outp outn vco
xbuf vdd 0 en outn clk buf
cw_tree clk 0 200f
xdiv vdd 0 en outp d2p d2n div2
cw_mmdp d2p 0 6f
cw_mmdn d2n 0 6f
* start: a 0.45 pC kick at 50 ps puts the tank near its final swing (a noiseless tank never starts)
ikick 0 outp pulse(0 5m 50p 10p 10p 80p 1 1)
{extra}
"""


def _bits(band):
    return [(band >> k) & 1 for k in range(4)]


def _serial(jobs):
    """run_all's default: the jobs one after another."""
    return [job() for job in jobs]


def _band_runs(bands, levels, tmax, tag):
    """Control block: one transient a band, its vd and vctl written to TAG_bB.raw."""
    t_end = T_START + (len(levels) - 1) * T_STEP
    lines = [".control", "set num_threads=1", "set filetype=binary"]
    for b in bands:
        for k, bit in enumerate(_bits(b)):
            lines.append("alterparam bit%d=%d" % (k, bit))
        lines += ["reset",
                  "tran %.4e %.6e 0 %.4e" % (tmax, t_end, tmax),
                  "let vd = v(outp) - v(outn)",
                  "write %s_b%d.raw vd v(vctl)" % (tag, b),
                  "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def _read_steps(folder, name, n_steps):
    """[(vctl_v, f_hz)] of the steps of one band run."""
    try:
        vec = read_raw(os.path.join(folder, name))
        t = vector(vec, "time")
        vd = vector(vec, "vd")
        vc = vector(vec, "vctl")
    except RawError as e:
        raise CharError("%s: %s" % (name, e))
    out = []
    for a, b in step_windows(n_steps):
        if t[-1] < b - 1e-12:
            raise CharError("%s: run ends at %.2f ns before the window %.2f ns" % (name, t[-1] * 1e9, b * 1e9))
        try:
            f = frequency(t, vd, a, b)
        except CharError as e:
            raise CharError("%s: %s" % (name, e))
        out.append((mean_between(t, vc, a, b), f))
    return out


def _band_steps(sim, name, band, levels, tmax, tag):
    """One band's run, its own deck in folder NAME_bB: [(vctl_v, f_hz)] of its steps."""
    body = _harness(levels) + _band_runs([band], levels, tmax, tag)
    raw = "%s_b%d.raw" % (tag, band)
    folder = sim.run("%s_b%d" % (name, band), body, outputs=[raw])
    return _read_steps(folder, raw, len(levels))


def _each_band(sim, name, bands, levels, tmax, tag, run_all=None):
    """[steps of each band] in the order of bands, the runs made through run_all."""
    jobs = [lambda b=b: _band_steps(sim, name, b, levels, tmax, tag) for b in bands]
    out = (run_all or _serial)(jobs)
    if len(out) != len(bands):
        raise CharError("%s: %d results for %d bands" % (name, len(out), len(bands)))
    return out


def coarse_pass(sim, run_all=None):
    """Bands 0 and 15 at vctl 0.5 and 1.3 V; returns (f_lo[16], f_hi[16]) estimated for every band."""
    levels = list(COARSE_VCTL)
    s0, s15 = _each_band(sim, "charvco_coarse", [0, BANDS - 1], levels, 7e-12, "vc", run_all)
    lo = band_estimate(s0[0][1], s15[0][1])
    hi = band_estimate(s0[-1][1], s15[-1][1])
    return np.minimum(lo, hi), np.maximum(lo, hi)


def vco_table(sim, bands=None, vctl=VCTL, run_all=None):
    """VcoTable at the sim's corner. bands=None: the bands that the words 11.7..12.3 can lock in
    (coarse pass) plus one neighbour each side. vctl: the grid, each level a 5 ns step of one run
    (the first 8 ns), read over its last 3.6 ns. Returns f_hz[band, step] (Hz) and the vctl levels
    as set; a step with no oscillation raises CharError. run_all: see the module's text (the coarse
    pass's two runs, then every band's)."""
    levels = [float(v) for v in vctl]
    if len(levels) < 2 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise CharError("vctl grid must rise: %r" % (levels,))
    f_lo, f_hi = coarse_pass(sim, run_all)
    if bands is None:
        f_min, f_max = RATIO * WORDS[0] * F_REF, RATIO * WORDS[1] * F_REF
        bands = pick_bands(f_lo, f_hi, f_min, f_max)
    bands = sorted(int(b) for b in bands)
    # time step: STEPS_PER_CYCLE points in the shortest period the coarse pass predicts, with the
    # grid's top vctl taken 30 % beyond the coarse window's Kvco
    span = COARSE_VCTL[1] - COARSE_VCTL[0]
    f_top = f_hi.max() * (1 + 0.3 * max(0.0, levels[-1] - COARSE_VCTL[1]) / span + 0.02)
    tmax = 1.0 / (STEPS_PER_CYCLE * f_top)
    f = np.zeros((len(bands), len(levels)))
    for i, (b, steps) in enumerate(zip(bands, _each_band(sim, "charvco_table", bands, levels, tmax,
                                                         "vt", run_all))):
        for j, (vq, fq) in enumerate(steps):
            if abs(vq - levels[j]) > 2e-3:
                raise CharError("band %d: vctl read %.4f V at the %.3f V step" % (b, vq, levels[j]))
            f[i, j] = fq
    return VcoTable(bands=np.array(bands, dtype=float), vctl=np.array(levels), f_hz=f)


# ---- phase noise: impulse sensitivity from charge kicks, device noise from .noise ----
#
# An estimate from sensitivities and device noise, not a noise simulation (ngspice's devices are
# silent in transient).
#  Sensitivity: small charge kicks in one transient against an identical run without them (the
#    kick sources stay, at zero amplitude, so both runs share their breakpoints). A kick of q at
#    phase phi shifts the phase by g(phi) q, g = Gamma / q_max (rad/C), read from the zero
#    crossings: dtheta = -2 pi f0 dt. Kicks are differential (+q into outp, -q out of outn: g_D =
#    g_p - g_n) or common mode (+q into both: g_C = g_p + g_n); each g is a Fourier series fitted to
#    its kicks.
#  Noise: .noise at PN_PHASES bias points of one cycle, outp and outn forced to the orbit's values;
#    the outputs are the differential and common-mode currents into them, (i_p - i_n)/2 and
#    (i_p + i_n)/2, and i_p alone, each through a noiseless 1-ohm transresistance. Every noise
#    generator k of every device is kept apart (ngspice's per-generator summary); i_p's share gives
#    the sign of its common-mode and differential parts' correlation, rho.
#  Combination (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical
#    Oscillators", IEEE JSSC 1998: the white and 1/f terms and cyclostationary noise,
#    Gamma_eff = Gamma alpha), per generator k, with
#    e_k(phi, f) = g_C(phi) sqrt(S_C,k(phi, f)) + sign(rho_k) g_D(phi) sqrt(S_D,k(phi, f)) (a
#    generator's two parts are coherent where its transfers are real) and e_k^2 at f0 with rho_k:
#      S_theta(f) (2 pi f)^2 = sum_k [ <e_k(phi, f)>^2 + <e_k(phi, f0)^2> - <e_k(phi, f0)>^2 ]
#    the first term the noise near DC at the offset f (flicker, upconverted through Gamma_dc), the
#    others the noise near f0 and its harmonics (white), taken at f0; <> the mean over the cycle.
#      L(f) = S_theta(f) / 2, in dBc/Hz.
#  Check of the common-mode path (typical, band 9, vctl 0.9 V, schematic of the VCO before its
#    varactors were AC-coupled; a one-off run of this harness with DC current sources, not kept):
#    100 uA into each tank node raised the frequency by 2.21 MHz; the common-mode kicks' cycle mean
#    of g_C predicts 2.2 MHz.

PN_SETTLE = 15e-9          # kick-started tank settles before the first kick
PN_SEP = 2.5e-9            # time between kicks; the swing's disturbance decays in about 1 ns
PN_KINDS = "DCDDCDCD"       # kinds of eight kicks in turn: 20 differential and 12 common-mode in 32
PN_KICKS = 32              # 20 differential and 12 common-mode kicks (PN_KINDS)
PN_Q = 20e-15              # kick charge, about 1 % of the tank's charge swing: small signal
PN_PHASES = 16             # bias points over one cycle for .noise
PN_STEPS = 80              # time points a cycle in the kick runs
PN_SKIP = 0.15e-9          # crossings this soon after a kick are not fitted
GOLD = (math.sqrt(5) - 1) / 2
TAUS = np.geomspace(0.1e-9, 5e-9, 30)


def kick_schedule(period, n=PN_KICKS, t0=PN_SETTLE, sep=PN_SEP):
    """[(t_center, kind)] with kind 'D' (differential) or 'C' (common mode), PN_KINDS in turn.

    Kicks stand a whole number of periods apart (at least sep) plus a fraction of a period: the j-th
    kick of each kind at the fraction (j GOLD) mod 1, so each kind's phases fill the cycle evenly
    whatever the frequency. A fixed spacing with a golden-ratio offset in time (the first schedule)
    put every common-mode kick near three phases when sep held nearly a whole number of periods
    (slow corner, band 11: 2.5 ns = 6.01 periods), and the fit swung far outside its data between them."""
    if not (period > 0 and math.isfinite(period)) or n < 1:
        raise CharError("kick schedule needs a positive period and kicks: %r, %r" % (period, n))
    cycles = math.ceil(sep / period)
    out, seen = [], {}
    for k in range(n):
        kind = PN_KINDS[k % len(PN_KINDS)]
        j = seen.get(kind, 0)
        seen[kind] = j + 1
        out.append((t0 + (k * cycles + (j * GOLD) % 1.0) * period, kind))
    return out


def largest_gap(phi):
    """The largest gap (rad) between phases on the circle."""
    x = np.sort(np.mod(np.asarray(phi, dtype=float), 2 * math.pi))
    if x.size == 0:
        return 2 * math.pi
    return float(np.max(np.diff(np.append(x, x[0] + 2 * math.pi))))


def _kick_lines(schedule, q=PN_Q, width=10e-12):
    """Current pulses of charge q (amplitude times the parameter kq, 0 in the reference run):
    D from outn into outp, C from ground into both."""
    amp = q / width
    lines = [".param kq=1"]
    for k, (tc, kind) in enumerate(schedule):
        td = tc - width / 2 - 1e-12
        pulse = "pulse(0 {%.6e*kq} %.6e 2p 2p %.6e 1 1)" % (amp, td, width - 2e-12)
        if kind == "D":
            lines.append("ikd%d outn outp %s" % (k, pulse))
        else:
            lines.append("ikcp%d 0 outp %s" % (k, pulse))
            lines.append("ikcn%d 0 outn %s" % (k, pulse))
    return "\n".join(lines)


def crossings(t, v):
    """Rising and falling zero crossings of v in time order: the root of the cubic through the
    four points around each sign change (a straight line errs by tenths of a picosecond at 80
    points a cycle, the size of a kick's shift)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 4 or t.size != v.size:
        raise CharError("waveform too short for zero crossings")
    ks = np.nonzero(((v[:-1] < 0) & (v[1:] >= 0)) | ((v[:-1] >= 0) & (v[1:] < 0)))[0]
    out = np.empty(len(ks))
    for n, i in enumerate(ks):
        j = min(max(i - 1, 0), len(t) - 4)
        tt, vv = t[j:j + 4], v[j:j + 4]
        lin = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        x = lin
        for _ in range(20):         # Newton on the Lagrange cubic, from the straight line's root
            val = der = 0.0
            for a in range(4):
                num, dnum = 1.0, 0.0
                for b in range(4):
                    if b != a:
                        dnum = dnum * (x - tt[b]) + num
                        num *= (x - tt[b])
                den = np.prod([tt[a] - tt[b] for b in range(4) if b != a])
                val += vv[a] * num / den
                der += vv[a] * dnum / den
            if der == 0:
                break
            step = val / der
            x -= step
            if abs(step) < 1e-18:
                break
        out[n] = x if t[i] <= x <= t[i + 1] else lin
    return out


def settled_offset(t, d, t0):
    """Asymptote A of d(t) = A + B exp(-(t - t0)/tau), tau from a grid (least squares)."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(d, dtype=float)
    if len(t) < 4:
        raise CharError("too few crossings to fit a settling offset")
    best = None
    for tau in TAUS:
        m = np.stack([np.ones_like(t), np.exp(-(t - t0) / tau)], axis=1)
        coef, *_ = np.linalg.lstsq(m, d, rcond=None)
        r = float(np.sum((m @ coef - d) ** 2))
        if best is None or r < best[0]:
            best = (r, coef[0])
    return best[1]


def kick_sensitivity(t_ref, v_ref, t_kick, v_kick, schedule, q):
    """Phase sensitivity g = dtheta / dq (rad/C) of each kick and its phase phi (rad after a rising
    zero crossing of the reference), from the zero crossings of the kicked run against the
    reference. Between kicks k and k+1 the crossing-time offset d = t_kick - t_ref is fitted with an
    exponential settling; its asymptote less the one before the kick is kick k's dt, and
    g = -2 pi f0 dt / q (an earlier crossing is an advanced phase). Returns (phi, g, kinds, f0)."""
    zr = crossings(t_ref, v_ref)
    zk = crossings(t_kick, v_kick)
    n = min(len(zr), len(zk))
    if n < 10:
        raise CharError("kick runs hold too few zero crossings (%d, %d)" % (len(zr), len(zk)))
    zr, zk = zr[:n], zk[:n]
    half = (zr[-1] - zr[0]) / (n - 1)
    d = zk - zr
    if np.max(np.abs(d)) > 0.25 * half:
        raise CharError("kicked and reference runs lost their crossing alignment")
    rises = rising_crossings(np.asarray(t_ref, float), np.asarray(v_ref, float))
    times = [tc for tc, _ in schedule]
    if len(times) < 2:
        raise CharError("fewer than two kicks")
    ends = times[1:] + [times[-1] + (times[-1] - times[-2])]
    if ends[-1] > zr[-1]:
        raise CharError("the run ends before the last kick's response is read")
    pre = d[zr < times[0]]
    if len(pre) < 2:
        raise CharError("no crossings before the first kick")
    level = pre.mean()
    phi, g, kinds, f0s = [], [], [], []
    for (tc, kind), t_next in zip(schedule, ends):
        sel = (zr > tc + PN_SKIP) & (zr < t_next)
        after = settled_offset(zr[sel], d[sel], tc)
        prev = rises[rises <= tc]
        nxt = rises[rises > tc]
        if len(prev) < 1 or len(nxt) < 1:
            raise CharError("kick at %.3f ns: no rising crossing around it" % (tc * 1e9))
        period = nxt[0] - prev[-1]
        phi.append(2 * math.pi * (tc - prev[-1]) / period)
        g.append(-2 * math.pi * (after - level) / (period * q))
        kinds.append(kind)
        f0s.append(1.0 / period)
        level = after
    return np.array(phi), np.array(g), kinds, float(np.mean(f0s))


def fourier_fit(phi, g, harmonics):
    """Least-squares Fourier series of g(phi); returns a callable."""
    phi = np.asarray(phi, dtype=float)
    g = np.asarray(g, dtype=float)
    if harmonics < 0 or len(phi) < 2 * harmonics + 1 or len(phi) != len(g):
        raise CharError("%d points cannot fit %d harmonics" % (len(phi), harmonics))
    if harmonics > 0 and largest_gap(phi) > math.pi / harmonics:
        # a gap of half the top harmonic's period leaves the series free to swing between the points
        raise CharError("the kicks leave a gap of %.2f rad in the cycle: too wide for %d harmonics"
                        % (largest_gap(phi), harmonics))

    def basis(x):
        x = np.asarray(x, dtype=float)
        cols = [np.ones_like(x)]
        for h in range(1, harmonics + 1):
            cols += [np.cos(h * x), np.sin(h * x)]
        return np.stack(cols, axis=-1)

    coef, *_ = np.linalg.lstsq(basis(phi), g, rcond=None)
    return lambda x: basis(x) @ coef


def harmonics_for(n_points):
    return max(0, min(4, (n_points - 1) // 2 - 2))


MIN_HARMONICS = 2          # the common-mode sensitivity repeats twice a cycle: never fit it with fewer


def harmonics_covered(phi):
    """harmonics_for(len(phi)), lowered until the phases leave no gap wider than half the top
    harmonic's period (the kicks' phases drift by a fraction of a period over a run when the probe's
    frequency is off by 0.1 %: 1.20 rad for the common-mode kicks at the fast corner, band 5).
    Raises CharError when even MIN_HARMONICS would not be covered."""
    h = harmonics_for(len(phi))
    while h > MIN_HARMONICS and largest_gap(phi) > math.pi / h:
        h -= 1
    if h < MIN_HARMONICS or largest_gap(phi) > math.pi / h:
        raise CharError("%d kicks leave a gap of %.2f rad in the cycle: too wide for %d harmonics"
                        % (len(phi), largest_gap(phi), max(h, MIN_HARMONICS)))
    return h


def combine_phase_noise(f_hz, f0, g_d, g_c, f_grid, s_d, s_c, s_p):
    """L(f) (dBc/Hz) at offsets f_hz.

    g_d, g_c   [m]          differential and common-mode sensitivities (rad/C) at the bias points
    f_grid     [j]          the .noise frequencies (Hz), rising, covering f_hz and f0
    s_d, s_c, s_p  {k: [m, j]}  one-sided noise (A^2/Hz) of generator k in (i_p - i_n)/2,
                            (i_p + i_n)/2 and i_p
    Raises CharError on a missing generator, a shape mismatch or an uncovered offset."""
    f_hz = np.asarray(f_hz, dtype=float)
    f_grid = np.asarray(f_grid, dtype=float)
    g_d = np.asarray(g_d, dtype=float)
    g_c = np.asarray(g_c, dtype=float)
    if f_hz.size == 0 or np.any(~np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise CharError("offsets must be positive and finite")
    if (f_grid.size < 2 or np.any(np.diff(f_grid) <= 0) or f_grid[0] > f_hz.min() * 1.0001
            or f_grid[-1] < max(f0, f_hz.max()) * 0.9999):
        raise CharError("the noise grid does not cover the offsets and f0")
    if g_d.shape != g_c.shape or g_d.ndim != 1:
        raise CharError("sensitivities at the bias points do not match")
    if not s_d or set(s_d) != set(s_c) or set(s_d) != set(s_p):
        raise CharError("the three noise outputs do not hold the same generators")
    m = g_d.size
    keys = sorted(s_d)
    arrs = []
    for src in (s_d, s_c, s_p):
        a = np.array([np.asarray(src[k], dtype=float) for k in keys])      # [k, m, j]
        if a.shape != (len(keys), m, f_grid.size) or np.any(a < 0) or not np.all(np.isfinite(a)):
            raise CharError("noise does not match the bias points and grid, or is negative")
        arrs.append(a)
    sd, sc, sp = arrs

    def at(a, f):
        """log-log interpolation along the grid: [k, m, len(f)]"""
        lf = np.log(f_grid)
        x = np.log(np.asarray(f, dtype=float))
        i = np.clip(np.searchsorted(lf, x) - 1, 0, lf.size - 2)
        w = (x - lf[i]) / (lf[i + 1] - lf[i])
        la = np.log(np.maximum(a, 1e-300))
        return np.exp(la[..., i] * (1 - w) + la[..., i + 1] * w)

    def e_of(f):
        xd, xc, xp = at(sd, f), at(sc, f), at(sp, f)
        rd, rc = np.sqrt(xd), np.sqrt(xc)
        with np.errstate(divide="ignore", invalid="ignore"):
            rho = np.where(rd * rc > 0, (xp - xd - xc) / (2 * rd * rc), 0.0)
        rho = np.clip(rho, -1.0, 1.0)
        sgn = np.where(rho < 0, -1.0, 1.0)         # a generator's parts are coherent: real transfers
        gc, gd = g_c[None, :, None], g_d[None, :, None]
        return gc * rc + sgn * gd * rd, gc ** 2 * xc + gd ** 2 * xd + 2 * rho * gc * gd * rc * rd

    e_low, _ = e_of(f_hz)                                  # [k, m, f]
    e_f0, e2_f0 = e_of(np.array([f0]))                     # [k, m, 1]
    per_gen = np.mean(e_low, axis=1) ** 2 + np.mean(e2_f0, axis=1) - np.mean(e_f0, axis=1) ** 2
    total = per_gen.sum(axis=0)
    return 10 * np.log10(total / (2 * (2 * math.pi * f_hz) ** 2))


def generators(names):
    """The independent noise generators among a noise plot's vectors: every per-device vector
    (onoise_NAME for resistors, onoise.NAME for MOSFETs) that is not the sum of others (a device's
    total is a prefix of its generators' names, followed by '_' or '.')."""
    ns = sorted(n for n in names if n.startswith(("onoise_", "onoise.")) and n != "onoise_spectrum")
    prefixes = set()
    for n in ns:
        for i, ch in enumerate(n):
            if ch in "._" and i > 6:
                prefixes.add(n[:i])
    return [n for n in ns if n not in prefixes]


def _bias_points(t, vp, vn, vd, m=PN_PHASES, t_before=None):
    """outp and outn at m equally spaced phases of the last whole cycle before t_before (from a
    rising crossing of vd); returns (phi[m], vp[m], vn[m])."""
    z = rising_crossings(t, vd)
    if t_before is not None:
        z = z[z < t_before]
    if len(z) < 2:
        raise CharError("no whole cycle for the bias points")
    a, b = z[-2], z[-1]
    ts = a + (b - a) * np.arange(m) / m
    return 2 * math.pi * np.arange(m) / m, np.interp(ts, t, vp), np.interp(ts, t, vn)


NOISE_OUTS = (("D", "nd"), ("C", "nc"), ("P", "np"))
SUM_TOL = 1e-3


def read_noise_raw(path):
    """{name: array} of an ngspice binary noise-spectrum file. benches/rawfile.py refuses any NaN;
    here a generator's vector may be NaN (BSIM4's channel thermal noise of a device at Vds = 0, met
    at the fast corner in the bias cell), which ngspice leaves out of its total: such generators are
    returned apart, and the finite ones must sum to onoise_spectrum^2 within SUM_TOL at every
    frequency, so nothing that counts is dropped. Returns (vectors, nan_generators)."""
    try:
        with open(path, "rb") as fh:
            blob = fh.read()
    except OSError as e:
        raise CharError("cannot read %s: %s" % (path, e))
    at = blob.find(b"Binary:\n")
    if at < 0:
        raise CharError("%s: not a binary raw file" % path)
    names, nvars, npts = [], None, None
    for line in blob[:at].decode("ascii", errors="replace").splitlines():
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":", 1)[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise CharError("%s: complex data" % path)
        elif line.startswith("\t") and len(line.split()) >= 2:
            names.append(line.split()[1].lower())
    if nvars is None or npts is None or len(names) != nvars or npts < 2:
        raise CharError("%s: header incomplete" % path)
    need = 8 * nvars * npts
    if len(blob) - at - 8 < need:
        raise CharError("%s: cut short" % path)
    arr = np.frombuffer(blob[at + 8:at + 8 + need], dtype="<f8").reshape(npts, nvars)
    vec = {n: arr[:, i].copy() for i, n in enumerate(names)}
    for must in ("frequency", "onoise_spectrum"):
        if must not in vec or not np.all(np.isfinite(vec[must])):
            raise CharError("%s: %s missing or not finite" % (path, must))
    gens = generators(vec)
    nan = [k for k in gens if not np.all(np.isfinite(vec[k]))]
    good = [k for k in gens if k not in nan]
    if not good:
        raise CharError("%s: no finite noise generator" % path)
    total = sum(vec[k] ** 2 for k in good)
    if np.max(np.abs(total / np.maximum(vec["onoise_spectrum"] ** 2, 1e-300) - 1)) > SUM_TOL:
        raise CharError("%s: the generators do not sum to the total noise" % path)
    for k in nan:
        del vec[k]
    return vec, nan


def _noise_deck(band, vctl, vp, vn, f_lo, f_hi):
    """The harness with outp and outn forced; per-generator noise of the differential and common-
    mode currents into them and of i_p (noiseless transresistances of 1 ohm) at each bias point."""
    extra = """vfp outp 0 dc 1.2
vfn outn 0 dc 1.2
hd nd 0 poly(2) vfp vfn 0 0.5 -0.5
hc nc 0 poly(2) vfp vfn 0 0.5 0.5
hp np 0 vfp 1
vdum dum 0 dc 0 ac 1
rdum dum 0 1k
"""
    lines = [".control", "set num_threads=1", "set filetype=binary"]
    for k, bit in enumerate(_bits(band)):
        lines.append("alterparam bit%d=%d" % (k, bit))
    lines.append("reset")
    for m, (p, n) in enumerate(zip(vp, vn)):
        lines += ["alter vfp dc=%.6f" % p, "alter vfn dc=%.6f" % n]
        for s, node in NOISE_OUTS:
            lines += ["noise v(%s) vdum dec 5 %.4e %.4e 1" % (node, f_lo, f_hi),
                      "setplot previous",
                      "write pn_%s%d.raw" % (s, m),
                      "destroy all"]
    lines.append(".endc")
    return _harness([vctl], extra=extra) + "\n".join(lines)


def vco_phase_noise(sim, band, vctl, f_hz):
    """The free-running VCO's phase noise L(f) (dBc/Hz, one-sided) at the offsets f_hz (Hz), band
    `band`, control voltage vctl, at the sim's corner.

    An estimate from sensitivities and device noise (ngspice's devices are silent in transient):
    the impulse sensitivity from PN_KICKS charge kicks of PN_Q in one transient against the same
    run without them, the devices' noise into the tank from .noise at PN_PHASES bias points of the
    cycle, combined per noise generator as combine_phase_noise says (Hajimiri and Lee). The control
    node's noise (Kvco times the filter's, the pump's and the bias's) is the model's, not this.
    Runs: a 8 ns probe for the frequency, the kicked and reference transients (80 points a cycle,
    reltol 1e-5), and 3 x PN_PHASES noise analyses."""
    f_hz = np.asarray(f_hz, dtype=float)
    if f_hz.size == 0 or np.any(~np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise CharError("offsets must be positive and finite")
    levels = [float(vctl)]
    probe = _harness(levels) + _band_runs([band], levels, 7e-12, "pp")
    folder = sim.run("charvco_pn_probe", probe, outputs=["pp_b%d.raw" % band])
    try:
        vec = read_raw(os.path.join(folder, "pp_b%d.raw" % band))
        f_est = frequency(vector(vec, "time"), vector(vec, "vd"), T_START - T_READ, T_START)
    except RawError as e:
        raise CharError("phase-noise probe: %s" % e)
    sched = kick_schedule(1.0 / f_est)
    t_end = 2 * sched[-1][0] - sched[-2][0] + 0.5e-9    # the last kick read as long as the others
    tmax = 1.0 / (PN_STEPS * f_est)
    ctrl = [".control", "set num_threads=1", "set filetype=binary", "option reltol=1e-5"]
    for k, bit in enumerate(_bits(band)):
        ctrl.append("alterparam bit%d=%d" % (k, bit))
    for tag, kq in (("kick", 1), ("ref", 0)):
        ctrl += ["alterparam kq=%d" % kq, "reset",
                 "tran %.4e %.6e 0 %.4e" % (tmax, t_end, tmax),
                 "let vd = v(outp) - v(outn)",
                 "write pn_%s.raw vd v(outp) v(outn)" % tag, "destroy all"]
    ctrl.append(".endc")
    body = _harness(levels, extra=_kick_lines(sched)) + "\n".join(ctrl)
    folder = sim.run("charvco_pn_kick", body, outputs=["pn_kick.raw", "pn_ref.raw"])
    try:
        rk = read_raw(os.path.join(folder, "pn_kick.raw"))
        rr = read_raw(os.path.join(folder, "pn_ref.raw"))
        tr, vdr, vpr, vnr = (vector(rr, x) for x in ("time", "vd", "outp", "outn"))
        tk, vdk = vector(rk, "time"), vector(rk, "vd")
    except RawError as e:
        raise CharError("phase-noise kick run: %s" % e)
    phi, g, kinds, f0 = kick_sensitivity(tr, vdr, tk, vdk, sched, PN_Q)
    bphi, bvp, bvn = _bias_points(tr, vpr, vnr, vdr, t_before=sched[0][0] - 0.1e-9)
    g_at, n_harm = {}, {}
    for s in ("D", "C"):
        sel = np.array([k == s for k in kinds])
        n_harm[s] = harmonics_covered(phi[sel])
        g_at[s] = fourier_fit(phi[sel], g[sel], n_harm[s])(bphi)
    f_lo = 10 ** math.floor(math.log10(f_hz.min()))
    f_hi = 10 ** math.ceil(math.log10(max(2 * f0, f_hz.max())))
    body = _noise_deck(band, vctl, bvp, bvn, f_lo, f_hi)
    names = ["pn_%s%d.raw" % (s, m) for m in range(len(bvp)) for s, _ in NOISE_OUTS]
    folder = sim.run("charvco_pn_noise", body, outputs=names)
    spectra = {s: {} for s, _ in NOISE_OUTS}
    f_grid, gens = None, None
    nan_gens = set()
    for m in range(len(bvp)):
        for s, _ in NOISE_OUTS:
            nv, nan = read_noise_raw(os.path.join(folder, "pn_%s%d.raw" % (s, m)))
            fr = nv["frequency"]
            gm = generators(nv)
            full = set(gm) | set(nan)
            if gens is None:
                gens, f_grid = full, fr
            if full != gens:
                raise CharError("noise point %s%d: other generators than the first point" % (s, m))
            if len(fr) != len(f_grid) or np.any(np.abs(fr - f_grid) > 1e-6 * f_grid):
                raise CharError("noise point %s%d: another frequency grid" % (s, m))
            nan_gens.update(nan)
            for k in gm:
                spectra[s].setdefault(k, {})[m] = nv[k] ** 2
    if nan_gens:    # left out at every point alike (ngspice's totals leave them out where NaN)
        print("vco_phase_noise: %d generators NaN in .noise, left out: %s"
              % (len(nan_gens), ", ".join(sorted(nan_gens))), file=sys.stderr)
    n_pts = len(bvp)
    s_d, s_c, s_p = ({k: np.array([v[m] for m in range(n_pts)]) for k, v in spectra[s].items()
                      if k not in nan_gens} for s in ("D", "C", "P"))
    out = combine_phase_noise(f_hz, f0, g_at["D"], g_at["C"], f_grid, s_d, s_c, s_p)
    vco_phase_noise.last = {"f0_hz": f0, "phi": phi, "g": g, "kinds": kinds, "bias_phi": bphi,
                            "g_d": g_at["D"], "g_c": g_at["C"], "harmonics": n_harm, "tmax_s": tmax,
                            "generators": len(s_d), "nan_generators": sorted(nan_gens)}
    return out
