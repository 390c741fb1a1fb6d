"""Tests of benches/datasheet.py: figures land in their corner's column; drawn blocks' area and wiring,
the pin table, the extracted marking and the power table; a missing input fails."""
import io
import json
import os
import sys
import tempfile
import unittest
from contextlib import contextmanager, redirect_stderr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import datasheet  # noqa: E402


TOP = os.path.join(ROOT, "tests", "cases", "datasheet_top.spice")
OUT = "ds.md"                   # the datasheet each test writes, in its run folder
LIMITS = """[[spec]]
name = "range_low"
figure = "vco.fmin_ghz"

[[spec]]
name = "lock"
figure = "loop.lock_ppm"
"""


def put(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def read(path):
    with open(path) as f:
        return f.read()


def spec(d, *parts):
    """The path of a file under the run's spec folder."""
    return os.path.join(d, "spec", *parts)


class Datasheet(unittest.TestCase):
    def main(self, d, *args, drawn=()):
        """datasheet.main on the run in d with the test's top.spice and limits; stderr swallowed."""
        argv = ["x", d, *args, "--top", TOP, "--limits", os.path.join(d, "limits.toml")]
        for folder in drawn:
            argv += ["--drawn", folder]
        with redirect_stderr(io.StringIO()):
            return datasheet.main(argv)

    def sheet(self, d, *args, drawn=()):
        """The datasheet of the run in d (main must exit 0): its text."""
        self.assertEqual(self.main(d, os.path.join(d, OUT), *args, drawn=drawn), 0)
        return read(os.path.join(d, OUT))

    def fails(self, d, drawn=()):
        """main on the run in d must exit 1."""
        self.assertEqual(self.main(d, os.path.join(d, OUT), "r", drawn=drawn), 1)

    @contextmanager
    def run_folder(self, logs=None):
        """A temporary folder holding the made-up run of make_run and, over it, the files in logs (their
        paths under spec/, "bench/corner/name": text)."""
        with tempfile.TemporaryDirectory() as d:
            self.make_run(d)
            for path, text in (logs or {}).items():
                put(spec(d, *path.split("/")), text)
            yield d

    def make_run(self, d):
        put(os.path.join(d, "limits.toml"), LIMITS)
        put(spec(d, "values.csv"),
            "row,where,value,unit,netlist\nrange_low,typical,2.18,GHz,schematic\nrange_low,fast,2.27,GHz,schematic\n")
        put(spec(d, "vco", "typical", "run.log"), "junk line\nfmin_ghz = 2.18\npower_mw = 5.9\n")
        put(spec(d, "vco", "slow", "run.log"), "fmin_ghz = 2.05\n")
        put(spec(d, "vco", "fast", "run.log"), "fmin_ghz = 2.27\nfmin_ghz = 2.271\n")
        # The post script's figures (post.log) win over the deck's for the same name.
        put(spec(d, "vco", "typical", "post.log"), "overlap_min_mhz = 21.5\npower_mw = 6.1\n")
        # A command bench's figures come from its command.log.
        put(spec(d, "model", "slow", "command.log"), "# vco_table: 177 s\njitter_ps = 4.25\n")
        put(spec(d, "table.md"),
            "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
            "| output range (transistors): lowest | at most 2.34 | 2.27 | GHz | fast | 2.18 | 2.27 | pass |\n"
            "| reference spur | at most -45 |  | dBc |  |  |  | not measured |\n"
            "| overlap | at least 1 | 0.5 | MHz | slow | 0.5 | 3 | fail, pending |\n")

    def test_columns_in_corner_order(self):
        with self.run_folder() as d:
            text = self.sheet(d, "a test run")
            self.assertIn("| vco | fmin_ghz | 2.18 | 2.05 | 2.271 | GHz |", text)
            self.assertIn("| vco | power_mw | 6.1 | not run | not run | mW |", text)
            self.assertIn("| vco | overlap_min_mhz | 21.5 | not run | not run | MHz |", text)
            self.assertIn("| reference spur | at most -45 |", text)
            self.assertIn("| range_low | fast | 2.27 | GHz | schematic |", text)
            self.assertIn("a test run", text)
            self.assertIn("| model | jitter_ps | not run | 4.25 | not run | ps |", text)

    def with_readme(self, d, text, name="run R", drawn=()):
        """Run the datasheet on the run in d with a README of this text: (exit code, README after)."""
        readme = os.path.join(d, "README.md")
        put(readme, text)
        code = self.main(d, os.path.join(d, OUT), name, readme, drawn=drawn)
        return code, read(readme)

    def test_readme_block_holds_measured_rows_only(self):
        with self.run_folder() as d:
            code, text = self.with_readme(d, "# X\n<!-- results:begin -->\nold\n<!-- results:end -->\ntail\n")
            self.assertEqual(code, 0)
            self.assertNotIn("old", text)
            self.assertIn("lowest | at most 2.34 | 2.27", text)
            self.assertIn("| overlap | at least 1 | 0.5", text)
            self.assertNotIn("reference spur", text)
            self.assertTrue(text.startswith("# X\n") and text.endswith("tail\n"))
            self.assertIn("run R", text)

    def test_readme_without_markers_fails(self):
        with self.run_folder() as d:
            code, text = self.with_readme(d, "# X\nno markers\n")
            self.assertEqual(code, 1)
            self.assertEqual(text, "# X\nno markers\n")

    def test_missing_table_fails(self):
        with self.run_folder() as d:
            os.remove(spec(d, "table.md"))
            self.fails(d)

    def test_missing_or_empty_rows_fail(self):
        with tempfile.TemporaryDirectory() as d:
            put(os.path.join(d, "limits.toml"), LIMITS)
            self.fails(d)
            put(spec(d, "values.csv"), "row,where,value,unit,netlist\nrange_low,typical,,GHz,schematic\n")
            self.fails(d)

    def test_wrong_usage_is_refused(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(datasheet.main(["x", "run", "out.md"]), 2)
            self.assertEqual(datasheet.main(["x", "run", "out.md", "name", "--drawn"]), 2)
            self.assertEqual(datasheet.main(["x", "run", "out.md", "name", "--colour", "red"]), 2)

    # ---- drawn blocks -------------------------------------------------------------------------------
    def make_drawn(self, d, cell="pfd", area=1855.04, wiring=215.58184, figures=None):
        """A drawn block's run folder d/kutani_CELL with report.json, table.md and values.csv."""
        folder = os.path.join(d, "kutani_" + cell)
        figs = {f"{cell}.area_um2": area, f"{cell}.wiring_fF": wiring, f"spec.{cell}_reset": 268.972}
        put(os.path.join(folder, "report.json"),
            json.dumps({"verdict": "PASS", "figures": figs if figures is None else figures}))
        put(spec(folder, "table.md"),
            "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
            f"| {cell} reset pulse | at least 150, at most 300 | 268.97 | ps | slow | 193.35 | 268.97 | met |\n"
            f"| {cell} unmeasured row | at most 1 |  | ps |  |  |  | not measured |\n")
        put(spec(folder, "values.csv"),
            f"row,where,value,unit,netlist\n{cell}_reset,slow,268.972,ps,layout\n{cell}_reset,fast,193.349,ps,layout\n")
        return folder

    def test_drawn_block_area_wiring_and_rows(self):
        with self.run_folder() as d:
            pfd = self.make_drawn(d)
            cp = self.make_drawn(d, "cp", area=64449.8024, wiring=1234.5)
            code, block = self.with_readme(d, "<!-- results:begin -->\n<!-- results:end -->\n", "r",
                                           drawn=(pfd, cp))
            self.assertEqual(code, 0)
            text = read(os.path.join(d, OUT))
            self.assertIn("| pfd | kutani_pfd | 1855 um2 (0.0019 mm2) | 215.6 fF |", text)
            self.assertIn("| cp | kutani_cp | 64450 um2 (0.0644 mm2) | 1234.5 fF |", text)
            self.assertIn("![layout of pfd](plots/layout_pfd.png)", text)
            self.assertIn("![layout of cp](plots/layout_cp.png)", text)
            self.assertIn("| pfd_reset | slow | 268.972 | ps | extracted |", text)
            self.assertIn("| cp_reset | fast | 193.349 | ps | extracted |", text)
            self.assertIn("| pfd unmeasured row |", text)            # the datasheet has every row
            self.assertIn("| pfd reset pulse | at least 150", block)
            self.assertIn("| cp reset pulse | at least 150", block)
            self.assertNotIn("unmeasured row", block)               # the README only measured ones
            self.assertLess(block.index("pfd reset pulse"), block.index("cp reset pulse"))

    def test_drawn_block_missing_report_or_figure_fails(self):
        cases = {
            "no report": None,
            "no wiring": {"pfd.area_um2": 1855.04},
            "no area": {"pfd.wiring_fF": 215.6},
            "not a number": {"pfd.area_um2": "big", "pfd.wiring_fF": 215.6},
        }
        for what, figures in cases.items():
            with self.subTest(what), self.run_folder() as d:
                folder = self.make_drawn(d, figures=figures)
                if figures is None:
                    os.remove(os.path.join(folder, "report.json"))
                self.fails(d, drawn=(folder,))
        with self.run_folder() as d:
            folder = self.make_drawn(d)
            put(os.path.join(folder, "report.json"), '{"figures": {"pfd.area_')
            self.fails(d, drawn=(folder,))
            self.make_drawn(d)
            os.remove(spec(folder, "table.md"))
            self.fails(d, drawn=(folder,))

    # ---- the pin table ------------------------------------------------------------------------------
    def test_pins_from_top_spice(self):
        pins = datasheet.read_pins(TOP)
        self.assertEqual(pins, [
            ([1, 2], ["vdd", "vss"], "supply and ground"),
            ([3], ["ref"], "reference clock"),
            ([4, 5, 6], ["b0", "b1", "b2"], "band (b2 = MSB)"),
            ([7], ["out"], "output clock"),
        ])
        with self.run_folder() as d:
            self.assertIn("| b0 b1 b2 | 4, 5, 6 | band (b2 = MSB) |", self.sheet(d, "r"))

    def test_pins_that_drift_fail(self):
        good = read(TOP)
        bad = {
            "undescribed port": good.replace("+ b2 out", "+ b2 out lock"),
            "comment naming no port": good.replace("*   out ", "*   outx"),
            "described twice": good.replace("*   ref  ", "*   b1   "),
            "no subckt": good.replace(".subckt kutani", ".subckt other"),
            "no port block": good.replace("* Ports", "* Pins"),
        }
        for what, text in bad.items():
            with self.subTest(what), tempfile.TemporaryDirectory() as d:
                path = os.path.join(d, "top.spice")
                put(path, text)
                with self.assertRaises(datasheet.DatasheetError):
                    datasheet.read_pins(path)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_pins(os.path.join(ROOT, "tests", "cases", "no_such_top.spice"))

    # ---- schematic or extracted ---------------------------------------------------------------------
    def test_netlist_column_marks_extracted(self):
        with self.run_folder({"loop/typical/post.log": "lock_ppm = 1.262\npower_mw = 13.6\n"}) as d:
            with open(spec(d, "values.csv"), "a") as f:
                f.write("lock,typical,1.26,ppm,layout\n")
            text = self.sheet(d, "r")
            self.assertIn("| lock | typical | 1.26 | ppm | extracted |", text)
            self.assertIn("| range_low | typical | 2.18 | GHz | schematic |", text)
            self.assertIn("simulated a drawn block's extracted netlist (values.csv: layout): loop;", text)
            self.assertIn("| loop | lock_ppm | 1.262 | not run | not run | ppm | extracted drawn blocks, schematic otherwise", text)
            self.assertIn("| vco | fmin_ghz | 2.18 | 2.05 | 2.271 | GHz | schematic |", text)

    def test_no_extracted_row_says_so(self):
        with self.run_folder() as d:
            text = self.sheet(d, "r")
            self.assertIn("no row of this run is marked extracted in values.csv", text)
            self.assertNotIn("signoff's extraction in this run", text)

    def test_cells_extracted_by_signoff_are_named(self):
        with self.run_folder({
                "loop/typical/post.log": "lock_ppm = 1.262\n",
                "loop/typical/cells.spice": "* The cells of bench loop\n* pfd, extracted by Magic\n"
                                            ".subckt pfd a b\n.ends\n* vco, from blocks/vco.spice\n",
                "vco/typical/cells.spice": "* vco\n.subckt vco a\n.ends\n"}) as d:
            self.assertEqual(datasheet.deck_extracted(d), {"loop": ["pfd"]})
            text = self.sheet(d, "r")
            self.assertIn("the extracted pfd (signoff's extraction in this run, its cells.spice) in loop", text)
            self.assertIn("| loop | lock_ppm | 1.262 | not run | not run | ppm | extracted pfd, schematic otherwise |", text)
            self.assertIn("| vco | fmin_ghz | 2.18 | 2.05 | 2.271 | GHz | schematic |", text)

    def test_cells_extracted_needs_the_spec_folder(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.deck_extracted(os.path.join(d, "absent"))

    # ---- benches with no corner, the model's DAC figures, power by block ------------------------------
    def test_flow_and_logic_figures(self):
        with self.run_folder({
                "flow/typical/command.log": "flow: routed in 40 min 3 s\nsetup_slack_ns = 3.21\nhold_slack_ns = "
                                            "0.105\nroute_violations = 0\nperiod_ns = 10.000\npower_mw = 0.412\n"
                                            "gl_reset_unknowns = 2\n",
                "logic/nominal/command.log": "failures = 1\ncases = 19\nreset_unknowns = 0\n",
                "model/typical/command.log": "jitter_dac_ps = 0.75\njitter_dac_off_ps = 9.5\n"}) as d:
            text = self.sheet(d, "r")
            self.assertIn("| flow | setup_slack_ns | 3.21 | ns |", text)
            self.assertIn("| flow | hold_slack_ns | 0.105 | ns |", text)
            self.assertIn("| flow | gl_reset_unknowns | 2 |  |", text)
            self.assertIn("| flow | power_mw | 0.412 | mW |", text)
            self.assertIn("| logic | failures | 1 |  |", text)
            self.assertIn("| logic | reset_unknowns | 0 |  |", text)
            self.assertIn("| model | jitter_dac_ps | 0.75 | not run | not run | ps |", text)
            self.assertIn("| model | jitter_dac_off_ps | 9.5 | not run | not run | ps |", text)
            self.assertIn("| flow | the routed logic (the kit's stock OpenROAD flow, sky130hd;", text)
            # A bench with no corners has one folder: two are a garbled run.
            put(spec(d, "flow", "slow", "command.log"), "setup_slack_ns = 1\n")
            self.fails(d)

    def test_power_by_block(self):
        with self.run_folder({
                "vco/slow/run.log": "power_mw = 6\nbuf_power_mw = 5\n",
                "cp/slow/post.log": "power_mw = 0.5\n",
                "cp/slow/run.log": "bias_power_mw = 0.25\npower_mw = 99\n",
                "pfd/slow/post.log": "power_mw = 0.125\n",
                "div/slow/run.log": "power_mw = 0.75\n",
                "loop/slow/post.log": "power_mw = 13.5\n"}) as d:
            text = self.sheet(d, "r")
            self.assertIn("| charge pump at trim 16 | cp.power_mw | not run | 0.5 | not run |", text)
            self.assertIn("| bias cell | cp.bias_power_mw | not run | 0.25 | not run |", text)
            self.assertIn("| PFD at 100 MHz | pfd.power_mw | not run | 0.125 | not run |", text)
            # typical lacks blocks, so its sum is not run; slow's is 6 + 5 + 0.5 + 0.25 + 0.125 + 0.75
            self.assertIn("operating point | | not run | 12.62 | not run |", text)
            self.assertIn("| loop.power_mw | not run | 13.5 | not run |", text)


if __name__ == "__main__":
    unittest.main()
