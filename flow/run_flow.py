#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
# Rules of the kit's DRC deck that judge a whole chip after its fill: the global densities and
# the coverage of any 800 um square. The deck's own descriptions say so.
CHIP_RULE = re.compile(r"\bglobal\b|chip area", re.IGNORECASE)


class FlowError(RuntimeError):
    """A flow step that failed, or a figure that its reports do not give."""


@dataclass(frozen=True)
class Design:
    top: str
    config: str
    sdc: str
    build: Path

    @property
    def work(self):
        return Path("ihp-sg13g2") / self.top / "base"


DESIGNS = {
    "seq": Design("otter_fuse_seq", "config.mk", "constraint.sdc", ROOT / "build" / "flow"),
    "array": Design("otter_fuse_array_seq", "config_array.mk", "constraint_array.sdc", ROOT / "build" / "flow_array"),
}


# REPORTS

def worst_slacks(text):
    """Setup and hold slack in ns from the lines of report_worst_slack -max and -min."""
    found = {}
    for side, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.MULTILINE):
        if side in found:
            raise FlowError(f"worst {side} slack is reported twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"worst {side} slack {value!r} is not a number") from None
        # OpenSTA reports a huge or infinite slack where no path is constrained
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"worst {side} slack {value}: no constrained path")
        found[side] = number
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst {side} slack in the report")
    return found["max"], found["min"]


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def count(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"metric {key} is {value!r}, not a count")
    return value


def route_violations(metrics):
    """Detailed-route DRC errors plus nets that break an antenna rule."""
    return sum(count(metrics, key) for key in ROUTE_KEYS)


def drc_results(path):
    """(rule, description, count) of each rule that the DRC report flags, in its order."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FlowError(f"{path}: not a KLayout report database with categories and items")
    rules = {}
    for category in categories.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name or name in rules:
            raise FlowError(f"{path}: a rule with no name, or named twice: {name!r}")
        rules[name] = (category.findtext("description") or "").strip()
    counts = {}
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in rules:
            raise FlowError(f"{path}: an item of the rule {name!r}, which the report does not declare")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise FlowError(f"{path}: multiplicity {multiplicity!r} of {name} is not a count")
        counts[name] = counts.get(name, 0) + int(multiplicity)
    return [(name, rules[name], counts[name]) for name in rules if name in counts]


def drc_errors(results):
    """Errors of the rules that bear on a block, and the whole-chip rules set apart."""
    block = [(name, number) for name, description, number in results if not CHIP_RULE.search(description)]
    chip = [(name, number) for name, description, number in results if CHIP_RULE.search(description)]
    return sum(number for _, number in block), block, chip


# STEPS

def run(command, log, env):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode:
        tail = Path(log).read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}; see {log}")


def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    env = dict(os.environ)
    # The ORFS make must not join the jobserver or inherit the flags of the make that calls us
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    return env


def clean(design):
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(design.build / name, ignore_errors=True)
    for path in design.build.glob("*"):
        if path.is_file():
            path.unlink()
    design.build.mkdir(parents=True, exist_ok=True)


def orfs(design, env):
    # finish, then the flow's own DRC of the final GDS (the platform's sg13g2_minimal deck)
    command = [
        "make", "-C", env["FLOW_HOME"],
        f"DESIGN_CONFIG={FLOW / design.config}",
        f"WORK_HOME={design.build}",
        f"NUM_CORES={CORES}",
        "finish", "drc",
    ]
    start = time.monotonic()
    run(command, design.build / "orfs.log", env)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.monotonic() - start, used.ru_utime + used.ru_stime


def corner_slacks(design, env, results):
    slacks = {}
    library = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    for corner, name in CORNERS.items():
        corner_env = dict(
            env,
            CORNER_LIB=str(library / name),
            FINAL_ODB=str(results / "6_final.odb"),
            FINAL_SPEF=str(results / "6_final.spef"),
            SEQUENCER_SDC=str(FLOW / design.sdc),
            SEQUENCER_COMMON_SDC=str(FLOW / "sequencer.sdc"),
        )
        for path in (library / name, results / "6_final.odb", results / "6_final.spef"):
            if not path.is_file():
                raise FlowError(f"{path}: no such file")
        log = design.build / f"sta_{corner}.log"
        command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "corner_sta.tcl")]
        run(command, log, corner_env)
        slacks[corner] = worst_slacks(log.read_text())
    return slacks


def keep_netlists(design, results):
    for source, suffix in (("6_final.v", "final.v"), ("1_2_yosys.v", "yosys.v")):
        if not (results / source).is_file():
            raise FlowError(f"{results / source}: no such file")
        shutil.copyfile(results / source, design.build / f"{design.top}.{suffix}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a sequencer through the stock OpenROAD flow.")
    parser.add_argument("design", nargs="?", default="seq", choices=DESIGNS,
                        help="seq for the 16-fuse sequencer, array for the array's")
    design = DESIGNS[parser.parse_args(argv).design]
    try:
        env = environment()
        clean(design)
        wall, cpu = orfs(design, env)
        results = design.build / "results" / design.work
        logs = design.build / "logs" / design.work
        violations = route_violations(read_metrics(logs / "5_2_route.json"))
        final = read_metrics(logs / "6_report.json")
        cells = count(final, "finish__design__instance__count__stdcell")
        area = final.get("finish__design__instance__area__stdcell")
        if not isinstance(area, (int, float)) or not area > 0:
            raise FlowError(f"stdcell area is {area!r}")
        errors, block, chip = drc_errors(drc_results(design.build / "reports" / design.work / "6_drc.lyrdb"))
        slacks = corner_slacks(design, env, results)
        keep_netlists(design, results)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: {cells} cells, {area:.1f} um2, ORFS wall {wall:.0f} s, CPU {cpu:.0f} s", file=sys.stderr)
    for name, number in block:
        print(f"flow: DRC {name}: {number}", file=sys.stderr)
    listed = ", ".join(f"{name} {number}" for name, number in chip) or "none"
    print(f"flow: DRC whole-chip density and fill rules, left to the chip's fill and not counted: {listed}",
          file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"drc_errors = {errors}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
