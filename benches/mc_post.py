import os
import sys

import numpy

from otter_fuse import measure

READ_ENDS = (59.5e-9, 79.5e-9, 99.5e-9)   # just before each next wordline edge
EXPECTED = (1, 0, 1)                       # 1 kohm, 300 ohm, 800 ohm
REFERENCE_OHM = 550.0
STROBE_300 = 69.9e-9                       # just before the strobe of the 300 ohm read
LOW_SUPPLY = 0.85                          # under it the deck reads rows 0 and 1 only, and sweeps no fuse


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])

    # READS
    tran = measure.read_wrdata(os.path.join(folder, "mc_tran.txt"))
    low = vdd < LOW_SUPPLY
    bits = measure.sample_bits(tran["time"], tran["v(dout)"], READ_ENDS[:2] if low else READ_ENDS, vdd)
    misreads = measure.count_misreads(bits[:2], EXPECTED[:2])
    # the sense signal of the 300 ohm read, an analog figure beside the counts at every supply
    for name in ("v(xcore.x)", "v(vg)"):
        if name not in tran:
            raise measure.MeasureError(f"mc_tran.txt has no {name}")
    signal = float(numpy.interp(STROBE_300, tran["time"], tran["v(xcore.x)"] - tran["v(vg)"]))
    if low:
        measure.print_figure("misreads", misreads)
        measure.print_figure("signal_mv", signal, unit="mV")
        return
    misreads_800 = measure.count_misreads(bits[2:], EXPECTED[2:])

    # TRIP
    sweep = measure.read_wrdata(os.path.join(folder, "mc_sweep.txt"))
    ohms = sweep["res-sweep"]
    difference = sweep["v(xcore.x)"] - sweep["v(vg)"]
    current = (sweep["v(bf)"] - sweep["v(xcolumn.f5)"]) / ohms
    trip_ohm = measure.trip_by_bisection(ohms, difference, 0.01)
    trip_current = float(numpy.interp(trip_ohm, ohms, current))
    reference_current = float(numpy.interp(REFERENCE_OHM, ohms, current))

    measure.print_figure("misreads", misreads)
    measure.print_figure("misreads_800", misreads_800)
    measure.print_figure("offset_pct", measure.offset_pct(trip_current, reference_current))
    measure.print_figure("trip_ohm", trip_ohm)
    measure.print_figure("signal_mv", signal, unit="mV")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
