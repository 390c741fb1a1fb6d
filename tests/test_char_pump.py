"""Tests of benches/char_pump.py's measurements on synthetic waveforms with known answers."""
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import char_pump as cp  # noqa: E402

VDD = 1.8
T = 10e-9


def square(t, edges_up, width, vdd=VDD, tr=20e-12):
    """A logic waveform: high for `width` after each rising edge (linear edges of tr)."""
    v = np.zeros_like(t)
    for e in edges_up:
        v += np.clip((t - e) / tr + 0.5, 0, 1) - np.clip((t - e - width) / tr + 0.5, 0, 1)
    return vdd * v


class SyntheticCycles:
    """Reference edges at 4 ns + k T; divided edges at + phi_k; up on from the earlier edge... the
    PFD's law: up from ref to div + reset when phi > 0, dn from div to ref + reset when phi < 0,
    both on for the reset pulse; current i_up while up, -i_dn while dn, -i_bleed always."""

    def __init__(self, phis, i_up=100e-6, i_dn=100e-6, i_bleed=12.5e-6, t_rst=0.2e-9):
        self.phis, self.i_up, self.i_dn, self.i_bleed, self.t_rst = phis, i_up, i_dn, i_bleed, t_rst
        n = len(phis)
        self.t = np.linspace(0, 4e-9 + (n + 1) * T, 200001)
        t = self.t
        self.tref = 4e-9 + T * np.arange(n)
        self.tdiv = self.tref + np.asarray(phis)
        up = np.zeros_like(t)
        dn = np.zeros_like(t)
        for r, d in zip(self.tref, self.tdiv):
            end = max(r, d) + t_rst
            up += (t >= r) & (t < end)
            dn += (t >= d) & (t < end)
        self.up, self.dn = up, dn
        self.i = i_up * up - i_dn * dn - i_bleed
        self.vref = square(t, self.tref, 5e-9)
        self.vdiv = square(t, self.tdiv, 5e-9)
        self.vdn = VDD * dn


class PlateauTest(unittest.TestCase):
    def test_plateau_means_known_steps(self):
        t = np.linspace(0, 3e-6, 30001)
        levels = np.array([1e-6, -2e-6, 5e-6])
        i = levels[np.minimum((t // 1e-6).astype(int), 2)]
        np.testing.assert_allclose(cp.plateau_means(t, i, 3), levels, rtol=1e-9)

    def test_plateau_missing_points_fails(self):
        t = np.linspace(0, 1.5e-6, 10)
        with self.assertRaises(cp.CharError):
            cp.plateau_means(t, np.zeros_like(t), 2)

    def test_dc_currents_signs_and_values(self):
        # up: +87.5 uA; neither: -12.5 uA (bleed); dn: -112 uA
        out = cp.dc_currents(np.array([87.5e-6, -12.5e-6, -112e-6]), [16])
        iup, idn, ibl = out[16]
        self.assertAlmostEqual(iup, 100e-6, places=12)
        self.assertAlmostEqual(idn, 99.5e-6, places=12)
        self.assertAlmostEqual(ibl, 12.5e-6, places=12)

    def test_dc_currents_swapped_states_fail(self):
        # up and dn plateaus swapped: Iup and Idn negative
        with self.assertRaises(cp.CharError):
            cp.dc_currents(np.array([-112e-6, -12.5e-6, 87.5e-6]), [16])
        # a pump sourcing current in the neither state (offset of the wrong sign)
        with self.assertRaises(cp.CharError):
            cp.dc_currents(np.array([105e-6, 5e-6, -95e-6]), [16])
        # no offset at all: leakage only, returned as measured
        self.assertAlmostEqual(cp.dc_currents(np.array([100e-6, 1e-12, -100e-6]), [16])[16][2], -1e-12)

    def test_dc_currents_wrong_count_fails(self):
        with self.assertRaises(cp.CharError):
            cp.dc_currents(np.array([1.0, 2.0]), [0])


class CycleTest(unittest.TestCase):
    def test_charge_phase_and_dn_time(self):
        phis = [1.0e-9, -0.5e-9, 2.0e-9]
        s = SyntheticCycles(phis)
        cyc = cp.cycle_charges(s.t, s.vref, s.vdiv, s.vdn, s.i, VDD, 3)
        np.testing.assert_allclose(cyc[:, 0], phis, atol=2e-12)
        # Q = Iup (max(phi,0) + t_rst) - Idn (max(-phi,0) + t_rst) - Ibleed T
        q = [100e-6 * (max(p, 0) + 0.2e-9) - 100e-6 * (max(-p, 0) + 0.2e-9) - 12.5e-6 * T for p in phis]
        np.testing.assert_allclose(cyc[:, 1], q, atol=0.2e-15)
        np.testing.assert_allclose(cyc[:, 2], [max(-p, 0) + 0.2e-9 for p in phis], atol=2e-12)

    def test_factor_two(self):
        phis = [1.5e-9, 1.5e-9]
        a = SyntheticCycles(phis, i_up=100e-6)
        b = SyntheticCycles(phis, i_up=200e-6, i_bleed=0.0, i_dn=0.0)
        ca = cp.cycle_charges(a.t, a.vref, a.vdiv, a.vdn, a.i, VDD, 2)
        cb = cp.cycle_charges(b.t, b.vref, b.vdiv, b.vdn, b.i, VDD, 2)
        self.assertAlmostEqual(cb[0, 1], 2 * 100e-6 * 1.7e-9, delta=0.2e-15)
        self.assertAlmostEqual(ca[0, 1], 100e-6 * 1.7e-9 - 100e-6 * 0.2e-9 - 12.5e-6 * T, delta=0.2e-15)

    def test_too_few_edges_fails(self):
        s = SyntheticCycles([1e-9, 1e-9])
        with self.assertRaises(cp.CharError):
            cp.cycle_charges(s.t, s.vref, s.vdiv, s.vdn, s.i, VDD, 5)

    def test_table_drops_first_cycle_and_applies_equation(self):
        # two phases, two cycles each, after one warm cycle; the first cycle of each phase is off
        cyc = np.array([[9e-9, 9.0, 9.0],
                        [1.0e-9, -99.0, 0.5e-9], [1.0e-9, 10e-15, 0.2e-9],
                        [-1.0e-9, 99.0, 0.5e-9], [-1.0e-9, -30e-15, 1.2e-9]])
        ph, qu, qd, tdn = cp.table_from_cycles(cyc, 2, 1, idn=100e-6, i_bleed=10e-6, t_ref=T)
        np.testing.assert_allclose(ph, [-1e-9, 1e-9])                     # sorted by phase
        np.testing.assert_allclose(qd, [120e-15, 20e-15])                  # Idn t_dn
        np.testing.assert_allclose(qu, [-30e-15 + 120e-15 + 100e-15, 10e-15 + 20e-15 + 100e-15])
        np.testing.assert_allclose(tdn, [1.2e-9, 0.2e-9])

    def test_table_takes_programmed_phases_with_mean_offset(self):
        prog = np.array([9e-9, 1.0e-9, 1.0e-9, -1.0e-9, -1.0e-9])
        cyc = np.array([[9e-9 + 13e-12, 0.0, 0.2e-9],
                        [1.0e-9 + 11e-12, 0.0, 0.2e-9], [1.0e-9 + 15e-12, 0.0, 0.2e-9],
                        [-1.0e-9 + 12e-12, 0.0, 1.2e-9], [-1.0e-9 + 14e-12, 0.0, 1.2e-9]])
        ph, _, _, _ = cp.table_from_cycles(cyc, 2, 1, 1e-4, 1e-5, T, programmed=prog)
        np.testing.assert_allclose(ph, [-1e-9 + 13e-12, 1e-9 + 13e-12], atol=1e-15)
        cyc[4, 0] += 50e-12              # one mispaired edge
        with self.assertRaises(cp.CharError):
            cp.table_from_cycles(cyc, 2, 1, 1e-4, 1e-5, T, programmed=prog)
        with self.assertRaises(cp.CharError):
            cp.table_from_cycles(cyc, 2, 1, 1e-4, 1e-5, T, programmed=prog[:3])

    def test_table_partial_phase_fails(self):
        with self.assertRaises(cp.CharError):
            cp.table_from_cycles(np.zeros((4, 3)), 2, 1, 1e-4, 1e-5)

    def test_time_above(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        v = np.array([0.0, 2.0, 2.0, 0.0])
        self.assertAlmostEqual(cp.time_above(t, v, 1.0, 0.0, 3.0), 2.0)

    def test_lock_lag_from_table(self):
        ph = np.array([-1e-9, 0.0, 1e-9, 2e-9])
        icp, ib = 100e-6, 12.5e-6
        qd = np.full(4, 20e-15)
        qu = icp * np.maximum(ph, 0) + 20e-15
        pump = cp.Pump(icp_a=icp, codes=np.array([0.0]), icp_at_codes_a=np.array([icp]), i_bleed_a=ib,
                       phase_s=ph, q_up_c=qu, q_dn_c=qd, t_ready_s=0.0)
        self.assertAlmostEqual(cp.lock_lag(pump), ib * T / icp, delta=1e-15)
        pump.q_up_c = qu - 1.0          # never crosses: must fail
        with self.assertRaises(cp.CharError):
            cp.lock_lag(pump)


class FakeSim:
    """Returns a folder where the deck left nothing."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.netlist = self.folder / "cells.spice"

    def run(self, name, body, outputs=()):
        return self.folder


class MissingOutputTest(unittest.TestCase):
    def test_missing_raw_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(cp.CharError):
                cp.pump_dc(FakeSim(d), 16, 0.9)
            with self.assertRaises(cp.CharError):
                cp.pump_table(FakeSim(d), 16, 0.9)

    def test_missing_pairs_fail(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "x.txt"
            p.write_text("r1 13400\nr3 garbled\n")
            with self.assertRaises(cp.CharError):
                cp.read_pairs(p, ("r1", "r3"))
            p.write_text("r1 13400\n")
            with self.assertRaises(cp.CharError):
                cp.read_pairs(p, ("r1", "r3"))
            self.assertEqual(cp.read_pairs(p, ("r1",))["r1"], 13400.0)
            with self.assertRaises(cp.CharError):
                cp.read_pairs(Path(d) / "none.txt", ("r1",))


def write_raw(path, vectors):
    """An ngspice binary raw file (real) of the given {name: array}, time first."""
    names = list(vectors)
    n = len(vectors[names[0]])
    head = ["Title: test", "Date: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{name}\tx" for k, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[k], dtype="<f8") for k in names])
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


class ReadyTest(unittest.TestCase):
    def ready_of(self, tau_up, tau_dn):
        t = np.linspace(0, 3e-6, 3001)
        on = t >= cp.T_EN
        iu = np.where(on, 87.5e-6 * (1 - np.exp(-(t - cp.T_EN) / tau_up)), 0.0)
        idn = np.where(on, -100e-6 * (1 - np.exp(-(t - cp.T_EN) / tau_dn)), 0.0)
        with tempfile.TemporaryDirectory() as d:
            write_raw(Path(d) / "pump_ready.raw", {"time": t, "i(vhu)": iu, "i(vhd)": idn})
            return cp.pump_ready(FakeSim(d), 16, 0.9)

    def test_slower_side_sets_ready_both_orders(self):
        # within 2 %: t = tau ln 50 = 3.91 tau
        self.assertAlmostEqual(self.ready_of(100e-9, 200e-9), 200e-9 * np.log(50), delta=2e-9)
        self.assertAlmostEqual(self.ready_of(200e-9, 100e-9), 200e-9 * np.log(50), delta=2e-9)

    def test_wrong_sign_or_short_record_fails(self):
        t = np.linspace(0, 3e-6, 3001)
        i = np.where(t >= cp.T_EN, 50e-6, 0.0)
        self.assertAlmostEqual(cp.ready_time(t, i, cp.T_EN, +1), 0.0, delta=1.1e-9)
        with self.assertRaises(cp.CharError):
            cp.ready_time(t, i, cp.T_EN, -1)
        with self.assertRaises(cp.CharError):
            cp.ready_time(t[:50], i[:50], cp.T_EN, +1)

    def test_unsettled_or_missing_fails(self):
        with self.assertRaises(cp.CharError):
            self.ready_of(100e-9, 2e-6)
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(cp.CharError):
                cp.pump_ready(FakeSim(d), 16, 0.9)


class FilterTest(unittest.TestCase):
    NET = """.subckt lf in vctl vss
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=2   $ C2
xr1 in n1 vss sky130_fd_pr__res_high_po w=1 l=40.1       $ R1
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=66
xr3 in vctl vss sky130_fd_pr__res_high_po w=1 l=31.8
xc3 vctl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
.ends lf
"""

    def test_lf_lines(self):
        d = cp.lf_lines(self.NET)
        self.assertEqual(d["xr1"], (["in", "n1", "vss"], "sky130_fd_pr__res_high_po", "w=1 l=40.1"))
        self.assertEqual(d["xc1"][2], "w=30 l=30 m=66")
        deck = cp.lf_parts_deck(d, 0.9)
        self.assertIn("xr1 xr1a xr1b 0 sky130_fd_pr__res_high_po w=1 l=40.1", deck)
        self.assertIn("vxr1a xr1a 0 0.95", deck)

    def test_lf_missing_device_or_cell_fails(self):
        with self.assertRaises(cp.CharError):
            cp.lf_lines(self.NET.replace("xr3", "* xr3"))
        with self.assertRaises(cp.CharError):
            cp.lf_lines("* nothing\n")

    def test_mim_side(self):
        w = cp._mim_side_um(0.59e-12)
        self.assertAlmostEqual(2.0e-15 * w * w + 0.6e-15 * w, 0.59e-12, delta=1e-18)

    def test_top_wire(self):
        self.assertAlmostEqual(cp._top_wire("cw_cpout"), 10e-15, delta=1e-20)
        with self.assertRaises(cp.CharError):
            cp._top_wire("cw_nothing")


class NoiseTest(unittest.TestCase):
    def vectors(self):
        f = np.array([1e4, 1e5, 1e6])
        v = {"frequency": f,
             "onoise.m.xcp.xpup.msky130_fd_pr__pfet_01v8": np.array([3.0, 2.0, 1.0]),
             "onoise.m.xcp.xpup.msky130_fd_pr__pfet_01v8.id": np.array([1.0, 1.0, 1.0]),
             "onoise.m.xcp.xpup.msky130_fd_pr__pfet_01v8.1overf": np.array([2.0, 1.0, 0.0]),
             "onoise.m.xbias.xmb1.msky130_fd_pr__nfet_01v8": np.array([1.0, 1.0, 1.0]),
             "onoise_r.xbias.xrs.rbody": np.array([0.5, 0.5, 0.5]),
             "onoise_r.xbias.xrs.rbody_thermal": np.array([0.5, 0.5, 0.5]),
             "onoise.m.xiup.x1.msky130_fd_pr__nfet_01v8": np.array([0.0, 0.0, 0.0])}
        v["onoise_spectrum"] = np.array([4.5, 3.5, 2.5])
        return v

    def test_totals_and_split(self):
        v = self.vectors()
        self.assertEqual(len(cp.device_totals(v)), 4)
        parts = cp.split_noise(v, ("xcp", "xbias"))
        np.testing.assert_allclose(parts["xcp"], [3.0, 2.0, 1.0])
        np.testing.assert_allclose(parts["xbias"], [1.5, 1.5, 1.5])

    def test_sum_mismatch_or_missing_fails(self):
        v = self.vectors()
        v["onoise_spectrum"] = v["onoise_spectrum"] * 2
        with self.assertRaises(cp.CharError):
            cp.split_noise(v, ("xcp",))
        v = self.vectors()
        del v["onoise_spectrum"]
        with self.assertRaises(cp.CharError):
            cp.split_noise(v, ("xcp",))
        with self.assertRaises(cp.CharError):
            cp.split_noise(self.vectors(), ("xlf",))

    def test_state_weights(self):
        w = cp.state_weights(1.2e-9, 0.2e-9, T)
        self.assertAlmostEqual(w["up"], 0.12)
        self.assertAlmostEqual(w["both"], 0.02)
        self.assertAlmostEqual(w["neither"], 0.86)
        self.assertEqual(w["dn"], 0.0)
        w = cp.state_weights(-0.5e-9, 0.2e-9, T)          # the other sign: dn only
        self.assertAlmostEqual(w["dn"], 0.05)
        self.assertEqual(w["up"], 0.0)
        self.assertAlmostEqual(sum(w.values()), 1.0)
        with self.assertRaises(cp.CharError):
            cp.state_weights(1e-9, 0.0, T)

    def test_loginterp_power_law(self):
        f = np.logspace(3, 8, 11)
        y = 1e-20 / f
        fn = np.array([2e4, 3e6])
        np.testing.assert_allclose(cp.loginterp(fn, f, y), 1e-20 / fn, rtol=1e-9)
        with self.assertRaises(cp.CharError):
            cp.loginterp(np.array([1e2]), f, y)


class DeckTest(unittest.TestCase):
    def test_bits_and_static(self):
        self.assertEqual(cp._bits(19), [1, 1, 0, 0, 1])
        with self.assertRaises(cp.CharError):
            cp._bits(32)
        self.assertIn("vt0 trim0_n 0 {vdd*0}", cp._static("t0", "trim0", 1))

    def test_schedule_and_phase_deck(self):
        s = cp.phase_schedule(np.array([-1e-9, 2e-9]))
        self.assertEqual(len(s), cp.WARM_CYCLES + 2 * cp.CYCLES_EACH)
        deck = cp.pump_phase_deck(16, 0.9, 0.9, s)
        self.assertIn("xpfd vdd 0 pfd_rst_n ref div up upb dn dnb pfd", deck)
        self.assertIn("num_threads=1", deck)


if __name__ == "__main__":
    unittest.main()
