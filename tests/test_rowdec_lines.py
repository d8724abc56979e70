# ------------------------------------------------------------------------------------------------
# test_rowdec_lines.py  known-answer tests of the word-line scorer
# ------------------------------------------------------------------------------------------------

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import rowdec_lines  # noqa: E402

SUPPLY = 1.8
SLOT_NS = 10.0
STEP_NS = 0.1


def decoder(address):
    return [address]


def synthetic(lines_of=decoder, glitch=None, slots=16, order=None):
    """Table of an ideal decoder bench: slot k holds address order[k] and raises lines_of(address).

    glitch = (slot, line, volts) adds a short peak on one line inside one slot.
    """
    order = list(range(slots)) if order is None else order
    steps = int((len(order) * SLOT_NS + 1.0) / STEP_NS) + 1
    rows = []
    for index in range(steps):
        t = index * STEP_NS
        slot = min(int((t - 1.0) // SLOT_NS), len(order) - 1) if t >= 1.0 else 0
        inside = t - 1.0 - slot * SLOT_NS
        address = order[slot]
        wle = SUPPLY if t >= 1.0 and 0.2 <= inside < 4.2 else 0.0
        bits = [SUPPLY if (address >> bit) & 1 else 0.0 for bit in range(4)]
        lines = [0.0] * 16
        if wle and 0.5 <= inside < 4.5:
            for line in lines_of(address):
                lines[line] = SUPPLY
        if glitch and slot == glitch[0] and 1.0 <= inside < 1.3:
            lines[glitch[1]] = max(lines[glitch[1]], glitch[2])
        rows.append([t * 1e-9, SUPPLY, wle] + bits + lines)
    header = ["time", "v(vdd)", "v(wle)"] + [f"v(a{bit})" for bit in range(4)]
    header += [f"v(wl{line})" for line in range(16)]
    text = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    return "\n".join(text) + "\n"


class Score(unittest.TestCase):
    def run_text(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "rowdec_lines.dat"
            path.write_text(text)
            result = subprocess.run([sys.executable, str(ROOT / "scripts" / "rowdec_lines.py"), str(path)],
                                    capture_output=True, text=True)
        return result

    def figures(self, text):
        result = self.run_text(text)
        self.assertEqual(result.returncode, 0, result.stderr)
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}

    def test_one_hot_decoder(self):
        figures = self.figures(synthetic())
        self.assertEqual(figures["rows_right"], 16)
        self.assertAlmostEqual(figures["selected_min_v"], SUPPLY, places=3)
        self.assertAlmostEqual(figures["unselected_max_v"], 0.0, places=3)

    def test_address_bit_tied_low(self):
        figures = self.figures(synthetic(lines_of=lambda address: [address & 7]))
        self.assertEqual(figures["rows_right"], 8)
        self.assertAlmostEqual(figures["selected_min_v"], 0.0, places=3)
        self.assertAlmostEqual(figures["unselected_max_v"], SUPPLY, places=3)

    def test_swapped_lines(self):
        swap = {1: 2, 2: 1}
        figures = self.figures(synthetic(lines_of=lambda address: [swap.get(address, address)]))
        self.assertEqual(figures["rows_right"], 14)

    def test_two_lines_at_once(self):
        figures = self.figures(synthetic(lines_of=lambda address: [address, 15] if address == 3 else [address]))
        self.assertEqual(figures["rows_right"], 15)

    def test_glitch_above_and_below_half(self):
        low = self.figures(synthetic(glitch=(5, 9, 0.6)))
        self.assertEqual(low["rows_right"], 16)
        self.assertAlmostEqual(low["unselected_max_v"], 0.6, places=2)
        high = self.figures(synthetic(glitch=(5, 9, 1.2)))
        self.assertEqual(high["rows_right"], 15)
        self.assertAlmostEqual(high["unselected_max_v"], 1.2, places=2)

    def test_worst_glitch_taken_in_either_order(self):
        for first, second in ((0.3, 0.7), (0.7, 0.3)):
            rows = synthetic(glitch=(2, 4, first)).splitlines()
            more = synthetic(glitch=(10, 6, second)).splitlines()
            merged = [rows[0]]
            for a, b in zip(rows[1:], more[1:]):
                left, right = a.split(), b.split()
                merged.append(" ".join(f"{max(float(x), float(y)):.6e}" for x, y in zip(left, right)))
            figures = self.figures("\n".join(merged) + "\n")
            self.assertAlmostEqual(figures["unselected_max_v"], 0.7, places=2)
            self.assertEqual(figures["rows_right"], 16)

    def test_address_order_read_from_the_table(self):
        order = list(reversed(range(16)))
        figures = self.figures(synthetic(order=order))
        self.assertEqual(figures["rows_right"], 16)

    def test_too_few_pulses_fail(self):
        self.assertNotEqual(self.run_text(synthetic(slots=12)).returncode, 0)

    def test_repeated_address_fails(self):
        order = list(range(15)) + [0]
        self.assertNotEqual(self.run_text(synthetic(order=order)).returncode, 0)

    def test_missing_column_fails(self):
        text = synthetic().replace("v(wl7)", "v(xx7)")
        self.assertNotEqual(self.run_text(text).returncode, 0)

    def test_garbled_and_missing_input_fail(self):
        text = synthetic().splitlines()
        text[40] = text[40].replace("e", "x", 1)
        self.assertNotEqual(self.run_text("\n".join(text) + "\n").returncode, 0)
        result = subprocess.run([sys.executable, str(ROOT / "scripts" / "rowdec_lines.py"), "/nonexistent/rowdec_lines.dat"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_run_folder_from_signoff(self):
        script = str(ROOT / "scripts" / "rowdec_lines.py")
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "rowdec_lines.dat").write_text(synthetic())
            found = subprocess.run([sys.executable, script], capture_output=True, text=True,
                                   env={"SIGNOFF_DIR": folder, "PATH": "/usr/bin:/bin"})
        self.assertEqual(found.returncode, 0, found.stderr)
        self.assertIn("rows_right = 16", found.stdout)
        unset = subprocess.run([sys.executable, script], capture_output=True, text=True,
                               env={"PATH": "/usr/bin:/bin"})
        self.assertNotEqual(unset.returncode, 0)


if __name__ == "__main__":
    unittest.main()
