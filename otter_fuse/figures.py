import bisect
import math
import numbers
import sys
from pathlib import Path


class MeasureError(ValueError):
    """A waveform or figure that cannot be measured as asked."""


# FIGURES
# Kept apart from the waveform code, so that a post that only prints figures starts without numpy.
_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}


def _unit_scale(unit):
    if unit in ("%", "V", "A", "s", "ohm", "F", "W", "Hz"):
        return 1.0
    prefix, base = unit[:1], unit[1:]
    if prefix in _PREFIXES and base in ("V", "A", "s", "ohm", "F", "W", "Hz"):
        return _PREFIXES[prefix]
    raise MeasureError(f"unknown unit {unit!r}")


def print_figure(name, value, unit=None):
    """Print 'name = value' for the judge, with value in base units converted to unit when one is given."""
    if not isinstance(name, str) or not name or any(c.isspace() or c == "=" for c in name):
        raise MeasureError(f"figure name must be one word, got {name!r}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name}: value must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name}: refusing to print {value}")
    if unit is not None:
        value = value / _unit_scale(unit)
    value += 0.0  # no '-0' for a zero count
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


# RECORDS
# A post that runs once a sample reads its records here without numpy, whose import took about
# 0.1 s of CPU in each of the mc bench's 800 runs; otter_fuse.measure reads the same files
# through read_columns into arrays.

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as lists."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: header needs a scale and at least one vector, got {names}")
    numeric = [name for name in names if _is_number(name)]
    if numeric:
        raise MeasureError(f"{path}: header holds numbers {numeric}, so wr_vecnames was not set")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: header repeats {repeated}")

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        for column, value in zip(columns, row):
            column.append(value)
    if not columns[0]:
        raise MeasureError(f"{path}: header but no data")
    return dict(zip(names, columns))


def _scale(x, what, strict=True):
    """An increasing list of at least two finite values, strictly so unless told."""
    if len(x) < 2:
        raise MeasureError(f"{what} needs at least two points")
    if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in x):
        raise MeasureError(f"{what} holds NaN or inf")
    if any(b < a or (strict and b == a) for a, b in zip(x, x[1:])):
        raise MeasureError(f"{what} is not {'strictly ' if strict else ''}increasing")
    return list(x)


def interpolate(at, x, y):
    """The linear interpolant of y(x) at one point inside x, x increasing."""
    if x[-1] < x[0]:
        raise MeasureError(f"x runs down from {x[0]:g} to {x[-1]:g}")
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:g} lies outside {x[0]:g} to {x[-1]:g}")
    high = min(max(bisect.bisect_right(x, at), 1), len(x) - 1)
    low = high - 1
    if x[high] == x[low]:
        return y[high]
    return y[low] + (y[high] - y[low]) * (at - x[low]) / (x[high] - x[low])


def bits_at(t, v, times, vdd):
    """Logic value of v at each sampling time, as otter_fuse.measure.sample_bits gives it."""
    t = _scale(t, "time", strict=False)
    if len(v) != len(t):
        raise MeasureError(f"scale and trace differ in length: {len(t)} and {len(v)}")
    if not times:
        raise MeasureError("no sampling times given")
    outside = [time for time in times if not t[0] <= time <= t[-1]]
    if outside:
        raise MeasureError(f"sampling times {outside} lie outside the record")
    levels = [interpolate(time, t, v) for time in times]
    undecided = [f"{time:g} s: {level:g} V" for time, level in zip(times, levels) if 0.3 * vdd < level < 0.7 * vdd]
    if undecided:
        raise MeasureError(f"undecided level between 30% and 70% of vdd at {', '.join(undecided)}")
    return [int(level > 0.5 * vdd) for level in levels]


def zero_by_bisection(x, y, tolerance):
    """x at which the linear interpolant of y(x) crosses zero, as otter_fuse.measure.trip_by_bisection finds it."""
    if isinstance(tolerance, bool) or not isinstance(tolerance, numbers.Real) or not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance!r}")
    if len(x) != len(y):
        raise MeasureError(f"sweep needs two lists of one length, got {len(x)} and {len(y)}")
    if len(x) >= 2 and all(b < a for a, b in zip(x, x[1:])):
        x, y = x[::-1], y[::-1]
    x = _scale(x, "swept variable")
    if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in y):
        raise MeasureError("sweep holds NaN or inf")
    signs = [math.copysign(1.0, value) for value in y if value != 0]
    changes = sum(a != b for a, b in zip(signs, signs[1:]))
    if changes == 0:
        raise MeasureError(f"y does not change sign over x = {x[0]:g} to {x[-1]:g}")
    if changes > 1:
        raise MeasureError(f"y changes sign {changes} times over the sweep")

    low, high = x[0], x[-1]
    for _ in range(200):
        if high - low <= tolerance:
            break
        middle = 0.5 * (low + high)
        if middle in (low, high):
            break
        value = interpolate(middle, x, y)
        if value == 0:
            return middle
        if math.copysign(1.0, value) == signs[0]:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
