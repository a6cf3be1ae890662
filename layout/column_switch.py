import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sense_core import (  # noqa: E402
    BUILD, METAL1, METAL2, METAL3, ROOT, VIA1, VIA2, VIA_SIZE, VIA_SPACE, Drawing, Mos, pcell_kind, ptap,
    number, ring, snap,
)

# STRAPS
# Mi carries only the read current, so each diffusion strip has a narrow Metal1 strap and Metal2
# only under its own bar. bl's strips then face bf's across 0.53 um of Metal1 alone, where two
# layers at the kit's least spacing put 150 fF between them: each off switch of the array hangs
# that on the bitline. The sources (bl) rise to a Metal3 bar over the lower half of the device,
# the drains (bf) to one over the upper half, each bar wider than 8 um, so the fuse line's 16 mA
# can pass along the bf bar.
STRIP_METAL1 = 0.30
STRIP_METAL2 = 0.30
BAR_GAP = 0.6                # Metal3, the wide-line spacing
BAR_OVERHANG = 1.0           # bars run on past the device, where the level above joins them
GATE_CLEARANCE = 0.3         # strap ends below the gate bar's via pads
RING_GAP = 1.6               # device diffusion to the outer edge of the substrate ring
RING_WIDTH = 0.36


# SIZES

def cell_sizes(name, folder=ROOT / "cells"):
    """Sizes of every device line of a cell, by instance name, with its model and nets."""
    sizes = {}
    for line in (Path(folder) / f"{name}.spice").read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        if not values:
            continue
        model = next((f for f in fields[1:] if "=" not in f and f.startswith(("sg13", "rppd", "cap"))), None)
        if model is None:
            raise ValueError(f"{name}: {fields[0]} names no kit device")
        sizes[fields[0].lower()] = {key: number(value) for key, value in values.items()}
        sizes[fields[0].lower()]["model"] = model
        sizes[fields[0].lower()]["nets"] = tuple(f.lower() for f in fields[1:fields.index(model)])
    if not sizes:
        raise ValueError(f"cells/{name}.spice holds no device with sizes")
    return sizes



# VIAS

def via_column(drawing, layer, x, y0, y1):
    """One column of cuts from y0 to y1; returns the count."""
    pitch = VIA_SIZE + VIA_SPACE
    count = int((y1 - y0 - VIA_SIZE) / pitch + 1e-6) + 1
    start = (y0 + y1) / 2 - ((count - 1) * pitch + VIA_SIZE) / 2
    for i in range(count):
        y = start + i * pitch
        drawing.rect(layer, x - VIA_SIZE / 2, y, x + VIA_SIZE / 2, y + VIA_SIZE)
    return count


# SWITCH
# One nmosHV of 20 fingers, drawn as the core draws its replica Mir: sources on the outer strips,
# one poly gate bar along the top with a via on every other finger to the ren bar on Metal2.

def switch(drawing, size, x, y):
    if pcell_kind(size["model"]) != "nmosHV":
        raise ValueError(f"the column switch is drawn as an hv NMOS, not {size['model']}")
    ng = int(size["ng"])
    if ng % 2:
        raise ValueError("the column switch needs an even finger count, with its sources on the outer strips")
    device = Mos(drawing, "nmosHV", x, y, size["w"], size["l"], ng)
    gate_y = device.gate("top")
    for finger in range(0, ng, 2):
        drawing.via(sum(device.fingers[finger]) / 2, gate_y, 0, 1)
    drawing.hwire(METAL2, sum(device.fingers[0]) / 2, sum(device.fingers[-1]) / 2, gate_y)

    # straps on every strip
    top = snap(gate_y - 0.25 - GATE_CLEARANCE)
    bottom = snap(device.y0 + 0.1)
    cuts = {"via1": 0, "via2_bl": 0, "via2_bf": 0}
    middle = snap((device.y0 + device.y1) / 2)
    left, right = device.x0 - BAR_OVERHANG, device.x1 + BAR_OVERHANG
    bars = {"bl": (left, bottom, right, middle - BAR_GAP / 2),
            "bf": (left, middle + BAR_GAP / 2, right, top)}
    for index, strip in enumerate(device.strips):
        _, y0, _, y1 = bars["bf" if index % 2 else "bl"]
        drawing.rect(METAL1, strip - STRIP_METAL1 / 2, device.y0, strip + STRIP_METAL1 / 2, top)
        drawing.rect(METAL2, strip - STRIP_METAL2 / 2, y0, strip + STRIP_METAL2 / 2, y1)
        cuts["via1"] += via_column(drawing, VIA1, strip, y0 + 0.05, y1 - 0.05)

    # bars on Metal3, bl under bf
    for net, box in bars.items():
        drawing.rect(METAL3, *box)
    for index, strip in enumerate(device.strips):
        net = "bf" if index % 2 else "bl"
        _, y0, _, y1 = bars[net]
        cuts[f"via2_{net}"] += via_column(drawing, VIA2, strip, y0 + 0.05, y1 - 0.05)
    return {"device": device, "gate": gate_y, "bars": bars, "cuts": cuts, "strap": (bottom, top)}


# TOP

def draw(path, folder=ROOT / "cells"):
    size = cell_sizes("column_switch", folder)["xmi"]
    drawing = Drawing("column_switch")
    placed = switch(drawing, size, RING_GAP, RING_GAP)
    device = placed["device"]

    # substrate ring on vss
    box = tuple(snap(v) for v in (device.x0 - RING_GAP, device.y0 - RING_GAP, device.x1 + RING_GAP,
                                  placed["gate"] + 1.2))
    ring(drawing, ptap, *box, width=RING_WIDTH)

    # ports
    for net, (x0, y0, x1, y1) in placed["bars"].items():
        drawing.label(METAL3, net, (x0 + x1) / 2, (y0 + y1) / 2)
    drawing.label(METAL2, "ren", (device.x0 + device.x1) / 2, placed["gate"])
    drawing.label(METAL1, "vss", (box[0] + box[2]) / 2, box[1] + RING_WIDTH / 2)
    drawing.write(path)

    summary = {"box": box, "bars": placed["bars"], "gate": placed["gate"], "cuts": placed["cuts"],
               "strap": placed["strap"], "strips": device.strips, "device": [device.x0, device.y0, device.x1, device.y1]}
    Path(path).with_suffix(".json").write_text(json.dumps(summary, indent=1) + "\n")
    return drawing


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    drawing = draw(BUILD / "column_switch.gds")
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"column_switch: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
