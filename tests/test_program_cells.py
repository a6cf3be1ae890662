from pathlib import Path

import pytest

from otter_fuse import overstress

ROOT = Path(__file__).resolve().parents[1]
CELLS = overstress.read_cells([ROOT / "cells" / f"{name}.spice" for name in (
    "header_reference", "header_output", "prog_header", "column_program", "program_wires")])
COLUMNS = range(16)
SOURCE_OHMS = 1e-3 / 16e-3     # 1 mV under the diode at 16 mA


def resistors(cell):
    """Plain resistors of a cell: name, its two nodes and its value in ohm."""
    found, inside = {}, False
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] == "r":
            found[words[0]] = (words[1], words[2], float(words[3]))
    return found


# PORTS
# the array's schematic instantiates these cells by position

@pytest.mark.parametrize("cell, ports", [
    ("header_reference", "pulse ren vsel ibias hg hold vwl vdd vprog vss"),
    ("header_output", "gate drain source"),
    ("column_program", "pcol ren hg bf source vdd vprog vss"),
    ("prog_header", "pulse ren vsel ibias bf vwl vdd vprog vss"),
    ("program_wires", " ".join(["vprog vbank"] + [f"src{c}" for c in COLUMNS] + [f"out{c}" for c in COLUMNS]
                               + [f"bf{c}" for c in COLUMNS] + [f"vssc{c}" for c in COLUMNS] + ["vss"])),
])
def test_ports(cell, ports):
    assert CELLS[cell].ports == tuple(ports.split())


def test_column_output_is_the_header_output():
    instances = {instance.name: instance for instance in CELLS["column_program"].instances}
    assert instances["xoutput"].cell == "header_output"
    assert instances["xoutput"].nodes == ("hgc", "bf", "source")


# WIRES

def test_every_source_strap_within_1_mv():
    values = resistors("program_wires")
    for c in COLUMNS:
        assert values[f"rsrc{c}"][:2] == ("vbank", f"src{c}")
        assert 0 < values[f"rsrc{c}"][2] <= SOURCE_OHMS


def test_far_column_is_the_worst_place():
    values = resistors("program_wires")
    assert values["rsrc15"][2] == max(values[f"rsrc{c}"][2] for c in COLUMNS)
    assert values["rbf15"][2] == max(values[f"rbf{c}"][2] for c in COLUMNS)
    assert values["rbf15"][:2] == ("out15", "bf15")


def test_column_vss_reaches_the_pin():
    values = resistors("program_wires")
    node, total = "vssc15", 0.0
    while node != "vss":
        step = [value for value in values.values() if value[0] == node]
        assert len(step) == 1, node
        node, total = step[0][1], total + step[0][2]
    assert total == pytest.approx(320 / 30 * 0.0145 + 15 * 0.0145 + 2.5 * 0.0145, rel=1e-4)
