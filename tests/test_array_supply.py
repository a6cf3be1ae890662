import numpy as np
import pytest

from tests.test_posts import GARBLES, NS, assert_fails, figures, garble, pulse, pwl, run_post, write_record

# ARRAY SUPPLY BENCH
# The clock rises at 10 ns + 20 k, column 0 of row 0 is selected on the edge at 90 ns and row 1
# rises on the edge at 410 ns, so the window runs from 89 ns to 429 ns. The current is 900 uA
# before it and 2 mA after it, and inside it two levels and one triangle at the row edge.

WINDOW_NS = (89.0, 429.0)
DELAY_NS = 0.3
ROW_SPIKE_CHARGE = 0.5 * 0.2e-9 * 4e-3


def array_supply_record(vdd, levels_ua, stop_ns=430.0, wl1=True):
    t = np.round(np.arange(0, int(round(stop_ns / 0.05)) + 1) * 0.05, 6)
    middle = sum(WINDOW_NS) / 2
    points = [(WINDOW_NS[0] - 0.05, 900.0), (WINDOW_NS[0], levels_ua[0]), (middle, levels_ua[0]),
              (middle + 0.05, levels_ua[1]), (WINDOW_NS[1], levels_ua[1]), (WINDOW_NS[1] + 0.05, 2000.0)]
    current = pwl(t, points) * 1e-6
    row_edge = 410.0 + DELAY_NS
    current += pwl(t, [(row_edge, 0.0), (row_edge + 0.1, 4e-3), (row_edge + 0.2, 0.0)])
    clock = sum(pulse(t, 10.0 + 20.0 * k, 20.0 + 20.0 * k, vdd) for k in range(int(stop_ns // 20) + 1))
    columns = {
        "time": t * NS,
        "i(vdd)": -current,
        "v(clk)": clock,
        "v(xip.wl0)": pulse(t, 70.0 + DELAY_NS, 410.0 + DELAY_NS, vdd),
        "v(xip.wl1)": pulse(t, 410.0 + DELAY_NS, 800.0, vdd) if wl1 else np.zeros_like(t),
        "v(xip.col0)": pulse(t, 90.0 + DELAY_NS, 110.0 + DELAY_NS, vdd),
        "v(done)": np.zeros_like(t),
    }
    return {"array_supply.txt": columns}


def spike_ua():
    return ROW_SPIKE_CHARGE / ((WINDOW_NS[1] - WINDOW_NS[0]) * NS) * 1e6


@pytest.mark.parametrize("levels_ua", [(300.0, 500.0), (500.0, 300.0)])
@pytest.mark.parametrize("vdd", [0.9, 1.2])
def test_array_supply_average(tmp_path, levels_ua, vdd):
    write_record(tmp_path, array_supply_record(vdd, levels_ua))
    found = figures(run_post("array_supply_post", tmp_path, vdd))
    assert list(found) == ["idd_ua", "window_start_ns"]
    assert found["idd_ua"] == pytest.approx(400.0 + spike_ua(), rel=1e-4)
    assert found["window_start_ns"] == pytest.approx(WINDOW_NS[0], abs=1e-3)


def test_array_supply_spike_is_seen():
    assert spike_ua() == pytest.approx(1.176, rel=1e-3)


def test_array_supply_needs_the_row_edge(tmp_path):
    write_record(tmp_path, array_supply_record(1.2, (300.0, 500.0), wl1=False))
    assert_fails(run_post("array_supply_post", tmp_path, 1.2), "v(xip.wl1) has 0 rise edges")


def test_array_supply_needs_the_whole_window(tmp_path):
    write_record(tmp_path, array_supply_record(1.2, (300.0, 500.0), stop_ns=420.0))
    assert_fails(run_post("array_supply_post", tmp_path, 1.2), "not inside the record")


def test_array_supply_refuses_done_in_the_window(tmp_path):
    record = array_supply_record(1.2, (300.0, 500.0))
    columns = record["array_supply.txt"]
    columns["v(done)"] = pulse(columns["time"] / NS, 300.0, 800.0, 1.2)
    write_record(tmp_path, record)
    assert_fails(run_post("array_supply_post", tmp_path, 1.2), "done rose")


@pytest.mark.parametrize("column", ["i(vdd)", "v(clk)", "v(xip.wl0)", "v(xip.wl1)", "v(xip.col0)", "v(done)"])
def test_array_supply_needs_every_column(tmp_path, column):
    record = array_supply_record(1.2, (300.0, 500.0))
    del record["array_supply.txt"][column]
    write_record(tmp_path, record)
    assert_fails(run_post("array_supply_post", tmp_path, 1.2), column)


@pytest.mark.parametrize("how, message", GARBLES)
def test_array_supply_rejects_garbled_file(tmp_path, how, message):
    write_record(tmp_path, array_supply_record(1.2, (300.0, 500.0)))
    garble(tmp_path / "array_supply.txt", how)
    assert_fails(run_post("array_supply_post", tmp_path, 1.2), message)


def test_array_supply_needs_its_file(tmp_path):
    assert_fails(run_post("array_supply_post", tmp_path, 1.2), "no such file")
