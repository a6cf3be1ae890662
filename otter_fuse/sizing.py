import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from otter_fuse.tables import (BUILD, LENGTHS_UM, TableError, interpolate, load_table,
                               rows_at_vds, slope_factor, strong_side_point, table_path,
                               thermal_voltage)

# OPERATING POINT
VDD_V = 0.9
COLD = "ss_m40"
HOT = "ss_105"
COLD_C = -40.0
TABLE_VDS_V = VDD_V / 2
TRIODE_VDS_V = 0.05

# MIRROR M1, M2
MIRROR_CURRENT_A = 105e-6  # Iref of 80 uA in Rref plus the bleed
MIRROR_LENGTH_UM = 0.45
MIRROR_IC = 1.0
MIRROR_ERROR = 0.015
MIRROR_VSG_COLD_MAX_V = 0.62
MIRROR_VSG_HOT_MAX_V = 0.50
FACING_DIFFUSION_UM2 = 60.0  # p+ facing the VG well in the architecture's Ij estimate
KIT_END_UM = 0.34  # z1 and z2 of the sg13_lv subcircuits
KIT_INNER_UM = 0.38
AVT_PMOS_MV_UM = 2.2

# CLAMP PAIR MCC, MCR
CLAMP_CURRENT_A = 105e-6
CLAMP_SOURCE_V = 0.05
CLAMP_IC = 1.0
CLAMP_ERROR = 0.02
AVT_NMOS_MV_UM = 3.9

# ROW SELECT AND BIAS DIODE
SELECT_RON_MAX_OHM = 100.0
SELECT_GATE_V = 0.9
SELECT_LENGTH_UM = 0.13
BIAS_CURRENT_A = 10e-6

FINGER_MAX_UM = 10.0
GRID_UM = 0.01


@dataclass
class Device:
    name: str
    width_um: float
    length_um: float
    fingers: int
    finger_um: float
    vgs_v: float
    gm_id: float
    set_by: str
    notes: list = field(default_factory=list)


# ARITHMETIC

def pelgrom_area(avt_mv_um, pair_dvt_mv):
    """Gate area per device for a pair-difference sigma of pair_dvt_mv."""
    if avt_mv_um <= 0 or pair_dvt_mv <= 0:
        raise ValueError("Pelgrom coefficient and pair difference must be positive")
    return 2.0 * (avt_mv_um / pair_dvt_mv) ** 2


def pair_sigma_mv(avt_mv_um, area_um2):
    if area_um2 <= 0:
        raise ValueError("gate area must be positive")
    return math.sqrt(2.0) * avt_mv_um / math.sqrt(area_um2)


def mirror_error(gm_id, avt_mv_um, area_um2):
    return gm_id * pair_sigma_mv(avt_mv_um, area_um2) * 1e-3


def clamp_pair_difference_mv(error, source_v, n, ut):
    return 1e3 * error * (source_v + n * ut)


def split_fingers(width_um, finger_max_um=FINGER_MAX_UM, grid_um=GRID_UM):
    if width_um <= 0:
        raise ValueError("width must be positive")
    fingers = max(1, math.ceil(width_um / finger_max_um - 1e-9))
    finger_um = math.ceil(width_um / fingers / grid_um - 1e-9) * grid_um
    return fingers, round(finger_um, 6), round(fingers * finger_um, 6)


def width_for_resistance(vds_v, id_per_w_a_um, ron_max_ohm):
    if id_per_w_a_um <= 0:
        raise ValueError("current density must be positive")
    return vds_v / id_per_w_a_um / ron_max_ohm


def finger_diffusion(width_um, fingers, end_um=KIT_END_UM, inner_um=KIT_INNER_UM):
    """as, ad (um2) and ps, pd (um) by the kit's own rule for a device given none."""
    finger = width_um / fingers
    if fingers % 2:
        area = finger * (end_um + (fingers - 1) / 2 * inner_um)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + end_um + (fingers - 1) / 2 * inner_um)
        return area, area, perimeter, perimeter
    inner = max(0, (fingers - 2) / 2)
    source_area = finger * (2 * end_um + inner * inner_um)
    drain_area = finger * inner_um / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * end_um + inner * inner_um)
    drain_perimeter = (finger + inner_um) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def at_density(rows, id_per_w, column):
    return interpolate(rows["id_per_w_a_um"], rows[column], id_per_w, log_x=True)


# TABLES

def sweep(directory, device, condition, length_um, vds=TABLE_VDS_V):
    return rows_at_vds(load_table(table_path(directory, device, condition, length_um)), vds)


# DEVICES

def size_mirror(directory, ic_target):
    cold = sweep(directory, "pmos_tied", COLD, MIRROR_LENGTH_UM)
    hot = sweep(directory, "pmos_tied", HOT, MIRROR_LENGTH_UM)
    plain_cold = sweep(directory, "pmos", COLD, MIRROR_LENGTH_UM)
    plain_hot = sweep(directory, "pmos", HOT, MIRROR_LENGTH_UM)

    point = strong_side_point(cold, ic_target)
    width = MIRROR_CURRENT_A / point["id_per_w_ic1_a_um"]
    required_area = pelgrom_area(AVT_PMOS_MV_UM, 1e3 * MIRROR_ERROR / point["gm_id_ic1_per_v"])
    set_by = f"IC = {ic_target:g} at {MIRROR_CURRENT_A * 1e6:g} uA"
    if width * MIRROR_LENGTH_UM < required_area:
        width = required_area / MIRROR_LENGTH_UM
        set_by = f"matching, {100 * MIRROR_ERROR:g}% at {AVT_PMOS_MV_UM} mV um"
    fingers, finger_um, width = split_fingers(width)

    density = MIRROR_CURRENT_A / width
    vsg_cold = at_density(cold, density, "vgs_v")
    vsg_hot = at_density(hot, density, "vgs_v")
    gm_id = at_density(cold, density, "gm_id_per_v")
    ic = at_density(cold, density, "ic")
    vsg_plain_cold = at_density(plain_cold, density, "vgs_v")
    vsg_plain_hot = at_density(plain_hot, density, "vgs_v")
    area = width * MIRROR_LENGTH_UM
    error = mirror_error(gm_id, AVT_PMOS_MV_UM, area)
    junction = interpolate(hot["vgs_v"], hot["ij_a_um2"], vsg_hot)
    source_area, drain_area, source_perimeter, drain_perimeter = finger_diffusion(width, fingers)
    facing_um2 = 2 * source_area + drain_area
    facing_current = (interpolate(hot["vgs_v"], hot["ij_bottom_a_um2"], vsg_hot) * facing_um2
                      + interpolate(hot["vgs_v"], hot["ij_sti_a_um"], vsg_hot) * (2 * source_perimeter + drain_perimeter)
                      + interpolate(hot["vgs_v"], hot["ij_gate_a_um"], vsg_hot) * 3 * width)

    device = Device("mirror M1, M2 (pmos, gate = well)", width, MIRROR_LENGTH_UM, fingers, finger_um,
                    vsg_cold, gm_id, set_by)
    device.notes += [
        f"IC {ic:.2f} at slow -40 C, W/L {width / MIRROR_LENGTH_UM:.0f}",
        f"VSG {vsg_cold:.3f} V at slow -40 C ({budget(vsg_cold, MIRROR_VSG_COLD_MAX_V)}), "
        f"{vsg_hot:.3f} V at slow 105 C ({budget(vsg_hot, MIRROR_VSG_HOT_MAX_V)})",
        f"plain PMOS at the same current: VSG {vsg_plain_cold:.3f} V at -40 C, {vsg_plain_hot:.3f} V at 105 C, "
        f"so the tied well saves {1e3 * (vsg_plain_cold - vsg_cold):.0f} mV and {1e3 * (vsg_plain_hot - vsg_hot):.0f} mV",
        f"gate area {area:.1f} um2 against {required_area:.1f} um2 needed, "
        f"mirror error gm/ID dVT = {100 * error:.2f}% (at most {100 * MIRROR_ERROR:g}%)",
        f"junction current at VSG(slow 105 C) {junction * 1e9:.3g} nA/um2, "
        f"{junction * FACING_DIFFUSION_UM2 * 1e6:.3g} uA over the architecture's {FACING_DIFFUSION_UM2:g} um2 of facing p+, "
        f"{facing_current * 1e6:.3g} uA from the bottom, STI and gate edges of both sources and the M2 drain "
        f"({facing_um2:.0f} um2, StrongARM pair not counted)",
    ]
    return device


def budget(value, limit):
    return "within the architecture's budget" if value <= limit else f"over the architecture's {limit} V"


def size_clamp(directory):
    ut = thermal_voltage(COLD_C)
    choice = None
    for length_um in LENGTHS_UM:
        rows = sweep(directory, "nmos", COLD, length_um)
        n = slope_factor(rows["gm_id_per_v"], ut)
        pair_dvt = clamp_pair_difference_mv(CLAMP_ERROR, CLAMP_SOURCE_V, n, ut)
        required_area = pelgrom_area(AVT_NMOS_MV_UM, pair_dvt)
        width_ic = CLAMP_CURRENT_A / strong_side_point(rows, CLAMP_IC)["id_per_w_ic1_a_um"]
        choice = (length_um, rows, n, pair_dvt, required_area, width_ic)
        if width_ic * length_um >= required_area:
            break

    # The shortest length whose moderate-inversion width also meets the area
    # is kept. Past the longest table length the area sets the width instead.
    length_um, rows, n, pair_dvt, required_area, width_ic = choice
    if width_ic * length_um >= required_area:
        width, set_by = width_ic, f"IC = {CLAMP_IC:g} at {CLAMP_CURRENT_A * 1e6:g} uA, area met"
    else:
        width, set_by = required_area / length_um, f"matching, {100 * CLAMP_ERROR:g}% at {AVT_NMOS_MV_UM} mV um"
    fingers, finger_um, width = split_fingers(width)

    density = CLAMP_CURRENT_A / width
    vgs = at_density(rows, density, "vgs_v")
    gm_id = at_density(rows, density, "gm_id_per_v")
    area = width * length_um
    error = pair_sigma_mv(AVT_NMOS_MV_UM, area) * 1e-3 / (CLAMP_SOURCE_V + n * ut)
    device = Device("clamps Mcc, Mcr (nmos)", width, length_um, fingers, finger_um, vgs, gm_id, set_by)
    device.notes += [
        f"W/L {width / length_um:.0f}, IC {at_density(rows, density, 'ic'):.2f}, n {n:.2f}",
        f"pair dVT for {100 * CLAMP_ERROR:g}% is {pair_dvt:.2f} mV, so {required_area:.1f} um2 are needed; "
        f"{area:.1f} um2 drawn give {100 * error:.2f}%",
        f"VGS from the table at VSB = 0, so the {1e3 * CLAMP_SOURCE_V:g} mV source adds a few mV of body effect",
    ]
    return device


def size_select(directory):
    rows = sweep(directory, "nmos", COLD, SELECT_LENGTH_UM, vds=TRIODE_VDS_V)
    id_per_w = interpolate(rows["vgs_v"], rows["id_per_w_a_um"], SELECT_GATE_V)
    gm_id = interpolate(rows["vgs_v"], rows["gm_id_per_v"], SELECT_GATE_V)
    width = width_for_resistance(TRIODE_VDS_V, id_per_w, SELECT_RON_MAX_OHM)
    fingers, finger_um, width = split_fingers(width)
    ron = TRIODE_VDS_V / (id_per_w * width)
    device = Device("row select Msel, Msr (nmos)", width, SELECT_LENGTH_UM, fingers, finger_um,
                    SELECT_GATE_V, gm_id, f"Ron <= {SELECT_RON_MAX_OHM:g} ohm")
    device.notes.append(f"Ron {ron:.1f} ohm at VGS {SELECT_GATE_V} V, VDS {1e3 * TRIODE_VDS_V:g} mV, slow -40 C")
    return device


def size_bias_diode(directory, clamp):
    rows = sweep(directory, "nmos", COLD, clamp.length_um)
    fingers, finger_um, width = split_fingers(clamp.width_um * BIAS_CURRENT_A / CLAMP_CURRENT_A)
    density = BIAS_CURRENT_A / width
    device = Device("clamp bias diode (nmos)", width, clamp.length_um, fingers, finger_um,
                    at_density(rows, density, "vgs_v"), at_density(rows, density, "gm_id_per_v"),
                    f"density of the clamps at {BIAS_CURRENT_A * 1e6:g} uA")
    device.notes.append(f"{density * 1e6:.3f} uA/um against {CLAMP_CURRENT_A / clamp.width_um * 1e6:.3f} uA/um in the clamps")
    return device


# REPORT

def report(devices):
    header = ("device", "W (um)", "L (um)", "fingers", "VGS/VSG (V)", "gm/ID (1/V)", "set by")
    rows = [(d.name, f"{d.width_um:.2f}", f"{d.length_um:g}", f"{d.fingers} x {d.finger_um:.2f}",
             f"{d.vgs_v:.3f}", f"{d.gm_id:.1f}", d.set_by) for d in devices]
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    lines = [f"First-cut sizes at slow (ss, {VDD_V} V, -40 C), from the gm/ID tables",
             ""]
    lines.append("  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    lines.append("  ".join("-" * width for width in widths))
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append("")
    for device in devices:
        lines.append(device.name)
        lines += [f"  {note}" for note in device.notes]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m otter_fuse.sizing",
                                     description="first-cut device sizes from the gm/ID tables")
    parser.add_argument("--tables", type=Path, default=BUILD, help="folder holding the CSV tables")
    parser.add_argument("--mirror-ic", type=float, default=MIRROR_IC, help="inversion coefficient of M1 and M2")
    arguments = parser.parse_args(argv)
    try:
        mirror = size_mirror(arguments.tables, arguments.mirror_ic)
        clamp = size_clamp(arguments.tables)
        devices = [mirror, clamp, size_select(arguments.tables), size_bias_diode(arguments.tables, clamp)]
    except TableError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(report(devices))
    return 0


if __name__ == "__main__":
    sys.exit(main())
