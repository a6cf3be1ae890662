import re

import pytest

from otter_fuse import records


def write_post(folder, text):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    return folder / "post.log"


def test_figures_keep_every_value_of_a_name(tmp_path):
    post = write_post(tmp_path / "run", "prog_ma = 8.5\nnoise line\nprog_ma = 9.25\nmisreads = 0\n")
    assert records.figures(post) == {"prog_ma": [8.5, 9.25], "misreads": [0.0]}


def test_an_unreadable_figure_fails(tmp_path):
    post = write_post(tmp_path / "run", "prog_ma = high\n")
    with pytest.raises(records.RecordError, match="unreadable figure line"):
        records.figures(post)


@pytest.mark.parametrize("text, reason", [
    ("misreads = 0\n", "the post printed no offset_pct"),
    ("misreads = 0\noffset_pct = 1\nmisreads = 0\n", "misreads printed twice or not finite"),
    ("misreads = 0\noffset_pct = nan\n", "offset_pct printed twice or not finite"),
    ("misreads = 0\noffset_pct = 1\nsomething else\n", "unparsed post line 'something else'"),
    ("misreads = 0\nTraceback (most recent call last):\nValueError: bad\n", "the post stopped: ValueError: bad"),
])
def test_a_sample_that_is_not_whole_has_its_reason(tmp_path, text, reason):
    found, why = records.sample_figures(write_post(tmp_path / "run", text), ("misreads", "offset_pct"))
    assert found is None
    assert why == reason


def test_skipped_lines_and_tracebacks_as_plain_lines(tmp_path):
    post = write_post(tmp_path / "run", "row 0 column 1: read 1\nmisreads = 0\n")
    assert records.sample_figures(post, ("misreads",), skip=re.compile(r"^row \d+ column \d+: ")) == ({"misreads": 0.0}, "")
    post = write_post(tmp_path / "other", "Traceback (most recent call last):\n")
    assert records.sample_figures(post, ("misreads",), tracebacks=False)[1].startswith("unparsed post line")


def test_a_missing_post_log_is_a_reason(tmp_path):
    assert records.sample_figures(tmp_path / "post.log", ("misreads",)) == (None, "the sample wrote no post log")


def test_run_folders_in_order_and_only_those_holding_the_file(tmp_path):
    for name in ("slow", "fast", "tt"):
        (tmp_path / "spec" / "program" / name).mkdir(parents=True)
    (tmp_path / "spec" / "program" / "tt" / "run.log").write_text("")
    assert [run.name for run in records.run_folders(tmp_path, "program")] == ["fast", "slow", "tt"]
    assert [run.name for run in records.run_folders(tmp_path, "program", holding="run.log")] == ["tt"]
    with pytest.raises(records.RecordError, match="no run of access"):
        records.run_folders(tmp_path, "access")


def test_write_gives_the_exit_status(tmp_path, capsys):
    page = tmp_path / "page.rst"
    assert records.write("some_record", page, "text\n", failed=False) == 0
    assert page.read_text() == "text\n"
    assert records.write("some_record", page, "text\n", failed=True) == 1
    assert capsys.readouterr().out.splitlines() == [f"some_record: wrote {page}, every run passed",
                                                    f"some_record: wrote {page}, with failures"]


def test_a_table_and_its_rows():
    assert records.table(["run", "result"]) == ["", ".. list-table::", "   :header-rows: 1", "", "   * - run",
                                                "     - result"]
    assert records.commands("2026-01-01", ["make x"]) == ["The runs were made on 2026-01-01 with:", "", "- ``make x``"]
