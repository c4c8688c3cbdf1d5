"""Tests of the flow rows' figures, read from the flow's reports and logs."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "flow_figures.py"


def case(name):
    return (CASES / name).read_text()


def swap_paths(report, first, second):
    """The report with two of its path blocks in the opposite order."""
    head, *blocks = re.split(r"(?m)^(?=Startpoint:)", report)
    blocks[first], blocks[second] = blocks[second], blocks[first]
    return head + "".join(blocks)


class FlowRun:
    """A flow's report and log folders, from the committed excerpts unless replaced."""

    def __init__(self, **texts):
        self.folder = Path(tempfile.mkdtemp())
        self.reports = self.folder / "reports"
        self.logs = self.folder / "logs"
        self.reports.mkdir()
        self.logs.mkdir()
        files = {
            self.logs / "5_2_route.log": case("flow_route.log"),
            self.reports / "5_route_drc.rpt": "",
            self.reports / "7_sta_slow.rpt": case("flow_sta_slow.rpt"),
            self.reports / "7_sta_fast.rpt": case("flow_sta_fast.rpt"),
        }
        names = {"route_log": self.logs / "5_2_route.log",
                 "drc": self.reports / "5_route_drc.rpt",
                 "slow": self.reports / "7_sta_slow.rpt",
                 "fast": self.reports / "7_sta_fast.rpt"}
        for key, text in texts.items():
            files[names[key]] = text
        for path, text in files.items():
            if text is not None:
                path.write_text(text)

    def figures(self):
        return flow_figures.flow_figures(self.reports, self.logs)

    def script(self):
        return subprocess.run([sys.executable, str(SCRIPT), "--reports", str(self.reports),
                               "--logs", str(self.logs)], capture_output=True, text=True)


class KnownFigures(unittest.TestCase):
    def test_clean_run(self):
        print("flow figures: a clean route and the slow and fast excerpts")
        figures = FlowRun().figures()
        self.assertEqual(figures["violations"], 0)
        self.assertAlmostEqual(figures["setup_slack_ns"], -1.166, places=6)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.276, places=6)

    def test_script_prints_the_figures(self):
        print("flow figures: the script's lines")
        result = FlowRun().script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         ["violations = 0", "setup_slack_ns = -1.166", "hold_slack_ns = 0.276"])

    def test_route_and_antenna_violations_add_up(self):
        print("flow figures: two routing violations and one antenna net")
        log = case("flow_route_drc.log").replace(
            "Found 0 net violations", "Found 1 net violations")
        figures = FlowRun(route_log=log, drc=case("flow_route_drc.rpt")).figures()
        self.assertEqual(figures["violations"], 3)


class WorstSlack(unittest.TestCase):
    def test_setup_worst_in_both_orders(self):
        print("flow figures: worst setup slack of -1.166 and -0.224, either order")
        report = case("flow_sta_slow.rpt")
        swapped = swap_paths(report, 0, 1)
        self.assertNotEqual(report, swapped)
        for text in (report, swapped):
            self.assertAlmostEqual(flow_figures.worst_slack(text, "slow", "setup"), -1.166, places=6)

    def test_hold_worst_in_both_orders(self):
        print("flow figures: worst hold slack of 0.276 and 0.280, either order")
        report = case("flow_sta_fast.rpt")
        swapped = swap_paths(report, 1, 2)
        self.assertNotEqual(report, swapped)
        for text in (report, swapped):
            self.assertAlmostEqual(flow_figures.worst_slack(text, "fast", "hold"), 0.276, places=6)

    def test_hold_paths_stay_out_of_setup(self):
        print("flow figures: the fast report's setup slack comes from its max path alone")
        self.assertAlmostEqual(
            flow_figures.worst_slack(case("flow_sta_fast.rpt"), "fast", "setup"), -0.212, places=6)

    def test_gate_margin_below_the_paths_is_the_figure(self):
        print("flow figures: a strobe gate's hold margin of 0.1 below paths of 0.276, either gate")
        report = case("flow_sta_fast.rpt")
        for port in ("clk1", "clk2"):
            text = re.sub(rf"(?m)^strobe gate {port} setup (\S+) hold \S+$",
                          rf"strobe gate {port} setup \1 hold 0.1000", report)
            self.assertNotEqual(text, report)
            self.assertAlmostEqual(flow_figures.worst_slack(text, "fast", "hold"), 0.1, places=6)

    def test_gate_setup_margins_in_both_orders(self):
        print("flow figures: strobe gate setup margins of -2.7022 and 2.6677, either order")
        report = case("flow_sta_slow.rpt").replace("clk1 setup 2.7022", "clk1 setup -2.7022")
        lines = report.splitlines(keepends=True)
        first = next(i for i, line in enumerate(lines) if line.startswith("strobe gate"))
        lines[first], lines[first + 1] = lines[first + 1], lines[first]
        for text in (report, "".join(lines)):
            self.assertAlmostEqual(flow_figures.worst_slack(text, "slow", "setup"), -2.7022, places=6)

    def test_stated_worst_must_match_the_paths(self):
        print("flow figures: a stated worst of -0.583 against paths down to -1.166")
        report = case("flow_sta_slow.rpt").replace("worst setup slack -1.1661", "worst setup slack -0.5830")
        with self.assertRaises(FlowError):
            flow_figures.worst_slack(report, "slow", "setup")


class BadInput(unittest.TestCase):
    def assert_fails(self, run):
        with self.assertRaises(FlowError):
            run.figures()
        result = run.script()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_files(self):
        for name in ("route_log", "drc", "slow", "fast"):
            print(f"flow figures: no {name} file")
            self.assert_fails(FlowRun(**{name: None}))

    def test_missing_sections(self):
        slow = case("flow_sta_slow.rpt")
        route = case("flow_route.log")
        for label, texts in {
            "no worst setup line": {"slow": slow.replace("worst setup slack -1.1661\n", "")},
            "no setup path": {"slow": re.sub(r"(?m)^Path Type: max$", "Path Type: min", slow)},
            "a path without its slack": {"slow": slow.replace("-0.224   slack (VIOLATED)", "")},
            "the fast report in the slow one's place": {"slow": case("flow_sta_fast.rpt")},
            "no violation count": {"route_log": route.replace("[INFO DRT-0199]", "[INFO DRT-0198]")},
            "no antenna check": {"route_log": re.sub(r"(?m)^\[INFO ANT-0002\].*\n", "", route)},
            "a DRC report that lists violations of a clean route": {"drc": case("flow_route_drc.rpt")},
            "no clk2 gate check": {"slow": re.sub(r"(?m)^strobe gate clk2 .*\n", "", slow)},
        }.items():
            print(f"flow figures: {label}")
            self.assert_fails(FlowRun(**texts))

    def test_garbled_numbers(self):
        slow = case("flow_sta_slow.rpt")
        route = case("flow_route.log")
        for label, texts in {
            "a garbled path slack": {"slow": slow.replace("-1.166   slack", "-1.1x6   slack")},
            "a worst slack of nan": {"slow": slow.replace("worst setup slack -1.1661", "worst setup slack nan")},
            "a garbled gate margin": {"slow": slow.replace("clk1 setup 2.7022", "clk1 setup 2.70.22")},
            "a garbled violation count": {"route_log": route.replace("violations = 0.", "violations = O.")},
            "a fractional antenna count": {"route_log": route.replace("Found 0 net", "Found 0.5 net")},
        }.items():
            print(f"flow figures: {label}")
            self.assert_fails(FlowRun(**texts))


if __name__ == "__main__":
    unittest.main()
