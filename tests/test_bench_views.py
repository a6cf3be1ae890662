import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "benches" / "sequencer_cosim.spice"

# WORDLINE BUFFERS
# The view leaves out the buffers of rows 5 to 9 unless seq_rows > 5 and those of rows 10 to 15
# unless seq_rows > 10. A deck that sets seq_rows does so after it includes the view, since the
# last .param wins, and drives no row whose buffer it leaves out.

DECKS = ["access.sp", "program.sp", "program_reset.sp", "vprog_first.sp"]


def flattened(path):
    """The deck's lines with its bench includes read in place."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*\.include\s+(benches/\S+)\s*", line, re.IGNORECASE)
        lines += flattened(ROOT / match[1]) if match else [line]
    return lines


def buffered_rows(seq_rows):
    """Rows whose wordline buffer the view keeps for a value of seq_rows, read from its .if blocks."""
    kept, condition = set(), None
    for line in VIEW.read_text().splitlines():
        match = re.fullmatch(r"\.if \(seq_rows > (\d+)\)", line.strip())
        if match:
            condition = int(match[1])
        elif line.strip() == ".endif":
            condition = None
        match = re.match(r"xout_wl(\d+) wl\1 wl\1_i ", line)
        if match and (condition is None or seq_rows > condition):
            kept.add(int(match[1]))
    return kept


def driven_rows(lines):
    """Rows whose wordline a row driver takes, in the deck and the bench cells it instantiates."""
    rows = set()
    for line in lines:
        words = line.split()
        if words[:1] and words[0].startswith("x") and "row_driver" in words[1:]:
            match = re.fullmatch(r"wl(\d+)", words[1])
            assert match, line
            rows.add(int(match[1]))
    return rows


def test_view_keeps_every_buffer_by_default():
    assert re.search(r"^\.param seq_rows=16$", VIEW.read_text(), re.MULTILINE)
    assert buffered_rows(16) == set(range(16))
    assert buffered_rows(10) == set(range(10))
    assert buffered_rows(5) == set(range(5))


@pytest.mark.parametrize("deck", DECKS)
def test_deck_buffers_every_row_it_drives(deck):
    lines = flattened(ROOT / "benches" / deck)
    view = next(number for number, line in enumerate(lines) if line.startswith(".subckt otter_fuse_seq "))
    settings = [(number, int(match[1])) for number, line in enumerate(lines)
                for match in [re.fullmatch(r"\.param seq_rows=(\d+)", line.strip())] if match]
    assert settings[0][0] < view and settings[0][1] == 16
    assert len(settings) == 2 and settings[1][0] > view
    assert driven_rows(lines) <= buffered_rows(settings[1][1])
    assert buffered_rows(settings[1][1]) != set(range(16))


def test_deck_check_finds_an_unbuffered_driver():
    lines = flattened(ROOT / "benches" / "access.sp") + ["xdriver12 wl12 mode rd g12 vwl vdd 0 row_driver"]
    assert not driven_rows(lines) <= buffered_rows(10)
