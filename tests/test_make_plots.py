# ------------------------------------------------------------------------------------------------
# test_make_plots.py  readers and measures of the datasheet plot script
# ------------------------------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "studies", "plots", "make_plots.py")
sys.path.insert(0, os.path.join(ROOT, "studies", "plots"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import butterfly  # noqa: E402
import make_plots  # noqa: E402

HEADER_TT = "* run at tt, 1.4 V, -40 C\n.param MC_MM_SWITCH=0\n"


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def wrdata_text(columns):
    """A wrdata file with vector names from a dict of equal-length arrays."""
    names = list(columns)
    lines = [" " + "  ".join(f"{name:<16}" for name in names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" " + "  ".join(f"{value: .10e}" for value in row))
    return "\n".join(lines) + "\n"


def trial_text(rise, marked, writes, points=80, second=None):
    # a 0 written at 8 ns and a 1 at 28 ns; a failed trial loses the first write
    second = writes if second is None else second
    time = np.linspace(0, 39e-9, points)
    qb = np.where(time > 8e-9, 1.4, 0.0) if writes else np.zeros(points)
    if writes and second:
        qb = np.where(time > 28e-9, 0.0, qb)
    return wrdata_text({"time": time, "qb": qb, "wl": np.full(points, 1.4 + rise),
                        "vdda": np.full(points, 1.4), "wl_rise": np.full(points, rise),
                        "passed": np.full(points, 1.0 if marked else 0.0)})


# ------------------------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------------------------

class Crossing(unittest.TestCase):

    time = np.linspace(0.0, 2.0, 201)
    triangle = 1.0 - np.abs(time - 1.0)

    def test_rising_and_falling_levels(self):
        for level, rising, expected in ((0.5, True, 0.5), (0.25, True, 0.25), (0.5, False, 1.5)):
            moment = make_plots.crossing(self.time, self.triangle, level, rising=rising)
            self.assertAlmostEqual(moment, expected, places=9)

    def test_interpolates_between_points(self):
        time = np.array([0.0, 1.0, 2.0])
        values = np.array([0.0, 0.0, 4.0])
        self.assertAlmostEqual(make_plots.crossing(time, values, 1.0, rising=True), 1.25, places=9)

    def test_after_skips_earlier_edges(self):
        time = np.linspace(0.0, 4.0, 401)
        pulses = np.where((time % 2.0) < 1.0, 0.0, 1.0)
        first = make_plots.crossing(time, pulses, 0.5, rising=True)
        second = make_plots.crossing(time, pulses, 0.5, rising=True, after=1.5)
        self.assertAlmostEqual(first, 1.0, delta=0.01)
        self.assertAlmostEqual(second, 3.0, delta=0.01)

    def test_no_crossing_fails(self):
        with self.assertRaises(make_plots.PlotError):
            make_plots.crossing(self.time, self.triangle, 1.5, rising=True)
        falling_only = 1.0 - self.time / 2.0
        with self.assertRaises(make_plots.PlotError):
            make_plots.crossing(self.time, falling_only, 0.5, rising=True)


# ------------------------------------------------------------------------------------------------
# Butterfly squares
# ------------------------------------------------------------------------------------------------

class LobeBoxes(unittest.TestCase):

    sweep = np.linspace(0.0, 1.0, 501)

    def step(self, threshold):
        return np.where(self.sweep < threshold, 1.0, 0.0)

    def test_ideal_steps_place_both_squares(self):
        (x_up, y_up, side_up), (x_down, y_down, side_down) = make_plots.lobe_boxes(
            self.sweep, self.step(0.5), self.sweep, self.step(0.5))
        for value, expected in ((x_up, 0.0), (y_up, 0.5), (side_up, 0.5),
                                (x_down, 0.5), (y_down, 0.0), (side_down, 0.5)):
            self.assertAlmostEqual(value, expected, delta=0.005)

    def test_smaller_lobe_in_both_orders(self):
        for threshold_a, threshold_b, upper, lower in ((0.4, 0.5, 0.4, 0.5), (0.6, 0.5, 0.5, 0.4),
                                                       (0.5, 0.6, 0.4, 0.5), (0.5, 0.4, 0.5, 0.4)):
            boxes = make_plots.lobe_boxes(self.sweep, self.step(threshold_a),
                                          self.sweep, self.step(threshold_b))
            self.assertAlmostEqual(boxes[0][2], upper, delta=0.005)
            self.assertAlmostEqual(boxes[1][2], lower, delta=0.005)
            (x_up, y_up, _), (x_down, y_down, _) = boxes
            self.assertLess(x_up, y_up)
            self.assertGreater(x_down, y_down)

    def test_sides_match_the_snm_script(self):
        curves = butterfly.read_curves(os.path.join(CASES, "butterfly_tt.dat"))
        upper, lower = butterfly.lobe_squares(*curves)
        boxes = make_plots.lobe_boxes(*curves)
        self.assertAlmostEqual(boxes[0][2], upper, places=9)
        self.assertAlmostEqual(boxes[1][2], lower, places=9)

    def test_squares_lie_between_the_curves(self):
        in_a, out_a, in_b, out_b = butterfly.read_curves(os.path.join(CASES, "butterfly_tt.dat"))
        (x, y, side), _ = make_plots.lobe_boxes(in_a, out_a, in_b, out_b)
        # the upper-left square: its top-right corner touches curve a, its bottom-left curve b
        self.assertAlmostEqual(np.interp(x + side, in_a, out_a), y + side, delta=0.01)
        self.assertAlmostEqual(np.interp(y, in_b, out_b), x, delta=0.01)

    def test_monostable_cell_fails(self):
        with self.assertRaises(make_plots.PlotError):
            make_plots.lobe_boxes(self.sweep, np.full(501, 1.0), self.sweep, np.zeros(501))


# ------------------------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------------------------

class ReadWrdata(unittest.TestCase):

    names = ("time", "bl", "boost")

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "nbl.dat")
        time = np.linspace(0, 1e-9, 30)
        self.text = wrdata_text({"time": time, "bl": -0.2 * time / 1e-9, "boost": np.full(30, 1.4)})

    def tearDown(self):
        self.folder.cleanup()

    def read(self, text):
        write(self.path, text)
        return make_plots.read_wrdata(self.path, self.names)

    def test_columns_by_name(self):
        data = self.read(self.text)
        self.assertAlmostEqual(data["bl"][-1], -0.2, places=9)
        self.assertAlmostEqual(data["boost"][0], 1.4, places=9)
        self.assertAlmostEqual(data["time"][-1], 1e-9, places=18)

    def test_bad_files_fail(self):
        lines = self.text.splitlines()
        cases = {
            "missing column": self.text.replace("boost", "other"),
            "garbled number": "\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]),
            "short row": "\n".join(lines[:5] + [" ".join(lines[5].split()[:2])] + lines[6:]),
            "not finite": "\n".join(lines[:5] + [lines[5].replace(lines[5].split()[1], "nan")] + lines[6:]),
            "too few points": "\n".join(lines[:10]),
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(name):
                with self.assertRaises(make_plots.PlotError):
                    self.read(text)

    def test_missing_file_fails(self):
        with self.assertRaises(make_plots.PlotError):
            make_plots.read_wrdata(self.path, self.names)


# ------------------------------------------------------------------------------------------------
# Write-margin trials
# ------------------------------------------------------------------------------------------------

class Trials(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def place(self, trials):
        for number, (rise, marked, writes) in enumerate(trials, start=1):
            write(os.path.join(self.folder.name, f"trial_{number}.dat"), trial_text(rise, marked, writes))

    def test_second_write_lost_fails(self):
        write(os.path.join(self.folder.name, "trial_1.dat"), trial_text(-0.4, False, True, second=False))
        trials = make_plots.bisect_trials(self.folder.name)
        self.assertFalse(trials[0]["passed"])
        write(os.path.join(self.folder.name, "trial_1.dat"), trial_text(-0.4, True, True, second=False))
        with self.assertRaises(make_plots.PlotError):
            make_plots.bisect_trials(self.folder.name)

    def test_levels_verdicts_and_found_level(self):
        self.place([(-0.4, True, True), (-0.7, False, False), (-0.55, True, True)])
        trials = make_plots.bisect_trials(self.folder.name)
        self.assertEqual([trial["passed"] for trial in trials], [True, False, True])
        self.assertAlmostEqual(trials[1]["rise"], -0.7, places=9)
        self.assertAlmostEqual(make_plots.found_rise(trials), -0.625, places=9)

    def test_found_level_in_both_orders(self):
        self.place([(-0.7, False, False), (-0.4, True, True), (-0.6, False, False), (-0.55, True, True)])
        trials = make_plots.bisect_trials(self.folder.name)
        self.assertAlmostEqual(make_plots.found_rise(trials), -0.575, places=9)
        self.assertAlmostEqual(make_plots.found_rise(trials[::-1]), -0.575, places=9)

    def test_verdict_against_waveform_fails(self):
        self.place([(-0.4, True, True), (-0.7, True, False)])
        with self.assertRaises(make_plots.PlotError):
            make_plots.bisect_trials(self.folder.name)

    def test_gap_in_numbers_fails(self):
        self.place([(-0.4, True, True), (-0.7, False, False), (-0.55, True, True)])
        os.remove(os.path.join(self.folder.name, "trial_2.dat"))
        with self.assertRaises(make_plots.PlotError):
            make_plots.bisect_trials(self.folder.name)

    def test_no_trials_fails(self):
        with self.assertRaises(make_plots.PlotError):
            make_plots.bisect_trials(self.folder.name)

    def test_unbracketed_or_crossed_levels_fail(self):
        for trials in ([(-0.4, True, True), (-0.5, True, True)],
                       [(-0.4, False, False), (-0.5, False, False)],
                       [(-0.4, False, False), (-0.5, True, True)]):
            with self.subTest(trials=trials):
                found = [{"rise": rise, "passed": writes} for rise, _, writes in trials]
                with self.assertRaises(make_plots.PlotError):
                    make_plots.found_rise(found)


# ------------------------------------------------------------------------------------------------
# Run folders, conditions and log figures
# ------------------------------------------------------------------------------------------------

class RunFiles(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.runs = self.folder.name
        self.run = os.path.join(self.runs, "spec", "plot_nbl", "tt_temp_-40.0_vdd_1.4")

    def tearDown(self):
        self.folder.cleanup()

    def test_one_run_is_found(self):
        write(os.path.join(self.run, "nbl.dat"), "")
        self.assertEqual(make_plots.run_folder(self.runs, "plot_nbl", "nbl.dat"), self.run)

    def test_none_or_two_runs_fail(self):
        with self.assertRaises(make_plots.PlotError):
            make_plots.run_folder(self.runs, "plot_nbl", "nbl.dat")
        write(os.path.join(self.run, "nbl.dat"), "")
        write(os.path.join(self.runs, "spec", "plot_nbl", "tt", "nbl.dat"), "")
        with self.assertRaises(make_plots.PlotError):
            make_plots.run_folder(self.runs, "plot_nbl", "nbl.dat")

    def test_conditions_of_the_run(self):
        write(os.path.join(self.run, "run.sp"), HEADER_TT)
        self.assertEqual(make_plots.check_conditions(self.run, 1.4, -40), "tt, 1.4 V, -40 C")
        for vdd, temp in ((1.8, -40), (1.4, 27), (-40, 1.4)):
            with self.assertRaises(make_plots.PlotError):
                make_plots.check_conditions(self.run, vdd, temp)

    def test_other_process_mismatch_or_no_header_fail(self):
        cases = ("* run at ss, 1.4 V, -40 C, res low, cap low\n.param MC_MM_SWITCH=0\n",
                 "* run at tt, 1.4 V, -40 C\n.param MC_MM_SWITCH=1\n",
                 "* plot deck\n.param MC_MM_SWITCH=0\n")
        for text in cases:
            with self.subTest(text=text):
                write(os.path.join(self.run, "run.sp"), text)
                with self.assertRaises(make_plots.PlotError):
                    make_plots.check_conditions(self.run, 1.4, -40)

    def test_missing_deck_fails(self):
        with self.assertRaises(make_plots.PlotError):
            make_plots.run_conditions(self.run)

    def test_log_figure(self):
        path = os.path.join(self.run, "run.log")
        write(path, "Doing analysis\nwrite_margin_mv = 671.875\nbisect_x = 2\n")
        self.assertAlmostEqual(make_plots.log_figure(self.run, "write_margin_mv"), 671.875, places=9)
        for text in ("Doing analysis\n", "write_margin_mv = 1\nwrite_margin_mv = 2\n",
                     "write_margin_mv = 67l.875\n"):
            with self.subTest(text=text):
                write(path, text)
                with self.assertRaises(make_plots.PlotError):
                    make_plots.log_figure(self.run, "write_margin_mv")


class Entry(unittest.TestCase):

    def test_missing_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, "--runs", folder, "--out", folder],
                                    cwd=ROOT, capture_output=True, text=True, timeout=60)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")
            self.assertEqual(sorted(os.listdir(folder)), [])

    def test_unknown_plot_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, "--runs", folder, "--out", folder, "nokit"],
                                    cwd=ROOT, capture_output=True, text=True, timeout=60)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
