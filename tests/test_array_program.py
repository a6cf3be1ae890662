from pathlib import Path

import numpy as np
import pytest

from benches import array_program_post, array_records, program_post
from otter_fuse import overstress
from otter_fuse.measure import MeasureError
from tests.test_posts import NS, pwl, run_post

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.9


# SETTLED PART OF THE PULSE
# The current steps from 9 mA to 8 mA at 120 ns and holds it within 2%, with one excursion of
# 2.5% at 140 ns; the pulse starts at 100 ns and the fuse opens at 200 ns.

def pulse_current(t, excursion=0.025):
    current = np.where(t < 120.0, 9e-3, 8e-3)
    return current + pwl(t, [(139.5, 0.0), (140.0, 8e-3 * excursion), (140.5, 0.0)])


def test_settled_window_starts_after_the_last_excursion():
    t = np.arange(0.0, 220.5, 0.5)
    settled, window = program_post.settled_window(t * NS, pulse_current(t), 100e-9, 200e-9)
    assert settled == pytest.approx(140.5e-9)
    assert t[window][0] == pytest.approx(140.5) and t[window][-1] == pytest.approx(199.5)


def test_settled_window_ignores_an_excursion_inside_two_percent():
    t = np.arange(0.0, 220.5, 0.5)
    settled, _ = program_post.settled_window(t * NS, pulse_current(t, excursion=0.015), 100e-9, 200e-9)
    assert settled == pytest.approx(120.0e-9)


def test_settled_window_fails_when_the_current_never_settles():
    t = np.arange(0.0, 220.5, 0.5)
    ramp = 8e-3 * np.exp((t - 100.0) / 2.0)
    with pytest.raises(MeasureError, match="not settled"):
        program_post.settled_window(t * NS, ramp, 100e-9, 200e-9)


# FUSE VALUES

def fuse_lines(skip=()):
    lines = ["", "Circuit: otter-fuse array", ""]
    for column in range(16):
        for row in (0, 1):
            if (row, column) not in skip:
                lines.append(f"@r.xip.xcolumn{column}.rf{row}[resistance] = {300.0 + row + 10 * column:.6e}")
    return "\n".join(lines) + "\n"


def test_fuse_values_are_read_by_row_and_column(tmp_path):
    (tmp_path / "fuses.txt").write_text(fuse_lines())
    ohms = array_program_post.fuse_values(tmp_path / "fuses.txt")
    assert ohms[(1, 15)] == pytest.approx(451.0)
    assert ohms[(0, 2)] == pytest.approx(320.0)
    assert len(ohms) == 32


def test_fuse_values_fail_on_a_missing_fuse(tmp_path):
    (tmp_path / "fuses.txt").write_text(fuse_lines(skip={(1, 15)}))
    with pytest.raises(MeasureError, match=r"\(1, 15\)"):
        array_program_post.fuse_values(tmp_path / "fuses.txt")


def test_fuse_values_fail_on_a_fuse_printed_twice(tmp_path):
    (tmp_path / "fuses.txt").write_text(fuse_lines() + "@r.xip.xcolumn3.rf0[resistance] = 3.0e+02\n")
    with pytest.raises(MeasureError, match="twice"):
        array_program_post.fuse_values(tmp_path / "fuses.txt")


# LUMPED ROWS

def test_a_rising_lumped_row_is_refused():
    t = np.arange(0.0, 100.5, 0.5)
    wave = {"time": t * NS, "v(xip.wl2)": pwl(t, [(0.0, 0.0), (60.0, 0.0), (61.0, VDD)])}
    with pytest.raises(MeasureError, match="row 2 rose at 60.50 ns"):
        array_program_post.check_lumped_rows(wave["time"], wave, VDD)
    wave["v(xip.wl2)"] = np.zeros_like(t)
    array_program_post.check_lumped_rows(wave["time"], wave, VDD)


# RECORDS

def test_record_files_are_the_generators():
    for path, text in array_records.files().items():
        assert (ROOT / path).read_text() == text, f"{path} differs: run python3 -m benches.array_records"


def test_records_keep_every_vprog_device_node():
    for deck, record in (("array_program.sp", "array_program_record.spice"),
                         ("array_vprog_first.sp", "array_vprog_first_record.spice")):
        devices = array_program_post.vprog_devices(*array_program_post.instance_nodes(deck))
        assert devices, deck
        text = (ROOT / "benches" / record).read_text()
        assert overstress.missing_saves(text, devices, "save") == []


def test_program_post_fails_without_its_record(tmp_path):
    assert run_post("array_program_post", tmp_path, VDD).returncode != 0


def test_reset_post_fails_without_its_record(tmp_path):
    assert run_post("array_program_reset_post", tmp_path, VDD).returncode != 0


def test_supply_order_post_fails_without_its_record(tmp_path):
    assert run_post("array_vprog_first_post", tmp_path, VDD).returncode != 0
