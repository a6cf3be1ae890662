import os
import re
import subprocess
import sys

import numpy as np
import pytest

from otter_fuse import array_access, array_model, measure
from otter_fuse.measure import MeasureError
from otter_fuse.model import ModelError

ROOT = array_model.ROOT
CASES = ROOT / "tests" / "cases"
SEQUENCER = [ROOT / "rtl" / f"{name}.sv" for name in array_model.SEQUENCER_MODULES]
MODEL = ROOT / "model" / "otter_fuse_array_model.sv"
BENCH = ROOT / "model" / "tb_array_walk.sv"


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


# SELECTS

def select_wave(select=12.0, park=560.0, sign=-1.0):
    # col crosses half of 1.2 V at 20 ns, and the select's current rises from 21 to 23 ns, so it
    # passes half its settled value at 22 ns
    time = np.linspace(0, 60e-9, 6001)
    select_current = ramp(time, 21e-9, 23e-9, 0.0, 0.04 / select)
    park_current = ramp(time, 21e-9, 23e-9, 0.0, 0.04 / park)
    return {"time": time, "v(col)": ramp(time, 19.95e-9, 20.05e-9, 0.0, 1.2),
            "i(vbls)": sign * select_current, "i(vblp)": sign * park_current}


def test_select_parameters_of_a_known_record():
    found = array_model.select_parameters(select_wave(), 1.2)
    assert found["RSEL"] == pytest.approx(12.0, rel=1e-6)
    assert found["RPARK"] == pytest.approx(560.0, rel=1e-6)
    assert found["TSEL"] == pytest.approx(2.0e-9, abs=1e-12)


def test_select_parameters_refuse_a_select_that_gives_current():
    with pytest.raises(ModelError, match="does not conduct"):
        array_model.select_parameters(select_wave(sign=1.0), 1.2)


def test_select_parameters_need_every_vector():
    wave = select_wave()
    del wave["i(vblp)"]
    with pytest.raises(ModelError, match=re.escape("i(vblp)")):
        array_model.select_parameters(wave, 1.2)


# ROW

def row_wave(vdd=1.2, vprog=3.0, program_rise=260e-9):
    # wl crosses half of VDD at 20, 60 and program_rise ns. The gate reaches 95% of VDD 4.75 ns
    # after the read rise and 0.3 V 0.75 ns after the fall, and 95% of vprog 47.5 ns after the
    # program rise.
    time = np.linspace(0, 340e-9, 34001)
    wordline = (ramp(time, 19.95e-9, 20.05e-9, 0, vdd) - ramp(time, 59.95e-9, 60.05e-9, 0, vdd)
                + ramp(time, program_rise - 0.05e-9, program_rise + 0.05e-9, 0, vdd))
    gate = (ramp(time, 20e-9, 25e-9, 0, vdd) - ramp(time, 60e-9, 61e-9, 0, vdd)
            + ramp(time, program_rise, program_rise + 50e-9, 0, vprog))
    return {"time": time, "v(wl)": wordline, "v(g)": gate,
            "v(vsel)": ramp(time, 99.95e-9, 100.05e-9, 0, vdd), "v(vwl)": ramp(time, 100e-9, 150e-9, vdd, vprog)}


def test_row_parameters_of_a_known_record():
    found = array_model.row_parameters(row_wave(), 1.2, 3.0)
    assert found["TROW"] == pytest.approx(4.75e-9, abs=2e-12)
    assert found["TROW_FALL"] == pytest.approx(0.75e-9, abs=2e-12)
    assert found["TROW_PROG"] == pytest.approx(47.5e-9, abs=2e-12)


def test_row_parameters_take_the_program_rise_after_vsel():
    # a program rise before vsel is a read edge, so the record is not a read pair and a program
    with pytest.raises(ModelError, match="vsel does not rise between"):
        array_model.row_parameters(row_wave(program_rise=80e-9), 1.2, 3.0)


def test_row_parameters_need_both_rises():
    wave = row_wave()
    wave["v(wl)"] = np.where(wave["time"] > 200e-9, 0.0, wave["v(wl)"])
    with pytest.raises(ModelError, match="1 rises and 1 falls"):
        array_model.row_parameters(wave, 1.2, 3.0)
    del wave["v(vwl)"]
    with pytest.raises(ModelError, match=re.escape("v(vwl)")):
        array_model.row_parameters(wave, 1.2, 3.0)


# HEADER

def test_header_parameters_of_a_known_point():
    # 9 mA through 300 ohm is 2.7 V across the fuse, with 67.5 mV below it and 0.2325 V above
    values = {"v(bf15)": np.array([2.7675]), "v(xcolumn.f15)": np.array([0.0675]), "v(vprog)": np.array([3.0])}
    found = array_model.header_parameters(values)
    assert found["IPROG"] == pytest.approx(9e-3, rel=1e-9)
    assert found["RBIT"] == pytest.approx(7.5, rel=1e-9)
    assert found["VHEAD"] == pytest.approx(0.2325, rel=1e-9)


@pytest.mark.parametrize("values, match", [
    ({"v(bf15)": 2.0, "v(xcolumn.f15)": 2.0, "v(vprog)": 3.0}, "out of range"),
    ({"v(bf15)": 3.4, "v(xcolumn.f15)": 0.7, "v(vprog)": 3.0}, "do not lie between"),
    ({"v(bf15)": 2.7, "v(vprog)": 3.0}, re.escape("v(xcolumn.f15)")),
])
def test_header_parameters_refuse_a_bad_point(values, match):
    with pytest.raises(ModelError, match=match):
        array_model.header_parameters(values)


def test_strobe_fuses():
    text = array_model.strobe_fuses(500.0)
    assert text.startswith(".param rfuse0=900 rfuse1=150 rfuse2=650 ")
    assert "rfuse6=5e+08 rfuse7=275 rfuse8=500 rfuse9=300 " in text
    assert text.rstrip().endswith("rfuse15=300")


# ACCESS DECK

@pytest.mark.parametrize("token, value", [
    ("10u", 10e-6), ("1meg", 1e6), ("1e9", 1e9), ("'30n+edge'", 30.1e-9), ("{vdd}", 1.0), ("'2*edge-1p'", 199e-12),
])
def test_spice_value(token, value):
    assert array_model.spice_value(token, {"edge": 100e-12, "vdd": 1.0}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("token, match", [("'30n+rise'", "unknown parameter"), ("'30n+'", "unreadable"),
                                          ("'__import__(1)'", "unknown parameter")])
def test_spice_value_refuses(token, match):
    with pytest.raises(ModelError, match=match):
        array_model.spice_value(token, {"edge": 100e-12})


def test_access_stimulus_reads_the_access_bench():
    fuses, edges, clock, stop = array_model.access_stimulus(array_model.ACCESS_DECK.read_text())
    assert fuses == {(0, 0): 1e9, (0, 1): 300.0, (1, 0): 1000.0, (1, 1): 300.0}
    assert clock == pytest.approx((10.05e-9, 20e-9))
    assert stop == pytest.approx(175e-9)
    columns = [(t, index, level) for t, name, index, level in edges if name == "col"]
    assert columns == [(pytest.approx(t * 1e-9), c, v) for t, c, v in
                       [(70.05, 0, 1), (90.05, 0, 0), (90.05, 1, 1), (110.05, 1, 0), (130.05, 0, 1),
                        (150.05, 0, 0), (150.05, 1, 1), (170.05, 1, 0)]]
    assert {name for _, name, _, _ in edges} == {"ren", "wl", "col", "park", "sae"}
    assert edges == sorted(edges)


@pytest.mark.parametrize("edit, match", [
    (lambda text: re.sub(r"(?m)^\.include benches/clock\.spice$", "", text), "no clock"),
    (lambda text: text.replace(".param edge=100p", ".param edge=100p\nvclk clks 0 pulse(0 {vdd} 10n {edge} {edge} 9.9n 20n)"),
     "a pulse source"),
    (lambda text: re.sub(r"(?m)^\.param rfuse.*$", "", text), "no rfuse"),
    (lambda text: text.replace("xbpark park parkx", "xbpark parked parkx"), "not an input of the model"),
    (lambda text: text.replace("pwl(0 0 30n 0 '30n+edge' {vdd})", "pwl(0 0 30n 0 '30n+edge')"), "pwl of 5 values"),
])
def test_access_stimulus_refuses_a_garbled_deck(edit, match):
    text = array_model.ACCESS_DECK.read_text()
    edited = edit(text)
    assert edited != text
    with pytest.raises(ModelError, match=match):
        array_model.access_stimulus(edited)


def test_access_deck_takes_signoff_cells():
    deck = array_model.access_deck(array_model.ACCESS_DECK.read_text())
    lines = deck.splitlines()
    assert lines[0] == array_model.ACCESS_DECK.read_text().splitlines()[0]
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert not any(re.match(r"\.include\s+cells/", line) for line in lines)
    includes = [line.split()[1] for line in lines[3:] if line.startswith(".include")]
    assert includes == [str(ROOT / name) for name in ("benches/array_rows.spice", "build/views/bit_column_row_loads.spice",
                                                      "benches/clock.spice", "benches/decision_step.spice")]
    assert "wrdata array_access.txt" in deck


# WALK

def test_walk_fuses_hold_both_limits_everywhere():
    fuses, expected = array_model.walk_fuses()
    assert len(fuses) == len(expected) == 256
    for k in range(16):
        assert {fuses[k, c] for c in range(16)} >= {300.0, 1000.0}
        assert {fuses[r, k] for r in range(16)} >= {300.0, 1000.0}
    assert [place for place, ohms in fuses.items() if ohms > 1e6] == [array_model.OPEN_FUSE]
    assert fuses[array_model.PROGRAMMED_FUSE] == 300.0 and expected[array_model.PROGRAMMED_FUSE] == 1
    assert all(expected[place] == int(ohms > 500) for place, ohms in fuses.items() if place != array_model.PROGRAMMED_FUSE)


def walk_text(bits, extra=""):
    word = sum(bit << k for k, bit in enumerate(bits))
    return f"dout 1 50.0\nprogram 5 13 0.0095 340.0\nopened 5 13 2340.0\n{extra}q {word:064x}\ndone 10971.0\n"


def test_walk_record_and_misreads():
    _, expected = array_model.walk_fuses()
    bits = [expected[k % 16, k // 16] for k in range(256)]
    read, programs, opened = array_model.walk_record(walk_text(bits))
    assert read == bits
    assert programs == [(5, 13, pytest.approx(0.0095))]
    assert opened == [(5, 13, pytest.approx(2.34e-6))]
    assert array_model.walk_misreads(read, expected) == 0
    flipped = list(bits)
    flipped[16 * 13 + 5] ^= 1
    assert array_model.walk_misreads(flipped, expected) == 1
    # q taken row first, bit 16k + c, misreads most of the word
    transposed = [expected[k // 16, k % 16] for k in range(256)]
    assert array_model.walk_misreads(transposed, expected) > 50


@pytest.mark.parametrize("text, match", [
    ("q " + "x" * 64 + "\ndone 1.0\n", "not 256 known bits"),
    ("q " + "0" * 63 + "\ndone 1.0\n", "not 256 known bits"),
    ("q " + "0" * 64 + "\n", "no q or no done"),
    ("program 5 x 0.01 1.0\nq " + "0" * 64 + "\ndone 1.0\n", "unreadable"),
])
def test_walk_record_refuses_garbled_output(text, match):
    with pytest.raises(ModelError, match=match):
        array_model.walk_record(text)


@pytest.mark.parametrize("text, match", [
    ("dout 0 0.0\ndout x 81.2\nend 180.0\n", "unknown"),
    ("dout 0 0.0\ndout 1 81.2\n", "no end"),
    ("dout 0 0.0\ndout 1 soon\nend 180.0\n", "unreadable"),
])
def test_dout_record_refuses_garbled_output(text, match):
    with pytest.raises(ModelError, match=match):
        array_model.dout_record(text)


# ACCESS READS

def model_reads(delays):
    """The access bench's reads on the model, dout moving delays[n] after the nth select's clock edge."""
    _, edges, clock, stop = array_model.access_stimulus(array_model.ACCESS_DECK.read_text())
    launches = (70.05e-9, 90.05e-9, 130.05e-9, 150.05e-9)
    dout = [(0.0, 0)] + [(launch + delay, bit) for launch, delay, (*_, bit) in zip(launches, delays, array_access.READS)]
    wave = array_model.model_access_waves(edges, dout, clock, stop, 1.2)
    return array_model.timed_reads(wave, measure.rising_edges(wave["time"], wave["v(clk)"], 1.2), 1.2)


def test_timed_reads_time_each_read_from_its_clock_edge():
    reads = model_reads((11.55e-9, 10.95e-9, 11.45e-9, 10.9e-9))
    assert [(row, column, bit, read) for row, column, bit, read, _ in reads] == [
        (row, column, bit, bit) for row, column, bit in array_access.READS]
    assert [seconds for *_, seconds in reads] == pytest.approx([11.55e-9, 10.95e-9, 11.45e-9, 10.9e-9], abs=2e-12)


def test_timed_reads_need_dout_to_move():
    # the second read leaves dout high, so it cannot be timed
    with pytest.raises(MeasureError, match="does not move"):
        model_reads((11.55e-9, 30e-9, 11.45e-9, 10.9e-9))


@pytest.mark.parametrize("first, second", [(11.0e-9, 12.0e-9), (12.0e-9, 11.0e-9)])
def test_agreement_takes_the_worst_read_of_each(first, second):
    model = [(0, 0, 1, 1, first), (0, 1, 0, 0, second)]
    transistors = [(0, 0, 1, 1, 10.0e-9), (0, 1, 0, 0, 11.0e-9)]
    error, model_access, transistor_access = array_model.agreement(model, transistors)
    assert (model_access, transistor_access) == (12.0e-9, 11.0e-9)
    assert error == pytest.approx(100 / 11)
    with pytest.raises(ModelError, match="2 model reads against 1"):
        array_model.agreement(model, transistors[:1])


# MODEL IN ICARUS

def icarus(tmp_path, sources, *plusargs):
    vvp = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT), "-o", str(vvp), *map(str, sources)], check=True, timeout=30)
    return subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True, timeout=30)


def test_model_alone_reads_and_programs(tmp_path):
    # one fuse of each limit, a double select, and one program with its current and opening
    result = icarus(tmp_path, [MODEL, CASES / "array_model_check.sv"])
    assert result.returncode == 0
    assert "failures = 0" in result.stdout
    assert "FAIL" not in result.stdout


def test_walk_bench_refuses_a_garbled_fuse_file(tmp_path):
    (tmp_path / "fuses.txt").write_text("fuse 0 0 300\nfuse 0 1\n")
    result = icarus(tmp_path, SEQUENCER + [MODEL, BENCH], f"+fuses={tmp_path / 'fuses.txt'}")
    assert result.returncode != 0
    assert "unreadable line" in result.stdout + result.stderr
    missing = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=30)
    assert missing.returncode != 0
    assert "no +fuses=FILE given" in missing.stdout + missing.stderr


# COMMAND LINE

def run_model(*args):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "otter_fuse.array_model", *args], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=60)


def test_array_model_refuses_an_argument():
    result = run_model("--trip")
    assert result.returncode == 1
    assert "usage: python3 -m otter_fuse.array_model, not --trip" in result.stderr


def test_array_model_outside_signoff_names_its_bench():
    result = run_model()
    assert result.returncode == 1
    assert "signoff sim signoff/otter_fuse_array.toml array_model --corner NAME" in result.stderr
