import re
import sys
from pathlib import Path

from benches import array_walk_words
from otter_fuse import records
from otter_fuse.records import RecordError

WORD = re.compile(r"^walk 1 row (\d+): read (\S+), expected (0x[0-9A-F]{4})$")
NEEDED = ("word_set", "misreads", "done_failures")


def run_figures(post_log):
    """Figures and row words of one run's post log, or the reason it has none."""
    post_log = Path(post_log)
    if not post_log.is_file():
        return None, "the run wrote no post log"
    words = {}
    for line in post_log.read_text().splitlines():
        match = WORD.match(line.strip())
        if match:
            words[int(match.group(1))] = (match.group(2), match.group(3))
    found, reason = records.sample_figures(post_log, NEEDED, skip=re.compile(r"^(?!Traceback)(?![A-Za-z_]\w* = )"))
    if found is None:
        return None, reason.replace("the sample", "the run")
    if sorted(words) != list(range(16)):
        return None, f"the post gave the words of {len(words)} rows, not 16"
    found["words"] = words
    return found, ""


def runs(folder):
    return [(run.name, *run_figures(run / "post.log"), records.run_seconds(run))
            for run in records.run_folders(folder, "array_walk")]


def document(results, commands, date):
    lines = ["Whole walk of the array", "=======================", "",
             records.made_by("array-walk"), "",
             "The whole array, every row and column on transistors with the sense core's merged extracted",
             "netlist, is read by the array's sequencer as built (16 rows, co-simulated in ngspice) from",
             "the release of rst_n to done, 274 cycles at 50 MHz. In word set 0 row k holds 0x3C96 rotated",
             "left by 3k bits, complemented in the odd rows, so every column reads both fuse limits (300 ohm",
             "and 1 kohm). Every other set holds a random word in each row, drawn by",
             f"benches/array_walk_words.py from seed {array_walk_words.SEED} and the set's number. No CI bench",
             "reads these words. q is read after done rises and again at the end of the record.", ""]
    lines += records.commands(date, commands)
    lines += records.table(["run", "word set", "misreads", "done after the release, ns",
                            "run time, s (wall, one ngspice thread)", "result"])
    failed = False
    for run, figures, reason, seconds in results:
        timing = f"{seconds:.0f}" if seconds is not None else "none"
        if figures is None:
            failed = True
            lines += records.table_row([run, "none", "none", "none", timing, f"failed: {reason}"])
            continue
        bad = figures["misreads"] > 0 or figures["done_failures"] > 0
        failed = failed or bad
        done = f"{figures['done_ns']:.1f}" if "done_ns" in figures else "none"
        lines += records.table_row([run, f"{figures['word_set']:g}", f"{figures['misreads']:g}", done, timing,
                                    "failed" if bad else "pass"])
    sets = sorted({int(figures["word_set"]) for _, figures, _, _ in results if figures is not None})
    for word_set in sets:
        shown = [(run, figures) for run, figures, _, _ in results
                 if figures is not None and int(figures["word_set"]) == word_set]
        lines += ["", f"Words of set {word_set} read, row by row:"]
        lines += records.table(["row", "expected"] + [run for run, _ in shown])
        for row, word in enumerate(array_walk_words.words(word_set)):
            lines += [f"   * - {row}", f"     - 0x{word:04X}"]
            for run, figures in shown:
                read, expected = figures["words"][row]
                if expected != f"0x{word:04X}":
                    raise RecordError(f"{run}: row {row} was checked against {expected}, not 0x{word:04X} "
                                      f"of word set {word_set}")
                lines.append(f"     - {read}")
    lines.append("")
    return "\n".join(lines), failed


def main(arguments=None):
    parser = records.parser("Write the record of the whole array's walk.")
    parser.add_argument("folders", nargs="+", type=Path, help="output folders of signoff sim array_walk")
    arguments = parser.parse_args(arguments)
    results = []
    try:
        for folder in arguments.folders:
            results += runs(folder)
        text, failed = document(results, arguments.command, records.today())
    except RecordError as error:
        return records.refuse("array_walk_record", error)
    return records.write("array_walk_record", arguments.record, text, failed)


if __name__ == "__main__":
    sys.exit(main())
