import numpy as np
import pytest

from otter_fuse import measure, settling

NS = 1e-9


def record(step_ns=0.01):
    """The 300 ohm read of an mc record: row 1's edge at 45 ns, bf bumps by 20 mV at 48 ns,
    X - VG from 70 mV up to 220 mV at 50 ns and down through zero at 54 ns, 10 mV/ns after it."""
    t = np.arange(0.0, 70.0 + step_ns / 2, step_ns)
    difference = np.interp(t, [0.0, 45.0, 50.0, 53.0, 54.0, 60.0], [0.07, 0.07, 0.22, 0.01, 0.0, -0.06])
    bf = 0.030 + np.interp(t, [0.0, 46.0, 48.0, 51.0, 70.0], [0.0, 0.0, 0.02, -0.005, -0.005])
    g1 = np.interp(t, [0.0, 47.0, 51.0, 70.0], [0.0, 0.0, 0.9, 0.9])
    vg = np.full_like(t, 0.45)
    return {"time": t * NS, "v(bf)": bf, "v(xcore.x)": vg + difference, "v(vg)": vg, "v(g1)": g1}


def test_lift_figures_of_a_known_record():
    found = settling.lift_figures(record())
    assert found["bf_bump_mv"] == pytest.approx(20.0, abs=1e-6)
    assert found["x_before_mv"] == pytest.approx(70.0, abs=1e-6)
    assert found["x_peak_mv"] == pytest.approx(220.0, abs=1e-6)
    # g1 passes 0.8 V 8/9 of the way up its 4 ns ramp from 47 ns
    assert found["g1_on_ns"] == pytest.approx(2.0 + 4.0 * 8.0 / 9.0, abs=1e-6)
    assert found["margin_9ns_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["margin_9.9ns_mv"] == pytest.approx(9.0, abs=1e-6)


def test_held_time_is_row_ones_rise_past_the_level():
    assert settling.held_time(record()) == pytest.approx((2.0 + 4.0 * 8.0 / 9.0) * NS, abs=1e-15)


@pytest.mark.parametrize("name", ["v(bf)", "v(xcore.x)", "v(vg)", "v(g1)"])
def test_lift_needs_every_column(name):
    wave = record()
    del wave[name]
    with pytest.raises(measure.MeasureError, match=rf"no v\({name[2:-1]}\)"):
        settling.lift_figures(wave)


def test_lift_needs_row_one_to_rise():
    wave = record()
    wave["v(g1)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="no rise crossing"):
        settling.held_time(wave)


@pytest.mark.parametrize("flip_ohm", [436.3, 297.2, 999.0, 100.4])
def test_bisection_finds_the_flip(flip_ohm):
    tried = []

    def reads_one(ohms):
        tried.append(ohms)
        return ohms >= flip_ohm

    below, above = settling.bisect_flip(reads_one, 100.0, 1000.0, 1.0)
    assert below < flip_ohm <= above
    assert above - below <= 1.0
    assert tried[:2] == [100.0, 1000.0]


def test_bisection_refuses_ends_that_read_the_wrong_way():
    with pytest.raises(measure.MeasureError, match="100 ohm already reads 1"):
        settling.bisect_flip(lambda ohms: True, 100.0, 1000.0, 1.0)
    with pytest.raises(measure.MeasureError, match="1000 ohm still reads 0"):
        settling.bisect_flip(lambda ohms: False, 100.0, 1000.0, 1.0)


def test_the_records_follow_the_mc_deck_and_post():
    from benches import mc_post
    assert settling.LEAD == mc_post.LEAD
    assert settling.EDGE_300 + mc_post.HIGH - settling.STROBE_BEFORE == pytest.approx(mc_post.STROBE_300)
    assert settling.FLIP_HIGH == f"{mc_post.HIGH * 1e9:g}n"
