import os
import sys

from otter_fuse import array_walks, measure


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "array_walk.txt"))
    result = array_walks.check(wave, vdd, array_walks.WHOLE_WALK)
    print("\n".join(result.lines))
    measure.print_figure("misreads", result.misreads)
    measure.print_figure("done_failures", result.done_failures)
    if result.done_ns:
        measure.print_figure("done_ns", result.done_ns[0])


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
