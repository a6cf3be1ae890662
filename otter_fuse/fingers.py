import argparse
import json
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")

# OUTER FRINGE
# The lv models set cfrw to 2e-16 / ng (NMOS) and 1e-16 / ng (PMOS) per um of a finger's
# effective width, w / ng plus wot (sg13g2_moslv_parm.lib), and PSP adds it up over the ng
# fingers, so a device's fringe on each side is 2e-16 or 1e-16 F per um of one finger whatever
# its finger count, and merged fingers lose the rest. The hv models have none with pre_layout=0.
# Their gate and bulk resistances do not scale with ng either: ten 20u/0.45u hv fingers merged
# show 15% more drain capacitance at VGS 0.9 V and VDS 50 mV, with the same current.
FRINGE = {"sg13_lv_nmos": (2e-16, -0.01e-6), "sg13_lv_pmos": (1e-16, 0.015e-6)}   # F per um, wot in m

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """A netlist that cannot be merged as it stands."""


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


@dataclass
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict)

    @property
    def fingers(self):
        return int(round(number(self.params.get("ng", "1"))))

    @property
    def finger_width(self):
        return number(self.params["w"]) / self.fingers

    def key(self):
        """Parallel fingers share this: model, l, finger width, nets and every other parameter."""
        others = tuple(sorted((k, v) for k, v in self.params.items() if k not in SUMMED + ("ng",)))
        return (self.model, round(self.finger_width * 1e12), self.gate, frozenset((self.drain, self.source)),
                self.bulk, others)

    def fringe(self):
        """Outer fringe on each side, F."""
        if self.model not in FRINGE:
            return 0.0
        per_um, wot = FRINGE[self.model]
        return per_um * (self.finger_width + wot) * 1e6

    def line(self):
        values = " ".join(f"{k}={v}" for k, v in self.params.items())
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {values}"


def logical_lines(text):
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"line {index} continues nothing")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mosfet(fields):
    if len(fields) < 7:
        raise NetlistError(f"{fields[0]} has too few fields for a MOSFET")
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"{fields[0]}: {item!r} is not a parameter")
        name, value = item.split("=", 1)
        params[name.lower()] = value
    missing = [name for name in ("w", "l") + SUMMED[1:] if name not in params]
    if missing:
        raise NetlistError(f"{fields[0]} lacks {', '.join(missing)}")
    if "m" in params and number(params["m"]) != 1:
        raise NetlistError(f"{fields[0]} has m={params['m']}, and copies made with m share one mismatch draw")
    for name in ("w", "l") + SUMMED[1:] + tuple(k for k in ("ng",) if k in params):
        number(params[name])
    return Mosfet(fields[0], *fields[1:6], params)


def merge(fingers):
    """One device for parallel fingers, its areas and perimeters taken by the first one's sides."""
    first = fingers[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        same = finger.drain == first.drain
        totals["w"] += number(finger.params["w"])
        totals["ad"] += number(finger.params["ad" if same else "as"])
        totals["as"] += number(finger.params["as" if same else "ad"])
        totals["pd"] += number(finger.params["pd" if same else "ps"])
        totals["ps"] += number(finger.params["ps" if same else "pd"])
    params = {}
    for name, value in first.params.items():
        if name == "ng":
            continue
        if name in ("w", "ps", "pd"):
            value = f"{totals[name] * 1e6:.8g}u"
        elif name in ("as", "ad"):
            value = f"{totals[name] * 1e12:.8g}p"
        params[name] = value
    params["ng"] = str(sum(finger.fingers for finger in fingers))
    return Mosfet(first.name, first.drain, first.gate, first.source, first.bulk, first.model, params)


def schematic_devices(text):
    """(name, gate, drain and source, bulk) of each kit MOSFET of a schematic, in its order."""
    found = []
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) > 5 and fields[0][0].lower() == "x" and fields[5].lower() in MOSFETS:
            found.append((fields[0], fields[2], frozenset((fields[1], fields[3])), fields[4]))
    return found


def in_schematic_order(merged, schematic):
    """(key, device) pairs in the order of the schematic's devices on the same nets, under their names.

    Each device draws its mismatch in the order of the deck, so an extracted cell in this order
    draws as its schematic does. A device that no schematic device matches alone keeps its place
    after them, and its name."""
    places = {}
    for index, (name, gate, sides, bulk) in enumerate(schematic):
        places.setdefault((gate, sides, bulk), []).append((index, name))
    nets = [(device.gate, frozenset((device.drain, device.source)), device.bulk) for _, device in merged]
    ordered = []
    for position, ((key, device), on) in enumerate(zip(merged, nets)):
        matches = places.get(on, [])
        if len(matches) == 1 and nets.count(on) == 1:
            index, name = matches[0]
            device = Mosfet(name, device.drain, device.gate, device.source, device.bulk, device.model, device.params)
            ordered.append(((0, index), key, device))
        else:
            ordered.append(((1, position), key, device))
    return [(key, device) for _, key, device in sorted(ordered, key=lambda item: item[0])]


def shared_areas(merged_groups):
    """Junction areas and perimeters of each grouped set of nets, by its reference drain net."""
    grouped = {key: fingers for key, fingers in merged_groups.items() if key[0] == "device"}
    classes = {}
    for (_, name), fingers in grouped.items():
        kinds = {finger.key() for finger in fingers}
        if len(kinds) > 1:
            raise NetlistError(f"{name} holds fingers of more than one size or set of nets")
        classes.setdefault(kinds.pop(), []).extend(fingers)
    for key in merged_groups:
        if key in classes:
            raise NetlistError(f"fingers on the nets of {classes[key][0].name} lie both in and out of the map")
    shared = {}
    for key, fingers in classes.items():
        whole = merge(fingers)
        width = number(whole.params["w"])
        shared[key] = (whole.drain, width, {name: number(whole.params[name]) for name in SUMMED[1:]})
    return shared


def grouped_device(name, fingers, device, shared):
    """One device of the map, named as in the schematic, with its width's share of its nets' areas."""
    drain, width, totals = shared[fingers[0].key()]
    share = number(device.params["w"]) / width
    same = device.drain == drain
    sides = {"as": "as" if same else "ad", "ad": "ad" if same else "as",
             "ps": "ps" if same else "pd", "pd": "pd" if same else "ps"}
    params = dict(device.params)
    for key, total in sides.items():
        value = totals[total] * share
        params[key] = f"{value * 1e12:.8g}p" if key in ("as", "ad") else f"{value * 1e6:.8g}u"
    return Mosfet(name, device.drain, device.gate, device.source, device.bulk, device.model, params)


# PLACES
# Magic's netlist has no positions, and ext2spice does not write the devices in the order of the
# .ext file, so the fingers of one set of nets, which are alike in the netlist, go to the devices
# by count: each device takes as many of them as the .ext file places in its x range.

@dataclass
class Place:
    model: str
    x: float
    y: float
    gate: str
    sides: frozenset
    bulk: str


def read_places(text, source="ext"):
    """The kit MOSFETs of a Magic .ext file, with the lower left corner of each one's channel in um."""
    unit, places = None, []
    for number_, line in enumerate(text.splitlines(), 1):
        if line.startswith("scale "):
            fields = line.split()
            if len(fields) != 4:
                raise NetlistError(f"{source}:{number_}: a scale line of {len(fields) - 1} values")
            unit = float(fields[3]) * 0.01
        elif line.startswith("device "):
            fields = shlex.split(line)
            if len(fields) < 7 or fields[2] not in MOSFETS:
                continue
            if unit is None:
                raise NetlistError(f"{source}:{number_}: a device before the scale line")
            rest = [field for field in fields[7:] if "=" not in field]
            if len(rest) < 7 or (len(rest) - 4) % 3:
                raise NetlistError(f"{source}:{number_}: {fields[2]} has {len(rest)} terminal fields")
            places.append(Place(fields[2], int(fields[3]) * unit, int(fields[4]) * unit, rest[1],
                                frozenset(rest[4::3]), rest[0]))
    if unit is None:
        raise NetlistError(f"{source} has no scale line")
    return places


def node_names(flat, named, source="netlist"):
    """Magic's node names of the flat netlist against the named netlist's, device by device."""
    def lines(text):
        return {fields[0]: fields for fields in map(str.split, logical_lines(text))
                if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MOSFETS}

    flat_lines, named_lines = lines(flat), lines(named)
    if flat_lines.keys() != named_lines.keys():
        raise NetlistError(f"{source}: the flat and the named netlist hold other devices")
    names = {}
    for device, fields in flat_lines.items():
        for node, name in zip(fields[1:5], named_lines[device][1:5]):
            if names.setdefault(node, name) != name:
                raise NetlistError(f"{source}: node {node} is both {names[node]} and {name}")
    return names


def assign_groups(named, places, names, ranges, source="netlist"):
    """Each grouped finger of the named netlist against the device whose x range holds it."""
    for device, bounds in ranges.items():
        if (not isinstance(bounds, list) or len(bounds) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in bounds)
                or not bounds[0] < bounds[1]):
            raise NetlistError(f"the place of {device} is {bounds!r}, not an x range in um")

    def device_at(x):
        found = [device for device, (low, high) in ranges.items() if low <= x < high]
        if len(found) > 1:
            raise NetlistError(f"x = {x:.3f} um lies in the places of {' and '.join(found)}")
        return found[0] if found else None

    def nets(model, gate, sides, bulk):
        return (model, gate, frozenset(sides), bulk)

    fingers = [parse_mosfet(fields) for fields in map(str.split, logical_lines(named))
               if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MOSFETS]
    if len(fingers) != len(places):
        raise NetlistError(f"{source} holds {len(fingers)} MOSFETs and its .ext file {len(places)}")
    counts, outside = {device: {} for device in ranges}, set()
    for place in places:
        try:
            key = nets(place.model, names[place.gate], [names[side] for side in place.sides], names[place.bulk])
        except KeyError as missing:
            raise NetlistError(f"{source}: node {missing} of the .ext file names no net") from None
        device = device_at(place.x)
        if device is None:
            outside.add(key)
        else:
            counts[device][key] = counts[device].get(key, 0) + 1

    groups, by_nets = {}, {}
    for finger in fingers:
        by_nets.setdefault(nets(finger.model, finger.gate, (finger.drain, finger.source), finger.bulk), []).append(
            finger.name)
    empty = [device for device, found in counts.items() if not found]
    if empty:
        raise NetlistError(f"no finger lies in the place of {', '.join(empty)}")
    for device, found in counts.items():
        if len(found) > 1:
            raise NetlistError(f"the place of {device} holds fingers on {len(found)} sets of nets")
        key, count = next(iter(found.items()))
        if key in outside:
            raise NetlistError(f"fingers on the nets of {device} lie out of the map too")
        free = by_nets.get(key, [])
        if len(free) < count:
            raise NetlistError(f"{source} holds {len(free)} fingers on the nets of {device}, not {count}")
        for name in free[:count]:
            groups[name] = device
        by_nets[key] = free[count:]
    return groups


def merge_netlist(text, source="netlist", groups=None, schematic=None):
    """The netlist with parallel fingers merged, and the lv fringe they lose as capacitors.

    groups maps a finger's name to the device that it belongs to (assign_groups). Those fingers
    merge by device, not by nets alone, and the fingers of one set of nets share the junction
    areas of their nodes by width, because Magic gives a whole node's area to one finger. With a
    schematic's text, the merged devices take its order and names where they match it.
    """
    groups = groups or {}
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".subckt"]
    ends = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError(f"{source} holds {len(starts)} .subckt and {len(ends)} .ends lines, not one of each")
    start, end = starts[0], ends[0]

    merged_groups, order, others = {}, [], []
    for line in lines[start + 1:end]:
        fields = line.split()
        if len(fields) > 5 and fields[0][0].lower() == "x" and fields[5].lower() in MOSFETS:
            device = parse_mosfet(fields)
            key = ("device", groups[device.name]) if device.name in groups else device.key()
            if key not in merged_groups:
                merged_groups[key] = []
                order.append(key)
            merged_groups[key].append(device)
        elif fields and fields[0][0].lower() == "x" and any(model in line.lower() for model in MOSFETS):
            raise NetlistError(f"{fields[0]} names a kit MOSFET but not as its sixth field")
        else:
            others.append(line)
    if not merged_groups:
        raise NetlistError(f"{source} holds no kit MOSFET")
    missing = sorted(set(groups) - {d.name for fingers in merged_groups.values() for d in fingers})
    if missing:
        raise NetlistError(f"{source} lacks the grouped fingers {', '.join(missing[:5])}")
    shared = shared_areas(merged_groups)

    merged = []
    for key in order:
        fingers = merged_groups[key]
        device = merge(fingers)
        if key[0] == "device":
            device = grouped_device(key[1], fingers, device, shared)
        merged.append((key, device))
    if schematic is not None:
        merged = in_schematic_order(merged, schematic_devices(schematic))
    devices, fringes = [], []
    for key, device in merged:
        fingers = merged_groups[key]
        devices.append(device.line())
        lost = sum(finger.fringe() for finger in fingers) - device.fringe()
        if lost > 0:
            for side in (device.drain, device.source):
                if side != device.gate:
                    fringes.append((device.gate, side, lost))

    fringe_lines = [f"Cfringe{k} {gate} {side} {value:.6g}" for k, (gate, side, value) in enumerate(fringes)]
    count = sum(len(fingers) for fingers in merged_groups.values())
    note = f"* {count} MOSFETs merged into {len(devices)}, with the lv fringe that merging loses as Cfringe"
    merged = lines[:start] + [note] + lines[start:start + 1] + devices + others + fringe_lines + lines[end:]
    return "\n".join(merged) + "\n", note[2:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--schematic", type=Path, help="take this schematic's device order and names")
    parser.add_argument("--map", type=Path, help="JSON of each device's x range in um, from the layout script")
    parser.add_argument("--magic", type=Path, help="the folder of Magic's flat.ext and flat.spice for the map")
    args = parser.parse_args(argv)
    if (args.map is None) != (args.magic is None):
        parser.error("--map and --magic go together")
    try:
        text = args.extracted.read_text()
        schematic = args.schematic.read_text() if args.schematic else None
        groups = None
        if args.map:
            ranges = json.loads(args.map.read_text())
            ext = args.magic / "flat.ext"
            places = read_places(ext.read_text(), str(ext))
            names = node_names((args.magic / "flat.spice").read_text(), text, str(args.extracted))
            groups = assign_groups(text, places, names, ranges, str(args.extracted))
        text, note = merge_netlist(text, str(args.extracted), groups, schematic)
    except (OSError, ValueError, NetlistError) as problem:
        print(f"fingers: {problem}", file=sys.stderr)
        return 1
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(text)
    print(f"{args.merged}: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
