import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import sense_core  # noqa: E402

IMPORT = "import sys; sys.path.insert(0, 'layout'); import sense_core; sense_core._klayout_library()"


# PCELL LIBRARY
# signoff builds a fault's drawing while another drawing may be importing the library, and the
# library writes its preprocessed modules under fixed names in the temporary folder.

def test_pcell_library_imports_at_once():
    runs = [subprocess.Popen([sys.executable, "-c", IMPORT], cwd=ROOT, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True) for _ in range(6)]
    results = [(run.wait(timeout=300), run.stdout.read()) for run in runs]
    failed = [output for code, output in results if code != 0]
    assert not failed, failed[0]


# SIZES

REFERENCE = """.subckt ref_leg blr ren vss
xmir blr ren nrt vss sg13_hv_nmos w={w} l=0.5u ng={ng} as=1p ad=1p ps=1u pd=1u
xrref nrt nrb vss rppd w=4u l=8.22u
xmbr nrb ren vss vss sg13_hv_nmos w=200u l=0.45u ng=10 as=1p ad=1p ps=1u pd=1u
.ends ref_leg
"""


@pytest.fixture
def cells(tmp_path):
    for name in ["sense_core"] + sense_core.core_cells():
        shutil.copy(ROOT / "cells" / f"{name}.spice", tmp_path)
    return tmp_path


# CELL LIST
# The drawing reads its cells from sense_core's instance lines; the configurations list them for LVS.

def test_core_cells_come_from_the_instance_lines(cells):
    text = (cells / "sense_core.spice").read_text().replace("xlatch outp outn ren dout vdd vss sr_latch\n", "")
    (cells / "sense_core.spice").write_text(text)
    assert "sr_latch" not in sense_core.core_cells(cells)
    assert "ref_leg" in sense_core.core_cells(cells)
    assert "column_switch" not in sense_core.core_cells(cells)


def test_core_with_no_instance_fails(tmp_path):
    (tmp_path / "sense_core.spice").write_text(".subckt sense_core a b\n.ends sense_core\n")
    with pytest.raises(ValueError, match="no cell"):
        sense_core.core_cells(tmp_path)


def test_configurations_list_the_drawn_cells():
    listed = tomllib.loads((ROOT / "signoff" / "sense_core_cell.toml").read_text())["cell"][0]["schematic"]
    drawn = ["cells/sense_core.spice"] + [f"cells/{name}.spice" for name in sense_core.core_cells()]
    assert sorted(listed) == sorted(drawn)
    for config in ("otter_fuse.toml", "sense_core.toml"):
        include = tomllib.loads((ROOT / "signoff" / config).read_text())["include"]
        assert "signoff/sense_core_cell.toml" in include


def test_replica_size_reaches_the_drawing(cells):
    (cells / "ref_leg.spice").write_text(REFERENCE.format(w="240u", ng=24))
    size = sense_core.read_sizes(cells)["xmir"]
    assert size["w"] == pytest.approx(240.0)
    assert size["l"] == pytest.approx(0.5)
    assert size["ng"] == 24
    assert sense_core.pcell_kind(size["model"]) == "nmosHV"


def test_garbled_size_fails(cells):
    (cells / "ref_leg.spice").write_text(REFERENCE.format(w="240q", ng=24))
    with pytest.raises(ValueError, match="240q"):
        sense_core.read_sizes(cells)


def test_missing_cell_fails(cells):
    (cells / "ref_leg.spice").unlink()
    with pytest.raises(FileNotFoundError):
        sense_core.read_sizes(cells)


def test_unknown_model_has_no_pcell():
    with pytest.raises(ValueError, match="nokit_nmos"):
        sense_core.pcell_kind("nokit_nmos")


# FINGERS

def test_finger_width():
    assert sense_core.finger_width(400.0, 40) == pytest.approx(10.0)
    assert sense_core.finger_width(0.5, 2) == pytest.approx(0.25)
    assert sense_core.finger_width(0.35, 1) == pytest.approx(0.35)


@pytest.mark.parametrize("w, ng", [(0.5, 3), (0.255, 1), (4.0, 0), (4.0, 2.5)])
def test_finger_the_pcell_cannot_draw_fails(w, ng):
    with pytest.raises(ValueError):
        sense_core.finger_width(w, ng)


# DRAWN CORE

@pytest.fixture(scope="module")
def core(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "sense_core.gds"
    sense_core.draw(sense_core.read_sizes(), path)
    return gdstk.read_gds(str(path)).top_level()[0]


def test_ports_and_probed_nets_are_labelled(core):
    names = {label.text for label in core.labels}
    ports = set("ibias ren sae bl dout vg nwell vdd vss".split())
    assert ports <= names
    assert {"blr", "x", "vc"} <= names
    assert "bf" not in names


def test_bl_lands_on_wide_metal_at_the_top_edge(core):
    layer, texttype = sense_core.TEXT[sense_core.METAL3]
    labels = [label for label in core.labels if label.text == "bl"]
    assert len(labels) == 1
    label = labels[0]
    assert (label.layer, label.texttype) == (layer, texttype)
    x, y = label.origin
    under = [polygon.bounding_box() for polygon in core.polygons
             if (polygon.layer, polygon.datatype) == sense_core.METAL3
             and polygon.contain(label.origin)]
    assert under
    (x0, y0), (x1, y1) = max(under, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    assert min(x1 - x0, y1 - y0) >= 2.0
    assert y1 == pytest.approx(core.bounding_box()[1][1])


def test_hv_row_is_under_one_thick_oxide_marker(core):
    markers = [polygon.bounding_box() for polygon in core.polygons
               if (polygon.layer, polygon.datatype) == sense_core.THICKGATEOX]
    assert len(markers) == 3          # one in each of Mbr's and Mir's PCells, and the row's
    (x0, y0), (x1, y1) = max(markers, key=lambda box: box[1][0] - box[0][0])
    for (bx0, by0), (bx1, by1) in markers:
        assert x0 <= bx0 and bx1 <= x1 and y0 <= by0 and by1 <= y1
