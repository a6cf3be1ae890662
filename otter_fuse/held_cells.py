import json
import sys
from pathlib import Path

from otter_fuse import records


def report_lines(name, path):
    """The page's lines for one signoff report, and whether it falls short of SIGNOFF PASS."""
    path = Path(path)
    if not path.is_file():
        return ["", name, "-" * len(name), "", f"No report at {path}: the run did not end."], True
    try:
        report = json.loads(path.read_text())
        verdict, checks = report["verdict"], report["checks"]
    except (ValueError, KeyError, TypeError) as error:
        return ["", name, "-" * len(name), "", f"Unreadable report {path}: {error}"], True
    lines = ["", name, "-" * len(name), "", f"Verdict: SIGNOFF {verdict}."]
    lines += records.table(["check", "status", "items"])
    for check, body in checks.items():
        items = "; ".join(f"{item['name']}: {item['text']}" for item in body.get("items", [])) or "none"
        lines += records.table_row([check, body.get("status", "none"), items])
    return lines, verdict != "PASS"


def main(arguments=None):
    parser = records.parser("Write the record of the drawn cells whose configurations CI does not run.")
    parser.add_argument("--report", nargs=2, action="append", default=[], metavar=("NAME", "REPORT"),
                        help="a configuration's name and its report.json")
    arguments = parser.parse_args(arguments)
    if not arguments.report:
        return records.refuse("held_cells", "no report given")
    lines = ["Drawn cells outside CI", "======================", "", records.made_by("program-cells"), "",
             "The header output and the column program cell are drawn, extracted and signed off in",
             "configurations of their own (signoff/header_output.toml and column_program.toml), which CI does not run because its",
             "CPU time has no room for them (signoff/pending, ci_cpu_budget). Each run below is signoff's",
             "whole run of one configuration: DRC, LVS, extraction and the locked row at the five corners.", ""]
    lines += records.commands(records.today(), arguments.command)
    failed = False
    for name, path in arguments.report:
        found, short = report_lines(name, path)
        lines += found
        failed = failed or short
    lines.append("")
    return records.write("held_cells", arguments.record, "\n".join(lines), failed, passed="every run passed")


if __name__ == "__main__":
    sys.exit(main())
