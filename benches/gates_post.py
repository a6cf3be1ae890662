import os
import sys

from otter_fuse import measure, walks


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = walks.check(measure.read_wrdata(os.path.join(folder, "gates.txt")), vdd)
    print("\n".join(result.lines))
    measure.print_figure("misreads", result.misreads)
    measure.print_figure("done_failures", result.done_failures)
    if len(result.done_ns) == len(walks.WALKS):
        measure.print_figure("done_ns", max(result.done_ns))


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
