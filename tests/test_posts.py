import contextlib
import io
import os
import re
import runpy
import subprocess
import sys
import traceback
import warnings
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
STEP_NS = 0.05
EDGE_NS = 0.1
PERIOD_NS = 20.0


# WAVEFORMS
# Times are in ns here and written in seconds. Every corner sits on the 50 ps grid, so the
# interpolated crossings, peaks and integrals of the posts come out exact.

def timebase(stop_ns):
    return np.arange(int(round(stop_ns / STEP_NS)) + 1) * STEP_NS


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def edge(t, middle, start_value, end_value):
    return pwl(t, [(middle - EDGE_NS / 2, start_value), (middle + EDGE_NS / 2, end_value)])


def pulse(t, start, stop, high):
    return edge(t, start, 0.0, high) - edge(t, stop, 0.0, high)


def steps(t, levels, first_ns, delays_ns, high):
    """Output that moves to levels[k] at first_ns + k period + delays_ns[k], from zero."""
    wave = np.zeros_like(t)
    level = 0
    for row, bit in enumerate(levels):
        if bit != level:
            wave += edge(t, first_ns + row * PERIOD_NS + delays_ns[row], 0.0, (bit - level) * high)
            level = bit
    return wave


# FILES AND RUNS

def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")


def write_record(folder, record):
    for name, columns in record.items():
        if isinstance(columns, str):
            (folder / name).write_text(columns)
        else:
            write_wrdata(folder / name, columns)


def clock_vectors(rises_ns, period_ns):
    """A d_source clock file as benches/clock.spice plays it: low from 0 s, high for half of each period."""
    lines = ["* bench clock", "0 0s"]
    for rise in rises_ns:
        lines += [f"{rise * 1e-9:.12e} 1s", f"{(rise + period_ns / 2) * 1e-9:.12e} 0s"]
    return "\n".join(lines) + "\n"


def run_post(module, folder, vdd, via="environment", extra=None):
    """A post's exit status and output. A post given its folder in SIGNOFF_DIR runs as its module
    in this process, which spares a Python start a case; one given it as an argument runs as
    signoff starts it, in a process of its own."""
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(PYTHONDONTWRITEBYTECODE="1", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    environment.update(extra or {})
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    if via != "environment":
        return subprocess.run([sys.executable, "-m", f"benches.{module}", str(folder)],
                              cwd=ROOT, env=environment, capture_output=True, text=True)
    environment["SIGNOFF_DIR"] = str(folder)
    return run_in_process(f"benches.{module}", environment)


def run_in_process(module, environment):
    stdout, stderr = io.StringIO(), io.StringIO()
    saved_environment, saved_argv = dict(os.environ), sys.argv
    status = 0
    try:
        os.environ.clear()
        os.environ.update(environment)
        sys.argv = [module]
        with contextlib.chdir(ROOT), contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            try:
                with warnings.catch_warnings():
                    # a case that imports the post's module has left it in sys.modules
                    warnings.filterwarnings("ignore", "'.*' found in sys.modules", RuntimeWarning)
                    runpy.run_module(module, run_name="__main__", alter_sys=False)
            except SystemExit as stop:
                if isinstance(stop.code, str):
                    print(stop.code, file=sys.stderr)
                    status = 1
                else:
                    status = stop.code or 0
            except Exception:
                traceback.print_exc()
                status = 1
    finally:
        os.environ.clear()
        os.environ.update(saved_environment)
        sys.argv = saved_argv
    return subprocess.CompletedProcess([module], status, stdout.getvalue(), stderr.getvalue())


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if "=" in line]


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in figure_lines(result.stdout):
        match = re.fullmatch(r"(\S+) = (\S+)", line)
        assert match, f"unparsed figure line {line!r}"
        assert match[1] not in found, f"{match[1]} printed twice"
        found[match[1]] = float(match[2])
    return found


def assert_fails(result, message):
    assert result.returncode != 0, result.stdout
    assert figure_lines(result.stdout) == []
    assert message in result.stderr, result.stderr


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "non-numeric":
        middle = len(lines) // 2
        fields = lines[middle].split()
        fields[1] = "0.4S0e+00"
        lines[middle] = " ".join(fields)
    elif how == "short row":
        lines[-1] = " ".join(lines[-1].split()[:-1])
    elif how == "no header":
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")


GARBLES = [("non-numeric", "non-numeric"), ("short row", "values under"), ("no header", "wr_vecnames")]


# ACCESS BENCH
# The clock rises 1.5 ns before each wordline, so wl0 rises at 90 ns on the edge at 88.5 ns and
# a launch taken from the falling edge would add 10 ns. Rows 2 and 4 are the 800 ohm reads
# after 300 ohm and after an open fuse.

ACCESS_FIRST_NS = 90.0
ACCESS_BITS = (1, 0, 1, 1, 1, 1, 1, 0, 1, 0)
ACCESS_X_MV = (205.0, -206.0, 91.0, 385.0, 132.0, 378.0, 384.0, -193.0, 169.0, -208.0)
LAUNCH_NS = 1.5           # clock edge to the wordline
DROOP = 0.03              # vwl during a read, below vdd
GATE_START_NS = 0.2       # wordline edge to the gate leaving vss, and to the gate starting to fall
GATE_UP_NS = 0.6          # gate start to 0.3 V
GATE_RISE_NS = 1.2        # gate start to 95% of vwl
ROW_GAP_NS = 0.25
FUSE_PLATEAU = 0.04
FUSE_EARLY = 0.2          # as the gate rises
FUSE_SPIKE = 0.25         # as the gate falls
VG_BETWEEN_READS = 0.75   # vsg between strobes, far above any strobe value
X_RAIL = {0: -0.3, 1: 0.35}   # x - vg where each read leaves it


def access_record(vdd, delays_ns, fuse_peaks, vsg, junction_ua, bits=ACCESS_BITS, x_mv=ACCESS_X_MV,
                  rises_ns=None, gaps_ns=None, lags_ns=None):
    """Ten reads; dout moves delays_ns after each nominal wordline edge, rises_ns and gaps_ns set the gates."""
    rises_ns = [GATE_RISE_NS] * 10 if rises_ns is None else rises_ns
    gaps_ns = [ROW_GAP_NS] * 9 if gaps_ns is None else gaps_ns
    lags_ns = [0.0] * 10 if lags_ns is None else lags_ns
    t = timebase(300.0)
    starts = [ACCESS_FIRST_NS + row * PERIOD_NS for row in range(10)]
    columns = {"time": t * NS}

    # clock, wordlines, sae and dout
    clock = clock_vectors(np.arange(ACCESS_FIRST_NS - LAUNCH_NS - 80.0, 300.0, PERIOD_NS), PERIOD_NS)
    for row, start in enumerate(starts):
        columns[f"v(wl{row})"] = pulse(t, start + lags_ns[row], start + PERIOD_NS, vdd)
    columns["v(sae)"] = sum(pulse(t, start + PERIOD_NS / 2, start + PERIOD_NS, vdd) for start in starts)
    columns["v(dout)"] = steps(t, bits, ACCESS_FIRST_NS, delays_ns, vdd)

    # wordline supply and gates
    # vwl droops at each gate edge and recovers within the read. The gate passes 0.3 V and 95%
    # of the drooped vwl on corners, and falls through 80% of vdd 0.2 ns after it starts to fall,
    # so every crossing the post takes is exact. Row k falls through 0.3 V gaps_ns[k] before
    # row k + 1 rises through it.
    top = (1 - DROOP) * vdd
    supply = [(0.0, vdd)]
    for row, start in enumerate(starts):
        on = start + lags_ns[row] + GATE_START_NS
        off = start + PERIOD_NS + GATE_START_NS
        fall = GATE_UP_NS - gaps_ns[row] if row < 9 else GATE_UP_NS
        columns[f"v(g{row})"] = pwl(t, [
            (on, 0.0), (on + GATE_UP_NS, 0.3), (on + rises_ns[row], 0.95 * top), (on + rises_ns[row] + 0.5, top),
            (start + 8.0, vdd), (off, vdd), (off + 0.2, 0.8 * vdd), (off + fall, 0.3), (off + fall + 0.5, 0.0)])
        supply += [(on - 0.1, vdd), (on, top), (on + rises_ns[row] + 0.5, top), (start + 8.0, vdd)]
    columns["v(vwl)"] = pwl(t, supply)

    # mirror gate, held only around each strobe
    points = [(0.0, vdd - VG_BETWEEN_READS)]
    for row, start in enumerate(starts):
        points += [(start + 5.0, vdd - vsg[row]), (start + 15.0, vdd - vsg[row]),
                   (start + PERIOD_NS, vdd - VG_BETWEEN_READS)]
    columns["v(vg)"] = pwl(t, points)

    # sense node
    # X - VG holds its value for a nanosecond either side of the strobe and otherwise runs to
    # the rail of the read, so a strobe taken at the wrong time or row gives another figure.
    points = [(0.0, 0.0)]
    for row, start in enumerate(starts):
        points += [(start + 9.0, x_mv[row] * 1e-3), (start + 11.0, x_mv[row] * 1e-3),
                   (start + 19.0, X_RAIL[bits[row]])]
    columns["v(xcore.x)"] = columns["v(vg)"] + pwl(t, points)

    # fuse line, with kicks at ren and after the last read that no row window covers
    fuse_line = pwl(t, [(70.0, 0.0), (70.5, 0.35), (72.0, 0.045), (292.0, 0.045), (292.5, 0.3), (294.0, 0.045)])
    columns["v(bf)"] = fuse_line

    # well current
    # Row 0 and the time after wl9 carry extra current, which the eight-read window leaves out.
    # Each wordline edge adds a displacement doublet of zero charge.
    well = junction_ua * 1e-6 + pwl(t, [(starts[0] + 1.0, 0.0), (starts[0] + 2.0, 8e-6),
                                        (starts[1] - 3.0, 8e-6), (starts[1] - 2.0, 0.0),
                                        (starts[9] + 1.0, 0.0), (starts[9] + 2.0, 6e-6)])
    for row, start in enumerate(starts):
        swing = 4e-6 * (-1) ** row
        well += pwl(t, [(start + 0.2, 0.0), (start + 0.7, swing), (start + 1.2, 0.0),
                        (start + 1.7, -swing), (start + 2.2, 0.0)])
    columns["i(vj)"] = well
    columns["v(xcore.vc)"] = np.full_like(t, 0.45)

    # fuse nodes
    # The fuse voltage peaks 3 ns into its own read. It kicks higher as the gate rises from half
    # of vdd to 90%, and again as the gate falls through half of vdd, so a window on the
    # wordline, or on the gate at half of vdd, takes a kick in.
    for row, start in enumerate(starts):
        off = start + PERIOD_NS + GATE_START_NS
        across = pwl(t, [(start - 0.05, 0.0), (start + 0.05, FUSE_PLATEAU), (start + 1.05, FUSE_PLATEAU),
                         (start + 1.15, FUSE_EARLY), (start + 1.3, FUSE_PLATEAU), (start + 2.5, FUSE_PLATEAU),
                         (start + 3.0, fuse_peaks[row]), (start + 3.5, FUSE_PLATEAU),
                         (off + 0.15, FUSE_PLATEAU), (off + 0.25, FUSE_SPIKE), (off + 0.6, 0.0)])
        columns[f"v(xcolumn.f{row})"] = fuse_line - across
    return {"access.txt": columns, "clock.txt": clock}


def unequal(default, value, worst, other, rows=10):
    """Rows of default, with value[0] in row worst and value[1] in row other."""
    values = [default] * rows
    values[worst] = value[0]
    values[other] = value[1]
    return values


ACCESS_CASES = [
    # vdd, (worst, other) rows for access, fuse voltage, vsg, gate rise and the gap after a row
    # Access times count only on reads that move dout (rows 0, 1, 2, 7, 8 and 9).
    (0.9, (0, 7), (2, 7), (3, 8), (4, 6), (2, 6), (-0.15, 0.05)),
    (1.2, (7, 0), (7, 2), (8, 3), (6, 4), (6, 2), (-0.15, 0.05)),
    (1.32, (9, 2), (4, 9), (0, 9), (9, 0), (0, 8), (0.1, 0.15)),
]


@pytest.mark.parametrize("vdd, access_rows, fuse_rows, vsg_rows, rise_rows, gap_rows, gaps", ACCESS_CASES)
def test_access_figures(tmp_path, vdd, access_rows, fuse_rows, vsg_rows, rise_rows, gap_rows, gaps):
    delays = unequal(12.0, (14.35, 13.6), *access_rows)
    peaks = unequal(0.06, (0.087, 0.072), *fuse_rows)
    vsg = unequal(0.44, (0.512, 0.478), *vsg_rows)
    rises = unequal(GATE_RISE_NS, (2.15, 1.85), *rise_rows)
    row_gaps = unequal(ROW_GAP_NS, gaps, *gap_rows, rows=9)
    write_record(tmp_path, access_record(vdd, delays, peaks, vsg, 1.37, rises_ns=rises, gaps_ns=row_gaps))

    found = figures(run_post("access_post", tmp_path, vdd))
    assert list(found) == ["t_access_ns", "gate_rise_ns", "row_gap_ns", "fuse_v", "junction_ua", "vsg_v",
                           "misreads", "history_mv", "signal_mv"]
    assert found["t_access_ns"] == pytest.approx(LAUNCH_NS + 14.35, abs=1e-3)
    assert found["gate_rise_ns"] == pytest.approx(LAUNCH_NS + GATE_START_NS + 2.15, abs=1e-3)
    assert found["row_gap_ns"] == pytest.approx(gaps[0], abs=1e-3)
    assert found["fuse_v"] == pytest.approx(0.087, abs=1e-5)
    assert found["junction_ua"] == pytest.approx(1.37, rel=1e-4)
    assert found["vsg_v"] == pytest.approx(0.512, abs=1e-5)
    assert found["misreads"] == 0
    assert found["history_mv"] == pytest.approx(41.0, abs=1e-3)


@pytest.mark.parametrize("weak_row, other_row", [(1, 8), (8, 1)])
def test_access_sense_signal_is_the_least_read_at_the_fuse_limits(tmp_path, weak_row, other_row):
    # the 800 ohm reads (rows 2 and 4) sit near the trip and are left out
    x_mv = list(ACCESS_X_MV)
    x_mv[2], x_mv[4] = 5.0, -4.0
    x_mv[weak_row] = -31.0 if weak_row == 1 else 27.0
    x_mv[other_row] = -45.0 if other_row == 1 else 44.0
    write_record(tmp_path, access_record(1.2, [12.0] * 10, [0.06] * 10, [0.44] * 10, 1.37, x_mv=x_mv))
    expected = min(abs(x_mv[row]) for row in (0, 1, 7, 8, 9))
    assert figures(run_post("access_post", tmp_path, 1.2))["signal_mv"] == pytest.approx(expected, abs=1e-3)


def test_access_ignores_a_late_read_that_keeps_dout(tmp_path):
    # rows 3 to 6 leave dout high, so their delays never reach dout
    delays = [12.0, 12.0, 12.0, 19.0, 18.0, 17.5, 16.0, 12.0, 13.1, 12.0]
    write_record(tmp_path, access_record(1.2, delays, [0.06] * 10, [0.44] * 10, 1.37))
    assert figures(run_post("access_post", tmp_path, 1.2))["t_access_ns"] == pytest.approx(LAUNCH_NS + 13.1, abs=1e-3)


@pytest.mark.parametrize("late_row", [1, 8])
def test_access_counts_a_late_wordline_from_its_clock_edge(tmp_path, late_row):
    # The late row's dout keeps its time from the clock, so the access does not change. Its
    # gate moves with the wordline, so the gate rise takes the lag in.
    lags = [0.0] * 10
    lags[late_row] = 0.8
    write_record(tmp_path, access_record(1.2, [12.0] * 10, [0.06] * 10, [0.44] * 10, 1.37, lags_ns=lags))
    found = figures(run_post("access_post", tmp_path, 1.2))
    assert found["t_access_ns"] == pytest.approx(LAUNCH_NS + 12.0, abs=1e-3)
    assert found["gate_rise_ns"] == pytest.approx(LAUNCH_NS + 0.8 + GATE_START_NS + GATE_RISE_NS, abs=1e-3)
    assert found["row_gap_ns"] == pytest.approx(ROW_GAP_NS, abs=1e-3)


@pytest.mark.parametrize(
    "after_short, after_open, history",
    [
        (95.0, 112.0, 17.0),
        (112.0, 95.0, 17.0),
        (60.0, 101.0, 41.0),
        (-12.0, 7.5, 19.5),
    ],
)
def test_access_history(tmp_path, after_short, after_open, history):
    # rows 3 and 5 sit either side of the 800 ohm reads with a much wider gap
    x_mv = list(ACCESS_X_MV)
    x_mv[2], x_mv[4] = after_short, after_open
    x_mv[3], x_mv[5] = 385.0, -150.0
    write_record(tmp_path, access_record(1.2, [12.0] * 10, [0.06] * 10, [0.44] * 10, 1.37, x_mv=x_mv))
    assert figures(run_post("access_post", tmp_path, 1.2))["history_mv"] == pytest.approx(history, abs=1e-3)


@pytest.mark.parametrize(
    "bits, misreads",
    [
        ((1, 0, 1, 0, 1, 1, 1, 0, 1, 0), 1),
        ((1, 0, 1, 1, 0, 1, 1, 0, 1, 0), 1),
        ((0, 0, 1, 1, 1, 1, 1, 0, 1, 1), 2),
        ((0, 1, 0, 0, 0, 0, 0, 1, 0, 1), 10),
    ],
)
def test_access_counts_misreads(tmp_path, bits, misreads):
    delays = unequal(12.0, (14.35, 13.6), 3, 5)
    write_record(tmp_path, access_record(1.2, delays, [0.06] * 10, [0.44] * 10, 1.37, bits=bits))
    found = figures(run_post("access_post", tmp_path, 1.2))
    assert found["misreads"] == misreads

    # a row that leaves dout where it was has no access time
    moved = [row for row in range(10) if bits[row] != ([0] + list(bits))[row]]
    assert found["t_access_ns"] == pytest.approx(LAUNCH_NS + max(delays[row] for row in moved), abs=1e-3)


def test_access_junction_scales(tmp_path):
    write_record(tmp_path, access_record(1.32, [12.0] * 10, [0.06] * 10, [0.44] * 10, junction_ua=0.215))
    assert figures(run_post("access_post", tmp_path, 1.32))["junction_ua"] == pytest.approx(0.215, rel=1e-4)


def good_access(vdd=1.2):
    return access_record(vdd, [12.0] * 10, [0.06] * 10, [0.44] * 10, 1.37)


@pytest.mark.parametrize("column", ["v(wl9)", "v(g3)", "v(vwl)", "v(sae)", "v(dout)", "v(vg)",
                                    "v(xcore.x)", "v(bf)", "i(vj)", "v(xcolumn.f4)"])
def test_access_needs_every_column(tmp_path, column):
    record = good_access()
    del record["access.txt"][column]
    write_record(tmp_path, record)
    assert_fails(run_post("access_post", tmp_path, 1.2), column)


@pytest.mark.parametrize("how, message", GARBLES)
def test_access_rejects_garbled_file(tmp_path, how, message):
    write_record(tmp_path, good_access())
    garble(tmp_path / "access.txt", how)
    assert_fails(run_post("access_post", tmp_path, 1.2), message)


def test_access_needs_its_file(tmp_path):
    assert_fails(run_post("access_post", tmp_path, 1.2), "no such file")


def test_access_needs_every_wordline_edge(tmp_path):
    record = good_access()
    record["access.txt"]["v(wl5)"][:] = 0.0
    write_record(tmp_path, record)
    assert_fails(run_post("access_post", tmp_path, 1.2), "no rise crossing")


def test_access_needs_a_clock_edge_before_the_first_wordline(tmp_path):
    record = good_access()
    record["clock.txt"] = clock_vectors(np.arange(108.5, 300.0, PERIOD_NS), PERIOD_NS)
    write_record(tmp_path, record)
    assert_fails(run_post("access_post", tmp_path, 1.2), "before any clock edge")


@pytest.mark.parametrize("clock, message", [(None, "no clock file"), ("0 0s\n1e-8 2s\n", "0s or 1s state"),
                                            ("0 0s\n2e-8 1s\n1e-8 0s\n", "does not follow"),
                                            ("0 0s\n", "never rises"), ("0 1s\n2e-8 0s\n", "does not start low")])
def test_access_needs_its_clock_file(tmp_path, clock, message):
    # the clock's edges come from the vectors that the run's d_source played
    record = good_access()
    if clock is None:
        del record["clock.txt"]
    else:
        record["clock.txt"] = clock
    write_record(tmp_path, record)
    assert_fails(run_post("access_post", tmp_path, 1.2), message)


def unmeasured(result, names, message):
    """A post that leaves figures out: it exits 0, names each one left out with the reason, and
    prints the others, the misreads among them, so that only the rows which need them fail."""
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in figure_lines(result.stdout))
    for name in names:
        assert name not in printed
        assert f"{name} not measured: {message}" in result.stdout, result.stdout
    assert "misreads" in printed
    return printed


def test_access_leaves_out_what_a_gate_short_of_the_supply_hides(tmp_path):
    record = good_access()
    columns = record["access.txt"]
    columns["v(g6)"] = np.minimum(columns["v(g6)"], 0.9 * columns["v(vwl)"])
    write_record(tmp_path, record)
    printed = unmeasured(run_post("access_post", tmp_path, 1.2), ["gate_rise_ns", "fuse_v"], "no rise crossing of 0")
    assert "row_gap_ns" in printed and "t_access_ns" in printed


def test_access_leaves_out_the_gap_of_a_gate_that_never_falls(tmp_path):
    record = good_access()
    columns = record["access.txt"]
    columns["v(g4)"] = np.maximum(columns["v(g4)"], 0.35 * (columns["time"] > 175 * NS))
    write_record(tmp_path, record)
    printed = unmeasured(run_post("access_post", tmp_path, 1.2), ["row_gap_ns"], "no fall crossing of 0.3")
    assert "gate_rise_ns" in printed


def test_access_needs_every_strobe(tmp_path):
    record = good_access()
    columns = record["access.txt"]
    columns["v(sae)"][columns["time"] > 245 * NS] = 0.0
    write_record(tmp_path, record)
    assert_fails(run_post("access_post", tmp_path, 1.2), "no rise crossing")


def test_access_rejects_undecided_dout(tmp_path):
    record = good_access()
    columns = record["access.txt"]
    late = (columns["time"] > 168 * NS) & (columns["time"] < 171 * NS)
    columns["v(dout)"][late] = 0.6
    write_record(tmp_path, record)
    assert_fails(run_post("access_post", tmp_path, 1.2), "undecided")


def test_access_needs_vdd(tmp_path):
    write_record(tmp_path, good_access())
    assert_fails(run_post("access_post", tmp_path, None), "SIGNOFF_VDD")


# MISMATCH BENCH

MC_FIRST_NS = 25.0        # the deck's ren at 5 ns, one cycle before the first row
MC_SENSE_NS = 13.2        # wordline to dout, 3.2 ns after sae
MC_SLOPE = 1.5e-3         # x - vg per ohm near the trip
# x - vg ramps through each strobe, so a strobe taken a nanosecond off shows: 10 mV/ns down
# through the 300 ohm read's strobe at 54 ns and 6 mV/ns up through the 800 ohm read's at 74 ns
MC_X = [(45.0, 0.3), (50.0, 0.0), (60.0, -0.1), (65.0, -0.1), (70.0, 0.0), (80.0, 0.06)]
MC_MARGIN_300 = 0.039     # vg - x at 53.9 ns
MC_MARGIN_800 = 0.0234    # x - vg at 73.9 ns


def fuse_voltage(ohms):
    return 0.05 * (ohms / 550.0) ** 0.3


def mc_record(vdd, levels, trip_ohm, stop_ns=86.0, reads=None, skew_ns=0.0):
    """mc_frame.txt, mc_tran.txt and mc_sweep.txt; under 0.85 V, or with reads=2, the deck stops
    after two reads and sweeps nothing."""
    reads = reads or (2 if vdd < 0.85 else 3)
    frame = f"reads {reads} skew {skew_ns * 1e-9:g}\n"
    t = timebase(stop_ns)
    tran = {"time": t * NS}
    for row in range(3):
        start = MC_FIRST_NS + row * PERIOD_NS
        tran[f"v(wl{row})"] = pulse(t, start, start + PERIOD_NS, vdd)
    tran["v(dout)"] = steps(t, levels, MC_FIRST_NS, [MC_SENSE_NS] * 3, vdd)
    tran["v(vg)"] = np.full_like(t, 0.5)
    tran["v(xcore.x)"] = 0.5 + pwl(t, MC_X)
    if reads == 2:
        return {"mc_frame.txt": frame, "mc_tran.txt": tran}

    ohms = 400.0 + 2.0 * np.arange(201)
    vg = 0.5 + 2e-5 * (ohms - 600.0)
    fuse_line = 0.16 - 5e-5 * (ohms - 400.0)
    sweep = {
        "res-sweep": ohms,
        "v(xcore.x)": vg + MC_SLOPE * (ohms - trip_ohm),
        "v(vg)": vg,
        "v(bf)": fuse_line,
        "v(xcolumn.f5)": fuse_line - fuse_voltage(ohms),
    }
    return {"mc_frame.txt": frame, "mc_tran.txt": tran, "mc_sweep.txt": sweep}


def expected_offset(trip_ohm):
    current = fuse_voltage(trip_ohm) / trip_ohm
    reference = fuse_voltage(550.0) / 550.0
    return 100.0 * (current - reference) / reference


@pytest.mark.parametrize(
    "vdd, levels, misreads, misreads_800",
    [
        (0.9, (1, 0, 1), 0, 0),
        (1.2, (0, 0, 1), 1, 0),
        (0.9, (1, 1, 1), 1, 0),
        (1.32, (1, 0, 0), 0, 1),
        (1.2, (0, 1, 0), 2, 1),
    ],
)
@pytest.mark.parametrize("trip_ohm", [573.3, 531.7])
def test_mc_figures(tmp_path, vdd, levels, misreads, misreads_800, trip_ohm):
    write_record(tmp_path, mc_record(vdd, levels, trip_ohm))
    found = figures(run_post("mc_post", tmp_path, vdd))
    assert list(found) == ["misreads", "misreads_800", "offset_pct", "trip_ohm", "margin_300_mv", "margin_800_mv"]
    assert found["misreads"] == misreads
    assert found["misreads_800"] == misreads_800
    assert found["trip_ohm"] == pytest.approx(trip_ohm, abs=0.01)
    assert found["offset_pct"] == pytest.approx(expected_offset(trip_ohm), abs=2e-3)
    assert found["margin_300_mv"] == pytest.approx(1e3 * MC_MARGIN_300, abs=1e-6)
    assert found["margin_800_mv"] == pytest.approx(1e3 * MC_MARGIN_800, abs=1e-6)


@pytest.mark.parametrize("high", ["10n", "1e-08"])
def test_mc_margins_follow_a_high_time_set_by_the_run(tmp_path, high):
    # a run at 50% duty strobes 10 ns after each edge, so the margins are read at 54.9 and 74.9 ns
    write_record(tmp_path, good_mc())
    found = figures(run_post("mc_post", tmp_path, 1.2, extra={"SIGNOFF_HIGH": high}))
    assert found["margin_300_mv"] == pytest.approx(49.0, abs=1e-6)
    assert found["margin_800_mv"] == pytest.approx(29.4, abs=1e-6)


def test_mc_refuses_a_high_time_that_is_no_time(tmp_path):
    write_record(tmp_path, good_mc())
    assert_fails(run_post("mc_post", tmp_path, 1.2, extra={"SIGNOFF_HIGH": "10ns"}), "is not a time")


def test_mc_margins_keep_their_sign(tmp_path):
    # X over VG at the 300 ohm read's strobe and under it at the 800 ohm read's: both margins negative
    record = good_mc()
    tran = record["mc_tran.txt"]
    tran["v(xcore.x)"] = 1.0 - tran["v(xcore.x)"]
    write_record(tmp_path, record)
    found = figures(run_post("mc_post", tmp_path, 1.2))
    assert found["margin_300_mv"] == pytest.approx(-1e3 * MC_MARGIN_300, abs=1e-6)
    assert found["margin_800_mv"] == pytest.approx(-1e3 * MC_MARGIN_800, abs=1e-6)


@pytest.mark.parametrize("levels, misreads", [((1, 0, 0), 0), ((1, 1, 1), 1), ((0, 1, 0), 2)])
def test_mc_at_low_supply_reads_two_rows(tmp_path, levels, misreads):
    # at 0.8 V the record ends after the 300 ohm read and there is no sweep; the third bit is not read
    write_record(tmp_path, mc_record(0.8, levels, 573.3, stop_ns=66.0))
    found = figures(run_post("mc_post", tmp_path, 0.8))
    assert list(found) == ["misreads", "margin_300_mv"]
    assert found["misreads"] == misreads
    assert found["margin_300_mv"] == pytest.approx(1e3 * MC_MARGIN_300, abs=1e-6)


@pytest.mark.parametrize("vdd", [0.9, 1.2])
def test_mc_with_two_reads_reads_two_rows_at_any_supply(tmp_path, vdd):
    write_record(tmp_path, mc_record(vdd, (1, 1, 0), 573.3, stop_ns=66.0, reads=2))
    found = figures(run_post("mc_post", tmp_path, vdd))
    assert list(found) == ["misreads", "margin_300_mv"]
    assert found["misreads"] == 1
    assert found["margin_300_mv"] == pytest.approx(1e3 * MC_MARGIN_300, abs=1e-6)


@pytest.mark.parametrize("skew_ns, margin_300, margin_800", [(-1.0, 29.0, 17.4), (1.0, 49.0, 29.4)])
def test_mc_margins_follow_the_strobe_skew_of_the_deck(tmp_path, skew_ns, margin_300, margin_800):
    # a strobe 1 ns early is read at 52.9 and 72.9 ns, one 1 ns late at 54.9 and 74.9 ns
    write_record(tmp_path, mc_record(1.2, (1, 0, 1), 573.3, skew_ns=skew_ns))
    found = figures(run_post("mc_post", tmp_path, 1.2))
    assert found["margin_300_mv"] == pytest.approx(margin_300, abs=1e-6)
    assert found["margin_800_mv"] == pytest.approx(margin_800, abs=1e-6)


def test_mc_adds_the_skew_to_a_high_time_set_by_the_run(tmp_path):
    write_record(tmp_path, mc_record(1.2, (1, 0, 1), 573.3, skew_ns=-1.0))
    found = figures(run_post("mc_post", tmp_path, 1.2, extra={"SIGNOFF_HIGH": "10n"}))
    assert found["margin_300_mv"] == pytest.approx(1e3 * MC_MARGIN_300, abs=1e-6)


@pytest.mark.parametrize("text", ["", "reads 4 skew 0", "reads 3 skew late", "reads 3"])
def test_mc_refuses_a_garbled_frame(tmp_path, text):
    record = good_mc()
    record["mc_frame.txt"] = text
    write_record(tmp_path, record)
    assert_fails(run_post("mc_post", tmp_path, 1.2), "not the reads and the skew")


def test_mc_needs_the_frame(tmp_path):
    record = good_mc()
    del record["mc_frame.txt"]
    write_record(tmp_path, record)
    assert_fails(run_post("mc_post", tmp_path, 1.2), "mc_frame.txt")


def test_mc_at_low_supply_needs_the_second_read(tmp_path):
    write_record(tmp_path, mc_record(0.8, (1, 0, 1), 573.3, stop_ns=60.0))
    assert_fails(run_post("mc_post", tmp_path, 0.8), "outside the record")


def test_mc_post_reads_the_deck_lead_and_stops():
    # the post's sampling times follow the deck's lead and high time, and lie inside the record at both supplies
    from benches import mc_post
    deck = (ROOT / "benches" / "mc.sp").read_text()
    lead = re.search(r"^\.param lead=(\d+(?:\.\d+)?)n high=(\d+(?:\.\d+)?)n ibias=10u reads=3$", deck, re.M)
    stops = re.findall(r"^\s*tran 1n (\d+)n ", deck, re.M)
    assert lead and float(lead.group(1)) * NS == pytest.approx(mc_post.LEAD)
    assert float(lead.group(2)) * NS == pytest.approx(mc_post.HIGH)
    # 45% duty, the least that the ports allow, strobes 9 ns after each row edge
    assert mc_post.HIGH == pytest.approx(9 * NS)
    assert mc_post.STROBE_800 - mc_post.STROBE_300 == pytest.approx(20 * NS)
    low_stop, full_stop = (float(stop) * NS for stop in stops)
    assert mc_post.READ_ENDS[1] < low_stop and mc_post.STROBE_300 < low_stop
    assert mc_post.READ_ENDS[2] < full_stop


def test_mc_offset_sign():
    assert expected_offset(573.3) == pytest.approx(-2.863, abs=1e-3)
    assert expected_offset(531.7) == pytest.approx(2.397, abs=1e-3)


def good_mc(vdd=1.2):
    return mc_record(vdd, (1, 0, 1), 573.3)


@pytest.mark.parametrize(
    "name, column",
    [("mc_tran.txt", "v(dout)"), ("mc_tran.txt", "v(xcore.x)"), ("mc_tran.txt", "v(vg)"),
     ("mc_sweep.txt", "res-sweep"), ("mc_sweep.txt", "v(xcore.x)"),
     ("mc_sweep.txt", "v(vg)"), ("mc_sweep.txt", "v(bf)"), ("mc_sweep.txt", "v(xcolumn.f5)")],
)
def test_mc_needs_every_column(tmp_path, name, column):
    record = good_mc()
    del record[name][column]
    write_record(tmp_path, record)
    assert_fails(run_post("mc_post", tmp_path, 1.2), column)


@pytest.mark.parametrize("name", ["mc_tran.txt", "mc_sweep.txt"])
def test_mc_needs_both_files(tmp_path, name):
    record = good_mc()
    del record[name]
    write_record(tmp_path, record)
    assert_fails(run_post("mc_post", tmp_path, 1.2), "no such file")


@pytest.mark.parametrize("name", ["mc_tran.txt", "mc_sweep.txt"])
@pytest.mark.parametrize("how, message", GARBLES)
def test_mc_rejects_garbled_file(tmp_path, name, how, message):
    write_record(tmp_path, good_mc())
    garble(tmp_path / name, how)
    assert_fails(run_post("mc_post", tmp_path, 1.2), message)


def test_mc_needs_a_trip_in_the_sweep(tmp_path):
    write_record(tmp_path, mc_record(1.2, (1, 0, 1), 380.0))
    assert_fails(run_post("mc_post", tmp_path, 1.2), "does not change sign")


def test_mc_needs_the_last_read(tmp_path):
    record = good_mc()
    tran = record["mc_tran.txt"]
    kept = tran["time"] <= 80 * NS
    record["mc_tran.txt"] = {name: values[kept] for name, values in tran.items()}
    write_record(tmp_path, record)
    assert_fails(run_post("mc_post", tmp_path, 1.2), "outside the record")


def test_mc_rejects_undecided_dout(tmp_path):
    record = good_mc()
    tran = record["mc_tran.txt"]
    tran["v(dout)"][(tran["time"] > 63 * NS) & (tran["time"] < 66 * NS)] = 0.55
    write_record(tmp_path, record)
    assert_fails(run_post("mc_post", tmp_path, 1.2), "undecided")


# WALK BENCHES
# The read and gates benches run the same two walks and share one check (otter_fuse.walks):
# done rises 380 ns after each release (25 ns and 465 ns) and falls with the reset at 440 ns.
# Rows are sampled 5 ns after done and again 2 ns before the end of each walk, which is the
# reset at 440 ns and the end of the record at 880 ns. The read bench prints misreads; the
# gates bench adds done_failures and done_ns.

PATTERN = 0xA5C3
COMPLEMENT = PATTERN ^ 0xFFFF
WALK_DONE_NS = (405.0, 850.0)
WALK_CLEAR_NS = 441.0
WALK_STOP_NS = 880.0
Q_DELAY_NS = 0.5
WALK_POSTS = [("read_post", "read.txt"), ("gates_post", "gates.txt")]


def walk_levels(done_ns=WALK_DONE_NS, words=(PATTERN, COMPLEMENT)):
    """High spans of each q for two clean walks."""
    spans = [[] for _ in range(16)]
    for done, stop, word in zip(done_ns, (WALK_CLEAR_NS, WALK_STOP_NS + 1.0), words):
        for row in range(16):
            if word >> row & 1:
                spans[row].append((done + Q_DELAY_NS, stop))
    return spans


def walk_columns(vdd, spans, done_ns=WALK_DONE_NS, stop_ns=WALK_STOP_NS):
    t = timebase(stop_ns)
    columns = {"time": t * NS}
    columns["v(done)"] = pulse(t, done_ns[0], WALK_CLEAR_NS, vdd) + edge(t, done_ns[1], 0.0, vdd)
    for row in range(16):
        columns[f"v(q{row})"] = sum((pulse(t, start, stop, vdd) for start, stop in spans[row]), np.zeros_like(t))
    return columns


def walk_lines(stdout):
    rows = dict(((int(w), int(r)), (e, b, v)) for w, r, e, b, v in
                re.findall(r"^walk (\d) row (\d+): expected ([01]), read ([01x]), (.+)$", stdout, re.MULTILINE))
    done = dict((int(w), v) for w, v in re.findall(r"^walk (\d) done: (.+)$", stdout, re.MULTILINE))
    words = re.findall(r"^walk (\d): read (\S+), expected (\S+)$", stdout, re.MULTILINE)
    return rows, done, words


# The gates bench's pins: rows launched on the clock edges from 50 ns (walk 1) and 490 ns
# (walk 2), each strobed after the falling edge of its cycle.
GATES_ROW_NS = [2.0 + 0.01 * row for row in range(16)]
GATES_STROBE_NS = [2.3 - 0.02 * (row % 2) for row in range(16)]


def gates_timing(vdd, row_ns=GATES_ROW_NS, strobe_ns=GATES_STROBE_NS, stop_ns=WALK_STOP_NS):
    """The pins' record on the corners of its edges alone, which keeps the file small."""
    rises = np.arange(10.0, stop_ns, PERIOD_NS)
    clock = [(rise, rise + PERIOD_NS / 2) for rise in rises]
    rows = {row: [] for row in range(16)}
    strobes = []
    for row in range(16):
        for first in (50.0, 490.0):
            launch = first + row * PERIOD_NS
            rows[row].append((launch + row_ns[row], launch + PERIOD_NS + row_ns[row]))
            strobes.append((launch + PERIOD_NS / 2 + strobe_ns[row], launch + PERIOD_NS + 2.0))
    pulses = clock + strobes + [span for spans in rows.values() for span in spans]
    corners = {0.0, stop_ns} | {at + side * EDGE_NS / 2 for span in pulses for at in span for side in (-1, 1)}
    t = np.array(sorted(corners))

    def wave(spans):
        return sum((pulse(t, start, stop, vdd) for start, stop in spans), np.zeros_like(t))

    columns = {"time": t * NS, "v(clk)": wave(clock), "v(xip.sae)": wave(strobes)}
    for row, spans in rows.items():
        columns[f"v(xip.wl{row})"] = wave(spans)
    return columns


def run_walk(tmp_path, post, name, vdd, columns, timing=None):
    record = {name: columns}
    if post == "gates_post":
        record["gates_timing.txt"] = timing or gates_timing(vdd)
    write_record(tmp_path, record)
    return run_post(post, tmp_path, vdd)


@pytest.mark.parametrize("post, name", WALK_POSTS)
def test_walk_clean(tmp_path, post, name):
    result = run_walk(tmp_path, post, name, 0.9, walk_columns(0.9, walk_levels()))
    expected = {"misreads": 0}
    if post == "gates_post":
        expected.update(done_failures=0, done_ns=pytest.approx(385.0, abs=1e-3), **GATES_DELAYS)
    assert figures(result) == expected
    rows, done, words = walk_lines(result.stdout)
    assert len(rows) == 32 and all(verdict == "pass" for _, _, verdict in rows.values())
    assert rows[(1, 0)] == ("1", "1", "pass") and rows[(1, 2)] == ("0", "0", "pass")
    assert rows[(2, 0)] == ("0", "0", "pass") and rows[(2, 2)] == ("1", "1", "pass")
    assert done == {1: "rose at 405.0 ns, pass", 2: "rose at 850.0 ns, pass"}
    assert words == [("1", "0xA5C3", "0xA5C3"), ("2", "0x5A3C", "0x5A3C")]


@pytest.mark.parametrize(
    "flips, words",
    [
        ([(0, 4)], ("0xA5D3", "0x5A3C")),
        ([(1, 15)], ("0xA5C3", "0xDA3C")),
        ([(0, 0), (1, 15)], ("0xA5C2", "0xDA3C")),
    ],
)
@pytest.mark.parametrize("post, name", WALK_POSTS)
def test_walk_counts_wrong_bits(tmp_path, post, name, flips, words):
    spans = walk_levels()
    for walk, row in flips:
        span = (WALK_DONE_NS[walk] + Q_DELAY_NS, (WALK_CLEAR_NS, WALK_STOP_NS + 1.0)[walk])
        spans[row] = sorted(set(spans[row]) ^ {span})
    result = run_walk(tmp_path, post, name, 1.2, walk_columns(1.2, spans))
    assert figures(result)["misreads"] == len(flips)
    assert [read for _, read, _ in walk_lines(result.stdout)[2]] == list(words)


@pytest.mark.parametrize("early", [[(0, 0)], [(1, 2)], [(0, 0), (1, 2)]])
def test_walk_counts_q_high_before_done(tmp_path, early):
    # q0 is set in the first word and q2 in the complement, so each only rises 5 ns early
    spans = walk_levels()
    for walk, row in early:
        spans[row] = [(WALK_DONE_NS[walk] - 5.0, stop) if start == WALK_DONE_NS[walk] + Q_DELAY_NS else (start, stop)
                      for start, stop in spans[row]]
    result = run_walk(tmp_path, "read_post", "read.txt", 0.9, walk_columns(0.9, spans))
    assert figures(result) == {"misreads": len(early)}
    assert walk_lines(result.stdout)[2] == [("1", "0xA5C3", "0xA5C3"), ("2", "0x5A3C", "0x5A3C")]


def test_walk_counts_a_word_kept_through_reset(tmp_path):
    # q holds the first word until the second done, and the reset clears only done
    spans = [[] for _ in range(16)]
    for row in range(16):
        if PATTERN >> row & 1:
            spans[row].append((WALK_DONE_NS[0] + Q_DELAY_NS, WALK_DONE_NS[1] + Q_DELAY_NS))
        else:
            spans[row].append((WALK_DONE_NS[1] + Q_DELAY_NS, WALK_STOP_NS + 1.0))
    result = run_walk(tmp_path, "read_post", "read.txt", 1.2, walk_columns(1.2, spans))
    assert figures(result) == {"misreads": bin(PATTERN).count("1")}


def test_walk_counts_q_high_early_in_the_walk(tmp_path):
    spans = walk_levels()
    spans[5] = sorted(spans[5] + [(200.0, 300.0)])
    result = run_walk(tmp_path, "read_post", "read.txt", 1.2, walk_columns(1.2, spans))
    assert figures(result) == {"misreads": 1}


@pytest.mark.parametrize("done_ns, latest", [((410.0, 845.0), 385.0), ((402.0, 849.0), 384.0)])
def test_walk_done_is_the_later_walk(tmp_path, done_ns, latest):
    columns = walk_columns(1.2, walk_levels(done_ns), done_ns)
    found = figures(run_walk(tmp_path, "gates_post", "gates.txt", 1.2, columns))
    assert found == {"misreads": 0, "done_failures": 0, "done_ns": pytest.approx(latest, abs=1e-3), **GATES_DELAYS}


def test_walk_names_each_failed_row(tmp_path):
    spans = walk_levels()
    spans[4] = [(405.5, 441.0)] + spans[4]                  # walk 1 reads 1 where the fuse is 0
    spans[0] = [(405.5, 420.0)]                             # walk 1 loses q0 before the reset
    spans[15] = [(300.0, 441.0)] + spans[15][1:]            # walk 1 sets q15 before done
    spans[2] = [(700.0, 720.0), (850.5, 881.0)]             # walk 2 pulses q2 early, then reads it
    result = run_walk(tmp_path, "gates_post", "gates.txt", 1.2, walk_columns(1.2, spans))
    assert figures(result)["misreads"] == 4
    rows, done, words = walk_lines(result.stdout)
    assert rows[(1, 4)] == ("0", "1", "fail: read 1 after done, 1 at the end")
    assert rows[(1, 0)] == ("1", "1", "fail: 0 at the end")
    assert rows[(1, 15)] == ("1", "1", "fail: high before done")
    assert rows[(2, 2)] == ("1", "1", "fail: high before done")
    assert sum(verdict != "pass" for _, _, verdict in rows.values()) == 4
    assert words == [("1", "0xA5D3", "0xA5C3"), ("2", "0x5A3C", "0x5A3C")]


def test_walk_counts_a_row_once(tmp_path):
    spans = walk_levels()
    spans[1] = [(200.0, 210.0)] + spans[1][1:]              # walk 1 early, then never read
    result = run_walk(tmp_path, "gates_post", "gates.txt", 1.2, walk_columns(1.2, spans))
    assert figures(result)["misreads"] == 1
    assert walk_lines(result.stdout)[0][(1, 1)] == ("1", "0", "fail: high before done, read 0 after done, 0 at the end")


@pytest.mark.parametrize("post, name", WALK_POSTS)
def test_walk_without_the_second_done(tmp_path, post, name):
    columns = walk_columns(0.9, walk_levels())
    columns["v(done)"][columns["time"] > 445 * NS] = 0.0
    result = run_walk(tmp_path, post, name, 0.9, columns)
    expected = {"misreads": 16} if post == "read_post" else {"misreads": 16, "done_failures": 1, **GATES_DELAYS}
    assert figures(result) == expected
    rows, done, words = walk_lines(result.stdout)
    assert done == {1: "rose at 405.0 ns, pass", 2: "fail: not high at the end, does not rise exactly once"}
    assert all(rows[(2, row)][1:] == ("x", "fail: not sampled, as done failed") for row in range(16))
    assert words[1] == ("2", "undecided", "0x5A3C")


def test_walk_done_kept_through_reset(tmp_path):
    columns = walk_columns(1.2, walk_levels())
    columns["v(done)"] = edge(columns["time"] / NS, WALK_DONE_NS[0], 0.0, 1.2)
    result = run_walk(tmp_path, "gates_post", "gates.txt", 1.2, columns)
    assert figures(result) == {"misreads": 16, "done_failures": 1, **GATES_DELAYS}
    assert walk_lines(result.stdout)[1][2] == "fail: not low at the start, does not rise exactly once"


def test_walk_done_glitch(tmp_path):
    columns = walk_columns(1.2, walk_levels())
    columns["v(done)"] -= pulse(columns["time"] / NS, 420.0, 425.0, 1.2)
    result = run_walk(tmp_path, "gates_post", "gates.txt", 1.2, columns)
    assert figures(result) == {"misreads": 16, "done_failures": 1, **GATES_DELAYS}
    assert walk_lines(result.stdout)[1][1] == "fail: does not rise exactly once"


@pytest.mark.parametrize("post, name", WALK_POSTS)
def test_walk_undecided_q(tmp_path, post, name):
    columns = walk_columns(0.9, walk_levels())
    columns["v(q9)"][(columns["time"] > 408 * NS) & (columns["time"] < 412 * NS)] = 0.45
    result = run_walk(tmp_path, post, name, 0.9, columns)
    assert figures(result)["misreads"] == 1
    rows, _, words = walk_lines(result.stdout)
    assert rows[(1, 9)] == ("0", "x", "fail: undecided after done")
    assert words[0] == ("1", "undecided", "0xA5C3")


@pytest.mark.parametrize("post, name", WALK_POSTS)
def test_walk_needs_the_whole_run(tmp_path, post, name):
    result = run_walk(tmp_path, post, name, 1.2, walk_columns(1.2, walk_levels(), stop_ns=870.0))
    assert_fails(result, "before the second walk does")


@pytest.mark.parametrize("column", ["v(done)", "v(q0)", "v(q15)"])
@pytest.mark.parametrize("post, name", WALK_POSTS)
def test_walk_needs_every_column(tmp_path, post, name, column):
    columns = walk_columns(1.2, walk_levels())
    del columns[column]
    assert_fails(run_walk(tmp_path, post, name, 1.2, columns), column)


@pytest.mark.parametrize("how, message", GARBLES)
@pytest.mark.parametrize("post, name", WALK_POSTS)
def test_walk_rejects_garbled_file(tmp_path, post, name, how, message):
    write_record(tmp_path, {name: walk_columns(1.2, walk_levels())})
    garble(tmp_path / name, how)
    assert_fails(run_post(post, tmp_path, 1.2), message)


@pytest.mark.parametrize("post, name", WALK_POSTS)
def test_walk_needs_its_file(tmp_path, post, name):
    assert_fails(run_post(post, tmp_path, 1.2), "no such file")


@pytest.mark.parametrize("post, name", WALK_POSTS)
def test_walk_needs_vdd(tmp_path, post, name):
    write_record(tmp_path, {name: walk_columns(1.2, walk_levels())})
    assert_fails(run_post(post, tmp_path, None), "SIGNOFF_VDD")


# the slowest row, the fastest strobe, and row 15's strobe 0.15 ns late against its row
GATES_DELAYS = {"row_delay_ns": pytest.approx(2.15, abs=1e-3), "strobe_delay_ns": pytest.approx(2.28, abs=1e-3),
                "strobe_skew_ns": pytest.approx(0.13, abs=1e-3)}


@pytest.mark.parametrize("row_ns, strobe_ns, skew_ns", [
    ([2.0] * 16, [2.0] * 15 + [1.5], -0.5),
    ([2.0] * 15 + [2.7], [2.3] * 16, -0.4),
    ([1.6] * 16, [2.2] * 16, 0.6),
])
def test_gates_delays_take_the_earliest_strobe(tmp_path, row_ns, strobe_ns, skew_ns):
    columns = walk_columns(0.9, walk_levels())
    found = figures(run_walk(tmp_path, "gates_post", "gates.txt", 0.9, columns, gates_timing(0.9, row_ns, strobe_ns)))
    assert found["row_delay_ns"] == pytest.approx(max(row_ns), abs=1e-3)
    assert found["strobe_delay_ns"] == pytest.approx(min(strobe_ns), abs=1e-3)
    assert found["strobe_skew_ns"] == pytest.approx(skew_ns, abs=1e-3)


@pytest.mark.parametrize("column", ["v(clk)", "v(xip.sae)", "v(xip.wl15)"])
def test_gates_delays_need_every_pin(tmp_path, column):
    timing = gates_timing(0.9)
    del timing[column]
    assert_fails(run_walk(tmp_path, "gates_post", "gates.txt", 0.9, walk_columns(0.9, walk_levels()), timing), column)


def test_gates_delays_need_their_file(tmp_path):
    write_record(tmp_path, {"gates.txt": walk_columns(0.9, walk_levels())})
    assert_fails(run_post("gates_post", tmp_path, 0.9), "gates_timing.txt")


def test_gates_delays_need_a_strobe_for_each_row(tmp_path):
    timing = gates_timing(0.9)
    timing["v(xip.sae)"][timing["time"] > 800 * NS] = 0.0
    result = run_walk(tmp_path, "gates_post", "gates.txt", 0.9, walk_columns(0.9, walk_levels()), timing)
    assert_fails(result, "no strobe after row 15")


# SUPPLY BENCH
# wl0 rises at 90 ns and wl4 at 170 ns. The samples are ten times denser in rows 0 and 2,
# so a plain mean of the samples would miss the time average. The post cuts its window at
# samples, so 10 ps steps around both edges keep that error below 3 nA.

SUPPLY_STARTS_NS = (90.0, 110.0, 130.0, 150.0, 170.0)
SUPPLY_SPIKE_CHARGE = 0.5 * 0.2e-9 * 2e-3   # one triangle at each sae edge


def supply_record(vdd, row_ua, before_ua=900.0, after_ua=700.0):
    corners = [87.95, 88.05, 171.95, 172.05]
    for start in SUPPLY_STARTS_NS:
        corners += [start - 0.05, start + 0.05, start + 10.0 - 0.1, start + 10.0, start + 10.0 + 0.1]
    ticks = np.unique(np.concatenate([
        np.arange(0, 19001, 50), np.arange(9000, 11000, 5), np.arange(13000, 15000, 5),
        np.arange(8990, 9010), np.arange(16990, 17010), np.round(np.array(corners) * 100).astype(int)]))
    t = ticks * 0.01

    points = [(87.95, before_ua), (88.05, row_ua[0])]
    for row in range(1, 4):
        points += [(SUPPLY_STARTS_NS[row] - 0.05, row_ua[row - 1]), (SUPPLY_STARTS_NS[row] + 0.05, row_ua[row])]
    points += [(171.95, row_ua[3]), (172.05, after_ua)]
    current = pwl(t, points) * 1e-6
    for start in SUPPLY_STARTS_NS:
        current += pwl(t, [(start + 9.9, 0.0), (start + 10.0, 2e-3), (start + 10.1, 0.0)])

    columns = {
        "time": t * NS,
        "i(vdd)": -current,
        "v(xip.wl0)": pulse(t, 90.0, 110.0, vdd),
        "v(xip.wl4)": pulse(t, 170.0, 190.0, vdd),
    }
    return {"supply.txt": columns}


@pytest.mark.parametrize("row_ua", [(120.0, 95.0, 140.0, 105.0), (95.0, 140.0, 105.0, 120.0)])
@pytest.mark.parametrize("vdd", [0.9, 1.32])
def test_supply_average(tmp_path, row_ua, vdd):
    write_record(tmp_path, supply_record(vdd, row_ua))
    spikes_ua = 4 * SUPPLY_SPIKE_CHARGE / 80e-9 * 1e6
    found = figures(run_post("supply_post", tmp_path, vdd))
    assert list(found) == ["idd_ua"]
    assert found["idd_ua"] == pytest.approx(sum(row_ua) / 4 + spikes_ua, rel=1e-4)


def test_supply_spike_charge():
    assert 4 * SUPPLY_SPIKE_CHARGE / 80e-9 * 1e6 == pytest.approx(10.0)


def test_supply_needs_the_wl4_edge(tmp_path):
    record = supply_record(1.2, (120.0, 95.0, 140.0, 105.0))
    record["supply.txt"]["v(xip.wl4)"][:] = 0.0
    write_record(tmp_path, record)
    assert_fails(run_post("supply_post", tmp_path, 1.2), "no rise crossing")


@pytest.mark.parametrize("column", ["i(vdd)", "v(xip.wl0)", "v(xip.wl4)"])
def test_supply_needs_every_column(tmp_path, column):
    record = supply_record(1.2, (120.0, 95.0, 140.0, 105.0))
    del record["supply.txt"][column]
    write_record(tmp_path, record)
    assert_fails(run_post("supply_post", tmp_path, 1.2), column)


@pytest.mark.parametrize("how, message", GARBLES)
def test_supply_rejects_garbled_file(tmp_path, how, message):
    write_record(tmp_path, supply_record(1.2, (120.0, 95.0, 140.0, 105.0)))
    garble(tmp_path / "supply.txt", how)
    assert_fails(run_post("supply_post", tmp_path, 1.2), message)


def test_supply_needs_its_file(tmp_path):
    assert_fails(run_post("supply_post", tmp_path, 1.2), "no such file")


# FOLDER FROM THE ARGUMENT

@pytest.mark.parametrize(
    "module, record, figure, value",
    [
        ("access_post", lambda: good_access(), "t_access_ns", LAUNCH_NS + 12.0),
        ("mc_post", lambda: good_mc(), "trip_ohm", 573.3),
        ("read_post", lambda: {"read.txt": walk_columns(1.2, walk_levels())}, "misreads", 0),
        ("gates_post", lambda: {"gates.txt": walk_columns(1.2, walk_levels()), "gates_timing.txt": gates_timing(1.2)},
         "done_ns", 385.0),
        ("supply_post", lambda: supply_record(1.2, (120.0, 95.0, 140.0, 105.0)), "idd_ua", 125.0),
    ],
)
def test_folder_from_the_argument(tmp_path, module, record, figure, value):
    write_record(tmp_path, record())
    found = figures(run_post(module, tmp_path, 1.2, via="argument"))
    assert found[figure] == pytest.approx(value, abs=0.01)


# CORE BENCH
# ren at 20 ns, wl0 at 40 ns, one 20 ns read a row: 1 kohm, 300 ohm, 1 kohm, open, 300 ohm.

CORE_FIRST_NS = 40.0
CORE_BITS = (1, 0, 1, 1, 0)


def core_record(vdd, bits, delays_ns):
    t = timebase(141.0)
    columns = {"time": t * NS}
    for row in range(5):
        start = CORE_FIRST_NS + row * PERIOD_NS
        columns[f"v(wl{row})"] = pulse(t, start, start + PERIOD_NS, vdd)
    columns["v(dout)"] = steps(t, bits, CORE_FIRST_NS, delays_ns, vdd)
    return {"core.txt": columns}


@pytest.mark.parametrize(
    "bits, misreads",
    [(CORE_BITS, 0), ((0, 0, 1, 1, 0), 1), ((1, 1, 0, 0, 1), 4), ((1, 0, 1, 1, 1), 1)],
)
def test_core_counts_misreads(tmp_path, bits, misreads):
    write_record(tmp_path, core_record(0.9, bits, [14.0] * 5))
    found = figures(run_post("core_post", tmp_path, 0.9))
    assert list(found) == ["misreads", "t_access_ns"]
    assert found["misreads"] == misreads


@pytest.mark.parametrize("slow_row", [0, 1, 2, 4])
def test_core_access_is_the_slowest_change(tmp_path, slow_row):
    delays = [12.0, 13.5, 12.5, 12.0, 11.0]
    delays[slow_row] = 16.25
    write_record(tmp_path, core_record(1.2, CORE_BITS, delays))
    assert figures(run_post("core_post", tmp_path, 1.2))["t_access_ns"] == pytest.approx(16.25, abs=1e-3)


def test_core_access_skips_a_read_that_keeps_dout(tmp_path):
    delays = [12.0, 13.5, 12.5, 19.0, 11.0]
    write_record(tmp_path, core_record(1.2, CORE_BITS, delays))
    assert figures(run_post("core_post", tmp_path, 1.2))["t_access_ns"] == pytest.approx(13.5, abs=1e-3)


def test_core_needs_its_file(tmp_path):
    assert_fails(run_post("core_post", tmp_path, 0.9), "no such file")


@pytest.mark.parametrize("column", ["v(wl0)", "v(wl4)", "v(dout)"])
def test_core_needs_every_column(tmp_path, column):
    record = core_record(0.9, CORE_BITS, [14.0] * 5)
    del record["core.txt"][column]
    write_record(tmp_path, record)
    assert_fails(run_post("core_post", tmp_path, 0.9), column)


@pytest.mark.parametrize("how, message", GARBLES)
def test_core_rejects_garbled_file(tmp_path, how, message):
    write_record(tmp_path, core_record(0.9, CORE_BITS, [14.0] * 5))
    garble(tmp_path / "core.txt", how)
    assert_fails(run_post("core_post", tmp_path, 0.9), message)


def test_core_rejects_undecided_dout(tmp_path):
    record = core_record(0.9, CORE_BITS, [14.0] * 5)
    columns = record["core.txt"]
    columns["v(dout)"][(columns["time"] > 58 * NS) & (columns["time"] < 61 * NS)] = 0.45
    write_record(tmp_path, record)
    assert_fails(run_post("core_post", tmp_path, 0.9), "undecided")


def test_core_needs_vdd(tmp_path):
    write_record(tmp_path, core_record(0.9, CORE_BITS, [14.0] * 5))
    assert_fails(run_post("core_post", tmp_path, None), "SIGNOFF_VDD")


# BIT COLUMN BENCH
# Row 15 reads in slots 0, 2, 4 and 6 and row 0 in slots 1, 3 and 5, from 25 ns.

COLUMN_FIRST_NS = 25.0
COLUMN_ROWS = (15, 0, 15, 0, 15, 0, 15)
COLUMN_BITS = (0, 1, 0, 0, 1, 0, 1)


def column_record(vdd, bits, delays_ns, rows=COLUMN_ROWS):
    t = timebase(166.0)
    columns = {"time": t * NS}
    for row in (0, 15):
        starts = [COLUMN_FIRST_NS + slot * PERIOD_NS for slot, read in enumerate(rows) if read == row]
        columns[f"v(wl{row})"] = sum((pulse(t, start, start + PERIOD_NS, vdd) for start in starts), np.zeros_like(t))
    columns["v(dout)"] = steps(t, bits, COLUMN_FIRST_NS, delays_ns, vdd)
    return {"bit_column.txt": columns}


@pytest.mark.parametrize(
    "bits, misreads",
    [(COLUMN_BITS, 0), ((0, 1, 0, 1, 1, 0, 1), 1), ((1, 0, 1, 1, 0, 1, 0), 7), ((0, 1, 0, 0, 1, 0, 0), 1)],
)
def test_column_counts_misreads(tmp_path, bits, misreads):
    write_record(tmp_path, column_record(0.9, bits, [12.0] * 7))
    found = figures(run_post("bit_column_post", tmp_path, 0.9))
    assert list(found) == ["misreads", "t_access_ns"]
    assert found["misreads"] == misreads


@pytest.mark.parametrize("slow_slot, slow_ns", [(1, 15.5), (2, 15.5), (4, 14.25), (6, 16.0)])
def test_column_access_is_the_slowest_change_on_either_row(tmp_path, slow_slot, slow_ns):
    # slot 1 is row 0 rising after row 15, slot 2 row 15 falling after row 0, in both orders
    delays = [11.0, 12.0, 12.5, 13.0, 11.5, 12.0, 10.5]
    delays[slow_slot] = slow_ns
    write_record(tmp_path, column_record(1.2, COLUMN_BITS, delays))
    assert figures(run_post("bit_column_post", tmp_path, 1.2))["t_access_ns"] == pytest.approx(slow_ns, abs=1e-3)


def test_column_needs_its_rows_in_the_bench_order(tmp_path):
    write_record(tmp_path, column_record(0.9, COLUMN_BITS, [12.0] * 7, rows=(0, 15, 0, 15, 0, 15, 0)))
    assert_fails(run_post("bit_column_post", tmp_path, 0.9), "not the bench's")


def test_column_needs_every_read(tmp_path):
    write_record(tmp_path, column_record(0.9, COLUMN_BITS[:6], [12.0] * 6, rows=COLUMN_ROWS[:6]))
    assert_fails(run_post("bit_column_post", tmp_path, 0.9), "not the bench's")


def test_column_needs_its_file(tmp_path):
    assert_fails(run_post("bit_column_post", tmp_path, 0.9), "no such file")


@pytest.mark.parametrize("column", ["v(wl0)", "v(wl15)", "v(dout)"])
def test_column_needs_every_column(tmp_path, column):
    record = column_record(0.9, COLUMN_BITS, [12.0] * 7)
    del record["bit_column.txt"][column]
    write_record(tmp_path, record)
    assert_fails(run_post("bit_column_post", tmp_path, 0.9), column)


@pytest.mark.parametrize("how, message", GARBLES)
def test_column_rejects_garbled_file(tmp_path, how, message):
    write_record(tmp_path, column_record(0.9, COLUMN_BITS, [12.0] * 7))
    garble(tmp_path / "bit_column.txt", how)
    assert_fails(run_post("bit_column_post", tmp_path, 0.9), message)


def test_column_rejects_undecided_dout(tmp_path):
    record = column_record(0.9, COLUMN_BITS, [12.0] * 7)
    columns = record["bit_column.txt"]
    columns["v(dout)"][(columns["time"] > 63 * NS) & (columns["time"] < 66 * NS)] = 0.45
    write_record(tmp_path, record)
    assert_fails(run_post("bit_column_post", tmp_path, 0.9), "undecided")


def test_column_needs_vdd(tmp_path):
    write_record(tmp_path, column_record(0.9, COLUMN_BITS, [12.0] * 7))
    assert_fails(run_post("bit_column_post", tmp_path, None), "SIGNOFF_VDD")

# SWITCH BENCH
# Rows 0 to 4 read from 40 ns as in the core bench, then ren falls at 160 ns and the pulse runs
# from 240 to 340 ns, with bf at 2.5 V on the 300 ohm fuse and at vprog once it opens at 290 ns.
# bl rests at 3 mV, and each case adds its own bumps.

SWITCH_BITS = (1, 0, 1, 1)
SWITCH_PULSE_NS = (240.0, 340.0)


def switch_record(vdd, vprog, bits=SWITCH_BITS, bumps=(), bf_top=None):
    t = timebase(400.0)
    columns = {"time": t * NS}
    for row in range(4):
        start = CORE_FIRST_NS + row * PERIOD_NS
        columns[f"v(wl{row})"] = pulse(t, start, start + PERIOD_NS, vdd)
    columns["v(wl1)"] += pulse(t, 200.0, 340.0, vdd)
    columns["v(dout)"] = steps(t, bits, CORE_FIRST_NS, [14.0] * 4, vdd)
    columns["v(ren)"] = pulse(t, 20.0, 160.0, vdd)
    columns["v(pulse)"] = pulse(t, *SWITCH_PULSE_NS, vdd)
    top = vprog if bf_top is None else bf_top
    columns["v(bl)"] = 0.003 + pulse(t, 20.0, 160.0, 0.04)
    for start, stop, height in bumps:
        columns["v(bl)"] += pulse(t, start, stop, height)
    columns["v(bf)"] = pwl(t, [(240.0, 0.0), (245.0, 2.5), (290.0, 2.5), (292.0, top), (340.0, top), (390.0, 0.0)])
    columns["v(g1)"] = pulse(t, 200.0, 360.0, vprog)
    return {"switch.txt": columns}


def run_switch(folder, vdd=0.9, vprog=3.0):
    extra = {} if vprog is None else {"SIGNOFF_VPROG": str(vprog)}
    return run_post("switch_post", folder, vdd, extra=extra)


def test_switch_known_answer(tmp_path):
    write_record(tmp_path, switch_record(0.9, 3.0, bumps=[(260.0, 270.0, 0.05)]))
    found = figures(run_switch(tmp_path))
    assert list(found) == ["errors", "misreads", "bl_windows", "bl_peak_mv", "bf_peak_v", "t_access_ns"]
    assert found["errors"] == 0
    assert found["bl_peak_mv"] == pytest.approx(53.0, abs=1e-3)
    assert found["bf_peak_v"] == pytest.approx(3.0, abs=1e-6)
    assert found["t_access_ns"] == pytest.approx(14.0, abs=1e-3)


@pytest.mark.parametrize("bits, misreads", [((0, 0, 1, 1), 1), ((1, 1, 0, 0), 3), ((1, 0, 1, 0), 1)])
def test_switch_counts_misreads(tmp_path, bits, misreads):
    write_record(tmp_path, switch_record(1.2, 3.3, bits=bits))
    found = figures(run_switch(tmp_path, 1.2, 3.3))
    assert found["misreads"] == misreads
    assert found["errors"] == misreads


# Windows of 10 ns from the pulse's rise at 240 ns: a bump inside one counts once, one across
# a boundary twice, one under 0.1 V or outside the pulse never.
@pytest.mark.parametrize(
    "bumps, windows",
    [
        ([(252.0, 257.0, 0.2)], 1),
        ([(255.0, 265.0, 0.2)], 2),
        ([(252.0, 257.0, 0.09)], 0),
        ([(252.0, 257.0, 0.2), (301.0, 325.0, 0.3)], 4),
        ([(100.0, 110.0, 0.3), (350.0, 360.0, 0.3)], 0),
        ([(235.0, 238.0, 0.3)], 0),
    ],
)
def test_switch_counts_windows_over_bl_limit(tmp_path, bumps, windows):
    write_record(tmp_path, switch_record(0.9, 3.0, bumps=bumps))
    found = figures(run_switch(tmp_path))
    assert found["bl_windows"] == windows
    assert found["errors"] == windows


@pytest.mark.parametrize("first, second", [(0.07, 0.12), (0.12, 0.07)])
def test_switch_bl_peak_is_the_highest_bump(tmp_path, first, second):
    write_record(tmp_path, switch_record(0.9, 3.0, bumps=[(250.0, 255.0, first), (310.0, 315.0, second)]))
    found = figures(run_switch(tmp_path))
    assert found["bl_peak_mv"] == pytest.approx(123.0, abs=1e-3)
    assert found["bl_windows"] == 1


def test_switch_errors_add_misreads_and_windows(tmp_path):
    write_record(tmp_path, switch_record(0.9, 3.0, bits=(0, 0, 1, 1), bumps=[(252.0, 257.0, 0.2)]))
    assert figures(run_switch(tmp_path))["errors"] == 2


def test_switch_needs_the_header_to_drive_bf(tmp_path):
    write_record(tmp_path, switch_record(0.9, 3.6, bf_top=3.0))
    assert_fails(run_switch(tmp_path, 0.9, 3.6), "bf reached only")


def test_switch_needs_ren_low_in_the_pulse(tmp_path):
    record = switch_record(0.9, 3.0)
    columns = record["switch.txt"]
    columns["v(ren)"] += pulse(columns["time"] / NS, 300.0, 310.0, 0.9)
    write_record(tmp_path, record)
    assert_fails(run_switch(tmp_path), "ren is not low")


def test_switch_needs_a_pulse(tmp_path):
    record = switch_record(0.9, 3.0)
    record["switch.txt"]["v(pulse)"][:] = 0.0
    write_record(tmp_path, record)
    assert_fails(run_switch(tmp_path), "no rise crossing")


def test_switch_needs_its_file(tmp_path):
    assert_fails(run_switch(tmp_path), "no such file")


@pytest.mark.parametrize("column", ["v(wl0)", "v(dout)", "v(ren)", "v(pulse)", "v(bl)", "v(bf)"])
def test_switch_needs_every_column(tmp_path, column):
    record = switch_record(0.9, 3.0)
    del record["switch.txt"][column]
    write_record(tmp_path, record)
    assert_fails(run_switch(tmp_path), column)


@pytest.mark.parametrize("how, message", GARBLES)
def test_switch_rejects_garbled_file(tmp_path, how, message):
    write_record(tmp_path, switch_record(0.9, 3.0))
    garble(tmp_path / "switch.txt", how)
    assert_fails(run_switch(tmp_path), message)


def test_switch_needs_vprog(tmp_path):
    write_record(tmp_path, switch_record(0.9, 3.0))
    assert_fails(run_switch(tmp_path, 0.9, None), "SIGNOFF_VPROG")


# SELECT BENCH
# Column 0's gate rises at 31 ns, column 1 takes over on the edge at 50 ns and hands back on the
# edge at 70 ns; each case sets when each gate passes 0.3 V around the two handovers. Gates swing
# to their top with 1 ns edges, placed so that they pass 0.3 V at the times given.

def gate(t, rises, falls, top):
    wave = np.zeros_like(t)
    for rise in rises:
        start = rise - 0.3 / top
        wave += pwl(t, [(start, 0.0), (start + 1.0, top)])
    for fall in falls:
        start = fall - (top - 0.3) / top
        wave -= pwl(t, [(start, 0.0), (start + 1.0, top)])
    return wave


def select_record(vdd, forward_ns, back_ns, top=None):
    t = timebase(80.0)
    high = vdd if top is None else top
    first = gate(t, [31.0, 70.5 + back_ns], [50.5], high)
    second = gate(t, [50.5 + forward_ns], [70.5], high)
    return {"select.txt": {"time": t * NS, "v(col0)": pulse(t, 30.0, 50.0, vdd), "v(col1)": pulse(t, 50.0, 70.0, vdd),
                           "v(xsel0.cs)": first, "v(xsel1.cs)": second}}


@pytest.mark.parametrize("forward, back", [(0.4, 0.9), (0.9, 0.4), (0.6, 0.6)])
def test_select_gap_is_the_shorter_handover(tmp_path, forward, back):
    write_record(tmp_path, select_record(1.2, forward, back))
    found = figures(run_post("select_post", tmp_path, 1.2))
    assert list(found) == ["gap_ns", "gap_forward_ns", "gap_back_ns"]
    assert found["gap_forward_ns"] == pytest.approx(forward, abs=1e-3)
    assert found["gap_back_ns"] == pytest.approx(back, abs=1e-3)
    assert found["gap_ns"] == pytest.approx(min(forward, back), abs=1e-3)


def test_select_gap_is_negative_where_the_selects_overlap(tmp_path):
    write_record(tmp_path, select_record(0.9, -0.5, 0.7))
    assert figures(run_post("select_post", tmp_path, 0.9))["gap_ns"] == pytest.approx(-0.5, abs=1e-3)


def test_select_needs_each_gate_on(tmp_path):
    write_record(tmp_path, select_record(1.2, 0.4, 0.4, top=0.9))
    assert_fails(run_post("select_post", tmp_path, 1.2), "stays under")


def test_select_needs_the_handover_back(tmp_path):
    record = select_record(0.9, 0.4, 0.4)
    columns = record["select.txt"]
    columns["v(xsel0.cs)"] = gate(columns["time"] / NS, [31.0], [50.5], 0.9)
    write_record(tmp_path, record)
    assert_fails(run_post("select_post", tmp_path, 0.9), "no rise crossing")


def test_select_needs_its_file(tmp_path):
    assert_fails(run_post("select_post", tmp_path, 0.9), "no such file")


@pytest.mark.parametrize("column", ["v(xsel0.cs)", "v(xsel1.cs)"])
def test_select_needs_every_column(tmp_path, column):
    record = select_record(0.9, 0.4, 0.4)
    del record["select.txt"][column]
    write_record(tmp_path, record)
    assert_fails(run_post("select_post", tmp_path, 0.9), column)


@pytest.mark.parametrize("how, message", GARBLES)
def test_select_rejects_garbled_file(tmp_path, how, message):
    write_record(tmp_path, select_record(0.9, 0.4, 0.4))
    garble(tmp_path / "select.txt", how)
    assert_fails(run_post("select_post", tmp_path, 0.9), message)


def test_select_needs_vdd(tmp_path):
    write_record(tmp_path, select_record(0.9, 0.4, 0.4))
    assert_fails(run_post("select_post", tmp_path, None), "SIGNOFF_VDD")
