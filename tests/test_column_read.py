import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def subckt_lines(path, name):
    """Device lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in path.read_text().split("\n"):
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif inside and words and not line.startswith("*"):
            lines.append(" ".join(line.split(";")[0].split()))
    raise AssertionError(f"{path} has no whole subcircuit {name}")


def number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)", text)
    assert match, text
    return float(match[1]) * SCALE.get(match[2], 1.0)


def device(line):
    """Name, nodes, model and parameters of a MOSFET line."""
    words = line.split()
    parameters = dict(word.split("=") for word in words[6:])
    return words[0], words[1:5], words[5], {name: number(value) for name, value in parameters.items()}


def merged(lines, count=None):
    """Nodes, model and parameters of one device standing for lines, whose widths and junctions it sums."""
    devices = [device(line) for line in lines]
    assert count is None or len(devices) == count
    nodes, model = devices[0][1], devices[0][2]
    parameters = dict(devices[0][3])
    for _, other_nodes, other_model, other in devices[1:]:
        assert (other_nodes, other_model) == (nodes, model)
        assert {name: value for name, value in other.items() if name not in SUMMED} == \
            {name: value for name, value in parameters.items() if name not in SUMMED}
        for name in SUMMED:
            parameters[name] += other[name]
    return nodes, model, parameters


def same(found, expected):
    """Two (model, parameters) pairs alike, parameters to rounding."""
    assert found[0] == expected[0]
    assert found[1].keys() == expected[1].keys()
    for name, value in expected[1].items():
        assert found[1][name] == pytest.approx(value, rel=1e-9), name


def header_lines():
    """prog_header's device lines, its reference and output cells expanded in place."""
    top = subckt_lines(ROOT / "cells" / "prog_header.spice", "prog_header")
    assert "xreference pulse ren vsel ibias hg hold vwl vdd vprog vss header_reference" in top
    assert "xoutput hg bf vprog header_output" in top
    output = {"drain": "bf", "gate": "hg", "source": "vprog"}
    lines = [line for line in top if line.split()[-1] not in ("header_reference", "header_output")]
    lines += subckt_lines(ROOT / "cells" / "header_reference.spice", "header_reference")
    for line in subckt_lines(ROOT / "cells" / "header_output.spice", "header_output"):
        words = line.split()
        lines.append(" ".join(words[:1] + [output.get(word, word) for word in words[1:5]] + words[5:]))
    return lines


HEADER = header_lines()
READ = subckt_lines(ROOT / "benches" / "header_read.spice", "header_read")
OUTPUTS = [line for line in HEADER if re.match(r"xmh\d ", line)]


# HEADER IN READ

def test_header_read_copies_the_header():
    # every line but xmo's and the merged output's is the header's own; xmo's gate po sits at vss in a read
    header = set(HEADER)
    for line in READ:
        if line.startswith("xmo "):
            assert line.replace(" vss ", " po ", 1) in header
        elif not line.startswith("xmh "):
            assert line in header, line


def test_header_read_merges_the_nine_outputs():
    assert len(OUTPUTS) == 9
    output = device(next(line for line in READ if line.startswith("xmh ")))
    nodes, model, parameters = merged(OUTPUTS, 9)
    assert output[1] == nodes and "m" not in output[3]
    same(output[2:], (model, parameters))


def test_header_read_holds_every_device_on_bf():
    on_bf = {line.split()[0] for line in HEADER if "bf" in line.split()[1:4]}
    assert on_bf == {f"xmh{k}" for k in range(1, 10)} | {"xhold"}
    assert {line.split()[0] for line in READ if "bf" in line.split()[1:4]} == {"xmh", "xhold"}


# BENCH COLUMNS
# The mc and access benches read a few rows of the column and hold the rest idle as one fuse and
# one bit device: the rows they read are fuse_column's lines with bit_column's devices, the idle
# bit device is the idle rows' devices summed with its gate at vss, and the stubs are summed too.

COLUMN = (subckt_lines(ROOT / "cells" / "schematic" / "fuse_column.spice", "fuse_column")
          + subckt_lines(ROOT / "cells" / "bit_column.spice", "bit_column"))


def column_row(row):
    """fuse_column's lines of one row, with the deck's fuse parameter in place of the instance's."""
    names = (f"rf{row}", f"xmb{row}", f"cf{row}")
    lines = sorted((line for line in COLUMN if line.split()[0] in names), key=lambda line: names.index(line.split()[0]))
    return [line.replace(f"{{r{row}}}", f"{{rfuse{row}}}") for line in lines]


@pytest.mark.parametrize("path, name, rows", [
    ("benches/mc.sp", "column_mc", (0, 1, 2, 5)),
    ("benches/access_reads.spice", "column_access", tuple(range(10))),
])
def test_bench_column_reads_its_rows_as_the_cell(path, name, rows):
    lines = subckt_lines(ROOT / path, name)
    for row in rows:
        assert column_row(row) == [line for line in lines if line.split()[0] in (f"rf{row}", f"xmb{row}", f"cf{row}")]
    assert "cbf bf vss 40f" in lines and "cbf bf vss 40f" in COLUMN


@pytest.mark.parametrize("path, name, rows", [
    ("benches/mc.sp", "column_mc", (0, 1, 2, 5)),
    ("benches/access_reads.spice", "column_access", tuple(range(10))),
])
def test_bench_column_lumps_its_idle_rows(path, name, rows):
    lines = subckt_lines(ROOT / path, name)
    idle = [row for row in range(16) if row not in rows]
    bits = [line for line in COLUMN if re.match(rf"xmb({'|'.join(map(str, idle))}) ", line)]
    nodes, model, parameters = merged([" ".join(["x", "f", "g", "vss", "vss"] + line.split()[5:]) for line in bits],
                                      len(idle))
    lumped = device(next(line for line in lines if line.startswith("xmbidle ")))
    assert lumped[1] == ["fidle", "vss", "vss", "vss"]
    same(lumped[2:], (model, parameters))
    stub = next(line for line in lines if line.startswith("cfidle "))
    assert number(stub.split()[3]) == pytest.approx(len(idle) * 3e-15)
    assert all(line.split()[3] == "3f" for line in COLUMN if re.match(rf"cf({'|'.join(map(str, idle))}) ", line))
    assert len([line for line in lines if line.startswith("xmb")]) == len(rows) + 1


def test_access_column_holds_the_idle_fuses_in_parallel():
    lines = subckt_lines(ROOT / "benches" / "access_reads.spice", "column_access")
    fuse = next(line for line in lines if line.startswith("rfidle "))
    assert fuse.split()[1:3] == ["bf", "fidle"]
    assert re.findall(r"rfuse(\d+)", fuse) == [str(row) for row in range(10, 16)]


def test_mc_column_holds_twelve_idle_fuses():
    lines = subckt_lines(ROOT / "benches" / "mc.sp", "column_mc")
    fuse = next(line for line in lines if line.startswith("rfidle "))
    assert fuse.split()[1:] == ["bf", "fidle", "{ridle/12}"]
