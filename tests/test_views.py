import pytest

from otter_fuse.fingers import NetlistError
from otter_fuse.views import VIEWS, View, read_cell, reduce

# A two-row column in the form of a merged extraction: the second device turned round, as the
# drawing turns some rows, and capacitors on every pair of its nets.
CELL = """* cell, extracted by Magic
.subckt col bf f0 f1 f2 g0 g1 g2 vss
xmb0 f0 g0 vss vss sg13_hv_nmos ad=38p pd=207.6u as=41p ps=228.2u w=200u l=0.45u pre_layout=0 ng=20
xmb1 vss g1 f1 vss sg13_hv_nmos ad=41p pd=228.2u as=38p ps=207.6u w=200u l=0.45u pre_layout=0 ng=20
xmb2 f2 g2 vss vss sg13_hv_nmos ad=38p pd=207.6u as=41p ps=228.2u w=200u l=0.45u pre_layout=0 ng=20
C0 bf f0 1f
C1 bf f1 2f
C2 bf f2 3f
C3 f1 f2 5f
C4 f1 g1 7f
C5 f2 g2 11f
.ends col
"""
IDLE = View("col_view", "col", ["bf", "f0", "fidle", "g0", "vss"], {"f1": "fidle", "f2": "fidle", "g1": "vss", "g2": "vss"},
            {"xmbidle": ["xmb1", "xmb2"]})


def lines(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_idle_rows_become_one_device_with_their_sides_kept():
    text = reduce(read_cell(CELL), IDLE)
    device = next(line for line in lines(text) if line.startswith("xmbidle "))
    fields = device.split()
    assert fields[2] == "vss" and {fields[1], fields[3]} == {"fidle", "vss"}
    params = dict(item.split("=") for item in fields[6:])
    assert params["w"] == "400u" and params["ng"] == "40"
    # the merged device takes its first member's turn: the drains' areas on fidle, the sources' on vss
    on_fidle, on_vss = ("ad", "as") if fields[1] == "fidle" else ("as", "ad")
    assert params[on_fidle] == "76p" and params[on_vss] == "82p"


def test_capacitors_are_summed_by_their_mapped_nets_and_merged_ends_dropped():
    text = reduce(read_cell(CELL), IDLE)
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines(text) if line.startswith("C")}
    assert caps[("bf", "fidle")] == pytest.approx(5e-15)
    assert caps[("fidle", "vss")] == pytest.approx(18e-15)     # the drains' capacitors to their own gates, now at vss
    assert ("fidle", "fidle") not in caps and len(caps) == 3


def test_a_live_row_keeps_its_own_line():
    text = reduce(read_cell(CELL), IDLE)
    assert "xmb0 f0 g0 vss vss sg13_hv_nmos" in text
    assert lines(text)[0] == ".subckt col_view bf f0 fidle g0 vss"


def test_a_group_on_other_nets_is_refused():
    view = View("bad", "col", ["bf", "f0", "f1", "vss"], {"g1": "vss", "g2": "vss"}, {"xmbidle": ["xmb1", "xmb2"]})
    with pytest.raises(NetlistError, match="do not share"):
        reduce(read_cell(CELL), view)


def test_a_map_of_a_node_that_the_cell_lacks_is_refused():
    view = View("bad", "col", ["bf"], {"f7": "fidle"})
    with pytest.raises(NetlistError, match="f7"):
        reduce(read_cell(CELL), view)


def test_a_port_that_touches_nothing_is_refused():
    view = View("bad", "col", ["bf", "f9"])
    with pytest.raises(NetlistError, match="f9"):
        reduce(read_cell(CELL), view)


def test_a_line_that_no_view_reduces_is_refused():
    with pytest.raises(NetlistError, match="L1"):
        read_cell(CELL.replace("C5 f2 g2 11f", "L1 f2 g2 1n"))


def test_view_names_are_unique():
    names = [view.name for view in VIEWS]
    assert len(names) == len(set(names))


# SHARED PARTS
# Two instances of a cell that share the node m: the carrier view writes what touches no own net
# twice, and the follower view leaves it out.
PAIR = """* cell, extracted by Magic
.subckt pair a m vdd vss
xown a m vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0 ng=1
xshared m vdd vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.6p ps=3.2u w=1u l=0.13u pre_layout=0 ng=1
xdummy vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0 ng=1
X1 m vdd vss rppd l=10u w=0.5u
R1 m 0 1e15
C0 a m 1f
C1 m vss 2f
C2 a vss 3f
.ends pair
"""


def device_fields(text, name):
    return next(line.split() for line in lines(text) if line.startswith(name + " "))


def test_a_carrier_writes_what_touches_no_own_net_shared_times():
    text = reduce(read_cell(PAIR), View("carrier", "pair", ["a", "m", "vdd", "vss"], own=["a"], shared=2))
    assert dict(item.split("=") for item in device_fields(text, "xown")[6:])["w"] == "2u"
    params = dict(item.split("=") for item in device_fields(text, "xshared")[6:])
    assert (params["w"], params["ng"], params["ad"], params["as"], params["ps"]) == ("2u", "2", "1p", "1.2p", "6.4u")
    assert device_fields(text, "X1")[-1] == "w=1u"
    assert float(device_fields(text, "R1")[3]) == pytest.approx(5e14)
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines(text) if line.startswith("C")}
    assert caps == pytest.approx({("a", "m"): 1e-15, ("m", "vss"): 4e-15, ("a", "vss"): 3e-15})


def test_a_follower_leaves_out_what_touches_no_own_net():
    text = reduce(read_cell(PAIR), View("follower", "pair", ["a", "m", "vdd", "vss"], own=["a"], shared=0))
    assert [line.split()[0] for line in lines(text)[1:-1]] == ["xown", "C0", "C1"]
    assert "a m 1e-15" in text and "a vss 3e-15" in text


def test_a_device_on_one_net_is_left_out():
    text = reduce(read_cell(PAIR), View("plain", "pair", ["a", "m", "vdd", "vss"]))
    assert "xdummy" not in text and "xshared m vdd vss vss" in text


def test_a_carrier_keeps_its_ports_checked():
    view = View("carrier", "pair", ["a", "m", "vdd", "vss", "spare"], own=["a"], shared=2)
    with pytest.raises(NetlistError, match="spare"):
        reduce(read_cell(PAIR), view)
    reduce(read_cell(PAIR), View("follower", "pair", ["a", "m", "vdd", "vss", "spare"], own=["a"], shared=0))


# SIMPLIFICATIONS
# Three rppd strips in series, a floating node tied to ground, and capacitors on both.
STRIPS = """* cell, extracted by Magic
.subckt strips a b vss
X1 a m1 vss rppd l=10u w=0.5u
X2 m1 m2 vss rppd l=10u w=0.5u
X3 b m2 vss rppd l=10u w=0.5u
Rfloat0 f 0 1e15
C0 m1 vss 2f
C1 f a 1f
C2 f vss 3f
C3 a b 4f
.ends strips
"""


def test_strips_in_series_become_one_and_a_floating_node_goes():
    text = reduce(read_cell(STRIPS), View("plain", "strips", ["a", "b", "vss"]))
    strips = [line.split() for line in lines(text) if line.startswith("X")]
    assert len(strips) == 1 and set(strips[0][1:3]) == {"a", "b"} and strips[0][3] == "vss"
    assert dict(item.split("=") for item in strips[0][5:]) == {"l": "30u", "w": "0.5u"}
    assert "Rfloat0" not in text and " f " not in text
    caps = {frozenset(line.split()[1:3]): float(line.split()[3]) for line in lines(text) if line.startswith("C")}
    assert caps[frozenset(("a", "b"))] == pytest.approx(4e-15)
    assert caps[frozenset(("a", "vss"))] + caps[frozenset(("b", "vss"))] == pytest.approx(2e-15)


def test_strips_through_a_mapped_node_stay_apart():
    text = reduce(read_cell(STRIPS), View("plain", "strips", ["a", "b", "vss"], {"m1": "m1"}))
    assert len([line for line in lines(text) if line.startswith("X")]) == 2
