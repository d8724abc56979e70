# ------------------------------------------------------------------------------------------------
# access_pattern.py  access sequences and slot timing of the macro benches
# ------------------------------------------------------------------------------------------------
"""Access sequences shared by the stimulus writer and the read checker."""

# ------------------------------------------------------------------------------------------------
# Slot timing (ns)
# ------------------------------------------------------------------------------------------------

PHASE_NS = 5.0
SLOT_NS = 4 * PHASE_NS
FIRST_EDGE_NS = 5.0          # first rising clock edge, during reset
RESET_RELEASE_NS = 7.5       # between the first two edges
FIRST_SLOT_NS = 10.0         # E0 of slot 0
WORDS = 16
BITS = 16


def slot_start_ns(slot):
    """E0 of a slot at the clock source."""
    return FIRST_SLOT_NS + SLOT_NS * slot


def checker_word(row):
    """Checkerboard word: bit (row, column) = (row + column) mod 2."""
    return sum(((row + column) % 2) << column for column in range(BITS))


def unique_word(row):
    """A different word at every address, each nibble the address or its inverse."""
    inverse = ~row & 0xF
    return row | (inverse << 4) | (row << 8) | (inverse << 12)


# ------------------------------------------------------------------------------------------------
# Sequences: lists of (kind, row, data), kind 'w', 'r' or 'idle'
# ------------------------------------------------------------------------------------------------

def checkerboard():
    """Checkerboard, 16 reads, inverse, 16 reads; every read toggles all DOUT bits."""
    mask = (1 << BITS) - 1
    slots = [("w", row, checker_word(row)) for row in range(WORDS)]
    slots += [("r", row, None) for row in range(WORDS)]
    slots += [("w", row, checker_word(row) ^ mask) for row in range(WORDS)]
    # the second pass starts at row 1 so that its first read differs from the last of the first
    slots += [("r", (row + 1) % WORDS, None) for row in range(WORDS)]
    return slots


def words():
    """A different word into each address, then every address read back."""
    slots = [("w", row, unique_word(row)) for row in range(WORDS)]
    slots += [("r", row, None) for row in range(WORDS)]
    return slots


def alternate():
    """Writes and reads alternating, each read of the word just written, data toggling."""
    slots = []
    for index in range(6):
        data = 0x5555 if index % 2 == 0 else 0xAAAA
        slots.append(("w", index, data))
        slots.append(("r", index, None))
    return slots


def standby():
    """One write, then the clock stops."""
    return [("w", 0, 0x5555)]


def read_path():
    """A word and its inverse at rows 5 and 10, read back; the last read toggles every DOUT bit."""
    return [
        ("w", 5, 0xAAAA),
        ("w", 10, 0x5555),
        ("r", 5, None),
        ("r", 10, None),
    ]


def model_read():
    """The last read of read_path, from a row that holds its word from the start."""
    return [
        ("r", 10, None),
    ]


PATTERNS = {
    "checkerboard": checkerboard,
    "words": words,
    "alternate": alternate,
    "standby": standby,
    "read_path": read_path,
    "model_read": model_read,
}

# Words that a pattern's cells hold at the start (every other cell holds 0), and the word that its
# DOUT latches hold (otherwise 0)
PRELOAD = {
    "model_read": {10: 0x5555},
}
DOUT_START = {
    "model_read": 0xAAAA,
}


def expected_reads(slots, preload=None):
    """(slot index, row, expected word) for every read, from the preload and the writes before it."""
    memory = dict(preload or {})
    reads = []
    for index, (kind, row, data) in enumerate(slots):
        if kind == "w":
            memory[row] = data
        elif kind == "r":
            if row not in memory:
                raise ValueError(f"slot {index} reads row {row} before any write")
            reads.append((index, row, memory[row]))
    return reads
