import argparse
import concurrent.futures
import datetime
import json
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from otter_fuse import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/otter_fuse.toml"
LIMITS = ROOT / "signoff" / "otter_fuse.limits.toml"
RUNS = ROOT / "build" / "threshold"
META = RUNS / "sweep.json"
DOC = ROOT / "doc" / "threshold.rst"
PLOT = ROOT / "doc" / "plots" / "threshold.png"
COMMAND = "make threshold"
SCRIPT = "python3 -m otter_fuse.threshold"

# SWEEP
TEMPERATURES = (-40, 105)
BIASES = ("8u", "10u", "12u")
ARRIVALS = (0, 1)   # ibias_late
WORKERS = 2
UNPROGRAMMED_OHM = 300.0
PROGRAMMED_OHM = 1000.0

SIDE_WORDS = {"trip_after_low_ohm": "after 300 ohm", "trip_after_high_ohm": "after the open fuse"}
COUNTS = ("misreads", "search_misreads", "undecided_probes", "passes")
TRIPS = ("trip_after_low_ohm", "trip_after_high_ohm")
FIGURES = COUNTS + TRIPS + ("trip_ohm", "history_ohm")


@dataclass
class Run:
    corner: str
    vdd: float
    temp: int
    ibias: str
    late: int

    @property
    def name(self):
        arrival = "late" if self.late else "on_time"
        return f"{self.corner}_{self.temp}C_{self.ibias}A_{arrival}"

    @property
    def label(self):
        return f"{self.corner}, {self.temp} C, {self.ibias[:-1]} uA" + (", late" if self.late else "")

    def command(self, out):
        return ["signoff", "sim", CONFIG, "threshold", "--corner", self.corner,
                "--at", f"temp={self.temp}", "--at", f"ibias={self.ibias}",
                "--at", f"ibias_late={self.late}", "-j", "1", "--out", str(out)]


@dataclass
class Result:
    run: Run
    ok: bool
    figures: dict = field(default_factory=dict)
    reason: str = ""
    seconds: float = 0.0


def corners(path=LIMITS):
    """(name, vdd) of each corner of the limits file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    found = [(corner["name"], float(corner["vdd"])) for corner in data.get("corner", [])]
    if not found:
        raise measure.MeasureError(f"{path}: no corners")
    return found


def sweep(corner_list):
    return [Run(corner, vdd, temp, ibias, late)
            for late in ARRIVALS for corner, vdd in corner_list for temp in TEMPERATURES for ibias in BIASES]


# RESULTS OF ONE RUN

FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
ERROR_LINE = re.compile(r"(?:[\w.]+\.)?(\w*(?:Error|Exception)): (.*)")


def parse_post_log(text):
    """Figures printed by the post, and the message of the error that ended it, if any."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    starts = [number for number, line in enumerate(lines) if line.startswith("Traceback")]
    printed = lines[:starts[0]] if starts else lines

    figures = {}
    for line in printed:
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            raise measure.MeasureError(f"post.log: unparsed line {line!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise measure.MeasureError(f"post.log: figure {name} is not a number: {value!r}") from None
        if name in figures:
            raise measure.MeasureError(f"post.log: {name} printed twice")
        figures[name] = number

    if not starts:
        return figures, None
    match = ERROR_LINE.fullmatch(lines[-1])
    if not match:
        raise measure.MeasureError("post.log: traceback with no error message")
    return figures, match.group(2)


def signoff_reason(output):
    """The line in which signoff says why a run failed."""
    for line in output.splitlines():
        if "exited with" in line or "error" in line.lower() or "failed" in line.lower():
            return line.split("; see ")[0].strip()
    return ""


def schematic_cells(output):
    """Cells that signoff simulated from their schematics, from its closing line."""
    match = re.search(r"Schematic of ([^;]+);", output)
    if not match:
        raise measure.MeasureError("signoff did not say which cells it simulated as schematics")
    return [cell.strip() for cell in match.group(1).split(",")]


def outcome(run, returncode, output, folder):
    """Result of one run from signoff's exit code and output and the post's log in folder."""
    logs = sorted(Path(folder).glob("spec/threshold/*/post.log"))
    if len(logs) != 1:
        return Result(run, False, reason=signoff_reason(output) or f"{len(logs)} post logs under {folder}")
    try:
        figures, error = parse_post_log(logs[0].read_text())
    except measure.MeasureError as problem:
        return Result(run, False, reason=str(problem))

    missing = [name for name in FIGURES if name not in figures]
    if error or returncode != 0 or missing:
        reason = error or signoff_reason(output) or f"signoff exited with {returncode}"
        if not error and returncode == 0:
            reason = f"post printed no {', '.join(missing)}"
        return Result(run, False, figures, reason)

    try:
        schematics = schematic_cells(output)
    except measure.MeasureError as problem:
        return Result(run, False, figures, str(problem))
    if "sense_core" in schematics:
        return Result(run, False, figures, "the sense core was simulated as a schematic")
    return Result(run, True, figures)


def simulate(run):
    out = RUNS / run.name
    start = time.monotonic()
    completed = subprocess.run(run.command(out.relative_to(ROOT)), cwd=ROOT, capture_output=True, text=True)
    record = {"run": asdict(run), "returncode": completed.returncode,
              "output": completed.stdout + completed.stderr, "seconds": time.monotonic() - start}
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / f"{run.name}.json").write_text(json.dumps(record, indent=1))
    return gather(run)


def gather(run, runs=RUNS):
    """Result of a run from the record that simulate left beside its folder."""
    path = Path(runs) / f"{run.name}.json"
    if not path.is_file():
        return Result(run, False, reason=f"{path.name}: not run")
    try:
        record = json.loads(path.read_text())
        returncode, output, seconds = record["returncode"], record["output"], float(record["seconds"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        return Result(run, False, reason=f"{path.name}: {error!r}")
    if record["run"] != asdict(run):
        return Result(run, False, reason=f"{path.name}: holds another run, {record['run']}")
    result = outcome(run, returncode, output, Path(runs) / run.name)
    result.seconds = seconds
    return result


# SUMMARY

def extremes(results):
    """Lowest and highest trip of the runs that finished, as (ohm, run label, figure)."""
    trips = [(result.figures[name], result.run.label, name)
             for result in results if result.ok for name in TRIPS]
    if not trips:
        raise measure.MeasureError("no run gave a trip")
    return min(trips), max(trips)


def save_meta(meta, path=META):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(meta, indent=1))


def load_meta(path=META):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file, so run the sweep first")
    try:
        meta = json.loads(path.read_text())
        missing = [key for key in ("date", "cpu_s", "wall_s") if key not in meta]
    except (json.JSONDecodeError, TypeError) as error:
        raise measure.MeasureError(f"{path}: {error!r}") from None
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    return meta


# DOCUMENT

def ohm(value):
    return f"{value:.1f}"


def table(rows, header):
    """An RST simple table."""
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def result_rows(results):
    rows = []
    for result in results:
        run, figures = result.run, result.figures
        trip = [ohm(figures[name]) if name in figures else "none" for name in TRIPS]
        counts = [f"{figures['misreads']:.0f}" if "misreads" in figures else "",
                  f"{figures['search_misreads']:.0f}" if "search_misreads" in figures else ""]
        rows.append([f"{run.corner}, {run.vdd:g} V", f"{run.temp} C", f"{run.ibias[:-1]} uA", *trip, *counts,
                     "ok" if result.ok else "failed"])
    return rows


TABLE_NOTE = ("Trips are in ohm. The misreads column counts the eight reads at the limits of the first two "
              "transients, and the search column the 300 ohm and open reads of the later ones, with any "
              "probe at or beyond a limit while a bracket is widened. A repeated read is counted once.")
HEADER = ["corner", "temperature", "ibias", "after 300 ohm", "after open", "misreads", "in search", "run"]


def reads_sentence(results, what):
    wrong = [result for result in results
             if not result.ok or result.figures.get("misreads", 1) or result.figures.get("search_misreads", 1)]
    if not wrong:
        return f"Every read at the limits stayed right in the {len(results)} runs {what}."
    names = "; ".join(result.run.label for result in wrong)
    return f"{len(wrong)} of the {len(results)} runs {what} misread or failed ({names})."


def undecided_sentence(results):
    count = sum(result.figures.get("undecided_probes", 0) for result in results)
    if not count:
        return "No probe was left undecided near the trip."
    if count == 1:
        return "1 probe was left undecided near the trip."
    return f"{count:.0f} probes were left undecided near the trip."


def settled_sentence(on_time, late):
    """How far the late runs' trips after the open fuse lie from the same runs on time."""
    key = "trip_after_high_ohm"
    reference = {(r.run.corner, r.run.temp, r.run.ibias): r.figures[key] for r in on_time if key in r.figures}
    shifts = [abs(r.figures[key] - reference[(r.run.corner, r.run.temp, r.run.ibias)])
              for r in late if key in r.figures and (r.run.corner, r.run.temp, r.run.ibias) in reference]
    if not shifts:
        return "No late run gave a trip after the open fuse beside the same run on time."
    return (f"In the {len(shifts)} late runs with a trip after the open fuse, that trip lies within "
            f"{ohm(max(shifts))} ohm of the same run with ibias on time.")


def document(results, meta):
    on_time = [result for result in results if not result.run.late]
    late = [result for result in results if result.run.late]
    seconds = [result.seconds for result in results]
    lines = ["Trip resistance", "===============", "",
             f"This page is written by ``{SCRIPT}`` (``{COMMAND}``) from its own runs, so edit the "
             "script rather than the page.", ""]

    lines += [
        "The threshold bench reads a test fuse on the bench column through the drawn sense core, "
        "extracted, on the sequencer's timing at 50 MHz. Each transient reads four rows: 300 ohm, "
        "the test fuse, an open fuse and the test fuse again, so X starts one test read from below "
        "VG and the other from above it. dout is sampled 0.5 ns before the next wordline edge, "
        "where the sequencer captures it. The first two transients read both test rows at 300 ohm "
        "and at 1 kohm, which with the 300 ohm and open rows makes eight reads at the limits. "
        "Then each test row is bisected until its bracket is within 1 ohm, and the trip is the "
        "middle of that bracket. Where a limit misreads, the bracket is widened by steps of 10 "
        "upwards (to 1 Mohm) or of 3 downwards before the bisection.", "",
        "The devices are nominal, with no mismatch. A probe within about half an ohm of the trip "
        "is the last that the StrongARM decides, and can still be between 30% and 70% of vdd when "
        "sampled. Such a probe is read at half of vdd and counted (undecided probes below), and a "
        "run fails if one lies more than 2 ohm from its trip. A read at the limits that is not "
        "settled fails the run.", "",
        "Run", "---", "",
        f"``{COMMAND}`` ran {len(results)} runs of ``signoff sim {CONFIG} threshold``, at most "
        f"{WORKERS} at a time with one ngspice thread each, on {meta['date']}. They took "
        f"{meta['cpu_s'] / 60:.0f} min of CPU time and {meta['wall_s'] / 60:.0f} min of wall time, "
        f"{min(seconds):.0f} to {max(seconds):.0f} s a run.", "",
    ]

    # BIAS ON TIME
    lines += ["Bias on time", "------------", "",
              "Here ibias is on in the operating point, as it is when it arrives long before the "
              "walk.", ""]
    lines += [TABLE_NOTE, ""] + table(result_rows(on_time), HEADER)
    lines += [reads_sentence(on_time, "with ibias on time")]
    finished = [result for result in on_time if result.ok]
    if finished:
        (low, low_run, low_name), (high, high_run, high_name) = extremes(finished)
        history = [result.figures["history_ohm"] for result in finished]
        lines += ["", f"The lowest trip is {ohm(low)} ohm ({low_run}, {SIDE_WORDS[low_name]}) and the "
                  f"highest {ohm(high)} ohm ({high_run}, {SIDE_WORDS[high_name]}), which leaves {ohm(low - UNPROGRAMMED_OHM)} "
                  f"ohm above 300 ohm and {ohm(PROGRAMMED_OHM - high)} ohm below 1 kohm. The trip after "
                  f"an open fuse less the trip after 300 ohm lies between {ohm(min(history))} and "
                  f"{ohm(max(history))} ohm."]
    lines += ["", undecided_sentence(on_time), ""]

    # LATE BIAS
    lines += ["Late bias", "---------", "",
              "Here ibias is off in the operating point and steps on with ren, 20 ns before the "
              "first wordline, where the ports ask for it at least 100 ns before reset is released. "
              "The test read after 300 ohm is then the second read after ibias arrives and the test "
              "read after the open fuse the fourth, so the two trips differ mostly by how far the "
              "clamp bias has settled. These runs are a record of a use outside the ports, and the "
              "design is not changed for them.", ""]
    lines += table(result_rows(late), HEADER)
    lines += [reads_sentence(late, "with ibias late"), "", settled_sentence(on_time, late), "",
              undecided_sentence(late), ""]

    # FAILURES
    failed = [result for result in results if not result.ok]
    lines += ["Failures", "--------", ""]
    if failed:
        lines += ["In the messages after_low is the test read after 300 ohm and after_high the one "
                  "after the open fuse.", ""]
        lines += [f"- {result.run.label}: {result.reason}" for result in failed]
    else:
        lines += ["No run failed."]
    lines += ["", "Figure", "------", "",
              ".. image:: plots/threshold.png", "",
              f"The trips of the same {len(results)} runs on the extracted core, drawn by ``{SCRIPT}``. "
              "A side without a trip is marked by a cross at the top of its panel, and a run that "
              "stopped on an undecided read is left out.", ""]
    return "\n".join(lines)


# PLOT

def plot(results, date, path=PLOT):
    corner_names = list(dict.fromkeys(result.run.corner for result in results))
    if not corner_names:
        raise measure.MeasureError("no results to plot")
    figure, axes = plt.subplots(2, len(TEMPERATURES), figsize=(7.5, 5), sharex=True, sharey="row",
                                squeeze=False)
    markers = {"trip_after_low_ohm": "^", "trip_after_high_ohm": "v"}
    colours = dict(zip(BIASES, ("tab:blue", "tab:orange", "tab:green")))
    for row, late in enumerate(ARRIVALS):
        for column, temp in enumerate(TEMPERATURES):
            ax = axes[row][column]
            for result in results:
                run = result.run
                if run.late != late or run.temp != temp:
                    continue
                x = corner_names.index(run.corner) + (BIASES.index(run.ibias) - 1) * 0.22
                for name, marker in markers.items():
                    if name in result.figures:
                        ax.plot(x, result.figures[name], marker, color=colours[run.ibias], markersize=5)
                    elif "passes" in result.figures:
                        ax.plot(x, 0.95, "x", color="tab:red", markersize=7, transform=ax.get_xaxis_transform())
            ax.set_title(f"{temp} C, ibias {'late' if late else 'on time'}", fontsize=9)
            ax.set_xticks(range(len(corner_names)))
            ax.set_xticklabels(corner_names)
            ax.grid(alpha=0.3)
            if column == 0:
                ax.set_ylabel("trip (ohm)")
    for ibias, colour in colours.items():
        axes[0][0].plot([], [], "s", color=colour, label=f"{ibias}A")
    axes[0][0].plot([], [], "^", color="grey", label="after 300 ohm")
    axes[0][0].plot([], [], "v", color="grey", label="after open")
    axes[0][0].plot([], [], "x", color="tab:red", label="no trip")
    axes[0][0].legend(fontsize=6, ncol=2)
    figure.text(0.01, 0.005, f"made by {SCRIPT} from the {COMMAND} runs of {date} (extracted core)", fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


# MAIN

def run_sweep(runs):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for result in pool.map(simulate, runs):
            state = "ok" if result.ok else f"failed: {result.reason}"
            print(f"{result.run.name}: {result.seconds:.0f} s, {state}", flush=True)
            results.append(result)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    meta = {
        "date": datetime.date.today().isoformat(),
        "cpu_s": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
        "wall_s": time.monotonic() - start,
    }
    return results, meta


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--report-only", action="store_true",
                        help="rewrite the page and the plot from the runs of the last sweep")
    options = parser.parse_args(arguments)

    runs = sweep(corners())
    if options.report_only:
        results, meta = [gather(run) for run in runs], load_meta()
    else:
        results, meta = run_sweep(runs)
        save_meta(meta)
    DOC.write_text(document(results, meta))
    plot(results, meta["date"])

    failed = [result for result in results if not result.ok]
    print(f"{len(results) - len(failed)} of {len(results)} runs finished; {DOC.relative_to(ROOT)} written")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
