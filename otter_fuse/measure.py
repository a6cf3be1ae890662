import math
import numbers

import numpy as np

from otter_fuse.figures import MeasureError, _unit_scale, print_figure, read_columns  # noqa: F401


# WAVEFORM FILES

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    return {name: np.array(values) for name, values in read_columns(path).items()}


# TRACE CHECKS

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"scale and trace differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("trace holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("scale runs backwards")
    return t, v


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise MeasureError(f"{what} must be a finite number, got {value!r}")
    return float(value)


def _window(after, before):
    after = -math.inf if after is None else _finite(after, "after")
    before = math.inf if before is None else _finite(before, "before")
    if after > before:
        raise MeasureError(f"window starts at {after:g} after it ends at {before:g}")
    return after, before


def _supply(vdd):
    vdd = _finite(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd:g}")
    return vdd


# SPANS

def span(t, v, start, stop):
    """The trace from start to stop as straight lines between its points, both ends interpolated.

    A figure taken over the span then does not depend on how many points the step control
    happened to place inside it.
    """
    t, v = _trace(t, v)
    start, stop = _finite(start, "start"), _finite(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"span {start:g} to {stop:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    points = np.concatenate(([start], t[inside], [stop]))
    return points, np.interp(points, t, v)


def span_mean(t, v, start, stop):
    """Mean of the trace from start to stop."""
    points, values = span(t, v, start, stop)
    return float(np.trapezoid(values, points) / (stop - start))


# EDGES

def _crossings(t, v, level, edge):
    """Every interpolated time at which v passes level on the edge asked."""
    if edge not in ("rise", "fall", "either"):
        raise MeasureError(f"edge must be 'rise', 'fall' or 'either', got {edge!r}")
    high = v >= level
    rising = ~high[:-1] & high[1:]
    falling = high[:-1] & ~high[1:]
    if edge == "rise":
        passing = rising
    elif edge == "fall":
        passing = falling
    else:
        passing = rising | falling

    i = np.flatnonzero(passing)
    fraction = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + fraction * (t[i + 1] - t[i])


def crossing(t, v, level, edge, after=None, before=None):
    """First time in [after, before] at which v crosses level on the given edge."""
    t, v = _trace(t, v)
    level = _finite(level, "level")
    after, before = _window(after, before)

    times = _crossings(t, v, level, edge)
    inside = times[(times >= after) & (times <= before)]
    if inside.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} between {after:g} and {before:g}")
    return float(inside[0])


def peak(t, v, after=None, before=None):
    """Largest value of the interpolated trace in [after, before]."""
    t, v = _trace(t, v)
    after, before = _window(after, before)
    start = max(after, t[0])
    stop = min(before, t[-1])
    if start > stop:
        raise MeasureError(f"window {after:g} to {before:g} misses the record {t[0]:g} to {t[-1]:g}")

    inside = v[(t >= start) & (t <= stop)]
    ends = np.interp([start, stop], t, v)
    return float(max(ends.max(), inside.max(initial=-math.inf)))


# ACCESS TIME

def _rows(wordlines, rows):
    """Row numbers of the wordlines, 0 up when none are given."""
    if len(wordlines) == 0:
        raise MeasureError("no wordlines given")
    if rows is None:
        rows = list(range(len(wordlines)))
    if len(rows) != len(wordlines):
        raise MeasureError(f"{len(rows)} row numbers for {len(wordlines)} wordlines")
    return rows


def access_times(t, wordlines, dout, vdd, rows=None):
    """(row, seconds) from each wordline's rising edge to the next dout edge, on reads where dout moves."""
    t, dout = _trace(t, dout)
    vdd = _supply(vdd)
    half = 0.5 * vdd
    rows = _rows(wordlines, rows)

    # wordline edges, in time order
    edges = []
    for row, wordline in zip(rows, wordlines):
        _, wordline = _trace(t, wordline)
        edges += [(float(time), row) for time in _crossings(t, wordline, half, "rise")]
    if not edges:
        raise MeasureError("no wordline rises through half of vdd in the record")
    edges.sort()

    # one window per edge, closed by the next edge of any row
    output_edges = _crossings(t, dout, half, "either")
    results = []
    for n, (start, row) in enumerate(edges):
        stop = edges[n + 1][0] if n + 1 < len(edges) else t[-1]
        inside = output_edges[(output_edges >= start) & (output_edges <= stop)]
        if inside.size:
            results.append((row, float(inside[0] - start)))
    if not results:
        raise MeasureError("dout never crosses half of vdd after a wordline edge, so no access time")
    return results


def worst_access(t, wordlines, dout, vdd, rows=None):
    """Longest access time in the record, in seconds."""
    return max(seconds for _, seconds in access_times(t, wordlines, dout, vdd, rows))


def rising_edges(t, clock, vdd):
    """The times at which a clock trace rises through half of vdd, for launches and launch_access."""
    t, clock = _trace(t, clock)
    return _crossings(t, clock, 0.5 * _supply(vdd), "rise")


def _edge_times(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("clock edges must be a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("clock edges must rise in time")
    return edges


def launches(t, clock_edges, wordlines, vdd, rows=None):
    """(row, launch, rise) for every wordline rise: the last rising clock edge before it, and the rise itself.

    clock_edges are the clock's rising edges in seconds: the benches' digital clock's from its
    vector file (otter_fuse.clock.read), an analog clock's from rising_edges.
    """
    t = np.asarray(t, dtype=float)
    vdd = _supply(vdd)
    rows = _rows(wordlines, rows)

    clock_edges = _edge_times(clock_edges)
    found = []
    for row, wordline in zip(rows, wordlines):
        _, wordline = _trace(t, wordline)
        for rise in _crossings(t, wordline, 0.5 * vdd, "rise"):
            earlier = clock_edges[clock_edges <= rise]
            if earlier.size == 0:
                raise MeasureError(f"wordline of row {row} rises at {rise:g} s before any clock edge")
            found.append((row, float(earlier[-1]), float(rise)))
    if not found:
        raise MeasureError("no wordline rises through half of vdd in the record")
    return sorted(found, key=lambda item: item[2])


def launch_access(t, clock_edges, wordlines, dout, vdd, rows=None):
    """Longest time from the clock edge that launches a wordline to the next dout edge, on reads where dout moves."""
    found = launches(t, clock_edges, wordlines, vdd, rows)
    t, dout = _trace(t, dout)
    output_edges = _crossings(t, dout, 0.5 * _supply(vdd), "either")
    worst = None
    for n, (_, launch, rise) in enumerate(found):
        stop = found[n + 1][2] if n + 1 < len(found) else t[-1]
        inside = output_edges[(output_edges >= rise) & (output_edges <= stop)]
        if inside.size:
            worst = max(worst or 0.0, float(inside[0] - launch))
    if worst is None:
        raise MeasureError("dout never crosses half of vdd after a wordline edge, so no access time")
    return worst


def strobe_skews(t, clock, wordlines, strobe, vdd, rows=None):
    """(row, row delay, strobe delay, skew) for every wordline rise, all at half of vdd.

    The row delay runs from the rising clock edge that launches the row to its wordline, the
    strobe delay from the next falling edge to the strobe's rise, and the skew is the strobe's
    time after the row less the clock's high time: positive when the strobe comes later after its
    row than the falling edge after the rising one.
    """
    t, clock = _trace(t, clock)
    _, strobe = _trace(t, strobe)
    half = 0.5 * _supply(vdd)
    falls = _crossings(t, clock, half, "fall")
    strobes = _crossings(t, strobe, half, "rise")
    found = []
    for row, launch, rise in launches(t, rising_edges(t, clock, vdd), wordlines, vdd, rows):
        fall = falls[falls > launch]
        if fall.size == 0:
            raise MeasureError(f"the clock does not fall after the launch of row {row} at {launch:g} s")
        strobe_rise = strobes[strobes > max(rise, fall[0])]
        if strobe_rise.size == 0:
            raise MeasureError(f"no strobe after row {row} rises at {rise:g} s")
        found.append((row, rise - launch, float(strobe_rise[0] - fall[0]),
                      float((strobe_rise[0] - rise) - (fall[0] - launch))))
    return found


def gate_rise(t, launched, gates, supply, fraction=0.95):
    """Longest time from each launch to its row's gate reaching fraction of the gate supply."""
    t, supply = _trace(t, supply)
    if not launched:
        raise MeasureError("no launches, so no gate rise")
    worst = 0.0
    for row, launch, _ in launched:
        _, gate = _trace(t, gates[row])
        worst = max(worst, crossing(t, gate - fraction * supply, 0.0, "rise", after=launch) - launch)
    return worst


def row_gap(t, launched, gates, level=0.3):
    """Smallest time from the last row's gate falling below level to the next row's gate rising past it."""
    gaps = []
    for (last, last_launch, _), (row, launch, _) in zip(launched, launched[1:]):
        _, falling = _trace(t, gates[last])
        _, rising = _trace(t, gates[row])
        below = crossing(t, falling, level, "fall", after=last_launch)
        above = crossing(t, rising, level, "rise", after=launch)
        gaps.append(above - below)
    if not gaps:
        raise MeasureError("a row gap needs two launches in a row")
    return min(gaps)


# BITS AND WORDS

def sample_bits(t, v, times, vdd):
    """Logic value of v at each sampling time."""
    t, v = _trace(t, v)
    vdd = _supply(vdd)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0:
        raise MeasureError("no sampling times given")
    if not np.all(np.isfinite(times)):
        raise MeasureError("sampling times hold NaN or inf")
    outside = times[(times < t[0]) | (times > t[-1])]
    if outside.size:
        raise MeasureError(f"sampling times {outside.tolist()} lie outside the record")

    levels = np.interp(times, t, v)
    undecided = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if np.any(undecided):
        where = [f"{time:g} s: {level:g} V" for time, level in zip(times[undecided], levels[undecided])]
        raise MeasureError(f"undecided level between 30% and 70% of vdd at {', '.join(where)}")
    return [int(level > 0.5 * vdd) for level in levels]


def _width(width):
    if isinstance(width, bool) or not isinstance(width, numbers.Integral) or width < 1:
        raise MeasureError(f"width must be a positive integer, got {width!r}")
    return int(width)


def _bits(bits):
    bits = list(bits)
    for bit in bits:
        if isinstance(bit, bool) or not isinstance(bit, numbers.Integral) or bit not in (0, 1):
            raise MeasureError(f"not a bit: {bit!r}")
    return [int(bit) for bit in bits]


def word_to_bits(word, width=16):
    """Bits of word, bit k (row k) first."""
    width = _width(width)
    if isinstance(word, bool) or not isinstance(word, numbers.Integral):
        raise MeasureError(f"word must be an integer, got {word!r}")
    if not 0 <= word < 1 << width:
        raise MeasureError(f"word {word} does not fit in {width} bits")
    return [(int(word) >> k) & 1 for k in range(width)]


def bits_to_word(bits):
    """Word whose bit k is bits[k]."""
    bits = _bits(bits)
    if not bits:
        raise MeasureError("no bits given")
    return sum(bit << k for k, bit in enumerate(bits))


def count_misreads(read, expected, width=None):
    """Number of positions where read and expected differ."""
    words = [isinstance(value, numbers.Integral) and not isinstance(value, bool) for value in (read, expected)]
    if any(words):
        if not all(words) or width is None:
            raise MeasureError("words are compared as two integers with a width")
        read, expected = word_to_bits(read, width), word_to_bits(expected, width)
    elif width is not None:
        raise MeasureError("width applies to integer words only")

    read, expected = _bits(read), _bits(expected)
    if len(read) != len(expected):
        raise MeasureError(f"{len(read)} bits read against {len(expected)} expected")
    if not read:
        raise MeasureError("no bits to compare")
    return sum(a != b for a, b in zip(read, expected))


# TRIP AND OFFSET

def trip_by_bisection(x, y, tolerance):
    """x at which the linear interpolant of y(x) crosses zero, to within tolerance in x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    tolerance = _finite(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance:g}")
    if x.ndim != 1 or y.shape != x.shape or x.size < 2:
        raise MeasureError(f"sweep needs two equal 1-D arrays of at least two points, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("sweep holds NaN or inf")

    step = np.diff(x)
    if np.all(step < 0):
        x, y = x[::-1], y[::-1]
    elif not np.all(step > 0):
        raise MeasureError("swept variable is not strictly monotonic")

    # one sign change only, since a second would make the trip ambiguous
    signs = np.sign(y[y != 0])
    changes = np.count_nonzero(signs[1:] != signs[:-1])
    if changes == 0:
        raise MeasureError(f"y does not change sign over x = {x[0]:g} to {x[-1]:g}")
    if changes > 1:
        raise MeasureError(f"y changes sign {changes} times over the sweep")

    # bisection on the interpolant
    low, high = x[0], x[-1]
    low_sign = signs[0]
    for _ in range(200):
        if high - low <= tolerance:
            break
        middle = 0.5 * (low + high)
        if middle in (low, high):
            break
        value = np.interp(middle, x, y)
        if value == 0:
            return float(middle)
        if np.sign(value) == low_sign:
            low = middle
        else:
            high = middle
    return float(0.5 * (low + high))


def offset_pct(i_trip, i_ref):
    """Offset of the trip current from the reference current, in percent."""
    i_trip = _finite(i_trip, "i_trip")
    i_ref = _finite(i_ref, "i_ref")
    if i_ref <= 0:
        raise MeasureError(f"i_ref must be positive, got {i_ref:g}")
    return 100.0 * (i_trip - i_ref) / i_ref
