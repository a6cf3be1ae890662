import re
from pathlib import Path

import numpy as np
import pytest

from benches import array_program_post, array_program_views, array_records, program_post
from otter_fuse import measure, overstress, views
from otter_fuse.measure import MeasureError
from tests.test_array import LAYOUT, VIEWS, check_program_view, netlist, subckt_lines
from tests.test_posts import NS, pwl, run_post

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.9


# SETTLED PART OF THE PULSE
# The current steps from 9 mA to 8 mA at 120 ns and holds it within 2%, with one excursion of
# 2.5% at 140 ns; the pulse starts at 100 ns and the fuse opens at 200 ns.

def pulse_current(t, excursion=0.025):
    current = np.where(t < 120.0, 9e-3, 8e-3)
    return current + pwl(t, [(139.5, 0.0), (140.0, 8e-3 * excursion), (140.5, 0.0)])


def test_settled_window_starts_after_the_last_excursion():
    # 2.5% at 140 ns falls to 0 at 140.5 ns, so it passes 2% a fifth of the way down
    t = np.arange(0.0, 220.5, 0.5)
    settled, end = program_post.settled_window(t * NS, pulse_current(t), 100e-9, 200e-9)
    assert settled == pytest.approx(140.1e-9)
    assert end == pytest.approx(199.5e-9)


def test_settled_window_ignores_an_excursion_inside_two_percent():
    # the step from 9 mA at 119.5 ns to 8 mA at 120 ns passes 8.16 mA 0.84 of the way
    t = np.arange(0.0, 220.5, 0.5)
    settled, _ = program_post.settled_window(t * NS, pulse_current(t, excursion=0.015), 100e-9, 200e-9)
    assert settled == pytest.approx(119.92e-9)


@pytest.mark.parametrize("step_ns", [5.0, 0.5, 0.1])
def test_settled_current_does_not_depend_on_the_points(step_ns):
    # 7 mA at 100 ns rising straight to 8 mA at 130 ns, then flat: within 2% from 125.2 ns on,
    # where the least settled current is 7.84 mA, however the points fall
    t = np.arange(0.0, 220.5, step_ns)
    current = np.interp(t, [100.0, 130.0], [7e-3, 8e-3])
    settled, end = program_post.settled_window(t * NS, current, 100e-9, 200e-9)
    _, values = measure.span(t * NS, current, settled, end)
    assert settled == pytest.approx(125.2e-9)
    assert values.min() == pytest.approx(7.84e-3)
    assert values.max() == pytest.approx(8e-3)


def test_settled_window_fails_when_the_current_never_settles():
    t = np.arange(0.0, 220.5, 0.5)
    ramp = 8e-3 * np.exp((t - 100.0) / 2.0)
    with pytest.raises(MeasureError, match="not settled"):
        program_post.settled_window(t * NS, ramp, 100e-9, 200e-9)


def test_settled_window_reads_a_final_span_with_one_point_in_it():
    # steps of 5 ns with the opening between two points, as a run whose charge crosses on a clock edge
    t = np.arange(0.0, 222.5, 5.0) + 2.5
    current = np.where(t < 120.0, 9e-3, 8e-3)
    settled, end = program_post.settled_window(t * NS, current, 100e-9, 200e-9)
    # 9 mA at 117.5 ns, 8 mA at 122.5 ns: 8.16 mA 0.84 of the way
    assert settled == pytest.approx(121.7e-9)
    assert end == pytest.approx(197.5e-9)
    assert np.count_nonzero((t >= 195.0) & (t < 200.0)) == 1


def test_final_span_mean_does_not_depend_on_the_points_inside_it():
    coarse = np.array([0.0, 4.0, 10.0])
    fine = np.linspace(0.0, 10.0, 101)
    line = lambda t: 8e-3 + 1e-4 * t
    assert measure.span_mean(coarse * NS, line(coarse), 3e-9, 8e-9) == pytest.approx(line(5.5))
    assert measure.span_mean(fine * NS, line(fine), 3e-9, 8e-9) == pytest.approx(line(5.5))


def test_settled_window_fails_when_the_fuse_opens_within_5_ns_of_the_pulse():
    t = np.arange(0.0, 220.5, 0.5)
    with pytest.raises(MeasureError, match="no 5 ns of the pulse"):
        program_post.settled_window(t * NS, pulse_current(t), 100e-9, 103e-9)


def test_final_span_outside_the_record_fails():
    t = np.arange(0.0, 10.5, 0.5)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.span_mean(t * NS, np.ones_like(t), 8e-9, 12e-9)


# FUSE VALUES

def fuse_lines(skip=()):
    lines = ["", "Circuit: otter-fuse array", ""]
    for column in range(16):
        for row in (0, 1):
            if (row, column) not in skip:
                lines.append(f"@r.xip.xcolumn{column}.rf{row}[resistance] = {300.0 + row + 10 * column:.6e}")
    return "\n".join(lines) + "\n"


def test_fuse_values_are_read_by_row_and_column(tmp_path):
    (tmp_path / "fuses.txt").write_text(fuse_lines())
    ohms = array_program_post.fuse_values(tmp_path / "fuses.txt")
    assert ohms[(1, 15)] == pytest.approx(451.0)
    assert ohms[(0, 2)] == pytest.approx(320.0)
    assert len(ohms) == 32


def test_fuse_values_fail_on_a_missing_fuse(tmp_path):
    (tmp_path / "fuses.txt").write_text(fuse_lines(skip={(1, 15)}))
    with pytest.raises(MeasureError, match=r"\(1, 15\)"):
        array_program_post.fuse_values(tmp_path / "fuses.txt")


def test_fuse_values_fail_on_a_fuse_printed_twice(tmp_path):
    (tmp_path / "fuses.txt").write_text(fuse_lines() + "@r.xip.xcolumn3.rf0[resistance] = 3.0e+02\n")
    with pytest.raises(MeasureError, match="twice"):
        array_program_post.fuse_values(tmp_path / "fuses.txt")


# LUMPED ROWS

def test_a_rising_lumped_row_is_refused():
    t = np.arange(0.0, 100.5, 0.5)
    wave = {"time": t * NS, "v(xip.wl2)": pwl(t, [(0.0, 0.0), (60.0, 0.0), (61.0, VDD)]),
            "v(xip.pcol0)": np.zeros_like(t)}
    with pytest.raises(MeasureError, match=r"v\(xip.wl2\) rose at 60.50 ns.*rows 2 to 15 in one driver"):
        array_program_post.check_lumped_rows(wave["time"], wave, VDD)
    wave["v(xip.wl2)"] = np.zeros_like(t)
    array_program_post.check_lumped_rows(wave["time"], wave, VDD)


def test_an_addressed_shared_column_is_refused():
    t = np.arange(0.0, 100.5, 0.5)
    wave = {"time": t * NS, "v(xip.wl2)": np.zeros_like(t), "v(xip.pcol0)": pwl(t, [(0.0, 0.0), (40.0, 0.0), (41.0, VDD)])}
    with pytest.raises(MeasureError, match=r"v\(xip.pcol0\) rose at 40.50 ns.*columns 0 to 14 in one block"):
        array_program_post.check_lumped_rows(wave["time"], wave, VDD)
    del wave["v(xip.pcol0)"]
    with pytest.raises(MeasureError, match=r"no v\(xip.pcol0\)"):
        array_program_post.check_lumped_rows(wave["time"], wave, VDD)


# RECORDS

def test_record_files_are_the_generators():
    for path, text in array_records.files().items():
        assert (ROOT / path).read_text() == text, f"{path} differs: run python3 -m benches.array_records"


def test_records_keep_every_vprog_device_node():
    for deck, record in (("array_program.sp", "array_program_record.spice"),
                         ("array_vprog_first.sp", "array_vprog_first_record.spice")):
        devices = array_program_post.vprog_devices(*array_program_post.instance_nodes(deck))
        assert devices, deck
        text = (ROOT / "benches" / record).read_text()
        assert overstress.missing_saves(text, devices, "save") == []


def test_program_post_fails_without_its_record(tmp_path):
    assert run_post("array_program_post", tmp_path, VDD).returncode != 0


def test_reset_post_fails_without_its_record(tmp_path):
    assert run_post("array_program_reset_post", tmp_path, VDD).returncode != 0


def test_supply_order_post_fails_without_its_record(tmp_path):
    assert run_post("array_vprog_first_post", tmp_path, VDD).returncode != 0


# PROGRAM BENCHES' VIEWS

def test_program_views_are_the_generators():
    for path, text in array_program_views.files().items():
        assert (ROOT / path).read_text() == text, f"{path} differs: run python3 -m benches.array_program_views"


def test_program_benches_use_the_views_and_the_read_bench_its_rows():
    for deck in ("array_program.sp", "array_program_reset.sp", "array_vprog_first.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert ".include benches/array_program_rows.spice" in text, deck
        assert ".include benches/array_sequencer_reduced.spice" in text, deck
    text = (ROOT / "benches" / "array_read.sp").read_text()
    assert ".include benches/array_rows.spice" in text and ".include benches/array_sequencer_reduced.spice" in text


def test_shared_idle_logic_is_the_fifteen_idle_columns_in_one():
    # everything that touches none of the output, its gate strap and its fuse line is fifteen
    # columns' in the shared view and left to it by the followers
    cell = (LAYOUT / "column_program_merged.spice").read_text()
    own = ["bf", "source", "hgc"]
    check_program_view((VIEWS / "column_program_shared.spice").read_text(), cell, "column_program_shared", own, 15)
    check_program_view((VIEWS / "column_program_follower.spice").read_text(), cell, "column_program_follower", own, 0)
    shared = netlist((VIEWS / "column_program_shared.spice").read_text())[0]
    follower = netlist((VIEWS / "column_program_follower.spice").read_text())[0]
    assert shared == follower == views.PROGRAM_PORTS + ["pq", "po", "hold"]


def test_program_rows_share_the_idle_logic_of_columns_0_to_14():
    rows = subckt_lines(ROOT / "benches" / "array_program_rows.spice", "otter_fuse_array_rows")
    read = subckt_lines(ROOT / "benches" / "array_rows.spice", "otter_fuse_array_rows")
    changed = [(old, new) for old, new in zip(read, rows) if old != new]
    assert len(rows) == len(read) and len(changed) == 15
    for column, (old, new) in enumerate(changed):
        block = "column_program_shared" if column == 0 else "column_program_follower"
        assert new == old.replace(" column_program_idle", f" pq_idle po_idle hold_idle {block}")
        assert new.startswith(f"xprogram{column} pcol{column} ")


def test_reduced_sequencer_ties_off_only_what_the_reduced_array_leaves_unloaded():
    shared = subckt_lines(ROOT / "benches" / "array_sequencer_cosim.spice", "otter_fuse_array_seq")
    view = subckt_lines(ROOT / "benches" / "array_sequencer_reduced.spice", "otter_fuse_array_seq")
    assert view[0] == shared[0]
    unloaded = ([f"wl{row}" for row in range(3, 16)] + [f"pcol{column}" for column in range(1, 15)]
                + [f"q{16 * column + row}" for column in range(16) for row in range(2, 16)])

    def outputs(lines):
        found = {}
        for line in lines:
            if line.startswith("adac"):
                inputs, nodes = re.findall(r"\[([^\]]*)\]", line)
                found.update(zip(inputs.split(), nodes.split()))
        return found

    kept = {bit: node for bit, node in outputs(shared).items() if node.removesuffix("_i") not in unloaded}
    assert outputs(view) == kept
    ties = [line.split() for line in view if line.startswith("rtie_")]
    assert sorted(node for _, node, *_ in ties) == sorted(unloaded)
    assert all(rest == ["vss", "1meg"] for _, _, *rest in ties)
    buffers = [line for line in shared if line.startswith("xout_")]
    assert [line for line in view if line.startswith("xout_")] == \
        [line for line in buffers if line.split()[1] not in unloaded]
    others = [line for line in shared if not line.startswith(("adac", "xout_"))]
    assert [line for line in view if not line.startswith(("adac", "xout_", "rtie_"))] == others
