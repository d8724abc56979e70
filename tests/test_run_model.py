# ------------------------------------------------------------------------------------------------
# test_run_model.py  known-answer tests of the model bench and the model
# ------------------------------------------------------------------------------------------------

import math
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402

BLOCKS = {
    "control": {"block_half_ns": 2.5, "block_wl_ns": 0.8, "block_sae_ns": 0.7},
    "bitline": {"block_tau_bl_ns": 0.3, "block_t_bl_ns": 0.02},
    "sense": {"block_sa_rise_large_ns": 0.40, "block_sa_fall_large_ns": 0.30,
              "block_sa_rise_small_ns": 0.50, "block_sa_fall_small_ns": 0.60},
    "assist": {"bl_min_v": -0.25},
    "wm": {"write_margin_mv": 600.0},
}


def blocks_with(block, name, value):
    copy = {key: dict(figures) for key, figures in BLOCKS.items()}
    copy[block][name] = value
    return copy


# ------------------------------------------------------------------------------------------------
# Parameters from block figures
# ------------------------------------------------------------------------------------------------

class SenseFit(unittest.TestCase):

    def test_known_answer(self):
        t_sa0, tau = run_model.sense_fit(0.4, 0.4 + 0.1 * math.log(4), 1.0, 0.25)
        self.assertAlmostEqual(t_sa0, 0.4, places=9)
        self.assertAlmostEqual(tau, 0.1, places=9)

    def test_points_out_of_order_fail(self):
        with self.assertRaises(run_model.BenchError):
            run_model.sense_fit(0.4, 0.5, 0.25, 1.0)

    def test_faster_at_small_differential_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.sense_fit(0.5, 0.4, 1.0, 0.25)


class Parameters(unittest.TestCase):

    def test_known_answer(self):
        parameters, half_ns = run_model.model_parameters(BLOCKS, 1.8)
        self.assertEqual(half_ns, 2.5)
        self.assertEqual(parameters["T_WL"], 0.8)
        self.assertEqual(parameters["T_SAE"], 0.7)
        self.assertEqual(parameters["V_NBL"], -0.25)
        self.assertEqual(parameters["WM_MV"], 600.0)
        self.assertAlmostEqual(parameters["DV_REF"], 1.62)

    def test_slower_edge_taken_in_either_order(self):
        parameters, _ = run_model.model_parameters(BLOCKS, 1.8)
        self.assertEqual(parameters["T_SA0"], 0.40)
        swapped = blocks_with("sense", "block_sa_rise_large_ns", 0.30)
        swapped["sense"]["block_sa_fall_large_ns"] = 0.40
        parameters, _ = run_model.model_parameters(swapped, 1.8)
        self.assertEqual(parameters["T_SA0"], 0.40)
        expected_tau = (0.60 - 0.40) / math.log(0.9 / 0.25)
        self.assertAlmostEqual(parameters["TAU_SA"], expected_tau, places=9)

    def test_missing_figure_fails(self):
        broken = {key: dict(figures) for key, figures in BLOCKS.items()}
        del broken["bitline"]["block_tau_bl_ns"]
        with self.assertRaises(run_model.BenchError):
            run_model.model_parameters(broken, 1.8)

    def test_nan_figure_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.model_parameters(blocks_with("control", "block_wl_ns", float("nan")), 1.8)


class ErrorPercent(unittest.TestCase):

    def test_known_answer_both_signs(self):
        self.assertAlmostEqual(run_model.error_pct(3.6, 4.0), 10.0)
        self.assertAlmostEqual(run_model.error_pct(4.4, 4.0), 10.0)

    def test_relative_to_transistor(self):
        self.assertAlmostEqual(run_model.error_pct(2.0, 4.0), 50.0)
        self.assertAlmostEqual(run_model.error_pct(4.0, 2.0), 100.0)

    def test_zero_reference_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.error_pct(3.0, 0.0)


# ------------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------------

class Decks(unittest.TestCase):

    def test_named_subckts_dropped(self):
        text = "\n".join([
            ".subckt column A B", "m1 A B 0 0 n", ".ends column",
            ".subckt bitcol A B", "x1 A B column", ".ends",
            "v1 a 0 1",
        ])
        kept = run_model.drop_subckts(text, {"column"})
        self.assertNotIn("m1 A B", kept)
        self.assertIn(".subckt bitcol A B", kept)
        self.assertIn("x1 A B column", kept)
        self.assertIn("v1 a 0 1", kept)

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder) / "deck.sp"
            deck.write_text(".include no/such/file.sp\n")
            with self.assertRaises(run_model.BenchError):
                run_model.inline(deck)

    def test_include_inlined_and_end_dropped(self):
        with tempfile.TemporaryDirectory() as folder:
            inner = pathlib.Path(folder) / "inner.sp"
            inner.write_text("r1 a b 1k\n.end\n")
            outer = pathlib.Path(folder) / "outer.sp"
            outer.write_text(f".include {inner}\nc1 b 0 1p\n.end\n")
            text = run_model.inline(outer)
        self.assertIn("r1 a b 1k", text)
        self.assertIn("c1 b 0 1p", text)
        self.assertNotIn(".end", text)


# ------------------------------------------------------------------------------------------------
# The model's own equations, through Icarus
# ------------------------------------------------------------------------------------------------

@unittest.skipIf(shutil.which("iverilog") is None, "iverilog is not on PATH")
class ModelEquations(unittest.TestCase):

    def run_model(self, parameters, vdd=1.8):
        with tempfile.TemporaryDirectory() as folder:
            work = pathlib.Path(folder)
            return run_model.run_model(parameters, vdd, work)

    def test_full_swing_read(self):
        # the bitlines reach the reference differential, so the access is T/2 + T_SAE + T_SA0
        access, nbl = self.run_model({"T_WL": 0.8, "TAU_BL": 0.2, "T_SAE": 0.7, "T_SA0": 0.5,
                                      "TAU_SA": 0.1, "DV_REF": 0.9 * 1.8, "V_NBL": -0.2})
        self.assertAlmostEqual(access, 2.5 + 0.7 + 0.5, places=3)
        self.assertEqual(nbl, 0.0)

    def test_partial_swing_adds_regeneration(self):
        # word line open 2.5 - 0.8 + 0.7 = 2.4 ns with T_BL 0.05 ns: dv = VDD (1 - exp(-2.35 / 4))
        tau_bl, t_sae = 4.0, 0.7
        dv = 1.8 * (1 - math.exp(-(2.5 - 0.8 + t_sae - 0.05) / tau_bl))
        expected = 2.5 + t_sae + 0.5 + 0.2 * math.log(1.62 / dv)
        access, _ = self.run_model({"T_WL": 0.8, "T_BL": 0.05, "TAU_BL": tau_bl, "T_SAE": t_sae,
                                    "T_SA0": 0.5, "TAU_SA": 0.2, "DV_REF": 1.62})
        self.assertAlmostEqual(access, expected, places=3)

    def test_assist_depth_below_1v5(self):
        _, nbl = self.run_model({"V_NBL": -0.23}, vdd=1.4)
        self.assertAlmostEqual(nbl, -0.23, places=4)

    def test_negative_write_margin_fails_the_read(self):
        with self.assertRaises(run_model.BenchError):
            self.run_model({"WM_MV": -20.0})

    def test_too_little_differential_fails_the_read(self):
        with self.assertRaises(run_model.BenchError):
            self.run_model({"TAU_BL": 1000.0, "DV_SENSE": 0.048})


if __name__ == "__main__":
    unittest.main()
