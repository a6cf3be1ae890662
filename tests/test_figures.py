import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from otter_fuse import figures, measure
from otter_fuse.figures import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 0.9


# RECORDS
# figures.read_columns is the parser under measure.read_wrdata, so both read every case alike.

@pytest.mark.parametrize("name", ["measure_tran.txt", "measure_dc.txt"])
def test_read_columns_gives_the_arrays_of_read_wrdata(name):
    columns = figures.read_columns(CASES / name)
    arrays = measure.read_wrdata(CASES / name)
    assert list(columns) == list(arrays)
    for column, values in columns.items():
        assert isinstance(values, list)
        assert values == arrays[column].tolist()


@pytest.mark.parametrize("name, message", [
    ("measure_empty.txt", "empty file"),
    ("measure_header_only.txt", "header but no data"),
    ("measure_no_header.txt", "wr_vecnames"),
    ("measure_short_row.txt", "values under"),
    ("measure_non_numeric.txt", "non-numeric"),
    ("measure_nan.txt", "non-finite"),
    ("measure_repeated_name.txt", "repeats"),
    ("measure_garbled_header.txt", "header"),
    ("no_such_file.txt", "no such file"),
])
def test_read_columns_refuses_a_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        figures.read_columns(CASES / name)


# INTERPOLATION AND BITS

def test_interpolate_matches_numpy():
    x = [0.0, 1.0, 1.5, 4.0]
    y = [2.0, -1.0, 3.0, 0.5]
    for at in (0.0, 0.25, 1.0, 1.2, 3.9, 4.0):
        assert figures.interpolate(at, x, y) == pytest.approx(float(np.interp(at, x, y)), abs=1e-15)


def test_interpolate_refuses_a_point_outside():
    with pytest.raises(MeasureError, match="outside"):
        figures.interpolate(4.5, [0.0, 4.0], [0.0, 1.0])
    with pytest.raises(MeasureError, match="runs down"):
        figures.interpolate(1.0, [4.0, 0.0], [0.0, 1.0])


def walk(bits, period=20e-9, points=41):
    """dout holding each bit for a period, with 100 ps edges."""
    t, v = [0.0], [bits[0] * VDD]
    for k, bit in enumerate(bits):
        start = k * period
        t += [start + 1e-10 + period * j / points for j in range(1, points)]
        v += [bit * VDD] * (points - 1)
    return t, v


@pytest.mark.parametrize("bits", [(1, 0, 1), (0, 1, 1, 0), (0, 0, 1)])
def test_bits_at_matches_sample_bits(bits):
    t, v = walk(bits)
    times = [k * 20e-9 + 15e-9 for k in range(len(bits))]
    assert figures.bits_at(t, v, times, VDD) == measure.sample_bits(np.array(t), np.array(v), times, VDD) == list(bits)


def test_bits_at_refuses_undecided_and_outside_times():
    t, v = [0.0, 1.0, 2.0], [0.0, 0.45, 0.9]
    assert figures.bits_at(t, v, [0.0, 2.0], VDD) == [0, 1]
    with pytest.raises(MeasureError, match="undecided"):
        figures.bits_at(t, v, [1.0], VDD)
    with pytest.raises(MeasureError, match="outside the record"):
        figures.bits_at(t, v, [3.0], VDD)
    with pytest.raises(MeasureError, match="no sampling times"):
        figures.bits_at(t, v, [], VDD)
    with pytest.raises(MeasureError, match="differ in length"):
        figures.bits_at(t, v[:2], [1.0], VDD)
    with pytest.raises(MeasureError, match="increasing"):
        figures.bits_at([0.0, 2.0, 1.0], v, [0.5], VDD)


# ZERO CROSSING
# Unequal slopes on either side of the zero, rising and falling, and the sweep in both orders.

@pytest.mark.parametrize("y", [
    [-3.0, -1.0, 0.5, 4.0, 9.0],
    [6.0, 2.0, -0.2, -1.0, -7.0],
])
def test_zero_by_bisection_matches_trip_by_bisection(y):
    x = [400.0, 500.0, 560.0, 700.0, 800.0]
    expected = measure.trip_by_bisection(np.array(x), np.array(y), 1e-9)
    assert figures.zero_by_bisection(x, y, 1e-9) == pytest.approx(expected, abs=1e-9)
    assert figures.zero_by_bisection(x[::-1], y[::-1], 1e-9) == pytest.approx(expected, abs=1e-9)
    low = next(k for k in range(4) if (y[k] < 0) != (y[k + 1] < 0))
    exact = x[low] - y[low] * (x[low + 1] - x[low]) / (y[low + 1] - y[low])
    assert expected == pytest.approx(exact, abs=1e-9)


@pytest.mark.parametrize("x, y, tolerance, message", [
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], 1e-9, "does not change sign"),
    ([0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, -1.0, -2.0], 1e-9, "changes sign 2 times"),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, 2.0], 1e-9, "increasing"),
    ([0.0, 1.0], [-1.0, float("nan")], 1e-9, "NaN"),
    ([0.0, 1.0], [-1.0, 1.0], 0.0, "tolerance"),
    ([0.0, 1.0, 2.0], [-1.0, 1.0], 1e-9, "one length"),
])
def test_zero_by_bisection_refuses_a_bad_sweep(x, y, tolerance, message):
    with pytest.raises(MeasureError, match=message):
        figures.zero_by_bisection(x, y, tolerance)


def test_mc_post_starts_without_numpy():
    code = "import sys, benches.mc_post; sys.exit('numpy' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode == 0
