import os
import sys

import numpy

from otter_fuse import measure

ROWS = 10
EXPECTED = (1, 0, 1, 1, 1, 1, 1, 0, 1, 0)
AFTER_SHORT, AFTER_OPEN = 2, 4   # the 800 ohm reads, after 300 ohm and after an open fuse


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "access.txt"))
    time = wave["time"]
    clock = wave["v(clk)"]
    wordlines = [wave[f"v(wl{row})"] for row in range(ROWS)]
    gates = [wave[f"v(g{row})"] for row in range(ROWS)]
    dout = wave["v(dout)"]
    fuse_line = wave["v(bf)"]

    # ACCESS TIME AND WORDLINES
    # timed from the clock edge that launches each wordline, so a slow row driver counts
    launched = measure.launches(time, clock, wordlines, vdd)
    access = measure.launch_access(time, clock, wordlines, dout, vdd)
    gate_rise = measure.gate_rise(time, launched, gates, wave["v(vwl)"])
    row_gap = measure.row_gap(time, launched, gates)

    # READ WINDOWS
    starts = [measure.crossing(time, line, vdd / 2, "rise") for line in wordlines]
    ends = [measure.crossing(time, line, vdd / 2, "fall", after=start) for line, start in zip(wordlines, starts)]
    strobes = [measure.crossing(time, wave["v(sae)"], vdd / 2, "rise", after=start) for start in starts]
    bits = measure.sample_bits(time, dout, [end - 0.5e-9 for end in ends], vdd)
    misreads = measure.count_misreads(bits, EXPECTED)

    # SELECTED-FUSE VOLTAGE
    # The row counts as selected while its gate is above 90% of vdd; vwl droops a little at each
    # read. Under an open fuse the bit device's drain floats as the gate falls, and the edge
    # couples it below vss, which is after the read and carries no current.
    fuse_v = 0.0
    for row, gate, start in zip(range(ROWS), gates, starts):
        on = measure.crossing(time, gate, 0.9 * vdd, "rise", after=start - 1e-9)
        off = measure.crossing(time, gate, 0.9 * vdd, "fall", after=on)
        across = fuse_line - wave[f"v(xcolumn.f{row})"]
        fuse_v = max(fuse_v, measure.peak(time, across, after=on, before=off))

    # WELL CURRENT AND MIRROR VSG
    # Averaged over eight whole reads between two like states (the wl1 and wl9 edges, each
    # after a 1 kohm read), so the well's displacement current cancels.
    window = (time >= starts[1]) & (time <= starts[9])
    junction = numpy.trapezoid(wave["i(vj)"][window], time[window]) / (time[window][-1] - time[window][0])
    vsg = max(vdd - float(numpy.interp(strobe, time, wave["v(vg)"])) for strobe in strobes)

    # HISTORY
    # X - VG at the strobe of the two 800 ohm reads, which start from opposite sides of VG
    difference = wave["v(xcore.x)"] - wave["v(vg)"]
    history = abs(float(numpy.interp(strobes[AFTER_SHORT], time, difference))
                  - float(numpy.interp(strobes[AFTER_OPEN], time, difference)))

    measure.print_figure("t_access_ns", access, unit="ns")
    measure.print_figure("gate_rise_ns", gate_rise, unit="ns")
    measure.print_figure("row_gap_ns", row_gap, unit="ns")
    measure.print_figure("fuse_v", fuse_v)
    measure.print_figure("junction_ua", junction, unit="uA")
    measure.print_figure("vsg_v", vsg)
    measure.print_figure("misreads", misreads)
    measure.print_figure("history_mv", history, unit="mV")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
