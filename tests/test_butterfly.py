# ------------------------------------------------------------------------------------------------
# test_butterfly.py  tests of the read SNM butterfly script
# ------------------------------------------------------------------------------------------------

import os
import subprocess
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "butterfly.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import butterfly  # noqa: E402
from post_run import figure as post_figure, run_post  # noqa: E402


def run_case(case):
    """Run the script on a case file placed as the bench writes it; return (exit code, stdout)."""
    files = {}
    if case is not None:
        with open(os.path.join(CASES, f"butterfly_{case}.dat")) as handle:
            files["butterfly.dat"] = handle.read()
    return run_post(SCRIPT, files)


def figure(stdout):
    return post_figure(stdout, "read_snm_mv")


# ------------------------------------------------------------------------------------------------
# Known squares
# ------------------------------------------------------------------------------------------------

class KnownSquares(unittest.TestCase):

    sweep = np.linspace(0.0, 1.0, 501)

    def step(self, threshold):
        return np.where(self.sweep < threshold, 1.0, 0.0)

    def test_ideal_steps_at_mid_supply(self):
        upper, lower = butterfly.lobe_squares(self.sweep, self.step(0.5), self.sweep, self.step(0.5))
        self.assertAlmostEqual(upper, 0.5, delta=0.003)
        self.assertAlmostEqual(lower, 0.5, delta=0.003)

    def test_finite_gain(self):
        # Symmetric piecewise-linear inverters of gain g give a side of (1/2)(g - 1)/g.
        for gain in (2.0, 4.0, 10.0):
            curve = np.clip(0.5 - gain * (self.sweep - 0.5), 0.0, 1.0)
            upper, lower = butterfly.lobe_squares(self.sweep, curve, self.sweep, curve)
            self.assertAlmostEqual(upper, 0.5 * (gain - 1) / gain, delta=0.003)
            self.assertAlmostEqual(lower, 0.5 * (gain - 1) / gain, delta=0.003)

    def test_shift_of_curve_a_shrinks_one_lobe(self):
        upper, lower = butterfly.lobe_squares(self.sweep, self.step(0.4), self.sweep, self.step(0.5))
        self.assertAlmostEqual(upper, 0.4, delta=0.003)
        self.assertAlmostEqual(lower, 0.5, delta=0.003)
        upper, lower = butterfly.lobe_squares(self.sweep, self.step(0.6), self.sweep, self.step(0.5))
        self.assertAlmostEqual(upper, 0.5, delta=0.003)
        self.assertAlmostEqual(lower, 0.4, delta=0.003)

    def test_shift_of_curve_b_shrinks_one_lobe(self):
        upper, lower = butterfly.lobe_squares(self.sweep, self.step(0.5), self.sweep, self.step(0.6))
        self.assertAlmostEqual(upper, 0.4, delta=0.003)
        self.assertAlmostEqual(lower, 0.5, delta=0.003)
        upper, lower = butterfly.lobe_squares(self.sweep, self.step(0.5), self.sweep, self.step(0.4))
        self.assertAlmostEqual(upper, 0.5, delta=0.003)
        self.assertAlmostEqual(lower, 0.4, delta=0.003)

    def test_monostable_cell_has_no_figure(self):
        stuck_high = np.clip(1.0 - 0.2 * self.sweep, 0.0, 1.0)
        with self.assertRaises(butterfly.ButterflyError):
            butterfly.lobe_squares(self.sweep, stuck_high, self.sweep, self.step(0.5))
        with self.assertRaises(butterfly.ButterflyError):
            butterfly.lobe_squares(self.sweep, self.step(0.5), self.sweep, stuck_high)


# ------------------------------------------------------------------------------------------------
# Script on files
# ------------------------------------------------------------------------------------------------

class ScriptOnFiles(unittest.TestCase):

    def test_gain_four(self):
        code, stdout = run_case("gain4")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figure(stdout), 375.0, delta=3.0)

    def test_smaller_lobe_in_either_place(self):
        # Lobes of 400 and 450 mV, upper first and then lower: the figure is the smaller one.
        for case in ("upper_small", "lower_small"):
            code, stdout = run_case(case)
            self.assertEqual(code, 0, case)
            self.assertAlmostEqual(figure(stdout), 400.0, delta=5.0, msg=case)

    def test_simulated_cell(self):
        code, stdout = run_case("tt")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figure(stdout), 395.1, delta=1.0)

    def test_bad_inputs_print_nothing(self):
        for case in ("monostable", "garbled", "truncated", "empty", "no_out_b", None):
            code, stdout = run_case(case)
            self.assertNotEqual(code, 0, case)
            self.assertEqual(stdout, "", case)

    def test_missing_folder_variable(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
