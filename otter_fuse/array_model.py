import ast
import operator
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from otter_fuse import array_access, measure, model
from otter_fuse import clock as bench_clock
from otter_fuse.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
CONFIG = "signoff/otter_fuse_array.toml"
ACCESS_DECK = ROOT / "benches" / "array_access.sp"
ROWS = 16
COLUMNS = 16
SEQUENCER_MODULES = ("otter_fuse_clock_gate", "otter_fuse_strobe", "otter_fuse_program", "otter_fuse_array_seq")

BITLINE = 0.04                     # both bitlines of the drive run, V
PROGRAM_FUSE = 300.0               # fuse of the header run, ohm
GATE_UP = 0.95                     # share of its supply at which a row's gate counts as up
GATE_DOWN = 0.3                    # level below which a falling row's gate counts as off, V

# WALK
# Fuse (k, c) takes bit (k + 3c) mod 16 of WALK_WORD, so every row and every column holds eight
# fuses at each limit, and a q read with rows and columns swapped misreads. One fuse is open in
# place of its 300 ohm, and one 300 ohm fuse is programmed before the walk, opening when
# PROGRAM_SHARE of the pulse has passed.
# The strobe run's fuses as shares of the trip, as in model.STROBE_FUSES but for the first 0,
# which is lower: the drawn switches put about 150 fF each from bl to their fuse lines, so 0.4
# of the trip came 48 mV under VG at the strobe at slow, short of a sharp read (model.SHARP).
STROBE_FUSES = (1.8, 0.3, 1.3, 0.7, 1.15, 0.85, 1.0e6, 0.55)
WALK_WORD = 0xA5C3
WALK_LIMITS = (300.0, 1000.0)
OPEN_FUSE = (9, 6)
PROGRAMMED_FUSE = (5, 13)
PROGRAM_CYCLES = 250
CLOCK_PERIOD = 20e-9
PROGRAM_SHARE = 0.4
OPEN_OHMS = 1e9


# BLOCK RUNS

def needs(record, names, what):
    missing = [name for name in names if name not in record]
    if missing:
        raise ModelError(f"{what} lacks {missing}")


def select_parameters(wave, vdd, bitline=BITLINE):
    """RSEL and RPARK from the settled currents at the end of the record, and TSEL from col's rise
    to the select's current at half its settled value."""
    needs(wave, ["time", "v(col)", "i(vbls)", "i(vblp)"], "the select record")
    time = wave["time"]
    start = measure.crossing(time, wave["v(col)"], vdd / 2, "rise")
    found = {}
    for name, vector in (("RSEL", "i(vbls)"), ("RPARK", "i(vblp)")):
        current = -np.asarray(wave[vector], dtype=float)
        settled = float(current[-1])
        if not settled > 0:
            raise ModelError(f"{vector} settles at {settled:g} A, so the select does not conduct")
        found[name] = bitline / settled
        if not 0 < found[name] < 1e4:
            raise ModelError(f"{name} {found[name]:g} ohm out of range")
        if name == "RSEL":
            found["TSEL"] = measure.crossing(time, current, settled / 2, "rise", after=start) - start
    return found


def row_parameters(wave, vdd, vprog):
    """TROW and TROW_FALL of the read edges, and TROW_PROG of the rise after vsel, from wl's
    half-VDD crossings to the gate at GATE_UP of vwl (read) or vprog (program), or below GATE_DOWN."""
    needs(wave, ["time", "v(wl)", "v(g)", "v(vsel)", "v(vwl)"], "the row record")
    time = wave["time"]
    wordline = np.asarray(wave["v(wl)"], dtype=float)
    gate = np.asarray(wave["v(g)"], dtype=float)
    rises = measure._crossings(time, wordline, vdd / 2, "rise")
    falls = measure._crossings(time, wordline, vdd / 2, "fall")
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise ModelError(f"the row record has {rises.size} rises and {falls.size} falls of wl, not a read "
                         "edge pair and then a program rise")
    program = measure.crossing(time, wave["v(vsel)"], vdd / 2, "rise")
    if not falls[0] < program < rises[1]:
        raise ModelError("vsel does not rise between the read and the program edges of the row")
    supply = np.asarray(wave["v(vwl)"], dtype=float)
    return {
        "TROW": measure.crossing(time, gate - GATE_UP * supply, 0.0, "rise", after=rises[0]) - rises[0],
        "TROW_FALL": measure.crossing(time, gate, GATE_DOWN, "fall", after=falls[0]) - falls[0],
        "TROW_PROG": measure.crossing(time, gate - GATE_UP * vprog, 0.0, "rise", after=rises[1]) - rises[1],
    }


def header_parameters(values, fuse=PROGRAM_FUSE):
    """IPROG into the fuse, VHEAD from vprog to the fuse line, and RBIT below the fuse."""
    needed = ["v(bf15)", "v(xcolumn.f15)", "v(vprog)"]
    needs(values, needed, "the header run")
    line, end, supply = (float(np.atleast_1d(values[name])[-1]) for name in needed)
    current = (line - end) / fuse
    if not 1e-3 < current < 50e-3:
        raise ModelError(f"program current {current * 1e3:g} mA out of range")
    if not 0 < end < line < supply:
        raise ModelError(f"fuse line {line:g} V and fuse end {end:g} V do not lie between vss and vprog {supply:g} V")
    return {"IPROG": current, "VHEAD": supply - line, "RBIT": end / current}


def strobe_fuses(trip):
    """rfuse0 to rfuse15 of the strobe run: STROBE_FUSES of the trip, the trip, then 300 ohm."""
    fuses = [trip * share for share in STROBE_FUSES]
    fuses += [trip] + [300.0] * (ROWS - model.STROBE_ROWS - 1)
    return ".param " + " ".join(f"rfuse{row}={value:.6g}" for row, value in enumerate(fuses)) + "\n"


# ACCESS DECK

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.USub: operator.neg, ast.UAdd: operator.pos}


def _arithmetic(node):
    if isinstance(node, ast.Expression):
        return _arithmetic(node.body)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
        return _OPERATORS[type(node.op)](_arithmetic(node.left), _arithmetic(node.right))
    if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
        return _OPERATORS[type(node.op)](_arithmetic(node.operand))
    raise ModelError(f"not plain arithmetic: {ast.dump(node)}")


def spice_value(token, parameters):
    """A SPICE number, {name} or 'expression' of numbers and parameters."""
    text = token.strip()
    if (text[:1], text[-1:]) in (("'", "'"), ("{", "}")):
        text = text[1:-1]

    def name(match):
        if match.group(0) not in parameters:
            raise ModelError(f"unknown parameter {match.group(0)!r} in {token!r}")
        return repr(parameters[match.group(0)])

    def number(match):
        return repr(model.spice_number(match.group(0)))

    text = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?(?:meg|[fpnumkg])?)(?![\w.])", number, text.lower())
    text = re.sub(r"\b[a-z_]\w*\b", name, text)
    try:
        return _arithmetic(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise ModelError(f"unreadable value {token!r}") from None


def deck_lines(text):
    """Lines of a deck with continuations joined, comments and the title left out."""
    lines = []
    for line in text.splitlines()[1:]:
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def access_stimulus(text):
    """Fuses, edges and clock of the access deck.

    fuses maps (row, column) to ohms from its rfuse_ROW_COLUMN parameters. edges are (seconds,
    name, index, level) where each kit buffer's input crosses half its swing, named as the
    buffer's output (ren, sae, park, wlN, colN). clock is (first rise, period) of the benches'
    digital clock (otter_fuse.clock), which the deck must include, and stop the end of its transient."""
    lines = deck_lines(text)
    parameters = {"vdd": 1.0}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                parameters[name.lower()] = spice_value(value, parameters)
    fuses = {}
    for name, value in parameters.items():
        match = re.fullmatch(r"rfuse_(\d+)_(\d+)", name)
        if match:
            fuses[int(match.group(1)), int(match.group(2))] = value
    if not fuses:
        raise ModelError("the access deck sets no rfuse_ROW_COLUMN")

    buffered = {}
    for line in lines:
        match = re.fullmatch(r"x\w+\s+(\S+)\s+(\S+)\s+vdd\s+0\s+sg13g2_buf_\d", line, re.IGNORECASE)
        if match:
            buffered[match.group(2)] = match.group(1)

    edges, clock, stop = [], None, None
    for line in lines:
        if re.fullmatch(r"\.include\s+benches/clock\.spice", line, re.IGNORECASE):
            clock = (bench_clock.FIRST_RISE, bench_clock.PERIOD)
            continue
        source = re.fullmatch(r"v\w+\s+(\S+)\s+0\s+(pwl|pulse)\s*\((.*)\)", line, re.IGNORECASE)
        if source:
            node, kind, body = source.group(1), source.group(2).lower(), source.group(3)
            values = [spice_value(token, parameters) for token in re.findall(r"'[^']*'|\{[^}]*\}|[^\s()]+", body)]
            if kind == "pulse":
                raise ModelError(f"a pulse source, where the model reads only pwl lines and the digital clock: {line!r}")
            if node not in buffered:
                continue
            signal = re.fullmatch(r"(ren|sae|park|vsel|pulse)|(wl|col|pcol)(\d+)", buffered[node])
            if not signal:
                raise ModelError(f"buffered line {buffered[node]!r} is not an input of the model")
            name, index = (signal.group(1), 0) if signal.group(1) else (signal.group(2), int(signal.group(3)))
            if len(values) % 2 or len(values) < 4:
                raise ModelError(f"pwl of {len(values)} values: {line!r}")
            points = list(zip(values[::2], values[1::2]))
            if points[0][1] not in (0.0, 1.0):
                raise ModelError(f"{buffered[node]} starts between the rails")
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if t1 < t0:
                    raise ModelError(f"pwl of {buffered[node]} runs backwards")
                if (v0 - 0.5) * (v1 - 0.5) < 0:
                    edges.append((t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0), name, index, int(v1 > 0.5)))
        tran = re.fullmatch(r"tran\s+(\S+)\s+(\S+).*", line, re.IGNORECASE)
        if tran:
            stop = spice_value(tran.group(2), parameters)
    if clock is None or stop is None or not edges:
        raise ModelError("the access deck has no clock, no transient or no buffered edges")
    return fuses, sorted(edges), clock, stop


def access_deck(text, root=ROOT):
    """The access deck with signoff's header and cells in place of its own cell includes, and its
    other includes taken from the project."""
    lines = text.splitlines()
    deck = [lines[0], ".include header.spice", ".include cells.spice"]
    for line in lines[1:]:
        include = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if include and include.group(1).startswith("cells/"):
            continue
        if include:
            line = f".include {root / include.group(1)}"
        deck.append(line)
    return "\n".join(deck) + "\n"


# MODEL RUNS

def walk_fuses():
    """(row, column) to ohms of the walk, and the bits that q must read after the program."""
    fuses, expected = {}, {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            bit = (WALK_WORD >> ((row + 3 * column) % 16)) & 1
            fuses[row, column] = WALK_LIMITS[bit]
            expected[row, column] = bit
    fuses[OPEN_FUSE] = OPEN_OHMS
    expected[OPEN_FUSE] = 1
    fuses[PROGRAMMED_FUSE] = WALK_LIMITS[0]
    expected[PROGRAMMED_FUSE] = 1
    return fuses, expected


def fuse_file(fuses, opening=None):
    lines = [f"fuse {row} {column} {ohms:.9g}" for (row, column), ohms in sorted(fuses.items())]
    for (row, column), coulombs in sorted((opening or {}).items()):
        lines.append(f"open {row} {column} {coulombs:.9g}")
    return "\n".join(lines) + "\n"


def edge_file(edges, stop):
    lines = [f"{seconds * 1e9:.4f} {name} {index} {level}" for seconds, name, index, level in edges]
    return "\n".join(lines + [f"{stop * 1e9:.4f} end 0 0"]) + "\n"


def walk_record(text):
    """q as 256 bits (bit 16c + k is fuse (k, c)), the program lines and the fuses opened."""
    word, done, programs, opened = None, None, [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("q", "done", "program", "opened"):
            continue
        try:
            if fields[0] == "q":
                if len(fields) != 2 or not re.fullmatch(r"[0-9a-f]{64}", fields[1]):
                    raise ModelError(f"q is not 256 known bits: {line!r}")
                word = int(fields[1], 16)
            elif fields[0] == "done":
                done = float(fields[1]) * 1e-9
            elif fields[0] == "program":
                programs.append((int(fields[1]), int(fields[2]), float(fields[3])))
            else:
                opened.append((int(fields[1]), int(fields[2]), float(fields[3]) * 1e-9))
        except (IndexError, ValueError):
            raise ModelError(f"unreadable walk line {line!r}") from None
    if word is None or done is None:
        raise ModelError("the walk printed no q or no done")
    return [(word >> k) & 1 for k in range(ROWS * COLUMNS)], programs, opened


def walk_misreads(bits, expected):
    return measure.count_misreads(bits, [expected[k % 16, k // 16] for k in range(ROWS * COLUMNS)])


def dout_record(text, end=None):
    """(seconds, bit) of each dout edge the model bench printed, and the end line's time."""
    events, stop = [], None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("dout", "end"):
            continue
        try:
            if fields[0] == "end":
                stop = float(fields[1]) * 1e-9
                continue
            if fields[1] not in ("0", "1"):
                raise ModelError(f"dout unknown: {line!r}")
            events.append((float(fields[2]) * 1e-9, int(fields[1])))
        except (IndexError, ValueError):
            raise ModelError(f"unreadable model line {line!r}") from None
    if stop is None or not events:
        raise ModelError("the model bench printed no end or no dout")
    return events, stop


def model_access_waves(edges, dout, clock, stop, vdd, edge=1e-12):
    """The access record's traces for the model: each line from its edges, dout from the model,
    the clock from its pulse. Every edge takes one picosecond, the clock's ending at its time
    and the others' starting there, so each clock edge comes before the lines it launches."""
    first, period = clock
    rises = np.arange(first, stop, period)
    lines = {"v(clk)": [(0.0, 0)] + [(t - edge, 1) for t in rises] + [(t + period / 2 - edge, 0) for t in rises]}
    for seconds, name, index, level in edges:
        key = f"v({name}{index})" if name in ("wl", "col", "pcol") else f"v({name})"
        lines.setdefault(key, [(0.0, 0)]).append((seconds, level))
    lines["v(dout)"] = [(0.0, 0)] + list(dout)
    times = {0.0, stop}
    for events in lines.values():
        times |= {t for t, _ in events} | {t + edge for t, _ in events}
    time = np.array(sorted(t for t in times if 0.0 <= t <= stop))
    wave = {"time": time}
    for key, events in lines.items():
        levels = np.zeros_like(time)
        for t, level in sorted(events):
            levels[time >= t + edge] = level * vdd
        wave[key] = levels
    return wave


def timed_reads(wave, clock_edges, vdd):
    """(row, column, expected, read, seconds) of each read of the access record, in time order,
    timed from the clock edge in clock_edges that launches its select as array_access times it."""
    needs(wave, ["time", "v(dout)"], "the access record")
    time = wave["time"]
    windows = array_access.reads_in_order(time, wave, vdd)
    found = [(row, column) for row, column, _, _ in windows]
    expected = [(row, column) for row, column, _ in array_access.READS]
    if found != expected:
        raise ModelError(f"the record reads {found}, where the access bench reads {expected}")
    samples = [fall - array_access.SAMPLE_BEFORE for *_, fall in windows]
    bits = measure.sample_bits(time, wave["v(dout)"], samples, vdd)
    seconds = array_access.read_access(time, clock_edges, wave["v(dout)"], windows, samples, vdd)
    return [(row, column, bit, read, delay)
            for (row, column, bit), read, delay in zip(array_access.READS, bits, seconds)]


def agreement(model_reads, transistor_reads):
    """Worst access of each, and the model's error against the transistors in percent."""
    if not model_reads or len(model_reads) != len(transistor_reads):
        raise ModelError(f"{len(model_reads)} model reads against {len(transistor_reads)} on transistors")
    model_access = max(read[-1] for read in model_reads)
    transistor_access = max(read[-1] for read in transistor_reads)
    return 100 * abs(model_access - transistor_access) / transistor_access, model_access, transistor_access


# RUNS

def block_folder():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VPROG", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set: run `signoff sim {CONFIG} array_model --corner NAME`")
    folder = Path(os.environ["SIGNOFF_DIR"])
    model.spiceinit(folder)
    model.link(folder, "header.spice", os.environ["SIGNOFF_HEADER"])
    model.link(folder, "cells.spice", os.environ["SIGNOFF_NETLIST"])
    return folder


def block_run(folder, deck):
    (folder / deck).write_text((MODEL / deck).read_text())
    model.ngspice(folder, deck, deck.replace(".sp", ".log"))


def run(command, what):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"{what} failed:\n{result.stdout[-2000:]}{result.stderr}")
    return result.stdout


def main():
    folder = block_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vprog = float(os.environ["SIGNOFF_VPROG"])

    # SENSE CORE ON THE BITLINE
    block_run(folder, "array_blocks_dc.sp")
    sweep = measure.read_wrdata(folder / "array_blocks_dc.txt")
    found = model.dc_trip(sweep)
    (folder / "fuses.spice").write_text(strobe_fuses(found["RTRIP"]))
    block_run(folder, "array_blocks_tran.sp")
    strobes = measure.read_wrdata(folder / "array_blocks_tran.txt")
    parameters = model.core_parameters(sweep, found, strobes, measure.read_wrdata(folder / "array_blocks_ac.txt"), vdd)

    # SELECTS, ROW AND HEADER
    block_run(folder, "array_blocks_drive.sp")
    drive = measure.read_wrdata(folder / "array_blocks_drive.txt")
    parameters.update(select_parameters(drive, vdd))
    parameters.update(row_parameters(drive, vdd, vprog))
    parameters["RROW"] = found["RSEL"] - parameters["RSEL"]
    if not parameters["RROW"] > 0:
        raise ModelError(f"the select's {parameters['RSEL']:g} ohm exceeds the {found['RSEL']:g} ohm below the clamp")
    block_run(folder, "array_blocks_header.sp")
    parameters.update(header_parameters(measure.read_wrdata(folder / "array_blocks_header.txt")))
    parameters["VDD"] = vdd
    parameters["VPROG"] = vprog

    # MODEL
    vvp = folder / "tb_array_walk.vvp"
    sources = [ROOT / "rtl" / f"{name}.sv" for name in SEQUENCER_MODULES]
    model.compile_bench(vvp, "tb_array_walk", parameters,
                        sources + [MODEL / "otter_fuse_array_model.sv", MODEL / "tb_array_walk.sv"])

    fuses, expected = walk_fuses()
    charge = parameters["IPROG"] * PROGRAM_SHARE * PROGRAM_CYCLES * CLOCK_PERIOD
    (folder / "walk_fuses.txt").write_text(fuse_file(fuses, {PROGRAMMED_FUSE: charge}))
    row, column = PROGRAMMED_FUSE
    text = run(["vvp", "-n", str(vvp), f"+fuses={folder / 'walk_fuses.txt'}", f"+program={16 * column + row}"],
               "the model's walk")
    (folder / "walk.log").write_text(text)
    bits, programs, opened = walk_record(text)
    if [(r, c) for r, c, _ in programs] != [PROGRAMMED_FUSE] or [(r, c) for r, c, _ in opened] != [PROGRAMMED_FUSE]:
        raise ModelError(f"the walk programmed {programs} and opened {opened}, not fuse {PROGRAMMED_FUSE} once")
    misreads = walk_misreads(bits, expected)

    deck = ACCESS_DECK.read_text()
    access_fuses, edges, clock, stop = access_stimulus(deck)
    (folder / "access_fuses.txt").write_text(fuse_file(access_fuses))
    (folder / "access_edges.txt").write_text(edge_file(edges, stop))
    text = run(["vvp", "-n", str(vvp), f"+fuses={folder / 'access_fuses.txt'}", f"+edges={folder / 'access_edges.txt'}"],
               "the model's access reads")
    (folder / "access_model.log").write_text(text)
    dout, _ = dout_record(text)
    model_wave = model_access_waves(edges, dout, clock, stop, vdd)
    model_reads = timed_reads(model_wave, measure.rising_edges(model_wave["time"], model_wave["v(clk)"], vdd), vdd)

    # TRANSISTORS
    # the access bench's own deck and reads at signoff's corner
    (folder / "array_access.sp").write_text(access_deck(deck))
    model.ngspice(folder, "array_access.sp", "array_access.log")
    rises, _ = bench_clock.read(folder / "clock.txt")
    transistor_reads = timed_reads(measure.read_wrdata(folder / "array_access.txt"), rises, vdd)

    for (row, column, bit, model_bit, model_time), (*_, transistor_bit, transistor_time) in zip(model_reads, transistor_reads):
        print(f"row {row} column {column}: expected {bit}, model {model_bit} in {model_time * 1e9:.3f} ns, "
              f"transistors {transistor_bit} in {transistor_time * 1e9:.3f} ns")
    error, model_access, transistor_access = agreement(model_reads, transistor_reads)
    measure.print_figure("access_error_pct", error)
    measure.print_figure("t_access_model_ns", model_access, unit="ns")
    measure.print_figure("t_access_transistor_ns", transistor_access, unit="ns")
    measure.print_figure("misreads", misreads)
    measure.print_figure("access_misreads", sum(read[2] != read[3] for read in model_reads))
    measure.print_figure("prog_ma", programs[0][2], unit="mA")
    measure.print_figure("trip_ohm", found["RTRIP"])


if __name__ == "__main__":
    try:
        if sys.argv[1:]:
            raise ModelError(f"usage: python3 -m otter_fuse.array_model, not {' '.join(sys.argv[1:])}")
        main()
    except (ModelError, measure.MeasureError) as error:
        print(f"array_model: {error}", file=sys.stderr)
        sys.exit(1)
