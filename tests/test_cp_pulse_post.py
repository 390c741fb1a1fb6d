"""Tests of benches/cp_pulse_post.py: known pulse charges, offset cancelling, factor 2, order, signs, bad input."""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import cp_pulse_post  # noqa: E402

DECK = ".param t0=100n tl=300n ts=200n tw=30n td=5n tpw=1n nlev=5 vlo=0.5 vstep=0.2\n.param tedge=50p tr=10n\n"
SCHED = {"t0": 100e-9, "tl": 300e-9, "ts": 200e-9, "tw": 30e-9, "nlev": 5, "vlo": 0.5, "vstep": 0.2}


def record(i_up=100e-6, i_dn=100e-6, offset=-12.5e-6, up_at=None, dn_at=None, dt=0.05e-9):
    """A pump's record on the deck's schedule: a 1 ns up pulse of i_up in window 1 and a 1 ns down pulse
    of i_dn in window 2 of every level, on a constant offset; i_up and i_dn may be functions of the
    level index."""
    t = np.arange(0.0, 1.6e-6 + dt / 2, dt)
    i = np.full_like(t, offset)
    v = np.full_like(t, 0.5)
    for k in range(5):
        start = 100e-9 + k * 300e-9
        v[t >= start] = 0.5 + 0.2 * k
        w0 = start + 200e-9
        up = i_up(k) if callable(i_up) else i_up
        dn = i_dn(k) if callable(i_dn) else i_dn
        i[(t >= w0 + 30e-9 + 5e-9) & (t < w0 + 30e-9 + 6e-9)] += up
        i[(t >= w0 + 60e-9 + 5e-9) & (t < w0 + 60e-9 + 6e-9)] -= dn
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    return {"time": t, "iout_a": i, "qout_c": q, "vout_v": v}


class Charges(unittest.TestCase):
    def test_known_charges(self):
        levels = cp_pulse_post.charges(record(), SCHED)
        self.assertEqual([round(lv, 3) for lv, _, _ in levels], [0.5, 0.7, 0.9, 1.1, 1.3])
        for _, qup, qdn in levels:
            self.assertAlmostEqual(qup * 1e15, 100.0, delta=0.6)  # 100 uA x 1 ns
            self.assertAlmostEqual(qdn * 1e15, 100.0, delta=0.6)

    def test_offset_cancels(self):
        a = cp_pulse_post.figures({16: record(offset=0.0)}, SCHED)
        b = cp_pulse_post.figures({16: record(offset=-40e-6)}, SCHED)
        self.assertAlmostEqual(a["pulse_mismatch_pct"], b["pulse_mismatch_pct"], places=6)
        self.assertAlmostEqual(a["qup_fc_min"], b["qup_fc_min"], places=6)

    def test_mismatch_value_and_factor_two(self):
        small = cp_pulse_post.figures({16: record(i_up=101e-6, i_dn=99e-6)}, SCHED)["pulse_mismatch_pct"]
        large = cp_pulse_post.figures({16: record(i_up=102e-6, i_dn=98e-6)}, SCHED)["pulse_mismatch_pct"]
        self.assertAlmostEqual(small, 2.0, delta=0.02)
        self.assertAlmostEqual(large, 4.0, delta=0.04)

    def test_either_sign_of_difference(self):
        a = cp_pulse_post.figures({16: record(i_up=103e-6, i_dn=100e-6)}, SCHED)["pulse_mismatch_pct"]
        b = cp_pulse_post.figures({16: record(i_up=100e-6, i_dn=103e-6)}, SCHED)["pulse_mismatch_pct"]
        self.assertAlmostEqual(a, b, delta=1e-6)
        self.assertAlmostEqual(a, 100 * 3 / 101.5, delta=0.03)

    def test_worst_in_both_orders(self):
        bad_level = lambda k: 105e-6 if k == 3 else 100e-6  # noqa: E731
        one = cp_pulse_post.figures({0: record(i_up=101e-6), 31: record(i_up=bad_level)}, SCHED)
        two = cp_pulse_post.figures({0: record(i_up=bad_level), 31: record(i_up=101e-6)}, SCHED)
        self.assertEqual(one["pulse_worst_code"], 31)
        self.assertEqual(two["pulse_worst_code"], 0)
        self.assertAlmostEqual(one["pulse_worst_vout_v"], 1.1, places=6)
        self.assertAlmostEqual(one["pulse_mismatch_pct"], two["pulse_mismatch_pct"], places=9)
        self.assertAlmostEqual(one["pulse_mismatch_pct"], 100 * 5 / 102.5, delta=0.05)

    def test_swapped_pulse_fails(self):
        # a down pulse that raises out (a swapped edge or sign) is no charge to compare
        with self.assertRaises(cp_pulse_post.PostError):
            cp_pulse_post.charges(record(i_dn=-100e-6), SCHED)

    def test_output_off_schedule_fails(self):
        rec = record()
        rec["vout_v"] = rec["vout_v"] + 0.05
        with self.assertRaises(cp_pulse_post.PostError):
            cp_pulse_post.charges(rec, SCHED)

    def test_short_record_fails(self):
        rec = record()
        keep = rec["time"] < 1.2e-6
        with self.assertRaises(cp_pulse_post.PostError):
            cp_pulse_post.charges({k: v[keep] for k, v in rec.items()}, SCHED)


class Files(unittest.TestCase):
    def write(self, folder, records, deck=DECK, header="time iout_a qout_c vout_v"):
        with open(os.path.join(folder, "run.sp"), "w") as f:
            f.write("* bench\n" + deck)
        for code, rec in records.items():
            with open(os.path.join(folder, f"cp_pulse_{code}"), "w") as f:
                f.write(f" {header}\n")
                for row in zip(rec["time"], rec["iout_a"], rec["qout_c"], rec["vout_v"]):
                    f.write(" %.12e %.12e %.12e %.12e\n" % row)

    def run_main(self, folder):
        return subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "cp_pulse_post.py"), folder],
                              capture_output=True, text=True)

    def test_schedule_from_deck(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, {})
            sched = cp_pulse_post.schedule(os.path.join(d, "run.sp"))
        for key, value in SCHED.items():
            self.assertAlmostEqual(sched[key], value, places=15)

    def test_main_prints_figure(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, {c: record(i_up=101e-6, i_dn=99e-6) for c in (0, 16, 31)})
            proc = self.run_main(d)
        self.assertEqual(proc.returncode, 0, proc.stderr)
        values = dict(line.split(" = ") for line in proc.stdout.splitlines())
        self.assertAlmostEqual(float(values["pulse_mismatch_pct"]), 2.0, delta=0.03)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, {0: record(), 16: record()})
            proc = self.run_main(d)
        self.assertNotEqual(proc.returncode, 0)
        self.assertNotIn("pulse_mismatch_pct", proc.stdout)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, {c: record() for c in (0, 16, 31)}, header="time i(vout) v(qout) v(out)")
            proc = self.run_main(d)
        self.assertNotEqual(proc.returncode, 0)

    def test_deck_without_schedule_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, {c: record() for c in (0, 16, 31)}, deck=".param t0=100n\n")
            proc = self.run_main(d)
        self.assertNotEqual(proc.returncode, 0)


if __name__ == "__main__":
    unittest.main()
