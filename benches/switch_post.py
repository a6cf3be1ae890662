import math
import os
import sys

from otter_fuse import measure
from otter_fuse.figures import MeasureError

ROWS = 4
EXPECTED = (1, 0, 1, 1)         # 1 kohm, 300 ohm, 1 kohm, open
BL_LIMIT = 0.1                  # V
WINDOW = 10e-9
DRIVEN = 0.9                    # bf must reach this share of vprog in the pulse


def windows_over(t, v, level, start, stop, width=WINDOW):
    """Windows of width from start to stop (the last one shorter) in which v passes level."""
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    if not width > 0:
        raise MeasureError(f"window width {width:g} s is not positive")
    count = math.ceil((stop - start) / width - 1e-9)
    edges = [start + i * width for i in range(count)] + [stop]
    return sum(measure.peak(t, v, low, min(high, stop)) > level for low, high in zip(edges, edges[1:]))


def pulse_span(t, pulse, ren, vdd):
    """Rise and fall of the header's pulse, with ren low all through."""
    rise = measure.crossing(t, pulse, vdd / 2, "rise")
    fall = measure.crossing(t, pulse, vdd / 2, "fall", after=rise)
    if measure.peak(t, ren, rise, fall) > 0.1 * vdd:
        raise MeasureError("ren is not low while the pulse is on")
    return rise, fall


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vprog = float(os.environ["SIGNOFF_VPROG"])
    wave = measure.read_wrdata(os.path.join(folder, "switch.txt"))
    time = wave["time"]

    # reads
    wordlines = [wave[f"v(wl{row})"] for row in range(ROWS)]
    ends = [measure.crossing(time, line, vdd / 2, "fall") for line in wordlines]
    bits = measure.sample_bits(time, wave["v(dout)"], [end - 0.5e-9 for end in ends], vdd)
    misreads = measure.count_misreads(bits, EXPECTED)

    # isolation while the header drives bf
    rise, fall = pulse_span(time, wave["v(pulse)"], wave["v(ren)"], vdd)
    driven = measure.peak(time, wave["v(bf)"], rise, fall)
    if driven < DRIVEN * vprog:
        raise MeasureError(f"bf reached only {driven:.3f} V of vprog {vprog:g} V in the pulse")
    windows = windows_over(time, wave["v(bl)"], BL_LIMIT, rise, fall)
    peak = measure.peak(time, wave["v(bl)"], rise, fall)
    reads = time < ends[-1]
    access = measure.worst_access(time[reads], [line[reads] for line in wordlines], wave["v(dout)"][reads], vdd)

    measure.print_figure("errors", misreads + windows)
    measure.print_figure("misreads", misreads)
    measure.print_figure("bl_windows", windows)
    measure.print_figure("bl_peak_mv", peak, unit="mV")
    measure.print_figure("bf_peak_v", driven)
    measure.print_figure("t_access_ns", access, unit="ns")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
