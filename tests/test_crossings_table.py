# ------------------------------------------------------------------------------------------------
# test_crossings_table.py  known-answer tests of the crossings table
# ------------------------------------------------------------------------------------------------

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "studies" / "crossings_table.py"
LIMITS = ROOT / "signoff" / "antler_buffer.limits.toml"

KNOWN_RUNS = [
    "snm:ss_hot_1v40", "wm:sf_cold_mim_high", "wm_noassist:sf_cold_mim_high", "assist:ff_cold_1v95",
    "assist:ff_hot_1v40", "saoff:ff_hot_1v40", "read_path:fs_hot_mim_low", "macro:ss_cold_1v51",
]


def run_table(folder, runs):
    """(exit code, table text or None, stderr) of the script on one case folder."""
    with tempfile.TemporaryDirectory() as scratch:
        out = pathlib.Path(scratch) / "table.rst"
        done = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(folder), "--limits", str(LIMITS),
                               "--out", str(out), *runs], capture_output=True, text=True)
        text = out.read_text() if out.exists() else None
    return done.returncode, text, done.stderr


def status_of(text, bench, corner, figure):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [bench, corner] and figure in words:
            return line.split("  ")[-1].strip()
    raise AssertionError(f"no row for {bench} {corner} {figure}")


class KnownTable(unittest.TestCase):

    def setUp(self):
        self.code, self.text, self.errors = run_table(CASES / "crossings_known", KNOWN_RUNS)

    def test_table_matches(self):
        self.assertEqual(self.code, 0, self.errors)
        self.assertEqual(self.text, (CASES / "crossings_known.rst").read_text())

    def test_bounds_and_signs(self):
        # 260 mV against at least 250, and -0.41 V against at least -0.40
        self.assertEqual(status_of(self.text, "wm", "sf_cold_mim_high", "write_margin_mv"), "met")
        self.assertEqual(status_of(self.text, "assist", "ff_hot_1v40", "bl_min_v"), "missed")
        self.assertEqual(status_of(self.text, "assist", "ff_cold_1v95", "bl_min_v"), "met")
        self.assertEqual(status_of(self.text, "assist", "ff_cold_1v95", "wl_minus_bl_v"), "missed")

    def test_conditions_from_deck(self):
        self.assertIn("ss, 1.51 V, -40 C, res high, cap high", self.text)
        assist = [line for line in self.text.splitlines() if line.startswith("assist       ff_cold_1v95")]
        self.assertTrue(assist and all("column extracted" in line for line in assist))
        self.assertIn("schematic", next(line for line in self.text.splitlines() if line.startswith("snm ")))

    def test_run_without_figure_is_a_miss(self):
        self.assertIn("missed: the measure t_bit found nothing", status_of(self.text, "read_path", "fs_hot_mim_low", "figure"))


class BadRuns(unittest.TestCase):

    def test_missing_run(self):
        code, text, errors = run_table(CASES / "crossings_known", [*KNOWN_RUNS, "snm:ff_hot_1v40"])
        self.assertEqual(code, 2)
        self.assertIsNone(text)
        self.assertIn("snm_ff_hot_1v40: no output", errors)

    def test_garbled_value(self):
        code, text, errors = run_table(CASES / "crossings_garbled", ["wm:ss_hot_1v40"])
        self.assertEqual(code, 2)
        self.assertIsNone(text)
        self.assertIn("6.9.3 is not a number", errors)

    def test_truncated_output(self):
        code, text, _ = run_table(CASES / "crossings_truncated", ["wm:ss_hot_1v40"])
        self.assertEqual(code, 2)
        self.assertIsNone(text)

    def test_unknown_bench(self):
        code, _, _ = run_table(CASES / "crossings_known", ["leak:ff_hot"])
        self.assertEqual(code, 2)


if __name__ == "__main__":
    unittest.main()
