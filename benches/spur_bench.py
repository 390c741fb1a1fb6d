#!/usr/bin/env python3
"""Reference spur of Kutani (command bench `spur`): PFD and pump in lock into the loop filter, the
control ripple at 100 MHz and its harmonics taken through the VCO's gain measured in the same command.

Three kinds of run, each a deck through benches/sim.py ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):
  vco_lo, vco_hi  the VCO on transistors (its bias from the bias cell, outp loaded by div2 and outn by
                  the buffer into the 200 fF tree), vctl held 50 mV either side of the corner's guess
                  of the 2.42 GHz point: Kvco and the lock voltage (2.42 GHz, the word 12.1)
  pump_0, pump_1  bias, PFD, pump (with its offset current) and filter on transistors, the VCO's
                  control-node load on vctl as a kit capacitor of its measured value; the reference
                  and the divided clock from pulse sources through 50 ohm and kit inverters, real
                  edges, the divided clock at the locked lag behind the reference. pump_0 runs at
                  the nominal lag (Tref x Ibleed / Icp = 1.25 ns); its net charge per cycle gives the
                  lag at which the pump's charge balances (the lock of a real loop, which zeroes
                  it), and pump_1 runs there
The ripple of vctl over the last SETTLED_CYCLES whole reference cycles of pump_1, its linear drift
taken out, is summed at n f_ref (n = 1 .. HARMONICS), and each line is converted by narrowband FM:
    spur_n [dBc] = 20 log10(Kvco A_n / (2 f_n))
Prints spur.ref_spur_dbc (the worst harmonic), spur.ripple_uv (A_1), each harmonic's level, Kvco,
the lock voltage and the lag used; exits non-zero when a simulation or a measurement fails.
Figures are on the blocks that the configuration names: in signoff/kutani.toml the extracted PFD and the
pump's schematic with its wire estimates (the drawn pump is judged in its own configuration).

This command's runs (`signoff sim` of bench spur, schematic, blocks/cp.spice as it stood at 22:20):
            Kvco       lock     balanced lag  A_1      A_2      worst          time
  slow      82.9 MHz/V 0.877 V  1.170 ns      399 uV   95 uV    -75.6 dBc (n=1)  5.8 min
  typical   68.8 MHz/V 0.877 V  1.175 ns      653 uV   152 uV   -73.0 dBc (n=1)  7.4 min
  fast      54.8 MHz/V 0.982 V  1.174 ns      1160 uV  269 uV   -70.0 dBc (n=1)  6.0 min
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rawfile import RawError, read_raw, vector  # noqa: E402
from sim import Sim, SimError  # noqa: E402

FREF = 100e6
F_TARGET = 2 * 12.1 * FREF          # the word 12.1: 2.42 GHz
HARMONICS = 5
SETTLED_CYCLES = 20                 # ripple taken over these last whole reference cycles
PUMP_CYCLES = 45                    # pump runs: 450 ns (the filter's R1 C2 and R3 C3 settle in ~200 ns)
LAG0 = 1.25e-9                      # Tref x Ibleed / Icp: the offset current is Icp / 8
ICP_NOMINAL = 100e-6                # trim 16
VCO_STEP_V = 0.05
VCO_RUN_NS = 40
VCO_WINDOW_NS = (18, 40)            # frequency window (after start-up)


class MeasureError(Exception):
    """A record cannot be measured."""


# ---------------------------------------------------------------- measurements (tests/test_spur.py)

def crossings(t, v, level=0.0):
    """Rising crossings of level, interpolated linearly."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def frequency(t, v, t0, t1):
    """Mean frequency of v's rising zero crossings over whole cycles in [t0, t1]."""
    z = crossings(t, v)
    z = z[(z >= t0) & (z <= t1)]
    if len(z) < 11:
        raise MeasureError(f"only {len(z)} cycles in {t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns")
    return (len(z) - 1) / (z[-1] - z[0])


def kvco_and_lock(v1, f1, v2, f2, f_target=F_TARGET):
    """Gain (Hz/V) between two points, and the control voltage of f_target on that chord."""
    if v1 == v2 or f1 == f2:
        raise MeasureError("the two VCO points do not differ")
    k = (f2 - f1) / (v2 - v1)
    return k, v1 + (f_target - f1) / k


def harmonics(t, v, f0, t_end, cycles, nmax):
    """Amplitudes (peak) of v at n f0, n = 1 .. nmax, over `cycles` whole periods ending at t_end.

    v is resampled on a uniform grid of 400 points a period (linear interpolation of the simulator's
    points) and its least-squares line is taken out first (a slow drift is no spur).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    period = 1.0 / f0
    t0 = t_end - cycles * period
    if t0 < t[0] or t_end > t[-1]:
        raise MeasureError(f"window {t0 * 1e9:.1f} to {t_end * 1e9:.1f} ns outside the record")
    n = cycles * 400
    tu = t0 + (np.arange(n) + 0.5) * (period / 400)
    vu = np.interp(tu, t, v)
    a, b = np.polyfit(tu - t0, vu, 1)
    vu = vu - (a * (tu - t0) + b)
    out = []
    for k in range(1, nmax + 1):
        c = np.mean(vu * np.exp(-2j * np.pi * k * f0 * (tu - t0)))
        out.append(2 * abs(c))
    return np.array(out)


def spur_dbc(kvco, amplitude, f_n):
    """Narrowband FM: a control tone of amplitude A at f_n gives sidebands at Kvco A / (2 f_n)."""
    if amplitude <= 0:
        raise MeasureError("zero ripple: the record holds no tone")
    return 20 * math.log10(abs(kvco) * amplitude / (2 * f_n))


def worst_harmonic(kvco, amps, f0):
    """(n, dBc) of the highest of the lines n f0 whose amplitudes are amps[n - 1]."""
    levels = [spur_dbc(kvco, a, n * f0) for n, a in enumerate(amps, start=1)]
    n = int(np.argmax(levels))
    return n + 1, levels[n]


def balanced_lag(lag, charge_per_cycle, icp):
    """The lag at which the pump's net charge per cycle is zero: each second of extra lag adds Icp."""
    return lag - charge_per_cycle / icp


def net_charge_per_cycle(t, vn1, c1, t_a, t_b):
    """Charge into C1 per reference cycle from its voltage at the same phase of two cycles."""
    cycles = round((t_b - t_a) * FREF)
    if cycles < 1:
        raise MeasureError("no whole cycle between the two instants")
    return c1 * (float(np.interp(t_b, t, vn1)) - float(np.interp(t_a, t, vn1))) / cycles


# ---------------------------------------------------------------- the corner's presets

def corner_presets(vdd):
    """Band, guess of vctl for 2.42 GHz (VCO bench's tables, schematic), and the VCO's load on vctl.

    slow (1.71 V): band 12, 2.4205 GHz at 0.9 V; load 0.39 pF at 0.9 V
    typical (1.80 V): band 9, 2.4206 GHz at 0.9 V; load 0.59 pF at 0.9 V
    fast (1.89 V): band 6, 2.4157 / 2.4266 GHz at 0.9 / 1.1 V (0.98 V); load 0.68 pF at 0.9 V
    (loads: blocks/vco.spice, bench vco, charge of a 20 mV step with the VCO oscillating)
    """
    if vdd < 1.75:
        return 12, 0.90, 0.39e-12
    if vdd > 1.85:
        return 6, 0.98, 0.68e-12
    return 9, 0.90, 0.59e-12


def band_sources(band, vdd):
    lines = []
    for i in range(4):
        lines.append(f"Vb{i} b{i} 0 {vdd if (band >> i) & 1 else 0}")
    return "\n".join(lines)


def vco_body(band, vctl, vdd):
    return f"""* VCO at a held vctl: bias cell -> ib_vco; outp into div2, outn into the buffer and the clock tree
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctl vctl 0 {vctl}
Vps0 psel0 0 {vdd}
Vps1 psel1 0 0
{band_sources(band, vdd)}
xbias vdd 0 en ib_cp ib_vco psel0 psel1 vpre bias
xpcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=32   $ the pump's reference diode (xp0 of cp), the sink's load
xvco vdd 0 en ib_vco vctl b0 b1 b2 b3 outp outn vco
xdiv2 vdd 0 en outp ck ck2 div2
xbuf vdd 0 en outn clk_out buf
ctree clk_out 0 200f
.ic v(outp)={vdd / 2 + 0.3} v(outn)={vdd / 2 - 0.3}
.save v(outp) v(outn)
.control
set num_threads=1
option method=trap
option reltol=1e-4
tran 7p {VCO_RUN_NS}n 0 7p
let vd = v(outp) - v(outn)
set filetype=binary
write vco.raw vd
.endc
"""


def pump_body(vdd, vlock, cload, lag, tstop):
    """PFD, pump, filter and bias in lock; ref and the divided stand-in through 50 ohm and kit cells."""
    # cap_mim_m3_1 is 2 fF/um2 (plus edge): a square of side s for the VCO's load
    side = math.sqrt(cload / 2e-15)
    tref = 2e-9
    tdiv = tref + lag
    return f"""* PFD + pump + filter + bias in lock at {vlock:.4f} V, divided edge {lag * 1e9:.4f} ns behind the reference
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Ven en 0 {vdd}
Vps0 psel0 0 {vdd}
Vps1 psel1 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}
* the reference and the divided clock: pulse sources through 50 ohm into kit inverter pairs, each
* node with its wire load as in blocks/top.spice (ref 8 fF, div 15 fF)
Vrefs refs 0 pulse(0 {vdd} {tref} 100p 100p 4.9n 10n)
Rrefs refs refr 50
xr1 refr 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2
xr2 refb 0 0 vddd vddd ref sky130_fd_sc_hd__inv_4
Vdivs divs 0 pulse(0 {vdd} {tdiv} 100p 100p 4.9n 10n)
Rdivs divs divr 50
xd1 divr 0 0 vddd vddd divb sky130_fd_sc_hd__inv_2
xd2 divb 0 0 vddd vddd div sky130_fd_sc_hd__inv_4
cw_ref ref 0 8f
cw_div div 0 15f
* pre = 1 at the operating point clears the offset current's latch, then falls (kit inverter)
Vpren pren 0 pwl(0 0 0.1n 0 0.2n {vdd})
xipre pren 0 0 vddd vddd pre sky130_fd_sc_hd__inv_1
xbias vdd 0 en ib_cp ib_vco psel0 psel1 vpre bias
xpvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1   $ the VCO's bias diode (xpb of vco), the sink's load
xpfd vdd 0 en ref div up upb dn dnb pfd
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
xcp vdd 0 up upb dn dnb ib_cp en pre vpre trim0 trim1 trim2 trim3 trim4 cpout cp_tref cp
xlf cpout vctl 0 lf
cw_cpout cpout 0 10f
cw_vctl vctl 0 10f
xcvco vctl 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}   $ the VCO's control-node load, {cload * 1e12:.2f} pF
.ic v(cpout)={vlock} v(vctl)={vlock} v(xlf.n1)={vlock}
.save v(vctl) v(xlf.n1) v(cpout) v(ref) v(div)
.control
set num_threads=1
option method=gear
option reltol=1e-4
option abstol=1e-12
option vntol=1e-7
tran 5p {tstop * 1e9:.3f}n 0 20p
set filetype=binary
write pump.raw v(vctl) v(xlf.n1) v(cpout) v(ref) v(div)
.endc
"""


def run(sim, name, body, raw):
    folder = sim.run(name, body, outputs=[raw])
    try:
        return read_raw(folder / raw)
    except RawError as e:
        raise MeasureError(str(e)) from e


def get(vecs, name):
    try:
        return vector(vecs, name)
    except RawError as e:
        raise MeasureError(str(e)) from e


def c1_value():
    """C1 of blocks/lf.spice as the kit evaluates it is not read here: the balance uses the nominal
    120 pF only to size a lag correction (a 12 % error there leaves a residual drift that the
    harmonic sum's detrending takes out)."""
    return 120e-12


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD") or 0)
    if vdd <= 0:
        print("spur_bench: SIGNOFF_VDD is not set: run this through signoff", file=sys.stderr)
        return 2
    try:
        sim = Sim()
        band, vguess, cload = corner_presets(vdd)
        pts = []
        for tag, v in (("vco_lo", vguess - VCO_STEP_V), ("vco_hi", vguess + VCO_STEP_V)):
            r = run(sim, tag, vco_body(band, v, vdd), "vco.raw")
            f = frequency(get(r, "time"), get(r, "vd"), VCO_WINDOW_NS[0] * 1e-9, VCO_WINDOW_NS[1] * 1e-9)
            pts.append((v, f))
        k, vlock = kvco_and_lock(pts[0][0], pts[0][1], pts[1][0], pts[1][1])
        tstop = 2e-9 + PUMP_CYCLES / FREF
        lag = LAG0
        r = run(sim, "pump_0", pump_body(vdd, vlock, cload, lag, tstop), "pump.raw")
        t = get(r, "time")
        tb = tstop - 1e-9
        ta = tb - SETTLED_CYCLES / FREF
        q = net_charge_per_cycle(t, get(r, "v(xlf.n1)"), c1_value(), ta, tb)
        lag1 = balanced_lag(lag, q, ICP_NOMINAL)
        r = run(sim, "pump_1", pump_body(vdd, vlock, cload, lag1, tstop), "pump.raw")
        t = get(r, "time")
        q1 = net_charge_per_cycle(t, get(r, "v(xlf.n1)"), c1_value(), ta, tb)
        amps = harmonics(t, get(r, "v(vctl)"), FREF, tb, SETTLED_CYCLES, HARMONICS)
        levels = [spur_dbc(k, a, n * FREF) for n, a in enumerate(amps, start=1)]
        n_worst, worst = worst_harmonic(k, amps, FREF)
    except (SimError, MeasureError) as e:
        print(f"spur_bench: {e}", file=sys.stderr)
        return 1
    print(f"ref_spur_dbc = {worst:.2f}")
    print(f"worst_harmonic = {n_worst}")
    print(f"ripple_uv = {amps[0] * 1e6:.3f}")
    for n, (a, lv) in enumerate(zip(amps, levels), start=1):
        print(f"h{n}_dbc = {lv:.2f}")
        print(f"h{n}_uv = {a * 1e6:.3f}")
    print(f"kvco_mhz_per_v = {k / 1e6:.3f}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"lag_ns = {lag1 * 1e9:.4f}")
    print(f"charge_per_cycle_fc = {q1 * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
