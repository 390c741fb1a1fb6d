#!/usr/bin/env python3
"""Writes the model's test parameters tests/cases/params_{typical,slow,fast}.json.

These are test inputs, not a characterisation: the model's rows at sign-off read parameters that
benches/model_bench.py measures at the corner. What each part holds:

  vco     the VCO bench's tuning table at the corner (tests/cases/vco_table_CORNER.csv where present,
          else the vco bench's run folders under build/: schematic runs of benches/vco.sp)
  filt    the element values that blocks/lf.spice's comments give for the corner (simulated one by one),
          C3 with the VCO's control-node load of 0.59 pF (vco bench, typical, 0.9 V)
  pump    Icp 100 uA at code 16 (3.125 uA x (16 + code) at codes 0, 16, 31), offset Icp / 8, the
          charge of an ideal PFD with a 200 ps reset pulse: q_up = Icp (max(phi, 0) + 200 ps),
          q_dn = Icp (max(-phi, 0) + 200 ps), phi from -4 to 6 ns; ready 0.5 us after cp_en
  noise   of plausible size, not simulated: pump 1.8e-23 A^2/Hz white with a 100 kHz flicker corner
          (about -107 dBc/Hz in band, the plan's figure), bias a tenth of it; the filter's thermal
          noise at vctl, 4 k T Re Z_out (exact for the passive network at the corner's temperature);
          VCO -112 dBc/Hz at 1 MHz with a 20 dB/decade slope, a 100 kHz flicker corner and a
          -155 dBc/Hz floor
  wake    droop -5 mV, VCO restart 30 ns, first divided edge 0.2 ns late, pump ready 0.5 us

Run: python3 model/make_test_params.py   (from the project's root)
"""
from __future__ import annotations

import io
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.loop import filter_matrix  # noqa: E402
from model.params import CornerParams, Filter, Noise, Pump, VcoTable, Wake, to_json  # noqa: E402

K_B = 1.380649e-23
CORNERS = {   # vdd, temp, R1, R3 (ohm), C1, C2, C3 (F) from blocks/lf.spice
    "typical": (1.80, 27.0, 13.41e3, 10.71e3, 120.0e-12, 4.01e-12, 1.51e-12),
    "slow": (1.71, 125.0, 16.00e3, 12.78e3, 134.6e-12, 4.50e-12, 1.69e-12),
    "fast": (1.89, -40.0, 11.24e3, 8.98e3, 106.1e-12, 3.55e-12, 1.33e-12),
}
VCO_LOAD_F = 0.59e-12
TABLES = {
    "typical": ["tests/cases/vco_table_typical.csv", "build/tables/typical/spec/vco/typical/vco_table.csv"],
    "slow": ["tests/cases/vco_table_slow.csv", "build/signoff/kutani.sim.vco/spec/vco/slow/vco_table.csv"],
    "fast": ["tests/cases/vco_table_fast.csv", "build/tables/fast/spec/vco/fast/vco_table.csv"],
}


def read_vco_table(corner):
    for rel in TABLES[corner]:
        path = os.path.join(ROOT, rel)
        if os.path.exists(path):
            with open(path) as fh:          # a generated table's first line is a '#' note
                lines = [ln for ln in fh if not ln.lstrip().startswith("#")]
            d = np.genfromtxt(io.StringIO("".join(lines)), delimiter=",", names=True)
            bands = np.unique(d["band"]).astype(int)
            vctl = np.unique(d["vctl_v"])
            f = np.full((bands.size, vctl.size), np.nan)
            for row in d:
                f[np.searchsorted(bands, int(row["band"])), np.searchsorted(vctl, row["vctl_v"])] = row["f_hz"]
            if np.isnan(f).any():
                raise SystemExit(f"{rel}: table has holes")
            return VcoTable(bands=bands.astype(float), vctl=vctl, f_hz=f), rel
    raise SystemExit(f"no VCO table for {corner} in {TABLES[corner]}")


def filter_noise(filt, temp_c, f_hz):
    """4 k T Re(Z_out) at vctl with the input open: the passive network's thermal noise."""
    a, b = filter_matrix(filt.r1, filt.c1, filt.c2, filt.r3, filt.c3)
    c3 = filt.c3
    out = np.empty(f_hz.size)
    for k, f in enumerate(f_hz):
        # a current injected at vctl enters the C3 row: input vector (0, 0, 1/C3)
        z = np.linalg.solve(2j * np.pi * f * np.eye(3) - a, np.array([0, 0, 1.0 / c3]))[2]
        out[k] = 4 * K_B * (temp_c + 273.15) * z.real
    return out


def make(corner):
    vdd, temp, r1, r3, c1, c2, c3 = CORNERS[corner]
    vco, src = read_vco_table(corner)
    filt = Filter(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3 + VCO_LOAD_F)
    icp = 100e-6
    codes = np.array([0.0, 16.0, 31.0])
    ph = np.linspace(-4e-9, 6e-9, 201)
    trst = 200e-12
    pump = Pump(icp_a=icp, codes=codes, icp_at_codes_a=3.125e-6 * (16 + codes), i_bleed_a=icp / 8,
                phase_s=ph, q_up_c=icp * (np.maximum(ph, 0) + trst), q_dn_c=icp * (np.maximum(-ph, 0) + trst),
                t_ready_s=0.5e-6)
    f = np.logspace(3, 8, 51)
    pump_n = 1.8e-23 * (1 + 1e5 / f)
    l_vco = 10 * np.log10(10 ** ((-112 - 20 * np.log10(f / 1e6)) / 10) * (1 + 1e5 / f) + 10 ** (-15.5))
    noise = Noise(f_hz=f, pump_a2_hz=pump_n, bias_a2_hz=0.1 * pump_n, filter_v2_hz=filter_noise(filt, temp, f),
                  vco_dbc_hz=l_vco)
    wake = Wake(droop_v=-5e-3, vco_restart_s=30e-9, first_edge_err_s=0.2e-9, pump_ready_s=0.5e-6)
    sources = {"vco": src + " (schematic, benches/vco.sp)", "filt": "blocks/lf.spice comments",
               "pump": "ideal PFD, 200 ps reset (test input)", "noise": "plausible sizes (test input)",
               "wake": "assumed (test input)"}
    return CornerParams(corner=corner, vdd=vdd, temp_c=temp, vco=vco, pump=pump, filt=filt, noise=noise,
                        wake=wake, sources=sources)


def main():
    for corner in CORNERS:
        p = make(corner)
        text = to_json(p)
        about = ('{"_about": "generated by model/make_test_params.py: test input for the model, not a '
                 'characterisation: the vco bench table (schematic), the elements of blocks/lf.spice\'s '
                 'comments, an ideal pump of 100 uA with an Icp/8 offset and a 200 ps reset, noise of '
                 'plausible size, assumed wake figures",')
        path = os.path.join(ROOT, "tests", "cases", f"params_{corner}.json")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as fh:
            fh.write(about + text[1:] + "\n")
        print(path)


if __name__ == "__main__":
    main()
