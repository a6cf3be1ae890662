import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from otter_fuse import array_mc, array_mc_record, measure
from tests.test_posts import GARBLES, assert_fails, edge, figures, garble, pulse, run_post, timebase, write_record

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NS = 1e-9
VDD = 0.9
STROBES_NS = (55.0, 75.0, 115.0, 135.0)
READ_STARTS_NS = (45.0, 65.0, 105.0, 125.0)
# each select line's windows, and its gate's delays after the line's edges
SELECT_WINDOWS_NS = {"col0": ((45.0, 65.0), (105.0, 125.0)), "col1": ((65.0, 85.0), (125.0, 145.0)),
                     "park": ((5.0, 45.0), (85.0, 105.0))}
GATES = {"col0": "v(xselect0.cs)", "col1": "v(xselect1.cs)", "park": "v(xpark.cs)"}


# TRANSIENT RECORD
# X - VG sits at each read's signal from 5 ns before its strobe to the strobe's end, and at 0.3 V
# of the wrong sign elsewhere, so a strobe taken at the wrong time shows at once.

def tran_record(bits=(1, 0, 1, 0), signals_mv=(60.0, -40.0, 25.0, -30.0)):
    t = timebase(147.0)
    sae = sum(edge(t, strobe + 0.1, 0.0, VDD) - edge(t, strobe + 10.1, 0.0, VDD) for strobe in STROBES_NS)
    difference = np.zeros_like(t)
    for strobe, signal in zip(STROBES_NS, signals_mv):
        inside = (t >= strobe - 5.0) & (t <= strobe + 10.0)
        difference[inside] = signal * 1e-3
        before = (t >= strobe - 10.0) & (t < strobe - 5.0)
        difference[before] = -np.sign(signal) * 0.3
    dout = np.zeros_like(t)
    level = 0
    for bit, start in zip(bits, READ_STARTS_NS):
        if bit != level:
            dout += edge(t, start + 12.0, 0.0, (bit - level) * VDD)
            level = bit
    vg = np.full_like(t, 0.45)
    record = {"time": t * NS, "v(sae)": sae, "v(dout)": dout, "v(xcore.x)": vg + difference, "v(vg)": vg}
    record.update(select_record(t))
    return record


def select_record(t, turn_on_ns=1.0, turn_off_ns=0.2, park_on_ns=1.0):
    """Select lines, and their gates turning on and off the given delays after the lines' edges."""
    found = {}
    for name, windows in SELECT_WINDOWS_NS.items():
        on = park_on_ns if name == "park" else turn_on_ns
        found[f"v({name})"] = sum(pulse(t, start, stop, VDD) for start, stop in windows)
        found[GATES[name]] = sum(pulse(t, start + on, stop + turn_off_ns, VDD) for start, stop in windows)
    return found


def fuse_current(ohms):
    # linear in R, so that the interpolated currents come out exact: 70 uA at 550 ohm
    return 70e-6 - 0.05e-6 * (ohms - 550.0)


def sweep_record(trip_ohm=600.0, stop_ohm=800.0):
    ohms = np.arange(400.0, stop_ohm + 1.0, 20.0)
    bf = np.full_like(ohms, 0.1)
    vg = np.full_like(ohms, 0.45)
    return {"res-sweep": ohms, "v(xcore.x)": vg + 1e-4 * (ohms - trip_ohm), "v(vg)": vg,
            "v(bf0)": bf, "v(xcolumn0.f0)": bf - fuse_current(ohms) * ohms}


def good_record(**sweep):
    return {"array_mc_tran.txt": tran_record(), "array_mc_sweep.txt": sweep_record(**sweep)}


def test_read_figures_of_a_known_record():
    misreads, signal, lines, (margin_300, margin_1k) = array_mc.read_figures(tran_record(), VDD)
    assert misreads == 0
    assert signal == pytest.approx(0.025, abs=1e-9)
    assert margin_300 == pytest.approx(0.030, abs=1e-9)
    assert margin_1k == pytest.approx(0.025, abs=1e-9)
    assert lines[0] == "row 0 column 0: expected 1, read 1, X - VG 60.00 mV"
    assert lines[3] == "row 1 column 1: expected 0, read 0, X - VG -30.00 mV"


@pytest.mark.parametrize("signals, least", [
    ((60.0, -40.0, 25.0, -30.0), 25.0),
    ((25.0, -40.0, 60.0, -30.0), 25.0),
    ((60.0, -12.0, 25.0, -30.0), 12.0),
])
def test_signal_is_the_least_magnitude_in_any_order(signals, least):
    signal = array_mc.read_figures(tran_record(signals_mv=signals), VDD)[1]
    assert signal == pytest.approx(least * 1e-3, abs=1e-9)


@pytest.mark.parametrize("signals, margin_300, margin_1k", [
    ((60.0, -40.0, 25.0, -30.0), 30.0, 25.0),
    ((25.0, -30.0, 60.0, -40.0), 30.0, 25.0),
    ((60.0, 12.0, -25.0, -30.0), -12.0, -25.0),
])
def test_margins_are_signed_and_least_in_any_order(signals, margin_300, margin_1k):
    found = array_mc.margins([signal * 1e-3 for signal in signals])
    assert found == pytest.approx((margin_300 * 1e-3, margin_1k * 1e-3), abs=1e-12)


def test_margins_need_every_read():
    with pytest.raises(measure.MeasureError, match="3 sense signals for 4 reads"):
        array_mc.margins([0.06, -0.04, 0.025])


def test_misreads_count_each_wrong_bit():
    assert array_mc.read_figures(tran_record(bits=(1, 1, 1, 0)), VDD)[0] == 1
    assert array_mc.read_figures(tran_record(bits=(0, 1, 0, 1)), VDD)[0] == 4


@pytest.mark.parametrize("trip_ohm, offset", [(600.0, -2.5 / 70.0), (500.0, 2.5 / 70.0)])
def test_offset_and_trip_of_a_known_sweep(trip_ohm, offset):
    # a trip above 550 ohm trips on less current than the reference's, a negative offset
    found_offset, found_trip = array_mc.sweep_figures(sweep_record(trip_ohm))
    assert found_trip == pytest.approx(trip_ohm, abs=0.02)
    assert found_offset == pytest.approx(100.0 * offset, abs=0.002)


# A gate crosses 0.3 V a third of its 0.1 ns edge from the edge's start, so each gap is the
# turn-on less the 0.2 ns turn-off and a third of an edge.
@pytest.mark.parametrize("on_ns, park_on_ns, gap_ns", [(1.0, 1.0, 0.7667), (0.5, 1.0, 0.2667), (1.0, 0.1, -0.1333)])
def test_column_gap_is_the_least_over_every_change(on_ns, park_on_ns, gap_ns):
    t = timebase(147.0)
    wave = {"time": t * NS, **select_record(t, turn_on_ns=on_ns, park_on_ns=park_on_ns)}
    assert array_mc.column_gap(wave, VDD) * 1e9 == pytest.approx(gap_ns, abs=0.002)


def test_column_gap_needs_every_select(tmp_path):
    wave = tran_record()
    del wave["v(xpark.cs)"]
    with pytest.raises(measure.MeasureError, match=r"no v\(xpark.cs\)"):
        array_mc.column_gap(wave, VDD)


def test_post_prints_every_figure(tmp_path):
    write_record(tmp_path, good_record(trip_ohm=600.0))
    found = figures(run_post("array_mc_post", tmp_path, VDD))
    assert list(found) == ["misreads", "signal_mv", "margin_300_mv", "margin_1k_mv", "offset_pct", "trip_ohm",
                           "column_gap_ns"]
    assert found["margin_300_mv"] == pytest.approx(30.0, abs=1e-4)
    assert found["margin_1k_mv"] == pytest.approx(25.0, abs=1e-4)
    assert found["column_gap_ns"] == pytest.approx(0.7667, abs=0.002)
    assert found["misreads"] == 0
    assert found["signal_mv"] == pytest.approx(25.0, abs=1e-4)
    assert found["offset_pct"] == pytest.approx(-3.571, abs=0.002)
    assert found["trip_ohm"] == pytest.approx(600.0, abs=0.02)


@pytest.mark.parametrize("name", ["array_mc_tran.txt", "array_mc_sweep.txt"])
def test_post_needs_both_files(tmp_path, name):
    record = good_record()
    del record[name]
    write_record(tmp_path, record)
    assert_fails(run_post("array_mc_post", tmp_path, VDD), "no such file")


@pytest.mark.parametrize("name, column", [("array_mc_tran.txt", "v(sae)"), ("array_mc_tran.txt", "v(vg)"),
                                          ("array_mc_sweep.txt", "v(xcolumn0.f0)")])
def test_post_needs_every_column(tmp_path, name, column):
    record = good_record()
    del record[name][column]
    write_record(tmp_path, record)
    assert_fails(run_post("array_mc_post", tmp_path, VDD), column)


@pytest.mark.parametrize("how, message", GARBLES)
def test_post_rejects_a_garbled_sweep(tmp_path, how, message):
    write_record(tmp_path, good_record())
    garble(tmp_path / "array_mc_sweep.txt", how)
    assert_fails(run_post("array_mc_post", tmp_path, VDD), message)


def test_post_needs_a_trip_in_the_sweep(tmp_path):
    write_record(tmp_path, good_record(trip_ohm=900.0))
    assert_fails(run_post("array_mc_post", tmp_path, VDD), "does not change sign")


def test_post_needs_every_strobe(tmp_path):
    record = good_record()
    tran = record["array_mc_tran.txt"]
    kept = tran["time"] <= 125 * NS
    record["array_mc_tran.txt"] = {name: values[kept] for name, values in tran.items()}
    write_record(tmp_path, record)
    assert_fails(run_post("array_mc_post", tmp_path, VDD), "outside the record")


# RECORD OF make array-mc

def sample_folder(root, logs):
    """An output folder of signoff sim with one sample a post log case; None leaves the log out."""
    for number, case in enumerate(logs):
        run = root / "spec" / "array_mc" / f"sample_{number}"
        run.mkdir(parents=True)
        if case is not None:
            shutil.copy(CASES / case, run / "post.log")
    return root


def test_summary_of_known_samples(tmp_path):
    folder = sample_folder(tmp_path, ["array_mc_post.log", "array_mc_post_second.log"])
    result = array_mc_record.summary(array_mc_record.samples(folder), 2)
    assert result["failures"] == []
    assert result["misreads"] == 0
    # offsets of -2.5% and -0.5%
    assert result["offset_mean"] == pytest.approx(-1.5, abs=1e-9)
    assert result["offset_sigma"] == pytest.approx(np.sqrt(2.0), abs=1e-9)
    assert result["offset_worst"] == pytest.approx(-2.5, abs=1e-9)
    assert result["signal"] == pytest.approx(31.2, abs=1e-9)
    assert (result["trip_low"], result["trip_high"]) == pytest.approx((598.1, 611.0), abs=1e-9)
    assert (result["gap_least"], result["gap_mean"]) == pytest.approx((0.839, 0.842), abs=1e-9)


@pytest.mark.parametrize("logs, message", [
    (["array_mc_post.log", None], "sample_1: the sample wrote no post log"),
    (["array_mc_post.log", "array_mc_post_traceback.log"], "sample_1: the post stopped: otter_fuse.measure"),
    (["array_mc_post_no_offset.log", "array_mc_post.log"], "sample_0: the post printed no offset_pct"),
    (["array_mc_post.log", "array_mc_post_misread.log"], "sample_1: 1 misreads"),
    (["array_mc_post.log"], "1 samples where 2 were asked for"),
    (["array_mc_post.log", "array_mc_post_overlap.log"], "sample_1: column gap -0.0120 ns"),
])
def test_summary_writes_down_each_failure(tmp_path, logs, message):
    result = array_mc_record.summary(array_mc_record.samples(sample_folder(tmp_path, logs)), 2)
    assert any(failure.startswith(message) for failure in result["failures"]), result["failures"]


def test_record_is_written_and_passes(tmp_path):
    cold = sample_folder(tmp_path / "cold", ["array_mc_post.log", "array_mc_post_second.log"])
    hot = sample_folder(tmp_path / "hot", ["array_mc_post_second.log", "array_mc_post.log"])
    record = tmp_path / "array_mc.rst"
    status = array_mc_record.main(["--run", "-40 C", str(cold), "2", "--run", "105 C", str(hot), "2",
                                   "--command", "make it cold", "--command", "make it hot",
                                   "--record", str(record)])
    text = record.read_text()
    assert status == 0
    assert "generated by ``make array-mc``" in text
    assert "- ``make it cold``" in text
    assert "   * - 105 C" in text and "     - 1.414" in text
    assert "No sample failed" in text


def test_record_fails_on_a_failed_sample_or_a_missing_run(tmp_path):
    cold = sample_folder(tmp_path / "cold", ["array_mc_post.log", "array_mc_post_traceback.log"])
    record = tmp_path / "array_mc.rst"
    status = array_mc_record.main(["--run", "-40 C", str(cold), "2", "--run", "105 C",
                                   str(tmp_path / "absent"), "2", "--record", str(record)])
    text = record.read_text()
    assert status == 1
    assert "- -40 C, sample_1: the post stopped" in text
    assert "no run of array_mc" in text


def test_unparsed_post_line_fails_the_sample(tmp_path):
    (tmp_path / "post.log").write_text("misreads = 0\nsomething odd\n")
    figures_found, reason = array_mc_record.sample_figures(tmp_path / "post.log")
    assert figures_found is None and "unparsed" in reason


def test_sweep_needs_every_column():
    with pytest.raises(measure.MeasureError, match="no v"):
        array_mc.sweep_figures({"res-sweep": np.array([400.0, 420.0])})


def record_with_a_stretch_run(tmp_path, second_low_log):
    """(exit status, text) of the record of one run and one stretch run whose second sample reads second_low_log."""
    cold = sample_folder(tmp_path / "cold", ["array_mc_post.log", "array_mc_post_second.log"])
    low = sample_folder(tmp_path / "low", ["array_mc_post.log", second_low_log])
    record = tmp_path / "array_mc.rst"
    status = array_mc_record.main(["--run", "-40 C", str(cold), "2", "--stretch-run", "-40 C, 0.8 V", str(low), "2",
                                   "--record", str(record)])
    return status, record.read_text()


def test_stretch_run_lists_its_misreads_apart_and_passes(tmp_path):
    status, text = record_with_a_stretch_run(tmp_path, "array_mc_post_misread.log")
    assert status == 0
    failures, misses = text.split("Stretch misses")
    assert "No sample failed" in failures
    assert "- -40 C, 0.8 V, sample_1: 1 misreads" in misses
    assert "but not that driver's slower rise there" in text


def test_stretch_run_still_fails_on_a_stopped_sample(tmp_path):
    status, text = record_with_a_stretch_run(tmp_path, "array_mc_post_traceback.log")
    assert status == 1
    assert "- -40 C, 0.8 V, sample_1: the post stopped" in text


def test_windows_hold_the_deck_strobes():
    # each read window of the post holds one rising edge of the deck's sae source
    deck = (ROOT / "benches" / "array_mc.sp").read_text()
    source = re.search(r"^vsae .*?(?=^[^+])", deck, re.M | re.S).group(0)
    rises = [float(t) * NS for t in re.findall(r"'(\d+(?:\.\d+)?)n\+sae_start\+sae_ramp' \{vdd\}", source)]
    assert len(rises) == len(array_mc.WINDOWS)
    for (start, end), rise in zip(array_mc.WINDOWS, rises):
        assert start < rise < end

