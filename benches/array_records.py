"""Writes the record files of the array's program, reset and supply-order benches.

Each holds the nodes of every device that can see vprog, as otter_fuse.overstress finds them
under the deck's instance line, after the nodes that the posts read besides; the program and
reset records also hold the nodes of the column selects' lv drivers. Run it from the
project's root after a change of the array's cells; a test holds the files equal to its output.
"""
import sys
from pathlib import Path

from benches import array_program_post
from otter_fuse import array_walks, overstress

ROOT = Path(__file__).resolve().parent.parent
WIDTH = 100
FUSE_VALUES = [f"@r.xip.xcolumn{column}.rf{row}[resistance]" for column in range(16) for row in (0, 1)]
WALKED = [f"v(q{bit})" for bit in array_walks.saved_bits()]
# the clock is digital (benches/clock.spice), so the posts take its edges from the run's clock.txt
PROGRAM_HEAD = ["v(charge)", "v(xip.dout)", "v(done)"]
LANDINGS = [array_program_post.landing(column, row) for column in range(16) for row in (0, 1)]
PROGRAM_TAIL = ["v(xip.pulse)", "v(xip.vsel)", "v(xip.vwl)", "v(xip.wl0)", "v(xip.wl1)", "v(xip.wl2)"] + LANDINGS
PROGRAM_NODES = PROGRAM_HEAD + WALKED + PROGRAM_TAIL


def wrapped(command, words, width=WIDTH):
    lines, current = [], command
    for word in words:
        if len(current) + 1 + len(word) > width and current not in (command, "+"):
            lines.append(current)
            current = "+"
        current += " " + word
    lines.append(current)
    return "\n".join(lines)


def vectors(deck, first, selects=False):
    """The vectors a deck of the array must keep: first, then every vprog device's nodes and, with
    selects, the nodes of the column selects' lv drivers."""
    place = array_program_post.instance_nodes(deck)
    devices = array_program_post.vprog_devices(*place)
    if selects:
        devices = devices + array_program_post.select_devices(*place)
    return list(dict.fromkeys(first + overstress.saves(devices)))


def files():
    """Every record file, by path, with its text."""
    program = vectors("array_program.sp", PROGRAM_NODES, selects=True) + ["i(vdd)"]
    reset = vectors("array_program_reset.sp", PROGRAM_NODES, selects=True) + ["i(vdd)"]
    if reset != program:
        raise SystemExit("the program and reset benches place the array on other nodes, so they need records of their own")
    supply_order = vectors("array_vprog_first.sp", LANDINGS + [f"v(xip.xcolumn{column}.lidle)" for column in range(16)])
    whole = [f"v(q{bit})" for bit in range(256)]
    full = vectors("array_program_full.sp", PROGRAM_HEAD + whole + PROGRAM_TAIL) + ["i(vdd)"]
    made = "* Written by python3 -m benches.array_records, with the nodes of every device that can see vprog\n"
    return {
        "benches/array_program_record.spice": made
        + "set wr_singlescale\nset wr_vecnames\n"
        + wrapped("print", FUSE_VALUES) + " > array_program_fuses.txt\n"
        + wrapped("save", program) + "\n",
        "benches/array_program_write.spice": made + wrapped("wrdata array_program.txt", program) + "\n",
        "benches/array_vprog_first_record.spice": made + wrapped("save", supply_order) + "\n",
        "benches/array_vprog_first_write.spice": made + wrapped("wrdata array_vprog_first.txt", supply_order) + "\n",
        "benches/array_program_full_record.spice": made
        + "set wr_singlescale\nset wr_vecnames\n"
        + wrapped("print", FUSE_VALUES) + " > array_program_fuses.txt\n"
        + wrapped("save", full) + "\n",
        "benches/array_program_full_write.spice": made + wrapped("wrdata array_program.txt", full) + "\n",
    }


def main():
    for path, text in files().items():
        (ROOT / path).write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
