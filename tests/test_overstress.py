import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from otter_fuse import overstress
from otter_fuse.measure import MeasureError
from otter_fuse.overstress import Device, flatten, missing_saves, read_cells, saves, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CHAIN = [CASES / "overstress_leaf.spice", CASES / "overstress_top.spice"]
BENCH = ("vdd", "vprog", "in", "out", "0")
NS = 1e-9


def chain(nodes=BENCH, **options):
    return flatten(read_cells(CHAIN), "overstress_top", "xip", nodes, **options)


def record(samples=11, **nodes):
    """A record on a 1 ns grid whose every node sits at 0 V unless given as a level or a trace."""
    time = np.arange(samples) * NS
    columns = {"time": time}
    for name, value in nodes.items():
        columns[f"v({name})"] = np.broadcast_to(np.asarray(value, dtype=float), time.shape).copy()
    return columns


def mosfet(name, d="d", g="g", s="s", b="b", model="sg13_lv_nmos"):
    return Device(name, model, (d, g, s, b))


# FLATTENING

def test_flatten_names_nodes_as_ngspice_does():
    flat = chain()
    assert [(device.name, device.kind, device.nodes) for device in flat.devices] == [
        ("xip.xhigh", "hv", ("vprog", "in", "vdd", "vdd")),
        ("xip.xleaf0.xn", "lv", ("xip.n0", "in", "xip.xleaf0.mid", "0")),
        ("xip.xleaf1.xn", "lv", ("out", "xip.n0", "xip.xleaf1.mid", "0")),
    ]
    assert flat.devices[1].holders == ("overstress_top", "overstress_leaf")
    assert flat.opaque == []


def test_continuation_carries_nodes():
    # the leaf's MOSFET has its source and bulk on a continuation line
    cells = read_cells(CHAIN)
    switch = cells["overstress_leaf"].instances[0]
    assert switch.nodes == ("out", "in", "mid", "vss")
    assert switch.cell == "sg13_lv_nmos"


def test_vss_at_the_top_is_ground():
    nodes = [device.nodes for device in chain(("vdd", "vprog", "in", "out", "vss")).devices]
    assert nodes[1][3] == "0" and nodes[2][3] == "0"
    kept = [device.nodes for device in chain(("vdd", "vprog", "in", "out", "vss"), ground=("0",)).devices]
    assert kept[1][3] == "vss"


def test_unknown_subckt_fails_with_its_name():
    cells = read_cells([CASES / "overstress_unknown.spice"])
    with pytest.raises(MeasureError, match="xip.xcore instantiates overstress_core"):
        flatten(cells, "overstress_unknown", "xip", ("vdd", "a", "0"))


def test_opaque_subckt_is_skipped_and_reported():
    cells = read_cells([CASES / "overstress_unknown.spice"])
    flat = flatten(cells, "overstress_unknown", "xip", ("vdd", "a", "0"), opaque=("overstress_core",))
    assert [device.name for device in flat.devices] == ["xip.xload"]
    assert [(block.name, block.cell) for block in flat.opaque] == [("xip.xcore", "overstress_core")]


def test_selection_by_path_and_by_holder():
    flat = chain()
    assert [device.name for device in flat.select(under=["xip.xleaf1"]).devices] == ["xip.xleaf1.xn"]
    assert [device.name for device in flat.select(under=["xip.xhigh"]).devices] == ["xip.xhigh"]
    assert [device.name for device in flat.select(holders=["overstress_leaf"]).devices] == [
        "xip.xleaf0.xn", "xip.xleaf1.xn"]
    # xip.xleaf1 must not take in a sibling named xip.xleaf10
    with pytest.raises(MeasureError, match="no MOSFET under xip.xleaf"):
        flat.select(under=["xip.xleaf"])
    with pytest.raises(MeasureError, match="no MOSFET inside a nothing_here"):
        flat.select(holders=["nothing_here"])


def test_opaque_selection_fails_naming_the_block():
    cells = read_cells([CASES / "overstress_unknown.spice"])
    flat = flatten(cells, "overstress_unknown", "xip", ("vdd", "a", "0"), opaque=("overstress_core",))
    with pytest.raises(MeasureError, match="xip.xcore is opaque"):
        flat.select(under=["xip.xcore"])


def test_wrong_port_count_fails():
    with pytest.raises(MeasureError, match="4 nodes on the 5 ports"):
        chain(("vdd", "vprog", "in", "out"))


@pytest.mark.parametrize("case, message", [
    ("overstress_unclosed.spice", "has no .ends"),
    ("overstress_plain_mosfet.spice", "m1 is a device that is not a kit MOSFET instance"),
])
def test_garbled_cells_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        read_cells([CASES / case])


def test_missing_cell_file_fails():
    with pytest.raises(MeasureError, match="no such file"):
        read_cells([CASES / "overstress_absent.spice"])


def test_project_cells_flatten():
    cells = sorted((ROOT / "cells").glob("*.spice"))
    top = overstress.parse_cells((ROOT / "cells" / "sense_core.spice").read_text())["sense_core"]
    flat = flatten(read_cells(cells), "sense_core", "xcore", top.ports)
    assert len(flat.devices) > 30
    assert all(len(device.nodes) == 4 for device in flat.devices)
    assert "xcore.xmirror.xm1" in [device.name for device in flat.devices]


# OVERSTRESS FIGURE

def test_drain_at_3v6_gives_exactly_3v6():
    result = worst([mosfet("m", model="sg13_hv_nmos")], record(d=3.6, g=0.0, s=0.0, b=0.0))
    assert result["hv"].volts == pytest.approx(3.6, abs=1e-12)
    assert result["hv"].terminals == ("d", "g")
    assert "lv" not in result


def test_source_above_drain_counts_by_magnitude():
    result = worst([mosfet("m", model="sg13_hv_nmos")], record(d=0.0, g=0.0, s=3.6, b=0.0))
    assert result["hv"].volts == pytest.approx(3.6, abs=1e-12)
    assert result["hv"].terminals == ("d", "s")


def test_swapped_pair_gives_the_same_figure():
    forward = worst([mosfet("m")], record(d=1.3, g=0.2, s=0.2, b=0.2))["lv"]
    swapped = worst([mosfet("m", d="s", s="d")], record(d=1.3, g=0.2, s=0.2, b=0.2))["lv"]
    assert forward.volts == pytest.approx(1.1, abs=1e-12)
    assert swapped.volts == pytest.approx(1.1, abs=1e-12)


def test_ground_terminal_is_zero_volts():
    device = Device("m", "sg13_lv_pmos", ("d", "g", "0", "0"))
    result = worst([device], record(d=1.3, g=0.2))
    assert result["lv"].volts == pytest.approx(1.3, abs=1e-12)
    assert result["lv"].nodes == ("d", "0")
    assert worst([device], record(d=-0.4, g=1.2))["lv"].volts == pytest.approx(1.6, abs=1e-12)


@pytest.mark.parametrize("first, second", [(1.2, 1.4), (1.4, 1.2)])
def test_worst_of_two_devices_in_both_orders(first, second):
    devices = [mosfet("one", d="d1", g="g1", s="s1", b="b1"), mosfet("two", d="d2", g="g2", s="s2", b="b2")]
    levels = record(d1=first, g1=0, s1=0, b1=0, d2=second, g2=0, s2=0, b2=0)
    for order in (devices, devices[::-1]):
        result = worst(order, levels)["lv"]
        assert result.volts == pytest.approx(1.4, abs=1e-12)
        assert result.device == ("one" if first > second else "two")


def test_lv_and_hv_are_kept_apart():
    devices = [mosfet("low", d="d1", g="g1", s="s1", b="b1"),
               mosfet("high", d="d2", g="g2", s="s2", b="b2", model="sg13_hv_pmos")]
    levels = record(d1=1.0, g1=0, s1=0, b1=0, d2=3.3, g2=0, s2=0, b2=0)
    for order in (devices, devices[::-1]):
        result = worst(order, levels)
        assert result["lv"].volts == pytest.approx(1.0, abs=1e-12)
        assert result["lv"].device == "low"
        assert result["hv"].volts == pytest.approx(3.3, abs=1e-12)
        assert result["hv"].device == "high"


@pytest.mark.parametrize("sample", [0, 617, 999])
def test_peak_at_one_sample_is_found_with_its_time(sample):
    gate = np.full(1000, 0.9)
    gate[sample] = 1.52
    gate[max(sample - 1, 1)] = 1.50
    result = worst([mosfet("m")], record(1000, d=0.0, g=gate, s=0.0, b=0.0))["lv"]
    assert result.volts == pytest.approx(1.52, abs=1e-12)
    assert result.time == pytest.approx(sample * NS, abs=1e-18)
    assert result.terminals == ("d", "g")


def test_flattened_chain_on_a_record():
    levels = record(**{"vprog": 3.3, "in": 1.2, "vdd": 1.2, "xip.n0": 0.1, "xip.xleaf0.mid": 0.05,
                       "out": 1.3, "xip.xleaf1.mid": 0.0})
    result = worst(chain().devices, levels)
    assert result["hv"].volts == pytest.approx(2.1, abs=1e-12)
    assert result["hv"].device == "xip.xhigh"
    assert result["lv"].volts == pytest.approx(1.3, abs=1e-12)
    assert result["lv"].device == "xip.xleaf1.xn"


# MISSING AND GARBLED INPUT

def test_missing_node_fails_naming_it():
    with pytest.raises(MeasureError, match=r"v\(b\)"):
        worst([mosfet("m")], record(d=1.0, g=0.0, s=0.0))


def test_no_devices_fail():
    with pytest.raises(MeasureError, match="no devices"):
        worst([], record(d=1.0))


def test_record_without_time_fails():
    levels = record(d=1.0, g=0.0, s=0.0, b=0.0)
    del levels["time"]
    with pytest.raises(MeasureError, match="no time column"):
        worst([mosfet("m")], levels)


def test_trace_of_another_length_fails():
    levels = record(d=1.0, g=0.0, s=0.0, b=0.0)
    levels["v(b)"] = levels["v(b)"][:-1]
    with pytest.raises(MeasureError, match=r"v\(b\) has shape"):
        worst([mosfet("m")], levels)


def test_nan_in_a_trace_fails():
    levels = record(d=1.0, g=0.0, s=0.0, b=0.0)
    levels["v(g)"][3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        worst([mosfet("m")], levels)


@pytest.mark.parametrize("case, message", [
    ("overstress_empty.txt", "empty file"),
    ("overstress_garbled.txt", "2 values under 3 names"),
    ("overstress_absent.txt", "no such file"),
])
def test_garbled_or_empty_record_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        worst([mosfet("m")], CASES / case)


# SAVES

def test_saves_list_every_node_once_without_ground():
    assert saves(chain().devices) == [
        "v(vprog)", "v(in)", "v(vdd)", "v(xip.n0)", "v(xip.xleaf0.mid)", "v(out)", "v(xip.xleaf1.mid)"]


def test_deck_missing_one_save_is_reported():
    deck = (CASES / "overstress_deck_short.sp").read_text()
    devices = chain().devices
    assert missing_saves(deck, devices) == ["xip.xleaf1.mid"]
    assert missing_saves(deck, devices, command="wrdata") == []


def test_deck_with_every_save_passes():
    deck = "title\n.control\n" + overstress.save_lines(chain().devices, width=40) + "\n.endc\n"
    assert deck.count("\n+ ") >= 2
    assert missing_saves(deck, chain().devices) == []


def test_save_all_covers_every_node():
    assert missing_saves("title\n.save all\n.end\n", chain().devices) == []


def test_deck_without_save_line_fails():
    with pytest.raises(MeasureError, match="no save line"):
        missing_saves("title\nr1 a 0 1k\n.end\n", chain().devices)


def test_instance_nodes_read_from_the_deck():
    deck = (CASES / "overstress_deck_short.sp").read_text()
    assert overstress.instance_nodes(deck, "xip") == (BENCH, "overstress_top")


# FIGURES AND COMMAND LINE

def test_figures_are_printed_per_kind(capsys):
    devices = [mosfet("low", d="d1", g="g1", s="s1", b="b1"),
               mosfet("high", d="d2", g="g2", s="s2", b="b2", model="sg13_hv_nmos")]
    overstress.print_overstress(worst(devices, record(d1=1.0, g1=0, s1=0, b1=0, d2=0, g2=3.3, s2=0, b2=0)))
    lines = capsys.readouterr().out.splitlines()
    assert "overstress_lv_v = 1" in lines
    assert "overstress_hv_v = 3.3" in lines


def test_figure_of_an_absent_kind_fails():
    with pytest.raises(MeasureError, match="no hv device"):
        overstress.print_overstress(worst([mosfet("m")], record(d=1.0, g=0, s=0, b=0)))


def test_post_reads_a_record_file(tmp_path, capsys):
    path = tmp_path / "overstress.txt"
    levels = record(**{"vprog": 3.3, "in": 1.2, "vdd": 1.2, "xip.n0": 0.1, "xip.xleaf0.mid": 0.05,
                       "out": 1.3, "xip.xleaf1.mid": 0.0})
    names = list(levels)
    np.savetxt(path, np.column_stack([levels[name] for name in names]), fmt="%.12e",
               header=" ".join(names), comments="")
    overstress.post(path, CHAIN, "overstress_top", "xip", BENCH)
    lines = capsys.readouterr().out.splitlines()
    assert "overstress_lv_v = 1.3" in lines
    assert "overstress_hv_v = 2.1" in lines


def test_command_line_prints_the_save_line():
    result = subprocess.run([sys.executable, "-m", "otter_fuse.overstress", *map(str, CHAIN), "--instance", "xip",
                             "--deck", str(CASES / "overstress_deck_short.sp")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "save v(vprog) v(in) v(vdd) v(xip.n0) v(xip.xleaf0.mid) v(out) v(xip.xleaf1.mid)" in result.stdout


def test_command_line_check_reports_the_missing_save():
    result = subprocess.run([sys.executable, "-m", "otter_fuse.overstress", *map(str, CHAIN), "--instance", "xip",
                             "--deck", str(CASES / "overstress_deck_short.sp"), "--check"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing from save: xip.xleaf1.mid" in result.stdout
    assert "wrdata" not in result.stdout
