"""Bench cdac: the MASH-error cancellation DAC (blocks/cdac.spice) over its codes, trims, out voltages.

A command bench: signoff runs it at each corner with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the cell
cdac listed in [library] cells); benches/sim.py's Sim runs each deck. One deck a trim code (0, 16, 31):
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
    code    q[5:0] and en from piecewise-linear sources through kit inverters, changed 0.4 ns after
            each div edge (the logic's timing); the schedule (schedule()) warms up at q = 0, runs
            the bit weights 1, 2, 4, 8, 16, -32, then 0, then -1, 31, -16, then en = 0 at -32.
Per reference cycle k (from 1 ns before div's rising edge to 9 ns after it) the charge Q_k into out
is the integral of the holding source's current. fit_weights fits, by least squares over the coded
cycles, Q_k / LSB = a + sum_j w_j b_j(q_k) + beta q_(k-1): the six bit weights, the offset a and the
memory beta (a cycle's charge carries a share of the previous cycle's code: the dummy node's and the
common nodes' recovery), with the largest residual printed as a check of that model; the 64 codes'
charges are those of each code held cycle after cycle (static_charges).
A run costs about 1 s of computer time per 0.5 ns simulated for each cell (kit flip-flops at
1.2 GHz), which is why the codes are run as bit weights rather than all 64.
dac_figures fits a straight line to Q against q over the 64 codes:
gain = slope / (Icp T_ck2 / 32), INL and DNL in LSB of the fitted slope, the charge at q = 0 and with
en = 0 in fC and in ideal LSB, and the cell's supply power (mean over the coded cycles). Figures print
as `name = value`; a failed run or a garbled record raises and the bench exits non-zero.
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
Q_DELAY = 0.4e-9             # the code changes this long after div's edge
WIN_BEFORE, WIN_AFTER = 1e-9, 9e-9
XD_READ = 2.6e-9             # xd is read this long after div's edge, before the pulse
WARM = 2                     # cycles at q = 0 before the codes (the first is not used)
# codes run: the bit weights (1, 2, 4, 8, 16 and the sign's -32), 0, and three sums (-1: every bit,
# 31: every positive bit, -16) that, with the varied predecessors, fix the memory term and check the fit
BIT_CODES = (1, 2, 4, 8, 16, -32)
CHECK_CODES = (-1, 31, -16)
MEASURED = BIT_CODES + (0,) + CHECK_CODES


class DacError(Exception):
    """A run or a record that gives no figure."""


def schedule():
    """[(en, q)] one a divided cycle: warm-up at q = 0, the measured codes, en = 0 at -32 (every
    sink unit and the offset switched: the largest charge that en must stop)."""
    return [(1, 0)] * WARM + [(1, q) for q in MEASURED] + [(0, -32)]


def bits(q):
    if not -32 <= q <= 31 or int(q) != q:
        raise DacError(f"code {q} is not -32..31")
    u = int(q) & 0x3F
    return [(u >> k) & 1 for k in range(6)]


def idac(trim):
    return I_UNIT * (16 + trim) / 4.0


def lsb_charge(trim):
    """Ideal charge of one LSB: Icp T_ck2 / 32 (= Idac / 32 x 4 T_ck2)."""
    return I_UNIT * (16 + trim) * T_CK2 / 32.0


def div_edges(n):
    """Rising edges of div at the sources (s)."""
    return T0 + np.arange(n) * T_REF


def _pwl_levels(levels, t_change, tr=50e-12):
    """A source holding the complement of each level from its change time on (kit inverter after)."""
    pts = [f"0 {{vdd*{1 - levels[0]}}}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = t_change[k]
            pts.append(f"{t:.12g} {{vdd*{1 - levels[k - 1]}}} {t + tr:.12g} {{vdd*{1 - levels[k]}}}")
    return "pwl(" + " ".join(pts) + ")"


def deck(trim, sched=None):
    sched = schedule() if sched is None else sched
    n = len(sched)
    edges = div_edges(n)
    t_q = edges + Q_DELAY
    t_end = edges[-1] + T_REF
    s = f"* cdac characterisation, trim {trim}, out at {', '.join(str(v) for v in VOUTS)} V\n"
    s += ".option method=gear\n"   # Gear: the trapezoidal rule rings in a holding source's current

    s += "vdd vdd 0 {vdd}\n"
    # tref: the pump's reference diode (as xn0) fed with Idac through a kit PMOS mirror
    s += f"iref rin 0 {idac(trim):.6g}\n"
    s += ("xmi rin rin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 "
          "ps=4.58   $ mirror input\n")
    s += ("xmo tref rin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 "
          "ps=4.58   $ Idac into the diode\n")
    s += ("xn0 tref tref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 "
          "ps=16.58   $ as the pump's xn0\n")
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
          f"{T_REF:.12g})\n")
    s += "rdv dv_s dv_r 50\n"
    s += "xdv1 dv_r 0 0 vdd vdd dv_n sky130_fd_sc_hd__inv_2\n"
    s += "xdv2 dv_n 0 0 vdd vdd div sky130_fd_sc_hd__inv_2\n"
    s += "cw_div div 0 15f\n"
    # code and enable through kit inverters
    for k in range(6):
        lev = [bits(q)[k] for _, q in sched]
        s += f"vq{k} q{k}_n 0 {_pwl_levels(lev, t_q)}\n"
        s += f"xq{k} q{k}_n 0 0 vdd vdd q{k} sky130_fd_sc_hd__inv_1\n"
    s += f"ven en_n 0 {_pwl_levels([e for e, _ in sched], t_q)}\n"
    s += "xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1\n"
    for j, v in enumerate(VOUTS):
        s += f"vdd{j} vdd{j} 0 {{vdd}}\n"
        s += f"xd{j} vdd{j} 0 tref en q0 q1 q2 q3 q4 q5 div ck2 out{j} cdac\n"
        s += f"cw_out{j} out{j} 0 10f   $ the top level's cw_cpout\n"
        s += f"vo{j} out{j} 0 {v}\n"
    # the dummy node of each cell too (xd_j.xd), for tracing the loop that holds it at out
    saves = " ".join([f"i(vo{j}) i(vdd{j}) v(xd{j}.xd)" for j in range(len(VOUTS))])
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
    """Figures of a DAC from its charge at each code.

    codes   every integer code once (any order); charges the same length (C); q_lsb the ideal LSB (C).
    Returns dict: gain (fitted slope / q_lsb), offset_c (the fit at q = 0), inl_lsb and dnl_lsb (worst
    absolute, in LSB of the fitted slope; INL about the least-squares line, DNL of adjacent codes),
    inl (array, ordered by code), dnl (array), zero_c (the charge measured at code 0).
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
    if slope <= 0:
        raise DacError(f"charge falls with the code (slope {slope:.3g} C): wrong sign")
    inl = (q - (slope * c + icept)) / slope
    dnl = np.diff(q) / slope - 1.0
    return {"gain": slope / q_lsb, "offset_c": icept, "inl": inl, "dnl": dnl,
            "inl_lsb": float(np.max(np.abs(inl))), "dnl_lsb": float(np.max(np.abs(dnl))),
            "zero_c": float(q[c == 0][0])}


def fit_weights(sched, charges, q_lsb):
    """Bit weights and memory from the coded cycles (en = 1, each after the first).

    Model of cycle k:  Q_k / q_lsb = a + sum_j w_j b_j(q_k) + beta q_(k-1)
    (b_j the two's-complement bits of the code, bit 5 of weight -32 ideally; beta the share of the
    previous cycle's code that a cycle's charge carries: the DAC's memory, from the dummy node's and
    the common nodes' recovery). Least squares over the cycles; needs a full rank (8 unknowns).
    Returns dict a, w (6), beta, resid_lsb (largest absolute residual), n (cycles used)."""
    if len(sched) != len(charges):
        raise DacError(f"{len(charges)} cycle charges for {len(sched)} scheduled cycles")
    if not (q_lsb > 0 and np.isfinite(q_lsb)):
        raise DacError(f"ideal LSB {q_lsb!r} is not a positive number")
    rows, y = [], []
    for k in range(1, len(sched)):
        en, q = sched[k]
        if en:
            rows.append([1.0] + bits(q) + [float(sched[k - 1][1] if sched[k - 1][0] else 0)])
            y.append(charges[k] / q_lsb)
    a_m, y = np.array(rows, float), np.array(y, float)
    if not np.all(np.isfinite(y)):
        raise DacError("non-finite charge")
    if len(y) < 9 or np.linalg.matrix_rank(a_m) < 8:
        raise DacError(f"{len(y)} coded cycles do not determine 6 weights, an offset and the memory")
    x = np.linalg.lstsq(a_m, y, rcond=None)[0]
    return {"a": float(x[0]), "w": [float(v) for v in x[1:7]], "beta": float(x[7]),
            "resid_lsb": float(np.max(np.abs(y - a_m @ x))), "n": len(y)}


def static_charges(fit, q_lsb):
    """Charge at each of the 64 codes held cycle after cycle (the previous code the same)."""
    codes = list(range(-32, 32))
    q = [fit["a"] + sum(w for w, b in zip(fit["w"], bits(c)) if b) + fit["beta"] * c for c in codes]
    return codes, np.array(q) * q_lsb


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
            fit = fit_weights(sched, ch, lsb_charge(trim))
            off = off_charges(sched, ch)
            codes, stat = static_charges(fit, lsb_charge(trim))
            fig = dac_figures(codes, stat, lsb_charge(trim))
            i_sup = -vector(v, f"i(vdd{j})")
            a, b = edges[1] - WIN_BEFORE, edges[len(sched) - 1] + WIN_AFTER
            m = (t >= a) & (t <= b)
            p = np.trapezoid(i_sup[m], t[m]) / (t[m][-1] - t[m][0]) * vdd
            fig.update({"trim": trim, "vout": vo, "off_c": float(np.max(np.abs(off))),
                        "fit": fit, "power_w": p, "folder": folder.name})
            if f"v(xd{j}.xd)" in v:
                # the dummy node against out just before each pulse (2.6 ns after div's edge)
                xd = np.interp(edges[1:] + XD_READ, t, vector(v, f"v(xd{j}.xd)"))
                fig["xd_err_v"] = float(np.max(np.abs(xd - vo)))
            res.append(fig)
    except RawError as e:
        raise DacError(str(e)) from e
    return res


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


def report(results, out=sys.stdout):
    """Print the figures: one line a condition, then the corner's worst."""
    for r in results:
        tag = f"t{r['trim']}_v{int(round(r['vout'] * 10)):02d}"
        print(f"gain_{tag} = {r['gain']:.4f}", file=out)
        print(f"inl_lsb_{tag} = {r['inl_lsb']:.3f}", file=out)
        print(f"dnl_lsb_{tag} = {r['dnl_lsb']:.3f}", file=out)
        print(f"zero_fc_{tag} = {r['zero_c'] * 1e15:.3f}", file=out)
        print(f"off_fc_{tag} = {r['off_c'] * 1e15:.4f}", file=out)
        f = r["fit"]
        print(f"memory_{tag} = {f['beta']:.4f}", file=out)
        print(f"fit_resid_lsb_{tag} = {f['resid_lsb']:.3f}", file=out)
        for k, w in enumerate(f["w"]):
            print(f"weight_lsb_{tag}_b{k} = {w:.3f}", file=out)
        print(f"power_uw_{tag} = {r['power_w'] * 1e6:.1f}", file=out)
        if "xd_err_v" in r:
            print(f"xd_err_mv_{tag} = {r['xd_err_v'] * 1e3:.1f}", file=out)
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


def main(argv):
    """char_dac.py [TRIM ...] [--vout V,V,...]: the trims (default 0 16 31) and out voltages (default
    0.5, 0.9, 1.3) to run."""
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
    try:
        trims = tuple(int(a) for a in args) or TRIMS
    except ValueError:
        print(f"char_dac: trims must be integers, not {args}", file=sys.stderr)
        return 1
    try:
        sim = Sim()
        results = []
        for tr in trims:
            results += run_trim(sim, tr)
        report(results)
    except (SimError, DacError, OSError, ValueError) as e:
        print(f"char_dac: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
