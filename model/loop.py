"""Kutani's loop, edge by edge: PFD interval, pump charge, exact filter update, VCO phase, divider.

Units are SI; phases of the VCO are in VCO cycles. Signs as model/params.py: phi = t_div - t_ref,
positive charge raises vctl, vctl up raises the VCO's frequency.

Filter (blocks/lf.spice): C2 from in to ground, R1-C1 from in to ground, R3 from in to vctl, C3 (with
the VCO's load) from vctl to ground. State x = (v_in, v_1, v_ctl), pump current i into in:

    C2 dv_in/dt  = i - (v_in - v_1) / R1 - (v_in - v_ctl) / R3
    C1 dv_1/dt   = (v_in - v_1) / R1
    C3 dv_ctl/dt = (v_in - v_ctl) / R3          i.e.  dx/dt = A x + b i,  b = (1/C2, 0, 0)

A = -C^-1 G is similar to a symmetric matrix: its eigenvalues lam_j are real, one is zero (with the pump
off the charge on the three capacitors stays), and A = V diag(lam) V^-1. In modal coordinates
z = V^-1 x the update over a time tau with a constant current i is exact:

    z_j(t + tau) = exp(lam_j tau) z_j(t) + g_j(tau) (V^-1 b)_j i,   g_j = (exp(lam_j tau) - 1) / lam_j
                                                                     (g_j = tau where lam_j = 0)
and a charge q delivered at t adds (V^-1 b)_j q to z_j.

Pump (params.Pump): a reference cycle's pulse charge against the PFD interval, with the mismatch m,

    Q(phi) = s [(1 + m/2) q_up(phi) - (1 - m/2) q_dn(phi)],   s = Icp(code) / Icp_a (the table's),

plus the pump's memory (model/memory.py, equation 1: the table holds each phase, the MASH changes it
every cycle)

    s sum_{j=1..J} a_j (phi_(k-j) - phi_k),   a = Pump.memory_c_s, over the previous J cycles whose pump ran

is delivered at max(t_ref, t_div), where the PFD's reset ends the pulse (the pulse, under 3 ns, is short
against the filter's fastest time constant R1 || R3 with C2, 24 ns). The offset current -s I_bleed
flows all the time the pump runs, so the net charge of a cycle is Q(phi) - s I_bleed T_ref. Between the
table's points Q is a shape-preserving cubic: a slope step at each point would act as a kink, and a
5 % kink inside the MASH's swing makes a -29 dBc spur (tests/test_model_spur.py).

VCO: d theta / dt = f(v_ctl(t), band) + df, theta in VCO cycles, f from the measured table (monotone
cubic between the measured steps, sampled on a fine grid). Between events theta is integrated through
the filter's continuous response: Simpson's rule on sub-steps of at most T_ref / NSUB, v_ctl taken from
the exact modal solution at each node. The frequency is never frozen for a cycle (a frozen frequency
mixes the MASH's fast error with the ripple into false in-band spurs; known-traps.md).

Cancellation DAC (cdac, beside the pump; see Dac below): a charge dac_a[k] T_ck2 with T_ck2 = 2 / f the
VCO's ck2 period at the divided edge of cycle k, added with the pump's pulse.

Divider: the n-th divided edge is where theta reaches Theta_n = Theta_(n-1) + 2 M_n (the /2 prescaler
and the modulus M_n from the MASH, total ratio 2 x modulus). The PFD pairs reference edge k with divided
edge k; inside a sub-step the crossing time solves the cubic theta(s) = Theta_n by Newton's method (f is
quadratic through its three Simpson nodes).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from numba import njit
from scipy.interpolate import PchipInterpolator

from model.params import CornerParams

NSUB = 8          # sub-steps a reference cycle for the VCO phase's quadrature
VGRID_STEP = 0.5e-3   # V, the VCO table's fine grid
PHASE_GRID_STEP = 2e-12   # s, the pump table's fine grid


# ---------------------------------------------------------------------------------------------------
# Filter
# ---------------------------------------------------------------------------------------------------
@dataclass
class FilterModes:
    """A = V diag(lam) V^-1 of the filter, b the input vector, c picking v_ctl."""
    a: np.ndarray
    b: np.ndarray
    lam: np.ndarray
    v: np.ndarray
    vinv: np.ndarray
    bz: np.ndarray       # V^-1 b
    cz: np.ndarray       # row of V giving v_ctl from z
    c_total: float


def filter_matrix(r1, c1, c2, r3, c3):
    """(A, b) of dx/dt = A x + b i, x = (v_in, v_1, v_ctl)."""
    g1, g3 = 1.0 / r1, 1.0 / r3
    a = np.array([[-(g1 + g3) / c2, g1 / c2, g3 / c2],
                  [g1 / c1, -g1 / c1, 0.0],
                  [g3 / c3, 0.0, -g3 / c3]])
    b = np.array([1.0 / c2, 0.0, 0.0])
    return a, b


def filter_modes(filt) -> FilterModes:
    for name in ("r1", "c1", "c2", "r3", "c3"):
        val = getattr(filt, name)
        if not (isinstance(val, (int, float)) and math.isfinite(val) and val > 0):
            raise ValueError(f"filter element {name} = {val!r} is not a positive number")
    a, b = filter_matrix(filt.r1, filt.c1, filt.c2, filt.r3, filt.c3)
    lam, v = np.linalg.eig(a)
    if np.max(np.abs(lam.imag)) > 0:
        raise ValueError("filter eigenvalues not real")
    lam = lam.real
    v = v.real
    order = np.argsort(lam)
    lam, v = lam[order], v[:, order]
    lam[np.argmax(lam)] = 0.0          # the conserved charge: exactly zero, not -1e-9
    vinv = np.linalg.inv(v)
    return FilterModes(a=a, b=b, lam=lam, v=v, vinv=vinv, bz=vinv @ b, cz=v[2].copy(),
                       c_total=filt.c1 + filt.c2 + filt.c3)


def filter_step(fm: FilterModes, x, tau, i):
    """Exact x(t + tau) from x(t) with a constant current i into the filter's input (no numba)."""
    z = fm.vinv @ np.asarray(x, dtype=float)
    e = np.exp(fm.lam * tau)
    g = np.where(fm.lam == 0.0, tau, (e - 1.0) / np.where(fm.lam == 0.0, 1.0, fm.lam))
    return fm.v @ (e * z + g * fm.bz * i)


# ---------------------------------------------------------------------------------------------------
# VCO and pump tables
# ---------------------------------------------------------------------------------------------------
@dataclass
class VcoCurve:
    """One band's f(vctl) on a fine uniform grid: f = ftab[j] at vctl = v0 + j dv (linear between)."""
    v0: float
    dv: float
    ftab: np.ndarray
    interp: PchipInterpolator

    def f(self, v):
        return self.interp(v)

    def kvco(self, v):
        return self.interp.derivative()(v)


def check_vco_table(p: CornerParams):
    """The whole table: bands, rising vctl, finite positive frequencies rising with vctl in each band."""
    bands = np.asarray(p.vco.bands, dtype=float)
    v = np.asarray(p.vco.vctl, dtype=float)
    f = np.asarray(p.vco.f_hz, dtype=float)
    if bands.ndim != 1 or v.ndim != 1 or f.shape != (bands.size, v.size) or v.size < 3:
        raise ValueError(f"VCO table: f_hz {f.shape} does not match bands {bands.shape} x vctl {v.shape}")
    if not np.all(np.diff(v) > 0):
        raise ValueError("VCO table: vctl must rise")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("VCO table: missing or non-positive frequencies")


def vco_curve(p: CornerParams, band: int) -> VcoCurve:
    bands = np.asarray(p.vco.bands).astype(int)
    rows = np.nonzero(bands == band)[0]
    if rows.size != 1:
        raise ValueError(f"band {band} not in the VCO table (bands {bands.tolist()})")
    v = np.asarray(p.vco.vctl, dtype=float)
    f = np.asarray(p.vco.f_hz, dtype=float)[rows[0]]
    if v.ndim != 1 or f.shape != v.shape or v.size < 3 or not np.all(np.diff(v) > 0):
        raise ValueError("VCO table: vctl must rise and match f_hz's columns")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError(f"VCO table: band {band} has a missing or non-positive frequency")
    pchip = PchipInterpolator(v, f, extrapolate=True)
    n = int(round((v[-1] - v[0]) / VGRID_STEP)) + 1
    grid = np.linspace(v[0], v[-1], n)
    return VcoCurve(v0=float(v[0]), dv=float(grid[1] - grid[0]), ftab=pchip(grid), interp=pchip)


def icp_at_code(p: CornerParams, code) -> float:
    """Pump current at a trim code: the measured points, linear in (16 + code) between and beyond them."""
    codes = np.asarray(p.pump.codes, dtype=float)
    icp = np.asarray(p.pump.icp_at_codes_a, dtype=float)
    if codes.size < 2 or codes.shape != icp.shape or not np.all(np.isfinite(icp)) or np.any(icp <= 0):
        raise ValueError("pump: need at least two measured codes with positive currents")
    slope, icpt = np.polyfit(16.0 + codes, icp, 1)
    return float(slope * (16.0 + code) + icpt)


@dataclass
class PumpCurve:
    """Pulse charge against phi on a fine grid (a shape-preserving cubic through the table's points, linear
    between grid points, the end slopes beyond) and the bleed, both at the code's scale, with the
    mismatch m applied."""
    phase_s: np.ndarray
    q_c: np.ndarray
    i_bleed_a: float
    scale: float

    def q(self, phi):
        return _interp_lin(self.phase_s, self.q_c, np.asarray(phi, dtype=float))

    def slope(self, phi, h=20e-12):
        return float((self.q(phi + h) - self.q(phi - h)) / (2 * h))

    def lock_phase(self, t_ref):
        """phi where the pulse charge equals the bleed's charge over a cycle (the loop's lock point)."""
        target = self.i_bleed_a * t_ref
        lo, hi = -5e-9, 8e-9
        flo, fhi = self.q(lo) - target, self.q(hi) - target
        if not flo < 0 < fhi:
            raise ValueError("pump table: charge does not cross the bleed's charge in -5..8 ns")
        for _ in range(100):
            mid = 0.5 * (lo + hi)
            if self.q(mid) - target < 0:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)


def pump_curve(p: CornerParams, code: int, m: float = 0.0) -> PumpCurve:
    ph = np.asarray(p.pump.phase_s, dtype=float)
    qu = np.asarray(p.pump.q_up_c, dtype=float)
    qd = np.asarray(p.pump.q_dn_c, dtype=float)
    if ph.size < 4 or qu.shape != ph.shape or qd.shape != ph.shape or not np.all(np.diff(ph) > 0):
        raise ValueError("pump table: phase_s must rise and match q_up_c and q_dn_c")
    if not (np.all(np.isfinite(qu)) and np.all(np.isfinite(qd))):
        raise ValueError("pump table: non-finite charge")
    if not (p.pump.icp_a > 0 and p.pump.i_bleed_a >= 0):
        raise ValueError("pump: icp_a must be positive, i_bleed_a not negative")
    s = icp_at_code(p, code) / p.pump.icp_a
    q = s * ((1 + m / 2) * qu - (1 - m / 2) * qd)
    qm = np.asarray(getattr(p.pump, "q_mem_c", np.zeros(0)), dtype=float)
    if qm.size:                      # the memory that the table's runs put into its points (memory.py (2))
        if qm.shape != ph.shape or not np.all(np.isfinite(qm)):
            raise ValueError("pump table: q_mem_c must match phase_s")
        q = q - s * qm
    # shape-preserving cubic between the measured points (no slope step at each point), on a 2 ps grid
    n = int(np.ceil((ph[-1] - ph[0]) / PHASE_GRID_STEP)) + 1
    grid = np.linspace(ph[0], ph[-1], n)
    return PumpCurve(phase_s=grid, q_c=PchipInterpolator(ph, q)(grid), i_bleed_a=s * p.pump.i_bleed_a, scale=s)


def _interp_lin(xp, fp, x):
    y = np.interp(x, xp, fp)
    lo = x < xp[0]
    hi = x > xp[-1]
    y = np.where(lo, fp[0] + (x - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0]), y)
    y = np.where(hi, fp[-1] + (x - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2]), y)
    return y


# ---------------------------------------------------------------------------------------------------
# The MASH-error cancellation DAC (cdac, its own cell beside the pump), from the cell's measured table
# ---------------------------------------------------------------------------------------------------
# Interface (kutani_mash2's q, sent to the cell as two registered 7-bit thermometers):
#   q       two's complement, -32..31, unit 1/32 modulus step: q/32 is the accumulated error of the divided
#           edge that ends the period of modulus 8 + p, within 1/32 step. q > 0: the edge is late and the
#           pump has given extra up charge.
#   charge  ideally Q = -q x Icp x T_ck2 / 32 into the pump's output a reference cycle: the LSB is
#           Icp T_ck2 / 32 (26 fC at Icp = 100 uA, f_vco = 2.4 GHz), T_ck2 = 2 / f_vco the ck2 period.
#   cell    u = q + 32 = 8 m + l: m row segments of 8 units and l column units of Icp / 128 sink from out
#           and a 32-unit mid-scale source sources into it, for DAC_N_CK2 = 4 ck2 periods after the divided
#           edge. Units are mirrored from tref (the pump's trimmed reference), so Q follows the trim, and
#           the pulse is fixed in ck2 periods, so Q follows the VCO's period.
#   enable  dac_en = cp_en: no pulse while the pump is off.
# Model: the cell's own table (benches/char_dac.py code_table at the corner, the calibrated trim and the
# lock voltage): the charge c[u] of each code u = q + 32 after a cycle at q = 0 (the run's cycle charge
# less beta x its predecessor's code: char_dac's table_from_charges), in the cell's LSB Icp T_ck2 / 32
# at the trim and ck2 period of that run, and the cell's memory beta (LSB a code of the previous cycle,
# char_dac's fit_units). In the loop, cycle k's charge is
#     Q_k = (c[q_k + 32] + beta q_(k-1)) x Icp(code) x T_ck2,k / 32,
# T_ck2,k = 2 / f_vco at the divided edge of cycle k: the table in LSB carries the cell's gain, INL, DNL
# and its constant charge (the mid source against the units, a lock-phase shift), and scales with the
# word's trim and the VCO's period as the cell does.
# Noise: the cell's device noise (the noise run, model/rows.py's dac term) is a source apart.
# Seeded mismatch: the measured table is one schematic cell with equal devices; unit mismatch (Pelgrom,
# DAC_SIGMA_UNIT for a unit of W L = 50 um^2) is a seeded sweep on top of it (Dac.with_mismatch,
# benches/sweeps.py), not a row.
DAC_MID = 32                 # units sourced: q = 0 gives no net charge
DAC_UNITS_PER_ICP = 128      # a unit is Icp / 128
DAC_N_CK2 = 4                # pulse length in ck2 periods: 32 units x 4 T_ck2 = Icp T_ck2 (one step)
DAC_CODES = np.arange(-32, 32)   # the table's codes, in order
DAC_SEG = 8                  # units in a row segment; 7 segments and 7 column units
DAC_UNIT_WL_UM2 = 2.5 * 20.0 # the unit mirror device's W L (um^2)
AVT_NFET = 3.356e-3          # V um, sky130_fd_pr__nfet_01v8__vth0_slope
ATOX_NFET = 3.443e-3         # um, relative, sky130_fd_pr__nfet_01v8__toxe_slope
GM_OVER_I = 10.0             # 1/V at the unit's overdrive
DAC_SIGMA_UNIT = math.hypot(GM_OVER_I * AVT_NFET, ATOX_NFET) / math.sqrt(DAC_UNIT_WL_UM2)
DAC_SIGMA_MID = 0.01         # the mid-scale source's relative error


def check_dac_table(charge_lsb):
    """A cell's table: 64 finite charges (codes -32..31, LSB) falling with q (q > 0 sinks)."""
    c = np.asarray(charge_lsb, dtype=float)
    if c.shape != (DAC_CODES.size,):
        raise ValueError(f"DAC table: {c.shape} charges, 64 (codes -32..31) needed")
    if not np.all(np.isfinite(c)):
        raise ValueError("DAC table: non-finite charge")
    slope = np.polyfit(DAC_CODES.astype(float), c, 1)[0]
    if not slope < 0:
        raise ValueError(f"DAC table: charge rises with q (slope {slope:.3g} LSB a code): wrong sign, "
                         "q > 0 must sink")
    return c


@dataclass
class Dac:
    """The cancellation DAC: its charge at codes -32..31 (LSB, Icp T_ck2 / 32) and its memory."""
    charge_lsb: np.ndarray   # 64, codes -32..31 in order
    memory: float = 0.0      # beta: LSB of charge a code of the previous cycle's q (charge_lsb: after q = 0)

    def __post_init__(self):
        self.charge_lsb = check_dac_table(self.charge_lsb)
        if not math.isfinite(float(self.memory)):
            raise ValueError("DAC: non-finite memory")

    @classmethod
    def ideal(cls):
        return cls(charge_lsb=-DAC_CODES.astype(float), memory=0.0)

    @classmethod
    def from_table(cls, codes, charge_c, lsb_c, memory=0.0):
        """From a cell's table (char_dac.code_table: codes, charges in C, the run's LSB in C)."""
        codes = np.asarray(codes)
        charge_c = np.asarray(charge_c, dtype=float)
        if codes.shape != DAC_CODES.shape or charge_c.shape != DAC_CODES.shape:
            raise ValueError(f"DAC table: {codes.shape} codes and {charge_c.shape} charges, 64 needed")
        order = np.argsort(codes)
        if not np.array_equal(codes[order], DAC_CODES):
            raise ValueError("DAC table: codes are not -32..31, each once")
        if not (math.isfinite(lsb_c) and lsb_c > 0):
            raise ValueError(f"DAC table: LSB {lsb_c!r} is not a positive charge")
        return cls(charge_lsb=charge_c[order] / lsb_c, memory=float(memory))

    def with_mismatch(self, rng, sigma_unit=DAC_SIGMA_UNIT, sigma_mid=DAC_SIGMA_MID):
        """This table with a seeded draw of the segmented array's mismatch on top: 7 row segments of 8
        units (relative sigma sigma_unit / sqrt(8) each), 7 column units (sigma_unit) and the 32-unit mid
        source (sigma_mid). Code u = 8 m + l sinks segments 0..m-1 and columns 0..l-1: its net units
        change by 8 sum(e_row[:m]) + sum(e_col[:l]) - 32 e_mid (more sunk: less charge)."""
        e_row = sigma_unit / math.sqrt(DAC_SEG) * rng.standard_normal(7)
        e_col = sigma_unit * rng.standard_normal(7)
        e_mid = sigma_mid * rng.standard_normal()
        u = DAC_CODES + DAC_MID
        m, l = u // DAC_SEG, u % DAC_SEG
        row_c = np.concatenate([[0.0], np.cumsum(DAC_SEG * e_row)])
        col_c = np.concatenate([[0.0], np.cumsum(e_col)])
        extra = row_c[m] + col_c[l] - DAC_MID * e_mid
        return Dac(charge_lsb=self.charge_lsb - extra, memory=self.memory)

    def charges_lsb(self, q):
        """Each cycle's charge (LSB) for the code sequence q (-32..31): c[q_k] + beta q_(k-1); the first
        cycle's predecessor is taken as its own code."""
        q = np.asarray(q)
        if q.ndim != 1 or np.any(q < -32) or np.any(q > 31) or np.any(q != np.round(q)):
            raise ValueError("DAC code outside -32..31")
        qi = q.astype(np.int64)
        prev = np.concatenate([qi[:1], qi[:-1]])
        return self.charge_lsb[qi + DAC_MID] + self.memory * prev

    def current_a(self, q, icp_a):
        """dac_a for Loop.run: the charge over T_ck2 (A): Q = dac_a x T_ck2 = c x Icp T_ck2 / 32.
        Negative for q > 0 (the DAC sinks)."""
        return self.charges_lsb(q) * icp_a / DAC_MID


# ---------------------------------------------------------------------------------------------------
# The inner loop (numba)
# ---------------------------------------------------------------------------------------------------
@njit(cache=True)
def _f_of_v(v, v0, dv, ftab):
    x = (v - v0) / dv
    n = ftab.size
    if x <= 0.0:
        return ftab[0] + x * (ftab[1] - ftab[0])
    if x >= n - 1:
        return ftab[n - 1] + (x - (n - 1)) * (ftab[n - 1] - ftab[n - 2])
    j = int(x)
    w = x - j
    return ftab[j] * (1.0 - w) + ftab[j + 1] * w


@njit(cache=True)
def _q_of_phi(phi, ph, q):
    n = ph.size
    if phi <= ph[0]:
        return q[0] + (phi - ph[0]) * (q[1] - q[0]) / (ph[1] - ph[0])
    if phi >= ph[n - 1]:
        return q[n - 1] + (phi - ph[n - 1]) * (q[n - 1] - q[n - 2]) / (ph[n - 1] - ph[n - 2])
    lo = 0
    hi = n - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ph[mid] <= phi:
            lo = mid
        else:
            hi = mid
    w = (phi - ph[lo]) / (ph[hi] - ph[lo])
    return q[lo] * (1.0 - w) + q[hi] * w


@njit(cache=True)
def _modal_step(z, lam, bz, tau, i, out):
    for j in range(z.size):
        if lam[j] == 0.0:
            g = tau
            e = 1.0
        else:
            e = math.exp(lam[j] * tau)
            g = (e - 1.0) / lam[j]
        out[j] = e * z[j] + g * bz[j] * i


@njit(cache=True)
def _vctl(z, cz):
    s = 0.0
    for j in range(z.size):
        s += cz[j] * z[j]
    return s


@njit(cache=True)
def _advance(t, t_end, z, theta, thr, h, lam, bz, cz, i_dc, v0, dv, ftab, df):
    """Move from t toward t_end in sub-steps of at most h; stop where theta reaches thr.
    Returns (t, theta, hit); z is updated in place."""
    zm = np.empty_like(z)
    z1 = np.empty_like(z)
    while t < t_end:
        tau = min(h, t_end - t)
        if tau <= 0.0:
            break
        f0 = _f_of_v(_vctl(z, cz), v0, dv, ftab) + df
        _modal_step(z, lam, bz, 0.5 * tau, i_dc, zm)
        _modal_step(z, lam, bz, tau, i_dc, z1)
        fm = _f_of_v(_vctl(zm, cz), v0, dv, ftab) + df
        f1 = _f_of_v(_vctl(z1, cz), v0, dv, ftab) + df
        th1 = theta + tau * (f0 + 4.0 * fm + f1) / 6.0
        if th1 >= thr:
            # f(s) = f0 + a s + c s^2 through (0, f0), (tau/2, fm), (tau, f1); theta(s) its integral
            a = (4.0 * fm - 3.0 * f0 - f1) / tau
            c = 2.0 * (f0 + f1 - 2.0 * fm) / (tau * tau)
            s = (thr - theta) / max(f0, 1.0)
            for _ in range(30):
                g = theta + f0 * s + 0.5 * a * s * s + c * s * s * s / 3.0 - thr
                gp = f0 + a * s + c * s * s
                ds = g / gp
                s -= ds
                if abs(ds) < 1e-18:
                    break
            if s < 0.0:
                s = 0.0
            if s > tau:
                s = tau
            _modal_step(z, lam, bz, s, i_dc, z1)
            for j in range(z.size):
                z[j] = z1[j]
            return t + s, thr, True
        for j in range(z.size):
            z[j] = z1[j]
        theta = th1
        t = t + tau
    return t, theta, False


@njit(cache=True)
def _run(z, t, theta, thr, t_refs, mods, pump_on, q_extra, dac_a, lam, bz, cz, ph, q, i_bleed,
         v0, dv, ftab, df_after, t_df, h, mem, hist, hist_on, phi_out, vref_out, thref_out, tdiv_out):
    """Run len(t_refs) reference cycles from the state (z, t, theta, thr).

    thr is the VCO phase of the last divided edge; divided edge k is where theta reaches
    thr + 2 mods[k]. Reference edge k is at t_refs[k]. pump_on[k] = 0 holds the pump (no pulse, no
    bleed) in that cycle; q_extra[k] is charge added to the pump's pulse of cycle k (a cancellation
    DAC's, say). dac_a[k] (A) is the cancellation DAC's net current times its pulse length in ck2
    periods: its charge dac_a[k] x 2 / f, f the VCO's frequency at the end of cycle k (the pulse is a
    fixed number of ck2 periods after the divided edge), joins the pump's pulse. df_after is added to the
    VCO's frequency from t_df on. mem[j] (C/s, already at the code's scale) is the memory coefficient of
    the cycle j + 1 back; hist[j] its phase and hist_on[j] whether its pump ran (updated in place).
    Fills phi_out (t_div - t_ref), vref_out (v_ctl at the reference edge), thref_out (theta there),
    tdiv_out; returns (t, theta, thr)."""
    big = 1e30
    for k in range(t_refs.size):
        tr = t_refs[k]
        thr = thr + 2.0 * mods[k]
        i_dc = -i_bleed if pump_on[k] else 0.0
        seen_r = False
        hit_d = False
        td = 0.0
        while not (seen_r and hit_d):
            # stop at the reference edge, at the frequency step and at the divided edge
            t_stop = big
            if not seen_r:
                t_stop = tr
            if t < t_df and t_df < t_stop:
                t_stop = t_df
            if t_stop == big:
                t_stop = t + 64.0 * h
            df = df_after if t >= t_df else 0.0
            th_target = big if hit_d else thr
            t, theta, hit = _advance(t, t_stop, z, theta, th_target, h, lam, bz, cz, i_dc,
                                     v0, dv, ftab, df)
            if hit:
                hit_d = True
                td = t
            if (not seen_r) and t >= tr:
                seen_r = True
                vref_out[k] = _vctl(z, cz)
                thref_out[k] = theta
        phi = td - tr
        phi_out[k] = phi
        tdiv_out[k] = td
        if pump_on[k]:
            qk = _q_of_phi(phi, ph, q) + q_extra[k]
            for j in range(mem.size):
                if hist_on[j]:
                    qk += mem[j] * (hist[j] - phi)
            if dac_a[k] != 0.0:
                df = df_after if t >= t_df else 0.0
                qk += dac_a[k] * 2.0 / (_f_of_v(_vctl(z, cz), v0, dv, ftab) + df)
            for j in range(z.size):
                z[j] += bz[j] * qk
        for j in range(mem.size - 1, 0, -1):
            hist[j] = hist[j - 1]
            hist_on[j] = hist_on[j - 1]
        if mem.size > 0:
            hist[0] = phi
            hist_on[0] = pump_on[k]
    return t, theta, thr


# ---------------------------------------------------------------------------------------------------
# The loop as an object
# ---------------------------------------------------------------------------------------------------
@dataclass
class Record:
    """Per reference cycle k: t_ref, phi = t_div - t_ref, v_ctl and theta at the reference edge."""
    t_ref: np.ndarray
    phi: np.ndarray
    vctl: np.ndarray
    theta: np.ndarray
    t_div: np.ndarray


class Loop:
    """The edge-by-edge loop at one band, trim code and pump mismatch.

    State: modal filter state z, time t, VCO phase theta (cycles), thr (theta of the last divided edge).
    """

    def __init__(self, p: CornerParams, band: int, code: int, m: float = 0.0, nsub: int = NSUB,
                 memory: bool = True):
        self.p = p
        self.t_ref = 1.0 / p.f_ref
        self.fm = filter_modes(p.filt)
        self.vco = vco_curve(p, band)
        self.pump = pump_curve(p, code, m)
        self.h = self.t_ref / nsub
        self.band, self.code, self.m = band, code, m
        self.z = np.zeros(3)
        self.t = 0.0
        self.theta = 0.0
        self.thr = 0.0
        self.df_after = 0.0
        self.t_df = 1e30
        # the pump's memory term (memory False: no term; pump_curve still takes q_mem_c out of the table,
        # so the figures without it are T alone, not the held table), at the code's scale; no history until
        # start_locked or a run
        a = np.asarray(p.pump.memory_c_s, dtype=float)
        if a.ndim != 1 or not np.all(np.isfinite(a)):
            raise ValueError("pump: memory_c_s must be finite coefficients")
        self.mem = (a * self.pump.scale) if memory else np.zeros(a.size)
        self.hist = np.zeros(a.size)
        self.hist_on = np.zeros(a.size, dtype=np.bool_)

    # --- state ---
    @property
    def x(self):
        return self.fm.v @ self.z

    def set_x(self, x):
        self.z = self.fm.vinv @ np.asarray(x, dtype=float)

    def lock_voltage(self, f_target):
        """v_ctl where the band's f(v) equals f_target (the table's range, the end slopes beyond)."""
        grid = self.vco.v0 + self.vco.dv * np.arange(self.vco.ftab.size)
        f = self.vco.ftab
        if not np.all(np.diff(f) > 0):
            raise ValueError("VCO table not rising in vctl")
        if f_target < f[0]:
            return grid[0] + (f_target - f[0]) / ((f[1] - f[0]) / self.vco.dv)
        if f_target > f[-1]:
            return grid[-1] + (f_target - f[-1]) / ((f[-1] - f[-2]) / self.vco.dv)
        return float(np.interp(f_target, f, grid))

    def start_locked(self, word: float, t0: float = 0.0, phi_extra: float = 0.0):
        """State at reference edge time t0 as if locked at `word` with no ripple: every filter node at
        the lock voltage, the last divided edge at t0 - T_ref + phi_lock + phi_extra."""
        f_t = 2.0 * word * self.p.f_ref
        v = self.lock_voltage(f_t)
        self.set_x([v, v, v])
        phi0 = self.pump.lock_phase(self.t_ref) + phi_extra
        self.hist[:] = phi0          # locked: the previous cycles at the same phase
        self.hist_on[:] = True
        self.t = t0
        # the last divided edge was at t0 - T + phi0: theta there is thr = 0
        self.thr = 0.0
        self.theta = (self.t_ref - phi0) * float(self.vco.f(v))
        return v

    def run(self, mods, t_refs=None, pump_on=None, q_extra=None, dac_a=None) -> Record:
        """Run one reference cycle a modulus of mods (reference edges at t_refs, default the next
        whole multiples of T_ref); pump_on[k] = False holds the pump in cycle k; q_extra[k] (C) is
        added to cycle k's pulse charge; dac_a[k] (A, Dac.current_a) is the cancellation DAC's, its
        charge dac_a[k] T_ck2 at the VCO's ck2 period of that cycle."""
        mods = np.ascontiguousarray(mods, dtype=np.float64)
        n = mods.size
        if t_refs is None:
            k0 = int(round(self.t / self.t_ref))
            t_refs = (k0 + np.arange(n)) * self.t_ref
            if t_refs[0] < self.t:
                t_refs = t_refs + self.t_ref
        t_refs = np.ascontiguousarray(t_refs, dtype=np.float64)
        if pump_on is None:
            pump_on = np.ones(n, dtype=np.bool_)
        pump_on = np.ascontiguousarray(pump_on, dtype=np.bool_)
        q_extra = np.zeros(n) if q_extra is None else np.ascontiguousarray(q_extra, dtype=np.float64)
        dac_a = np.zeros(n) if dac_a is None else np.ascontiguousarray(dac_a, dtype=np.float64)
        if t_refs.size != n or pump_on.size != n or q_extra.size != n or dac_a.size != n:
            raise ValueError("t_refs, pump_on, q_extra and dac_a must have one entry a modulus")
        if not np.all(np.isfinite(dac_a)):
            raise ValueError("dac_a: non-finite DAC current")
        phi = np.empty(n)
        vr = np.empty(n)
        th = np.empty(n)
        td = np.empty(n)
        z = np.ascontiguousarray(self.z, dtype=np.float64)
        fm = self.fm
        self.t, self.theta, self.thr = _run(
            z, self.t, self.theta, self.thr, t_refs, mods, pump_on, q_extra, dac_a, fm.lam, fm.bz, fm.cz,
            self.pump.phase_s, self.pump.q_c, self.pump.i_bleed_a,
            self.vco.v0, self.vco.dv, self.vco.ftab, self.df_after, self.t_df, self.h,
            np.ascontiguousarray(self.mem, dtype=np.float64), self.hist, self.hist_on,
            phi, vr, th, td)
        self.z = z
        if not (np.all(np.isfinite(phi)) and np.all(np.isfinite(vr))):
            raise FloatingPointError("loop run diverged")
        return Record(t_ref=t_refs, phi=phi, vctl=vr, theta=th, t_div=td)
