import os
import sys

from otter_fuse import array_access, clock, measure


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "array_access.txt"))
    # the digital clock's rising edges, from the vectors that the run's d_source played
    rises, _ = clock.read(os.path.join(folder, "clock.txt"))
    figures, unmeasured, lines = array_access.measure_record(wave, rises, vdd)
    for line in lines + unmeasured:
        print(line)
    for name, value, unit in figures:
        measure.print_figure(name, value, unit=unit)


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
