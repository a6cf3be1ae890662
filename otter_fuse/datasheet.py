import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from otter_fuse import measure

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast", "sf", "fs")
NOMINAL_TEMPERATURE = {"tt": 27.0, "slow": -40.0, "fast": 105.0, "sf": -40.0, "fs": -40.0}
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class DatasheetError(ValueError):
    """A run folder that cannot give the datasheet its figures."""


# RUN FOLDERS

def figures(text, source="log"):
    """The 'name = number' lines of a run's log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise DatasheetError(f"{source}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise DatasheetError(f"{source}: {name} is {value}")
        # a figure printed more than once, as the program posts print the settled window's
        # ends, keeps every value, the second and later under name#2, name#3 and so on
        key, count = name, 1
        while key in found:
            count += 1
            key = f"{name}#{count}"
        found[key] = number
    return found


def values_of(values, name):
    """Every value printed for a figure in one run."""
    return [value for key, value in values.items() if key == name or key.startswith(name + "#")]


def conditions(where):
    """Corner, settings and sample of a run folder's name, such as tt_ibias_12u_temp_-40."""
    tokens = where.split("_")
    corner, rest = tokens[0], tokens[1:]
    if corner not in CORNERS:
        raise DatasheetError(f"{where}: no corner of the project")
    if len(rest) % 2:
        raise DatasheetError(f"{where}: settings do not come in pairs")
    settings = dict(zip(rest[0::2], rest[1::2]))
    unknown = set(settings) - {"temp", "ibias", "vdd", "vprog", "rprog", "sample"}
    if unknown:
        raise DatasheetError(f"{where}: unknown settings {sorted(unknown)}")
    result = {"corner": corner}
    if "temp" in settings:
        result["temp"] = float(settings["temp"])
    if "vdd" in settings:
        result["vdd"] = float(settings["vdd"])
    if "vprog" in settings:
        result["vprog"] = float(settings["vprog"])
    if "ibias" in settings:
        result["ibias"] = settings["ibias"]
    if "rprog" in settings:
        result["rprog"] = float(settings["rprog"])
    if "sample" in settings:
        result["sample"] = int(settings["sample"])
    return result


def runs(folders, bench):
    """(conditions, figures) of every run of one bench under one or more signoff spec folders."""
    if isinstance(folders, (str, Path)):
        folders = [folders]
    bases = [Path(folder) / bench for folder in folders if (Path(folder) / bench).is_dir()]
    if not bases:
        raise DatasheetError(f"no runs of bench {bench} under {', '.join(map(str, folders))}")
    names = [run.name for base in bases for run in base.iterdir() if run.is_dir()]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DatasheetError(f"bench {bench} has runs {repeated} in more than one folder")
    found = []
    for run in sorted(run for base in bases for run in base.iterdir()):
        if not run.is_dir():
            continue
        values = {}
        for log in ("run.log", "post.log", "command.log"):
            if (run / log).is_file():
                values.update(figures((run / log).read_text(), str(run / log)))
        if not values:
            raise DatasheetError(f"{run}: no figures in its logs")
        found.append((conditions(run.name), values))
    if not found:
        raise DatasheetError(f"bench {bench}: no runs under {', '.join(map(str, bases))}")
    return found


def nominal(condition):
    """A run at its corner's own temperature, 10 uA and no sample."""
    if set(condition) - {"corner", "temp"}:
        return False
    return condition.get("temp", NOMINAL_TEMPERATURE[condition["corner"]]) == NOMINAL_TEMPERATURE[condition["corner"]]


# TABLE

def spread(entries, name):
    """Least, typical and greatest value of a figure, with the conditions of the extremes."""
    chosen = [(condition, value) for condition, values in entries for value in values_of(values, name)]
    if not chosen:
        raise DatasheetError(f"no run printed {name}")
    least = min(chosen, key=lambda item: item[1])
    greatest = max(chosen, key=lambda item: item[1])
    typical = [value for condition, value in chosen if condition["corner"] == "tt" and nominal(condition)]
    return least, (typical[0] if typical else None), greatest


def describe(condition):
    corner = condition["corner"]
    parts = [corner, f"{condition.get('temp', NOMINAL_TEMPERATURE[corner]):g} C"]
    if "vdd" in condition:
        parts.append(f"{condition['vdd']:g} V")
    if "vprog" in condition:
        parts.append(f"vprog {condition['vprog']:g} V")
    if "ibias" in condition:
        parts.append(f"ibias {condition['ibias']}")
    if "rprog" in condition:
        parts.append(f"{condition['rprog']:g} ohm")
    return ", ".join(parts)


def sigma_by_temperature(entries, name, corner="slow"):
    """Standard deviation of a figure over the mismatch samples at each temperature."""
    groups = {}
    for condition, values in entries:
        if condition["corner"] == corner and "sample" in condition and "vdd" not in condition and name in values:
            groups.setdefault(condition.get("temp", NOMINAL_TEMPERATURE[corner]), []).append(values[name])
    if not groups:
        raise DatasheetError(f"no mismatch samples of {name} at {corner}")
    for temperature, values in groups.items():
        if len(values) < 2:
            raise DatasheetError(f"one sample of {name} at {temperature:g} C gives no sigma")
    return {temperature: (float(np.std(values, ddof=1)), float(np.mean(values)), len(values))
            for temperature, values in sorted(groups.items())}


def number(value, digits=3):
    if value is None:
        return ""
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


# TABLES
# characteristic, bench, figure, unit, limit, which runs: "nominal" takes each corner's own
# point, "all" every run, "max" and "min" one side only
ROWS = [
    ("Access time, wordline edge to dout, no clock-to-row delay", "access", "t_access_ns", "ns", "at most 20 at slow", "nominal"),
    ("Access time on the model", "model", "t_access_model_ns", "ns", "", "nominal"),
    ("Model against transistors, access time", "model", "access_error_pct", "%", "at most 15", "nominal"),
    ("Model against transistors, decision time", "model", "decision_error_pct", "%", "at most 15 (own row)", "nominal"),
    ("Trip resistance, model block runs", "model", "trip_ohm", "ohm", "408 to 735 (own row)", "nominal"),
    ("Sense signal at the fuse limits, least X - VG at the strobe", "access", "signal_mv", "mV", "", "all"),
    ("Selected-fuse voltage", "access", "fuse_v", "V", "at most 0.1 at fast", "all"),
    ("Forward junction current of the mirror", "access", "junction_ua", "uA", "at most 2 at fast", "max"),
    ("Mirror VSG at the strobe", "access", "vsg_v", "V", "at most 0.50 at slow (own row)", "all"),
    ("Read history, 800 ohm after 300 ohm and after open", "access", "history_mv", "mV", "at most 20 (own row)", "all"),
    ("Supply current, 300 ohm fuses read at 50 MHz", "supply", "idd_ua", "uA", "at most 560 at tt", "nominal"),
    ("Program current after the header settles", "program", "prog_ma", "mA", "8 to 16", "all"),
    ("Program current over mismatch, every sample", "program_mc", "prog_ma", "mA", "8 to 16", "all"),
    ("Most loaded unselected fuse during the pulse", "program", "unselected_ua", "uA", "at most 10", "max"),
    ("Largest voltage across an lv device, program", "program", "overstress_lv_v", "V", "at most 1.45", "max"),
    ("Largest voltage across an hv device, program", "program", "overstress_hv_v", "V", "at most 3.96", "max"),
    ("Peak current into VDD entering program", "program", "entry_reverse_ma", "mA", "at most 0.1", "max"),
    ("vwl within 5% of VDD ahead of the walk, after a program", "program", "vwl_margin_ns", "ns", "at least 0", "min"),
    ("Peak current into VDD after a reset in the pulse", "program_reset", "reverse_ma", "mA", "at most 0.1", "max"),
    ("vwl within 5% of VDD ahead of the walk, after a reset in the pulse", "program_reset", "vwl_margin_ns", "ns",
     "at least 0", "min"),
    ("Largest fuse current, vprog up before VDD", "vprog_first", "fuse_ua", "uA", "at most 10", "max"),
    ("Largest voltage across an hv device, vprog up before VDD", "vprog_first", "overstress_hv_v", "V",
     "at most 3.96", "max"),
]

ARRAY_ROWS = [
    ("Access time, select edge to dout, every read", "array_access", "t_access_ns", "ns", "at most 20 at slow", "all"),
    ("Access time on the model", "array_model", "t_access_model_ns", "ns", "", "nominal"),
    ("Model against transistors, access time", "array_model", "access_error_pct", "%", "at most 15", "nominal"),
    ("Sense signal, least X - VG at the strobe", "array_access", "signal_mv", "mV", "", "all"),
    ("Selected-fuse voltage with the select's kick", "array_access", "fuse_v", "V", "at most 0.1 at fast", "all"),
    ("Column gap, one select off before the next is on", "array_access", "column_gap_ns", "ns", "at least 0", "min"),
    ("Row gap, sixteen gates a row", "array_access", "row_gap_ns", "ns", "at least 0", "min"),
    ("Row gate rise to 95% of vwl after its clock edge", "array_access", "gate_rise_ns", "ns", "", "all"),
    ("vwl from VDD at each row's first strobe", "array_access", "vwl_error_pct", "%", "at most 5", "max"),
    ("Program current after the header settles, far column", "array_program", "prog_ma", "mA", "8 to 16", "all"),
    ("Largest program current over the pulse", "array_program", "prog_peak_ma", "mA", "at most 16", "max"),
    ("Pulse start to the current settled within 2%", "array_program", "prog_settle_ns", "ns", "at most 250", "max"),
    ("Most loaded fuse of another column during the pulse", "array_program", "other_column_ua", "uA", "at most 10",
     "max"),
    ("Most loaded other fuse of the programmed column", "array_program", "unselected_ua", "uA", "at most 10", "max"),
    ("Largest voltage across an lv device, program", "array_program", "overstress_lv_v", "V", "at most 1.45", "max"),
    ("Largest voltage across an hv device, program", "array_program", "overstress_hv_v", "V", "at most 3.96", "max"),
    ("Peak current into VDD entering program", "array_program", "entry_reverse_ma", "mA", "at most 0.1", "max"),
    ("vwl within 5% of VDD ahead of the walk, after a program", "array_program", "vwl_margin_ns", "ns",
     "at least 0", "min"),
    ("Peak current into VDD after a reset in the pulse", "array_program_reset", "reverse_ma", "mA", "at most 0.1",
     "max"),
    ("vwl within 5% of VDD ahead of the walk, after a reset in the pulse", "array_program_reset", "vwl_margin_ns",
     "ns", "at least 0", "min"),
    ("Largest fuse current, vprog up before VDD", "array_vprog_first", "fuse_ua", "uA", "at most 10", "max"),
    ("Largest source-to-gate voltage of a program output, vprog up before VDD", "array_vprog_first", "output_vsg_v",
     "V", "at most 0.3", "max"),
]

TABLE_HEAD = [".. list-table::", "   :header-rows: 1", "", "   * - Characteristic", "     - Min", "     - Typ",
              "     - Max", "     - Unit", "     - Limit", "     - Min at, max at"]


def table_rows(rows, entries):
    """RST lines of the rows, each from the runs of its bench."""
    lines = []
    for title, bench, name, unit, limit, which in rows:
        chosen = entries(bench)
        if which == "nominal":
            chosen = [(condition, values) for condition, values in chosen if nominal(condition)]
        least, typical, greatest = spread(chosen, name)
        low = "" if which == "max" else number(least[1])
        high = "" if which == "min" else number(greatest[1])
        where = {"max": f"max at {describe(greatest[0])}", "min": f"min at {describe(least[0])}"}.get(
            which, f"{describe(least[0])}; {describe(greatest[0])}")
        lines += [f"   * - {title}", f"     - {low}", f"     - {number(typical)}", f"     - {high}",
                  f"     - {unit}", f"     - {limit}", f"     - {where}"]
    return lines


def cached(folders):
    cache = {}

    def entries(bench):
        if bench not in cache:
            cache[bench] = runs(folders, bench)
        return cache[bench]
    return entries


def misread_row(title, counts, limit="0"):
    """One row of misreads summed over benches: counts is a list of (label, misreads of each run)."""
    total = ", ".join(number(sum(values)) for _, values in counts)
    runs_text = ", ".join(f"{len(values)} {label}" for label, values in counts)
    return [f"   * - {title}", "     - ", f"     - {total}", "     - ", "     - bits", f"     - {limit}",
            f"     - {runs_text}"]


def characteristics(folders):
    """RST lines of the 16-fuse IP's table of electrical characteristics."""
    entries = cached(folders)
    lines = TABLE_HEAD + table_rows(ROWS, entries)
    for temperature, (sigma, mean, count) in sigma_by_temperature(entries("mc"), "offset_pct").items():
        lines += [f"   * - Offset sigma, {count} samples at slow, {temperature:g} C", "     - ",
                  f"     - {number(sigma)}", "     - ", "     - % of Iref", "     - at most 6", "     - "]
    for temperature, (sigma, mean, count) in sigma_by_temperature(entries("mc"), "trip_ohm").items():
        lines += [f"   * - Trip resistance, {count} samples at slow, {temperature:g} C",
                  f"     - {number(mean - 3 * sigma)}", f"     - {number(mean)}", f"     - {number(mean + 3 * sigma)}",
                  "     - ohm", "     - ", "     - mean and three sigma"]
    counts = [("pattern runs", [values["misreads"] for _, values in entries("read")]),
              ("access runs", [values["misreads"] for _, values in entries("access")]),
              ("mismatch samples", [values["misreads"] for condition, values in entries("mc") if "vdd" not in condition]),
              ("program runs", [values["misreads"] for _, values in entries("program")])]
    lines += misread_row("Misreads: pattern reads, access reads, mismatch samples, walks after a program", counts)
    return lines


def array_characteristics(folders):
    """RST lines of the array's table of electrical characteristics."""
    entries = cached(folders)
    lines = TABLE_HEAD + table_rows(ARRAY_ROWS, entries)
    for temperature, (sigma, mean, count) in sigma_by_temperature(entries("array_mc"), "offset_pct").items():
        lines += [f"   * - Offset sigma, {count} samples at slow, {temperature:g} C", "     - ",
                  f"     - {number(sigma)}", "     - ", "     - % of Iref", "     - at most 6", "     - "]
    signal = [values["signal_mv"] for condition, values in entries("array_mc") if "sample" in condition]
    lines += [f"   * - Least sense signal over {len(signal)} mismatch samples", f"     - {number(min(signal))}",
              "     - ", "     - ", "     - mV", "     - ", "     - slow, -40 C"]
    counts = [("pattern runs", [values["misreads"] for _, values in entries("array_read")]),
              ("access runs", [values["misreads"] for _, values in entries("array_access")]),
              ("mismatch samples", [values["misreads"] for _, values in entries("array_mc")]),
              ("program runs", [values["misreads"] for _, values in entries("array_program")]),
              ("model walks of 256 bits", [values["misreads"] for _, values in entries("array_model")])]
    lines += misread_row("Misreads: pattern reads, access reads, mismatch samples, walks after a program, model "
                         "walks", counts)
    return lines


# MODEL PARAMETERS
PARAMETER_LINE = re.compile(r"^parameter ([A-Z0-9_]+) = (\S+)$")
PARAMETER_UNITS = {
    "VDD": ("V", 1), "VG": ("V", 1), "VBL": ("mV", 1e3), "RCL": ("ohm", 1), "IREF": ("uA", 1e6),
    "IJ": ("nA", 1e9), "RSEL": ("ohm", 1), "RB": ("ohm", 1), "RX": ("kohm", 1e-3), "CX": ("fF", 1e15),
    "T0_HIGH": ("ns", 1e9), "TAU_HIGH": ("ns", 1e9), "T0_LOW": ("ns", 1e9), "TAU_LOW": ("ns", 1e9),
    "TSR_SET": ("ns", 1e9), "TSR_RESET": ("ns", 1e9),
}
ARRAY_PARAMETER_UNITS = {
    "VDD": ("V", 1), "VPROG": ("V", 1), "VG": ("V", 1), "VBL": ("mV", 1e3), "RCL": ("ohm", 1),
    "IREF": ("uA", 1e6), "IJ": ("nA", 1e9), "RB": ("ohm", 1), "RX": ("kohm", 1e-3), "CX": ("fF", 1e15),
    "RSEL": ("ohm", 1), "RROW": ("ohm", 1), "RPARK": ("ohm", 1), "T0_HIGH": ("ns", 1e9), "TAU_HIGH": ("ns", 1e9),
    "T0_LOW": ("ns", 1e9), "TAU_LOW": ("ns", 1e9), "TSR_SET": ("ns", 1e9), "TSR_RESET": ("ns", 1e9),
    "TSEL": ("ns", 1e9), "TROW": ("ns", 1e9), "TROW_FALL": ("ns", 1e9), "TROW_PROG": ("ns", 1e9),
    "IPROG": ("mA", 1e3), "VHEAD": ("V", 1), "RBIT": ("ohm", 1),
}


def model_parameters(folders, bench="model", units=None):
    """RST lines of a model's parameters at each corner, from the model runs' logs."""
    units = PARAMETER_UNITS if units is None else units
    if isinstance(folders, (str, Path)):
        folders = [folders]
    columns = {}
    for corner in CORNERS:
        logs = [Path(folder) / bench / corner / "command.log" for folder in folders]
        logs = [log for log in logs if log.is_file()]
        if len(logs) != 1:
            raise DatasheetError(f"{len(logs)} {bench} runs at {corner}, not one")
        log = logs[0]
        found = {}
        for line in log.read_text().splitlines():
            match = PARAMETER_LINE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
        missing = set(units) - set(found)
        if missing:
            raise DatasheetError(f"{log}: no value of {sorted(missing)}")
        columns[corner] = found
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Parameter", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for name, (unit, scale) in units.items():
        lines += [f"   * - {name}", f"     - {unit}"]
        lines += [f"     - {number(columns[corner][name] * scale)}" for corner in CORNERS]
    return lines


# PLOTS

def junction_plot(entries, output, view, floor=1e-4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        for ibias, style in (("10u", "-"), ("8u", ":"), ("12u", "--")):
            points = sorted((condition["temp"], values["junction_ua"]) for condition, values in entries
                            if condition["corner"] == corner and condition.get("ibias", "10u") == ibias
                            and "temp" in condition and values.get("junction_ua", 0) >= floor)
            if len(points) > 1:
                axes.semilogy(*zip(*points), marker="o", markersize=3, linestyle=style,
                              label=f"{corner}, {ibias}A")
    axes.axhline(2.0, color="red", linewidth=0.8, linestyle="--", label="limit, 2 uA")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("well current (uA)")
    axes.legend(fontsize=6, ncol=2, loc="lower right")
    axes.set_title(f"values under {floor * 1e3:g} nA, below the resolution of the average, are left out", fontsize=8)
    figure.text(0.01, 0.005, f"made by python3 -m otter_fuse.datasheet from access runs ({view})", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=80)


def sweep_points(entries, figure_name, corner, key, fixed=None):
    """Sorted (setting, figure) of the runs of one corner that set key, at 10 uA with vprog at the corner's value."""
    points = []
    for condition, values in entries:
        if condition["corner"] != corner or key not in condition or figure_name not in values:
            continue
        if "vprog" in condition or condition.get("ibias", "10u") != "10u" or "sample" in condition:
            continue
        if fixed and any(condition.get(name) != value for name, value in fixed.items()):
            continue
        points.append((condition[key], values[figure_name]))
    return sorted(points)


STRETCH_VDD = 0.8   # the specification's stretch supply, which the curves over VDD reach


def misread_settings(entries, corner, key):
    """The settings of key at which a run of one corner, at 10 uA with vprog at its value, misread."""
    return {setting for setting, misreads in sweep_points(entries, "misreads", corner, key) if misreads > 0}


def curves_plot(ips, output, view):
    """Access time and sense signal of each IP against temperature and supply."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.2))
    for ip, (temperature, supply) in ips.items():
        for row, name in enumerate(("t_access_ns", "signal_mv")):
            for corner, style in (("slow", "-"), ("fast", "--")):
                points = sweep_points(temperature, name, corner, "temp")
                if len(points) < 2:
                    raise DatasheetError(f"{ip}: fewer than two {corner} runs of {name} over temperature")
                axes[row][0].plot(*zip(*points), marker="o", markersize=3, linestyle=style, label=f"{ip}, {corner}")
            points = sweep_points(supply, name, "slow", "vdd")
            if len(points) < 2:
                raise DatasheetError(f"{ip}: fewer than two runs of {name} over supply")
            if STRETCH_VDD not in [setting for setting, _ in points]:
                raise DatasheetError(f"{ip}: no run of {name} at the stretch supply, {STRETCH_VDD:g} V")
            lines = axes[row][1].plot(*zip(*points), marker="o", markersize=3, label=f"{ip}, slow, -40 C")
            # a run that misread is crossed out, since its signal is on the wrong side of VG
            misread = misread_settings(supply, "slow", "vdd")
            wrong = [(setting, value) for setting, value in points if setting in misread]
            if wrong:
                axes[row][1].plot(*zip(*wrong), marker="x", markersize=8, linestyle="none",
                                  color=lines[0].get_color(), label=f"{ip}, misread")
    axes[0][0].set_ylabel("access time (ns)")
    axes[1][0].set_ylabel("least |X - VG| at the strobe (mV)")
    axes[1][0].set_xlabel("temperature (C); slow at 0.9 V, fast at 1.32 V")
    axes[1][1].set_xlabel("VDD (V)")
    for row in axes:
        for panel in row:
            panel.legend(fontsize=6)
            panel.grid(linewidth=0.3)
    figure.text(0.01, 0.005, f"made by python3 -m otter_fuse.datasheet from access runs ({view})", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=80)


def trip_plot(ips, output, view):
    """Trip resistance of each IP's model block runs at every corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    width = 0.8 / len(ips)
    for offset, (ip, entries) in enumerate(ips.items()):
        trips = {condition["corner"]: values["trip_ohm"] for condition, values in entries if nominal(condition)}
        missing = [corner for corner in CORNERS if corner not in trips]
        if missing:
            raise DatasheetError(f"{ip}: no trip at {', '.join(missing)}")
        axes.bar([k + offset * width for k in range(len(CORNERS))], [trips[corner] for corner in CORNERS], width,
                 label=ip)
    axes.set_xticks([k + width * (len(ips) - 1) / 2 for k in range(len(CORNERS))])
    axes.set_xticklabels([f"{corner}\n{NOMINAL_TEMPERATURE[corner]:g} C" for corner in CORNERS])
    for limit in (300.0, 1000.0):
        axes.axhline(limit, color="red", linewidth=0.8, linestyle="--")
    axes.set_ylabel("trip resistance (ohm)")
    axes.set_ylim(0, 1100)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("fuse limits 300 ohm and 1 kohm dashed", fontsize=8)
    figure.text(0.01, 0.005, f"made by python3 -m otter_fuse.datasheet from the models' DC block runs ({view})",
                fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=80)


def program_mc_plot(ips, output, view):
    """Program current of every mismatch sample at both ends of the window, for each IP."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.5, 3.2))
    for ip, entries in ips.items():
        for corner in ("slow", "fast"):
            values = [values["prog_ma"] for condition, values in entries
                      if condition["corner"] == corner and "sample" in condition]
            if len(values) < 2:
                raise DatasheetError(f"{ip}: fewer than two program samples at {corner}")
            axes.hist(values, bins=20, alpha=0.6, label=f"{ip}, {corner} end, {len(values)} samples")
    for limit in (8.0, 16.0):
        axes.axvline(limit, color="red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("program current (mA); limits 8 and 16 mA dashed")
    axes.set_ylabel("samples")
    axes.legend(fontsize=6)
    figure.text(0.01, 0.005, f"made by python3 -m otter_fuse.datasheet from program mismatch runs ({view})",
                fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=80)


def header(commands, view, commit, date):
    return [".. Generated by python3 -m otter_fuse.datasheet (make datasheet) from the runs of",
            *[f".. `{command}`" for command in commands],
            f".. on the {view}, generated on {date} at commit {commit}. Edit the program, not this file.", ""]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="+", help="spec folders of the 16-fuse IP's runs, the model's included")
    parser.add_argument("--junction", nargs="+", required=True, help="spec folders of access runs over temperature")
    parser.add_argument("--supply", nargs="+", required=True, help="spec folders of access runs over VDD")
    parser.add_argument("--array", nargs="+", required=True, help="spec folders of the array's runs")
    parser.add_argument("--array-temperature", nargs="+", required=True,
                        help="spec folders of array_access runs over temperature")
    parser.add_argument("--array-supply", nargs="+", required=True, help="spec folders of array_access runs over VDD")
    parser.add_argument("--view", default="merged extracted core, other cells as schematics",
                        help="what the runs simulated")
    parser.add_argument("--commands", type=Path, required=True, help="a file of the commands that made the runs")
    arguments = parser.parse_args()
    commands = [line.strip() for line in arguments.commands.read_text().splitlines() if line.strip()]
    if not commands:
        raise DatasheetError(f"{arguments.commands}: no command")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
    lines = header(commands, arguments.view, commit, datetime.date.today().isoformat())

    documents = {
        "characteristics.rst": characteristics(arguments.spec),
        "model_parameters.rst": model_parameters(arguments.spec),
        "array_characteristics.rst": array_characteristics(arguments.array),
        "array_model_parameters.rst": model_parameters(arguments.array, "array_model", ARRAY_PARAMETER_UNITS),
    }
    for name, table in documents.items():
        (ROOT / "doc" / name).write_text("\n".join(lines + table) + "\n")

    from otter_fuse import plots
    plots_folder = ROOT / "doc" / "plots"
    spec = Path(arguments.spec[0])
    plots.access_plot(str(spec / "access" / "slow"), 0.9, str(plots_folder / "access_slow.png"), arguments.view)
    plots.offset_plot(
        [("slow, -40 C", str(spec / "mc" / "slow_temp_-40_sample_*")),
         ("slow, 105 C", str(spec / "mc" / "slow_temp_105_sample_*"))],
        str(plots_folder / "offset_slow.png"), arguments.view)
    junction = runs(arguments.junction, "access")
    junction_plot(junction, str(plots_folder / "junction.png"), arguments.view)
    curves_plot({"otter_fuse": (junction, runs(arguments.supply, "access")),
                 "otter_fuse_array": (runs(arguments.array_temperature, "array_access"),
                                      runs(arguments.array_supply, "array_access"))},
                str(plots_folder / "access_curves.png"), arguments.view)
    trip_plot({"otter_fuse": runs(arguments.spec, "model"), "otter_fuse_array": runs(arguments.array, "array_model")},
              str(plots_folder / "trip_corners.png"), arguments.view)
    program_mc_plot({"otter_fuse": runs(arguments.spec, "program_mc"),
                     "otter_fuse_array": runs(arguments.array, "array_program_mc")},
                    str(plots_folder / "program_mc.png"), arguments.view)
    print(f"wrote {', '.join('doc/' + name for name in documents)} and the plots in doc/plots")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
