import argparse
import datetime
import json
import re
import resource
import subprocess
import sys
import textwrap
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/otter_fuse.toml"
SKEW_FILE = "benches/sequencer_skew.spice"
BENCH = "gates"
CORNER = "slow"
ROWS = 16
WALKS = (1, 2)
PHYSICAL = {
    "fill": "fill cells hold no devices",
    "decap": "decap cells only load the supply, which the bench holds ideal",
    "antennanp": "antenna diodes only protect gates while the chip is made",
}

ROW_LINE = re.compile(r"walk ([12]) row (\d+): expected ([01]), read ([01x]), (pass|fail: .+)")
DONE_LINE = re.compile(r"walk ([12]) done: (?:rose at (\d+\.\d) ns, )?(pass|fail: .+)")
WORD_LINE = re.compile(r"walk ([12]): read (0x[0-9A-F]{4}|undecided), expected (0x[0-9A-F]{4})")
FIGURE_LINE = re.compile(r"(misreads|done_failures|done_ns|row_delay_ns|strobe_delay_ns|strobe_skew_ns) = (\S+)")
DELAYS = ("row_delay_ns", "strobe_delay_ns", "strobe_skew_ns")
VIEW_LINE = re.compile(r"\* Written by synth/otter_fuse_seq_spice\.tcl from (\S+)\. Do not edit\.")


class RecordError(Exception):
    pass


# POST OUTPUT

def parse_post(text):
    """Rows, done and figures of both walks from the gates bench's post."""
    rows, done, words, figures = {}, {}, {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if match := ROW_LINE.fullmatch(line):
            key = (int(match[1]), int(match[2]))
            if key in rows or key[1] >= ROWS:
                raise RecordError(f"post line {number}: row {key[1]} of walk {key[0]} again or out of range")
            rows[key] = {"expected": match[3], "read": match[4], "verdict": match[5]}
        elif match := DONE_LINE.fullmatch(line):
            walk = int(match[1])
            passed = match[3] == "pass"
            if walk in done or passed != (match[2] is not None):
                raise RecordError(f"post line {number}: done of walk {walk} again or without its time")
            done[walk] = {"time_ns": match[2], "verdict": match[3]}
        elif match := WORD_LINE.fullmatch(line):
            words[int(match[1])] = (match[2], match[3])
        elif match := FIGURE_LINE.fullmatch(line):
            if match[1] in figures:
                raise RecordError(f"post line {number}: {match[1]} printed twice")
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise RecordError(f"post line {number}: {match[1]} is not a number") from None
        else:
            raise RecordError(f"post line {number}: cannot read {line!r}")

    missing = [f"walk {w} row {r}" for w in WALKS for r in range(ROWS) if (w, r) not in rows]
    missing += [f"walk {w} done" for w in WALKS if w not in done]
    missing += [f"walk {w} word" for w in WALKS if w not in words]
    missing += [name for name in ("misreads", "done_failures", *DELAYS) if name not in figures]
    if missing:
        raise RecordError(f"the post printed no {', '.join(missing)}")

    failed_rows = sum(row["verdict"] != "pass" for row in rows.values())
    failed_done = sum(walk["verdict"] != "pass" for walk in done.values())
    if figures["misreads"] != failed_rows or figures["done_failures"] != failed_done:
        raise RecordError(f"the post counts {figures['misreads']:g} misreads and {figures['done_failures']:g} "
                          f"done failures, but lists {failed_rows} and {failed_done}")
    if ("done_ns" in figures) != (failed_done == 0):
        raise RecordError("done_ns must be printed exactly when done passes in both walks")
    return {"rows": rows, "done": done, "words": words, "figures": figures,
            "passed": failed_rows == 0 and failed_done == 0}


# VIEW

def view_netlist(view):
    """The netlist from which the SPICE view was written."""
    path = Path(view)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    match = VIEW_LINE.fullmatch(lines[0]) if lines else None
    if not match:
        raise RecordError(f"{path}: the first line does not name the netlist")
    return match[1]


def cell_counts(path):
    """Cells by type in a Yosys stat -json file, leaving out the instance of the logic."""
    data = json.loads(Path(path).read_text())
    modules = data.get("modules")
    if not isinstance(modules, dict):
        raise RecordError(f"{path}: no modules in the Yosys statistics")
    names = {name.lstrip("\\") for name in modules}
    counts = {}
    for module in modules.values():
        for cell, count in module.get("num_cells_by_type", {}).items():
            if cell not in names:
                counts[cell] = counts.get(cell, 0) + count
    return counts


def physical_reason(cell):
    for key, reason in PHYSICAL.items():
        if cell.startswith(f"sg13g2_{key}"):
            return reason
    raise RecordError(f"{cell} was left out of the view, but is not a physical-only cell")


# RUN

def run_bench(command, log):
    """Exit status, output and CPU seconds of the command and its children, with wall seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(output)
    return result.returncode, output, cpu, wall


# RECORD

def paragraph(text):
    return textwrap.wrap(text, width=95, break_long_words=False, break_on_hyphens=False)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def render(run, netlist, made_by, kept, dropped, result, error):
    if result is not None and result["passed"] and not error:
        outcome = "pass, 0 misreads"
    elif result is not None:
        outcome = (f"fail, {result['figures']['misreads']:g} misreads and "
                   f"{result['figures']['done_failures']:g} failures of done")
    else:
        outcome = "fail, the bench gave no result"

    text = [".. Generated by otter_fuse/gates.py for make gates. Do not edit.", "",
            "Transistor read of the synthesised sequencer",
            "============================================", "",
            *paragraph("The gates bench reads 0xA5C3 and then its complement through the whole circuit at "
                       "the slow corner (0.9 V, -40 C), with the sequencer simulated as the kit's transistor "
                       f"netlists of the cells in ``{netlist}``. Every row and done are checked in both walks. "
                       "A row passes when q is low until done rises, and reads the fuse 5 ns after done and "
                       "still at the end of its walk. Done passes when it is low at the start of its walk, "
                       "rises once and is high at the end."),
            ""]
    text += table(["Item", "Value"], [
        ["Command", f"``{made_by}``"],
        ["Bench", f"``{' '.join(run['command'])}``"],
        ["Run", run["date"]],
        ["Result", outcome],
        ["CPU time", f"{run['cpu'] / 60:.1f} min of signoff and ngspice, {run['wall'] / 60:.1f} min wall"],
    ])
    if run["views"]:
        extracted, schematic = run["views"]
        text += ["", *paragraph(f"Simulated from the extracted layout: {', '.join(extracted) or 'none'}. "
                                f"From schematics and the kit's netlists: {', '.join(schematic) or 'none'}. "
                                "Both lists come from the cells file of the run.")]
    if error:
        text += ["", "The run failed:", "", "::", ""] + [f"   {line}" for line in error.splitlines()]

    text += ["", "Cells", "-----", "",
             *paragraph("The view contains every cell of the netlist and the kit input buffers and output "
                        "drivers around it, except the physical-only cells listed with their reason."), ""]
    text += table(["Cell", "Simulated", "Left out", "Reason"],
                  [[cell, kept.get(cell, 0), dropped.get(cell, 0), physical_reason(cell) if cell in dropped else ""]
                   for cell in sorted(set(kept) | set(dropped))])

    if result is not None:
        text += ["", "Rows", "----", ""]
        words = result["words"]
        text.append(f"Walk 1 read {words[1][0]} against {words[1][1]}, and walk 2 read {words[2][0]} "
                    f"against {words[2][1]}.")
        text.append("")
        body = []
        for row in range(ROWS):
            line = [f"q{row}"]
            for walk in WALKS:
                entry = result["rows"][(walk, row)]
                line += [entry["expected"], entry["read"], entry["verdict"]]
            body.append(line)
        line = ["done"]
        for walk in WALKS:
            entry = result["done"][walk]
            line += ["1", entry["time_ns"] + " ns" if entry["time_ns"] else "", entry["verdict"]]
        body.append(line)
        text += table(["Output", "Walk 1 expected", "Read", "Result", "Walk 2 expected", "Read", "Result"], body)
        if "done_ns" in result["figures"]:
            text += ["", f"Done rose at most {result['figures']['done_ns']:.1f} ns after the release of reset."]

        found = result["figures"]
        text += ["", "Delays", "------", "",
                 *paragraph("Every row of both walks is timed at the pins, from half of VDD on the clock to "
                            "half of VDD on wl[k] and on sae. The skew is the strobe's least time after its "
                            "row less the clock's high time, so a strobe that comes later after its row than "
                            "the falling edge after the rising one has a positive skew. The skew is written "
                            f"to ``{SKEW_FILE}``, which moves the strobes of the mc bench's runs with "
                            "sequencer_skew=1."), ""]
        text += table(["Delay", "Value"], [
            ["Rising clock edge to wl[k], slowest row", f"{found['row_delay_ns']:.3f} ns"],
            ["Falling clock edge to sae, fastest strobe", f"{found['strobe_delay_ns']:.3f} ns"],
            ["Skew of the strobe against its row, least", f"{found['strobe_skew_ns']:+.3f} ns"],
        ])
    return "\n".join(text) + "\n"


def skew_include(run, netlist, skew_ns):
    """The mc bench's include that holds the sequencer's measured skew."""
    return "\n".join([
        "* Generated by otter_fuse/gates.py for make gates. Do not edit.",
        "* The strobe's least time after its row less the clock's high time, on the kit's transistor",
        f"* cells of {netlist} at slow, 0.9 V, -40 C, from the gates bench's run of {run['date']}",
        f".param seq_skew={skew_ns:.3f}n", ""])


def views(cells):
    """Blocks of a run's cells file, extracted and not, or None when the file is missing."""
    path = Path(cells)
    if not path.is_file():
        return None
    extracted, schematic = [], []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\* (\w+)(, extracted by [\w ]+)?", line.strip())
        if match:
            (extracted if match[2] else schematic).append(match[1])
    # signoff heads the project's own extraction with its name once more, as a plain comment
    return extracted, [name for name in schematic if name not in extracted]


def main():
    parser = argparse.ArgumentParser(description="Run the gates bench at slow and write its record.")
    parser.add_argument("--netlist", required=True, help="netlist from which the SPICE view was written")
    parser.add_argument("--view", default="build/gates/otter_fuse_seq.spice")
    parser.add_argument("--record", default="doc/gates.rst")
    parser.add_argument("--made-by", default="make gates")
    parser.add_argument("--skew", default=str(ROOT / SKEW_FILE), help="where to write the measured skew")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"), help="where signoff keeps its runs")
    args = parser.parse_args()

    stem = Path(args.view).with_suffix("")
    try:
        netlist = view_netlist(args.view)
        if netlist != args.netlist:
            raise RecordError(f"{args.view} was written from {netlist}, not {args.netlist}")
        kept = cell_counts(f"{stem}.stat.json")
        dropped = cell_counts(f"{stem}.dropped.json")
        for cell in dropped:
            physical_reason(cell)
    except (RecordError, OSError, json.JSONDecodeError) as error:
        sys.exit(f"gates: {error}")

    command = [args.signoff, "sim", CONFIG, BENCH, "--corner", CORNER]
    post_log = Path(args.runs) / f"{Path(CONFIG).stem}.sim.{BENCH}" / "spec" / BENCH / CORNER / "post.log"
    for stale in (post_log, post_log.parent / "cells.spice"):
        if stale.exists():
            stale.unlink()
    date = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    status, output, cpu, wall = run_bench(command, stem.parent / "signoff.log")

    result, error = None, ""
    try:
        if not post_log.is_file():
            raise RecordError(f"this run left no {post_log.name} in {post_log.parent}")
        result = parse_post(post_log.read_text())
    except RecordError as problem:
        error = str(problem)
    if status != 0:
        tail = "\n".join(output.strip().splitlines()[-15:])
        error = "\n".join(part for part in (f"signoff exited with {status}:", tail, error) if part)

    run = {"command": command, "date": date, "cpu": cpu, "wall": wall, "views": views(post_log.parent / "cells.spice")}
    Path(args.record).write_text(render(run, netlist, args.made_by, kept, dropped, result, error))
    if result is not None and not error:
        Path(args.skew).write_text(skew_include(run, netlist, result["figures"]["strobe_skew_ns"]))
    passed = result is not None and result["passed"] and not error
    print(f"gates: {'pass' if passed else 'FAIL'}, CPU {cpu / 60:.1f} min; record in {args.record}")
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
