#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROWS = 16
TOP = "otter_fuse_seq"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TRANSISTOR_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TIE_PINS = {"L_HI", "L_LO"}

INPUTS = ["clk", "rst_n", "dout"]
OUTPUTS = ["ren", "sae"] + [f"wl[{k}]" for k in range(ROWS)] + [f"q[{k}]" for k in range(ROWS)] + ["done"]
INPUT_CELL = "sg13g2_buf_1"
OUTPUT_CELLS = {"ren": "sg13g2_buf_2", "sae": "sg13g2_buf_2", "wl": "sg13g2_buf_2",
                "q": "sg13g2_buf_1", "done": "sg13g2_buf_1"}


class NetlistError(Exception):
    pass


def spice_port(bit):
    return bit.replace("[", "").replace("]", "")


SUBCKT_PORTS = ["vdd", "vss"] + INPUTS + [spice_port(bit) for bit in OUTPUTS]


# KIT CELLS

def read_cells(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation line before any card")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            pins = [w for w in words[2:] if "=" not in w]
            cells[name] = {"pins": pins, "devices": []}
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword[0] in "xm":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            multiplier = int(float(params.get("m", "1")))
            cells[name]["devices"].append((nodes[-1], multiplier))
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def transistor_count(cells, name, depth=0):
    if depth > 8:
        raise NetlistError(f"cell {name} nests too deep")
    total = 0
    for model, multiplier in cells[name]["devices"]:
        if model in TRANSISTOR_MODELS:
            total += multiplier
        elif model in cells:
            total += multiplier * transistor_count(cells, model, depth + 1)
        else:
            raise NetlistError(f"cell {name} uses {model}, which is neither a kit transistor nor a cell")
    return total


def read_directions(path):
    directions = {}
    cell = pin = None
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if match:
            cell, pin = match.group(1), None
            directions[cell] = {}
            continue
        match = re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if match and cell:
            pin = match.group(1)
            continue
        match = re.match(r"\s*direction\s*:\s*\"?(\w+)\"?\s*;", line)
        if match and cell and pin:
            directions[cell][pin] = match.group(1)
    if not directions:
        raise NetlistError(f"{path}: no Liberty cells found")
    return directions


# VERILOG

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<const>\d+'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=#])
""", re.VERBOSE | re.DOTALL)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


def bits_of(module, name, bounds=None):
    if name not in module["vectors"]:
        if bounds:
            raise NetlistError(f"{name} is not a vector")
        return [name]
    msb, lsb = bounds or module["vectors"][name]
    step = -1 if msb >= lsb else 1
    return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]


def constant_bits(text):
    width, rest = text.split("'", 1)
    base, digits = rest[0].lower(), rest[1:].replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"constant {text} holds x or z")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    width = int(width)
    return ["1'b1" if (value >> i) & 1 else "1'b0" for i in reversed(range(width))]


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] is None:
            raise NetlistError("netlist ends early")
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            raise NetlistError(f"expected {value or kind}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def parse(self):
        self.take("module")
        name = self.take(kind="name")
        self.take("(")
        header = []
        while self.peek()[1] != ")":
            header.append(self.take(kind="name"))
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")

        module = {"name": name, "header": header, "vectors": {}, "direction": {},
                  "assigns": [], "instances": []}
        while True:
            word = self.take(kind="name")
            if word == "endmodule":
                break
            if word in ("input", "output", "inout", "wire"):
                self.declaration(module, word)
            elif word == "assign":
                left = self.expression(module)
                self.take("=")
                right = self.expression(module)
                self.take(";")
                if len(left) != len(right):
                    raise NetlistError(f"assign of {len(right)} bits to {len(left)}")
                module["assigns"].extend(zip(left, right))
            elif word in ("module", "reg", "always", "initial", "parameter", "supply0", "supply1"):
                raise NetlistError(f"'{word}' has no place in a mapped netlist")
            else:
                self.instance(module, word)
        return module

    def declaration(self, module, word):
        bounds = None
        if self.peek()[1] == "[":
            self.take("[")
            msb = int(self.take(kind="number"))
            self.take(":")
            lsb = int(self.take(kind="number"))
            self.take("]")
            bounds = (msb, lsb)
        while True:
            name = self.take(kind="name")
            if bounds:
                module["vectors"][name] = bounds
            if word != "wire":
                module["direction"][name] = word
            if self.peek()[1] == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def expression(self, module):
        kind, value = self.peek()
        if value == "{":
            self.take("{")
            bits = []
            while True:
                bits.extend(self.expression(module))
                if self.peek()[1] == ",":
                    self.take(",")
                    continue
                self.take("}")
                return bits
        if kind == "const":
            self.take()
            return constant_bits(value)
        name = self.take(kind="name")
        if self.peek()[1] != "[":
            return bits_of(module, name)
        self.take("[")
        msb = int(self.take(kind="number"))
        lsb = msb
        if self.peek()[1] == ":":
            self.take(":")
            lsb = int(self.take(kind="number"))
        self.take("]")
        return bits_of(module, name, (msb, lsb))

    def instance(self, module, cell):
        if self.peek()[1] == "#":
            raise NetlistError(f"instance of {cell} has parameters")
        name = self.take(kind="name")
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.take(kind="name")
            self.take("(")
            bits = [] if self.peek()[1] == ")" else self.expression(module)
            self.take(")")
            if pin in pins:
                raise NetlistError(f"{name}: pin {pin} given twice")
            pins[pin] = bits
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module["instances"].append({"cell": cell, "name": name, "pins": pins})


# NETS

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, a, b):
        root_a, root_b = self.find(a), self.find(b)
        if root_a == root_b:
            return
        if is_constant(root_a) and is_constant(root_b):
            raise NetlistError("1'b0 and 1'b1 are shorted by an assign")
        # a constant stays the representative, so that its class ties to a supply
        if is_constant(root_b) or (not is_constant(root_a) and rank(root_b) < rank(root_a)):
            root_a, root_b = root_b, root_a
        self.parent[root_b] = root_a


def is_constant(bit):
    return bit.startswith("1'b")


def rank(bit):
    return (bit.startswith("_"), bit)


def spice_name(prefix, text, taken):
    base = prefix + re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    name = base
    suffix = 1
    while name.lower() in taken:
        name = f"{base}_{suffix}"
        suffix += 1
    taken.add(name.lower())
    return name


def convert(netlist, cells_path, liberty_path):
    module = Parser(tokenize(Path(netlist).read_text())).parse()
    cells = read_cells(cells_path)
    directions = read_directions(liberty_path)

    if module["name"] != TOP:
        raise NetlistError(f"module is {module['name']}, expected {TOP}")
    port_bits = {}
    for name in module["header"]:
        for bit in bits_of(module, name):
            port_bits[bit] = module["direction"].get(name)
    wanted = {bit: "input" for bit in INPUTS} | {bit: "output" for bit in OUTPUTS}
    if port_bits != wanted:
        missing = sorted(set(wanted) - set(port_bits))
        extra = sorted(set(port_bits) - set(wanted))
        raise NetlistError(f"ports differ from the sequencer's: missing {missing}, extra {extra}")

    nets = Nets()
    for left, right in module["assigns"]:
        nets.join(left, right)

    # PINS
    drivers = {}
    loads = {}
    for bit in INPUTS:
        drivers.setdefault(nets.find(bit), []).append(f"input {bit}")
    for bit in OUTPUTS:
        loads.setdefault(nets.find(bit), []).append(f"output {bit}")

    for instance in module["instances"]:
        cell, name = instance["cell"], instance["name"]
        if cell not in cells:
            raise NetlistError(f"{name}: cell {cell} is not in {cells_path}")
        if cell not in directions:
            raise NetlistError(f"{name}: cell {cell} is not in {liberty_path}")
        signal_pins = [p for p in cells[cell]["pins"] if p.upper() not in SUPPLIES]
        for pin in instance["pins"]:
            if pin not in signal_pins:
                raise NetlistError(f"{name}: {cell} has no pin {pin}")
        for pin in signal_pins:
            bits = instance["pins"].get(pin)
            direction = directions[cell].get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"{name}: Liberty gives pin {pin} of {cell} no direction")
            if bits is None or not bits:
                if direction == "output":
                    continue
                raise NetlistError(f"{name}: pin {pin} of {cell} is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"{name}: pin {pin} of {cell} takes {len(bits)} bits")
            root = nets.find(bits[0])
            table = drivers if direction == "output" else loads
            table.setdefault(root, []).append(f"{name}.{pin}")

    for root, pins in loads.items():
        if is_constant(root):
            continue
        driving = drivers.get(root, [])
        if not driving:
            raise NetlistError(f"net {root} has no driver and feeds {', '.join(pins)}")
    for root, pins in drivers.items():
        if len(pins) > 1:
            raise NetlistError(f"net {root} has several drivers: {', '.join(pins)}")
        if is_constant(root):
            raise NetlistError(f"{pins[0]} drives constant {root}")

    # NODES
    taken = {p.lower() for p in SUBCKT_PORTS}
    nodes = {"1'b0": "vss", "1'b1": "vdd"}

    def node(bit):
        root = nets.find(bit)
        if root not in nodes:
            nodes[root] = spice_name("n_", root, taken)
        return nodes[root]

    # CARDS
    logic = []
    instance_names = set()
    constants = 0
    unconnected = 0
    for instance in module["instances"]:
        cell, name = instance["cell"], instance["name"]
        terminals = []
        for pin in cells[cell]["pins"]:
            if pin.upper() in SUPPLIES:
                terminals.append(SUPPLIES[pin.upper()])
                continue
            bits = instance["pins"].get(pin)
            if not bits:
                terminals.append(spice_name("nc_", f"{name}_{pin}", taken))
                unconnected += 1
                continue
            if is_constant(nets.find(bits[0])):
                constants += 1
            terminals.append(node(bits[0]))
        card = spice_name("x", name, instance_names)
        logic.append(f"{card} {' '.join(terminals)} {cell}")

    inputs = [f"xin_{bit} {node(bit)} {bit} vdd vss {INPUT_CELL}" for bit in INPUTS]
    outputs = []
    for bit in OUTPUTS:
        group = bit.split("[")[0]
        port = spice_port(bit)
        outputs.append(f"xout_{port} {port} {node(bit)} vdd vss {OUTPUT_CELLS[group]}")
        if is_constant(nets.find(bit)):
            constants += 1

    used = [i["cell"] for i in module["instances"]] + [INPUT_CELL] * len(INPUTS)
    used += [OUTPUT_CELLS[bit.split("[")[0]] for bit in OUTPUTS]
    for cell in set(used):
        if cell not in cells:
            raise NetlistError(f"cell {cell} is not in {cells_path}")
    transistors = sum(transistor_count(cells, cell) for cell in used)
    logic_transistors = sum(transistor_count(cells, i["cell"]) for i in module["instances"])
    ties = sum(1 for i in module["instances"]
               if any(p in TIE_PINS for p in cells[i["cell"]]["pins"]))

    text = [f"* Generated by synth/netlist_to_spice.py from {netlist}. Do not edit.",
            "", f".subckt {TOP} vdd vss {' '.join(INPUTS)} ren sae",
            "+ " + " ".join(f"wl{k}" for k in range(ROWS)),
            "+ " + " ".join(f"q{k}" for k in range(ROWS)),
            "+ done", "", "* INPUT CELLS", *inputs, "", "* LOGIC", *logic, "",
            "* OUTPUT BUFFERS", *outputs, "", f".ends {TOP}", ""]
    summary = {
        "logic_cells": len(module["instances"]),
        "buffer_cells": len(INPUTS) + len(OUTPUTS),
        "cells": len(used),
        "tie_cells": ties,
        "constant_pins": constants,
        "open_outputs": unconnected,
        "logic_transistors": logic_transistors,
        "transistors": transistors,
        "kit_cells": sorted(set(used)),
    }
    return "\n".join(text), summary


def main():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    parser = argparse.ArgumentParser(description="Write the mapped sequencer as a SPICE subcircuit on the kit's cells.")
    parser.add_argument("netlist", help="mapped Verilog from Yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", default=str(kit / "spice" / "sg13g2_stdcell.spice"))
    parser.add_argument("--liberty", default=str(kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"))
    args = parser.parse_args()

    for path in (args.netlist, args.cells, args.liberty):
        if not Path(path).is_file():
            sys.exit(f"netlist_to_spice: cannot read {path}")
    try:
        text, summary = convert(args.netlist, args.cells, args.liberty)
    except NetlistError as error:
        sys.exit(f"netlist_to_spice: {error}")

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    for key, value in summary.items():
        if key == "kit_cells":
            print(f"kit cells: {' '.join(value)}")
        else:
            print(f"{key} = {value}")


if __name__ == "__main__":
    main()
