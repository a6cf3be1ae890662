import os
import subprocess
import sys

import numpy
import pytest

from benches import header_post
from otter_fuse import measure
from tests.test_posts import ROOT, assert_fails, figures, run_post

VDD = 0.9
FUSES = {0: 300.0, 1: 100.0}


def write_case(folder, first_ma, second_ma, deck="header", tail=None, pulses=2, fuses=FUSES):
    """Two 500 ns pulses into rows 0 and 1 with a 20 ns rise of the current, as the deck writes them."""
    time = numpy.arange(0, 1.5e-6, 1e-9)
    edges = [(0.1e-6, 0.6e-6), (0.9e-6, 1.4e-6)][:pulses]
    pulse = numpy.zeros_like(time)
    bf = numpy.full_like(time, 0.2)
    ends = {0: numpy.full_like(time, 0.2), 1: numpy.full_like(time, 0.2)}
    for (on, off), row, current in zip(edges, (0, 1), (first_ma * 1e-3, second_ma * 1e-3)):
        inside = (time >= on) & (time < off)
        pulse[inside] = VDD
        rise = numpy.clip((time - on) / 20e-9, 0, 1)
        if tail is not None and row == tail:
            rise = rise * (1 + 0.02 * (time - on) / (off - on))
        bf[inside] = 0.2 + 2.0
        ends[row][inside] = bf[inside] - current * rise[inside] * FUSES[row]
    header = "time v(pulse) v(bf) v(xcolumn.f0) v(xcolumn.f1)"
    rows = numpy.column_stack([time, pulse, bf, ends[0], ends[1]])
    (folder / f"{deck}.txt").write_text(header + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in r) for r in rows))
    (folder / f"{deck}_fuses.txt").write_text("".join(
        f"@r.xcolumn.rf{row}[resistance] = {ohms:.10e}\n" for row, ohms in fuses.items()))


# KNOWN ANSWERS
# 8.8 mA is 10% over 8 mA and 15 mA 6.25% under 16 mA, so the second pulse sets the margin;
# in the other case the first does.

@pytest.mark.parametrize("first, second, margin", [(8.8, 15.0, 6.25), (8.4, 14.4, 5.0)])
def test_margin_takes_the_worse_pulse(tmp_path, first, second, margin):
    write_case(tmp_path, first, second)
    found = figures(run_post("header_post", tmp_path, vdd=VDD))
    assert found.keys() == {"low_ma", "high_ma", "window_margin"}
    assert found["low_ma"] == pytest.approx(first, rel=1e-6)
    assert found["high_ma"] == pytest.approx(second, rel=1e-6)
    assert found["window_margin"] == pytest.approx(margin, rel=1e-6)


def test_column_deck_names_its_files(tmp_path):
    write_case(tmp_path, 9.0, 12.0, deck="column_program")
    assert_fails(run_deck(tmp_path, "header"), "header.txt")
    found = figures(run_deck(tmp_path, "column_program"))
    assert found["window_margin"] == pytest.approx(12.5, rel=1e-6)


def run_deck(folder, deck):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_VDD=str(VDD), OPENBLAS_NUM_THREADS="1", PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "benches.header_post", str(folder), "--deck", deck], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("current, margin", [(11.5, 43.75), (12.5, 21.875), (17.0, -6.25), (7.0, -12.5),
                                             (8.0, 0.0), (16.0, 0.0)])
def test_nearer_limit_sets_the_share(current, margin):
    assert header_post.window_margin([current * 1e-3]) == pytest.approx(margin)


@pytest.mark.parametrize("currents", [[9e-3, 15.5e-3], [15.5e-3, 9e-3]])
def test_least_margin_in_either_order(currents):
    assert header_post.window_margin(currents) == pytest.approx(100 * 0.5 / 16)


# BAD INPUT

def test_current_still_rising_fails(tmp_path):
    write_case(tmp_path, 9.0, 12.0, tail=1)
    assert_fails(run_post("header_post", tmp_path, vdd=VDD), "not settled")


def test_missing_pulse_fails(tmp_path):
    write_case(tmp_path, 9.0, 12.0, pulses=1)
    assert_fails(run_post("header_post", tmp_path, vdd=VDD), "1 pulses, not 2")


def test_missing_waveform_fails(tmp_path):
    assert_fails(run_post("header_post", tmp_path, vdd=VDD), "no such file")


@pytest.mark.parametrize("fuses, message", [({0: 300.0}, "no value printed"), ({0: 300.0, 1: 0.0}, "bench fuse of 0")])
def test_bad_fuse_file_fails(tmp_path, fuses, message):
    write_case(tmp_path, 9.0, 12.0, fuses=fuses)
    assert_fails(run_post("header_post", tmp_path, vdd=VDD), message)


def test_garbled_waveform_fails(tmp_path):
    write_case(tmp_path, 9.0, 12.0)
    path = tmp_path / "header.txt"
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert_fails(run_post("header_post", tmp_path, vdd=VDD), "non-numeric")


def test_short_pulse_fails():
    time = numpy.arange(0, 200e-9, 1e-9)
    with pytest.raises(measure.MeasureError, match="too short"):
        header_post.settled_current(time, numpy.full_like(time, 1e-2), 50e-9, 120e-9)
