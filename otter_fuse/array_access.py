"""Figures of the array's access bench: two rows of two columns read from ren low.

benches/array_access.sp reads column 0 and column 1 of row 0, then, after the row cycle, of row
1, and every read moves dout. The record holds the clock, both wordlines and column lines, sae,
dout, both row gates and both select gates (cs), park and its select's gate, vwl, both fuse lines
and the four fuse ends; the clock's rising edges come apart, from the vectors of its digital
clock (otter_fuse.clock).
"""
import numpy

from otter_fuse import measure

# row, column, bit read: an open fuse, 300 ohm after it, 1 kohm after the row cycle, 300 ohm after it.
# ren clears the latch to 0, so every read moves dout and is timed.
READS = ((0, 0, 1), (0, 1, 0), (1, 0, 1), (1, 1, 0))
ROWS = 2
COLUMNS = 2
SAMPLE_BEFORE = 0.5e-9     # dout is read this long before its select falls


def reads_in_order(time, wave, vdd):
    """(row, column, rise, fall) of each select window in the record, in time order."""
    windows = []
    for column in range(COLUMNS):
        line = wave[f"v(col{column})"]
        rises = measure._crossings(time, line, vdd / 2, "rise")
        for rise in rises:
            fall = measure.crossing(time, line, vdd / 2, "fall", after=rise)
            rows = [row for row in range(ROWS) if numpy.interp(rise, time, wave[f"v(wl{row})"]) > vdd / 2]
            if len(rows) != 1:
                raise measure.MeasureError(
                    f"column {column} rises at {rise * 1e9:.2f} ns with {len(rows)} wordlines up")
            windows.append((rows[0], column, float(rise), fall))
    return sorted(windows, key=lambda window: window[2])


def read_access(time, clock_edges, dout, windows, sample_times, vdd):
    """Time from the clock edge that launches each select to dout's last half-VDD crossing before its sample.

    clock_edges are the clock's rising edges in seconds. Every read must move dout, so a read
    without a crossing raises rather than being left out.
    """
    edges = measure._edge_times(clock_edges)
    output_edges = measure._crossings(time, dout, vdd / 2, "either")
    found = []
    for (row, column, rise, _), sample in zip(windows, sample_times):
        earlier = edges[edges <= rise]
        if earlier.size == 0:
            raise measure.MeasureError(f"column {column} rises at {rise * 1e9:.2f} ns before any clock edge")
        inside = output_edges[(output_edges >= rise) & (output_edges <= sample)]
        if inside.size == 0:
            raise measure.MeasureError(f"dout does not move in the read of row {row} column {column}")
        found.append(float(inside[-1] - earlier[-1]))
    return found


def selected_fuse_voltage(time, wave, windows):
    """Largest voltage across the selected fuse while its column is selected."""
    worst = 0.0
    for row, column, rise, fall in windows:
        across = wave[f"v(bf{column})"] - wave[f"v(xcolumn{column}.f{row})"]
        worst = max(worst, measure.peak(time, across, after=rise, before=fall))
    return worst


def vwl_error_pct(time, wave, vdd, row_launches):
    """Largest distance of vwl from VDD at the first strobe of each row, in percent of VDD."""
    worst = 0.0
    for _, launch, _ in row_launches:
        strobe = measure.crossing(time, wave["v(sae)"], vdd / 2, "rise", after=launch)
        worst = max(worst, abs(vdd - float(numpy.interp(strobe, time, wave["v(vwl)"]))) / vdd * 100.0)
    return worst


def sense_signal(time, wave, windows, vdd):
    """Least |X - VG| at the strobe of each read."""
    if "v(xcore.x)" not in wave or "v(vg)" not in wave:
        raise measure.MeasureError("the record has no v(xcore.x) or v(vg)")
    difference = wave["v(xcore.x)"] - wave["v(vg)"]
    least = None
    for _, _, rise, fall in windows:
        strobe = measure.crossing(time, wave["v(sae)"], vdd / 2, "rise", after=rise, before=fall)
        value = abs(float(numpy.interp(strobe, time, difference)))
        least = value if least is None else min(least, value)
    return least


def measure_record(wave, clock, vdd):
    """(figures, unmeasured, lines) of a record whose clock rose at the times clock: figures as
    (name, value, unit), the reasons for those left out."""
    time = wave["time"]
    wordlines = [wave[f"v(wl{row})"] for row in range(ROWS)]
    columns = [wave[f"v(col{column})"] for column in range(COLUMNS)]
    gates = [wave[f"v(g{row})"] for row in range(ROWS)]
    # park is the seventeenth select, so the gaps run through it as well
    selects = [wave[f"v(xselect{column}.cs)"] for column in range(COLUMNS)] + [wave["v(xpark.cs)"]]
    select_lines = columns + [wave["v(park)"]]
    figures, unmeasured, lines = [], [], []

    def figure(name, compute, unit=None):
        # A figure that cannot be measured is left out with its reason, so the rows that need it
        # fail for want of a value while the others stand, the misreads above all.
        try:
            figures.append((name, compute(), unit))
        except measure.MeasureError as error:
            unmeasured.append(f"{name} not measured: {error}")

    # READS
    windows = reads_in_order(time, wave, vdd)
    found = [(row, column) for row, column, _, _ in windows]
    expected = [(row, column) for row, column, _ in READS]
    if found != expected:
        raise measure.MeasureError(f"the record reads {found}, where the bench reads {expected}")
    sample_times = [fall - SAMPLE_BEFORE for *_, fall in windows]
    bits = measure.sample_bits(time, wave["v(dout)"], sample_times, vdd)
    misreads = measure.count_misreads(bits, [bit for *_, bit in READS])
    try:
        access = read_access(time, clock, wave["v(dout)"], windows, sample_times, vdd)
    except measure.MeasureError as error:
        access = [None] * len(READS)
        unmeasured.append(f"t_access_ns not measured: {error}")
    for (row, column, bit), read, seconds in zip(READS, bits, access):
        timed = "not timed" if seconds is None else f"access {seconds * 1e9:.3f} ns"
        lines.append(f"row {row} column {column}: expected {bit}, read {read}, {timed}")

    # TIMING
    # Access is timed on every read from the clock edge that launches its select; the gaps from
    # the falling line's gate below 0.3 V to the rising one's above it.
    row_launches = measure.launches(time, clock, wordlines, vdd)
    column_launches = measure.launches(time, clock, select_lines, vdd)
    if None not in access:
        figures.append(("t_access_ns", max(access), "ns"))
    figure("row_gap_ns", lambda: measure.row_gap(time, row_launches, gates), "ns")
    figure("column_gap_ns", lambda: measure.row_gap(time, column_launches, selects), "ns")
    figure("gate_rise_ns", lambda: measure.gate_rise(time, row_launches, gates, wave["v(vwl)"]), "ns")

    # FUSE AND WORDLINE SUPPLY
    figure("fuse_v", lambda: selected_fuse_voltage(time, wave, windows))
    figure("vwl_error_pct", lambda: vwl_error_pct(time, wave, vdd, row_launches), "%")
    figure("signal_mv", lambda: sense_signal(time, wave, windows, vdd), "mV")
    figures.append(("misreads", misreads, None))
    return figures, unmeasured, lines
