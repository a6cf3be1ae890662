"""The benches' 50 MHz clock as digital events, for XSPICE's d_source.

Every co-simulated sequencer view takes clk straight into Icarus, and nothing analog loads the
IP's clock pin there, so benches/clock.spice drives clk from a d_source that reads
benches/clock_50mhz.txt, which this module writes (python3 -m otter_fuse.clock
benches/clock_50mhz.txt) and tests/test_clock.py holds to it. The posts read the edges back from
the run folder's link to the same file. The edges sit where the analog clock that the benches
held before, a 0 to VDD pulse from 10 ns with 100 ps edges, crossed half of VDD; the sequencer
takes each one 1 ps later, as it took that crossing through its adc bridge.
"""
import sys
from pathlib import Path

from otter_fuse.figures import MeasureError

PERIOD = 20e-9               # 50 MHz
FIRST_RISE = 10.05e-9        # the first rising edge; each falling edge half a period after its rise
CYCLES = 600                 # 12 us, past the longest co-simulated run (array_program_full, 11.1 us)


def edges(cycles=CYCLES):
    """(rises, falls) in seconds."""
    rises = [FIRST_RISE + PERIOD * k for k in range(cycles)]
    return rises, [rise + PERIOD / 2 for rise in rises]


def vectors(cycles=CYCLES):
    """The d_source file: a comment, clk low at 0 s, then each edge at full precision."""
    rises, falls = edges(cycles)
    lines = ["* otter-fuse bench clock, written by python3 -m otter_fuse.clock", "0 0s"]
    for rise, fall in zip(rises, falls):
        lines.append(f"{rise:.12e} 1s")
        lines.append(f"{fall:.12e} 0s")
    return "\n".join(lines) + "\n"


def read(path):
    """(rises, falls) in seconds from a d_source clock file.

    Each line after the comments is a time and a state of 0s or 1s, the times rising, starting
    low; anything else raises MeasureError, as does a file with no rising edge.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no clock file")
    times, states = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        if len(fields) != 2 or fields[1] not in ("0s", "1s"):
            raise MeasureError(f"{path}:{number}: not a time and a 0s or 1s state: {line!r}")
        try:
            seconds = float(fields[0])
        except ValueError:
            raise MeasureError(f"{path}:{number}: time {fields[0]!r} is not a number") from None
        if times and seconds <= times[-1]:
            raise MeasureError(f"{path}:{number}: time {seconds:g} s does not follow {times[-1]:g} s")
        times.append(seconds)
        states.append(fields[1] == "1s")
    if not states or states[0]:
        raise MeasureError(f"{path}: the clock does not start low")
    rises = [t for t, state, before in zip(times[1:], states[1:], states) if state and not before]
    falls = [t for t, state, before in zip(times[1:], states[1:], states) if before and not state]
    if not rises:
        raise MeasureError(f"{path}: the clock never rises")
    import numpy
    return numpy.array(rises), numpy.array(falls)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m otter_fuse.clock FILE", file=sys.stderr)
        return 2
    Path(argv[0]).write_text(vectors())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
