import json
import math
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sense_core import (  # noqa: E402
    BUILD, METAL1, METAL2, METAL3, METAL4, NWELL, ROOT, THICKGATEOX, TOPMETAL1, Drawing, Mos, ntap, pcell, ptap,
    ring, snap,
)

# FLOORPLAN
# The header output's drawing on the left. Its gate strap leaves at its right end for the block
# beside it, which holds every other device of the cell in one band level with the output's
# row, left to right: the pull device in its own well on source, the level shift's PMOS and the
# pass device in a well on vprog, the hv NMOS (level shift and fuse-line hold), and the hold's
# lv NOR. Every gate leaves through a via beyond its device, and every net runs on a Metal3
# track above the band, reached by Metal2 risers; bf alone drops to a track under the band
# that runs into the output's drain bus, and the pull device's source joins the output's
# source plates on Metal4. The level shift's rppd lie above the output as 95 um strips in
# series, with their ends at the block. The bf and source ports sit at the middle of the
# output's drain bus and source plate, where the output's own ports are, so that its straps
# are fed at their middles.

HEADER_GDS = BUILD / "header_output.gds"
BLOCK_GAP = 4.0              # output's well to the block
GROUP_GAP = 3.0              # between wells and device groups
DEVICE_GAP = 1.3             # between devices of a group, beyond each one's gate via
HV_RING_GAP = 1.4            # diffusion to the outer edge of an hv well's ring
TRACK_FIRST = 12.8
TRACK_PITCH = 0.8
TRACKS = ["hgc", "hg", "pq", "po", "pcol", "ren", "hold", "hm", "vprog", "vss", "vdd"]
BF_TRACK = -2.5              # inside the output's drain bus
SOURCE_Y = 5.0               # Metal4 from the pull device into the output's source plates
STRIP = 95.0                 # rppd strip length
STRIP_PITCH = 1.5
STRIP_FIRST = 23.0
STRIP_RIGHT = 7.0            # rppd right heads, this far left of the block
RISER_PITCH = 0.8


def read_devices(path=ROOT / "cells" / "column_program.spice"):
    devices = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or "=" not in line:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        model = next(f for f in fields[1:] if "=" not in f and f.startswith(("sg13", "rppd")))
        devices[fields[0].lower()] = {"model": model, **{key: _um(value) for key, value in values.items()}}
    return devices


def _um(text):
    scale = {"p": 1e-6, "u": 1.0}
    match = re.fullmatch(r"([0-9.eE+-]+)([pu]?)", text)
    if not match:
        raise ValueError(f"size {text!r} is not in um")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def track_y(net):
    return snap(TRACK_FIRST + TRACKS.index(net) * TRACK_PITCH)


class Block:
    """Devices in the band, with the reach of each net along its track."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.ends = {}

    def touch(self, net, x):
        low, high = self.ends.get(net, (x, x))
        self.ends[net] = (min(low, x), max(high, x))

    def riser(self, net, x, y, top=None):
        """Metal2 from a via at (x, y) up to the net's track."""
        self.drawing.vwire(METAL2, x, y, track_y(net))
        self.drawing.via(x, track_y(net), 1, 2)
        self.touch(net, x)

    def device(self, size, x, nets, gate, top=10.0):
        """A device whose diffusion ends at top, its strips on nets (None for a strip wired apart)."""
        kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "sg13_lv_nmos": "nmos",
                "sg13_lv_pmos": "pmos"}[size["model"]]
        ng = int(size["ng"])
        height = size["w"] / ng
        device = Mos(self.drawing, kind, x, top - height, size["w"], size["l"], ng)
        for strip, net in enumerate(nets):
            if net is not None:
                device.strip_via(strip, device.y1 - 0.4)
                self.riser(net, device.strips[strip], device.y1 - 0.4)
        gy = device.gate("top")
        gx = snap(device.x1 + 0.45)
        self.drawing.rect(METAL1, device.fingers[0][0], gy - 0.08, gx + 0.15, gy + 0.08)
        self.drawing.via(gx, gy, 0, 1)
        self.riser(gate, gx, gy)
        device.gate_x = gx
        return device

    def tap(self, tie, net, x, y0=0.0, y1=10.0):
        tie(self.drawing, x, y0, x + 0.36, y1)
        self.drawing.via(x + 0.18, y1 - 0.3, 0, 1)
        self.riser(net, x + 0.18, y1 - 0.3)


def hv_well(drawing, devices, bridge_strip, bridge_y):
    """Ring, NWell and thick-oxide marker round hv PMOS, the ring joined to a strip on its left."""
    x0 = min(d.x0 for d in devices) - HV_RING_GAP
    x1 = max(d.x1 for d in devices) + HV_RING_GAP
    box = (x0, min(d.y0 for d in devices) - 1.0, x1, max(d.y1 for d in devices) + 1.2)
    ring(drawing, ntap, *box, width=0.36)
    device, strip = bridge_strip
    drawing.rect(METAL1, box[0], bridge_y - 0.3, device.strips[strip] + 0.08, bridge_y + 0.3)
    well = (box[0] - 0.62, box[1] - 0.62, box[2] + 0.62, box[3] + 0.62)
    drawing.rect(NWELL, *well)
    drawing.rect(THICKGATEOX, *well)
    return well


def horizontal_rppd(drawing, size, x, y):
    """An rppd PCell turned to run along x, body from x to x + l, centred on y; returns its head x."""
    cell = pcell("rppd", w=f"{size['w']}u", l=f"{STRIP}u")
    drawing.cell.add(gdstk.Reference(cell, (snap(x), snap(y + size["w"] / 2)), rotation=-math.pi / 2))
    return snap(x - 0.28), snap(x + STRIP + 0.28)


def resistors(drawing, sizes, block, right):
    """xrq as two strips and xro as four, in series, each end on a Metal2 riser to its track."""
    strips = []
    for name in ("xrq", "xro"):
        count = sizes[name]["l"] / STRIP
        if abs(count - round(count)) > 1e-6:
            raise ValueError(f"{name} of {sizes[name]['l']} um is no whole number of {STRIP} um strips")
        strips += [name] * int(round(count))
    if strips != ["xrq"] * 2 + ["xro"] * 4:
        raise ValueError(f"the strips are drawn for xrq of two and xro of four, not {strips}")
    heads = []
    for index, name in enumerate(strips):
        y = snap(STRIP_FIRST + index * STRIP_PITCH)
        left, head = horizontal_rppd(drawing, sizes[name], right - STRIP - 0.28, y)
        heads.append((left, head, y))

    # series joins: left ends of 0-1, 2-3 and 4-5, right ends of 3-4
    for first, end in ((0, 0), (2, 0), (4, 0), (3, 1)):
        x = heads[first][end]
        drawing.rect(METAL1, x - 0.15, heads[first][2], x + 0.15, heads[first + 1][2])

    # ends: xrq from vprog to pq, xro from po to vss
    for index, net in ((0, "vprog"), (1, "pq"), (2, "po"), (5, "vss")):
        _, hx, hy = heads[index]
        riser = snap(hx + 1.0 + RISER_PITCH * index)
        drawing.via(hx, hy, 0, 1)
        drawing.hwire(METAL2, hx, riser, hy)
        drawing.vwire(METAL2, riser, hy, track_y(net))
        drawing.via(riser, track_y(net), 1, 2)
        block.touch(net, riser)
    return (heads[0][0] - 0.7, STRIP_FIRST - 1.0, heads[0][1] + 0.7, heads[-1][2] + 1.0)


def draw(path):
    sizes = read_devices()
    drawing = Drawing("column_program")
    # the output's port labels would name this cell's nets, so the placed copy goes without them
    header = gdstk.read_gds(str(HEADER_GDS)).top_level()[0]
    for label in list(header.labels):
        header.remove(label)
    geometry = json.loads(HEADER_GDS.with_suffix(".geometry.json").read_text())["geometry"]
    drawing.cell.add(gdstk.Reference(header, (0, 0)))
    block = Block(drawing)
    x = snap(geometry["well"][2] + BLOCK_GAP + HV_RING_GAP + 0.62)

    # pull device, its well on source
    pull = block.device(sizes["xpull"], x, [None, "hgc"], "po")
    pull.strip_via(0, SOURCE_Y, top=3)
    drawing.hwire(METAL4, geometry["plate"][2] - 2.0, pull.strips[0], SOURCE_Y, 0.5)
    well_b = hv_well(drawing, [pull], (pull, 0), SOURCE_Y + 2.0)

    # level shift PMOS and the pass device, their well on vprog
    x = snap(well_b[2] + GROUP_GAP + HV_RING_GAP + 0.62)
    shift = block.device(sizes["xpp"], x, ["vprog", "po"], "pq")
    x = snap(shift.gate_x + DEVICE_GAP)
    passing = block.device(sizes["xpass"], x, ["hgc", "hg", "hgc"], "pq")
    well_a = hv_well(drawing, [shift, passing], (shift, 0), 8.0)

    # hv NMOS on vss, with a substrate tie on their left
    x = snap(well_a[2] + GROUP_GAP)
    block.tap(ptap, "vss", x)
    x = snap(x + 1.5)
    level = block.device(sizes["xpn"], x, ["vss", "pq"], "pcol")
    x = snap(level.gate_x + DEVICE_GAP)
    hold = block.device(sizes["xhold"], x, ["vss", None], "hold")
    hold.strip_via(1, 0.4)
    drawing.vwire(METAL2, hold.strips[1], 0.4, BF_TRACK)
    drawing.via(hold.strips[1], BF_TRACK, 1, 2)
    drawing.hwire(METAL3, geometry["drain_bus"][2] - 2.0, hold.strips[1], BF_TRACK)
    drawing.rect(THICKGATEOX, level.x0 - 0.27, level.y0 - 0.52, hold.x1 + 0.27, hold.y1 + 0.52)

    # hold NOR in lv devices, its PMOS in a well on vdd
    x = snap(hold.gate_x + GROUP_GAP + 1.0)
    block.tap(ptap, "vss", x, 8.0, 10.0)
    x = snap(x + 0.9)
    first = block.device(sizes["xhn1"], x, ["vss", "hold"], "ren")
    second = block.device(sizes["xhn2"], snap(first.gate_x + DEVICE_GAP), ["vss", "hold"], "pcol")
    x = snap(second.gate_x + GROUP_GAP)
    block.tap(ntap, "vdd", x, 7.0, 10.0)
    well_x = x - 0.4
    x = snap(x + 0.9)
    upper = block.device(sizes["xhp1"], x, ["vdd", "hm"], "ren")
    lower = block.device(sizes["xhp2"], snap(upper.gate_x + DEVICE_GAP), ["hm", "hold"], "pcol")
    drawing.rect(NWELL, well_x, 6.6, lower.gate_x + 0.6, 10.9)

    # hgc leaves the output's gate strap at its right end
    strap = geometry["gate_strap"]
    drop = snap(strap[2] - 0.5)
    drawing.vwire(METAL2, drop, (strap[1] + strap[3]) / 2, track_y("hgc"))
    drawing.via(drop, track_y("hgc"), 1, 2)
    block.touch("hgc", drop)

    # level shift rppd above the output
    left_block = geometry["well"][2] + BLOCK_GAP
    bank = resistors(drawing, sizes, block, snap(left_block - STRIP_RIGHT))

    # tracks and ports
    for net, (low, high) in block.ends.items():
        drawing.hwire(METAL3, low, high, track_y(net))
    right = max(high for _, high in block.ends.values())
    for net in ("pcol", "ren", "hg", "vprog", "vss", "vdd"):
        drawing.label(METAL3, net, block.ends[net][1], track_y(net))
    bus = geometry["drain_bus"]
    drawing.label(METAL3, "bf", (bus[0] + bus[2]) / 2, (bus[1] + bus[3]) / 2)
    drawing.label(TOPMETAL1, "source", (geometry["outline"][0] + geometry["outline"][2]) / 2,
                  (geometry["plate"][1] + geometry["plate"][3]) / 2)
    write(drawing, path)
    outline = {"output": geometry["outline"], "rppd": bank, "block": (left_block, geometry["outline"][1], right,
                                                                      track_y(TRACKS[-1]) + 0.5)}
    Path(path).with_suffix(".blocks.json").write_text(json.dumps(outline, indent=1) + "\n")

    # finger map: the output's devices where the output is placed, at the origin
    places = json.loads(HEADER_GDS.with_suffix(".fingers.json").read_text())
    Path(path).with_suffix(".fingers.json").write_text(json.dumps(places, indent=1) + "\n")
    return drawing


def write(drawing, path):
    """The cell with the output as a subcell; the PCells are flattened into the top cell."""
    top = drawing.cell
    for reference in list(top.references):
        if reference.cell.name != "header_output":
            top.remove(reference)
            for polygon in gdstk.Cell("flat").add(reference).flatten().polygons:
                top.add(polygon)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    drawing = draw(BUILD / "column_program.gds")
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"column_program: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
