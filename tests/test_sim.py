"""Tests of benches/sim.py's Sim: a failed run raises, two runs never share a folder, abort() stops them.

ngspice stands replaced by a small Python program (FAKE_NGSPICE) that acts on its deck's name: 'fail'
exits 1, 'slow' sleeps a minute, 'quiet' writes nothing, anything else writes out.txt; each writes
its process id to NAME.pid first.
"""
import os
import sys
import tempfile
import threading
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sim as simmod  # noqa: E402

FAKE_NGSPICE = """
import os, sys, time
deck = sys.argv[1]
open(deck[:-3] + ".pid", "w").write(str(os.getpid()))
if "fail" in deck:
    print("fake run failed")
    sys.exit(1)
if "slow" in deck:
    time.sleep(60)
if "quiet" not in deck:
    open("out.txt", "w").write("ok")
print("done")
"""


def fake_sim(folder):
    """A Sim in folder whose ngspice is FAKE_NGSPICE."""
    folder = Path(folder)
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    s = simmod.Sim(workdir=folder, header=folder / "header.spice", netlist=folder / "cells.spice")
    s.command = [sys.executable, "-c", FAKE_NGSPICE]
    return s


def pid_of(folder, name):
    p = Path(folder) / name / f"{name}.pid"
    for _ in range(200):               # the process writes it as it starts
        if p.is_file() and p.read_text():
            return int(p.read_text())
        time.sleep(0.02)
    raise AssertionError(f"{name} never started")


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


class RunTest(unittest.TestCase):
    def test_good_run_writes_its_deck(self):
        with tempfile.TemporaryDirectory() as d:
            s = fake_sim(d)
            folder = s.run("good", "r1 a 0 1k", outputs=("out.txt",))
            self.assertEqual(folder, Path(d).resolve() / "good")
            deck = (folder / "good.sp").read_text()
            self.assertIn(f".include {Path(d).resolve() / 'header.spice'}", deck)
            self.assertTrue(deck.rstrip().endswith(".end"))
            self.assertEqual(s.running(), [])

    def test_failed_or_silent_run_raises(self):
        with tempfile.TemporaryDirectory() as d:
            s = fake_sim(d)
            with self.assertRaises(simmod.SimError):
                s.run("fail", "", outputs=("out.txt",))
            with self.assertRaises(simmod.SimError):
                s.run("quiet", "", outputs=("out.txt",))
            self.assertEqual(s.running(), [])

    def test_missing_program_raises(self):
        with tempfile.TemporaryDirectory() as d:
            s = fake_sim(d)
            s.command = [os.path.join(d, "no-such-ngspice")]
            with self.assertRaises(simmod.SimError):
                s.run("good", "")


class ConcurrencyTest(unittest.TestCase):
    def test_one_folder_one_run(self):
        """A second run under a name that is running raises; another name runs beside it."""
        with tempfile.TemporaryDirectory() as d:
            s = fake_sim(d)
            errors = []
            t = threading.Thread(target=lambda: errors.append(self._catch(s.run, "slow_a", "")))
            t.start()
            pid = pid_of(d, "slow_a")
            with self.assertRaises(simmod.SimError) as e:
                s.run("slow_a", "")
            self.assertIn("another run", str(e.exception))
            self.assertEqual(s.run("good_b", "", outputs=("out.txt",)).name, "good_b")
            s.abort("test over")
            t.join(10)
            self.assertFalse(t.is_alive())
            self.assertFalse(alive(pid))
            self.assertIsInstance(errors[0], simmod.SimError)

    def test_abort_kills_the_running_and_refuses_the_rest(self):
        with tempfile.TemporaryDirectory() as d:
            s = fake_sim(d)
            errors = []
            threads = [threading.Thread(target=lambda n=n: errors.append(self._catch(s.run, n, "")))
                       for n in ("slow_1", "slow_2")]
            for t in threads:
                t.start()
            pids = [pid_of(d, n) for n in ("slow_1", "slow_2")]
            self.assertEqual(s.running(), ["slow_1", "slow_2"])
            t0 = time.monotonic()
            s.abort("a step failed")
            for t in threads:
                t.join(10)
            self.assertLess(time.monotonic() - t0, 10)           # not the sleepers' minute
            self.assertEqual([alive(p) for p in pids], [False, False])
            self.assertTrue(all(isinstance(e, simmod.SimError) for e in errors))
            self.assertEqual(s.running(), [])
            with self.assertRaises(simmod.SimError) as e:
                s.run("good", "")
            self.assertIn("a step failed", str(e.exception))

    @staticmethod
    def _catch(fn, *a):
        try:
            fn(*a)
        except Exception as e:         # handed to the test thread
            return e
        return None


if __name__ == "__main__":
    unittest.main()
