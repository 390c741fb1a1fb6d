"""Bench `logic` (a command, no corners): Kutani's logic in Icarus.

    python3 benches/logic_bench.py

1. The reset test (tests/rtl/run_logic_reset.sh): every output known after reset, clk_div silent until
   the divider's release.
2. The cocotb bench (tb/run_logic.py): the logic closed around the plant of tb/plant.py, one case each
   for the rows logic_cases and logic_failures.
Prints, for signoff:
    failures = N         cases that missed (each listed above with its misses)
    cases = N            cases run
    reset_unknowns = N   output bits ever unknown after reset
The cases run in LOGIC_WORKERS Icarus processes side by side (default 3, one core each), split by their
cost (COST: simulated time in cold starts, about 0.5 ms each). Works in $SIGNOFF_DIR (else
build/logic/bench). Exits non-zero when a simulation could not run or ended
early: a compile error, a crash, a missing or short result file. A failing case is a figure, not an
error.
"""
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEST_MODULE = os.path.join(ROOT, "tb", "test_logic.py")
# simulated time of each case in cold starts (to lock, about 0.5 ms); a case not listed counts 1
COST = {"band_gap": 4, "trim_kvco_half": 4, "standby_write": 2, "loss_and_recovery": 2,
        "commit_across_integer": 2, "ref_stops_locked": 2, "band_past_top": 0.6, "standby_wake": 1.4,
        "lock_flapping": 4.5}


class BenchError(Exception):
    pass


def expected_cases(path=TEST_MODULE):
    """Names of the cases in the cocotb module: functions decorated with @case."""
    with open(path) as fh:
        text = fh.read()
    names = re.findall(r"^@case\s*\nasync def (\w+)\(", text, re.M)
    if not names:
        raise BenchError("%s: no cases found" % path)
    return names


def parse_results_xml(path):
    """{case name: passed} from cocotb's JUnit results; skipped cases are left out."""
    if not os.path.isfile(path):
        raise BenchError("no results file %s: the simulation did not run to its end" % path)
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise BenchError("%s: unreadable (%s)" % (path, e)) from None
    out = {}
    for tc in root.iter("testcase"):
        name = tc.get("name")
        if not name:
            raise BenchError("%s: a testcase without a name" % path)
        if tc.find("skipped") is not None:
            continue
        out[name] = tc.find("failure") is None and tc.find("error") is None
    return out


def parse_cases_jsonl(path):
    """{case name: record} from the bench's own case lines."""
    if not os.path.isfile(path):
        raise BenchError("no case records %s" % path)
    recs = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if not line.strip():
                continue
            try:
                r = json.loads(line)
                recs[r["name"]] = r
                bool(r["pass"])
            except (ValueError, KeyError, TypeError) as e:
                raise BenchError("%s line %d: %s" % (path, n, e)) from None
    return recs


def tally(expected, results, records):
    """(cases, failures, lines) once every expected case has a result; raises otherwise. A case whose
    cocotb result and own record disagree, or that has no record, counts as failed."""
    missing = [c for c in expected if c not in results]
    if missing:
        raise BenchError("cases without a result (the run ended early?): %s" % ", ".join(missing))
    lines, failures = [], 0
    for c in expected:
        rec = records.get(c)
        ok = results[c] and rec is not None and rec["pass"]
        failures += 0 if ok else 1
        if rec is None:
            lines.append("case %s: MISS (no record: the case stopped before its end)" % c)
        else:
            lines.append("case %s: %s %s%s" % (c, "pass" if ok else "MISS", json.dumps(rec["figures"]),
                                              "" if ok else " misses: " + "; ".join(rec["misses"])))
    return len(expected), failures, lines


def split_cases(names, workers, cost=COST):
    """Cases in `workers` groups of near-equal cost (longest first, each to the lightest group)."""
    groups = [[] for _ in range(max(1, min(workers, len(names))))]
    load = [0.0] * len(groups)
    for n in sorted(names, key=lambda c: -cost.get(c, 1.0)):
        i = load.index(min(load))
        groups[i].append(n)
        load[i] += cost.get(n, 1.0)
    return [g for g in groups if g]


def parse_reset(text):
    m = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    if len(m) != 1:
        raise BenchError("reset test: no single 'reset_unknowns = N' line")
    return int(m[0])


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "bench")
    os.makedirs(work, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")

    r = subprocess.run(["bash", os.path.join(ROOT, "tests", "rtl", "run_logic_reset.sh")],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    for ln in r.stdout.splitlines():                  # its figure is printed once, below
        if not ln.startswith("reset_unknowns"):
            print(ln.replace("=", ":"))
    if r.returncode != 0:
        print(r.stderr.rstrip())
        raise BenchError("the reset test could not run")
    reset_unknowns = parse_reset(r.stdout)

    expected = expected_cases()
    workers = int(os.environ.get("LOGIC_WORKERS", "3"))
    procs = []
    for k, group in enumerate(split_cases(expected, workers)):
        sim_dir = os.path.join(work, "cocotb%d" % k)
        fh = open(os.path.join(work, "cocotb%d.log" % k), "w")
        procs.append((sim_dir, fh, subprocess.Popen(
            [sys.executable, os.path.join(ROOT, "tb", "run_logic.py"), sim_dir] + group,
            cwd=ROOT, env=env, stdout=fh, stderr=subprocess.STDOUT)))
    results, records = {}, {}
    for sim_dir, fh, pr in procs:
        rc = pr.wait(timeout=7200)
        fh.close()
        if rc != 0:
            raise BenchError("the cocotb bench could not run (exit %d): see %s.log" % (rc, sim_dir))
        results.update(parse_results_xml(os.path.join(sim_dir, "results.xml")))
        records.update(parse_cases_jsonl(os.path.join(sim_dir, "cases.jsonl")))
    cases, failures, lines = tally(expected, results, records)
    for ln in lines:
        print(ln.replace("=", ":"))                   # no stray 'name = value' in the case lines
    print("failures = %d" % failures)
    print("cases = %d" % cases)
    print("reset_unknowns = %d" % reset_unknowns)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, subprocess.TimeoutExpired) as e:
        print("logic bench: error: %s" % e)
        sys.exit(1)
