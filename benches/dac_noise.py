"""The cancellation DAC cell's device noise into out, for the model's jitter (bench `model`, step dac_noise).

One deck of one cdac cell (blocks/cdac.spice, the ports of the segmented cell) at the corner, the
calibrated trim code and out held at the lock voltage:
    tref    the pump's reference diode (as xn0 in blocks/cp.spice: nfet w=8 l=4, two units) fed with
            Idac = Icp / 4 = 0.78125 uA x (16 + trim) by a bench current source (noiseless): the pump
            and its trim DAC are not in this deck, their noise is the pump's term.
    code    rows r0..r6 and columns c0..c6 static through kit inverters (as the logic's flip-flops
            drive them); en high; div and ck2 static.
    pulse   a bench probe: a voltage source on the cell's internal pulse node(s) PULSE_NODES holds the
            pulse state (every selected unit and the mid source steered to out), as char_dac's hold
            check puts a source on the internal node xd. Not part of the IP.
    out     held by `vout` (dc at the lock voltage, ac 1); hmeas gives v(nm) = 1 ohm x the current into
            out, so .noise's output spectrum at nm is the current noise into out (A^2/Hz).
The control block first checks that the probe holds the pulse state: at q = +31 (every row and column
on) the operating point must carry 31 units of Icp / 128 out of out (PULSE_TOL), then sets q = 0
(u = 32: four row segments against the mid source, the codes' mean number of units on out) and runs
.noise from NOISE_F_LO to NOISE_F_HI (KLU off: known-traps.md).

Post-processing (dac_noise_from): the on-state spectrum on the model's grid, times the pulse's duty
D = DAC_N_CK2 x T_ck2 / T_ref (4 ck2 periods of 2 / f_vco at the calibrated word, a third of the
reference cycle at 2.4 GHz): the cell's noise reaches out only in the pulse, and a noise gated by a
window of duty D has D times its power on average. Like the pump's state weighting (char_pump
cycle_noise) this holds the devices' noise independent between pulses in power; for the units'
flicker, slow against T_ref, the gated noise's low-frequency part is D^2 rather than D times the
on-state's, so the figure is an upper estimate there. A device-noise estimate, not a noise transient.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

from rawfile import RawError, read_raw  # noqa: E402

I_UNIT_TRIM = 3.125e-6       # Icp = I_UNIT_TRIM x (16 + trim) (the pump's trim DAC)
UNITS_PER_ICP = 128          # a DAC unit is Icp / 128
N_CK2 = 4                    # the pulse, ck2 periods
PULSE_NODES = ("p",)         # the cell's internal pulse net(s) that the probe holds high
PULSE_TOL = 0.15             # the q = +31 check: within 15 % of 31 units
NOISE_DEC = 20
NOISE_F_LO, NOISE_F_HI = 5e3, 100e6
RUN = "model_dac_noise"


class DacNoiseError(Exception):
    """The noise run gives no figure."""


def icp(trim):
    return I_UNIT_TRIM * (16 + trim)


def code_levels(q):
    """(rows, cols): the thermometers r_i = (m > i), c_j = (l > j), u = q + 32 = 8 m + l."""
    if not -32 <= int(q) <= 31 or int(q) != q:
        raise DacNoiseError(f"code {q} is not -32..31")
    u = int(q) + 32
    m, l = u // 8, u % 8
    return [int(m > i) for i in range(7)], [int(l > j) for j in range(7)]


def deck(trim, vout, pulse_nodes=PULSE_NODES, inst="xd"):
    """The noise deck (see the module's text)."""
    r31, c31 = code_levels(31)
    r0, c0 = code_levels(0)
    s = f"* cdac noise: one cell, trim {trim}, out held at {vout:.4f} V, pulse state held\n"
    s += f".param vout={vout:.6g}\nvdd vdd 0 {{vdd}}\n"
    s += f"iref 0 tref {icp(trim) / 4:.6g}   $ Idac = Icp / 4 into the reference diode (bench source)\n"
    s += ("xn0 tref tref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 "
          "ps=16.58   $ as the pump's xn0\n")
    ports = []
    for kind, lev in (("r", r31), ("c", c31)):
        for i in range(7):
            n = f"{kind}{i}"
            s += f"v{n} {n}_n 0 {{vdd*{1 - lev[i]}}}\nxi{n} {n}_n 0 0 vdd vdd {n} sky130_fd_sc_hd__inv_1\n"
            ports.append(n)
    s += "ven en 0 {vdd}\nvdv div 0 {vdd}\nvck ck2 0 0\n"
    s += f"{inst} vdd 0 tref en {' '.join(ports)} div ck2 out cdac\n"
    for k, node in enumerate(pulse_nodes):
        s += f"vhold{k} {inst}.{node} 0 {{vdd}}   $ bench probe: the pulse state held\n"
    s += "vout out 0 dc {vout} ac 1\nhmeas nm 0 vout 1    $ v(nm) = 1 ohm x the current into out\n"
    alters = ""
    for kind, lev31, lev0 in (("r", r31, r0), ("c", c31, c0)):
        for i in range(7):
            if lev31[i] != lev0[i]:
                # the source holds the complement: 0 for a line on, vdd for a line off
                alters += f"alter v{kind}{i} dc = {'$&vdd_now' if lev0[i] == 0 else '0'}\n"
    s += (".control\nset num_threads=1\nset sqrnoise\nset filetype=binary\n"
          "op\nlet i31 = i(vout)\nlet vdd_now = v(vdd)\necho \"i31 $&i31\" > dac_op.txt\n"
          + alters +
          "op\nlet i0 = i(vout)\necho \"i0 $&i0\" >> dac_op.txt\n"
          f"noise v(nm) vout dec {NOISE_DEC} {NOISE_F_LO:.6g} {NOISE_F_HI:.6g} 1\n"
          "setplot previous\nwrite dac_noise.raw\n.endc\n")   # the spectrum: the plot before the integrated one
    return s


def read_op(path):
    """{'i31': A, 'i0': A} from the deck's echo lines; missing or garbled raises."""
    out = {}
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise DacNoiseError(f"cannot read {path}: {e}") from e
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in ("i31", "i0"):
            try:
                out[parts[0]] = float(parts[1])
            except ValueError:
                raise DacNoiseError(f"{path}: {line!r} is not a number") from None
    if set(out) != {"i31", "i0"} or not all(np.isfinite(v) for v in out.values()):
        raise DacNoiseError(f"{path}: the operating points' currents are missing or not finite")
    return out


def check_pulse_state(i31, trim, tol=PULSE_TOL):
    """At q = +31 in the pulse the cell sinks 31 units from out: i(vout), the current into out, is
    -31 Icp / 128. Anything else means the probe did not hold the pulse state (or the sign is wrong)."""
    want = -31 * icp(trim) / UNITS_PER_ICP
    if not (np.isfinite(i31) and abs(i31 - want) <= tol * abs(want)):
        raise DacNoiseError(f"q = +31 with the pulse held carries {i31 * 1e6:.3f} uA into out, "
                            f"{want * 1e6:.3f} uA expected: the pulse state is not held")


def duty(f_vco, f_ref, n_ck2=N_CK2):
    """The pulse's share of the reference cycle: n_ck2 ck2 periods of 2 / f_vco."""
    d = n_ck2 * 2.0 / f_vco * f_ref
    if not (np.isfinite(d) and 0 < d < 1):
        raise DacNoiseError(f"pulse duty {d!r} is not within (0, 1)")
    return d


def dac_noise_from(f_grid, f_sim, s_sim, d):
    """The cell's current noise into out averaged over the reference cycle (A^2/Hz) on f_grid: the
    on-state spectrum (log-log interpolated) times the duty d."""
    f_grid = np.asarray(f_grid, float)
    f_sim = np.asarray(f_sim, float)
    s_sim = np.asarray(s_sim, float)
    if f_sim.ndim != 1 or f_sim.shape != s_sim.shape or f_sim.size < 2 or np.any(np.diff(f_sim) <= 0):
        raise DacNoiseError("noise record: frequency and spectrum are not matching rising vectors")
    if not (np.all(np.isfinite(s_sim)) and np.all(s_sim > 0)):
        raise DacNoiseError("noise record: non-finite or non-positive spectrum")
    if f_grid[0] < f_sim[0] * (1 - 1e-9) or f_grid[-1] > f_sim[-1] * (1 + 1e-9):
        raise DacNoiseError("the model's grid lies outside the simulated span")
    if not 0 < d < 1:
        raise DacNoiseError(f"duty {d!r} is not within (0, 1)")
    return d * np.exp(np.interp(np.log(f_grid), np.log(f_sim), np.log(s_sim)))


def dac_noise(sim, trim, vout, f_grid, f_vco, f_ref, sources=None, pulse_nodes=PULSE_NODES):
    """Run the deck and return the DAC's noise on f_grid (A^2/Hz, averaged over the cycle)."""
    folder = Path(sim.run(RUN, deck(trim, vout, pulse_nodes), outputs=("dac_noise.raw", "dac_op.txt")))
    op = read_op(folder / "dac_op.txt")
    check_pulse_state(op["i31"], trim)
    try:
        vec = read_raw(folder / "dac_noise.raw")
        f, s = vec["frequency"], vec["onoise_spectrum"]
    except (RawError, KeyError) as e:
        raise DacNoiseError(f"{RUN}: {e}") from e
    d = duty(f_vco, f_ref)
    out = dac_noise_from(f_grid, np.abs(f), s, d)
    if sources is not None:
        sources["noise.dac_a2_hz"] = (
            f"device-noise estimate: {RUN} (benches/dac_noise.py: one cdac cell at trim {trim}, out at "
            f"{vout:.4f} V, q = 0, the pulse state held by a bench probe on {', '.join(pulse_nodes)}; "
            f"q = +31 carried {op['i31'] * 1e6:.3f} uA), times the pulse's duty {d:.4f}")
    return out
