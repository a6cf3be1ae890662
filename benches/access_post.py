import os
import sys

import numpy

from otter_fuse import clock as bench_clock, measure

ROWS = 10
EXPECTED = (1, 0, 1, 1, 1, 1, 1, 0, 1, 0)
AFTER_SHORT, AFTER_OPEN = 2, 4   # the 800 ohm reads, after 300 ohm and after an open fuse
LIMIT_READS = (0, 1, 7, 8, 9)    # the reads of 1 kohm and 300 ohm, the fuse limits


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "access.txt"))
    time = wave["time"]
    # the digital clock's rising edges, from the vectors that the run's d_source played
    clock, _ = bench_clock.read(os.path.join(folder, "clock.txt"))
    wordlines = [wave[f"v(wl{row})"] for row in range(ROWS)]
    gates = [wave[f"v(g{row})"] for row in range(ROWS)]
    fuse_ends = [wave[f"v(xcolumn.f{row})"] for row in range(ROWS)]
    dout, strobe_line, fuse_line, supply = wave["v(dout)"], wave["v(sae)"], wave["v(bf)"], wave["v(vwl)"]
    gate_of_mirror, x_node, well = wave["v(vg)"], wave["v(xcore.x)"], wave["i(vj)"]
    figures, unmeasured = [], []

    def figure(name, compute, unit=None):
        # A figure that cannot be measured is left out with its reason, so the rows that need it
        # fail for want of a value while the others stand, the misreads above all.
        try:
            figures.append((name, compute(), unit))
        except measure.MeasureError as error:
            unmeasured.append(f"{name} not measured: {error}")

    # READ WINDOWS
    starts = [measure.crossing(time, line, vdd / 2, "rise") for line in wordlines]
    ends = [measure.crossing(time, line, vdd / 2, "fall", after=start) for line, start in zip(wordlines, starts)]
    strobes = [measure.crossing(time, strobe_line, vdd / 2, "rise", after=start) for start in starts]
    bits = measure.sample_bits(time, dout, [end - 0.5e-9 for end in ends], vdd)
    misreads = measure.count_misreads(bits, EXPECTED)

    # ACCESS TIME AND WORDLINES
    # timed from the clock edge that launches each wordline, so a slow row driver counts
    launched = measure.launches(time, clock, wordlines, vdd)
    figure("t_access_ns", lambda: measure.launch_access(time, clock, wordlines, dout, vdd), "ns")
    figure("gate_rise_ns", lambda: measure.gate_rise(time, launched, gates, supply), "ns")
    figure("row_gap_ns", lambda: measure.row_gap(time, launched, gates), "ns")

    # SELECTED-FUSE VOLTAGE
    # The row counts as selected while its gate is within 2% of vwl, which droops a little at
    # each read. As the gate falls it couples the bit device's drain 15 mV below vss, which is
    # after the read, and under an open fuse carries no current.
    def fuse_voltage():
        worst = 0.0
        for gate, fuse_end, start in zip(gates, fuse_ends, starts):
            on = measure.crossing(time, gate - 0.98 * supply, 0.0, "rise", after=start - 1e-9)
            off = measure.crossing(time, gate - 0.98 * supply, 0.0, "fall", after=on)
            worst = max(worst, measure.peak(time, fuse_line - fuse_end, after=on, before=off))
        return worst

    figure("fuse_v", fuse_voltage)

    # WELL CURRENT AND MIRROR VSG
    # Averaged over eight whole reads between two like states (the wl1 and wl9 edges, each
    # after a 1 kohm read), so the well's displacement current cancels.
    window = (time >= starts[1]) & (time <= starts[9])
    junction = numpy.trapezoid(well[window], time[window]) / (time[window][-1] - time[window][0])
    vsg = max(vdd - float(numpy.interp(strobe, time, gate_of_mirror)) for strobe in strobes)

    # HISTORY
    # X - VG at the strobe of the two 800 ohm reads, which start from opposite sides of VG
    difference = x_node - gate_of_mirror
    history = abs(float(numpy.interp(strobes[AFTER_SHORT], time, difference))
                  - float(numpy.interp(strobes[AFTER_OPEN], time, difference)))

    # SENSE SIGNAL
    # the least |X - VG| at the strobe of the reads at the fuse limits
    signal = min(abs(float(numpy.interp(strobes[row], time, difference))) for row in LIMIT_READS)

    for line in unmeasured:
        print(line)
    for name, value, unit in figures:
        measure.print_figure(name, value, unit=unit)
    measure.print_figure("junction_ua", junction, unit="uA")
    measure.print_figure("vsg_v", vsg)
    measure.print_figure("misreads", misreads)
    measure.print_figure("history_mv", history, unit="mV")
    measure.print_figure("signal_mv", signal, unit="mV")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
