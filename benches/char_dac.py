"""Bench cdac: the MASH-error cancellation DAC (blocks/cdac.spice) over its codes, trims, out voltages.

A command bench: signoff runs it at each corner with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the cell
cdac listed in [library] cells); benches/sim.py's Sim runs each deck. The cell is the model's DAC
(model/loop.py, class Dac): 63 thermometer-coded units of Icp/128 (7 row segments of 8 and 7 column
units) against a 32-unit mid-scale source, a pulse of 4 ck2 periods, q > 0 sinking: the charge a divided cycle is Q = -q x (Icp/128) x 4 x T_ck2
= -q x LSB, LSB = Icp T_ck2 / 32.

Hold check (one DC deck a trim, first): the dummy node xd against out, out swept 0.5 to 1.3 V with en = 0
(every unit and the mid source on xd), in three cells: no test current, and 32 units of test current
into or out of xd (the largest demand a pulse puts on the holding stage, q = -32 or 31). A bench current
source on the cell's internal node xd, a probe of the stage, not part of the IP.
Transient decks (one a trim code, 0, 16, 31):
    tref    a copy of the pump's reference diode (nfet w=8 l=4, two units, as xn0 in blocks/cp.spice)
            fed with Idac = Icp / 4 = 0.78125 uA x (16 + trim) from a kit PMOS mirror (2 um x 2 um
            units, as the pump's trim DAC), the mirror's input a bench current: the pump itself is
            not simulated here.
    cells   three cdac instances sharing tref, clocks and code, each with its out held by its own
            source at 0.5, 0.9 and 1.3 V (the pump's output node as the loop holds it on C1 and C2,
            the top level's wire load cw_cpout beside it) and its own supply source (power).
    clocks  ck2 at 1.2 GHz (2.4 GHz VCO) and div, one rising edge each 12 ck2 periods, low for one,
            rising 0.15 ns after a falling edge of ck2 (the mmd's delay): each from a pulse source
            through 50 ohm and two kit inverters (real edges), div with the top level's cw_div.
    code    the thermometer lines r0..r6 (r_i = m > i) and c0..c6 (c_j = l > j) of u = q + 32 = 8 m + l
            and en from piecewise-linear sources through kit inverters, changed 1.2 ns after each div
            edge (the latest the logic's constraint allows); the schedule (schedule()) warms up at q = 0, runs
            1, 7, 8, 31, -32, 0, -1, -9, 16 (row segments m and column units l in each combination, the row carries 7 -> 8 and
            -1 -> 0, both ends), then en = 0 at -32.
Per reference cycle k (from 1 ns before div's rising edge to 9 ns after it) the charge Q_k into out
is the integral of the holding source's current. fit_units fits, by least squares over the coded
cycles, Q_k / LSB = a + w_row x 8 m_k + w_col x l_k + beta x q_(k-1): the charge of a unit switched on
in a row segment and as a column unit, the offset a and the memory beta (the
share of the previous cycle's code in a cycle's charge: the dummy node's and the common nodes'
recovery), with the largest residual printed as a check of that model (the schematic's units are equal
devices, so a unit's charge differs only by the drive and switches of its segment); the 64 codes' charges are those
of each code held cycle after cycle (static_charges).
The decks integrate by the trapezoidal rule: the trapezoid sum of the holding source's current samples
is then each cycle's charge exactly (the switches' charge spikes are a few samples wide).
code_table (below) is the per-code table for the model: one cell, every code once, in one run.
dac_figures fits a straight line to Q against q over the 64 codes: gain = -slope / LSB (1 for the
model's DAC), INL and DNL in LSB of the fitted slope, the charge at q = 0 and with en = 0 in fC and in
ideal LSB, and the cell's supply power (mean over the coded cycles). Each measured cycle's charge
prints beside the model's -q x LSB. Figures print as `name = value`; a failed run or a garbled record
raises and the bench exits non-zero.
"""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

from rawfile import RawError, read_raw, vector  # noqa: E402

F_CK2 = 1.2e9                # /2 VCO clock at 2.4 GHz
T_CK2 = 1.0 / F_CK2
N_DIV = 12                   # ck2 periods a divided cycle: 100 MHz
T_REF = N_DIV * T_CK2
N_PULSE = 4                  # the cell's pulse, ck2 periods
I_UNIT = 3.125e-6            # Icp = I_UNIT x (16 + trim)
TRIMS = (0, 16, 31)
VOUTS = (0.5, 0.9, 1.3)
T0 = 20e-9                   # first div rising edge at the sources
DIV_DELAY = 0.15e-9          # div rises this long after a falling edge of ck2 (the mmd's delay)
Q_DELAY = 1.2e-9             # the code changes this long after div's edge: the latest the logic promises
WIN_BEFORE, WIN_AFTER = 1e-9, 9e-9
XD_READ = 2.6e-9             # xd is read this long after div's edge, before the pulse
WARM = 2                     # cycles at q = 0 before the codes (the first is not used)
# codes run (offset binary u = q + 32 = 8 m + l): (m, l) = (4, 1) (4, 7) (5, 0) (7, 7) (0, 0) (4, 0)
# (3, 7) (2, 7) (6, 0): the row and column units in unequal numbers, the carries 7 -> 8 (within a row
# to the next row) and -1 -> 0, both ends, and predecessors of both signs for the memory term
MEASURED = (1, 7, 8, 31, -32, 0, -1, -9, 16)
HOLD_OUTS = (0.5, 0.7, 0.9, 1.1, 1.3)  # out, V, in the hold check's sweep
HOLD_UNITS = (0, 32, -32)    # test current into xd, units of Icp/128 (0: as between pulses)


class DacError(Exception):
    """A run or a record that gives no figure."""


def schedule():
    """[(en, q)] one a divided cycle: warm-up at q = 0, the measured codes, en = 0 at -32 (the mid
    source alone would go to out: the largest charge that en must stop)."""
    return [(1, 0)] * WARM + [(1, q) for q in MEASURED] + [(0, -32)]


def bits(q):
    """The cell's 14 thermometer lines of code q: [r0..r6, c0..c6], r_i = (m > i), c_j = (l > j)."""
    m, l = units(q)
    return [int(m > i) for i in range(7)] + [int(l > j) for j in range(7)]


LINES = [f"r{i}" for i in range(7)] + [f"c{j}" for j in range(7)]
PORTS = "tref en " + " ".join(LINES) + " div ck2"


def units(q):
    """(m, l) of code q: u = q + 32 = 8 m + l units sink, m full rows of the thermometer and l units of
    the next row."""
    if not -32 <= q <= 31 or int(q) != q:
        raise DacError(f"code {q} is not -32..31")
    u = int(q) + 32
    return u // 8, u % 8


def idac(trim):
    return I_UNIT * (16 + trim) / 4.0


def _tref_lines(trim):
    """The pump's reference diode (as xn0) fed with Idac through a kit PMOS mirror: the tref line."""
    return (f"iref rin 0 {idac(trim):.6g}\n"
            "xmi rin rin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 "
            "ps=4.58   $ mirror input\n"
            "xmo tref rin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 "
            "ps=4.58   $ Idac into the diode\n"
            "xn0 tref tref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 "
            "ps=16.58   $ as the pump's xn0\n")


def lsb_charge(trim):
    """Ideal charge of one LSB: Icp T_ck2 / 32 (= Icp / 128 x 4 T_ck2); the model's Q = -q x this."""
    return I_UNIT * (16 + trim) * T_CK2 / 32.0


def div_edges(n, t_ref=T_REF):
    """Rising edges of div at the sources (s)."""
    return T0 + np.arange(n) * t_ref


def _pwl_levels(levels, t_change, tr=50e-12):
    """A source holding the complement of each level from its change time on (kit inverter after)."""
    pts = [f"0 {{vdd*{1 - levels[0]}}}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = t_change[k]
            pts.append(f"{t:.12g} {{vdd*{1 - levels[k - 1]}}} {t + tr:.12g} {{vdd*{1 - levels[k]}}}")
    return "pwl(" + " ".join(pts) + ")"


def deck(trim, sched=None, vouts=None, n_div=N_DIV, q_delay=None, t_extra=0.0):
    """One transient deck: a cell an out voltage (vouts, default VOUTS), one divided cycle of n_div ck2
    periods a schedule entry, the code changed q_delay after each div edge (default Q_DELAY)."""
    sched = schedule() if sched is None else sched
    vouts = VOUTS if vouts is None else tuple(vouts)
    q_delay = Q_DELAY if q_delay is None else q_delay
    t_ref = n_div * T_CK2
    n = len(sched)
    edges = div_edges(n, t_ref)
    t_q = edges + q_delay
    t_end = edges[-1] + t_ref + t_extra
    s = f"* cdac characterisation, trim {trim}, out at {', '.join(str(v) for v in vouts)} V\n"
    s += ".option method=trap\n"   # trap: the trapezoid sum of its current samples is the charge exactly
    # trtol 1 (default 7): the truncation error's estimate is taken at face value, so the time step
    # follows the pulse's end edge. At the decks' default the per-code charge at fast carried an
    # integration error at that edge: the table at fast (trim 14, out 0.846 V, schematic) read INL 0.318,
    # DNL 0.186 LSB at trtol 7 and 0.113 / 0.129 at trtol 1 (1.3x the run time); held codes with trtol 1,
    # reltol 1e-4 and a 5 ps ceiling read 0.11 LSB (docs/design-notes.md).
    s += ".option trtol=1\n"

    s += "vdd vdd 0 {vdd}\n"
    # tref: the pump's reference diode (as xn0) fed with Idac through a kit PMOS mirror
    s += _tref_lines(trim)
    s += ("xn1 tl tref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 "
          "ps=16.58   $ the pump's xn1 and xbl on tref: gate load\n")
    s += "vtl tl 0 0.9\n"
    # ck2: falls at each div edge less the mmd's delay; 50 ohm, two kit inverters
    t_fall = T0 - DIV_DELAY
    t_first_rise = t_fall - T_CK2 / 2
    s += (f"vck ck_s 0 pulse(0 {{vdd}} {t_first_rise - 25e-12:.12g} 50p 50p {T_CK2 / 2 - 50e-12:.12g} "
          f"{T_CK2:.12g})\n")
    s += "rck ck_s ck_r 50\n"
    s += "xck1 ck_r 0 0 vdd vdd ck_n sky130_fd_sc_hd__inv_2\n"
    s += "xck2 ck_n 0 0 vdd vdd ck2 sky130_fd_sc_hd__inv_2\n"
    s += "cw_ck2 ck2 0 5f\n"
    # div: low for one ck2 period before each edge
    s += (f"vdv dv_s 0 pulse({{vdd}} 0 {T0 - T_CK2 - 25e-12:.12g} 50p 50p {T_CK2 - 50e-12:.12g} "
          f"{t_ref:.12g})\n")
    s += "rdv dv_s dv_r 50\n"
    s += "xdv1 dv_r 0 0 vdd vdd dv_n sky130_fd_sc_hd__inv_2\n"
    s += "xdv2 dv_n 0 0 vdd vdd div sky130_fd_sc_hd__inv_2\n"
    s += "cw_div div 0 15f\n"
    # code and enable through kit inverters
    for k, name in enumerate(LINES):
        lev = [bits(q)[k] for _, q in sched]
        s += f"v{name} {name}_n 0 {_pwl_levels(lev, t_q)}\n"
        s += f"x{name} {name}_n 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_1\n"
    s += f"ven en_n 0 {_pwl_levels([e for e, _ in sched], t_q)}\n"
    s += "xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1\n"
    for j, v in enumerate(vouts):
        s += f"vdd{j} vdd{j} 0 {{vdd}}\n"
        s += f"xd{j} vdd{j} 0 {PORTS} out{j} cdac\n"
        s += f"cw_out{j} out{j} 0 10f   $ the top level's cw_cpout\n"
        s += f"vo{j} out{j} 0 {v}\n"
    # the dummy node of each cell too (xd_j.xd), for tracing the loop that holds it at out
    saves = " ".join([f"i(vo{j}) i(vdd{j}) v(xd{j}.xd)" for j in range(len(vouts))])
    s += (".control\nset num_threads=1\nset filetype=binary\n"
          f"tran 20p {t_end:.12g}\n"
          f"write cdac.raw v(div) {saves}\n.endc\n")
    return s


# ---------------------------------------------------------------------------------------------
# post-processing

def cycle_charges(t, i, edges, before=WIN_BEFORE, after=WIN_AFTER):
    """Integral of i over [edge - before, edge + after] for each edge (trapezoid on the samples)."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    if t.ndim != 1 or t.shape != i.shape or len(t) < 3 or np.any(np.diff(t) < 0):
        raise DacError("time and current records are not matching monotonic vectors")
    out = []
    for e in edges:
        a, b = e - before, e + after
        if a < t[0] or b > t[-1]:
            raise DacError(f"cycle window {a:.4g}..{b:.4g} s lies outside the record")
        m = (t > a) & (t < b)
        if m.sum() < 3:
            raise DacError(f"fewer than 3 samples in {a:.4g}..{b:.4g} s")
        tt = np.concatenate([[a], t[m], [b]])
        ii = np.concatenate([[np.interp(a, t, i)], i[m], [np.interp(b, t, i)]])
        out.append(np.trapezoid(ii, tt))
    return np.array(out)


def dac_figures(codes, charges, q_lsb):
    """Figures of a DAC from its charge at each code (the model's DAC: Q = -q x q_lsb, falling).

    codes   every integer code once (any order); charges the same length (C); q_lsb the ideal LSB (C).
    Returns dict: gain (-fitted slope / q_lsb), offset_c (the fit at q = 0), inl_lsb and dnl_lsb (worst
    absolute, in LSB of the fitted slope; INL about the least-squares line, DNL of adjacent codes),
    inl (array, ordered by code), dnl (array), zero_c (the charge at code 0).
    A charge that rises with the code (q > 0 sourcing) raises: the wrong sign.
    """
    c = np.asarray(codes, float)
    q = np.asarray(charges, float)
    if c.ndim != 1 or c.shape != q.shape or len(c) < 3:
        raise DacError("codes and charges must be matching vectors of three or more")
    if not np.all(np.isfinite(q)) or not np.all(np.isfinite(c)):
        raise DacError("non-finite code or charge")
    if not (q_lsb > 0 and np.isfinite(q_lsb)):
        raise DacError(f"ideal LSB {q_lsb!r} is not a positive number")
    order = np.argsort(c)
    c, q = c[order], q[order]
    if np.any(np.diff(c) != 1):
        raise DacError("codes must be consecutive integers, each once")
    if 0 not in c:
        raise DacError("code 0 is missing")
    slope, icept = np.polyfit(c, q, 1)
    if slope >= 0:
        raise DacError(f"charge rises with the code (slope {slope:.3g} C): wrong sign, q > 0 must sink")
    inl = (q - (slope * c + icept)) / slope
    dnl = np.diff(q) / slope - 1.0
    return {"gain": -slope / q_lsb, "offset_c": icept, "inl": inl, "dnl": dnl,
            "inl_lsb": float(np.max(np.abs(inl))), "dnl_lsb": float(np.max(np.abs(dnl))),
            "zero_c": float(q[c == 0][0])}


def fit_units(sched, charges, q_lsb):
    """Unit charges and memory from the coded cycles (en = 1, each after the first).

    Model of cycle k:  Q_k / q_lsb = a + w_row x 8 m_k + w_col x l_k + beta x q_(k-1)
    ((m, l) = units(q_k); ideally a = 32, w_row = w_col = -1, beta = 0; beta the share of the previous
    cycle's code that a cycle's charge carries: the DAC's memory). Least squares over the cycles; needs
    a full rank (4 unknowns) and a cycle to spare.
    Returns dict a, w_row, w_col, beta, resid_lsb (largest absolute residual), n (cycles used)."""
    if len(sched) != len(charges):
        raise DacError(f"{len(charges)} cycle charges for {len(sched)} scheduled cycles")
    if not (q_lsb > 0 and np.isfinite(q_lsb)):
        raise DacError(f"ideal LSB {q_lsb!r} is not a positive number")
    rows, y = [], []
    for k in range(1, len(sched)):
        en, q = sched[k]
        if en:
            m, l = units(q)
            rows.append([1.0, 8.0 * m, float(l), float(sched[k - 1][1] if sched[k - 1][0] else 0)])
            y.append(charges[k] / q_lsb)
    a_m, y = np.array(rows, float), np.array(y, float)
    if not np.all(np.isfinite(y)):
        raise DacError("non-finite charge")
    if len(y) < 5 or np.linalg.matrix_rank(a_m) < 4:
        raise DacError(f"{len(y)} coded cycles do not determine two unit charges, an offset and the memory")
    x = np.linalg.lstsq(a_m, y, rcond=None)[0]
    return {"a": float(x[0]), "w_row": float(x[1]), "w_col": float(x[2]), "beta": float(x[3]),
            "resid_lsb": float(np.max(np.abs(y - a_m @ x))), "n": len(y)}


def static_charges(fit, q_lsb):
    """Charge at each of the 64 codes held cycle after cycle (the previous code the same)."""
    codes = list(range(-32, 32))
    q = []
    for c in codes:
        m, l = units(c)
        q.append(fit["a"] + fit["w_row"] * 8 * m + fit["w_col"] * l + fit["beta"] * c)
    return codes, np.array(q) * q_lsb


def coded_charges(sched, charges):
    """[(q, charge)] of the coded cycles after the warm-up, in the schedule's order."""
    if len(sched) != len(charges):
        raise DacError(f"{len(charges)} cycle charges for {len(sched)} scheduled cycles")
    return [(q, float(ch)) for (en, q), ch in list(zip(sched, charges))[WARM:] if en]


def off_charges(sched, charges):
    """Charges of the cycles with en = 0."""
    if len(sched) != len(charges):
        raise DacError(f"{len(charges)} cycle charges for {len(sched)} scheduled cycles")
    off = [ch for (en, _), ch in zip(sched, charges) if not en]
    if not off:
        raise DacError("no cycle with en = 0")
    return np.array(off)


def run_trim(sim, trim):
    folder = sim.run(f"cdac_t{trim}", deck(trim, schedule()), outputs=("cdac.raw",))
    return figures_from_raw(folder, trim, sim_vdd(sim))


def figures_from_raw(folder, trim, vdd):
    """Each out voltage's figures from one trim's run folder (cdac.raw)."""
    sched = schedule()
    folder = Path(folder)
    try:
        v = read_raw(folder / "cdac.raw")
        t = vector(v, "time")
        edges = measured_edges(t, vector(v, "div"), len(sched))
        res = []
        for j, vo in enumerate(VOUTS):
            ch = cycle_charges(t, vector(v, f"i(vo{j})"), edges)
            fit = fit_units(sched, ch, lsb_charge(trim))
            off = off_charges(sched, ch)
            codes, stat = static_charges(fit, lsb_charge(trim))
            fig = dac_figures(codes, stat, lsb_charge(trim))
            i_sup = -vector(v, f"i(vdd{j})")
            a, b = edges[1] - WIN_BEFORE, edges[len(sched) - 1] + WIN_AFTER
            m = (t >= a) & (t <= b)
            p = np.trapezoid(i_sup[m], t[m]) / (t[m][-1] - t[m][0]) * vdd
            fig.update({"trim": trim, "vout": vo, "off_c": float(np.max(np.abs(off))),
                        "fit": fit, "power_w": p, "folder": folder.name,
                        "coded": coded_charges(sched, ch)})
            # the dummy node against out just before each pulse (2.6 ns after div's edge)
            xd = np.interp(edges[1:] + XD_READ, t, vector(v, f"v(xd{j}.xd)"))
            fig["xd_err_v"] = float(np.max(np.abs(xd - vo)))
            res.append(fig)
    except RawError as e:
        raise DacError(str(e)) from e
    return res


# ---------------------------------------------------------------------------------------------
# the per-code table for the model: one run of one cell, every code once

TABLE_NDIV = 12              # ck2 periods a divided cycle: the loop's (moduli 11.7 to 12.3 at 100 MHz)
TABLE_QDELAY = 2.2e-9        # the code changes this long after div's edge at its source: settled at the
                             # cell (one kit inverter on) by 2.45 ns, the latest the logic's SDC allows
                             # (dac_window), just before the pulse (F3)
TABLE_WIN_BEFORE = 1.0e-9    # cycle k's charge: from div edge k - 1 ns to edge k + 1 - 1 ns (about the
                             # reference edge in lock, div lagging it by about 1.2 ns): the code's change
                             # (0 to 2.45 ns after div), its pulse and the dummy node's recovery until the
                             # next cycle's change all fall in one cycle, as the loop's reference cycle takes
                             # them; the windows tile the record, so no charge falls between them
TABLE_WARM = 2               # cycles at q = 0 before the codes (the first is not used)
TABLE_SEED = 5               # the order of the codes: a fixed permutation (numpy default_rng(5))
TABLE_LEAD_MAX = 0.002       # LSB a code: the largest share of the NEXT cycle's code that a cycle's charge
                             # may carry (the cell can't know it: a larger one is a window that takes
                             # the next code's change, the table a cycle out of step)
TABLE_MEMORY_MAX = 0.1       # LSB a code: the largest memory of the previous code (the cell's is under
                             # 0.01; a DAC acting a cycle late reads near -1)


def table_order():
    """The 64 codes, each once, in a fixed pseudo-random order: each code's predecessor is
    uncorrelated with it, and codes of both signs follow predecessors of both signs."""
    return [int(c) - 32 for c in np.random.default_rng(TABLE_SEED).permutation(64)]


def table_schedule():
    """[(en, q)]: warm-up at q = 0, the 64 codes (table_order), then en = 0 at -32."""
    return [(1, 0)] * TABLE_WARM + [(1, q) for q in table_order()] + [(0, -32)]


def fit_lead(sched, charges, q_lsb):
    """The next cycle's code's share in a cycle's charge (LSB a code), by least squares over the coded
    cycles that a coded cycle follows, with the unit model of fit_units beside it:
        Q_k / q_lsb = a + w_row x 8 m_k + w_col x l_k + beta x q_(k-1) + lead x q_(k+1).
    A causal cell gives lead = 0 (within the run's numerical scatter); a window that takes in the next
    code's change of lines books that change's charge a cycle early, and lead is its charge a code."""
    if len(sched) != len(charges):
        raise DacError(f"{len(charges)} cycle charges for {len(sched)} scheduled cycles")
    rows, y = [], []
    for k in range(1, len(sched) - 1):
        en, q = sched[k]
        if en and sched[k + 1][0]:
            m, l = units(q)
            prev = sched[k - 1][1] if sched[k - 1][0] else 0
            rows.append([1.0, 8.0 * m, float(l), float(prev), float(sched[k + 1][1])])
            y.append(charges[k] / q_lsb)
    a_m, y = np.array(rows, float), np.array(y, float)
    if len(y) < 6 or np.linalg.matrix_rank(a_m) < 5 or not np.all(np.isfinite(y)):
        raise DacError(f"{len(y)} coded cycles do not determine the next code's share")
    return float(np.linalg.lstsq(a_m, y, rcond=None)[0][4])


def table_from_charges(sched, charges, q_lsb):
    """The per-code table from one run's cycle charges (C), in the schedule's order.

    The memory beta is fitted over the coded cycles with the unit model of fit_units (a, w_row, w_col,
    beta); each code's charge is its cycle's charge less beta x its predecessor's code: the code's
    charge after a cycle at q = 0, as the model's Dac takes it (c[q_k] + beta q_(k-1)). Every code runs
    once, so beta can't come from the codes alone. Raises DacError where the record is not a causal DAC
    acting in its own cycle: the next code's share (fit_lead) above TABLE_LEAD_MAX, or a memory above
    TABLE_MEMORY_MAX (a charge that follows the previous cycle's code: a cycle late).
    Returns dict codes (-32..31), charge_c (64 charges, C, by code), lsb_c, gain, inl_lsb, dnl_lsb,
    zero_c, memory (beta), lead, off_c (largest |charge| with en = 0), fit (fit_units' dict)."""
    if len(sched) != len(charges):
        raise DacError(f"{len(charges)} cycle charges for {len(sched)} scheduled cycles")
    ch = np.asarray(charges, float)
    if not np.all(np.isfinite(ch)):
        raise DacError("non-finite charge")
    fit = fit_units(sched, ch, q_lsb)
    if abs(fit["beta"]) > TABLE_MEMORY_MAX:
        raise DacError(f"a cycle's charge carries {fit['beta']:+.3f} LSB a code of the previous cycle's "
                       f"code (at most {TABLE_MEMORY_MAX}): the charge acts a cycle late")
    lead = fit_lead(sched, ch, q_lsb)
    if abs(lead) > TABLE_LEAD_MAX:
        raise DacError(f"a cycle's charge carries {lead:+.4f} LSB a code of the NEXT cycle's code (at most "
                       f"{TABLE_LEAD_MAX}): the windows take in the next code's change")
    byq = {}
    for k in range(1, len(sched)):
        en, q = sched[k]
        if not en or k < TABLE_WARM:
            continue
        prev = sched[k - 1][1] if sched[k - 1][0] else 0
        if q in byq:
            raise DacError(f"code {q} runs twice in the table's schedule")
        byq[q] = ch[k] - fit["beta"] * prev * q_lsb
    codes = list(range(-32, 32))
    missing = [c for c in codes if c not in byq]
    if missing:
        raise DacError(f"codes {missing} missing from the table's run")
    q = np.array([byq[c] for c in codes])
    fig = dac_figures(codes, q, q_lsb)
    return {"codes": codes, "charge_c": q, "lsb_c": q_lsb, "gain": fig["gain"],
            "inl_lsb": fig["inl_lsb"], "dnl_lsb": fig["dnl_lsb"], "zero_c": fig["zero_c"],
            "memory": fit["beta"], "lead": lead, "off_c": float(np.max(np.abs(off_charges(sched, ch)))),
            "fit": fit}


def table_deck(trim, vout):
    """One cell, out held at vout, the table's schedule in cycles of TABLE_NDIV ck2 periods, the code
    changed TABLE_QDELAY after each div edge (at the sources); the record runs half a nanosecond past
    the edge after the last cycle."""
    return deck(trim, table_schedule(), vouts=(vout,), n_div=TABLE_NDIV, q_delay=TABLE_QDELAY,
                t_extra=0.5e-9)


def code_table(sim, trim, vout, name):
    """Per-code characterisation of the cell at sim's corner (its header), for the model.

    sim    a benches/sim.py Sim (the corner's header, a netlist holding cdac)
    trim   the pump's trim code 0..31 (Icp = 3.125 uA x (16 + trim), tref from a copy of its diode)
    vout   the out voltage held (V)
    name   the run's folder name under the Sim's workdir
    One transient run of one cell: the 64 codes once each in table_order() after a two-cycle warm-up at
    q = 0, cycles of 12 ck2 periods at 1.2 GHz (10 ns, the loop's), the code changed 2.2 ns after each
    div edge (settled by the SDC's 2.45 ns), then a cycle with en = 0; each cycle's charge from div
    edge - 1 ns to the next edge - 1 ns. Returns table_from_charges' dict (codes, charge_c, lsb_c, gain,
    inl_lsb, dnl_lsb, zero_c, memory, lead, off_c, fit) with wall_s, the run's wall time. Raises
    DacError or SimError when the run fails or its record is garbled."""
    import time
    t0 = time.monotonic()
    folder = Path(sim.run(name, table_deck(trim, vout), outputs=("cdac.raw",)))
    wall = time.monotonic() - t0
    res = table_from_raw(folder, trim)
    res.update({"wall_s": wall, "trim": trim, "vout": vout, "folder": folder.name, "ndiv": TABLE_NDIV,
                "q_delay_s": TABLE_QDELAY, "win_before_s": TABLE_WIN_BEFORE})
    return res


def table_charges(t, i, div, n, t_ref=TABLE_NDIV * T_CK2):
    """Each of n cycles' charge (C) of a table run's record: div's rising edges at the cell (n of them
    and the one after the last cycle), the windows from each edge - TABLE_WIN_BEFORE to the next edge -
    TABLE_WIN_BEFORE."""
    edges = measured_edges(t, div, n + 1)
    if np.any(np.abs(np.diff(edges) - t_ref) > 0.05 * t_ref):
        raise DacError(f"div's edges are not {t_ref * 1e9:.3g} ns apart")
    return np.array([cycle_charges(t, i, [edges[k]], before=TABLE_WIN_BEFORE,
                                   after=edges[k + 1] - edges[k] - TABLE_WIN_BEFORE)[0] for k in range(n)])


def table_from_raw(folder, trim):
    """table_from_charges of a code_table run's folder (cdac.raw)."""
    sched = table_schedule()
    try:
        v = read_raw(Path(folder) / "cdac.raw")
        ch = table_charges(vector(v, "time"), vector(v, "i(vo0)"), vector(v, "div"), len(sched))
    except RawError as e:
        raise DacError(str(e)) from e
    return table_from_charges(sched, ch, lsb_charge(trim))


def report_table(r, out=sys.stdout):
    """Print a table's figures (tag t<trim>_v<vout x 10>)."""
    tag = f"t{r['trim']}_v{int(round(r['vout'] * 10)):02d}"
    print(f"table_gain_{tag} = {r['gain']:.4f}", file=out)
    print(f"table_inl_lsb_{tag} = {r['inl_lsb']:.3f}", file=out)
    print(f"table_dnl_lsb_{tag} = {r['dnl_lsb']:.3f}", file=out)
    print(f"table_zero_fc_{tag} = {r['zero_c'] * 1e15:.3f}", file=out)
    print(f"table_memory_{tag} = {r['memory']:.4f}", file=out)
    print(f"table_lead_{tag} = {r['lead']:.5f}", file=out)
    print(f"table_fit_resid_lsb_{tag} = {r['fit']['resid_lsb']:.3f}", file=out)
    print(f"table_off_fc_{tag} = {r['off_c'] * 1e15:.4f}", file=out)
    print(f"table_row_lsb_{tag} = {r['fit']['w_row']:.4f}", file=out)
    print(f"table_col_lsb_{tag} = {r['fit']['w_col']:.4f}", file=out)
    if "wall_s" in r:
        print(f"table_wall_s_{tag} = {r['wall_s']:.1f}", file=out)


# ---------------------------------------------------------------------------------------------
# hold check: xd against out in DC

def hold_deck(trim):
    """One DC deck: three cells with en = 0 sharing tref and out (swept), test currents into xd."""
    s = f"* cdac hold check, trim {trim}: xd against out with en = 0 and test currents into xd\n"
    s += "vdd vdd 0 {vdd}\n"
    s += _tref_lines(trim)
    s += "ven en 0 0\nvdv div 0 {vdd}\nvck ck2 0 0\n"
    for name in LINES:
        s += f"v{name} {name} 0 0\n"
    s += f"vo out 0 {HOLD_OUTS[0]}\n"
    for j, n in enumerate(HOLD_UNITS):
        s += f"xh{j} vdd 0 {PORTS} out cdac\n"
        s += f"it{j} 0 xh{j}.xd {n * idac(trim) / 32:.6g}   $ {n} units into xd\n"
    step = round(HOLD_OUTS[1] - HOLD_OUTS[0], 6)
    vecs = " ".join(f"v(xh{j}.xd)" for j in range(len(HOLD_UNITS)))
    s += (".control\nset num_threads=1\nset filetype=binary\n"
          f"dc vo {HOLD_OUTS[0]} {HOLD_OUTS[-1] + step / 2:.6g} {step}\n"
          f"write hold.raw v(out) {vecs}\n.endc\n")
    return s


def hold_errors(vout, xds):
    """Worst |xd - out| (V) of each test current, over the sweep. xds: one record a test current."""
    vout = np.asarray(vout, float)
    if vout.ndim != 1 or len(vout) < 2:
        raise DacError("hold check: no out sweep")
    if len(vout) != len(HOLD_OUTS) or not np.allclose(np.sort(vout), HOLD_OUTS, atol=1e-6):
        raise DacError(f"hold check: out swept over {vout.tolist()}, {list(HOLD_OUTS)} expected")
    res = []
    for x in xds:
        x = np.asarray(x, float)
        if x.shape != vout.shape or not np.all(np.isfinite(x)):
            raise DacError("hold check: an xd record does not match the sweep")
        e = np.abs(x - vout)
        k = int(np.argmax(e))
        res.append((float(e[k]), float(vout[k])))
    return res


def run_hold(sim, trim):
    folder = sim.run(f"cdac_hold_t{trim}", hold_deck(trim), outputs=("hold.raw",))
    try:
        v = read_raw(Path(folder) / "hold.raw")
        vo = vector(v, "v(out)")
        errs = hold_errors(vo, [vector(v, f"v(xh{j}.xd)") for j in range(len(HOLD_UNITS))])
    except RawError as e:
        raise DacError(str(e)) from e
    return [{"trim": trim, "units": n, "err_v": e, "at_v": at} for n, (e, at) in zip(HOLD_UNITS, errs)]


def measured_edges(t, div, n):
    """div's rising vdd/2 crossings at the cell (n of them expected)."""
    half = 0.5 * (np.max(div) + np.min(div))
    up = np.nonzero((div[:-1] < half) & (div[1:] >= half))[0]
    ts = t[up] + (half - div[up]) / (div[up + 1] - div[up]) * (t[up + 1] - t[up])
    if len(ts) != n:
        raise DacError(f"{len(ts)} rising edges of div, {n} expected")
    return ts


def sim_vdd(sim):
    """vdd of the corner, read from the header (.param vdd=...)."""
    for line in Path(sim.header).read_text().splitlines():
        s = line.strip().lower()
        if s.startswith(".param") and "vdd=" in s.replace(" ", ""):
            return float(s.replace(" ", "").split("vdd=")[1].split()[0])
    raise DacError(f"no vdd in {sim.header}")


def code_tag(q):
    return f"q{'m' if q < 0 else 'p'}{abs(int(q))}"


def report(results, hold=(), out=sys.stdout):
    """Print the figures: the hold check, one block a condition, then the corner's worst."""
    for h in hold:
        tag = f"t{h['trim']}_i{'m' if h['units'] < 0 else 'p'}{abs(h['units'])}"
        print(f"hold_err_mv_{tag} = {h['err_v'] * 1e3:.2f}", file=out)
    if hold:
        print(f"hold_err_mv = {max(h['err_v'] for h in hold) * 1e3:.2f}", file=out)
        print(f"hold_err_mv_between = {max(h['err_v'] for h in hold if h['units'] == 0) * 1e3:.2f}",
              file=out)
    for r in results:
        tag = f"t{r['trim']}_v{int(round(r['vout'] * 10)):02d}"
        lsb = lsb_charge(r["trim"])
        print(f"gain_{tag} = {r['gain']:.4f}", file=out)
        print(f"inl_lsb_{tag} = {r['inl_lsb']:.3f}", file=out)
        print(f"dnl_lsb_{tag} = {r['dnl_lsb']:.3f}", file=out)
        print(f"zero_fc_{tag} = {r['zero_c'] * 1e15:.3f}", file=out)
        print(f"off_fc_{tag} = {r['off_c'] * 1e15:.4f}", file=out)
        f = r["fit"]
        print(f"memory_{tag} = {f['beta']:.4f}", file=out)
        print(f"fit_resid_lsb_{tag} = {f['resid_lsb']:.3f}", file=out)
        print(f"unit_lsb_{tag}_row = {f['w_row']:.4f}", file=out)
        print(f"unit_lsb_{tag}_col = {f['w_col']:.4f}", file=out)
        for q, ch in r.get("coded", ()):
            print(f"charge_fc_{tag}_{code_tag(q)} = {ch * 1e15:.3f}", file=out)
            print(f"model_fc_{tag}_{code_tag(q)} = {-q * lsb * 1e15:.3f}", file=out)
        print(f"power_uw_{tag} = {r['power_w'] * 1e6:.1f}", file=out)
        if "xd_err_v" in r:
            print(f"xd_err_mv_{tag} = {r['xd_err_v'] * 1e3:.1f}", file=out)
    if not results:
        return
    g = [r["gain"] for r in results]
    print(f"gain_min = {min(g):.4f}", file=out)
    print(f"gain_max = {max(g):.4f}", file=out)
    print(f"inl_lsb = {max(r['inl_lsb'] for r in results):.3f}", file=out)
    print(f"dnl_lsb = {max(r['dnl_lsb'] for r in results):.3f}", file=out)
    zl = [abs(r["zero_c"]) / lsb_charge(r["trim"]) for r in results]
    print(f"zero_lsb = {max(zl):.3f}", file=out)
    print(f"off_fc = {max(r['off_c'] for r in results) * 1e15:.4f}", file=out)
    print(f"memory = {max(abs(r['fit']['beta']) for r in results):.4f}", file=out)
    print(f"fit_resid_lsb = {max(r['fit']['resid_lsb'] for r in results):.3f}", file=out)
    print(f"power_uw = {max(r['power_w'] for r in results) * 1e6:.1f}", file=out)
    xe = [r["xd_err_v"] for r in results if "xd_err_v" in r]
    if xe:
        print(f"xd_err_mv = {max(xe) * 1e3:.1f}", file=out)


def main(argv):
    """char_dac.py [TRIM ...] [--vout V,V,...] [--hold-only | --no-hold | --table]: the trims (default
    0 16 31), out voltages of the transient runs (default 0.5, 0.9, 1.3), and whether to run the DC hold
    check (default: it runs first) or only it; --table runs code_table at each trim (default 16) and out
    voltage instead."""
    global VOUTS
    from sim import Sim, SimError
    args = list(argv[1:])
    if "--vout" in args:
        k = args.index("--vout")
        try:
            VOUTS = tuple(float(v) for v in args[k + 1].split(","))
        except (IndexError, ValueError):
            print("char_dac: --vout takes a comma-separated list of volts", file=sys.stderr)
            return 1
        del args[k:k + 2]
    if "--table" in args:
        args.remove("--table")
        try:
            trims = tuple(int(a) for a in args) or (16,)
            sim = Sim()
            for tr in trims:
                for vo in VOUTS:
                    report_table(code_table(sim, tr, vo, f"cdac_table_t{tr}_v{int(round(vo * 10)):02d}"))
        except (SimError, DacError, OSError, ValueError) as e:
            print(f"char_dac: {e}", file=sys.stderr)
            return 1
        return 0
    hold_only = "--hold-only" in args
    no_hold = "--no-hold" in args
    args = [a for a in args if a not in ("--hold-only", "--no-hold")]
    if hold_only and no_hold:
        print("char_dac: --hold-only and --no-hold exclude each other", file=sys.stderr)
        return 1
    try:
        trims = tuple(int(a) for a in args) or TRIMS
    except ValueError:
        print(f"char_dac: trims must be integers, not {args}", file=sys.stderr)
        return 1
    try:
        sim = Sim()
        hold = []
        if not no_hold:
            for tr in trims:
                hold += run_hold(sim, tr)
        results = []
        if not hold_only:
            for tr in trims:
                results += run_trim(sim, tr)
        report(results, hold)
    except (SimError, DacError, OSError, ValueError) as e:
        print(f"char_dac: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
