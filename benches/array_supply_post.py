import os
import sys

import numpy

from otter_fuse import measure

CYCLES = 17                 # one row cycle and its sixteen column cycles
LEAD = 1e-9                 # the window opens this long before a clock edge, where the IP is quiet


def supply_window(wave, vdd):
    """Seventeen clock periods from just before the edge that selects column 0 of row 0."""
    time = wave["time"]

    def edges(name, edge):
        return measure._crossings(time, wave[name], vdd / 2, edge)

    clock = edges("v(clk)", "rise")
    if clock.size < CYCLES + 2:
        raise measure.MeasureError(f"{clock.size} clock edges in the record")
    period = float(numpy.median(numpy.diff(clock)))
    selects = edges("v(xip.col0)", "rise")
    if selects.size == 0:
        raise measure.MeasureError("column 0 was never selected")
    launch = clock[clock < selects[0]]
    if launch.size == 0:
        raise measure.MeasureError("column 0 rose before the first clock edge")
    start = float(launch[-1]) - LEAD
    end = start + CYCLES * period

    # row 0's columns and the row cycle of row 1, and nothing of the next row
    for name, edge in (("v(xip.wl0)", "fall"), ("v(xip.wl1)", "rise")):
        found = edges(name, edge)
        count = int(numpy.count_nonzero((found > start) & (found < end)))
        if count != 1:
            raise measure.MeasureError(f"{name} has {count} {edge} edges in the window, expected 1")
    if selects.size > 1 and selects[1] < end:
        raise measure.MeasureError("column 0 was selected twice in the window")
    if numpy.any(wave["v(done)"][(time > start) & (time < end)] > vdd / 2):
        raise measure.MeasureError("done rose in the window")
    return start, end


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "array_supply.txt"))
    start, end = supply_window(wave, vdd)
    current = -measure.span_mean(wave["time"], wave["i(vdd)"], start, end)
    measure.print_figure("idd_ua", current, unit="uA")
    measure.print_figure("window_start_ns", start, unit="ns")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
