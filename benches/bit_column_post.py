import os
import sys

import numpy

from otter_fuse import measure
from otter_fuse.figures import MeasureError

# slot by slot: the row read and its bit (300 ohm reads 0, 1 kohm and open read 1)
READS = ((15, 0), (0, 1), (15, 0), (0, 0), (15, 1), (0, 0), (15, 1))
ROWS = (0, 15)


def falls(time, line, level):
    """Every time at which the trace falls through level, interpolated."""
    time, line = numpy.asarray(time, dtype=float), numpy.asarray(line, dtype=float) - level
    if time.shape != line.shape or time.size < 2 or not numpy.all(numpy.isfinite(line)):
        raise MeasureError("a wordline trace is empty, ragged or not finite")
    index = numpy.flatnonzero((line[:-1] >= 0) & (line[1:] < 0))
    return time[index] + line[index] * (time[index + 1] - time[index]) / (line[index] - line[index + 1])


def slot_ends(time, wordlines, vdd):
    """Each read's end, the fall of its row, in time order."""
    ends = sorted((float(edge), row) for row, line in zip(ROWS, wordlines) for edge in falls(time, line, vdd / 2))
    rows = tuple(row for _, row in ends)
    if rows != tuple(row for row, _ in READS):
        raise MeasureError(f"the rows fall in the order {rows}, not the bench's {tuple(r for r, _ in READS)}")
    return [edge for edge, _ in ends]


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "bit_column.txt"))
    time = wave["time"]
    wordlines = [wave[f"v(wl{row})"] for row in ROWS]
    dout = wave["v(dout)"]

    ends = slot_ends(time, wordlines, vdd)
    bits = measure.sample_bits(time, dout, [end - 0.5e-9 for end in ends], vdd)

    measure.print_figure("misreads", measure.count_misreads(bits, [bit for _, bit in READS]))
    measure.print_figure("t_access_ns", measure.worst_access(time, wordlines, dout, vdd, ROWS), unit="ns")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
