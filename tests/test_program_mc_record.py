import pytest

from otter_fuse import program_mc_record


def sample(root, number, lines, bench="array_program_mc"):
    folder = root / "spec" / bench / f"slow_ibias_8u_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ngspice\n")
    if lines is not None:
        (folder / "post.log").write_text("\n".join(lines) + "\n")


def run(root, currents):
    for number, current in enumerate(currents, start=1):
        sample(root, number, [f"prog_ma = {current}", "header_v = 0.31"])
    return program_mc_record.samples(root, "array_program_mc")


def test_summary_finds_the_least_and_most_sample_in_any_order(tmp_path):
    for order, folder in (([8.6, 9.5, 8.9], tmp_path / "a"), ([9.5, 8.9, 8.6], tmp_path / "b")):
        figures, failures = program_mc_record.summary(run(folder, order), 3)
        assert failures == []
        assert figures["least"] == pytest.approx(8.6) and figures["most"] == pytest.approx(9.5)
        assert figures["low_margin"] == pytest.approx(0.075)
        assert figures["high_margin"] == pytest.approx(1 - 9.5 / 16)


def test_a_sample_outside_the_window_fails_the_run(tmp_path):
    text, failed = program_mc_record.document([("low", run(tmp_path, [8.6, 7.9]), 2)], ["make x"], "today", "Title")
    assert failed
    assert "7.9000 mA is outside 8 to 16 mA" in text
    assert "- ``make x``" in text


def test_a_missing_or_garbled_post_fails_the_run(tmp_path):
    sample(tmp_path, 1, ["prog_ma = 8.7", "header_v = 0.3"])
    sample(tmp_path, 2, None)
    sample(tmp_path, 3, ["prog_ma = soon", "header_v = 0.3"])
    sample(tmp_path, 4, ["prog_ma = 8.7"])
    found = program_mc_record.samples(tmp_path, "array_program_mc")
    figures, failures = program_mc_record.summary(found, 4)
    assert figures["samples"] == 1
    assert any("no post log" in failure for failure in failures)
    assert any("not a number" in failure for failure in failures)
    assert any("printed no header_v" in failure for failure in failures)


def test_too_few_samples_fail_the_run(tmp_path):
    _, failures = program_mc_record.summary(run(tmp_path, [8.6, 8.7]), 200)
    assert failures == ["2 samples where 200 were asked for"]


def test_a_folder_without_runs_is_refused(tmp_path):
    with pytest.raises(program_mc_record.RecordError, match="no run of array_program_mc"):
        program_mc_record.samples(tmp_path, "array_program_mc")
