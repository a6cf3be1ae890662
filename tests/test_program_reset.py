import numpy as np
import pytest

from benches import program_post
from otter_fuse.measure import MeasureError
from tests.test_posts import GARBLES, NS, garble, pwl, run_post, write_wrdata
from tests.test_program import assert_fails, assert_spikes, device_columns, drop_column, figure_values, pulse, timebase

VPROG = 3.6
MA = 1e-3


# RECORDS
# Times are in ns on the 0.5 ns grid of the program records. rst_n drops pulse and vsel at
# 150 ns, vwl runs down from vprog to VDD by 190 ns, dips 10% under VDD at 200 ns and is back
# within 5% at 205 ns, and the walk's first row rises at 250 ns. The current into VDD has a
# 5 mA spike at 30 ns, before the reset, which no figure may take in, and two triangles after it.

RESET_NS = 150.0
ROW_NS = 250.0
BACK_NS = 205.0
TRIANGLES = [(170.0, 10.0, 1.5), (220.0, 6.0, 2.0)]    # start, width and peak in mA


def vwl_wave(t, vdd, low_until=200.0, back=210.0):
    return pwl(t, [(0.0, vdd), (20.0, vdd), (40.0, VPROG), (RESET_NS, VPROG), (190.0, vdd), (200.0, 0.9 * vdd),
                   (low_until, 0.9 * vdd), (back, vdd), (t[-1], vdd)])


def supply_current(t, triangles=TRIANGLES):
    """i(vdd), -0.1 mA as VDD supplies the IP, with positive triangles where current flows into VDD."""
    points = [(0.0, -0.1 * MA), (29.5, -0.1 * MA), (30.0, 5.0 * MA), (30.5, -0.1 * MA),
              (159.5, -0.1 * MA), (160.0, -5.0 * MA), (160.5, -0.1 * MA)]
    for start, width, peak in triangles:
        points += [(start - 0.5, -0.1 * MA), (start, 0.0), (start + width / 2, peak * MA), (start + width, 0.0),
                   (start + width + 0.5, -0.1 * MA)]
    return pwl(t, sorted(points))


def reset_record(folder, vdd, triangles=TRIANGLES, vwl=None, row_ns=ROW_NS, stop_ns=300.0):
    t = timebase(stop_ns)
    driven = {
        "v(xip.pulse)": pulse(t, 50.0, RESET_NS, vdd),
        "v(xip.vsel)": pulse(t, 20.0, RESET_NS, vdd),
        "v(xip.vwl)": vwl_wave(t, vdd) if vwl is None else vwl(t, vdd),
        "v(xip.wl0)": pulse(t, row_ns, row_ns + 20.0, vdd) if row_ns < stop_ns else np.zeros_like(t),
    }
    columns, _, hv_node = device_columns(t, vdd, driven, program_post.instance_nodes("program_reset.sp"))
    columns["i(vdd)"] = supply_current(t, triangles)
    write_wrdata(folder / "program.txt", {"time": t * NS, **columns})
    return hv_node


def charge_pc(triangles):
    return sum(width * peak / 2 for _, width, peak in triangles)   # ns times mA


# FIGURES

@pytest.mark.parametrize("vdd, triangles", [
    (1.32, TRIANGLES),
    (0.9, TRIANGLES[::-1]),
    (1.2, [(170.0, 10.0, 1.5), (220.0, 6.0, 0.75)]),
])
def test_program_reset_figures(tmp_path, vdd, triangles):
    reset_record(tmp_path, vdd, triangles)
    result = run_post("program_reset_post", tmp_path, vdd)
    found = figure_values(result)
    assert [name for name, _ in found] == ["reverse_ma", "reverse_pc", "overstress_lv_v", "overstress_hv_v",
                                           "vwl_settle_ns", "vwl_margin_ns"]
    values = dict(found)
    assert values["reverse_ma"] == pytest.approx(max(peak for _, _, peak in triangles), rel=1e-6)
    assert values["reverse_pc"] == pytest.approx(charge_pc(triangles), rel=1e-6)
    assert values["vwl_settle_ns"] == pytest.approx(BACK_NS - RESET_NS, abs=1e-6)
    assert values["vwl_margin_ns"] == pytest.approx(ROW_NS - BACK_NS, abs=1e-6)
    assert_spikes(result, values)


def test_program_reset_without_current_into_vdd(tmp_path):
    reset_record(tmp_path, 1.2, triangles=[])
    values = dict(figure_values(run_post("program_reset_post", tmp_path, 1.2)))
    assert values["reverse_ma"] == 0
    assert values["reverse_pc"] == 0


def test_program_reset_margin_goes_negative(tmp_path):
    # vwl is still 10% low as the row rises at 250 ns, and back within 5% at 260 ns
    reset_record(tmp_path, 1.2, vwl=lambda t, vdd: vwl_wave(t, vdd, low_until=255.0, back=265.0))
    values = dict(figure_values(run_post("program_reset_post", tmp_path, 1.2)))
    assert values["vwl_settle_ns"] == pytest.approx(260.0 - RESET_NS, abs=1e-6)
    assert values["vwl_margin_ns"] == pytest.approx(-10.0, abs=1e-6)


def test_program_reset_fails_when_vwl_never_returns(tmp_path):
    reset_record(tmp_path, 1.2, vwl=lambda t, vdd: vwl_wave(t, vdd, low_until=300.0, back=301.0))
    assert_fails(run_post("program_reset_post", tmp_path, 1.2), "no fall crossing of 0")


def test_program_reset_needs_the_walk(tmp_path):
    reset_record(tmp_path, 1.2, row_ns=400.0)
    assert_fails(run_post("program_reset_post", tmp_path, 1.2), "no rise crossing of 0.6")


# INPUTS

def test_program_reset_needs_its_record(tmp_path):
    reset_record(tmp_path, 1.2)
    (tmp_path / "program.txt").unlink()
    assert_fails(run_post("program_reset_post", tmp_path, 1.2), "o such file")


@pytest.mark.parametrize("vector", ["v(xip.vsel)", "v(xip.vwl)", "v(xip.wl0)", "v(xip.pulse)", "i(vdd)"])
def test_program_reset_needs_every_column(tmp_path, vector):
    reset_record(tmp_path, 1.2)
    drop_column(tmp_path / "program.txt", vector)
    assert_fails(run_post("program_reset_post", tmp_path, 1.2), vector)


def test_program_reset_needs_every_device_node(tmp_path):
    hv_node = reset_record(tmp_path, 1.2)
    drop_column(tmp_path / "program.txt", f"v({hv_node})")
    assert_fails(run_post("program_reset_post", tmp_path, 1.2), f"record lacks 1 device nodes: v({hv_node})")


@pytest.mark.parametrize("how, message", GARBLES)
def test_program_reset_rejects_garbled_record(tmp_path, how, message):
    reset_record(tmp_path, 1.2)
    garble(tmp_path / "program.txt", how)
    assert_fails(run_post("program_reset_post", tmp_path, 1.2), message)


def test_program_reset_needs_vdd(tmp_path):
    reset_record(tmp_path, 1.2)
    assert_fails(run_post("program_reset_post", tmp_path, None), "SIGNOFF_VDD")


def test_program_reset_folder_from_the_argument(tmp_path):
    reset_record(tmp_path, 1.2)
    values = dict(figure_values(run_post("program_reset_post", tmp_path, 1.2, via="argument")))
    assert values["vwl_margin_ns"] == pytest.approx(ROW_NS - BACK_NS, abs=1e-6)


# RETURN OF VWL IN THE PROGRAM BENCH

@pytest.mark.parametrize("vdd, low_until, back, settle, margin", [
    (1.2, 200.0, 210.0, 55.0, 45.0),
    (0.9, 230.0, 240.0, 85.0, 15.0),
    (1.32, 255.0, 265.0, 110.0, -10.0),
])
def test_vwl_return(vdd, low_until, back, settle, margin):
    t = timebase(300.0)
    found = program_post.vwl_return(t * NS, vwl_wave(t, vdd, low_until, back), RESET_NS * NS,
                                    pulse(t, ROW_NS, 270.0, vdd), vdd)
    assert np.array(found) / NS == pytest.approx([settle, margin], abs=1e-6)


def test_vwl_return_takes_the_last_excursion_before_the_row():
    # a 7% dip at 230 ns after vwl was back at 205 ns, outside 5% until 232 - 10/7 ns
    t = timebase(300.0)
    vwl = vwl_wave(t, 1.2) - pwl(t, [(0.0, 0.0), (228.0, 0.0), (230.0, 0.07 * 1.2), (232.0, 0.0), (300.0, 0.0)])
    settle, margin = program_post.vwl_return(t * NS, vwl, RESET_NS * NS, pulse(t, ROW_NS, 270.0, 1.2), 1.2)
    back = 232.0 - 10.0 / 7.0
    assert settle / NS == pytest.approx(back - RESET_NS, abs=1e-6)
    assert margin / NS == pytest.approx(ROW_NS - back, abs=1e-6)


def test_vwl_return_needs_the_row_after_vsel():
    t = timebase(300.0)
    with pytest.raises(MeasureError, match="no rise crossing"):
        program_post.vwl_return(t * NS, vwl_wave(t, 1.2), RESET_NS * NS, pulse(t, 100.0, 120.0, 1.2), 1.2)


def test_program_reset_refuses_a_run_in_which_row_4_rises(tmp_path):
    reset_record(tmp_path, 1.2)
    path = tmp_path / "program.txt"
    names = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1)
    table[:, names.index("v(xip.wl4)")] = pulse(table[:, 0] / NS, 260.0, 280.0, 1.2)
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")
    assert_fails(run_post("program_reset_post", tmp_path, 1.2), "row 4 rose at 260.00 ns, but otter_fuse_rows holds")
