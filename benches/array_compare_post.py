import os
import sys

from otter_fuse import array_compare, array_walks, measure


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "array_compare.txt"))
    result = array_walks.check(wave, vdd)
    print("\n".join(result.lines))
    for name, value in array_compare.record_lines(wave, vdd):
        measure.print_figure(name, value)
    measure.print_figure("misreads", result.misreads)


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
