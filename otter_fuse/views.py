"""Reduced bench views written from the drawn cells' merged extractions.

A bench that reads a few rows of a column, or one column of sixteen, holds the rest as one
device on merged nets. Each such view is written here from the cell's merged extraction
(otter_fuse.fingers): every node takes its name in the view (a map; a node left out keeps its
own), every device keeps its nets under that map, the devices of a named group become one
device of their summed width, fingers, areas and perimeters, and every capacitor goes to the
pair of nets that its ends map to, summed with the others there. A capacitor whose two ends map
to one net is dropped, and so is a device whose terminals all map to one net. A device that no
group names and whose nets the map merges with another device's keeps its own line, so that its
mismatch draw stays its own.

Two simplifications keep the views lean. A node that only capacitors and a tie to ground of a
gigaohm or more touch (the extraction's ties of floating poly) is left out with its capacitors,
and rppd strips in series through a node that nothing else but capacitors touches become one
strip of their summed length, with the node's capacitors split between the strip's two ends.

A view can stand for several instances of the cell whose nets are alike but for a few of their
own (own). Every device and capacitor that touches none of those nets is then written shared
times: one device of that many times the width, fingers, areas and perimeters (a resistor of
that many times the width, or a share of the value), and the summed capacitance. With shared at
0 they are left out, for a view whose instances take them from another instance's view, whose
ports it keeps.

    python -m otter_fuse.views build/views

writes every view of VIEWS that its cell's netlist is built for, each with a header that says
which netlist it comes from. A view reads build/layout/CELL_merged.spice, or the file that it
names (the bit column's drawn resistance).
"""
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from otter_fuse.fingers import MOSFETS, NetlistError, logical_lines, merge, number, parse_mosfet

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "layout"


@dataclass
class Cell:
    name: str
    ports: list
    devices: list          # Mosfet, in the netlist's order
    others: list           # (name, nodes, rest) of the other devices (rppd, R), in order
    caps: list             # (a, b, farads)


def read_cell(text, source="netlist"):
    """The one subcircuit of a merged netlist."""
    lines = [line for line in logical_lines(text) if line.strip() and not line.lstrip().startswith("*")]
    starts = [i for i, line in enumerate(lines) if line.split()[0].lower() == ".subckt"]
    ends = [i for i, line in enumerate(lines) if line.split()[0].lower() == ".ends"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError(f"{source} holds {len(starts)} .subckt and {len(ends)} .ends lines, not one of each")
    head = lines[starts[0]].split()
    if len(head) < 2:
        raise NetlistError(f"{source}: a .subckt line with no name")
    cell = Cell(head[1], head[2:], [], [], [])
    for line in lines[starts[0] + 1:ends[0]]:
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "x" and len(fields) > 5 and fields[5].lower() in MOSFETS:
            cell.devices.append(parse_mosfet(fields))
        elif kind == "c":
            if len(fields) != 4:
                raise NetlistError(f"{source}: {fields[0]} is not a capacitor of two nodes and a value")
            cell.caps.append((fields[1], fields[2], number(fields[3])))
        elif kind == "x" and len(fields) > 4 and fields[4].lower() == "rppd":
            cell.others.append((fields[0], fields[1:4], fields[4:]))
        elif kind == "r" and len(fields) == 4:
            cell.others.append((fields[0], fields[1:3], fields[3:]))
        else:
            raise NetlistError(f"{source}: {fields[0]} is a line that no view can reduce")
    return cell


@dataclass
class View:
    """How one view reduces one cell."""
    name: str
    cell: str                                   # the merged netlist build/layout/CELL_merged.spice
    ports: list
    nodes: dict = field(default_factory=dict)   # node -> its net in the view
    groups: dict = field(default_factory=dict)  # merged device name -> the devices it takes
    about: str = ""
    own: list = field(default_factory=list)     # nets in the view that each instance has for itself
    shared: int = 1                             # copies of what touches no own net; 0 leaves it out
    netlist: str = ""                           # the file under build/layout, if not the merged netlist

    @property
    def source(self):
        return self.netlist or f"{self.cell}_merged.spice"


FLOATING_TIE = 1e9          # ohm to ground, at or above which a tie marks a floating node


def simplified(cell, kept):
    """The cell with its floating nodes left out and its rppd strips in series joined, where
    neither touches a node of kept."""
    devices = {node for device in cell.devices for node in (device.drain, device.gate, device.source, device.bulk)}
    others, caps = list(cell.others), list(cell.caps)

    def touching(node):
        return [item for item in others if node in item[1]]

    floating = set()
    for name, nodes, rest in others:
        if name[0].lower() == "r" and "0" in nodes and number(rest[0]) >= FLOATING_TIE:
            node = next(n for n in nodes if n != "0")
            if node not in kept and node not in devices and len(touching(node)) == 1:
                floating.add(node)
    others = [item for item in others if not set(item[1]) & floating]
    caps = [cap for cap in caps if not {cap[0], cap[1]} & floating]

    while True:
        strips = [item for item in others if item[2][0].lower() == "rppd"]
        joint = None
        for node in sorted({n for _, nodes, _ in strips for n in nodes[:2]} - kept - devices):
            on = touching(node)
            if len(on) == 2 and all(item in strips and node in item[1][:2] for item in on):
                first, second = on
                if first[1][2] == second[1][2] and width(first) == width(second) and node != first[1][2]:
                    joint = node, first, second
                    break
        if joint is None:
            return Cell(cell.name, cell.ports, cell.devices, others, caps)
        node, first, second = joint
        ends = [n for n in first[1][:2] if n != node] + [n for n in second[1][:2] if n != node]
        length = number(item_value(first, "l")) + number(item_value(second, "l"))
        rest = [f"l={length * 1e6:.8g}u" if item.lower().startswith("l=") else item for item in first[2]]
        others = [(first[0], [ends[0], ends[1], first[1][2]], rest) if item is first else item
                  for item in others if item is not second]
        split = []
        for a, b, farads in caps:
            if node in (a, b):
                other = b if a == node else a
                split += [(ends[0], other, farads / 2), (ends[1], other, farads / 2)]
            else:
                split.append((a, b, farads))
        caps = [(a, b, farads) for a, b, farads in split if a != b]


def item_value(item, key):
    for entry in item[2]:
        name, _, value = entry.partition("=")
        if name.lower() == key:
            return value
    raise NetlistError(f"{item[0]} has no {key}")


def width(item):
    return number(item_value(item, "w"))


def scaled_mosfet(device, factor):
    params = dict(device.params)
    for name in ("w", "ps", "pd"):
        params[name] = f"{number(params[name]) * factor * 1e6:.8g}u"
    for name in ("as", "ad"):
        params[name] = f"{number(params[name]) * factor * 1e12:.8g}p"
    params["ng"] = str(device.fingers * factor)
    return type(device)(device.name, device.drain, device.gate, device.source, device.bulk, device.model, params)


def scaled_other(name, nodes, rest, factor):
    """An rppd of factor times the width, or a plain resistor of a factor-th of the value."""
    if name[0].lower() == "r":
        return name, nodes, [f"{number(rest[0]) / factor:.6g}"] + rest[1:]
    values = []
    for item in rest:
        key, _, value = item.partition("=")
        values.append(f"w={number(value) * factor * 1e6:.8g}u" if key.lower() == "w" else item)
    if values == rest:
        raise NetlistError(f"{name} has no width to scale")
    return name, nodes, values


def reduce(cell, view):
    """The view's subcircuit text from the cell."""
    def net(node):
        return view.nodes.get(node, node)

    cell = simplified(cell, set(cell.ports) | set(view.nodes))
    grouped = {member: name for name, members in view.groups.items() for member in members}
    names = {device.name for device in cell.devices}
    for name, members in view.groups.items():
        missing = [member for member in members if member not in names]
        if missing:
            raise NetlistError(f"{view.name}: the group {name} takes {', '.join(missing)}, which {cell.name} lacks")
    unknown = sorted(set(view.nodes) - {node for device in cell.devices
                                        for node in (device.drain, device.gate, device.source, device.bulk)}
                     - {node for a, b, _ in cell.caps for node in (a, b)} - set(cell.ports)
                     - {node for _, nodes, _ in cell.others for node in nodes})
    if unknown:
        raise NetlistError(f"{view.name}: the map names {', '.join(unknown)}, which {cell.name} lacks")

    def copies(nodes):
        return 1 if view.shared == 1 or set(nodes) & set(view.own) else view.shared

    lines, done = [], set()
    for device in cell.devices:
        mapped = type(device)(device.name, net(device.drain), net(device.gate), net(device.source),
                              net(device.bulk), device.model, dict(device.params))
        if device.name in grouped:
            group = grouped[device.name]
            if group in done:
                continue
            done.add(group)
            members = [d for d in cell.devices if grouped.get(d.name) == group]
            fingers = [type(d)(d.name, net(d.drain), net(d.gate), net(d.source), net(d.bulk), d.model,
                               dict(d.params)) for d in members]
            keys = {(f.model, f.gate, frozenset((f.drain, f.source)), f.bulk, f.params.get("l"),
                     f.params.get("pre_layout")) for f in fingers}
            if len(keys) != 1:
                raise NetlistError(f"{view.name}: the devices of {group} do not share their nets and length in the view")
            mapped = merge(fingers)
            mapped.name = group
        nodes = (mapped.drain, mapped.gate, mapped.source, mapped.bulk)
        factor = copies(nodes)
        if len(set(nodes)) == 1 or factor == 0:
            continue
        lines.append((scaled_mosfet(mapped, factor) if factor != 1 else mapped).line())
    for name, nodes, rest in cell.others:
        nodes = [net(node) for node in nodes]
        factor = copies(nodes)
        if len(set(nodes)) == 1 or factor == 0:
            continue
        if factor != 1:
            name, nodes, rest = scaled_other(name, nodes, rest, factor)
        lines.append(" ".join([name] + nodes + rest))

    summed, order = {}, []
    for a, b, farads in cell.caps:
        a, b = net(a), net(b)
        if a == b or copies((a, b)) == 0:
            continue
        pair = tuple(sorted((a, b)))
        if pair not in summed:
            summed[pair] = 0.0
            order.append(pair)
        summed[pair] += farads * copies((a, b))
    lines += [f"C{index} {a} {b} {summed[(a, b)]:.6g}" for index, (a, b) in enumerate(order)]

    # a view with shared at 0 keeps the ports of the view that holds the rest, so some can touch nothing
    used = {node for line in lines for node in line.split()[1:5]}
    missing = [port for port in view.ports if port not in used]
    if missing and view.shared != 0:
        raise NetlistError(f"{view.name}: the ports {', '.join(missing)} touch nothing in the view")
    head = [f"* {view.name}: written by otter_fuse/views.py from build/layout/{view.source}; do not edit",
            *(f"* {line}" for line in view.about.splitlines()),
            f".subckt {view.name} {' '.join(view.ports)}"]
    return "\n".join(head + lines + [f".ends {view.name}"]) + "\n"


# VIEWS
# The bit column with live rows kept and every other row merged: its drains on one net fidle
# and its gates on gidle (or vss, where the bench holds the idle gates there).

def column_view(name, live, idle_gate="gidle", about=""):
    idle = [row for row in range(16) if row not in live]
    nodes = {f"f{row}": "fidle" for row in idle}
    nodes.update({f"g{row}": idle_gate for row in idle})
    ports = ["bf"] + [f"f{row}" for row in live] + ["fidle"] + [f"g{row}" for row in live]
    ports += [idle_gate] if idle_gate != "vss" else []
    return View(name, "bit_column", ports + ["vss"], nodes, {"xmbidle": [f"xmb{row}" for row in idle]}, about)


VIEWS = [
    column_view("bit_column_rows", [0, 1], "gidle",
                "rows 0 and 1 as drawn, rows 2 to 15 one device on the gate gidle"),
    View("bit_column_wires_rows", "bit_column_wires", ["bf", "l0", "l1", "lidle"],
         {**{f"n{row}": "lidle" for row in range(2, 16)}, **{f"l{row}": "lidle" for row in range(2, 16)}},
         about="the drawn resistance to the landings of rows 0 and 1, and to one landing lidle of rows 2 to 15\n"
               "where row 2's strap leaves the fuse line", netlist="bit_column_wires.spice"),
    View("bit_column_row_loads", "bit_column", ["g0", "g1", "vss"],
         {"bf": "vss", **{f"f{row}": "vss" for row in range(16)}, **{f"g{row}": "vss" for row in range(2, 16)}},
         about="the gates of rows 0 and 1 in fourteen idle columns, drains and fuse lines at vss;\n"
               "the other rows, gates at vss as well, are left out", shared=14),
]

# The column program cell of a column that no bench programs, its nine outputs one device. The
# shared view holds the level shift and fuse-line hold of fifteen such columns, whose pcol all
# stay low, and the follower view takes pq, po and hold from it.
PROGRAM_PORTS = ["pcol", "ren", "hg", "bf", "source", "vdd", "vprog", "vss"]
OUTPUTS = {"xoutput": [f"xmh{index}" for index in range(1, 10)]}
PROGRAM_OWN = ["bf", "source", "hgc"]

VIEWS += [
    View("column_program_idle", "column_program", PROGRAM_PORTS, groups=OUTPUTS,
         about="the nine outputs one device, off with its gate at its source"),
    View("column_program_shared", "column_program", PROGRAM_PORTS + ["pq", "po", "hold"], groups=OUTPUTS,
         about="column_program_idle with the level shift and fuse-line hold of fifteen idle columns",
         own=PROGRAM_OWN, shared=15),
    View("column_program_follower", "column_program", PROGRAM_PORTS + ["pq", "po", "hold"], groups=OUTPUTS,
         about="column_program_idle less its level shift and fuse-line hold, which column_program_shared holds",
         own=PROGRAM_OWN, shared=0),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path, help="folder for the views")
    parser.add_argument("--layout", type=Path, default=LAYOUT, help="folder of the merged netlists")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for view in VIEWS:
        source = args.layout / view.source
        if not source.exists():
            print(f"views: {source} is missing; make builds it", file=sys.stderr)
            return 1
        try:
            text = reduce(read_cell(source.read_text(), str(source)), view)
        except NetlistError as error:
            print(f"views: {error}", file=sys.stderr)
            return 1
        (args.out / f"{view.name}.spice").write_text(text)
        print(f"wrote {args.out / (view.name + '.spice')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
