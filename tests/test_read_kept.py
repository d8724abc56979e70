# --------------------------------------------------------------------------------------------------
# test_read_kept.py  read disturb measures on set waveforms
# --------------------------------------------------------------------------------------------------

import unittest

from test_bisect import run_case

CASE = "read_kept_levels.sp"


class ReadKeptMeasure(unittest.TestCase):

    def assertNoFigures(self, figures):
        for name in ("read_kept", "kick_depth_v", "q_min_v"):
            self.assertNotIn(name, figures)

    def test_cells_hold(self):
        code, figures = run_case(CASE)
        self.assertEqual(code, 0)
        self.assertEqual(figures["read_kept"], 1)
        self.assertAlmostEqual(figures["kick_depth_v"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures["q_min_v"], 1.6, delta=0.005)

    def test_worst_in_either_order(self):
        # the deeper kick and the lower node now belong to the second cell
        code, figures = run_case(CASE, [(".param kick_a = 0.5", ".param kick_a = 0.3"),
                                        (".param kick_b = 0.3", ".param kick_b = 0.5"),
                                        (".param high_low_a = 1.6", ".param high_low_a = 1.7"),
                                        (".param high_low_b = 1.7", ".param high_low_b = 1.6")])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["kick_depth_v"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures["q_min_v"], 1.6, delta=0.005)

    def test_kick_after_word_line(self):
        # the dip after the word line falls is deeper but does not count
        code, figures = run_case(CASE, [(".param late_kick = 0.9", ".param late_kick = 1.2")])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["kick_depth_v"], 0.5, delta=0.005)

    def test_first_cell_flips(self):
        code, figures = run_case(CASE, [(".param end_a = 1.8", ".param end_a = 0")])
        self.assertEqual(code, 0)
        self.assertEqual(figures["read_kept"], 0)
        self.assertAlmostEqual(figures["q_min_v"], 0.0, delta=0.005)

    def test_second_cell_flips(self):
        code, figures = run_case(CASE, [(".param end_b = 1.8", ".param end_b = 0")])
        self.assertEqual(code, 0)
        self.assertEqual(figures["read_kept"], 0)

    def test_margin(self):
        # the stored difference at the end against half of VDD, 0.9 V
        for level, kept in (("1.3", 0), ("1.4", 1)):
            code, figures = run_case(CASE, [(".param end_a = 1.8", f".param end_a = {level}")])
            self.assertEqual(code, 0)
            self.assertEqual(figures["read_kept"], kept, level)

    def test_missing_node(self):
        code, figures = run_case(CASE, [("( bl0 blb1 )", "( bl0 blb9 )")])
        self.assertNotEqual(code, 0)
        self.assertNoFigures(figures)

    def test_missing_cell(self):
        code, figures = run_case(CASE, [("xarr1 0 column_zero", "xother 0 column_zero")])
        self.assertNotEqual(code, 0)
        self.assertNoFigures(figures)

    def test_missing_setting(self):
        code, figures = run_case(CASE, [("set kept_margin = 0.5\n", "")])
        self.assertNotEqual(code, 0)
        self.assertNoFigures(figures)

    def test_garbled_margin(self):
        code, figures = run_case(CASE, [("set kept_margin = 0.5", "set kept_margin = half")])
        self.assertNotEqual(code, 0)
        self.assertNoFigures(figures)

    def test_unequal_lists(self):
        code, figures = run_case(CASE, [("( bl0 blb1 )", "( bl0 )")])
        self.assertNotEqual(code, 0)
        self.assertNoFigures(figures)

    def test_word_line_never_opens(self):
        code, figures = run_case(CASE, [("2.1e-9 {supply} 7e-9 {supply}", "2.1e-9 0.2 7e-9 0.2")])
        self.assertNotEqual(code, 0)
        self.assertNoFigures(figures)


if __name__ == "__main__":
    unittest.main()
