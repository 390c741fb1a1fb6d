"""Tests of benches/div_post.py on synthetic waveforms with known answers."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import div_post  # noqa: E402

VDD = 1.8
RAMP = 20e-12
NAMES = ["time"] + div_post.COLUMNS
# benches/div_seq.txt: eleven changing moduli, each of 8 to 15 three periods in a row, then 12
SEQ = [12, 11, 13, 14, 10, 12, 8, 15, 9, 14, 10] + [m for m in range(8, 16) for _ in range(3)] + [12]
MAIN_T = 346e-9                   # run 1's length: 35 periods at 2.4 GHz


def pwl(t, edges, start):
    """A 0/VDD waveform on grid t from sorted (time, level) edges with RAMP-long ramps."""
    v = np.full_like(t, VDD if start else 0.0)
    level = VDD if start else 0.0
    for te, new in edges:
        new_v = VDD if new else 0.0
        ramp = np.clip((t - te) / RAMP + 0.5, 0.0, 1.0)
        v = np.where(t >= te - RAMP / 2, level + (new_v - level) * ramp, v)
        level = new_v
    return v


def make_run(ghz, seq, tend, d2=150e-12, dm=200e-12, factor=2, lag=0, bump=None,
             late_ck2=0, t_rst=4.0e-9, drop_ck2=None, p_delay=0.5e-9, lead=1.7e-9, high=3.3e-9,
             short=(), alternate=()):
    """Columns of one run: VCO sine, ck2 = VCO/2, div edges from the modulus sequence.

    As in mmd: rst_n is taken on a falling ck2 edge and div follows a falling ck2 edge by dm,
    2 ck2 periods (plus late_ck2) after the taking edge. The periods whose index is in short, and
    every second one of a modulus in alternate sent twice or more in a row, last 8 VCO cycles less
    (cell 3 losing its state)."""
    T = 1e-9 / ghz
    t = np.arange(0.0, tend, T / 50)
    cols = {"time": t, "v(vd2)": np.full_like(t, VDD)}
    cols["v(src)"] = VDD / 2 + 0.5 * np.sin(2 * np.pi * ghz * 1e9 * t)
    ck2_r = [(2 * j + 1) * T + d2 for j in range(int(tend / (2 * T)) + 1)]
    ck2_f = [2 * j * T + d2 for j in range(1, int(tend / (2 * T)) + 1)]
    if drop_ck2 is not None:
        ck2_r = [x for x in ck2_r if abs(x - drop_ck2) > T]
        ck2_f = [x for x in ck2_f if abs(x - drop_ck2) > T]
    ck2_edges = sorted([(x, 1) for x in ck2_r] + [(x, 0) for x in ck2_f])
    cols["v(outn)"] = pwl(t, ck2_edges, False)
    cols["v(rst_n)"] = pwl(t, [(t_rst, 1)], False)
    take = min(x for x in ck2_f if x > t_rst)
    first = take + (2 + late_ck2) * 2 * T + dm
    div = [first]
    was_short = False
    for j in range(len(seq)):
        m = seq[max(0, j - lag)]
        cut = j in short or (m in alternate and j >= 1 and seq[j - 1] == m and not was_short)
        was_short = cut
        div.append(div[-1] + (factor * m - (8 if cut else 0)) * T)
    div = [x for x in div if x < tend - 0.5e-9]
    if bump:
        div = [x + (bump[1] if j >= 1 and seq[j - 1] == bump[0] else 0.0)
               for j, x in enumerate(div)]
    cols["v(div)"] = pwl(t, sorted([(x, 1) for x in div] + [(x + high, 0) for x in div]), False)
    cols["v(xmmd.pc)"] = pwl(t, sorted([(x - lead, 1) for x in div]
                                       + [(x - lead + T, 0) for x in div]), False)
    for b in range(3):
        edges, level = [], (seq[0] - 8) >> b & 1
        for j, x in enumerate(div[:-1]):
            new = (seq[min(j + 1, len(seq) - 1)] - 8) >> b & 1
            if new != level:
                edges.append((x + p_delay, new))
                level = new
        cols[f"v(p{b})"] = pwl(t, edges, (seq[0] - 8) >> b & 1)
    return cols


NODES = [f"v(xmmd.n{i})" for i in range(39)] + ["v(div)"]


def make_sb(t_as=17e-9, t_stop=(18.5e-9, 35.5e-9), t_rw=45.35e-9, tend=71e-9, d2=150e-12,
            dm=200e-12, wake=(13, 14), factor=2, offsets=(), div_in_reset=False, lead=1.0e-9):
    """Columns of run 4 and its node file: ck2 = VCO/2 except while stopped (low), rst_n low from
    t_as to t_rw, two periods of div before the reset and the wake periods after the release;
    every node at a rail but those in offsets, (index, volts off the rail) during the stop."""
    ghz = 2.4
    T = 1e-9 / ghz
    t = np.arange(0.0, tend, T / 50)
    cols = {"time": t, "v(vd2)": np.full_like(t, VDD)}
    cols["v(src)"] = VDD / 2 + 0.5 * np.sin(2 * np.pi * ghz * 1e9 * t)
    stopped = lambda x: t_stop[0] - T < x < t_stop[1] + T
    ck2_r = [x for x in ((2 * j + 1) * T + d2 for j in range(int(tend / (2 * T)) + 1))
             if not stopped(x)]
    ck2_f = [x for x in (2 * j * T + d2 for j in range(1, int(tend / (2 * T)) + 1))
             if not stopped(x)]
    cols["v(outn)"] = pwl(t, sorted([(x, 1) for x in ck2_r] + [(x, 0) for x in ck2_f]), False)
    cols["v(rst_n)"] = pwl(t, [(4.35e-9, 1), (t_as, 0), (t_rw, 1)], False)
    div = [min(x for x in ck2_f if x > 4.35e-9) + 2 * T + dm]
    div.append(div[-1] + 2 * 12 * T)
    take = min(x for x in ck2_f if x > t_rw)
    first = take + 2 * 2 * T + dm
    seq = [12, 11] + list(wake) + [12]
    after = [first]
    for m in wake:
        after.append(after[-1] + factor * m * T)
    edges = div + [x for x in after if x < tend - 0.5e-9]
    down = [(x + 2 * T, 0) for x in edges]
    if div_in_reset:
        down = [(x, v) for x, v in down] + [(25e-9, 1), (26e-9, 0)]
    cols["v(div)"] = pwl(t, sorted([(x, 1) for x in edges] + down), False)
    cols["v(xmmd.pc)"] = pwl(t, sorted([(x - lead, 1) for x in edges]
                                       + [(x - lead + T, 0) for x in edges]), False)
    for b in range(3):
        level, ev = (seq[0] - 8) >> b & 1, []
        for j, x in enumerate(edges[:-1]):
            new = (seq[min(j + 1, len(seq) - 1)] - 8) >> b & 1
            if new != level:
                ev.append((x + 0.3e-9, new))
                level = new
        cols[f"v(p{b})"] = pwl(t, ev, (seq[0] - 8) >> b & 1)
    nodes = {"time": t}
    in_stop = (t > t_stop[0]) & (t < t_stop[1])
    for i, n in enumerate(NODES):
        v = np.full_like(t, VDD if i % 2 else 0.0)
        for k, off in offsets:
            if k == i:
                v = np.where(in_stop, v + (-off if i % 2 else off), v)
        nodes[n] = v
    nodes["v(div)"] = cols["v(div)"]
    return cols, nodes


def write(folder, name, cols, names=NAMES):
    with open(os.path.join(folder, name), "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.column_stack([cols[n] for n in names]), fmt="%.6e")


def make_folder(folder, main=None, f34=None, f40=None, sb=None, ftop=3.4, fin_text=None):
    write(folder, "div_f24.txt", main or make_run(2.4, SEQ, MAIN_T))
    write(folder, "div_ftop.txt", f34 or make_run(ftop, [12, 11, 13], 71 / ftop * 1e-9))
    with open(os.path.join(folder, "div_fin.txt"), "w") as f:
        f.write(fin_text if fin_text is not None else "fin_top_ghz = %g\n" % ftop)
    write(folder, "div_f40.txt", f40 or make_run(4.0, [12, 11, 13], 18e-9))
    cols, nodes = sb or make_sb()
    write(folder, "div_sb.txt", cols)
    write(folder, "div_sb_nodes.txt", nodes, ["time"] + NODES)


def figs(**kw):
    with tempfile.TemporaryDirectory() as d:
        make_folder(d, **kw)
        return dict(div_post.figures(d))


class KnownAnswers(unittest.TestCase):
    def test_clean_run(self):
        f = figs()
        self.assertEqual(f["count_errors"], 0)
        self.assertEqual(f["div2_errors"], 0)
        self.assertEqual(f["periods_checked"], 35 + 2)
        for m in range(8, 16):
            self.assertEqual(f[f"count_errors_m{m:02d}"], 0)
        self.assertEqual(f["fmax_ghz"], 4.0)
        self.assertAlmostEqual(f["delay_ps"], 350.0, delta=1.0)
        self.assertLess(f["delay_spread_ps"], 0.5)
        self.assertEqual(f["latency_ck2"], 2.0)
        # rst_n rises at 4.0 ns; the next falling ck2 edge is 10 T + 150 ps = 4.317 ns (the next
        # rising one, 4.733 ns, is not the taking edge)
        self.assertAlmostEqual(f["rst_margin_ps"], 316.7, delta=2.0)
        self.assertAlmostEqual(f["p_lead_ns"], 1.7, delta=0.02)
        self.assertAlmostEqual(f["p_change_min_ns"], 0.5, delta=0.02)
        self.assertAlmostEqual(f["p_change_max_ns"], 0.5, delta=0.02)
        self.assertAlmostEqual(f["high_min_ns"], 3.3, delta=0.02)
        # shortest period: modulus 8, 16 VCO periods = 6.667 ns, less 3.3 ns high
        self.assertAlmostEqual(f["low_min_ns"], 3.367, delta=0.02)

    def test_low_time_of_a_long_high(self):
        f = figs(main=make_run(2.4, SEQ, MAIN_T, high=5.8e-9))
        self.assertAlmostEqual(f["high_min_ns"], 5.8, delta=0.02)
        self.assertAlmostEqual(f["low_min_ns"], 0.867, delta=0.02)

    def test_counts_in_vco_cycles_not_half(self):
        # a divider that counts VCO periods instead of /2 periods: every period wrong
        f = figs(main=make_run(2.4, SEQ, MAIN_T, factor=1))
        self.assertGreaterEqual(f["count_errors_2g4"], 35)

    def test_modulus_one_period_late(self):
        # p taking effect one period late: wrong wherever the modulus changes
        f = figs(main=make_run(2.4, SEQ, MAIN_T, lag=1))
        changes = sum(1 for a, b in zip(SEQ[:35], SEQ[1:36]) if a != b)
        self.assertGreaterEqual(f["count_errors_2g4"], changes - 1)
        self.assertGreater(f["count_errors_2g4"], 5)

    def test_spread_either_sign_and_group(self):
        up = figs(main=make_run(2.4, SEQ, MAIN_T, bump=(12, 4e-12)))
        self.assertAlmostEqual(up["delay_spread_ps"], 4.0, delta=0.3)
        self.assertAlmostEqual(up["delay_m12_ps"] - up["delay_m09_ps"], 4.0, delta=0.3)
        down = figs(main=make_run(2.4, SEQ, MAIN_T, bump=(9, -6e-12)))
        self.assertAlmostEqual(down["delay_spread_ps"], 6.0, delta=0.3)
        self.assertAlmostEqual(down["delay_m12_ps"] - down["delay_m09_ps"], 6.0, delta=0.3)

    def test_latency_one_more_cycle(self):
        f = figs(main=make_run(2.4, SEQ, MAIN_T, late_ck2=1))
        self.assertEqual(f["latency_ck2"], 3.0)

    def test_fmax_takes_the_highest_passing(self):
        f = figs(f40=make_run(4.0, [12, 11, 13], 18e-9, factor=1))
        self.assertEqual(f["fmax_ghz"], 3.4)
        self.assertEqual(f["count_errors"], 0)       # 4.0 GHz is margin only
        g = figs(f34=make_run(3.4, [12, 11, 13], 20.88e-9, factor=1))
        self.assertEqual(g["fmax_ghz"], 2.4)
        self.assertGreater(g["count_errors"], 0)

    def test_top_run_at_the_corner_frequency(self):
        f = figs(ftop=3.1)
        self.assertEqual(f["fin_top_ghz"], 3.1)
        self.assertEqual(f["count_errors"], 0)
        self.assertEqual(f["periods_checked"], 35 + 2)
        g = figs(ftop=3.1, f34=make_run(3.1, [12, 11, 13], 22.9e-9, factor=1))
        self.assertGreater(g["count_errors"], 0)
        self.assertEqual(g["fmax_ghz"], 2.4)

    def test_top_run_not_at_the_written_frequency(self):
        # the source ran at 3.4 GHz while div_fin.txt says 3.1: the run cannot be judged
        with tempfile.TemporaryDirectory() as d:
            make_folder(d, f34=make_run(3.4, [12, 11, 13], 20.88e-9), fin_text="fin_top_ghz = 3.1\n")
            with self.assertRaises(div_post.BenchError):
                div_post.figures(d)

    def test_div2_missing_edge(self):
        f = figs(f34=make_run(3.4, [12, 11, 13], 20.88e-9, drop_ck2=12e-9))
        self.assertGreater(f["div2_errors"], 0)
        self.assertEqual(f["div2_fmax_ghz"], 2.4)

    def test_dead_divider_counts_as_errors(self):
        cols = make_run(2.4, SEQ, MAIN_T)
        cols["v(div)"] = np.zeros_like(cols["time"])
        with tempfile.TemporaryDirectory() as d:
            make_folder(d, main=cols)
            with self.assertRaises(div_post.BenchError):
                div_post.figures(d)       # no edge: no delay to measure, so it cannot pass
            r = div_post.analyse(div_post.load(os.path.join(d, "div_f24.txt")), 2.4, 35)
            self.assertEqual(r["count_errors"], 35)

    def test_run_one_short(self):
        # a 2.4 GHz run that stops before its 35th period: the missing period is an error
        f = figs(main=make_run(2.4, SEQ, 335e-9))
        self.assertEqual(f["periods_checked"], 34 + 2)
        self.assertEqual(f["count_errors"], 1)
        self.assertEqual(sum(f[f"count_errors_m{m:02d}"] for m in range(8, 16)), 0)


class PerModulus(unittest.TestCase):
    def per_modulus(self, f):
        return {m: f[f"count_errors_m{m:02d}"] for m in range(8, 16)}

    def test_alternating_at_held_moduli(self):
        # cell 3 losing its state every second period at the moduli with p2 = 0: of each three
        # periods in a row the middle one is 8 VCO cycles short; 12 to 15 count right
        f = figs(main=make_run(2.4, SEQ, MAIN_T, alternate={8, 9, 10, 11}))
        self.assertEqual(self.per_modulus(f), {8: 1, 9: 1, 10: 1, 11: 1, 12: 0, 13: 0, 14: 0, 15: 0})
        self.assertEqual(f["count_errors"], 4)
        self.assertEqual(f["count_errors_2g4"], 4)

    def test_one_wrong_period_named_by_its_own_modulus(self):
        # period 2 (modulus 13, after 11 and before 14) short: neither neighbour is named
        f = figs(main=make_run(2.4, SEQ, MAIN_T, short={2}))
        self.assertEqual(self.per_modulus(f), {8: 0, 9: 0, 10: 0, 11: 0, 12: 0, 13: 1, 14: 0, 15: 0})
        # period 7 (modulus 15, set late, between 8 and 9)
        g = figs(main=make_run(2.4, SEQ, MAIN_T, short={7}))
        self.assertEqual(self.per_modulus(g), {8: 0, 9: 0, 10: 0, 11: 0, 12: 0, 13: 0, 14: 0, 15: 1})

    def test_top_run_counts_per_modulus(self):
        # a wrong period in the top-band run is named too (a required run)
        f = figs(f34=make_run(3.4, [12, 11, 13], 20.88e-9, short={1}))
        self.assertEqual(f["count_errors_m11"], 1)
        self.assertEqual(f["count_errors_m12"], 0)
        self.assertEqual(f["count_errors"], 1)


class Standby(unittest.TestCase):
    def test_clean_standby(self):
        f = figs()
        self.assertLess(f["standby_offrail_mv"], 0.01)
        self.assertAlmostEqual(f["standby_stop_ns"], 17.0, delta=1.0)
        self.assertLess(f["standby_div_max_mv"], 0.01)
        self.assertEqual(f["wake_count_errors"], 0)
        self.assertEqual(f["wake_latency_ck2"], 2.0)

    def test_worst_node_either_order(self):
        a = figs(sb=make_sb(offsets=[(5, 0.030), (22, 0.050)]))
        b = figs(sb=make_sb(offsets=[(5, 0.050), (22, 0.030)]))
        self.assertAlmostEqual(a["standby_offrail_mv"], 50.0, delta=0.5)
        self.assertAlmostEqual(b["standby_offrail_mv"], 50.0, delta=0.5)

    def test_floating_node_mid_rail(self):
        f = figs(sb=make_sb(offsets=[(8, 0.9)]))
        self.assertAlmostEqual(f["standby_offrail_mv"], 900.0, delta=1.0)

    def test_wake_miscount(self):
        f = figs(sb=make_sb(factor=1))
        self.assertEqual(f["wake_count_errors"], 2)

    def test_div_pulse_in_reset(self):
        f = figs(sb=make_sb(div_in_reset=True))
        self.assertAlmostEqual(f["standby_div_max_mv"], VDD * 1e3, delta=1.0)

    def test_clock_never_stops(self):
        with tempfile.TemporaryDirectory() as d:
            make_folder(d, sb=make_sb(t_stop=(30e-9, 30.5e-9)))
            with self.assertRaises(div_post.BenchError):
                div_post.figures(d)

    def test_node_column_missing(self):
        cols, nodes = make_sb()
        with tempfile.TemporaryDirectory() as d:
            make_folder(d, sb=(cols, nodes))
            write(d, "div_sb_nodes.txt", nodes, ["time"] + NODES[1:])
            with self.assertRaises(div_post.BenchError):
                div_post.figures(d)


class BadInput(unittest.TestCase):
    def run_main(self, folder):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            rc = div_post.main(["div_post.py", folder])
        return rc, out.getvalue(), err.getvalue()

    def test_missing_file(self):
        for name in ("div_ftop.txt", "div_fin.txt", "div_sb_nodes.txt"):
            with tempfile.TemporaryDirectory() as d:
                make_folder(d)
                os.remove(os.path.join(d, name))
                rc, out, err = self.run_main(d)
                self.assertNotEqual(rc, 0)
                self.assertEqual(out, "")
                self.assertIn("missing", err)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as d:
            make_folder(d)
            path = os.path.join(d, "div_f24.txt")
            with open(path) as f:
                lines = f.readlines()
            lines[500] = "1.0e-9 nan oops\n"
            with open(path, "w") as f:
                f.writelines(lines)
            rc, out, _ = self.run_main(d)
            self.assertNotEqual(rc, 0)
            self.assertEqual(out, "")

    def test_garbled_fin_file(self):
        for text in ("fin_top_ghz = fast\n", "f_ghz = 3.1\n", "fin_top_ghz = 31\n", ""):
            with tempfile.TemporaryDirectory() as d:
                make_folder(d, fin_text=text)
                rc, out, err = self.run_main(d)
                self.assertNotEqual(rc, 0, text)
                self.assertEqual(out, "")
                self.assertIn("div_fin.txt", err)

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as d:
            make_folder(d)
            path = os.path.join(d, "div_f40.txt")
            with open(path) as f:
                lines = f.readlines()
            lines[0] = lines[0].replace("v(xmmd.pc)", "v(other)")
            with open(path, "w") as f:
                f.writelines(lines)
            rc, _, err = self.run_main(d)
            self.assertNotEqual(rc, 0)
            self.assertIn("v(xmmd.pc)", err)

    def test_p_changing_at_the_sample(self):
        # p moving 0.1 ns before the edge that ends the modulus-8 period (6.67 ns long) cannot be
        # read: the bench's stimulus is broken and the script must say so
        with tempfile.TemporaryDirectory() as d:
            make_folder(d, main=make_run(2.4, SEQ, MAIN_T, p_delay=6.567e-9))
            rc, out, _ = self.run_main(d)
            self.assertNotEqual(rc, 0)

    def test_clean_prints_figures(self):
        with tempfile.TemporaryDirectory() as d:
            make_folder(d)
            rc, out, _ = self.run_main(d)
            self.assertEqual(rc, 0)
            self.assertIn("count_errors = 0\n", out)
            self.assertIn("delay_spread_ps = ", out)


if __name__ == "__main__":
    unittest.main()
