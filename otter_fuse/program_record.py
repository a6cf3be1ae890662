import re
import sys
from pathlib import Path

from otter_fuse import records
from otter_fuse.records import RecordError, figures

# the limits of the program rows, which the full-length run is held to as well
LIMITS = {
    "prog_ma": (8.0, 16.0, "mA"),
    "unselected_ua": (None, 10.0, "uA"),
    "overstress_lv_v": (None, 1.45, "V"),
    "overstress_hv_v": (None, 3.96, "V"),
    "misreads": (None, 0.0, "bits"),
}
ARRAY_LIMITS = dict(LIMITS, prog_peak_ma=(None, 16.0, "mA"), other_column_ua=(None, 10.0, "uA"))
INTRO = {
    "program_full": ["The sequencer as built, with its 250-cycle pulse (5 us at 50 MHz), programs row 1 of the",
                     "whole circuit, the sense core extracted, and the walk after it runs to done. The bench fuse",
                     "opens to 3 kohm once vprog has delivered 36 nC, 90% of the pulse at 8 mA. The figures are",
                     "held to the limits of the program rows. These runs are outside CI."],
    "array_program_full": ["The array's sequencer as built, with its 250-cycle pulse (5 us at 50 MHz), programs fuse",
                           "(1, 15) of the far column of the whole array, every row and column on transistors and the",
                           "sense core extracted, and the whole 274-cycle walk after it runs to done. The bench fuse",
                           "opens to 3 kohm once vprog has delivered 36 nC, 90% of the pulse at 8 mA. The figures are",
                           "held to the limits of the array's program rows. These runs are outside CI."],
}
WORST = re.compile(r"^overstress (lv|hv): (\S+) V on (\S+) of (\S+) \(.*\) at (\S+) ns$")


def worst_devices(post_log):
    """The device, terminals and time of the largest lv and hv stress, from the post's own lines."""
    found = {}
    for line in Path(post_log).read_text().splitlines():
        if not line.startswith("overstress ") or " V on " not in line:
            continue
        match = WORST.match(line.strip())
        if not match:
            raise RecordError(f"{post_log}: unreadable overstress line {line!r}")
        kind, volts, pair, device, time = match.groups()
        if kind in found:
            raise RecordError(f"{post_log}: two {kind} overstress lines")
        found[kind] = f"{float(volts):.4g} V, {pair} of {device} at {float(time):.1f} ns"
    return found


def judge(found, limits=LIMITS):
    """Names of the limits that the figures miss, and of those that were not printed."""
    missed, absent = [], []
    for name, (low, high, _) in limits.items():
        if name not in found:
            absent.append(name)
            continue
        if any((low is not None and value < low) or (high is not None and value > high) for value in found[name]):
            missed.append(name)
    return missed, absent


def runs(folders, bench="program_full"):
    """(corner, figures or None, reason, worst devices) for each run under the signoff sim output folders."""
    found = []
    for folder in folders:
        for run in records.run_folders(folder, bench, holding="run.log"):
            post = run / "post.log"
            if not post.is_file():
                found.append((run.name, None, "the run wrote no post log", {}))
                continue
            values = figures(post)
            if not values:
                found.append((run.name, None, "the post printed no figure", {}))
                continue
            found.append((run.name, values, "", worst_devices(post)))
    return found


def value(values, name, pick=max):
    return f"{pick(values[name]):.4g}" if name in values else "none"


def document(results, commands, date, bench="program_full"):
    title = "Full-length program" if bench == "program_full" else "Full-length program of the array"
    limits = LIMITS if bench == "program_full" else ARRAY_LIMITS
    lines = [title, "=" * len(title), ""] + INTRO[bench] + [""]
    lines += records.commands(date, commands, intro="The runs were made on {date} by:")
    lines += records.table(["run", "program current, mA", "unselected fuse, uA", "lv, V", "hv, V", "misreads", "result"])
    failed = False
    for corner, values, reason, _ in results:
        if values is None:
            failed = True
            lines += [f"   * - {corner}", "     - none", "     - none", "     - none", "     - none", "     - none",
                      f"     - failed: {reason}"]
            continue
        missed, absent = judge(values, limits)
        result = "pass"
        if missed or absent:
            failed = True
            result = "failed: " + ", ".join([f"{name} missed" for name in missed] + [f"no {name}" for name in absent])
        current = (f"{value(values, 'prog_ma', min)} to {value(values, 'prog_ma', max)}"
                   if "prog_ma" in values else "none")
        lines += [f"   * - {corner}", f"     - {current}", f"     - {value(values, 'unselected_ua')}",
                  f"     - {value(values, 'overstress_lv_v')}", f"     - {value(values, 'overstress_hv_v')}",
                  f"     - {value(values, 'misreads')}", f"     - {result}"]
    lines += ["", "The worst stress of each run, where the post found it:", ""]
    for corner, _, _, worst in results:
        for kind in ("lv", "hv"):
            lines.append(f"- {corner}, {kind}: {worst.get(kind, 'not printed')}")
    lines.append("")
    return "\n".join(lines), failed


def main(arguments=None):
    parser = records.parser("Write the record of the full-length program runs.")
    parser.add_argument("folders", nargs="+", type=Path, help="output folders of signoff sim program_full")
    parser.add_argument("--bench", choices=sorted(INTRO), default="program_full", help="the bench of the runs")
    arguments = parser.parse_args(arguments)
    try:
        results = runs(arguments.folders, arguments.bench)
    except RecordError as error:
        return records.refuse("program_record", error)
    text, failed = document(results, arguments.command, records.today(), arguments.bench)
    return records.write("program_record", arguments.record, text, failed)


if __name__ == "__main__":
    sys.exit(main())
