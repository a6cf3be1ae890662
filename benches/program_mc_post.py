import argparse
import os
import re
import sys
from pathlib import Path

from otter_fuse import figures


def vector_names(line="bf", row=1):
    """The fuse line, the programmed fuse's lower end, its resistance and vprog, as the deck prints them."""
    return (f"v({line})", f"v(xcolumn.f{row})", f"@r.xcolumn.rf{row}[resistance]", "v(vprog)")


def read_values(path, names):
    """Values that the deck printed as 'name = value', one a line, each name once."""
    path = Path(path)
    if not path.is_file():
        raise figures.MeasureError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise figures.MeasureError(f"{path}:{number}: not 'name = value': {line.strip()!r}")
        name, text = match.groups()
        if name in found:
            raise figures.MeasureError(f"{path}:{number}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise figures.MeasureError(f"{path}:{number}: non-numeric value {text!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise figures.MeasureError(f"{path}: no value printed for {missing}")
    return found


def main(folder, deck="program_mc", line="bf", row=1):
    fuse_line, fuse_end, fuse, supply = vector_names(line, row)
    values = read_values(Path(folder) / f"{deck}.txt", (fuse_line, fuse_end, fuse, supply))
    ohms = values[fuse]
    if not ohms > 0:
        raise figures.MeasureError(f"bench fuse of {ohms:g} ohm")
    current = (values[fuse_line] - values[fuse_end]) / ohms

    figures.print_figure("prog_ma", current, unit="mA")
    figures.print_figure("header_v", values[supply] - values[fuse_line], unit="V")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=".")
    parser.add_argument("--deck", default="program_mc", help="the deck's name, which names its output file")
    parser.add_argument("--line", default="bf", help="the programmed column's fuse line")
    parser.add_argument("--row", type=int, default=1, help="the programmed row")
    options = parser.parse_args()
    main(os.environ.get("SIGNOFF_DIR", options.folder), options.deck, options.line, options.row)
