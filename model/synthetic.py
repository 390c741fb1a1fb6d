"""Hand-made parameter sets with known answers, for the model's tests.

    linear VCO  f(v, band) = f_mid + (band - 8) band_step + kvco (v - 0.9 V): every band straight
    ideal pump  q_up = Icp (max(phi, 0) + t_rst), q_dn = Icp (max(-phi, 0) + t_rst): the net charge is
                Icp phi, linear on both sides; the offset Icp / 8 locks it at phi = T_ref / 8
    filter      blocks/lf.spice's typical elements, C3 with 0.59 pF of VCO load
    noise       zero, except a VCO line L(f) that the caller may set
    dac         the ideal cancellation DAC's table: -q LSB at each code, no memory
"""
from __future__ import annotations

import numpy as np

from model.params import CornerParams, DacTable, Filter, Noise, Pump, VcoTable, Wake

VCTL = np.array([0.5, 0.7, 0.9, 1.1, 1.3, 1.8])
TYPICAL_FILTER = dict(r1=13.41e3, c1=120.0e-12, c2=4.01e-12, r3=10.71e3, c3=1.51e-12 + 0.59e-12)


def linear_vco(kvco=60e6, f_mid=2.4e9, band_step=25e6, vctl=VCTL):
    bands = np.arange(16, dtype=float)
    f = np.array([f_mid + (b - 8) * band_step + kvco * (vctl - 0.9) for b in bands])
    return VcoTable(bands=bands, vctl=np.asarray(vctl, dtype=float), f_hz=f)


def ideal_pump(icp=100e-6, t_rst=200e-12, bleed_ratio=1 / 8, extra_q=None):
    """extra_q(phi) -> C, added to q_up (a deliberate kink)."""
    ph = np.linspace(-4e-9, 6e-9, 401)
    qu = icp * (np.maximum(ph, 0) + t_rst)
    if extra_q is not None:
        qu = qu + extra_q(ph)
    qd = icp * (np.maximum(-ph, 0) + t_rst)
    codes = np.array([0.0, 16.0, 31.0])
    return Pump(icp_a=icp, codes=codes, icp_at_codes_a=icp / 32 * (16 + codes), i_bleed_a=icp * bleed_ratio,
                phase_s=ph, q_up_c=qu, q_dn_c=qd, t_ready_s=0.5e-6)


def quiet_noise(vco_dbc=-300.0):
    f = np.logspace(3, 8, 11)
    z = np.zeros(f.size)
    return Noise(f_hz=f, pump_a2_hz=z, bias_a2_hz=z.copy(), filter_v2_hz=z.copy(),
                 vco_dbc_hz=np.full(f.size, float(vco_dbc)))


def ideal_dac_table(trim=16, vout=0.9, charge_lsb=None, memory=0.0):
    codes = np.arange(-32, 32, dtype=float)
    lsb = 3.125e-6 * (16 + trim) * (2 / 2.4e9) / 32
    c = -codes if charge_lsb is None else np.asarray(charge_lsb, dtype=float)
    return DacTable(codes=codes, charge_lsb=c, memory=memory, trim=float(trim), vout_v=vout, lsb_c=lsb,
                    gain=1.0, inl_lsb=0.0, dnl_lsb=0.0, zero_c=float(c[32]) * lsb)


def params(vco=None, pump=None, filt=None, noise=None, wake=None, vdd=1.8, dac="ideal"):
    return CornerParams(corner="synthetic", vdd=vdd, temp_c=27.0,
                        vco=vco if vco is not None else linear_vco(),
                        pump=pump if pump is not None else ideal_pump(),
                        filt=filt if filt is not None else Filter(**TYPICAL_FILTER),
                        noise=noise if noise is not None else quiet_noise(),
                        wake=wake if wake is not None else Wake(0.0, 0.0, 0.0, 0.0),
                        dac=ideal_dac_table() if isinstance(dac, str) and dac == "ideal" else dac)
