import os
import sys
from pathlib import Path

import numpy

from benches import array_program_post
from otter_fuse import measure, overstress

COLUMNS = range(16)
IDLE_OHMS = 300.0             # each of the fourteen lumped idle fuses of a column


def main(folder):
    folder = Path(folder)
    wave = measure.read_wrdata(folder / "array_vprog_first.txt")
    ohms = array_program_post.fuse_values(folder / "array_vprog_first_fuses.txt")

    # FUSE CURRENTS
    # the peak of each fuse over the whole run, edges included, from its landing on the drawn
    # fuse line; a lumped idle row carries fourteen fuses' current
    peaks = {}
    for column in COLUMNS:
        for row in (0, 1):
            across = wave[array_program_post.landing(column, row)] - wave[f"v(xip.xcolumn{column}.f{row})"]
            peaks[(row, column)] = float(numpy.max(numpy.abs(across))) / ohms[(row, column)]
        across = wave[f"v(xip.xcolumn{column}.lidle)"] - wave[f"v(xip.xcolumn{column}.fidle)"]
        peaks[("idle", column)] = float(numpy.max(numpy.abs(across))) / IDLE_OHMS
    worst = max(peaks, key=peaks.get)
    print(f"largest fuse current in row {worst[0]} of column {worst[1]}")

    # COLUMN OUTPUTS
    # source to gate of each column's output, which must stay under its threshold
    drive = {column: float(numpy.max(wave[f"v(xip.src{column})"] - wave[f"v(xip.xprogram{column}.hgc)"]))
             for column in COLUMNS}
    strongest = max(drive, key=drive.get)
    print(f"largest output drive on column {strongest}")

    # OVERSTRESS
    # worked out before any figure is printed, so a record short of a node prints none
    found = array_program_post.stresses(wave, overstress.instance_nodes((folder / "run.sp").read_text(), "xip"))

    measure.print_figure("fuse_ua", peaks[worst], unit="uA")
    measure.print_figure("output_vsg_v", drive[strongest], unit="V")
    overstress.print_overstress(found)


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
