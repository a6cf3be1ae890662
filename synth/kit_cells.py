#!/usr/bin/env python3
import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

SUPPLIES = ("VDD", "VSS")     # inputs, since add -global_input reuses only a port of its own direction


class CellError(Exception):
    pass


# KIT FILES

def spice_pins(path):
    """Port order of every .subckt in the kit's SPICE file."""
    cells = {}
    previous = ""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise CellError(f"{path}: .subckt without a name")
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
        elif words[0].startswith("+") and previous == ".subckt":
            raise CellError(f"{path}: the ports of {list(cells)[-1]} go on in a continued line, which is not read")
        if not words[0].startswith("+"):
            previous = words[0].lower()
    if not cells:
        raise CellError(f"{path}: no .subckt found")
    return cells


def liberty_directions(path):
    """Direction of every pin of every Liberty cell."""
    directions = {}
    cell = pin = None
    for line in Path(path).read_text().splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if match:
            cell, pin = match.group(1), None
            directions[cell] = {}
            continue
        match = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if match and cell:
            pin = match.group(1)
            continue
        match = re.match(r'\s*direction\s*:\s*"?(\w+)"?\s*;', line)
        if match and cell and pin:
            directions[cell][pin] = match.group(1)
    if not directions:
        raise CellError(f"{path}: no Liberty cells found")
    return directions


def port_map(spice, liberty):
    """[(pin, direction)] of every kit cell, in the order of its SPICE ports."""
    pins = spice_pins(spice)
    directions = liberty_directions(liberty)
    cells = {}
    for cell, order in pins.items():
        ports = []
        for pin in order:
            if pin in SUPPLIES:
                ports.append((pin, "input"))
                continue
            direction = directions.get(cell, {}).get(pin)
            if direction not in ("input", "output", "inout"):
                raise CellError(f"{liberty}: no direction for pin {pin} of {cell}")
            ports.append((pin, direction))
        cells[cell] = ports
    return cells


# YOSYS MODULES

def verilog_modules(cells):
    text = ["// Written by synth/kit_cells.py from the kit's SPICE and Liberty files. Do not edit.", ""]
    for cell, ports in cells.items():
        text.append(f"module {cell} ({', '.join(pin for pin, _ in ports)});")
        for pin, direction in ports:
            text.append(f"  {direction} {pin};")
        text += ["endmodule", ""]
    return "\n".join(text)


# DESIGN CHECK

def listed_cells(config):
    """Kit cells that signoff supplies, as listed in both [library] cells and [[cell]]."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    library = set(settings.get("library", {}).get("cells", []))
    kit = {entry["name"] for entry in settings.get("cell", []) if entry.get("schematic") == ""}
    return library & kit


def check_design(path, config):
    """Kit cells of a design that Yosys wrote as JSON, after checking every input and every listing."""
    modules = json.loads(Path(path).read_text()).get("modules")
    if not isinstance(modules, dict) or not modules:
        raise CellError(f"{path}: no modules")
    listed = listed_cells(config)
    used = {}
    for name, module in modules.items():
        for instance, cell in module.get("cells", {}).items():
            kind = cell["type"]
            if kind not in modules:
                raise CellError(f"{name}: {instance} is a {kind}, which is no module of the design")
            for pin, port in modules[kind]["ports"].items():
                bits = cell["connections"].get(pin, [])
                if port["direction"] != "output" and (len(bits) != len(port["bits"]) or "x" in bits or "z" in bits):
                    raise CellError(f"{name}: pin {pin} of {kind} {instance} is unconnected")
            if "blackbox" not in modules[kind].get("attributes", {}):
                continue
            if kind not in listed:
                raise CellError(f"{kind} is not listed in [library] cells and as a [[cell]] "
                                f"with schematic = \"\" in {config}")
            used[kind] = used.get(kind, 0) + 1
    return used


def main():
    parser = argparse.ArgumentParser(description="Port order of the kit's cells for Yosys, and a check of the design before its SPICE is written.")
    commands = parser.add_subparsers(dest="command", required=True)
    modules = commands.add_parser("modules", help="write the cells as Verilog modules in SPICE port order")
    modules.add_argument("--spice", required=True, help="the kit's sg13g2_stdcell SPICE file")
    modules.add_argument("--liberty", required=True, help="a Liberty file of the same cells")
    modules.add_argument("output")
    check = commands.add_parser("check", help="check a design that Yosys wrote as JSON")
    check.add_argument("design")
    check.add_argument("--config", required=True, help="signoff configuration that lists the kit cells")
    args = parser.parse_args()

    try:
        if args.command == "modules":
            Path(args.output).write_text(verilog_modules(port_map(args.spice, args.liberty)))
        else:
            used = check_design(args.design, args.config)
            print("kit cells: " + ", ".join(f"{count} {cell}" for cell, count in sorted(used.items())))
    except (CellError, OSError, KeyError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"kit_cells: {error}")


if __name__ == "__main__":
    main()
