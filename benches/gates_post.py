import os
import sys

from otter_fuse import measure, walks


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = walks.check(measure.read_wrdata(os.path.join(folder, "gates.txt")), vdd)

    # DELAYS
    # Half of VDD to half of VDD at the pins, every row of both walks: the slowest row, the
    # fastest strobe, and the strobe's least time after its row less the clock's high time.
    timing = measure.read_wrdata(os.path.join(folder, "gates_timing.txt"))
    for name in ["v(clk)", "v(xip.sae)"] + [f"v(xip.wl{row})" for row in range(walks.ROWS)]:
        if name not in timing:
            raise measure.MeasureError(f"gates_timing.txt has no {name}")
    wordlines = [timing[f"v(xip.wl{row})"] for row in range(walks.ROWS)]
    skews = measure.strobe_skews(timing["time"], timing["v(clk)"], wordlines, timing["v(xip.sae)"], vdd)

    print("\n".join(result.lines))
    measure.print_figure("misreads", result.misreads)
    measure.print_figure("done_failures", result.done_failures)
    if len(result.done_ns) == len(walks.WALKS):
        measure.print_figure("done_ns", max(result.done_ns))
    measure.print_figure("row_delay_ns", 1e9 * max(row_delay for _, row_delay, _, _ in skews))
    measure.print_figure("strobe_delay_ns", 1e9 * min(strobe_delay for _, _, strobe_delay, _ in skews))
    measure.print_figure("strobe_skew_ns", 1e9 * min(skew for *_, skew in skews))


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
