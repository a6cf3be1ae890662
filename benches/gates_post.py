import os
import sys

import numpy as np

from benches.read_post import WALKS
from otter_fuse import measure

ROWS = 16
RELEASES = (25e-9, 465e-9)     # rst_n rises in the deck
ENDS = (440e-9, 880e-9)        # reset of the second walk, end of the run
SETTLE = 2e-9
SAMPLE = 5e-9                  # after done, as in the read bench


def level(time, wave, at, vdd):
    """Logic level at a time inside the record, or None where it is undecided."""
    try:
        return measure.sample_bits(time, wave, [at], vdd)[0]
    except measure.MeasureError as error:
        if "undecided" not in str(error):
            raise
        return None


def edges(time, wave, vdd, after, before):
    high = wave >= vdd / 2
    inside = (time[1:] >= after) & (time[1:] <= before)
    return int(np.count_nonzero((high[1:] != high[:-1]) & inside))


def check_done(time, done, start, end, vdd):
    """Rise time of done in a walk and what is wrong with it."""
    problems = []
    if level(time, done, start + SETTLE, vdd) != 0:
        problems.append("not low at the start")
    if level(time, done, end - SETTLE, vdd) != 1:
        problems.append("not high at the end")
    if edges(time, done, vdd, start + SETTLE, end - SETTLE) != 1:
        problems.append("does not rise exactly once")
    rise = None
    if not problems:
        rise = measure.crossing(time, done, vdd / 2, "rise", after=start, before=end)
    return rise, problems


def check_row(time, q, start, end, rise, expected, vdd):
    """Level read after done and what is wrong with the row."""
    if rise is None:
        return None, ["not sampled, as done failed"]
    problems = []
    if measure.peak(time, q, after=start, before=rise - SETTLE) > vdd / 2:
        problems.append("high before done")
    read = level(time, q, rise + SAMPLE, vdd)
    if read != expected:
        problems.append("undecided after done" if read is None else f"read {read} after done")
    held = level(time, q, end - SETTLE, vdd)
    if held != expected:
        problems.append("undecided at the end" if held is None else f"{held} at the end")
    return read, problems


def verdict(problems):
    return "fail: " + ", ".join(problems) if problems else "pass"


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "gates.txt"))
    time = wave["time"]
    if time[-1] < ENDS[-1] - 1e-12:
        raise measure.MeasureError(f"the record ends at {time[-1] * 1e9:.1f} ns, before the second walk does")

    misreads = 0
    done_failures = 0
    done_ns = []
    for number, ((start, word), end, release) in enumerate(zip(WALKS, ENDS, RELEASES), start=1):
        rise, problems = check_done(time, wave["v(done)"], start, end, vdd)
        if problems:
            done_failures += 1
            print(f"walk {number} done: {verdict(problems)}")
        else:
            done_ns.append((rise - release) * 1e9)
            print(f"walk {number} done: rose at {rise * 1e9:.1f} ns, pass")

        bits = []
        for row, expected in enumerate(measure.word_to_bits(word)):
            read, problems = check_row(time, wave[f"v(q{row})"], start, end, rise, expected, vdd)
            misreads += bool(problems)
            bits.append(read)
            print(f"walk {number} row {row}: expected {expected}, read {'x' if read is None else read}, {verdict(problems)}")
        read_word = f"0x{measure.bits_to_word(bits):04X}" if None not in bits else "undecided"
        print(f"walk {number}: read {read_word}, expected 0x{word:04X}")

    measure.print_figure("misreads", misreads)
    measure.print_figure("done_failures", done_failures)
    if len(done_ns) == len(WALKS):
        measure.print_figure("done_ns", max(done_ns))


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
