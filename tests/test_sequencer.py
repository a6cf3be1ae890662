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
from otter_fuse import gates  # noqa: E402

ROWS = 16
PATTERN = 0xA5C3
PERIOD_NS = 20.0
RELEASE_NS = 105.0          # rst_n rises here, in the low phase before cycle 0
CYCLE0_NS = 110.0           # first rising edge after the release
SENSE_DELAY_NS = 3.0        # sae rise to dout, as the sense latch
MAX_DELAY_NS = 2.5          # clock edge to an output's 50% point, well inside a phase
SIGNALS = ["ren", "sae", "done"] + [f"wl{k}" for k in range(ROWS)] + [f"q{k}" for k in range(ROWS)]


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


def edge(cycle):
    return CYCLE0_NS + cycle * PERIOD_NS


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
    vvp = root / "build" / "sequencer" / "otter_fuse_seq.vvp"
    vvp.parent.mkdir(parents=True)
    result = run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "otter_fuse_seq.sv")])
    assert result.returncode == 0, result.stderr
    return root


# ICARUS BENCHES

def bench(sources, folder):
    tool("iverilog")
    tool("vvp")
    compiled = folder / "tb.vvp"
    result = run(["iverilog", "-g2012", "-gno-specify", "-o", str(compiled), *map(str, sources),
                  str(ROOT / "model" / "otter_fuse_model.sv"),
                  str(ROOT / "rtl" / "tb_otter_fuse_seq.sv")])
    assert result.returncode == 0 and compiled.is_file(), result.stderr
    return run(["vvp", "-n", str(compiled)], cwd=folder)


def test_rtl_bench(tmp_path):
    result = bench([ROOT / "rtl" / "otter_fuse_seq.sv"], tmp_path)
    passed, failed = score(result.stdout)
    assert passed > 1000 and failed == 0, result.stdout[-3000:]
    assert "unknown_outputs = 0" in result.stdout
    assert result.returncode == 0


def test_rtl_bench_fails_on_a_short_walk(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "row_walk_one_short.patch"
    applied = run([tool("patch"), "-p1", "-i", str(patch)], cwd=copy)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = bench([copy / "rtl" / "otter_fuse_seq.sv"], tmp_path)
    passed, failed = score(result.stdout)
    assert failed > 0
    assert result.returncode != 0


def test_gate_level_bench(synthesised, tmp_path):
    cells = kit() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    result = bench([cells / "sg13g2_udp.v", cells / "sg13g2_stdcell.v", synthesised], tmp_path)
    passed, failed = score(result.stdout)
    assert passed > 1000 and failed == 0, result.stdout[-3000:]
    assert result.returncode == 0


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


def subckt_ports(path, name):
    """Ports of a .subckt, with continuation lines joined."""
    cards = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    for card in cards:
        words = card.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word.lower() for word in words[2:]]
    raise AssertionError(f"no .subckt {name} in {path}")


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
    assert subckt_ports(view, "otter_fuse_seq") == subckt_ports(ROOT / "benches" / "sequencer_cosim.spice",
                                                                "otter_fuse_seq")
    subckts = read_view(view)
    assert cells_of(subckts["otter_fuse_seq"]) == {"sg13g2_buf_1": 20, "sg13g2_buf_2": 18,
                                                   "otter_fuse_seq_logic": 1}
    logic = cells_of(subckts["otter_fuse_seq_logic"])
    assert 38 <= sum(logic.values()) <= 120
    assert {"sg13g2_tiehi", "sg13g2_lgcp_1", "sg13g2_dfrbpq_1"} <= set(logic)


def port_nets(view):
    """Net of the wrapper on each port of the logic, by the logic's port name."""
    subckts = read_view(view)
    ports = subckt_ports(view, "otter_fuse_seq_logic")
    card = next(card for card in subckts["otter_fuse_seq"] if card[-1] == "otter_fuse_seq_logic")
    return dict(zip(ports, card[1:-1]))


def test_view_of_a_placed_netlist(synthesised, tmp_path):
    # the flow may list the ports in another order, and adds physical-only cells
    text = synthesised.read_text()
    header = "module otter_fuse_seq(clk, rst_n, dout, ren, sae, wl, q, done);"
    assert header in text
    text = text.replace(header, "module otter_fuse_seq(done, q, wl, sae, ren, dout, rst_n, clk);")
    text = text.replace("endmodule", "  sg13g2_fill_1 FILLER_0_0 ();\n  sg13g2_decap_8 FILLER_0_1 ();\nendmodule")
    placed = tmp_path / "placed.v"
    placed.write_text(text)
    (tmp_path / "placed").mkdir()
    (tmp_path / "plain").mkdir()
    result, view = write_view(placed, tmp_path / "placed")
    assert result.returncode == 0, result.stdout + result.stderr
    plain_result, plain = write_view(synthesised, tmp_path / "plain")
    assert plain_result.returncode == 0, plain_result.stdout + plain_result.stderr

    assert subckt_ports(view, "otter_fuse_seq_logic")[:2] == ["done", "q_0"]
    assert port_nets(view) == port_nets(plain)
    assert cells_of(read_view(view)["otter_fuse_seq_logic"]) == cells_of(read_view(plain)["otter_fuse_seq_logic"])
    assert gates.cell_counts(tmp_path / "placed" / "otter_fuse_seq.dropped.json") == {
        "sg13g2_fill_1": 1, "sg13g2_decap_8": 1}


SMALL_NETLIST = """
module otter_fuse_seq(clk, rst_n, dout, ren, sae, wl, q, done);
  input clk; input rst_n; input dout;
  output ren; output sae; output [15:0] wl; output [15:0] q; output done;
  wire one;
  sg13g2_tiehi tie (.L_HI(one));
  sg13g2_dfrbpq_1 flop (.CLK(clk), .D(PIN_D), .RESET_B(rst_n), .Q(ren));
  sg13g2_inv_1 inverter (.A(ren), .Y(sae));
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
    assert jumpers == {f"wl_{k}": "VSS" for k in range(16)} | {f"q_{k}": "VSS" for k in range(1, 16)} | {"q_0": "VDD"}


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
                                                           "sg13g2_nand2_1 gate (.A(ren), .B(dout), .Y(sae))")
    assert_refused(*small_view(tmp_path, text), "sg13g2_nand2_1 is not listed")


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

    path.write_text(json.dumps(design).replace("sg13g2_inv_1", "sg13g2_nand2_1"))
    with pytest.raises(kit_cells.CellError, match="sg13g2_nand2_1 is not listed"):
        kit_cells.check_design(path, config)
    path.write_text(json.dumps({"modules": {}}))
    with pytest.raises(kit_cells.CellError, match="no modules"):
        kit_cells.check_design(path, config)
    path.write_text(json.dumps(design)[:-40])
    with pytest.raises(json.JSONDecodeError):
        kit_cells.check_design(path, config)


# ANALOG CHECKS

def dout_source(pattern):
    points = [(0.0, 0)]
    for row in range(ROWS):
        time = edge(3 + row) + PERIOD_NS / 2 + SENSE_DELAY_NS
        points += [(time, points[-1][1]), (time + 0.1, (pattern >> row) & 1)]
    return " ".join(f"{t:.3f}n {{vdd*{level}}}" for t, level in points)


def deck(view, vdd, stop_ns, pattern, results):
    pdk = kit()
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    outputs = " ".join(deck_signal_order())
    vectors = " ".join(f"v({name})" for name in SIGNALS)
    return f"""sequencer check at {vdd} V
.param vdd={vdd}
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {view}
.option method=gear reltol=1e-4
.temp 27

vsupply vdd 0 {{vdd}}
vclk clk_source 0 pulse(0 {{vdd}} 10n 100p 100p 9.9n {PERIOD_NS}n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {{vdd}})
rrst rst_source rst_n 1k
vdout dout_source 0 pwl({dout_source(pattern)})
rdout dout_source dout 1k
xsequencer vdd 0 clk rst_n dout {outputs} otter_fuse_seq

.control
pre_osdi {osdi}/psp103.osdi
pre_osdi {osdi}/psp103_nqs.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran 0.5n {stop_ns}n
wrdata {results} {vectors}
rusage time
.endc
.end
"""


def deck_signal_order():
    ports = subckt_ports(ROOT / "benches" / "sequencer_cosim.spice", "otter_fuse_seq")
    return ports[ports.index("ren"):]


def expected_edges(pattern):
    expected = {name: [] for name in SIGNALS}
    expected["ren"] = [(edge(2), 1), (edge(19), -1)]
    expected["done"] = [(edge(19), 1)]
    for row in range(ROWS):
        expected[f"wl{row}"] = [(edge(3 + row), 1), (edge(4 + row), -1)]
        expected["sae"] += [(edge(3 + row) + PERIOD_NS / 2, 1), (edge(4 + row), -1)]
        if (pattern >> row) & 1:
            expected[f"q{row}"] = [(edge(19), 1)]
    return expected


def crossings(time, values, level):
    above = values > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in steps:
        t = time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
        found.append((t * 1e9, 1 if above[i + 1] else -1))
    return found


def read_results(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 100:
        raise ValueError(f"{path}: expected a table with {len(names)} columns")
    return {name: data[:, i] for i, name in enumerate(names)}


def check_waveforms(results, vdd, pattern, stop_ns):
    expected = expected_edges(pattern)
    time_ns = results["time"] * 1e9
    problems = []
    for name in SIGNALS:
        values = results[f"v({name})"]
        wanted = [(t, d) for t, d in expected[name] if t < stop_ns - MAX_DELAY_NS]

        # edges at half supply
        found = crossings(results["time"], values, vdd / 2)
        if len(found) != len(wanted):
            problems.append(f"{name}: {len(found)} edges at {[round(t, 2) for t, _ in found]}, "
                            f"expected {len(wanted)} at {[t for t, _ in wanted]}")
            continue
        for (t_found, d_found), (t_wanted, d_wanted) in zip(found, wanted):
            if d_found != d_wanted or not t_wanted <= t_found <= t_wanted + MAX_DELAY_NS:
                problems.append(f"{name}: edge {d_found:+d} at {t_found:.2f} ns, "
                                f"expected {d_wanted:+d} within {MAX_DELAY_NS} ns of {t_wanted} ns")

        # levels between edges, which also catches glitches that stop short of half supply
        level = np.zeros_like(values)
        settled = time_ns > 1.0
        for t, direction in wanted:
            level[time_ns >= t] = 1.0 if direction > 0 else 0.0
            settled &= ~((time_ns > t - 0.1) & (time_ns < t + MAX_DELAY_NS))
        error = np.abs(values - level * vdd)[settled]
        if error.size == 0:
            problems.append(f"{name}: no settled samples")
        elif error.max() > 0.15 * vdd:
            worst = np.argmax(np.where(settled, np.abs(values - level * vdd), 0))
            problems.append(f"{name}: {values[worst]:.3f} V at {time_ns[worst]:.2f} ns, "
                            f"expected {level[worst] * vdd:.2f} V")
    return problems


def simulate(view, vdd, stop_ns, folder, environment):
    tool("ngspice")
    results = folder / "waves.txt"
    path = folder / "check.sp"
    path.write_text(deck(view, vdd, stop_ns, PATTERN, results))
    result = run(["ngspice", "-b", str(path)], cwd=folder, env=environment, timeout=3600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert not re.search(r"^Error", log, re.MULTILINE | re.IGNORECASE), log[-3000:]
    cpu = re.search(r"Total analysis time \(seconds\) = ([\d.]+)", result.stdout)
    print(f"{view.name} at {vdd} V: analysis time {cpu.group(1) if cpu else 'not printed'} s")
    return read_results(results)


def test_deck_order_matches_ports():
    assert deck_signal_order() == ["ren", "sae"] + [f"wl{k}" for k in range(ROWS)] + \
        [f"q{k}" for k in range(ROWS)] + ["done"]


@pytest.mark.parametrize("vdd", [1.2, 0.9])
def test_cosim_view(vdd, rtl_root, tmp_path):
    environment = os.environ | {"ROOT": str(rtl_root)}
    view = ROOT / "benches" / "sequencer_cosim.spice"
    stop_ns = edge(22)
    results = simulate(view, vdd, stop_ns, tmp_path, environment)
    problems = check_waveforms(results, vdd, PATTERN, stop_ns)
    assert not problems, "\n".join(problems)


def test_cosim_view_without_rtl(tmp_path):
    tool("ngspice")
    view = ROOT / "benches" / "sequencer_cosim.spice"
    path = tmp_path / "check.sp"
    path.write_text(deck(view, 1.2, 100, PATTERN, tmp_path / "waves.txt"))
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run(["ngspice", "-b", str(path)], cwd=tmp_path, env=os.environ | {"ROOT": str(empty)},
                 timeout=300)
    assert result.returncode != 0
    assert "otter_fuse_seq cannot read" in result.stdout + result.stderr


def test_check_catches_a_late_strobe_and_a_glitch():
    time = np.linspace(0, 600e-9, 60001)
    results = {"time": time}
    for name, edges in expected_edges(PATTERN).items():
        values = np.zeros_like(time)
        for t, direction in edges:
            shift = 1.0 if name == "sae" else 0.5
            values[time * 1e9 >= t + shift] = 1.2 if direction > 0 else 0.0
        results[f"v({name})"] = values
    assert check_waveforms(results, 1.2, PATTERN, 600) == []

    late = dict(results)
    late["v(sae)"] = np.roll(results["v(sae)"], 300)
    problems = check_waveforms(late, 1.2, PATTERN, 600)
    assert problems and all(p.startswith("sae") for p in problems)

    glitch = dict(results)
    glitch["v(wl5)"] = results["v(wl5)"].copy()
    glitch["v(wl5)"][(time > 300e-9) & (time < 301e-9)] = 0.4
    assert [p.split(":")[0] for p in check_waveforms(glitch, 1.2, PATTERN, 600)] == ["wl5"]


def test_transistor_netlist_first_rows(synthesised, tmp_path):
    result, view = write_view(synthesised, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    stop_ns = edge(8) + PERIOD_NS / 4
    results = simulate(view, 1.2, stop_ns, tmp_path, dict(os.environ))
    problems = check_waveforms(results, 1.2, PATTERN, stop_ns)
    assert not problems, "\n".join(problems)
