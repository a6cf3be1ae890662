import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted(ROOT.glob("benches/*.sp")) + sorted(ROOT.glob("model/*.sp"))
IP_CELLS = ("otter_fuse", "otter_fuse_rows", "otter_fuse_array", "otter_fuse_array_rows")
STEP = re.compile(r"^xstep (\S+)\.outp (\S+)\.outn (\S+)\.xlatch_q (\S+)\.xlatch_qb decision_step$")


def logical_lines(path, seen=()):
    """The deck's lines with continuations joined and the project's bench includes read in place."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        include = re.fullmatch(r"\.include\s+(benches/\S+\.spice)", line.strip())
        if include and include.group(1) not in seen:
            lines += logical_lines(ROOT / include.group(1), seen + (include.group(1),))
        lines.append(line.strip())
    return lines


def top_level(lines):
    """The lines outside every .subckt."""
    depth, kept = 0, []
    for line in lines:
        if line.lower().startswith(".subckt"):
            depth += 1
        elif line.lower().startswith(".ends"):
            depth -= 1
        elif depth == 0:
            kept.append(line)
    return kept


def core_path(lines):
    """Where the deck's sense core sits: xcore at the top, or inside the IP instance xip."""
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "xcore" and fields[-1] == "sense_core":
            return "xcore"
        if fields and fields[0] == "xip" and fields[-1] in IP_CELLS:
            return "xip.xcore"
    return None


def strobes(lines):
    """A transient run, in which the core is strobed."""
    return any(re.match(r"tran\s", line) for line in lines)


STROBING = [deck for deck in DECKS if core_path(top_level(logical_lines(deck))) and strobes(logical_lines(deck))]


def test_the_scan_finds_every_bench_that_reads_the_core():
    names = {deck.name for deck in STROBING}
    assert {"mc.sp", "array_mc.sp", "access.sp", "read.sp", "array_walk.sp", "program.sp", "array_program.sp",
            "blocks_tran.sp", "array_blocks_tran.sp", "supply.sp", "supply_whole.sp", "array_read.sp"} <= names


@pytest.mark.parametrize("deck", STROBING, ids=lambda deck: deck.name)
def test_every_deck_that_strobes_the_core_holds_one_decision_step_on_its_outputs(deck):
    lines = top_level(logical_lines(deck))
    steps = [STEP.match(line) for line in lines if line.startswith("xstep")]
    path = core_path(lines)
    assert len(steps) == 1 and steps[0], f"{deck.name}: no single decision step"
    assert steps[0].groups() == (path,) * 4


def test_the_step_copies_clamped_cubes_of_the_split_and_the_latch_and_loads_nothing():
    text = (ROOT / "benches" / "decision_step.spice").read_text()
    body = re.search(r"^\.subckt decision_step outp outn q qb\n(.*?)^\.ends decision_step$", text, re.S | re.M)
    assert body
    lines = [line for line in body.group(1).splitlines() if line and not line.startswith("*")]
    clamped = "min(max(x, -2), 2)"
    assert lines == [f".func cube(x) {{{clamped} * {clamped} * {clamped}}}",
                     "bsplit split 0 v = cube(v(outp) - v(outn))", "csplit split 0 10p",
                     "blatch latch 0 v = cube(v(q) - v(qb))", "clatch latch 0 10p"]


def test_the_drawn_core_names_the_nets_that_the_step_copies():
    # the decks read the core's merged extraction, which make builds ahead of the tests
    netlist = ROOT / "build" / "layout" / "sense_core_merged.spice"
    assert netlist.is_file(), "no merged core netlist; make builds it ahead of the tests"
    nets = {field for line in netlist.read_text().splitlines() if line[:1] in "XC" for field in line.split()[1:]}
    assert {"outp", "outn", "xlatch_q", "xlatch_qb"} <= nets
