# ------------------------------------------------------------------------------------------------
# test_macro_reads.py  known-answer tests of the read checker
# ------------------------------------------------------------------------------------------------

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import access_pattern as ap  # noqa: E402
import macro_reads  # noqa: E402

SUPPLY = 1.8
CLOCK_DELAY_NS = 0.3
STEP_NS = 0.05


def ramp(t, start, width, low, high):
    if t <= start:
        return low
    if t >= start + width:
        return high
    return low + (high - low) * (t - start) / width


def synthetic(pattern, delay_ns=2.0, rise_ns=0.2, slow=None, stuck=None, frozen=None, invert=False):
    """Table of an ideal macro: DOUT moves delay_ns after each access edge.

    slow = (read index, bit, delay) gives one bit its own delay; stuck = (bit, level) holds a bit;
    frozen = read index whose DOUT keep the previous read's value.
    """
    slots = ap.PATTERNS[pattern]()
    reads = ap.expected_reads(slots)
    end = ap.slot_start_ns(len(slots))
    steps = int(end / STEP_NS) + 1
    times = [index * STEP_NS for index in range(steps)]
    clock = []
    for t in times:
        phase = (t - ap.FIRST_EDGE_NS - CLOCK_DELAY_NS) % ap.PHASE_NS
        high = t >= ap.FIRST_EDGE_NS + CLOCK_DELAY_NS and phase < ap.PHASE_NS / 2
        clock.append(SUPPLY if high else 0.0)
    # each bit's level segments: (start, width, from, to)
    outputs = []
    for bit in range(ap.BITS):
        segments = []
        level = 0.0
        for index, (slot, _row, word) in enumerate(reads):
            target = SUPPLY * ((word >> bit) & 1)
            if invert:
                target = SUPPLY - target
            if stuck and stuck[0] == bit:
                target = SUPPLY * stuck[1]
            if frozen == index:
                target = level
            delay = delay_ns
            if slow and slow[0] == index and slow[1] == bit:
                delay = slow[2]
            start = ap.slot_start_ns(slot) + CLOCK_DELAY_NS + delay
            segments.append((start, level, target))
            level = target
        outputs.append(segments)
    rows = []
    for t_index, t in enumerate(times):
        values = [t * 1e-9, clock[t_index], SUPPLY]
        for bit in range(ap.BITS):
            level = 0.0
            for start, low, high in outputs[bit]:
                if t < start:
                    break
                level = ramp(t, start, rise_ns, low, high)
            values.append(level)
        rows.append(values)
    header = "time v(clk) v(vdd) " + " ".join(f"v(dout{bit})" for bit in range(ap.BITS))
    return header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"


def run(pattern, text):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "macro_reads.dat"
        if text is not None:
            path.write_text(text)
        result = subprocess.run([sys.executable, str(ROOT / "scripts/macro_reads.py"), pattern, str(path)],
                                capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


class MacroReads(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.clean = synthetic("checkerboard")

    def test_known_answer(self):
        code, figures = run("checkerboard", self.clean)
        self.assertEqual(code, 0)
        self.assertEqual(figures["bits_right"], 512)
        # 2.0 ns delay plus 90% of a 0.2 ns ramp
        self.assertAlmostEqual(figures["read_access_ns"], 2.18, delta=0.03)

    def test_worst_read_in_either_order(self):
        for read in (3, 28):
            code, figures = run("checkerboard", synthetic("checkerboard", slow=(read, 5, 4.0)))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["read_access_ns"], 4.18, delta=0.03)

    def test_stuck_bit_scores_nothing(self):
        # right by value on half the reads, but it never moves
        code, figures = run("checkerboard", synthetic("checkerboard", stuck=(3, 0)))
        self.assertEqual(code, 0)
        self.assertEqual(figures["bits_right"], 512 - 32)

    def test_frozen_read_scores_nothing(self):
        code, figures = run("checkerboard", synthetic("checkerboard", frozen=20))
        self.assertEqual(code, 0)
        # the frozen read and the one after it both miss all 16 bits
        self.assertEqual(figures["bits_right"], 512 - 32)

    def test_inverted_data_scores_zero(self):
        code, figures = run("checkerboard", synthetic("checkerboard", invert=True))
        self.assertEqual(code, 0)
        self.assertEqual(figures["bits_right"], 0)

    def test_unique_words(self):
        code, figures = run("words", synthetic("words"))
        self.assertEqual(code, 0)
        self.assertEqual(figures["bits_right"], 256)

    def test_missing_file_fails(self):
        code, figures = run("checkerboard", None)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_garbled_line_fails(self):
        lines = self.clean.split("\n")
        lines[500] = lines[500].replace("e", "x", 1)
        code, figures = run("checkerboard", "\n".join(lines))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_column_fails(self):
        lines = self.clean.split("\n")
        header = lines[0].replace("v(dout7)", "v(other)")
        code, figures = run("checkerboard", "\n".join([header] + lines[1:]))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_cut_record_fails(self):
        lines = self.clean.split("\n")
        code, figures = run("checkerboard", "\n".join(lines[: len(lines) // 2]))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
