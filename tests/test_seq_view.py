import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "synth"))
import seq_view  # noqa: E402

PINS = {
    "sg13g2_lgcp_1": ["GCLK", "CLK", "GATE", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "D", "RESET_B", "CLK", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_o21ai_1": ["Y", "A1", "A2", "B1", "VDD", "VSS"],
    "sg13g2_nor2_1": ["Y", "A", "B", "VDD", "VSS"],
    "sg13g2_buf_1": ["X", "A", "VDD", "VSS"],
}
OUTPUTS = {"GCLK", "Q", "Y", "X"}


# A REGISTER OF 16 ROWS
# Each bit as the synthesised array sequencer has it: a flop on its row's gated clock, an
# inverter on Q, an o21ai back to D with the column's select and a net shared by the column,
# a nor2 with done and a pin driver.

class Design:
    def __init__(self):
        self.bits = {}
        self.ports = {}
        self.cells = {}
        self.netnames = {}
        for name in ["VDD", "VSS", "clk", "rst", "done_n"] + [f"en{row}" for row in range(16)] + \
                [f"col{c}" for c in range(16)] + [f"shared{c}" for c in range(16)] + [f"q{n}" for n in range(256)]:
            self.ports[name] = {"direction": "output" if name.startswith("q") else "input", "bits": [self.bit(name)]}

    def bit(self, name):
        return self.bits.setdefault(name, len(self.bits) + 2)

    def cell(self, name, kind, **pins):
        connections = {pin: [self.bit(net)] for pin, net in pins.items()}
        connections.update(VDD=[self.bit("VDD")], VSS=[self.bit("VSS")])
        directions = {pin: "output" if pin in OUTPUTS else "input" for pin in connections}
        self.cells[name] = {"type": kind, "connections": connections, "port_directions": directions}

    def module(self):
        return {"ports": self.ports, "cells": self.cells, "netnames": self.netnames}


def register(drop_bit=None):
    design = Design()
    for row in range(16):
        design.cell(f"gate{row}", "sg13g2_lgcp_1", GCLK=f"g{row}", CLK="clk", GATE=f"en{row}")
        for c in range(16):
            bit = f"b{row}_{c}"
            design.cell(f"flop{row}_{c}", "sg13g2_dfrbpq_1", Q=bit, D=f"d{row}_{c}", RESET_B="rst", CLK=f"g{row}")
            design.cell(f"inv{row}_{c}", "sg13g2_inv_1", Y=f"n{row}_{c}", A=bit)
            design.cell(f"data{row}_{c}", "sg13g2_o21ai_1", Y=f"d{row}_{c}", A1=f"n{row}_{c}", A2=f"col{c}", B1=f"shared{c}")
            design.cell(f"out{row}_{c}", "sg13g2_nor2_1", Y=f"o{row}_{c}", A="done_n", B=f"n{row}_{c}")
            design.cell(f"pin{row}_{c}", "sg13g2_buf_1", X=f"q{16 * c + row}", A=f"o{row}_{c}")
            if (row, c) != drop_bit:
                design.netnames[f"xlogic.rows[{row}].bits_{c}"] = {"hide_name": 0, "bits": [design.bit(bit)]}
    return design


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}


def test_view_keeps_row_0_and_lumps_the_others_into_row_15():
    text, summary = seq_view.spice_view(register().module(), "seq", PINS, "test")
    found = instances(text)
    assert len(found) == 2 * (1 + 16 * 5)
    for name, words in found.items():
        assert name.startswith(("xgate", "xflop", "xinv", "xdata", "xout", "xpin"))
        row = int(re.search(r"\d+", name).group())
        assert row in (0, 15)
        assert (words[-1] == "m=15") == (row == 15)
    flop = found["xflop15_3"]
    assert [flop[1], flop[3], flop[5], flop[6], flop[7]] == ["xlogic_rows_15__bits_3", "rst", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    assert flop[4] == found["xgate15"][1]
    assert found["xflop0_3"][-1] == "sg13g2_dfrbpq_1"
    assert "162 of 1296 cells, 81 of them at m = 15" == summary
    assert text.splitlines()[2].split()[:4] == [".subckt", "seq", "VDD", "VSS"]


def test_view_refuses_a_row_cell_that_drives_another_row():
    design = register()
    design.cell("spy", "sg13g2_nor2_1", Y="spied", A="n3_0", B="n4_0")
    with pytest.raises(seq_view.ViewError, match="outside its row"):
        seq_view.spice_view(design.module(), "seq", PINS, "test")


def test_view_needs_every_register_bit():
    with pytest.raises(seq_view.ViewError, match="expected 256 register bits"):
        seq_view.spice_view(register(drop_bit=(7, 2)).module(), "seq", PINS, "test")


def test_view_refuses_rows_that_differ():
    design = register()
    del design.cells["inv15_4"]["connections"]["A"]
    with pytest.raises(seq_view.ViewError, match="differ"):
        seq_view.spice_view(design.module(), "seq", PINS, "test")


def test_view_refuses_an_unconnected_pin():
    design = register()
    del design.cells["flop0_9"]["connections"]["VDD"]
    with pytest.raises(seq_view.ViewError, match="pin VDD of sg13g2_dfrbpq_1 flop0_9 is unconnected"):
        seq_view.spice_view(design.module(), "seq", PINS, "test")


# THE BUILT VIEW

def subckt_ports(path, name):
    cards = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    for card in cards:
        words = card.split()
        if words[:2] == [".subckt", name] or (words[:1] == ["xseq"] and words[-1] == name):
            return [word.lower() for word in words[2:]] if words[0] == ".subckt" else words[1:-1]
    raise AssertionError(f"no {name} in {path}")


def test_built_view_has_the_ports_of_the_array_cell():
    view = subckt_ports(ROOT / "build" / "synth" / "otter_fuse_array_seq.spice", "otter_fuse_array_seq")
    cell = subckt_ports(ROOT / "cells" / "otter_fuse_array.spice", "otter_fuse_array_seq")
    assert view == cell
    text = (ROOT / "build" / "synth" / "otter_fuse_array_seq.spice").read_text()
    assert text.startswith("* Written by synth/otter_fuse_seq_spice.tcl from ")
    lumped = [line.split()[-2] for line in text.splitlines() if line.endswith(" m=15")]
    assert lumped.count("sg13g2_dfrbpq_1") == 16 and lumped.count("sg13g2_lgcp_1") == 1
    assert text.count("sg13g2_dfrbpq_1") - lumped.count("sg13g2_dfrbpq_1") > 16


def test_view_refuses_a_kit_cell_that_is_not_listed():
    listed = set(PINS) - {"sg13g2_nor2_1"}
    with pytest.raises(seq_view.ViewError, match="sg13g2_nor2_1 is not listed"):
        seq_view.spice_view(register().module(), "seq", PINS, "test", listed)


# PIN WRAPPER

def test_wrapper_buffers_every_pin_of_the_logic():
    logic = {"ports": {"clk": {"direction": "input", "bits": [2]}, "addr": {"direction": "input", "bits": [3, 4]},
                       "ren": {"direction": "output", "bits": [5]}, "q": {"direction": "output", "bits": [6, 7]},
                       "done": {"direction": "output", "bits": [8]}}}
    text = seq_view.wrapper(logic, "seq")
    assert "module seq (VDD, VSS, clk, addr0, addr1, ren, q0, q1, done);" in text
    assert "  input VDD, VSS, clk, addr0, addr1;" in text and "  output ren, q0, q1, done;" in text
    assert "  wire [1:0] addr_b;" in text and "  wire [1:0] q_i;" in text and "  wire ren_i;" in text
    assert "  sg13g2_buf_1 xin_addr1 (.A(addr1), .X(addr_b[1]));" in text
    assert "  seq_logic xlogic (.clk(clk_b), .addr(addr_b), .ren(ren_i), .q(q_i), .done(done_i));" in text
    assert "  sg13g2_buf_2 xout_ren (.A(ren_i), .X(ren));" in text
    assert "  sg13g2_buf_1 xout_q1 (.A(q_i[1]), .X(q1));" in text
    assert "  sg13g2_buf_1 xout_done (.A(done_i), .X(done));" in text


def test_wrapper_refuses_an_inout():
    with pytest.raises(seq_view.ViewError, match="inout"):
        seq_view.wrapper({"ports": {"pad": {"direction": "inout", "bits": [2]}}}, "seq")


def test_rtl_port_order_reads_the_header_with_parameters_and_comments(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("// a sequencer\nmodule seq #(\n    parameter int ROWS = 16,   // rows (of the walk)\n) (\n"
                   "    input  logic        clk,\n    input  logic [3:0]  addr,  // row address\n"
                   "    output logic [15:0] q,\n    output logic        done\n);\n"
                   "    logic [3:0] inner;\nendmodule\n")
    assert seq_view.rtl_port_order(rtl, "seq") == ["clk", "addr", "q", "done"]
    with pytest.raises(seq_view.ViewError, match="no header of module other"):
        seq_view.rtl_port_order(rtl, "other")


def test_rtl_port_order_reads_both_sequencers():
    assert seq_view.rtl_port_order(ROOT / "rtl" / "otter_fuse_seq.sv", "otter_fuse_seq") == [
        "clk", "rst_n", "prog", "addr", "dout", "ren", "sae", "vsel", "pulse", "wl", "q", "done"]
    order = seq_view.rtl_port_order(ROOT / "rtl" / "otter_fuse_array_seq.sv", "otter_fuse_array_seq")
    assert order[:2] == ["clk", "rst_n"] and order[-1] == "done" and "park" in order


def test_wrapper_takes_the_rtl_order_over_the_netlist_order():
    # the flow writes its netlist's ports sorted by name
    sorted_ports = {"addr": {"direction": "input", "bits": [3, 4]}, "clk": {"direction": "input", "bits": [2]},
                    "done": {"direction": "output", "bits": [8]}, "ren": {"direction": "output", "bits": [5]}}
    logic = seq_view.in_rtl_order({"ports": sorted_ports}, ["clk", "addr", "ren", "done"], "seq")
    assert "module seq (VDD, VSS, clk, addr0, addr1, ren, done);" in seq_view.wrapper(logic, "seq")
    with pytest.raises(seq_view.ViewError, match=r"differ from its RTL header: \['done', 'q'\]"):
        seq_view.in_rtl_order({"ports": sorted_ports}, ["clk", "addr", "ren", "q"], "seq")


# WINDOW VIEW
# On the register above, the clock moves in the window, row 0's gate opens, and bit 3 of row 0
# reads 1; every other net keeps its level from time 0.

LEAKS = {kind: 1.2e-9 for kind in PINS}


def window_activity(design, undecided=None):
    first = {bit: "0" for bit in design.bits.values()}
    for net in ["VDD", "done_n"] + [f"n{row}_{c}" for row in range(16) for c in range(16)] + \
            [f"d{row}_{c}" for row in range(16) for c in range(16)]:
        first[design.bit(net)] = "1"
    changes = {design.bit("clk"): [(100 + 10 * k, "10"[k % 2]) for k in range(40)],
               design.bit("en0"): [(120, "1")], design.bit("g0"): [(130, "1"), (140, "0")],
               design.bit("b0_3"): [(130, "1")], design.bit("n0_3"): [(131, "0")],
               design.bit("o0_3"): [(132, "1")], design.bit("q48"): [(133, "1")]}
    if undecided:
        first[design.bit(undecided)] = "x"
    return first, changes, (90, 500)


def test_window_view_keeps_what_moves_and_lumps_what_is_clocked():
    design = register()
    text, summary = seq_view.window_view(design.module(), "seq", PINS, "test", window_activity(design), LEAKS)
    found = instances(text)
    for name in ["xflop0_3", "xinv0_3", "xout0_3", "xpin0_3", "xgate0"]:
        assert name in found and not found[name][-1].startswith("m=")
    counts = sorted(words[-1] for words in found.values() if words[-1].startswith("m="))
    assert counts == ["m=15", "m=15"]
    gates = [words for words in found.values() if words[-2] == "sg13g2_lgcp_1" and words[-1] == "m=15"]
    assert len(gates) == 1 and gates[0][1].startswith("lumped") and gates[0][2] == "clk" and gates[0][3] == "VSS"
    flops = [words for words in found.values() if words[-2] == "sg13g2_dfrbpq_1" and words[-1] == "m=15"]
    assert len(flops) == 1 and flops[0][4] == found["xgate0"][1]
    assert found["xinv0_3"][2] == "xlogic_rows_0__bits_3"
    # row 0's data gate on bit 3 sees its inverter move, so it is a copy of its own at m = 1
    assert found["xdata0_3"][1].startswith("lumped") and found["xdata0_3"][2] == found["xinv0_3"][1]
    assert len(found) == 8
    assert "rhold_q0 q0 VSS 1k" in text and "rhold_q48" not in text
    leak = float(next(line.split()[-1] for line in text.splitlines() if line.startswith("ileak VDD VSS dc ")))
    assert leak == pytest.approx((16 * 16 * 5 + 16 - 5 - 15 - 15 - 1) * 1e-9)
    assert "window 0.09 to 0.5 ns" in summary


def test_window_view_refuses_an_undecided_net():
    design = register()
    with pytest.raises(seq_view.ViewError, match="undecided"):
        seq_view.window_view(design.module(), "seq", PINS, "test", window_activity(design, "en5"), LEAKS)


def test_window_view_needs_every_leakage():
    design = register()
    leaks = dict(LEAKS)
    del leaks["sg13g2_nor2_1"]
    with pytest.raises(seq_view.ViewError, match="no leakage for sg13g2_nor2_1"):
        seq_view.window_view(design.module(), "seq", PINS, "test", window_activity(design), leaks)


def test_vcd_gives_the_changes_after_time_0(tmp_path):
    vcd = tmp_path / "window.vcd"
    vcd.write_text("$scope module dut $end\n$var wire 1 ! n5 $end\n$var wire 1 \" n7 $end\n"
                   "$var wire 1 # clk $end\n$upscope $end\n$enddefinitions $end\n#0\n$dumpvars\n0!\nx\"\n1#\n$end\n"
                   "#1000\n1!\n0\"\n#2000\n0!\n")
    first, changes = seq_view.read_vcd(vcd)
    assert first == {5: "0", 7: "x"}
    assert changes == {5: [(1000, "1"), (2000, "0")], 7: [(1000, "0")]}


def test_gate_netlist_drops_the_supplies():
    text = seq_view.gate_netlist(register().module(), "seq")
    assert "module seq_gates (clk, rst, done_n," in text
    assert ".VDD(" not in text and ".VSS(" not in text
    assert "sg13g2_dfrbpq_1 cell" in text


def deck_stimulus(path):
    text = path.read_text()
    clock = re.search(r"^vclk clks 0 pulse\(0 \{vdd\} (\S+)n 100p 100p \S+ (\S+)n\)$", text, re.MULTILINE)
    reset = re.search(r"^vrst rsts 0 pwl\(0 0 (\S+)n 0 \S+ \{vdd\}\)$", text, re.MULTILINE)
    stop = re.search(r"^tran \S+ (\S+)n$", text, re.MULTILINE)
    statics = re.findall(r"^v\w+ (prog|addr) 0 0$", text, re.MULTILINE)
    return float(clock.group(1)), float(clock.group(2)), float(reset.group(1)), float(stop.group(1)), statics


@pytest.mark.parametrize("top, deck", [("otter_fuse_array_seq", "array_supply_lean.sp"), ("otter_fuse_seq", "supply.sp")])
def test_window_follows_the_lean_supply_bench(top, deck):
    first_edge, period, release, stop, statics = deck_stimulus(ROOT / "benches" / deck)
    window = seq_view.window_of(top)
    # the gate-level edges sit at the middle of the deck's 100 ps ramps
    assert window.first_edge_ps == round(first_edge * 1000) + 50
    assert seq_view.PERIOD_PS == round(period * 1000)
    assert window.release_ps == round(release * 1000) + 50
    assert window.stop_ps == round(stop * 1000)
    assert sorted(statics) == ["addr", "prog"]


def test_window_of_an_unknown_top():
    with pytest.raises(seq_view.ViewError, match="no supply window is set for seq"):
        seq_view.window_of("seq")


def test_sixteen_fuse_window_is_the_posts_four_reads():
    # the post reads from wl0's rise to wl4's, and every fuse of the deck is 300 ohm
    window = seq_view.window_of("otter_fuse_seq")
    assert window.select == "wl0" and window.cycles == 4
    post = (ROOT / "benches" / "supply_post.py").read_text()
    assert 'wave["v(xip.wl0)"]' in post and 'wave["v(xip.wl4)"]' in post
    fuses = re.findall(r"rfuse\d+=(\S+)", (ROOT / "benches" / "supply.sp").read_text())
    assert len(fuses) == 16 and set(fuses) == {"300"}


def test_sixteen_fuse_supply_bench_is_the_whole_one_on_the_window_view():
    whole = (ROOT / "benches" / "supply_whole.sp").read_text().splitlines()
    lean = (ROOT / "benches" / "supply.sp").read_text().splitlines()
    changed = [(a, b) for a, b in zip(whole, lean) if a != b]
    assert len(whole) == len(lean)
    assert changed == [(".include build/synth/otter_fuse_seq.spice", ".include build/synth/otter_fuse_seq_supply.spice")]
    # dout's buffer is held low, as every fuse of the bench reads 0
    fuses = re.findall(r"rfuse_\d+_\d+=(\S+)", (ROOT / "benches" / "array_supply_lean.sp").read_text())
    assert len(fuses) == 256 and set(fuses) == {"300"}


def test_lean_supply_bench_is_the_whole_one_on_the_reduced_array_and_supply_view():
    # the reduced array's columns take their bench fuses and drawn resistance from its own includes
    column = [".include cells/fuse_column.spice", ".include build/layout/bit_column_wires.spice"]
    whole = [line for line in (ROOT / "benches" / "array_supply.sp").read_text().splitlines() if line not in column]
    lean = [line for line in (ROOT / "benches" / "array_supply_lean.sp").read_text().splitlines()
            if not (line.startswith("* ") and line not in whole)]
    changed = [(a, b) for a, b in zip(whole, lean) if a != b]
    assert len(whole) == len(lean)
    assert changed == [(".include cells/otter_fuse_array.spice", ".include benches/array_rows.spice"),
                       (".include build/synth/otter_fuse_array_seq.spice",
                        ".include build/synth/otter_fuse_array_seq_supply.spice"),
                       ("+ done otter_fuse_array", "+ done otter_fuse_array_rows")]


def test_built_supply_view_keeps_the_ports_on_fewer_cells():
    rows = ROOT / "build" / "synth" / "otter_fuse_array_seq.spice"
    window = ROOT / "build" / "synth" / "otter_fuse_array_seq_supply.spice"
    assert subckt_ports(window, "otter_fuse_array_seq") == subckt_ports(rows, "otter_fuse_array_seq")
    kept = instances(window.read_text())
    assert 0 < len(kept) < len(instances(rows.read_text())) / 2
    assert any(words[-2] == "sg13g2_dfrbpq_1" and words[-1] != "m=1" for words in kept.values())


def test_built_sixteen_fuse_supply_view_keeps_the_ports_on_fewer_cells():
    whole = ROOT / "build" / "synth" / "otter_fuse_seq.spice"
    window = ROOT / "build" / "synth" / "otter_fuse_seq_supply.spice"
    assert subckt_ports(window, "otter_fuse_seq") == subckt_ports(ROOT / "cells" / "otter_fuse.spice", "otter_fuse_seq")
    kept = instances(window.read_text())
    whole_count = sum(1 for line in whole.read_text().splitlines() if line.startswith("X") and "sg13g2_" in line)
    assert 0 < len(kept) < whole_count / 2
    # the row register clocks wl5 to wl15 without moving them, so they are one copy
    assert any(words[-2] == "sg13g2_dfrbpq_1" and words[-1] != "m=1" for words in kept.values())
