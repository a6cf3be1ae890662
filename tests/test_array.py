import re
from pathlib import Path

import numpy as np
import pytest

from otter_fuse import array_access, array_walks, measure, views
from otter_fuse.fingers import number
from tests.test_posts import clock_vectors, edge, figures, pwl, run_post, timebase, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
VDD = 0.9


# ACCESS RECORD
# The bench's timing: ren at 30 ns, row 0 at 50 ns, columns 0 and 1 at 70 and 90 ns, row 1 at
# 110 ns, columns 0 and 1 at 130 and 150 ns, each select's window 20 ns. The clock rises 0.1 ps
# before the lines' 100 ps edges cross half of VDD, at 10.0499 ns and every 20 ns after it, as the
# sequencer's lines follow its edges.

CLOCK_RISES_NS = [10.0499 + 20.0 * n for n in range(9)]
CLOCK_RISES = np.array(CLOCK_RISES_NS) * NS

def high_between(t, start, stop, high=VDD, rise=0.1, fall=0.1):
    return (pwl(t, [(start, 0.0), (start + rise, high)]) - pwl(t, [(stop, 0.0), (stop + fall, high)]))


def access_record(bits=(1, 0, 1, 0), select_delay=1.0, select_fall=0.5, gate_fall=1.0,
                  gate_rise=6.0, access=8.0, vwl_dip=0.02, kick=0.06, rows=None, dips=None, park_fall=None,
                  signals=(0.08, 0.06, 0.09, 0.07)):
    t = timebase(180.0)
    wave = {"time": t * NS}
    wave["v(wl0)"] = high_between(t, 50.0, 110.0)
    wave["v(wl1)"] = high_between(t, 110.0, 170.0)
    windows = rows or {0: ((70.0, 90.0), (130.0, 150.0)), 1: ((90.0, 110.0), (150.0, 170.0))}
    for column, spans in windows.items():
        wave[f"v(col{column})"] = sum(high_between(t, start, stop) for start, stop in spans)
        # cs follows col: its rise crosses 0.3 V select_delay after the edge, its fall select_fall after
        wave[f"v(xselect{column}.cs)"] = sum(
            high_between(t, start + select_delay - 0.3, stop + select_fall - 0.6, rise=0.9, fall=0.9)
            for start, stop in spans)
    park = ((30.0, 70.0), (110.0, 130.0), (170.0, 190.0))
    wave["v(park)"] = sum(high_between(t, start, stop) for start, stop in park)
    park_fall = select_fall if park_fall is None else park_fall
    wave["v(xpark.cs)"] = sum(high_between(t, start + select_delay - 0.3, stop + park_fall - 0.6, rise=0.9, fall=0.9)
                              for start, stop in park)
    for row, (start, stop) in enumerate(((50.0, 110.0), (110.0, 170.0))):
        # the gate crosses 0.3 V gate_fall after its fall edge; the next one 0.3 V at gate_fall + 0.5
        wave[f"v(g{row})"] = pwl(t, [(start, 0.0), (start + 0.5 + gate_fall, 0.3), (start + gate_rise, 0.95 * VDD),
                                     (start + gate_rise + 2.0, VDD), (stop, VDD), (stop + gate_fall, 0.3),
                                     (stop + gate_fall + 1.0, 0.0)])
    strobes = [(80.0, 90.0), (100.0, 110.0), (140.0, 150.0), (160.0, 170.0)]
    wave["v(sae)"] = sum(high_between(t, start, stop) for start, stop in strobes)
    vwl = np.full_like(t, VDD)
    for start, dip in zip((50.0, 110.0), dips or (vwl_dip, vwl_dip)):
        vwl -= dip * VDD * np.exp(-np.clip(t - start, 0, None) / 10.0) * (t >= start)
    wave["v(vwl)"] = vwl
    dout = np.zeros_like(t)
    level = 0
    # access is one delay for every read, or a delay for each
    delays = access if isinstance(access, tuple) else (access,) * 4
    for bit, start, delay in zip(bits, (70.0, 90.0, 130.0, 150.0), delays):
        if bit != level:
            dout += edge(t, start + delay, 0.0, (bit - level) * VDD)
            level = bit
    wave["v(dout)"] = dout
    # X - VG at each strobe: +signals[k] for a 1 and -signals[k] for a 0
    wave["v(vg)"] = np.full_like(t, 0.5)
    wave["v(xcore.x)"] = 0.5 + sum((1 if bit else -1) * size * ((t > start) & (t < start + 20.0))
                                   for bit, start, size in zip(bits, (70.0, 90.0, 130.0, 150.0), signals))
    for column in range(2):
        spans = windows.get(column, ())
        wave[f"v(bf{column})"] = sum(pwl(t, [(start, 0.0), (start + 1.0, kick), (start + 3.0, 0.04),
                                             (stop, 0.04), (stop + 1.0, 0.0)]) for start, stop in spans)
        for row in range(2):
            wave[f"v(xcolumn{column}.f{row})"] = np.zeros_like(t)
    return wave


def figure_dict(wave):
    found, unmeasured, lines = array_access.measure_record(wave, CLOCK_RISES, VDD)
    return {name: value for name, value, _ in found}, unmeasured, lines


def test_access_figures_of_a_known_record():
    values, unmeasured, lines = figure_dict(access_record())
    assert unmeasured == []
    assert values["misreads"] == 0
    # dout moves on every read, 8 ns after its select edge (50% points)
    assert values["t_access_ns"] * 1e9 == pytest.approx(8.0, abs=0.06)
    assert values["signal_mv"] * 1e3 == pytest.approx(60.0, abs=0.01)
    assert values["fuse_v"] == pytest.approx(0.06, abs=1e-6)
    assert values["vwl_error_pct"] == pytest.approx(2.0 * np.exp(-30.0 / 10.0), rel=0.02)
    assert "row 0 column 0: expected 1, read 1, access 7.950 ns" in lines
    assert "row 1 column 1: expected 0, read 0, access 7.950 ns" in lines
    # with vwl flat, the gate reaches 95% of it 6 ns after the wordline's edge at 50 ns
    assert figure_dict(access_record(vwl_dip=0.0))[0]["gate_rise_ns"] * 1e9 == pytest.approx(6.0, abs=0.06)


@pytest.mark.parametrize("delays, worst, slowest", [
    ((6.0, 7.0, 12.0, 9.0), 12.0, "row 1 column 0"),
    ((12.0, 7.0, 6.0, 9.0), 12.0, "row 0 column 0"),
    ((6.0, 7.0, 9.0, 12.0), 12.0, "row 1 column 1"),
])
def test_access_time_is_the_worst_of_every_read(delays, worst, slowest):
    values, unmeasured, lines = figure_dict(access_record(access=delays))
    assert unmeasured == []
    assert values["t_access_ns"] * 1e9 == pytest.approx(worst - 0.05, abs=0.01)
    assert next(line for line in lines if line.startswith(slowest)).endswith(f"access {worst - 0.05:.3f} ns")


def test_a_read_that_leaves_dout_is_not_timed():
    # the second read misreads, so dout holds its 1 through reads 2 and 3
    values, unmeasured, lines = figure_dict(access_record(bits=(1, 1, 1, 0)))
    assert "t_access_ns" not in values
    assert unmeasured == ["t_access_ns not measured: dout does not move in the read of row 0 column 1"]
    assert values["misreads"] == 1
    assert "row 0 column 1: expected 0, read 1, not timed" in lines


def test_column_gap_sign_follows_the_order_of_the_edges():
    breaks_first = figure_dict(access_record(select_delay=1.0, select_fall=0.5))[0]
    makes_first = figure_dict(access_record(select_delay=0.5, select_fall=1.5))[0]
    assert breaks_first["column_gap_ns"] * 1e9 == pytest.approx(0.5, abs=0.06)
    assert makes_first["column_gap_ns"] * 1e9 == pytest.approx(-1.0, abs=0.06)


def test_column_gap_runs_through_the_park_select():
    # only park's select falls late, 2 ns after the edges at 70 and 130 ns where column 0 rises
    values = figure_dict(access_record(select_delay=1.0, select_fall=0.5, park_fall=2.0))[0]
    assert values["column_gap_ns"] * 1e9 == pytest.approx(-1.0, abs=0.06)


def test_row_gap_of_a_known_record():
    values = figure_dict(access_record(gate_fall=1.0))[0]
    # the falling gate passes 0.3 V 1.0 ns after 110 ns, the rising one 1.5 ns after
    assert values["row_gap_ns"] * 1e9 == pytest.approx(0.5, abs=0.06)


def test_misreads_count_each_wrong_bit():
    assert figure_dict(access_record(bits=(1, 1, 1, 0)))[0]["misreads"] == 1
    assert figure_dict(access_record(bits=(0, 1, 0, 1)))[0]["misreads"] == 4


def test_vwl_error_takes_the_worse_row_in_both_orders():
    # each row's first strobe comes 30 ns after its row edge, at 80 and 140 ns
    worse = 20.0 * np.exp(-3.0)
    assert figure_dict(access_record(dips=(0.2, 0.05)))[0]["vwl_error_pct"] == pytest.approx(worse, rel=0.02)
    assert figure_dict(access_record(dips=(0.05, 0.2)))[0]["vwl_error_pct"] == pytest.approx(worse, rel=0.02)


def test_a_missing_read_fails():
    wave = access_record(rows={0: ((70.0, 90.0), (130.0, 150.0)), 1: ((90.0, 110.0),)})
    with pytest.raises(measure.MeasureError, match="the record reads"):
        array_access.measure_record(wave, CLOCK_RISES, VDD)


def test_a_missing_trace_fails():
    wave = access_record()
    del wave["v(xselect1.cs)"]
    with pytest.raises(KeyError):
        array_access.measure_record(wave, CLOCK_RISES, VDD)


def test_access_post_prints_every_figure(tmp_path):
    write_wrdata(tmp_path / "array_access.txt", access_record())
    (tmp_path / "clock.txt").write_text(clock_vectors(CLOCK_RISES_NS, 20.0))
    result = run_post("array_access_post", tmp_path, VDD)
    assert result.returncode == 0, result.stderr
    names = set(figures(result))
    assert names == {"t_access_ns", "row_gap_ns", "column_gap_ns", "gate_rise_ns", "fuse_v", "vwl_error_pct",
                     "signal_mv", "misreads"}


def test_access_sense_signal_is_the_least_of_the_reads():
    values, _, _ = figure_dict(access_record(signals=(0.05, 0.08, 0.03, 0.09)))
    assert values["signal_mv"] * 1e3 == pytest.approx(30.0, abs=0.01)
    values, _, _ = figure_dict(access_record(signals=(0.09, 0.03, 0.08, 0.05)))
    assert values["signal_mv"] * 1e3 == pytest.approx(30.0, abs=0.01)


def test_access_post_fails_without_its_record(tmp_path):
    assert run_post("array_access_post", tmp_path, VDD).returncode != 0


def test_access_post_fails_without_its_clock(tmp_path):
    write_wrdata(tmp_path / "array_access.txt", access_record())
    result = run_post("array_access_post", tmp_path, VDD)
    assert result.returncode != 0 and "no clock file" in result.stderr


# READ RECORD

def read_record(walk_list=array_walks.WALKS, flips=(), done_at_ns=770.0, stop_ns=790.0):
    """The walk as the bench records it; flips lists (walk, bit) read wrong."""
    t = timebase(stop_ns)
    wave = {"time": t * NS, "v(done)": np.zeros_like(t)}
    for bit in array_walks.saved_bits():
        wave[f"v(q{bit})"] = np.zeros_like(t)
    for number, walk in enumerate(walk_list, start=1):
        start, end = walk.start / NS, walk.end / NS
        rise = walk.release / NS + done_at_ns - 25.0
        wave["v(done)"] += high_between(t, rise, end)
        for row, word in enumerate(walk.words):
            for column in range(16):
                bit = array_walks.index(row, column)
                value = (word >> column) & 1
                if (number, bit) in flips:
                    value ^= 1
                if value:
                    wave[f"v(q{bit})"] += high_between(t, rise + 0.5, end)
    return wave


def test_read_check_passes_a_right_record():
    result = array_walks.check(read_record(), VDD)
    assert result.misreads == 0 and result.done_failures == 0
    assert "walk 1 row 0: read 0xA5C3, expected 0xA5C3" in result.lines
    assert "walk 1 row 1: read 0x5A3C, expected 0x5A3C" in result.lines


def test_read_check_counts_each_wrong_bit_once():
    result = array_walks.check(read_record(flips={(1, 16), (1, 1), (1, 241)}), VDD)
    assert result.misreads == 3
    assert any("walk 1 row 0 column 1 (q16)" in line for line in result.lines)
    assert any("walk 1 row 1 column 15 (q241)" in line for line in result.lines)


def test_fuse_k_c_is_bit_16c_plus_k():
    assert array_walks.index(1, 0) == 1
    assert array_walks.index(0, 1) == 16
    assert array_walks.index(15, 15) == 255
    with pytest.raises(measure.MeasureError):
        array_walks.index(0, 16)


def test_read_check_fails_a_short_record():
    with pytest.raises(measure.MeasureError, match="before the last walk"):
        array_walks.check(read_record(stop_ns=780.0), VDD)


def test_read_check_counts_every_bit_when_done_never_rises():
    wave = read_record()
    wave["v(done)"] = np.zeros_like(wave["time"])
    result = array_walks.check(wave, VDD)
    assert result.done_failures == 1 and result.misreads == 32


def test_read_post_prints_misreads(tmp_path):
    write_wrdata(tmp_path / "array_read.txt", read_record(flips={(1, 0)}))
    result = run_post("array_read_post", tmp_path, VDD)
    assert result.returncode == 0, result.stderr
    assert figures(result)["misreads"] == 1


def test_read_post_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "array_read.txt").write_text("time v(done)\n0 0\nnot numbers\n")
    assert run_post("array_read_post", tmp_path, VDD).returncode != 0


# BENCH NETLISTS

def subckt_lines(path, name):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if line.startswith(f".subckt {name} "):
            inside = True
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line.strip() and not line.startswith("*"):
                lines.append(line.strip())
        if inside and line.startswith(".ends"):
            return lines
    raise AssertionError(f"{name} not found in {path}")


def test_lumped_read_array_equals_the_array_but_its_idle_rows():
    array = subckt_lines(ROOT / "cells" / "otter_fuse_array.spice", "otter_fuse_array")
    rows = subckt_lines(ROOT / "benches" / "array_rows.spice", "otter_fuse_array_rows")
    assert rows[0].split()[2:] == array[0].split()[2:]
    idle = {f"xprogram{column}" for column in range(15)}
    lumped = {f"xdriver{row}" for row in range(2, 16)} | {f"xcolumn{column}" for column in range(16)} | idle
    assert [line for line in array[1:-1] if line.split()[0] not in lumped] == \
        [line for line in rows[1:-1] if line.split()[0] not in lumped]
    for name in sorted(idle):
        line = next(line for line in array if line.startswith(f"{name} "))
        assert line.replace(" column_program", " column_program_idle") in rows
    driver = next(line for line in array if line.startswith("xdriver2 "))
    assert f"{driver} m=14" in rows
    assert not any(line.startswith(f"xdriver{row} ") for row in range(3, 16) for line in rows)
    for column in range(16):
        whole = next(line for line in array if line.startswith(f"xcolumn{column} ")).split()
        assert whole[1:19] == [f"bf{column}"] + [f"g{row}" for row in range(16)] + [f"vssc{column}"]
        assert whole[20:22] == [f"r0={{rfuse_0_{column}}}", f"r1={{rfuse_1_{column}}}"]
        lumped_line = next(line for line in rows if line.startswith(f"xcolumn{column} ")).split()
        assert lumped_line[1:] == [f"bf{column}", "g0", "g1", "g2", f"vssc{column}", "array_column_rows",
                                   f"r0={{rfuse_0_{column}}}", f"r1={{rfuse_1_{column}}}"]


def test_lumped_column_places_the_fuses_on_the_drawn_landings():
    wrapper = subckt_lines(ROOT / "benches" / "array_column_rows.spice", "array_column_rows")
    assert wrapper[0].split()[1:] == ["array_column_rows", "bf", "g0", "g1", "gidle", "vss", "r0=300", "r1=300"]
    body = {line.split()[0]: line.split()[1:] for line in wrapper[1:-1]}
    assert body["xwires"] == ["bf", "l0", "l1", "lidle", "bit_column_wires_rows"]
    assert body["rf0"] == ["l0", "f0", "{r0}"] and body["rf1"] == ["l1", "f1", "{r1}"]
    assert body["rfidle"] == ["lidle", "fidle", "{300/14}"]
    assert body["xbits"] == ["bf", "f0", "f1", "fidle", "g0", "g1", "gidle", "vss", "bit_column_rows"]
    text = (ROOT / "benches" / "array_column_rows.spice").read_text()
    assert ".include build/views/bit_column_rows.spice" in text
    assert ".include build/views/bit_column_wires_rows.spice" in text
    assert ".include benches/array_column_rows.spice" in (ROOT / "benches" / "array_rows.spice").read_text()


def test_read_bench_records_the_bits_it_checks():
    deck = (ROOT / "benches" / "array_read.sp").read_text()
    assert ".include benches/array_read_stimulus.spice" in deck
    deck += (ROOT / "benches" / "array_read_stimulus.spice").read_text()
    saved = re.findall(r"v\(q(\d+)\)", deck.split("wrdata", 1)[1])
    assert sorted(int(bit) for bit in saved) == sorted(array_walks.saved_bits())
    for row, word in enumerate(array_walks.WALKS[0].words):
        for column in range(16):
            value = "1k" if (word >> column) & 1 else "300"
            assert f"rfuse_{row}_{column}={value}" in deck
    assert "alter" not in deck


def device_sizes(line):
    return {key: value for key, value in (word.split("=") for word in line.split() if "=" in word)}


# VIEWS OF THE DRAWN CELLS
# The views that make all writes to build/views against the merged extractions in build/layout
# that they come from. tests/cases/views_column_program.spice is a small cell in the form of a
# merged extraction, and views_column_program_idle_wide.spice its idle view with the pass device
# twice as wide as the cell's.

VIEWS = ROOT / "build" / "views"
LAYOUT = ROOT / "build" / "layout"
CASES = ROOT / "tests" / "cases"
DEVICE_SUMS = (("w",), ("ng",), ("as", "ad"), ("ps", "pd"))


def netlist(text):
    """Ports, devices by name as their fields, and capacitance by pair of nets, of one subckt."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    ports = next(line for line in lines if line.lower().startswith(".subckt ")).split()[2:]
    devices, caps = {}, {}
    for fields in (line.split() for line in lines):
        if fields[0][0] in "xX":
            devices[fields[0]] = fields
        elif fields[0][0] in "cC":
            pair = frozenset(fields[1:3])
            caps[pair] = caps.get(pair, 0.0) + number(fields[3])
    return ports, devices, caps


def sizes(fields):
    return {key: number(value) for key, value in (item.split("=") for item in fields if "=" in item)}


def totals(devices):
    """Width, fingers, and both sides' junction areas and perimeters, summed over the devices."""
    found = [sizes(fields) for fields in devices]
    return {keys: sum(size[key] for size in found for key in keys) for keys in DEVICE_SUMS}


def assert_same_caps(view, expected, name):
    assert set(view) == set(expected), f"{name}: capacitors on {sorted(map(sorted, set(view) ^ set(expected)))}"
    for pair, farads in expected.items():
        assert view[pair] == pytest.approx(farads, rel=1e-5), f"{name}: {sorted(pair)}"


def mapped_caps(caps, nodes, factor=lambda pair: 1):
    found = {}
    for pair, farads in caps.items():
        ends = frozenset(nodes.get(node, node) for node in pair)
        if len(ends) == 2 and factor(ends):
            found[ends] = found.get(ends, 0.0) + farads * factor(ends)
    return found


def check_column_rows(view_text, cell_text):
    """bit_column_rows: rows 0 and 1 as extracted, rows 2 to 15 one device on fidle and gidle."""
    ports, view, view_caps = netlist(view_text)
    _, cell, cell_caps = netlist(cell_text)
    assert ports == ["bf", "f0", "f1", "fidle", "g0", "g1", "gidle", "vss"]
    assert set(view) == {"xmb0", "xmb1", "xmbidle"}
    for row in (0, 1):
        assert view[f"xmb{row}"] == cell[f"xmb{row}"], f"xmb{row} differs from the extraction"
    idle = view["xmbidle"]
    assert idle[2] == "gidle" and {idle[1], idle[3]} == {"fidle", "vss"} and idle[4:6] == ["vss", "sg13_hv_nmos"]
    merged = [cell[f"xmb{row}"] for row in range(2, 16)]
    assert totals([idle]) == pytest.approx(totals(merged)), "xmbidle is not rows 2 to 15 in one"
    assert sizes(idle)["l"] == sizes(merged[0])["l"]
    nodes = {f"f{row}": "fidle" for row in range(2, 16)} | {f"g{row}": "gidle" for row in range(2, 16)}
    assert_same_caps(view_caps, mapped_caps(cell_caps, nodes), "bit_column_rows")


def check_row_loads(view_text, cell_text, copies=14):
    """bit_column_row_loads: the gates of rows 0 and 1 of copies columns, everything else at vss."""
    ports, view, view_caps = netlist(view_text)
    _, cell, cell_caps = netlist(cell_text)
    assert ports == ["g0", "g1", "vss"] and set(view) == {"xmb0", "xmb1"}
    for row in (0, 1):
        line = view[f"xmb{row}"]
        assert line[1:6] == ["vss", f"g{row}", "vss", "vss", "sg13_hv_nmos"]
        whole = totals([cell[f"xmb{row}"]])
        assert totals([line]) == pytest.approx({keys: copies * value for keys, value in whole.items()})
    nodes = {"bf": "vss"} | {f"f{row}": "vss" for row in range(16)} | {f"g{row}": "vss" for row in range(2, 16)}
    assert_same_caps(view_caps, mapped_caps(cell_caps, nodes, lambda pair: copies), "bit_column_row_loads")


def scaled_fields(fields, factor):
    """A device's fields at factor times its width: a MOSFET's fingers, areas and perimeters too."""
    if fields[4].lower() == "rppd":
        return fields[:5] + [f"w={number(item[2:]) * factor}" if item.startswith("w=") else item for item in fields[5:]]
    keys = ("w", "ng", "as", "ad", "ps", "pd")
    return fields[:6] + [f"{key}={number(value) * factor if key in keys else value}"
                         for key, value in (item.split("=") for item in fields[6:])]


def same_device(first, second):
    """Two device lines alike in nets, model and every size as a number."""
    head = 5 if first[4].lower() == "rppd" else 6
    return first[:head] == second[:head] and sizes(first) == pytest.approx(sizes(second))


def rppd_chains(devices, ports):
    """Each run of rppd strips in series through nodes that nothing else touches: its two ends,
    substrate net, width and summed length, and the nodes inside it."""
    strips = {name: fields for name, fields in devices.items() if fields[4].lower() == "rppd"}
    mosfet_nets = {net for fields in devices.values() if fields[4].lower() != "rppd" for net in fields[1:5]}
    ends = {}
    for name, fields in strips.items():
        for net in fields[1:3]:
            ends.setdefault(net, []).append(name)
    inside = {net for net, names in ends.items() if len(names) == 2 and net not in ports and net not in mosfet_nets}
    chains, seen = [], set()
    for name in strips:
        if name in seen:
            continue
        members, nodes, frontier = {name}, set(), [name]
        while frontier:
            for net in strips[frontier.pop()][1:3]:
                if net in inside and net not in nodes:
                    nodes.add(net)
                    frontier += [other for other in ends[net] if other not in members]
                    members.update(ends[net])
        seen |= members
        outer = [net for member in members for net in strips[member][1:3] if net not in nodes]
        first = strips[name]
        chains.append((frozenset(outer), first[3], sizes(first)["w"], sum(sizes(strips[m])["l"] for m in members),
                       frozenset(nodes)))
    return chains


def check_program_view(view_text, cell_text, name, own=None, shared=1):
    """A view of the column program cell: its outputs xmh* one device xoutput off at its source,
    the dummy on source and the floating nodes left out, each run of rppd strips one strip, and
    what touches none of own written shared times."""
    ports, view, view_caps = netlist(view_text)
    cell_ports, cell, cell_caps = netlist(cell_text)
    assert ports[:len(cell_ports)] == cell_ports, f"{name}: ports {ports}"
    outputs = [fields for device, fields in cell.items() if device.startswith("xmh")]
    output = view.get("xoutput")
    assert output is not None, f"{name} has no xoutput"
    gate, drain, source = outputs[0][2], "bf", "source"
    assert output[2] == gate and {output[1], output[3]} == {drain, source} and output[4:6] == [source, "sg13_hv_pmos"]
    assert totals([output]) == pytest.approx(totals(outputs)), f"{name}: xoutput is not the outputs in one"

    def copies(nets):
        return 1 if own is None or set(nets) & set(own) else shared

    # MOSFETS
    mosfets = {device: fields for device, fields in cell.items() if fields[4].lower() != "rppd"}
    expected = {}
    for device, fields in mosfets.items():
        nets = fields[1:5]
        if device.startswith("xmh") or len(set(nets)) == 1 or copies(nets) == 0:
            continue
        expected[device] = scaled_fields(fields, copies(nets)) if copies(nets) != 1 else fields
    view_mosfets = {device: fields for device, fields in view.items() if fields[4].lower() != "rppd"}
    assert set(view_mosfets) - {"xoutput"} == set(expected), \
        f"{name}: devices {sorted(set(view_mosfets) ^ set(expected) - {'xoutput'})}"
    for device, fields in expected.items():
        assert same_device(view[device], fields), f"{name}: {device} differs from the extraction"

    # RPPD STRIPS
    chains = rppd_chains(cell, cell_ports)
    strips = sorted((sorted(ends), bulk, width * copies(ends | {bulk}), length)
                    for ends, bulk, width, length, _ in chains if copies(ends | {bulk}))
    view_strips = sorted((sorted(ends), bulk, width, length) for ends, bulk, width, length, inside
                         in rppd_chains(view, ports) if not inside)
    assert len(view_strips) == len(strips) and all(
        a[:2] == b[:2] and a[2:] == pytest.approx(b[2:]) for a, b in zip(view_strips, strips)), f"{name}: rppd {view_strips}"

    # CAPACITORS
    # none on a node that no device reaches, which would float
    reached = {net for fields in view.values() for net in fields[1:5]} | set(ports)
    assert set().union(*view_caps) <= reached, f"{name}: capacitors on {sorted(set().union(*view_caps) - reached)}"
    # exact between nets away from the strips; the strips' inner nodes share theirs out among
    # the strips' ends, which gain no more than those nodes held
    touched = {net for fields in cell.values() for net in fields[1:5]} | set(cell_ports)
    inner = set().union(*(inside for *_, inside in chains)) if chains else set()
    chain_ends = set().union(*(ends for ends, *_ in chains)) if chains else set()
    kept = {pair: farads for pair, farads in cell_caps.items() if pair <= touched}
    direct = mapped_caps({pair: farads for pair, farads in kept.items() if not pair & inner}, {}, copies)
    apart = {pair: farads for pair, farads in direct.items() if not pair & chain_ends}
    assert_same_caps({pair: farads for pair, farads in view_caps.items() if not pair & chain_ends}, apart, name)
    held = sum(farads * max(copies(pair), 1) for pair, farads in kept.items() if pair & inner)
    gained = 0.0
    for pair, farads in view_caps.items():
        if pair & chain_ends:
            assert farads >= direct.get(pair, 0.0) * (1 - 1e-5), f"{name}: {sorted(pair)} lost capacitance"
            gained += farads - direct.get(pair, 0.0)
    assert gained <= held * (1 + 1e-5), f"{name}: the strips' ends gained {gained:.3g} F of {held:.3g} F"


def test_column_rows_view_is_the_drawn_column_with_rows_2_to_15_merged():
    check_column_rows((VIEWS / "bit_column_rows.spice").read_text(), (LAYOUT / "bit_column_merged.spice").read_text())


def test_row_loads_view_is_rows_0_and_1_of_fourteen_drawn_columns():
    check_row_loads((VIEWS / "bit_column_row_loads.spice").read_text(),
                    (LAYOUT / "bit_column_merged.spice").read_text())


def test_wires_view_keeps_the_drawn_path_to_rows_0_and_1():
    ladder = {fields[0]: fields[1:] for fields in netlist_lines(LAYOUT / "bit_column_wires.spice")}
    view = {fields[0]: fields[1:] for fields in netlist_lines(VIEWS / "bit_column_wires_rows.spice")}
    assert set(view) == {"rline0", "rrow0", "rline1", "rrow1", "rline2"}
    for name in ("rline0", "rrow0", "rline1", "rrow1"):
        assert view[name] == ladder[name]
    assert view["rline2"] == ["n1", "lidle", ladder["rline2"][2]] and ladder["rline2"][:2] == ["n1", "n2"]


def netlist_lines(path):
    return [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.startswith(("*", ".subckt", ".ends"))]


def test_idle_column_output_view_is_the_drawn_cell_with_its_nine_outputs_in_one():
    cell = (LAYOUT / "column_program_merged.spice").read_text()
    assert len([line for line in cell.splitlines() if line.startswith("xmh")]) == 9
    check_program_view((VIEWS / "column_program_idle.spice").read_text(), cell, "column_program_idle")


def test_a_view_whose_device_differs_from_the_cell_fails_its_check():
    cell = (CASES / "views_column_program.spice").read_text()
    written = views.reduce(views.read_cell(cell), views.View("column_program_idle", "column_program",
                                                             views.PROGRAM_PORTS, groups={"xoutput": ["xmh1", "xmh2", "xmh3"]}))
    check_program_view(written, cell, "written")
    with pytest.raises(AssertionError, match="X64 differs"):
        check_program_view((CASES / "views_column_program_idle_wide.spice").read_text(), cell, "case")


def scaled(line, factor):
    """A device line's sizes, width, fingers, areas and perimeters multiplied by factor."""
    sizes = device_sizes(line)
    found = {}
    for key, value in sizes.items():
        number = float(re.sub(r"[pu]$", "", value))
        found[key] = number * factor if key in ("w", "ng", "as", "ad", "ps", "pd") else number
    return found


def test_idle_selects_of_the_access_bench_hold_their_gates_as_fourteen_drivers():
    select = subckt_lines(ROOT / "cells" / "column_select.spice", "column_select")
    deck = [line.strip() for line in (ROOT / "benches" / "array_access.sp").read_text().splitlines()]
    switches = [line for line in deck if line.startswith("xidle") and line.endswith(" column_switch")]
    assert switches == [f"xidle{column} bl 0 csidle 0 column_switch" for column in range(2, 16)]
    for name, holder in (("xon", "xidleon"), ("xop", "xidleop")):
        cell = next(line for line in select if line.startswith(name + " ")).split()
        lumped = next(line for line in deck if line.startswith(holder + " ")).split()
        supply = "0" if name == "xon" else "vdd"
        assert lumped[1:6] == ["csidle", "vdd", supply, supply, cell[5]]
        assert scaled(" ".join(lumped), 1) == pytest.approx(scaled(" ".join(cell), 14))
    # the switches' extractions hold their gate straps, and ccsidle the rest of cs in the selects'
    _, _, select_caps = netlist((LAYOUT / "column_select_merged.spice").read_text())
    _, _, switch_caps = netlist((LAYOUT / "column_switch_merged.spice").read_text())
    driver = (sum(farads for pair, farads in select_caps.items() if "cs" in pair)
              - sum(farads for pair, farads in switch_caps.items() if "ren" in pair))
    lumped_strap = next(line for line in deck if line.startswith("ccsidle ")).split()[3]
    assert number(lumped_strap) == pytest.approx(14 * driver, rel=0.02)
