import math
from pathlib import Path

import numpy as np
import pytest

from otter_fuse.measure import (
    MeasureError,
    access_times,
    bits_to_word,
    count_misreads,
    crossing,
    gate_rise,
    launch_access,
    launches,
    offset_pct,
    peak,
    print_figure,
    read_wrdata,
    rising_edges,
    row_gap,
    sample_bits,
    strobe_skews,
    trip_by_bisection,
    word_to_bits,
    worst_access,
)

CASES = Path(__file__).parent / "cases"
VDD = 0.9
NS = 1e-9
PS = 1e-12


def ramp(t, t50, v0, v1, edge_time=100 * PS):
    """Linear edge from v0 to v1 whose 50% point is at t50."""
    fraction = np.clip((t - t50) / edge_time + 0.5, 0.0, 1.0)
    return v0 + (v1 - v0) * fraction


def pulse(t, start, stop, high=VDD):
    return ramp(t, start, 0.0, high) - ramp(t, stop, 0.0, high)


def walk(access_ns, bits, period=20 * NS, first=10 * NS):
    """One-hot wordline walk and a dout that takes bits[k] access_ns[k] after wl[k]."""
    t = np.arange(0.0, first + period * len(bits) + 5 * NS, 10 * PS)
    wordlines = [pulse(t, first + k * period, first + (k + 1) * period) for k in range(len(bits))]
    dout = np.zeros_like(t)
    level = 0
    for k, bit in enumerate(bits):
        if bit != level:
            dout += ramp(t, first + k * period + access_ns[k] * NS, 0.0, (bit - level) * VDD)
            level = bit
    return t, wordlines, dout


# WAVEFORM FILES

def test_read_transient_columns():
    data = read_wrdata(CASES / "measure_tran.txt")
    assert list(data) == ["time", "v(wl0)", "v(dout)"]
    assert data["time"][-1] == pytest.approx(4e-9, rel=1e-12)
    assert crossing(data["time"], data["v(dout)"], 0.6, "rise") == pytest.approx(3e-9, rel=1e-12)
    assert crossing(data["time"], data["v(wl0)"], 0.6, "rise") == pytest.approx(1.5e-9, rel=1e-12)


def test_read_dc_sweep_and_trip():
    data = read_wrdata(CASES / "measure_dc.txt")
    assert list(data) == ["v-sweep", "v(x)", "v(vg)"]
    difference = data["v(x)"] - data["v(vg)"]
    assert trip_by_bisection(data["v-sweep"], difference, 1e-12) == pytest.approx(0.5 + 0.5 * 0.2 / 0.3, rel=1e-9)


@pytest.mark.parametrize(
    "name, message",
    [
        ("measure_missing.txt", "no such file"),
        ("measure_empty.txt", "empty"),
        ("measure_header_only.txt", "no data"),
        ("measure_no_header.txt", "wr_vecnames"),
        ("measure_repeated_name.txt", "repeats"),
        ("measure_garbled_header.txt", "values under 2 names"),
        ("measure_short_row.txt", "values under 3 names"),
        ("measure_non_numeric.txt", "non-numeric"),
        ("measure_nan.txt", "non-finite"),
    ],
)
def test_read_rejects_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# CROSSINGS

def test_crossing_edges_differ():
    t = np.arange(0.0, 10 * NS, 10 * PS)
    v = pulse(t, 2 * NS, 6 * NS)
    rise = crossing(t, v, VDD / 2, "rise")
    fall = crossing(t, v, VDD / 2, "fall")
    assert rise == pytest.approx(2 * NS, abs=1 * PS)
    assert fall == pytest.approx(6 * NS, abs=1 * PS)
    assert crossing(t, v, VDD / 2, "either", after=3 * NS) == pytest.approx(6 * NS, abs=1 * PS)


def test_crossing_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.2, 1.0])
    assert crossing(t, v, 0.6, "rise") == pytest.approx(1.5, rel=1e-12)


def test_crossing_window_and_misses():
    t = np.arange(0.0, 10 * NS, 10 * PS)
    v = pulse(t, 2 * NS, 6 * NS)
    with pytest.raises(MeasureError, match="no rise"):
        crossing(t, v, VDD / 2, "rise", after=3 * NS)
    with pytest.raises(MeasureError, match="no fall"):
        crossing(t, v, VDD / 2, "fall", before=5 * NS)
    with pytest.raises(MeasureError, match="edge must be"):
        crossing(t, v, VDD / 2, "up")
    with pytest.raises(MeasureError, match="window"):
        crossing(t, v, VDD / 2, "rise", after=5 * NS, before=4 * NS)


def test_crossing_rejects_nan():
    t = np.arange(5.0)
    v = np.array([0.0, 0.1, math.nan, 0.8, 0.9])
    with pytest.raises(MeasureError, match="NaN"):
        crossing(t, v, 0.5, "rise")


# ACCESS TIME

def test_access_time_of_one_edge():
    t = np.arange(0.0, 40 * NS, 10 * PS)
    wordline = pulse(t, 10 * NS, 30 * NS)
    dout = ramp(t, 17.3 * NS, 0.0, VDD)
    [(row, seconds)] = access_times(t, [wordline], dout, VDD)
    assert row == 0
    assert seconds == pytest.approx(7.3 * NS, abs=1 * PS)


def test_access_time_counts_a_falling_dout():
    t = np.arange(0.0, 40 * NS, 10 * PS)
    wordline = pulse(t, 10 * NS, 30 * NS)
    dout = ramp(t, 17.3 * NS, VDD, 0.0)
    assert worst_access(t, [wordline], dout, VDD) == pytest.approx(7.3 * NS, abs=1 * PS)


def test_access_time_takes_the_first_dout_edge():
    t = np.arange(0.0, 50 * NS, 10 * PS)
    wordline = pulse(t, 10 * NS, 30 * NS)
    dout = pulse(t, 17.3 * NS, 35 * NS)
    assert worst_access(t, [wordline], dout, VDD) == pytest.approx(7.3 * NS, abs=1 * PS)


def test_access_time_starts_at_the_rising_wordline():
    # dout moves 5 ns after the wordline falls, which a falling-edge start would report as 5 ns
    t = np.arange(0.0, 50 * NS, 10 * PS)
    wordline = pulse(t, 10 * NS, 30 * NS)
    dout = ramp(t, 35 * NS, 0.0, VDD)
    assert worst_access(t, [wordline], dout, VDD) == pytest.approx(25 * NS, abs=1 * PS)


def test_access_time_scales_with_vdd():
    t = np.arange(0.0, 40 * NS, 10 * PS)
    high = 1.2
    wordline = pulse(t, 10 * NS, 30 * NS, high=high)
    dout = ramp(t, 17.3 * NS, 0.0, high, edge_time=2 * NS)
    # a slow dout edge moves the answer by 1 ns if the threshold is not half of vdd
    assert worst_access(t, [wordline], dout, high) == pytest.approx(7.3 * NS, abs=1 * PS)


@pytest.mark.parametrize(
    "access_ns",
    [(4.0, 9.5, 6.0), (9.5, 6.0, 4.0), (4.0, 6.0, 9.5)],
)
def test_worst_of_unequal_rows(access_ns):
    t, wordlines, dout = walk(access_ns, bits=[1, 0, 1])
    measured = access_times(t, wordlines, dout, VDD)
    assert [row for row, _ in measured] == [0, 1, 2]
    for (_, seconds), expected in zip(measured, access_ns):
        assert seconds == pytest.approx(expected * NS, abs=1 * PS)
    assert worst_access(t, wordlines, dout, VDD) == pytest.approx(9.5 * NS, abs=1 * PS)


def test_rows_without_a_change_are_skipped():
    t, wordlines, dout = walk((3.0, 8.0, 5.0, 6.0), bits=[1, 1, 0, 0])
    measured = access_times(t, wordlines, dout, VDD, rows=[4, 5, 6, 7])
    assert [row for row, _ in measured] == [4, 6]
    assert measured[1][1] == pytest.approx(5.0 * NS, abs=1 * PS)


def test_access_time_needs_a_moving_dout():
    t, wordlines, dout = walk((3.0, 8.0), bits=[0, 0])
    with pytest.raises(MeasureError, match="no access time"):
        access_times(t, wordlines, dout, VDD)


def test_access_time_needs_a_rising_wordline():
    t = np.arange(0.0, 40 * NS, 10 * PS)
    wordline = np.full_like(t, VDD)
    dout = ramp(t, 17.3 * NS, 0.0, VDD)
    with pytest.raises(MeasureError, match="no wordline"):
        access_times(t, [wordline], dout, VDD)


def test_access_time_rejects_bad_inputs():
    t, wordlines, dout = walk((3.0, 8.0), bits=[1, 0])
    with pytest.raises(MeasureError):
        access_times(t, wordlines, dout[:-1], VDD)
    with pytest.raises(MeasureError):
        access_times(t, wordlines, dout, VDD, rows=[0])
    with pytest.raises(MeasureError):
        access_times(t, wordlines, dout, 0.0)
    broken = dout.copy()
    broken[100] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        access_times(t, wordlines, broken, VDD)


# LAUNCH AND WORDLINE TIMING
# The clock rises at 10 ns and every 20 ns after it, and stays high for 10 ns.

CLOCK_FIRST = 10 * NS
PERIOD = 20 * NS


def clock(t, high=VDD):
    edges = np.arange(CLOCK_FIRST, t[-1], PERIOD)
    return sum(pulse(t, edge, edge + PERIOD / 2, high) for edge in edges)


def launched_walk(launch_ns, access_ns, bits, high=VDD):
    """Wordline k rises launch_ns[k] after the clock edge at 30 ns + k period, and dout access_ns[k] after that edge."""
    t = np.arange(0.0, 30 * NS + PERIOD * len(bits) + 5 * NS, 10 * PS)
    edges = [30 * NS + k * PERIOD for k in range(len(bits))]
    wordlines = [pulse(t, edge + launch * NS, edge + PERIOD + 0.5 * NS, high) for edge, launch in zip(edges, launch_ns)]
    dout = np.zeros_like(t)
    level = 0
    for edge, access, bit in zip(edges, access_ns, bits):
        if bit != level:
            dout += ramp(t, edge + access * NS, 0.0, (bit - level) * high)
            level = bit
    return t, rising_edges(t, clock(t, high), high), wordlines, dout


def test_rising_edges_of_a_clock_trace():
    t = np.arange(0.0, 60 * NS, 10 * PS)
    assert rising_edges(t, clock(t), VDD) == pytest.approx([10 * NS, 30 * NS, 50 * NS], abs=1 * PS)
    broken = clock(t)
    broken[50] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        rising_edges(t, broken, VDD)


def corners(t, points):
    times, values = zip(*points)
    return np.interp(t, np.array(times) * NS, values)


def test_launch_is_the_last_rising_clock_edge():
    # row 1 rises 12 ns after its edge, 2 ns after the falling edge between
    t, clk, wordlines, _ = launched_walk((1.3, 12.0, 2.6), (9.0, 9.0, 9.0), (1, 0, 1))
    found = launches(t, clk, wordlines, VDD)
    assert [row for row, _, _ in found] == [0, 1, 2]
    for (_, launch, rise), edge, delay in zip(found, (30.0, 50.0, 70.0), (1.3, 12.0, 2.6)):
        assert launch == pytest.approx(edge * NS, abs=1 * PS)
        assert rise == pytest.approx((edge + delay) * NS, abs=1 * PS)


def test_launches_come_in_time_order_with_their_rows():
    t, clk, wordlines, _ = launched_walk((1.3, 2.6, 0.65), (9.0, 9.0, 9.0), (1, 0, 1))
    found = launches(t, clk, wordlines[::-1], VDD, rows=[7, 5, 3])
    assert [row for row, _, _ in found] == [3, 5, 7]
    assert [launch for _, launch, _ in found] == pytest.approx([30 * NS, 50 * NS, 70 * NS], abs=1 * PS)


@pytest.mark.parametrize("access_ns", [(4.0, 11.5, 6.0), (11.5, 6.0, 4.0), (6.0, 4.0, 11.5)])
def test_launch_access_is_the_worst_from_the_clock(access_ns):
    # the slow wordline of row 1 counts from its clock edge, not from its own rise
    t, clk, wordlines, dout = launched_walk((1.0, 3.5, 1.0), access_ns, (1, 0, 1))
    assert launch_access(t, clk, wordlines, dout, VDD) == pytest.approx(11.5 * NS, abs=1 * PS)
    from_wordlines = [access - launch for access, launch in zip(access_ns, (1.0, 3.5, 1.0))]
    assert worst_access(t, wordlines, dout, VDD) == pytest.approx(max(from_wordlines) * NS, abs=1 * PS)


def test_launch_access_skips_a_read_that_keeps_dout():
    t, clk, wordlines, dout = launched_walk((1.0, 1.0, 1.0), (4.0, 15.0, 6.0), (1, 1, 0))
    assert launch_access(t, clk, wordlines, dout, VDD) == pytest.approx(6.0 * NS, abs=1 * PS)


def test_launch_access_at_another_supply():
    high = 1.32
    t, clk, wordlines, dout = launched_walk((1.0, 1.0), (7.3, 5.0), (1, 0), high=high)
    assert launch_access(t, clk, wordlines, dout, high) == pytest.approx(7.3 * NS, abs=1 * PS)


def test_launch_access_needs_a_moving_dout():
    t, clk, wordlines, dout = launched_walk((1.0, 1.0), (4.0, 5.0), (0, 0))
    with pytest.raises(MeasureError, match="no access time"):
        launch_access(t, clk, wordlines, dout, VDD)


# STROBE SKEW
# The clock rises at 10, 30, 50 ns and so on and falls 10 ns after each rise.

def skewed_walk(row_ns, strobe_ns, high=VDD):
    """Rows launched on the edges at 30, 50 and 70 ns, each strobed after the falling edge that follows."""
    t = np.arange(0.0, 100 * NS, 10 * PS)
    edges = [30 * NS + k * PERIOD for k in range(len(row_ns))]
    wordlines = [pulse(t, edge + delay * NS, edge + PERIOD + delay * NS, high) for edge, delay in zip(edges, row_ns)]
    strobe = sum(pulse(t, edge + 10 * NS + delay * NS, edge + PERIOD + 0.5 * NS, high)
                 for edge, delay in zip(edges, strobe_ns))
    return t, clock(t, high), wordlines, strobe


@pytest.mark.parametrize("row_ns, strobe_ns", [((2.0, 2.4, 2.1), (1.8, 2.3, 2.5)), ((2.4, 2.0, 2.1), (2.5, 1.8, 2.3))])
def test_strobe_skews_of_each_row(row_ns, strobe_ns):
    t, clk, wordlines, strobe = skewed_walk(row_ns, strobe_ns)
    found = strobe_skews(t, clk, wordlines, strobe, VDD)
    assert [row for row, *_ in found] == [0, 1, 2]
    for (_, row_delay, strobe_delay, skew), want_row, want_strobe in zip(found, row_ns, strobe_ns):
        assert row_delay == pytest.approx(want_row * NS, abs=1 * PS)
        assert strobe_delay == pytest.approx(want_strobe * NS, abs=1 * PS)
        assert skew == pytest.approx((want_strobe - want_row) * NS, abs=1 * PS)


def test_strobe_skew_at_another_supply_and_rows():
    t, clk, wordlines, strobe = skewed_walk((2.0, 2.0), (1.5, 2.6), high=1.32)
    found = strobe_skews(t, clk, wordlines[::-1], strobe, 1.32, rows=[9, 4])
    assert [row for row, *_ in found] == [4, 9]
    assert [skew for *_, skew in found] == pytest.approx([-0.5 * NS, 0.6 * NS], abs=1 * PS)


def test_strobe_skew_needs_a_strobe_after_each_row():
    t, clk, wordlines, strobe = skewed_walk((2.0, 2.0), (1.5, 2.6))
    strobe[t > 55 * NS] = 0.0
    with pytest.raises(MeasureError, match="no strobe after row 1"):
        strobe_skews(t, clk, wordlines, strobe, VDD)
    with pytest.raises(MeasureError, match="shape"):
        strobe_skews(t, clk, wordlines, strobe[:-1], VDD)


def test_wordline_before_any_clock_edge_fails():
    t = np.arange(0.0, 60 * NS, 10 * PS)
    clk = rising_edges(t, pulse(t, 30 * NS, 40 * NS), VDD)
    wordline = pulse(t, 20 * NS, 45 * NS)
    with pytest.raises(MeasureError, match="row 4 rises at 2e-08 s before any clock edge"):
        launches(t, clk, [wordline], VDD, rows=[4])


def test_launches_need_a_rising_wordline_and_matching_rows():
    t, clk, wordlines, _ = launched_walk((1.0, 1.0), (4.0, 5.0), (1, 0))
    with pytest.raises(MeasureError, match="no wordline rises"):
        launches(t, clk, [np.zeros_like(t)], VDD)
    with pytest.raises(MeasureError, match="no wordlines"):
        launches(t, clk, [], VDD)
    with pytest.raises(MeasureError, match="2 wordlines"):
        launches(t, clk, wordlines, VDD, rows=[0])
    broken = clk.copy()
    broken[1] = math.nan
    with pytest.raises(MeasureError, match="finite"):
        launches(t, broken, wordlines, VDD)
    with pytest.raises(MeasureError, match="rise in time"):
        launches(t, clk[::-1], wordlines, VDD)


# Gates start 0.2 ns after the launch and rise linearly to 1.2 V, while the supply droops
# linearly from 1.2 V to 1.08 V over the same time. Over 2 ns the gate meets 95% of the supply
# after 1.14 / (0.6 + 0.95 * 0.06) ns, which is 1.7352 ns, where a fixed 1.2 V gives 1.9 ns.

DROOP_RISE_NS = 1.14 / (0.6 + 0.95 * 0.06)


def drooping_reads(starts_ns, spans_ns):
    """Gates that start 0.2 ns after each launch and rise to 1.2 V over their span, on a drooping supply."""
    t = np.arange(0.0, 120 * NS, 10 * PS)
    gates, launched, supply = [], [], [(0.0, 1.2)]
    for row, (start, span) in enumerate(zip(starts_ns, spans_ns)):
        gates.append(corners(t, [(start + 0.2, 0.0), (start + 0.2 + span, 1.2), (start + 15.0, 1.2),
                                 (start + 16.0, 0.0)]))
        supply += [(start + 0.2, 1.2), (start + 0.2 + span, 1.08), (start + 10.0, 1.2)]
        launched.append((row, start * NS, (start + 0.1) * NS))
    return t, launched, gates, corners(t, supply)


def test_gate_rise_follows_the_drooping_supply():
    t, launched, gates, supply = drooping_reads([20.0], [2.0])
    assert gate_rise(t, launched, gates, supply) == pytest.approx((0.2 + DROOP_RISE_NS) * NS, abs=1 * PS)
    flat = np.full_like(t, 1.2)
    assert gate_rise(t, launched, gates, flat) == pytest.approx(2.1 * NS, abs=1 * PS)
    assert gate_rise(t, launched, gates, supply, fraction=0.5) == pytest.approx(
        (0.2 + 0.6 / (0.6 + 0.5 * 0.06)) * NS, abs=1 * PS)


@pytest.mark.parametrize("spans", [(2.0, 4.0), (4.0, 2.0)])
def test_gate_rise_takes_the_slowest_row(spans):
    # a gate twice as slow meets the supply at twice the time
    t, launched, gates, supply = drooping_reads([20.0, 60.0], spans)
    slow = 0.2 + 2 * DROOP_RISE_NS
    assert gate_rise(t, launched, gates, supply) == pytest.approx(slow * NS, abs=1 * PS)


def test_gate_rise_runs_from_the_launch():
    t, launched, gates, supply = drooping_reads([20.0], [2.0])
    later = [(0, 19.0 * NS, 20.1 * NS)]
    assert gate_rise(t, later, gates, supply) == pytest.approx((1.2 + DROOP_RISE_NS) * NS, abs=1 * PS)


def test_gate_rise_needs_a_gate_that_meets_the_supply():
    t, launched, gates, supply = drooping_reads([20.0], [2.0])
    with pytest.raises(MeasureError, match="no rise crossing"):
        gate_rise(t, launched, [0.9 * supply], supply)
    with pytest.raises(MeasureError, match="shape"):
        gate_rise(t, launched, [gates[0][:-1]], supply)


def test_gate_rise_refuses_no_launches():
    t, _, gates, supply = drooping_reads([20.0], [2.0])
    with pytest.raises(MeasureError):
        gate_rise(t, [], gates, supply)


def gapped_gates(gaps_ns):
    """Three rows 20 ns apart; row k falls through 0.3 V at 40 + 20 k ns and row k + 1 rises through it gaps_ns[k] later."""
    t = np.arange(0.0, 100 * NS, 10 * PS)
    gates, launched = [], []
    for row in range(3):
        start = 20.0 + 20.0 * row
        rise = start + (gaps_ns[row - 1] if row else 0.5)
        fall = start + 20.0
        gates.append(corners(t, [(rise - 0.3, 0.0), (rise, 0.3), (rise + 0.9, 1.2), (fall - 0.6, 1.2),
                                 (fall, 0.3), (fall + 0.3, 0.0)]))
        launched.append((row, (start - 1.0) * NS, start * NS))
    return t, launched, gates


@pytest.mark.parametrize(
    "gaps_ns, smallest",
    [((0.4, 0.25), 0.25), ((0.25, 0.4), 0.25), ((0.4, -0.2), -0.2), ((-0.2, 0.4), -0.2), ((-0.1, -0.3), -0.3)],
)
def test_row_gap_is_the_smallest(gaps_ns, smallest):
    t, launched, gates = gapped_gates(gaps_ns)
    assert row_gap(t, launched, gates) == pytest.approx(smallest * NS, abs=1 * PS)


def test_row_gap_at_another_level():
    # at 0.75 V each rise is 0.45 ns later and each fall 0.3 ns earlier
    t, launched, gates = gapped_gates((0.4, 0.25))
    assert row_gap(t, launched, gates, level=0.75) == pytest.approx(1.0 * NS, abs=1 * PS)


def test_row_gap_needs_two_launches():
    t, launched, gates = gapped_gates((0.4, 0.25))
    with pytest.raises(MeasureError, match="two launches"):
        row_gap(t, launched[:1], gates)


def test_row_gap_needs_every_crossing():
    t, launched, gates = gapped_gates((0.4, 0.25))
    held = [gates[0], np.maximum(gates[1], 0.35 * (t > 45 * NS)), gates[2]]
    with pytest.raises(MeasureError, match="no fall crossing of 0.3"):
        row_gap(t, launched, held)
    stuck = [gates[0], gates[1], np.minimum(gates[2], 0.25)]
    with pytest.raises(MeasureError, match="no rise crossing of 0.3"):
        row_gap(t, launched, stuck)


# BITS AND WORDS

def test_sample_bits():
    t, wordlines, dout = walk((3.0, 3.0, 3.0, 3.0), bits=[1, 0, 0, 1])
    strobes = [10 * NS + k * 20 * NS + 15 * NS for k in range(4)]
    assert sample_bits(t, dout, strobes, VDD) == [1, 0, 0, 1]


def test_sample_bits_refuses_undecided_levels():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.35 * VDD, VDD])
    assert sample_bits(t, v, [0.0, 2.0], VDD) == [0, 1]
    with pytest.raises(MeasureError, match="undecided"):
        sample_bits(t, v, [1.0], VDD)
    with pytest.raises(MeasureError, match="outside"):
        sample_bits(t, v, [3.0], VDD)


def test_word_and_bits():
    assert word_to_bits(0x0001) == [1] + [0] * 15
    assert word_to_bits(0x8000) == [0] * 15 + [1]
    assert word_to_bits(0xA5C3) == [1, 1, 0, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1]
    assert bits_to_word(word_to_bits(0xA5C3)) == 0xA5C3
    assert bits_to_word([0, 1]) == 2
    assert word_to_bits(5, width=3) == [1, 0, 1]
    with pytest.raises(MeasureError):
        word_to_bits(1 << 16)
    with pytest.raises(MeasureError):
        word_to_bits(-1)
    with pytest.raises(MeasureError):
        bits_to_word([0, 2])


def test_misreads_known_differences():
    pattern = word_to_bits(0xA5C3)
    assert count_misreads(pattern, pattern) == 0
    assert count_misreads(word_to_bits(0xA5C3 ^ 0x0400), pattern) == 1
    assert count_misreads(word_to_bits(0xA5C3 ^ 0xFFFF), pattern) == 16
    assert count_misreads(0xA5C3, 0x5A3C, width=16) == 16
    assert count_misreads(0xA5C3, 0xA5C2, width=16) == 1


def test_misreads_catch_a_swapped_bit_order():
    pattern = word_to_bits(0xA5C3)
    assert count_misreads(list(reversed(pattern)), pattern) == 8


def test_misreads_reject_bad_inputs():
    with pytest.raises(MeasureError, match="against"):
        count_misreads([0, 1, 1], [0, 1])
    with pytest.raises(MeasureError, match="not a bit"):
        count_misreads([0, 2], [0, 1])
    with pytest.raises(MeasureError, match="not a bit"):
        count_misreads([0, 0.5], [0, 1])
    with pytest.raises(MeasureError, match="width"):
        count_misreads(0xA5C3, 0xA5C3)
    with pytest.raises(MeasureError):
        count_misreads(0x1FFFF, 0xA5C3, width=16)


# TRIP AND OFFSET

I_TRIP = 80e-6
I_REF = 76e-6
K = 2.5e3  # V/A near the trip


def test_trip_and_offset_known():
    current = np.linspace(50e-6, 107e-6, 20)
    trip = trip_by_bisection(current, (current - I_TRIP) * K, 1e-16)
    assert trip == pytest.approx(I_TRIP, rel=1e-9)
    assert offset_pct(trip, I_REF) == pytest.approx(100 * 4 / 76, rel=1e-9)
    assert offset_pct(I_REF, trip) == pytest.approx(-5.0, rel=1e-9)


def test_trip_does_not_depend_on_sign_or_direction():
    current = np.linspace(50e-6, 107e-6, 20)
    falling = -(current - I_TRIP) * K
    assert trip_by_bisection(current, falling, 1e-16) == pytest.approx(I_TRIP, rel=1e-9)
    assert trip_by_bisection(current[::-1], falling[::-1], 1e-16) == pytest.approx(I_TRIP, rel=1e-9)


def test_trip_stops_at_tolerance():
    current = np.linspace(50e-6, 107e-6, 20)
    trip = trip_by_bisection(current, (current - I_TRIP) * K, 1e-7)
    assert abs(trip - I_TRIP) <= 1e-7
    assert trip != pytest.approx(I_TRIP, rel=1e-9)


def test_trip_follows_the_interpolant():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([-3.0, -1.0, 1.0, 9.0])
    assert trip_by_bisection(x, y, 1e-12) == pytest.approx(1.5, abs=1e-12)


def test_trip_rejects_bad_sweeps():
    current = np.linspace(50e-6, 107e-6, 20)
    y = (current - I_TRIP) * K
    with pytest.raises(MeasureError, match="sign"):
        trip_by_bisection(current, np.abs(y) + 1e-3, 1e-12)
    with pytest.raises(MeasureError, match="monotonic"):
        trip_by_bisection(np.concatenate([current, current]), np.concatenate([y, y]), 1e-12)
    with pytest.raises(MeasureError, match="sign 3 times"):
        trip_by_bisection(np.arange(5.0), np.array([-1.0, 1.0, -1.0, 1.0, 2.0]), 1e-12)
    nan_y = y.copy()
    nan_y[3] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        trip_by_bisection(current, nan_y, 1e-12)
    nan_x = current.copy()
    nan_x[3] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        trip_by_bisection(nan_x, y, 1e-12)
    with pytest.raises(MeasureError, match="tolerance"):
        trip_by_bisection(current, y, 0.0)


def test_offset_rejects_bad_reference():
    with pytest.raises(MeasureError):
        offset_pct(80e-6, 0.0)
    with pytest.raises(MeasureError):
        offset_pct(80e-6, -76e-6)
    with pytest.raises(MeasureError):
        offset_pct(math.nan, 76e-6)


# FIGURES

def test_print_figure(capsys):
    print_figure("t_access_ns", 7.3)
    print_figure("offset_pct", 100 * 4 / 76)
    print_figure("misreads", 0)
    print_figure("junction_ua", 1.25e-6, unit="uA")
    print_figure("t_access_ns", 7.3e-9, unit="ns")
    assert capsys.readouterr().out.splitlines() == [
        "t_access_ns = 7.3",
        "offset_pct = 5.26316",
        "misreads = 0",
        "junction_ua = 1.25",
        "t_access_ns = 7.3",
    ]


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, np.float64("nan"), "7.3", None])
def test_print_figure_refuses_non_numbers(value, capsys):
    with pytest.raises(MeasureError):
        print_figure("t_access_ns", value)
    assert capsys.readouterr().out == ""


def test_print_figure_refuses_bad_names_and_units():
    with pytest.raises(MeasureError):
        print_figure("t access", 1.0)
    with pytest.raises(MeasureError):
        print_figure("fuse_v", 0.05, unit="furlong")


# PEAK

def test_peak():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.04, 0.09, 0.03, 0.01])
    assert peak(t, v) == pytest.approx(0.09)
    assert peak(t, v, after=2.5) == pytest.approx(0.06)
    assert peak(t, v, before=1.5) == pytest.approx(0.065)
    assert peak(t, v, after=3.0, before=4.0) == pytest.approx(0.03)


def test_peak_rejects_empty_window():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    with pytest.raises(MeasureError):
        peak(t, v, after=3.0)
    with pytest.raises(MeasureError):
        peak(t, v, after=1.5, before=1.0)
