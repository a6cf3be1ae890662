import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tests.test_posts import ROOT, assert_fails, figures, run_post

CASES = Path(__file__).resolve().parent / "cases"


def run_case(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / f"program_mc_{case}.txt", tmp_path / "program_mc.txt")
    return run_post("program_mc_post", tmp_path, vdd=None)


# KNOWN ANSWERS
# The low case is 2.5 V over 300 ohm with 0.45 V left for the header, the high one 1.4 V over
# 100 ohm with 2.1 V left, printed in another order, so a swap of bf and the fuse's lower end,
# of the two voltages or of a unit shows.

@pytest.mark.parametrize("case, current_ma, header_v", [("low", 2.5 / 0.3, 0.45), ("high", 14.0, 2.1)])
def test_program_current(tmp_path, case, current_ma, header_v):
    found = figures(run_case(tmp_path, case))
    assert found.keys() == {"prog_ma", "header_v"}
    assert found["prog_ma"] == pytest.approx(current_ma, rel=1e-5)
    assert found["header_v"] == pytest.approx(header_v, rel=1e-5)


# BAD INPUT

@pytest.mark.parametrize("case, message", [
    (None, "no such file"),
    ("non_numeric", "non-numeric"),
    ("short", "no value printed"),
    ("twice", "printed twice"),
    ("error_line", "not 'name = value'"),
    ("no_fuse", "bench fuse of 0 ohm"),
])
def test_bad_input_fails(tmp_path, case, message):
    assert_fails(run_case(tmp_path, case), message)


def test_empty_file_fails(tmp_path):
    (tmp_path / "program_mc.txt").write_text("")
    assert_fails(run_post("program_mc_post", tmp_path, vdd=None), "no value printed")


# ARRAY BENCH
# The array deck prints row 15's landing on the far column's drawn fuse line and row 15's fuse
# into its own file: 2.4 V over 300 ohm, 0.56 V left for the header and its wires.

ARRAY = ["--deck", "array_program_mc", "--line", "xcolumn.l15", "--row", "15"]


def run_array(tmp_path, case, arguments=ARRAY):
    if case is not None:
        shutil.copy(CASES / f"array_program_mc_{case}.txt", tmp_path / "array_program_mc.txt")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(PYTHONDONTWRITEBYTECODE="1", SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "benches.program_mc_post", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_array_program_current(tmp_path):
    found = figures(run_array(tmp_path, "far"))
    assert found.keys() == {"prog_ma", "header_v"}
    assert found["prog_ma"] == pytest.approx(2.4 / 0.3, rel=1e-5)
    assert found["header_v"] == pytest.approx(0.56, rel=1e-5)


@pytest.mark.parametrize("case, arguments, message", [
    (None, ARRAY, "no such file"),
    ("short", ARRAY, "no value printed"),
    ("far", [], "no such file"),
    ("far", ["--deck", "array_program_mc"], "no value printed"),
])
def test_array_bad_input_fails(tmp_path, case, arguments, message):
    assert_fails(run_array(tmp_path, case, arguments), message)
