import json
import math
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sense_core import (ACTIV, BUILD, CONT, CONT_SIZE, GATPOLY, METAL1, METAL2, METAL3,  # noqa: E402
                        METAL4, METALS, PSD, ROOT, VIA_SIZE, VIAS, Drawing, boxes, pcell, snap)

CELL = "bit_column"
ROWS = 16

# FLOORPLAN
# The column stands upright at the array's column pitch, its foot at y = 0, where bf and vss
# leave for the level above. Each row is one bit device with its fingers across the column:
# the vss return on the left, the gate bar, the device, the drain spine f_k, the fuse site and
# the fuse line bf on the right. The row drivers are drawn at the same pitch, so that g_k runs
# straight across every column on Metal4 in the gap between two rows.

PITCH = 20.0                 # row pitch, as the floorplan's 320 um columns
WIDTH = 40.0                 # column pitch
HEIGHT = ROWS * PITCH
EDGE = 0.5                   # metal kept off the column's sides
LINE = 10.0                  # bf and the vss return, on Metal1, Metal2 and Metal3 each
EXIT = 1.1                   # source strips over the gate bar, from the device to the vss return
SPINE_GAP = 0.25             # source strip ends to the drain spine
SPINE = 3.0
GATE_LINE = (0.2, 1.0)       # g_k on Metal4, above the foot of its row
TAP = (2.1, 1.3)             # substrate tie under the vss return, left of the device

STRIP_M1 = 0.61              # widest on nmosHV's 0.83 um strip pitch with 0.22 between (M1.e)
STRIP_MN = 0.59              # Metal2 and Metal3, 0.24 between (Mn.e)
NARROW = 0.30                # every layer over the half of a strip away from its exit
CUT_PITCH = 0.41             # a single file of vias along a strip
ARRAY_PITCH = 0.48           # via arrays, 0.29 between cuts (V1.b1, Vn.b1)
VIA_ENCLOSURE = 0.1

VSS = (EDGE, EDGE + LINE)
X0 = VSS[1] + EXIT           # left edge of every device's diffusion
BF = (WIDTH - EDGE - LINE, WIDTH - EDGE)

# WCS SHEETS AND CUTS (ohm)
SHEET = {METAL1: 0.135, METAL2: 0.103, METAL3: 0.103}
VIA_OHMS = 20.0
CONT_OHMS = 22.0


# SIZES

def read_sizes(path=ROOT / "cells" / f"{CELL}.spice"):
    """The bit devices' w, l (um) and finger count, which must be the same on every row."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"xmb\d+", fields[0].lower()):
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            sizes[fields[0].lower()] = (fields[5], _um(values["w"]), _um(values["l"]), int(values["ng"]))
    if sorted(sizes) != sorted(f"xmb{row}" for row in range(ROWS)):
        raise ValueError(f"{path} holds {sorted(sizes)}, not xmb0 to xmb{ROWS - 1}")
    if len(set(sizes.values())) != 1:
        raise ValueError("the bit devices are drawn as one row of equal devices")
    model, w, l, ng = sizes["xmb0"]
    if model != "sg13_hv_nmos" or ng % 2:
        raise ValueError(f"the bit devices are drawn as hv NMOS with an even finger count, not {model} ng={ng}")
    return w, l, ng


def _um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([pnum]?)", text)
    if not match:
        raise ValueError(f"size {text!r} is not a number")
    return float(match[1]) * {"p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}.get(match[2], 1.0)


# DRAWING HELPERS

def cut_file(drawing, layer, x0, x1, y):
    """Vias in one file along x from x0 to x1 at height y; returns the count."""
    count = int((x1 - x0 - VIA_SIZE) / CUT_PITCH + 1e-6) + 1
    start = (x0 + x1) / 2 - ((count - 1) * CUT_PITCH + VIA_SIZE) / 2
    for i in range(count):
        x = start + i * CUT_PITCH
        drawing.rect(layer, x, y - VIA_SIZE / 2, x + VIA_SIZE, y + VIA_SIZE / 2)
    return count


def cut_array(drawing, layer, x0, y0, x1, y1):
    """A via array filling the box less its enclosure; returns the count."""
    x0, y0, x1, y1 = x0 + VIA_ENCLOSURE, y0 + VIA_ENCLOSURE, x1 - VIA_ENCLOSURE, y1 - VIA_ENCLOSURE
    columns = int((x1 - x0 - VIA_SIZE) / ARRAY_PITCH + 1e-6) + 1
    rows = int((y1 - y0 - VIA_SIZE) / ARRAY_PITCH + 1e-6) + 1
    left = (x0 + x1) / 2 - ((columns - 1) * ARRAY_PITCH + VIA_SIZE) / 2
    bottom = (y0 + y1) / 2 - ((rows - 1) * ARRAY_PITCH + VIA_SIZE) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * ARRAY_PITCH, bottom + j * ARRAY_PITCH
            drawing.rect(layer, x, y, x + VIA_SIZE, y + VIA_SIZE)
    return columns * rows


def stack(drawing, x0, y0, x1, y1):
    """Metal1 to Metal3 plates over the box, joined by via arrays; returns the cuts a level."""
    for metal in METALS[:3]:
        drawing.rect(metal, x0, y0, x1, y1)
    return [cut_array(drawing, via, x0, y0, x1, y1) for via in VIAS[:2]]


class Device:
    """A bit device turned a quarter, fingers across the column, diffusion from (x0, y0)."""

    def __init__(self, drawing, x0, pitch_y, w, l, ng):
        cell = pcell("nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)
        activ = max(boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.length = snap(activ[3] - activ[1])      # finger width, across the column
        self.span = snap(activ[2] - activ[0])        # along the column
        if self.span > PITCH - 2 * GATE_LINE[1] or self.length + EXIT + SPINE_GAP + SPINE > BF[0] - VSS[1]:
            raise ValueError(f"a bit device of {self.span} by {self.length} um does not fit the row")
        y0 = snap(pitch_y + (PITCH - self.span) / 2)
        drawing.cell.add(gdstk.Reference(cell, (snap(x0 + activ[3]), snap(y0 - activ[0])), rotation=math.pi / 2))
        self.x0, self.y0 = x0, y0
        self.x1, self.y1 = snap(x0 + self.length), snap(y0 + self.span)
        self.strips = [snap(y0 + (b[0] + b[2]) / 2 - activ[0]) for b in boxes(cell, METAL1)]
        self.fingers = [(snap(y0 + b[0] - activ[0]), snap(y0 + b[2] - activ[0])) for b in boxes(cell, GATPOLY)]
        self.contacts = len(boxes(cell, CONT)) // len(self.strips)
        if len(self.strips) != ng + 1 or len(self.fingers) != ng:
            raise RuntimeError(f"nmosHV ng={ng}: {len(self.strips)} strips, {len(self.fingers)} fingers")


# ROW

def bit_row(drawing, row, w, l, ng):
    """One bit device with its gate bar, strip straps and drain spine; returns what the wires need."""
    device = Device(drawing, X0, row * PITCH, w, l, ng)
    spine = (snap(device.x1 + SPINE_GAP), device.y0, snap(device.x1 + SPINE_GAP + SPINE), device.y1)

    # strips: sources (even) leave over the gate bar into the vss return, drains (odd) join the spine
    cuts = {"source": [0, 0], "drain": [0, 0]}
    for index, y in enumerate(device.strips):
        source = index % 2 == 0
        if source:
            left, right = VSS[1] - 0.1, device.x1
            m1 = (device.x0, device.x1)
        else:
            left, right = device.x0, spine[0] + 0.1
            m1 = (device.x0, right)
        # Each strip is narrow over the half of the device away from its exit, which carries at
        # most half its current, so that a drain faces its sources across 0.38 um in place of
        # 0.22 um: the drains' capacitance to vss fell from 118 to 69 fF a row.
        middle = snap((device.x0 + device.x1) / 2)
        if source:
            wide, narrow = (left, middle), (middle, right)
        else:
            wide, narrow = (middle, right), (left, middle)
        for metal in (METAL1, METAL2, METAL3):
            width = STRIP_M1 if metal == METAL1 else STRIP_MN
            low = max(wide[0], m1[0]) if metal == METAL1 else wide[0]
            high = min(wide[1], m1[1]) if metal == METAL1 else wide[1]
            drawing.rect(metal, low, y - width / 2, high, y + width / 2)
            low = max(narrow[0], m1[0]) if metal == METAL1 else narrow[0]
            high = min(narrow[1], m1[1]) if metal == METAL1 else narrow[1]
            drawing.rect(metal, low, y - NARROW / 2, high, y + NARROW / 2)
        side = cuts["source" if source else "drain"]
        for level, via in enumerate(VIAS[:2]):
            side[level] += cut_file(drawing, via, device.x0 + 0.1, device.x1 - 0.1, y)

    # drain spine, the landing of the row's fuse
    spine_cuts = stack(drawing, *spine)

    # gate bar on the fingers' left ends, down to the via stack onto g_k
    bar = (snap(device.x0 - 0.41), snap(device.x0 - 0.11))
    middle = (bar[0] + bar[1]) / 2
    drawing.rect(GATPOLY, bar[0], device.fingers[0][0], bar[1], device.fingers[-1][1])
    centres = [(f0 + f1) / 2 for f0, f1 in device.fingers]
    for y in centres:
        drawing.rect(CONT, middle - CONT_SIZE / 2, y - CONT_SIZE / 2, middle + CONT_SIZE / 2, y + CONT_SIZE / 2)
    gate_y = snap(row * PITCH + sum(GATE_LINE) / 2)
    drawing.rect(METAL1, middle - CONT_SIZE / 2, gate_y, middle + CONT_SIZE / 2, centres[-1] + CONT_SIZE / 2 + 0.05)
    drawing.via(middle, gate_y, 0, 3, upright=True)
    drawing.rect(METAL4, 0.0, row * PITCH + GATE_LINE[0], WIDTH, row * PITCH + GATE_LINE[1])
    return {"device": device, "spine": spine, "cuts": cuts, "spine_cuts": spine_cuts, "gate": (middle, gate_y)}


# LINES

def lines(drawing, rows):
    """bf and the vss return the whole height of the column, and the substrate tie under vss."""
    line_cuts = {}
    for name, (x0, x1) in (("vss", VSS), ("bf", BF)):
        for metal in METALS[:3]:
            drawing.rect(metal, x0, 0.0, x1, HEIGHT)
        counts = [0, 0]
        for row in range(rows):
            for level, via in enumerate(VIAS[:2]):
                counts[level] += cut_array(drawing, via, x0, row * PITCH + 0.5, x1, (row + 1) * PITCH - 0.5)
        line_cuts[name] = [count / rows for count in counts]

    # p+ tie on vss, two files of contacts the column's height
    tap = (snap(X0 - TAP[0]), snap(X0 - TAP[1]))
    drawing.rect(ACTIV, tap[0], EDGE, tap[1], HEIGHT - EDGE)
    drawing.rect(PSD, tap[0] - 0.03, EDGE - 0.03, tap[1] + 0.03, HEIGHT - EDGE + 0.03)
    drawing.contacts(tap[0] + 0.07, EDGE + 0.07, tap[1] - 0.07, HEIGHT - EDGE - 0.07)
    return line_cuts


# RESISTANCE
# Series resistance of the program path at wcs, from the drawn widths and lengths. A strap that
# collects current evenly along its length from one end counts as a third of its resistance.
# Parallel layers are taken as one sheet, since via arrays join them along their whole length.

def sheet(widths):
    """ohm per um of length of parallel layers, {layer: width um}."""
    return 1.0 / sum(width / SHEET[layer] for layer, width in widths.items())


def resistance(drawn, line_cuts):
    """bf to the row's drain landing, and the row's sources to the vss pin, in ohm with their parts."""
    device, cuts = drawn["device"], drawn["cuts"]
    landing = device.y0 + device.span / 2
    line = sheet({METAL1: LINE, METAL2: LINE, METAL3: LINE})
    strip = sheet({METAL1: STRIP_M1, METAL2: STRIP_MN, METAL3: STRIP_MN})
    narrow = sheet({METAL1: NARROW, METAL2: NARROW, METAL3: NARROW})
    # current rising evenly along the strip to its exit, narrow over the far half
    collect = device.length * (narrow + 7 * strip) / 24
    exit_ = sheet({METAL2: STRIP_MN, METAL3: STRIP_MN})
    spine = sheet({METAL1: device.span, METAL2: device.span, METAL3: device.span})
    drains = len(device.strips) // 2
    sources = len(device.strips) - drains
    shares = len(device.fingers)                 # two fingers to an inner strip, one to an end strip

    # fuse lands on the spine's Metal3; every finger's current reaches Metal1 and its contacts
    drain = {
        "bf line": landing * line,
        "bf line vias": 2 * sum(VIA_OHMS / count for count in line_cuts["bf"]),
        "spine": SPINE * spine,
        "strips": (SPINE_GAP * strip + collect) / drains,
        "vias": sum(VIA_OHMS / (cuts["drain"][level] + drawn["spine_cuts"][level]) for level in range(2)),
        "contacts": CONT_OHMS / (drains * device.contacts),
    }
    source = {
        "contacts": CONT_OHMS / (sources * device.contacts),
        "vias": sum(VIA_OHMS / cuts["source"][level] for level in range(2)),
        "strips": (collect + EXIT * exit_) * 2 / shares,
        "vss return": landing * line,
        "vss return vias": 2 * sum(VIA_OHMS / count for count in line_cuts["vss"]),
    }
    return {"drain": drain, "source": source, "bf_to_drain": sum(drain.values()), "source_to_vss": sum(source.values())}


def wires_netlist(table):
    """The drawn resistance as a ladder from the foot, for the level above.

    The cell has one vss port, so the return's share of each row is put into the same ladder as
    bf's: a read or a program pulse has one row conducting, whose current flows up bf and down
    the return alike."""
    lines = [".subckt bit_column_wires bf " + " ".join(f"l{row}" for row in range(ROWS))]
    below = 0.0
    for row, entry in enumerate(table):
        along = entry["drain"]["bf line"] + entry["source"]["vss return"]
        straps = entry["bf_to_drain"] + entry["source_to_vss"] - along
        lines.append(f"rline{row} {'bf' if row == 0 else f'n{row - 1}'} n{row} {along - below:.5g}")
        lines.append(f"rrow{row} n{row} l{row} {straps:.5g}")
        below = along
    return "\n".join(lines + [".ends bit_column_wires"]) + "\n"


# TOP

def draw(path):
    w, l, ng = read_sizes()
    drawing = Drawing(CELL)
    rows = [bit_row(drawing, row, w, l, ng) for row in range(ROWS)]
    line_cuts = lines(drawing, ROWS)

    # PORTS
    drawing.label(METAL3, "bf", sum(BF) / 2, 2.0)
    drawing.label(METAL3, "vss", sum(VSS) / 2, 2.0)
    for row, drawn in enumerate(rows):
        spine = drawn["spine"]
        drawing.label(METAL3, f"f{row}", (spine[0] + spine[2]) / 2, (spine[1] + spine[3]) / 2)
        drawing.label(METAL4, f"g{row}", 1.0, drawn["gate"][1])
    drawing.write(path)

    table = [resistance(drawn, line_cuts) for drawn in rows]
    Path(path).with_name(f"{CELL}_wires.spice").write_text(wires_netlist(table))
    first = rows[0]
    record = {
        "rows": [{"bf_to_drain": entry["bf_to_drain"], "source_to_vss": entry["source_to_vss"],
                  "drain": entry["drain"], "source": entry["source"]} for entry in table],
        "cuts": {"drain strips": first["cuts"]["drain"], "source strips": first["cuts"]["source"],
                 "spine": first["spine_cuts"], "bf line per row": line_cuts["bf"],
                 "vss return per row": line_cuts["vss"]},
        "strips": len(first["device"].strips), "contacts per strip": first["device"].contacts,
    }
    Path(path).with_suffix(".wires.json").write_text(json.dumps(record, indent=1) + "\n")
    return drawing, table


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    drawing, table = draw(BUILD / f"{CELL}.gds")
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"{CELL}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    for row in (0, ROWS - 1):
        entry = table[row]
        print(f"row {row}: bf to drain {entry['bf_to_drain']:.3f} ohm, "
              f"source to vss {entry['source_to_vss']:.3f} ohm at wcs")


if __name__ == "__main__":
    main()
