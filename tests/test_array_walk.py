import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from benches import array_walk_post, array_walk_words
from tests.test_posts import ROOT, figures, write_wrdata

VDD = 0.9


def fuse_lines(words):
    lines = []
    for column in range(16):
        for row in range(16):
            value = 1000.0 if (words[row] >> column) & 1 else 300.0
            lines.append(f"@r.xip.xcolumn{column}.rf{row}[resistance] = {value:.10e}")
    return "\n".join(lines) + "\n"


def walk_record(folder, words, done_ns=5530.0):
    t = np.arange(0.0, 5641.0, 1.0)
    columns = {"time": t * 1e-9, "v(done)": np.where(t > done_ns, VDD, 0.0)}
    for row, word in enumerate(words):
        for column in range(16):
            level = VDD if (word >> column) & 1 else 0.0
            columns[f"v(q{16 * column + row})"] = np.where(t > done_ns + 1.0, level, 0.0)
    write_wrdata(folder / "array_walk.txt", columns)


def run(folder, word_set=None):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), OPENBLAS_NUM_THREADS="1")
    if word_set is not None:
        environment["SIGNOFF_WORD_SET"] = f"{word_set}.0"
    return subprocess.run([sys.executable, "-m", "benches.array_walk_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_reads_the_set_that_the_deck_was_given(tmp_path):
    words = array_walk_words.words(2)
    (tmp_path / "array_walk_fuses.txt").write_text(fuse_lines(words))
    walk_record(tmp_path, words)
    found = figures(run(tmp_path, 2))
    assert found["word_set"] == 2 and found["misreads"] == 0 and found["done_failures"] == 0
    assert found["done_ns"] == pytest.approx(5530.0 - 25.0, abs=1.0)


def test_post_refuses_fuses_of_another_set(tmp_path):
    (tmp_path / "array_walk_fuses.txt").write_text(fuse_lines(array_walk_words.words(1)))
    walk_record(tmp_path, array_walk_words.words(1))
    result = run(tmp_path, 2)
    assert result.returncode != 0 and "of word set 2" in result.stderr


def test_post_takes_set_0_without_the_parameter(tmp_path):
    words = array_walk_words.words(0)
    (tmp_path / "array_walk_fuses.txt").write_text(fuse_lines(words))
    walk_record(tmp_path, words)
    assert figures(run(tmp_path))["word_set"] == 0


def test_post_needs_every_fuse(tmp_path):
    (tmp_path / "array_walk_fuses.txt").write_text("\n".join(fuse_lines(array_walk_words.words(0)).splitlines()[:-1]))
    with pytest.raises(Exception, match="255 fuses printed"):
        array_walk_post.deck_words(tmp_path / "array_walk_fuses.txt")


@pytest.mark.parametrize("word_set", [0, 4, array_walk_words.SETS - 1])
def test_include_gives_each_set_its_fuses_in_ngspice(tmp_path, word_set):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = ["word set check", ".param word_set=0", f".include {ROOT / 'benches' / 'array_walk_words.spice'}",
             "v1 a 0 1"]
    for column in range(16):
        lines.append(f".subckt column{column} bf")
        lines += [f"rf{row} bf 0 {{rfuse_{row}_{column}}}" for row in range(16)]
        lines += [f".ends column{column}", f"xcolumn{column} a column{column}"]
    names = [f"@r.xcolumn{column}.rf{row}[resistance]" for column in range(16) for row in range(16)]
    lines += [f".param word_set={word_set}", ".control", "op", "print " + " ".join(names) + " > fuses.txt",
              ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (tmp_path / "fuses.txt").read_text().replace("@r.xcolumn", "@r.xip.xcolumn")
    (tmp_path / "fuses.txt").write_text(text)
    assert array_walk_post.deck_words(tmp_path / "fuses.txt") == array_walk_words.words(word_set)
