import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


# SLACK REPORTS

def slacks(name):
    return run_flow.worst_slacks((CASES / name).read_text())


def test_slacks_known():
    assert slacks("flow_sta.log") == pytest.approx((2.9048, 0.0979), abs=1e-9)


def test_slacks_taken_by_name_not_order():
    setup, hold = slacks("flow_sta_hold_first.log")
    assert setup == pytest.approx(-1.25, abs=1e-9)
    assert hold == pytest.approx(0.0979, abs=1e-9)


@pytest.mark.parametrize("name, words", [
    ("flow_sta_no_hold.log", "no worst min slack"),
    ("flow_sta_unconstrained.log", "no constrained path"),
    ("flow_sta_garbled.log", "not a number"),
    ("flow_sta_repeated.log", "twice"),
    ("flow_sta_empty.log", "no worst max slack"),
])
def test_slacks_refused(name, words):
    with pytest.raises(FlowError, match=words):
        slacks(name)


# ROUTE METRICS

def violations(name):
    return run_flow.route_violations(run_flow.read_metrics(CASES / name))


def test_violations_known():
    assert violations("flow_route.json") == 5


def test_violations_clean():
    assert violations("flow_route_clean.json") == 0


@pytest.mark.parametrize("name, words", [
    ("flow_route_no_antenna.json", "antenna__violating__nets is None"),
    ("flow_route_negative.json", "not a count"),
    ("flow_route_fraction.json", "not a count"),
    ("flow_route_truncated.json", "Unterminated"),
    ("flow_route_absent.json", "no such file"),
])
def test_violations_refused(name, words):
    with pytest.raises(FlowError, match=words):
        violations(name)


# DRC REPORT
# Hand-written report databases in the form of KLayout's, with two rules that bear on a block
# and three whole-chip rules: two global densities and an 800 um fill coverage.

def drc(name):
    return run_flow.drc_errors(run_flow.drc_results(CASES / name))


def test_drc_whole_chip_rules_listed_apart():
    errors, block, chip = drc("flow_drc_chip_only.lyrdb")
    assert (errors, block) == (0, [])
    assert chip == [("GFil.g", 1), ("M1.j/k", 1), ("M1Fil.h/k", 1)]


def test_drc_block_rules_counted_with_multiplicity():
    errors, block, chip = drc("flow_drc_block.lyrdb")
    assert errors == 4
    assert block == [("Act.a", 1), ("M1.b", 3)]
    assert chip == [("M1.j/k", 1)]


def test_drc_clean():
    assert drc("flow_drc_clean.lyrdb") == (0, [], [])


@pytest.mark.parametrize("name, words", [
    ("flow_drc_undeclared.lyrdb", "does not declare"),
    ("flow_drc_multiplicity.lyrdb", "not a count"),
    ("flow_drc_no_items.lyrdb", "categories and items"),
    ("flow_drc_truncated.lyrdb", "no element found"),
    ("flow_drc_twice.lyrdb", "named twice"),
    ("flow_drc_absent.lyrdb", "no such file"),
])
def test_drc_refused(name, words):
    with pytest.raises(FlowError, match=words):
        drc(name)


# SCRIPT

def test_no_figures_without_flow_home():
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "FLOW_HOME is not set" in result.stderr


def test_no_array_figures_without_flow_home():
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "array"],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "FLOW_HOME is not set" in result.stderr


def test_unknown_design_refused():
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "column"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "invalid choice" in result.stderr


# DESIGNS

@pytest.mark.parametrize("name, top", [("seq", "otter_fuse_seq"), ("array", "otter_fuse_array_seq")])
def test_design_names_one_top(name, top):
    design = run_flow.DESIGNS[name]
    config = (ROOT / "flow" / design.config).read_text()
    sdc = (ROOT / "flow" / design.sdc).read_text()
    assert design.top == top
    assert f"export DESIGN_NAME = {top}\n" in config
    assert f"/{design.sdc}\n" in config
    assert sdc.startswith(f"current_design {top}\n")


def test_designs_build_apart():
    builds = [design.build for design in run_flow.DESIGNS.values()]
    assert len(set(builds)) == len(builds)
    assert run_flow.DESIGNS["seq"].build == ROOT / "build" / "flow"
