from pathlib import Path

import pytest

from otter_fuse import clock

ROOT = Path(__file__).resolve().parents[1]
VECTORS = ROOT / "benches" / "clock_50mhz.txt"


def test_the_committed_vectors_are_the_generators():
    assert VECTORS.read_text() == clock.vectors(), "run python3 -m otter_fuse.clock benches/clock_50mhz.txt"


def test_the_vectors_give_the_analog_clocks_crossings():
    # the pulse that the benches held before rose from 10 ns over 100 ps every 20 ns and stayed high 9.9 ns
    rises, falls = clock.read(VECTORS)
    assert len(rises) == len(falls) == clock.CYCLES
    assert rises[:3] == pytest.approx([10.05e-9, 30.05e-9, 50.05e-9], abs=1e-16)
    assert falls[:3] == pytest.approx([20.05e-9, 40.05e-9, 60.05e-9], abs=1e-16)
    assert rises[-1] == pytest.approx(10.05e-9 + 599 * 20e-9, abs=1e-16)


def test_the_vectors_outlast_every_co_simulated_run():
    # the longest is the array's full-length program, 11.1 us
    rises, _ = clock.read(VECTORS)
    assert rises[-1] > 11.1e-6


def test_the_clock_deck_links_the_vectors():
    text = (ROOT / "benches" / "clock.spice").read_text()
    assert 'd_source(input_file="clock.txt")' in text
    assert 'shell ln -sfn "$ROOT/benches/clock_50mhz.txt" clock.txt' in text


def test_main_writes_the_vectors(tmp_path):
    assert clock.main([str(tmp_path / "clock.txt")]) == 0
    assert (tmp_path / "clock.txt").read_text() == clock.vectors()
    assert clock.main([]) == 2
