# ------------------------------------------------------------------------------------------------
# test_tap_distance.py  tests of the diffusion to well-tap distance script
# ------------------------------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

from printed import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "tap_distance.py")

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "licon": (66, 44)}
CUT = 0.17


def um(value):
    return int(round(value * 1000))


def write_layout(path, diffusions, taps, cuts_off_tap=(), cell_name="top", hierarchy=False, wells=()):
    """Diffusion boxes (x1, y1, x2, y2), and tap contacts by their lower left corners, each a
    licon on its own tap. cuts_off_tap are licons drawn on diffusion, which must not count. Shapes
    inside a wells box are p diffusion and n-taps, the others n diffusion and p-taps."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    cell = layout.create_cell("leaf") if hierarchy else top
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    for x1, y1, x2, y2 in wells:
        cell.shapes(layers["nwell"]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    for x1, y1, x2, y2 in diffusions:
        cell.shapes(layers["diff"]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    for x, y in taps:
        cell.shapes(layers["tap"]).insert(db.Box(um(x - 0.1), um(y - 0.1), um(x + CUT + 0.1), um(y + CUT + 0.1)))
        cell.shapes(layers["licon"]).insert(db.Box(um(x), um(y), um(x + CUT), um(y + CUT)))
    for x, y in cuts_off_tap:
        cell.shapes(layers["licon"]).insert(db.Box(um(x), um(y), um(x + CUT), um(y + CUT)))
    if hierarchy:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M90, um(20.0), 0)))
    layout.write(path)


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout


def measure(*drawing, cell=None, **options):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "layout.gds")
        write_layout(path, *drawing, **options)
        return run(path, *([cell] if cell else []))


def figure(stdout):
    return figures(stdout)["tap_distance_um"]


# ------------------------------------------------------------------------------------------------
# Known distances
# ------------------------------------------------------------------------------------------------

# A tap contact at the origin, and strips of diffusion to its right within the contact's height, so
# the farthest point of a strip is its right end, straight along x from the contact's right edge.
def strip(far_end, length=0.5):
    return (CUT + far_end - length, 0.0, CUT + far_end, CUT)


class KnownDistances(unittest.TestCase):

    def check(self, expected, *drawing, **options):
        code, stdout = measure(*drawing, **options)
        self.assertEqual(code, 0, stdout)
        self.assertAlmostEqual(figure(stdout), expected, delta=0.002)

    def test_far_end_of_one_strip(self):
        # the near edge is 2.5 um away, the far end 3.0 um
        self.check(3.0, [strip(3.0)], [(0.0, 0.0)])

    def test_diagonal(self):
        # far corner of the diffusion 3 um right and 4 um above the contact's corner
        self.check(5.0, [(CUT + 2.5, CUT + 3.5, CUT + 3.0, CUT + 4.0)], [(0.0, 0.0)])

    def test_worst_strip_wins_in_either_order(self):
        self.check(6.0, [strip(3.0), strip(6.0)], [(0.0, 0.0)])
        self.check(6.0, [strip(6.0), strip(3.0)], [(0.0, 0.0)])

    def test_nearest_tap_counts(self):
        # A second contact 8 um along x brings the 6 um strip within 2.2 um of that contact, so the
        # 3 um strip is the worst.
        self.check(3.0, [strip(3.0, length=0.2), strip(6.0, length=0.2)], [(0.0, 0.0), (8.0 + CUT, 0.0)])

    def test_contact_off_tap_is_no_tap(self):
        self.check(6.0, [strip(6.0)], [(0.0, 0.0)], cuts_off_tap=[(CUT + 5.7, 0.0)])

    def test_shapes_in_a_mirrored_subcell(self):
        self.check(3.0, [strip(3.0)], [(0.0, 0.0)], hierarchy=True)

    def test_named_cell(self):
        self.check(3.0, [strip(3.0)], [(0.0, 0.0)], cell_name="array", cell="array")


# ------------------------------------------------------------------------------------------------
# Diffusion paired with the tap of the other kind
# ------------------------------------------------------------------------------------------------

# An nwell from y = 10 um up holds p diffusion and n-taps; below it lie n diffusion and p-taps.
WELL = (-5.0, 10.0, 30.0, 30.0)


def raised(box, by=20.0):
    x1, y1, x2, y2 = box
    return (x1, y1 + by, x2, y2 + by)


class WellPairs(unittest.TestCase):

    def values(self, *drawing):
        code, stdout = measure(*drawing, wells=[WELL])
        self.assertEqual(code, 0, stdout)
        return figures(stdout)

    def test_each_kind_to_its_own_tap(self):
        values = self.values([strip(1.0), raised(strip(3.0))], [(0.0, 0.0), (0.0, 20.0)])
        self.assertAlmostEqual(values["ndiff_ptap_um"], 1.0, delta=0.002)
        self.assertAlmostEqual(values["pdiff_ntap_um"], 3.0, delta=0.002)
        self.assertAlmostEqual(values["tap_distance_um"], 3.0, delta=0.002)

    def test_worst_kind_wins_in_either_order(self):
        values = self.values([strip(5.0), raised(strip(2.0))], [(0.0, 0.0), (0.0, 20.0)])
        self.assertAlmostEqual(values["ndiff_ptap_um"], 5.0, delta=0.002)
        self.assertAlmostEqual(values["pdiff_ntap_um"], 2.0, delta=0.002)
        self.assertAlmostEqual(values["tap_distance_um"], 5.0, delta=0.002)

    def test_n_tap_does_not_serve_n_diffusion(self):
        # The n diffusion ends 0.3 um below the well, right under an n-tap, and 9 um from the p-tap
        # on its left, which is the distance that counts.
        values = self.values([(CUT + 8.5, 9.0, CUT + 9.0, 9.0 + CUT), raised(strip(2.0))],
                             [(0.0, 9.0), (CUT + 8.5, 10.5)])
        self.assertAlmostEqual(values["ndiff_ptap_um"], 9.0, delta=0.002)

    def test_p_diffusion_without_n_tap_fails(self):
        code, stdout = measure([strip(1.0), raised(strip(3.0))], [(0.0, 0.0)], wells=[WELL])
        self.assertNotEqual(code, 0)
        self.assertEqual(stdout, "")


# ------------------------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------------------------

class BadInputs(unittest.TestCase):

    def expect_failure(self, code, stdout):
        self.assertNotEqual(code, 0)
        self.assertEqual(stdout, "")

    def test_missing_layout(self):
        with tempfile.TemporaryDirectory() as folder:
            self.expect_failure(*run(os.path.join(folder, "layout.gds")))

    def test_garbled_layout(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "layout.gds")
            with open(path, "w") as handle:
                handle.write("not a layout\n")
            self.expect_failure(*run(path))

    def test_no_tap(self):
        self.expect_failure(*measure([strip(3.0)], [], cuts_off_tap=[(CUT + 2.7, 0.0)]))

    def test_no_diffusion(self):
        self.expect_failure(*measure([], [(0.0, 0.0)]))

    def test_missing_cell(self):
        self.expect_failure(*measure([strip(3.0)], [(0.0, 0.0)], cell="array"))
