import os
import sys

from otter_fuse import measure
from otter_fuse.figures import MeasureError

LEVEL = 0.3                     # V on a switch's gate
ON = 0.9                        # a select must reach this share of vdd while its col is high


def handovers(t, first, second, vdd):
    """Gaps from first's gate falling through LEVEL to second's rising through it, there and back."""
    rise_first = measure.crossing(t, first, LEVEL, "rise")
    fall_first = measure.crossing(t, first, LEVEL, "fall", after=rise_first)
    rise_second = measure.crossing(t, second, LEVEL, "rise", after=rise_first)
    fall_second = measure.crossing(t, second, LEVEL, "fall", after=rise_second)
    again_first = measure.crossing(t, first, LEVEL, "rise", after=fall_first)
    for name, trace, start, stop in (("first", first, rise_first, fall_first),
                                     ("second", second, rise_second, fall_second)):
        if measure.peak(t, trace, start, stop) < ON * vdd:
            raise MeasureError(f"the {name} select's gate stays under {ON:.0%} of vdd while it is on")
    return rise_second - fall_first, again_first - fall_second


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "select.txt"))
    forward, back = handovers(wave["time"], wave["v(xsel0.cs)"], wave["v(xsel1.cs)"], vdd)

    measure.print_figure("gap_ns", min(forward, back), unit="ns")
    measure.print_figure("gap_forward_ns", forward, unit="ns")
    measure.print_figure("gap_back_ns", back, unit="ns")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
