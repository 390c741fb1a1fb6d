"""Kutani's analog loop as equations, edge by edge: the plant that the logic's cocotb bench closes its
loops around.

    reference   edges every T_REF = 10 ns (it may be stopped for a fault case)
    PFD         tri-state: a reference edge sets up, a divided edge sets dn, both set clears both (the
                reset delay moves equal up and down charge and is left out); pfd_rst_n = 0 holds both clear
    pump        i_in = Icp (up - dn) - Icp/8 while cp_en = 1 and pre = 0, Icp = 3.125 uA x (16 + trim);
                0 while cp_en = 0 (tri-state); pre = 1 ties the filter's input to the preset
                vpre (0.7 / 0.9 / 1.1 / 0.9 V by psel) through R_PRE (the bias cell's ladder, its mux and
                the pump's pre switch, about 9 kOhm: blocks/bias.spice)
    filter      blocks/lf.spice: states x = (v1 on C1, v2 = the input node on C2, v3 = vctl on C3)
                    C1 v1' = (v2 - v1) / R1
                    C2 v2' = i_in + G_pre (vpre - v2) - (v2 - v1) / R1 - (v2 - v3) / R3
                    C3 v3' = (v2 - v3) / R3
                x' = A x + b u with u = i_in + G_pre vpre constant between edges, solved exactly in the
                modes of A (one eigenvalue is 0 while G_pre = 0: the loop's integrator):
                    z = V^-1 x,   z_i(t) = e^(l_i t) z_i(0) + g_i u phi1(l_i, t)
                    int_0^t z_i = phi1(l_i, t) z_i(0) + g_i u phi2(l_i, t)
                    phi1 = (e^(l t) - 1) / l  (t at l = 0),   phi2 = (phi1 - t) / l  (t^2 / 2 at l = 0)
    VCO         f(band, vctl) from the VCO bench's table (monotone cubic in vctl a band, linear outside
                the table); between edges the phase advances by t x f(mean vctl over the interval), the
                mean from the exact integral above. It runs T_VCO_START after vco_en rises, from phase 0.
    dividers    /2 then the mmd: after div_rst_n rises (T_REL later, the kit flip-flop and the mmd's
                delay), the mmd takes the release on the next falling edge of ck2 (an odd VCO cycle) and
                gives its first divided edge 4 VCO cycles (2 ck2) later; then a divided edge every
                2 (8 + p) VCO cycles, p being the value present at the divided edge that starts the period
                (the MASH changes p right after an edge). div falls DIV_HIGH after it rises.
Faults for the cases: a stop of the reference or of the divided edges over a time span, the VCO's tuning
slope scaled about 0.9 V, bands from one upward moved (a gap), the whole table moved, the divided
clock replaced by a clock a given ratio slower than the reference (a loop that cannot follow), and the
same whenever the loop is closed (pre = 0) while calibration (pre = 1) sees the VCO: a residual that
every recalibration leaves (flap_ratio), so lock comes and goes.
"""
import bisect
import csv
import json
import math
import os

import numpy as np
from scipy.interpolate import PchipInterpolator

T_REF = 10e-9                 # 100 MHz reference
VDD = 1.8
I_UNIT = 3.125e-6             # pump current a trim step: Icp = I_UNIT (16 + trim)
PRESET_V = (0.7, 0.9, 1.1, 0.9)   # psel 0..3: 7/18, 9/18, 11/18, 9/18 of vdd
R_PRE = 9e3                   # preset source: ladder Thevenin 6.4 k, mux and pre switch
C1, R1, C2, R3, C3 = 120e-12, 13.4e3, 4e-12, 10.7e3, 2.1e-12   # blocks/lf.spice, C3 with the VCO's load
T_VCO_START = 15e-9           # vco_en to a steady swing (design notes: start-up 12.4 ns at typical)
T_REL = 0.4e-9                # div_rst_n's flip-flop and inverter (0.3 ns) and the mmd's delay (0.1 ns)
DIV_HIGH = 4e-9               # div's high time (the logic uses its rising edge only)
PS = 1e-12

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


class PlantError(Exception):
    """A table that cannot be read, or a state the plant cannot continue from."""


# ---- the VCO table ------------------------------------------------------------------------------------
def load_vco_table(corner, root=ROOT):
    """(bands, vctl, f_hz[band, vctl]) of the corner's VCO bench.

    Looked for in order: tests/cases/vco_table_CORNER.csv (columns of benches/vco_post.py, lines opening
    with '#' skipped), the VCO table
    inside tests/cases/params_CORNER.json (the model's test parameters), then the bench's own outputs
    under build/. Raises PlantError when none is there or a file is garbled."""
    csv_paths = [os.path.join(root, "tests", "cases", "vco_table_%s.csv" % corner),
                 os.path.join(root, "build", "tables", corner, "spec", "vco", corner, "vco_table.csv"),
                 os.path.join(root, "build", "signoff", "kutani.sim.vco", "spec", "vco", corner,
                              "vco_table.csv")]
    json_path = os.path.join(root, "tests", "cases", "params_%s.json" % corner)
    if os.path.isfile(csv_paths[0]):
        return _read_csv(csv_paths[0])
    if os.path.isfile(json_path):
        return _read_params_json(json_path)
    for p in csv_paths[1:]:
        if os.path.isfile(p):
            return _read_csv(p)
    raise PlantError("no VCO table for corner %r (looked for %s and %s)"
                     % (corner, ", ".join(csv_paths), json_path))


def _read_csv(path):
    rows = {}
    with open(path, newline="") as fh:
        lines = [ln for ln in fh if not ln.lstrip().startswith("#")]   # a generated file's first line
        rd = csv.DictReader(lines)
        need = {"band", "vctl_v", "f_hz"}
        if rd.fieldnames is None or not need <= set(rd.fieldnames):
            raise PlantError("%s: columns %s, need %s" % (path, rd.fieldnames, sorted(need)))
        for n, r in enumerate(rd, 2):
            try:
                b, v, f = int(r["band"]), float(r["vctl_v"]), float(r["f_hz"])
            except (TypeError, ValueError) as e:
                raise PlantError("%s line %d: %s" % (path, n, e)) from None
            rows.setdefault(b, {})[v] = f
    return _as_table(rows, path)


def _read_params_json(path):
    try:
        with open(path) as fh:
            vco = json.load(fh)["vco"]
        bands = [int(b) for b in vco["bands"]]
        vctl = [float(v) for v in vco["vctl"]]
        f = vco["f_hz"]
        rows = {b: {v: float(x) for v, x in zip(vctl, f[i], strict=True)} for i, b in enumerate(bands)}
    except (OSError, KeyError, TypeError, ValueError) as e:
        raise PlantError("%s: no VCO table (%s)" % (path, e)) from None
    return _as_table(rows, path)


def _as_table(rows, path):
    if sorted(rows) != list(range(16)):
        raise PlantError("%s: bands %s, need 0..15" % (path, sorted(rows)))
    vctl = sorted(rows[0])
    if len(vctl) < 3 or any(sorted(rows[b]) != vctl for b in rows):
        raise PlantError("%s: every band needs the same three or more vctl points" % path)
    f = np.array([[rows[b][v] for v in vctl] for b in range(16)])
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f, axis=1) <= 0):
        raise PlantError("%s: frequencies must be finite, positive and rise with vctl" % path)
    return np.arange(16), np.array(vctl), f


class Vco:
    """f(band, vctl): a monotone cubic through the table's points a band, straight lines beyond them.

    scale multiplies the tuning about 0.9 V (f(b, 0.9) + scale (f(b, v) - f(b, 0.9))); gap_from and
    gap_hz move bands gap_from..15 up by gap_hz; shift_hz moves every band."""

    def __init__(self, vctl, f_hz, scale=1.0, gap_from=16, gap_hz=0.0, shift_hz=0.0):
        self.v = np.asarray(vctl, dtype=float)
        self.f0 = np.asarray(f_hz, dtype=float)
        self.scale, self.gap_from, self.gap_hz, self.shift_hz = scale, gap_from, gap_hz, shift_hz
        self._build()

    def _build(self):
        self.pp = []
        for b in range(16):
            f09 = float(PchipInterpolator(self.v, self.f0[b])(0.9))
            fb = f09 + self.scale * (self.f0[b] - f09)
            fb = fb + self.shift_hz + (self.gap_hz if b >= self.gap_from else 0.0)
            p = PchipInterpolator(self.v, fb)
            # piecewise cubic coefficients, highest power first, and the end slopes
            self.pp.append((p.c.T.tolist(), float(p(self.v[0], 1)), float(p(self.v[-1], 1)),
                            fb[0], fb[-1]))
        self.vl = self.v.tolist()

    def set(self, **kw):
        for k, val in kw.items():
            setattr(self, k, val)
        self._build()

    def f(self, band, v):
        c, s0, s1, f_lo, f_hi = self.pp[band]
        vl = self.vl
        if v <= vl[0]:
            return f_lo + s0 * (v - vl[0])
        if v >= vl[-1]:
            return f_hi + s1 * (v - vl[-1])
        i = bisect.bisect_right(vl, v) - 1
        a3, a2, a1, a0 = c[i]
        d = v - vl[i]
        return ((a3 * d + a2) * d + a1) * d + a0

    def chord(self, band, v_lo, v_hi):
        return (self.f(band, v_hi) - self.f(band, v_lo)) / (v_hi - v_lo)


# ---- the loop filter in its modes ----------------------------------------------------------------------
class Filter:
    """Exact response of the third-order filter to a constant input over an interval."""

    def __init__(self):
        self.modes = {}
        for pre in (False, True):
            g = 1.0 / R_PRE if pre else 0.0
            a = np.array([[-1 / (R1 * C1), 1 / (R1 * C1), 0.0],
                          [1 / (R1 * C2), -(1 / R1 + 1 / R3 + g) / C2, 1 / (R3 * C2)],
                          [0.0, 1 / (R3 * C3), -1 / (R3 * C3)]])
            lam, vec = np.linalg.eig(a)
            if np.max(np.abs(lam.imag)) > 0:
                raise PlantError("filter modes not real")
            lam, vec = lam.real, vec.real
            vinv = np.linalg.inv(vec)
            lam = np.where(np.abs(lam) < 1e-3, 0.0, lam)      # the integrator's mode: exactly 0
            g_in = vinv @ np.array([0.0, 1.0 / C2, 0.0])
            self.modes[pre] = (lam.tolist(), vec, vinv, g_in.tolist(), vec[2].tolist())

    @staticmethod
    def _phi(lam, t):
        if lam == 0.0:
            return t, 0.5 * t * t
        e = math.exp(lam * t)
        p1 = (e - 1.0) / lam
        return p1, (p1 - t) / lam

    def advance(self, pre, z, u, t):
        """From modal state z (list), constant input u for time t: (z(t), integral of vctl over t)."""
        lam, _, _, g_in, cv = self.modes[pre]
        zt, iv = [], 0.0
        for i in range(3):
            p1, p2 = self._phi(lam[i], t)
            e = 1.0 + lam[i] * p1                                # e^(l t)
            zt.append(e * z[i] + g_in[i] * u * p1)
            iv += cv[i] * (p1 * z[i] + g_in[i] * u * p2)
        return zt, iv

    def to_modal(self, pre, x):
        return (self.modes[pre][2] @ np.asarray(x)).tolist()

    def to_nodes(self, pre, z):
        return (self.modes[pre][1] @ np.asarray(z)).tolist()


# ---- the plant -----------------------------------------------------------------------------------------
class Controls:
    """The logic's outputs as the plant reads them."""
    __slots__ = ("band", "trim", "p", "cp_en", "pre", "psel", "bias_en", "vco_en", "div_rst_n",
                 "pfd_rst_n", "lock", "cal_fail")

    def __init__(self, **kw):
        for k in self.__slots__:
            setattr(self, k, kw.get(k, 0))


class Plant:
    """State and physics; the cocotb driver (tb/driver.py) calls next_event() and apply_*()."""

    def __init__(self, vco, t0=0.0):
        self.vco = vco
        self.filt = Filter()
        self.t = t0
        self.x = [0.0, 0.0, 0.0]          # node voltages v1, v2, vctl
        self.c = Controls(psel=1, pre=1, trim=16, band=8, p=4)
        self.up = self.dn = False
        # reference
        self.t_ref0 = t0
        self.k_ref = 1                     # index of the next reference rising edge
        self.ref_high = False
        self.ref_stops = []                # [(t0, t1)] no reference edges inside
        # VCO and dividers
        self.vco_on_at = None              # time the VCO reaches its swing (phase 0 there)
        self.phase = 0.0                   # VCO cycles since vco_on_at
        self.div_run = False
        self.rel_at = None                 # time the mmd sees its release
        self.next_target = None            # VCO phase of the next divided edge
        self.div_high = False
        self.div_fall_at = None
        self.div_stops = []                # [(t0, t1)] divided edges suppressed inside
        self.slow_div = None               # (t_from, ratio): div replaced by a clock ratio x T_REF
        self.slow_next = None
        self.flap_ratio = None             # ratio: div is a clock ratio x T_REF whenever pre = 0
        # records
        self.n_div = 0
        self.pairs = []                    # (t_ref, t_div - t_ref) of each PFD pair with both edges
        self.last_ref_edge = None
        self.log = []

    # -- quantities -----------------------------------------------------------------------------------
    @property
    def vctl(self):
        return self.x[2]

    def icp(self):
        return I_UNIT * (16 + self.c.trim)

    def _input(self):
        """(pre mode, u) for the interval from now: the pump's current and the preset's drive."""
        pre = bool(self.c.pre)
        i_in = 0.0
        if self.c.cp_en:
            icp = self.icp()
            i_in = icp * (int(self.up) - int(self.dn))
            if not pre:
                i_in -= icp / 8.0
        u = i_in + (PRESET_V[self.c.psel] / R_PRE if pre else 0.0)
        return pre, u

    def _vco_running(self, t):
        return self.vco_on_at is not None and t >= self.vco_on_at

    # -- physics over an interval with constant inputs ------------------------------------------------
    def _propagate(self, dt):
        """(new node voltages, VCO phase advance) over dt from now, inputs constant."""
        pre, u = self._input()
        z = self.filt.to_modal(pre, self.x)
        zt, iv = self.filt.advance(pre, z, u, dt)
        x = self.filt.to_nodes(pre, zt)
        x = [min(max(v, 0.0), VDD) for v in x]            # the pump and switches stop at the rails
        dphi = 0.0
        if self.vco_on_at is not None:
            t_run = max(0.0, self.t + dt - max(self.t, self.vco_on_at))
            if t_run > 0.0:
                vbar = min(max(iv / dt, 0.0), VDD) if dt > 0 else self.x[2]
                dphi = t_run * self.vco.f(self.c.band, vbar)
        return x, dphi

    def advance_to(self, t):
        dt = t - self.t
        if dt < -1e-15:
            raise PlantError("time runs backwards: %.6e -> %.6e" % (self.t, t))
        if dt > 0:
            self.x, dphi = self._propagate(dt)
            self.phase += dphi
            self.t = t

    def _time_of_phase(self, target, t_limit):
        """Time at which the VCO phase reaches target, if by t_limit (inputs constant); else None.
        Newton's method on the exact phase, the slope being f at the trial time's vctl."""
        if not self._vco_running(t_limit):
            return None
        need = target - self.phase
        if need <= 0.0:
            return self.t
        dph_lim, _ = self._propagate(t_limit - self.t)[1], None
        if dph_lim < need:
            return None
        start = max(self.t, self.vco_on_at)
        t = start + need / self.vco.f(self.c.band, self.x[2])
        for _ in range(30):
            t = min(max(t, start), t_limit)
            x, dph = self._propagate(t - self.t)
            err = dph - need
            if abs(err) < 1e-6:                            # 1e-6 VCO cycles: under a femtosecond
                break
            t -= err / self.vco.f(self.c.band, x[2])
        return t

    # -- events -----------------------------------------------------------------------------------------
    def next_ref_rise(self):
        """Time of the next reference rising edge; edges inside a stop are skipped."""
        t = self.t_ref0 + self.k_ref * T_REF
        while any(a <= t < b for a, b in self.ref_stops):
            self.k_ref += 1
            t = self.t_ref0 + self.k_ref * T_REF
        return t

    def ref_stopped_at(self, t):
        return any(a <= t < b for a, b in self.ref_stops)

    def _clock_ratio(self, t):
        """The ratio of a divided clock that replaces the VCO's at t (a fault), or None."""
        if self.slow_div is not None and t >= self.slow_div[0]:
            return self.slow_div[1]
        if self.flap_ratio is not None and self.div_run and not self.c.pre:
            return self.flap_ratio
        return None

    def next_div_rise(self, t_limit):
        """Time of the next divided rising edge if before t_limit, else None."""
        ratio = self._clock_ratio(self.t)
        if ratio is not None:
            if self.slow_next is None:
                self.slow_next = self.t + ratio * T_REF
            return self.slow_next if self.slow_next <= t_limit else None
        if not self.div_run or not self._vco_running(t_limit):
            return None
        if self.next_target is None:                       # the mmd's release: first ck2 falling edge
            t_rel = max(self.rel_at, self.vco_on_at)
            if t_rel > t_limit:
                return None
            if t_rel > self.t:
                _, dph = self._propagate(t_rel - self.t)
                ph_rel = self.phase + dph
            else:
                ph_rel = self.phase
            self.next_target = 2.0 * math.ceil((ph_rel - 1.0) / 2.0 + 1e-9) + 1.0 + 4.0
        return self._time_of_phase(self.next_target, t_limit)

    def div_suppressed(self, t):
        return any(a <= t < b for a, b in self.div_stops)

    def on_ref_rise(self, t):
        """A reference rising edge at t (the plant is already at t)."""
        self.k_ref += 1
        self.last_ref_edge = t
        if self.c.pfd_rst_n:
            if self.dn:
                self.dn = False
                if self.pending_div is not None:
                    self.pairs.append((t, self.pending_div - t))
                    self.pending_div = None
            else:
                self.up = True
                self.pending_ref = t

    def on_div_rise(self, t, p):
        """A divided rising edge at t; p is the modulus - 8 present at the edge (sets the next period)."""
        self.n_div += 1
        ratio = self._clock_ratio(t)
        if ratio is not None:
            self.slow_next = t + ratio * T_REF
        else:
            self.next_target += 2.0 * (8 + p)
        if self.c.pfd_rst_n:
            if self.up:
                self.up = False
                if self.pending_ref is not None:
                    self.pairs.append((self.pending_ref, t - self.pending_ref))
                    self.pending_ref = None
            else:
                self.dn = True
                self.pending_div = t

    def on_div_suppressed(self, p):
        """A divided edge that the divider's output does not show (a fault): the count goes on."""
        self.next_target += 2.0 * (8 + p)

    pending_ref = None
    pending_div = None

    def apply_controls(self, t, new):
        """The logic's outputs after an edge at t."""
        old = self.c
        if new.vco_en and not old.vco_en:
            self.vco_on_at = t + T_VCO_START
            self.phase = 0.0
        if not new.vco_en and old.vco_en:
            self.vco_on_at = None
            self.phase = 0.0
            self.next_target = None if self.div_run else self.next_target
        if new.div_rst_n and not old.div_rst_n:
            self.div_run = True
            self.rel_at = t + T_REL
            self.next_target = None
        if not new.div_rst_n and old.div_rst_n:
            self.div_run = False
            self.next_target = None
        if not new.pfd_rst_n:
            self.up = self.dn = False
            self.pending_ref = self.pending_div = None
        if self.flap_ratio is not None and (new.pre != old.pre or new.div_rst_n != old.div_rst_n):
            # the residual comes with the close and goes with calibration or a stopped divider: the
            # VCO's divider restarts on calibration, the residual clock from the close
            self.slow_next = None
            if new.pre and not old.pre:
                self.next_target = None
                self.rel_at = t
        if new.pre and self.slow_div is not None and t > self.slow_div[0]:
            # the logic went back to calibration: the slow clock fault ends, the divider restarts
            self.slow_div = None
            self.slow_next = None
            self.next_target = None
            self.rel_at = t
        self.c = new
