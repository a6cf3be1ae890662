import dataclasses
import os
import sys

from benches import array_walk_words
from otter_fuse import array_walks, measure

TRIP_OHM = 550              # between the bench's 300 ohm and 1 kohm fuses


def deck_words(path):
    """Row words of the fuses that the deck printed, bit c in column c."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    values = {}
    for line in open(path).read().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].startswith("@r.xip.xcolumn"):
            column, row = words[0][len("@r.xip.xcolumn"):].split("[")[0].split(".rf")
            values[int(row), int(column)] = float(words[1])
    if len(values) != 256:
        raise measure.MeasureError(f"{path}: {len(values)} fuses printed, not 256")
    return tuple(sum(1 << column for column in range(16) if values[row, column] > TRIP_OHM) for row in range(16))


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    word_set = int(float(os.environ.get("SIGNOFF_WORD_SET", "0")))
    words = array_walk_words.words(word_set)
    found = deck_words(os.path.join(folder, "array_walk_fuses.txt"))
    if found != words:
        row = next(row for row in range(16) if found[row] != words[row])
        raise measure.MeasureError(f"the deck's row {row} is 0x{found[row]:04X}, "
                                   f"not 0x{words[row]:04X} of word set {word_set}")

    wave = measure.read_wrdata(os.path.join(folder, "array_walk.txt"))
    walk = dataclasses.replace(array_walks.WHOLE_WALK[0], words=words)
    result = array_walks.check(wave, vdd, (walk,))
    print("\n".join(result.lines))
    measure.print_figure("word_set", word_set)
    measure.print_figure("misreads", result.misreads)
    measure.print_figure("done_failures", result.done_failures)
    if result.done_ns:
        measure.print_figure("done_ns", result.done_ns[0])


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
