import subprocess
import tomllib
import sys
from pathlib import Path

import numpy as np
import pytest

from otter_fuse import supply_breakdown
from tests.test_posts import NS, pulse

ROOT = Path(__file__).resolve().parents[1]

TOP = """.subckt tiny vdd vss clk
+ q0 done
xcore ibias ren sae bl dout vg vg vdd vss sense_core
xcolumn bf g0 vss fuse_column
xdriver0 wl0 mode rd g0 vwl vdd vss row_driver
xdriver1 wl1 mode rd g1 vwl vdd vss array_row_driver m=14
cbl bl vss 100f
xseq vdd vss clk q0 done otter_fuse_seq
.ends tiny
"""


# SPLIT TOP CELL

def test_split_moves_every_block_onto_its_own_sense_resistor():
    top, blocks = supply_breakdown.split_top(TOP, "tiny")
    lines = top.splitlines()
    assert blocks == ["sense_core", "row_drivers", "sequencer"]
    assert lines[0] == ".subckt tiny vdd vss clk q0 done"
    assert "xcore ibias ren sae bl dout vg vg vdd_sense_core vss sense_core" in lines
    assert "xdriver1 wl1 mode rd g1 vwl vdd_row_drivers vss array_row_driver m=14" in lines
    assert "xseq vdd_sequencer vss clk q0 done otter_fuse_seq" in lines
    assert "xcolumn bf g0 vss fuse_column" in lines and "cbl bl vss 100f" in lines
    sense = [f"rsense_{block} vdd vdd_{block} 1m" for block in blocks]
    assert [line for line in lines if " vdd " in f" {line} "] == [lines[0]] + sense


def test_split_refuses_a_cell_of_no_block():
    with pytest.raises(supply_breakdown.BreakdownError, match="xextra is a mystery_cell"):
        supply_breakdown.split_top(TOP.replace("cbl bl", "xextra a vdd vss mystery_cell\ncbl bl"), "tiny")


def test_split_needs_the_cell():
    with pytest.raises(supply_breakdown.BreakdownError, match="no .subckt other"):
        supply_breakdown.split_top(TOP, "other")


@pytest.mark.parametrize("name", sorted(supply_breakdown.IPS))
def test_split_of_each_ip_keeps_its_other_lines(name):
    ip = supply_breakdown.IPS[name]
    whole = [line.split() for line in supply_breakdown.cards(ip.cell.read_text()) if line.strip()]
    top, blocks = supply_breakdown.split_top(ip.cell.read_text(), name)
    split = [line.split() for line in top.splitlines() if line.strip() and not line.startswith(("rsense_", "* SENSE"))]
    assert [["vdd" if word.startswith("vdd_") else word for word in words] for words in split] == whole
    assert {"sequencer", "row_drivers", "wl_supply", "sense_core", "header"} <= set(blocks)


def test_deck_records_every_sense_resistor():
    ip = supply_breakdown.IPS["otter_fuse_array"]
    _, blocks = supply_breakdown.split_top(ip.cell.read_text(), ip.name)
    deck = supply_breakdown.breakdown_deck(ip, blocks)
    vectors = supply_breakdown.sense_vectors(blocks)
    saves = [line for line in deck.splitlines() if line.startswith(("save", "wrdata"))]
    assert len(saves) == 2 and all(line.endswith(" ".join(vectors)) for line in saves)
    assert "cells/otter_fuse_array.spice" not in deck and ".include split_top.spice" in deck


# FIGURES

def test_block_currents_add_up_to_the_total():
    t = np.arange(0, 200.001, 0.05)
    blocks = ["sense_core", "sequencer"]
    wave = {
        "time": t * NS,
        "v(xip.wl0)": pulse(t, 90.0, 110.0, 1.2),
        "v(xip.wl4)": pulse(t, 170.0, 190.0, 1.2),
        "@r.xip.rsense_sense_core[i]": np.where(t < 130.0, 100e-6, 300e-6),
        "@r.xip.rsense_sequencer[i]": np.full_like(t, 50e-6),
        "@rib[i]": np.full_like(t, 0.6e-6),
    }
    wave["i(vdd)"] = -(wave["@r.xip.rsense_sense_core[i]"] + wave["@r.xip.rsense_sequencer[i]"] + 10.6e-6)
    currents, total, window = supply_breakdown.block_currents(wave, supply_breakdown.IPS["otter_fuse"], blocks, 1.2)
    assert window == pytest.approx((90e-9, 170e-9))
    assert currents["sense_core"] == pytest.approx(200e-6, rel=1e-3)
    assert currents["sequencer"] == pytest.approx(50e-6)
    assert currents["bias"] == pytest.approx(10.6e-6)
    assert total == pytest.approx(sum(currents.values()), rel=1e-4)


def test_block_currents_need_every_resistor():
    t = np.arange(0, 200.001, 0.05)
    wave = {"time": t * NS, "v(xip.wl0)": pulse(t, 90.0, 110.0, 1.2), "v(xip.wl4)": pulse(t, 170.0, 190.0, 1.2),
            "i(vdd)": np.full_like(t, -1e-4), "@rib[i]": np.zeros_like(t)}
    with pytest.raises(supply_breakdown.BreakdownError, match="no column @r.xip.rsense_sequencer"):
        supply_breakdown.block_currents(wave, supply_breakdown.IPS["otter_fuse"], ["sequencer"], 1.2)


# RECORD

def write_run(folder, text):
    run = folder / "spec" / "supply_breakdown" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def record(tmp_path, *runs):
    arguments = []
    for ip, folder in runs:
        arguments += ["--ip", ip, "--folder", str(folder), "--command", f"make {ip}"]
    return subprocess.run([sys.executable, "-m", "otter_fuse.supply_breakdown", "record", *arguments,
                           "--record", str(tmp_path / "record.rst")], cwd=ROOT, capture_output=True, text=True)


GOOD = "sense_core_ua = 200\nsequencer_ua = 150\nbias_ua = 10.6\nsum_ua = 360.6\nidd_ua = 361\n"


def test_record_lists_each_block_against_the_total(tmp_path):
    write_run(tmp_path / "small", GOOD)
    result = record(tmp_path, ("otter_fuse", tmp_path / "small"))
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "record.rst").read_text()
    assert "- ``make otter_fuse``" in text
    assert "   * - sense core\n     - 200\n     - 55.4%" in text
    assert "   * - sum of the blocks\n     - 360.6" in text and "   * - total from the vdd source\n     - 361.0" in text


def test_record_fails_when_the_blocks_miss_the_total(tmp_path):
    write_run(tmp_path / "small", GOOD.replace("idd_ua = 361", "idd_ua = 400"))
    assert record(tmp_path, ("otter_fuse", tmp_path / "small")).returncode == 1


def test_record_keeps_a_failed_run(tmp_path):
    write_run(tmp_path / "small", GOOD)
    write_run(tmp_path / "array", "ngspice stopped\n")
    result = record(tmp_path, ("otter_fuse", tmp_path / "small"), ("otter_fuse_array", tmp_path / "array"))
    assert result.returncode == 1
    text = (tmp_path / "record.rst").read_text()
    assert "otter_fuse_array\n----------------" in text and "The run failed: the run printed no figures" in text


def test_record_refuses_a_garbled_figure(tmp_path):
    write_run(tmp_path / "small", GOOD.replace("= 150", "= 1S0"))
    result = record(tmp_path, ("otter_fuse", tmp_path / "small"))
    assert result.returncode == 1
    assert "unreadable figure line" in (tmp_path / "record.rst").read_text()


# CONFIGURATIONS

@pytest.mark.parametrize("name", sorted(supply_breakdown.IPS))
def test_breakdown_bench_holds_every_cell_of_its_ip(name):
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
        config = tomllib.load(handle)
    with open(ROOT / "benches" / "breakdown" / f"{name}_breakdown.toml", "rb") as handle:
        breakdown = tomllib.load(handle)
    cells = set(config["library"]["cells"]) | {cell["name"] for cell in config["cell"] if cell.get("schematic") == ""}
    bench = breakdown["bench"][0]
    assert breakdown["include"] == [f"signoff/{name}.toml"]
    assert bench["command"] == f"python3 -m otter_fuse.supply_breakdown run {name}"
    assert set(bench["cell"]) == cells
