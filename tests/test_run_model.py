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
# Bitline development in the transistor read
# ------------------------------------------------------------------------------------------------

SUPPLY = 1.8
OPEN_NS = 11.5              # word line at half swing
EDGE_NS = 10.05             # access clock edge


def bitline_record(taus_ns, word=0x5555, step_ns=0.001, swapped=(), falling_word_line=False):
    """Columns of a read whose bitlines split as VDD (1 - exp(-t / tau)) from OPEN_NS."""
    time = [index * step_ns * 1e-9 for index in range(int(16.0 / step_ns) + 1)]
    columns = {"time": time, "vdd": [SUPPLY] * len(time)}
    columns["clk"] = [SUPPLY if t >= EDGE_NS * 1e-9 else 0.0 for t in time]
    word_line = [min(max((t * 1e9 - OPEN_NS) / 0.2 + 0.5, 0.0), 1.0) * SUPPLY for t in time]
    if falling_word_line:
        word_line = [SUPPLY - value for value in word_line]
    columns[run_model.WORD_LINE] = word_line
    for bit, tau in enumerate(taus_ns):
        swing = [SUPPLY * (1 - math.exp(-(t * 1e9 - OPEN_NS) / tau)) if t * 1e9 > OPEN_NS else 0.0
                 for t in time]
        falling = [SUPPLY - value for value in swing]
        high = [SUPPLY] * len(time)
        one = bool((word >> bit) & 1) != (bit in swapped)
        columns[f"xm.bl{bit}"] = high if one else falling
        columns[f"xm.blb{bit}"] = falling if one else high
    return columns


def split_ns(tau_ns, split_v=0.1):
    return tau_ns * math.log(SUPPLY / (SUPPLY - split_v))


def write_record(path, columns, garble_row=None):
    names = list(columns)
    lines = [" ".join(names)]
    for row in range(len(columns["time"])):
        fields = [f"{columns[name][row]:.10e}" for name in names]
        if row == garble_row:
            fields[3] = "garbled"
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


class BitlineSplit(unittest.TestCase):

    def setUp(self):
        self.taus = [1.0] * 16

    def measure(self, columns, word=0x5555):
        return run_model.bitline_split_ns(columns, EDGE_NS * 1e-9, word, 0.1)

    def test_known_answer(self):
        self.assertAlmostEqual(self.measure(bitline_record(self.taus)), split_ns(1.0), delta=0.001)

    def test_slowest_column_in_either_place(self):
        for slow_bit in (3, 12):
            taus = list(self.taus)
            taus[slow_bit] = 2.0
            self.assertAlmostEqual(self.measure(bitline_record(taus)), split_ns(2.0), delta=0.001)

    def test_slowest_column_of_either_data(self):
        for word in (0x5555, 0xAAAA):
            taus = list(self.taus)
            taus[4] = 2.0
            self.assertAlmostEqual(self.measure(bitline_record(taus, word=word), word=word),
                                   split_ns(2.0), delta=0.001)

    def test_split_level_scales_the_answer(self):
        columns = bitline_record(self.taus)
        measured = run_model.bitline_split_ns(columns, EDGE_NS * 1e-9, 0x5555, 0.2)
        self.assertAlmostEqual(measured, split_ns(1.0, 0.2), delta=0.001)

    def test_split_against_the_data_fails(self):
        with self.assertRaises(run_model.BenchError):
            self.measure(bitline_record(self.taus, swapped=(6,)))

    def test_falling_word_line_fails(self):
        with self.assertRaises(run_model.BenchError):
            self.measure(bitline_record(self.taus, falling_word_line=True))

    def test_word_line_before_the_edge_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.bitline_split_ns(bitline_record(self.taus), 12e-9, 0x5555, 0.1)

    def test_split_never_reached_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.bitline_split_ns(bitline_record(self.taus), EDGE_NS * 1e-9, 0x5555, 1.9)

    def test_missing_column_fails(self):
        columns = bitline_record(self.taus)
        del columns["xm.blb9"]
        with self.assertRaises(run_model.BenchError):
            self.measure(columns)

    def test_split_at_the_word_line_fails(self):
        columns = bitline_record(self.taus)
        columns["xm.bl2"] = [value - 0.15 for value in columns["xm.bl2"]]
        with self.assertRaises(run_model.BenchError):
            self.measure(columns)


class TransistorBitline(unittest.TestCase):

    def test_record_known_answer(self):
        taus = [1.0] * 16
        taus[0] = 1.5
        with tempfile.TemporaryDirectory() as folder:
            work = pathlib.Path(folder)
            write_record(work / "model_bitlines.dat", bitline_record(taus, step_ns=0.002))
            low, high = run_model.transistor_bitline(work)
        self.assertAlmostEqual(low, split_ns(1.5, 0.1 * SUPPLY), delta=0.001)
        self.assertAlmostEqual(high, 1.5 * math.log(2), delta=0.002)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            work = pathlib.Path(folder)
            write_record(work / "model_bitlines.dat", bitline_record([1.0] * 16, step_ns=0.01),
                         garble_row=700)
            with self.assertRaises(run_model.wrdata.WrdataError):
                run_model.transistor_bitline(work)

    def test_record_from_the_cases_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            work = pathlib.Path(folder)
            shutil.copy(ROOT / "tests/cases/model_bitlines_truncated.dat", work / "model_bitlines.dat")
            with self.assertRaises((run_model.BenchError, run_model.wrdata.WrdataError)):
                run_model.transistor_bitline(work)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(run_model.wrdata.WrdataError):
                run_model.transistor_bitline(pathlib.Path(folder))

    def test_record_without_clock_fails(self):
        columns = bitline_record([1.0] * 16, step_ns=0.01)
        del columns["clk"]
        with tempfile.TemporaryDirectory() as folder:
            work = pathlib.Path(folder)
            write_record(work / "model_bitlines.dat", columns)
            with self.assertRaises(run_model.BenchError):
                run_model.transistor_bitline(work)


class BenchFailures(unittest.TestCase):

    def test_count_read(self):
        self.assertEqual(run_model.bench_failures("FAIL x\nfailures = 12\n", "log"), 12)
        self.assertEqual(run_model.bench_failures("1.4 V: DOUT checked\nfailures = 0\n", "log"), 0)

    def test_no_count_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.bench_failures("FAIL watchdog\n", "log")

    def test_two_counts_fail(self):
        with self.assertRaises(run_model.BenchError):
            run_model.bench_failures("failures = 0\nfailures = 0\n", "log")

    def test_garbled_count_fails(self):
        with self.assertRaises(run_model.BenchError):
            run_model.bench_failures("failures = none\n", "log")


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
        access, nbl, _ = self.run_model({"T_WL": 0.8, "TAU_BL": 0.2, "T_SAE": 0.7, "T_SA0": 0.5,
                                      "TAU_SA": 0.1, "DV_REF": 0.9 * 1.8, "V_NBL": -0.2})
        self.assertAlmostEqual(access, 2.5 + 0.7 + 0.5, places=3)
        self.assertEqual(nbl, 0.0)

    def test_partial_swing_adds_regeneration(self):
        # word line open 2.5 - 0.8 + 0.7 = 2.4 ns with T_BL 0.05 ns: dv = VDD (1 - exp(-2.35 / 4))
        tau_bl, t_sae = 4.0, 0.7
        dv = 1.8 * (1 - math.exp(-(2.5 - 0.8 + t_sae - 0.05) / tau_bl))
        expected = 2.5 + t_sae + 0.5 + 0.2 * math.log(1.62 / dv)
        access, _, _ = self.run_model({"T_WL": 0.8, "T_BL": 0.05, "TAU_BL": tau_bl, "T_SAE": t_sae,
                                    "T_SA0": 0.5, "TAU_SA": 0.2, "DV_REF": 1.62})
        self.assertAlmostEqual(access, expected, places=3)

    def test_assist_depth_below_1v5(self):
        _, nbl, _ = self.run_model({"V_NBL": -0.23}, vdd=1.4)
        self.assertAlmostEqual(nbl, -0.23, places=4)

    def test_negative_write_margin_fails_the_read(self):
        with self.assertRaises(run_model.BenchError):
            self.run_model({"WM_MV": -20.0})

    def test_too_little_differential_fails_the_read(self):
        with self.assertRaises(run_model.BenchError):
            self.run_model({"TAU_BL": 1000.0, "DV_SENSE": 0.048})



# Fitted block figures of the model bench at ss_cold and ff_hot, the slowest and fastest bitlines
CORNERS = {
    "ss_cold": (1.4, {"T_WL": 2.52405, "T_BL": 0.0954933, "TAU_BL": 0.465684, "T_SAE": 2.40655,
                      "T_SA0": 1.76424, "TAU_SA": 0.0390965, "DV_REF": 1.26, "V_NBL": -0.189598,
                      "WM_MV": 587.5}),
    "ff_hot": (1.95, {"T_WL": 0.65013, "T_BL": 0.0201214, "TAU_BL": 0.252017, "T_SAE": 0.61082,
                      "T_SA0": 0.456551, "TAU_SA": 0.00855938, "DV_REF": 1.755, "V_NBL": -0.00561363,
                      "WM_MV": 737.5}),
}


@unittest.skipIf(shutil.which("iverilog") is None, "iverilog is not on PATH")
class ModelBitline(unittest.TestCase):

    def bitline_ns(self, parameters, vdd):
        with tempfile.TemporaryDirectory() as folder:
            return run_model.run_model(parameters, vdd, pathlib.Path(folder))[2]

    def test_known_answer(self):
        for vdd, parameters in CORNERS.values():
            low, high = self.bitline_ns(parameters, vdd)
            t_bl, tau_bl = parameters["T_BL"], parameters["TAU_BL"]
            self.assertAlmostEqual(low, t_bl + tau_bl * math.log(1 / 0.9), places=5)
            self.assertAlmostEqual(high, t_bl + tau_bl * math.log(2), places=5)

    def judged_error(self, vdd, parameters, names, factor):
        # the transistors stand at the corner's own fit, the model runs on a block off by factor
        reference = self.bitline_ns(parameters, vdd)[1]
        scaled = dict(parameters)
        for name in names:
            scaled[name] *= factor
        return run_model.error_pct(self.bitline_ns(scaled, vdd)[1], reference)

    def test_bitline_block_off_by_two_fails_the_row(self):
        for corner, (vdd, parameters) in CORNERS.items():
            for names in (("T_BL", "TAU_BL"), ("TAU_BL",)):
                for factor in (2.0, 0.5):
                    with self.subTest(corner=corner, names=names, factor=factor):
                        self.assertGreater(self.judged_error(vdd, parameters, names, factor), 15.0)

    def test_start_alone_off_by_two_is_a_listed_miss(self):
        # T_BL alone is 20 to 95 ps: doubled, it moves the judged interval by 10% at ff_hot and
        # 23% at ss_cold, so only the cold corner catches it
        self.assertLess(self.judged_error(*CORNERS["ff_hot"], ("T_BL",), 2.0), 15.0)
        self.assertGreater(self.judged_error(*CORNERS["ss_cold"], ("T_BL",), 2.0), 15.0)


@unittest.skipIf(shutil.which("iverilog") is None, "iverilog is not on PATH")
class CornerControllerBench(unittest.TestCase):

    def failures(self, parameters, vdd):
        with tempfile.TemporaryDirectory() as folder:
            return run_model.run_ctrl_bench(parameters, vdd, pathlib.Path(folder))

    def test_corner_parameters_pass(self):
        for vdd, parameters in CORNERS.values():
            self.assertEqual(self.failures(parameters, vdd), 0)

    def test_read_past_the_access_limit_fails(self):
        # SAE at E0.5, 2.4 ns to the columns and 3.5 ns to DOUT: 8.4 ns against the 8 ns limit
        vdd, parameters = CORNERS["ss_cold"]
        slow = dict(parameters, T_SA0=3.5)
        self.assertGreater(self.failures(slow, vdd), 0)


if __name__ == "__main__":
    unittest.main()
