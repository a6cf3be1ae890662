import argparse
import re
import sys
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import numpy as np

from otter_fuse.measure import MeasureError, print_figure, read_wrdata

MOSFETS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
TERMINALS = ("d", "g", "s", "b")
KINDS = ("lv", "hv")
# A bench node named vss counts as 0 V and needs no save. Pass ground=("0",) for a bench that
# drives vss through a source or a resistance.
GROUND = ("0", "vss")
KIT_PASSIVES = frozenset({"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "ntap1", "ptap1"})
PLAIN_ELEMENTS = frozenset("abcdefghiklopqrstuvwy")    # element letters that are never a MOSFET


# NETLIST TEXT

@dataclass(frozen=True)
class Line:
    text: str
    where: str     # file:line of its first physical line


def _strip_comment(text):
    text = text.split(";", 1)[0]
    return re.split(r"\s\$(?:\s|$)", text, maxsplit=1)[0]


def logical_lines(text, source="<text>"):
    """Lines with their '+' continuations joined and comments dropped, in lower case as ngspice reads them."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body = _strip_comment(stripped).strip().lower()
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"{source}:{number}: continuation with no line before it")
            last = lines[-1]
            lines[-1] = Line(f"{last.text} {body[1:].strip()}".strip(), last.where)
        elif body:
            lines.append(Line(body, f"{source}:{number}"))
    return lines


def _tokens(text):
    """Whitespace-separated fields, keeping brace groups whole and 'w = 1u' as one field."""
    fields, current, depth = [], "", 0
    for character in re.sub(r"\s*=\s*", "=", text):
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise MeasureError(f"unbalanced braces in {text!r}")
    if current:
        fields.append(current)
    return [name for name in fields if name != "params:"]


# CELLS

@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: tuple
    where: str
    instances: list = field(default_factory=list)


def _instance(line):
    fields = _tokens(line.text)
    names = [name for name in fields if "=" not in name]
    if len(names) < 2:
        raise MeasureError(f"{line.where}: instance without a subckt name: {line.text!r}")
    if fields[:len(names)] != names:
        raise MeasureError(f"{line.where}: parameter before the subckt name: {line.text!r}")
    return Instance(names[0], tuple(names[1:-1]), names[-1], line.where)


def _header(line):
    fields = _tokens(line.text)
    if len(fields) < 2:
        raise MeasureError(f"{line.where}: .subckt without a name")
    ports = tuple(name for name in fields[2:] if "=" not in name)
    if fields[2:2 + len(ports)] != list(ports):
        raise MeasureError(f"{line.where}: parameter before a port: {line.text!r}")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise MeasureError(f"{line.where}: .subckt {fields[1]} repeats ports {repeated}")
    return Subckt(fields[1], ports, line.where)


def parse_cells(text, source="<text>"):
    """Every .subckt in a netlist text, by name."""
    cells = {}
    current = None
    for line in logical_lines(text, source):
        word = line.text.split()[0]
        if word == ".subckt":
            if current is not None:
                raise MeasureError(f"{line.where}: .subckt inside .subckt {current.name}")
            current = _header(line)
            if current.name in cells:
                raise MeasureError(f"{line.where}: .subckt {current.name} defined twice")
        elif word == ".ends":
            if current is None:
                raise MeasureError(f"{line.where}: .ends outside any .subckt")
            closing = line.text.split()[1:]
            if closing and closing[0] != current.name:
                raise MeasureError(f"{line.where}: .ends {closing[0]} closes .subckt {current.name}")
            cells[current.name] = current
            current = None
        elif word in (".param", ".model", ".func") or (word in (".end", ".include") and current is None):
            # the callers name every file that an .include brings in
            continue
        elif word.startswith("."):
            raise MeasureError(f"{line.where}: {word} is not read here: {line.text!r}")
        elif current is None:
            raise MeasureError(f"{line.where}: element outside any .subckt: {line.text!r}")
        elif word[0] == "x":
            current.instances.append(_instance(line))
        elif word[0] not in PLAIN_ELEMENTS:
            raise MeasureError(f"{line.where}: {word} is a device that is not a kit MOSFET instance")
    if current is not None:
        raise MeasureError(f"{current.where}: .subckt {current.name} has no .ends")
    return cells


def read_cells(paths):
    """Every .subckt in the files, by name; a name defined in two files is an error."""
    cells = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        for name, subckt in parse_cells(path.read_text(), str(path)).items():
            if name in cells:
                raise MeasureError(f"{subckt.where}: .subckt {name} also defined at {cells[name].where}")
            cells[name] = subckt
    if not cells:
        raise MeasureError(f"no .subckt in {', '.join(map(str, paths)) or 'no files'}")
    return cells


# FLATTENING

@dataclass(frozen=True)
class Device:
    name: str               # instance path, as xip.xcolumn.xbits.xmb0
    model: str              # kit subckt, as sg13_hv_nmos
    nodes: tuple            # d, g, s, b as ngspice names them, "0" for ground
    holders: tuple = ()     # subckts from the top down that hold the device

    @property
    def kind(self):
        return MOSFETS[self.model]


@dataclass(frozen=True)
class Opaque:
    name: str               # instance path
    cell: str               # the subckt skipped on the caller's word
    holders: tuple = ()


@dataclass
class Flat:
    devices: list
    opaque: list

    def select(self, under=(), holders=()):
        """Devices under any of the instance paths or inside any of the subckts; all when neither is given."""
        under = [path.lower() for path in under]
        holders = [name.lower() for name in holders]
        if not under and not holders:
            return Flat(list(self.devices), list(self.opaque))

        def inside(name, path):
            return name == path or name.startswith(path + ".")

        devices = [device for device in self.devices
                   if any(inside(device.name, path) for path in under)
                   or any(name in device.holders for name in holders)]
        opaque = [block for block in self.opaque
                  if any(inside(block.name, path) for path in under)
                  or any(name in block.holders + (block.cell,) for name in holders)]
        for path in under:
            if not any(inside(device.name, path) for device in devices):
                hidden = [block.name for block in self.opaque if inside(path, block.name)]
                reason = f", because {hidden[0]} is opaque" if hidden else ""
                raise MeasureError(f"no MOSFET under {path}{reason}")
        for name in holders:
            if not any(name in device.holders for device in devices):
                raise MeasureError(f"no MOSFET inside a {name}")
        return Flat(devices, opaque)


def flatten(cells, top, instance, nodes, opaque=(), ground=GROUND):
    """Every kit MOSFET under the bench's instance of top, whose ports sit on the bench's nodes."""
    top, instance = top.lower(), instance.lower()
    opaque = {name.lower() for name in opaque}
    ground = {name.lower() for name in ground} | {"0"}
    kit = sorted(opaque & set(MOSFETS))
    if kit:
        raise MeasureError(f"kit MOSFETs {kit} cannot be opaque")
    if top not in cells:
        raise MeasureError(f"subckt {top} is not defined in the cells given")
    nodes = [node.lower() for node in nodes]
    if len(nodes) != len(cells[top].ports):
        raise MeasureError(f"{instance}: {len(nodes)} nodes on the {len(cells[top].ports)} ports of {top}")

    flat = Flat([], [])
    bench = {port: "0" if node in ground else node for port, node in zip(cells[top].ports, nodes)}
    _walk(cells, cells[top], instance, bench, (top,), opaque, flat)
    return flat


def _walk(cells, subckt, path, mapping, holders, opaque, flat):
    def node(name):
        return "0" if name == "0" else mapping.get(name, f"{path}.{name}")

    for instance in subckt.instances:
        name = f"{path}.{instance.name}"
        connections = tuple(node(net) for net in instance.nodes)
        if instance.cell in MOSFETS:
            if len(connections) != len(TERMINALS):
                raise MeasureError(f"{instance.where}: {name} has {len(connections)} nodes, a MOSFET has 4")
            flat.devices.append(Device(name, instance.cell, connections, holders))
        elif instance.cell in opaque:
            flat.opaque.append(Opaque(name, instance.cell, holders))
        elif instance.cell in KIT_PASSIVES:
            continue
        elif instance.cell in cells:
            child = cells[instance.cell]
            if instance.cell in holders:
                raise MeasureError(f"{instance.where}: {name} instantiates {instance.cell} inside itself")
            if len(connections) != len(child.ports):
                raise MeasureError(f"{instance.where}: {name} has {len(connections)} nodes on the "
                                   f"{len(child.ports)} ports of {instance.cell}")
            _walk(cells, child, name, dict(zip(child.ports, connections)), holders + (instance.cell,),
                  opaque, flat)
        else:
            raise MeasureError(f"{instance.where}: {name} instantiates {instance.cell}, which is not defined in "
                               f"the cells given; list it as opaque to skip it")


# SAVED VECTORS

def saves(devices):
    """The v(node) vectors a deck must save for the devices, ground left out, in order of appearance."""
    nodes = dict.fromkeys(node for device in devices for node in device.nodes if node != "0")
    return [f"v({node})" for node in nodes]


def save_lines(devices, width=100):
    """A save command for the devices, wrapped with '+' continuations."""
    lines, current = [], "save"
    for vector in saves(devices):
        if len(current) + 1 + len(vector) > width and current not in ("save", "+"):
            lines.append(current)
            current = "+"
        current += " " + vector
    lines.append(current)
    return "\n".join(lines)


def saved_nodes(text, command="save"):
    """Nodes whose voltage the deck's save (or .save) lines keep, or its wrdata lines write.

    'all' in a save line stands for every node and comes back as the single name 'all'.
    """
    if command not in ("save", "wrdata"):
        raise MeasureError(f"command must be 'save' or 'wrdata', got {command!r}")
    words = ("save", ".save") if command == "save" else ("wrdata",)
    found, nodes = False, set()
    for line in logical_lines(text):
        fields = line.text.split(None, 1)
        if fields[0] not in words:
            continue
        found = True
        rest = fields[1] if len(fields) > 1 else ""
        if command == "wrdata":
            rest = (rest.split(None, 1) + [""])[1]    # past the file name
        nodes.update(re.findall(r"\bv\(\s*([^\s(),]+)\s*\)", rest))
        if command == "save":
            bare = re.sub(r"[\w@#.\[\]]*\([^)]*\)", " ", rest).split()
            nodes.update(bare)
    if not found:
        raise MeasureError(f"no {command} line in the deck")
    return nodes


def missing_saves(text, devices, command="save"):
    """Device nodes that the deck's save (or wrdata) lines leave out, in order of appearance."""
    kept = saved_nodes(text, command)
    if command == "save" and "all" in kept:
        return []
    return [vector[2:-1] for vector in saves(devices) if vector[2:-1] not in kept]


def instance_nodes(text, instance):
    """The nodes and subckt of a bench deck's instance line."""
    instance = instance.lower()
    lines = [line for line in logical_lines(text) if line.text.split()[0] == instance]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} lines for instance {instance} in the deck, not one")
    found = _instance(lines[0])
    return found.nodes, found.cell


# OVERSTRESS

@dataclass(frozen=True)
class Stress:
    kind: str
    volts: float
    device: str
    terminals: tuple    # the pair, as ("d", "s")
    nodes: tuple        # their nodes
    time: float         # s


def _record(record):
    if not isinstance(record, dict):
        record = read_wrdata(record)
    columns = {str(name).lower(): value for name, value in record.items()}
    if "time" not in columns:
        raise MeasureError(f"record has no time column among {sorted(columns)}")
    time = np.asarray(columns["time"], dtype=float)
    if time.ndim != 1 or time.size == 0:
        raise MeasureError(f"time column has shape {time.shape}")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time column holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, columns


def worst(devices, record):
    """Largest |V(a) - V(b)| over every terminal pair, device and time point, for each kind present.

    record is a read_wrdata table or the path of one.
    """
    devices = list(devices)
    if not devices:
        raise MeasureError("no devices to measure")
    time, columns = _record(record)

    missing = [vector for vector in saves(devices) if vector not in columns]
    if missing:
        raise MeasureError(f"record lacks {len(missing)} device nodes: {', '.join(missing)}")
    traces = {"0": np.zeros_like(time)}
    for vector in saves(devices):
        trace = np.asarray(columns[vector], dtype=float)
        if trace.shape != time.shape:
            raise MeasureError(f"{vector} has shape {trace.shape} against time's {time.shape}")
        if not np.all(np.isfinite(trace)):
            raise MeasureError(f"{vector} holds NaN or inf")
        traces[vector[2:-1]] = trace

    results = {}
    for device in devices:
        for a, b in combinations(range(len(TERMINALS)), 2):
            across = np.abs(traces[device.nodes[a]] - traces[device.nodes[b]])
            sample = int(np.argmax(across))
            volts = float(across[sample])
            best = results.get(device.kind)
            if best is None or volts > best.volts:
                results[device.kind] = Stress(device.kind, volts, device.name, (TERMINALS[a], TERMINALS[b]),
                                              (device.nodes[a], device.nodes[b]), float(time[sample]))
    return results


# FIGURES

def print_overstress(stresses, kinds=KINDS, prefix="overstress"):
    """One line on where each kind's worst lies, then its figure, as overstress_lv_v."""
    for kind in kinds:
        if kind not in stresses:
            raise MeasureError(f"no {kind} device measured, so no {prefix}_{kind}_v")
        stress = stresses[kind]
        pair = "-".join(stress.terminals)
        print(f"{prefix} {kind}: {stress.volts:.4f} V on {pair} of {stress.device} "
              f"({stress.nodes[0]} to {stress.nodes[1]}) at {stress.time * 1e9:.3f} ns")
        print_figure(f"{prefix}_{kind}_v", stress.volts)


def post(record, cells, top, instance, nodes, under=(), holders=(), opaque=(), kinds=KINDS, ground=GROUND):
    """Overstress figures of a bench: the devices under instance, limited to the blocks that can see vprog."""
    flat = flatten(read_cells(cells), top, instance, nodes, opaque, ground).select(under, holders)
    for block in flat.opaque:
        print(f"overstress: {block.name} ({block.cell}) is opaque, so its devices are not measured")
    stresses = worst(flat.devices, record)
    print_overstress(stresses, kinds)
    return stresses


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m otter_fuse.overstress",
        description="Print the save line a deck needs for the overstress figures of an instance, "
                    "or check a deck's save and wrdata lines against it.")
    parser.add_argument("cells", nargs="+", type=Path, help="SPICE files that define the subckts")
    parser.add_argument("--instance", required=True, help="the bench's instance, as xip")
    parser.add_argument("--top", help="subckt of the instance (by default the deck's)")
    parser.add_argument("--nodes", help="bench nodes on the instance's ports, in order (by default the deck's)")
    parser.add_argument("--deck", type=Path, help="bench deck holding the instance line")
    parser.add_argument("--under", action="append", default=[], metavar="PATH",
                        help="instance path whose devices can see vprog (repeatable)")
    parser.add_argument("--holder", action="append", default=[], metavar="SUBCKT",
                        help="subckt whose devices can see vprog (repeatable)")
    parser.add_argument("--opaque", action="append", default=[], metavar="SUBCKT",
                        help="undefined subckt to skip (repeatable)")
    parser.add_argument("--ground", action="append", metavar="NODE",
                        help=f"bench node at 0 V (repeatable; {' and '.join(GROUND)} when not given)")
    parser.add_argument("--check", action="store_true", help="list device nodes the deck does not save or write")
    arguments = parser.parse_args(argv)

    try:
        text = None
        if arguments.deck is not None:
            if not arguments.deck.is_file():
                raise MeasureError(f"{arguments.deck}: no such file")
            text = arguments.deck.read_text()
        deck_nodes, deck_top = instance_nodes(text, arguments.instance) if text is not None else (None, None)
        nodes = arguments.nodes.split() if arguments.nodes is not None else deck_nodes
        top = arguments.top if arguments.top is not None else deck_top
        if nodes is None or top is None:
            raise MeasureError("--top and --nodes are needed without --deck")

        flat = flatten(read_cells(arguments.cells), top, arguments.instance, nodes, arguments.opaque,
                       arguments.ground or GROUND).select(arguments.under, arguments.holder)
        for block in flat.opaque:
            print(f"* {block.name} ({block.cell}) is opaque and not measured")
        counts = {kind: sum(device.kind == kind for device in flat.devices) for kind in KINDS}
        print(f"* {counts['lv']} lv and {counts['hv']} hv devices")
        if not arguments.check:
            print(save_lines(flat.devices))
            return 0

        if text is None:
            raise MeasureError("--check needs --deck")
        short = False
        for command in ("save", "wrdata"):
            missing = missing_saves(text, flat.devices, command)
            if missing:
                short = True
                print(f"missing from {command}: {' '.join(missing)}")
        return 1 if short else 0
    except MeasureError as error:
        print(f"overstress: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
