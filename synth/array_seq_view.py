#!/usr/bin/env python3
import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit_cells  # noqa: E402

ROWS = 16
ACTIVE_ROW = 0          # the row that the supply bench's window reads
LUMPED_AS = 15          # stays low through that window, so its register stays static
BIT_NAME = re.compile(r"^xlogic\.rows\[(\d+)\]\.bits_(\d+)$")


class ViewError(Exception):
    pass


# DESIGN

def load_top(path, top):
    modules = json.loads(Path(path).read_text()).get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise ViewError(f"{path}: no module {top}")
    return modules[top]


def net_names(module):
    """A SPICE node name for every bit: the port's name, else the shortest public name."""
    names = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise ViewError(f"port {name} is {len(port['bits'])} bits wide; the view takes scalar ports")
        names[port["bits"][0]] = name
    candidates = {}
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                label = name if len(net["bits"]) == 1 else f"{name}_{index}"
                candidates.setdefault(bit, []).append((net.get("hide_name", 1), len(label), label))
    used = set(names.values())
    for bit, labels in candidates.items():
        label = re.sub(r"[^A-Za-z0-9_]", "_", min(labels)[2].lstrip("\\"))
        if label in used:
            label = f"{label}_n{bit}"
        names[bit] = label
        used.add(label)
    return names


def drivers_and_loads(module):
    drivers, loads = {}, {}
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            direction = cell["port_directions"][pin]
            for bit in bits:
                if not isinstance(bit, int):
                    raise ViewError(f"pin {pin} of {name} is tied to the constant {bit}")
                if direction == "output":
                    drivers[bit] = name
                else:
                    loads.setdefault(bit, set()).add(name)
    return drivers, loads


# ROW GROUPS

def row_groups(module):
    """The cells of each row's register: its bits, their clock gate, data and output gates, pin drivers."""
    drivers, loads = drivers_and_loads(module)
    ports = {port["bits"][0] for port in module["ports"].values()}
    supplies = {module["ports"][name]["bits"][0] for name in kit_cells.SUPPLIES}
    row_of = {}
    for name, net in module["netnames"].items():
        match = BIT_NAME.match(name)
        if match:
            flop = drivers.get(net["bits"][0])
            if flop is None or module["cells"][flop]["type"] != "sg13g2_dfrbpq_1":
                raise ViewError(f"{name} is not driven by a sg13g2_dfrbpq_1")
            row_of[flop] = int(match.group(1))
    found = sorted(set(row_of.values()))
    if found != list(range(ROWS)) or len(row_of) != ROWS * ROWS:
        raise ViewError(f"expected {ROWS * ROWS} register bits in rows 0 to {ROWS - 1}, found {len(row_of)} in rows {found}")

    def inputs(name):
        cell = module["cells"][name]
        return [bit for pin, bits in cell["connections"].items() if cell["port_directions"][pin] != "output"
                for bit in bits if bit not in supplies]

    def outputs(name):
        cell = module["cells"][name]
        return [bit for pin, bits in cell["connections"].items() if cell["port_directions"][pin] == "output" for bit in bits]

    # forward through the outputs and back through drivers that feed one row alone
    changed = True
    while changed:
        changed = False
        for name in module["cells"]:
            if name in row_of:
                continue
            rows_in = {row_of[drivers[bit]] for bit in inputs(name) if drivers.get(bit) in row_of}
            if len(rows_in) == 1:
                row_of[name] = rows_in.pop()
                changed = True
                continue
            fed = {row_of.get(load) for bit in outputs(name) for load in loads.get(bit, ())}
            if len(fed) == 1 and None not in fed and not any(bit in ports for bit in outputs(name)):
                row_of[name] = fed.pop()
                changed = True

    groups = {row: sorted(name for name, r in row_of.items() if r == row) for row in range(ROWS)}
    kinds = [sorted(module["cells"][name]["type"] for name in groups[row]) for row in range(ROWS)]
    if any(kind != kinds[0] for kind in kinds):
        raise ViewError("the rows' register groups differ in their cells")
    for row, names in groups.items():
        for name in names:
            for bit in outputs(name):
                strangers = {load for load in loads.get(bit, ()) if row_of.get(load) != row}
                if strangers:
                    raise ViewError(f"{name} of row {row} drives {sorted(strangers)[0]}, outside its row")
    return groups


# SPICE

def listed_kit_cells(config):
    """Kit cells that a configuration lists for signoff to supply, as [[cell]] with schematic = ""."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    return {entry["name"] for entry in settings.get("cell", []) if entry.get("schematic") == ""}


def spice_view(module, top, pins, source, listed=None):
    names = net_names(module)
    groups = row_groups(module)
    dropped = {name for row, cells in groups.items() if row not in (ACTIVE_ROW, LUMPED_AS) for name in cells}
    lumped = set(groups[LUMPED_AS])
    count = ROWS - 1
    lines = [f"* Written by synth/array_seq_view.py from {source}. Do not edit.",
             f"* Rows {min(r for r in range(ROWS) if r != ACTIVE_ROW)} to {ROWS - 1} of the shadow register, "
             f"with their clock gates, output gates and pin drivers, are row {LUMPED_AS}'s cells at m = {count}.",
             f".subckt {top} " + " ".join(module["ports"])]
    for name, cell in module["cells"].items():
        if name in dropped:
            continue
        kind = cell["type"]
        if kind not in pins:
            raise ViewError(f"{name} is a {kind}, which is not a kit cell")
        if listed is not None and kind not in listed:
            raise ViewError(f"{kind} is not listed as a [[cell]] with schematic = \"\"")
        nodes = []
        for pin in pins[kind]:
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1:
                raise ViewError(f"pin {pin} of {kind} {name} is unconnected")
            nodes.append(names.get(bits[0], f"net{bits[0]}"))
        instance = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
        instance = instance if instance.startswith("x") else "x" + instance
        lines.append(f"{instance} {' '.join(nodes)} {kind}" + (f" m={count}" if name in lumped else ""))
    lines.append(f".ends {top}")
    kept = len(module["cells"]) - len(dropped)
    summary = f"{kept} of {len(module['cells'])} cells, {len(lumped)} of them at m = {count}"
    return "\n".join(lines) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description="Write the array sequencer's SPICE view from its flattened Yosys JSON, "
                                     "with the idle rows' register lumped.")
    parser.add_argument("design", help="the flattened design as Yosys JSON")
    parser.add_argument("view", help="the SPICE view to write")
    parser.add_argument("--spice", required=True, help="the kit's sg13g2_stdcell SPICE file")
    parser.add_argument("--source", required=True, help="the netlist that the view comes from, for its header")
    parser.add_argument("--config", required=True, help="signoff configuration that lists the kit cells")
    parser.add_argument("--top", default="otter_fuse_array_seq")
    args = parser.parse_args()
    try:
        text, summary = spice_view(load_top(args.design, args.top), args.top, kit_cells.spice_pins(args.spice),
                                   args.source, listed_kit_cells(args.config))
    except (ViewError, kit_cells.CellError, OSError, KeyError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"array_seq_view: {error}")
    Path(args.view).write_text(text)
    print(f"{args.view}: {summary}")


if __name__ == "__main__":
    main()
