"""Synthesis check of Kutani's logic: kutani_logic through Yosys (read_slang, synth, the kit's sky130hd
Liberty through dfflibmap and abc) must infer no latch and leave no cell unmapped to the kit's library.

Runs yosys once for the module; its report lines give the figures. A missing tool, library or RTL file
fails the test (it never skips).
"""
import glob
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL_ORDER = ["kutani_sync2", "kutani_rstsync", "kutani_mash2", "kutani_regs", "kutani_refside",
             "kutani_bandcal", "kutani_trim", "kutani_lockdet", "kutani_seq", "kutani_logic"]


def liberty():
    pdk = os.environ.get("PDK_ROOT", "")
    path = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                        "sky130_fd_sc_hd__tt_025C_1v80.lib")
    if not pdk or not os.path.isfile(path):
        raise FileNotFoundError("the kit's sky130hd Liberty is not at %r (PDK_ROOT)" % path)
    return path


def synth_script(lib, rtl_dir):
    files = [os.path.join(rtl_dir, m + ".sv") for m in RTL_ORDER]
    for f in files:
        if not os.path.isfile(f):
            raise FileNotFoundError(f)
    return "\n".join([
        # the kit's cells first, as black boxes (as the stock flow reads them): the RTL instantiates one
        # (kutani_mash2_bit1's dfbbp_1) where read_slang defines SYNTHESIS
        "read_liberty -overwrite -setattr liberty_cell -lib %s" % lib,
        "read_slang %s --top kutani_logic" % " ".join(files),
        "synth -top kutani_logic",
        "tee -o latches.txt select -count t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*",
        "dfflibmap -liberty %s" % lib,
        "abc -liberty %s" % lib,
        "opt_clean",
        "tee -o unmapped.txt select -count t:$*",
        "tee -o stat.txt stat -liberty %s" % lib,
        "check",
    ]) + "\n"


def run_synth(rtl_dir=os.path.join(ROOT, "rtl")):
    rtl_dir = os.path.abspath(rtl_dir)
    """(latches, unmapped cells, kit cells, area in um^2, log) of one synthesis run; raises on a failed
    run or an unreadable report."""
    lib = liberty()
    with tempfile.TemporaryDirectory(dir="/tmp") as work:
        with open(os.path.join(work, "synth.ys"), "w") as fh:
            fh.write(synth_script(lib, rtl_dir))
        env = dict(os.environ, TMPDIR="/tmp")            # abc hangs where TMPDIR is long
        r = subprocess.run(["yosys", "-q", "-s", "synth.ys"], cwd=work, env=env,
                           capture_output=True, text=True, timeout=900)
        if r.returncode != 0:
            raise RuntimeError("yosys failed (%d): %s" % (r.returncode, (r.stderr or r.stdout)[-2000:]))
        latches = parse_count(os.path.join(work, "latches.txt"))
        unmapped = parse_count(os.path.join(work, "unmapped.txt"))
        with open(os.path.join(work, "stat.txt")) as fh:
            stat = fh.read()
    cells, area = parse_stat(stat)
    return latches, unmapped, cells, area, r.stdout


def parse_count(path):
    with open(path) as fh:
        text = fh.read()
    m = re.search(r"(\d+)\s+objects", text)
    if not m:
        raise ValueError("%s: no object count in %r" % (path, text[:200]))
    return int(m.group(1))


def parse_stat(text):
    """(number of cells, chip area) from yosys's stat -liberty report."""
    m_area = re.search(r"Chip area for (?:top )?module .*?:\s*([0-9.]+)", text)
    m_cells = (re.search(r"^\s*(\d+)\s+(?:\S+\s+)?cells\s*$", text, re.M)
               or re.search(r"Number of cells:\s*(\d+)", text))
    if not m_area or not m_cells:
        raise ValueError("stat report without cells or area: %r" % text[:300])
    return int(m_cells.group(1)), float(m_area.group(1))


class TestParsers(unittest.TestCase):
    def test_count(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as fh:
            fh.write("3 objects.\n")
        try:
            self.assertEqual(parse_count(fh.name), 3)
            with open(fh.name, "w") as g:
                g.write("nothing here\n")
            with self.assertRaises(ValueError):
                parse_count(fh.name)
        finally:
            os.remove(fh.name)

    def test_stat(self):
        text = "=== kutani_logic ===\n\n     1234 cells\n   10 sky130_fd_sc_hd__inv_1\n" \
               "   Chip area for module '\\kutani_logic': 9876.5\n"
        self.assertEqual(parse_stat(text), (1234, 9876.5))
        text2 = "=== kutani_logic ===\n     3881 4.08E+04 cells\n   Chip area for module '\\kutani_logic': 40781.6\n"
        self.assertEqual(parse_stat(text2), (3881, 40781.6))
        with self.assertRaises(ValueError):
            parse_stat("=== kutani_logic ===\n")

    def test_missing_rtl(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(FileNotFoundError):
                synth_script("/nonexistent.lib", d)


class TestLogicSynth(unittest.TestCase):
    def test_synthesis(self):
        latches, unmapped, cells, area, _ = run_synth()
        print("logic synthesis: %d kit cells, %.0f um^2 (typical Liberty), %d latches, %d unmapped"
              % (cells, area, latches, unmapped))
        self.assertEqual(latches, 0, "inferred latches")
        self.assertEqual(unmapped, 0, "cells not mapped to the kit's library")
        self.assertGreater(cells, 500)


if __name__ == "__main__":
    unittest.main()
