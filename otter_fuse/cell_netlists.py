import sys
from pathlib import Path

from otter_fuse import records

# CELLS
# Each drawn column cell's configuration, the bench of its row, the configuration's variable that
# names the extracted netlist, and the figure that the row reads.
CELLS = {
    "bit_column": ("column", "column_netlist", "misreads"),
    "column_switch": ("switch", "switch_netlist", "errors"),
    "column_select": ("select", "select_netlist", "gap_ns"),
    "header_output": ("header", "header_netlist", "window_margin"),
    "column_program": ("column_program", "column_netlist", "window_margin"),
}
NETLISTS = ("merged", "magic")


def corner_figures(folder, bench):
    """{corner: {figure: value}} of every run of bench under a signoff sim output folder."""
    found = {}
    for run in records.run_folders(folder, bench):
        figures, reason = records.sample_figures(run / "post.log", needed=())
        if figures is None:
            raise records.RecordError(f"{run}: {reason}")
        found[run.name] = figures
    return found


def compare(cell, merged, magic):
    """Table rows (corner, figure, merged, Magic's, difference) and the failures, for one cell."""
    _, _, row_figure = CELLS[cell]
    rows, failures = [], []
    if set(merged) != set(magic):
        failures.append(f"{cell}: the netlists ran at {sorted(merged)} and {sorted(magic)}")
    for corner in sorted(set(merged) & set(magic)):
        for name in merged[corner]:
            if name not in magic[corner]:
                failures.append(f"{cell}, {corner}: Magic's run printed no {name}")
                continue
            first, second = merged[corner][name], magic[corner][name]
            rows.append((corner, name, first, second, first - second))
        if row_figure not in merged[corner]:
            failures.append(f"{cell}, {corner}: the merged run printed no {row_figure}")
    return rows, failures


def document(results, commands, date):
    lines = ["Drawn column cells on the merged and on Magic's netlist",
             "=======================================================", "",
             records.made_by("cell-netlists"), "",
             "Each drawn column cell's bench runs at the five corners on the cell's merged netlist,",
             "Magic's extraction with its parallel fingers merged as the benches take it, and again on",
             "Magic's own netlist, every finger its own MOSFET. Both carry the same extracted",
             "capacitance, and the kit's models are not invariant to merging fingers, so the two can",
             "differ a little. The row's own figure is marked with an asterisk.", ""]
    lines += records.commands(date, commands)
    failures = []
    for cell, outcome in results.items():
        lines += ["", cell, "-" * len(cell)]
        if isinstance(outcome, str):
            failures.append(f"{cell}: {outcome}")
            lines += ["", "No table: " + outcome]
            continue
        rows, found = outcome
        failures += found
        row_figure = CELLS[cell][2]
        lines += records.table(["corner", "figure", "merged", "Magic's", "merged less Magic's"])
        for corner, name, first, second, difference in rows:
            label = f"{name} *" if name == row_figure else name
            lines += records.table_row([corner, label, f"{first:.6g}", f"{second:.6g}", f"{difference:+.4g}"])
    lines += ["", "Failures", "--------", ""]
    lines += [f"- {failure}" for failure in failures] or ["Every run printed its figures on both netlists."]
    lines.append("")
    return "\n".join(lines), bool(failures)


def main(arguments=None):
    parser = records.parser("Write the record of the drawn column cells on both netlists.")
    parser.add_argument("--run", nargs=3, action="append", default=[], metavar=("CELL", "NETLIST", "FOLDER"),
                        help="a signoff sim output folder of a cell's bench on one netlist")
    arguments = parser.parse_args(arguments)
    folders = {}
    for cell, netlist, folder in arguments.run:
        if cell not in CELLS or netlist not in NETLISTS:
            return records.refuse("cell_netlists", f"unknown cell or netlist: {cell} {netlist}")
        folders.setdefault(cell, {})[netlist] = Path(folder)
    if not folders or any(set(pair) != set(NETLISTS) for pair in folders.values()):
        return records.refuse("cell_netlists", "every cell needs a run on each netlist")
    results = {}
    for cell, pair in folders.items():
        bench = CELLS[cell][0]
        try:
            results[cell] = compare(cell, corner_figures(pair["merged"], bench), corner_figures(pair["magic"], bench))
        except records.RecordError as error:
            results[cell] = str(error)
    text, failed = document(results, arguments.command, records.today())
    return records.write("cell_netlists", arguments.record, text, failed,
                         passed="every run printed its figures")


if __name__ == "__main__":
    sys.exit(main())
