import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from otter_fuse import gates
from tests.test_posts import gates_timing, run_post, walk_columns, walk_levels, write_record

ROOT = Path(__file__).resolve().parents[1]
VIEW_HEADER = "* Written by synth/otter_fuse_seq_spice.tcl from {}. Do not edit.\n"


def post_output(tmp_path, spans=None, done_ns=(405.0, 850.0), edit=None):
    write_record(tmp_path, {"gates.txt": walk_columns(0.9, spans or walk_levels(done_ns), done_ns),
                            "gates_timing.txt": gates_timing(0.9)})
    if edit:
        edit(tmp_path / "gates.txt")
    result = run_post("gates_post", tmp_path, 0.9)
    assert result.returncode == 0, result.stderr
    return result.stdout


def drop_second_done(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(done)")
    for number in range(1, len(lines)):
        fields = lines[number].split()
        if float(fields[0]) > 445e-9:
            fields[column] = "0"
        lines[number] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


# POST OUTPUT

def test_parse_clean_walks(tmp_path):
    result = gates.parse_post(post_output(tmp_path))
    assert result["passed"]
    assert len(result["rows"]) == 32
    assert result["rows"][(1, 0)] == {"expected": "1", "read": "1", "verdict": "pass"}
    assert result["rows"][(2, 0)] == {"expected": "0", "read": "0", "verdict": "pass"}
    assert result["done"] == {1: {"time_ns": "405.0", "verdict": "pass"}, 2: {"time_ns": "850.0", "verdict": "pass"}}
    assert result["words"] == {1: ("0xA5C3", "0xA5C3"), 2: ("0x5A3C", "0x5A3C")}
    assert result["figures"] == {"misreads": 0, "done_failures": 0, "done_ns": pytest.approx(385.0),
                                 "row_delay_ns": pytest.approx(2.15), "strobe_delay_ns": pytest.approx(2.28),
                                 "strobe_skew_ns": pytest.approx(0.13)}


def test_parse_failed_walks(tmp_path):
    spans = walk_levels()
    spans[3] = [(600.0, 881.0)]
    result = gates.parse_post(post_output(tmp_path, spans=spans, edit=drop_second_done))
    assert not result["passed"]
    assert {name: result["figures"][name] for name in ("misreads", "done_failures")} == {"misreads": 16, "done_failures": 1}
    assert "done_ns" not in result["figures"]
    assert result["done"][2]["verdict"].startswith("fail: ")
    assert result["rows"][(2, 3)]["read"] == "x"
    assert result["rows"][(1, 3)]["verdict"] == "pass"


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: re.sub(r"walk 2 row 7: .*\n", "", text), "walk 2 row 7"),
        (lambda text: text.replace("walk 1 done: rose at 405.0 ns, pass\n", ""), "walk 1 done"),
        (lambda text: text.replace("walk 1 row 3: expected 0, read 0, pass",
                                   "walk 1 row 3: expected 0, read 0, pass\nwalk 1 row 3: expected 0, read 0, pass"), "again"),
        (lambda text: text + "Traceback (most recent call last):\n", "cannot read"),
        (lambda text: text.replace("walk 1 row 3: expected 0, read 0, pass", "walk 1 row 3: expected 0, read 1, fail: read 1 after done"),
         "counts 0 misreads"),
        (lambda text: text.replace("misreads = 0\n", ""), "misreads"),
        (lambda text: text.replace("done_failures = 0", "done_failures = none"), "not a number"),
        (lambda text: text.replace("rose at 850.0 ns, pass", "pass"), "without its time"),
        (lambda text: text.replace("done_ns = 385\n", ""), "done_ns must be printed"),
        (lambda text: re.sub(r"strobe_skew_ns = .*\n", "", text), "strobe_skew_ns"),
        (lambda text: "", "walk 1 row 0"),
    ],
)
def test_parse_rejects_garbled_output(tmp_path, edit, message):
    text = post_output(tmp_path)
    assert "done_ns = 385\n" in text
    with pytest.raises(gates.RecordError, match=message):
        gates.parse_post(edit(text))


# VIEW

def stat(path, modules):
    path.write_text(json.dumps({"creator": "Yosys", "modules": {
        f"\\{name}": {"num_cells_by_type": cells} for name, cells in modules.items()}}))
    return path


def test_cell_counts(tmp_path):
    path = stat(tmp_path / "stat.json", {
        "otter_fuse_seq_logic": {"sg13g2_buf_1": 2, "sg13g2_dfrbpq_1": 38},
        "otter_fuse_seq": {"sg13g2_buf_1": 20, "otter_fuse_seq_logic": 1}})
    assert gates.cell_counts(path) == {"sg13g2_buf_1": 22, "sg13g2_dfrbpq_1": 38}
    assert gates.cell_counts(stat(tmp_path / "none.json", {})) == {}


def test_cell_counts_reject_garbled_file(tmp_path):
    path = tmp_path / "stat.json"
    path.write_text('{"creator": "Yosys"}')
    with pytest.raises(gates.RecordError, match="no modules"):
        gates.cell_counts(path)
    path.write_text('{"modules": {"\\\\top": {"num_cells_by')
    with pytest.raises(json.JSONDecodeError):
        gates.cell_counts(path)


def test_physical_reasons():
    assert "no devices" in gates.physical_reason("sg13g2_fill_2")
    assert "supply" in gates.physical_reason("sg13g2_decap_8")
    assert "antenna" in gates.physical_reason("sg13g2_antennanp")
    with pytest.raises(gates.RecordError, match="sg13g2_buf_1"):
        gates.physical_reason("sg13g2_buf_1")


def test_view_netlist(tmp_path):
    view = tmp_path / "view.spice"
    view.write_text(VIEW_HEADER.format("build/flow/otter_fuse_seq.final.v") + ".SUBCKT x\n")
    assert gates.view_netlist(view) == "build/flow/otter_fuse_seq.final.v"
    view.write_text("* SPICE netlist generated by Yosys\n")
    with pytest.raises(gates.RecordError, match="does not name the netlist"):
        gates.view_netlist(view)
    with pytest.raises(gates.RecordError, match="no such file"):
        gates.view_netlist(tmp_path / "missing.spice")


# RECORD

RUN = {"command": ["signoff", "sim", "signoff/otter_fuse.toml", "gates", "--corner", "slow"],
       "date": "the date", "cpu": 1530.0, "wall": 1602.0, "views": (["sense_core"], ["fuse_column", "sg13g2_buf_1"])}


def test_record_of_a_pass(tmp_path):
    result = gates.parse_post(post_output(tmp_path))
    text = gates.render(RUN, "build/synth/otter_fuse_seq.v", "make gates", {"sg13g2_buf_1": 20},
                        {"sg13g2_fill_1": 3}, result, "")
    assert "Generated by otter_fuse/gates.py" in text.splitlines()[0]
    assert "``build/synth/otter_fuse_seq.v``" in text
    assert "pass, 0 misreads" in text
    assert "25.5 min of signoff and ngspice, 26.7 min wall" in text
    assert "sg13g2_fill_1  0          3" in text
    assert sum(line.startswith("q") for line in text.splitlines()) == 16
    assert any(line.startswith("done") and "405.0 ns" in line and "850.0 ns" in line for line in text.splitlines())
    assert "Done rose at most 385.0 ns" in text
    assert ("extracted layout: sense_core. From schematics and the kit's netlists: fuse_column, sg13g2_buf_1."
            in " ".join(text.split()))
    assert re.search(r"Rising clock edge to wl\[k\], slowest row +2\.150 ns", text)
    assert re.search(r"Falling clock edge to sae, fastest strobe +2\.280 ns", text)
    assert re.search(r"Skew of the strobe against its row, least +\+0\.130 ns", text)


def test_skew_include():
    text = gates.skew_include(RUN, "build/flow/otter_fuse_seq.final.v", -0.2164)
    assert text.splitlines()[0] == "* Generated by otter_fuse/gates.py for make gates. Do not edit."
    assert "cells of build/flow/otter_fuse_seq.final.v at slow, 0.9 V, -40 C, from the gates bench's run of the date" in text
    assert text.splitlines()[-1] == ".param seq_skew=-0.216n"


def test_record_of_a_failure(tmp_path):
    result = gates.parse_post(post_output(tmp_path, edit=drop_second_done))
    text = gates.render(RUN, "netlist.v", "make gates", {}, {}, result, "")
    assert "fail, 16 misreads and 1 failures of done" in text
    assert "not sampled, as done failed" in text
    text = gates.render(RUN, "netlist.v", "make gates", {}, {}, None, "signoff exited with 1:\nngspice stopped")
    assert "fail, the bench gave no result" in text
    assert "   ngspice stopped" in text


# WHOLE RUN

FAKE_SIGNOFF = """#!{python}
import os, sys
from pathlib import Path
folder = Path(os.environ["FAKE_RUNS"]) / "otter_fuse.sim.gates" / "spec" / "gates" / "slow"
folder.mkdir(parents=True, exist_ok=True)
(folder / "cells.spice").write_text("* The cells of bench gates\\n* sense_core, extracted by Magic\\n.subckt sense_core a\\n* fuse_column\\n")
if os.environ["FAKE_POST"]:
    (folder / "post.log").write_text(Path(os.environ["FAKE_POST"]).read_text())
sum(range(2000000))
print("Not a sign-off. Schematic of fuse_column; runs in there")
sys.exit(int(os.environ["FAKE_STATUS"]))
"""


def whole_run(folder, post, status):
    folder.mkdir(parents=True, exist_ok=True)
    signoff = folder / "signoff"
    signoff.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    signoff.chmod(0o755)
    view = folder / "gates" / "otter_fuse_seq.spice"
    view.parent.mkdir()
    view.write_text(VIEW_HEADER.format("flow.v"))
    stat(folder / "gates" / "otter_fuse_seq.stat.json", {"otter_fuse_seq": {"sg13g2_buf_1": 20}})
    stat(folder / "gates" / "otter_fuse_seq.dropped.json", {"otter_fuse_seq_logic": {"sg13g2_decap_4": 2}})
    post_file = folder / "post.txt"
    if post is not None:
        post_file.write_text(post)
    record = folder / "gates.rst"
    environment = os.environ | {"FAKE_RUNS": str(folder / "runs"), "FAKE_STATUS": str(status),
                                "FAKE_POST": str(post_file) if post is not None else ""}
    result = subprocess.run([sys.executable, "-m", "otter_fuse.gates", "--netlist", "flow.v", "--view", str(view),
                             "--record", str(record), "--signoff", str(signoff), "--runs", str(folder / "runs"),
                             "--skew", str(folder / "skew.spice")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    return result, record


def test_whole_run_pass(tmp_path):
    result, record = whole_run(tmp_path / "run", post_output(tmp_path), 0)
    assert result.returncode == 0, result.stderr
    text = record.read_text()
    assert "pass, 0 misreads" in text and "sg13g2_decap_4" in text
    assert "extracted layout: sense_core. From schematics and the kit's netlists: fuse_column." in " ".join(text.split())
    assert "min of signoff and ngspice" in text
    assert (tmp_path / "run" / "skew.spice").read_text().splitlines()[-1] == ".param seq_skew=0.130n"


def test_whole_run_records_a_misread(tmp_path):
    result, record = whole_run(tmp_path / "run", post_output(tmp_path, edit=drop_second_done), 0)
    assert result.returncode == 1
    assert "fail, 16 misreads" in record.read_text()


def test_views(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench gates\n* sense_core, extracted by Magic\n.subckt x\n* fuse_column\n"
                     "* sg13g2_buf_1\n")
    assert gates.views(cells) == (["sense_core"], ["fuse_column", "sg13g2_buf_1"])
    assert gates.views(tmp_path / "missing.spice") is None


def test_views_of_the_projects_own_extraction(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench gates\n* sense_core, extracted by the project\n* sense_core\n"
                     ".subckt x\n* fuse_column\n* sg13g2_buf_1, extracted by Magic\n")
    assert gates.views(cells) == (["sense_core", "sg13g2_buf_1"], ["fuse_column"])


def test_whole_run_records_a_crash(tmp_path):
    result, record = whole_run(tmp_path / "run", None, 1)
    assert result.returncode == 1
    text = record.read_text()
    assert "signoff exited with 1" in text and "left no" in text
    assert not (tmp_path / "run" / "skew.spice").exists()


def test_whole_run_records_a_garbled_post(tmp_path):
    result, record = whole_run(tmp_path / "run", post_output(tmp_path) + "stray line\n", 0)
    assert result.returncode == 1
    assert "cannot read 'stray line'" in record.read_text()


def test_whole_run_needs_its_view(tmp_path):
    view = tmp_path / "otter_fuse_seq.spice"
    view.write_text(VIEW_HEADER.format("other.v"))
    record = tmp_path / "gates.rst"
    result = subprocess.run([sys.executable, "-m", "otter_fuse.gates", "--netlist", "flow.v", "--view", str(view),
                             "--record", str(record), "--signoff", "false", "--runs", str(tmp_path),
                             "--skew", str(tmp_path / "skew.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "was written from other.v, not flow.v" in result.stderr
    assert not record.exists()


def test_committed_skew_comes_from_the_committed_record():
    # make gates writes both from one run, so the mc bench's skew is the record's
    record = (ROOT / "doc" / "gates.rst").read_text()
    skew = (ROOT / gates.SKEW_FILE).read_text()
    recorded = re.search(r"^Skew of the strobe against its row, least +([+-]\d+\.\d+) ns$", record, re.MULTILINE)
    written = re.search(r"^\.param seq_skew=([+-]?\d+\.\d+)n$", skew, re.MULTILINE)
    run = re.search(r"^Run +(.+?)\s*$", record, re.MULTILINE)
    assert recorded and written and run
    assert float(recorded[1]) == float(written[1])
    assert skew.splitlines()[0] == "* Generated by otter_fuse/gates.py for make gates. Do not edit."
    assert f"from the gates bench's run of {run[1]}" in skew
    assert "pass, 0 misreads" in record
