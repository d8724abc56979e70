# --------------------------------------------------------------------------------------------------
# test_sa_offset.py  tests of the offset of larger magnitude
# --------------------------------------------------------------------------------------------------

import os
import unittest

from post_run import figure as post_figure, run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "sa_offset.py")


def run_case(replace=(), log=True):
    """Run the script on the known log, edited by (old, new) pairs; return (exit code, stdout)."""
    with open(os.path.join(CASES, "sa_offset_known.log")) as handle:
        text = handle.read()
    for old, new in replace:
        if old not in text:
            raise AssertionError(f"{old!r} not in the log")
        text = text.replace(old, new)
    return run_post(SCRIPT, {"run.log": text} if log else {})


def figure(stdout):
    return post_figure(stdout, "offset_mv")


def with_offsets(after_0, after_1):
    return run_case([("offset_after_0_mv = 3.9964", f"offset_after_0_mv = {after_0}"),
                     ("offset_after_1_mv = -7.0374", f"offset_after_1_mv = {after_1}")])


# --------------------------------------------------------------------------------------------------
# Larger magnitude
# --------------------------------------------------------------------------------------------------
class LargerMagnitude(unittest.TestCase):

    def test_known_log(self):
        code, stdout = run_case()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figure(stdout), -7.0374, places=4)

    def test_after_0_larger(self):
        for after_0, after_1 in ((5.5, -2.25), (-5.5, 2.25), (5.5, 2.25), (-5.5, -2.25)):
            code, stdout = with_offsets(after_0, after_1)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figure(stdout), after_0, places=4)

    def test_after_1_larger(self):
        for after_0, after_1 in ((2.25, -5.5), (-2.25, 5.5), (2.25, 5.5), (-2.25, -5.5)):
            code, stdout = with_offsets(after_0, after_1)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figure(stdout), after_1, places=4)

    def test_equal_magnitudes_take_after_0(self):
        code, stdout = with_offsets(-3.75, 3.75)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figure(stdout), -3.75, places=4)


# --------------------------------------------------------------------------------------------------
# Bad logs
# --------------------------------------------------------------------------------------------------
class BadLog(unittest.TestCase):

    def assertFails(self, code, stdout):
        self.assertNotEqual(code, 0)
        self.assertEqual(stdout, "")

    def test_missing_after_1(self):
        self.assertFails(*run_case([("offset_after_1_mv = -7.0374\n", "")]))

    def test_missing_after_0(self):
        self.assertFails(*run_case([("offset_after_0_mv = 3.9964\n", "")]))

    def test_garbled_value(self):
        self.assertFails(*run_case([("offset_after_0_mv = 3.9964", "offset_after_0_mv = 3.99x4")]))

    def test_not_a_number(self):
        self.assertFails(*run_case([("offset_after_1_mv = -7.0374", "offset_after_1_mv = nan")]))

    def test_repeated_figure(self):
        self.assertFails(*run_case([("offset_after_1_mv = -7.0374",
                                     "offset_after_1_mv = -7.0374\noffset_after_1_mv = 1.0")]))

    def test_no_log(self):
        self.assertFails(*run_case(log=False))


if __name__ == "__main__":
    unittest.main()
