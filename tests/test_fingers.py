import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from otter_fuse import fingers

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MAGIC = (CASES / "fingers_magic.spice").read_text()


def devices(text):
    """MOSFET lines by name: nets, model and parameters."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] in fingers.MOSFETS:
            found[fields[0]] = (fields[1:5], fields[5], dict(field.split("=") for field in fields[6:]))
    return found


def fringe_caps(text):
    return sorted((fields[1], fields[2], float(fields[3])) for fields in map(str.split, text.splitlines())
                  if fields and fields[0].startswith("Cfringe"))


@pytest.fixture(scope="module")
def merged():
    text, note = fingers.merge_netlist(MAGIC)
    return text, note


# MERGING

def test_parallel_fingers_become_one_device(merged):
    found = devices(merged[0])
    assert merged[1].startswith("14 MOSFETs merged into 8")
    nets, model, params = found["X0"]
    assert (nets, model) == (["d", "g", "s", "vss"], "sg13_lv_nmos")
    assert params["ng"] == "4" and fingers.number(params["w"]) == pytest.approx(24e-6)
    assert params["l"] == "0.45u" and params["pre_layout"] == "0"
    assert "m" not in params
    for name in ("X1", "X2", "X3", "X5", "X7", "X9"):
        assert name not in found


def test_areas_follow_each_fingers_orientation(merged):
    # X1 and X3 have drain and source the other way round, so their as counts as the merged ad
    params = devices(merged[0])["X0"][2]
    assert fingers.number(params["ad"]) == pytest.approx(4.56e-12)
    assert fingers.number(params["as"]) == pytest.approx(6.36e-12)
    assert fingers.number(params["pd"]) == pytest.approx(25.52e-6)
    assert fingers.number(params["ps"]) == pytest.approx(38.12e-6)
    pmos = devices(merged[0])["X4"][2]
    assert (fingers.number(pmos["ad"]), fingers.number(pmos["as"])) == pytest.approx((2.375e-12, 4.25e-12))
    hv = devices(merged[0])["X6"][2]
    assert (fingers.number(hv["ad"]), fingers.number(hv["as"])) == pytest.approx((7.6e-12, 8.8e-12))
    assert (hv["ng"], fingers.number(hv["w"])) == ("2", pytest.approx(40e-6))


@pytest.mark.parametrize("name, differs", [("X10", "gate"), ("X11", "finger width"), ("X12", "length"),
                                           ("X13", "bulk")])
def test_devices_that_differ_stay_apart(merged, name, differs):
    assert devices(merged[0])[name][2]["ng"] == "1", differs


def test_every_other_line_is_kept(merged):
    lines = merged[0].splitlines()
    for line in MAGIC.splitlines():
        fields = line.split()
        if fields and fields[5:6] not in ([model] for model in fingers.MOSFETS):
            assert line in lines
    assert lines[-1] == ".ends fingers"


def test_lost_fringe_comes_back_on_both_sides(merged):
    # cfrw per um of one finger's width w / ng + wot, on each side: three of the four lv NMOS
    # fingers' 2e-16 x 5.99 um and one of the two PMOS fingers' 1e-16 x 6.265 um
    caps = fringe_caps(merged[0])
    assert [nodes for *nodes, _ in caps] == [["g", "d"], ["g", "s"], ["gp", "dp"], ["gp", "sp"]]
    assert [value for *_, value in caps] == pytest.approx([3 * 2e-16 * 5.99] * 2 + [1e-16 * 6.265] * 2, rel=1e-5)


def test_one_finger_keeps_its_fringe():
    text, _ = fingers.merge_netlist(".subckt one d g s b\nX0 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u "
                                    "w=2u l=0.13u pre_layout=0\n.ends one\n")
    assert fringe_caps(text) == []
    assert devices(text)["X0"][2]["ng"] == "1"


def test_continuation_lines_are_joined():
    text, note = fingers.merge_netlist(".subckt one d g s b\nX0 d g s b sg13_lv_nmos ad=1p pd=1u\n+ as=1p ps=1u "
                                       "w=2u l=0.13u\nX1 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u\n"
                                       ".ends one\n")
    assert note.startswith("2 MOSFETs merged into 1")



# SCHEMATIC ORDER
# Each device draws its mismatch in the order of the deck, so the merged devices can take the
# schematic's order and names.

ROW = "{name} {d} {g} {s} vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=0.45u pre_layout=0"
SCHEMATIC = (".subckt col f0 f1 f2 g0 g1 g2 vss\nxmb0 f0 g0 vss vss sg13_hv_nmos w=20u l=0.45u ng=2\n"
             "xmb1 f1 g1 vss vss sg13_hv_nmos w=20u l=0.45u ng=2\nxmb2 f2 g2 vss vss sg13_hv_nmos w=20u l=0.45u ng=2\n"
             ".ends col\n")


def extracted(rows):
    lines = [ROW.format(name=f"X{k}", d=d, g=g, s=s) for k, (d, g, s) in enumerate(rows)]
    return "\n".join([".subckt col f0 f1 f2 g0 g1 g2 vss", *lines, "C0 f0 vss 1f", ".ends col"]) + "\n"


def test_merged_devices_take_the_schematic_order_and_names():
    text = extracted([("f2", "g2", "vss"), ("vss", "g1", "f1"), ("f0", "g0", "vss"), ("f2", "g2", "vss"),
                      ("f1", "g1", "vss"), ("vss", "g0", "f0")])
    merged, note = fingers.merge_netlist(text, schematic=SCHEMATIC)
    assert note.startswith("6 MOSFETs merged into 3")
    found = devices(merged)
    assert list(found) == ["xmb0", "xmb1", "xmb2"]
    assert found["xmb1"][0] == ["vss", "g1", "f1", "vss"] and found["xmb1"][2]["ng"] == "2"
    assert "C0 f0 vss 1f" in merged


def test_without_a_schematic_the_extraction_order_stays():
    text = extracted([("f2", "g2", "vss"), ("f0", "g0", "vss")])
    assert list(devices(fingers.merge_netlist(text)[0])) == ["X0", "X1"]


def test_device_the_schematic_lacks_keeps_its_name_after_the_rest():
    text = extracted([("f2", "g1", "vss"), ("f0", "g0", "vss"), ("f1", "g1", "vss")])
    assert list(devices(fingers.merge_netlist(text, schematic=SCHEMATIC)[0])) == ["xmb0", "xmb1", "X0"]


def test_devices_on_the_same_nets_keep_their_names():
    # two merged devices on one pair of nets (other finger widths) match no schematic device alone
    text = extracted([("f0", "g0", "vss"), ("f1", "g1", "vss")]).replace(
        ".ends", ROW.format(name="X2", d="f0", g="g0", s="vss").replace("w=10u", "w=5u") + "\n.ends")
    assert list(devices(fingers.merge_netlist(text, schematic=SCHEMATIC)[0])) == ["xmb1", "X0", "X2"]


def test_command_takes_the_schematic(tmp_path):
    (tmp_path / "magic.spice").write_text(extracted([("f1", "g1", "vss"), ("f0", "g0", "vss")]))
    (tmp_path / "col.spice").write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, "-m", "otter_fuse.fingers", str(tmp_path / "magic.spice"),
                             str(tmp_path / "merged.spice"), "--schematic", str(tmp_path / "col.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert list(devices((tmp_path / "merged.spice").read_text())) == ["xmb0", "xmb1"]


# REFUSALS

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".ends fingers\n", ""), "1 .subckt and 0 .ends"),
    (lambda text: text + ".subckt other a\n.ends other\n", "2 .subckt and 2 .ends"),
    (lambda text: text.replace(" as=2.04p ps=12.68u w=6u l=0.45u pre_layout=0\nX1", " ps=12.68u w=6u l=0.45u\nX1"),
     "X0 lacks as"),
    (lambda text: text.replace("w=6.25u", "w=6.25q", 1), "'6.25q' is not a number"),
    (lambda text: text.replace("l=0.45u pre_layout=0\nX1", "l=0.45u m=2\nX1"), "X0 has m=2"),
    (lambda text: text.replace("X0 d g s vss sg13_lv_nmos", "X0 d g s sg13_lv_nmos"), "X0 names a kit MOSFET"),
    (lambda text: re.sub(r"(?m)^X\d+ .* sg13_\w+ .*\n", "", text), "holds no kit MOSFET"),
    (lambda text: "+ w=1u\n" + text, "line 1 continues nothing"),
])
def test_garbled_netlist_fails(edit, message):
    with pytest.raises(fingers.NetlistError, match=re.escape(message)):
        fingers.merge_netlist(edit(MAGIC))


def test_command_writes_the_merged_netlist(tmp_path):
    out = tmp_path / "merged" / "fingers.spice"
    result = subprocess.run([sys.executable, "-m", "otter_fuse.fingers", str(CASES / "fingers_magic.spice"), str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == fingers.merge_netlist(MAGIC)[0]
    assert "14 MOSFETs merged into 8" in result.stdout


def test_command_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, "-m", "otter_fuse.fingers", str(tmp_path / "absent.spice"),
                             str(tmp_path / "merged.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "merged.spice").exists()


# KIT MODELS
# Eight lv NMOS and six lv PMOS fingers of the clamp pair's and the mirror's widths, drawn apart
# as Magic writes them, against the merged netlist, in saturation at tt. The merged devices'
# gate capacitance differs by the lost fringe alone, and the capacitors give it back: without
# them it is several percent short, so a fringe off by a factor of two shows. The merged NMOS
# moves 0.1 fF of its 76 fF gate-drain capacitance to the source side, and the gate tunnelling
# current of either device moves by 0.3 to 0.5%.

BIAS = """
vnd nd 0 dc 0.6
vng ng 0 dc 0.6 ac 1
vns ns 0 dc 0
vdd vdd 0 dc 1.2
vpd pd 0 dc 0.6
vpg pg 0 dc 0.6 ac 1
vps ps 0 dc 1.2
vss vss 0 dc 0
"""
PROBES = ["vnd", "vng", "vns", "vpd", "vpg", "vps"]


def kit_run(folder, netlist):
    kit = os.environ.get("PDK_ROOT")
    if not kit or shutil.which("ngspice") is None:
        pytest.fail("the kit (PDK_ROOT) and ngspice are needed")
    models = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {models / 'osdi' / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    (folder / "cells.spice").write_text(netlist)
    lines = ["fingers against the kit", f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt",
             ".include cells.spice", "x1 nd ng ns pd pg ps vdd vss fingers", BIAS, ".control", "op"]
    lines += [f"echo dc {probe} $&i({probe})" for probe in PROBES]
    lines += ["ac lin 1 1meg 1meg"]
    lines += [f"let {probe}_ac = imag(i({probe}))\necho ac {probe} $&{probe}_ac" for probe in PROBES]
    lines += [".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = {(kind, probe): float(value)
             for kind, probe, value in re.findall(r"^(dc|ac) (\w+) (\S+)$", result.stdout, re.MULTILINE)}
    if result.returncode != 0 or len(found) != 2 * len(PROBES):
        pytest.fail(f"ngspice: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return found


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fingers")
    split = (CASES / "fingers_split.spice").read_text()
    merged, _ = fingers.merge_netlist(split)
    bare = "\n".join(line for line in merged.splitlines() if not line.startswith("Cfringe")) + "\n"
    return {name: kit_run(folder / name, text) for name, text in (("split", split), ("merged", merged),
                                                                   ("bare", bare))}


@pytest.mark.parametrize("probe, tolerance", [("vnd", 1e-6), ("vns", 1e-6), ("vpd", 1e-6), ("vps", 1e-6),
                                              ("vng", 1e-2), ("vpg", 1e-2)])
def test_merged_fingers_carry_the_same_current(kit_runs, probe, tolerance):
    split, merged = kit_runs["split"][("dc", probe)], kit_runs["merged"][("dc", probe)]
    assert merged == pytest.approx(split, rel=tolerance)


@pytest.mark.parametrize("probe, tolerance", [("vng", 1e-4), ("vpg", 1e-4), ("vnd", 3e-3), ("vns", 3e-3),
                                              ("vpd", 1e-4), ("vps", 1e-4)])
def test_fringe_capacitors_restore_the_gate_charge(kit_runs, probe, tolerance):
    split, merged = kit_runs["split"][("ac", probe)], kit_runs["merged"][("ac", probe)]
    assert merged == pytest.approx(split, rel=tolerance)


def test_without_the_fringe_capacitors_the_gate_charge_is_short(kit_runs):
    for gate in ("vng", "vpg"):
        split, bare = abs(kit_runs["split"][("ac", gate)]), abs(kit_runs["bare"][("ac", gate)])
        assert 0.03 < (split - bare) / split < 0.2, gate


# MERGE BY PLACE
# Four fingers of one set of nets and a dummy on s, as Magic writes them, with one finger the
# other way round and the whole area of each node on one finger. The .ext file places the
# fingers at x = 1, 2, 3 and 4 um and the dummy at 0 um, and the map splits them between xa and
# xb, so each device takes its count of the fingers and its width's share of the nodes' areas.

NAMED = """.subckt row d g s
X0 s g d s sg13_hv_pmos ad=12p pd=60u as=8p ps=40u w=10u l=0.6u pre_layout=0
X1 d g s s sg13_hv_pmos ad=0 pd=0 as=0 ps=0 w=10u l=0.6u pre_layout=0
X2 d g s s sg13_hv_pmos ad=0 pd=0 as=0 ps=0 w=10u l=0.6u pre_layout=0
X3 d g s s sg13_hv_pmos ad=0 pd=0 as=0 ps=0 w=10u l=0.6u pre_layout=0
X4 s s s s sg13_hv_pmos ad=0 pd=0 as=4p ps=20u w=10u l=0.6u pre_layout=0
C0 d s 1f
.ends row
"""
FLAT = NAMED.replace(".subckt row d g s", ".subckt flat").replace(" d ", " a_1_1# ").replace(" g ", " label1x ") \
    .replace(" s ", " label2x ").replace(" s ", " label2x ").replace(".ends row", ".ends")
PLACE = ('device msubckt sg13_hv_pmos {x} 0 {x1} 1 l=120 w=2000 "label2x" "{gate}" 240 0 "{a}" 2000 8000,400 '
         '"label2x" 2000 0,0')


def ext(xs=(200, 400, 600, 800), scale=True):
    lines = ["timestamp 1", "version 8.3", "tech ihp-sg13g2"] + (["scale 1000 1 0.5"] if scale else [])
    lines += [PLACE.format(x=x, x1=x + 1, gate="label1x", a="a_1_1#") for x in xs]
    lines.append(PLACE.format(x=0, x1=1, gate="label2x", a="label2x"))
    return "\n".join(lines) + "\n"


def grouped(ranges, places=None, named=NAMED):
    places = fingers.read_places(places or ext())
    names = fingers.node_names(FLAT, named)
    groups = fingers.assign_groups(named, places, names, ranges)
    return fingers.merge_netlist(named, groups=groups)


def test_place_lines_read_in_um():
    places = fingers.read_places(ext())
    assert [place.x for place in places] == pytest.approx([1.0, 2.0, 3.0, 4.0, 0.0])
    assert places[0].gate == "label1x" and places[0].sides == {"a_1_1#", "label2x"} and places[0].bulk == "label2x"


def test_devices_keep_their_fingers_by_place():
    text, note = grouped({"xa": [0.5, 2.5], "xb": [2.5, 4.5]})
    found = devices(text)
    assert note.startswith("5 MOSFETs merged into 3")
    for name in ("xa", "xb"):
        nets, model, params = found[name]
        assert sorted(nets[:3:2]) == ["d", "s"] and nets[1] == "g" and nets[3] == "s"
        assert params["ng"] == "2" and fingers.number(params["w"]) == pytest.approx(20e-6)
    assert [name for name in found if name.startswith("X")] == ["X4"]


@pytest.mark.parametrize("ranges, counts", [({"xa": [0.5, 3.5], "xb": [3.5, 4.5]}, {"xa": "3", "xb": "1"}),
                                            ({"xa": [3.5, 4.5], "xb": [0.5, 3.5]}, {"xa": "1", "xb": "3"})])
def test_each_device_takes_its_count(ranges, counts):
    found = devices(grouped(ranges)[0])
    assert {name: found[name][2]["ng"] for name in counts} == counts


def test_node_areas_are_shared_by_width():
    # X0, the other way round, holds all of s (12 pF on its drain side) and of d (8 pF): three
    # quarters and one quarter of each go to the two devices, on the side of their own nets
    found = devices(grouped({"xa": [0.5, 3.5], "xb": [3.5, 4.5]})[0])
    for name, share in (("xa", 0.75), ("xb", 0.25)):
        nets, _, params = found[name]
        drain_area = fingers.number(params["ad"]) if nets[0] == "d" else fingers.number(params["as"])
        source_area = fingers.number(params["as"]) if nets[0] == "d" else fingers.number(params["ad"])
        assert drain_area == pytest.approx(8e-12 * share)
        assert source_area == pytest.approx(12e-12 * share)


@pytest.mark.parametrize("ranges, places, message", [
    ({"xa": [0.5, 2.5], "xb": [5.0, 6.0]}, None, "no finger lies in the place of xb"),
    ({"xa": [0.5, 3.5]}, None, "lie out of the map too"),
    ({"xa": [0.5, 2.5], "xb": [2.0, 4.5]}, None, "lies in the places of xa and xb"),
    ({"xa": [-0.5, 4.5]}, None, "on 2 sets of nets"),
    ({"xa": [0.5, 4.5]}, ext((200, 400, 600)), "holds 5 MOSFETs and its .ext file 4"),
    ({"xa": [0.5, 4.5]}, ext(scale=False), "a device before the scale line"),
    ({"xa": [0.5, 4.5]}, ext().replace('"a_1_1#"', '"a_9_9#"'), "node 'a_9_9#'"),
])
def test_bad_map_or_places_fail(ranges, places, message):
    with pytest.raises(fingers.NetlistError, match=re.escape(message)):
        grouped(ranges, places)


def test_flat_and_named_netlists_must_agree():
    with pytest.raises(fingers.NetlistError, match="other devices"):
        fingers.node_names(FLAT, NAMED.replace("X3 ", "X9 "))
    with pytest.raises(fingers.NetlistError, match="node label2x is both"):
        fingers.node_names(FLAT, NAMED.replace("X4 s s s s", "X4 s s d s"))


def test_command_merges_by_place(tmp_path):
    magic = tmp_path / "magic"
    magic.mkdir()
    (magic / "flat.ext").write_text(ext())
    (magic / "flat.spice").write_text(FLAT)
    (tmp_path / "row.spice").write_text(NAMED)
    (tmp_path / "row.json").write_text('{"xa": [0.5, 2.5], "xb": [2.5, 4.5]}')
    command = [sys.executable, "-m", "otter_fuse.fingers", str(tmp_path / "row.spice"), str(tmp_path / "merged.spice"),
               "--map", str(tmp_path / "row.json"), "--magic", str(magic)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert {"xa", "xb", "X4"} == set(devices((tmp_path / "merged.spice").read_text()))

    (tmp_path / "row.json").write_text('{"xa": [0.5, 2.5], "xb": ')
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "fingers:" in result.stderr
