"""The two power-up walks of the read and gates benches, and the check of each row and done.

Both benches run the stimulus of benches/walk.spice: 0xA5C3 from reset released at 25 ns, then
its complement from a reset at 440 ns released at 465 ns, to the end of the record at 880 ns.
In each walk done must be low at the start, rise exactly once and stay high; each q must stay
low until done, read its bit 5 ns after done and hold it to the end of the walk.
"""
from dataclasses import dataclass, field

import numpy as np

from otter_fuse import measure

PATTERN = 0xA5C3
ROWS = 16


@dataclass(frozen=True)
class Walk:
    start: float      # s, the walk's reset is held from here
    word: int         # fuses, bit k on row k
    release: float    # s, rst_n rises
    end: float        # s, the next reset or the end of the record


WALKS = (Walk(0.0, PATTERN, 25e-9, 440e-9), Walk(450e-9, PATTERN ^ 0xFFFF, 465e-9, 880e-9))
SETTLE = 2e-9       # kept clear of edges at the start and end of a walk and before done
SAMPLE = 5e-9       # q is read this long after done rises


@dataclass
class Result:
    misreads: int = 0                              # rows with any fault, each counted once
    done_failures: int = 0                         # walks whose done is wrong
    done_ns: list = field(default_factory=list)    # done's rise after the release, good walks only
    lines: list = field(default_factory=list)      # a line for each row, done and word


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


def check_done(time, done, walk, vdd):
    """Rise time of done in a walk and what is wrong with it."""
    problems = []
    if level(time, done, walk.start + SETTLE, vdd) != 0:
        problems.append("not low at the start")
    if level(time, done, walk.end - SETTLE, vdd) != 1:
        problems.append("not high at the end")
    if edges(time, done, vdd, walk.start + SETTLE, walk.end - SETTLE) != 1:
        problems.append("does not rise exactly once")
    rise = None
    if not problems:
        rise = measure.crossing(time, done, vdd / 2, "rise", after=walk.start, before=walk.end)
    return rise, problems


def check_row(time, q, walk, rise, expected, vdd):
    """Level read after done and what is wrong with the row."""
    if rise is None:
        return None, ["not sampled, as done failed"]
    problems = []
    if measure.peak(time, q, after=walk.start, before=rise - SETTLE) > vdd / 2:
        problems.append("high before done")
    read = level(time, q, rise + SAMPLE, vdd)
    if read != expected:
        problems.append("undecided after done" if read is None else f"read {read} after done")
    held = level(time, q, walk.end - SETTLE, vdd)
    if held != expected:
        problems.append("undecided at the end" if held is None else f"{held} at the end")
    return read, problems


def verdict(problems):
    return "fail: " + ", ".join(problems) if problems else "pass"


def check(wave, vdd):
    """Every row and done of both walks in a record of v(done) and v(q0) to v(q15)."""
    time = wave["time"]
    if time[-1] < WALKS[-1].end - 1e-12:
        raise measure.MeasureError(f"the record ends at {time[-1] * 1e9:.1f} ns, before the second walk does")
    result = Result()
    for number, walk in enumerate(WALKS, start=1):
        rise, problems = check_done(time, wave["v(done)"], walk, vdd)
        if problems:
            result.done_failures += 1
            result.lines.append(f"walk {number} done: {verdict(problems)}")
        else:
            result.done_ns.append((rise - walk.release) * 1e9)
            result.lines.append(f"walk {number} done: rose at {rise * 1e9:.1f} ns, pass")
        bits = []
        for row, expected in enumerate(measure.word_to_bits(walk.word)):
            read, problems = check_row(time, wave[f"v(q{row})"], walk, rise, expected, vdd)
            result.misreads += bool(problems)
            bits.append(read)
            shown = "x" if read is None else read
            result.lines.append(f"walk {number} row {row}: expected {expected}, read {shown}, {verdict(problems)}")
        word = f"0x{measure.bits_to_word(bits):04X}" if None not in bits else "undecided"
        result.lines.append(f"walk {number}: read {word}, expected 0x{walk.word:04X}")
    return result
