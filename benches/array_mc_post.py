import os
import sys

from otter_fuse import array_mc, measure


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    tran = measure.read_wrdata(os.path.join(folder, "array_mc_tran.txt"))
    sweep = measure.read_wrdata(os.path.join(folder, "array_mc_sweep.txt"))
    misreads, signal, lines, (margin_300, margin_1k) = array_mc.read_figures(tran, vdd)
    offset, trip = array_mc.sweep_figures(sweep)
    gap = array_mc.column_gap(tran, vdd)
    for line in lines:
        print(line)
    measure.print_figure("misreads", misreads)
    measure.print_figure("signal_mv", signal, unit="mV")
    measure.print_figure("margin_300_mv", margin_300, unit="mV")
    measure.print_figure("margin_1k_mv", margin_1k, unit="mV")
    measure.print_figure("offset_pct", offset)
    measure.print_figure("trip_ohm", trip)
    measure.print_figure("column_gap_ns", gap, unit="ns")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
