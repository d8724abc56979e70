# ------------------------------------------------------------------------------------------------
# test_centroid.py  tests of the sense pair centroid script
# ------------------------------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

from printed import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "centroid.py")

PITCH = 1.0     # finger pitch of every drawn group (um)
WIDTH = 2.0     # finger width (um)


def um(value):
    return int(round(value * 1000))


def draw_group(cell, layers, pattern, nets, length, y0, pmos=False, omit=()):
    """Fingers along x at PITCH, net A's gates joined above the diffusion and net B's below, each
    bar contacted to li and labelled there with its net."""
    count = len(pattern)
    cell.shapes(layers["diff"]).insert(db.Box(um(-0.5), um(y0), um(count * PITCH), um(y0 + WIDTH)))
    if pmos:
        cell.shapes(layers["nwell"]).insert(db.Box(um(-1.0), um(y0 - 1.5), um(count * PITCH + 0.5), um(y0 + WIDTH + 1.5)))
    for letter, net, bar_y in (("A", nets[0], y0 + WIDTH + 0.4), ("B", nets[1], y0 - 0.7)):
        xs = [i * PITCH for i, one in enumerate(pattern) if one == letter]
        for x in xs:
            low, high = (y0 - 0.13, bar_y + 0.3) if letter == "A" else (bar_y, y0 + WIDTH + 0.13)
            cell.shapes(layers["poly"]).insert(db.Box(um(x), um(low), um(x + length), um(high)))
        cell.shapes(layers["poly"]).insert(db.Box(um(xs[0]), um(bar_y), um(xs[-1] + length), um(bar_y + 0.3)))
        centre = xs[0] + length / 2
        cell.shapes(layers["licon"]).insert(db.Box(um(centre - 0.085), um(bar_y + 0.065), um(centre + 0.085), um(bar_y + 0.235)))
        cell.shapes(layers["li"]).insert(db.Box(um(centre - 0.085), um(bar_y - 0.015), um(centre + 0.085), um(bar_y + 0.315)))
        if net not in omit:
            cell.shapes(layers["li_label"]).insert(db.Text(net, db.Trans(um(centre), um(bar_y + 0.15))))


def write_layout(path, input_pattern, latch_n_pattern, latch_p_pattern, omit=(), input_nets=("BL", "BLB")):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("column")
    numbers = {"nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
               "li_label": (67, 5)}
    layers = {name: layout.layer(*number) for name, number in numbers.items()}
    draw_group(cell, layers, input_pattern, input_nets, 0.40, 0.0, omit=omit)
    draw_group(cell, layers, latch_n_pattern, ("out_p", "out_n"), 0.30, 10.0, omit=omit)
    draw_group(cell, layers, latch_p_pattern, ("out_p", "out_n"), 0.35, 20.0, pmos=True, omit=omit)

    # an inverter gate on out_p far away, which a latch figure must leave out
    draw_group(cell, layers, "AB", ("out_p", "spare"), 0.15, -30.0)
    layout.write(path)


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, path], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout


def measure(*patterns, **options):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "column.gds")
        write_layout(path, *patterns, **options)
        return run(path)


# ------------------------------------------------------------------------------------------------
# Known separations
# ------------------------------------------------------------------------------------------------

class KnownSeparations(unittest.TestCase):

    def check(self, patterns, expected):
        code, stdout = measure(*patterns)
        self.assertEqual(code, 0, stdout)
        values = figures(stdout)
        self.assertEqual(sorted(values), sorted(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(values[name], value, delta=0.001, msg=name)

    def test_abba_is_zero(self):
        self.check(("ABBA", "ABBA", "ABBA"),
                   {"input_pair_um": 0.0, "latch_n_pair_um": 0.0, "latch_p_pair_um": 0.0})

    def test_aabb_is_two_pitches(self):
        self.check(("AABB", "AABB", "AABB"),
                   {"input_pair_um": 2 * PITCH, "latch_n_pair_um": 2 * PITCH, "latch_p_pair_um": 2 * PITCH})

    def test_swapped_devices_give_the_same_magnitude(self):
        self.check(("BBAA", "BBAA", "BBAA"),
                   {"input_pair_um": 2 * PITCH, "latch_n_pair_um": 2 * PITCH, "latch_p_pair_um": 2 * PITCH})

    def test_each_pair_has_its_own_figure(self):
        # Three different separations, so figures that change places are caught.
        self.check(("ABBA", "AABB", "ABAB"),
                   {"input_pair_um": 0.0, "latch_n_pair_um": 2 * PITCH, "latch_p_pair_um": PITCH})
        self.check(("ABAB", "ABBA", "AABB"),
                   {"input_pair_um": PITCH, "latch_n_pair_um": 0.0, "latch_p_pair_um": 2 * PITCH})


# ------------------------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------------------------

class BadInputs(unittest.TestCase):

    def test_missing_layout(self):
        with tempfile.TemporaryDirectory() as folder:
            code, stdout = run(os.path.join(folder, "column.gds"))
        self.assertNotEqual(code, 0)
        self.assertEqual(stdout, "")

    def test_garbled_layout(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "column.gds")
            with open(path, "w") as handle:
                handle.write("not a layout\n")
            code, stdout = run(path)
        self.assertNotEqual(code, 0)
        self.assertEqual(stdout, "")

    def test_missing_net_label(self):
        for net in ("BLB", "out_n"):
            code, stdout = measure("ABBA", "ABBA", "ABBA", omit=(net,))
            self.assertNotEqual(code, 0, net)
            self.assertEqual(stdout, "", net)

    def test_input_gates_on_other_nets(self):
        code, stdout = measure("ABBA", "ABBA", "ABBA", input_nets=("BL", "D"))
        self.assertNotEqual(code, 0)
        self.assertEqual(stdout, "")
