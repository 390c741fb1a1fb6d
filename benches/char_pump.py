"""Pump, filter and loop-noise characterisation for the loop model (bench `model`), from transistor runs.

Every function runs its decks through benches/sim.py's Sim (the corner's $SIGNOFF_HEADER and the cells of
$SIGNOFF_NETLIST), reads what they wrote and returns the model's parameters in SI units
(model/params.py). The circuits are the IP's blocks as blocks/top.spice wires them: bias (ib_cp, vpre),
pfd (up, upb, dn, dnb), cp, lf; every static control and code reaches its pin through a kit inverter
(sky130_fd_sc_hd__inv_1) whose input a source holds at the complement; clocks come from pulse sources
through 50 ohm into kit inverters (real edges).

pump_table(sim, code, vctl) -> Pump
    1. pump_dc: a settled transient staircase (1 us a plateau, Gear integration as benches/cp.sp) of the
       pump with out held at vctl by a source, up and dn held through kit inverters: states up only,
       neither, dn only at trim codes 0, 16, 31 and the trimmed code (up first, so that the offset's
       latch has seen an up pulse, as in lock). Read at the end of each plateau:
           Iup = I(up) - I(neither),  Idn = I(neither) - I(dn),  i_bleed = -I(neither)
       (I the current that the pump delivers into out).
    2. pump_phase: PFD and pump at the trimmed code (Gear, reltol 1e-5: see PHASE_OPTIONS), the
       pump's out through a 0 V meter (vm) into a 1 nF kit capacitor, a node held near vctl (a cycle's
       charge moves it by under 0.4 mV; its start is set so that the run's net charge leaves it within a
       few mV of vctl). The loop filter is not used here: across R1 the table's points far from lock
       (net currents up to 35 uA) would move out by up to 0.4 V. The reference (100 MHz) and the
       divided-clock stand-in come through 50 ohm and two kit inverters each (the chip's input inverter,
       the divider's output stage), the divided edge offset from the reference edge by each phase of
       PHASES_S for CYCLES_EACH cycles. Per reference cycle k, in the window [t_ref,k - 4 ns,
       t_ref,k + 6 ns] (one reference period, holding every pulse of the cycle):
           phi   = t_div - t_ref at the PFD's inputs: the programmed offset plus the mean measured
                   difference (vdd/2 crossings) of the two inputs' paths
           Q     = integral of i(vm): net charge into the filter
           t_dn  = time the PFD's dn output is above vdd/2
           q_dn  = Idn t_dn,   q_up = Q + q_dn + i_bleed T_ref        (model/params.py's equation)
       The first cycle after each phase change is dropped; the others are averaged.
       table_history gives, for each point, the phases of the three cycles before its kept one (the
       same phase once, then the previous point's): what a memory longer than a cycle carried into it.
pump_memory_run(sim, code, vctl) -> (phi, Q) per cycle
    pump_phase's fixture and deck on MEMORY_N cycles of the MASH's own lags at MEMORY_WORD (12 + 2^-9,
    the worst fractional-spur word; model/memory.py mash_lags: the lag plus the accumulated error E_k
    times two VCO periods, from MEMORY_START samples after reset), one phase a cycle, after MEMORY_WARM
    cycles at the lag; out held near vctl by the 1 nF node. Per cycle the charge Q in the same window as the table's
    and phi as the programmed offset plus the mean measured-less-programmed difference (measured_phases).
    model/memory.py compares each Q with the table's prediction and fits the memory term.
pump_ready(sim, code, vctl) -> t_ready_s
    The pump as the chip wakes it: bias on, pre = 0, the PFD held clear (up = dn = 0) while cp_en = 0;
    cp_en rises T_CQ after a reference edge and the PFD is released half a cycle later, the earliest the
    logic releases it. Two fixtures, each a bias cell, PFD and pump with out held at vctl by a metering
    source: U's divided edge 3 ns late (up pulses), D's 3 ns early (dn pulses). Per pair, the charge in
    [t_ref - 4 ns, t_ref + 6 ns] with the offset current taken out from its latch's set on (the pulses'
    charge); t_ready_s is cp_en to the reference edge of the first pair from which every pair stays
    within 2 % of the settled charge (the mean of the last 20 of 40 pairs), the later of U and D.
    (The earlier fixture held up or dn on from t = 0 with cp_en = 0, a state the chip never enters: the
    held switch's driver then pulls its gate against the tri-state pull-up (cp.spice xguf, xgdf), and
    the currents took 586 to 855 ns to settle after the enable.)
filter_elements(sim, band, vctl) -> Filter
    lf_parts: each kit device of the lf cell (its lines read from $SIGNOFF_NETLIST, so the cell as
    simulated is the one measured) alone: R1, R3 at DC across 0.1 V about vctl, body at vss; C1, C2, C3
    at 10 kHz biased at vctl. vco_load: the transistor VCO running (band, bias cell, div2 and buf as its
    loads) with vctl stepped by 20 mV: the charge through the vctl meter over the step, less the current
    before it, over the step (as benches/vco.sp's run 0) is the VCO's control-node load. c2 takes the
    top level's wire load at the pump output (cw_cpout), c3 the VCO's load and the wire cw_vctl
    (blocks/top.spice).
loop_noise(sim, code, vctl, lag_s, t_reset_s, c_vco_f, f_hz, dc) -> (pump_a2_hz, bias_a2_hz, filter_v2_hz)
    Device-noise estimates (.noise at bias points, not a noise transient): the pump's output current
    noise with out held at vctl, in four static states (neither, up only, dn only, both), each a .noise
    run with per-device contributions (sparse solver, KLU off, one thread); the devices of the bias cell
    give bias_a2_hz (the bias's noise at ib_cp carried to out by the pump's current gain), those of the
    pump pump_a2_hz. A locked reference cycle at the lag lasts lag up only and t_reset with both on
    (the PFD's reset pulse), the rest neither; each state's density is weighted by its share of T_ref.
    The bias cell and the pump's reference chain (its devices found by their nets in the cp of
    $SIGNOFF_NETLIST, schematic or extraction: chain_devices) add in amplitude, the rest in power.
    The filter's own noise (its res_high_po) at vctl with its input open (held at vctl by 1 Tohm of
    noiseless resistance for the operating point: a pole at mHz), with the VCO's load as a kit MIM
    capacitor. The PFD's own timing noise is not in these figures. Each state's operating point is
    checked against pump_dc's currents (dc); where the cell has the offset's latch (bq), it is set.
Each function records the run folders of its figures in the dict it is given (sources).
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
for p in (str(HERE), str(ROOT)):
    if p not in sys.path:
        sys.path.insert(0, p)

from rawfile import RawError, read_raw  # noqa: E402
from model.params import F_REF, Filter, Pump  # noqa: E402

T_REF = 1.0 / F_REF
# Phase errors of the table (s): dense over the locked swing (lag about 1.0 to 1.2 ns, MASH swing about
# +-0.85 ns) and across zero, where the up and dn pulses overlap; 50 ps apart from 0.15 to 0.3 ns and a
# point at 0.4 ns, where the drawn pump's charge turns on steeply at slow: the memory run's cycles at
# 0.23 to 0.30 ns lay -4.4 to +1.3 fC off the interpolation between 0.15 and 0.3 ns (slope 168 fC/ns
# against the table's 83), and with them in the table the model's frac_spur at slow read -27.9 dBc
# against -32.4 (docs/design-notes.md).
PHASES_S = np.array([-2.0, -1.5, -1.0, -0.6, -0.3, -0.15, -0.05, 0.0, 0.05, 0.15, 0.2, 0.25, 0.3, 0.4,
                     0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0]) * 1e-9
CYCLES_EACH = 2            # reference cycles at each phase; the first is dropped
WARM_CYCLES = 2            # cycles at the lag before the sweep
T0 = 4e-9                  # first reference edge (source)
WIN_BEFORE, WIN_AFTER = 4e-9, 6e-9   # a cycle's window about its reference edge: one T_REF
CODES = (0, 16, 31)
PLATEAU = 1e-6             # settled staircase plateau (benches/cp.sp: settles within 0.3 us)
READ = 100e-9              # read over the last 100 ns of a plateau
TMAX = 40e-12              # largest time step of pump_phase
# Gear as benches/cp.sp; reltol 1e-5: at the default 1e-3 the table's net charge departs from a
# straight line by up to 0.9 fC in the up-only region (Newton's tolerance, not the pump), which the
# model reads as a nonlinearity: a -33 dBc fractional spur at word 12 + 2^-10 (typical); at 1e-4 the
# departure is 0.17 fC rms at slow, where the spur is -34 dBc once the pump's own bow is gone; at 1e-5
# 0.08 fC rms, at twice the run time (docs/design-notes.md)
PHASE_OPTIONS = "method=gear reltol=1e-5"
F_CAP = 10e3               # capacitors read at 10 kHz
NOISE_DEC = 20             # .noise points a decade


class CharError(Exception):
    """A characterisation run left no usable result."""


def _deck(folder):
    """A run's deck as named in CornerParams.sources: RUN/RUN.sp inside the command's folder."""
    return f"{Path(folder).name}/{Path(folder).name}.sp"


# ---------------------------------------------------------------------------------------------
# deck pieces

def _bits(code):
    if not 0 <= int(code) <= 31 or int(code) != code:
        raise CharError(f"trim code {code} is not 0..31")
    return [(int(code) >> k) & 1 for k in range(5)]


def _static(name, node, level):
    """A static logic input through a kit inverter: the source holds the complement."""
    return (f"v{name} {node}_n 0 {{vdd*{1 - level}}}\n"
            f"xi{name} {node}_n 0 0 vdd vdd {node} sky130_fd_sc_hd__inv_1\n")


def _bias_and_pump(code, pre=0):
    """bias (enabled, presets at vdd/2) and cp (enabled) wired as in blocks/top.spice."""
    s = "* ---- bias cell and pump, wired as in blocks/top.spice ----\n"
    s += _static("ben", "bias_en", 1) + _static("cpen", "cp_en", 1) + _static("pre", "pre", pre)
    s += _static("ps0", "psel0", 1) + _static("ps1", "psel1", 0)
    for k, b in enumerate(_bits(code)):
        s += _static(f"t{k}", f"trim{k}", b)
    s += "xbias vdd 0 bias_en ib_cp ib_vco psel0 psel1 vpre bias\n"
    s += ("xvcoib ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 "
          "pd=20.6 ps=20.6   $ the VCO's ib diode, the bias cell's other output load\n")
    s += "xcp vdd 0 up upb dn dnb ib_cp cp_en pre vpre trim0 trim1 trim2 trim3 trim4 cpout cp_tref cp\n"
    return s


def _top_wire(name):
    """A wire load of blocks/top.spice (farads), e.g. cw_cpout; missing raises."""
    text = (ROOT / "blocks" / "top.spice").read_text()
    m = re.search(rf"^\s*{name}\s+\S+\s+\S+\s+([0-9.eE+-]+)([fpn]?)\s", text, re.MULTILINE)
    if not m:
        raise CharError(f"blocks/top.spice has no {name}")
    return float(m.group(1)) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}[m.group(2)]


def _mim_side_um(c_f):
    """Side of a square cap_mim_m3_1 of about c_f at the kit's typical density (2.0 fF/um2 and
    0.15 fF/um of edge, blocks/lf.spice): a stand-in for the VCO's measured control-node load."""
    a, b = 2.0e-15, 4 * 0.15e-15
    return (-b + math.sqrt(b * b + 4 * a * c_f)) / (2 * a)


# ---------------------------------------------------------------------------------------------
# pump_dc: settled currents

def _dc_codes(code):
    codes = list(CODES)
    if code not in codes:
        codes.append(int(code))
    return codes


def pump_dc_deck(code, vctl):
    codes = _dc_codes(code)
    n = 3 * len(codes)
    # each trim bit (through its inverter) and up/dn follow piecewise-linear sources, 10 ns edges
    def pwl(levels):
        pts = [f"0 {{vdd*{1 - levels[0]}}}"]
        for k in range(1, len(levels)):
            t = k * PLATEAU
            pts.append(f"{t - 10e-9:.9g} {{vdd*{1 - levels[k - 1]}}} {t:.9g} {{vdd*{1 - levels[k]}}}")
        return "pwl(" + " ".join(pts) + ")"
    plate_codes = [c for c in codes for _ in range(3)]
    up = [1 if k % 3 == 0 else 0 for k in range(n)]
    dn = [1 if k % 3 == 2 else 0 for k in range(n)]
    s = "* pump_dc: out held at vctl; plateaus (up only, neither, dn only) at each code\n"
    s += "* (up first: the pump's offset latch, where it has one, sets on the first up pulse)\n"
    s += f".param vctl={vctl:.6g}\n.option method=gear\nvdd vdd 0 {{vdd}}\n"
    s += _static("ben", "bias_en", 1) + _static("cpen", "cp_en", 1) + _static("pre", "pre", 0)
    s += _static("ps0", "psel0", 1) + _static("ps1", "psel1", 0)
    for k in range(5):
        s += f"vt{k} trim{k}_n 0 {pwl([(c >> k) & 1 for c in plate_codes])}\n"
        s += f"xit{k} trim{k}_n 0 0 vdd vdd trim{k} sky130_fd_sc_hd__inv_1\n"
    for node, lev in (("up", up), ("upb", [1 - x for x in up]), ("dn", dn), ("dnb", [1 - x for x in dn])):
        s += f"v{node} {node}_n 0 {pwl(lev)}\n"
        s += f"xi{node} {node}_n 0 0 vdd vdd {node} sky130_fd_sc_hd__inv_1\n"
    s += "xbias vdd 0 bias_en ib_cp ib_vco psel0 psel1 vpre bias\n"
    s += ("xvcoib ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 "
          "pd=20.6 ps=20.6\n")
    s += "xcp vdd 0 up upb dn dnb ib_cp cp_en pre vpre trim0 trim1 trim2 trim3 trim4 out cp_tref cp\n"
    s += "vout out 0 {vctl}    $ holds out; i(vout) is the current the pump delivers into out\n"
    s += (".control\nset num_threads=1\nset filetype=binary\n"
          f"tran 10n {n * PLATEAU:.9g} 0 20n\nwrite pump_dc.raw i(vout)\n.endc\n")
    return s, codes


def plateau_means(t, i, n, plateau=PLATEAU, read=READ):
    """Mean of i over the last `read` seconds of each of n plateaus (time-weighted)."""
    out = []
    for k in range(n):
        a, b = (k + 1) * plateau - read, (k + 1) * plateau - 5e-9
        m = (t >= a) & (t <= b)
        if m.sum() < 3:
            raise CharError(f"plateau {k}: fewer than 3 points in {a:.3g}..{b:.3g} s")
        out.append(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]))
    return np.array(out)


def dc_currents(means, codes):
    """{code: (iup, idn, i_bleed)} from plateau means ordered (up, neither, dn) for each code.
    Iup and Idn must be positive; the offset current is returned as measured (a pump without one
    reads its leakage), but a net current out of the pump in the neither state of more than 1 % of
    Iup is a fault of the run."""
    if len(means) != 3 * len(codes):
        raise CharError(f"{len(means)} plateaus for {len(codes)} codes")
    out = {}
    for k, c in enumerate(codes):
        iu, i0, idn = means[3 * k: 3 * k + 3]
        out[c] = (iu - i0, i0 - idn, -i0)
    for c, (iup, idn, ibl) in out.items():
        if not (iup > 0 and idn > 0 and ibl > -0.01 * iup):
            raise CharError(f"code {c}: Iup {iup:.3g}, Idn {idn:.3g}, offset {ibl:.3g} A: "
                            "wrong signs")
    return out


def pump_dc(sim, code, vctl):
    deck, codes = pump_dc_deck(code, vctl)
    folder = sim.run("pump_dc", deck, outputs=("pump_dc.raw",))
    try:
        v = read_raw(folder / "pump_dc.raw")
    except RawError as e:
        raise CharError(str(e)) from e
    means = plateau_means(v["time"], v["i(vout)"], 3 * len(codes))
    return dc_currents(means, codes), folder


# ---------------------------------------------------------------------------------------------
# pump_phase: charge against phase error

def phase_schedule(phases=PHASES_S, lag_guess=1.2e-9):
    """Divided-edge offsets of every reference cycle: WARM_CYCLES at the lag, then each phase
    CYCLES_EACH times."""
    return np.concatenate([np.full(WARM_CYCLES, lag_guess), np.repeat(np.asarray(phases), CYCLES_EACH)])


def pump_phase_deck(code, vctl, v_start, schedule):
    n = len(schedule)
    t_end = T0 + n * T_REF
    # the divided clock: falls one VCO/2 period (0.83 ns) before each rising edge, as the mmd's output
    # (the source's 50 ps ramps are centred on the edge times, as the reference's)
    pts = ["0 {vdd}"]
    for k, phi in enumerate(schedule):
        tr = T0 + k * T_REF + phi
        pts.append(f"{tr - 0.83e-9 - 25e-12:.12g} {{vdd}} {tr - 0.83e-9 + 25e-12:.12g} 0 "
                   f"{tr - 25e-12:.12g} 0 {tr + 25e-12:.12g} {{vdd}}")
    s = "* pump_phase: PFD and pump at the trimmed code into a node held near vctl\n"
    s += f".param vctl={vctl:.6g} v0={v_start:.6g}\n.option {PHASE_OPTIONS}\nvdd vdd 0 {{vdd}}\n"
    s += _bias_and_pump(code)
    s += ("vrst pfd_rst_n_n 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)   $ the PFD released at 2 ns\n"
          "xirst pfd_rst_n_n 0 0 vdd vdd pfd_rst_n sky130_fd_sc_hd__inv_1\n")
    s += "* reference and divided-clock stand-ins: 50 ohm into a kit inverter pair (real edges)\n"
    s += (f"vrefs refs 0 pulse(0 {{vdd}} {T0 - 25e-12:.12g} 50p 50p 4.95n 10n)\n"
          "rrefs refs refr 50\nxrf1 refr 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2\n"
          "xrf2 refb 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4\n")
    s += ("vdivs divs 0 pwl(" + " ".join(pts) + ")\n"
          "rdivs divs divr 50\nxdv1 divr 0 0 vdd vdd divb sky130_fd_sc_hd__inv_2\n"
          "xdv2 divb 0 0 vdd vdd div sky130_fd_sc_hd__inv_4\n")
    s += "xpfd vdd 0 pfd_rst_n ref div up upb dn dnb pfd\n"
    s += f"cw_ref ref 0 {_top_wire('cw_ref'):.4g}\ncw_div div 0 {_top_wire('cw_div'):.4g}\n"
    s += "".join(f"cw_{n} {n} 0 {_top_wire('cw_' + n):.4g}\n" for n in ("up", "upb", "dn", "dnb"))
    s += "* the pump's out held near vctl by a kit capacitor through the meter vm: 1 nF, so that a\n"
    s += "* cycle's charge (at most 0.35 pC) moves it by under 0.4 mV\n"
    s += f"cw_cpout cpout 0 {_top_wire('cw_cpout'):.4g}\nvm cpout hold 0\n"
    s += "xchold hold 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=550   $ 550 x 1.82 pF\n"
    s += ".ic v(cpout)={v0} v(hold)={v0}\n"
    s += (".control\nset num_threads=1\nset filetype=binary\n"
          f"tran 5p {t_end:.12g} 0 {TMAX:.3g}\n"
          "write pump_phase.raw v(ref) v(div) v(up) v(dn) i(vm) v(cpout)\n.endc\n")
    return s


def crossings(t, v, level, rising=True):
    """Times where v crosses level (upwards or downwards), linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    k = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[k] - a[k] * (t[k + 1] - t[k]) / (b[k] - a[k])


def _integral(t, y, a, b):
    """Integral of y over [a, b] (trapezoid, the ends interpolated)."""
    m = (t > a) & (t < b)
    tt = np.concatenate([[a], t[m], [b]])
    yy = np.concatenate([[np.interp(a, t, y)], y[m], [np.interp(b, t, y)]])
    return np.trapezoid(yy, tt)


def time_above(t, v, level, a, b):
    """Time within [a, b] that v spends above level (linear between points)."""
    m = (t > a) & (t < b)
    tt = np.concatenate([[a], t[m], [b]])
    vv = np.concatenate([[np.interp(a, t, v)], v[m], [np.interp(b, t, v)]]) - level
    total = 0.0
    for k in range(len(tt) - 1):
        v0, v1, dt = vv[k], vv[k + 1], tt[k + 1] - tt[k]
        if v0 >= 0 and v1 >= 0:
            total += dt
        elif v0 >= 0 or v1 >= 0:
            total += dt * (max(v0, v1) / abs(v1 - v0))
    return total


def cycle_charges(t, vref, vdiv, vdn, i_in, vdd, n_cycles, t_ref=T_REF):
    """Per reference cycle: (phi, Q, t_dn). The k-th rising edge of ref opens cycle k; its divided
    edge is the nearest rising edge of div; the window is one t_ref about it."""
    half = 0.5 * vdd
    tr = crossings(t, vref, half)
    td = crossings(t, vdiv, half)
    if len(tr) < n_cycles or len(td) < n_cycles:
        raise CharError(f"{len(tr)} reference and {len(td)} divided edges, {n_cycles} expected")
    out = []
    for k in range(n_cycles):
        r = tr[k]
        d = td[np.argmin(np.abs(td - r))]
        a, b = r - WIN_BEFORE, r + WIN_AFTER
        if a < t[0] or b > t[-1]:
            raise CharError(f"cycle {k}: window {a:.4g}..{b:.4g} s outside the run")
        if not (a < d < b):
            raise CharError(f"cycle {k}: no divided edge inside its window")
        out.append((d - r, _integral(t, i_in, a, b), time_above(t, vdn, half, a, b)))
    return np.array(out)


def table_from_cycles(cyc, schedule_len_each, warm, idn, i_bleed, t_ref=T_REF, programmed=None):
    """Average each phase's cycles (the first of each dropped) into the pump table, sorted by phase.
    programmed: the sources' offsets of every cycle. Where given, each phase is its programmed offset
    plus the mean difference of the measured phases from the programmed ones (the reference and
    divided inputs' paths differ by a constant: their loads), which keeps the crossings'
    interpolation error (picoseconds at the run's time steps) out of the table; a cycle whose measured
    phase departs from that by more than 10 ps stops the run (a mispaired edge).
    Returns (phase_s, q_up_c, q_dn_c, t_dn_s)."""
    body = cyc[warm:]
    if len(body) % schedule_len_each:
        raise CharError("cycle count is not a whole number of phases")
    if programmed is not None:
        prog = np.asarray(programmed, dtype=float)[warm:]
        if prog.shape != body[:, 0].shape:
            raise CharError("programmed phases do not match the cycles")
        dev = body[:, 0] - prog
        off = float(np.mean(dev))
        if np.max(np.abs(dev - off)) > 10e-12:
            raise CharError(f"measured phases depart from the programmed ones by up to "
                            f"{np.max(np.abs(dev - off)) * 1e12:.1f} ps about their mean offset")
        body = body.copy()
        body[:, 0] = prog + off
    groups = body.reshape(-1, schedule_len_each, 3)[:, 1:, :].mean(axis=1)
    phi, q, tdn = groups[:, 0], groups[:, 1], groups[:, 2]
    q_dn = idn * tdn
    q_up = q + q_dn + i_bleed * t_ref
    order = np.argsort(phi)
    if np.any(np.diff(phi[order]) <= 0):
        raise CharError("two phases of the table coincide")
    return phi[order], q_up[order], q_dn[order], tdn[order]


def table_history(schedule, each, warm, cycles):
    """For each phase of the table (sorted by phase, as table_from_cycles), the programmed phases of
    the `cycles` cycles before its kept cycle (the last of its `each`), the nearest first, less the
    point's own: h_ij - phi_i, what the pump's memory saw before the point (model/memory.py, (2)).
    Differences of programmed phases: the inputs' constant path offset cancels."""
    sch = np.asarray(schedule, dtype=float)
    body = sch[warm:]
    if body.size % each or body.size == 0:
        raise CharError("schedule is not a whole number of phases")
    kept = warm + each * np.arange(body.size // each) + each - 1
    hist = np.array([[sch[max(k - j, 0)] - sch[k] for j in range(1, cycles + 1)] for k in kept])
    order = np.argsort(sch[kept])
    return hist[order]


def phase_run(sim, name, code, vctl, v_start, schedule, vdd_from_ref):
    """One run of pump_phase's deck on a phase schedule: (run folder, its vectors, each cycle's charges).
    The supply is signoff's SIGNOFF_VDD; without it, the reference's high level where vdd_from_ref, else
    the run fails."""
    folder = sim.run(name, pump_phase_deck(code, vctl, v_start, schedule), outputs=("pump_phase.raw",))
    try:
        v = read_raw(folder / "pump_phase.raw")
    except RawError as e:
        raise CharError(str(e)) from e
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        if not vdd_from_ref:
            raise CharError(f"{name}: SIGNOFF_VDD is not set")
        vdd = float(np.max(v["v(ref)"]))
    cyc = cycle_charges(v["time"], v["v(ref)"], v["v(div)"], v["v(dn)"], v["i(vm)"], vdd, len(schedule))
    return folder, v, cyc


def pump_table(sim, code, vctl, sources=None):
    """The model's Pump at the trimmed code with the pump's out near vctl (see the module's text)."""
    dc, folder_dc = pump_dc(sim, code, vctl)
    iup, idn, i_bleed = dc[code]
    schedule = phase_schedule()
    # net charge of the run about the lock: centre the filter's drift on vctl
    q_run = np.sum(iup * schedule - i_bleed * T_REF)
    c_total = 1.0e-9
    v_start = vctl - 0.5 * q_run / c_total
    folder, v, cyc = phase_run(sim, "pump_phase", code, vctl, v_start, schedule, vdd_from_ref=True)
    phase, q_up, q_dn, t_dn = table_from_cycles(cyc, CYCLES_EACH, WARM_CYCLES, idn, i_bleed,
                                                programmed=schedule)
    # kept for loop_noise: the dn pulse's on-time against phase (the PFD's reset pulse at the lag)
    from model.params import MEMORY_CYCLES
    pump_table.last = {"dc": (iup, idn, i_bleed),
                       "t_dn_at": lambda phi: float(np.interp(phi, phase, t_dn)),
                       "hist_s": table_history(schedule, CYCLES_EACH, WARM_CYCLES, MEMORY_CYCLES)}
    vout = v["v(cpout)"]
    if np.max(np.abs(vout - vctl)) > 0.03:
        raise CharError(f"pump_phase: out strayed {np.max(np.abs(vout - vctl)):.3f} V from {vctl} V")
    codes = np.array(CODES, dtype=float)
    if sources is not None:
        sources["pump.icp_a"] = f"pump_dc ({_deck(folder_dc)})"
        sources["pump.icp_at_codes_a"] = f"pump_dc ({_deck(folder_dc)})"
        sources["pump.i_bleed_a"] = f"pump_dc ({_deck(folder_dc)})"
        sources["pump.phase_s, q_up_c, q_dn_c"] = f"pump_phase ({_deck(folder)}), Idn from pump_dc"
    return Pump(icp_a=iup, codes=codes, icp_at_codes_a=np.array([dc[c][0] for c in CODES]),
                i_bleed_a=i_bleed, phase_s=phase, q_up_c=q_up, q_dn_c=q_dn, t_ready_s=float("nan"))


# ---------------------------------------------------------------------------------------------
# pump_memory: the charge of each cycle on a phase that changes every cycle (model/memory.py)

# The word of the fractional spur's worst line on the drawn pump (12 + 2^-9, typical and slow), from the
# sample where model/rows.py's records start: its lags span 0.42 to 1.98 ns about 1.2 ns, so about the
# locked lag of 0.98 to 1.03 ns (the model's loop on the drawn pump, the loop bench) they reach 0.2 ns,
# the short pulses where the drawn table bends (at 12.1 from sample 64 they spanned only +-0.58 ns).
MEMORY_WORD = 12.0 + 2 ** -9
MEMORY_START = 3000        # the MASH's samples from reset before the first one used (rows.N_SETTLE)
MEMORY_N = 200             # cycles of the MASH's lags
MEMORY_WARM = 4            # cycles at the lag before them (history for the first)
MEMORY_LAG = 1.0e-9        # the lag about which the lags swing: the locked lag, 0.98 to 1.03 ns


def memory_schedule(word=MEMORY_WORD, n=MEMORY_N, lag_s=MEMORY_LAG):
    """Divided-edge offsets of every cycle of the memory run: MEMORY_WARM at the lag, then the MASH's
    own lags at the word (model/memory.py mash_lags), one a cycle."""
    from model.memory import mash_lags
    return np.concatenate([np.full(MEMORY_WARM, lag_s), mash_lags(word, n, lag_s, start=MEMORY_START)])


def measured_phases(cyc, programmed):
    """Each cycle's phase as the programmed offset plus the run's mean measured-less-programmed
    difference (as table_from_cycles); a cycle more than 10 ps off that stops the run."""
    prog = np.asarray(programmed, dtype=float)
    if prog.shape != cyc[:, 0].shape:
        raise CharError("programmed phases do not match the cycles")
    dev = cyc[:, 0] - prog
    off = float(np.mean(dev))
    if np.max(np.abs(dev - off)) > 10e-12:
        raise CharError(f"measured phases depart from the programmed ones by up to "
                        f"{np.max(np.abs(dev - off)) * 1e12:.1f} ps about their mean offset")
    return prog + off


def pump_memory_run(sim, code, vctl, sources=None):
    """The memory run (pump_phase's deck and fixture: PFD and pump through real edges, out held near
    vctl by 1 nF through the meter) on memory_schedule's phases. Returns (phi, Q) of every cycle (s, C),
    the warm cycles included: model/memory.py compares them with the table."""
    schedule = memory_schedule()
    folder, v, cyc = phase_run(sim, "pump_memory", code, vctl, vctl, schedule, vdd_from_ref=False)
    vout = v["v(cpout)"]
    if np.max(np.abs(vout - vctl)) > 0.03:
        raise CharError(f"pump_memory: out strayed {np.max(np.abs(vout - vctl)):.3f} V from {vctl} V")
    if sources is not None:
        sources["pump.memory_c_s"] = (
            f"pump_memory ({_deck(folder)}): {MEMORY_N} cycles of the MASH's lags at word "
            f"{MEMORY_WORD:.7f} from sample {MEMORY_START}, after {MEMORY_WARM} at {MEMORY_LAG * 1e9:.2f} ns; "
            "compared with pump_phase's table (model/memory.py)")
    return measured_phases(cyc, schedule), cyc[:, 1]


def lock_lag(pump, t_ref=T_REF):
    """Phase error where the table's net charge is zero (no mismatch): the locked lag, and the PFD's
    reset pulse there (the dn pulse's on-time, q_dn / Idn with Idn = Icp)."""
    q = pump.q_up_c - pump.q_dn_c - pump.i_bleed_a * t_ref
    k = np.nonzero((q[:-1] < 0) & (q[1:] >= 0))[0]
    if len(k) != 1:
        raise CharError(f"the pump table's net charge crosses zero {len(k)} times upwards")
    k = k[0]
    return float(pump.phase_s[k] - q[k] * (pump.phase_s[k + 1] - pump.phase_s[k]) / (q[k + 1] - q[k]))


# ---------------------------------------------------------------------------------------------
# pump_ready: the pump's ready time as the chip wakes it

T_CQ = 0.3e-9              # the logic's flip-flop clock-to-q (kutani_refside): outputs follow clk_ref's edges
READY_T0 = 5e-9            # first reference edge at the source
READY_EN_EDGE = 10         # cp_en rises after reference edge 10
T_EN = READY_T0 + READY_EN_EDGE * T_REF + T_CQ               # 105.3 ns
T_PFD_REL = T_EN + 0.5 * T_REF   # the PFD released on the next falling edge: the earliest the logic can
READY_PHASES_S = (3e-9, -3e-9)   # fixture U: divided edge 3 ns late (up pulses); D: 3 ns early (dn pulses)
READY_PAIRS = 40           # pairs recorded from the first
READY_SETTLED = 20         # the settled pair charge: the mean of the last 20 pairs
READY_BAND = 0.02          # ready: every pair from then on within 2 % of the settled pair charge
READY_DRIFT = 0.005        # the settled pairs' two halves may differ by 0.5 % of it, or it has not settled
READY_TMAX = 100e-12       # largest time step; Gear at reltol 1e-3: a pair's charge to about 1 fC of 220
READY_OPTIONS = "method=gear"


def ready_first_edge():
    """Index of the reference edge of the PFD's first pair: the first after its release."""
    return int(math.floor((T_PFD_REL - READY_T0) / T_REF)) + 1


def ready_end():
    return READY_T0 + (ready_first_edge() + READY_PAIRS - 1) * T_REF + WIN_AFTER + 1e-9


def pump_ready_deck(code, vctl):
    """The pump as the chip wakes it (kutani_refside R_STBY, R_WAKE, R_WDIV): bias cell on, pre = 0, the
    PFD held clear (up = dn = 0) while cp_en = 0; cp_en rises T_CQ after reference edge READY_EN_EDGE and
    the PFD is released half a cycle later (the earliest release the logic makes, so every pair that the
    chip can see is recorded). Two fixtures, each its own bias cell, PFD and pump with out held at vctl
    by a metering source (vhu, vhd): U's divided edge lags the reference by 3 ns (its pairs are up
    pulses), D's leads by 3 ns (dn pulses). Reference and divided stand-ins come through 50 ohm into a
    kit inverter pair (real edges); each pump's offset latch (bq) is recorded."""
    e1 = ready_first_edge()
    s = (f"* pump_ready: cp_en at {T_EN * 1e9:.2f} ns with the PFD held clear, the PFD released at "
         f"{T_PFD_REL * 1e9:.2f} ns; first pair at reference edge {e1}\n")
    s += f".param vctl={vctl:.6g}\n.option {READY_OPTIONS}\nvdd vdd 0 {{vdd}}\n"
    s += _static("ben", "bias_en", 1) + _static("ps0", "psel0", 1) + _static("ps1", "psel1", 0)
    s += _static("pre", "pre", 0)
    for k, b in enumerate(_bits(code)):
        s += _static(f"t{k}", f"trim{k}", b)
    s += (f"ven cp_en_n 0 pwl(0 {{vdd}} {T_EN - 50e-12:.12g} {{vdd}} {T_EN + 50e-12:.12g} 0)\n"
          "xien cp_en_n 0 0 vdd vdd cp_en sky130_fd_sc_hd__inv_1\n"
          f"vrst pfd_rst_n_n 0 pwl(0 {{vdd}} {T_PFD_REL - 50e-12:.12g} {{vdd}} "
          f"{T_PFD_REL + 50e-12:.12g} 0)\n"
          "xirst pfd_rst_n_n 0 0 vdd vdd pfd_rst_n sky130_fd_sc_hd__inv_1\n")
    s += (f"vrefs refs 0 pulse(0 {{vdd}} {READY_T0 - 25e-12:.12g} 50p 50p 4.95n 10n)\n"
          "rrefs refs refr 50\n")
    for tag, phi in zip(("u", "d"), READY_PHASES_S):
        t_low = READY_T0 + phi - 0.83e-9 - 25e-12          # div low for one VCO/2 period before its edge
        if t_low < 0:
            t_low += T_REF
        s += f"* ---- fixture {tag.upper()}: divided edge {phi * 1e9:+.1f} ns from the reference edge ----\n"
        s += (f"xrf1{tag} refr 0 0 vdd vdd refb{tag} sky130_fd_sc_hd__inv_2\n"
              f"xrf2{tag} refb{tag} 0 0 vdd vdd ref{tag} sky130_fd_sc_hd__inv_4\n"
              f"vdiv{tag} divs{tag} 0 pulse({{vdd}} 0 {t_low:.12g} 50p 50p 0.78n 10n)\n"
              f"rdiv{tag} divs{tag} divr{tag} 50\n"
              f"xdv1{tag} divr{tag} 0 0 vdd vdd divb{tag} sky130_fd_sc_hd__inv_2\n"
              f"xdv2{tag} divb{tag} 0 0 vdd vdd div{tag} sky130_fd_sc_hd__inv_4\n"
              f"cw_ref{tag} ref{tag} 0 {_top_wire('cw_ref'):.4g}\n"
              f"cw_div{tag} div{tag} 0 {_top_wire('cw_div'):.4g}\n")
        s += f"xb{tag} vdd 0 bias_en ib{tag} ibv{tag} psel0 psel1 vpre{tag} bias\n"
        s += (f"xv{tag} ibv{tag} ibv{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 "
              "as=2.9 pd=20.6 ps=20.6   $ the VCO's ib diode\n")
        s += "".join(f"cw_{n}{tag} {n}{tag} 0 {_top_wire('cw_' + n):.4g}\n" for n in ("up", "upb", "dn", "dnb"))
        s += (f"xpfd{tag} vdd 0 pfd_rst_n ref{tag} div{tag} up{tag} upb{tag} dn{tag} dnb{tag} pfd\n"
              f"xc{tag} vdd 0 up{tag} upb{tag} dn{tag} dnb{tag} ib{tag} cp_en pre vpre{tag} "
              f"trim0 trim1 trim2 trim3 trim4 o{tag} tref{tag} cp\n")
        s += f"vh{tag} o{tag} 0 {{vctl}}\n"
    s += (".control\nset num_threads=1\nset filetype=binary\n"
          f"tran 5p {ready_end():.12g} 0 {READY_TMAX:.3g}\n"
          "write pump_ready.raw i(vhu) i(vhd) v(xcu.bq) v(xcd.bq)\n.endc\n")
    return s


def pair_charges(t, i, bq, vdd, edges):
    """(pair charge, bleed current) for the reference edges `edges` (s). A pair's window is
    [edge - WIN_BEFORE, edge + WIN_AFTER]. The bleed (cp.spice's offset current) is released by its latch
    at the first up pulse, by design not before the PFD: its current i_bleed is the settled level of
    the windows' quiet end (the last 1.5 ns, after every pulse), and a pair's charge is the window's
    charge with the bleed's taken out over the part of the window after the latch set (bq above vdd/2):
    the up and dn pulses' charge, which the pump's ready time is about. Where the latch never sets (dn
    pairs whose up pulse is only the PFD's reset, too short for it) no bleed flows and none is taken
    out; the third value says which (pair_charges.latch_set)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    bq = np.asarray(bq, dtype=float)
    if t.size < 3 or t.shape != i.shape or t.shape != bq.shape or not np.all(np.diff(t) > 0):
        raise CharError("ready: record missing, garbled or not in time order")
    edges = np.asarray(edges, dtype=float)
    if edges[0] - WIN_BEFORE < t[0] or edges[-1] + WIN_AFTER > t[-1]:
        raise CharError("ready: the pairs' windows run outside the record")
    on = crossings(t, bq, 0.5 * vdd)
    pair_charges.latch_set = bool(on.size)
    t_set = float(on[0]) if on.size else math.inf
    quiet = np.array([_integral(t, i, e + WIN_AFTER - 1.5e-9, e + WIN_AFTER) / 1.5e-9
                      for e in edges[-READY_SETTLED:]])
    i_bleed = -float(np.mean(quiet))
    q = []
    for e in edges:
        a, b = e - WIN_BEFORE, e + WIN_AFTER
        q.append(_integral(t, i, a, b) + i_bleed * max(0.0, b - max(a, t_set)))
    return np.array(q), i_bleed


def ready_from_pairs(q, edges, t_en=T_EN):
    """Time from t_en to the reference edge of the first pair from which every pair's charge stays within
    READY_BAND of the settled charge (the mean of the last READY_SETTLED pairs): at most the first pair's
    edge less t_en when the first pair already is. A settled charge of no size, or one whose halves differ
    by more than READY_DRIFT, or fewer pairs than the settled span and one, raises."""
    q = np.asarray(q, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if q.shape != edges.shape or q.size < READY_SETTLED + 1 or not np.all(np.isfinite(q)):
        raise CharError("ready: too few pairs, or pairs not finite")
    tail = q[-READY_SETTLED:]
    settled = float(np.mean(tail))
    if not abs(settled) > 1e-18:
        raise CharError("ready: the settled pair charge is zero")
    h = READY_SETTLED // 2
    if abs(np.mean(tail[h:]) - np.mean(tail[:h])) > READY_DRIFT * abs(settled):
        raise CharError(f"ready: pair charge not settled, its mean moves "
                        f"{(np.mean(tail[h:]) - np.mean(tail[:h])) * 1e15:.2f} fC over the last pairs")
    out = np.nonzero(np.abs(q - settled) > READY_BAND * abs(settled))[0]
    k = 0 if out.size == 0 else int(out[-1]) + 1
    if k >= q.size:
        raise CharError("ready: the last pair is outside its band")
    return float(edges[k] - t_en)


def pump_ready(sim, code, vctl, sources=None):
    """The pump's ready time as the chip wakes it (pump_ready_deck): the later of fixtures U and D."""
    folder = sim.run("pump_ready", pump_ready_deck(code, vctl), outputs=("pump_ready.raw",))
    try:
        v = read_raw(folder / "pump_ready.raw")
        vec = {k: v[k] for k in ("time", "i(vhu)", "i(vhd)", "v(xcu.bq)", "v(xcd.bq)")}
    except (RawError, KeyError) as e:
        raise CharError(f"pump_ready: {e}") from e
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise CharError("pump_ready: SIGNOFF_VDD is not set")
    edges = READY_T0 + (ready_first_edge() + np.arange(READY_PAIRS)) * T_REF
    last = {}
    ready = []
    for tag in ("u", "d"):
        q, i_bleed = pair_charges(vec["time"], vec[f"i(vh{tag})"], vec[f"v(xc{tag}.bq)"], vdd, edges)
        r = ready_from_pairs(q, edges)
        settled = float(np.mean(q[-READY_SETTLED:]))
        last[tag] = {"ready_s": r, "first_pair_err": float(q[0] / settled - 1.0),
                     "settled_c": settled, "i_bleed_a": i_bleed, "latch_set": pair_charges.latch_set}
        ready.append(r)
    pump_ready.last = last
    if sources is not None:
        sources["pump.t_ready_s"] = (
            f"pump_ready ({_deck(folder)}): the wake's order (PFD held clear, cp_en, the PFD released "
            f"half a cycle later); pairs within 2 % of settled from {max(ready) * 1e9:.1f} ns after cp_en; "
            "first pair's error U {:+.2%}, D {:+.2%}; offset latch set: U {}, D {}".format(
                last['u']['first_pair_err'], last['d']['first_pair_err'], last['u']['latch_set'],
                last['d']['latch_set']))
    return max(ready)


# ---------------------------------------------------------------------------------------------
# filter elements

def lf_lines(netlist_text):
    """{name: (nodes, model, params)} of the devices of the lf subcircuit in a netlist."""
    m = re.search(r"^\.subckt\s+lf\s+(.*?)^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise CharError("the netlist has no lf subcircuit")
    devs = {}
    for ln in m.group(1).splitlines()[1:]:
        ln = ln.split("$")[0].strip()
        if not ln or ln.startswith("*"):
            continue
        tok = ln.split()
        k = next((i for i, x in enumerate(tok) if x.lower().startswith("sky130_fd_pr__")), None)
        if k is None:
            raise CharError(f"lf: a device that is not a kit device: {ln!r}")
        devs[tok[0].lower()] = (tok[1:k], tok[k], " ".join(tok[k + 1:]))
    for need in ("xr1", "xr3", "xc1", "xc2", "xc3"):
        if need not in devs:
            raise CharError(f"lf has no {need}")
    return devs


def lf_parts_deck(devs, vctl):
    s = f"* lf_parts: each device of lf alone at vctl = {vctl:.4g} V\n"
    for r in ("xr1", "xr3"):
        nodes, model, par = devs[r]
        s += f"{r} {r}a {r}b 0 {model} {par}\nv{r}a {r}a 0 {vctl + 0.05:.6g}\nv{r}b {r}b 0 {vctl - 0.05:.6g}\n"
    for c in ("xc1", "xc2", "xc3"):
        nodes, model, par = devs[c]
        s += f"{c} {c}a 0 {model} {par}\nv{c} {c}a 0 dc {vctl:.6g} ac 1\n"
    s += ".control\nset num_threads=1\nop\n"
    s += "let r1 = 0.1/abs(i(vxr1a))\nlet r3 = 0.1/abs(i(vxr3a))\n"
    s += 'echo "r1 $&r1" > lf_parts.txt\necho "r3 $&r3" >> lf_parts.txt\n'
    s += f"ac lin 1 {F_CAP:.6g} {F_CAP:.6g}\n"
    for c in ("xc1", "xc2", "xc3"):
        s += f"let {c} = abs(imag(i(v{c})))/(2*pi*{F_CAP:.6g})\n"
        s += f'echo "{c[1:]} $&{c}" >> lf_parts.txt\n'
    s += ".endc\n"
    return s


def read_pairs(path, names, positive=True):
    """name value lines -> {name: float}; every name must be there, finite (and positive)."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise CharError(f"cannot read {path}: {e}") from e
    out = {}
    for ln in text.splitlines():
        tok = ln.split()
        if len(tok) == 2:
            try:
                out[tok[0]] = float(tok[1])
            except ValueError:
                raise CharError(f"{path}: not a number: {ln!r}")
    for n in names:
        if n not in out or not math.isfinite(out[n]) or (positive and out[n] <= 0):
            raise CharError(f"{path}: {n} missing, not finite or not positive")
    return out


def vco_load_deck(band, vctl, dv=0.02):
    t_step, t_end = 30e-9, 38e-9
    s = f"* vco_load: the VCO running at band {band}, vctl {vctl:.4g} V, then +{dv * 1e3:.0f} mV\n"
    s += f".param vc={vctl:.6g}\n.option method=trap\nvdd vdd 0 {{vdd}}\n"
    s += _static("en", "vco_en", 1) + _static("ben", "bias_en", 1)
    s += _static("ps0", "psel0", 1) + _static("ps1", "psel1", 0)
    for k in range(4):
        s += _static(f"b{k}", f"b{k}", (band >> k) & 1)
    s += "xbias vdd 0 bias_en ib_cp ib_vco psel0 psel1 vpre bias\n"
    s += ("xcpin ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  "
          "$ the pump's ib diode\n")
    s += (f"vctls vctls 0 pwl(0 {{vc}} {t_step:.9g} {{vc}} {t_step + 0.1e-9:.9g} {{vc+{dv}}})\n"
          "vm vctls vctl 0    $ i(vm): current into the VCO's vctl pin\n")
    s += "xvco vdd 0 vco_en ib_vco vctl b0 b1 b2 b3 outp outn vco\n"
    s += "xbuf vdd 0 vco_en outn clk buf\ncw_tree clk 0 200f\n"
    s += "xdiv2 vdd 0 vco_en outp ck ck2 div2\ncw_ck ck 0 6f\ncw_ck2 ck2 0 6f\n"
    s += "ikick 0 outp pulse(0 5m 50p 10p 10p 80p 1 1)   $ 0.5 pC: starts the tank near its swing\n"
    s += (".control\nset num_threads=1\nset filetype=binary\noption reltol=1e-4\n"
          f"tran 7p {t_end:.9g} 0 7p\nlet vd = v(outp) - v(outn)\nlet vctl = v(vctl)\n"
          "write vco_load.raw vd i(vm) vctl\n.endc\n")
    return s, {"kind": "cap", "raw": "vco_load.raw", "band": band, "vnom": vctl,
               "t_from": 24e-9, "t_to": t_step, "t_step": t_step, "t_end": t_end}


def vco_load(sim, band, vctl):
    import vco_post
    deck, hold = vco_load_deck(band, vctl)
    folder = sim.run("vco_load", deck, outputs=("vco_load.raw",))
    try:
        wave = vco_post.load_wave(str(folder / "vco_load.raw"))
        c = vco_post.step_capacitance(wave, hold, f"vco_load band {band}")
    except vco_post.TableError as e:
        raise CharError(str(e)) from e
    if not 0.05e-12 < c < 5e-12:
        raise CharError(f"vco_load: {c:.3g} F is not a control-node load")
    return c, folder


def filter_elements(sim, band, vctl, sources=None):
    """The model's Filter: elements one by one, c3 with the VCO's load (see the module's text)."""
    devs = lf_lines(Path(sim.netlist).read_text())
    folder = sim.run("lf_parts", lf_parts_deck(devs, vctl), outputs=("lf_parts.txt",))
    v = read_pairs(folder / "lf_parts.txt", ("r1", "r3", "c1", "c2", "c3"))
    c_vco, folder_vco = vco_load(sim, band, vctl)
    if sources is not None:
        sources["filt.r1, r3, c1, c2, c3"] = f"lf_parts ({_deck(folder)}), wires from blocks/top.spice"
        sources["filt.c3 (VCO load)"] = f"vco_load ({_deck(folder_vco)}): {c_vco * 1e12:.3f} pF"
    filt = Filter(r1=v["r1"], c1=v["c1"], c2=v["c2"] + _top_wire("cw_cpout"), r3=v["r3"],
                  c3=v["c3"] + c_vco + _top_wire("cw_vctl"))
    return filt, c_vco


# ---------------------------------------------------------------------------------------------
# loop noise

STATES = {"neither": (0, 0), "up": (1, 0), "dn": (0, 1), "both": (1, 1)}


def pump_noise_deck(code, vctl, up, dn, f_lo, f_hi, latch=False):
    s = f"* pump_noise: output current noise, up = {up}, dn = {dn}, out held at vctl\n"
    s += f".param vctl={vctl:.6g}\nvdd vdd 0 {{vdd}}\n"
    s += _bias_and_pump(code)
    s += _static("up", "up", up) + _static("upb", "upb", 1 - up)
    s += _static("dn", "dn", dn) + _static("dnb", "dnb", 1 - dn)
    s += "vout cpout 0 dc {vctl} ac 1\nhmeas nm 0 vout 1    $ v(nm) = 1 ohm x the current into out\n"
    if latch:
        s += ".nodeset v(xcp.bq)={vdd} v(xcp.bqb)=0    $ the offset's latch set, as in lock\n"
    s += (".control\nset num_threads=1\nset sqrnoise\nset filetype=binary\n"
          "op\nlet iop = i(vout)\necho \"iout $&iop\" > pump_op.txt\n"
          f"noise v(nm) vout dec {NOISE_DEC} {f_lo:.6g} {f_hi:.6g} 1\n"
          "setplot noise1\nwrite pump_noise.raw\n.endc\n")
    return s


def state_current(state, iup, idn, i_off):
    """The current into out expected in a static state, from pump_dc's figures."""
    up, dn = STATES[state]
    return up * iup - dn * idn - i_off


def device_totals(vectors):
    """Names of per-device total noise vectors. ngspice's raw file names a device's total
    onoise.m.PATH (MOS) or onoise_r.PATH (resistor) and its generators by a suffix after a dot or an
    underscore (onoise.m.PATH.id, onoise_r.PATH_thermal): a name that extends another is a generator."""
    names = sorted(n for n in vectors if n.startswith("onoise") and n != "onoise_spectrum")
    totals = []
    for n in names:
        if not any(n.startswith(m + "_") or n.startswith(m + ".") for m in totals):
            totals.append(n)
    return totals


def split_noise(vectors, groups):
    """{group: density} summing device totals whose name holds '.<group>.'; checks the sum of every
    device against onoise_spectrum (device_split)."""
    devs = device_split(vectors)
    out = {}
    for g in groups:
        sel = [v for n, v in devs.items() if f".{g}." in n]
        if not sel:
            raise CharError(f"no device of {g} in the noise file")
        out[g] = np.sum(sel, axis=0)
    return out


# Devices whose noise moves the up source, the down sink and the offset current together: the bias
# cell and the pump's reference chain up to tref (xp0, the trim DAC xdf/xd*/xds*, the diode xn0), which
# both the up source (xn1 -> xp1 -> xpup) and the offset (xbl) mirror. A common change d of that
# reference moves each state's current by d x I(state): over a locked cycle the sum of the state
# currents times their duties is zero, so these add in amplitude with the sign of each state's current
# (.ac transfer from ib or tref to out: -2.92 in up, +0.42 in neither, ratio 6.98 = 74.0 / 10.58 uA,
# schematic, typical). The rest (switches, xpup/xndn's own, xn1/xp1, servo, offset's xbl) add in power.
# The chain's devices are found by their nets, not their names, so that the extraction, which renames
# every device (X0, X1, ...), merges fingers (mult=N m=N) and may swap drain and source, gives the same
# set as the schematic: a kit MOS device of cp with a channel terminal (drain or source) on ib (xp0),
# tref (xdf, xds0..4, xn0) or a DAC branch db0..db4 (xd0..4, xds0..4). The mirrors of ib and tref
# (xpnb, xprn, xs3/4, xb3/4, xn1, xbl) reach those nets through their gates only.
CHAIN_NETS = frozenset(("ib", "tref", "db0", "db1", "db2", "db3", "db4"))
COMMON_CELL = "xbias"      # the bias cell is common as a whole


def cp_mos(text):
    """{instance name (lower case): (drain, gate, source, body)} of the kit MOS devices of the cp
    subcircuit in a netlist's text (schematic or extraction). No cp, a cp instance that is not a kit
    device, or a cp without MOS devices raises CharError."""
    m = re.search(r"^\.subckt\s+cp\s.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise CharError("the netlist has no cp subcircuit")
    lines = []
    for ln in m.group(0).lower().splitlines()[1:-1]:
        ln = ln.split("$")[0].strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+"):
            if not lines:
                raise CharError(f"cp: a continuation line with nothing to continue: {ln!r}")
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    mos = {}
    for ln in lines:
        tok = ln.split()
        if not tok[0].startswith("x"):
            continue
        k = next((i for i, x in enumerate(tok) if x.startswith("sky130_fd_pr__")), None)
        if k is None:
            raise CharError(f"cp: an instance that is not a kit device: {ln!r}")
        if "fet" not in tok[k]:
            continue
        if k != 5:
            raise CharError(f"cp: a MOS device without four terminals: {ln!r}")
        if tok[0] in mos:
            raise CharError(f"cp: device {tok[0]} twice")
        mos[tok[0]] = tuple(tok[1:5])
    if not mos:
        raise CharError("cp has no MOS device")
    return mos


def chain_devices(text):
    """Instance names (lower case) of cp's reference chain up to tref: its kit MOS devices with drain or
    source on a net of CHAIN_NETS (see above). None raises CharError."""
    names = frozenset(n for n, (d, _g, s, _b) in cp_mos(text).items()
                      if d in CHAIN_NETS or s in CHAIN_NETS)
    if not names:
        raise CharError("cp: no device has its channel on " + ", ".join(sorted(CHAIN_NETS)))
    return names


def common_rule(chain):
    """The common devices' noise-vector names: the bias cell's and those of xcp's chain (instance names)."""
    if not chain:
        raise CharError("no device of the pump's reference chain")
    alt = "|".join(re.escape(n) for n in sorted(chain))
    return re.compile(rf"\.{COMMON_CELL}\.|\.xcp\.({alt})\.")


def check_chain_found(chain, devices):
    """Every chain device must have noise vectors (.xcp.NAME.) among devices, or the netlist read is not
    the one simulated."""
    found = {d.split(".xcp.", 1)[1].split(".", 1)[0] for d in devices if ".xcp." in d}
    missing = sorted(set(chain) - found)
    if missing:
        raise CharError("the noise file has no device " + ", ".join(missing) + " of the pump's chain")


def device_split(vectors):
    """{device total name: density}, checked against onoise_spectrum (as split_noise)."""
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise CharError("noise file has no onoise_spectrum or frequency")
    totals = device_totals(vectors)
    if not totals:
        raise CharError("noise file has no per-device contributions")
    whole = np.sum([vectors[n] for n in totals], axis=0)
    ref = vectors["onoise_spectrum"]
    if np.max(np.abs(whole - ref) / ref) > 0.01:
        raise CharError("device contributions do not add up to onoise_spectrum")
    return {n: vectors[n] for n in totals}


def cycle_noise(per_state, weights, currents, groups, common):
    """Cycle-averaged current noise by group from each state's per-device densities.
    per_state {state: {device: density}}, weights {state: duty}, currents {state: current into out};
    common: a regular expression on device names (common_rule). A common device adds in amplitude:
    |sum_s w_s sign(I_s) sqrt(S_s)|^2; any other in power: sum_s w_s S_s. Devices are independent of
    one another. Returns {group: density}."""
    states = [s for s in per_state if weights.get(s, 0.0) > 0.0]
    if not states:
        raise CharError("no state with a duty for the pump's noise")
    devs = set(per_state[states[0]])
    for s in states[1:]:
        if set(per_state[s]) != devs:
            raise CharError(f"state {s} lists other devices than {states[0]}")
    for s in states:
        if not math.isfinite(currents[s]) or currents[s] == 0.0:
            raise CharError(f"state {s}: current {currents[s]!r} gives no sign")
    out = {}
    for g in groups:
        # summed in the devices' name order: a set's order follows the process's string hashing, and
        # the sum's last bits with it (the pump's noise differed by 4e-16 between two runs of one corner)
        sel = sorted(d for d in devs if f".{g}." in d)
        if not sel:
            raise CharError(f"no device of {g} in the noise file")
        tot = 0.0
        for d in sel:
            if common.search(d):
                amp = sum(weights[s] * math.copysign(1.0, currents[s]) * np.sqrt(per_state[s][d])
                          for s in states)
                tot = tot + amp ** 2
            else:
                tot = tot + sum(weights[s] * per_state[s][d] for s in states)
        out[g] = tot
    return out


def state_weights(lag_s, t_reset_s, t_ref=T_REF):
    """Share of a locked reference cycle in each static state."""
    if not (0 < t_reset_s < t_ref and abs(lag_s) + t_reset_s < t_ref):
        raise CharError(f"lag {lag_s:.3g} s, reset {t_reset_s:.3g} s do not fit a cycle")
    w = {"neither": (t_ref - abs(lag_s) - t_reset_s) / t_ref, "both": t_reset_s / t_ref,
         "up": max(lag_s, 0.0) / t_ref, "dn": max(-lag_s, 0.0) / t_ref}
    return w


def loginterp(f_new, f, y):
    """Log-log interpolation of a positive density onto f_new (inside f's span)."""
    if f_new[0] < f[0] * (1 - 1e-9) or f_new[-1] > f[-1] * (1 + 1e-9):
        raise CharError("grid outside the simulated span")
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(np.maximum(y, 1e-300))))


def lf_noise_deck(vctl, c_vco_f, f_lo, f_hi):
    w = _mim_side_um(c_vco_f)
    s = f"* lf_noise: the filter's own noise at vctl, input open\n.param vctl={vctl:.6g}\n"
    s += "xlf lfin vctl 0 lf\n"
    s += f"cw_cpout lfin 0 {_top_wire('cw_cpout'):.4g}\ncw_vctl vctl 0 {_top_wire('cw_vctl'):.4g}\n"
    s += (f"xcvco vctl 0 sky130_fd_pr__cap_mim_m3_1 w={w:.3f} l={w:.3f}   "
          f"$ the VCO's measured control-node load, {c_vco_f * 1e12:.3f} pF\n")
    s += ("vdc dcv 0 dc {vctl} ac 1\nrdc lfin dcv 1e12 noisy=0   "
          "$ sets the operating point only: noiseless, pole at mHz\n")
    s += (".control\nset num_threads=1\nset sqrnoise\nset filetype=binary\n"
          f"noise v(vctl) vdc dec {NOISE_DEC} {f_lo:.6g} {f_hi:.6g}\n"
          "setplot noise1\nwrite lf_noise.raw\n.endc\n")
    return s


def loop_noise(sim, code, vctl, lag_s, t_reset_s, c_vco_f, f_hz, dc, sources=None):
    """Device-noise estimates on the grid f_hz: (pump_a2_hz, bias_a2_hz, filter_v2_hz).
    dc = (Iup, Idn, offset) from pump_dc at the code: each state's operating point must carry the
    current those give (within 2 % of Iup), or the .noise ran at another state than meant."""
    iup, idn, i_off = dc
    text = Path(sim.netlist).read_text()
    chain = chain_devices(text)
    latch = re.search(r"^\.subckt\s+cp\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    latch = bool(latch and re.search(r"\sbq\s", latch.group(0)))
    f_hz = np.asarray(f_hz, dtype=float)
    f_lo, f_hi = f_hz[0] / 1.2, f_hz[-1] * 1.3   # the decade steps stop short of fstop
    w = state_weights(lag_s, t_reset_s)
    per_state, currents = {}, {}
    folders = []
    for name, (up, dn) in STATES.items():
        if w[name] == 0.0:
            continue
        folder = sim.run(f"pump_noise_{name}", pump_noise_deck(code, vctl, up, dn, f_lo, f_hi, latch),
                         outputs=("pump_noise.raw", "pump_op.txt"))
        folders.append(_deck(folder))
        i_op = read_pairs(folder / "pump_op.txt", ("iout",), positive=False)["iout"]
        want = state_current(name, iup, idn, i_off)
        if abs(i_op - want) > 0.02 * iup:
            raise CharError(f"pump_noise_{name}: the operating point carries {i_op * 1e6:.2f} uA into "
                            f"out, {want * 1e6:.2f} uA expected")
        try:
            vec = read_raw(folder / "pump_noise.raw")
        except RawError as e:
            raise CharError(str(e)) from e
        f = vec["frequency"]
        per_state[name] = {d: loginterp(f_hz, f, y) for d, y in device_split(vec).items()}
        currents[name] = i_op
    for name in per_state:
        check_chain_found(chain, per_state[name])
    parts = cycle_noise(per_state, w, currents, ("xcp", "xbias"), common_rule(chain))
    pump, bias = parts["xcp"], parts["xbias"]
    folder = sim.run("lf_noise", lf_noise_deck(vctl, c_vco_f, f_lo, f_hi), outputs=("lf_noise.raw",))
    try:
        vec = read_raw(folder / "lf_noise.raw")
    except RawError as e:
        raise CharError(str(e)) from e
    filt = loginterp(f_hz, vec["frequency"], vec["onoise_spectrum"])
    if sources is not None:
        sources["noise.pump_a2_hz, bias_a2_hz"] = (
            "device-noise estimate: .noise of the pump at its locked states, common reference devices "
            f"(the bias cell; cp's {len(chain)} devices with drain or source on ib, tref, db0..db4) in "
            "amplitude, the rest in power, weighted " + ", ".join(f"{k} {v:.4f}" for k, v in w.items())
            + " (" + ", ".join(folders) + ")")
        sources["noise.filter_v2_hz"] = f"device-noise estimate: lf_noise ({_deck(folder)})"
    for name, y in (("pump", pump), ("bias", bias), ("filter", filt)):
        if not np.all(np.isfinite(y)) or np.any(y <= 0):
            raise CharError(f"{name} noise is not positive and finite")
    return pump, bias, filt
