"""The loop model's parameters at one corner: what the block simulations measure and the model reads.

Every quantity is in SI units (V, A, s, Hz, F, ohm, C). The characterisation (benches/model_bench.py)
fills one CornerParams from block simulations made in the same command at the same corner; the model
(model/*.py) reads nothing else. Test inputs written here live in tests/cases/ as JSON (to_json and
from_json below).

Sign conventions
    phase error  phi = t_div - t_ref: the divided edge's time after the reference edge. phi > 0 (the
                 divided clock late, the VCO slow) makes the PFD's up pulse wider; with the offset
                 (bleed) current the loop locks at phi = +lag, every PFD interval up-only (DR-11).
    pump charge  positive charge flows into the filter's input and raises vctl; vctl up raises the
                 VCO's frequency (the vco table's slope is positive).

Parts
    VcoTable  f_hz[i, j]: VCO output frequency of band bands[i] at control voltage vctl[j].
    Pump      icp_a: pump current at the trimmed code (the up source's current into out);
              icp_code_a(code) by the measured points codes / icp_at_codes_a (linear in 16 + code);
              i_bleed_a: the offset current sunk from out while en = 1 and pre = 0;
              phase_s / q_up_c / q_dn_c: charge that the up and down paths move in one reference cycle
              against the phase error, from PFD-and-pump transients at the trimmed code (q_dn_c is the
              positive magnitude removed); the model applies the mismatch m as
              Q(phi) = (1 + m/2) q_up(phi) - (1 - m/2) q_dn(phi) - i_bleed_a T_ref;
              t_ready_s: cp_en until Iup and Idn are within 2 % of settled;
              memory_c_s: a_1..a_J (C/s) of the pump's memory (model/memory.py, equation 1): a cycle's
              charge is the table's plus sum_j a_j (phi_(k-j) - phi_k), fitted from a run on the MASH's
              own lags (benches/char_pump.py pump_memory); q_mem_c: what that memory put into each table
              point (model/memory.py, equation 2), which the model takes out of q_up - q_dn (empty: none).
    Filter    r1, c1, c2, r3 and c3, simulated one by one; c3 includes the VCO's control-node load.
    Noise     f_hz grid; pump_a2_hz: the pump's output current noise (one-sided, A^2/Hz, averaged over
              the reference cycle in lock); bias_a2_hz: the bias's share, referred to the pump output;
              filter_v2_hz: the filter's own noise at vctl with its input open (V^2/Hz);
              vco_dbc_hz: the free-running VCO's phase noise L(f) at offset f_hz (dBc/Hz), from the
              impulse sensitivity function and .noise at the cycle's bias points.
    Wake      after 100 us of standby: droop_v (vctl's change), vco_restart_s (vco_en to a steady
              swing), first_edge_err_s (the first divided edge after the divider's release, which the
              PFD does not see, less the reference edge that released it, less the locked lag, signed
              as phi: the end of its span over the VCO's phase at the release, one ck2 period wide,
              with the larger magnitude, so the span runs from it one ck2 period toward zero),
              pump_ready_s (as Pump.t_ready_s, from the wake run), restart_dv (vctl at the wake run's
              divider release, WAKE_RELEASE_S after vco_en, less vctl at the standby's end: what the
              VCO's restart leaves on vctl through the varactors).
    DacTable  the cancellation DAC cell's own table at the corner (benches/char_dac.py code_table at the
              calibrated trim with out at the lock voltage): charge_lsb at codes -32..31 in the run's LSB
              Icp T_ck2 / 32, memory (LSB a code of the previous cycle's q), the run's trim, vout_v and
              lsb_c, and the table's figures gain, inl_lsb, dnl_lsb, zero_c. The model scales the table
              by the word's Icp and the VCO's period (model/loop.py's Dac). None: no table measured, and
              every row that runs the DAC fails.
    Noise.dac_a2_hz  the cancellation DAC's current noise into out, averaged over the reference cycle
              (the cell's .noise with its pulse state held, gated by the pulse's duty: benches/dac_noise.py),
              at the calibrated trim; empty where the cell's noise run is not made (the rows then take the
              estimate from the pump's noise and say so: jitter_dac_noise_run = 0).
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field

import numpy as np

F_REF = 100e6
MEMORY_CYCLES = 3         # J of the pump's memory term (model/memory.py)
WAKE_RELEASE_S = 40e-9    # the wake run's divider release after vco_en (benches/char_wake.py)


@dataclass
class VcoTable:
    bands: np.ndarray
    vctl: np.ndarray
    f_hz: np.ndarray


@dataclass
class Pump:
    icp_a: float
    codes: np.ndarray
    icp_at_codes_a: np.ndarray
    i_bleed_a: float
    phase_s: np.ndarray
    q_up_c: np.ndarray
    q_dn_c: np.ndarray
    t_ready_s: float
    # Parameter files written before the memory run carry none; their model had no memory term, which
    # zeros reproduce exactly (as Wake.restart_dv). The bench always measures it.
    memory_c_s: np.ndarray = field(default_factory=lambda: np.zeros(MEMORY_CYCLES))
    q_mem_c: np.ndarray = field(default_factory=lambda: np.zeros(0))


@dataclass
class Filter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float


@dataclass
class Noise:
    f_hz: np.ndarray
    pump_a2_hz: np.ndarray
    bias_a2_hz: np.ndarray
    filter_v2_hz: np.ndarray
    vco_dbc_hz: np.ndarray
    dac_a2_hz: np.ndarray = field(default_factory=lambda: np.zeros(0))


@dataclass
class Wake:
    """The wake figures (see the module). restart_dv alone has a default, 0.0: parameter files written
    before the wake run measured it carry none, and their replay assumed no restart disturbance, which
    0.0 reproduces exactly; every other field changes a row whatever value stands in, so its absence
    raises."""
    droop_v: float
    vco_restart_s: float
    first_edge_err_s: float
    pump_ready_s: float
    restart_dv: float = 0.0


@dataclass
class DacTable:
    codes: np.ndarray
    charge_lsb: np.ndarray
    memory: float
    trim: float
    vout_v: float
    lsb_c: float
    gain: float
    inl_lsb: float
    dnl_lsb: float
    zero_c: float


@dataclass
class CornerParams:
    corner: str
    vdd: float
    temp_c: float
    vco: VcoTable
    pump: Pump
    filt: Filter
    noise: Noise
    wake: Wake
    f_ref: float = F_REF
    sources: dict = field(default_factory=dict)   # figure -> the simulation (deck and run) it came from
    dac: DacTable | None = None                   # the DAC cell's table (None: not measured)


_ARRAYS = {"bands", "vctl", "f_hz", "codes", "icp_at_codes_a", "phase_s", "q_up_c", "q_dn_c", "memory_c_s", "q_mem_c",
           "pump_a2_hz", "bias_a2_hz", "filter_v2_hz", "vco_dbc_hz", "dac_a2_hz", "charge_lsb"}


def _plain(x):
    if isinstance(x, np.ndarray):
        return x.tolist()
    if isinstance(x, dict):
        return {k: _plain(v) for k, v in x.items()}
    return x


def to_json(p: CornerParams) -> str:
    return json.dumps(_plain(asdict(p)), indent=1)


def from_json(text: str) -> CornerParams:
    """Read a CornerParams; a missing part or field raises KeyError or TypeError (never a default, but
    Wake.restart_dv's and Pump.memory_c_s's and q_mem_c's: see them)."""
    d = json.loads(text)

    def arr(sub):
        return {k: (np.asarray(v, dtype=float) if k in _ARRAYS else v) for k, v in sub.items()}

    return CornerParams(
        corner=d["corner"], vdd=d["vdd"], temp_c=d["temp_c"],
        vco=VcoTable(**arr(d["vco"])), pump=Pump(**arr(d["pump"])), filt=Filter(**d["filt"]),
        noise=Noise(**arr(d["noise"])), wake=Wake(**d["wake"]),
        f_ref=d.get("f_ref", F_REF), sources=d.get("sources", {}),
        dac=None if d.get("dac") is None else DacTable(**arr(d["dac"])))
