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
import netlist_to_spice  # noqa: E402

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


# NETLIST CONVERTER

def cell_files():
    cells = kit() / "libs.ref" / "sg13g2_stdcell"
    return (cells / "spice" / "sg13g2_stdcell.spice",
            cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


def test_converter_on_synthesised_netlist(synthesised):
    spice, liberty = cell_files()
    text, summary = netlist_to_spice.convert(synthesised, spice, liberty)
    header = " ".join(line[1:].strip() if line.startswith("+") else line
                      for line in text.splitlines()[2:6])
    assert header.split() == [".subckt", "otter_fuse_seq"] + netlist_to_spice.SUBCKT_PORTS
    assert summary["buffer_cells"] == 38
    assert summary["tie_cells"] >= 1
    assert 38 <= summary["logic_cells"] <= 120
    assert summary["transistors"] > summary["logic_transistors"] > 0
    assert {"sg13g2_lgcp_1", "sg13g2_dfrbpq_1", "sg13g2_buf_2"} <= set(summary["kit_cells"])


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


def convert_text(tmp_path, text):
    spice, liberty = cell_files()
    netlist = tmp_path / "small.v"
    netlist.write_text(text)
    return netlist_to_spice.convert(netlist, spice, liberty)


def test_converter_ties_constants(tmp_path):
    text, summary = convert_text(tmp_path, SMALL_NETLIST.replace("PIN_D", "dout"))
    lines = text.splitlines()
    assert "xout_wl3 wl3 vss vdd vss sg13g2_buf_2" in lines
    assert "xout_q0 q0 vdd vdd vss sg13g2_buf_1" in lines
    assert "xout_q1 q1 vss vdd vss sg13g2_buf_1" in lines
    assert summary["tie_cells"] == 1
    assert summary["constant_pins"] == 32
    flop = next(line for line in lines if line.startswith("xflop "))
    assert flop.split()[1:] == ["n_ren", "n_clk", "n_dout", "n_rst_n", "vdd", "vss", "sg13g2_dfrbpq_1"]


def test_converter_rejects_unknown_cell(tmp_path):
    text = SMALL_NETLIST.replace("PIN_D", "dout").replace("sg13g2_inv_1", "nokit_inv_1")
    with pytest.raises(netlist_to_spice.NetlistError, match="nokit_inv_1"):
        convert_text(tmp_path, text)


def test_converter_rejects_unconnected_pin(tmp_path):
    with pytest.raises(netlist_to_spice.NetlistError, match="pin D of sg13g2_dfrbpq_1 is unconnected"):
        convert_text(tmp_path, SMALL_NETLIST.replace("PIN_D", ""))


def test_converter_rejects_floating_net(tmp_path):
    text = SMALL_NETLIST.replace("PIN_D", "floating").replace("wire one;", "wire one; wire floating;")
    with pytest.raises(netlist_to_spice.NetlistError, match="floating has no driver"):
        convert_text(tmp_path, text)


def test_converter_rejects_garbled_netlist(tmp_path):
    with pytest.raises(netlist_to_spice.NetlistError):
        convert_text(tmp_path, SMALL_NETLIST.replace("endmodule", ""))
    with pytest.raises(netlist_to_spice.NetlistError, match="ports differ"):
        convert_text(tmp_path, SMALL_NETLIST.replace("PIN_D", "dout").replace(", done)", ")"))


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
    ports = netlist_to_spice.SUBCKT_PORTS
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
    spice, liberty = cell_files()
    text, summary = netlist_to_spice.convert(synthesised, spice, liberty)
    view = tmp_path / "otter_fuse_seq.spice"
    view.write_text(text)
    stop_ns = edge(8) + PERIOD_NS / 4
    results = simulate(view, 1.2, stop_ns, tmp_path, dict(os.environ))
    problems = check_waveforms(results, 1.2, PATTERN, stop_ns)
    assert not problems, "\n".join(problems)
