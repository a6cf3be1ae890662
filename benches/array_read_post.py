import os
import sys

from otter_fuse import array_walks, measure


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = array_walks.check(measure.read_wrdata(os.path.join(folder, "array_read.txt")), vdd)
    print("\n".join(result.lines))
    measure.print_figure("misreads", result.misreads)


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
