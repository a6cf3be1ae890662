import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "tables"
SUMMARY_DOC = ROOT / "doc" / "tables.md"
PLOTS = ROOT / "doc" / "plots"

# SWEEP SETTINGS
LENGTHS_UM = (0.13, 0.25, 0.45, 1.0)
WIDTH_UM = 10.0
DIFFUSION_UM = 0.34  # p+ or n+ length beyond the gate, the kit's z1 for one finger
STEP_V = 0.005
LOW_VDS_V = 0.2
TRIODE_VDS_V = 0.05
VT_CURRENT_A = 100e-9  # per square of W/L, constant-current threshold
TIED_VSG_MAX_V = 0.65  # the forward drain junction reverses the drain current above this at low VDS
AC_FREQUENCY_HZ = 1e6
JUNCTION_VSG = (0.40, 0.45, 0.50, 0.55, 0.60)

BOLTZMANN_OVER_Q = 8.617333262e-5
DEVICES = ("nmos", "pmos", "pmos_tied")
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SWEEP_COLUMNS = ("vds_v", "vgs_v", "id_a", "id_per_w_a_um", "gm_s", "gm_id_per_v",
                 "cgg_f", "ft_hz", "delay_s", "ic")
TIED_COLUMNS = ("ibulk_a", "ij_a_um2", "ij_bottom_a_um2", "ij_sti_a_um", "ij_gate_a_um")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    section: str
    temp_c: float
    vdd_v: float
    title: str

    @property
    def thermal_voltage(self):
        return thermal_voltage(self.temp_c)

    @property
    def vds_values(self):
        return (self.vdd_v / 2, LOW_VDS_V, TRIODE_VDS_V)


CONDITIONS = (
    Condition("tt_27", "mos_tt", 27.0, 1.2, "tt, 27 C"),
    Condition("ss_m40", "mos_ss", -40.0, 0.9, "ss, -40 C"),
    Condition("ss_105", "mos_ss", 105.0, 0.9, "ss, 105 C"),
)


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def length_tag(length_um):
    return f"L{length_um:.2f}".replace(".", "p")


def table_path(directory, device, condition_name, length_um):
    return Path(directory) / f"{device}_{condition_name}_{length_tag(length_um)}.csv"


def junction_geometry(width_um):
    area_um2 = width_um * DIFFUSION_UM
    perimeter_um = 2 * (width_um + DIFFUSION_UM)
    return area_um2, perimeter_um


# ARITHMETIC

def gm_over_id(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.size < 3 or vgs.size != current.size:
        raise TableError("gm/ID needs at least three matching points")
    if np.any(current <= 0):
        raise TableError("gm/ID needs a positive current at every point")
    return np.gradient(np.log(current), vgs)


def inversion_coefficient(gm_id, slope_factor, ut):
    """EKV relation gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))), solved for IC."""
    normalised = np.asarray(gm_id, dtype=float) * slope_factor * ut
    if np.any(normalised <= 0):
        raise TableError("gm/ID must be positive to give an inversion coefficient")
    root = 2.0 / np.minimum(normalised, 1.0) - 1.0
    return (root * root - 1.0) / 4.0


def slope_factor(gm_id, ut):
    peak = float(np.max(gm_id))
    if not peak > 0:
        raise TableError("gm/ID has no positive maximum")
    return 1.0 / (peak * ut)


def constant_current_threshold(vgs, current, width_um, length_um, per_square=VT_CURRENT_A):
    target = per_square * width_um / length_um
    current = np.asarray(current, dtype=float)
    vgs = np.asarray(vgs, dtype=float)
    above = np.nonzero(current >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise TableError(f"current never crosses {target:.3g} A inside the sweep")
    upper = above[0]
    lower = upper - 1
    fraction = ((math.log(target) - math.log(current[lower]))
                / (math.log(current[upper]) - math.log(current[lower])))
    return float(vgs[lower] + fraction * (vgs[upper] - vgs[lower]))


def interpolate(x_points, y_points, x, log_x=False):
    x_points = np.asarray(x_points, dtype=float)
    y_points = np.asarray(y_points, dtype=float)
    if log_x:
        if np.any(x_points <= 0) or x <= 0:
            raise TableError("logarithmic interpolation needs positive abscissae")
        x_points = np.log(x_points)
        x = math.log(x)
    if np.any(np.diff(x_points) <= 0):
        raise TableError("interpolation needs a strictly rising abscissa")
    if not x_points[0] <= x <= x_points[-1]:
        raise TableError(f"{x:.4g} is outside the table ({x_points[0]:.4g} to {x_points[-1]:.4g})")
    return float(np.interp(x, x_points, y_points))


# NGSPICE DECK

def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    library = kit / "models" / "cornerMOSlv.lib"
    osdi = [kit / "osdi" / name for name in OSDI_FILES]
    for path in [library, *osdi]:
        if not path.is_file():
            raise TableError(f"kit file missing: {path}")
    return library, osdi


def instance_name(device, length_index, vds_index):
    prefix = {"nmos": "xn", "pmos": "xp", "pmos_tied": "xt"}[device]
    return f"{prefix}{length_index}_{vds_index}"


def operating_vector(device, length_index, vds_index, name):
    kind = "nmos" if device == "nmos" else "pmos"
    return f"@n.{instance_name(device, length_index, vds_index)}.nsg13_lv_{kind}[{name}]"


def sweep_vectors(device, length_index, vds_index):
    instance = instance_name(device, length_index, vds_index)
    vectors = {
        "id": f"i(vd{instance[1:]})",
        "cgg": operating_vector(device, length_index, vds_index, "cgg"),
        "cgsol": operating_vector(device, length_index, vds_index, "cgsol"),
        "cgdol": operating_vector(device, length_index, vds_index, "cgdol"),
        "cjs": operating_vector(device, length_index, vds_index, "cjs"),
    }
    if device == "pmos_tied":
        vectors["ibulk"] = f"i(vb{instance[1:]})"
        for name in ("ijs", "ijsbot", "ijssti", "ijsgat"):
            vectors[name] = operating_vector(device, length_index, vds_index, name)
    return vectors


def write_deck(directory, condition, library, osdi):
    directory.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1"] + [f"osdi '{path}'" for path in osdi]
    (directory / ".spiceinit").write_text("\n".join(init) + "\n")

    area_um2, perimeter_um = junction_geometry(WIDTH_UM)
    geometry = (f"w={WIDTH_UM}u ng=1 as={area_um2:.4f}p ad={area_um2:.4f}p "
                f"ps={perimeter_um:.4f}u pd={perimeter_um:.4f}u")
    vdd = condition.vdd_v
    lines = [
        f"gm/ID sweep of sg13_lv devices at {condition.title}",
        f".lib {library} {condition.section}",
        f".temp {condition.temp_c}",
        "",
        "* GATE DRIVES",
        f"vgn gn 0 dc {vdd / 2} ac 1",
        "vgp gp 0 dc 0",
        "",
    ]

    # The PMOS sources sit at 0 V and every PMOS node is negative, so one
    # gate source serves the plain and the tied devices.
    for length_index, length_um in enumerate(LENGTHS_UM):
        lines.append(f"* L = {length_um} um")
        for vds_index, vds in enumerate(condition.vds_values):
            suffix = f"{length_index}_{vds_index}"
            lines += [
                f"vdn{suffix} dn{suffix} 0 {vds}",
                f"xn{suffix} dn{suffix} gn 0 0 sg13_lv_nmos l={length_um}u {geometry}",
                f"vdp{suffix} dp{suffix} 0 {-vds}",
                f"xp{suffix} dp{suffix} gp 0 0 sg13_lv_pmos l={length_um}u {geometry}",
                f"vdt{suffix} dt{suffix} 0 {-vds}",
                f"vbt{suffix} bt{suffix} gp 0",
                f"xt{suffix} dt{suffix} gp 0 bt{suffix} sg13_lv_pmos l={length_um}u {geometry}",
            ]
        lines.append("")

    saved = {device: [] for device in DEVICES}
    for device in DEVICES:
        for length_index in range(len(LENGTHS_UM)):
            for vds_index in range(len(condition.vds_values)):
                saved[device] += sweep_vectors(device, length_index, vds_index).values()
    nmos_caps = [operating_vector("nmos", i, j, name)
                 for i in range(len(LENGTHS_UM)) for j in range(len(condition.vds_values))
                 for name in ("cgg", "cgsol", "cgdol")]

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved["nmos"] + saved["pmos"] + saved["pmos_tied"]),
        f"dc vgn 0 {vdd} {STEP_V}",
        "wrdata nmos.dat " + " ".join(saved["nmos"]),
        f"dc vgp 0 {-vdd} {-STEP_V}",
        "wrdata pmos.dat " + " ".join(saved["pmos"]),
        "wrdata pmos_tied.dat " + " ".join(saved["pmos_tied"]),
        "save " + " ".join(nmos_caps + ["i(vgn)"]),
        "op",
        "wrdata cap_op.dat " + " ".join(nmos_caps),
        f"ac lin 1 {AC_FREQUENCY_HZ} {AC_FREQUENCY_HZ}",
        "let gate_current = imag(i(vgn))",
        "wrdata cap_ac.dat gate_current",
        ".endc",
        ".end",
    ]
    deck = directory / "sweep.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(deck):
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise TableError(f"ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if "error" in lowered or "unknown model" in lowered or "singular" in lowered:
            raise TableError(f"ngspice reported '{line.strip()}' in {log}")


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"ngspice output missing: {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise TableError(f"{path} holds no data")
    header = rows[0]
    if len(header) != len(names) + 1:
        raise TableError(f"{path} has {len(header)} columns, expected {len(names) + 1}")
    for got, wanted in zip(header[1:], names):
        if got.lower() != wanted.lower():
            raise TableError(f"{path} column '{got}' where '{wanted}' was expected")
    if any(len(row) != len(header) for row in rows[1:]):
        raise TableError(f"{path} has rows of unequal length")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise TableError(f"{path} holds a value that is not a number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds a value that is not finite")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    return columns


# DERIVED TABLES

def derive_sweep(condition, device, length_um, vds, sweep, vectors):
    kept = np.ones_like(sweep["scale"], dtype=bool)
    if device == "pmos_tied":
        kept = np.abs(sweep["scale"]) <= TIED_VSG_MAX_V + 1e-9
    sweep = {name: values[kept] for name, values in sweep.items()}
    vgs = np.abs(sweep["scale"])
    current = np.abs(sweep[vectors["id"]])
    cgg = np.abs(sweep[vectors["cgg"]] + sweep[vectors["cgsol"]] + sweep[vectors["cgdol"]])
    if np.any(sweep[vectors["cjs"]] <= 0):
        raise TableError(f"{device} L={length_um} at {condition.name} has no source junction")
    if np.any(current <= 0):
        raise TableError(f"{device} L={length_um} at {condition.name} has a zero drain current")

    ut = condition.thermal_voltage
    gm_id = gm_over_id(vgs, current)
    gm = gm_id * current
    n = slope_factor(gm_id, ut)
    rows = {
        "vds_v": np.full_like(vgs, vds),
        "vgs_v": vgs,
        "id_a": current,
        "id_per_w_a_um": current / WIDTH_UM,
        "gm_s": gm,
        "gm_id_per_v": gm_id,
        "cgg_f": cgg,
        "ft_hz": gm / (2 * math.pi * cgg),
        "delay_s": cgg * condition.vdd_v / current,
        "ic": inversion_coefficient(gm_id, n, ut),
    }
    if device == "pmos_tied":
        rows["ibulk_a"] = sweep[vectors["ibulk"]]
        area_um2, perimeter_um = junction_geometry(WIDTH_UM)
        rows["ij_a_um2"] = np.abs(sweep[vectors["ijs"]]) / area_um2
        rows["ij_bottom_a_um2"] = np.abs(sweep[vectors["ijsbot"]]) / area_um2
        rows["ij_sti_a_um"] = np.abs(sweep[vectors["ijssti"]]) / perimeter_um
        rows["ij_gate_a_um"] = np.abs(sweep[vectors["ijsgat"]]) / WIDTH_UM
        if not np.max(np.abs(rows["ibulk_a"])) > 0:
            raise TableError(f"tied PMOS L={length_um} at {condition.name} shows no bulk current")

    summary = {
        "device": device,
        "condition": condition.name,
        "length_um": length_um,
        "vds_v": vds,
        "vt_v": constant_current_threshold(vgs, current, WIDTH_UM, length_um),
        "slope_factor": n,
        "gm_id_max_per_v": float(np.max(gm_id)),
    }
    summary.update(strong_side_point(rows, 1.0))
    return rows, summary


def strong_side_point(rows, ic_target):
    """Values where IC first reaches ic_target above the gm/ID peak."""
    peak = int(np.argmax(rows["gm_id_per_v"]))
    ic = rows["ic"][peak:]
    rising = np.nonzero(ic >= ic_target)[0]
    if rising.size == 0 or rising[0] == 0:
        raise TableError(f"the sweep never reaches IC = {ic_target}")
    upper = peak + rising[0]
    lower = upper - 1
    fraction = (ic_target - rows["ic"][lower]) / (rows["ic"][upper] - rows["ic"][lower])
    point = {}
    for name, key in (("id_per_w_ic1_a_um", "id_per_w_a_um"), ("vgs_ic1_v", "vgs_v"),
                      ("gm_id_ic1_per_v", "gm_id_per_v"), ("ft_ic1_hz", "ft_hz")):
        values = rows[key]
        point[name] = float(values[lower] + fraction * (values[upper] - values[lower]))
    return point


def write_csv(path, columns, names):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(names)
        for index in range(len(columns[names[0]])):
            writer.writerow([f"{float(columns[name][index]):.6e}" for name in names])


def load_table(path, required=SWEEP_COLUMNS):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing table {path} (make tables writes it)")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        try:
            header = next(reader)
        except StopIteration:
            raise TableError(f"{path} is empty") from None
        rows = [row for row in reader if row]
    missing = [name for name in required if name not in header]
    if missing:
        raise TableError(f"{path} lacks the columns {', '.join(missing)}")
    if not rows:
        raise TableError(f"{path} holds no rows")
    if any(len(row) != len(header) for row in rows):
        raise TableError(f"{path} has rows of unequal length")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise TableError(f"{path} holds a value that is not a number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def rows_at_vds(table, vds):
    selected = np.isclose(table["vds_v"], vds, atol=1e-6)
    if not np.any(selected):
        raise TableError(f"the table has no sweep at VDS = {vds} V")
    return {name: values[selected] for name, values in table.items()}


SUMMARY_COLUMNS = ("device", "condition", "length_um", "vds_v", "vt_v", "slope_factor",
                   "gm_id_max_per_v", "id_per_w_ic1_a_um", "vgs_ic1_v", "gm_id_ic1_per_v",
                   "ft_ic1_hz")


def write_summary_csv(path, summaries):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=SUMMARY_COLUMNS)
        writer.writeheader()
        for summary in summaries:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in summary.items()})


def capacitance_check(directory, condition):
    caps = [operating_vector("nmos", i, j, name)
            for i in range(len(LENGTHS_UM)) for j in range(len(condition.vds_values))
            for name in ("cgg", "cgsol", "cgdol")]
    operating = read_wrdata(directory / "cap_op.dat", caps)
    small_signal = read_wrdata(directory / "cap_ac.dat", ["gate_current"])
    from_operating_point = float(sum(abs(operating[name][0]) for name in caps))
    from_ac = abs(float(small_signal["gate_current"][0])) / (2 * math.pi * AC_FREQUENCY_HZ)
    return from_operating_point, from_ac


# SUMMARY DOCUMENT

def find_summary(summaries, device, condition, length_um, vds):
    for summary in summaries:
        if (summary["device"] == device and summary["condition"] == condition
                and math.isclose(summary["length_um"], length_um)
                and math.isclose(summary["vds_v"], vds)):
            return summary
    raise TableError(f"no summary for {device} {condition} L={length_um} VDS={vds}")


def write_markdown(path, summaries, junction, capacitances, version):
    area_um2, perimeter_um = junction_geometry(WIDTH_UM)
    lines = [
        "Generated by `python3 -m otter_fuse.tables` (make tables) from ngspice runs of the kit's PSP models. Edit the program, not this file.",
        "",
        "# gm/ID tables of the sg13_lv devices",
        "",
        "We sweep VGS (VSG for the PMOS) from 0 to VDD in 5 mV steps at three drain voltages "
        f"(VDD/2, {LOW_VDS_V} V and {TRIODE_VDS_V} V) for sg13_lv_nmos, sg13_lv_pmos with its well on the source, "
        "and sg13_lv_pmos with its well tied to the gate, the forward-body-bias mirror device. "
        f"Every device is one finger of W = {WIDTH_UM:g} um at L = "
        + ", ".join(f"{length:g}" for length in LENGTHS_UM)
        + f" um, with as = ad = W x {DIFFUSION_UM} um ({area_um2:.2f} um2) and ps = pd = 2 (W + {DIFFUSION_UM} um) "
        f"({perimeter_um:.2f} um), the kit's own one-finger geometry given explicitly. "
        "The full tables are CSV files in build/tables/, one per device, condition and L.",
        "",
        "| condition | model section | T | VDD |",
        "|---|---|---|---|",
    ]
    for condition in CONDITIONS:
        lines.append(f"| {condition.name} | {condition.section} | {condition.temp_c:g} C | {condition.vdd_v:g} V |")
    lines += [
        "",
        "## Method",
        "",
        "- ID is the drain terminal current. gm is the derivative of ln ID against VGS, so for the tied PMOS it is gm + gmb, the gain that the mirror sees.",
        "- Cgg is the sum of the PSP operating-point values cgg (intrinsic), cgsol and cgdol (overlaps). "
        "The same sum is what PSP uses for its own unity-gain frequency fug.",
        "- fT = gm / (2 pi Cgg), and the intrinsic delay is Cgg VDD / ID.",
        f"- VT is found by the constant-current method, at ID = {VT_CURRENT_A * 1e9:g} nA x W/L, at the sweep's VDS.",
        "- The slope factor n is 1 / (UT max gm/ID), and the inversion coefficient IC follows from gm/ID by the EKV relation gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))). "
        "For the tied PMOS n comes out near 1, because the well follows the gate.",
        f"- The tables of the tied PMOS stop at VSG = {TIED_VSG_MAX_V} V. Above it the drain junction, forward-biased by VSG - VSD, "
        "turns the drain current round in the 0.05 V sweep, and the junctions would carry more than the channel.",
        f"- The {TRIODE_VDS_V} V sweep is there for on-resistance. Its IC column uses the same relation, which does not hold in triode.",
        "- The junction current of the tied PMOS is PSP's source junction current ijs divided by as. It holds the bottom, STI-edge and gate-edge parts of this geometry. The CSV also holds the whole bulk current (both junctions).",
        "",
        "The gate capacitance sum was checked against an .ac run at 1 MHz on the common NMOS gate at VGS = VDD/2 (all twelve NMOS instances, both methods summed over the same devices).",
        "",
        "| condition | Cgg from operating point (fF) | Cgg from .ac (fF) | difference |",
        "|---|---|---|---|",
    ]
    for name, (from_operating_point, from_ac) in capacitances.items():
        difference = 100 * (from_ac - from_operating_point) / from_operating_point
        lines.append(f"| {name} | {from_operating_point * 1e15:.1f} | {from_ac * 1e15:.1f} | {abs(difference):.2f}% |")

    for title, vds_of in (("at VDS = VDD/2", lambda c: c.vdd_v / 2), (f"at VDS = {LOW_VDS_V} V", lambda c: LOW_VDS_V)):
        lines += [
            "",
            f"## Threshold and moderate inversion {title}",
            "",
            "| device | condition | L (um) | VT (V) | n | max gm/ID (1/V) | ID/W at IC = 1 (uA/um) | VGS at IC = 1 (V) | gm/ID at IC = 1 (1/V) | fT at IC = 1 (GHz) |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for device in DEVICES:
            for condition in CONDITIONS:
                for length in LENGTHS_UM:
                    row = find_summary(summaries, device, condition.name, length, vds_of(condition))
                    lines.append(
                        f"| {device} | {condition.name} | {length:g} | {row['vt_v']:.3f} | {row['slope_factor']:.2f} | "
                        f"{row['gm_id_max_per_v']:.1f} | {row['id_per_w_ic1_a_um'] * 1e6:.3f} | {row['vgs_ic1_v']:.3f} | "
                        f"{row['gm_id_ic1_per_v']:.1f} | {row['ft_ic1_hz'] / 1e9:.2f} |")

    lines += [
        "",
        "## Forward body bias",
        "",
        "The threshold drop of the tied PMOS against the plain PMOS is the difference of their constant-current VT at VDS = VDD/2.",
        "",
        "| condition | " + " | ".join(f"L = {length:g} um" for length in LENGTHS_UM) + " |",
        "|---|" + "---|" * len(LENGTHS_UM),
    ]
    for condition in CONDITIONS:
        cells = []
        for length in LENGTHS_UM:
            plain = find_summary(summaries, "pmos", condition.name, length, condition.vdd_v / 2)
            tied = find_summary(summaries, "pmos_tied", condition.name, length, condition.vdd_v / 2)
            cells.append(f"{1000 * (plain['vt_v'] - tied['vt_v']):.0f} mV")
        lines.append(f"| {condition.name} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "The forward source junction current per um2 of source diffusion, at L = 0.45 um and VDS = VDD/2, is given below. "
        "The kit's PSP junction returns all of it through the well terminal.",
        "",
        "| condition | " + " | ".join(f"VSG = {vsg:.2f} V" for vsg in JUNCTION_VSG) + " |",
        "|---|" + "---|" * len(JUNCTION_VSG),
    ]
    for name, values in junction["ij_a_um2"].items():
        lines.append(f"| {name} | " + " | ".join(f"{value * 1e9:.3g} nA/um2" for value in values) + " |")

    lines += [
        "",
        "At ss, 105 C the parts of the same current are as follows, so that other layouts can be estimated. "
        "In this geometry the gate edge carries most of it below about 0.5 V, and the bottom area, with the ideal slope of UT, above it.",
        "",
        "| part | unit | " + " | ".join(f"VSG = {vsg:.2f} V" for vsg in JUNCTION_VSG) + " |",
        "|---|---|" + "---|" * len(JUNCTION_VSG),
    ]
    for column, part, unit, scale in (("ij_bottom_a_um2", "bottom", "nA/um2 of as", 1e9),
                                      ("ij_sti_a_um", "STI edge", "pA/um of ps", 1e12),
                                      ("ij_gate_a_um", "gate edge", "pA/um of W", 1e12)):
        values = junction[column]["ss_105"]
        lines.append(f"| {part} | {unit} | " + " | ".join(f"{value * scale:.3g}" for value in values) + " |")

    lines += [
        "",
        "## Plots",
        "",
        "![gm/ID of sg13_lv_nmos at ss, -40 C](plots/gmid_nmos.png)",
        "",
        "![gm/ID of the plain and the tied sg13_lv_pmos at ss, -40 C](plots/gmid_pmos.png)",
        "",
        "## Run",
        "",
        f"Each generation of this file runs three ngspice decks ({version}, one thread, one per condition), "
        "each with one DC sweep of the NMOS gate, one of the PMOS gates, an operating point and a one-frequency .ac. "
        "No mismatch, no ff corner and no transient was run for these tables.",
        "",
    ]
    path.write_text("\n".join(lines))


def junction_densities(tables, column="ij_a_um2"):
    result = {}
    for condition in CONDITIONS:
        rows = tables[("pmos_tied", condition.name, 0.45)]
        selected = rows["vds_v"] == condition.vdd_v / 2
        result[condition.name] = [
            interpolate(rows["vgs_v"][selected], rows[column][selected], vsg)
            for vsg in JUNCTION_VSG
        ]
    return result


def write_plots(tables):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise TableError("matplotlib is needed for doc/plots (pip install matplotlib)") from None
    PLOTS.mkdir(parents=True, exist_ok=True)
    condition = next(c for c in CONDITIONS if c.name == "ss_m40")
    vds = condition.vdd_v / 2
    titles = {"gmid_nmos": "sg13_lv_nmos", "gmid_pmos": "sg13_lv_pmos, plain (solid), gate-well tied (dashed)"}
    for name, devices in (("gmid_nmos", ("nmos",)), ("gmid_pmos", ("pmos", "pmos_tied"))):
        figure, axes = pyplot.subplots(figsize=(5.0, 3.4), dpi=80)
        for device in devices:
            for index, length in enumerate(LENGTHS_UM):
                rows = tables[(device, condition.name, length)]
                selected = (rows["vds_v"] == vds) & (rows["id_per_w_a_um"] > 1e-10)
                axes.semilogx(rows["id_per_w_a_um"][selected], rows["gm_id_per_v"][selected],
                              "--" if device == "pmos_tied" else "-", color=f"C{index}",
                              label=None if device == "pmos_tied" else f"L = {length:g} um")
        axes.set_xlabel("ID/W (A/um)")
        axes.set_ylabel("gm/ID (1/V)")
        axes.set_title(f"{titles[name]}, {condition.title}, VDS {vds:g} V", fontsize=7)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(PLOTS / f"{name}.png", metadata={"Software": None})
        pyplot.close(figure)


# MAIN

def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(":")[0].strip()
    raise TableError("ngspice -v printed no version")


def build(out_directory, write_documents=True):
    start = time.monotonic()
    library, osdi = kit_paths()
    out_directory.mkdir(parents=True, exist_ok=True)
    tables = {}
    summaries = []
    capacitances = {}
    for condition in CONDITIONS:
        run_directory = out_directory / "decks" / condition.name
        deck = write_deck(run_directory, condition, library, osdi)
        run_ngspice(deck)
        for device in DEVICES:
            names = []
            for length_index in range(len(LENGTHS_UM)):
                for vds_index in range(len(condition.vds_values)):
                    names += sweep_vectors(device, length_index, vds_index).values()
            sweep = read_wrdata(run_directory / f"{device}.dat", names)
            for length_index, length_um in enumerate(LENGTHS_UM):
                blocks = []
                for vds_index, vds in enumerate(condition.vds_values):
                    vectors = sweep_vectors(device, length_index, vds_index)
                    rows, summary = derive_sweep(condition, device, length_um, vds, sweep, vectors)
                    blocks.append(rows)
                    summaries.append(summary)
                columns = {key: np.concatenate([block[key] for block in blocks]) for key in blocks[0]}
                names_out = SWEEP_COLUMNS + (TIED_COLUMNS if device == "pmos_tied" else ())
                write_csv(table_path(out_directory, device, condition.name, length_um), columns, names_out)
                tables[(device, condition.name, length_um)] = columns
        capacitances[condition.name] = capacitance_check(run_directory, condition)

    write_summary_csv(out_directory / "summary.csv", summaries)
    for name, (from_operating_point, from_ac) in capacitances.items():
        if abs(from_ac - from_operating_point) > 0.05 * from_operating_point:
            raise TableError(f"Cgg from the operating point ({from_operating_point:.3e} F) and from .ac "
                             f"({from_ac:.3e} F) differ by more than 5% at {name}")
    junction = {column: junction_densities(tables, column)
                for column in ("ij_a_um2", "ij_bottom_a_um2", "ij_sti_a_um", "ij_gate_a_um")}
    seconds = time.monotonic() - start
    if write_documents:
        write_plots(tables)
        write_markdown(SUMMARY_DOC, summaries, junction, capacitances, ngspice_version())
    return summaries, junction, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m otter_fuse.tables",
                                     description="gm/ID tables of the sg13_lv devices from ngspice")
    parser.add_argument("--out", type=Path, default=BUILD, help="folder for the CSV tables")
    parser.add_argument("--no-docs", action="store_true", help="leave doc/tables.md and doc/plots alone")
    arguments = parser.parse_args(argv)
    try:
        _, junction, seconds = build(arguments.out, write_documents=not arguments.no_docs)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: {len(CONDITIONS)} conditions written to {arguments.out} in {seconds:.1f} s")
    for name, values in junction["ij_a_um2"].items():
        densities = ", ".join(f"{vsg:.2f} V: {value * 1e9:.3g} nA/um2" for vsg, value in zip(JUNCTION_VSG, values))
        print(f"tables: tied PMOS junction current at {name}: {densities}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
