import os
import re
import sys
from pathlib import Path

import numpy

from otter_fuse import measure, overstress

ROWS = 16
ROW = 1                       # the row that the bench programs
NEIGHBOURS = (0, 1, 2)        # read after the pulse
EXPECTED = (0, 1, 0)          # row 1 blown, its neighbours unprogrammed
OPEN_VOLTS = 1.2              # the bench's opening charge, 1.2 nC on 1 nF
SETTLED = 0.02                # within 2% of the current just before the fuse opens
FINAL_SPAN = 5e-9             # the span whose mean is that current
VWL_BAND = 0.05               # vwl back within 5% of VDD before the walk's first row
MERGED_TOP = "otter_fuse_rows"  # the program benches' IP, with rows 3 to 15 in one driver on wl4
MERGED_ROWS = range(3, 16)
MERGED_ROW = 4                   # the wordline of that driver
CELLS = [
    "cells/otter_fuse.spice", "cells/sense_core.spice", "cells/clamp_bias.spice", "cells/clamp_pair.spice",
    "cells/ref_leg.spice", "cells/column_switch.spice", "cells/mirror.spice", "cells/strongarm.spice",
    "cells/sr_latch.spice", "cells/schematic/fuse_column.spice", "cells/bit_column.spice", "cells/row_driver.spice",
    "cells/wl_supply.spice", "cells/prog_header.spice", "cells/header_reference.spice", "cells/header_output.spice",
    "benches/program_rows.spice",
]
# every block that can see vprog: the column, the supply, the header and Mi, and every row driver
SEE_VPROG = ["xip.xcolumn", "xip.xsupply", "xip.xheader", "xip.xswitch"]
SEE_VPROG_CELLS = ["row_driver"]


def vprog_devices(nodes, top):
    """Every device that can see vprog under the bench's instance xip of top."""
    flat = overstress.flatten(overstress.read_cells(CELLS), top, "xip", nodes, opaque=["otter_fuse_seq"])
    return flat.select(SEE_VPROG, SEE_VPROG_CELLS).devices


def stresses(wave, place):
    """Overstress of every device that can see vprog, worked out before any figure is printed."""
    return overstress.worst(vprog_devices(*place), wave)


def vwl_return(time, vwl, vsel_off, wordline, vdd):
    """Seconds from vsel falling to vwl staying within 5% of VDD, and from then to the walk's first row."""
    time = numpy.asarray(time, dtype=float)
    outside = numpy.abs(numpy.asarray(vwl, dtype=float) - vdd) - VWL_BAND * vdd
    row = measure.crossing(time, wordline, vdd / 2, "rise", after=vsel_off)
    if numpy.interp(row, time, outside) > 0:
        # still outside as the row rises, so the margin is negative
        back = measure.crossing(time, outside, 0.0, "fall", after=row)
    else:
        late = numpy.flatnonzero((time >= vsel_off) & (time < row) & (outside > 0))
        back = measure.crossing(time, outside, 0.0, "fall", after=time[late[-1]]) if late.size else vsel_off
    return back - vsel_off, row - back


def reverse_current(time, current, start, stop=None):
    """Peak (A) and charge (C) of the current into the VDD source from start to stop; i(vdd) is positive into it."""
    time = numpy.asarray(time, dtype=float)
    points, values = measure.span(time, current, start, time[-1] if stop is None else stop)
    into = numpy.clip(values, 0.0, None)
    return float(into.max()), float(numpy.trapezoid(into, points))


def settled_window(time, current, pulse_on, opened):
    """Start of the settled part of the pulse, and its end, the last point before the opening.

    Settled from the time at which the current comes within 2% of its mean over the 5 ns that end
    at the last point before the fuse opens, and stays there up to the opening. The mean ends at
    that point because the trace between it and the next one runs across the opening. The start
    is interpolated between the last point outside 2% and the first inside, so it, and every
    figure over the span from it (measure.span), does not depend on how many points the step
    control placed on the current's approach. A current that is not within 2% over the whole of
    those 5 ns has not settled to its mean there.
    """
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    before = time[time < opened]
    if before.size == 0 or before[-1] - FINAL_SPAN < pulse_on:
        raise measure.MeasureError(f"no {1e9 * FINAL_SPAN:g} ns of the pulse before the fuse opens at "
                                   f"{1e9 * opened:.2f} ns")
    end = float(before[-1])
    final = measure.span_mean(time, current, end - FINAL_SPAN, end)
    excess = numpy.abs(current - final) - SETTLED * abs(final)
    during = (time >= pulse_on) & (time <= end)
    outside = numpy.flatnonzero(during & (excess > 0))
    if outside.size == 0:
        settled = float(pulse_on)
    elif time[outside[-1]] >= end:
        settled = end
    else:
        last = outside[-1]
        share = excess[last] / (excess[last] - excess[last + 1])
        settled = float(time[last] + share * (time[last + 1] - time[last]))
    if settled > end - FINAL_SPAN:
        raise measure.MeasureError(f"the program current is not settled within 2% before the fuse opens at {1e9 * opened:.2f} ns")
    return settled, end


def merged_rows_low(wave, place, vdd, record="program.txt"):
    """Refuse a run of otter_fuse_rows in which row 4 rises: its one driver stands for rows 3 to 15 while none does."""
    if place[1] != MERGED_TOP:
        return
    if f"v(xip.wl{MERGED_ROW})" not in wave:
        raise measure.MeasureError(f"{record} has no v(xip.wl{MERGED_ROW})")
    wordline = wave[f"v(xip.wl{MERGED_ROW})"]
    if numpy.any(wordline > vdd / 2):
        rise = measure.crossing(wave["time"], wordline, vdd / 2, "rise")
        raise measure.MeasureError(f"row {MERGED_ROW} rose at {1e9 * rise:.2f} ns, but {MERGED_TOP} "
                                   f"holds rows {MERGED_ROWS[0]} to {MERGED_ROWS[-1]} in one driver")


def instance_nodes(deck="program.sp"):
    """The bench's nodes on the IP's ports and the IP's subckt, from the deck's instance line."""
    return overstress.instance_nodes((Path(__file__).parent / deck).read_text(), "xip")


def fuse_values(path):
    """Fuse resistances that the deck printed before its run, by row."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*@r\.xip\.xcolumn\.rf(\d+)\[resistance\]\s*=\s*(\S+)\s*", line)
        if match:
            row = int(match.group(1))
            if row in found:
                raise measure.MeasureError(f"{path}: row {row} printed twice")
            found[row] = float(match.group(2))
    missing = [row for row in range(ROWS) if row not in found]
    if missing:
        raise measure.MeasureError(f"{path}: no resistance printed for rows {missing}")
    return found


def main(folder, whole_walk=False, open_volts=OPEN_VOLTS, deck="program.sp"):
    """Figures of a program run of the deck; with whole_walk the walk after the pulse is read from q at done."""
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(folder / "program.txt")
    ohms = fuse_values(folder / "program_fuses.txt")
    time = wave["time"]
    fuse_line = wave["v(xip.bf)"]
    if "i(vdd)" not in wave:
        raise measure.MeasureError("program.txt has no i(vdd)")

    def fuse_current(row):
        return (fuse_line - wave[f"v(xip.xcolumn.f{row})"]) / ohms[row]

    # ENTRY
    # from vsel rising to the programmed row rising, the current from vprog into VDD
    vsel_on = measure.crossing(time, wave["v(xip.vsel)"], vdd / 2, "rise")
    row_on = measure.crossing(time, wave[f"v(xip.wl{ROW})"], vdd / 2, "rise", after=vsel_on)
    entry_peak, entry_charge = reverse_current(time, wave["i(vdd)"], vsel_on, row_on)

    # PULSE
    pulse = wave["v(xip.pulse)"]
    pulse_on = measure.crossing(time, pulse, vdd / 2, "rise")
    pulse_off = measure.crossing(time, pulse, vdd / 2, "fall", after=pulse_on)
    opened = measure.crossing(time, wave["v(charge)"], open_volts, "rise", after=pulse_on, before=pulse_off)

    # PROGRAM CURRENT
    current = fuse_current(ROW)
    settled, end = settled_window(time, current, pulse_on, opened)
    _, settled_current = measure.span(time, current, settled, end)

    # UNSELECTED FUSES
    # mean of each over the settled window, so the displacement current of the edges cancels
    unselected = max(abs(measure.span_mean(time, fuse_current(row), settled, end)) for row in range(ROWS) if row != ROW)

    # READ AFTER THE PULSE
    if whole_walk:
        # q at the end of the record, once done is high; the programmed row must read 1
        expected = [int(ohms[row] >= 1000.0 or row == ROW) for row in range(ROWS)]
        end = time[-1]
        measure.crossing(time, wave["v(done)"], vdd / 2, "rise", after=pulse_off)
        bits = [measure.sample_bits(time, wave[f"v(q{row})"], [end], vdd)[0] for row in range(ROWS)]
        print(f"q read {measure.bits_to_word(bits):#06x} after the pulse, {measure.bits_to_word(expected):#06x} expected")
    else:
        ends = []
        for row in NEIGHBOURS:
            wordline = wave[f"v(xip.wl{row})"]
            start = measure.crossing(time, wordline, vdd / 2, "rise", after=pulse_off)
            ends.append(measure.crossing(time, wordline, vdd / 2, "fall", after=start))
        bits = measure.sample_bits(time, wave["v(xip.dout)"], [end - 0.5e-9 for end in ends], vdd)
        expected = list(EXPECTED)
        print(f"rows {NEIGHBOURS} read {bits} after the pulse")
    misreads = measure.count_misreads(bits, expected)

    # RETURN OF VWL
    vsel_off = measure.crossing(time, wave["v(xip.vsel)"], vdd / 2, "fall", after=pulse_off)
    _, vwl_margin = vwl_return(time, wave["v(xip.vwl)"], vsel_off, wave["v(xip.wl0)"], vdd)

    # OVERSTRESS
    # worked out before any figure is printed, so a record short of a node prints none
    place = instance_nodes(deck)
    found = stresses(wave, place)

    merged_rows_low(wave, place, vdd)

    measure.print_figure("prog_ma", float(settled_current.min()), unit="mA")
    measure.print_figure("prog_ma", float(settled_current.max()), unit="mA")
    measure.print_figure("prog_settle_ns", settled - pulse_on, unit="ns")
    measure.print_figure("unselected_ua", unselected, unit="uA")
    overstress.print_overstress(found)
    measure.print_figure("misreads", misreads)
    measure.print_figure("vwl_margin_ns", vwl_margin, unit="ns")
    measure.print_figure("entry_reverse_ma", entry_peak, unit="mA")
    measure.print_figure("entry_reverse_pc", entry_charge * 1e12)


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
