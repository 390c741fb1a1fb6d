"""Tests of flow/figures.py, which reads flow/run's reports: known slacks, the worst of two corners in both
orders, the router's last DRC count, power in mW, and failures on missing or garbled input."""
import contextlib
import importlib.util
import io
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
_spec = importlib.util.spec_from_file_location("flow_figures", os.path.join(ROOT, "flow", "figures.py"))
fig = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fig)


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as fh:
        return fh.read()


class TestSta(unittest.TestCase):
    def test_known_slack(self):
        f = fig.sta_figures(text("flow_sta_slow.rpt"))
        self.assertEqual(f, {"setup": 0.1234, "hold": 0.31, "period": 7.0, "antenna": 2})

    def test_negative_hold(self):
        self.assertAlmostEqual(fig.sta_figures(text("flow_sta_fast.rpt"))["hold"], -0.042, places=6)

    def test_missing_section_fails(self):
        with self.assertRaises(fig.FigureError):
            fig.sta_figures(text("flow_sta_nohold.rpt"))

    def test_truncated_report_fails(self):
        with self.assertRaises(fig.FigureError):
            fig.sta_figures(text("flow_sta_truncated.rpt"))

    def test_garbled_or_infinite_slack_fails(self):
        good = text("flow_sta_slow.rpt")
        for bad in ("worst slack max abc", "worst slack max INF", "worst slack max nan"):
            with self.assertRaises(fig.FigureError, msg=bad):
                fig.sta_figures(good.replace("worst slack max 0.1234", bad))

    def test_two_slack_lines_fail(self):
        good = text("flow_sta_slow.rpt")
        with self.assertRaises(fig.FigureError):
            fig.sta_figures(good.replace("worst slack max 0.1234", "worst slack max 0.1234\nworst slack max 1.0"))


class TestWorst(unittest.TestCase):
    def setUp(self):
        self.slow = fig.sta_figures(text("flow_sta_slow.rpt"))
        self.fast = fig.sta_figures(text("flow_sta_fast.rpt"))

    def test_both_orders(self):
        # setup's worst is the slow corner's, hold's the fast corner's, whatever the order given
        for corners in ({"slow": self.slow, "fast": self.fast}, {"fast": self.fast, "slow": self.slow}):
            w = fig.worst(corners)
            self.assertEqual((w["setup"], w["setup_corner"]), (0.1234, "slow"))
            self.assertEqual((w["hold"], w["hold_corner"]), (-0.042, "fast"))
            self.assertEqual(w["antenna"], 2)
            self.assertEqual(w["period"], 7.0)

    def test_different_periods_fail(self):
        fast = dict(self.fast, period=10.0)
        with self.assertRaises(fig.FigureError):
            fig.worst({"slow": self.slow, "fast": fast})

    def test_no_corner_fails(self):
        with self.assertRaises(fig.FigureError):
            fig.worst({})


class TestRouteAndPower(unittest.TestCase):
    def test_last_drc_count(self):
        self.assertEqual(fig.route_drc(text("flow_route.log")), 4)

    def test_no_drc_line_fails(self):
        with self.assertRaises(fig.FigureError):
            fig.route_drc("[INFO DRT-0198] Complete detail routing.\n")

    def test_power_in_mw(self):
        self.assertAlmostEqual(fig.power_mw(text("flow_power.rpt")), 4.759408, places=5)

    def test_power_without_total_fails(self):
        bad = "\n".join(l for l in text("flow_power.rpt").splitlines() if not l.startswith("Total"))
        with self.assertRaises(fig.FigureError):
            fig.power_mw(bad)


class TestMain(unittest.TestCase):
    def run_main(self, argv):
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            rc = fig.main(argv)
        return rc, buf.getvalue()

    def test_lines(self):
        rc, out = self.run_main(["--sta", "fast=" + case("flow_sta_fast.rpt"),
                                 "--sta", "slow=" + case("flow_sta_slow.rpt"),
                                 "--route-log", case("flow_route.log"), "--power", case("flow_power.rpt")])
        self.assertEqual(rc, 0, out)
        got = dict(l.split(" = ") for l in out.strip().splitlines())
        self.assertEqual(got["setup_slack_ns"], "0.1234")
        self.assertEqual(got["hold_slack_ns"], "-0.0420")
        self.assertEqual(got["setup_slack_slow_ns"], "0.1234")
        self.assertEqual(got["hold_slack_fast_ns"], "-0.0420")
        self.assertEqual(got["route_violations"], "6")      # 4 DRC + 2 antenna
        self.assertEqual(got["period_ns"], "7.000")
        self.assertEqual(got["power_mw"], "4.759")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            rc, out = self.run_main(["--sta", "slow=" + os.path.join(d, "none.rpt"),
                                     "--route-log", case("flow_route.log"), "--power", case("flow_power.rpt")])
        self.assertEqual(rc, 1)
        self.assertIn("error", out)

    def test_missing_section_fails(self):
        rc, _ = self.run_main(["--sta", "slow=" + case("flow_sta_nohold.rpt"),
                               "--route-log", case("flow_route.log"), "--power", case("flow_power.rpt")])
        self.assertEqual(rc, 1)

    def test_bad_corner_argument_fails(self):
        rc, _ = self.run_main(["--sta", case("flow_sta_slow.rpt"),
                               "--route-log", case("flow_route.log"), "--power", case("flow_power.rpt")])
        self.assertEqual(rc, 1)


if __name__ == "__main__":
    unittest.main()
