import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from otter_fuse import model
from otter_fuse.measure import MeasureError

# A column of known parameters, written with the model's own equations
VBL, RCL, RSEL, RB, RX, WELL = 0.035, 1100.0, 75.0, 1200.0, 18.0e3, 2.0e-9
TRIP = 600.0
ITRIP = VBL / (TRIP + RSEL) + VBL / RB


def sweep(ohms=None, select=RSEL):
    ohms = np.arange(100.0, 2001.0, 1.0) if ohms is None else ohms
    trip_current = VBL / (TRIP + select) + VBL / RB
    open_bitline = VBL + RCL * trip_current
    conductance = 1 / (ohms + select) + 1 / RB
    column = conductance * open_bitline / (1 + conductance * RCL)
    bitline = open_bitline - RCL * column
    fuse = bitline / (ohms + select)
    vg = np.full_like(ohms, 0.47)
    # The bit device takes a third of the select and the isolation the rest, so f0 alone is
    # not the select's drop.
    return {
        "res-sweep": ohms,
        "v(xcore.x)": vg + (trip_current - column) * RX,
        "v(vg)": vg,
        "v(bl)": bitline,
        "v(xcolumn.f0)": fuse * select / 3,
        "i(vcol)": fuse,
        "i(vj)": np.full_like(ohms, WELL),
    }


# M1 carries the trip current plus nothing, M2 the column's, and the well current comes from vdd too
SUPPLY = 2 * ITRIP + WELL


def settled_wave(difference=0.0):
    time = np.linspace(0, 240e-9, 2401)
    return {"time": time, "v(xcore.x)": np.full_like(time, 0.47 + difference), "v(vg)": np.full_like(time, 0.47),
            "i(vdd)": np.full_like(time, -SUPPLY), "i(vj)": np.full_like(time, WELL)}


# DC SWEEP AND SUPPLY

def test_dc_trip_and_column_recover_the_column():
    trip = model.dc_trip(sweep())
    assert trip["RTRIP"] == pytest.approx(TRIP, rel=1e-3)
    assert trip["VBL"] == pytest.approx(VBL, rel=1e-3)
    assert trip["RSEL"] == pytest.approx(RSEL, rel=1e-3)
    assert trip["IJ"] == pytest.approx(WELL)
    assert trip["VG"] == pytest.approx(0.47)
    supply, well = model.settled_supply(settled_wave())
    assert (supply, well) == pytest.approx((SUPPLY, WELL), rel=1e-6)
    found = model.column_parameters(sweep(), trip, supply, well)
    assert found["RB"] == pytest.approx(RB, rel=0.01)
    assert found["IREF"] == pytest.approx(ITRIP + WELL, rel=1e-3)
    assert found["RX"] == pytest.approx(RX, rel=0.01)
    assert found["RCL"] == pytest.approx(RCL, rel=0.02)


def test_column_parameters_follow_the_supply():
    # a supply 10 uA higher reads as 5 uA more bleed, so the bleed falls
    trip = model.dc_trip(sweep())
    higher = model.column_parameters(sweep(), trip, SUPPLY + 10e-6, WELL)
    assert higher["RB"] < 0.9 * RB
    assert higher["IREF"] == pytest.approx(ITRIP + WELL + 5e-6, rel=1e-3)


def test_settled_supply_needs_x_at_vg():
    with pytest.raises(model.ModelError, match="not read at the trip"):
        model.settled_supply(settled_wave(0.05))
    short = {name: values[:1000] for name, values in settled_wave().items()}
    with pytest.raises(model.ModelError, match="does not reach"):
        model.settled_supply(short)


@pytest.mark.parametrize("select", [40.0, 160.0])
def test_dc_trip_takes_the_select_from_the_bitline(select):
    # the whole drop from bl to vss over the fuse current, less the fuse
    trip = model.dc_trip(sweep(select=select))
    assert trip["RTRIP"] == pytest.approx(TRIP, rel=1e-3)
    assert trip["RSEL"] == pytest.approx(select, rel=1e-3)
    assert trip["FUSE"] == pytest.approx(VBL / (TRIP + select), rel=1e-3)


def test_dc_trip_select_of_a_two_point_sweep():
    # bl 50 mV over 100 uA is 500 ohm, and the trip halfway at 450 ohm leaves 50 ohm
    data = {"res-sweep": np.array([400.0, 500.0]), "v(xcore.x)": np.array([0.46, 0.48]),
            "v(vg)": np.array([0.47, 0.47]), "v(bl)": np.array([0.048, 0.052]),
            "v(xcolumn.f0)": np.array([0.001, 0.001]), "i(vcol)": np.array([105e-6, 95e-6]),
            "i(vj)": np.array([1e-9, 1e-9])}
    trip = model.dc_trip(data)
    assert (trip["RTRIP"], trip["VBL"], trip["FUSE"]) == pytest.approx((450.0, 0.05, 100e-6), rel=1e-9)
    assert trip["RSEL"] == pytest.approx(50.0, rel=1e-9)


def test_dc_trip_refuses_a_select_out_of_range():
    data = sweep()
    data["v(bl)"] = data["v(bl)"] * 0.5
    with pytest.raises(model.ModelError, match="select .* out of range"):
        model.dc_trip(data)


@pytest.mark.parametrize("column", ["i(vj)", "v(bl)", "v(xcolumn.f0)", "i(vcol)"])
def test_dc_trip_needs_every_column(column):
    data = sweep()
    del data[column]
    with pytest.raises(model.ModelError, match=re.escape(column)):
        model.dc_trip(data)


def test_dc_trip_does_not_take_the_old_bitline():
    data = sweep()
    data["v(xcore.bl)"] = data.pop("v(bl)")
    with pytest.raises(model.ModelError, match=re.escape("v(bl)")):
        model.dc_trip(data)


def test_dc_trip_needs_one_crossing():
    with pytest.raises(model.ModelError, match="0 times"):
        model.dc_trip(sweep(np.arange(700.0, 1001.0, 1.0)))
    data = sweep()
    data["v(xcore.x)"] = data["v(vg)"] + 0.01 * np.sin(data["res-sweep"] / 20)
    with pytest.raises(model.ModelError, match="not once"):
        model.dc_trip(data)


def test_dc_trip_refuses_a_falling_sweep():
    data = {name: values[::-1] for name, values in sweep().items()}
    with pytest.raises(model.ModelError, match="does not rise"):
        model.dc_trip(data)


# SMALL SIGNAL

def test_pole_time_constant_of_one_pole():
    tau = 2.2e-9
    frequency = np.logspace(6, 11, 201)
    gain = 5e-3 / np.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)
    assert model.pole_time_constant(frequency, gain) == pytest.approx(tau, rel=0.01)


def test_pole_time_constant_needs_a_fall():
    frequency = np.logspace(6, 8, 21)
    with pytest.raises(model.ModelError, match="never falls"):
        model.pole_time_constant(frequency, np.ones_like(frequency))
    with pytest.raises(model.ModelError, match="unequal"):
        model.pole_time_constant(frequency, np.ones(5))
    with pytest.raises(model.ModelError, match="positive"):
        model.pole_time_constant(frequency, np.full_like(frequency, np.nan))


# DECISION LAW

def test_decision_law_fits_each_bit():
    vdd = 0.9
    reads = []
    for dv in (0.3, 0.1, 0.01):
        reads.append((dv, 2.0e-9 + 0.15e-9 * math.log(vdd / dv), 0.9e-9, 1))
        reads.append((-dv, 0.2e-9 + 0.35e-9 * math.log(vdd / dv), 1.4e-9, 0))
    t0, tau, latch = model.decision_law(reads, 1, vdd)
    assert (t0, tau, latch) == pytest.approx((2.0e-9, 0.15e-9, 0.9e-9), rel=1e-6)
    t0, tau, latch = model.decision_law(reads, 0, vdd)
    assert (t0, tau, latch) == pytest.approx((0.2e-9, 0.35e-9, 1.4e-9), rel=1e-6)


def test_decision_law_keeps_t0_and_tau_at_or_above_zero():
    logs = np.log(0.9 / np.array([0.3, 0.1, 0.03, 0.01]))
    # delays that fall as dV shrinks: a flat law at their mean, not the free line's intercept
    falling = 2.2e-9 - 0.02e-9 * logs
    assert model.fit_law(logs, falling) == pytest.approx((float(np.mean(falling)), 0.0), rel=1e-9)
    # a steep law whose free line crosses zero below the strobes: a line through the origin
    steep = -0.1e-9 + 0.3e-9 * logs
    t0, tau = model.fit_law(logs, steep)
    assert t0 == 0.0
    assert tau == pytest.approx(float(np.dot(logs, steep) / np.dot(logs, logs)))
    with pytest.raises(model.ModelError, match="negative"):
        model.fit_law(logs, -1e-9 - 0.1e-9 * logs)


def test_decision_law_takes_the_latch_from_sharp_strobes():
    reads = [(0.2, 2e-9, 0.8e-9, 1), (0.01, 3e-9, 4e-9, 1)]
    assert model.decision_law(reads, 1, 0.9)[2] == pytest.approx(0.8e-9)


def test_decision_law_needs_two_strobes_over_a_span():
    with pytest.raises(model.ModelError, match="only 1"):
        model.decision_law([(0.2, 2e-9, 1e-9, 1)], 1, 0.9)
    with pytest.raises(model.ModelError, match="span"):
        model.decision_law([(0.2, 2e-9, 1e-9, 1), (0.21, 2e-9, 1e-9, 1)], 1, 0.9)


# STROBE RECORD

def strobe_wave(vdd=0.9):
    time = np.arange(0.0, 201e-9, 0.05e-9)

    def pulse(start, stop):
        return np.where((time >= start) & (time < stop), vdd, 0.0)

    wave = {"time": time, "v(vg)": np.full_like(time, 0.47)}
    for row in range(model.STROBE_ROWS):
        wave[f"v(wl{row})"] = pulse(40e-9 + 20e-9 * row, 60e-9 + 20e-9 * row)
    wave["v(sae)"] = sum(pulse(50e-9 + 20e-9 * row, 60e-9 + 20e-9 * row) for row in range(model.STROBE_ROWS))
    x = np.full_like(time, 0.47)
    outp = np.zeros_like(time)
    outn = np.zeros_like(time)
    dout = np.zeros_like(time)
    for row in range(model.STROBE_ROWS):
        bit = 1 - row % 2
        strobe = 50e-9 + 20e-9 * row
        x[(time >= strobe - 10e-9) & (time < strobe + 10e-9)] = 0.47 + (0.1 if bit else -0.1)
        output = outp if bit else outn
        output[(time >= strobe + 2e-9) & (time < strobe + 10e-9)] = vdd
        dout[time >= strobe + 3e-9] = bit * vdd
    wave.update({"v(xcore.x)": x, "v(xcore.outp)": outp, "v(xcore.outn)": outn, "v(dout)": dout})
    return wave


def test_strobe_delays_of_a_known_record():
    reads = model.strobe_delays(strobe_wave(), 0.9)
    assert len(reads) == model.STROBE_ROWS
    for row, (dv, decided, latch, bit) in enumerate(reads):
        assert bit == 1 - row % 2
        assert dv == pytest.approx(0.1 if bit else -0.1)
        assert decided == pytest.approx(2e-9, abs=0.06e-9)
        assert latch == pytest.approx(1e-9, abs=0.06e-9)


def test_strobe_delays_skips_a_strobe_that_leaves_dout():
    wave = strobe_wave()
    time = wave["time"]
    # the third read decides as the second did, so dout stays low, and the fourth leaves it there
    wave["v(dout)"] = np.where((time >= 93e-9) & (time < 113e-9), 0.0, wave["v(dout)"])
    reads = model.strobe_delays(wave, 0.9)
    assert len(reads) == model.STROBE_ROWS - 2
    assert [bit for *_, bit in reads] == [1, 0, 1, 0, 1, 0]


# MODEL BENCH OUTPUT

EDGES = """wl 0000000000000000 10.0000
dout 0 0.0000
sae 0 10.0000
wl 0000000000000001 90.0000
sae 1 100.0000
dout 1 103.2500
sae 0 110.0000
wl 0000000000000010 110.0000
sae 1 120.0000
dout 0 122.0000
sae 0 130.0000
wl 0000000000000000 130.0000
end 140.0000
"""


def test_model_edges_and_waves():
    wordlines, strobes, dout, end = model.model_edges(EDGES)
    assert wordlines[1] == (pytest.approx(90e-9), "1" + "0" * 15)
    assert strobes[1] == (pytest.approx(100e-9), 1)
    assert end == pytest.approx(140e-9)
    time, lines, sae, wave = model.model_waves(wordlines, strobes, dout, end, 1.2)
    levels = [np.interp(t, time, wave) for t in (103.0e-9, 103.3e-9, 121.9e-9, 122.1e-9)]
    assert levels == pytest.approx([0, 1.2, 1.2, 0])
    assert np.interp(100e-9, time, lines[0]) == pytest.approx(1.2)
    assert np.interp(100e-9, time, lines[1]) == pytest.approx(0.0)
    assert np.interp(115e-9, time, lines[1]) == pytest.approx(1.2)
    assert [np.interp(t, time, sae) for t in (99e-9, 105e-9, 115e-9)] == pytest.approx([0, 1.2, 0])


@pytest.mark.parametrize("text, match", [
    (EDGES.replace("dout 1 103.2500", "dout x 103.2500"), "unknown"),
    (EDGES.replace("sae 1 100.0000", "sae z 100.0000"), "unknown"),
    (EDGES.replace("0000000000000010 110", "00000000000010 110"), "16 known bits"),
    (EDGES.replace("end 140.0000", "end later"), "unreadable"),
    (EDGES.replace("end 140.0000\n", ""), "no end"),
])
def test_model_edges_refuses_garbled_output(text, match):
    with pytest.raises(model.ModelError, match=match):
        model.model_edges(text)


def access_reads(delays):
    """Ten reads of 20 ns with the strobe 10 ns in; dout follows the access bench's bits."""
    lines, strobes, events, bit = [], [(0.0, 0)], [(0.0, 0)], 0
    for row in range(model.ACCESS_ROWS):
        start = 90e-9 + 20e-9 * row
        lines.append((start, "".join("1" if k == row else "0" for k in range(16))))
        strobes += [(start + 10e-9, 1), (start + 20e-9, 0)]
        if model.ACCESS_EXPECTED[row] != bit:
            bit = model.ACCESS_EXPECTED[row]
            events.append((start + 10e-9 + delays.get(row, 2.5e-9), bit))
    lines.append((290e-9, "0" * 16))
    return lines, strobes, events


def test_access_and_misreads_of_model_waves():
    for delays in ({2: 3.2e-9, 7: 2.9e-9}, {2: 2.9e-9, 7: 3.2e-9}):
        lines, strobes, events = access_reads(delays)
        time, wordlines, sae, dout = model.model_waves(lines, strobes, events, 300e-9, 0.9)
        access, decision, misreads = model.access_and_misreads(time, wordlines, sae, dout, 0.9)
        assert access == pytest.approx(13.2e-9, abs=2e-12)
        assert decision == pytest.approx(3.2e-9, abs=2e-12)
        assert misreads == 0
    flipped = [(t, 1 - b) if t > 0 else (t, b) for t, b in events]
    time, wordlines, sae, dout = model.model_waves(lines, strobes, flipped, 300e-9, 0.9)
    assert model.access_and_misreads(time, wordlines, sae, dout, 0.9)[2] == model.ACCESS_ROWS


def with_clock(time, waves, lead):
    """The waves on a time base that also holds the clock's rising edges, lead before every 20 ns
    from 90 ns, and those edges, as the digital clock's vectors give them."""
    rises = 90e-9 - lead + 20e-9 * np.arange(-4, 11)
    grid = np.unique(np.concatenate([time, rises]))
    return grid, [np.interp(grid, time, wave) for wave in waves], rises


@pytest.mark.parametrize("lead", [1.7e-9, 3.4e-9])
def test_access_and_misreads_from_the_clock(lead):
    # the worst read's dout moves 13.2 ns after its wordline and lead after the clock edge before it
    lines, strobes, events = access_reads({2: 3.2e-9, 7: 2.9e-9})
    time, wordlines, sae, dout = model.model_waves(lines, strobes, events, 300e-9, 0.9)
    grid, waves, clock = with_clock(time, wordlines + [sae, dout], lead)
    access, decision, misreads = model.access_and_misreads(grid, waves[:-2], waves[-2], waves[-1], 0.9, clock=clock)
    assert access == pytest.approx(13.2e-9 + lead, abs=2e-12)
    assert decision == pytest.approx(3.2e-9, abs=2e-12)
    assert misreads == 0
    without = model.access_and_misreads(grid, waves[:-2], waves[-2], waves[-1], 0.9)[0]
    assert without == pytest.approx(13.2e-9, abs=2e-12)


def test_access_and_misreads_needs_a_clock_edge_before_the_reads():
    lines, strobes, events = access_reads({})
    time, wordlines, sae, dout = model.model_waves(lines, strobes, events, 300e-9, 0.9)
    grid, waves, clock = with_clock(time, wordlines + [sae, dout], 1.7e-9)
    clock = clock[clock >= 95e-9]
    with pytest.raises(MeasureError, match="before any clock edge"):
        model.access_and_misreads(grid, waves[:-2], waves[-2], waves[-1], 0.9, clock=clock)


def test_access_and_misreads_needs_a_dout_edge():
    lines, strobes, _ = access_reads({})
    time, wordlines, sae, dout = model.model_waves(lines, strobes, [(0.0, 0)], 300e-9, 0.9)
    with pytest.raises(MeasureError):
        model.access_and_misreads(time, wordlines, sae, dout, 0.9)


def test_spice_number():
    assert model.spice_number("1k") == 1000.0
    assert model.spice_number("1e9") == 1e9
    assert model.spice_number("300") == 300.0
    assert model.spice_number("2meg") == 2e6
    with pytest.raises(model.ModelError):
        model.spice_number("1 k")


def test_access_fuses_reads_the_access_bench():
    assert model.access_fuses() == [1000.0, 300.0, 800.0, 1e9, 800.0, 10e3, 1e9, 300.0, 1000.0] + [300.0] * 7


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("rfuse15=300", ""),
    lambda text: text.replace("rfuse1=300", "rfuse14=300"),
])
def test_access_fuses_needs_every_row(tmp_path, monkeypatch, edit):
    (tmp_path / "benches").mkdir()
    text = (model.ROOT / "benches" / "access_reads.spice").read_text()
    edited = edit(text)
    assert edited != text
    (tmp_path / "benches" / "access_reads.spice").write_text(edited)
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(model.ModelError, match="rfuse0 to rfuse15"):
        model.access_fuses()


def test_access_fuses_needs_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError, match="access_reads.spice"):
        model.access_fuses()


# COMMAND LINE

def run_model(*args):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "otter_fuse.model", *args], capture_output=True, text=True,
                          env=environment, cwd=model.ROOT, timeout=60)


def test_model_refuses_an_unknown_argument():
    result = run_model("--trips")
    assert result.returncode == 1
    assert "usage: python3 -m otter_fuse.model [--trip], not --trips" in result.stderr


@pytest.mark.parametrize("args, bench", [((), "model"), (("--trip",), "model_dc")])
def test_model_outside_signoff_names_its_bench(args, bench):
    result = run_model(*args)
    assert result.returncode == 1
    assert f"signoff sim signoff/otter_fuse.toml {bench} --corner NAME" in result.stderr
