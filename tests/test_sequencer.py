import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "synth"))
import kit_cells  # noqa: E402
from kit_cells import PATTERN, PERIOD_NS, ROWS, SIGNALS, edge  # noqa: E402
from otter_fuse import gates  # noqa: E402
from otter_fuse.model import SEQUENCER_MODULES  # noqa: E402

COSIM = ROOT / "benches" / "sequencer_cosim.spice"
CLOCK = ROOT / "benches" / "clock.spice"
CLOCK_VECTORS = ROOT / "benches" / "clock_50mhz.txt"
SHORT_CYCLES = 10           # pulse of build/sequencer/otter_fuse_seq_short.vvp


def sequencer_sources(root):
    return [root / "rtl" / f"{name}.sv" for name in SEQUENCER_MODULES]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    root = Path(pdk) / "ihp-sg13g2"
    if not root.is_dir():
        pytest.fail(f"{root} does not exist")
    return root


def run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, **options)


def score(output):
    match = re.search(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert match, f"no 'N passed, N failed' line in:\n{output[-2000:]}"
    return int(match.group(1)), int(match.group(2))


# BUILD FIXTURES

@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    tool("yosys")
    kit()
    folder = tmp_path_factory.mktemp("synth")
    result = run(["yosys", "-q", "-c", str(ROOT / "synth" / "otter_fuse_seq.tcl")],
                 env=os.environ | {"SYNTH_DIR": str(folder)}, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = folder / "otter_fuse_seq.v"
    assert netlist.is_file()
    return netlist


@pytest.fixture(scope="module")
def rtl_root(tmp_path_factory):
    tool("iverilog")
    root = tmp_path_factory.mktemp("root")
    folder = root / "build" / "sequencer"
    folder.mkdir(parents=True)
    # the digital clock's vectors, which benches/clock.spice links from $ROOT
    (root / "benches").mkdir()
    shutil.copy(CLOCK_VECTORS, root / "benches")
    for name, options in (("otter_fuse_seq.vvp", []),
                          ("otter_fuse_seq_short.vvp", [f"-Potter_fuse_seq.PROG_CYCLES={SHORT_CYCLES}"])):
        result = run(["iverilog", "-g2012", *options, "-o", str(folder / name), *map(str, sequencer_sources(ROOT))])
        assert result.returncode == 0, result.stderr
    return root


# ICARUS BENCHES

def bench(sources, folder):
    tool("iverilog")
    tool("vvp")
    compiled = folder / "tb.vvp"
    result = run(["iverilog", "-g2012", "-gno-specify", "-o", str(compiled), *map(str, sources),
                  str(ROOT / "model" / "otter_fuse_model.sv"),
                  str(ROOT / "rtl" / "tb_otter_fuse_seq.sv")], cwd=ROOT)
    assert result.returncode == 0 and compiled.is_file(), result.stderr
    return run(["vvp", "-n", str(compiled)], cwd=folder)


def test_rtl_bench(tmp_path):
    result = bench(sequencer_sources(ROOT), tmp_path)
    passed, failed = score(result.stdout)
    assert passed > 1000 and failed == 0, result.stdout[-3000:]
    assert "unknown_outputs = 0" in result.stdout
    assert result.returncode == 0


def patched_bench(name, folder):
    copy = folder / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / name
    applied = run([tool("patch"), "-p1", "-i", str(patch)], cwd=copy)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return bench(sequencer_sources(copy), folder)


def test_rtl_bench_fails_on_a_short_walk(tmp_path):
    result = patched_bench("row_walk_one_short.patch", tmp_path)
    passed, failed = score(result.stdout)
    assert failed > 0
    assert result.returncode != 0


def test_rtl_bench_fails_on_the_header_with_ren(tmp_path):
    result = patched_bench("header_with_ren.patch", tmp_path)
    passed, failed = score(result.stdout)
    assert failed > 0
    assert "FAIL" in result.stdout and "pulse with ren high" in result.stdout
    assert result.returncode != 0


def test_gate_level_bench(synthesised, tmp_path):
    cells = kit() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    result = bench([cells / "sg13g2_udp.v", cells / "sg13g2_stdcell.v", synthesised], tmp_path)
    passed, failed = score(result.stdout)
    assert passed > 1000 and failed == 0, result.stdout[-3000:]
    assert result.returncode == 0


# ARRAY SEQUENCER TARGETS
# The targets run in a copy of the project. MAKELEVEL tells its make that another make started
# it, as in make check, so it leaves the Python environment alone.

def project_copy(folder, patch=None, bench_text=None):
    copy = folder / "project"
    for name in ("rtl", "model", "cells"):
        shutil.copytree(ROOT / name, copy / name)
    shutil.copy2(ROOT / "Makefile", copy / "Makefile")
    if patch is not None:
        applied = run([tool("patch"), "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    if bench_text is not None:
        (copy / "rtl" / "tb_otter_fuse_array_seq.sv").write_text(bench_text)
    return copy


def make(copy, target):
    for name in ("make", "iverilog", "vvp"):
        tool(name)
    return run(["make", "-s", target], cwd=copy, env=os.environ | {"MAKELEVEL": "1"}, timeout=300)


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"expected one '{name} = N' line in:\n{output[-2000:]}"
    return int(found[0])


def test_array_reset_target(tmp_path):
    copy = project_copy(tmp_path)
    result = make(copy, "array-reset-test")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0
    log = (copy / "build" / "sequencer" / "array_reset.log").read_text()
    passed, failed = score(log)
    assert passed > 10000 and failed == 0, log[-3000:]
    assert figure(log, "walk_rows") == 16 and figure(log, "prog_cycles") == 250
    assert figure(log, "addresses") == 2


def test_array_targets_fail_on_a_transposed_address(tmp_path):
    copy = project_copy(tmp_path, patch="array_address_transposed.patch")
    result = make(copy, "array-logic-bench")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") > 0
    log = (copy / "build" / "sequencer" / "array_logic.log").read_text()
    assert "FAIL" in log and "0x01 programs q[1] alone" in log
    assert figure(log, "failures") == score(log)[1]

    result = make(copy, "array-reset-test")
    assert result.returncode != 0
    assert "unknown_outputs = " not in result.stdout


STUB_BENCH = """module tb_otter_fuse_array_seq #(parameter int WALK_ROWS = 16, parameter int PROG_CYCLES = 250);
    initial begin
{body}
    end
endmodule
"""


@pytest.mark.parametrize("body", [
    '$fatal(1, "stopped");',
    '$display("failures = none"); $display("unknown_outputs = none"); $finish;',
    '$display("failures: 0"); $display("unknown outputs = 0"); $finish;',
    "$finish;",
], ids=["stopped", "garbled", "misnamed", "silent"])
def test_array_targets_need_their_counts(tmp_path, body):
    copy = project_copy(tmp_path, bench_text=STUB_BENCH.format(body=body))
    result = make(copy, "array-logic-bench")
    assert result.returncode != 0
    assert "printed no failure count" in result.stderr
    assert make(copy, "array-reset-test").returncode != 0


def test_array_reset_target_fails_with_its_bench(tmp_path):
    # counts that the bench prints before it stops with an error
    body = '$display("failures = 3"); $display("unknown_outputs = 0"); $fatal(1, "bench failed");'
    copy = project_copy(tmp_path, bench_text=STUB_BENCH.format(body=body))
    result = make(copy, "array-logic-bench")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") == 3
    assert make(copy, "array-reset-test").returncode != 0


# SPICE VIEW

def kit_files():
    cells = kit() / "libs.ref" / "sg13g2_stdcell"
    return (cells / "spice" / "sg13g2_stdcell.spice",
            cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


def write_view(netlist, folder):
    tool("yosys")
    view = folder / "otter_fuse_seq.spice"
    environment = os.environ | {"NETLIST": str(netlist), "VIEW": str(view), "PYTHON": sys.executable}
    result = run(["yosys", "-q", "-c", str(ROOT / "synth" / "otter_fuse_seq_spice.tcl")],
                 env=environment, cwd=ROOT)
    return result, view


def read_view(path):
    """Cards of each .SUBCKT in a view that write_spice wrote, by name."""
    subckts = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".SUBCKT":
            name = words[1]
            subckts[name] = []
        elif words[0] == ".ENDS":
            name = None
        else:
            assert name is not None, f"card outside a .SUBCKT: {line}"
            subckts[name].append(words)
    return subckts


def cells_of(cards):
    counts = {}
    for card in cards:
        if card[0].startswith("X"):
            counts[card[-1]] = counts.get(card[-1], 0) + 1
    return counts


def test_kit_port_order():
    cells = kit_cells.port_map(*kit_files())
    assert cells["sg13g2_dfrbpq_1"] == [("Q", "output"), ("CLK", "input"), ("D", "input"),
                                        ("RESET_B", "input"), ("VDD", "input"), ("VSS", "input")]
    # the kit's Verilog puts GATE ahead of CLK, its SPICE does not
    assert [pin for pin, _ in cells["sg13g2_slgcp_1"]] == ["GCLK", "CLK", "GATE", "SCE", "VDD", "VSS"]
    assert cells["sg13g2_fill_1"] == [("VDD", "input"), ("VSS", "input")]


def test_kit_port_order_needs_directions(tmp_path):
    spice, liberty = kit_files()
    garbled = tmp_path / "cells.lib"
    garbled.write_text(liberty.read_text().replace("pin (RESET_B)", "pin (RESET)"))
    with pytest.raises(kit_cells.CellError, match="no direction for pin RESET_B"):
        kit_cells.port_map(spice, garbled)
    continued = tmp_path / "continued.spice"
    continued.write_text(".subckt sg13g2_inv_1 Y A\n+ VDD VSS\n.ends\n")
    with pytest.raises(kit_cells.CellError, match="ports of sg13g2_inv_1 go on"):
        kit_cells.port_map(continued, liberty)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(kit_cells.CellError, match="no .subckt"):
        kit_cells.port_map(empty, liberty)


def test_view_of_synthesised_netlist(synthesised, tmp_path):
    result, view = write_view(synthesised, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert kit_cells.subckt_ports(view, "otter_fuse_seq") == kit_cells.subckt_ports(COSIM, "otter_fuse_seq")
    subckts = read_view(view)
    assert cells_of(subckts["otter_fuse_seq"]) == {"sg13g2_buf_1": 25, "sg13g2_buf_2": 20,
                                                   "otter_fuse_seq_logic": 1}
    logic = cells_of(subckts["otter_fuse_seq_logic"])
    assert 100 <= sum(logic.values()) <= 300
    assert {"sg13g2_tiehi", "sg13g2_xor2_1"} <= set(logic) and "sg13g2_lgcp_1" not in logic
    # synchroniser 2, request 5, step 9, vsel, pulse, launch, ren, sense, done, wl 16, shadow 16,
    # strobe phases 2
    assert logic["sg13g2_dfrbpq_1"] == 56


PORT_ORDER = (["vdd", "vss", "clk", "rst_n", "prog", "addr0", "addr1", "addr2", "addr3", "dout",
               "ren", "sae", "vsel", "pulse"] + [f"wl{k}" for k in range(ROWS)] + [f"q{k}" for k in range(ROWS)]
              + ["done"])


def test_cosim_port_order():
    assert kit_cells.subckt_ports(COSIM, "otter_fuse_seq") == PORT_ORDER


# ARRAY VIEW

ARRAY_COSIM = ROOT / "benches" / "array_sequencer_cosim.spice"
ARRAY_BUFFERED = (["ren", "sae", "vsel", "pulse"] + [f"wl{k}" for k in range(16)] + [f"col{c}" for c in range(16)]
                  + ["park"])
ARRAY_UNBUFFERED = [f"pcol{c}" for c in range(16)] + [f"q{i}" for i in range(256)] + ["done"]
ARRAY_PORT_ORDER = (["vdd", "vss", "clk", "rst_n", "prog"] + [f"addr{bit}" for bit in range(8)] + ["dout"]
                    + ARRAY_BUFFERED + ARRAY_UNBUFFERED)


def msb_first(names):
    """Names of a view's ports in the order of the RTL's ports, each vector MSB first."""
    order, group = [], []
    for name in names + [None]:
        stem = name.rstrip("0123456789") if name else None
        if group and stem != group[0].rstrip("0123456789"):
            order += reversed(group)
            group = []
        if name is None:
            break
        if stem != name:
            group.append(name)
        else:
            order.append(name)
    return order


def bridges(view):
    """Input and output vectors of each XSPICE card of a view, by instance name."""
    cards = []
    for line in Path(view).read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif not line.startswith("*"):
            cards.append(line)
    found = {}
    for card in cards:
        if card.startswith("a"):
            vectors = re.findall(r"\[([^\]]*)\]", card)
            assert len(vectors) == 2, card[:80]
            found[card.split()[0]] = [vector.split() for vector in vectors]
    return found


def test_array_cosim_port_order():
    assert kit_cells.subckt_ports(ARRAY_COSIM, "otter_fuse_array_seq") == ARRAY_PORT_ORDER


def test_array_cosim_vectors_follow_the_rtl():
    found = bridges(ARRAY_COSIM)
    # clk is digital (benches/clock.spice), so it goes to Icarus with no bridge
    inputs = msb_first(["clk", "rst_n", "prog"] + [f"addr{bit}" for bit in range(8)] + ["dout"])
    outputs = msb_first(ARRAY_BUFFERED + ARRAY_UNBUFFERED)
    bridged = inputs[1:]
    assert inputs[0] == "clk"
    assert found["aadc"] == [bridged[:-1] + ["dout_b"], [f"{name}_d" for name in bridged]]
    assert found["aseq"] == [["clk"] + [f"{name}_d" for name in bridged], [f"{name}_d" for name in outputs]]
    dac = [found[name] for name in sorted(found, key=lambda name: (len(name), name)) if name.startswith("adac")]
    assert len(dac) > 1
    assert sum((card[0] for card in dac), []) == [f"{name}_d" for name in outputs]
    assert sum((card[1] for card in dac), []) == [f"{name}_i" if name in ARRAY_BUFFERED else name
                                                  for name in outputs]


def test_msb_first():
    assert msb_first(["clk", "addr0", "addr1", "addr2", "dout", "q0", "q1", "done"]) == [
        "clk", "addr2", "addr1", "addr0", "dout", "q1", "q0", "done"]


def port_nets(view):
    """Net of the wrapper on each port of the logic, by the logic's port name."""
    subckts = read_view(view)
    ports = kit_cells.subckt_ports(view, "otter_fuse_seq_logic")
    card = next(card for card in subckts["otter_fuse_seq"] if card[-1] == "otter_fuse_seq_logic")
    return dict(zip(ports, card[1:-1]))


def test_view_of_a_placed_netlist(synthesised, tmp_path):
    # the flow may list the ports in another order, and adds physical-only cells
    text = synthesised.read_text()
    header = "module otter_fuse_seq(clk, rst_n, prog, addr, dout, ren, sae, vsel, pulse, wl, q, done);"
    assert header in text
    text = text.replace(header, "module otter_fuse_seq(done, q, wl, pulse, vsel, sae, ren, dout, addr, prog, rst_n, clk);")
    text = text.replace("endmodule", "  sg13g2_fill_1 FILLER_0_0 ();\n  sg13g2_decap_8 FILLER_0_1 ();\nendmodule")
    placed = tmp_path / "placed.v"
    placed.write_text(text)
    (tmp_path / "placed").mkdir()
    (tmp_path / "plain").mkdir()
    result, view = write_view(placed, tmp_path / "placed")
    assert result.returncode == 0, result.stdout + result.stderr
    plain_result, plain = write_view(synthesised, tmp_path / "plain")
    assert plain_result.returncode == 0, plain_result.stdout + plain_result.stderr

    assert kit_cells.subckt_ports(view, "otter_fuse_seq_logic")[:2] == ["done", "q_0"]
    assert port_nets(view) == port_nets(plain)
    assert cells_of(read_view(view)["otter_fuse_seq_logic"]) == cells_of(read_view(plain)["otter_fuse_seq_logic"])
    assert gates.cell_counts(tmp_path / "placed" / "otter_fuse_seq.dropped.json") == {
        "sg13g2_fill_1": 1, "sg13g2_decap_8": 1}


SMALL_NETLIST = """
module otter_fuse_seq(clk, rst_n, prog, addr, dout, ren, sae, vsel, pulse, wl, q, done);
  input clk; input rst_n; input prog; input [3:0] addr; input dout;
  output ren; output sae; output vsel; output pulse; output [15:0] wl; output [15:0] q; output done;
  wire one;
  sg13g2_tiehi tie (.L_HI(one));
  sg13g2_dfrbpq_1 flop (.CLK(clk), .D(PIN_D), .RESET_B(rst_n), .Q(ren));
  sg13g2_inv_1 inverter (.A(ren), .Y(sae));
  assign vsel = 1'b0;
  assign pulse = 1'b0;
  assign wl = 16'h0000;
  assign q = {15'h0000, 1'b1};
  assign done = one;
endmodule
"""


def small_view(tmp_path, text):
    netlist = tmp_path / "small.v"
    netlist.write_text(text)
    return write_view(netlist, tmp_path)


def assert_refused(result, view, message):
    assert result.returncode != 0
    assert message in result.stdout + result.stderr, result.stdout + result.stderr
    assert not view.exists()


def test_view_order_and_constants(tmp_path):
    result, view = small_view(tmp_path, SMALL_NETLIST.replace("PIN_D", "dout"))
    assert result.returncode == 0, result.stdout + result.stderr
    logic = read_view(view)["otter_fuse_seq_logic"]
    flop = next(card for card in logic if card[-1] == "sg13g2_dfrbpq_1")
    assert flop[1:] == ["ren", "clk", "dout", "rst_n", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    tie = next(card for card in logic if card[-1] == "sg13g2_tiehi")
    assert tie[1:] == ["done", "VDD", "VSS", "sg13g2_tiehi"]
    jumpers = {card[2]: card[1] for card in logic if card[0].startswith("V")}
    assert jumpers == {f"wl_{k}": "VSS" for k in range(16)} | {f"q_{k}": "VSS" for k in range(1, 16)} | {
        "q_0": "VDD", "vsel": "VSS", "pulse": "VSS"}


def test_view_leaves_out_physical_cells(tmp_path):
    extra = ("  sg13g2_fill_2 filler ();\n  sg13g2_decap_4 decap ();\n"
             "  sg13g2_antennanp diode (.A(dout));\nendmodule")
    result, view = small_view(tmp_path, SMALL_NETLIST.replace("PIN_D", "dout").replace("endmodule", extra))
    assert result.returncode == 0, result.stdout + result.stderr
    assert cells_of(read_view(view)["otter_fuse_seq_logic"]) == {
        "sg13g2_tiehi": 1, "sg13g2_dfrbpq_1": 1, "sg13g2_inv_1": 1}
    assert gates.cell_counts(tmp_path / "otter_fuse_seq.dropped.json") == {
        "sg13g2_fill_2": 1, "sg13g2_decap_4": 1, "sg13g2_antennanp": 1}


def test_view_rejects_unknown_cell(tmp_path):
    text = SMALL_NETLIST.replace("PIN_D", "dout").replace("sg13g2_inv_1", "nokit_inv_1")
    assert_refused(*small_view(tmp_path, text), "nokit_inv_1")


def test_view_rejects_unlisted_cell(tmp_path):
    text = SMALL_NETLIST.replace("PIN_D", "dout").replace("sg13g2_inv_1 inverter (.A(ren), .Y(sae))",
                                                           "sg13g2_nand2_2 gate (.A(ren), .B(dout), .Y(sae))")
    assert_refused(*small_view(tmp_path, text), "sg13g2_nand2_2 is not listed")


def test_view_rejects_unconnected_pin(tmp_path):
    assert_refused(*small_view(tmp_path, SMALL_NETLIST.replace("PIN_D", "")),
                   "pin D of sg13g2_dfrbpq_1 flop is unconnected")


def test_view_rejects_floating_net(tmp_path):
    text = SMALL_NETLIST.replace("PIN_D", "floating").replace("wire one;", "wire one; wire floating;")
    assert_refused(*small_view(tmp_path, text), "floating is used but has no driver")


def test_view_rejects_garbled_netlist(tmp_path):
    assert_refused(*small_view(tmp_path, SMALL_NETLIST.replace("endmodule", "")), "ERROR")
    assert_refused(*small_view(tmp_path, SMALL_NETLIST.replace("PIN_D", "dout").replace(", done)", ")")), "ERROR")
    result, view = write_view(tmp_path / "missing.v", tmp_path)
    assert_refused(result, view, "missing.v")


def test_design_check(tmp_path):
    config = ROOT / "signoff" / "otter_fuse.toml"
    design = {"modules": {
        "sg13g2_inv_1": {"attributes": {"blackbox": "1"},
                         "ports": {"Y": {"direction": "output", "bits": [2]}, "A": {"direction": "input", "bits": [3]}},
                         "cells": {}},
        "top": {"ports": {}, "cells": {
            "first": {"type": "sg13g2_inv_1", "connections": {"Y": [4], "A": [5]}},
            "second": {"type": "sg13g2_inv_1", "connections": {"A": [4]}}}},
    }}
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    assert kit_cells.check_design(path, config) == {"sg13g2_inv_1": 2}

    for pin in ([], ["x"], None):
        broken = json.loads(json.dumps(design))
        connections = broken["modules"]["top"]["cells"]["second"]["connections"]
        if pin is None:
            del connections["A"]
        else:
            connections["A"] = pin
        path.write_text(json.dumps(broken))
        with pytest.raises(kit_cells.CellError, match="pin A of sg13g2_inv_1 second is unconnected"):
            kit_cells.check_design(path, config)

    path.write_text(json.dumps(design).replace("sg13g2_inv_1", "sg13g2_inv_4"))
    with pytest.raises(kit_cells.CellError, match="sg13g2_inv_4 is not listed"):
        kit_cells.check_design(path, config)
    path.write_text(json.dumps({"modules": {}}))
    with pytest.raises(kit_cells.CellError, match="no modules"):
        kit_cells.check_design(path, config)
    path.write_text(json.dumps(design)[:-40])
    with pytest.raises(json.JSONDecodeError):
        kit_cells.check_design(path, config)


# ANALOG CHECKS

def cosim_run(vdd, stop_ns, folder, root, program=None, control=""):
    tool("ngspice")
    deck = kit_cells.deck(COSIM, kit(), vdd, stop_ns, PATTERN, folder / "waves.txt", program,
                          SHORT_CYCLES if program is not None else kit_cells.PROG_CYCLES, control, clock=CLOCK)
    results, cpu = kit_cells.simulate(deck, folder, os.environ | {"ROOT": str(root)}, timeout=600)
    print(f"cosim view at {vdd} V: analysis time {cpu} s")
    return results


def test_deck_order_matches_ports():
    assert kit_cells.output_order(COSIM) == ["ren", "sae", "vsel", "pulse"] + [f"wl{k}" for k in range(ROWS)] + \
        [f"q{k}" for k in range(ROWS)] + ["done"]


def test_deck_refuses_other_ports(tmp_path):
    view = tmp_path / "view.spice"
    view.write_text(COSIM.read_text().replace("prog addr0 addr1 addr2 addr3 dout", "dout prog addr0 addr1 addr2 addr3"))
    with pytest.raises(kit_cells.CellError, match="has the ports"):
        kit_cells.output_order(view)
    view.write_text("* no subcircuit\n")
    with pytest.raises(kit_cells.CellError, match="no .subckt otter_fuse_seq"):
        kit_cells.output_order(view)


@pytest.mark.parametrize("vdd", [1.2, 0.9])
def test_cosim_view(vdd, rtl_root, tmp_path):
    stop_ns = edge(22)
    results = cosim_run(vdd, stop_ns, tmp_path, rtl_root)
    problems = kit_cells.check_waveforms(results, vdd, PATTERN, stop_ns)
    assert not problems, "\n".join(problems)


def test_cosim_view_program_with_short_pulse(rtl_root, tmp_path):
    # the deck's own .control links the short build over the one that the view linked
    short = rtl_root / "build" / "sequencer" / "otter_fuse_seq_short.vvp"
    control = f'shell ln -sfn "{short}" otter_fuse_seq.vvp\n'
    start = kit_cells.read_start(9, SHORT_CYCLES)
    stop_ns = edge(start + 3) + PERIOD_NS / 4
    results = cosim_run(1.2, stop_ns, tmp_path, rtl_root, program=9, control=control)
    problems = kit_cells.check_waveforms(results, 1.2, PATTERN, stop_ns, 9, SHORT_CYCLES)
    assert not problems, "\n".join(problems)


def test_cosim_view_without_rtl(tmp_path):
    tool("ngspice")
    path = tmp_path / "check.sp"
    path.write_text(kit_cells.deck(COSIM, kit(), 1.2, 100, PATTERN, tmp_path / "waves.txt", clock=CLOCK))
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run(["ngspice", "-b", str(path)], cwd=tmp_path, env=os.environ | {"ROOT": str(empty)},
                 timeout=300)
    assert result.returncode != 0
    assert "otter_fuse_seq cannot read" in result.stdout + result.stderr


# WAVEFORM CHECK

def synthetic(program=None, prog_cycles=kit_cells.PROG_CYCLES, stop_ns=600):
    time = np.linspace(0, stop_ns * 1e-9, int(stop_ns * 100) + 1)
    results = {"time": time}
    for name, edges in kit_cells.expected_edges(PATTERN, program, prog_cycles).items():
        values = np.zeros_like(time)
        for t, direction in edges:
            shift = 1.0 if name == "sae" else 0.5
            values[time * 1e9 >= t + shift] = 1.2 if direction > 0 else 0.0
        results[f"v({name})"] = values
    return results


def failing(results, program=None, prog_cycles=kit_cells.PROG_CYCLES, stop_ns=600):
    return sorted({p.split(":")[0] for p in kit_cells.check_waveforms(results, 1.2, PATTERN, stop_ns,
                                                                      program, prog_cycles)})


def test_check_catches_a_late_strobe_and_a_glitch():
    results = synthetic()
    assert kit_cells.check_waveforms(results, 1.2, PATTERN, 600) == []

    late = dict(results)
    late["v(sae)"] = np.roll(results["v(sae)"], 300)
    problems = kit_cells.check_waveforms(late, 1.2, PATTERN, 600)
    assert problems and all(p.startswith("sae") for p in problems)

    glitch = dict(results)
    glitch["v(wl5)"] = results["v(wl5)"].copy()
    glitch["v(wl5)"][(results["time"] > 300e-9) & (results["time"] < 301e-9)] = 0.4
    assert failing(glitch) == ["wl5"]


def test_check_of_a_program_start():
    # the transistor run of a program stops after the pulse has risen
    stop_ns = edge(12) + 5
    results = synthetic(9, stop_ns=stop_ns)
    assert failing(results, 9, stop_ns=stop_ns) == []
    assert kit_cells.expected_edges(PATTERN, 9)["pulse"] == [(edge(11), 1), (edge(261), -1)]
    assert kit_cells.expected_edges(PATTERN, 9)["ren"] == [(edge(271), 1), (edge(288), -1)]

    # a read's outputs where a program was asked for, and the other way round
    rows = [f"wl{k}" for k in range(10)]
    read = synthetic(stop_ns=stop_ns)
    assert failing(read, 9, stop_ns=stop_ns) == ["pulse", "ren", "sae", "vsel"] + rows
    assert failing(results, stop_ns=stop_ns) == ["pulse", "ren", "sae", "vsel"] + rows

    # the row of address 6 instead of 9, and a pulse one cycle late or early
    swapped = dict(results)
    swapped["v(wl9)"], swapped["v(wl6)"] = results["v(wl6)"], results["v(wl9)"]
    assert failing(swapped, 9, stop_ns=stop_ns) == ["wl6", "wl9"]
    for shift in (1, -1):
        moved = dict(results)
        moved["v(pulse)"] = np.roll(results["v(pulse)"], shift * int(PERIOD_NS * 100))
        assert failing(moved, 9, stop_ns=stop_ns) == ["pulse"]


def test_check_of_a_whole_short_program():
    start = kit_cells.read_start(9, SHORT_CYCLES)
    stop_ns = edge(start + 20)
    results = synthetic(9, SHORT_CYCLES, stop_ns)
    assert failing(results, 9, SHORT_CYCLES, stop_ns) == []
    assert failing(results, 9, SHORT_CYCLES + 1, stop_ns) != []

    # one cycle more of pulse
    time_ns = results["time"] * 1e9
    longer = dict(results)
    longer["v(pulse)"] = np.where((time_ns >= edge(11) + 0.5) & (time_ns < edge(12 + SHORT_CYCLES) + 0.5), 1.2, 0.0)
    assert failing(longer, 9, SHORT_CYCLES, stop_ns) == ["pulse"]


def test_results_refused(tmp_path):
    path = tmp_path / "waves.txt"
    names = ["time"] + [f"v({name})" for name in SIGNALS]
    rows = [" ".join(["1e-9"] * len(names))] * 200
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    assert set(kit_cells.read_results(path)) == set(names)

    path.write_text(" ".join(names) + "\n" + "\n".join(rows[:50]) + "\n")
    with pytest.raises(kit_cells.CellError, match="at least 100 rows"):
        kit_cells.read_results(path)
    path.write_text(" ".join(names[:-1]) + "\n" + "\n".join(" ".join(["1e-9"] * (len(names) - 1)) for _ in rows))
    with pytest.raises(kit_cells.CellError, match=r"no column v\(q15\)"):
        kit_cells.read_results(path)
    path.write_text(" ".join(names) + "\n" + "\n".join(rows[:150]) + "\n1e-9 garbled\n")
    with pytest.raises(kit_cells.CellError):
        kit_cells.read_results(path)
    path.write_text("")
    with pytest.raises(kit_cells.CellError, match="empty"):
        kit_cells.read_results(path)


# TRANSISTOR RUN
# make sequencer-spice runs the synthesised view on the kit's transistors; here only its
# refusals are tried, which stop before ngspice.

def test_transistor_check_refuses_a_missing_view(tmp_path):
    result = run([sys.executable, str(ROOT / "synth" / "kit_cells.py"), "simulate", str(tmp_path / "missing.spice"),
                  "--folder", str(tmp_path / "run")])
    assert result.returncode != 0
    assert "missing.spice" in result.stderr
    assert "problems = " not in result.stdout


def test_transistor_check_needs_the_kit(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = run([sys.executable, str(ROOT / "synth" / "kit_cells.py"), "simulate", str(COSIM),
                  "--folder", str(tmp_path / "run")], env=env)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
