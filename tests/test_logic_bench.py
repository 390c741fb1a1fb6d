"""Tests of the logic bench's readers (benches/logic_bench.py): known answers, both orders, and missing
or garbled inputs, which must raise."""
import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import logic_bench as lb  # noqa: E402

XML = """<testsuites><testsuite name="all">
<testcase classname="test_logic" name="a" />
<testcase classname="test_logic" name="b"><failure message="x" /></testcase>
<testcase classname="test_logic" name="c"><skipped /></testcase>
<testcase classname="test_logic" name="d"><error message="crash" /></testcase>
</testsuite></testsuites>"""


def write(dir_, name, text):
    path = os.path.join(dir_, name)
    with open(path, "w") as fh:
        fh.write(text)
    return path


class TestReaders(unittest.TestCase):
    def test_results_xml(self):
        with tempfile.TemporaryDirectory() as d:
            r = lb.parse_results_xml(write(d, "r.xml", XML))
            self.assertEqual(r, {"a": True, "b": False, "d": False})
            with self.assertRaises(lb.BenchError):
                lb.parse_results_xml(os.path.join(d, "none.xml"))
            with self.assertRaises(lb.BenchError):
                lb.parse_results_xml(write(d, "bad.xml", "<testsuites><testcase name="))

    def test_cases_jsonl(self):
        with tempfile.TemporaryDirectory() as d:
            lines = [{"name": "a", "pass": True, "misses": [], "figures": {"t": 1}},
                     {"name": "b", "pass": False, "misses": ["no lock"], "figures": {}}]
            r = lb.parse_cases_jsonl(write(d, "c.jsonl", "\n".join(json.dumps(x) for x in lines)))
            self.assertEqual(sorted(r), ["a", "b"])
            self.assertFalse(r["b"]["pass"])
            with self.assertRaises(lb.BenchError):
                lb.parse_cases_jsonl(write(d, "g.jsonl", '{"name": "a", "pass"\n'))
            with self.assertRaises(lb.BenchError):
                lb.parse_cases_jsonl(write(d, "k.jsonl", '{"pass": true}\n'))
            with self.assertRaises(lb.BenchError):
                lb.parse_cases_jsonl(os.path.join(d, "none.jsonl"))

    def test_tally(self):
        rec = {"a": {"name": "a", "pass": True, "misses": [], "figures": {}},
               "b": {"name": "b", "pass": False, "misses": ["m"], "figures": {}}}
        # the failing case counted in either order of the list
        self.assertEqual(lb.tally(["a", "b"], {"a": True, "b": False}, rec)[:2], (2, 1))
        self.assertEqual(lb.tally(["b", "a"], {"a": True, "b": False}, rec)[:2], (2, 1))
        # cocotb and the record disagree, or no record: failed
        self.assertEqual(lb.tally(["a", "b"], {"a": False, "b": True}, rec)[:2], (2, 2))
        self.assertEqual(lb.tally(["a", "c"], {"a": True, "c": True}, rec)[:2], (2, 1))
        # a case with no result at all: the run ended early
        with self.assertRaises(lb.BenchError):
            lb.tally(["a", "b", "e"], {"a": True, "b": False}, rec)

    def test_reset_line(self):
        self.assertEqual(lb.parse_reset("reset: ...\nreset_unknowns = 3\n"), 3)
        self.assertEqual(lb.parse_reset("reset_unknowns = 0\n"), 0)
        with self.assertRaises(lb.BenchError):
            lb.parse_reset("reset: error\n")
        with self.assertRaises(lb.BenchError):
            lb.parse_reset("reset_unknowns = 1\nreset_unknowns = 2\n")

    def test_cases_listed(self):
        names = lb.expected_cases()
        self.assertGreaterEqual(len(names), 10)
        self.assertEqual(len(names), len(set(names)))
        for must in ("band_past_top", "band_gap", "div_slow_830ppm", "standby_half_step"):
            self.assertIn(must, names)
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(lb.BenchError):
                lb.expected_cases(write(d, "t.py", "async def x(dut):\n    pass\n"))

    def test_split(self):
        names = ["a", "b", "c", "d"]
        g = lb.split_cases(names, 2, cost={"a": 4, "b": 1, "c": 1, "d": 1})
        self.assertEqual(sorted(sum(g, [])), names)
        self.assertEqual(g[0], ["a"])
        self.assertEqual(len(lb.split_cases(names, 8)), 4)


if __name__ == "__main__":
    unittest.main()
