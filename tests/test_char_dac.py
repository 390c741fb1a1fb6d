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


class Figures(unittest.TestCase):
    def test_ideal_line(self):
        codes = list(range(-32, 32))
        q = [c * 1.05 * LSB + 0.3e-15 for c in codes]
        f = cd.dac_figures(codes, q, LSB)
        self.assertAlmostEqual(f["gain"], 1.05, places=9)
        self.assertAlmostEqual(f["offset_c"], 0.3e-15, delta=1e-24)
        self.assertLess(f["inl_lsb"], 1e-9)
        self.assertLess(f["dnl_lsb"], 1e-9)
        self.assertAlmostEqual(f["zero_c"], 0.3e-15, delta=1e-24)

    def test_one_wide_step(self):
        # code 0 -> 1 is 1.5 LSB, every other step 1 LSB: DNL 0.5 there (in fitted LSB, near 0.5)
        codes = np.arange(-32, 32)
        q = codes * LSB + np.where(codes >= 1, 0.5 * LSB, 0.0)
        f = cd.dac_figures(list(codes), list(q), LSB)
        k = int(np.argmax(np.abs(f["dnl"])))
        self.assertEqual(codes[k], 0)                 # the step from 0 to 1
        self.assertAlmostEqual(f["dnl_lsb"], 0.5, delta=0.02)
        self.assertGreater(f["gain"], 1.0)            # the wide step raises the fitted slope
        self.assertLess(f["gain"], 1.02)

    def test_bow_inl(self):
        # a parabola of 1 LSB at the ends about the line: INL about 2/3 LSB at the ends, 1/3 mid
        codes = np.arange(-32, 32)
        q = codes * LSB + LSB * (codes / 32.0) ** 2
        f = cd.dac_figures(list(codes), list(q), LSB)
        self.assertAlmostEqual(f["gain"], 1.0, delta=0.02)
        self.assertGreater(f["inl_lsb"], 0.55)
        self.assertLess(f["inl_lsb"], 0.75)
        self.assertAlmostEqual(f["inl"][32], -f["inl_lsb"] / 2, delta=0.05)   # code 0 below the line

    def test_order_does_not_matter(self):
        codes = np.arange(-32, 32)
        q = codes * LSB * 0.9 + LSB * 0.2 * (codes == 5)
        a = cd.dac_figures(list(codes), list(q), LSB)
        b = cd.dac_figures(list(codes[::-1]), list(q[::-1]), LSB)
        self.assertAlmostEqual(a["gain"], b["gain"], places=12)
        self.assertAlmostEqual(a["inl_lsb"], b["inl_lsb"], places=12)
        self.assertAlmostEqual(a["dnl_lsb"], b["dnl_lsb"], places=12)
        self.assertAlmostEqual(a["gain"], 0.9, delta=0.01)

    def test_wrong_sign_fails(self):
        codes = list(range(-32, 32))
        with self.assertRaises(cd.DacError):
            cd.dac_figures(codes, [-c * LSB for c in codes], LSB)

    def test_garbled_inputs_fail(self):
        codes = list(range(-32, 32))
        q = [c * LSB for c in codes]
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
        self.assertEqual(cd.bits(-32), [0, 0, 0, 0, 0, 1])
        self.assertEqual(cd.bits(-1), [1, 1, 1, 1, 1, 1])
        self.assertEqual(cd.bits(5), [1, 0, 1, 0, 0, 0])
        with self.assertRaises(cd.DacError):
            cd.bits(32)

    def _charges(self, w, a, beta, s=None):
        s = cd.schedule() if s is None else s
        ch = []
        for k, (en, q) in enumerate(s):
            if not en:
                ch.append(0.01 * LSB)
                continue
            prev = s[k - 1][1] if k and s[k - 1][0] else 0
            ch.append(LSB * (a + sum(wk for wk, b in zip(w, cd.bits(q)) if b) + beta * prev))
        return s, np.array(ch)

    def test_fit_recovers_weights_and_memory(self):
        w = [0.9, 2.0, 4.1, 7.9, 16.2, -32.5]
        s, ch = self._charges(w, -0.4, -0.02)
        f = cd.fit_weights(s, ch, LSB)
        self.assertTrue(np.allclose(f["w"], w, atol=1e-9))
        self.assertAlmostEqual(f["a"], -0.4, places=9)
        self.assertAlmostEqual(f["beta"], -0.02, places=9)
        self.assertLess(f["resid_lsb"], 1e-9)
        codes, q = cd.static_charges(f, LSB)
        # held code -1: a + every weight + beta x (-1)
        self.assertAlmostEqual(q[codes.index(-1)] / LSB, -0.4 + sum(w) + 0.02, places=9)
        fig = cd.dac_figures(codes, q, LSB)
        k = int(np.argmax(np.abs(fig["dnl"])))
        self.assertEqual(codes[k], -1)          # the major carry, -1 to 0, is the widest step
        self.assertAlmostEqual(cd.off_charges(s, ch)[0], 0.01 * LSB)

    def test_fit_sign_of_memory(self):
        w = [1, 2, 4, 8, 16, -32]
        _, ch_p = self._charges(w, 0.0, +0.03)
        _, ch_n = self._charges(w, 0.0, -0.03)
        s = cd.schedule()
        self.assertAlmostEqual(cd.fit_weights(s, ch_p, LSB)["beta"], 0.03, places=9)
        self.assertAlmostEqual(cd.fit_weights(s, ch_n, LSB)["beta"], -0.03, places=9)

    def test_fit_fails_on_garbled_input(self):
        w = [1, 2, 4, 8, 16, -32]
        s, ch = self._charges(w, 0.0, 0.0)
        with self.assertRaises(cd.DacError):
            cd.fit_weights(s, ch[:-1], LSB)
        bad = ch.copy()
        bad[3] = float("nan")
        with self.assertRaises(cd.DacError):
            cd.fit_weights(s, bad, LSB)
        # codes that leave bit 3 never set: the weights are not determined
        s2 = [(1, 0)] * 3 + [(1, q) for q in (1, 2, 4, 16, -32, 0, 1, 2)]
        _, ch2 = self._charges(w, 0.0, 0.0, s2)
        with self.assertRaises(cd.DacError):
            cd.fit_weights(s2, ch2, LSB)
        with self.assertRaises(cd.DacError):
            cd.off_charges(s2, ch2)

    def test_lsb(self):
        # Icp at trim 16 is 100 uA; T_ck2 at 1.2 GHz 0.8333 ns: Icp T / 32 = 2.604 fC
        self.assertAlmostEqual(cd.lsb_charge(16) * 1e15, 2.6042, places=3)
        self.assertAlmostEqual(cd.idac(16) * 1e6, 25.0, places=9)

    def test_report(self):
        r = {"trim": 16, "vout": 0.9, "gain": 1.01, "inl_lsb": 0.1, "dnl_lsb": 0.2, "zero_c": 0.1e-15,
             "off_c": 1e-18, "power_w": 2e-4,
             "fit": {"a": 0.0, "w": [1, 2, 4, 8, 16, -32], "beta": -0.02, "resid_lsb": 0.05}}
        buf = io.StringIO()
        cd.report([r, dict(r, vout=0.5, gain=0.98)], out=buf)
        text = buf.getvalue()
        self.assertIn("gain_t16_v09 = 1.0100", text)
        self.assertIn("gain_min = 0.9800", text)
        self.assertIn("gain_max = 1.0100", text)
        self.assertIn("power_uw = 200.0", text)
        self.assertIn("weight_lsb_t16_v09_b5 = -32.000", text)
        self.assertIn("memory = 0.0200", text)
        self.assertIn("fit_resid_lsb = 0.050", text)


if __name__ == "__main__":
    unittest.main()
