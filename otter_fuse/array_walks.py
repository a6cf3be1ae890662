"""The two-row walk of the array's read bench, and the check of every bit read and of done.

benches/array_read.sp walks rows 0 and 1 of every column: row 0 holds PATTERN and row 1 its
complement, bit c in column c, from a reset released at 25 ns to the end of the record at 790 ns,
so every column reads both fuse limits. q[16c + k] holds fuse (k, c). The walk's done and each
bit are judged as in the 16-fuse walks (otter_fuse.walks).
"""
from dataclasses import dataclass

from otter_fuse import measure, walks

PATTERN = 0xA5C3
COLUMNS = 16
ROWS_WALKED = 2


@dataclass(frozen=True)
class Walk:
    start: float      # s, the walk's reset is held from here
    words: tuple      # fuses of each row walked, bit c in column c
    release: float    # s, rst_n rises
    end: float        # s, the next reset or the end of the record


WALKS = (Walk(0.0, (PATTERN, PATTERN ^ 0xFFFF), 25e-9, 790e-9),)


def index(row, column):
    """Bit of q that holds fuse (row, column)."""
    if not 0 <= row < 16 or not 0 <= column < COLUMNS:
        raise measure.MeasureError(f"fuse ({row}, {column}) is outside the 16 by {COLUMNS} array")
    return COLUMNS * column + row


def saved_bits():
    """q bits that the bench records, row by row."""
    return [index(row, column) for row in range(ROWS_WALKED) for column in range(COLUMNS)]


def check(wave, vdd, walk_list=WALKS):
    """Every bit read and done of each walk in a record of v(done) and the walked bits of q."""
    time = wave["time"]
    if time[-1] < walk_list[-1].end - 1e-12:
        raise measure.MeasureError(
            f"the record ends at {time[-1] * 1e9:.1f} ns, before the last walk does")
    result = walks.Result()
    for number, walk in enumerate(walk_list, start=1):
        rise, problems = walks.check_done(time, wave["v(done)"], walk, vdd)
        if problems:
            result.done_failures += 1
            result.lines.append(f"walk {number} done: {walks.verdict(problems)}")
        else:
            result.done_ns.append((rise - walk.release) * 1e9)
            result.lines.append(f"walk {number} done: rose at {rise * 1e9:.1f} ns, pass")
        for row, word in enumerate(walk.words):
            bits = []
            for column, expected in enumerate(measure.word_to_bits(word)):
                bit = index(row, column)
                read, problems = walks.check_row(time, wave[f"v(q{bit})"], walk, rise, expected, vdd)
                result.misreads += bool(problems)
                bits.append(read)
                if problems:
                    result.lines.append(
                        f"walk {number} row {row} column {column} (q{bit}): expected {expected}, "
                        f"{walks.verdict(problems)}")
            shown = f"0x{measure.bits_to_word(bits):04X}" if None not in bits else "undecided"
            result.lines.append(f"walk {number} row {row}: read {shown}, expected 0x{word:04X}")
    return result


# WHOLE WALK
# benches/array_walk.sp walks all sixteen rows of the whole array. Row k holds WHOLE_PATTERN
# rotated left by 3k bits, complemented in the odd rows, words that no CI bench reads.
WHOLE_PATTERN = 0x3C96


def whole_words():
    words = []
    for row in range(16):
        shift = 3 * row % 16
        word = ((WHOLE_PATTERN << shift) | (WHOLE_PATTERN >> (16 - shift))) & 0xFFFF
        words.append(word ^ 0xFFFF if row % 2 else word)
    return tuple(words)


WHOLE_WALK = (Walk(0.0, whole_words(), 25e-9, 5640e-9),)
