import os
import sys

import numpy

from otter_fuse import measure


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "supply.txt"))
    time = wave["time"]

    # FOUR READS
    # rows 0 to 3, from the rising edge of wl0 to that of wl4
    start = measure.crossing(time, wave["v(xip.wl0)"], vdd / 2, "rise")
    end = measure.crossing(time, wave["v(xip.wl4)"], vdd / 2, "rise", after=start)
    window = (time >= start) & (time <= end)
    current = -numpy.trapezoid(wave["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])

    measure.print_figure("idd_ua", current, unit="uA")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
