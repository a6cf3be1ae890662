import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from otter_fuse import sizing, tables
from otter_fuse.tables import TableError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


# INVERSION COEFFICIENT AND SLOPE

def test_inversion_coefficient_known_points():
    n, ut = 1.3, 0.025
    weak = 1 / (n * ut)
    gm_id = [weak, 2 / (n * ut * (1 + math.sqrt(5))), 2 / (n * ut * (1 + math.sqrt(41)))]
    assert tables.inversion_coefficient(gm_id, n, ut) == pytest.approx([0.0, 1.0, 10.0], abs=1e-9)


def test_inversion_coefficient_rejects_negative_gm_id():
    with pytest.raises(TableError):
        tables.inversion_coefficient([10.0, -1.0], 1.2, 0.025)


def test_slope_factor_from_peak():
    assert tables.slope_factor(np.array([10.0, 40.0, 20.0]), 0.025) == pytest.approx(1.0)
    assert tables.slope_factor(np.array([20.0, 10.0]), 0.025) == pytest.approx(2.0)


def test_thermal_voltage_cold():
    assert tables.thermal_voltage(-40.0) == pytest.approx(0.020091, rel=1e-4)


def test_gm_over_id_of_exponential():
    vgs = np.linspace(0.0, 0.5, 51)
    current = 1e-9 * 10 ** (vgs / 0.1)
    assert tables.gm_over_id(vgs, current) == pytest.approx(np.full(51, math.log(10) / 0.1), rel=1e-9)


def test_gm_over_id_rejects_zero_current():
    with pytest.raises(TableError):
        tables.gm_over_id([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-7])


# THRESHOLD

def test_constant_current_threshold():
    vgs = np.arange(0.0, 0.5, 0.03)
    current = 1e-8 * 10 ** (vgs / 0.1)
    assert tables.constant_current_threshold(vgs, current, 10.0, 1.0) == pytest.approx(0.2, abs=1e-9)
    assert tables.constant_current_threshold(vgs, current, 10.0, 0.5) == pytest.approx(
        0.2 + 0.1 * math.log10(2), abs=1e-9)


def test_constant_current_threshold_outside_sweep():
    vgs = np.array([0.0, 0.1, 0.2])
    with pytest.raises(TableError):
        tables.constant_current_threshold(vgs, np.array([1e-12, 1e-11, 1e-10]), 10.0, 1.0)


# STRONG SIDE OF THE GM/ID PEAK

def test_strong_side_point_skips_weak_side():
    ic = np.array([0.5, 0.0, 0.5, 2.0, 4.0])
    rows = {
        "gm_id_per_v": np.array([20.0, 30.0, 25.0, 15.0, 10.0]),
        "ic": ic,
        "id_per_w_a_um": np.array([1e-9, 1e-8, 1e-7, 1e-6, 1e-5]),
        "vgs_v": np.array([0.1, 0.2, 0.3, 0.4, 0.5]),
        "ft_hz": np.array([1.0, 2.0, 3.0, 4.0, 5.0]),
    }
    point = tables.strong_side_point(rows, 1.0)
    assert point["vgs_ic1_v"] == pytest.approx(0.3 + 0.1 / 3)
    assert point["gm_id_ic1_per_v"] == pytest.approx(25.0 - 10.0 / 3)


# INTERPOLATION IN A TABLE

def test_interpolation_in_synthetic_table():
    rows = tables.rows_at_vds(tables.load_table(CASES / "tables_exponential.csv"), 0.45)
    assert len(rows["vgs_v"]) == 6
    assert sizing.at_density(rows, 5e-7, "vgs_v") == pytest.approx(0.1 * math.log10(500), abs=1e-9)
    assert sizing.at_density(rows, 5e-7, "cgg_f") == pytest.approx(1e-15 * (1 + 10 * 0.1 * math.log10(500)), rel=1e-9)
    assert tables.interpolate(rows["vgs_v"], rows["cgg_f"], 0.25) == pytest.approx(3.5e-15)


def test_interpolation_keeps_drain_voltages_apart():
    rows = tables.rows_at_vds(tables.load_table(CASES / "tables_exponential.csv"), 0.2)
    assert list(rows["vgs_v"]) == [0.0, 0.5]
    assert sizing.at_density(rows, 5e-7, "vgs_v") == pytest.approx(0.3, abs=1e-9)
    with pytest.raises(TableError):
        tables.rows_at_vds(tables.load_table(CASES / "tables_exponential.csv"), 0.05)


def test_interpolation_outside_table():
    rows = tables.rows_at_vds(tables.load_table(CASES / "tables_exponential.csv"), 0.45)
    with pytest.raises(TableError):
        sizing.at_density(rows, 1e-3, "vgs_v")


def test_interpolation_needs_rising_abscissa():
    with pytest.raises(TableError):
        tables.interpolate([0.0, 0.2, 0.1], [1.0, 2.0, 3.0], 0.15)


# PELGROM AREA AND MATCHING

def test_pelgrom_area_of_clamp_and_mirror():
    assert sizing.pelgrom_area(3.9, 1.5) == pytest.approx(13.52)
    assert sizing.pelgrom_area(2.2, 0.75) == pytest.approx(17.2089, rel=1e-4)


def test_mirror_error_inverts_area():
    area = sizing.pelgrom_area(2.2, 1e3 * 0.015 / 20.0)
    assert sizing.mirror_error(20.0, 2.2, area) == pytest.approx(0.015)
    assert sizing.mirror_error(20.0, 2.2, 4 * area) == pytest.approx(0.0075)


def test_clamp_pair_difference():
    assert sizing.clamp_pair_difference_mv(0.02, 0.05, 1.3, 0.020) == pytest.approx(1.52)


def test_pelgrom_area_rejects_zero():
    with pytest.raises(ValueError):
        sizing.pelgrom_area(3.9, 0.0)


# GEOMETRY

def test_split_fingers():
    assert sizing.split_fingers(105.0) == (11, 9.55, 105.05)
    assert sizing.split_fingers(10.0) == (1, 10.0, 10.0)
    assert sizing.split_fingers(10.01) == (2, 5.01, 10.02)


def test_finger_diffusion_follows_kit_rule():
    assert sizing.finger_diffusion(10.0, 1) == pytest.approx((3.4, 3.4, 20.68, 20.68))
    assert sizing.finger_diffusion(10.0, 2) == pytest.approx((3.4, 1.9, 21.36, 10.76))
    assert sizing.finger_diffusion(12.0, 3) == pytest.approx((2.88, 2.88, 17.44, 17.44))


def test_width_for_resistance():
    assert sizing.width_for_resistance(0.05, 5e-5, 100.0) == pytest.approx(10.0)
    assert sizing.width_for_resistance(0.05, 1e-4, 100.0) == pytest.approx(5.0)


# NGSPICE OUTPUT

def test_read_wrdata():
    names = ["i(vdn0_0)", "@n.xn0_0.nsg13_lv_nmos[cgg]"]
    columns = tables.read_wrdata(CASES / "tables_wrdata.txt", names)
    assert list(columns["scale"]) == [0.0, 0.005, 0.01]
    assert columns["i(vdn0_0)"][2] == pytest.approx(-4e-9)


def test_read_wrdata_wrong_column():
    with pytest.raises(TableError, match="column"):
        tables.read_wrdata(CASES / "tables_wrdata.txt", ["i(vdp0_0)", "@n.xn0_0.nsg13_lv_nmos[cgg]"])


def test_read_wrdata_truncated_row():
    with pytest.raises(TableError, match="unequal"):
        tables.read_wrdata(CASES / "tables_wrdata_truncated.txt",
                           ["i(vdn0_0)", "@n.xn0_0.nsg13_lv_nmos[cgg]"])


# MISSING OR GARBLED TABLES

def test_garbled_table():
    with pytest.raises(TableError, match="not a number"):
        tables.load_table(CASES / "tables_garbled.csv")


def test_table_lacking_a_column(tmp_path):
    path = tmp_path / "short.csv"
    path.write_text("vds_v,vgs_v\n0.45,0.1\n")
    with pytest.raises(TableError, match="lacks"):
        tables.load_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(TableError, match="missing table"):
        sizing.size_mirror(tmp_path, 1.0)


def test_missing_table_fails_cleanly(tmp_path):
    result = subprocess.run([sys.executable, "-m", "otter_fuse.sizing", "--tables", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing table" in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(TableError, match="kit file missing"):
        tables.kit_paths()
