import math
import numbers
import sys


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
