import os
import re
import sys
from pathlib import Path

import numpy

from benches import program_post
from otter_fuse import array_walks, measure, overstress

ROW, COLUMN = 1, 15             # the fuse that the bench programs, addr 0xF1
ROWS_WALKED = 2
WORDS = (array_walks.PATTERN, array_walks.PATTERN ^ 0xFFFF)
OPEN_VOLTS = 1.2                # the bench's opening charge, 1.2 nC on 1 nF
RELEASE = 25e-9                 # rst_n rises
TOP = "otter_fuse_array_rows"   # the array with rows 2 to 15 lumped, in the program benches' view
LUMPED_ROW = 2
SHARED_COLUMN = 0
BLOCKS = [
    "cells/sense_core.spice", "cells/clamp_bias.spice", "cells/clamp_pair.spice", "cells/ref_leg.spice",
    "cells/mirror.spice", "cells/strongarm.spice", "cells/sr_latch.spice", "cells/column_select.spice",
    "cells/column_switch.spice", "cells/array_row_driver.spice", "cells/wl_supply.spice",
    "cells/header_reference.spice", "cells/header_output.spice", "cells/column_program.spice",
    "cells/program_wires.spice",
]
# the program benches' view of the array takes the drawn cells' views, which make all writes
CELLS = ["benches/array_program_rows.spice", "benches/array_column_rows.spice", "build/views/bit_column_rows.spice",
         "build/views/bit_column_wires_rows.spice", "build/views/column_program_idle.spice",
         "build/views/column_program_shared.spice", "build/views/column_program_follower.spice"] + BLOCKS
WHOLE_CELLS = ["cells/otter_fuse_array.spice", "cells/fuse_column.spice", "cells/bit_column.spice",
               "build/layout/bit_column_wires.spice"] + BLOCKS
COLUMNS = range(16)
# every block that can see vprog: the columns, the hv device of each column select (its lv
# driver sees VDD alone), the supply, the header and the column outputs, and every row driver
SEE_VPROG = (["xip.xsupply", "xip.xheader"] + [f"xip.xcolumn{c}" for c in COLUMNS]
             + [f"xip.xselect{c}.xms" for c in COLUMNS] + [f"xip.xprogram{c}" for c in COLUMNS])
SEE_VPROG_CELLS = ["array_row_driver"]
# the lv driver of every column select and of park's, which sees VDD alone but takes the kick of
# its own gate node when col falls
SELECTS = [f"xip.xselect{c}" for c in COLUMNS] + ["xip.xpark"]
FUSES = [(row, column) for column in COLUMNS for row in range(ROWS_WALKED)]


def vprog_devices(nodes, top):
    """Every device that can see vprog under the bench's instance xip of top."""
    cells = CELLS if top == TOP else WHOLE_CELLS
    flat = overstress.flatten(overstress.read_cells(cells), top, "xip", nodes, opaque=["otter_fuse_array_seq"])
    return flat.select(SEE_VPROG, SEE_VPROG_CELLS).devices


def select_devices(nodes, top):
    """The lv devices of every column select and of park's, under the bench's instance xip of top."""
    cells = CELLS if top == TOP else WHOLE_CELLS
    flat = overstress.flatten(overstress.read_cells(cells), top, "xip", nodes, opaque=["otter_fuse_array_seq"])
    return [device for device in flat.select(SELECTS).devices if device.kind == "lv"]


def stresses(wave, place):
    return overstress.worst(vprog_devices(*place), wave)


def instance_nodes(deck="array_program.sp"):
    return overstress.instance_nodes((Path(__file__).parent / deck).read_text(), "xip")


def fuse_values(path):
    """Fuse resistances of rows 0 and 1 in every column that the deck printed before its run."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*@r\.xip\.xcolumn(\d+)\.rf(\d+)\[resistance\]\s*=\s*(\S+)\s*", line)
        if match:
            fuse = (int(match.group(2)), int(match.group(1)))
            if fuse in found:
                raise measure.MeasureError(f"{path}: fuse {fuse} printed twice")
            found[fuse] = float(match.group(3))
    missing = [fuse for fuse in FUSES if fuse not in found]
    if missing:
        raise measure.MeasureError(f"{path}: no resistance printed for fuses {missing}")
    return found


def landing(column, row):
    """The node on the drawn fuse line that the fuse of row and column hangs from."""
    return f"v(xip.xcolumn{column}.l{row})"


def fuse_current(wave, ohms, row, column):
    return (wave[landing(column, row)] - wave[f"v(xip.xcolumn{column}.f{row})"]) / ohms[(row, column)]


def check_lumped_rows(time, wave, vdd):
    """The program benches' view holds rows 2 to 15 in one driver, which stands for them only while
    none rises, and the level shifts and holds of columns 0 to 14 in the block of column 0, whose
    pcol must stay low."""
    for name, held in ((f"v(xip.wl{LUMPED_ROW})", f"rows {LUMPED_ROW} to 15 in one driver"),
                       (f"v(xip.pcol{SHARED_COLUMN})", "the level shifts and holds of columns 0 to 14 in one block")):
        if name not in wave:
            raise measure.MeasureError(f"the record has no {name}")
        if numpy.any(wave[name] > vdd / 2):
            rise = measure.crossing(time, wave[name], vdd / 2, "rise")
            raise measure.MeasureError(f"{name} rose at {1e9 * rise:.2f} ns, but {TOP} holds {held}")


def main(folder, open_volts=OPEN_VOLTS, deck="array_program.sp", words=WORDS):
    """Figures of a program run of the deck, whose walk after the pulse reads the rows of words."""
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(folder / "array_program.txt")
    ohms = fuse_values(folder / "array_program_fuses.txt")
    time = wave["time"]
    if "i(vdd)" not in wave:
        raise measure.MeasureError("array_program.txt has no i(vdd)")

    # ENTRY
    # from vsel rising to the programmed row rising, the current from vprog into VDD
    vsel_on = measure.crossing(time, wave["v(xip.vsel)"], vdd / 2, "rise")
    row_on = measure.crossing(time, wave[f"v(xip.wl{ROW})"], vdd / 2, "rise", after=vsel_on)
    entry_peak, entry_charge = program_post.reverse_current(time, wave["i(vdd)"], vsel_on, row_on)

    # PULSE
    pulse = wave["v(xip.pulse)"]
    pulse_on = measure.crossing(time, pulse, vdd / 2, "rise")
    pulse_off = measure.crossing(time, pulse, vdd / 2, "fall", after=pulse_on)
    opened = measure.crossing(time, wave["v(charge)"], open_volts, "rise", after=pulse_on, before=pulse_off)
    row_to_pulse = pulse_on - row_on

    # PROGRAM CURRENT
    # settled as in the 16-fuse program bench; the peak is the largest current from the pulse's
    # start to the opening, edges included
    current = fuse_current(wave, ohms, ROW, COLUMN)
    settled, end = program_post.settled_window(time, current, pulse_on, opened)
    _, settled_current = measure.span(time, current, settled, end)
    during = (time >= pulse_on) & (time < opened)
    peak = float(numpy.max(numpy.abs(current[during])))

    # OTHER FUSES
    # means over the settled window, so the displacement current of the edges cancels
    others = {fuse: abs(measure.span_mean(time, fuse_current(wave, ohms, *fuse), settled, end))
              for fuse in FUSES if fuse != (ROW, COLUMN)}
    other_column = max(value for (row, column), value in others.items() if column != COLUMN)
    same_column = max(value for (row, column), value in others.items() if column == COLUMN)
    worst = max(others, key=others.get)
    print(f"most loaded other fuse during the pulse: ({worst[0]}, {worst[1]}), {others[worst] * 1e6:.4f} uA")

    # READ AFTER THE PULSE
    # the walk after the program, with fuse (1, 15) blown
    read = tuple(word | (1 << COLUMN) if row == ROW else word for row, word in enumerate(words))
    walk = array_walks.Walk(0.0, read, RELEASE, float(time[-1]))
    result = array_walks.check(wave, vdd, [walk])
    print("\n".join(result.lines))
    misreads = result.misreads + result.done_failures

    # RETURN OF VWL
    vsel_off = measure.crossing(time, wave["v(xip.vsel)"], vdd / 2, "fall", after=pulse_off)
    _, vwl_margin = program_post.vwl_return(time, wave["v(xip.vwl)"], vsel_off, wave["v(xip.wl0)"], vdd)

    # OVERSTRESS
    # worked out before any figure is printed, so a record short of a node prints none
    place = instance_nodes(deck)
    found = stresses(wave, place)
    select_stress = overstress.worst(select_devices(*place), wave)
    if place[1] == TOP:
        check_lumped_rows(time, wave, vdd)

    measure.print_figure("prog_ma", float(settled_current.min()), unit="mA")
    measure.print_figure("prog_ma", float(settled_current.max()), unit="mA")
    measure.print_figure("prog_peak_ma", peak, unit="mA")
    measure.print_figure("prog_settle_ns", settled - pulse_on, unit="ns")
    measure.print_figure("row_to_pulse_ns", row_to_pulse, unit="ns")
    measure.print_figure("other_column_ua", other_column, unit="uA")
    measure.print_figure("unselected_ua", same_column, unit="uA")
    overstress.print_overstress(found)
    overstress.print_overstress(select_stress, kinds=("lv",), prefix="select")
    measure.print_figure("misreads", misreads)
    measure.print_figure("vwl_margin_ns", vwl_margin, unit="ns")
    measure.print_figure("entry_reverse_ma", entry_peak, unit="mA")
    measure.print_figure("entry_reverse_pc", entry_charge * 1e12)


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
