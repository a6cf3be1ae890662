"""The reduced array of the read bench against the whole array, read by the same two-row walk."""
import numpy as np

from otter_fuse import measure

COLUMNS = 16
ROWS_WALKED = 2
BEFORE_STROBE = 0.2e-9          # s, the sense signal is read this long before sae crosses VDD/2
GATE_LEVEL = 0.95               # share of VDD that a row or select gate rises to


def selected(wave, prefix, count, at, vdd):
    """The one line of prefix0 .. prefix(count-1) that is high at a time, or an error."""
    high = [k for k in range(count) if np.interp(at, wave["time"], wave[f"v(xip.{prefix}{k})"]) > vdd / 2]
    if len(high) != 1:
        raise measure.MeasureError(f"{len(high)} of {prefix}0 to {prefix}{count - 1} high at {at * 1e9:.2f} ns")
    return high[0]


def strobes(wave, vdd):
    """(row, column, strobe time) of every rise of sae, in order."""
    time = wave["time"]
    sae = wave["v(xip.sae)"]
    rises = []
    after = time[0]
    while True:
        try:
            rise = measure.crossing(time, sae, vdd / 2, "rise", after=after)
        except measure.MeasureError:
            break
        rises.append((selected(wave, "wl", ROWS_WALKED, rise, vdd), selected(wave, "col", COLUMNS, rise, vdd), rise))
        after = rise + 1e-9
    if len(rises) != ROWS_WALKED * COLUMNS:
        raise measure.MeasureError(f"{len(rises)} strobes, not the walk's {ROWS_WALKED * COLUMNS}")
    if [(row, column) for row, column, _ in rises] != [(k, c) for k in range(ROWS_WALKED) for c in range(COLUMNS)]:
        raise measure.MeasureError("the strobes do not take the rows and columns in the walk's order")
    return rises


def sense_signals(wave, vdd):
    """X - VG just before each strobe, V, keyed by (row, column)."""
    time = wave["time"]
    difference = wave["v(xip.xcore.x)"] - wave["v(xip.vg)"]
    return {(row, column): float(np.interp(at - BEFORE_STROBE, time, difference))
            for row, column, at in strobes(wave, vdd)}


def rise_time(time, launch_line, gate, vdd, after=None):
    """From launch_line rising through VDD/2 to gate reaching GATE_LEVEL of VDD, s."""
    launch = measure.crossing(time, launch_line, vdd / 2, "rise", after=after)
    return measure.crossing(time, gate, GATE_LEVEL * vdd, "rise", after=launch) - launch


def row_rises(wave, vdd):
    """Rise of each walked row's gate from its wl, s."""
    return [rise_time(wave["time"], wave[f"v(xip.wl{row})"], wave[f"v(xip.g{row})"], vdd) for row in range(ROWS_WALKED)]


def select_rises(wave, vdd):
    """Rise of each column's select gate from its col, for each walked row, s, keyed by (row, column)."""
    time = wave["time"]
    rises = {}
    for row, column, at in strobes(wave, vdd):
        col = wave[f"v(xip.col{column})"]
        launch = measure.crossing(time[time <= at], col[time <= at], vdd / 2, "rise", after=at - 20e-9)
        rises[(row, column)] = measure.crossing(time, wave[f"v(xip.xselect{column}.cs)"], GATE_LEVEL * vdd, "rise",
                                                after=launch) - launch
    return rises


def vwl_at_first_strobes(wave, vdd):
    """Distance of vwl from VDD at the first strobe of each row, as a share of VDD."""
    time = wave["time"]
    firsts = {}
    for row, _, at in strobes(wave, vdd):
        firsts.setdefault(row, at)
    return [abs(float(np.interp(firsts[row], time, wave["v(xip.vwl)"])) - vdd) / vdd for row in range(ROWS_WALKED)]


def record_lines(wave, vdd):
    """'name = value' lines of every figure that the comparison reads."""
    lines = []
    for (row, column), volts in sense_signals(wave, vdd).items():
        lines.append((f"sense_mv_{row}_{column}", volts * 1e3))
    for row, seconds in enumerate(row_rises(wave, vdd)):
        lines.append((f"row_rise_ns_{row}", seconds * 1e9))
    for (row, column), seconds in select_rises(wave, vdd).items():
        lines.append((f"select_rise_ns_{row}_{column}", seconds * 1e9))
    for row, share in enumerate(vwl_at_first_strobes(wave, vdd)):
        lines.append((f"vwl_error_pct_{row}", share * 100))
    return lines
