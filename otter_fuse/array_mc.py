"""Figures of one sample of the array's mismatch bench.

benches/array_mc.sp makes the access bench's four reads with the rows driven from sources, then
sweeps fuse (0, 0) through the trip at DC. The transient record holds sae, dout, X and VG, and
the sweep X, VG and both ends of the test fuse. The transient record also holds the lines and
gates of both selects and park's, for the column gap over mismatch.
"""
import numpy

from benches.mc_post import REFERENCE_OHM
from otter_fuse import measure
from otter_fuse.array_access import READS, SAMPLE_BEFORE

# start and end of each read's select window, in the order of READS
WINDOWS = ((45e-9, 65e-9), (65e-9, 85e-9), (105e-9, 125e-9), (125e-9, 145e-9))
STROBE_BEFORE = 0.1e-9     # X - VG is taken this long before the strobe's half-VDD point
TRIP_TOLERANCE_OHM = 0.01


def sense_signals(time, wave, vdd):
    """X - VG just before the strobe of each read, in the order of READS."""
    signals = []
    difference = wave["v(xcore.x)"] - wave["v(vg)"]
    for start, end in WINDOWS:
        strobe = measure.crossing(time, wave["v(sae)"], vdd / 2, "rise", after=start, before=end)
        signals.append(float(numpy.interp(strobe - STROBE_BEFORE, time, difference)))
    return signals


def read_figures(wave, vdd):
    """(misreads, least |X - VG| in V, lines, margins in V) of the transient record."""
    time = wave["time"]
    for name in ("v(sae)", "v(dout)", "v(xcore.x)", "v(vg)"):
        if name not in wave:
            raise measure.MeasureError(f"the record has no {name}")
    bits = measure.sample_bits(time, wave["v(dout)"], [end - SAMPLE_BEFORE for _, end in WINDOWS], vdd)
    misreads = measure.count_misreads(bits, [bit for *_, bit in READS])
    signals = sense_signals(time, wave, vdd)
    lines = [f"row {row} column {column}: expected {bit}, read {read}, X - VG {signal * 1e3:.2f} mV"
             for (row, column, bit), read, signal in zip(READS, bits, signals)]
    return misreads, min(abs(signal) for signal in signals), lines, margins(signals)


def margins(signals):
    """(least margin of the 300 ohm reads, least of the 1 kohm and open reads), in V.

    Each read's margin is its X - VG just before the strobe, signed so that it is positive when
    the read is right: VG - X for a 0 and X - VG for a 1. signals are in the order of READS.
    """
    if len(signals) != len(READS):
        raise measure.MeasureError(f"{len(signals)} sense signals for {len(READS)} reads")
    low = [-signal for signal, (*_, bit) in zip(signals, READS) if bit == 0]
    high = [signal for signal, (*_, bit) in zip(signals, READS) if bit == 1]
    return min(low), min(high)


def column_gap(wave, vdd):
    """Least time from one select's gate falling below 0.3 V to the next one's rising past it.

    The bench has no clock, so each select is launched by its own line's rise.
    """
    selects = {"v(col0)": "v(xselect0.cs)", "v(col1)": "v(xselect1.cs)", "v(park)": "v(xpark.cs)"}
    missing = [name for pair in selects.items() for name in pair if name not in wave]
    if missing:
        raise measure.MeasureError(f"the record has no {', '.join(missing)}")
    time = wave["time"]
    launched = sorted(((index, float(rise), float(rise)) for index, line in enumerate(selects)
                       for rise in measure._crossings(time, wave[line], vdd / 2, "rise")), key=lambda item: item[1])
    return measure.row_gap(time, launched, [wave[gate] for gate in selects.values()])


def sweep_figures(sweep):
    """(offset in percent of the reference current, trip in ohm) of the DC sweep of the test fuse."""
    for name in ("res-sweep", "v(xcore.x)", "v(vg)", "v(bf0)", "v(xcolumn0.f0)"):
        if name not in sweep:
            raise measure.MeasureError(f"the sweep has no {name}")
    ohms = sweep["res-sweep"]
    current = (sweep["v(bf0)"] - sweep["v(xcolumn0.f0)"]) / ohms
    trip_ohm = measure.trip_by_bisection(ohms, sweep["v(xcore.x)"] - sweep["v(vg)"], TRIP_TOLERANCE_OHM)
    trip_current = float(numpy.interp(trip_ohm, ohms, current))
    reference_current = float(numpy.interp(REFERENCE_OHM, ohms, current))
    return measure.offset_pct(trip_current, reference_current), trip_ohm
