# ------------------------------------------------------------------------------------------------
# test_instance_check.py  routed against simulated controller instances
# ------------------------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "instance_check.py")
WRITER = os.path.join(ROOT, "scripts", "spice_netlist.py")
CASES = os.path.join(ROOT, "tests", "cases")
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib"

ROUTED = os.path.join(ROOT, "build", "flow", "orfs", "results", "sky130hd", "antler_ctrl", "base", "6_final.v")
SIMULATED = os.path.join(ROOT, "build", "ctrl", "antler_ctrl.spice")


def check(routed, simulated, top="routed_small"):
    return subprocess.run([sys.executable, SCRIPT, "--top", top, routed, simulated],
                          cwd=ROOT, capture_output=True, text=True)


def case(name):
    return os.path.join(CASES, name)


class KnownCasesTest(unittest.TestCase):

    def test_equal_lists_pass(self):
        result = check(case("routed_small.v"), case("routed_small.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.strip(), "instances = 5")

    def test_swapped_cell_fails(self):
        result = check(case("routed_small.v"), case("routed_small_swapped.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("wire5 is sky130_fd_sc_hd__buf_16 when routed and sky130_fd_sc_hd__buf_8 "
                      "when simulated", result.stderr)

    def test_missing_instance_fails(self):
        result = check(case("routed_small.v"), case("routed_small_missing.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("routed _12_ (sky130_fd_sc_hd__nand2_1) is not simulated", result.stderr)

    def test_extra_instance_fails(self):
        result = check(case("routed_small.v"), case("routed_small_extra.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("simulated xspare (sky130_fd_sc_hd__inv_1) is not in the routed design",
                      result.stderr)

    def test_other_module_not_counted(self):
        # routed_other's inverter _1_ lies outside the top and must not be asked for
        result = check(case("routed_small.v"), case("routed_small.spice"))
        self.assertNotIn("_1_", result.stderr)

    def test_wrong_top_fails(self):
        result = check(case("routed_small.v"), case("routed_small.spice"), top="nokit_top")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("module nokit_top not found", result.stderr)

    def test_missing_file_fails(self):
        for routed, simulated in ((case("routed_absent.v"), case("routed_small.spice")),
                                  (case("routed_small.v"), case("routed_absent.spice"))):
            result = check(routed, simulated)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("cannot read", result.stderr)

    def test_garbled_verilog_fails(self):
        result = check(case("routed_small_garbled.v"), case("routed_small.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("text after the last ';'", result.stderr)

    def test_garbled_spice_fails(self):
        result = check(case("routed_small.v"), case("routed_small_garbled.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("is not a cell instance", result.stderr)

    def test_unclosed_subcircuit_fails(self):
        with tempfile.TemporaryDirectory() as work:
            path = os.path.join(work, "open.spice")
            with open(case("routed_small.spice")) as handle:
                text = handle.read().replace(".ends routed_small\n", "")
            with open(path, "w") as handle:
                handle.write(text)
            result = check(case("routed_small.v"), path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not found or not closed", result.stderr)


class WriterAgreesTest(unittest.TestCase):
    """The routed case through Yosys and the SPICE writer, as make ctrl runs them."""

    def test_written_netlist_passes(self):
        self.assertIsNotNone(shutil.which("yosys"), "yosys not found")
        self.assertIn("PDK_ROOT", os.environ, "PDK_ROOT is not set")
        with tempfile.TemporaryDirectory() as work:
            netlist = os.path.join(work, "routed_small.json")
            spice = os.path.join(work, "routed_small.spice")
            script = (f"read_liberty -lib {os.path.join(os.environ['PDK_ROOT'], LIBERTY)}; "
                      f"read_verilog {case('routed_small.v')}; "
                      f"hierarchy -check -top routed_small; write_json {netlist}")
            result = subprocess.run(["yosys", "-q", "-p", script], cwd=work, capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            result = subprocess.run([sys.executable, WRITER, netlist, "--top", "routed_small",
                                     "--port-order", "CLK A Q", "-o", spice],
                                    cwd=ROOT, capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(spice) as handle:
                lines = handle.read().splitlines()
            self.assertEqual(lines[1], ".subckt routed_small CLK A0 A1 Q VPWR VGND")
            self.assertIn("xclkload0 clknet_0_CLK VGND VGND VPWR VPWR xclkload0_Y_open "
                          "sky130_fd_sc_hd__clkinv_1", lines)
            result = check(case("routed_small.v"), spice)
        self.assertEqual(result.returncode, 0, result.stderr)


class BuildTest(unittest.TestCase):
    """The controller that the benches include is the routed one. make ctrl builds both."""

    def test_simulated_controller_is_routed(self):
        for path in (ROUTED, SIMULATED):
            self.assertTrue(os.path.isfile(path), f"{path} is missing, run make ctrl")
        result = check(ROUTED, SIMULATED, top="antler_ctrl")
        self.assertEqual(result.returncode, 0, result.stderr)


if __name__ == "__main__":
    unittest.main()
