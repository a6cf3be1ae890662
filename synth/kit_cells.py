#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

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


# TRANSISTOR CHECK
# The sequencer's view with every kit cell as transistors, from the release of rst_n through
# the first rows of a read, or through the start of a program sequence. Each output must
# cross half supply on exactly its expected edges, within MAX_DELAY_NS after each, and stay
# within 15% of its rail everywhere else.
ROWS = 16
PATTERN = 0xA5C3
PERIOD_NS = 20.0
RELEASE_NS = 105.0          # rst_n rises here, in the low phase before cycle 0
CYCLE0_NS = 110.0           # first rising edge after the release
SENSE_DELAY_NS = 3.0        # sae rise to dout, as the sense latch
MAX_DELAY_NS = 2.5          # clock edge to an output's 50% point, well inside a phase
PROG_CYCLES = 250
VWL_CYCLES = 8
INPUTS = ["clk", "rst_n", "prog", "addr0", "addr1", "addr2", "addr3", "dout"]
SIGNALS = ["ren", "sae", "vsel", "pulse", "done"] + [f"wl{k}" for k in range(ROWS)] + [f"q{k}" for k in range(ROWS)]


def edge(cycle):
    return CYCLE0_NS + cycle * PERIOD_NS


def read_start(program, prog_cycles):
    """Cycle at which ren rises, after the program sequence when there is one."""
    if program is None:
        return 2
    return 5 + 2 * VWL_CYCLES + prog_cycles


def subckt_ports(path, name):
    """Ports of a .subckt, lowercased, with continuation lines joined."""
    cards = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    for card in cards:
        words = card.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word.lower() for word in words[2:]]
    raise CellError(f"no .subckt {name} in {path}")


def output_order(view):
    """Outputs of the view's otter_fuse_seq, in port order."""
    ports = subckt_ports(view, "otter_fuse_seq")
    if ports[:2] != ["vdd", "vss"] or ports[2:2 + len(INPUTS)] != INPUTS or sorted(ports[2 + len(INPUTS):]) != sorted(SIGNALS):
        raise CellError(f"{view}: otter_fuse_seq has the ports {' '.join(ports)}")
    return ports[2 + len(INPUTS):]


def dout_source(pattern, start):
    points = [(0.0, 0)]
    for row in range(ROWS):
        time = edge(start + 1 + row) + PERIOD_NS / 2 + SENSE_DELAY_NS
        points += [(time, points[-1][1]), (time + 0.1, (pattern >> row) & 1)]
    return " ".join(f"{t:.3f}n {{vdd*{level}}}" for t, level in points)


def deck(view, kit, vdd, stop_ns, pattern, results, program=None, prog_cycles=PROG_CYCLES, control="",
         clock=None):
    """A deck of the view with its inputs through 1 kohm; control goes ahead of the tran.

    The clock is a 100 ps pulse through 1 kohm, for a view of kit cells; a co-simulated view takes
    clk as a digital node, and clock names the file that drives it (benches/clock.spice), whose
    edges cross where the pulse's do."""
    osdi = Path(kit) / "libs.tech" / "ngspice" / "osdi"
    address = 0 if program is None else program
    levels = {"prog": int(program is not None)} | {f"addr{bit}": (address >> bit) & 1 for bit in range(4)}
    statics = "\n".join(f"v{name} {name}_source 0 {{vdd*{level}}}\nr{name} {name}_source {name} 1k"
                         for name, level in levels.items())
    vectors = " ".join(f"v({name})" for name in SIGNALS)
    if clock is None:
        clock_lines = f"vclk clk_source 0 pulse(0 {{vdd}} 10n 100p 100p 9.9n {PERIOD_NS}n)\nrclk clk_source clk 1k"
    else:
        clock_lines = f".include {clock}"
    return f"""sequencer check at {vdd} V
.param vdd={vdd}
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {view}
.option method=gear reltol=1e-4
.temp 27

vsupply vdd 0 {{vdd}}
{clock_lines}
vrst rst_source 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {{vdd}})
rrst rst_source rst_n 1k
{statics}
vdout dout_source 0 pwl({dout_source(pattern, read_start(program, prog_cycles))})
rdout dout_source dout 1k
xsequencer vdd 0 {" ".join(INPUTS)} {" ".join(output_order(view))} otter_fuse_seq

.control
pre_osdi {osdi}/psp103.osdi
pre_osdi {osdi}/psp103_nqs.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}save {vectors}
tran 0.5n {stop_ns}n
wrdata {results} {vectors}
rusage time
.endc
.end
"""


def expected_edges(pattern, program=None, prog_cycles=PROG_CYCLES):
    """(time in ns, +1 or -1) of every edge of every output."""
    expected = {name: [] for name in SIGNALS}
    if program is not None:
        expected["vsel"] = [(edge(2), 1), (edge(5 + VWL_CYCLES + prog_cycles), -1)]
        expected[f"wl{program}"] = [(edge(2 + VWL_CYCLES), 1), (edge(4 + VWL_CYCLES + prog_cycles), -1)]
        expected["pulse"] = [(edge(3 + VWL_CYCLES), 1), (edge(3 + VWL_CYCLES + prog_cycles), -1)]
    start = read_start(program, prog_cycles)
    expected["ren"] = [(edge(start), 1), (edge(start + 17), -1)]
    expected["done"] = [(edge(start + 17), 1)]
    for row in range(ROWS):
        expected[f"wl{row}"] += [(edge(start + 1 + row), 1), (edge(start + 2 + row), -1)]
        expected["sae"] += [(edge(start + 1 + row) + PERIOD_NS / 2, 1), (edge(start + 2 + row), -1)]
        if (pattern >> row) & 1:
            expected[f"q{row}"] = [(edge(start + 17), 1)]
    return expected


def crossings(time, values, level):
    above = values > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in steps:
        t = time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
        found.append((t * 1e9, 1 if above[i + 1] else -1))
    return found


def read_results(path):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise CellError(f"{path}: empty")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise CellError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or data.shape[0] < 100:
        raise CellError(f"{path}: expected a table with {len(names)} columns and at least 100 rows")
    results = {name: data[:, i] for i, name in enumerate(names)}
    missing = [name for name in ["time"] + [f"v({signal})" for signal in SIGNALS] if name not in results]
    if missing:
        raise CellError(f"{path}: no column {', '.join(missing)}")
    return results


def check_waveforms(results, vdd, pattern, stop_ns, program=None, prog_cycles=PROG_CYCLES):
    """What is wrong with each output, as a list of lines; empty when every output passes."""
    expected = expected_edges(pattern, program, prog_cycles)
    time_ns = results["time"] * 1e9
    problems = []
    for name in SIGNALS:
        values = results[f"v({name})"]
        wanted = [(t, d) for t, d in expected[name] if t < stop_ns - MAX_DELAY_NS]

        # edges at half supply
        found = crossings(results["time"], values, vdd / 2)
        if len(found) != len(wanted):
            problems.append(f"{name}: {len(found)} edges at {[round(t, 2) for t, _ in found]}, "
                            f"expected {len(wanted)} at {[t for t, _ in wanted]}")
            continue
        for (t_found, d_found), (t_wanted, d_wanted) in zip(found, wanted):
            if d_found != d_wanted or not t_wanted <= t_found <= t_wanted + MAX_DELAY_NS:
                problems.append(f"{name}: edge {d_found:+d} at {t_found:.2f} ns, "
                                f"expected {d_wanted:+d} within {MAX_DELAY_NS} ns of {t_wanted} ns")

        # levels between edges, which also catches glitches that stop short of half supply
        level = np.zeros_like(values)
        settled = time_ns > 1.0
        for t, direction in wanted:
            level[time_ns >= t] = 1.0 if direction > 0 else 0.0
            settled &= ~((time_ns > t - 0.1) & (time_ns < t + MAX_DELAY_NS))
        error = np.abs(values - level * vdd)[settled]
        if error.size == 0:
            problems.append(f"{name}: no settled samples")
        elif error.max() > 0.15 * vdd:
            worst = np.argmax(np.where(settled, np.abs(values - level * vdd), 0))
            problems.append(f"{name}: {values[worst]:.3f} V at {time_ns[worst]:.2f} ns, "
                            f"expected {level[worst] * vdd:.2f} V")
    return problems


def simulate(text, folder, environment=None, timeout=3600):
    """Run a deck in folder with ngspice and return its results and the analysis time."""
    if shutil.which("ngspice") is None:
        raise CellError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waves.txt").unlink(missing_ok=True)
    (folder / "check.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "check.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error", log, re.MULTILINE | re.IGNORECASE):
        raise CellError(f"ngspice failed in {folder} with exit code {result.returncode}:\n{log[-3000:]}")
    cpu = re.search(r"Total analysis time \(seconds\) = ([\d.]+)", result.stdout)
    if not (folder / "waves.txt").is_file():
        raise CellError(f"ngspice wrote no results in {folder}")
    return read_results(folder / "waves.txt"), float(cpu.group(1)) if cpu else None


def transistor_check(view, folder, program=None, vdd=1.2):
    """Problems of one run of a view through the first rows of a read or the start of a program."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if not os.environ.get("PDK_ROOT") or not kit.is_dir():
        raise CellError(f"no kit at {kit}; PDK_ROOT must name the folder that holds ihp-sg13g2")
    if program is None:
        stop_ns = edge(8) + PERIOD_NS / 4
    else:
        stop_ns = edge(4 + VWL_CYCLES) + PERIOD_NS / 4
    folder = Path(folder)
    text = deck(Path(view).resolve(), kit, vdd, stop_ns, PATTERN, folder.resolve() / "waves.txt", program)
    results, cpu = simulate(text, folder)
    shown = "not printed" if cpu is None else f"{cpu:.0f} s"
    mode = "read" if program is None else f"program of row {program}"
    print(f"{Path(view).name}, {mode} at {vdd} V to {stop_ns:.0f} ns: analysis time {shown}")
    return check_waveforms(results, vdd, PATTERN, stop_ns, program)


def main():
    parser = argparse.ArgumentParser(description="Port order of the kit's cells for Yosys, a check of the design before its SPICE is written, "
                                     "and a run of the written view on the kit's transistors.")
    commands = parser.add_subparsers(dest="command", required=True)
    modules = commands.add_parser("modules", help="write the cells as Verilog modules in SPICE port order")
    modules.add_argument("--spice", required=True, help="the kit's sg13g2_stdcell SPICE file")
    modules.add_argument("--liberty", required=True, help="a Liberty file of the same cells")
    modules.add_argument("output")
    check = commands.add_parser("check", help="check a design that Yosys wrote as JSON")
    check.add_argument("design")
    check.add_argument("--config", required=True, help="signoff configuration that lists the kit cells")
    simulate_view = commands.add_parser("simulate", help="run the sequencer's view on the kit's transistors and check its outputs")
    simulate_view.add_argument("view")
    simulate_view.add_argument("--folder", required=True, help="run folder, emptied of earlier results")
    simulate_view.add_argument("--program", type=int, choices=range(ROWS), metavar="ROW",
                               help="start a program sequence of this row instead of a read")
    args = parser.parse_args()

    try:
        if args.command == "modules":
            Path(args.output).write_text(verilog_modules(port_map(args.spice, args.liberty)))
        elif args.command == "check":
            used = check_design(args.design, args.config)
            print("kit cells: " + ", ".join(f"{count} {cell}" for cell, count in sorted(used.items())))
        else:
            problems = transistor_check(args.view, args.folder, args.program)
            for problem in problems:
                print(problem)
            print(f"problems = {len(problems)}")
            if problems:
                sys.exit(1)
    except (CellError, OSError, KeyError, json.JSONDecodeError, tomllib.TOMLDecodeError,
            subprocess.TimeoutExpired) as error:
        sys.exit(f"kit_cells: {error}")


if __name__ == "__main__":
    main()
