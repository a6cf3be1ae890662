import json
import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import pytest

from otter_fuse import threshold
from otter_fuse.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
COLUMNS = "step after_low_ohm after_low_v after_high_ohm after_high_v short_v open_v"
COUNTS = ["misreads", "search_misreads", "undecided_probes", "passes"]
EXTRACTED = "Not a sign-off. Schematic of fuse_column, sg13g2_buf_2, sg13g2_buf_1; runs in build/x/spec\n"


# RECORDS
# The passes follow the deck's search: 300 ohm and 1 kohm on both rows, then a bisection to
# 1 ohm or 0.1%, with the bracket widened by 10 up and 3 down while a limit misreads.

def search(trip_ohm):
    """Probes of one test row and the bit each gives, for a row that trips at trip_ohm."""
    reads = [(probe, int(probe >= trip_ohm)) for probe in (300.0, 1000.0)]
    while True:
        zeros = [probe for probe, value in reads if value == 0]
        ones = [probe for probe, value in reads if value == 1]
        if not zeros:
            if min(ones) < 2:
                break
            probe = min(ones) / 3
        elif not ones:
            if max(zeros) > 0.99e6:
                break
            probe = max(zeros) * 10
        else:
            low, high = max(zeros), min(ones)
            if high - low <= max(1.0, high / 1000):
                break
            probe = (low + high) / 2
        reads.append((probe, int(probe >= trip_ohm)))
    return reads


def held(reads):
    """The read that a finished side repeats: its smallest 1, else its largest 0."""
    ones = [probe for probe, value in reads if value == 1]
    return (min(ones), 1) if ones else (max(probe for probe, _ in reads), 0)


def record(vdd, trip_low, trip_high, short_bit=0, open_bit=1):
    after_low = search(trip_low)
    after_high = search(trip_high)
    after_high[:2] = after_high[1::-1]
    passes = max(len(after_low), len(after_high))
    after_low += [held(after_low)] * (passes - len(after_low))
    after_high += [held(after_high)] * (passes - len(after_high))
    lines = [COLUMNS]
    for step, ((ohm_a, bit_a), (ohm_b, bit_b)) in enumerate(zip(after_low, after_high)):
        lines.append(f"{step} {ohm_a:.6g} {bit_a * vdd:g} {ohm_b:.6g} {bit_b * vdd:g} "
                     f"{short_bit * vdd:g} {open_bit * vdd:g}")
    return lines


def write(folder, lines):
    (folder / "threshold_reads.txt").write_text("\n".join(lines) + "\n")


def edit(lines, step, column, value):
    fields = lines[step + 1].split()
    fields[COLUMNS.split().index(column)] = str(value)
    lines[step + 1] = " ".join(fields)
    return lines


def run_post(folder, vdd):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_VDD=str(vdd), SIGNOFF_DIR=str(folder), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "benches.threshold_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", line)
        assert match, f"unparsed line {line!r}"
        found[match[1]] = float(match[2])
    return found


def assert_fails(result, message, printed=()):
    assert result.returncode != 0, result.stdout
    assert message in result.stderr, result.stderr
    assert sorted(figures(result)) == sorted(printed)


# POST: TRIPS

@pytest.mark.parametrize("trip_low, trip_high", [(551.3, 543.9), (543.9, 551.3), (618.9, 598.4)])
def test_trips_both_sides(tmp_path, trip_low, trip_high):
    write(tmp_path, record(1.2, trip_low, trip_high))
    result = run_post(tmp_path, 1.2)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["trip_after_low_ohm"] == pytest.approx(trip_low, abs=0.5)
    assert found["trip_after_high_ohm"] == pytest.approx(trip_high, abs=0.5)
    assert found["trip_ohm"] == pytest.approx((trip_low + trip_high) / 2, abs=0.5)
    assert found["history_ohm"] == pytest.approx(trip_high - trip_low, abs=1.0)
    assert found["misreads"] == found["search_misreads"] == found["undecided_probes"] == 0
    assert found["passes"] == 12


def test_trip_beyond_the_programmed_limit(tmp_path):
    write(tmp_path, record(0.9, 2500.0, 600.0))
    result = run_post(tmp_path, 0.9)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["trip_after_low_ohm"] == pytest.approx(2500.0, abs=3.0)
    assert found["misreads"] == 1   # 1 kohm after 300 ohm read 0
    wrong = {probe for probe, value in search(2500.0)[2:] if probe >= 1000 and value == 0}
    assert len(wrong) > 3
    assert found["search_misreads"] == len(wrong)


def test_trip_below_the_unprogrammed_limit(tmp_path):
    write(tmp_path, record(0.9, 600.0, 40.0))
    found = figures(run_post(tmp_path, 0.9))
    assert found["trip_after_high_ohm"] == pytest.approx(40.0, abs=0.5)
    assert found["misreads"] == 1   # 300 ohm after the open fuse read 1
    wrong = {probe for probe, value in search(40.0)[2:] if probe <= 300 and value == 1}
    assert len(wrong) > 3
    assert found["search_misreads"] == len(wrong)


def test_no_trip_prints_the_counts_and_fails(tmp_path):
    write(tmp_path, record(0.9, 5e6, 610.0))
    result = run_post(tmp_path, 0.9)
    assert_fails(result, "after_low: every read from 300 to 1e+06 ohm gave 0, so no trip",
                 COUNTS + ["trip_after_high_ohm"])
    found = figures(result)
    assert found["misreads"] == 1
    assert found["search_misreads"] == 3   # 10 kohm, 100 kohm and 1 Mohm, each counted once
    assert found["trip_after_high_ohm"] == pytest.approx(610.0, abs=0.5)


# POST: READS

@pytest.mark.parametrize("column, value, misreads", [("short_v", 0.9, 1), ("open_v", 0.0, 1)])
def test_prior_reads_are_counted(tmp_path, column, value, misreads):
    lines = record(0.9, 600.0, 590.0)
    write(tmp_path, edit(lines, 0, column, value))
    found = figures(run_post(tmp_path, 0.9))
    assert found["misreads"] == misreads
    assert found["search_misreads"] == 0


def test_search_reads_are_counted(tmp_path):
    lines = record(0.9, 600.0, 590.0)
    write(tmp_path, edit(lines, 5, "open_v", 0.0))
    found = figures(run_post(tmp_path, 0.9))
    assert (found["misreads"], found["search_misreads"]) == (0, 1)


@pytest.mark.parametrize("step, column", [(0, "short_v"), (4, "open_v"), (1, "after_low_v"), (0, "after_high_v")])
def test_undecided_limit_read_fails(tmp_path, step, column):
    write(tmp_path, edit(record(0.9, 600.0, 590.0), step, column, 0.45))
    assert_fails(run_post(tmp_path, 0.9), "undecided")


def test_undecided_probe_at_the_trip_is_counted(tmp_path):
    lines = record(0.9, 600.0, 590.0)
    last = len(lines) - 2
    write(tmp_path, edit(lines, last, "after_low_v", 0.5))
    found = figures(run_post(tmp_path, 0.9))
    assert found["undecided_probes"] == 1
    assert found["trip_after_low_ohm"] == pytest.approx(600.0, abs=0.5)


def test_undecided_probe_away_from_the_trip_fails(tmp_path):
    lines = record(0.9, 600.0, 590.0)
    lines = edit(lines, 3, "after_low_ohm", 590.0)
    write(tmp_path, edit(lines, 3, "after_low_v", 0.36))
    assert_fails(run_post(tmp_path, 0.9), "590 ohm left dout undecided")


def test_reads_that_are_not_monotonic_fail(tmp_path):
    lines = record(0.9, 600.0, 590.0)
    write(tmp_path, edit(lines, 2, "after_low_v", 0.0))   # 650 ohm now reads 0, above later ones at 1
    assert_fails(run_post(tmp_path, 0.9), "not monotonic", COUNTS + ["trip_after_high_ohm"])


def test_open_bracket_fails(tmp_path):
    write(tmp_path, record(0.9, 600.0, 590.0)[:8])
    assert_fails(run_post(tmp_path, 0.9), "still open", COUNTS)


# POST: FILES

def test_post_needs_its_file(tmp_path):
    assert_fails(run_post(tmp_path, 0.9), "no such file")


@pytest.mark.parametrize("how, message", [("non-numeric", "non-numeric"), ("short row", "values under"),
                                           ("no header", "wr_vecnames")])
def test_post_rejects_garbled_file(tmp_path, how, message):
    lines = record(0.9, 600.0, 590.0)
    if how == "non-numeric":
        lines = edit(lines, 4, "after_low_v", "0.9O")
    elif how == "short row":
        lines[-1] = " ".join(lines[-1].split()[:-1])
    else:
        lines = lines[1:]
    write(tmp_path, lines)
    assert_fails(run_post(tmp_path, 0.9), message)


def test_post_needs_every_column(tmp_path):
    lines = [" ".join(line.split()[:-1]) for line in record(0.9, 600.0, 590.0)]
    write(tmp_path, lines)
    assert_fails(run_post(tmp_path, 0.9), "columns")


def test_post_needs_the_bracket_passes(tmp_path):
    write(tmp_path, edit(record(0.9, 600.0, 590.0), 1, "after_low_ohm", 900))
    assert_fails(run_post(tmp_path, 0.9), "pass 1 read")


def test_post_needs_passes_in_order(tmp_path):
    write(tmp_path, edit(record(0.9, 600.0, 590.0), 3, "step", 5))
    assert_fails(run_post(tmp_path, 0.9), "passes")


# SWEEP: POST LOGS

def test_post_log_figures():
    found, error = threshold.parse_post_log((CASES / "threshold_post.log").read_text())
    assert error is None
    assert found["trip_after_low_ohm"] == 551.221
    assert found["history_ohm"] == -7.5195
    assert found["passes"] == 12


def test_post_log_error():
    found, error = threshold.parse_post_log((CASES / "threshold_post_no_trip.log").read_text())
    assert error == "after_low: every read from 300 to 1e+06 ohm gave 0, so no trip"
    assert found == {"misreads": 1, "search_misreads": 3, "undecided_probes": 0, "passes": 12,
                     "trip_after_high_ohm": 610.693}


@pytest.mark.parametrize(
    "text, message",
    [
        ("misreads = 0\ntrip_ohm = 5x1\n", "not a number"),
        ("misreads = 0\nmisreads = 1\n", "printed twice"),
        ("misreads = 0\nwarning: something\n", "unparsed line"),
        ("Traceback (most recent call last):\n  File \"x\", line 1\n", "no error message"),
    ],
)
def test_post_log_garbled(text, message):
    with pytest.raises(MeasureError, match=message):
        threshold.parse_post_log(text)


# SWEEP: RUNS

RUN = threshold.Run("slow", 0.9, -40, "8u", 1)


def lay_out(folder, log_case, returncode=0, output=EXTRACTED, run=RUN):
    if log_case is not None:
        logs = folder / run.name / "spec" / "threshold" / "slow_ibias_8u_temp_-40.0"
        logs.mkdir(parents=True)
        (logs / "post.log").write_text((CASES / log_case).read_text())
    record = {"run": asdict(run), "returncode": returncode, "output": output, "seconds": 98.5}
    (folder / f"{RUN.name}.json").write_text(json.dumps(record))


def test_run_name_and_command():
    assert RUN.name == "slow_-40C_8uA_late"
    assert RUN.label == "slow, -40 C, 8 uA, late"
    command = RUN.command("build/threshold/x")
    assert command[:4] == ["signoff", "sim", "signoff/otter_fuse.toml", "threshold"]
    assert command[4:12] == ["--corner", "slow", "--at", "temp=-40", "--at", "ibias=8u", "--at", "ibias_late=1"]


def test_gather_finished_run(tmp_path):
    lay_out(tmp_path, "threshold_post.log")
    result = threshold.gather(RUN, tmp_path)
    assert result.ok, result.reason
    assert result.seconds == 98.5
    assert result.figures["trip_ohm"] == 547.461


def test_gather_failed_post(tmp_path):
    lay_out(tmp_path, "threshold_post_no_trip.log", returncode=1,
            output="threshold slow: the post of bench threshold exited with 1: ...; see x\n" + EXTRACTED)
    result = threshold.gather(RUN, tmp_path)
    assert not result.ok
    assert result.reason == "after_low: every read from 300 to 1e+06 ohm gave 0, so no trip"
    assert result.figures["misreads"] == 1


def test_gather_failed_signoff(tmp_path):
    lay_out(tmp_path, "threshold_post.log", returncode=1, output="threshold slow: ngspice failed\n")
    result = threshold.gather(RUN, tmp_path)
    assert not result.ok
    assert result.reason == "threshold slow: ngspice failed"


def test_gather_needs_the_extracted_core(tmp_path):
    lay_out(tmp_path, "threshold_post.log", output=EXTRACTED.replace("fuse_column,", "fuse_column, sense_core,"))
    assert threshold.gather(RUN, tmp_path).reason == "the sense core was simulated as a schematic"


def test_gather_needs_signoff_closing_line(tmp_path):
    lay_out(tmp_path, "threshold_post.log", output="")
    assert "did not say" in threshold.gather(RUN, tmp_path).reason


def test_gather_needs_every_figure(tmp_path):
    lay_out(tmp_path, "threshold_post.log")
    log = next(tmp_path.glob("**/post.log"))
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("trip_ohm")))
    result = threshold.gather(RUN, tmp_path)
    assert not result.ok
    assert result.reason == "post printed no trip_ohm"


def test_gather_needs_the_post_log(tmp_path):
    lay_out(tmp_path, None)
    assert "0 post logs" in threshold.gather(RUN, tmp_path).reason


def test_gather_run_not_run(tmp_path):
    result = threshold.gather(RUN, tmp_path)
    assert not result.ok
    assert "not run" in result.reason


def test_gather_garbled_record(tmp_path):
    (tmp_path / f"{RUN.name}.json").write_text('{"run": ')
    assert not threshold.gather(RUN, tmp_path).ok


def test_gather_record_of_another_run(tmp_path):
    lay_out(tmp_path, "threshold_post.log", run=threshold.Run("fast", 1.32, -40, "8u", 1))
    assert "another run" in threshold.gather(RUN, tmp_path).reason


# SWEEP: SUMMARY

def result(corner, low, high, ok=True):
    run = threshold.Run(corner, 0.9, 105, "10u", 0)
    return threshold.Result(run, ok, {"trip_after_low_ohm": low, "trip_after_high_ohm": high})


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    results = [result("tt", 560.0, 540.0), result("slow", 600.0, 620.0), result("fs", 300.5, 999.0, ok=False)]
    lowest, highest = threshold.extremes(results[::order])
    assert lowest == (540.0, "tt, 105 C, 10 uA", "trip_after_high_ohm")
    assert highest == (620.0, "slow, 105 C, 10 uA", "trip_after_high_ohm")


@pytest.mark.parametrize("order", [1, -1])
def test_late_trips_against_the_same_runs_on_time(order):
    def run(corner, late, high):
        return threshold.Result(threshold.Run(corner, 0.9, -40, "8u", late), True, {"trip_after_high_ohm": high})

    results = [run("tt", 0, 547.1), run("tt", 1, 549.2), run("fs", 0, 547.8), run("fs", 1, 544.3),
               run("sf", 1, 700.0)]
    on_time = [result for result in results[::order] if not result.run.late]
    late = [result for result in results[::order] if result.run.late]
    assert "2 late runs" in threshold.settled_sentence(on_time, late)
    assert "within 3.5 ohm" in threshold.settled_sentence(on_time, late)


def test_extremes_need_a_finished_run():
    with pytest.raises(MeasureError, match="no run"):
        threshold.extremes([result("tt", 560.0, 540.0, ok=False)])


def test_corners_of_the_limits_file():
    assert threshold.corners() == [("tt", 1.2), ("slow", 0.9), ("fast", 1.32), ("sf", 0.9), ("fs", 0.9)]
    assert len(threshold.sweep(threshold.corners())) == 60


@pytest.mark.parametrize("text, message", [("kind = 'models'\n", "no corners"), ("[[corner]\n", "limits.toml")])
def test_corners_garbled(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        threshold.corners(path)


def test_corners_need_the_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        threshold.corners(tmp_path / "missing.toml")


def test_meta_needs_every_key(tmp_path):
    path = tmp_path / "sweep.json"
    path.write_text(json.dumps({"date": "d", "cpu_s": 1.0}))
    with pytest.raises(MeasureError, match="wall_s"):
        threshold.load_meta(path)
    with pytest.raises(MeasureError, match="no such file"):
        threshold.load_meta(tmp_path / "none.json")


def test_document_and_plot(tmp_path):
    failed = threshold.Result(RUN, False, {"misreads": 1, "search_misreads": 3, "passes": 12,
                                           "trip_after_high_ohm": 610.7}, "after_low: no trip", 90.0)
    finished = threshold.Result(threshold.Run("tt", 1.2, -40, "8u", 0), True,
                                {"misreads": 0, "search_misreads": 0, "undecided_probes": 1, "passes": 12,
                                 "trip_after_low_ohm": 551.22, "trip_after_high_ohm": 543.7,
                                 "trip_ohm": 547.46, "history_ohm": -7.52}, "", 97.0)
    text = threshold.document([finished, failed], {"date": "the day", "cpu_s": 600.0, "wall_s": 300.0})
    assert "tt, 1.2 V  -40 C        8 uA   551.2          543.7       0         0          ok" in text
    assert "slow, 0.9 V  -40 C" in text and "none           610.7" in text
    assert "- slow, -40 C, 8 uA, late: after_low: no trip" in text
    assert "The lowest trip is 543.7 ohm (tt, -40 C, 8 uA, after the open fuse)" in text
    assert "10 min of CPU time and 5 min of wall time, 90 to 97 s a run" in text
    assert "1 probe was left undecided near the trip." in text and "No probe was left undecided" in text
    path = tmp_path / "threshold.png"
    threshold.plot([finished, failed], "the day", path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
