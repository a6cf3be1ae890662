import os
import re
from pathlib import Path

import numpy as np
import pytest

from benches import array_walk_words
from otter_fuse import array_compare, array_compare_record, array_walk_record, array_walks, measure, offset_netlists

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.9
STEP = 0.05


# TWO-ROW WALK RECORD
# The walk's timing: row 0 from 50 ns, row 1 from 390 ns, each row's cycle and then sixteen
# column cycles of 20 ns, the strobe in the second half of each.

def walk_wave(signals=None, row_rises=(12.0, 13.0), select_rise=1.9, vwl_dips=(0.01, 0.02), strobes_left_out=0):
    time = np.arange(0.0, 840.0 + STEP, STEP)
    wave = {"time": time * 1e-9}

    def high(start, stop, level=VDD, rise=0.1):
        return np.interp(time, [start, start + rise, stop, stop + rise], [0.0, level, level, 0.0])

    row_starts = (50.0, 390.0)
    sae = np.zeros_like(time)
    vg = np.full_like(time, 0.5)
    x = vg.copy()
    vwl = np.full_like(time, VDD)
    for column in range(16):
        wave[f"v(xip.col{column})"] = np.zeros_like(time)
        wave[f"v(xip.xselect{column}.cs)"] = np.zeros_like(time)
    for row, start in enumerate(row_starts):
        wave[f"v(xip.wl{row})"] = high(start, start + 340.0)
        wave[f"v(xip.g{row})"] = np.interp(time, [start, start + row_rises[row], start + 340.0, start + 341.0],
                                           [0.0, 0.95 * VDD, VDD, 0.0])
        vwl -= vwl_dips[row] * VDD * ((time >= start) & (time < start + 40.0))
        for column in range(16):
            begin = start + 20.0 * (column + 1)
            wave[f"v(xip.col{column})"] += high(begin, begin + 20.0)
            wave[f"v(xip.xselect{column}.cs)"] += np.interp(time, [begin, begin + select_rise, begin + 20.0,
                                                                   begin + 20.5], [0.0, 0.95 * VDD, VDD, 0.0])
            if row * 16 + column >= 32 - strobes_left_out:
                continue
            sae += high(begin + 10.0, begin + 20.0)
            value = signals[(row, column)] if signals else 0.08 * (1 if (column + row) % 2 else -1)
            x += value * ((time > begin + 2.0) & (time < begin + 19.0))
    wave.update({"v(xip.sae)": sae, "v(xip.vg)": vg, "v(xip.xcore.x)": x, "v(xip.vwl)": vwl})
    return wave


def test_sense_signals_are_read_before_each_strobe():
    signals = {(row, column): (row * 16 + column + 10) * 1e-3 * (-1) ** column for row in range(2) for column in range(16)}
    found = array_compare.sense_signals(walk_wave(signals), VDD)
    assert list(found) == [(row, column) for row in range(2) for column in range(16)]
    for read, value in signals.items():
        assert found[read] == pytest.approx(value, abs=1e-6)


def test_gates_and_vwl_of_a_known_walk():
    wave = walk_wave(row_rises=(12.0, 14.5), select_rise=1.9, vwl_dips=(0.01, 0.03))
    rises = array_compare.row_rises(wave, VDD)
    assert rises[0] * 1e9 == pytest.approx(12.0 - 0.05, abs=0.06)
    assert rises[1] * 1e9 == pytest.approx(14.5 - 0.05, abs=0.06)
    selects = array_compare.select_rises(wave, VDD)
    assert len(selects) == 32
    assert max(selects.values()) * 1e9 == pytest.approx(1.9 - 0.05, abs=0.06)
    assert array_compare.vwl_at_first_strobes(wave, VDD) == pytest.approx([0.01, 0.03], abs=1e-9)


def test_a_missing_strobe_fails():
    with pytest.raises(measure.MeasureError, match="31 strobes"):
        array_compare.sense_signals(walk_wave(strobes_left_out=1), VDD)


def write_side(folder, bench, values):
    run = folder / "spec" / bench / "slow"
    run.mkdir(parents=True)
    (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def side_values(sense=0.08, select=1.9, row=12.0):
    values = {f"sense_mv_{k}_{c}": sense * 1e3 * (-1) ** c for k in range(2) for c in range(16)}
    values.update({f"select_rise_ns_{k}_{c}": select for k in range(2) for c in range(16)})
    values.update({"row_rise_ns_0": row, "row_rise_ns_1": row, "vwl_error_pct_0": 0.07, "vwl_error_pct_1": 0.08,
                   "misreads": 0})
    return values


def test_comparison_record_gives_the_difference(tmp_path):
    whole = side_values(row=12.5)
    whole["sense_mv_1_3"] = -95.0
    write_side(tmp_path / "reduced", "array_compare", side_values())
    write_side(tmp_path / "whole", "array_compare_whole", whole)
    record = tmp_path / "record.rst"
    assert array_compare_record.main(["--reduced", str(tmp_path / "reduced"), "--whole", str(tmp_path / "whole"),
                                      "--record", str(record)]) == 0
    text = record.read_text()
    assert "row 1 column 3" in text
    assert "-15.0 mV" in text
    assert "+0.50 ns" in text


def test_comparison_record_refuses_a_side_without_its_figures(tmp_path):
    values = side_values()
    del values["row_rise_ns_1"]
    write_side(tmp_path / "reduced", "array_compare", values)
    write_side(tmp_path / "whole", "array_compare_whole", side_values())
    assert array_compare_record.main(["--reduced", str(tmp_path / "reduced"), "--whole", str(tmp_path / "whole"),
                                      "--record", str(tmp_path / "record.rst")]) == 1
    assert not (tmp_path / "record.rst").exists()


# WHOLE WALK

def test_whole_walk_words_read_both_limits_in_every_column():
    words = array_walks.whole_words()
    assert len(set(words)) == 16
    assert not {0xA5C3, 0xA5C3 ^ 0xFFFF} & set(words)
    for column in range(16):
        assert {(word >> column) & 1 for word in words} == {0, 1}


def test_whole_walk_deck_reads_the_generated_word_sets():
    deck = (ROOT / "benches" / "array_walk.sp").read_text()
    assert ".param word_set=0\n.include benches/array_walk_words.spice\n" in deck
    assert "rfuse_0_0=" not in deck
    assert (ROOT / "benches" / "array_walk_words.spice").read_text() == array_walk_words.include()
    assert "otter_fuse_array_seq.vvp" in deck and "otter_fuse_array_rows" not in deck


def test_word_set_0_is_the_first_walk_and_the_others_keep_their_words():
    assert array_walk_words.words(0) == array_walks.whole_words()
    drawn = [array_walk_words.words(word_set) for word_set in range(1, array_walk_words.SETS)]
    assert len(set(drawn)) == len(drawn) and all(len(words) == 16 for words in drawn)
    assert array_walk_words.words(2) == array_walk_words.words(2)
    assert array_walk_words.include(3).splitlines()[4] == array_walk_words.include().splitlines()[4]


def write_walk_run(folder, corner, misreads=0, words=None, word_set=0):
    run = folder / "spec" / "array_walk" / corner
    run.mkdir(parents=True)
    lines = []
    for row, word in enumerate(array_walk_words.words(word_set)):
        read = word if words is None else words[row]
        lines.append(f"walk 1 row {row}: read 0x{read:04X}, expected 0x{word:04X}")
    lines += [f"word_set = {word_set}", f"misreads = {misreads}", "done_failures = 0", "done_ns = 5505.1"]
    (run / "run.log.cmd").write_text("ngspice\n")
    (run / "post.log").write_text("\n".join(lines) + "\n")


def test_walk_record_passes_a_clean_walk_and_fails_a_misread(tmp_path):
    write_walk_run(tmp_path / "tt", "tt")
    words = list(array_walks.whole_words())
    words[5] ^= 0x0010
    write_walk_run(tmp_path / "slow", "slow", misreads=1, words=words)
    record = tmp_path / "record.rst"
    assert array_walk_record.main([str(tmp_path / "tt"), "--record", str(record)]) == 0
    assert "5505.1" in record.read_text()
    assert array_walk_record.main([str(tmp_path / "tt"), str(tmp_path / "slow"), "--record", str(record)]) == 1
    assert f"0x{words[5]:04X}" in record.read_text()


def test_walk_record_tables_each_word_set(tmp_path):
    write_walk_run(tmp_path / "slow", "slow")
    write_walk_run(tmp_path / "set2", "slow_word_set_2.0", word_set=2)
    record = tmp_path / "record.rst"
    assert array_walk_record.main([str(tmp_path / "slow"), str(tmp_path / "set2"), "--record", str(record)]) == 0
    text = record.read_text()
    assert "Words of set 0 read" in text and "Words of set 2 read" in text
    assert f"0x{array_walk_words.words(2)[7]:04X}" in text


def test_walk_record_refuses_words_of_another_set(tmp_path):
    write_walk_run(tmp_path / "slow", "slow", word_set=1)
    post = tmp_path / "slow" / "spec" / "array_walk" / "slow" / "post.log"
    post.write_text(post.read_text().replace("word_set = 1", "word_set = 2"))
    assert array_walk_record.main([str(tmp_path / "slow"), "--record", str(tmp_path / "record.rst")]) == 1


def test_walk_record_fails_a_run_without_a_post(tmp_path):
    (tmp_path / "spec" / "array_walk" / "tt").mkdir(parents=True)
    record = tmp_path / "record.rst"
    assert array_walk_record.main([str(tmp_path), "--record", str(record)]) == 1
    assert "no post log" in record.read_text()


# OFFSET ON BOTH NETLISTS

def write_mc(folder, offsets):
    for number, offset in enumerate(offsets, start=1):
        run = folder / "spec" / "mc" / f"slow_temp_-40.0_sample_{7770000 + number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"misreads = 0\nmisreads_800 = 0\noffset_pct = {offset}\ntrip_ohm = 600\n"
                                      "signal_mv = -40\n")


def test_offset_record_compares_the_netlists(tmp_path):
    write_mc(tmp_path / "merged", [-5.0, -4.0, -3.0])
    write_mc(tmp_path / "magic", [-4.0, -4.0, -4.0, ])
    record = tmp_path / "record.rst"
    assert offset_netlists.main(["--merged", str(tmp_path / "merged"), "--magic", str(tmp_path / "magic"),
                                 "--samples", "3", "--record", str(record)]) == 0
    text = record.read_text()
    assert "-4.000" in text and "1.000" in text and "0.000" in text
    assert "mean is +0.000 points" in text


def test_offset_record_leaves_out_the_stretch_row(tmp_path):
    write_mc(tmp_path / "merged", [-5.0, -4.0, -3.0])
    write_mc(tmp_path / "magic", [-4.0, -4.0, -4.0])
    stretch = tmp_path / "magic" / "spec" / "mc" / "slow_temp_-40.0_vdd_0.8_sample_7770001"
    stretch.mkdir(parents=True)
    (stretch / "post.log").write_text("misreads = 1\nmisreads_800 = 0\noffset_pct = 20\ntrip_ohm = 300\n"
                                      "signal_mv = 100\n")
    record = tmp_path / "record.rst"
    assert offset_netlists.main(["--merged", str(tmp_path / "merged"), "--magic", str(tmp_path / "magic"),
                                 "--samples", "3", "--record", str(record)]) == 0
    assert "20.000" not in record.read_text()


def test_offset_record_fails_a_short_run(tmp_path):
    write_mc(tmp_path / "merged", [-5.0, -4.0, -3.0])
    write_mc(tmp_path / "magic", [-4.0, -4.5])
    record = tmp_path / "record.rst"
    assert offset_netlists.main(["--merged", str(tmp_path / "merged"), "--magic", str(tmp_path / "magic"),
                                 "--samples", "3", "--record", str(record)]) == 1
    assert "2 samples where 3 were asked for" in record.read_text()
