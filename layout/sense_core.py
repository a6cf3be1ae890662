import json
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25),
        TOPMETAL1: (126, 25)}

# RULES
# The few that the drawing code places by; the kit's deck checks the rest.
CONT_SIZE = 0.16
CONT_SPACE = 0.18
VIA_SIZE = 0.19
VIA_SPACE = 0.22
WIRE = 0.30         # Metal2 and up, wide enough for a via with 0.055 all round
WIRE_SPACE = 0.30
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# PCELLS
# The kit's PCells run in KLayout, one device at a time; each is written once under
# build/layout/pcells and read back into gdstk with its labels dropped, because the PCells'
# own texts (sub!, well) would name nets in the extraction.

_PCELLS = {}


def _klayout_library():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for folder in (kit, kit / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import klayout.db
    # The kit's library writes each preprocessed module to <tempdir>/<module>_pre.py, loads it
    # and removes it, so two drawings built at once (the signed-off core and a fault's copy)
    # remove each other's files. A private temporary folder for the import keeps them apart.
    shared_tempdir = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="otter_fuse_pcells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared_tempdir
    return klayout.db


def pcell(name, **params):
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = re.sub(r"[^A-Za-z0-9_]", "p", key)
    if key in _PCELLS:
        return _PCELLS[key]
    db = _klayout_library()
    path = BUILD / "pcells" / f"{key}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if device is None:
        raise RuntimeError(f"PCell {name} {params} was not made")
    top = layout.create_cell(key)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    top.write(str(path))
    library = gdstk.read_gds(str(path))
    cell = next(c for c in library.cells if c.name == key)
    cell.flatten()
    for label in list(cell.labels):
        cell.remove(label)
    _PCELLS[key] = cell
    return cell


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


# DRAWING

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        layer, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    # wires on one metal, by their centre line
    def hwire(self, layer, x0, x1, y, width=WIRE):
        return self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=WIRE):
        return self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def via(self, x, y, bottom, top, columns=1, rows=1, upright=False):
        """Via stack from metal index bottom to top (0 is Metal1), with landing pads."""
        pitch = VIA_SIZE + VIA_SPACE
        span_x = (columns - 1) * pitch + VIA_SIZE
        span_y = (rows - 1) * pitch + VIA_SIZE
        for level in range(bottom, top):
            for column in range(columns):
                for row in range(rows):
                    vx = x - span_x / 2 + column * pitch
                    vy = y - span_y / 2 + row * pitch
                    self.rect(VIAS[level], vx, vy, vx + VIA_SIZE, vy + VIA_SIZE)
        for level in range(bottom, top + 1):
            # Metal2 and up keep their minimum area of 0.144 um2 even as a lone pad, so
            # their pads are 0.3 by 0.5 um, long along the layer's own direction (Metal3
            # runs across, the others up), which lets strips 0.51 um apart each carry one
            if level == 0:
                pad_x = pad_y = 0.055
            elif METALS[level] == METAL3 and not upright:
                pad_x, pad_y = max(0.055, 0.25 - span_x / 2), 0.055
            else:
                pad_x, pad_y = 0.055, max(0.055, 0.25 - span_y / 2)
            self.rect(METALS[level], x - span_x / 2 - pad_x, y - span_y / 2 - pad_y,
                      x + span_x / 2 + pad_x, y + span_y / 2 + pad_y)

    def contacts(self, x0, y0, x1, y1):
        """Contacts in a row or column filling the box (which encloses them)."""
        pitch = CONT_SIZE + CONT_SPACE
        count_x = max(1, int((x1 - x0 - CONT_SIZE) / pitch + 1e-6) + 1)
        count_y = max(1, int((y1 - y0 - CONT_SIZE) / pitch + 1e-6) + 1)
        start_x = (x0 + x1) / 2 - ((count_x - 1) * pitch + CONT_SIZE) / 2
        start_y = (y0 + y1) / 2 - ((count_y - 1) * pitch + CONT_SIZE) / 2
        for i in range(count_x):
            for j in range(count_y):
                cx = start_x + i * pitch
                cy = start_y + j * pitch
                self.rect(CONT, cx, cy, cx + CONT_SIZE, cy + CONT_SIZE)

    def write(self, path):
        self.cell.flatten()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))


# TRANSISTORS

PCELL_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV",
               "sg13_hv_pmos": "pmosHV"}


def pcell_kind(model):
    if model not in PCELL_KINDS:
        raise ValueError(f"no PCell draws {model!r}")
    return PCELL_KINDS[model]


def finger_width(w, ng):
    # The kit's PCells draw a finger under 0.3 um that is no multiple of 10 nm without its
    # contacts, and KLayout goes on, so such a size stops the drawing instead.
    if ng < 1 or int(ng) != ng:
        raise ValueError(f"finger count {ng} is not a whole number")
    finger = w / ng
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError(f"a finger of {finger:.4f} um under 0.3 um is no multiple of 10 nm")
    return finger


class Mos:
    """A placed MOS PCell: its diffusion strips (source and drain, left to right) and fingers."""

    def __init__(self, drawing, kind, x, y, w, l, ng=1):
        self.drawing = drawing
        self.kind = kind
        finger_width(w, ng)
        cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        drawing.place(cell, x, y)
        activ = max(boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.x0, self.y0, self.x1, self.y1 = (snap(activ[0] + x), snap(activ[1] + y),
                                              snap(activ[2] + x), snap(activ[3] + y))
        self.strips = [snap((b[0] + b[2]) / 2 + x) for b in boxes(cell, METAL1)]
        self.fingers = [(snap(b[0] + x), snap(b[2] + x)) for b in boxes(cell, GATPOLY)]
        if len(self.strips) != ng + 1 or len(self.fingers) != ng:
            raise RuntimeError(f"{kind} {w}/{l} ng={ng}: {len(self.strips)} strips, {len(self.fingers)} fingers")

    @property
    def top(self):
        return self.y1

    @property
    def bottom(self):
        return self.y0

    def gate(self, side, fingers=None, contacts=True):
        """Poly bar over the chosen fingers' ends, with a contacted Metal1 bar; returns its centre y."""
        fingers = range(len(self.fingers)) if fingers is None else fingers
        chosen = [self.fingers[i] for i in fingers]
        left = min(f[0] for f in chosen)
        right = max(f[1] for f in chosen)
        if side == "top":
            poly = (self.y1 + 0.11, self.y1 + 0.41)
        else:
            poly = (self.y0 - 0.41, self.y0 - 0.11)
        centres = [(f0 + f1) / 2 for f0, f1 in chosen]
        left = min(left, min(centres) - CONT_SIZE / 2 - 0.07)
        right = max(right, max(centres) + CONT_SIZE / 2 + 0.07)
        self.drawing.rect(GATPOLY, left, poly[0], right, poly[1])
        middle = (poly[0] + poly[1]) / 2
        if contacts:
            for f0, f1 in chosen:
                fx = (f0 + f1) / 2
                self.drawing.rect(CONT, fx - CONT_SIZE / 2, middle - CONT_SIZE / 2,
                                  fx + CONT_SIZE / 2, middle + CONT_SIZE / 2)
            xs = [(f0 + f1) / 2 for f0, f1 in chosen]
            self.drawing.rect(METAL1, min(xs) - CONT_SIZE / 2 - 0.05, middle - CONT_SIZE / 2,
                              max(xs) + CONT_SIZE / 2 + 0.05, middle + CONT_SIZE / 2)
        return snap(middle)

    def strip_via(self, strip, y, top=1):
        """Via from a diffusion strip's Metal1 up to Metal2 (or higher) at height y."""
        x = self.strips[strip]
        self.drawing.via(x, y, 0, top, upright=True)
        return x

    def strip_extend(self, strip, y):
        """Metal1 of a strip carried on to height y, for a rail."""
        x = self.strips[strip]
        self.drawing.rect(METAL1, x - 0.08, min(y, self.y0), x + 0.08, max(y, self.y1))
        return x


# TAPS

def ptap(drawing, x0, y0, x1, y1):
    """Substrate tie on vss: p+ diffusion under Metal1."""
    drawing.rect(ACTIV, x0, y0, x1, y1)
    drawing.rect(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    drawing.rect(METAL1, x0, y0, x1, y1)
    _tap_contacts(drawing, x0, y0, x1, y1)


def ntap(drawing, x0, y0, x1, y1):
    """Well tie: n+ diffusion under Metal1; the caller draws the NWell round it."""
    drawing.rect(ACTIV, x0, y0, x1, y1)
    drawing.rect(METAL1, x0, y0, x1, y1)
    _tap_contacts(drawing, x0, y0, x1, y1)


def _tap_contacts(drawing, x0, y0, x1, y1):
    if x1 - x0 >= y1 - y0:
        drawing.contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    else:
        drawing.contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)


def ring(drawing, tie, x0, y0, x1, y1, width=0.36, bottom=True):
    """Closed tap ring whose outer edge is the box; bottom=False where a rail closes it."""
    if bottom:
        tie(drawing, x0, y0, x1, y0 + width)
    tie(drawing, x0, y1 - width, x1, y1)
    tie(drawing, x0, y0 + width, x0 + width, y1 - width)
    tie(drawing, x1 - width, y0 + width, x1, y1 - width)


# SIZES
# Device sizes are read from the cells, so a change of size in a cell reaches the drawing.

def core_cells(folder=ROOT / "cells"):
    """The children of sense_core, by the instance lines of its cell."""
    children = []
    for line in (Path(folder) / "sense_core.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            children.append(fields[-1])
    if not children:
        raise ValueError("cells/sense_core.spice instantiates no cell")
    return children


def read_sizes(folder=ROOT / "cells"):
    sizes = {}
    for cell in core_cells(folder):
        for line in (Path(folder) / f"{cell}.spice").read_text().splitlines():
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            if not values:
                continue
            sizes[fields[0].lower()] = {key: number(value) for key, value in values.items()}
            sizes[fields[0].lower()]["model"] = next(f for f in fields[1:] if "=" not in f and f.startswith(("sg13", "rppd", "cap")))
    return sizes


def number(text):
    """A SPICE size in um (areas in um2 for p, which stands for pico-m2)."""
    scale = {"p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([pnum]?)", text)
    if not match:
        raise ValueError(f"size {text!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# RESISTORS

class Resistor:
    """A placed rppd PCell: body from y to y + l, with a Metal1 head at each end."""

    def __init__(self, drawing, x, y, w, l):
        cell = pcell("rppd", w=f"{w}u", l=f"{l}u")
        drawing.place(cell, x, y)
        self.drawing = drawing
        self.x0, self.x1 = snap(x), snap(x + w)
        self.y0, self.y1 = snap(y), snap(y + l)
        self.centre = snap(x + w / 2)
        self.bottom_head = snap(y - 0.28)
        self.top_head = snap(y + l + 0.28)

    def via(self, end, top=1, dx=0.0):
        y = self.bottom_head if end == "bottom" else self.top_head
        self.drawing.via(self.centre + dx, y, 0, top)
        return snap(self.centre + dx), y


def dummy_strip(drawing, x, y, w, l):
    """Poly strip beside a resistor row, with no contact, so it is no device."""
    drawing.rect(GATPOLY, x, y - 0.43, x + w, y + l + 0.43)


# FLOORPLAN
# Left to right: clamp bias under the MIM, bleed and reference rppd, the hv row of the
# replicas, clamp pair, the VG well with the mirror and the StrongARM input pair, then the
# StrongARM and the SR latch.

RAIL = (0.0, 0.6)            # vss rail and substrate tie along the bottom
ROW = 1.4                    # bottom of the NMOS rows
VG_BUS = 4.4                 # x and vg run straight from the clamp pair into the mirror
X_BUS = 6.0
MIRROR = 2.6                 # bottom of the mirror's diffusion


def bottom_rail(drawing, x0, x1):
    ptap(drawing, x0, RAIL[0], x1, RAIL[1])


# CLAMP PAIR
# Eight two-finger islands in ABBA ABBA, Mcc as A and Mcr as B, each around its own drain,
# with a dummy finger on vss between islands and at both ends. Four Metal2 buses run over
# the row: bl and blr on the sources, x and vg on the drains.

CLAMP_ORDER = "ABBAABBA"


def clamp_pair(drawing, sizes, x):
    cc, cr = sizes["xmcc"], sizes["xmcr"]
    if cc["w"] != cr["w"] or cc["l"] != cr["l"] or cc["ng"] != 8:
        raise ValueError("the clamp pair is drawn as eight two-finger islands of equal devices")
    finger = cc["w"] / cc["ng"]
    length = cc["l"]
    height = finger
    buses = {"bl": ROW + 0.9, "blr": ROW + 1.9, "vg": VG_BUS, "x": X_BUS}
    gate_y = None
    left = x
    drains = []

    def dummy(x):
        device = Mos(drawing, "nmos", x, ROW, finger, length, 1)
        for strip in range(2):
            device.strip_extend(strip, sum(RAIL) / 2)
        y = device.gate("bottom")
        drawing.rect(METAL1, device.strips[0] - 0.08, y - 0.08, device.strips[1] + 0.08, y + 0.08)
        return device

    for side in CLAMP_ORDER:
        device = dummy(x)
        x = device.x1 + 0.3
        island = Mos(drawing, "nmos", x, ROW, 2 * finger, length, 2)
        source, drain = ("bl", "x") if side == "A" else ("blr", "vg")
        island.strip_via(0, buses[source])
        island.strip_via(2, buses[source])
        island.strip_via(1, buses[drain])
        if side == "A":
            drains.append(island.strips[1])
        gate_y = island.gate("top")
        x = island.x1 + 0.3
    last = dummy(x)
    right = last.x1

    for net, y in buses.items():
        drawing.hwire(METAL2, left, right, y, 0.5)
    drawing.rect(METAL1, left + 0.5, gate_y - 0.08, right - 0.5, gate_y + 0.08)
    return {"left": left, "right": right, "buses": buses, "vc": gate_y, "top": ROW + height, "x_drains": drains}


# X LOAD
# The 44 kohm rppd from x to vg stands above the clamp pair as twenty equal strips in series,
# joined at alternate ends, with both ends at the bottom over the x and vg buses.

LOAD_STRIPS = 20
LOAD_PITCH = 1.4


def x_load(drawing, sizes, x, y):
    size = sizes["xrload"]
    length = snap(size["l"] / LOAD_STRIPS)
    if abs(length * LOAD_STRIPS - size["l"]) > 1e-6:
        raise ValueError(f"the x load's {size['l']} um does not split into {LOAD_STRIPS} equal strips")
    strips = [Resistor(drawing, x + i * LOAD_PITCH, y, size["w"], length) for i in range(LOAD_STRIPS)]
    for i, (left, right) in enumerate(zip(strips, strips[1:])):
        head = left.top_head if i % 2 == 0 else left.bottom_head
        drawing.rect(METAL1, left.centre, head - 0.15, right.centre, head + 0.15)
    for strip, bus in ((strips[0], X_BUS), (strips[-1], VG_BUS)):
        hx, hy = strip.via("bottom", 2)
        drawing.vwire(METAL3, hx, hy, bus)
        drawing.via(hx, bus, 1, 2)
    return strips


# MIRROR WELL
# M1 and M2 share only their vdd source, so their fingers go in pairs around their own drain,
# sixteen pairs in ABBA order (M1 as A), in one row that starts and ends on a vdd strip with a
# dummy finger beyond it. Every gate is on vg and every source on vdd; the drains land on the
# vg or the x bus. The StrongARM input pair sits at the right end in the same well.

MIRROR_ORDER = "ABBA" * 4


def mirror_well(drawing, sizes, x):
    m1, m2 = sizes["xm1"], sizes["xm2"]
    pairs = len(MIRROR_ORDER)
    if m1["w"] != m2["w"] or m1["l"] != m2["l"]:
        raise ValueError("the mirror pair is drawn as one row of equal devices")
    finger = m1["w"] / pairs
    fingers = 2 * pairs + 2
    row = Mos(drawing, "pmos", x, MIRROR, finger * fingers, m1["l"], fingers)
    vdd_rail = (row.top + 0.35, row.top + 0.85)

    # sources and dummies on vdd
    sources = [0, fingers] + list(range(1, fingers, 2))
    for strip in sources:
        row.strip_extend(strip, vdd_rail[0] + 0.1)
    drawing.rect(METAL1, row.strips[0] - 0.08, vdd_rail[0], row.strips[-1] + 0.08, vdd_rail[1])
    for dummy in (0, fingers - 1):
        y = row.gate("top", [dummy])
        fx = sum(row.fingers[dummy]) / 2
        drawing.rect(METAL1, fx - 0.13, y - 0.08, fx + 0.13, vdd_rail[0] + 0.1)

    # drains, gates
    for pair, side in enumerate(MIRROR_ORDER):
        row.strip_via(2 + 2 * pair, VG_BUS if side == "A" else X_BUS)
    gate_y = row.gate("bottom", range(1, fingers - 1))
    for pair in range(0, pairs, 2):
        fx = sum(row.fingers[1 + 2 * pair]) / 2
        drawing.via(fx, gate_y, 0, 1)
        drawing.vwire(METAL2, fx, gate_y, VG_BUS)
    mirror = {"row": row, "vdd": vdd_rail, "gate": gate_y}
    pair = input_pair(drawing, sizes, row.x1 + 1.5, mirror)
    drawing.rect(METAL2, row.x0, X_BUS - 0.25, pair["x_gate"] + 0.25, X_BUS + 0.25)
    drawing.rect(METAL2, row.x0, VG_BUS - 0.25, pair["vg_gate"] + 0.25, VG_BUS + 0.25)
    for net, y in pair["exits"].items():
        start = pair["left"].strips[0] if net == "tail" else pair["left" if net == "dp" else "right"].strips[1]
        drawing.hwire(METAL3, start, pair["right"].x1 + 3.0, y)

    # n+ ring on the nwell port, p+ ring on vss round the well; the ring's top side stands
    # 0.24 um above the 0.5 um vdd rail, over the 0.22 um that Metal1 keeps beside a line wider
    # than 0.3 um over a run of more than 1 um (M1.e)
    box = (row.x0 - 0.9, gate_y - 0.75, pair["right"].x1 + 1.4, vdd_rail[1] + 0.6)
    ring(drawing, ntap, *box)
    well = (box[0] - 0.3, box[1] - 0.3, box[2] + 0.3, box[3] + 0.3)
    drawing.rect(NWELL, *well)
    width = RAIL[1] - RAIL[0]
    guard = (well[0] - 0.4 - width, RAIL[0], well[2] + 0.4 + width, well[3] + 0.4 + width)
    ring(drawing, ptap, *guard, width=width, bottom=False)
    mirror.update(pair=pair, ring=box, well=well, guard=guard)
    return mirror


def input_pair(drawing, sizes, x, mirror):
    """StrongARM input pair in the vg well: inp on x at the left, inn on vg at the right."""
    size = sizes["xinp"]
    if size != sizes["xinn"] or size["ng"] % 2:
        raise ValueError("the input pair is drawn as two equal devices with an even finger count")
    top = mirror["row"].top
    y = top - size["w"] / size["ng"]
    left = Mos(drawing, "pmos", x, y, size["w"], size["l"], int(size["ng"]))
    right = Mos(drawing, "pmos", left.x1 + 1.2, y, size["w"], size["l"], int(size["ng"]))
    exits = {net: track_y(net, CHANNEL) for net in ("tail", "dp", "dn")}
    if min(exits.values()) < y + 0.25 or max(exits.values()) > top - 0.25:
        raise ValueError(f"the pair's exits {exits} miss its diffusion, {y} to {top}")

    # gates, through a via beyond each device's outer strip
    for device, net in ((left, "x"), (right, "vg")):
        gy = device.gate("bottom")
        outer = device.x0 - 0.55 if device is left else device.x1 + 0.55
        drawing.rect(METAL1, min(outer, device.x0), gy - 0.08, max(outer, device.x1), gy + 0.08)
        if net == "x":
            x_gate = outer
            drawing.via(outer, gy, 0, 1)
            drawing.vwire(METAL2, outer, gy, X_BUS, 0.5)
        else:
            vg_gate = outer
            drawing.via(outer, gy, 0, 2)
            drawing.vwire(METAL3, outer, gy, VG_BUS)
            drawing.via(outer, VG_BUS, 1, 2)

    # sources to tail, drains to dp and dn, each strip onto its Metal3 exit, which runs on
    # as the net's track in the strobe logic's channel
    for device, drain in ((left, "dp"), (right, "dn")):
        for strip in range(len(device.strips)):
            device.strip_via(strip, exits[drain if strip % 2 else "tail"], 2)
    return {"left": left, "right": right, "exits": exits, "x_gate": x_gate, "vg_gate": vg_gate}


# BLEEDS AND REFERENCE
# The bleed and reference rppd stand side by side, with a dummy strip at each end. The bleeds'
# ren switches stand under them, with their drains rising on Metal2 to the lower heads, and
# the upper heads drop on Metal3 to the bl and blr buses. The reference's heads are left for
# its replicas, which stand beside the row.

RESISTORS = 7.0              # bottom of the rppd bodies


def bleeds_and_reference(drawing, sizes, right, buses):
    rbc, rref, rbr = sizes["xrbc"], sizes["xrref"], sizes["xrbr"]
    gap = 1.0
    widths = [rbc["w"], rref["w"], rbr["w"]]
    x = right - 2.0 - sum(widths) - 3 * gap - rbr["w"]
    dummy_length = max(rbc["l"], rref["l"], rbr["l"])
    dummy_strip(drawing, x - gap - rbc["w"], RESISTORS, rbc["w"], dummy_length)
    resistors = []
    for size in (rbc, rref, rbr):
        resistors.append(Resistor(drawing, x, RESISTORS, size["w"], size["l"]))
        x += size["w"] + gap
    dummy_strip(drawing, x, RESISTORS, rbr["w"], dummy_length)
    left = resistors[0].x0 - gap - rbc["w"]

    # ren switches under the bleeds, sources on the vss rail
    bleeds = (resistors[0], resistors[2])
    gates = []
    for resistor, name in zip(bleeds, ("xsbc", "xsbr")):
        size = sizes[name]
        ng = int(size["ng"])
        device = Mos(drawing, "nmos", 0, ROW, size["w"], size["l"], ng)
        shift = resistor.centre - (device.x0 + device.x1) / 2
        drawing.cell.remove(drawing.cell.references[-1])
        device = Mos(drawing, "nmos", shift, ROW, size["w"], size["l"], ng)
        for strip in range(0, ng + 1, 2):
            device.strip_extend(strip, sum(RAIL) / 2)
        drain_y = ROW + size["w"] / ng - 0.5
        drains = [device.strip_via(strip, drain_y) for strip in range(1, ng + 1, 2)]
        drawing.hwire(METAL2, min(drains), max(drains), drain_y, 0.5)
        resistor.via("bottom")
        drawing.vwire(METAL2, resistor.centre, drain_y, resistor.bottom_head, 0.4)
        gates.append(device.gate("top"))
        gates[-1] = (device, gates[-1])

    # upper heads of the bleeds to the buses
    for resistor, net in zip(bleeds, ("bl", "blr")):
        hx, hy = resistor.via("top", 2)
        drawing.vwire(METAL3, hx, hy, buses[net])
        drawing.via(hx, buses[net], 1, 2)
    ren_y = max(y for _, y in gates)
    for device, y in gates:
        drawing.rect(METAL1, device.fingers[0][0], y - 0.08, device.fingers[-1][1], ren_y + 0.08)
    drawing.rect(METAL1, gates[0][0].fingers[0][0], ren_y - 0.08, gates[-1][0].fingers[-1][1], ren_y + 0.08)
    for net in ("bl", "blr"):
        drawing.rect(METAL2, left - 1.0, buses[net] - 0.25, right, buses[net] + 0.25)
    return {"left": left, "right": right, "ren": ren_y, "resistors": resistors, "reference": resistors[1],
            "switches": [d for d, _ in gates]}


# REPLICAS
# Mbr and Mir stand in that order in one hv row under one thick-oxide marker, between the bleed
# row and the clamp pair, beside the reference rppd. Every source and drain is on the blr bus,
# the vss rail, the nrb line on Metal4 under the row of resistors, or a Metal3 riser to nrt
# above the row. The gates share a Metal2 bar on ren, which taps the ren line in the gap
# between the two.

HV_GAP = 1.5
NRB_Y = 4.5                  # Metal4, below the bleed switches' ren drop
REPLICA_WIRE = 2.0           # nrt and nrb, in series with the reference


def replicas(drawing, sizes, right, buses, ren_line):
    names = ("xmbr", "xmir")
    kinds = {pcell_kind(sizes[name]["model"]) for name in names}
    if kinds != {"nmosHV"}:
        raise ValueError(f"the replicas are drawn as hv NMOS, not {kinds}")

    # place from the right, 2 um short of the clamp pair
    devices = {}
    x = right - 2.0
    for name in reversed(names):
        size = sizes[name]
        ng = int(size["ng"])
        device = Mos(drawing, "nmosHV", 0, ROW, size["w"], size["l"], ng)
        drawing.cell.remove(drawing.cell.references[-1])
        device = Mos(drawing, "nmosHV", x - device.x1, ROW, size["w"], size["l"], ng)
        devices[name] = device
        x = device.x0 - HV_GAP
    mbr, mir = (devices[name] for name in names)
    # A substrate tie on vss stands in the gap between the two, rising from the rail to the
    # row's top: the bottom rail alone is 20.8 um from the row's top end, and N+ diffusion keeps
    # within 20 um of a tie (LU.b). The gap puts every part of both rows within 17.5 um of it.
    row_top = max(d.top for d in devices.values())
    tie = snap((mbr.x1 + mir.x0) / 2)
    ptap(drawing, tie - 0.18, RAIL[1], tie + 0.18, row_top)
    marker = (mbr.x0 - 0.27, ROW - 0.52, mir.x1 + 0.27, row_top + 0.52)
    drawing.rect(THICKGATEOX, *marker)
    for net in ("bl", "blr"):
        drawing.rect(METAL2, marker[0] - 1.0, buses[net] - 0.25, right, buses[net] + 0.25)

    # Widen blr over Mir, so that the reference current sees a few ohms of Metal2 on its way to
    # the clamps.
    drawing.rect(METAL2, mir.x0, buses["blr"] - 0.25, mir.x1, buses["blr"] + 2.75)

    # sources on the outer strips, as in the cells
    ends = {}
    for device, source, drain in ((mir, "nrt", "blr"), (mbr, "vss", "nrb")):
        for strip in range(len(device.strips)):
            net = drain if strip % 2 else source
            if net == "vss":
                device.strip_extend(strip, sum(RAIL) / 2)
            elif net in buses:
                device.strip_via(strip, buses[net])
            else:
                y, top = (NRB_Y, 3) if net == "nrb" else (device.top - 0.6, 2)
                ends.setdefault(net, (y, []))[1].append(device.strip_via(strip, y, top))

    # gates
    for device in devices.values():
        gate_y = device.gate("top")
        for finger in range(0, len(device.fingers), 2):
            drawing.via(sum(device.fingers[finger]) / 2, gate_y, 0, 1)
    tap = snap((mbr.x1 + mir.x0) / 2)
    drawing.hwire(METAL2, sum(mbr.fingers[0]) / 2, sum(mir.fingers[-1]) / 2, gate_y)
    drawing.via(tap, ren_line, 1, 3)
    drawing.vwire(METAL2, tap, ren_line, gate_y)
    return {"left": marker[0], "right": marker[2], "marker": marker, "ends": ends, "devices": devices}


def replica_links(drawing, hv, reference, band):
    """nrt from Mir's sources to the reference's upper head, nrb from Mbr's drains to its lower head."""
    columns = max(1, int((reference.x1 - reference.x0 - 1.0) / (VIA_SIZE + VIA_SPACE)))

    # nrt on Metal3 along the top band, above the bleeds' heads whatever the reference's length
    head = reference.top_head
    y = max(head, band)
    drawing.via(reference.centre, head, 0, 2, columns=columns)
    drawing.vwire(METAL3, reference.centre, head, y, REPLICA_WIRE)
    rise, sources = hv["ends"]["nrt"]
    for x in sources:
        drawing.vwire(METAL3, x, rise, y)
    drawing.hwire(METAL3, reference.centre, max(sources), y, REPLICA_WIRE)

    # nrb on Metal4 under the resistors
    head = reference.bottom_head
    drawing.via(reference.centre, head, 0, 3, columns=columns)
    y, drains = hv["ends"]["nrb"]
    drawing.vwire(METAL4, reference.centre, y, head, REPLICA_WIRE)
    drawing.hwire(METAL4, reference.centre, max(drains), y, REPLICA_WIRE)


# CLAMP BIAS
# The diode, the replica and filter rppd and the bitline hold sit under the 1 pF MIM. Its
# top plate (vc) leaves on TopMetal1 beyond the bottom plate and drops to the vc line at each
# stack, the first beside the MIM and the last at the clamp pair.

def clamp_bias(drawing, sizes, right, buses, vc_y, bl_left, stacks):
    rrep, rvc, diode, hold = sizes["xrrep"], sizes["xrvc"], sizes["xdiode"], sizes["xoffbl"]
    cap = sizes["xcvc"]
    x0 = right - 13.0

    # bitline hold, next to the bl bus
    offbl = Mos(drawing, "nmos", right - 2.5, ROW, hold["w"], hold["l"], int(hold["ng"]))
    offbl.strip_extend(0, sum(RAIL) / 2)
    offbl.strip_via(1, buses["bl"])
    hold_gate = offbl.gate("top")
    hold_via = (snap(offbl.x1 + 0.45), hold_gate)
    drawing.rect(METAL1, offbl.fingers[0][0], hold_gate - 0.08, hold_via[0] + 0.15, hold_gate + 0.08)
    drawing.rect(METAL2, offbl.strips[1] - 0.25, buses["bl"] - 0.25, bl_left, buses["bl"] + 0.25)

    # replica and filter resistors, diode
    body = RAIL[1] + 1.0
    replica = Resistor(drawing, x0 + 1.5, body, rrep["w"], rrep["l"])
    filter_ = Resistor(drawing, replica.x1 + 1.5, body, rvc["w"], rvc["l"])
    drawing.rect(METAL1, replica.centre - 0.3, RAIL[1] - 0.1, replica.centre + 0.3, replica.bottom_head)
    device = Mos(drawing, "nmos", filter_.x1 + 1.5, ROW, diode["w"], diode["l"], int(diode["ng"]))
    gate_y = device.gate("top")
    device.strip_extend(1, gate_y)
    drawing.rect(METAL1, device.fingers[0][0], gate_y - 0.08, device.strips[1] + 0.08, gate_y + 0.08)

    # ibias: filter's upper head to the diode's drain
    ibias_y = filter_.top_head
    filter_.via("top")
    drain = device.strip_via(1, ibias_y)
    drawing.hwire(METAL2, filter_.centre, drain, ibias_y)

    # nrep: diode source to the replica's upper head
    nrep_y = ROW + 1.2
    source = device.strip_via(0, nrep_y)
    column = replica.centre
    drawing.hwire(METAL2, column, source, nrep_y)
    drawing.vwire(METAL2, column, nrep_y, replica.top_head)
    replica.via("top")

    # vc: filter's lower head up to the vc line on Metal3
    vx, vy = filter_.via("bottom", 2)
    drawing.vwire(METAL3, vx, vy, vc_y)
    drawing.via(vx, vc_y, 0, 2)
    drawing.rect(METAL1, vx - 0.2, vc_y - 0.08, right, vc_y + 0.08)

    # MIM on vc and vss, over the bias and the bleeds, its bottom plate tied down at the left
    # where no device stands
    mim = pcell("cmim", w=f"{cap['w']}u", l=f"{cap['l']}u")
    mx, my = snap(stacks[0] - 3.0 - cap["w"]), RAIL[0] + 1.0
    if mx > x0:
        raise ValueError("the MIM does not cover the clamp bias")
    drawing.place(mim, mx, my)
    for x in range(int(mx + 2), int(x0 - 1), 4):
        drawing.via(x, RAIL[0] + 0.5, 0, 4)
    drawing.rect(TOPMETAL1, mx + cap["w"] - 3.0, vc_y - 1.5, max(stacks) + 1.0, vc_y + 1.5)
    for x in stacks:
        x = snap(x)
        drawing.rect(METAL5, x - 0.55, vc_y - 0.55, x + 0.55, vc_y + 0.55)
        drawing.rect(TOPVIA1, x - 0.21, vc_y - 0.21, x + 0.21, vc_y + 0.21)
        drawing.via(x, vc_y, 0, 4)
    return {"left": mx - 0.6, "hold_gate": hold_via, "ibias": (filter_.centre, ibias_y),
            "top": my + cap["l"] + 0.6, "devices": x0, "mim": (mx, my, mx + cap["w"], my + cap["l"])}


# STROBE LOGIC
# The rest of the StrongARM, the SR latch and the inverter of the bitline hold, as one NMOS
# row on the vss rail and one PMOS row under a vdd rail, the StrongARM's devices first and the
# latch's from one common x. Every drain and gate rises (NMOS, on Metal2) or drops (PMOS, on
# Metal4) to its net's Metal3 track in the channel between the rows. A track carries one
# StrongARM net and one latch net where their spans do not meet. Each gate leaves through a
# via beyond the device's right-hand strip.

# name, nets of the strips left to right, gate net
NMOS_ROW = [
    [("xrdp", ("vss", "dp"), "clkb"),
     ("xrdn", ("vss", "dn"), "clkb"),
     ("xlnn", ("vss", "outp"), "outn"),
     ("xlnp", ("vss", "outn"), "outp"),
     ("xrop", ("vss", "outp"), "clkb"),
     ("xron", ("vss", "outn"), "clkb"),
     ("xckn", ("vss", "clkb", "vss"), "sae")],
    [("xbna", ("vss", "qb", "vss"), "outp"),
     ("xbnb", ("vss", "qb"), "q"),
     ("xqna", ("vss", "q", "vss"), "outn"),
     ("xqnb", ("vss", "q"), "qb"),
     ("xqnc", ("vss", "q"), "renb_latch"),
     ("xrn", ("vss", "renb_latch"), "ren"),
     ("xon", ("vss", "dout"), "qb"),
     ("xdn", ("vss", "qd"), "q"),
     ("xinvn", ("vss", "renb_hold"), "ren")],
]
PMOS_ROW = [
    [("xlpp", ("dp", "outn"), "outp"),
     ("xlpn", ("dn", "outp"), "outn"),
     ("xtail", ("vdd", "tail", "vdd"), "clkb"),
     ("xckp", ("vdd", "clkb"), "sae")],
    [("xbpa", ("vdd", "bm"), "outp"),
     ("xbpb", ("bm", "qb"), "q"),
     ("xqpa", ("vdd", "qm"), "outn"),
     ("xqpb", ("qm", "qn"), "renb_latch"),
     ("xqpc", ("qn", "q"), "qb"),
     ("xrp", ("vdd", "renb_latch"), "ren"),
     ("xop", ("vdd", "dout"), "qb"),
     ("xdp", ("vdd", "qd"), "q"),
     ("xinvp", ("vdd", "renb_hold"), "ren")],
]
# Bottom to top. The channel starts over the NMOS row, whose terminals reach no higher than
# Metal2, so the PMOS row sits low. tail, dp and dn leave the input pair at their own height.
TRACKS = [("clkb", "q"), ("sae", "qb"), ("outp",), ("outn",), ("dout",), ("renb_latch",),
          ("qd",), ("ren",), ("renb_hold",), ("tail", "qm"), ("dp", "qn"), ("dn", "bm")]
TRACK_PITCH = 0.65
CHANNEL = 1.45               # first track


def track_y(net, first=CHANNEL):
    index = next(i for i, nets in enumerate(TRACKS) if net in nets)
    return snap(first + index * TRACK_PITCH)


def strobe_logic(drawing, sizes, x):
    ends = {}

    def touch(net, tx):
        low, high = ends.get(net, (tx, tx))
        ends[net] = (min(low, tx), max(high, tx))

    bottom = track_y(TRACKS[-1][0]) + 0.9
    height = max(sizes[name]["w"] / sizes[name]["ng"] for group in PMOS_ROW for name, _, _ in group)
    vdd_rail = (bottom + height + 0.4, bottom + height + 1.0)

    def place(kind, name, strips, gate, px):
        nmos = kind == "nmos"
        supply, rail = ("vss", sum(RAIL) / 2) if nmos else ("vdd", sum(vdd_rail) / 2)
        stub, top, landing = (METAL2, 1, (1, 2)) if nmos else (METAL4, 3, (2, 3))
        size = sizes[name]
        device = Mos(drawing, kind, px, ROW if nmos else bottom, size["w"], size["l"], int(size["ng"]))
        middle = (device.y0 + device.y1) / 2
        terminals = []
        for strip, net in enumerate(strips):
            if net == supply:
                device.strip_extend(strip, rail)
            else:
                terminals.append((device.strip_via(strip, middle, top), middle, net))
        gy = device.gate("top" if nmos else "bottom")
        gx = snap(device.x1 + 0.45)
        drawing.rect(METAL1, device.fingers[0][0], gy - 0.08, gx + 0.15, gy + 0.08)
        drawing.via(gx, gy, 0, top, upright=True)
        terminals.append((gx, gy, gate))
        for tx, ty, net in terminals:
            drawing.vwire(stub, tx, ty, track_y(net))
            drawing.via(tx, track_y(net), *landing)
            touch(net, tx)
        return gx + (0.65 if nmos else 0.75)

    # StrongARM, then the latch from a common x in both rows
    nx = px = x
    for group in range(2):
        if group:
            nx = px = max(nx, px) + 0.6
        for name, strips, gate in NMOS_ROW[group]:
            nx = place("nmos", name, strips, gate, nx)
        for name, strips, gate in PMOS_ROW[group]:
            px = place("pmos", name, strips, gate, px)
    right = max(nx, px)

    # rails, well and tracks
    ntap(drawing, x - 0.5, vdd_rail[0], right, vdd_rail[1])
    drawing.rect(NWELL, x - 0.8, bottom - 0.8, right + 0.3, vdd_rail[1] + 0.3)
    for net in ("tail", "dp", "dn"):
        ends[net] = (x - 3.0, ends[net][1])
    for nets in TRACKS:
        spans = sorted(ends[net] for net in nets)
        for (_, high), (low, _) in zip(spans, spans[1:]):
            if low - high < 0.9:
                raise ValueError(f"nets {nets} meet on their shared track")
    for net, (low, high) in ends.items():
        drawing.hwire(METAL3, low, high, track_y(net))
    return {"right": right + 0.5, "vdd": vdd_rail, "track": track_y, "ends": ends}


# TOP

LONG_LINES = {"ren": 11.2, "renb_hold": 11.9}     # Metal4, across the core below the vdd join
BL_WIDTH = 2.5
BL_RISER = 0.6


def draw(sizes, path):
    drawing = Drawing("sense_core")
    clamps = clamp_pair(drawing, sizes, 150.0)
    hv = replicas(drawing, sizes, clamps["left"], clamps["buses"], LONG_LINES["ren"])
    bleeds = bleeds_and_reference(drawing, sizes, hv["left"] - 0.5, clamps["buses"])
    stacks = (bleeds["right"] - 1.0, clamps["left"] - 1.0)
    bias = clamp_bias(drawing, sizes, bleeds["left"] - 1.5, clamps["buses"], clamps["vc"],
                      bleeds["left"] - 1.0, stacks)
    drawing.rect(METAL1, bleeds["left"] - 1.5, clamps["vc"] - 0.08, stacks[0] + 0.3, clamps["vc"] + 0.08)
    drawing.rect(METAL1, stacks[1] - 0.3, clamps["vc"] - 0.08, clamps["left"] + 0.6, clamps["vc"] + 0.08)
    load = x_load(drawing, sizes, clamps["left"] + 2.0, clamps["top"] + 1.6)
    well = mirror_well(drawing, sizes, clamps["right"] + 3.0)
    for net in ("x", "vg"):
        y = clamps["buses"][net]
        drawing.rect(METAL2, clamps["right"] - 0.5, y - 0.25, well["row"].x0 + 0.5, y + 0.25)
    logic_x = well["guard"][2] + 3.0
    logic = strobe_logic(drawing, sizes, logic_x)
    bottom_rail(drawing, bias["left"], logic["right"])

    # vdd: the mirror's rail leaves its well on Metal2 and meets the logic rail
    row = well["row"]
    vdd_y = snap(well["guard"][3] + 1.0)
    mirror_vdd = sum(well["vdd"]) / 2
    for strip in range(1, len(row.strips), 8):
        drawing.via(row.strips[strip], mirror_vdd, 0, 1)
        drawing.vwire(METAL2, row.strips[strip], mirror_vdd, vdd_y)
        drawing.via(row.strips[strip], vdd_y, 1, 2)
    join = snap(logic_x - 3.5)
    logic_vdd = sum(logic["vdd"]) / 2
    drawing.hwire(METAL3, row.strips[1], join, vdd_y)
    drawing.via(join, vdd_y, 2, 3)
    drawing.vwire(METAL4, join, vdd_y, logic_vdd)
    drawing.via(join, logic_vdd, 0, 3, upright=True)
    drawing.rect(METAL1, join - 0.3, logic["vdd"][0], logic_x, logic["vdd"][1])

    # ren and the bitline hold's gate, over the core on Metal4; the ren drop stays left of the
    # reference, whose nrb line comes in from the right
    drops = {"ren": snap(logic_x - 2.2), "renb_hold": snap(logic_x - 1.5)}
    switches = bleeds["switches"]
    targets = {"ren": (snap((switches[0].x1 + bleeds["reference"].x0) / 2), bleeds["ren"]),
               "renb_hold": bias["hold_gate"]}
    for net, y in LONG_LINES.items():
        track = logic["track"](net)
        drawing.hwire(METAL3, drops[net], logic["ends"][net][0], track)
        drawing.via(drops[net], track, 2, 3)
        drawing.vwire(METAL4, drops[net], track, y)
        tx, ty = targets[net]
        drawing.hwire(METAL4, tx, drops[net], y)
        drawing.vwire(METAL4, tx, y, ty)
        drawing.via(tx, ty, 0, 3, upright=True)
    drawing.rect(METAL1, targets["ren"][0] - 0.2, bleeds["ren"] - 0.08, targets["ren"][0] + 0.2,
                 bleeds["ren"] + 0.08)

    # bl leaves on a wide Metal3 bar along the core's top edge, over the clamp pair, where the
    # column switches join it; it drops to the bl bus over the drains of Mcc's islands, clear of
    # the x load's risers. nrt runs in the same band over the replicas.
    rise, _ = hv["ends"]["nrt"]
    top = snap(max(drawing.cell.bounding_box()[1][1], rise + 1.0 + BL_WIDTH))
    replica_links(drawing, hv, bleeds["reference"], snap(top - BL_WIDTH / 2))
    bl = (clamps["left"], snap(top - BL_WIDTH), clamps["right"], top)
    taken = [load[0].centre, load[-1].centre]
    drops = [x for x in clamps["x_drains"] if min(abs(x - other) for other in taken) > 1.0]
    if not drops:
        raise ValueError("no drain of Mcc is clear of the x load's risers for the bl drop")
    for x in drops:
        drawing.via(x, clamps["buses"]["bl"], 1, 2)
        drawing.vwire(METAL3, x, clamps["buses"]["bl"], bl[1] + 0.5, BL_RISER)
    drawing.rect(METAL3, *bl)

    # PORTS AND PROBED NETS
    buses = clamps["buses"]
    mid = (clamps["left"] + clamps["right"]) / 2
    drawing.label(METAL2, "blr", mid, buses["blr"])
    drawing.label(METAL2, "vg", mid, buses["vg"])
    drawing.label(METAL2, "x", mid, buses["x"])
    drawing.label(METAL1, "vc", mid, clamps["vc"])
    drawing.label(METAL2, "ibias", *bias["ibias"])
    drawing.label(METAL3, "bl", (bl[0] + bl[2]) / 2, (bl[1] + bl[3]) / 2)
    drawing.label(METAL1, "nwell", (well["ring"][0] + well["ring"][2]) / 2, well["ring"][1] + 0.18)
    drawing.label(METAL1, "vss", mid, sum(RAIL) / 2)
    drawing.label(METAL1, "vdd", logic_x, logic_vdd)
    for net in ("sae", "ren", "dout"):
        low, high = logic["ends"][net]
        drawing.label(METAL3, net, (low + high) / 2, logic["track"](net))
    drawing.write(path)

    # block outlines for the picture
    blocks = {
        "clamp bias": (bias["devices"], RAIL[0], bleeds["left"] - 1.5, bias["top"] - 0.8),
        "MIM": bias["mim"],
        "bleeds and reference": (bleeds["left"] - 1.0, RAIL[0], bleeds["right"] - 0.3,
                                 max(r.top_head for r in bleeds["resistors"]) + 0.6),
        "replicas": (hv["left"], RAIL[0], hv["right"], top),
        "clamp pair": (clamps["left"], RAIL[0], clamps["right"], clamps["top"] + 0.6),
        "x load": (load[0].x0 - 0.5, load[0].bottom_head - 0.4, load[-1].x1 + 0.5, load[0].top_head + 0.4),
        "mirror well": well["guard"],
        "StrongARM and latch": (logic_x - 1.0, RAIL[0], logic["right"], logic["vdd"][1] + 0.3),
    }
    Path(path).with_suffix(".blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")
    return drawing


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    drawing = draw(read_sizes(), BUILD / "sense_core.gds")
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"sense_core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
