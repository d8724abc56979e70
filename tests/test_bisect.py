# --------------------------------------------------------------------------------------------------
# test_bisect.py  threshold search and assist measures on known circuits
# --------------------------------------------------------------------------------------------------

import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def run_case(name, replace=()):
    """Run a case deck from the project root, edited by (old, new) pairs."""
    code, output = run_case_output(name, replace)
    figures = {key: float(value) for key, value in FIGURE.findall(output)}
    return code, figures


def run_case_output(name, replace=()):
    """The exit code and standard output of a case deck."""
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    for old, new in replace:
        if old not in text:
            raise AssertionError(f"{old!r} not in {name}")
        text = text.replace(old, new)
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, name)
        with open(deck, "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", deck], cwd=ROOT, capture_output=True,
                                text=True, timeout=300)
    return result.returncode, result.stdout


# --------------------------------------------------------------------------------------------------
# Bisection
# --------------------------------------------------------------------------------------------------
class OffsetSearch(unittest.TestCase):

    def test_positive_offset(self):
        code, figures = run_case("column_bisect_offset.sp")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["offset_mv"], 12.3, delta=0.15)

    def test_negative_offset(self):
        code, figures = run_case("column_bisect_offset.sp",
                                 [(".param threshold = 0.0123", ".param threshold = -0.0123")])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["offset_mv"], -12.3, delta=0.15)

    def test_source_set_in_place(self):
        for threshold, expected in (("0.0123", 12.3), ("-0.0237", -23.7)):
            code, figures = run_case("column_bisect_source.sp",
                                     [(".param threshold = 0.0123", f".param threshold = {threshold}")])
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["offset_mv"], expected, delta=0.15)

    def test_source_missing_fails(self):
        code, figures = run_case("column_bisect_source.sp",
                                 [("set bisect_source = vprobe", "set bisect_source = vnone")])
        self.assertNotEqual(code, 0)
        self.assertNotIn("offset_mv", figures)

    def test_offset_above_range(self):
        code, figures = run_case("column_bisect_offset.sp",
                                 [(".param threshold = 0.0123", ".param threshold = 0.08")])
        self.assertNotEqual(code, 0)
        self.assertNotIn("offset_mv", figures)

    def test_offset_below_range(self):
        code, figures = run_case("column_bisect_offset.sp",
                                 [(".param threshold = 0.0123", ".param threshold = -0.08")])
        self.assertNotEqual(code, 0)
        self.assertNotIn("offset_mv", figures)

    def test_missing_node(self):
        code, figures = run_case("column_bisect_offset.sp",
                                 [("set bisect_node = judge", "set bisect_node = nothere")])
        self.assertNotEqual(code, 0)
        self.assertNotIn("offset_mv", figures)

    def test_garbled_range(self):
        code, figures = run_case("column_bisect_offset.sp",
                                 [("set bisect_lo = -0.05", "set bisect_lo = low")])
        self.assertNotEqual(code, 0)
        self.assertNotIn("offset_mv", figures)

    def test_missing_setting(self):
        code, figures = run_case("column_bisect_offset.sp",
                                 [("set bisect_supply = vdd\n", "")])
        self.assertNotEqual(code, 0)
        self.assertNotIn("offset_mv", figures)


class ProbedSearch(unittest.TestCase):

    def test_figure_is_probe(self):
        # the probe sees 0.4 of the source, so the source's own threshold would read 30.75 mV
        for threshold, expected in (("0.0123", 12.3), ("-0.0237", -23.7)):
            code, figures = run_case("column_bisect_probe.sp",
                                     [(".param threshold = 0.0123", f".param threshold = {threshold}")])
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["offset_mv"], expected, delta=0.1)

    def test_probe_taken_at_its_time(self):
        # a drift of 4 mV/ns on the probe alone adds 6 mV at 1.5 ns
        code, figures = run_case("column_bisect_probe.sp", [(".param drift = 0", ".param drift = 4e6")])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["offset_mv"], 18.3, delta=0.1)

    def test_guard_low_passes(self):
        code, figures = run_case("column_bisect_probe.sp",
                                 [(".param guard_level = 1.2", ".param guard_level = 0"),
                                  ("set bisect_guard_high = 1", "set bisect_guard_high = 0")])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["offset_mv"], 12.3, delta=0.1)

    def test_guard_wrong_side_fails(self):
        for level, high in (("0", "1"), ("1.2", "0")):
            code, figures = run_case("column_bisect_probe.sp",
                                     [(".param guard_level = 1.2", f".param guard_level = {level}"),
                                      ("set bisect_guard_high = 1", f"set bisect_guard_high = {high}")])
            self.assertNotEqual(code, 0)
            self.assertNotIn("offset_mv", figures)

    def test_bad_settings_fail(self):
        for old, new in (("set bisect_probe = seen", "set bisect_probe = nothere"),
                         ("set bisect_probe_at = 1.5e-9", "set bisect_probe_at = 5e-9"),
                         ("set bisect_probe_at = 1.5e-9", "set bisect_probe_at = late"),
                         ("set bisect_guard_node = guard", "set bisect_guard_node = nothere"),
                         ("set bisect_guard_at = 1e-9", "set bisect_guard_at = 3e-9"),
                         ("set bisect_guard_high = 1", "set bisect_guard_high = 2"),
                         ("set bisect_guard_high = 1\n", "")):
            code, figures = run_case("column_bisect_probe.sp", [(old, new)])
            self.assertNotEqual(code, 0, new)
            self.assertNotIn("offset_mv", figures)


class MarginSearch(unittest.TestCase):

    def test_margin(self):
        code, figures = run_case("column_bisect_margin.sp")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["write_margin_mv"], 330.0, delta=5.0)

    def test_no_write_prints_failing_bound(self):
        # the cell needs 1.7 V, above the searched 1.6 V, so the figure is the -200 mV bound
        code, figures = run_case("column_bisect_margin.sp",
                                 [(".param need = 1.07", ".param need = 1.7")])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["write_margin_mv"], -200.0, delta=0.5)

    def test_write_at_lowest_level_fails(self):
        code, figures = run_case("column_bisect_margin.sp",
                                 [(".param need = 1.07", ".param need = 0.2")])
        self.assertNotEqual(code, 0)
        self.assertNotIn("write_margin_mv", figures)


class TwoWriteSearch(unittest.TestCase):

    def test_worse_write_sets_margin(self):
        # the first write needs 1.07 V and the second 0.9 V, or the reverse; both read 330 mV
        for first, second in (("1.07", "0.9"), ("0.9", "1.07")):
            code, figures = run_case("column_bisect_two_writes.sp",
                                     [(".param need_first = 1.07", f".param need_first = {first}"),
                                      (".param need_second = 0.9", f".param need_second = {second}")])
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["write_margin_mv"], 330.0, delta=5.0)

    def test_first_write_lost_fails_every_trial(self):
        # the first write is undone at 0.5 ns, before it is judged, so no trial passes
        code, figures = run_case("column_bisect_two_writes.sp",
                                 [(".param first_lost = 5e-9", ".param first_lost = 0.5e-9")])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["write_margin_mv"], -200.0, delta=0.5)

    def test_first_write_judged_on_its_side(self):
        # a first write that takes low (above 0.7 V) is judged low; judged high it never passes
        low_first = [(".param first_high = 1", ".param first_high = 0"),
                     (".param need_first = 1.07", ".param need_first = 0.7")]
        code, figures = run_case("column_bisect_two_writes.sp",
                                 low_first + [("set bisect_also_high = 1", "set bisect_also_high = 0")])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["write_margin_mv"], 500.0, delta=5.0)
        code, figures = run_case("column_bisect_two_writes.sp", low_first)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["write_margin_mv"], -200.0, delta=0.5)

    def test_bad_settings_fail(self):
        for old, new in (("set bisect_also_node = first", "set bisect_also_node = nothere"),
                         ("set bisect_also_at = 1e-9", "set bisect_also_at = 3e-9"),
                         ("set bisect_also_at = 1e-9", "set bisect_also_at = late"),
                         ("set bisect_also_at = 1e-9\n", ""),
                         ("set bisect_also_high = 1", "set bisect_also_high = 2"),
                         ("set bisect_also_high = 1\n", ""),
                         ("set bisect_also_high = 1\n",
                          "set bisect_also_high = 1\nset bisect_probe = second\nset bisect_probe_at = 1.5e-9\n")):
            code, figures = run_case("column_bisect_two_writes.sp", [(old, new)])
            self.assertNotEqual(code, 0, new)
            self.assertNotIn("write_margin_mv", figures)


# --------------------------------------------------------------------------------------------------
# Assist measures
# --------------------------------------------------------------------------------------------------
class AssistMeasure(unittest.TestCase):

    def test_levels(self):
        code, figures = run_case("column_assist_levels.sp")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["wl_minus_bl_v"], 1.81, delta=0.005)
        self.assertAlmostEqual(figures["bl_min_v"], -0.31, delta=0.005)
        self.assertAlmostEqual(figures["nbl_min_v"], -0.335, delta=0.005)
        self.assertEqual(figures["unselected_kept"], 15)

    def test_nbl_deeper_dip_second(self):
        # the lower of two NBL dips counts, whichever comes first
        code, figures = run_case("column_assist_levels.sp",
                                 [(".param nbl_first = -0.335", ".param nbl_first = -0.2"),
                                  (".param nbl_second = -0.2", ".param nbl_second = -0.335")])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["nbl_min_v"], -0.335, delta=0.005)

    def test_nbl_missing(self):
        code, figures = run_case("column_assist_levels.sp", [("xcol 0 periphery", "xother 0 periphery")])
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_deeper_blb(self):
        # BLB is now the lower line, later in the pulse, and bl_min_v follows it
        swap = [(".param bl_low = -0.31", ".param bl_low = -0.12"),
                (".param blb_low = -0.12", ".param blb_low = -0.31")]
        code, figures = run_case("column_assist_levels.sp", swap)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["wl_minus_bl_v"], 1.81, delta=0.005)
        self.assertAlmostEqual(figures["bl_min_v"], -0.31, delta=0.005)
        code, output = run_case_output("column_assist_levels.sp", swap)
        self.assertIn("assist: lowest bitline BLB", output)
        self.assertIn("assist: highest word line over bitline on BLB", output)

    def test_lower_bitline_named(self):
        code, output = run_case_output("column_assist_levels.sp")
        self.assertEqual(code, 0)
        self.assertIn("assist: lowest bitline BL\n", output)
        self.assertIn("assist: highest word line over bitline on BL\n", output)

    def test_dip_after_word_line(self):
        # a dip after the word line falls does not count against WL - BL
        code, figures = run_case("column_assist_levels.sp",
                                 [(".param blb_time = 9e-9", ".param blb_time = 11e-9"),
                                  (".param blb_low = -0.12", ".param blb_low = -0.35")])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["wl_minus_bl_v"], 1.81, delta=0.005)

    def test_flipped_cells(self):
        # rows 7 and 13 fall from high and row 8 rises from low during the run
        code, figures = run_case("column_assist_levels.sp",
                                 [(".param flipped = 0", ".param flipped = 1")])
        self.assertEqual(code, 0)
        self.assertEqual(figures["unselected_kept"], 12)

    def test_missing_cells(self):
        code, figures = run_case("column_assist_levels.sp", [("xarr 0 cells", "xother 0 cells")])
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
