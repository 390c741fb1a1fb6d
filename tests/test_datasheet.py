"""Tests of benches/datasheet.py: figures land in their corner's column; a missing input fails."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import datasheet  # noqa: E402


def put(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


class Datasheet(unittest.TestCase):
    def make_run(self, d):
        put(os.path.join(d, "spec", "values.csv"),
            "row,where,value,unit,netlist\nrange_low,typical,2.18,GHz,schematic\nrange_low,fast,2.27,GHz,schematic\n")
        put(os.path.join(d, "spec", "vco", "typical", "run.log"), "junk line\nfmin_ghz = 2.18\npower_mw = 5.9\n")
        put(os.path.join(d, "spec", "vco", "slow", "run.log"), "fmin_ghz = 2.05\n")
        put(os.path.join(d, "spec", "vco", "fast", "run.log"), "fmin_ghz = 2.27\nfmin_ghz = 2.271\n")
        # The post script's figures (post.log) win over the deck's for the same name.
        put(os.path.join(d, "spec", "vco", "typical", "post.log"), "overlap_min_mhz = 21.5\npower_mw = 6.1\n")
        # A command bench's figures come from its command.log.
        put(os.path.join(d, "spec", "model", "slow", "command.log"), "# vco_table: 177 s\njitter_ps = 4.25\n")
        put(os.path.join(d, "spec", "table.md"),
            "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
            "| output range (transistors): lowest | at most 2.34 | 2.27 | GHz | fast | 2.18 | 2.27 | pass |\n"
            "| reference spur | at most -45 |  | dBc |  |  |  | not measured |\n"
            "| overlap | at least 1 | 0.5 | MHz | slow | 0.5 | 3 | fail, pending |\n")

    def test_columns_in_corner_order(self):
        with tempfile.TemporaryDirectory() as d:
            self.make_run(d)
            out = os.path.join(d, "ds.md")
            self.assertEqual(datasheet.main(["x", d, out, "a test run"]), 0)
            with open(out) as f:
                text = f.read()
            self.assertIn("| vco | fmin_ghz | 2.18 | 2.05 | 2.271 | GHz |", text)
            self.assertIn("| vco | power_mw | 6.1 | not run | not run | mW |", text)
            self.assertIn("| vco | overlap_min_mhz | 21.5 | not run | not run | MHz |", text)
            self.assertIn("| reference spur | at most -45 |", text)
            self.assertIn("| range_low | fast | 2.27 | GHz | schematic |", text)
            self.assertIn("a test run", text)
            self.assertIn("| model | jitter_ps | not run | 4.25 | not run | ps |", text)

    def with_readme(self, d, text, name="run R"):
        """Run the datasheet on a made-up run with a README of this text: (exit code, README after)."""
        self.make_run(d)
        readme = os.path.join(d, "README.md")
        put(readme, text)
        with redirect_stderr(io.StringIO()):
            code = datasheet.main(["x", d, os.path.join(d, "ds.md"), name, readme])
        with open(readme) as f:
            return code, f.read()

    def test_readme_block_holds_measured_rows_only(self):
        with tempfile.TemporaryDirectory() as d:
            code, text = self.with_readme(d, "# X\n<!-- results:begin -->\nold\n<!-- results:end -->\ntail\n")
            self.assertEqual(code, 0)
            self.assertNotIn("old", text)
            self.assertIn("lowest | at most 2.34 | 2.27", text)
            self.assertIn("| overlap | at least 1 | 0.5", text)
            self.assertNotIn("reference spur", text)
            self.assertTrue(text.startswith("# X\n") and text.endswith("tail\n"))
            self.assertIn("run R", text)

    def test_readme_without_markers_fails(self):
        with tempfile.TemporaryDirectory() as d:
            code, text = self.with_readme(d, "# X\nno markers\n")
            self.assertEqual(code, 1)
            self.assertEqual(text, "# X\nno markers\n")

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.make_run(d)
            os.remove(os.path.join(d, "spec", "table.md"))
            with redirect_stderr(io.StringIO()):
                self.assertEqual(datasheet.main(["x", d, os.path.join(d, "o.md"), "r"]), 1)

    def test_missing_or_empty_rows_fail(self):
        with tempfile.TemporaryDirectory() as d:
            with redirect_stderr(io.StringIO()):
                self.assertEqual(datasheet.main(["x", d, os.path.join(d, "o.md"), "r"]), 1)
                put(os.path.join(d, "spec", "values.csv"), "row,where,value,unit,netlist\nrange_low,typical,,GHz,schematic\n")
                self.assertEqual(datasheet.main(["x", d, os.path.join(d, "o.md"), "r"]), 1)


if __name__ == "__main__":
    unittest.main()
