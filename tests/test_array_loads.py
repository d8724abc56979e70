# ------------------------------------------------------------------------------------------------
# test_array_loads.py  tests of the array line load script
# ------------------------------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest

from printed import figures

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "array_loads.py")
CASES  = os.path.join(ROOT, "tests", "cases")
MACRO  = os.path.join(CASES, "array_loads_macro.spice")

NAMES = ["bl15_drawn_ff", "blb15_drawn_ff", "wl0_drawn_ff", "bitline_cells_ff", "word_line_cells_ff",
         "bitline_load_error_pct", "word_line_load_error_pct"]


def case(name):
    return os.path.join(CASES, f"array_loads_{name}.spice")


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def edited(path, old, new, folder):
    """A copy of a case in folder with one piece of text replaced."""
    with open(path) as handle:
        text = handle.read()
    if old not in text:
        raise AssertionError(f"{old!r} is not in {path}")
    copy = os.path.join(folder, os.path.basename(path))
    with open(copy, "w") as handle:
        handle.write(text.replace(old, new, 1))
    return copy


# ------------------------------------------------------------------------------------------------
# Known loads
# ------------------------------------------------------------------------------------------------

class KnownLoads(unittest.TestCase):

    def measure(self, name, macro=MACRO):
        code, stdout, stderr = run(case(name), macro) if macro else run(case(name))
        self.assertEqual(code, 0, stderr)
        values = figures(stdout)
        self.assertEqual(list(values), NAMES)
        return values

    def check(self, values, expected):
        for name, value in expected.items():
            self.assertAlmostEqual(values[name], value, delta=0.001, msg=name)

    def test_lines_at_their_model_give_no_error(self):
        # Every coupling cap, both cell sides and the shared cap must be in place for zero.
        values = self.measure("exact")
        self.check(values, {"bl15_drawn_ff": 8.0, "blb15_drawn_ff": 9.6, "wl0_drawn_ff": 20.0,
                            "bitline_cells_ff": 8.0, "word_line_cells_ff": 20.0,
                            "bitline_load_error_pct": 0.0, "word_line_load_error_pct": 0.0})

    def test_known_errors(self):
        # BL15 drawn 10 fF on a modelled 8 fF, WL0 drawn 16 fF on a modelled 20 fF
        values = self.measure("known")
        self.check(values, {"bl15_drawn_ff": 10.0, "wl0_drawn_ff": 16.0, "bitline_cells_ff": 8.0,
                            "word_line_cells_ff": 20.0, "bitline_load_error_pct": 20.0,
                            "word_line_load_error_pct": 25.0})

    def test_capacitor_between_listed_nets_counts_on_both(self):
        # 2 fF of each total sits on the BLB15 to WL0 cap
        values = self.measure("exact")
        self.check(values, {"blb15_drawn_ff": 9.6, "wl0_drawn_ff": 20.0})

    def test_continuation_line(self):
        # BL15's value sits on a continuation line, as do the cell's BLB cap and one macro cap
        values = self.measure("exact")
        self.check(values, {"bl15_drawn_ff": 8.0, "bitline_load_error_pct": 0.0})

    def test_worst_listed_first(self):
        # BL0 25% below its model before BLB15 at 4%, WL0 20% above before WL15 at 5.3%
        values = self.measure("worst_first")
        self.check(values, {"bitline_load_error_pct": 25.0, "word_line_load_error_pct": 20.0})

    def test_worst_listed_last(self):
        # BL0 at 4.8% before BLB15 25% below, WL0 at 5.3% before WL15 20% above
        values = self.measure("worst_last")
        self.check(values, {"blb15_drawn_ff": 7.68, "bitline_load_error_pct": 25.0,
                            "word_line_load_error_pct": 20.0})

    def test_default_macro_is_the_project_top(self):
        # The project top couples BL3 to BL4, so BL3 (8 fF drawn) is modelled at 9.4 fF.
        values = self.measure("exact", macro=None)
        self.check(values, {"bitline_load_error_pct": 17.5, "word_line_load_error_pct": 0.0})


# ------------------------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------------------------

class BadInputs(unittest.TestCase):

    def refused(self, *arguments):
        code, stdout, stderr = run(*arguments)
        self.assertNotEqual(code, 0, arguments)
        self.assertEqual(stdout, "", arguments)
        self.assertIn("array_loads:", stderr, arguments)

    def refused_edit(self, old, new, path=None):
        path = path or case("exact")
        with tempfile.TemporaryDirectory() as folder:
            copy = edited(path, old, new, folder)
            if path == MACRO:
                self.refused(case("exact"), copy)
            else:
                self.refused(copy, MACRO)

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            self.refused(os.path.join(folder, "cells.spice"), MACRO)

    def test_missing_macro(self):
        with tempfile.TemporaryDirectory() as folder:
            self.refused(case("exact"), os.path.join(folder, "antler_buffer.sp"))

    def test_unreadable_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cells.spice")
            with open(path, "wb") as handle:
                handle.write(b"\xff\xfe\x00\x81 not a netlist\n")
            self.refused(path, MACRO)

    def test_garbled_capacitor_value(self):
        self.refused_edit("C5 BL4 VSS 8f", "C5 BL4 VSS 8,0f")
        self.refused_edit("Cw1 BL  VSS 4e-16", "Cw1 BL  VSS 4e-1.6")
        self.refused_edit("cn_0    blb0 blb1 1.4f", "cn_0    blb0 blb1 x1.4f", MACRO)

    def test_capacitor_with_extra_fields(self):
        self.refused_edit("C5 BL4 VSS 8f", "C5 BL4 VSS 8f m=2")

    def test_missing_net(self):
        self.refused_edit(" WL7 ", " ")
        self.refused_edit(".subckt bitcell BL BLB WL", ".subckt bitcell BL BLB")

    def test_net_without_capacitance(self):
        self.refused_edit("C8 BL7 VSS 8f\n", "")
        self.refused_edit("Cw3 WL  VSS 1e-15\nCw4 WL  q   0.25f\n", "")

    def test_missing_subcircuit(self):
        self.refused_edit(".subckt bitcell", ".subckt bitcell_lone")
        self.refused_edit(".subckt array", ".subckt array_top")

    def test_coupling_off_the_bitlines(self):
        self.refused_edit("cn_0    blb0 blb1", "cn_0    blb0 wl1", MACRO)
