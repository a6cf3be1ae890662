import argparse
import datetime
import os
import re
import sys
import textwrap
from pathlib import Path

import numpy

from benches import array_supply_post
from otter_fuse import measure, model

ROOT = Path(__file__).resolve().parents[1]
SENSE = "1m"                # sense resistor in each block's vdd; a resistor adds no branch equation
WINDOWS = {
    "otter_fuse": "rows 0 to 3 of the walk, from the rise of wl0 to that of wl4",
    "otter_fuse_array": "the sixteen column cycles of row 0 and the row cycle of row 1, 340 ns from just before "
                        "the edge that selects column 0",
}

# BLOCKS
# Every instance of the top cell with a vdd pin belongs to one block, by its cell.
BLOCKS = {
    "otter_fuse_seq": "sequencer",
    "otter_fuse_array_seq": "sequencer",
    "row_driver": "row_drivers",
    "array_row_driver": "row_drivers",
    "wl_supply": "wl_supply",
    "sense_core": "sense_core",
    "column_select": "column_selects",
    "prog_header": "header",
    "header_reference": "header",
    "column_program": "header",
}
TITLES = {
    "sequencer": "sequencer on the kit's transistors",
    "row_drivers": "row drivers",
    "wl_supply": "wordline supply (vwl, which charges the rows)",
    "sense_core": "sense core",
    "column_selects": "column selects and park",
    "header": "idle program header",
    "bias": "bias source on vdd (10 uA and 1 Mohm)",
}


class BreakdownError(Exception):
    pass


class Ip:
    def __init__(self, name, deck, view, results):
        self.name = name
        self.cell = ROOT / "cells" / f"{name}.spice"
        self.deck = ROOT / "benches" / deck
        self.view = ROOT / "build" / "synth" / view
        self.results = results

    def window(self, wave, vdd):
        if self.name == "otter_fuse_array":
            return array_supply_post.supply_window(wave, vdd)
        # rows 0 to 3, from the rise of wl0 to that of wl4, as the 16-fuse supply bench
        start = measure.crossing(wave["time"], wave["v(xip.wl0)"], vdd / 2, "rise")
        end = measure.crossing(wave["time"], wave["v(xip.wl4)"], vdd / 2, "rise", after=start)
        return start, end


IPS = {
    "otter_fuse": Ip("otter_fuse", "supply_whole.sp", "otter_fuse_seq.spice", "supply.txt"),
    "otter_fuse_array": Ip("otter_fuse_array", "array_supply.sp", "otter_fuse_array_seq.spice", "array_supply.txt"),
}


# SPLIT TOP CELL

def cards(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def split_top(text, name):
    """The top cell with each block's vdd pins on a node of its own, fed from vdd through a sense resistor."""
    lines = cards(text)
    try:
        first = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
        last = next(i for i in range(first, len(lines)) if line_is_end(lines[i], name))
    except StopIteration:
        raise BreakdownError(f"no .subckt {name} with its .ends") from None
    body, blocks = [], []
    for line in lines[first + 1:last]:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "vdd" not in words:
            body.append(line)
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        cell = nodes[-1]
        if cell not in BLOCKS:
            raise BreakdownError(f"{words[0]} is a {cell} on vdd, which belongs to no block")
        block = BLOCKS[cell]
        if block not in blocks:
            blocks.append(block)
        body.append(" ".join(f"vdd_{block}" if word == "vdd" else word for word in words))
    sense = [f"rsense_{block} vdd vdd_{block} {SENSE}" for block in blocks]
    top = [lines[first], "", "* SENSE RESISTORS"] + sense + body + [lines[last]]
    return "\n".join(top) + "\n", blocks


def line_is_end(line, name):
    words = line.split()
    return bool(words) and words[0].lower() == ".ends" and (len(words) == 1 or words[1] == name)


def sense_vectors(blocks):
    return [f"@r.xip.rsense_{block}[i]" for block in blocks] + ["@rib[i]"]


def breakdown_deck(ip, blocks):
    """The IP's supply bench with the split top cell, which also records every sense resistor's current."""
    lines = cards(ip.deck.read_text())
    includes = [".include header.spice", ".include cells.spice", f".include {ip.view}", ".include split_top.spice"]
    deck = [lines[0] + ", split by block"] + includes
    vectors = " ".join(sense_vectors(blocks))
    saved = written = False
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            continue
        if words and words[0].lower() == "save":
            line += " " + vectors
            saved = True
        elif words and words[0].lower() == "wrdata" and len(words) > 1 and words[1] == ip.results:
            line += " " + vectors
            written = True
        deck.append(line)
    if not (saved and written):
        raise BreakdownError(f"{ip.deck}: no save line, or no wrdata of {ip.results}")
    return "\n".join(deck) + "\n"


# FIGURES

def block_currents(wave, ip, blocks, vdd):
    """Mean current of each block and of the bias source, and the total from the vdd source, in A."""
    start, end = ip.window(wave, vdd)
    currents = {}
    for block, vector in zip(blocks + ["bias"], sense_vectors(blocks)):
        if vector not in wave:
            raise BreakdownError(f"{ip.results} has no column {vector}")
        currents[block] = measure.span_mean(wave["time"], wave[vector], start, end)
    currents["bias"] += 10e-6
    total = -measure.span_mean(wave["time"], wave["i(vdd)"], start, end)
    return currents, total, (start, end)


def run(ip):
    """The split bench of one IP in the folder that signoff gives the command; prints its figures."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BreakdownError(f"{name} is not set: run make supply-breakdown")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    model.spiceinit(folder)
    model.link(folder, "header.spice", os.environ["SIGNOFF_HEADER"])
    model.link(folder, "cells.spice", os.environ["SIGNOFF_NETLIST"])
    top, blocks = split_top(ip.cell.read_text(), ip.name)
    (folder / "split_top.spice").write_text(top)
    (folder / "breakdown.sp").write_text(breakdown_deck(ip, blocks))
    (folder / ip.results).unlink(missing_ok=True)
    model.ngspice(folder, "breakdown.sp", "breakdown.log")
    currents, total, _ = block_currents(measure.read_wrdata(folder / ip.results), ip, blocks, vdd)
    for block, current in currents.items():
        measure.print_figure(f"{block}_ua", current, unit="uA")
    measure.print_figure("sum_ua", sum(currents.values()), unit="uA")
    measure.print_figure("idd_ua", total, unit="uA")


# RECORD

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def logged_figures(folder, bench):
    """Figures of the one tt run of a command bench under a signoff sim output folder, or the reason there are none."""
    runs = sorted(path for path in Path(folder).glob(f"spec/{bench}/*") if path.is_dir())
    if len(runs) != 1:
        return None, f"{len(runs)} runs of {bench} under {folder}"
    path = runs[0] / "command.log"
    if not path.is_file():
        return None, f"no {path}"
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                return None, f"{path}: unreadable figure line {line!r}"
    if "idd_ua" not in found:
        return None, f"the run printed no figures; see {path}"
    return found, ""


def ip_section(name, found, reason, command):
    """The section of one IP, and whether its run failed or its blocks miss the total by over 1%."""
    lines = [name, "-" * len(name), ""] + textwrap.wrap(f"The window is {WINDOWS[name]}. The run was made by:", 96)
    lines += ["", f"- ``{command}``", ""]
    if found is None:
        return lines + [f"The run failed: {reason}.", ""], True
    blocks = [block for block in list(TITLES) if f"{block}_ua" in found]
    total = found["idd_ua"]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - block", "     - current, uA", "     - share of the total"]
    for block in blocks:
        current = found[f"{block}_ua"]
        lines += [f"   * - {TITLES[block]}", f"     - {current:.4g}", f"     - {100 * current / total:.1f}%"]
    lines += ["   * - sum of the blocks", f"     - {found['sum_ua']:.1f}", f"     - {100 * found['sum_ua'] / total:.1f}%",
              "   * - total from the vdd source", f"     - {total:.1f}", "     - 100%", ""]
    return lines, abs(found["sum_ua"] - total) > 0.01 * total


def document(sections):
    lines = ["Supply current by block", "=======================", "",
             "We split the supply current of both IPs at tt, 1.2 V, 27 C and 50 MHz, every fuse at 300 ohm,",
             "on the stimulus and over the window of each IP's own supply bench. Each block's vdd pins are",
             "moved onto a node of their own, fed from vdd through a 1 milliohm sense resistor, and the",
             "resistor's current is averaged like the total. A resistor adds no branch equation, so the",
             "operating point is found as in the plain bench, where 0 V sources in the same places stalled",
             "it. The runs are outside CI, and this file is written from them by ``make supply-breakdown``",
             f"on {datetime.date.today().isoformat()}.", "",
             "Notes on the split:", "",
             "- The wordline supply's current holds the charge that the row drivers take from vwl at each",
             "  row edge, so the row edges show mostly under wl_supply and only their VDD-domain part under",
             "  the row drivers.",
             "- The bias source hangs on vdd in both benches, so its 10 uA into ibias, shared by the sense",
             "  core's clamp bias and the header's reference, is a line of its own.",
             "- The sequencer's line holds its input buffers and its pin drivers. In the array the rows of",
             "  the shadow register that the window does not read are one copy at m = 15.", ""]
    failed = False
    for section, mismatch in sections:
        lines += section
        failed |= mismatch
    return "\n".join(lines), failed


def record_main(arguments):
    sections = []
    if not len(arguments.ip) == len(arguments.folder) == len(arguments.command):
        raise BreakdownError("give --ip, --folder and --command once for each run")
    for ip_name, folder, command in zip(arguments.ip, arguments.folder, arguments.command):
        found, reason = logged_figures(folder, "supply_breakdown")
        sections.append(ip_section(ip_name, found, reason, command))
    text, failed = document(sections)
    arguments.record.write_text(text)
    print(f"supply_breakdown: wrote {arguments.record}" + (", with failures" if failed else ""))
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description="The supply current of each block of an IP, and its record.")
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="the split bench of one IP, as a signoff command bench")
    run_parser.add_argument("ip", choices=sorted(IPS))
    record = commands.add_parser("record", help="write the record from the runs")
    record.add_argument("--ip", action="append", required=True, choices=sorted(IPS))
    record.add_argument("--folder", action="append", required=True, help="signoff sim output folder of the split run")
    record.add_argument("--command", action="append", required=True, help="the command that made that folder")
    record.add_argument("--record", type=Path, required=True)
    arguments = parser.parse_args()
    try:
        if arguments.command == "run":
            run(IPS[arguments.ip])
            return 0
        return record_main(arguments)
    except (BreakdownError, measure.MeasureError, model.ModelError, OSError, KeyError) as error:
        print(f"supply_breakdown: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
