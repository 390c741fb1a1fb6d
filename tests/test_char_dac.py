"""Tests of benches/char_dac.py's post-processing: known charges give known gain, INL and DNL."""
import io
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import char_dac as cd  # noqa: E402

LSB = 2.6e-15


def staircase(codes, steps_at):
    """Charges of a DAC over codes -32..31 whose step from code c to c + 1 is steps_at.get(c, 1) LSB
    (the model's sign: Q falls as the code rises), from 0 at code -32."""
    steps = np.array([steps_at.get(int(c), 1.0) for c in codes[:-1]])
    return -LSB * np.concatenate([[0.0], np.cumsum(steps)])


def report_text(results, hold=()):
    """What char_dac.report prints for these results and hold errors."""
    buf = io.StringIO()
    cd.report(results, hold, out=buf)
    return buf.getvalue()


class Figures(unittest.TestCase):
    # the model's DAC: Q = -q x LSB (q > 0 sinks)
    def test_ideal_line(self):
        codes = list(range(-32, 32))
        q = [-c * 1.05 * LSB + 0.3e-15 for c in codes]
        f = cd.dac_figures(codes, q, LSB)
        self.assertAlmostEqual(f["gain"], 1.05, places=9)
        self.assertAlmostEqual(f["offset_c"], 0.3e-15, delta=1e-24)
        self.assertLess(f["inl_lsb"], 1e-9)
        self.assertLess(f["dnl_lsb"], 1e-9)
        self.assertAlmostEqual(f["zero_c"], 0.3e-15, delta=1e-24)

    def test_one_wide_step(self):
        # code 0 -> 1 is 1.5 LSB, every other step 1 LSB: DNL 0.5 there (in fitted LSB, near 0.5)
        codes = np.arange(-32, 32)
        q = -codes * LSB - np.where(codes >= 1, 0.5 * LSB, 0.0)
        f = cd.dac_figures(list(codes), list(q), LSB)
        k = int(np.argmax(np.abs(f["dnl"])))
        self.assertEqual(codes[k], 0)                 # the step from 0 to 1
        self.assertAlmostEqual(f["dnl_lsb"], 0.5, delta=0.02)
        self.assertGreater(f["gain"], 1.0)            # the wide step raises the fitted slope
        self.assertLess(f["gain"], 1.02)

    def test_narrow_step_and_worst_in_both_orders(self):
        # two faults of unequal size: step -10 -> -9 of 0.7 LSB (DNL -0.3), step 20 -> 21 of 1.2 (+0.2)
        codes = np.arange(-32, 32)
        q = staircase(codes, {-10: 0.7, 20: 1.2})
        f = cd.dac_figures(list(codes), list(q), LSB)
        self.assertAlmostEqual(f["dnl_lsb"], 0.3, delta=0.01)
        self.assertEqual(codes[int(np.argmax(np.abs(f["dnl"])))], -10)
        # the sizes swapped: the worst moves
        q2 = staircase(codes, {-10: 1.2, 20: 0.7})
        f2 = cd.dac_figures(list(codes), list(q2), LSB)
        self.assertAlmostEqual(f2["dnl_lsb"], 0.3, delta=0.01)
        self.assertEqual(codes[int(np.argmax(np.abs(f2["dnl"])))], 20)

    def test_bow_inl(self):
        # a parabola of 1 LSB at the ends about the line: INL about 2/3 LSB at the ends, 1/3 mid
        codes = np.arange(-32, 32)
        q = -codes * LSB + LSB * (codes / 32.0) ** 2
        f = cd.dac_figures(list(codes), list(q), LSB)
        self.assertAlmostEqual(f["gain"], 1.0, delta=0.02)
        self.assertGreater(f["inl_lsb"], 0.55)
        self.assertLess(f["inl_lsb"], 0.75)
        # code 0 lies below the line in charge: in LSB of the (falling) slope, above it
        self.assertAlmostEqual(f["inl"][32], f["inl_lsb"] / 2, delta=0.05)

    def test_order_does_not_matter(self):
        codes = np.arange(-32, 32)
        q = -codes * LSB * 0.9 + LSB * 0.2 * (codes == 5)
        a = cd.dac_figures(list(codes), list(q), LSB)
        b = cd.dac_figures(list(codes[::-1]), list(q[::-1]), LSB)
        self.assertAlmostEqual(a["gain"], b["gain"], places=12)
        self.assertAlmostEqual(a["inl_lsb"], b["inl_lsb"], places=12)
        self.assertAlmostEqual(a["dnl_lsb"], b["dnl_lsb"], places=12)
        self.assertAlmostEqual(a["gain"], 0.9, delta=0.01)

    def test_wrong_sign_fails(self):
        # the earlier cell's sign (q > 0 sourcing) is refused
        codes = list(range(-32, 32))
        with self.assertRaises(cd.DacError):
            cd.dac_figures(codes, [c * LSB for c in codes], LSB)

    def test_garbled_inputs_fail(self):
        codes = list(range(-32, 32))
        q = [-c * LSB for c in codes]
        with self.assertRaises(cd.DacError):
            cd.dac_figures(codes[:-1], q, LSB)                      # lengths differ
        with self.assertRaises(cd.DacError):
            cd.dac_figures(codes[:10] + codes[11:], q[:10] + q[11:], LSB)   # a code missing
        with self.assertRaises(cd.DacError):
            cd.dac_figures(codes, q[:5] + [float("nan")] + q[6:], LSB)
        with self.assertRaises(cd.DacError):
            cd.dac_figures(codes, q, 0.0)
        with self.assertRaises(cd.DacError):
            cd.dac_figures([c for c in codes if c != 0] + [40], q, LSB)


class Charges(unittest.TestCase):
    def test_pulse_charge(self):
        # a 10 uA pulse of 3.333 ns in each cycle, twice the current in the second cycle
        t = np.linspace(0, 30e-9, 30001)
        i = np.zeros_like(t)
        i[(t > 3e-9) & (t < 3e-9 + 3.333e-9)] = 10e-6
        i[(t > 13e-9) & (t < 13e-9 + 3.333e-9)] = 20e-6
        ch = cd.cycle_charges(t, i, [1e-9, 11e-9], before=1e-9, after=9e-9)
        self.assertAlmostEqual(ch[0] / 33.33e-15, 1.0, delta=0.002)
        self.assertAlmostEqual(ch[1] / ch[0], 2.0, delta=0.002)

    def test_window_outside_record_fails(self):
        t = np.linspace(0, 10e-9, 101)
        with self.assertRaises(cd.DacError):
            cd.cycle_charges(t, np.zeros_like(t), [5e-9], before=1e-9, after=9e-9)

    def test_garbled_record_fails(self):
        t = np.linspace(0, 10e-9, 101)
        with self.assertRaises(cd.DacError):
            cd.cycle_charges(t[::-1], np.zeros_like(t), [2e-9], before=1e-9, after=1e-9)
        with self.assertRaises(cd.DacError):
            cd.cycle_charges(t, np.zeros(50), [2e-9], before=1e-9, after=1e-9)

    def test_edges(self):
        t = np.linspace(0, 40e-9, 40001)
        div = np.where((t % 10e-9) > 1e-9, 1.8, 0.0)
        e = cd.measured_edges(t, div, 4)
        self.assertTrue(np.allclose(e, [1e-9, 11e-9, 21e-9, 31e-9], atol=2e-12))
        with self.assertRaises(cd.DacError):
            cd.measured_edges(t, div, 5)


class Schedule(unittest.TestCase):
    def test_codes(self):
        s = cd.schedule()
        self.assertEqual([q for _, q in s[cd.WARM:cd.WARM + len(cd.MEASURED)]], list(cd.MEASURED))
        self.assertEqual(s[-1][0], 0)
        # the cell's lines r0..r6, c0..c6: r_i = (m > i), c_j = (l > j), u = q + 32 = 8 m + l
        self.assertEqual(cd.bits(-32), [0] * 14)
        self.assertEqual(cd.bits(-1), [1, 1, 1, 0, 0, 0, 0] + [1] * 7)          # m = 3, l = 7
        self.assertEqual(cd.bits(5), [1, 1, 1, 1, 0, 0, 0] + [1] * 5 + [0] * 2)  # m = 4, l = 5
        self.assertEqual(cd.bits(31), [1] * 14)
        for q in range(-32, 32):
            b = cd.bits(q)
            self.assertEqual(8 * sum(b[:7]) + sum(b[7:]), q + 32)
        with self.assertRaises(cd.DacError):
            cd.bits(32)
        with self.assertRaises(cd.DacError):
            cd.bits(2.5)

    def test_units(self):
        # offset binary u = q + 32 = 8 m + l
        self.assertEqual(cd.units(-32), (0, 0))
        self.assertEqual(cd.units(0), (4, 0))
        self.assertEqual(cd.units(-1), (3, 7))
        self.assertEqual(cd.units(7), (4, 7))
        self.assertEqual(cd.units(31), (7, 7))
        with self.assertRaises(cd.DacError):
            cd.units(32)

    def _charges(self, a, w_row, w_col, beta, s=None):
        s = cd.schedule() if s is None else s
        ch = []
        for k, (en, q) in enumerate(s):
            if not en:
                ch.append(0.01 * LSB)
                continue
            prev = s[k - 1][1] if k and s[k - 1][0] else 0
            m, l = cd.units(q)
            ch.append(LSB * (a + w_row * 8 * m + w_col * l + beta * prev))
        return s, np.array(ch)

    def test_fit_recovers_units_and_memory(self):
        s, ch = self._charges(31.5, -0.97, -1.02, -0.02)
        f = cd.fit_units(s, ch, LSB)
        self.assertAlmostEqual(f["w_row"], -0.97, places=9)
        self.assertAlmostEqual(f["w_col"], -1.02, places=9)
        self.assertAlmostEqual(f["a"], 31.5, places=9)
        self.assertAlmostEqual(f["beta"], -0.02, places=9)
        self.assertLess(f["resid_lsb"], 1e-9)
        codes, q = cd.static_charges(f, LSB)
        # held code -1 (3 rows, 7 columns): a + 24 w_row + 7 w_col + beta x (-1)
        self.assertAlmostEqual(q[codes.index(-1)] / LSB, 31.5 - 24 * 0.97 - 7 * 1.02 + 0.02, places=9)
        fig = cd.dac_figures(codes, q, LSB)
        # the row carries (l 7 -> 0, m + 1) step 8 w_row - 7 w_col = -0.62 LSB against -1.02 within a
        # row: the worst DNL at a carry, e.g. the step -25 -> -24
        k = int(np.argmax(np.abs(fig["dnl"])))
        self.assertEqual((codes[k] + 32) % 8, 7)
        self.assertAlmostEqual(cd.off_charges(s, ch)[0], 0.01 * LSB)
        coded = cd.coded_charges(s, ch)
        self.assertEqual([c for c, _ in coded], list(cd.MEASURED))

    def test_ideal_dac_is_the_model(self):
        # a = 32, unit charges -1: Q = -q x LSB exactly, gain 1, no INL or DNL
        s, ch = self._charges(32.0, -1.0, -1.0, 0.0)
        f = cd.fit_units(s, ch, LSB)
        codes, q = cd.static_charges(f, LSB)
        self.assertTrue(np.allclose(q, [-c * LSB for c in codes], atol=1e-9 * LSB))
        fig = cd.dac_figures(codes, q, LSB)
        self.assertAlmostEqual(fig["gain"], 1.0, places=9)
        self.assertAlmostEqual(fig["zero_c"], 0.0, delta=1e-9 * LSB)

    def test_fit_sign_of_memory(self):
        _, ch_p = self._charges(32.0, -1.0, -1.0, +0.03)
        _, ch_n = self._charges(32.0, -1.0, -1.0, -0.03)
        s = cd.schedule()
        self.assertAlmostEqual(cd.fit_units(s, ch_p, LSB)["beta"], 0.03, places=9)
        self.assertAlmostEqual(cd.fit_units(s, ch_n, LSB)["beta"], -0.03, places=9)

    def test_fit_fails_on_garbled_input(self):
        s, ch = self._charges(32.0, -1.0, -1.0, 0.0)
        with self.assertRaises(cd.DacError):
            cd.fit_units(s, ch[:-1], LSB)
        with self.assertRaises(cd.DacError):
            cd.coded_charges(s, ch[:-1])
        bad = ch.copy()
        bad[3] = float("nan")
        with self.assertRaises(cd.DacError):
            cd.fit_units(s, bad, LSB)
        # codes with no partial row (l = 0 throughout): the column unit is not determined
        s2 = [(1, 0)] * 3 + [(1, q) for q in (8, -32, 16, 0, -8, 24, -16)]
        _, ch2 = self._charges(32.0, -1.0, -1.0, 0.0, s2)
        with self.assertRaises(cd.DacError):
            cd.fit_units(s2, ch2, LSB)
        with self.assertRaises(cd.DacError):
            cd.off_charges(s2, ch2)

    def test_lsb(self):
        # Icp at trim 16 is 100 uA; T_ck2 at 1.2 GHz 0.8333 ns: Icp T / 32 = 2.604 fC
        self.assertAlmostEqual(cd.lsb_charge(16) * 1e15, 2.6042, places=3)
        self.assertAlmostEqual(cd.idac(16) * 1e6, 25.0, places=9)

    def test_report(self):
        r = {"trim": 16, "vout": 0.9, "gain": 1.01, "inl_lsb": 0.1, "dnl_lsb": 0.2, "zero_c": 0.1e-15,
             "off_c": 1e-18, "power_w": 2e-4, "xd_err_v": 2e-3, "coded": [(-9, 23.4e-15), (7, -18.2e-15)],
             "fit": {"a": 32.0, "w_row": -1.0, "w_col": -0.99, "beta": -0.02, "resid_lsb": 0.05}}
        hold = [{"trim": 16, "units": 0, "err_v": 3e-3, "at_v": 0.5},
                {"trim": 16, "units": -32, "err_v": 40e-3, "at_v": 1.3},
                {"trim": 0, "units": 0, "err_v": 5e-3, "at_v": 1.3}]
        text = report_text([r, dict(r, vout=0.5, gain=0.98, xd_err_v=7e-3)], hold)
        self.assertIn("gain_t16_v09 = 1.0100", text)
        self.assertIn("gain_min = 0.9800", text)
        self.assertIn("gain_max = 1.0100", text)
        self.assertIn("power_uw = 200.0", text)
        self.assertIn("unit_lsb_t16_v09_col = -0.9900", text)
        self.assertIn("charge_fc_t16_v09_qm9 = 23.400", text)
        self.assertIn("model_fc_t16_v09_qm9 = 23.438", text)     # -(-9) x 2.604 fC
        self.assertIn("model_fc_t16_v09_qp7 = -18.229", text)
        self.assertIn("memory = 0.0200", text)
        self.assertIn("fit_resid_lsb = 0.050", text)
        self.assertIn("xd_err_mv = 7.0", text)
        self.assertIn("hold_err_mv_t16_im32 = 40.00", text)
        self.assertIn("hold_err_mv = 40.00", text)
        self.assertIn("hold_err_mv_between = 5.00", text)

    def test_report_worst_in_both_orders(self):
        r = {"trim": 16, "vout": 0.9, "gain": 1.0, "inl_lsb": 0.3, "dnl_lsb": 0.1, "zero_c": 0.0,
             "off_c": 0.0, "power_w": 1e-4,
             "fit": {"a": 32.0, "w_row": -1.0, "w_col": -1.0, "beta": 0.01, "resid_lsb": 0.02}}
        s = dict(r, vout=0.5, inl_lsb=0.1, dnl_lsb=0.4, fit=dict(r["fit"], beta=-0.05))
        for order in ([r, s], [s, r]):
            text = report_text(order)
            self.assertIn("inl_lsb = 0.300", text)
            self.assertIn("dnl_lsb = 0.400", text)
            self.assertIn("memory = 0.0500", text)


class Hold(unittest.TestCase):
    def test_errors(self):
        vo = np.array(cd.HOLD_OUTS)
        x0 = vo + 0.002 * (vo - 0.9)            # worst 0.8 mV at both ends
        x1 = vo + np.where(vo < 0.55, 0.03, 0.01)
        e = cd.hold_errors(vo, [x0, x1])
        self.assertAlmostEqual(e[0][0], 0.0008, places=9)
        self.assertAlmostEqual(e[1][0], 0.03, places=9)
        self.assertAlmostEqual(e[1][1], 0.5)
        # the larger error at the other end: found there
        e2 = cd.hold_errors(vo, [vo - np.where(vo > 1.25, 0.05, 0.01)])
        self.assertAlmostEqual(e2[0][0], 0.05, places=9)
        self.assertAlmostEqual(e2[0][1], 1.3)

    def test_garbled_fails(self):
        vo = np.array(cd.HOLD_OUTS)
        with self.assertRaises(cd.DacError):
            cd.hold_errors(vo[:-1], [vo[:-1]])          # the sweep stopped short
        with self.assertRaises(cd.DacError):
            cd.hold_errors(vo, [vo[:-1]])
        bad = vo.copy()
        bad[2] = float("nan")
        with self.assertRaises(cd.DacError):
            cd.hold_errors(vo, [bad])

    def test_deck(self):
        d = cd.hold_deck(16)
        self.assertIn("it1 0 xh1.xd 2.5e-05", d)        # 32 units of 0.78 uA into xd
        self.assertIn("it2 0 xh2.xd -2.5e-05", d)
        self.assertIn("set num_threads=1", d)
        self.assertIn("ven en 0 0", d)
        self.assertIn("xh0 vdd 0 tref en r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 c4 c5 c6 div ck2 out cdac", d)

    def test_transient_deck_ports(self):
        d = cd.deck(16)
        self.assertIn("xd0 vdd0 0 tref en r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 c4 c5 c6 div ck2 out0 cdac", d)
        self.assertIn("xc6 c6_n 0 0 vdd vdd c6 sky130_fd_sc_hd__inv_1", d)


class Table(unittest.TestCase):
    def _charges(self, static, beta, off=0.02 * LSB):
        """Cycle charges of the table's schedule: static(q) (C) plus beta x the previous code (LSB)."""
        s = cd.table_schedule()
        ch = []
        for k, (en, q) in enumerate(s):
            prev = s[k - 1][1] if k and s[k - 1][0] else 0
            ch.append(static(q) + beta * prev * LSB if en else off)
        return s, np.array(ch)

    def test_schedule(self):
        s = cd.table_schedule()
        coded = [q for en, q in s[cd.TABLE_WARM:] if en]
        self.assertEqual(sorted(coded), list(range(-32, 32)))       # every code once
        self.assertEqual(s[-1][0], 0)
        # codes of both signs follow predecessors of both signs
        pairs = list(zip(coded[:-1], coded[1:]))
        for sign in (-1, 1):
            preds = [a for a, b in pairs if b * sign > 0]
            self.assertTrue(any(a > 0 for a in preds) and any(a < 0 for a in preds))

    def test_known_answer(self):
        # a DAC of gain 0.97, offset +0.4 LSB, one wide step 0 -> 1 (1.3 LSB), memory -0.02
        def static(q):
            return LSB * (0.4 - 0.97 * q - (0.3 if q >= 1 else 0.0))
        s, ch = self._charges(static, -0.02)
        r = cd.table_from_charges(s, ch, LSB)
        self.assertEqual(r["codes"], list(range(-32, 32)))
        self.assertEqual(len(r["charge_c"]), 64)
        self.assertAlmostEqual(r["charge_c"][32 + 5] / LSB, static(5) / LSB, delta=0.03)
        self.assertAlmostEqual(r["memory"], -0.02, delta=0.005)
        self.assertAlmostEqual(r["zero_c"] / LSB, 0.4, delta=0.03)
        self.assertGreater(r["gain"], 0.97)
        self.assertLess(r["gain"], 0.99)
        self.assertAlmostEqual(r["dnl_lsb"], 0.3 / r["gain"], delta=0.05)
        self.assertAlmostEqual(r["off_c"], 0.02 * LSB, delta=1e-22)
        self.assertEqual(r["lsb_c"], LSB)
        # an ideal DAC: the model, exactly
        s, ch = self._charges(lambda q: -q * LSB, 0.0, off=0.0)
        r = cd.table_from_charges(s, ch, LSB)
        self.assertTrue(np.allclose(r["charge_c"], [-c * LSB for c in range(-32, 32)], atol=1e-6 * LSB))
        self.assertAlmostEqual(r["gain"], 1.0, places=6)
        self.assertLess(r["dnl_lsb"], 1e-6)

    def test_memory_sign(self):
        for beta in (0.03, -0.03):
            s, ch = self._charges(lambda q: -q * LSB, beta)
            self.assertAlmostEqual(cd.table_from_charges(s, ch, LSB)["memory"], beta, places=6)

    def test_swapped_sign_fails(self):
        # q > 0 sourcing (the sign swapped) is refused
        s, ch = self._charges(lambda q: q * LSB, 0.0)
        with self.assertRaises(cd.DacError):
            cd.table_from_charges(s, ch, LSB)

    def test_garbled_fails(self):
        s, ch = self._charges(lambda q: -q * LSB, 0.0)
        with self.assertRaises(cd.DacError):
            cd.table_from_charges(s, ch[:-1], LSB)             # a cycle short
        bad = ch.copy()
        bad[10] = float("nan")
        with self.assertRaises(cd.DacError):
            cd.table_from_charges(s, bad, LSB)
        s2 = list(s)
        s2[20] = s2[21]                                        # a code twice, another missing
        with self.assertRaises(cd.DacError):
            cd.table_from_charges(s2, ch, LSB)
        with self.assertRaises(cd.DacError):
            cd.table_from_charges(s, ch, 0.0)

    def test_deck(self):
        d = cd.table_deck(16, 0.9)
        self.assertIn("vo0 out0 0 0.9", d)
        self.assertNotIn("vo1", d)
        self.assertIn("set num_threads=1", d)
        # the loop's cycle: 12 ck2 periods; the code's change settled by the SDC's 2.45 ns
        self.assertEqual(cd.TABLE_NDIV, 12)
        self.assertIn(f"{12 * cd.T_CK2:.12g}", d)
        self.assertLessEqual(cd.TABLE_QDELAY + 0.2e-9, 2.45e-9)
        # the window opens before the earliest change of the code (at the div edge) and its pulse at F3
        self.assertGreater(cd.TABLE_WIN_BEFORE, 0.0)

    def test_next_code_share_fails(self):
        # a window that takes in the next code's change of lines: 0.005 LSB a code of q_(k+1) in cycle k
        s = cd.table_schedule()
        nxt = [s[k + 1][1] if k + 1 < len(s) and s[k + 1][0] else 0 for k in range(len(s))]
        _, ch = self._charges(lambda q: -q * LSB, 0.0)
        r = cd.table_from_charges(s, ch, LSB)
        self.assertAlmostEqual(r["lead"], 0.0, places=9)
        for lead in (0.005, -0.005):
            with self.assertRaises(cd.DacError):
                cd.table_from_charges(s, ch + lead * LSB * np.array(nxt, float), LSB)
        # within the bound it is measured, with its sign
        r = cd.table_from_charges(s, ch + 0.001 * LSB * np.array(nxt, float), LSB)
        self.assertAlmostEqual(r["lead"], 0.001, places=6)

    def test_cycle_late_fails(self):
        # a DAC whose charge follows the previous cycle's code (one cycle late)
        s = cd.table_schedule()
        ch = [(-(s[k - 1][1] if k and s[k - 1][0] else 0) * LSB if en else 0.0) for k, (en, q) in enumerate(s)]
        with self.assertRaises(cd.DacError):
            cd.table_from_charges(s, np.array(ch), LSB)


class TableRecord(unittest.TestCase):
    """A synthetic current record of the table's run: div's edges every 12 ck2 periods; in cycle k a
    change of lines 2.3 ns after div carrying g(q_k) - g(q_(k-1)) (a state function, g = G q), the pulse
    -q_k LSB from 2.9 ns for 4 ck2 periods, and after it a tail of TAIL q_k LSB decaying with TAU, part of
    which crosses into the next cycle's window."""
    G, TAIL, TAU, DT = 0.012, 0.02, 2e-9, cd.T_CK2 / 100

    def record(self, sign=1.0, spike_at=2.3e-9):
        s = cd.table_schedule()
        n = len(s)
        t_ref = cd.TABLE_NDIV * cd.T_CK2
        t = np.arange(0.0, cd.T0 + (n + 0.5) * t_ref, self.DT)
        edges = cd.T0 + np.arange(n + 1) * t_ref
        div = np.where(((t - cd.T0) % t_ref) < t_ref - cd.T_CK2, 1.8, 0.0)
        div[t < cd.T0 - cd.T_CK2] = 1.8
        i = np.zeros_like(t)
        w = 4 * cd.T_CK2
        for k, (en, q) in enumerate(s):
            q = q if en else 0
            prev = (s[k - 1][1] if s[k - 1][0] else 0) if k else 0
            e = edges[k]
            sp = (t >= e + spike_at) & (t < e + spike_at + 0.1e-9)
            i[sp] += self.G * (q - prev) * LSB / (sp.sum() * self.DT)   # the trapezoid sum: exact
            pu = (t >= e + 2.9e-9) & (t < e + 2.9e-9 + w)
            i[pu] += sign * -q * LSB / (pu.sum() * self.DT)
            ta = t >= e + 2.9e-9 + w
            i[ta] += self.TAIL * q * LSB / self.TAU * np.exp(-(t[ta] - e - 2.9e-9 - w) / self.TAU)
        return s, t, i, div, edges

    def test_known_answer(self):
        s, t, i, div, edges = self.record()
        ch = cd.table_charges(t, i, div, len(s))
        r = cd.table_from_charges(s, ch, LSB)
        # the tail's share inside its own cycle's window: from the pulse's end to the next edge - 1 ns
        t_ref = cd.TABLE_NDIV * cd.T_CK2
        f = 1 - np.exp(-(t_ref - cd.TABLE_WIN_BEFORE - 2.9e-9 - 4 * cd.T_CK2) / self.TAU)
        # c[q] = -q + G q + f TAIL q; beta = -G + (1 - f) TAIL
        want_c = np.array([(-1 + self.G + f * self.TAIL) * c for c in range(-32, 32)])
        np.testing.assert_allclose(np.array(r["charge_c"]) / LSB, want_c, atol=0.01)
        self.assertAlmostEqual(r["memory"], -self.G + (1 - f) * self.TAIL, delta=0.001)
        self.assertAlmostEqual(r["gain"], 1 - self.G - f * self.TAIL, delta=0.001)
        self.assertLess(abs(r["lead"]), 2e-4)
        self.assertLess(r["inl_lsb"], 0.02)

    def test_change_in_the_previous_window_fails(self):
        # windows opening after the change of lines (a window start 2.6 ns after div, as an SDC-late
        # code with the old table's 1.5 ns): the change is booked a cycle early and the table refuses
        s, t, i, div, edges = self.record()
        old = cd.TABLE_WIN_BEFORE
        try:
            cd.TABLE_WIN_BEFORE = -2.6e-9
            ch = cd.table_charges(t, i, div, len(s))
        finally:
            cd.TABLE_WIN_BEFORE = old
        with self.assertRaises(cd.DacError):
            cd.table_from_charges(s, ch, LSB)

    def test_wrong_sign_fails(self):
        s, t, i, div, edges = self.record(sign=-1.0)
        ch = cd.table_charges(t, i, div, len(s))
        with self.assertRaises(cd.DacError):
            cd.table_from_charges(s, ch, LSB)

    def test_garbled_record_fails(self):
        s, t, i, div, edges = self.record()
        with self.assertRaises(cd.DacError):            # a div edge missing (the record cut short)
            m = t < edges[-1] - 1e-9
            cd.table_charges(t[m], i[m], div[m], len(s))
        with self.assertRaises(cd.DacError):            # one edge too many expected
            cd.table_charges(t, i, div, len(s) + 1)
        with self.assertRaises(cd.DacError):            # records of unequal length
            cd.table_charges(t, i[:-5], div, len(s))
        bad = div.copy()
        k = np.searchsorted(t, edges[20] + 3e-9)
        bad[k:k + 50] = 0.0                             # a glitch on div: an extra edge
        with self.assertRaises(cd.DacError):
            cd.table_charges(t, i, bad, len(s))
        ch = cd.table_charges(t, i, div, len(s))
        ch[30] = np.nan
        with self.assertRaises(cd.DacError):
            cd.table_from_charges(s, ch, LSB)


if __name__ == "__main__":
    unittest.main()
