"""Tests of benches/cycles_post.py on synthetic records with known answers."""
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cycles_post as cp  # noqa: E402

VDD = 1.8
DT = 2e-12


def write_raw(path, vectors):
    """Write an ngspice-style binary raw file (real, double) holding `vectors` (time first)."""
    names = list(vectors)
    n = len(vectors[names[0]])
    head = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    for i, name in enumerate(names):
        head.append(f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    data = np.column_stack([np.asarray(vectors[k], dtype="<f8") for k in names])
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(data.astype("<f8").tobytes())


def square(t, edges, high=4e-9, ramp=50e-12):
    """0..VDD pulses of length `high` starting at each edge, with linear ramps."""
    v = np.zeros_like(t)
    for e in edges:
        v = np.maximum(v, np.clip((t - e) / ramp, 0, 1) * np.clip((e + high - t) / ramp + 1, 0, 1))
    return VDD * v


def divider(t, f, t1, periods, counted=None):
    """Divided edges from edge 1 at t1 (0.3 of a VCO cycle after a zero crossing) and the p pins
    sending the pattern; `counted` (moduli) makes the divider count otherwise than it was sent."""
    T = 1.0 / f
    t1 = (np.floor(t1 / T) + 0.3) * T
    mods = [cp.PATTERN[j % len(cp.PATTERN)] for j in range(periods)]
    edges = [t1]
    for m in (counted or mods):
        edges.append(edges[-1] + 2 * m * T)
    edges = np.array(edges)
    p = np.full((3, len(t)), 0.0)
    for j, m in enumerate(mods):
        start = 0.0 if j == 0 else edges[j - 1] + 0.5e-9
        for b in range(3):
            p[b][t >= start] = VDD * ((m - 8) >> b & 1)
    return edges, p


def k_record(f, vctl, t_end=60e-9):
    t = np.arange(0, t_end, DT)
    edges, p = divider(t, f, 14e-9, 4)
    return {"time": t, "vd": np.sin(2 * np.pi * f * t), "v(div)": square(t, edges[edges < t_end]),
            "v(ref)": square(t, np.arange(1e-9, t_end, 10e-9)), "v(vctl)": np.full_like(t, vctl),
            "v(p0)": p[0], "v(p1)": p[1], "v(p2)": p[2]}


def edge_code(j, shift=0):
    """The DAC code sent for divided edge j (1-based): the pattern on edges 4 .. 13, period 10."""
    return cp.DAC_CODES[(j - cp.DAC_FIRST_EDGE - shift) % len(cp.DAC_CODES)]


def thermometer_pins(t, edges, dac_en=True):
    """dr0..dr6, dc0..dc6 set 0.5 ns after each divided edge to that edge's code."""
    pins = {f"v(d{k}{i})": np.zeros_like(t) for k in "rc" for i in range(7)}
    for j, e in enumerate(edges, start=1):
        u = edge_code(j) + 32
        m, l = u // 8, u % 8
        sel = t >= e + 0.5e-9
        for i in range(7):
            pins[f"v(dr{i})"][sel] = VDD * (m > i)
            pins[f"v(dc{i})"][sel] = VDD * (l > i)
    pins["v(dac_en)"] = np.full_like(t, VDD if dac_en else 0.0)
    return pins


def dac_current(t, edges, gain=2.6e-15, shift=0, noise=0.0, seed=1):
    """The DAC's pulse after each divided edge: charge -gain x code (the code `shift` edges earlier),
    as a current from 2.5 to 5.8 ns after the edge, plus a charge of `noise` (sigma, coulombs) a cycle."""
    rng = np.random.default_rng(seed)
    i = np.zeros_like(t)
    for j, e in enumerate(edges, start=1):
        qd = -gain * edge_code(j, shift) + noise * rng.standard_normal()
        sel = (t >= e + 2.5e-9) & (t < e + 5.8e-9)
        if sel.any():
            i[sel] += qd / (np.count_nonzero(sel) * DT)
    return i


def case_record(lag, f=2.42e9, icp=100e-6, ibleed=12.5e-6, t_end=150e-9, dac=None):
    """A run in lock: divided edges `lag` behind reference edges on average; the pump's current is
    Icp from each reference edge to its divided edge, less the offset current from the first up on.
    dac: None (the DAC off) or the keywords of dac_current (the DAC on)."""
    t = np.arange(0, t_end, DT)
    edges, p = divider(t, f, 14e-9, 13)
    # reference edges placed so that the divided edges 4 .. 13 lag them by `lag` on average
    k = np.arange(10)
    r0 = np.mean(edges[3:13] - k * 10e-9) - lag
    refs = r0 + 10e-9 * np.arange(-3, 12)
    refs = refs[(refs > 0) & (refs < t_end)]
    release = r0 - 13e-9
    i = np.zeros_like(t)
    first_up = refs[refs > release][0]
    for r in refs[refs > release]:
        d = edges[edges > r][0]
        i[(t >= r) & (t < d)] += icp
    i[t >= first_up] -= ibleed
    if dac is not None:
        i = i + dac_current(t, edges, **dac)
    pins = thermometer_pins(t, edges, dac_en=dac is not None)
    return {**pins, "time": t, "vd": np.sin(2 * np.pi * f * t), "v(div)": square(t, edges[edges < t_end]),
            "v(ref)": square(t, refs), "v(vctl)": np.full_like(t, 1.0),
            "v(xip.cpout)": np.full_like(t, 1.0), "v(xip.xlf.n1)": np.full_like(t, 1.0),
            "v(p0)": p[0], "v(p1)": p[1], "v(p2)": p[2],
            "ir1": 0.5 * i, "ir3": 0.25 * i, "ic2": 0.25 * i,
            "v(pfd_rst_n)": VDD * np.clip((t - release) / 100e-12, 0, 1)}


def write_set(folder, f1=2.41e9, f2=2.43e9, lag_lag=1.75e-9, lag_lead=0.75e-9, skip=(), dac=None,
              dac_lead=None):
    # by default a DAC of a hundredth of the cell's gain, so that the pump's figures keep their answers
    dac = {"gain": 0.026e-15} if dac is None else dac
    recs = {"k1": k_record(f1, 0.9), "k2": k_record(f2, 1.1),
            "lag": case_record(lag_lag, dac=dac), "lead": case_record(lag_lead, dac=dac_lead or dac),
            "lag_off": case_record(lag_lag), "lead_off": case_record(lag_lead)}
    for name, rec in recs.items():
        if name not in skip:
            write_raw(Path(folder) / f"cycles_{name}.raw", rec)


class TestPieces(unittest.TestCase):
    def test_frequency_known(self):
        t = np.arange(0, 40e-9, DT)
        f = cp.vco_frequency(t, np.sin(2 * np.pi * 2.42e9 * t + 0.3), 5e-9)
        self.assertAlmostEqual(f / 2.42e9, 1.0, places=5)

    def test_kvco_sign_both_orders(self):
        self.assertAlmostEqual(cp.kvco(2.41e9, 0.9, 2.43e9, 1.1), 100e6)
        self.assertAlmostEqual(cp.kvco(2.43e9, 1.1, 2.41e9, 0.9), 100e6)
        self.assertAlmostEqual(cp.kvco(2.43e9, 0.9, 2.41e9, 1.1), -100e6)
        with self.assertRaises(cp.PostError):
            cp.kvco(2.4e9, 1.0, 2.41e9, 1.0)

    def test_correction_signs(self):
        # positive gain: a lag wants charge in (positive), a lead charge out (negative)
        self.assertEqual(cp.correction(400e-15, -300e-15, 50e6), (400e-15, 300e-15, 300e-15))
        self.assertEqual(cp.correction(300e-15, -400e-15, 50e6), (300e-15, 400e-15, 300e-15))
        # a negative gain turns both: the same charges now make the error grow
        self.assertEqual(cp.correction(400e-15, -300e-15, -50e6), (-400e-15, -300e-15, -400e-15))
        # a charge of the wrong sign in one case is the figure
        self.assertEqual(cp.correction(400e-15, 20e-15, 50e6)[2], -20e-15)
        with self.assertRaises(cp.PostError):
            cp.correction(1e-15, -1e-15, 0.0)

    def test_integrate_known(self):
        t = np.linspace(0, 100e-9, 1001)
        self.assertAlmostEqual(cp.integrate(t, np.full_like(t, 2e-6), 10e-9, 60e-9), 100e-15, delta=1e-20)
        with self.assertRaises(cp.PostError):
            cp.integrate(t, t, 50e-9, 120e-9)

    def test_count_errors(self):
        t = np.arange(0, 80e-9, DT)
        f = 2.42e9
        edges, p = divider(t, f, 10e-9, 5)
        plist = cp.periods(t, np.sin(2 * np.pi * f * t), edges, p, VDD)
        self.assertEqual([q["modulus"] for q in plist], list(cp.PATTERN[:5]))
        self.assertEqual([q["count"] for q in plist], [2 * m for m in cp.PATTERN[:5]])
        self.assertEqual(cp.count_errors(plist), 0)
        # the divider counting 14 in the third period where 13 was sent: one error
        edges2, p2 = divider(t, f, 10e-9, 5, counted=[12, 12, 14, 11, 13])
        plist2 = cp.periods(t, np.sin(2 * np.pi * f * t), edges2, p2, VDD)
        self.assertEqual([q["count"] for q in plist2], [24, 24, 28, 22, 26])
        self.assertEqual(cp.count_errors(plist2), 1)

    def test_edges_on_the_vco_crossings(self):
        # mmd's delay puts each divided edge on a VCO crossing, a picosecond either side at random: a
        # count between the bare edges gains or loses cycles; the shifted windows count every one right
        t = np.arange(0, 80e-9, DT)
        f = 2.42e9
        T = 1.0 / f
        edges, p = divider(t, f, 10e-9, 5)
        edges = edges - 0.3 * T + np.array([1e-12, -1e-12, 1e-12, -1e-12, -1e-12, 1e-12])
        vd = np.sin(2 * np.pi * f * t)
        bare = [int(np.count_nonzero((cp.crossings(t, vd, 0.0) > a) & (cp.crossings(t, vd, 0.0) <= b)))
                for a, b in zip(edges[:-1], edges[1:])]
        self.assertNotEqual(bare, [2 * m for m in cp.PATTERN[:5]])
        plist = cp.periods(t, vd, edges, p, VDD)
        self.assertEqual([q["count"] for q in plist], [2 * m for m in cp.PATTERN[:5]])
        # a modulus counted wrong still shows with the edges on the crossings
        edges2, p2 = divider(t, f, 10e-9, 5, counted=[12, 12, 14, 11, 13])
        edges2 = edges2 - 0.3 * T + 1e-12
        self.assertEqual(cp.count_errors(cp.periods(t, vd, edges2, p2, VDD)), 1)

    def test_spread_edge_phase_fails(self):
        t = np.arange(0, 80e-9, DT)
        f = 2.42e9
        T = 1.0 / f
        edges, p = divider(t, f, 10e-9, 5)
        edges = edges + np.array([0.0, 0.25, 0.5, 0.75, 0.1, 0.6]) * T
        with self.assertRaises(cp.PostError):
            cp.periods(t, np.sin(2 * np.pi * f * t), edges, p, VDD)

    def test_pattern_checked(self):
        plist = [{"modulus": m, "count": 2 * m, "start": 0} for m in (12, 12, 13, 11)]
        cp.check_pattern(plist)
        plist[2]["modulus"] = 11
        with self.assertRaises(cp.PostError):
            cp.check_pattern(plist)

    def test_window(self):
        refs = np.arange(1e-9, 200e-9, 10e-9)
        t0, t1, first = cp.ten_cycle_window(refs, 35e-9)
        self.assertAlmostEqual(first, 51e-9)
        self.assertAlmostEqual(t0, 49e-9)
        self.assertAlmostEqual(t1, 149e-9)


class TestDac(unittest.TestCase):
    def test_thermometer_code(self):
        t = np.array([0.0, 1.0])
        for q in (-32, -24, -1, 0, 7, 8, 23, 31):
            u = q + 32
            rows = [np.full(2, VDD * (u // 8 > i)) for i in range(7)]
            cols = [np.full(2, VDD * (u % 8 > i)) for i in range(7)]
            self.assertEqual(cp.thermometer_code(t, rows, cols, 0.5, VDD), q)
        rows = [np.full(2, VDD * (i in (0, 2))) for i in range(7)]     # not a thermometer
        with self.assertRaises(cp.PostError):
            cp.thermometer_code(t, rows, [np.zeros(2)] * 7, 0.5, VDD)
        with self.assertRaises(cp.PostError):                          # a pin mid-swing
            cp.thermometer_code(t, [np.full(2, 0.9)] + [np.zeros(2)] * 6, [np.zeros(2)] * 7, 0.5, VDD)

    def test_pattern_late_and_sign(self):
        c = np.asarray(cp.DAC_CODES, dtype=float)
        self.assertEqual(min(c), -24)
        self.assertEqual(max(c), 24)
        self.assertAlmostEqual(cp.dac_correlation(c, -2.6e-15 * c), 1.0, places=9)
        self.assertAlmostEqual(cp.dac_correlation(c, 2.6e-15 * c), -1.0, places=9)
        self.assertLess(abs(cp.dac_correlation(c, -2.6e-15 * np.roll(c, 1))), 0.05)
        with self.assertRaises(cp.PostError):
            cp.pearson(c, np.ones_like(c))

    def test_known_answer(self):
        # charges -k x code plus 0.3 fC of noise a cycle: ~1, and k read back
        with tempfile.TemporaryDirectory() as d:
            write_set(d, dac={"noise": 0.3e-15})
            res = cp.analyse(d, VDD)
        self.assertGreater(res["dac_corr"], 0.999)
        self.assertAlmostEqual(res["dac_fc_per_code_lag"], 2.6, delta=0.05)
        self.assertAlmostEqual(res["dac_fc_per_code_lead"], 2.6, delta=0.05)
        # the pump's figures are the DAC-on runs' (the pattern's codes sum to -2: +5.2 fC)
        self.assertAlmostEqual(res["charge_lag_fc"], 505, delta=6)

    def test_one_cycle_late(self):
        with tempfile.TemporaryDirectory() as d:
            write_set(d, dac={"shift": 1})
            res = cp.analyse(d, VDD)
        self.assertLess(abs(res["dac_corr"]), 0.1)

    def test_wrong_sign(self):
        with tempfile.TemporaryDirectory() as d:
            write_set(d, dac={"gain": -2.6e-15})
            res = cp.analyse(d, VDD)
        self.assertLess(res["dac_corr"], -0.99)

    def test_worse_case_is_the_figure(self):
        with tempfile.TemporaryDirectory() as d:
            write_set(d, dac={"gain": 2.6e-15}, dac_lead={"shift": 1})
            res = cp.analyse(d, VDD)
        self.assertGreater(res["dac_corr_lag"], 0.999)
        self.assertEqual(res["dac_corr"], res["dac_corr_lead"])

    def test_missing_off_run_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_set(d, skip=("lead_off",))
            with self.assertRaises(cp.PostError):
                cp.analyse(d, VDD)

    def test_garbled_off_run_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_set(d)
            p = Path(d) / "cycles_lag_off.raw"
            p.write_bytes(p.read_bytes()[:7000])
            with self.assertRaises(cp.PostError):
                cp.analyse(d, VDD)

    def test_off_run_with_the_dac_on_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_set(d)
            write_raw(Path(d) / "cycles_lag_off.raw", case_record(1.75e-9, dac={"gain": 2.6e-15}))
            with self.assertRaises(cp.PostError):
                cp.analyse(d, VDD)


class TestWhole(unittest.TestCase):
    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as d:
            write_set(d)
            res = cp.analyse(d, VDD)
        # 10 cycles x (100 uA x lag - 12.5 uA x 10 ns): +-500 fC for lags of 1.75 and 0.75 ns
        self.assertAlmostEqual(res["charge_lag_fc"], 500, delta=5)
        self.assertAlmostEqual(res["charge_lead_fc"], -500, delta=5)
        self.assertAlmostEqual(res["correction_fc"], 500, delta=5)
        self.assertAlmostEqual(res["kvco_mhz_per_v"], 100, delta=0.1)
        self.assertAlmostEqual(res["lag_lag_ns"], 1.75, delta=0.01)
        self.assertAlmostEqual(res["lag_lead_ns"], 0.75, delta=0.01)
        self.assertEqual(res["count_errors"], 0)
        self.assertEqual(res["periods"], 4 + 4 + 13 + 13)

    def test_unequal_cases_both_orders(self):
        with tempfile.TemporaryDirectory() as d:
            write_set(d, lag_lag=1.55e-9, lag_lead=0.75e-9)
            res = cp.analyse(d, VDD)
        self.assertAlmostEqual(res["correction_fc"], 300, delta=5)
        with tempfile.TemporaryDirectory() as d:
            write_set(d, lag_lag=1.75e-9, lag_lead=0.95e-9)
            res = cp.analyse(d, VDD)
        self.assertAlmostEqual(res["correction_fc"], 300, delta=5)

    def test_negative_gain_swaps_the_sign(self):
        with tempfile.TemporaryDirectory() as d:
            write_set(d, f1=2.43e9, f2=2.41e9)
            res = cp.analyse(d, VDD)
        self.assertAlmostEqual(res["correction_fc"], -500, delta=5)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_set(d, skip=("lead",))
            with self.assertRaises(cp.PostError):
                cp.analyse(d, VDD)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_set(d)
            p = Path(d) / "cycles_lag.raw"
            p.write_bytes(p.read_bytes()[:5000])
            with self.assertRaises(cp.PostError):
                cp.analyse(d, VDD)

    def test_main_exit_codes(self):
        with tempfile.TemporaryDirectory() as d:
            old = os.environ.pop("SIGNOFF_VDD", None)
            try:
                self.assertNotEqual(cp.main(["x", d]), 0)
                os.environ["SIGNOFF_VDD"] = "1.8"
                self.assertNotEqual(cp.main(["x", d]), 0)     # empty folder
            finally:
                if old is None:
                    os.environ.pop("SIGNOFF_VDD", None)
                else:
                    os.environ["SIGNOFF_VDD"] = old


if __name__ == "__main__":
    unittest.main()
