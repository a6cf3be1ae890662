#!/usr/bin/env python3
import argparse
import json
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit_cells  # noqa: E402

# PINS
# Every input of the logic is taken through a buf_1, and every output leaves through a buf_2,
# since it drives the analog blocks, except q and done, which leave the IP.
INPUT_CELL = "sg13g2_buf_1"
OUTPUT_CELL = "sg13g2_buf_2"
IP_OUTPUTS = ("q", "done")
IP_OUTPUT_CELL = "sg13g2_buf_1"

# ROWS VIEW
ROWS = 16
ACTIVE_ROW = 0          # the row that the supply bench's window reads
LUMPED_AS = 15          # stays low through that window, so its register stays static
BIT_NAME = re.compile(r"^xlogic\.rows\[(\d+)\]\.bits_(\d+)$")

# WINDOW VIEW
# The stimulus of each supply bench, in ps: reset released, clock edges from the first, prog,
# addr and dout low, to the end of the tran. The window is the post's: from 1 ns before the edge
# that first raises the select, that many periods long. The array's bench is
# benches/array_supply_lean.sp, whose window is row 0's cycle and its sixteen column cycles, and
# the 16-fuse IP's is benches/supply.sp, whose window is the reads of rows 0 to 3.
@dataclass(frozen=True)
class Window:
    release_ps: int
    first_edge_ps: int
    stop_ps: int
    select: str
    cycles: int


WINDOWS = {
    "otter_fuse_array_seq": Window(release_ps=5050, first_edge_ps=10050, stop_ps=430000, select="col0", cycles=17),
    "otter_fuse_seq": Window(release_ps=25050, first_edge_ps=10050, stop_ps=172000, select="wl0", cycles=4),
}
PERIOD_PS = 20000
LEAD_PS = 1000
ANALOG_INPUTS = ("dout",)   # the sense latch's output, which the logic cannot foresee
TIE_OHM = "1k"              # holds a static output pin at its level
LIBERTY_VDD = 1.2


class ViewError(Exception):
    pass


# DESIGN

def load_top(path, top):
    modules = json.loads(Path(path).read_text()).get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise ViewError(f"{path}: no module {top}")
    return modules[top]


def rtl_port_order(path, top):
    """The port names of the RTL module's header, in the order that it declares them."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    match = re.search(rf"\bmodule\s+{top}\b\s*(?:#\s*\((?:[^()]|\([^()]*\))*\))?\s*\(([^;]*)\)\s*;", text)
    if not match:
        raise ViewError(f"{path}: no header of module {top}")
    names = [re.findall(r"\w+", part)[-1] for part in match[1].split(",") if re.search(r"\w", part)]
    if len(set(names)) != len(names):
        raise ViewError(f"{path}: a port of {top} is declared twice")
    return names


def in_rtl_order(logic, order, top):
    """The logic's ports in the RTL's order. The flow writes its netlist's ports sorted by name,
    and the IP's cells instantiate the sequencer by position."""
    if set(order) != set(logic["ports"]):
        raise ViewError(f"the ports of {top} differ from its RTL header: "
                        f"{sorted(set(order) ^ set(logic['ports']))}")
    return {**logic, "ports": {name: logic["ports"][name] for name in order}}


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


def supply_bits(module):
    return {module["ports"][name]["bits"][0] for name in kit_cells.SUPPLIES}


def pin_bits(cell, outputs, supplies=()):
    return [bit for pin, bits in cell["connections"].items()
            if (cell["port_directions"][pin] == "output") == outputs for bit in bits if bit not in supplies]


def listed_kit_cells(config):
    """Kit cells that a configuration lists for signoff to supply, as [[cell]] with schematic = ""."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    return {entry["name"] for entry in settings.get("cell", []) if entry.get("schematic") == ""}


# PIN WRAPPER

def wrapper(logic, top):
    """Verilog of the top: kit buffers between the IP's scalar pins and the logic's ports."""
    ports, inputs, outputs, wires, buffers, links = ["VDD", "VSS"], ["VDD", "VSS"], [], [], [], []
    drivers = []
    for name, port in logic["ports"].items():
        width = len(port["bits"])
        pins = [name] if width == 1 else [f"{name}{index}" for index in range(width)]
        ports += pins
        inward = port["direction"] == "input"
        if port["direction"] not in ("input", "output"):
            raise ViewError(f"port {name} of {top} is an {port['direction']}")
        (inputs if inward else outputs).extend(pins)
        inner = f"{name}_b" if inward else f"{name}_i"
        wires.append(inner if width == 1 else f"[{width - 1}:0] {inner}")
        links.append(f".{name}({inner})")
        kind = INPUT_CELL if inward else IP_OUTPUT_CELL if name in IP_OUTPUTS else OUTPUT_CELL
        for index, pin in enumerate(pins):
            node = inner if width == 1 else f"{inner}[{index}]"
            if inward:
                buffers.append(f"  {kind} xin_{pin} (.A({pin}), .X({node}));")
            else:
                drivers.append(f"  {kind} xout_{pin} (.A({node}), .X({pin}));")
    lines = [f"// Written by synth/seq_view.py for {top}. Do not edit.", "",
             f"module {top} ({', '.join(ports)});",
             f"  input {', '.join(inputs)};",
             f"  output {', '.join(outputs)};"]
    lines += [f"  wire {wire};" for wire in wires]
    lines += ["", "  // INPUT BUFFERS"] + buffers
    lines += ["", "  // LOGIC", f"  {top}_logic xlogic ({', '.join(links)});"]
    lines += ["", "  // OUTPUT DRIVERS"] + drivers + ["", "endmodule", ""]
    return "\n".join(lines)


# ROW GROUPS

def row_groups(module):
    """The cells of each row's register: its bits, their clock gate, data and output gates, pin drivers."""
    drivers, loads = drivers_and_loads(module)
    ports = {port["bits"][0] for port in module["ports"].values()}
    supplies = supply_bits(module)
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
        return pin_bits(module["cells"][name], False, supplies)

    def outputs(name):
        return pin_bits(module["cells"][name], True)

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

def header(source):
    return [f"* Written by synth/otter_fuse_seq_spice.tcl from {source}. Do not edit."]


def instance_line(module, name, names, pins, listed, nodes_of=None, count=1):
    cell = module["cells"][name]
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
        nodes.append(nodes_of(pin, bits[0]) if nodes_of else names.get(bits[0], f"net{bits[0]}"))
    instance = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    instance = instance if instance.startswith("x") else "x" + instance
    return f"{instance} {' '.join(nodes)} {kind}" + (f" m={count}" if count != 1 else "")


def spice_view(module, top, pins, source, listed=None):
    """The flat view with rows 1 to 15 of the shadow register as one copy of row 15."""
    names = net_names(module)
    groups = row_groups(module)
    dropped = {name for row, cells in groups.items() if row not in (ACTIVE_ROW, LUMPED_AS) for name in cells}
    lumped = set(groups[LUMPED_AS])
    count = ROWS - 1
    lines = header(source)
    lines += [f"* Rows {min(r for r in range(ROWS) if r != ACTIVE_ROW)} to {ROWS - 1} of the shadow register, "
              f"with their clock gates, output gates and pin drivers, are row {LUMPED_AS}'s cells at m = {count}.",
              f".subckt {top} " + " ".join(module["ports"])]
    for name in module["cells"]:
        if name not in dropped:
            lines.append(instance_line(module, name, names, pins, listed, count=count if name in lumped else 1))
    lines.append(f".ends {top}")
    kept = len(module["cells"]) - len(dropped)
    summary = f"{kept} of {len(module['cells'])} cells, {len(lumped)} of them at m = {count}"
    return "\n".join(lines) + "\n", summary


# SWITCHING IN THE WINDOW
# The flat design is simulated at gate level in Icarus on the supply bench's stimulus. A cell
# whose output moves after the first instant stays on the kit's transistors. A cell whose outputs
# never move but which sees an edge in the window is clocked: such cells with the same cell,
# the same moving nets and the same levels elsewhere become one copy at m = their count, with
# its outputs on nodes of its own. Every other cell is static and is left out, with its leakage.

def gate_netlist(module, top):
    """Verilog of the flat design without supply pins, every net a wire n<bit>."""
    supplies = supply_bits(module)
    ports = [name for name in module["ports"] if name not in kit_cells.SUPPLIES]
    bits = sorted({bit for cell in module["cells"].values() for pin_list in cell["connections"].values()
                   for bit in pin_list if bit not in supplies}
                  | {module["ports"][name]["bits"][0] for name in ports})
    lines = [f"module {top}_gates ({', '.join(ports)});"]
    for name in ports:
        lines.append(f"  {module['ports'][name]['direction']} {name};")
    lines += [f"  wire n{bit};" for bit in bits]
    for name in ports:
        bit = module["ports"][name]["bits"][0]
        lines.append(f"  assign n{bit} = {name};" if module["ports"][name]["direction"] == "input"
                     else f"  assign {name} = n{bit};")
    for index, (name, cell) in enumerate(module["cells"].items()):
        links = ", ".join(f".{pin}(n{pin_list[0]})" for pin, pin_list in cell["connections"].items()
                          if pin not in kit_cells.SUPPLIES)
        lines.append(f"  {cell['type']} cell{index} ({links});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def window_of(top):
    if top not in WINDOWS:
        raise ViewError(f"no supply window is set for {top}")
    return WINDOWS[top]


def testbench(module, top):
    window = window_of(top)
    inputs = [name for name, port in module["ports"].items()
              if port["direction"] == "input" and name not in kit_cells.SUPPLIES]
    quiet = [name for name in inputs if name not in ("clk", "rst_n")]
    lines = ["`timescale 1ps/1ps", "module tb;",
             "  reg clk = 0, rst_n = 0;"]
    lines += [f"  reg {name} = 0;" for name in quiet]
    lines += [f"  {top}_gates dut ({', '.join(f'.{name}({name})' for name in inputs)});",
              "  initial begin",
              '    $dumpfile("window.vcd");',
              "    $dumpvars(1, tb.dut);",
              f"    #{window.release_ps} rst_n = 1;",
              f"    #{window.stop_ps - window.release_ps} $finish;",
              "  end",
              f"  initial begin #{window.first_edge_ps}; forever begin clk = 1; #{PERIOD_PS // 2} clk = 0; "
              f"#{PERIOD_PS // 2}; end end",
              "endmodule", ""]
    return "\n".join(lines)


def read_vcd(path):
    """Changes of every n<bit> wire after time 0, as {bit: [(ps, level)]}, and the levels at time 0."""
    codes, first, changes = {}, {}, {}
    time, started = 0, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if not started:
            if words[0] == "$var" and re.fullmatch(r"n\d+", words[4]) and words[2] == "1":
                codes[words[3]] = int(words[4][1:])
            elif words[0] == "$enddefinitions":
                started = True
            continue
        if line.startswith("#"):
            time = int(line[1:])
            continue
        if line[0] not in "01xzXZ" or line[1:] not in codes:
            continue
        bit, level = codes[line[1:]], line[0].lower()
        if time == 0:
            first[bit] = level
        else:
            changes.setdefault(bit, []).append((time, level))
    if not codes:
        raise ViewError(f"{path}: no nets")
    return first, changes


def switching(module, top, folder, kit):
    """Levels at time 0, changes after it, and the window, from the gate-level run."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ViewError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "window.vcd").unlink(missing_ok=True)
    (folder / "gates.v").write_text(gate_netlist(module, top))
    (folder / "tb.v").write_text(testbench(module, top))
    models = Path(kit) / "libs.ref" / "sg13g2_stdcell" / "verilog"
    steps = [["iverilog", "-g2012", "-gno-specify", "-o", "window.vvp", str(models / "sg13g2_udp.v"),
              str(models / "sg13g2_stdcell.v"), "gates.v", "tb.v"], ["vvp", "-n", "window.vvp"]]
    for step in steps:
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
            raise ViewError(f"{step[0]} failed in {folder}:\n{log[-2000:]}")
    first, changes = read_vcd(folder / "window.vcd")
    window = window_of(top)
    select = module["ports"].get(window.select)
    rises = [t for t, level in changes.get(select["bits"][0], []) if level == "1"] if select else []
    if not rises:
        raise ViewError(f"{window.select} never rises in the gate-level run")
    start = rises[0] - LEAD_PS
    return first, changes, (start, start + window.cycles * PERIOD_PS)


def leakage(path):
    """cell_leakage_power of every Liberty cell, W."""
    found, cell = {}, None
    unit = 1e-12
    for line in Path(path).read_text().splitlines():
        match = re.match(r'\s*leakage_power_unit\s*:\s*"?1(\w+)"?', line)
        if match:
            unit = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6}[match.group(1)]
        match = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if match:
            cell = match.group(1)
        match = re.match(r"\s*cell_leakage_power\s*:\s*([\d.eE+-]+)", line)
        if match and cell:
            found[cell] = float(match.group(1)) * unit
    if not found:
        raise ViewError(f"{path}: no cell_leakage_power")
    return found


def window_view(module, top, pins, source, activity, leaks, listed=None):
    """The flat view with the cells that the window leaves static held at their levels."""
    first, changes, (start, end) = activity
    names = net_names(module)
    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            names.setdefault(bits[0], f"net{bits[0]}")
    supplies = supply_bits(module)
    analog = {module["ports"][name]["bits"][0] for name in ANALOG_INPUTS if name in module["ports"]}
    bad = sorted(names.get(bit, bit) for bit, level in first.items() if level not in "01" and bit not in changes)
    bad += sorted(names.get(bit, bit) for bit, moves in changes.items() if moves[-1][1] not in "01")
    if bad:
        raise ViewError(f"the gate-level run leaves {bad[0]} undecided")

    def level(bit):
        return (changes[bit][-1] if bit in changes else ("", first.get(bit, "")))[1]

    def moving(bit):
        return bit in supplies or bit in changes or bit in analog

    def moves_in_window(bit):
        return bit in analog or any(start <= t <= end for t, _ in changes.get(bit, []))

    kept, clocked, static = [], {}, []
    for name, cell in module["cells"].items():
        outputs, inputs = pin_bits(cell, True), pin_bits(cell, False, supplies)
        if any(bit in changes for bit in outputs):
            kept.append(name)
        elif any(moves_in_window(bit) for bit in inputs):
            signature = [cell["type"]]
            for pin in sorted(cell["connections"]):
                bit = cell["connections"][pin][0]
                signature.append((pin, names[bit] if moving(bit) else level(bit)))
            clocked.setdefault(tuple(signature), []).append(name)
        else:
            static.append(name)

    held = {}
    for member in [name for members in clocked.values() for name in members] + static:
        for bit in pin_bits(module["cells"][member], True):
            held[bit] = level(bit)
    rails = {"1": "VDD", "0": "VSS"}

    def node(pin, bit):
        return rails[held[bit]] if bit in held else names[bit]

    lines = header(source)
    lines += [f"* Cells that the supply bench's window leaves static are held at their levels, with their leakage,",
              "* and the cells that the window clocks without moving their outputs are one copy each of cell and",
              "* inputs, at m = their count."]
    lines.append(f".subckt {top} " + " ".join(module["ports"]))
    for name in kept:
        lines.append(instance_line(module, name, names, pins, listed, node))
    for number, members in enumerate(clocked.values()):
        cell = module["cells"][members[0]]

        def private(pin, bit, number=number, cell=cell):
            if cell["port_directions"][pin] == "output":
                return f"lumped{number}_{pin}"
            return names[bit] if moving(bit) else rails[level(bit)]

        lines.append(instance_line(module, members[0], names, pins, listed, private, count=len(members)))
    port_bits = {module["ports"][name]["bits"][0]: name for name in module["ports"]}
    for bit, value in sorted(held.items()):
        if bit in port_bits and module["ports"][port_bits[bit]]["direction"] == "output":
            lines.append(f"rhold_{port_bits[bit]} {port_bits[bit]} {rails[value]} {TIE_OHM}")
    missing = sorted({module["cells"][name]["type"] for name in static} - set(leaks))
    if missing:
        raise ViewError(f"no leakage for {missing[0]} in the Liberty file")
    current = sum(leaks[module["cells"][name]["type"]] for name in static) / LIBERTY_VDD
    lines.append(f"ileak VDD VSS dc {current:.4g}")
    lines.append(f".ends {top}")
    copies = sum(len(members) for members in clocked.values())
    summary = (f"{len(kept)} cells on the kit's transistors, {copies} clocked cells as {len(clocked)} copies, "
               f"{len(static)} static cells as {current * 1e9:.3g} nA of leakage; window {start / 1000:g} to "
               f"{end / 1000:g} ns")
    return "\n".join(lines) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description="The sequencers' pin wrapper and flat SPICE views from Yosys JSON.")
    commands = parser.add_subparsers(dest="command", required=True)
    pins = commands.add_parser("pins", help="write the Verilog wrapper of kit buffers around the logic")
    pins.add_argument("design", help="the synthesised logic as Yosys JSON")
    pins.add_argument("output")
    pins.add_argument("--top", required=True)
    pins.add_argument("--rtl", required=True, help="the RTL of the top, whose header sets the order of the pins")
    view = commands.add_parser("view", help="write a flat SPICE view of the wrapped design")
    view.add_argument("design", help="the flattened design as Yosys JSON")
    view.add_argument("view", help="the SPICE view to write")
    view.add_argument("--kind", choices=["rows", "window"], required=True,
                      help="rows: rows 1 to 15 of the register as one copy; window: the supply window's switching cells")
    view.add_argument("--spice", required=True, help="the kit's sg13g2_stdcell SPICE file")
    view.add_argument("--liberty", help="the Liberty file of the cells' leakage, for --kind window")
    view.add_argument("--source", required=True, help="the netlist that the view comes from, for its header")
    view.add_argument("--config", required=True, help="signoff configuration that lists the kit cells")
    view.add_argument("--top", required=True)
    args = parser.parse_args()
    try:
        if args.command == "pins":
            logic = in_rtl_order(load_top(args.design, args.top), rtl_port_order(args.rtl, args.top), args.top)
            Path(args.output).write_text(wrapper(logic, args.top))
            return
        module = load_top(args.design, args.top)
        spice = kit_cells.spice_pins(args.spice)
        listed = listed_kit_cells(args.config)
        if args.kind == "rows":
            text, summary = spice_view(module, args.top, spice, args.source, listed)
        else:
            if not args.liberty:
                raise ViewError("--kind window needs --liberty")
            kit = Path(args.spice).resolve().parents[3]
            activity = switching(module, args.top, Path(args.view).with_suffix(".window"), kit)
            text, summary = window_view(module, args.top, spice, args.source, activity, leakage(args.liberty), listed)
    except (ViewError, kit_cells.CellError, OSError, KeyError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"seq_view: {error}")
    Path(args.view).write_text(text)
    print(f"{args.view}: {summary}")


if __name__ == "__main__":
    main()
