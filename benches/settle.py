"""The settling run at modulus 12: transistor bias, PFD, pump and filter around a behavioural VCO and divider.

settling_runs(sim, p, band, code) builds one ngspice deck, runs it through benches/sim.py's Sim at the
corner of $SIGNOFF_HEADER, and returns what the bench `agree` compares with the model.

The circuit
    bias, pfd, cp, lf   the transistor cells from $SIGNOFF_NETLIST, wired as in blocks/top.spice (its
                        instance lines and the wire loads between these four cells are read from that
                        file, so the two cannot drift apart); ib_vco loads a copy of the VCO's PMOS diode.
    VCO and dividers    one behavioural block (vco_div_behav below): the corner's VCO table for the band,
                        divided by 24 (div2 and the mmd at modulus 12), as a frequency
                            f_div(t) = (f_table(vctl(t)) + df u(t - t_freq)) / 24
                        f_table as the model reads the table (model/loop.py: a monotone cubic through
                        the VCO bench's points), sampled every 5 mV into a B source's piecewise-linear
                        function of vctl that steers XSPICE d_osc; d_osc's edges leave through a
                        dac_bridge (80 ps edges) and a kit inverter (sky130_fd_sc_hd__inv_2) into the
                        PFD's div input. The block loads vctl
                        with the VCO's control-node capacitance, c_vco = p.filt.c3 less the capacitance
                        that the deck already has on vctl (the filter's C3 and the wire load), measured at
                        this corner by a small AC deck, so the VCO's load is not counted twice.
    reference           100 MHz from a piecewise-linear source through 50 ohm and two kit inverters (as
                        benches/loop.sp); every edge from t_phase on is LATER by step_s (the phase step).
    controls            trim code, bias_en, cp_en (high from the start, so the pump's enable transient is
                        not part of the run), pre = 0 and psel held by sources at the gates (static, as
                        benches/loop.sp explains); pfd_rst_n released at 1 ns through a kit inverter.

d_osc (ngspice 45) fixes each half period of its output from the frequency it reads at three quarters of
the half period before, and schedules the edge at that exact time, whatever the analog time step: at a
constant control its period is exact, and while the frequency ramps at f' its edges drift early at
(f'/f)(T/8) seconds a second (T the divided period; 0.02 ps a cycle for a 1 MHz change over 200 ns, far
under the loop's responses). tests/test_settle.py measures both against these formulas.

One transient, three segments (t = 0 at the start of the deck):
    (a) lock      0 .. t_phase: filter nodes preset to the table's lock voltage for 2.4 GHz; the first
                  divided edge placed start_err_s off the lag at which the pump's charge table balances
                  the bleed (phi = t_div - t_ref, model/params.py); the start error is measured against
                  the lag in the lock window and must be at least 0.5 ns.
                  lock_ppm: mean VCO frequency (24 x the divided edges' rate) over the last 200 reference
                  cycles before t_phase against 24 x f_ref.
    (b) phase     at t_phase the reference edges move later by step_s: phi per reference cycle.
    (c) frequency at t_freq the table moves up by df_hz: vctl at each reference edge.
Each response is taken against its value in the last reference cycle before the step, so a residue of the
segment before adds only its drift over the response's window.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

for _d in (os.path.dirname(os.path.abspath(__file__)),
           os.path.dirname(os.path.dirname(os.path.abspath(__file__)))):
    if _d not in sys.path:
        sys.path.insert(0, _d)
from rawfile import read_raw, vector  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "blocks" / "top.spice"
MODULUS = 12                     # the mmd's modulus; with div2, the VCO runs at 2 x 12 x f_ref
N_DIV = 2 * MODULUS
CELLS = ("bias", "pfd", "cp", "lf")
# Nets of those four cells that the settling deck drives or reads; any other net that the cells share
# with the rest of the IP must not exist (a new port of top.spice would otherwise float here).
DRIVEN = {"vdd", "vss", "ref", "div", "pfd_rst_n", "bias_en", "cp_en", "pre", "psel0", "psel1",
          "trim0", "trim1", "trim2", "trim3", "trim4", "vctl", "ib_vco"}
# Outputs of the four cells that only the IP's other cells read, so the settling deck leaves them open:
# cp_tref is the pump's trimmed-reference line (a diode's gate), read by the cancellation DAC alone.
READ_ELSEWHERE = {"cp_tref"}
PWL_STEP = 5e-3                  # V, the behavioural VCO's table points (the model's cubic sampled)
PRE = 1                          # samples before a step whose mean is the response's zero: the last one,
                                 # as the residue of the segment before still drifts (a mean over 20
                                 # cycles read 1.5 mV below the step's vctl at slow)
LOCK_CYCLES = 200                # the lock window (DR-10)


class SettleError(Exception):
    """The settling run's record does not hold what a figure needs."""


# ---------------------------------------------------------------- measurements (tested in tests/test_settle.py)

def crossings(t, v, level, rising=True):
    """Times where v crosses level upward (rising) or downward, linearly interpolated between points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise SettleError("waveform too short, or time and value differ in shape")
    if not np.all(np.isfinite(v)) or not np.all(np.diff(t) > 0):
        raise SettleError("waveform holds non-finite values or time does not increase")
    a, b = (v[:-1] < level, v[1:] >= level) if rising else (v[:-1] > level, v[1:] <= level)
    i = np.nonzero(a & b)[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def pair_edges(t_ref, t_div, period):
    """phi = t_div - t_ref for each reference edge that has a divided edge within half a period of it.

    Returns (t_ref of the paired edges, phi). Fails if a reference edge in the middle of the record has
    no divided edge within half a period (a cycle slip or a stopped clock)."""
    r = np.asarray(t_ref, dtype=float)
    d = np.asarray(t_div, dtype=float)
    if r.size < 2 or d.size < 2:
        raise SettleError("too few reference or divided edges")
    k = np.clip(np.searchsorted(d, r), 1, d.size - 1)
    near = np.where(np.abs(d[k - 1] - r) <= np.abs(d[k] - r), k - 1, k)
    phi = d[near] - r
    ok = np.abs(phi) < 0.5 * period
    inside = (r > d[0]) & (r < d[-1])
    if np.any(inside & ~ok):
        bad = r[inside & ~ok][0]
        raise SettleError(f"reference edge at {bad:.4e} s has no divided edge within half a period")
    return r[ok], phi[ok]


def lock_ppm(t_div, t_end, f_ref, n_div=N_DIV, cycles=LOCK_CYCLES):
    """Signed error (ppm) of the mean VCO frequency over the last `cycles` divided periods ending at or
    before t_end, against n_div x f_ref. The VCO's frequency is n_div x the divided edges' rate."""
    d = np.asarray(t_div, dtype=float)
    d = d[d <= t_end]
    if d.size < cycles + 1:
        raise SettleError(f"only {d.size} divided edges before {t_end:.3e} s; {cycles + 1} needed")
    f_vco = n_div * cycles / (d[-1] - d[-1 - cycles])
    return (f_vco / (n_div * f_ref) - 1.0) * 1e6


def step_response(t, y, t_step, pre=PRE, post=None):
    """Samples after t_step against the mean of the `pre` samples before it: (t - t_step, y - y0, y0).

    `post`, if given, is the number of samples kept after the step (it fails if fewer are there)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1:
        raise SettleError("time and value differ in shape")
    before = np.nonzero(t < t_step)[0]
    after = np.nonzero(t >= t_step)[0]
    if before.size < pre:
        raise SettleError(f"only {before.size} samples before the step; {pre} needed")
    if after.size == 0 or (post is not None and after.size < post):
        raise SettleError(f"only {after.size} samples after the step; {post} needed")
    y0 = float(np.mean(y[before[-pre:]]))
    if post is not None:
        after = after[:post]
    return t[after] - t_step, y[after] - y0, y0


# ---------------------------------------------------------------- the VCO table and the lock point

def band_curve(p, band, dv=PWL_STEP):
    """(vctl, f_hz) of one band as the model reads the table (model/loop.py vco_curve: a monotone cubic
    through the VCO bench's points), sampled every dv for the behavioural VCO's piecewise-linear source,
    and the lock voltage for 2 x 12 x f_ref by the model's rule (Loop.lock_voltage)."""
    from model.loop import vco_curve
    try:
        curve = vco_curve(p, band)
    except ValueError as e:
        raise SettleError(str(e)) from e
    grid = curve.v0 + curve.dv * np.arange(curve.ftab.size)
    f_fine = curve.ftab
    if not np.all(np.diff(f_fine) > 0):
        raise SettleError(f"band {band}: the table does not rise with vctl")
    f_target = N_DIV * p.f_ref
    if not f_fine[0] <= f_target <= f_fine[-1]:
        raise SettleError(f"{f_target / 1e9:.4f} GHz is outside band {band}'s {f_fine[0] / 1e9:.4f}.."
                          f"{f_fine[-1] / 1e9:.4f} GHz")
    v_lock = float(np.interp(f_target, f_fine, grid))
    v = np.arange(grid[0], grid[-1] + 0.5 * dv, dv)
    v[-1] = min(v[-1], grid[-1])
    return v, np.asarray(curve.f(v), dtype=float), v_lock


# ---------------------------------------------------------------- the deck

def top_lines(path=TOP):
    """Instance lines of bias, pfd, cp and lf and the wire loads among their nets, from blocks/top.spice.

    Fails if one of the cells is missing, or if the cells share a net with the rest of the IP that the
    settling deck does not drive (a new port would otherwise float)."""
    text = Path(path).read_text()
    body = re.search(r"^\.subckt\s+kutani\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SettleError(f"{path}: no .subckt kutani")
    lines, inst = [], {}
    for raw in body.group(1).splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*") or line.startswith("+"):
            continue
        tok = line.split()
        if tok[0].lower().startswith("x") and tok[-1] in CELLS:
            inst[tok[-1]] = tok
            lines.append(" ".join(tok))
    missing = [c for c in CELLS if c not in inst]
    if missing:
        raise SettleError(f"{path}: no instance of {missing}")
    nets = {n for tok in inst.values() for n in tok[1:-1]}
    counts = {}
    for tok in inst.values():
        for n in set(tok[1:-1]):
            counts[n] = counts.get(n, 0) + 1
    for raw in body.group(1).splitlines():
        line = raw.split("$")[0].strip()
        tok = line.split()
        if tok and tok[0].lower().startswith("cw_") and tok[1] in nets:
            lines.append(" ".join(tok[:4]))
    # nets used by one cell only are either driven here or belong to the IP's other cells
    loose = sorted(n for n, c in counts.items() if c == 1 and n not in DRIVEN | READ_ELSEWHERE)
    if loose:
        raise SettleError(f"{path}: nets {loose} of {CELLS} are not driven by the settling deck")
    return lines


def bits(code, n):
    return [(code >> i) & 1 for i in range(n)]


def ref_pwl(t_first, period, n_edges, t_step, step_s, vdd, t_edge=100e-12, t_high=None):
    """Piecewise-linear reference: rising edges at t_first + k period (+ step_s from t_step on), each
    high for t_high (default half a period) less one edge; (time, value) pairs as text."""
    t_high = 0.5 * period if t_high is None else t_high
    if not 2 * t_edge < t_high < period - 2 * t_edge:
        raise SettleError(f"reference high time {t_high:.3e} s does not fit the period")
    pts = [(0.0, 0.0)]
    for k in range(n_edges):
        t = t_first + k * period
        if t >= t_step - 1e-12:
            t += step_s
        hi = t + t_high - t_edge
        pts += [(t, 0.0), (t + t_edge, vdd), (hi, vdd), (hi + t_edge, 0.0)]
    return "\n".join(f"+ {a:.6e} {b:.4g}" for a, b in pts)


def behav_block(v, f, c_vco, df_hz, vdd):
    """The behavioural VCO and dividers as a subcircuit: vctl in, dfn a 0/1 input that adds df_hz to the
    table (the frequency step), out the divided clock from a dac_bridge (80 ps edges); the deck drives
    the PFD's div input from out through a kit inverter."""
    pairs = ", ".join(f"{a:.4f},{b / 1e9:.9f}" for a, b in zip(v, f))
    return f"""
* VCO (corner table, one band) and div2 + mmd at modulus 12, behavioural
.subckt vco_div_behav vctl dfn out vss
cvco vctl vss {c_vco:.6e}   $ the VCO's control-node load (p.filt.c3 less the deck's own C3 and wire)
* f_vco in GHz: the table as the model reads it, linear between its 5 mV points; plus the step df
bfv fv vss V = pwl(v(vctl), {pairs}) + {df_hz / 1e9:.9f}*v(dfn)
aosc fv dosc osc_div
.model osc_div d_osc(cntl_array=[0.1 10] freq_array=[{0.1e9 / N_DIV:.10e} {10e9 / N_DIV:.10e}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adac [dosc] [out] dac_div
.model dac_div dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
.ends vco_div_behav
"""


def c3_deck(v_lock):
    """Small AC deck: the capacitance at vctl of the filter with its input grounded (its C3 and the
    wire loads on vctl, as blocks/top.spice wires them)."""
    keep = [ln for ln in top_lines() if ln.split()[-1] == "lf"
            or (ln.lower().startswith("cw_") and ln.split()[1] == "vctl")]
    body = "\n".join(keep)
    return f"""
.subckt lf_vctl cpout vctl vss
{body}
.ends
Vin in 0 0
xf in vctl 0 lf_vctl
Vt vctl 0 dc {v_lock:.4f} ac 1
.control
set num_threads=1
ac lin 3 1e5 1e6
let cap = -imag(i(vt))/(2*pi*frequency)
print cap > c3.txt
.endc
"""


def read_cap(path):
    """The capacitance printed by c3_deck (the last of its frequency points), F."""
    text = Path(path).read_text()
    vals = re.findall(r"^\s*\d+\s+\S+\s+([-+0-9.eE]+),?(?:\s+[-+0-9.eE]+)?\s*$", text, re.M)
    if not vals:
        raise SettleError(f"{path}: no capacitance values")
    c = float(vals[-1])
    if not 0.1e-12 < c < 20e-12:
        raise SettleError(f"{path}: capacitance {c:.3e} F is not a filter's C3")
    return c


def settle_deck(p, band, code, v, f, c_vco, *, v_lock, t_ref0, t_phase, step_s, t_freq, df_hz,
                t_stop, tmax, reltol, t_high):
    """The deck's body (Sim adds the header, the cells and the kit's standard cells)."""
    vdd = p.vdd
    period = 1.0 / p.f_ref
    n_edges = int((t_stop - t_ref0) / period) + 2
    tb = bits(code, 5)
    top = "\n".join(top_lines())
    return f"""* Settling run at modulus 12 (benches/settle.py): band {band}, trim {code}, lock at {v_lock:.4f} V
.subckt settle_core vdd vss ref pfd_rst_n bias_en cp_en pre psel0 psel1 trim0 trim1 trim2 trim3 trim4
+ div vctl ib_vco
{top}
.ends settle_core
{behav_block(v, f, c_vco, df_hz, vdd)}
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}

* reference: edges at {t_ref0:.4e} s + k T; from {t_phase:.6e} s on each is {step_s:.3e} s later.
* High for half a period plus the lag, so that it falls with the divided clock: one cluster of time
* steps a cycle for the two falling edges, which the PFD ignores (0.85x the run's time points).
Vrefs refs 0 pwl(
{ref_pwl(t_ref0, period, n_edges, t_phase, step_s, vdd, t_high=t_high)} )
Rrefs refs refr 50
xrefi refr 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2
xrefj refb 0 0 vddd vddd ref sky130_fd_sc_hd__inv_4

* static controls at the gates: trim {code}, enables on, no preset, psel 1
Vt0 trim0 0 {tb[0] * vdd}
Vt1 trim1 0 {tb[1] * vdd}
Vt2 trim2 0 {tb[2] * vdd}
Vt3 trim3 0 {tb[3] * vdd}
Vt4 trim4 0 {tb[4] * vdd}
Vben bias_en 0 {vdd}
Vcen cp_en 0 {vdd}
Vpre pre 0 0
Vps0 psel0 0 {vdd}
Vps1 psel1 0 0
* the PFD released at 1 ns, through a kit inverter
Vrel reln 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xirel reln 0 0 vddd vddd pfd_rst_n sky130_fd_sc_hd__inv_1
* ib_vco into a copy of the VCO's tail-reference diode (blocks/vco.spice xpb)
xvib ib_vco ib_vco vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

xip vdda 0 ref pfd_rst_n bias_en cp_en pre psel0 psel1 trim0 trim1 trim2 trim3 trim4 div vctl ib_vco
+ settle_core
* the frequency step: df added to the table from {t_freq:.6e} s on
Vdf dfn 0 pwl(0 0 {t_freq:.6e} 0 {t_freq + 10e-12:.6e} 1)
xvco vctl dfn divb 0 vco_div_behav
xdivi divb 0 0 vddd vddd div sky130_fd_sc_hd__inv_2   $ the divided clock's driver into div

.ic v(vctl)={v_lock:.5f} v(xip.cpout)={v_lock:.5f} v(xip.xlf.n1)={v_lock:.5f}
.save v(ref) v(div) v(vctl) v(xip.cpout)
.control
set num_threads=1
option method=trap
option klu
option reltol={reltol}
tran 10p {t_stop:.6e} 0 {tmax:.3e}
set filetype=binary
write settle.raw v(ref) v(div) v(vctl) v(xip.cpout)
rusage all
.endc
"""


# ---------------------------------------------------------------- the runs

def settling_runs(sim, p, band, code, *, step_s=0.5e-9, df_hz=3e6, start_err_s=-0.66e-9, n_lock=700,
                  n_phase=150, n_freq=150, tmax=300e-12, reltol=2e-3):
    """Runs (a), (b) and (c) in one transient at the corner of sim's header. Returns a dict:

    lock_ppm, phase_err_start_s, lag_s   run (a): the lock figure over the last 200 reference cycles
                                         before the phase step, the measured start error against the
                                         lag in that window, and that lag
    phase_t_s, phase_phi_s               run (b): phi per reference cycle less its value before the step;
                                         t from the unmoved edge's time (the first sample near step_s)
    freq_t_s, freq_vctl_v                run (c): vctl at each reference edge less its value before; t
                                         from the step, which starts with a reference edge
    v_lock, c_vco_f, lag_model_s, step_s, df_hz, t_phase_s, t_freq_s, folder, points, seconds

    Figures below are from schematic runs of this deck (a development driver, not kept, through a scratch command
    bench, and bench agree itself) and from the model (model/loop.py) at the same start.
    Time steps: trap, reltol 2e-3 and a 300 ps ceiling; 120 to 135 time points a reference cycle, most
    of them at the edges. Trials of 0.6 to 0.8 us from the start of this deck: against reltol 1e-3 and
    200 ps (slow, band 12) reltol 2e-3 moved phi by at most 4.5 ps and vctl by 0.3 mV at 0.72x the time;
    reltol 3e-3 moved them by a further 5.5 ps and 0.35 mV at 0.79x, and 5e-3 moved phi by 12 ps. A 1 ns
    ceiling, abstol 1e-10 with vntol 1e-5, or trtol 20 saved nothing. Over the 2 us lock window reltol
    3e-3 let the lock figure wander by about 10 ppm from the model's (slow: 13.7 ppm against the model's
    3.1 for the same start; typical 0.5 against 1.5), where reltol 2e-3 read 6.5 against 5.5.
    Lengths: the lock segment holds 700 cycles because the slow corner's slow pole (about 2.3 us, band 11
    near the top of its tuning) left 18 ppm in the window of a 450-cycle segment (test parameters,
    0.55 ns start) and 12.5 ppm in a 600-cycle one (characterised parameters, 0.62 ns start, reltol
    3e-3; the model gave 9.8 ppm there and 5.0 ppm at 700 cycles).
    """
    if step_s < 0.5e-9 or df_hz < 1e6 or abs(start_err_s) < 0.5e-9:
        raise SettleError("the specification asks for steps of at least 0.5 ns and 1 MHz and a start "
                          "error of at least 0.5 ns")
    if n_lock < LOCK_CYCLES + 50 or n_phase < 40 or n_freq < 40:
        raise SettleError("segments too short for the lock window and the responses")
    from model.loop import pump_curve
    period = 1.0 / p.f_ref
    v, f, v_lock = band_curve(p, band)
    lag = float(pump_curve(p, code, 0.0).lock_phase(period))

    # the deck's own capacitance on vctl, so that the behavioural VCO adds only its own load
    cfold = sim.run("settle_c3", c3_deck(v_lock), outputs=("c3.txt",))
    c_deck = read_cap(cfold / "c3.txt")
    c_vco = p.filt.c3 - c_deck
    if not 0.0 < c_vco < 3e-12:
        raise SettleError(f"VCO load c3 - C3 = {c_vco:.3e} F is not a VCO's control-node load")

    # d_osc starts low and rises after half its period; through the inverter, div's first rising edge
    # comes one divided period after the start. The reference's first edge is placed so that this
    # divided edge is start_err_s off the locked lag. The model's lag misses the run's by 0.07 to 0.09 ns
    # (clean-clone CI run of f5c6583 at an aim of -0.58 ns: -0.506 / -0.488 / -0.505 ns at typical / slow /
    # fast), so the aim of -0.66 ns keeps the measured start about 0.07 ns past the row's 0.5 ns.
    t_div0 = N_DIV / float(np.interp(v_lock, v, f))
    t_ref0 = t_div0 - (lag + start_err_s)
    t_phase = t_ref0 + n_lock * period                 # an unmoved reference edge's time
    t_freq = t_phase + n_phase * period + step_s       # a moved reference edge's time
    t_stop = t_freq + (n_freq + 1.5) * period
    deck = settle_deck(p, band, code, v, f, c_vco, v_lock=v_lock, t_ref0=t_ref0, t_phase=t_phase,
                       step_s=step_s, t_freq=t_freq, df_hz=df_hz, t_stop=t_stop, tmax=tmax, reltol=reltol,
                       t_high=0.5 * period + lag)
    folder = sim.run("settle", deck, outputs=("settle.raw",), timeout_s=3000)
    out = measure(folder / "settle.raw", vdd=p.vdd, f_ref=p.f_ref, t_phase=t_phase, t_freq=t_freq,
                  n_phase=n_phase, n_freq=n_freq)
    if abs(out["phase_err_start_s"]) < 0.5e-9:
        raise SettleError(f"run (a) started {out['phase_err_start_s'] * 1e9:.3f} ns off its lag: "
                          "under the 0.5 ns the lock figure needs")
    out.update(v_lock=v_lock, c_vco_f=c_vco, lag_model_s=lag, step_s=step_s, df_hz=df_hz,
               t_phase_s=t_phase, t_freq_s=t_freq, folder=str(folder))
    out.update(cost(folder / "settle.log"))
    return out


def measure(raw, *, vdd, f_ref, t_phase, t_freq, n_phase, n_freq):
    """The figures of one settling record (see settling_runs)."""
    vec = read_raw(raw)
    t = vector(vec, "time")
    period = 1.0 / f_ref
    t_ref = crossings(t, vector(vec, "ref"), 0.5 * vdd)
    t_div = crossings(t, vector(vec, "div"), 0.5 * vdd)
    tr, phi = pair_edges(t_ref, t_div, period)
    if tr.size < 10 or tr[-1] < t_freq + (n_freq - 1) * period:
        raise SettleError("the record stops before the end of the frequency step")
    # (a): the lock window ends at the last divided edge a quarter period before the phase step
    ppm = lock_ppm(t_div, t_phase - 0.25 * period, f_ref)
    in_lock = (tr < t_phase) & (tr >= t_phase - LOCK_CYCLES * period)
    lag = float(np.mean(phi[in_lock]))
    err0 = float(phi[0] - lag)
    # (b): phi per cycle from the phase step to the frequency step
    sel = tr < t_freq - 0.5 * period
    tp, dphi, phi0 = step_response(tr[sel], phi[sel], t_phase, post=n_phase)
    # (c): vctl at each reference edge
    vc = np.interp(t_ref, t, vector(vec, "vctl"))
    tf, dv, v0 = step_response(t_ref, vc, t_freq, post=n_freq)
    return dict(lock_ppm=ppm, phase_err_start_s=err0, lag_s=lag, phase_t_s=tp, phase_phi_s=dphi,
                phi_pre_s=phi0, freq_t_s=tf, freq_vctl_v=dv, vctl_pre_v=v0)


def cost(log):
    """Accepted time points and transient seconds from ngspice's rusage lines, where present."""
    text = Path(log).read_text(errors="replace")
    pts = re.findall(r"^Accepted timepoints\s*=\s*(\d+)", text, re.M)
    sec = re.findall(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)", text, re.M)
    return dict(points=int(pts[-1]) if pts else -1, seconds=float(sec[-1]) if sec else -1.0)
