import os
import sys

from otter_fuse import measure

ROWS = 5
EXPECTED = (1, 0, 1, 1, 0)      # 1 kohm, 300 ohm, 1 kohm, open, 300 ohm


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(os.path.join(folder, "core.txt"))
    time = wave["time"]
    wordlines = [wave[f"v(wl{row})"] for row in range(ROWS)]
    dout = wave["v(dout)"]

    ends = [measure.crossing(time, line, vdd / 2, "fall") for line in wordlines]
    bits = measure.sample_bits(time, dout, [end - 0.5e-9 for end in ends], vdd)

    measure.print_figure("misreads", measure.count_misreads(bits, EXPECTED))
    measure.print_figure("t_access_ns", measure.worst_access(time, wordlines, dout, vdd), unit="ns")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
