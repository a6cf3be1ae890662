import json
import sys

import pytest

from otter_fuse import mc_seeds_record

STOP = ('doAnalyses: TRAN:  Timestep too small; time = 7.17275e-08, timestep = 1.25e-21: '
        'trouble with node "xcore.xlatch_q"')


def mc_sample(folder, name, misreads=0, margin=30.0, offset=1.0, low=False, stopped=False):
    run = folder / "spec" / "mc" / name
    run.mkdir(parents=True)
    if stopped:
        (run / "run.log").write_text(f"Circuit: mc\n{STOP}\ntran simulation(s) aborted\n")
        return
    lines = [f"misreads = {misreads}"]
    if not low:
        lines += ["misreads_800 = 0", f"offset_pct = {offset}", "trip_ohm = 560.0"]
    lines.append(f"margin_300_mv = {margin}")
    if not low:
        lines.append(f"margin_800_mv = {margin + 30.0}")
    (run / "post.log").write_text("\n".join(lines) + "\n")


def array_sample(folder, name, misreads=0, signal=50.0, offset=1.0):
    run = folder / "spec" / "array_mc" / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(
        "row 0 column 0: expected 1, read 1, X - VG 279.15 mV\n"
        f"misreads = {misreads}\nsignal_mv = {signal}\nmargin_300_mv = {signal}\nmargin_1k_mv = {signal + 20.0}\n"
        f"offset_pct = {offset}\ntrip_ohm = 540.0\ncolumn_gap_ns = 0.84\n")


def timed(folder, cpu=100.0, status=0):
    (folder / mc_seeds_record.TIMES).write_text(json.dumps({"wall_s": 1.0, "cpu_s": cpu, "status": status,
                                                            "command": "signoff sim"}))


def mc_run(folder, count=3, stopped=(), low_misreads=0, misread=()):
    for index in range(1, count + 1):
        mc_sample(folder, f"slow_temp_-40.0_sample_31{index:04d}", offset=index * 0.5,
                  stopped=index in stopped, misreads=int(index in misread), margin=20.0 + index)
        mc_sample(folder, f"slow_temp_-40.0_vdd_0.8_sample_31{index:04d}", low=True,
                  misreads=int(index <= low_misreads), margin=-200.0 - index)
    timed(folder)


def record(tmp_path, *runs):
    arguments = []
    for bench, folder in runs:
        arguments += ["--run", bench, "31", "-40", str(folder), "3"]
    page = tmp_path / "mc_seeds.rst"
    status = mc_seeds_record.main(arguments + ["--command", "signoff sim", "--record", str(page)])
    return status, page.read_text()


def test_a_clean_run_passes_and_counts_the_stretch_misreads(tmp_path):
    mc_run(tmp_path / "mc", low_misreads=3)
    for index in range(1, 4):
        array_sample(tmp_path / "array", f"slow_temp_-40.0_sample_31{index:04d}", signal=40.0 + index)
    timed(tmp_path / "array")
    status, text = record(tmp_path, ("mc", tmp_path / "mc"), ("array_mc", tmp_path / "array"))
    assert status == 0
    assert "No sample stopped and no sample misread at 0.9 V." in text
    rows = text.split("* - ")
    low = next(row for row in rows if row.startswith("mc\n") and "0.8 V" in row)
    assert "- 3\n" in low and "pass" in low
    assert "- -202.0, 1.0, -203.0\n" in low and "- none\n" in low     # no 800 ohm read at 0.8 V
    full = next(row for row in rows if row.startswith("mc\n") and "0.9 V" in row)
    assert "- 0.500\n" in full                                  # sigma of 0.5, 1.0, 1.5
    assert "- 22.0, 1.0, 21.0\n" in full and "- 52.0, 1.0, 51.0\n" in full
    array = next(row for row in rows if row.startswith("array_mc\n"))
    assert "- 42.0, 1.0, 41.0\n" in array and "- 62.0, 1.0, 61.0\n" in array and "- 100\n" in array


def test_a_stopped_sample_fails_the_record_with_the_simulators_words(tmp_path, capsys):
    mc_run(tmp_path / "mc", stopped=(2,))
    status, text = record(tmp_path, ("mc", tmp_path / "mc"))
    assert status == 1
    assert "slow_temp_-40.0_sample_310002: doAnalyses: TRAN:  Timestep too small" in text
    assert "mc, seed 31, -40 C, 0.9 V: slow_temp_-40.0_sample_310002: doAnalyses" in capsys.readouterr().err


def test_a_misread_at_0_9_v_fails_the_record(tmp_path):
    mc_run(tmp_path / "mc", misread=(3,))
    status, text = record(tmp_path, ("mc", tmp_path / "mc"))
    assert status == 1 and "slow_temp_-40.0_sample_310003: misread" in text


def test_a_run_that_was_not_timed_or_is_short_fails(tmp_path):
    mc_run(tmp_path / "mc", count=2)
    (tmp_path / "mc" / mc_seeds_record.TIMES).unlink()
    status, text = record(tmp_path, ("mc", tmp_path / "mc"))
    assert status == 1 and "was not timed" in text
    timed(tmp_path / "mc")
    status, text = record(tmp_path, ("mc", tmp_path / "mc"))
    assert status == 1 and "2 samples where 3 were asked for" in text


def test_a_missing_supply_fails(tmp_path):
    for index in range(1, 4):
        mc_sample(tmp_path / "mc", f"slow_temp_-40.0_sample_31{index:04d}")
    timed(tmp_path / "mc")
    status, text = record(tmp_path, ("mc", tmp_path / "mc"))
    assert status == 1 and "no sample at 0.8 V" in text


def test_the_timed_run_writes_its_status_and_cpu_time(tmp_path):
    status = mc_seeds_record.main(["time", str(tmp_path / "run"), "--", sys.executable, "-c", "raise SystemExit(3)"])
    used = json.loads((tmp_path / "run" / mc_seeds_record.TIMES).read_text())
    assert status == 3 and used["status"] == 3 and used["cpu_s"] >= 0


def test_an_unknown_bench_is_refused(tmp_path):
    assert mc_seeds_record.main(["--run", "nobench", "31", "-40", str(tmp_path), "3",
                                 "--record", str(tmp_path / "page.rst")]) == 1
