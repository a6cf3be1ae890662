import os
import sys
from pathlib import Path

import numpy

from benches import program_post
from otter_fuse import measure, overstress

ROWS = 16


def main(folder):
    folder = Path(folder)
    wave = measure.read_wrdata(folder / "vprog_first.txt")
    ohms = program_post.fuse_values(folder / "vprog_first_fuses.txt")

    # FUSE CURRENTS
    # the peak of each fuse over the whole run, edges included
    fuse_line = wave["v(xip.bf)"]
    peaks = [float(numpy.max(numpy.abs(fuse_line - wave[f"v(xip.xcolumn.f{row})"]))) / ohms[row] for row in range(ROWS)]
    worst = int(numpy.argmax(peaks))
    print(f"largest fuse current on row {worst}")

    # OVERSTRESS
    # worked out before any figure is printed, so a record short of a node prints none
    place = overstress.instance_nodes((folder / "run.sp").read_text(), "xip")
    found = program_post.stresses(wave, place)
    program_post.merged_rows_low(wave, place, float(os.environ["SIGNOFF_VDD"]), "vprog_first.txt")

    measure.print_figure("fuse_ua", peaks[worst], unit="uA")
    overstress.print_overstress(found)


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
