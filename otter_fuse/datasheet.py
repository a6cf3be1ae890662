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
        if name in found:
            raise DatasheetError(f"{source}: {name} printed twice")
        found[name] = number
    return found


def conditions(where):
    """Corner, settings and sample of a run folder's name, such as tt_ibias_12u_temp_-40."""
    tokens = where.split("_")
    corner, rest = tokens[0], tokens[1:]
    if corner not in CORNERS:
        raise DatasheetError(f"{where}: no corner of the project")
    if len(rest) % 2:
        raise DatasheetError(f"{where}: settings do not come in pairs")
    settings = dict(zip(rest[0::2], rest[1::2]))
    unknown = set(settings) - {"temp", "ibias", "vdd", "sample"}
    if unknown:
        raise DatasheetError(f"{where}: unknown settings {sorted(unknown)}")
    result = {"corner": corner}
    if "temp" in settings:
        result["temp"] = float(settings["temp"])
    if "vdd" in settings:
        result["vdd"] = float(settings["vdd"])
    if "ibias" in settings:
        result["ibias"] = settings["ibias"]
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
    chosen = [(condition, values[name]) for condition, values in entries if name in values]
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
    if "ibias" in condition:
        parts.append(f"ibias {condition['ibias']}")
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


ROWS = [
    # characteristic, bench, figure, unit, limit, which runs
    ("Access time, wordline edge to dout", "access", "t_access_ns", "ns", "at most 20 at slow", "nominal"),
    ("Access time on the model", "model", "t_access_model_ns", "ns", "", "nominal"),
    ("Model against transistors, access time", "model", "access_error_pct", "%", "at most 15", "nominal"),
    ("Model against transistors, decision time", "model", "decision_error_pct", "%", "at most 15 (own row)", "nominal"),
    ("Trip resistance, model block runs", "model", "trip_ohm", "ohm", "408 to 735 (own row)", "nominal"),
    ("Selected-fuse voltage", "access", "fuse_v", "V", "at most 0.1 at fast", "all"),
    ("Forward junction current of the mirror", "access", "junction_ua", "uA", "at most 2 at fast", "no min"),
    ("Mirror VSG at the strobe", "access", "vsg_v", "V", "at most 0.50 at slow (own row)", "all"),
    ("Read history, 800 ohm after 300 ohm and after open", "access", "history_mv", "mV", "at most 20 (own row)", "all"),
    ("Supply current, 300 ohm fuses read at 50 MHz", "supply", "idd_ua", "uA", "at most 560 at tt", "nominal"),
]


def characteristics(folders):
    """RST lines of the table of electrical characteristics."""
    cache = {}

    def entries(bench):
        if bench not in cache:
            cache[bench] = runs(folders, bench)
        return cache[bench]

    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Characteristic",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Min at, max at",
    ]
    for title, bench, name, unit, limit, which in ROWS:
        chosen = entries(bench)
        if which == "nominal":
            chosen = [(condition, values) for condition, values in chosen if nominal(condition)]
        least, typical, greatest = spread(chosen, name)
        if which == "no min":
            # cold, the averaged well current is a few nA of either sign, below its resolution
            lines += [f"   * - {title}", "     - ", f"     - {number(typical)}",
                      f"     - {number(greatest[1])}", f"     - {unit}", f"     - {limit}",
                      f"     - max at {describe(greatest[0])}"]
            continue
        lines += [f"   * - {title}", f"     - {number(least[1])}", f"     - {number(typical)}",
                  f"     - {number(greatest[1])}", f"     - {unit}", f"     - {limit}",
                  f"     - {describe(least[0])}; {describe(greatest[0])}"]

    for temperature, (sigma, mean, count) in sigma_by_temperature(entries("mc"), "offset_pct").items():
        lines += [f"   * - Offset sigma, {count} samples at slow, {temperature:g} C", "     - ",
                  f"     - {number(sigma)}", "     - ", "     - % of Iref", "     - at most 6", "     - "]
    for temperature, (sigma, mean, count) in sigma_by_temperature(entries("mc"), "trip_ohm").items():
        lines += [f"   * - Trip resistance, {count} samples at slow, {temperature:g} C",
                  f"     - {number(mean - 3 * sigma)}", f"     - {number(mean)}", f"     - {number(mean + 3 * sigma)}",
                  "     - ohm", "     - ", "     - mean and three sigma"]

    reads = [values["misreads"] for _, values in entries("read")]
    access = [values["misreads"] for _, values in entries("access")]
    samples = [values["misreads"] for condition, values in entries("mc") if "vdd" not in condition]
    lines += ["   * - Misreads: pattern reads, access reads, mismatch samples", "     - ",
              f"     - {number(sum(reads))}, {number(sum(access))}, {number(sum(samples))}", "     - ",
              "     - bits", "     - 0",
              f"     - {len(reads)} pattern runs, {len(access)} access runs, {len(samples)} samples"]
    return lines


PARAMETER_LINE = re.compile(r"^parameter ([A-Z0-9_]+) = (\S+)$")
PARAMETER_UNITS = {
    "VDD": ("V", 1), "VG": ("V", 1), "VBL": ("mV", 1e3), "RCL": ("ohm", 1), "IREF": ("uA", 1e6),
    "IJ": ("nA", 1e9), "RSEL": ("ohm", 1), "RB": ("ohm", 1), "RX": ("kohm", 1e-3), "CX": ("fF", 1e15),
    "T0_HIGH": ("ns", 1e9), "TAU_HIGH": ("ns", 1e9), "T0_LOW": ("ns", 1e9), "TAU_LOW": ("ns", 1e9),
    "TSR_SET": ("ns", 1e9), "TSR_RESET": ("ns", 1e9),
}


def model_parameters(folders):
    """RST lines of the model's parameters at each corner, from the model runs' logs."""
    if isinstance(folders, (str, Path)):
        folders = [folders]
    columns = {}
    for corner in CORNERS:
        logs = [Path(folder) / "model" / corner / "command.log" for folder in folders]
        logs = [log for log in logs if log.is_file()]
        if len(logs) != 1:
            raise DatasheetError(f"{len(logs)} model runs at {corner}, not one")
        log = logs[0]
        found = {}
        for line in log.read_text().splitlines():
            match = PARAMETER_LINE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
        missing = set(PARAMETER_UNITS) - set(found)
        if missing:
            raise DatasheetError(f"{log}: no value of {sorted(missing)}")
        columns[corner] = found
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Parameter", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for name, (unit, scale) in PARAMETER_UNITS.items():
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="+", help="spec folders of signoff sims of read, access, mc, supply and model")
    parser.add_argument("--junction", nargs="+", required=True, help="spec folders of access runs over temperature")
    parser.add_argument("--view", default="extracted core", help="what the runs simulated")
    parser.add_argument("--command", required=True, action="append", help="a command that made the runs")
    arguments = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
    date = datetime.date.today().isoformat()

    table = characteristics(arguments.spec)
    header = [
        ".. Generated by python3 -m otter_fuse.datasheet (make datasheet) from the runs of",
        *[f".. `{command}`" for command in arguments.command],
        f".. on the {arguments.view}, generated on {date} at commit {commit}. Edit the program, not this file.",
        "",
    ]
    (ROOT / "doc" / "characteristics.rst").write_text("\n".join(header + table) + "\n")
    (ROOT / "doc" / "model_parameters.rst").write_text("\n".join(header + model_parameters(arguments.spec)) + "\n")

    from otter_fuse import plots
    spec = Path(arguments.spec[0])
    plots.access_plot(str(spec / "access" / "slow"), 0.9, str(ROOT / "doc" / "plots" / "access_slow.png"), arguments.view)
    plots.offset_plot(
        [("slow, -40 C", str(spec / "mc" / "slow_temp_-40_sample_*")),
         ("slow, 105 C", str(spec / "mc" / "slow_temp_105_sample_*"))],
        str(ROOT / "doc" / "plots" / "offset_slow.png"), arguments.view)
    junction_plot(runs(arguments.junction, "access"), str(ROOT / "doc" / "plots" / "junction.png"), arguments.view)
    print(f"wrote doc/characteristics.rst, doc/model_parameters.rst and the plots in doc/plots from {', '.join(arguments.spec)}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
