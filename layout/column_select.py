import json
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

from column_switch import cell_sizes  # noqa: E402
from sense_core import (  # noqa: E402
    BUILD, METAL1, METAL2, METAL3, METAL4, NWELL, ROOT, Drawing, Mos, ntap, pcell_kind, ptap, snap,
)

CELLS = ROOT / "cells"
SWITCH_GDS = BUILD / "column_switch.gds"

# FLOORPLAN
# The column switch's drawing sits at the bottom as a subcell. Its substrate ring's top edge
# carries the lv driver's vss rail, with the driver's NMOS row on it, a channel of Metal3 tracks
# over that row, and the PMOS row in its own NWell under the vdd rail. The lv devices stand
# 2.3 um and more from the switch's thick-oxide marker and the NWell over 12 um from the switch's
# diffusion, both well past the kit's spacings (TGO.b, NW.d1).
RAIL = 0.6                   # height of the vss and vdd rails
ROW_GAP = 0.8                # rail to the NMOS row
WELL_GAP = 2.2               # NMOS row top to PMOS row bottom
TRACK_PITCH = 0.65
DRIVER_X = 1.0

# name, by the driver's rows, left to right; the delay stack's two devices stand side by side
NMOS_ROW = ["xon", "xnn2", "xnn1", "xen", "xrn2", "xrn1"]
PMOS_ROW = ["xop", "xnp1", "xnp2", "xep", "xrp1", "xrp2"]
# bottom to top; cs lowest, so that its risers to the switch's gate bar cross no other track
TRACKS = ["cs", "n", "nm", "en", "nr", "rm", "col", "ren"]
CS_FINGERS = (1, 5, 9, 13, 17)   # odd fingers of the switch, between its gate vias


def strip_nets(size):
    """Nets of a device's strips, left to right: the sources on the even strips, as in the cells."""
    drain, _, source, _ = size["nets"]
    return [source if strip % 2 == 0 else drain for strip in range(int(size["ng"]) + 1)]


# SWITCH SUBCELL
# Its labels are dropped: the switch's ren is cs here, and a label inside the subcell would
# name that net after the top cell's ren.

def switch_cell(path=SWITCH_GDS):
    library = gdstk.read_gds(str(path))
    cell = next(c for c in library.cells if c.name == "column_switch")
    for label in list(cell.labels):
        cell.remove(label)
    summary = json.loads(Path(path).with_suffix(".json").read_text())
    return cell, summary


# DRIVER

class Driver:
    def __init__(self, drawing, sizes, base):
        self.drawing = drawing
        self.sizes = sizes
        self.vss = (base, base + RAIL)
        self.row = snap(base + RAIL + ROW_GAP)
        self.ends = {}

    def track(self, net):
        return snap(self.row + 0.05 + TRACKS.index(net) * TRACK_PITCH)

    def touch(self, net, x):
        low, high = self.ends.get(net, (x, x))
        self.ends[net] = (min(low, x), max(high, x))

    def place(self, name, x, bottom=None, vdd_rail=None):
        size = self.sizes[name]
        kind = pcell_kind(size["model"])
        nmos = kind == "nmos"
        if kind not in ("nmos", "pmos"):
            raise ValueError(f"{name} of the driver is drawn as an lv device, not {size['model']}")
        supply, rail = ("vss", sum(self.vss) / 2) if nmos else ("vdd", sum(vdd_rail) / 2)
        stub, top, landing = (METAL2, 1, (1, 2)) if nmos else (METAL4, 3, (2, 3))
        device = Mos(self.drawing, kind, x, self.row if nmos else bottom, size["w"], size["l"], int(size["ng"]))
        middle = (device.y0 + device.y1) / 2
        terminals = []
        for strip, net in enumerate(strip_nets(size)):
            if net == supply:
                device.strip_extend(strip, rail)
            else:
                terminals.append((device.strip_via(strip, middle, top), middle, net))
        gy = device.gate("top" if nmos else "bottom")
        gx = snap(device.x1 + 0.45)
        self.drawing.rect(METAL1, device.fingers[0][0], gy - 0.08, gx + 0.15, gy + 0.08)
        self.drawing.via(gx, gy, 0, top, upright=True)
        terminals.append((gx, gy, size["nets"][1]))
        for tx, ty, net in terminals:
            self.drawing.vwire(stub, tx, ty, self.track(net))
            self.drawing.via(tx, self.track(net), *landing)
            self.touch(net, tx)
        return device, gx + (0.65 if nmos else 0.75)

    def draw(self, x):
        nmos = []
        nx = x
        for name in NMOS_ROW:
            device, nx = self.place(name, nx)
            nmos.append(device)
        bottom = snap(max(d.y1 for d in nmos) + WELL_GAP)
        height = max(self.sizes[name]["w"] / self.sizes[name]["ng"] for name in PMOS_ROW)
        vdd_rail = (snap(bottom + height + 0.4), snap(bottom + height + 0.4 + RAIL))
        px = x
        for name in PMOS_ROW:
            _, px = self.place(name, px, bottom, vdd_rail)
        right = max(nx, px)

        ntap(self.drawing, x - 0.5, vdd_rail[0], right, vdd_rail[1])
        well = (x - 0.8, bottom - 0.8, right + 0.3, vdd_rail[1] + 0.3)
        self.drawing.rect(NWELL, *well)
        self.vdd = vdd_rail
        self.right = right
        self.well = well
        return self


# TOP

def draw(path, folder=CELLS, switch_gds=SWITCH_GDS):
    sizes = cell_sizes("column_select", folder)
    drawing = Drawing("column_select")
    switch, summary = switch_cell(switch_gds)
    drawing.cell.add(gdstk.Reference(switch, (0, 0)))
    ring = summary["box"]

    # driver on the switch ring's top edge, its vss rail abutting the ring
    driver = Driver(drawing, sizes, ring[3]).draw(DRIVER_X)
    left = 0.0
    right = max(driver.right, ring[2])
    ptap(drawing, left, driver.vss[0], right, driver.vss[1])

    # tracks; col and ren run on to the left edge for the level above
    for net in ("col", "ren"):
        driver.touch(net, left + 0.15)
    strips = summary["strips"]
    fingers = [snap((a + b) / 2) for a, b in zip(strips, strips[1:])]
    risers = [fingers[i] for i in CS_FINGERS if i < len(fingers)]
    for x in risers:
        driver.touch("cs", x)
    for net, (low, high) in driver.ends.items():
        drawing.hwire(METAL3, low, high, driver.track(net))

    # cs down to the switch's gate bar on Metal2
    gate = summary["gate"]
    for x in risers:
        drawing.vwire(METAL3, x, gate, driver.track("cs"))
        drawing.via(x, gate, 1, 2, upright=True)

    # PORTS AND PROBED NETS
    bars = summary["bars"]
    for net in ("bl", "bf"):
        x0, y0, x1, y1 = bars[net]
        drawing.label(METAL3, net, (x0 + x1) / 2, (y0 + y1) / 2)
    for net in ("col", "ren", "cs"):
        drawing.label(METAL3, net, left + 0.3 if net != "cs" else risers[0], driver.track(net))
    drawing.label(METAL1, "vss", (left + right) / 2, sum(driver.vss) / 2)
    drawing.label(METAL1, "vdd", (left + right) / 2, sum(driver.vdd) / 2)
    write(drawing.cell, path, keep=switch)

    blocks = {"column switch": ring, "driver": (left, driver.vss[0], right, driver.well[3])}
    Path(path).with_suffix(".blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")
    return drawing


def write(cell, path, keep):
    """The cell with its PCells flattened into it and the kept subcell placed as it is."""
    for reference in list(cell.references):
        if reference.cell is keep:
            continue
        for polygon in reference.get_polygons():
            cell.add(polygon)
        cell.remove(reference)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, keep)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    drawing = draw(BUILD / "column_select.gds")
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"column_select: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
