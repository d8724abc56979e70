# ------------------------------------------------------------------------------------------------
# test_flow_figures.py  known-answer tests of the flow's figures
# ------------------------------------------------------------------------------------------------

import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow_figures.py"

sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402

CORNERS = ["slow", "fast"]


def case(name):
    return (CASES / name).read_text()


def run_script(timing, route):
    return subprocess.run([sys.executable, str(SCRIPT), "--timing", str(CASES / timing),
                           "--route", str(CASES / route), "--corners", *CORNERS],
                          capture_output=True, text=True)


class KnownFigures(unittest.TestCase):

    def test_corner_slacks(self):
        slacks = flow_figures.corner_slacks(case("flow_timing_known.txt"), CORNERS)
        self.assertEqual(slacks, {"slow": (-0.2536, 0.4015), "fast": (2.1873, 0.0812)})

    def test_worst_over_corners(self):
        # setup worst at slow and hold worst at fast, then the other way round
        known = flow_figures.figures(case("flow_timing_known.txt"), case("flow_route_known.txt"), CORNERS)
        self.assertEqual(known, (-0.2536, 0.0812, 2))
        swapped = flow_figures.figures(case("flow_timing_swapped.txt"), case("flow_route_known.txt"), CORNERS)
        self.assertEqual(swapped, (0.3655, 0.0390, 2))

    def test_corner_order_does_not_matter(self):
        forward = flow_figures.figures(case("flow_timing_swapped.txt"), case("flow_route_known.txt"), CORNERS)
        backward = flow_figures.figures(case("flow_timing_swapped.txt"), case("flow_route_known.txt"),
                                        list(reversed(CORNERS)))
        self.assertEqual(forward, backward)

    def test_last_route_count(self):
        self.assertEqual(flow_figures.route_violations(case("flow_route_known.txt")), 2)

    def test_script_prints_three_lines(self):
        done = run_script("flow_timing_known.txt", "flow_route_known.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines(),
                         ["setup_slack_ns = -0.2536", "hold_slack_ns = 0.0812", "route_violations = 2"])


class BadReports(unittest.TestCase):

    def assert_fails(self, timing, route="flow_route_known.txt"):
        done = run_script(timing, route)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("flow_figures:", done.stderr)

    def test_missing_files(self):
        self.assert_fails("flow_timing_absent.txt")
        self.assert_fails("flow_timing_known.txt", "flow_route_absent.txt")

    def test_truncated_timing(self):
        self.assert_fails("flow_timing_truncated.txt")

    def test_garbled_slack(self):
        self.assert_fails("flow_timing_garbled.txt")

    def test_unconstrained_group(self):
        self.assert_fails("flow_timing_unconstrained.txt")

    def test_no_paths(self):
        self.assert_fails("flow_timing_no_paths.txt")

    def test_check_setup_complaint(self):
        self.assert_fails("flow_timing_check_setup.txt")

    def test_missing_corner(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.corner_slacks(case("flow_timing_known.txt"), ["slow", "typical"])

    def test_unfinished_route(self):
        self.assert_fails("flow_timing_known.txt", "flow_route_unfinished.txt")

    def test_route_without_count(self):
        self.assert_fails("flow_timing_known.txt", "flow_route_no_count.txt")


if __name__ == "__main__":
    unittest.main()
