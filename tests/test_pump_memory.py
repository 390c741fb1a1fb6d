"""The pump's memory measurement (model/memory.py, benches/char_pump.py's memory run) on known answers."""
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for p in (ROOT, os.path.join(ROOT, "benches")):
    if p not in sys.path:
        sys.path.insert(0, p)

import char_pump  # noqa: E402
from model import memory as M  # noqa: E402
from model.params import Pump, from_json  # noqa: E402

T_REF = 1e-8
ICP = 1e-4
SHARE = ICP * 1e-9          # Icp x 1 ns = 100 fC


def straight_pump(slope=ICP, bleed=1.2e-5):
    """A table whose net charge is slope x phi exactly (up only above zero, a dn share below)."""
    ph = np.linspace(-2e-9, 3e-9, 41)
    return Pump(icp_a=ICP, codes=np.array([0.0, 16.0, 31.0]), icp_at_codes_a=np.array([8e-5, 1e-4, 1.2e-4]),
                i_bleed_a=bleed, phase_s=ph, q_up_c=slope * ph + 5e-15, q_dn_c=np.full(ph.size, 5e-15),
                t_ready_s=2e-9)


def lags(n=200):
    return np.concatenate([np.full(4, 1.2e-9), M.mash_lags(12.1, n, 1.2e-9, start=64)])


class MashLagsTest(unittest.TestCase):
    def test_lags_swing_about_the_lag_within_a_step(self):
        phi = M.mash_lags(12.1, 500, 1.2e-9, start=64)
        step = 1 / (12.1 * 100e6)
        self.assertLess(np.max(np.abs(phi - 1.2e-9)), step + 1e-15)
        self.assertLess(abs(np.mean(phi) - 1.2e-9), 0.2 * step)
        self.assertGreater(np.std(np.diff(phi)), 0.2 * step)       # it changes every cycle

    def test_integer_word_refused(self):
        with self.assertRaises(M.PumpMemoryError):
            M.mash_lags(12.0, 100, 1.2e-9)


class CompareAndFitTest(unittest.TestCase):
    def setUp(self):
        self.pump = straight_pump()
        self.phi = lags()
        self.pred = M.table_charge(self.pump, self.phi, T_REF, np.zeros(0))

    def test_table_prediction_is_the_net_charge(self):
        self.assertTrue(np.allclose(self.pred, ICP * self.phi - 1.2e-5 * T_REF, rtol=0, atol=1e-19))

    def run_with(self, a):
        return M.predict_with_memory(self.phi, self.pred, a, 4)

    def test_known_memory_gives_its_rms_and_coefficients(self):
        a = np.array([3e-6, 0.0, 0.0])          # 3 fC/ns one cycle back
        q = self.run_with(a)
        c = M.compare(self.phi, q, self.pred, ICP, 4)
        d = a[0] * (self.phi[3:-1] - self.phi[4:])
        self.assertAlmostEqual(c["rms_pct"], np.sqrt(np.mean(d ** 2)) / SHARE * 100, places=9)
        w = np.argmax(np.abs(d))
        self.assertAlmostEqual(c["worst_pct"], d[w] / SHARE * 100, places=9)
        c0, fit_a, resid = M.fit(self.phi, q, self.pred, 4)
        self.assertTrue(np.allclose(fit_a, a, atol=1e-12))
        self.assertLess(np.max(np.abs(resid)), 1e-20)

    def test_twice_the_memory_twice_the_figure(self):
        one = M.compare(self.phi, self.run_with([3e-6, 0, 0]), self.pred, ICP, 4)["rms_pct"]
        two = M.compare(self.phi, self.run_with([6e-6, 0, 0]), self.pred, ICP, 4)["rms_pct"]
        self.assertAlmostEqual(two / one, 2.0, places=9)

    def test_swapped_sign(self):
        _, a_pos, _ = M.fit(self.phi, self.run_with([3e-6, -1e-6, 0]), self.pred, 4)
        _, a_neg, _ = M.fit(self.phi, self.run_with([-3e-6, 1e-6, 0]), self.pred, 4)
        self.assertGreater(a_pos[0], 2.9e-6)
        self.assertLess(a_neg[0], -2.9e-6)
        self.assertLess(a_pos[1], -0.9e-6)
        self.assertGreater(a_neg[1], 0.9e-6)

    def test_memory_two_cycles_back_is_not_taken_for_one(self):
        _, a, _ = M.fit(self.phi, self.run_with([0.0, 2e-6, 0.0]), self.pred, 4)
        self.assertLess(abs(a[0]), 1e-12)
        self.assertAlmostEqual(a[1] / 2e-6, 1.0, places=6)

    def test_charges_shifted_one_cycle_do_not_match(self):
        q = self.pred.copy()                     # no memory: the table's own charge
        self.assertLess(M.compare(self.phi, q, self.pred, ICP, 4)["rms_pct"], 1e-9)
        shifted = np.roll(q, 1)                  # each charge paired with the next cycle's phase
        c = M.compare(self.phi, shifted, self.pred, ICP, 4)
        self.assertGreater(c["rms_pct"], 10.0)   # the lags' own steps, 0.1 to 1.6 ns of Icp

    def test_constant_offset_goes_to_c0_not_to_a(self):
        c0, a, _ = M.fit(self.phi, self.pred + 0.5e-15, self.pred, 4)
        self.assertAlmostEqual(c0 / 0.5e-15, 1.0, places=6)
        self.assertLess(np.max(np.abs(a)), 1e-12)

    def test_missing_or_garbled_input_fails(self):
        q = self.pred.copy()
        with self.assertRaises(M.PumpMemoryError):
            M.compare(self.phi, q[:-1], self.pred, ICP, 4)        # a cycle missing
        bad = q.copy()
        bad[10] = np.nan
        with self.assertRaises(M.PumpMemoryError):
            M.compare(self.phi, bad, self.pred, ICP, 4)
        with self.assertRaises(M.PumpMemoryError):
            M.fit(self.phi[:8], q[:8], self.pred[:8], 4)          # too short a run
        with self.assertRaises(M.PumpMemoryError):
            M.compare(self.phi, q, self.pred, 0.0, 4)             # no current
        with self.assertRaises(M.PumpMemoryError):
            M.table_charge(self.pump, np.array([5e-9]), T_REF)    # outside the table
        with self.assertRaises(M.PumpMemoryError):
            M.fit(np.full(40, 1.2e-9), np.zeros(40), np.zeros(40), 4)   # a phase that never changes


class TableCorrectionTest(unittest.TestCase):
    """A table measured as pump_phase measures it carries the memory (equation 2); solve takes it out."""

    def test_solve_recovers_memory_and_table(self):
        pump = straight_pump()
        a = np.array([2e-6, 1.5e-6, -0.5e-6])
        sched = char_pump.phase_schedule(phases=pump.phase_s)
        hist = char_pump.table_history(sched, char_pump.CYCLES_EACH, char_pump.WARM_CYCLES, 3)
        q_mem = M.table_memory(hist, pump.phase_s, a)
        self.assertGreater(np.max(np.abs(q_mem)), 1e-15)
        held = M.table_charge(pump, lags(), T_REF, np.zeros(0))
        run = M.predict_with_memory(lags(), held, a, 4)
        measured = Pump(**{**pump.__dict__, "q_up_c": pump.q_up_c + q_mem})   # the table with (2) in it
        figs, fa, fq = M.memory_figures(lags(), run, measured, T_REF, 4, hist)
        self.assertTrue(np.allclose(fa, a, rtol=1e-3, atol=1e-10))
        self.assertTrue(np.allclose(fq, q_mem, rtol=1e-3, atol=1e-19))
        self.assertLess(figs["pump_memory_fit_rms_pct"], 1e-3)
        self.assertGreater(figs["pump_memory_rms_pct"], 0.5)
        self.assertAlmostEqual(figs["pump_memory_a1_fc_per_ns"], 2.0, places=2)

    def test_table_history_of_the_table_run(self):
        sched = char_pump.phase_schedule()
        h = char_pump.table_history(sched, 2, char_pump.WARM_CYCLES, 3)
        self.assertEqual(h.shape, (char_pump.PHASES_S.size, 3))
        self.assertTrue(np.all(h[:, 0] == 0.0))                  # one cycle at its own phase
        self.assertAlmostEqual(h[0, 1], 1.2e-9 - char_pump.PHASES_S[0], places=18)   # after the warm lag
        self.assertAlmostEqual(h[5, 1], char_pump.PHASES_S[4] - char_pump.PHASES_S[5], places=18)
        with self.assertRaises(char_pump.CharError):
            char_pump.table_history(sched[:-1], 2, char_pump.WARM_CYCLES, 3)

    def test_measured_phases_catch_a_mispaired_edge(self):
        prog = lags(40)
        cyc = np.column_stack([prog + 30e-12, np.zeros(prog.size), np.zeros(prog.size)])
        self.assertTrue(np.allclose(char_pump.measured_phases(cyc, prog), prog + 30e-12, atol=1e-18))
        cyc[7, 0] += 50e-12
        with self.assertRaises(char_pump.CharError):
            char_pump.measured_phases(cyc, prog)


class LoopMemoryTest(unittest.TestCase):
    """The model carries (1): nothing at a held phase, a change where the phase moves every cycle."""

    def setUp(self):
        with open(os.path.join(ROOT, "tests", "cases", "params_typical.json")) as fh:
            self.p = from_json(fh.read())

    def record(self, a, mods):
        from model.loop import Loop
        self.p.pump.memory_c_s = np.asarray(a, dtype=float)
        loop = Loop(self.p, 9, 16)
        loop.start_locked(float(np.mean(mods)))
        return loop.run(mods)

    def test_held_phase_no_change(self):
        mods = np.full(300, 12.0)
        r0 = self.record([0, 0, 0], mods)
        r1 = self.record([5e-6, -2e-6, 1e-6], mods)
        self.assertLess(np.max(np.abs(r1.phi - r0.phi)), 2e-14)   # the start's fs of ripple

    def test_changing_phase_moves_by_the_term(self):
        mods = np.tile([12.0, 13.0, 11.0, 12.0], 100)
        r0 = self.record([0, 0, 0], mods)
        r1 = self.record([5e-6, 0, 0], mods)
        r2 = self.record([-5e-6, 0, 0], mods)
        d1 = r1.phi - r0.phi
        d2 = r2.phi - r0.phi
        self.assertGreater(np.max(np.abs(d1)), 1e-13)
        # opposite signs of the memory move the loop in opposite senses, about equally at this size
        self.assertLess(np.max(np.abs(d1 + d2)), 0.1 * np.max(np.abs(d1)))


if __name__ == "__main__":
    unittest.main()
