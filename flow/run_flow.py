#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "otter_fuse_seq" / "base"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(RuntimeError):
    """A flow step that failed, or a figure that its reports do not give."""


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


def clean():
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(BUILD / name, ignore_errors=True)
    for path in BUILD.glob("*"):
        if path.is_file():
            path.unlink()
    BUILD.mkdir(parents=True, exist_ok=True)


def orfs(env):
    command = [
        "make", "-C", env["FLOW_HOME"],
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={BUILD}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    start = time.monotonic()
    run(command, BUILD / "orfs.log", env)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.monotonic() - start, used.ru_utime + used.ru_stime


def corner_slacks(env, results):
    slacks = {}
    library = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    for corner, name in CORNERS.items():
        corner_env = dict(
            env,
            CORNER_LIB=str(library / name),
            FINAL_ODB=str(results / "6_final.odb"),
            FINAL_SPEF=str(results / "6_final.spef"),
            SEQUENCER_SDC=str(FLOW / "constraint.sdc"),
        )
        for path in (library / name, results / "6_final.odb", results / "6_final.spef"):
            if not path.is_file():
                raise FlowError(f"{path}: no such file")
        log = BUILD / f"sta_{corner}.log"
        command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "corner_sta.tcl")]
        run(command, log, corner_env)
        slacks[corner] = worst_slacks(log.read_text())
    return slacks


def keep_netlists(results):
    for source, target in (("6_final.v", "otter_fuse_seq.final.v"), ("1_2_yosys.v", "otter_fuse_seq.yosys.v")):
        if not (results / source).is_file():
            raise FlowError(f"{results / source}: no such file")
        shutil.copyfile(results / source, BUILD / target)


def main():
    try:
        env = environment()
        clean()
        wall, cpu = orfs(env)
        results = BUILD / "results" / DESIGN
        violations = route_violations(read_metrics(BUILD / "logs" / DESIGN / "5_2_route.json"))
        final = read_metrics(BUILD / "logs" / DESIGN / "6_report.json")
        cells = count(final, "finish__design__instance__count__stdcell")
        area = final.get("finish__design__instance__area__stdcell")
        if not isinstance(area, (int, float)) or not area > 0:
            raise FlowError(f"stdcell area is {area!r}")
        slacks = corner_slacks(env, results)
        keep_netlists(results)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: {cells} cells, {area:.1f} um2, ORFS wall {wall:.0f} s, CPU {cpu:.0f} s", file=sys.stderr)
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
