import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import header_output  # noqa: E402
from sense_core import GATPOLY, Drawing, boxes  # noqa: E402


@pytest.fixture(scope="module")
def row():
    drawing = Drawing("header_output")
    devices = header_output.read_outputs()
    return drawing, devices, header_output.draw_row(drawing, devices)


# FINGER MAP
# The merge gives each device the fingers that the map's x range holds, so each range must hold
# exactly that device's fingers, in the row's order, with the dummies outside every range.

def test_each_range_holds_its_own_fingers(row):
    drawing, devices, layout = row
    drawing.cell.flatten()
    centres = sorted((x0 + x1) / 2 for x0, y0, x1, y1 in boxes(drawing.cell, GATPOLY) if y1 - y0 > 5)
    place = layout["place"]
    assert list(place) == [device["name"] for device in devices]
    for device in devices:
        low, high = place[device["name"]]
        assert sum(low <= x < high for x in centres) == device["ng"]
    inside = [x for x in centres if any(low <= x < high for low, high in place.values())]
    assert len(inside) == len(centres) - 2 * header_output.DUMMIES
    assert centres[0] not in inside and centres[-1] not in inside


def test_unequal_outputs_are_refused(tmp_path):
    text = (ROOT / "cells" / "header_output.spice").read_text().replace("ng=40", "ng=20", 1)
    (tmp_path / "header_output.spice").write_text(text)
    with pytest.raises(ValueError, match="differs from"):
        header_output.read_outputs(tmp_path / "header_output.spice")
