import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sense_core import (  # noqa: E402
    BUILD, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, ROOT, THICKGATEOX, TOPMETAL1, TOPVIA1, VIA_SIZE,
    VIA_SPACE, Drawing, Mos, ntap, ring, snap,
)

# FLOORPLAN
# One pmosHV row of 362 fingers: a dummy on source at each end and the nine devices' fingers in
# order between them. Gates go up to a Metal1 bar and a Metal2 gate strap above the row. Every
# source strip climbs on a column of stacked vias into Metal3, Metal4 and Metal5 plates over the
# diffusion and a TopMetal1 plate over the whole cell, fed at its middle. Every drain strip drops
# on Metal2 to a drain bus of Metal2, Metal3 and Metal4 under the row.

DEVICES = 9
DUMMIES = 1                  # fingers at each end
STRIP_WIRE = 0.30            # Metal1 and Metal2 over each strip
GATE_BAR = (0.18, 0.60)      # Metal1 gate bar, above the diffusion
GATE_STRAP = (0.14, 0.64)    # Metal2 gate strap, above the diffusion
RING_GAP = 0.90              # diffusion to the outer edge of the well ring
RING_WIDTH = 0.36
WELL_MARGIN = 0.62           # NWell round the ring, which sits in the thick-oxide marker (NW.e1)
DRAIN_DROP = 1.5             # diffusion bottom to the drain bus
DRAIN_BUS = 8.0              # Metal2, Metal3 and Metal4, for 16 mA
TOPVIA_SIZE = 0.42
TOPVIA_SPACE = 0.42


def read_outputs(path=ROOT / "cells" / "header_output.spice"):
    """The output devices of the cell, which the row draws as equal devices in their order."""
    devices = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        devices.append({"name": fields[0].lower(), "model": fields[5], "w": _um(values["w"]),
                        "l": _um(values["l"]), "ng": int(values["ng"])})
    if len(devices) != DEVICES:
        raise ValueError(f"header_output holds {len(devices)} devices, not {DEVICES}")
    first = devices[0]
    for device in devices:
        if (device["model"], device["w"], device["l"], device["ng"]) != (first["model"], first["w"], first["l"],
                                                                         first["ng"]):
            raise ValueError(f"{device['name']} differs from {first['name']}; the row holds equal devices")
    if first["model"] != "sg13_hv_pmos":
        raise ValueError(f"the outputs are drawn as hv PMOS, not {first['model']}")
    return devices


def _um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise ValueError(f"size {text!r} is not in um")
    return float(match.group(1))


def via_column(drawing, x, y0, y1, bottom, top):
    """A column of stacked vias from metal index bottom to top over a strip from y0 to y1."""
    pitch = VIA_SIZE + VIA_SPACE
    rows = int((y1 - y0 - 0.11 - VIA_SIZE) / pitch + 1e-6) + 1
    drawing.via(x, (y0 + y1) / 2, bottom, top, rows=rows, upright=True)
    return rows


def topvia_array(drawing, x0, y0, x1, y1):
    """TopVia1 cuts filling a box of Metal5 with 0.1 um round them."""
    pitch = TOPVIA_SIZE + TOPVIA_SPACE
    columns = int((x1 - x0 - 0.2 - TOPVIA_SIZE) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - 0.2 - TOPVIA_SIZE) / pitch + 1e-6) + 1
    left = (x0 + x1) / 2 - ((columns - 1) * pitch + TOPVIA_SIZE) / 2
    bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + TOPVIA_SIZE) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            drawing.rect(TOPVIA1, x, y, x + TOPVIA_SIZE, y + TOPVIA_SIZE)
    return columns * rows


def draw_row(drawing, devices, x=0.0, y=0.0):
    """The output row with its straps; returns its ports, outline, finger map and cut counts."""
    size = devices[0]
    finger = size["w"] / size["ng"]
    fingers = DEVICES * size["ng"] + 2 * DUMMIES
    row = Mos(drawing, "pmosHV", x, y, finger * fingers, size["l"], fingers)
    strips = row.strips
    last = len(strips) - 1
    sources = [0, last] + list(range(DUMMIES, last, 2))
    drains = list(range(DUMMIES + 1, last - DUMMIES, 2))
    counts = {}

    # gates of the outputs, a Metal1 bar and the Metal2 strap over it
    real = range(DUMMIES, fingers - DUMMIES)
    row.gate("top", real)
    left = sum(row.fingers[DUMMIES]) / 2 - 0.13
    right = sum(row.fingers[fingers - DUMMIES - 1]) / 2 + 0.13
    bar = (row.y1 + GATE_BAR[0], row.y1 + GATE_BAR[1])
    drawing.rect(METAL1, left, bar[0], right, bar[1])
    strap = (row.y1 + GATE_STRAP[0], row.y1 + GATE_STRAP[1])
    drawing.rect(METAL2, left, strap[0], right, strap[1])
    gate_y = snap((bar[0] + bar[1]) / 2)
    for index in range(DUMMIES, fingers - DUMMIES, 4):
        drawing.via(sum(row.fingers[index]) / 2, gate_y, 0, 1)

    # dummies, their gates on the two source strips beside them
    for dummy, pair in ((0, (0, 1)), (fingers - 1, (last - 1, last))):
        row.gate("top", [dummy])
        x0, x1 = strips[pair[0]] - STRIP_WIRE / 2, strips[pair[1]] + STRIP_WIRE / 2
        drawing.rect(METAL1, x0, row.y1 + 0.18, x1, row.y1 + 0.34)
        for strip in pair:
            drawing.rect(METAL1, strips[strip] - STRIP_WIRE / 2, row.y0, strips[strip] + STRIP_WIRE / 2,
                         row.y1 + 0.34)

    # Metal1 over every strip, wide enough for its via column
    for strip in range(len(strips)):
        drawing.rect(METAL1, strips[strip] - STRIP_WIRE / 2, row.y0, strips[strip] + STRIP_WIRE / 2, row.y1)

    # sources: a column of Via1 to Via4 on each source strip into plates of Metal3 to Metal5
    # over the diffusion, and TopVia1 over the whole plate
    plate = (strips[0] - STRIP_WIRE / 2, row.y0 + 0.1, strips[-1] + STRIP_WIRE / 2, row.y1 - 0.1)
    counts["source_column"] = via_column(drawing, strips[sources[0]], row.y0, row.y1, 0, 4)
    for strip in sources[1:]:
        via_column(drawing, strips[strip], row.y0, row.y1, 0, 4)
    for layer in (METAL3, METAL4, METAL5):
        drawing.rect(layer, *plate)
    counts["topvia1"] = topvia_array(drawing, *plate)

    # drains: Via1 on each drain strip and a Metal2 drop to the drain bus
    bus = (row.y0 - DRAIN_DROP - DRAIN_BUS, row.y0 - DRAIN_DROP)
    for strip in drains:
        counts["drain_column"] = via_column(drawing, strips[strip], row.y0, row.y1, 0, 1)
        drawing.rect(METAL2, strips[strip] - STRIP_WIRE / 2, bus[1] - 0.1, strips[strip] + STRIP_WIRE / 2,
                     row.y1 - 0.135)
        counts["bus_column"] = via_column(drawing, strips[strip], bus[0], bus[1], 1, 3)
    bus_box = (strips[0] - STRIP_WIRE / 2, bus[0], strips[-1] + STRIP_WIRE / 2, bus[1])
    for layer in (METAL2, METAL3, METAL4):
        drawing.rect(layer, *bus_box)

    # n+ ring on source round the row, joined to the outer source strips, under one thick-oxide
    # marker with the row
    box = (row.x0 - RING_GAP, row.y0 - RING_GAP - 0.1, row.x1 + RING_GAP, strap[1] + 0.4 + RING_WIDTH)
    ring(drawing, ntap, *box, width=RING_WIDTH)
    middle = (row.y0 + row.y1) / 2
    drawing.rect(METAL1, box[0], middle - 0.5, strips[0] + STRIP_WIRE / 2, middle + 0.5)
    drawing.rect(METAL1, strips[-1] - STRIP_WIRE / 2, middle - 0.5, box[2], middle + 0.5)
    well = (box[0] - WELL_MARGIN, box[1] - WELL_MARGIN, box[2] + WELL_MARGIN, box[3] + WELL_MARGIN)
    drawing.rect(NWELL, *well)
    drawing.rect(THICKGATEOX, *well)

    # TopMetal1 over the whole cell
    top = (well[0], bus[0], well[2], well[3])
    drawing.rect(TOPMETAL1, *top)

    # finger map, by the x range of each device's gates
    place = {}
    half = (row.fingers[1][0] - row.fingers[0][1]) / 2
    for index, device in enumerate(devices):
        first = DUMMIES + index * size["ng"]
        last_finger = first + size["ng"] - 1
        place[device["name"]] = [snap(row.fingers[first][0] - half), snap(row.fingers[last_finger][1] + half)]

    centre = snap((strips[0] + strips[-1]) / 2)
    ports = {"gate": (METAL2, centre, snap(sum(strap) / 2)),
             "drain": (METAL2, centre, snap(sum(bus) / 2)),
             "source": (TOPMETAL1, centre, snap(middle))}
    geometry = {"row": (row.x0, row.y0, row.x1, row.y1), "well": well, "outline": top, "plate": plate,
                "drain_bus": bus_box, "gate_strap": (left, strap[0], right, strap[1]),
                "strip_pitch": snap(strips[1] - strips[0]), "sources": len(sources), "drains": len(drains)}
    return {"ports": ports, "place": place, "counts": counts, "geometry": geometry}


def write(drawing, path, layout):
    drawing.write(path)
    Path(path).with_suffix(".fingers.json").write_text(json.dumps(layout["place"], indent=1) + "\n")
    Path(path).with_suffix(".geometry.json").write_text(
        json.dumps({"counts": layout["counts"], "geometry": layout["geometry"]}, indent=1) + "\n")


def main():
    drawing = Drawing("header_output")
    layout = draw_row(drawing, read_outputs())
    for name, (layer, x, y) in layout["ports"].items():
        drawing.label(layer, name, x, y)
    path = BUILD / "header_output.gds"
    write(drawing, path, layout)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"header_output: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
