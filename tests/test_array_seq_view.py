import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "synth"))
import array_seq_view  # noqa: E402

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
    text, summary = array_seq_view.spice_view(register().module(), "seq", PINS, "test")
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
    with pytest.raises(array_seq_view.ViewError, match="outside its row"):
        array_seq_view.spice_view(design.module(), "seq", PINS, "test")


def test_view_needs_every_register_bit():
    with pytest.raises(array_seq_view.ViewError, match="expected 256 register bits"):
        array_seq_view.spice_view(register(drop_bit=(7, 2)).module(), "seq", PINS, "test")


def test_view_refuses_rows_that_differ():
    design = register()
    del design.cells["inv15_4"]["connections"]["A"]
    with pytest.raises(array_seq_view.ViewError, match="differ"):
        array_seq_view.spice_view(design.module(), "seq", PINS, "test")


def test_view_refuses_an_unconnected_pin():
    design = register()
    del design.cells["flop0_9"]["connections"]["VDD"]
    with pytest.raises(array_seq_view.ViewError, match="pin VDD of sg13g2_dfrbpq_1 flop0_9 is unconnected"):
        array_seq_view.spice_view(design.module(), "seq", PINS, "test")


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
    lumped = [line.split()[-2] for line in text.splitlines() if line.endswith(" m=15")]
    assert lumped.count("sg13g2_dfrbpq_1") == 16 and lumped.count("sg13g2_lgcp_1") == 1
    assert text.count("sg13g2_dfrbpq_1") - lumped.count("sg13g2_dfrbpq_1") > 16


def test_view_refuses_a_kit_cell_that_is_not_listed():
    listed = set(PINS) - {"sg13g2_nor2_1"}
    with pytest.raises(array_seq_view.ViewError, match="sg13g2_nor2_1 is not listed"):
        array_seq_view.spice_view(register().module(), "seq", PINS, "test", listed)
