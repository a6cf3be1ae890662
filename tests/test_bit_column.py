import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import bit_column  # noqa: E402
import sense_core  # noqa: E402

CELL = (ROOT / "cells" / "bit_column.spice").read_text()


# SIZES

def test_sizes_come_from_the_cell():
    assert bit_column.read_sizes() == (200.0, 0.45, 20)


def test_unequal_bit_devices_fail(tmp_path):
    path = tmp_path / "bit_column.spice"
    path.write_text(CELL.replace("xmb9 f9 g9 vss vss sg13_hv_nmos w=200u", "xmb9 f9 g9 vss vss sg13_hv_nmos w=180u"))
    with pytest.raises(ValueError, match="equal devices"):
        bit_column.read_sizes(path)


def test_missing_bit_device_fails(tmp_path):
    path = tmp_path / "bit_column.spice"
    path.write_text("\n".join(line for line in CELL.splitlines() if not line.startswith("xmb15 ")))
    with pytest.raises(ValueError, match="xmb15"):
        bit_column.read_sizes(path)


def fuse_column_instance(column):
    instance = re.search(r"(?m)^xbits (.*(?:\n\+.*)*)", column)[1].replace("\n+", " ").split()
    ports = re.search(r"(?m)^\.subckt bit_column (.*(?:\n\+.*)*)", CELL)[1].replace("\n+", " ").split()
    return instance, ports


def test_fuse_column_hangs_the_fuses_from_the_drawn_landings():
    column = (ROOT / "cells" / "fuse_column.spice").read_text()
    instance, ports = fuse_column_instance(column)
    assert instance[-1] == "bit_column" and instance[:-1] == ports
    assert not re.search(r"(?m)^(xmb|c)", column) and ".include" not in column
    assert re.findall(r"(?m)^rf(\d+) l\1 f\1 \{r\1\}$", column) == [str(row) for row in range(16)]
    wires = re.search(r"(?m)^xwires (.*)$", column)[1].split()
    assert wires == ["bf"] + [f"l{row}" for row in range(16)] + ["bit_column_wires"]


def test_schematic_fuse_column_keeps_its_estimated_loads():
    column = (ROOT / "cells" / "schematic" / "fuse_column.spice").read_text()
    instance, ports = fuse_column_instance(column)
    assert instance[-1] == "bit_column" and instance[:-1] == ports
    assert re.findall(r"(?m)^rf(\d+) bf f\1 \{r\1\}$", column) == [str(row) for row in range(16)]
    assert re.findall(r"(?m)^cf(\d+) f\1 vss 3f$", column) == [str(row) for row in range(16)]
    assert re.search(r"(?m)^cbf bf vss 40f$", column)


def test_configuration_lists_the_cell():
    config = tomllib.loads((ROOT / "signoff" / "bit_column.toml").read_text())
    cell = next(cell for cell in config["cell"] if cell["name"] == "bit_column")
    assert cell["schematic"] == ["cells/bit_column.spice"]
    assert config["include"] == ["signoff/bit_column.limits.toml"]


# DRAWING

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "bit_column.gds"
    _, table = bit_column.draw(path)
    return gdstk.read_gds(str(path)).top_level()[0], table, path


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def test_every_port_is_labelled_on_metal(drawn):
    cell = drawn[0]
    ports = re.search(r"(?m)^\.subckt bit_column (.*(?:\n\+.*)*)", CELL)[1].replace("\n+", " ").split()
    labels = {label.text: label for label in cell.labels}
    assert sorted(labels) == sorted(ports)
    for label in labels.values():
        layer = next(metal for metal, text in sense_core.TEXT.items() if text == (label.layer, label.texttype))
        assert any(polygon.contain(label.origin) for polygon in cell.polygons
                   if (polygon.layer, polygon.datatype) == layer), label.text


def test_rows_stand_at_the_pitch(drawn):
    markers = sorted(boxes(drawn[0], (44, 0)), key=lambda box: box[0][1])
    assert len(markers) == 16
    bottoms = [box[0][1] for box in markers]
    assert [b - a for a, b in zip(bottoms, bottoms[1:])] == pytest.approx([bit_column.PITCH] * 15)
    (x0, y0), (x1, y1) = drawn[0].bounding_box()
    assert (x1 - x0, y1 - y0) == pytest.approx((bit_column.WIDTH, bit_column.HEIGHT))


@pytest.mark.parametrize("x", [sum(bit_column.VSS) / 2, sum(bit_column.BF) / 2])
def test_fuse_line_and_return_carry_the_program_current(drawn, x):
    for layer in ((8, 0), (10, 0), (30, 0)):
        spans = [box for box in boxes(drawn[0], layer) if box[0][0] <= x <= box[1][0] and box[1][1] - box[0][1] > 300]
        assert spans, layer
        width = min(box[1][0] - box[0][0] for box in spans)
        assert width >= 8.0
    record = json.loads(drawn[2].with_suffix(".wires.json").read_text())
    for name in ("bf line per row", "vss return per row"):
        assert min(record["cuts"][name]) >= 40


def test_strips_are_strapped_at_their_widest(drawn):
    strips = [box for box in boxes(drawn[0], (10, 0)) if abs(box[1][1] - box[0][1] - bit_column.STRIP_MN) < 1e-6]
    assert len(strips) == 16 * 21
    record = json.loads(drawn[2].with_suffix(".wires.json").read_text())
    # a strip collects two fingers, 1.6 mA of the 16 mA, through at least four cuts a level
    assert min(record["cuts"]["drain strips"]) / 10 >= 4 and min(record["cuts"]["source strips"]) / 11 >= 4
    assert min(record["cuts"]["spine"]) >= 40
    assert bit_column.STRIP_M1 * 1.0 + bit_column.STRIP_MN * 2.0 >= 1.6


# RESISTANCE

def test_line_sheet_is_its_layers_in_parallel():
    ohms = bit_column.sheet({bit_column.METAL1: 10.0, bit_column.METAL2: 10.0})
    assert ohms == pytest.approx(1 / (10 / 0.135 + 10 / 0.103))


def test_ladder_adds_up_to_each_rows_path(drawn):
    table = drawn[1]
    text = drawn[2].with_name("bit_column_wires.spice").read_text()
    values = {fields[0]: float(fields[3]) for fields in map(str.split, text.splitlines()) if fields[0][0] == "r"}
    for row, entry in enumerate(table):
        along = sum(values[f"rline{below}"] for below in range(row + 1))
        assert along + values[f"rrow{row}"] == pytest.approx(entry["bf_to_drain"] + entry["source_to_vss"], rel=1e-4)


def test_each_row_up_adds_two_squares_of_each_line(drawn):
    table = drawn[1]
    step = 2 * bit_column.PITCH * bit_column.sheet({layer: bit_column.LINE for layer in bit_column.SHEET})
    totals = [entry["bf_to_drain"] + entry["source_to_vss"] for entry in table]
    assert [b - a for a, b in zip(totals, totals[1:])] == pytest.approx([step] * 15)


def test_tapered_strap_fed_from_one_end():
    # current rising evenly to the exit, narrow over the far half: (narrow + 7 wide) / 24 a um
    device = SimpleNamespace(y0=0.0, span=10.0, length=9.0, strips=[0] * 21, fingers=[0] * 20, contacts=10)
    drawn = {"device": device, "cuts": {"drain": [1e9, 1e9], "source": [1e9, 1e9]}, "spine_cuts": [1e9, 1e9]}
    lines = {"bf": [1e9, 1e9], "vss": [1e9, 1e9]}
    short = bit_column.resistance(drawn, lines)["source"]["strips"]
    device.length = 18.0
    long = bit_column.resistance(drawn, lines)["source"]["strips"]
    strip = bit_column.sheet({bit_column.METAL1: bit_column.STRIP_M1, bit_column.METAL2: bit_column.STRIP_MN,
                              bit_column.METAL3: bit_column.STRIP_MN})
    narrow = bit_column.sheet({bit_column.METAL1: bit_column.NARROW, bit_column.METAL2: bit_column.NARROW,
                               bit_column.METAL3: bit_column.NARROW})
    assert long - short == pytest.approx(9.0 * (narrow + 7 * strip) / 24 * 2 / 20)


# PLANTED FAULT

def test_fault_patch_applies_and_says_so(tmp_path):
    patch = ROOT / "tests" / "faults" / "bit_column_source_open.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "bit_column.py").write_text((ROOT / "layout" / "bit_column.py").read_text())
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
