import os
import re
import sys
from pathlib import Path

from otter_fuse import measure

NAMES = ("v(bf)", "v(xcolumn.f1)", "@r.xcolumn.rf1[resistance]", "v(vprog)")


def read_values(path):
    """Values that the deck printed as 'name = value', one a line, each name once."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise measure.MeasureError(f"{path}:{number}: not 'name = value': {line.strip()!r}")
        name, text = match.groups()
        if name in found:
            raise measure.MeasureError(f"{path}:{number}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: non-numeric value {text!r}") from None
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise measure.MeasureError(f"{path}: no value printed for {missing}")
    return found


def main(folder):
    values = read_values(Path(folder) / "program_mc.txt")
    ohms = values["@r.xcolumn.rf1[resistance]"]
    if not ohms > 0:
        raise measure.MeasureError(f"bench fuse of {ohms:g} ohm")
    current = (values["v(bf)"] - values["v(xcolumn.f1)"]) / ohms

    measure.print_figure("prog_ma", current, unit="mA")
    measure.print_figure("header_v", values["v(vprog)"] - values["v(bf)"], unit="V")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
