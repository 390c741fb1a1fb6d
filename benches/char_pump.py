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
    2. pump_phase: PFD and pump at the trimmed code (Gear, reltol 1e-4: see PHASE_OPTIONS), the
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
pump_ready(sim, code, vctl) -> t_ready_s
    The ready-time fixtures of benches/cpen.sp alone: two pumps, each with its own bias cell, out held
    at vctl by a metering source, up (or dn) held on through kit inverters, cp_en rising at 105 ns;
    the time until both currents stay within 2 % of settled (the rule of benches/cpen_post.py).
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
# Phase errors of the table (s): dense over the locked swing (lag about 1.2 ns, MASH swing about
# +-0.85 ns) and across zero, where the up and dn pulses overlap.
PHASES_S = np.array([-2.0, -1.5, -1.0, -0.6, -0.3, -0.15, -0.05, 0.0, 0.05, 0.15, 0.3, 0.5, 0.75,
                     1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0]) * 1e-9
CYCLES_EACH = 2            # reference cycles at each phase; the first is dropped
WARM_CYCLES = 2            # cycles at the lag before the sweep
T0 = 4e-9                  # first reference edge (source)
WIN_BEFORE, WIN_AFTER = 4e-9, 6e-9   # a cycle's window about its reference edge: one T_REF
CODES = (0, 16, 31)
PLATEAU = 1e-6             # settled staircase plateau (benches/cp.sp: settles within 0.3 us)
READ = 100e-9              # read over the last 100 ns of a plateau
TMAX = 40e-12              # largest time step of pump_phase
# Gear as benches/cp.sp; reltol 1e-4: at the default 1e-3 the table's net charge departs from a
# straight line by up to 0.9 fC in the up-only region (Newton's tolerance, not the pump), which the
# model reads as a nonlinearity: a -33 dBc fractional spur at word 12 + 2^-10 (typical); at 1e-4 the
# departure is under 0.14 fC and the spur -45 dBc (docs/design-notes.md)
PHASE_OPTIONS = "method=gear reltol=1e-4"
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


def pump_table(sim, code, vctl, sources=None):
    """The model's Pump at the trimmed code with the pump's out near vctl (see the module's text)."""
    dc, folder_dc = pump_dc(sim, code, vctl)
    iup, idn, i_bleed = dc[code]
    schedule = phase_schedule()
    # net charge of the run about the lock: centre the filter's drift on vctl
    q_run = np.sum(iup * schedule - i_bleed * T_REF)
    c_total = 1.0e-9
    v_start = vctl - 0.5 * q_run / c_total
    folder = sim.run("pump_phase", pump_phase_deck(code, vctl, v_start, schedule),
                     outputs=("pump_phase.raw",))
    try:
        v = read_raw(folder / "pump_phase.raw")
    except RawError as e:
        raise CharError(str(e)) from e
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        vdd = float(np.max(v["v(ref)"]))
    cyc = cycle_charges(v["time"], v["v(ref)"], v["v(div)"], v["v(dn)"], v["i(vm)"], vdd, len(schedule))
    phase, q_up, q_dn, t_dn = table_from_cycles(cyc, CYCLES_EACH, WARM_CYCLES, idn, i_bleed,
                                                programmed=schedule)
    # kept for loop_noise: the dn pulse's on-time against phase (the PFD's reset pulse at the lag)
    pump_table.last = {"dc": (iup, idn, i_bleed),
                       "t_dn_at": lambda phi: float(np.interp(phi, phase, t_dn))}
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
# pump_ready: time from cp_en to settled currents

T_EN = 105e-9              # cp_en rises (as benches/cpen.sp's ten)
T_READY_END = 3.0e-6       # the run: 2.9 us after the release, settled values from its last 100 ns


def pump_ready_deck(code, vctl):
    """benches/cpen.sp's ready-time fixtures alone (its held pumps of the enable release, without
    the PFD-and-filter fixtures that take most of that bench's time): two pumps, each with its own
    bias cell, out held at vctl by a metering source, one with up held on (it delivers Iup - Ibleed),
    one with dn held on (-Idn); cp_en rises at T_EN through a kit inverter, the bias cells on."""
    s = f"* pump_ready: held pumps released by cp_en at {T_EN * 1e9:.0f} ns\n"
    s += f".param vctl={vctl:.6g}\nvdd vdd 0 {{vdd}}\n"
    s += _static("ben", "bias_en", 1) + _static("ps0", "psel0", 1) + _static("ps1", "psel1", 0)
    for k, b in enumerate(_bits(code)):
        s += _static(f"t{k}", f"trim{k}", b)
    s += _static("on", "on", 1) + _static("off", "off", 0)
    s += (f"ven cp_en_n 0 pwl(0 {{vdd}} {T_EN:.9g} {{vdd}} {T_EN + 100e-12:.9g} 0)\n"
          "xien cp_en_n 0 0 vdd vdd cp_en sky130_fd_sc_hd__inv_1\n")
    for tag, up, upb, dn, dnb in (("u", "on", "off", "off", "on"), ("d", "off", "on", "on", "off")):
        s += f"xb{tag} vdd 0 bias_en ib{tag} ibv{tag} psel0 psel1 vpre{tag} bias\n"
        s += (f"xv{tag} ibv{tag} ibv{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 "
              "as=2.9 pd=20.6 ps=20.6   $ the VCO's ib diode\n")
        s += (f"xc{tag} vdd 0 {up} {upb} {dn} {dnb} ib{tag} cp_en off vpre{tag} "
              f"trim0 trim1 trim2 trim3 trim4 o{tag} tref{tag} cp\n")
        s += f"vh{tag} o{tag} 0 {{vctl}}\n"
    s += ".option method=gear reltol=1e-4\n"
    s += (".control\nset num_threads=1\nset filetype=binary\n"
          f"tran 100p {T_READY_END:.9g} 0 2n\nwrite pump_ready.raw i(vhu) i(vhd)\n.endc\n")
    return s


READY_BAND = 0.02          # ready: within 2 % of the settled current (benches/cpen_post.py's rule)
READY_TAIL = 100e-9        # the settled current: the mean over the run's last 100 ns
READY_DRIFT = 0.005        # the two halves of that tail may differ by 0.5 % of it, or it has not settled


def ready_time(t, i, t_rel, sign):
    """Time from t_rel until i stays within READY_BAND of its settled value to the end of the run.
    sign: the settled value's sign. A current of the wrong sign or still moving at the end raises."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.size < 3 or t.shape != i.shape or not t[0] < t_rel < t[-1] - READY_TAIL:
        raise CharError("ready: record missing, short or not past the release")
    t_end = t[-1]
    settled = _integral(t, i, t_end - READY_TAIL, t_end) / READY_TAIL
    if settled * sign <= 0:
        raise CharError(f"ready: settled current {settled * 1e6:.3f} uA has the wrong sign")
    first = _integral(t, i, t_end - READY_TAIL, t_end - READY_TAIL / 2) / (READY_TAIL / 2)
    second = _integral(t, i, t_end - READY_TAIL / 2, t_end) / (READY_TAIL / 2)
    if abs(second - first) > READY_DRIFT * abs(settled):
        raise CharError(f"ready: current not settled, its mean moves {(second - first) * 1e6:.3f} uA "
                        f"over the last {READY_TAIL * 1e9:.0f} ns")
    out = np.nonzero((t >= t_rel) & (np.abs(i - settled) > READY_BAND * abs(settled)))[0]
    if out.size == 0:
        return 0.0
    k = out[-1]
    if k + 1 >= t.size:
        raise CharError("ready: the current is outside its band at the end of the run")
    edge = settled + np.sign(i[k] - settled) * READY_BAND * abs(settled)
    frac = (edge - i[k]) / (i[k + 1] - i[k]) if i[k + 1] != i[k] else 1.0
    return float(t[k] + min(max(frac, 0.0), 1.0) * (t[k + 1] - t[k]) - t_rel)


def pump_ready(sim, code, vctl, sources=None):
    """Time from cp_en until Iup and Idn both stay within 2 % of settled."""
    folder = sim.run("pump_ready", pump_ready_deck(code, vctl), outputs=("pump_ready.raw",))
    try:
        v = read_raw(folder / "pump_ready.raw")
        t, iu, idn = v["time"], v["i(vhu)"], v["i(vhd)"]
    except (RawError, KeyError) as e:
        raise CharError(f"pump_ready: {e}") from e
    ready = max(ready_time(t, iu, T_EN, +1), ready_time(t, idn, T_EN, -1))
    if sources is not None:
        sources["pump.t_ready_s"] = (f"pump_ready ({_deck(folder)}): benches/cpen.sp's held pumps, "
                                     "within 2 % of settled as benches/cpen_post.py reads them")
    return ready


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
    device against onoise_spectrum."""
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise CharError("noise file has no onoise_spectrum or frequency")
    totals = device_totals(vectors)
    if not totals:
        raise CharError("noise file has no per-device contributions")
    whole = np.sum([vectors[n] for n in totals], axis=0)
    ref = vectors["onoise_spectrum"]
    if np.max(np.abs(whole - ref) / ref) > 0.01:
        raise CharError("device contributions do not add up to onoise_spectrum")
    out = {}
    for g in groups:
        sel = [vectors[n] for n in totals if f".{g}." in n]
        if not sel:
            raise CharError(f"no device of {g} in the noise file")
        out[g] = np.sum(sel, axis=0)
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
    latch = re.search(r"^\.subckt\s+cp\b.*?^\.ends", Path(sim.netlist).read_text(),
                      re.MULTILINE | re.DOTALL)
    latch = bool(latch and re.search(r"\sbq\s", latch.group(0)))
    f_hz = np.asarray(f_hz, dtype=float)
    f_lo, f_hi = f_hz[0] / 1.2, f_hz[-1] * 1.3   # the decade steps stop short of fstop
    w = state_weights(lag_s, t_reset_s)
    pump = np.zeros_like(f_hz)
    bias = np.zeros_like(f_hz)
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
        parts = split_noise(vec, ("xcp", "xbias"))
        f = vec["frequency"]
        pump += w[name] * loginterp(f_hz, f, parts["xcp"])
        bias += w[name] * loginterp(f_hz, f, parts["xbias"])
    folder = sim.run("lf_noise", lf_noise_deck(vctl, c_vco_f, f_lo, f_hi), outputs=("lf_noise.raw",))
    try:
        vec = read_raw(folder / "lf_noise.raw")
    except RawError as e:
        raise CharError(str(e)) from e
    filt = loginterp(f_hz, vec["frequency"], vec["onoise_spectrum"])
    if sources is not None:
        sources["noise.pump_a2_hz, bias_a2_hz"] = ("device-noise estimate: .noise of the pump at its "
                                                   "locked states, weighted " +
                                                   ", ".join(f"{k} {v:.4f}" for k, v in w.items()) +
                                                   " (" + ", ".join(folders) + ")")
        sources["noise.filter_v2_hz"] = f"device-noise estimate: lf_noise ({_deck(folder)})"
    for name, y in (("pump", pump), ("bias", bias), ("filter", filt)):
        if not np.all(np.isfinite(y)) or np.any(y <= 0):
            raise CharError(f"{name} noise is not positive and finite")
    return pump, bias, filt
