import argparse
import random
import sys
from pathlib import Path

from otter_fuse import array_walks

# Set 0 is the first set of the walk, and each later set draws from SEED and its own number
# alone, so it keeps its words when more sets are written.
SEED = 5050
SETS = 9
ROWS = 16
COLUMNS = 16
PROGRAMMED, UNPROGRAMMED = "1k", "300"
INCLUDE = Path(__file__).resolve().parent / "array_walk_words.spice"


def words(word_set):
    """The sixteen row words of a set, bit c in column c."""
    if not isinstance(word_set, int) or word_set < 0:
        raise ValueError(f"word set {word_set!r} is not a whole number")
    if word_set == 0:
        return array_walks.whole_words()
    draw = random.Random(SEED + word_set)
    return tuple(draw.getrandbits(COLUMNS) for _ in range(ROWS))


def include(sets=SETS):
    lines = [f"* Written by benches/array_walk_words.py for sets 0 to {sets - 1}. Do not edit.",
             "* Fuse (k, c) is 1 kohm where bit c of row k's word is set and 300 ohm elsewhere.", ""]
    for word_set in range(sets):
        shown = " ".join(f"0x{word:04X}" for word in words(word_set))
        lines.append(f"* set {word_set}: {shown}")
    lines.append("")
    table = [words(word_set) for word_set in range(sets)]
    for row in range(ROWS):
        for column in range(COLUMNS):
            values = [PROGRAMMED if (table[word_set][row] >> column) & 1 else UNPROGRAMMED
                      for word_set in range(sets)]
            choice = values[-1]
            for word_set in range(sets - 2, -1, -1):
                choice = f"word_set == {word_set} ? {values[word_set]} : {choice}"
            lines.append(f".param rfuse_{row}_{column}={{{choice}}}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the word sets of the whole array's walk as a .param include.")
    parser.add_argument("--sets", type=int, default=SETS, help=f"sets to write, from set 0 (default {SETS})")
    parser.add_argument("--output", type=Path, default=INCLUDE)
    arguments = parser.parse_args(arguments)
    if arguments.sets < 1:
        print("array_walk_words: at least one set", file=sys.stderr)
        return 1
    arguments.output.write_text(include(arguments.sets))
    return 0


if __name__ == "__main__":
    sys.exit(main())
