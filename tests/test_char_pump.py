"""Tests of benches/char_pump.py's measurements on synthetic waveforms with known answers."""
import os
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
    """pump_ready: pairs from the PFD's release, each a pulse of i_pulse x width from its reference edge
    (U: up, positive; D: dn, negative), the bleed -i_bleed from the offset latch's set on."""

    def setUp(self):
        self._vdd = os.environ.get("SIGNOFF_VDD")
        os.environ["SIGNOFF_VDD"] = str(VDD)

    def tearDown(self):
        if self._vdd is None:
            os.environ.pop("SIGNOFF_VDD", None)
        else:
            os.environ["SIGNOFF_VDD"] = self._vdd

    @staticmethod
    def edges():
        return cp.READY_T0 + (cp.ready_first_edge() + np.arange(cp.READY_PAIRS)) * T

    def record(self, sign, late_pairs=0, short=0.9, i_pulse=100e-6, i_bleed=12.5e-6, width=3e-9):
        """(t, i, bq): pulses of i_pulse (less `short` of it in the first late_pairs pairs), the latch
        set 0.1 ns after the first pair's reference edge."""
        e = self.edges()
        t = np.arange(0.0, cp.ready_end(), 10e-12)
        i = np.zeros_like(t)
        for k, ek in enumerate(e):
            a = i_pulse * (short if k < late_pairs else 1.0)
            i += sign * a * ((t >= ek) & (t < ek + width))
        t_set = e[0] + 0.1e-9
        i -= i_bleed * (t >= t_set)
        bq = square(t, [t_set], 1.0)
        return t, i, bq

    def test_pair_charge_known_with_the_bleed_taken_out(self):
        t, i, bq = self.record(+1)
        q, ib = cp.pair_charges(t, i, bq, VDD, self.edges())
        self.assertAlmostEqual(ib, 12.5e-6, delta=0.05e-6)
        self.assertTrue(np.allclose(q, 300e-15, atol=1e-15))            # the first pair as the others
        t2, i2, bq2 = self.record(+1, i_pulse=200e-6)
        q2, _ = cp.pair_charges(t2, i2, bq2, VDD, self.edges())
        self.assertAlmostEqual(q2[0] / q[0], 2.0, delta=0.01)
        t3, i3, bq3 = self.record(-1)
        q3, _ = cp.pair_charges(t3, i3, bq3, VDD, self.edges())
        self.assertTrue(np.allclose(q3, -300e-15, atol=1e-15))

    def test_ready_at_the_first_good_pair(self):
        e = self.edges()
        q = np.full(e.size, 300e-15)
        self.assertAlmostEqual(cp.ready_from_pairs(q, e), e[0] - cp.T_EN, delta=1e-15)
        q[:5] = 0.9 * 300e-15                                             # 10 % short: out of the band
        self.assertAlmostEqual(cp.ready_from_pairs(q, e), e[5] - cp.T_EN, delta=1e-15)
        q[:5] = 0.99 * 300e-15                                            # 1 %: inside the 2 % band
        self.assertAlmostEqual(cp.ready_from_pairs(q, e), e[0] - cp.T_EN, delta=1e-15)
        q[:5] = -1.1 * 300e-15                                            # the sign is kept
        self.assertAlmostEqual(cp.ready_from_pairs(q, e), e[5] - cp.T_EN, delta=1e-15)

    def test_unsettled_zero_short_or_late_fails(self):
        e = self.edges()
        q = np.full(e.size, 300e-15)
        q[-10:] *= 1.01                                                   # the tail still moving
        with self.assertRaises(cp.CharError):
            cp.ready_from_pairs(q, e)
        with self.assertRaises(cp.CharError):
            cp.ready_from_pairs(np.zeros(e.size), e)
        with self.assertRaises(cp.CharError):
            cp.ready_from_pairs(q[:10], e[:10])
        q = np.full(e.size, 300e-15)
        q[-1] *= 1.05
        with self.assertRaises(cp.CharError):
            cp.ready_from_pairs(q, e)

    def ready_of(self, late_u, late_d):
        t, iu, bu = self.record(+1, late_pairs=late_u)
        _, idn, bd = self.record(-1, late_pairs=late_d)
        with tempfile.TemporaryDirectory() as d:
            write_raw(Path(d) / "pump_ready.raw", {"time": t, "i(vhu)": iu, "i(vhd)": idn,
                                                   "v(xcu.bq)": bu, "v(xcd.bq)": bd})
            return cp.pump_ready(FakeSim(d), 16, 0.9)

    def test_slower_fixture_sets_ready_both_orders(self):
        e = self.edges()
        self.assertAlmostEqual(self.ready_of(2, 7), e[7] - cp.T_EN, delta=1e-15)
        self.assertAlmostEqual(self.ready_of(7, 2), e[7] - cp.T_EN, delta=1e-15)
        self.assertAlmostEqual(cp.pump_ready.last["u"]["first_pair_err"], -0.1, delta=1e-3)

    def test_missing_vector_or_latch_fails(self):
        t, iu, bu = self.record(+1)
        with tempfile.TemporaryDirectory() as d:
            write_raw(Path(d) / "pump_ready.raw", {"time": t, "i(vhu)": iu, "i(vhd)": -iu, "v(xcu.bq)": bu})
            with self.assertRaises(cp.CharError):
                cp.pump_ready(FakeSim(d), 16, 0.9)
        # a latch that never sets: no bleed flowed, none is taken out (the bleed-free record reads 300 fC)
        q, _ = cp.pair_charges(t, iu + 12.5e-6 * (bu > VDD / 2), np.zeros_like(t), VDD, self.edges())
        self.assertFalse(cp.pair_charges.latch_set)
        self.assertTrue(np.allclose(q, 300e-15, atol=1e-15))
        with self.assertRaises(cp.CharError):
            cp.pair_charges(t[:2], iu[:2], bu[:2], VDD, self.edges())
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(cp.CharError):
                cp.pump_ready(FakeSim(d), 16, 0.9)

    def test_deck_holds_the_pfd_until_after_cp_en(self):
        deck = cp.pump_ready_deck(12, 1.0)
        self.assertIn("v(xcu.bq)", deck)
        self.assertLess(cp.T_EN, cp.T_PFD_REL)
        self.assertAlmostEqual(cp.T_PFD_REL - cp.T_EN, T / 2, delta=1e-15)
        self.assertGreater(cp.READY_T0 + cp.ready_first_edge() * T, cp.T_PFD_REL)
        self.assertLess(cp.READY_T0 + (cp.ready_first_edge() - 1) * T, cp.T_PFD_REL)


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

    # the pump's cycle sum: one common reference device (bias cell) and one independent (switch);
    # up carries +7 uA for 1/8 of the cycle, neither -1 uA for 7/8: a locked cycle, net zero
    CUR = {"up": 7e-6, "neither": -1e-6}
    W = {"up": 0.125, "neither": 0.875}
    BIAS = "onoise.m.xbias.xmb1.msky130_fd_pr__nfet_01v8"
    RULE = cp.common_rule(cp.chain_devices((ROOT / "blocks" / "cp.spice").read_text()))
    SW = "onoise.m.xcp.xpso.msky130_fd_pr__pfet_01v8_lvt"

    def cycle_states(self, up_bias=49.0, up_sw=4.0):
        one = np.ones(2)
        return {"up": {self.BIAS: up_bias * one, self.SW: up_sw * one},
                "neither": {self.BIAS: 1.0 * one, self.SW: 0.0 * one}}

    def test_common_source_cancels_at_lock(self):
        out = cp.cycle_noise(self.cycle_states(), self.W, self.CUR, ("xbias", "xcp"), self.RULE)
        # amplitude 7 x 1/8 - 1 x 7/8 = 0: the common device cancels; in power it would be 7.0
        np.testing.assert_allclose(out["xbias"], [0.0, 0.0], atol=1e-12)
        # the switch is independent: power-summed, 4 x 1/8
        np.testing.assert_allclose(out["xcp"], [0.5, 0.5])

    def test_common_source_off_lock_and_sign(self):
        w = {"up": 0.25, "neither": 0.75}                 # lag twice the locked one
        out = cp.cycle_noise(self.cycle_states(), w, self.CUR, ("xbias",), self.RULE)
        np.testing.assert_allclose(out["xbias"], [(7 * 0.25 - 0.75) ** 2] * 2)   # 1.0
        same = {"up": 7e-6, "neither": +1e-6}             # a sign swapped: the two add
        out = cp.cycle_noise(self.cycle_states(), self.W, same, ("xbias",), self.RULE)
        np.testing.assert_allclose(out["xbias"], [(7 * 0.125 + 0.875) ** 2] * 2)  # 3.0625

    def test_cycle_noise_sums_in_name_order(self):
        """One device of 1 and seven of 1.1e-16 (each under half an ulp of 1): a sum from the 1 up
        loses the seven, one from them up keeps them. The result is the sum in the devices' name
        order in every process, whatever its string hashing (PYTHONHASHSEED), which a set's order
        follows."""
        import subprocess
        code = ("import sys; sys.path.insert(0, %r); import numpy as np, char_pump as cp\n"
                "vals = {'onoise.m.xcp.xsw%%d.m' %% k: (1.0 if k == 4 else 1.1e-16) * np.ones(1) "
                "for k in range(8)}\n"
                "print(repr(float(cp.cycle_noise({'neither': vals}, {'neither': 1.0}, "
                "{'neither': -1e-6}, ('xcp',), cp.common_rule({'xp0'}))['xcp'][0])))" % str(ROOT / "benches"))
        outs = set()
        for seed in range(4):
            env = dict(os.environ, PYTHONHASHSEED=str(seed))
            r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env,
                               timeout=120)
            self.assertEqual(r.returncode, 0, r.stderr)
            outs.add(r.stdout.strip())
        want = 0.0
        for k in range(8):                 # name order: xsw0..xsw3, then the 1, then the rest
            want += 1.0 if k == 4 else 1.1e-16
        self.assertEqual(outs, {repr(want)})
        self.assertNotEqual(want, 1.0)     # the order matters for these values

    def test_cycle_noise_bad_input_fails(self):
        st = self.cycle_states()
        del st["neither"][self.SW]
        with self.assertRaises(cp.CharError):
            cp.cycle_noise(st, self.W, self.CUR, ("xcp",), self.RULE)
        with self.assertRaises(cp.CharError):
            cp.cycle_noise(self.cycle_states(), self.W, {"up": 7e-6, "neither": 0.0}, ("xcp",), self.RULE)
        with self.assertRaises(cp.CharError):
            cp.cycle_noise(self.cycle_states(), self.W, self.CUR, ("xlf",), self.RULE)

    def test_common_set(self):
        for d in ("onoise.m.xbias.xmb1.m", "onoise.m.xcp.xn0.m", "onoise.m.xcp.xdf.m",
                  "onoise.m.xcp.xd3.m", "onoise.m.xcp.xds4.m", "onoise.m.xcp.xp0.m"):
            self.assertTrue(self.RULE.search(d), d)
        for d in ("onoise.m.xcp.xpup.m", "onoise.m.xcp.xn1.m", "onoise.m.xcp.xp1.m",
                  "onoise.m.xcp.xbl.m", "onoise.m.xcp.xdux1.m", "onoise.m.xcp.xpso.m",
                  "onoise.m.xcp.xn0x.m", "onoise.m.xiup.xp0.m"):
            self.assertFalse(self.RULE.search(d), d)

    def test_loginterp_power_law(self):
        f = np.logspace(3, 8, 11)
        y = 1e-20 / f
        fn = np.array([2e4, 3e6])
        np.testing.assert_allclose(cp.loginterp(fn, f, y), 1e-20 / fn, rtol=1e-9)
        with self.assertRaises(cp.CharError):
            cp.loginterp(np.array([1e2]), f, y)


class ChainTest(unittest.TestCase):
    """The pump's reference chain read from the nets of the cp subcircuit (char_pump.chain_devices)."""
    # the name rule that grouped the schematic's devices before the extraction renamed them
    NAME_RULE = __import__("re").compile(r"^x(p0|df|d\d|ds\d|n0)$")
    CASE = ROOT / "tests" / "cases" / "cp_renamed.spice"

    def test_schematic_same_devices_as_the_name_rule(self):
        text = (ROOT / "blocks" / "cp.spice").read_text()
        mos = cp.cp_mos(text)
        by_name = {n for n in mos if self.NAME_RULE.match(n)}
        self.assertEqual(len(by_name), 13)          # xp0, xdf, xd0..4, xds0..4, xn0
        self.assertEqual(cp.chain_devices(text), by_name)
        rule = cp.common_rule(cp.chain_devices(text))
        for n in mos:                               # the noise vectors' names, as ngspice writes them
            self.assertEqual(bool(rule.search(f"onoise.m.xcp.{n}.msky130_fd_pr__pfet_01v8")),
                             n in by_name, n)

    def test_extracted_style_renamed_merged_swapped(self):
        text = self.CASE.read_text()
        self.assertEqual(cp.chain_devices(text), {"x3", "x7", "x9", "x12", "x15"})
        self.assertEqual(cp.cp_mos(text)["x9"], ("vdd", "ib", "db1", "vdd"))   # continuation read
        rule = cp.common_rule(cp.chain_devices(text))
        self.assertTrue(rule.search("onoise.m.xcp.x3.msky130_fd_pr__pfet_01v8"))
        self.assertTrue(rule.search("onoise.m.xbias.x3.msky130_fd_pr__pfet_01v8"))
        for n in ("x1", "x4", "x20", "x30", "x31", "x33"):
            self.assertFalse(rule.search(f"onoise.m.xcp.{n}.msky130_fd_pr__pfet_01v8"), n)

    def test_cycle_noise_on_renamed_devices(self):
        """The merged diode X3 adds in amplitude (cancels at lock), the mirror X4 in power."""
        rule = cp.common_rule(cp.chain_devices(self.CASE.read_text()))
        ref, mir = "onoise.m.xcp.x3.msky130_fd_pr__pfet_01v8", "onoise.m.xcp.x4.msky130_fd_pr__nfet_01v8"
        one = np.ones(2)
        st = {"up": {ref: 49.0 * one, mir: 4.0 * one}, "neither": {ref: 1.0 * one, mir: 2.0 * one}}
        w, cur = {"up": 0.125, "neither": 0.875}, {"up": 7e-6, "neither": -1e-6}
        out = cp.cycle_noise(st, w, cur, ("xcp",), rule)
        # X3: (7 x 1/8 - 1 x 7/8)^2 = 0; X4: 4/8 + 2 x 7/8 = 2.25
        np.testing.assert_allclose(out["xcp"], [2.25, 2.25])
        none = cp.cycle_noise(st, w, cur, ("xcp",), __import__("re").compile("^$"))
        np.testing.assert_allclose(none["xcp"], [49 / 8 + 7 / 8 + 2.25] * 2)   # in power: 9.25

    def test_no_cp_or_no_chain_fails(self):
        with self.assertRaises(cp.CharError):
            cp.chain_devices(".subckt lf in vctl vss\nxr1 in a vss sky130_fd_pr__res_high_po_0p35 l=3\n"
                             ".ends lf\n")
        with self.assertRaises(cp.CharError):      # a cp whose devices have no channel on the chain
            cp.chain_devices(".subckt cp vdd vss ib tref\n"
                             "X1 nbo ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2\n.ends cp\n")
        with self.assertRaises(cp.CharError):      # no MOS device at all
            cp.chain_devices(".subckt cp vdd vss ib tref\nCw0 ib vss 1f\n.ends cp\n")
        with self.assertRaises(cp.CharError):      # an instance whose devices cannot be read
            cp.chain_devices(".subckt cp vdd vss ib tref\nX1 ib tref vss dac\n.ends cp\n")
        with self.assertRaises(cp.CharError):      # a MOS device with three terminals: garbled
            cp.chain_devices(".subckt cp vdd vss ib tref\n"
                             "X1 ib ib vdd sky130_fd_pr__pfet_01v8 w=2 l=2\n.ends cp\n")
        with self.assertRaises(cp.CharError):
            cp.common_rule(set())

    def test_chain_devices_missing_from_the_noise_file_fail(self):
        chain = cp.chain_devices(self.CASE.read_text())
        have = [f"onoise.m.xcp.{n}.msky130_fd_pr__pfet_01v8" for n in sorted(chain)]
        cp.check_chain_found(chain, have + ["onoise.m.xbias.xmb1.m"])
        with self.assertRaises(cp.CharError):      # the schematic's names: another netlist than run
            cp.check_chain_found(chain, [f"onoise.m.xcp.{n}.m" for n in ("xp0", "xdf", "xn0")])
        with self.assertRaises(cp.CharError):
            cp.check_chain_found(chain, have[1:])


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
