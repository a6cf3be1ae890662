import shutil
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import column_select  # noqa: E402
import column_switch  # noqa: E402
import sense_core  # noqa: E402


# SIZES

def test_switch_sizes_and_nets_come_from_the_cell():
    size = column_switch.cell_sizes("column_switch")["xmi"]
    assert (size["w"], size["l"], size["ng"]) == pytest.approx((400.0, 0.45, 20))
    assert size["as"] == pytest.approx(83.6e-6)
    assert size["nets"] == ("bf", "ren", "bl", "vss")
    assert size["model"] == "sg13_hv_nmos"


def test_select_sizes_come_from_the_drawn_cell(tmp_path):
    text = (column_select.CELLS / "column_select.spice").read_text()
    (tmp_path / "column_select.spice").write_text(text.replace("w=16u l=0.13u ng=2", "w=24u l=0.13u ng=3"))
    sizes = column_switch.cell_sizes("column_select", tmp_path)
    assert (sizes["xop"]["w"], sizes["xop"]["ng"]) == pytest.approx((24.0, 3))
    assert sizes["xrn1"]["nets"] == ("nr", "ren", "rm", "vss")
    assert "xms" not in sizes and "ccs" not in sizes


@pytest.mark.parametrize("line, message", [
    ("xm1 d g s vss sg13_hv_nmos w=4q l=0.45u ng=1", "4q"),
    ("xm1 d g s vss other_nmos w=4u l=0.45u ng=1", "no kit device"),
])
def test_bad_device_line_fails(tmp_path, line, message):
    (tmp_path / "cell.spice").write_text(f".subckt cell d g s vss\n{line}\n.ends cell\n")
    with pytest.raises(ValueError, match=message):
        column_switch.cell_sizes("cell", tmp_path)


def test_cell_without_devices_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\nxsub a b other\n.ends cell\n")
    with pytest.raises(ValueError, match="no device"):
        column_switch.cell_sizes("cell", tmp_path)


@pytest.mark.parametrize("ng, nets", [(1, ["s", "d"]), (2, ["s", "d", "s"]), (4, ["s", "d", "s", "d", "s"])])
def test_sources_on_the_even_strips(ng, nets):
    assert column_select.strip_nets({"nets": ("d", "g", "s", "b"), "ng": ng}) == nets


# DRAWN CELLS

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    column_switch.draw(folder / "column_switch.gds")
    column_select.draw(folder / "column_select.gds", switch_gds=folder / "column_switch.gds")
    return {name: gdstk.read_gds(str(folder / f"{name}.gds")) for name in ("column_switch", "column_select")}


def labels(library, name):
    top = next(cell for cell in library.top_level() if cell.name == name)
    return {label.text for label in top.labels}


def test_ports_are_labelled(drawn):
    assert labels(drawn["column_switch"], "column_switch") == {"bl", "bf", "ren", "vss"}
    assert labels(drawn["column_select"], "column_select") == {"bl", "bf", "col", "ren", "vdd", "vss", "cs"}


def test_select_holds_the_switch_as_a_subcell_without_labels(drawn):
    top = drawn["column_select"].top_level()
    assert [cell.name for cell in top] == ["column_select"]
    references = [reference.cell.name for reference in top[0].references]
    assert references == ["column_switch"]
    assert top[0].references[0].cell.labels == []


def test_switch_bars_take_the_program_current(drawn):
    top = drawn["column_switch"].top_level()[0]
    bars = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == sense_core.METAL3]
    widths = sorted(min(x1 - x0, y1 - y0) for (x0, y0), (x1, y1) in bars)
    assert len(widths) == 2 and widths[0] >= 8.0
    cuts = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == sense_core.VIA2]
    assert len(cuts) >= 2 * 40
