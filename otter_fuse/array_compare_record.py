import sys
from pathlib import Path

from otter_fuse import array_compare, array_walks, records
from otter_fuse.records import FIGURE, RecordError


def side_figures(folder, bench):
    """Every figure of the one run of bench under a signoff sim output folder."""
    logs = sorted(Path(folder).glob(f"spec/{bench}/*/post.log"))
    if len(logs) != 1:
        raise RecordError(f"{folder}: {len(logs)} post logs of {bench}, not one")
    found = {}
    for line in logs[0].read_text().splitlines():
        if line.startswith("Traceback"):
            raise RecordError(f"{logs[0]}: the post stopped")
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    rows, columns = array_compare.ROWS_WALKED, array_compare.COLUMNS
    needed = [f"sense_mv_{k}_{c}" for k in range(rows) for c in range(columns)]
    needed += [f"select_rise_ns_{k}_{c}" for k in range(rows) for c in range(columns)]
    needed += [f"row_rise_ns_{k}" for k in range(rows)] + [f"vwl_error_pct_{k}" for k in range(rows)] + ["misreads"]
    seconds = records.run_seconds(logs[0].parent)
    if seconds is not None:
        found["seconds"] = seconds
    missing = [name for name in needed if name not in found]
    if missing:
        raise RecordError(f"{logs[0]}: no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return found


def fuse_ohms(row, column):
    word = array_walks.WALKS[0].words[row]
    return "1 kohm" if (word >> column) & 1 else "300 ohm"


def document(reduced, whole, commands, date):
    rows, columns = array_compare.ROWS_WALKED, array_compare.COLUMNS
    reads = [(k, c) for k in range(rows) for c in range(columns)]
    sense = [(k, c, reduced[f"sense_mv_{k}_{c}"], whole[f"sense_mv_{k}_{c}"]) for k, c in reads]
    selects = [(k, c, reduced[f"select_rise_ns_{k}_{c}"], whole[f"select_rise_ns_{k}_{c}"]) for k, c in reads]
    worst_sense = max(sense, key=lambda read: abs(read[3] - read[2]))
    worst_select = max(selects, key=lambda read: abs(read[3] - read[2]))
    least = [min(abs(r) for _, _, r, _ in sense), min(abs(w) for _, _, _, w in sense)]

    lines = ["Reduced array against the whole array", "=====================================", "",
             records.made_by("array-compare"), "",
             "The array's read bench runs on a reduced array, with rows 2 to 15 of every column as one",
             "driver and one bit device of m = 14 (benches/array_rows.spice). Here the same two-row walk,",
             "row 0 holding 0xA5C3 and row 1 its complement, is read at slow (ss, 0.9 V, -40 C, wcs) on",
             "the reduced array and on the whole one, with rows 2 to 15 at 300 ohm on both. The sense",
             f"signal is X - VG {array_compare.BEFORE_STROBE * 1e9:.1f} ns before each strobe. A gate's rise runs "
             "from wl or col",
             f"crossing VDD/2 to the gate reaching {array_compare.GATE_LEVEL:.0%} of VDD. Both sides simulate the "
             "sense core's",
             "merged extracted netlist and the other cells' schematics.", ""]
    lines += records.commands(date, commands)
    lines += records.table(["figure", "reduced", "whole", "whole less reduced"])

    def row(name, left, right, unit, digits=2):
        return [f"   * - {name}", f"     - {left:.{digits}f} {unit}", f"     - {right:.{digits}f} {unit}",
                f"     - {right - left:+.{digits}f} {unit}"]

    lines += row("least sense signal magnitude", least[0], least[1], "mV", 1)
    k, c, left, right = worst_sense
    lines += row(f"sense signal of the read that differs most, row {k} column {c}", left, right, "mV", 1)
    for k in range(rows):
        lines += row(f"row {k} gate rise", reduced[f"row_rise_ns_{k}"], whole[f"row_rise_ns_{k}"], "ns")
    lines += row("slowest select gate rise", max(r for _, _, r, _ in selects), max(w for _, _, _, w in selects), "ns")
    k, c, left, right = worst_select
    lines += row(f"select gate rise that differs most, row {k} column {c}", left, right, "ns", 3)
    for k in range(rows):
        lines += row(f"vwl from VDD at row {k}'s first strobe", reduced[f"vwl_error_pct_{k}"],
                     whole[f"vwl_error_pct_{k}"], "%", 3)
    lines += ["   * - misreads", f"     - {reduced['misreads']:g}", f"     - {whole['misreads']:g}", "     -"]
    if reduced.get("seconds") and whole.get("seconds"):
        lines += row("run time, one ngspice thread", reduced["seconds"], whole["seconds"], "s", 0)

    lines += ["", "Every read:"]
    lines += records.table(["row", "column", "fuse", "reduced, mV", "whole, mV", "difference, mV",
                            "select rise, reduced, ns", "select rise, whole, ns"])
    for (k, c, left, right), (_, _, select_left, select_right) in zip(sense, selects):
        lines += [f"   * - {k}", f"     - {c}", f"     - {fuse_ohms(k, c)}", f"     - {left:.1f}",
                  f"     - {right:.1f}", f"     - {right - left:+.1f}", f"     - {select_left:.3f}",
                  f"     - {select_right:.3f}"]
    lines.append("")
    failed = reduced["misreads"] > 0 or whole["misreads"] > 0
    return "\n".join(lines), failed


def main(arguments=None):
    parser = records.parser("Write the comparison of the reduced array with the whole one.")
    parser.add_argument("--reduced", type=Path, required=True, help="output folder of signoff sim array_compare")
    parser.add_argument("--whole", type=Path, required=True, help="output folder of signoff sim array_compare_whole")
    arguments = parser.parse_args(arguments)
    try:
        reduced = side_figures(arguments.reduced, "array_compare")
        whole = side_figures(arguments.whole, "array_compare_whole")
    except RecordError as error:
        return records.refuse("array_compare_record", error)
    text, failed = document(reduced, whole, arguments.command, records.today())
    return records.write("array_compare_record", arguments.record, text, failed, passed="no misread",
                         missed="with misreads")


if __name__ == "__main__":
    sys.exit(main())
