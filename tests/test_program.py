import re
import shutil
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from benches import program_post
from otter_fuse import overstress
from otter_fuse.measure import MeasureError
from tests.test_posts import GARBLES, NS, figure_lines, garble, pwl, run_post, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16
STEP_NS = 0.5
VPROG = 3.3
FUSE_LINE = 3.25           # bf while the header drives it
LV_SPIKE = (1.6, 50.0)     # V and ns of the one lv sample above every other pair
HV_SPIKE = (3.9, 75.0)
OHMS = [300.0, 300.0, 300.0, 1e3, 300.0, 300.0, 1e3, 300.0, 300.0, 1e3, 300.0, 300.0, 1e3, 300.0, 300.0, 1e3]


# RECORDS
# Times are in ns and every corner sits on the 0.5 ns grid of the record, so crossings, the
# settled sample, peaks and integrals come out exact.

def timebase(stop_ns):
    return np.arange(int(round(stop_ns / STEP_NS)) + 1) * STEP_NS


def pulse(t, start, stop, high):
    return pwl(t, [(start - 0.5, 0.0), (start + 0.5, high), (stop - 0.5, high), (stop + 0.5, 0.0)])


def levels(t, changes, high):
    """A logic wave that moves to each level at its time, from zero, with 1 ns edges."""
    points, level = [(0.0, 0.0)], 0
    for time, bit in changes:
        points += [(time - 0.5, level * high), (time + 0.5, bit * high)]
        level = bit
    return pwl(t, points)


def fuse_file(path, ohms=OHMS, rows=range(ROWS)):
    lines = ["", "Circuit: otter-fuse", ""] + [f"@r.xip.xcolumn.rf{row}[resistance] = {ohms[row]:.6e}" for row in rows]
    path.write_text("\n".join(lines) + "\n")


@cache
def vprog_devices(nodes, top):
    return tuple(program_post.vprog_devices(nodes, top))


def device_columns(t, vdd, driven, place):
    """Every node of the devices that can see vprog, at 0 V unless driven, with one lv and one hv spike.

    The spikes sit on nodes of a device with a terminal at 0 V, the hv one on a node that no lv
    device has, so the figures are the spikes as long as no lv device touches vprog or the fuse."""
    devices = vprog_devices(*place)
    high = {"vprog", "xip.bf"} | {f"xip.xcolumn.f{row}" for row in range(ROWS)}
    touching = sorted({node for device in devices if device.kind == "lv" for node in device.nodes} & high)
    assert not touching, f"lv devices on {touching}, so the spikes are not the worst pairs"
    lv_nodes = {node for device in devices if device.kind == "lv" for node in device.nodes}
    fixed = set(driven) | {"v(vdd)", "v(vprog)"}

    def free(kind):
        return [node for device in devices if device.kind == kind and "0" in device.nodes
                for node in device.nodes if node != "0" and f"v({node})" not in fixed]

    lv_node = free("lv")[0]
    hv_node = next(node for node in free("hv") if node not in lv_nodes)
    columns = {vector: np.zeros_like(t) for vector in overstress.saves(devices)}
    columns["v(vdd)"] = np.full_like(t, vdd)
    columns["v(vprog)"] = np.full_like(t, VPROG)
    columns.update(driven)
    for node, (volts, time) in ((lv_node, LV_SPIKE), (hv_node, HV_SPIKE)):
        columns[f"v({node})"] = columns[f"v({node})"] + pwl(t, [(time - STEP_NS, 0.0), (time, volts),
                                                                  (time + STEP_NS, 0.0)])
    return columns, lv_node, hv_node


def figure_values(result):
    """Figures in the order printed; a name may come more than once."""
    assert result.returncode == 0, result.stderr
    found = []
    for line in figure_lines(result.stdout):
        match = re.fullmatch(r"(\S+) = (\S+)", line)
        assert match, f"unparsed figure line {line!r}"
        found.append((match[1], float(match[2])))
    return found


def assert_fails(result, message, figures_allowed=False):
    assert result.returncode != 0, result.stdout
    if not figures_allowed:
        assert figure_lines(result.stdout) == []
    assert message in result.stderr, result.stderr


def assert_spikes(result, values):
    assert values["overstress_lv_v"] == pytest.approx(LV_SPIKE[0], abs=1e-9)
    assert values["overstress_hv_v"] == pytest.approx(HV_SPIKE[0], abs=1e-9)
    assert re.search(rf"^overstress lv: 1\.6000 V on \S+ of xip\.\S+ \(.+\) at {LV_SPIKE[1]:.3f} ns$",
                     result.stdout, re.MULTILINE), result.stdout
    assert re.search(rf"^overstress hv: 3\.9000 V on \S+ of xip\.\S+ \(.+\) at {HV_SPIKE[1]:.3f} ns$",
                     result.stdout, re.MULTILINE), result.stdout


# PROGRAM BENCH
# The pulse is on from 100 ns to 300 ns and the charge passes the opening level at 262.3 ns.
# Row 1's current rises with the pulse to 3% over its level, steps to the level at settle_ns
# and holds it within 2%, with a ripple of +1.5% at 152 ns and -1% at 201 ns. Rows 0 to 2 are
# read before the pulse with the opposite bits, and again after it from 320 ns.

PULSE_NS = (100.0, 300.0)
VSEL_NS = (50.0, 305.0)
OPEN_NS = 262.3
READS_NS = (320.0, 340.0, 360.0)
EARLY_READS_NS = (20.0, 40.0, 60.0)
DOUT_NS = 12.0
DONE_NS = 390.0
UNSELECTED_UA = 0.5
MA = 1e-3
# current into VDD: triangles by start and width in ns and peak in mA, inside the entry from
# vsel rising at 50 ns to row 1 rising at 100 ns
ENTRY_TRIANGLES = [(60.0, 10.0, 1.5), (80.0, 6.0, 2.0)]


# the step from 3% over the level to the level, over STEP_NS, comes within 2% a third of the way down
SETTLE_LEAD_NS = STEP_NS * 2.0 / 3.0


def program_current(t, level, settle_ns, dips_ns=()):
    points = [(PULSE_NS[0] - 0.5, 0.0), (PULSE_NS[0] + 1.0, 1.03 * level), (settle_ns - STEP_NS, 1.03 * level),
              (settle_ns, level), (151.0, level), (152.0, 1.015 * level), (153.0, level),
              (200.0, level), (201.0, 0.99 * level), (202.0, level)]
    for dip in dips_ns:
        points += [(dip - STEP_NS, level), (dip, 0.95 * level), (dip + STEP_NS, level)]
    points += [(262.0, level), (262.5, 0.1 * level), (PULSE_NS[1], 0.1 * level), (PULSE_NS[1] + 0.5, 0.0)]
    return pwl(t, sorted(points))


def vwl_wave(t, vdd):
    """VDD, vprog from 60 ns, and back to VDD 10 ns after vsel falls."""
    off = VSEL_NS[1]
    return pwl(t, [(0.0, vdd), (50.0, vdd), (60.0, VPROG), (off, VPROG), (off + 10.0, vdd), (t[-1], vdd)])


def vwl_margin_ns(vdd):
    """From vwl within 5% of VDD to the first read after the pulse."""
    back = VSEL_NS[1] + 10.0 * (1.0 - 0.05 * vdd / (VPROG - vdd))
    return READS_NS[0] - back


def unselected_current(t, mean):
    """mean over the pulse, a zero-charge doublet inside it, and 50 uA before the current settles."""
    on, off = PULSE_NS
    return (pwl(t, [(on - 0.5, 0.0), (on + 1.0, mean), (off, mean), (off + 1.0, 0.0)])
            + pwl(t, [(170.0, 0.0), (170.5, 20e-6), (171.0, 0.0), (171.5, -20e-6), (172.0, 0.0)])
            + pwl(t, [(105.0, 0.0), (106.0, 50e-6), (114.0, 50e-6), (115.0, 0.0)]))


def supply_current(t, triangles):
    """i(vdd), -0.1 mA as VDD supplies the IP, with positive triangles where current flows into VDD.

    Spikes into VDD before vsel rises and once row 1 is up must stay out of the entry figures."""
    points = [(0.0, -0.1 * MA), (29.5, -0.1 * MA), (30.0, 5.0 * MA), (30.5, -0.1 * MA),
              (109.5, -0.1 * MA), (110.0, 4.0 * MA), (110.5, -0.1 * MA), (t[-1], -0.1 * MA)]
    for start, width, peak in triangles:
        points += [(start - 0.5, -0.1 * MA), (start, 0.0), (start + width / 2, peak * MA), (start + width, 0.0),
                   (start + width + 0.5, -0.1 * MA)]
    return pwl(t, sorted(points))


def charge_pc(triangles):
    return sum(width * peak / 2 for _, width, peak in triangles)   # ns times mA


def program_record(folder, vdd, level_ma=10.0, settle_ns=120.0, dips_ns=(), ohms=OHMS, unselected=None,
                   bits=(0, 1, 0), q_bits=None, open_volts=program_post.OPEN_VOLTS, stop_ns=400.0,
                   entry=ENTRY_TRIANGLES, deck="program.sp"):
    """program.txt and program_fuses.txt of a run of the deck; unselected maps rows to their mean current."""
    t = timebase(stop_ns)
    fuse_line = pwl(t, [(0.0, 0.05), (PULSE_NS[0] - 0.5, 0.05), (PULSE_NS[0] + 1.0, FUSE_LINE),
                        (PULSE_NS[1], FUSE_LINE), (PULSE_NS[1] + 1.0, 0.05)])
    driven = {"v(xip.bf)": fuse_line, "v(xip.pulse)": pulse(t, *PULSE_NS, vdd),
              "v(xip.vsel)": pulse(t, VSEL_NS[0], VSEL_NS[1], vdd), "v(xip.vwl)": vwl_wave(t, vdd)}

    # fuses
    currents = {row: unselected_current(t, (unselected or {}).get(row, UNSELECTED_UA * 1e-6)) for row in range(ROWS)}
    currents[program_post.ROW] = program_current(t, level_ma * 1e-3, settle_ns, dips_ns)
    for row in range(ROWS):
        driven[f"v(xip.xcolumn.f{row})"] = fuse_line - currents[row] * ohms[row]

    # reads before and after the pulse, and the programmed row's wordline through the pulse
    for row in program_post.NEIGHBOURS:
        wordline = pulse(t, EARLY_READS_NS[row], EARLY_READS_NS[row] + 20.0, vdd)
        wordline += pulse(t, READS_NS[row], READS_NS[row] + 20.0, vdd)
        if row == program_post.ROW:
            wordline += pulse(t, *PULSE_NS, vdd)
        driven[f"v(xip.wl{row})"] = wordline

    columns, lv_node, hv_node = device_columns(t, vdd, driven, program_post.instance_nodes(deck))
    early = [(start + DOUT_NS, 1 - bit) for start, bit in zip(EARLY_READS_NS, program_post.EXPECTED)]
    late = [(start + DOUT_NS, bit) for start, bit in zip(READS_NS, bits)]
    columns["v(xip.dout)"] = levels(t, early + [(90.0, 0)] + late, vdd)
    columns["v(charge)"] = open_volts * np.clip((t - PULSE_NS[0]) / (OPEN_NS - PULSE_NS[0]), 0.0,
                                                (PULSE_NS[1] - PULSE_NS[0]) / (OPEN_NS - PULSE_NS[0]))

    # the walk after the pulse, for the full-length run
    expected = expected_word(ohms)
    q_bits = [expected >> row & 1 for row in range(ROWS)] if q_bits is None else q_bits
    columns["v(done)"] = pulse(t, 85.0, 95.0, vdd) + levels(t, [(DONE_NS, 1)], vdd)
    for row in range(ROWS):
        columns[f"v(q{row})"] = levels(t, [(DONE_NS + 2.0, q_bits[row])], vdd)

    columns["i(vdd)"] = supply_current(t, entry)
    write_wrdata(folder / "program.txt", {"time": t * NS, **columns})
    fuse_file(folder / "program_fuses.txt", ohms)
    return lv_node, hv_node


def expected_word(ohms=OHMS):
    return sum(1 << row for row in range(ROWS) if ohms[row] >= 1e3 or row == program_post.ROW)


PROGRAM_CASES = [
    # vdd, level in mA, row 1's fuse, settled at, two unselected rows with unequal means in uA
    # Rows 3 and 12 are 1 kohm and rows 5 and 10 are 300 ohm, so a fuse taken from the wrong
    # row gives another current.
    (1.2, 10.0, 300.0, 120.0, {3: -4.5, 5: 3.0}),
    (0.9, 8.0, 100.0, 140.5, {3: 3.0, 5: -4.5}),
    (1.32, 16.0, 100.0, 125.0, {10: 2.25, 12: 6.5}),
]


@pytest.mark.parametrize("vdd, level, fuse, settle, unselected", PROGRAM_CASES)
def test_program_figures(tmp_path, vdd, level, fuse, settle, unselected):
    ohms = list(OHMS)
    ohms[program_post.ROW] = fuse
    means = {row: ua * 1e-6 for row, ua in unselected.items()}
    program_record(tmp_path, vdd, level, settle, ohms=ohms, unselected=means)
    result = run_post("program_post", tmp_path, vdd)
    found = figure_values(result)
    assert [name for name, _ in found] == ["prog_ma", "prog_ma", "prog_settle_ns", "unselected_ua",
                                           "overstress_lv_v", "overstress_hv_v", "misreads", "vwl_margin_ns",
                                           "entry_reverse_ma", "entry_reverse_pc"]
    values = dict(found[1:])
    assert values["vwl_margin_ns"] == pytest.approx(vwl_margin_ns(vdd), rel=1e-5)
    # the least is the -1% ripple; the most is 2% over the level, where the current comes down into 2%
    assert found[0][1] == pytest.approx(0.99 * level, rel=1e-6)
    assert found[1][1] == pytest.approx(1.02 * level, rel=1e-6)
    assert values["prog_settle_ns"] == pytest.approx(settle - SETTLE_LEAD_NS - PULSE_NS[0], abs=1e-4)
    assert values["unselected_ua"] == pytest.approx(max(abs(ua) for ua in unselected.values()), rel=1e-5)
    assert values["misreads"] == 0
    assert values["entry_reverse_ma"] == pytest.approx(2.0, rel=1e-6)
    assert values["entry_reverse_pc"] == pytest.approx(charge_pc(ENTRY_TRIANGLES), rel=1e-6)
    assert_spikes(result, values)
    assert "rows (0, 1, 2) read [0, 1, 0] after the pulse" in result.stdout


@pytest.mark.parametrize("vdd, triangles, peak_ma, charge", [
    # unequal peaks in both orders, smaller ones, and none at all; charge in pC
    (1.2, ENTRY_TRIANGLES, 2.0, 13.5),
    (1.32, ENTRY_TRIANGLES[::-1], 2.0, 13.5),
    (1.2, [(55.0, 4.0, 0.25), (90.0, 8.0, 0.125)], 0.25, 1.0),
    (0.9, [], 0.0, 0.0),
])
def test_program_entry_current_into_vdd(tmp_path, vdd, triangles, peak_ma, charge):
    program_record(tmp_path, vdd, entry=triangles)
    values = dict(figure_values(run_post("program_post", tmp_path, vdd)))
    assert values["entry_reverse_ma"] == pytest.approx(peak_ma, rel=1e-6, abs=1e-12)
    assert values["entry_reverse_pc"] == pytest.approx(charge, rel=1e-6, abs=1e-12)


def test_program_entry_needs_the_row_after_vsel(tmp_path):
    program_record(tmp_path, 1.2)
    path = tmp_path / "program.txt"
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("v(xip.vsel)")
    for fields in lines[1:]:
        fields[column] = "0"
    path.write_text("\n".join(" ".join(fields) for fields in lines) + "\n")
    assert_fails(run_post("program_post", tmp_path, 1.2), "no rise crossing of 0.6")


def test_program_settles_after_the_last_excursion(tmp_path):
    # a 5% dip at 230 ns restarts the settled window, which then holds no ripple: the current
    # climbs back through 2% under its level 0.6 of the way from 230 ns to 230.5 ns
    program_record(tmp_path, 1.2, 10.0, 120.0, dips_ns=(230.0,))
    found = figure_values(run_post("program_post", tmp_path, 1.2))
    assert [value for name, value in found if name == "prog_ma"] == pytest.approx([9.8, 10.0], rel=1e-6)
    assert dict(found)["prog_settle_ns"] == pytest.approx(130.3, abs=1e-6)


def test_program_unselected_mean_leaves_out_the_unsettled_pulse(tmp_path):
    # 50 uA on every unselected fuse before 115 ns, which a mean from the pulse edge would take in
    program_record(tmp_path, 1.2, 10.0, 120.0)
    assert dict(figure_values(run_post("program_post", tmp_path, 1.2)))["unselected_ua"] == pytest.approx(
        UNSELECTED_UA, rel=1e-5)


@pytest.mark.parametrize("bits, misreads", [((0, 0, 0), 1), ((1, 1, 0), 1), ((0, 1, 1), 1), ((1, 0, 1), 3)])
def test_program_counts_misreads_after_the_pulse(tmp_path, bits, misreads):
    program_record(tmp_path, 1.2, bits=bits)
    result = run_post("program_post", tmp_path, 1.2)
    assert dict(figure_values(result))["misreads"] == misreads
    assert f"rows (0, 1, 2) read {list(bits)} after the pulse" in result.stdout


def test_program_reads_the_printed_resistance(tmp_path):
    # the record carries 10 mA through 300 ohm; a file that says 600 ohm halves it
    program_record(tmp_path, 1.2)
    ohms = list(OHMS)
    ohms[program_post.ROW] = 600.0
    fuse_file(tmp_path / "program_fuses.txt", ohms)
    found = figure_values(run_post("program_post", tmp_path, 1.2))
    assert [value for name, value in found if name == "prog_ma"] == pytest.approx([4.95, 5.1], rel=1e-6)


def test_program_fails_when_the_fuse_does_not_open_in_the_pulse(tmp_path):
    # the charge reaches only 80% of the opening level by the end of the pulse
    program_record(tmp_path, 1.2, open_volts=0.8 * program_post.OPEN_VOLTS * (OPEN_NS - PULSE_NS[0])
                   / (PULSE_NS[1] - PULSE_NS[0]))
    assert_fails(run_post("program_post", tmp_path, 1.2), f"no rise crossing of {program_post.OPEN_VOLTS:g} between")


def test_program_fails_when_the_current_settles_at_the_opening(tmp_path):
    # a 5% dip on the last sample but one before the opening leaves the current within 2% for
    # 0.2 ns, short of the 5 ns whose mean it settles to
    program_record(tmp_path, 1.2, dips_ns=(261.5,))
    assert_fails(run_post("program_post", tmp_path, 1.2), "is not settled within 2% before the fuse opens")


def test_program_needs_a_read_after_the_pulse(tmp_path):
    program_record(tmp_path, 1.2, stop_ns=370.0)
    assert_fails(run_post("program_post", tmp_path, 1.2), "no fall crossing of 0.6")


def test_program_rejects_undecided_dout(tmp_path):
    program_record(tmp_path, 1.2)
    path = tmp_path / "program.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(xip.dout)")
    for number in range(1, len(lines)):
        fields = lines[number].split()
        if 356e-9 < float(fields[0]) < 362e-9:
            fields[column] = "0.6"
            lines[number] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post("program_post", tmp_path, 1.2), "undecided")


@pytest.mark.parametrize("name", ["program.txt", "program_fuses.txt"])
def test_program_needs_both_files(tmp_path, name):
    program_record(tmp_path, 1.2)
    (tmp_path / name).unlink()
    assert_fails(run_post("program_post", tmp_path, 1.2), "o such file")


def test_program_needs_every_fuse_printed(tmp_path):
    program_record(tmp_path, 1.2)
    fuse_file(tmp_path / "program_fuses.txt", rows=[row for row in range(ROWS) if row not in (4, 11)])
    assert_fails(run_post("program_post", tmp_path, 1.2), "no resistance printed for rows [4, 11]")


@pytest.mark.parametrize("how, message", GARBLES)
def test_program_rejects_garbled_record(tmp_path, how, message):
    program_record(tmp_path, 1.2)
    garble(tmp_path / "program.txt", how)
    assert_fails(run_post("program_post", tmp_path, 1.2), message)


def drop_column(path, vector):
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index(vector)
    path.write_text("\n".join(" ".join(fields[:column] + fields[column + 1:]) for fields in lines) + "\n")


@pytest.mark.parametrize("vector", ["v(charge)", "v(xip.pulse)", "v(xip.bf)", "v(xip.xcolumn.f1)",
                                    "v(xip.xcolumn.f9)", "v(xip.wl2)", "v(xip.dout)", "i(vdd)"])
def test_program_needs_every_column(tmp_path, vector):
    program_record(tmp_path, 1.2)
    drop_column(tmp_path / "program.txt", vector)
    assert_fails(run_post("program_post", tmp_path, 1.2), vector)


def test_program_needs_every_device_node(tmp_path):
    _, hv_node = program_record(tmp_path, 1.2)
    drop_column(tmp_path / "program.txt", f"v({hv_node})")
    assert_fails(run_post("program_post", tmp_path, 1.2), f"record lacks 1 device nodes: v({hv_node})",
                 figures_allowed=True)


def test_program_prints_no_figure_when_a_device_node_is_missing(tmp_path):
    _, hv_node = program_record(tmp_path, 1.2)
    drop_column(tmp_path / "program.txt", f"v({hv_node})")
    assert_fails(run_post("program_post", tmp_path, 1.2), "record lacks")


def test_program_needs_vdd(tmp_path):
    program_record(tmp_path, 1.2)
    assert_fails(run_post("program_post", tmp_path, None), "SIGNOFF_VDD")


def test_program_folder_from_the_argument(tmp_path):
    program_record(tmp_path, 1.2)
    found = figure_values(run_post("program_post", tmp_path, 1.2, via="argument"))
    assert dict(found)["prog_settle_ns"] == pytest.approx(20.0 - SETTLE_LEAD_NS, abs=1e-4)


# FULL-LENGTH PROGRAM
# The same record read as the full run: the charge opens the fuse at 36 nC, and q is read at
# the end of the record once done has risen after the pulse.

def test_full_program_reads_the_whole_walk(tmp_path):
    program_record(tmp_path, 1.2, open_volts=36.0, deck="program_full.sp")
    result = run_post("program_full_post", tmp_path, 1.2)
    found = figure_values(result)
    assert [name for name, _ in found] == ["prog_ma", "prog_ma", "prog_settle_ns", "unselected_ua",
                                           "overstress_lv_v", "overstress_hv_v", "misreads", "vwl_margin_ns",
                                           "entry_reverse_ma", "entry_reverse_pc"]
    assert dict(found[1:])["misreads"] == 0
    assert dict(found[1:])["prog_settle_ns"] == pytest.approx(20.0 - SETTLE_LEAD_NS, abs=1e-4)
    word = f"{expected_word():#06x}"
    assert word == "0x924a"
    assert f"q read {word} after the pulse, {word} expected" in result.stdout


@pytest.mark.parametrize("flips", [(1,), (0, 15), (3, 6, 9)])
def test_full_program_counts_wrong_rows(tmp_path, flips):
    expected = expected_word()
    q_bits = [(expected >> row & 1) ^ (row in flips) for row in range(ROWS)]
    program_record(tmp_path, 0.9, open_volts=36.0, q_bits=q_bits, deck="program_full.sp")
    assert dict(figure_values(run_post("program_full_post", tmp_path, 0.9)))["misreads"] == len(flips)


def test_full_program_needs_done_after_the_pulse(tmp_path):
    program_record(tmp_path, 1.2, open_volts=36.0, stop_ns=389.0, deck="program_full.sp")
    assert_fails(run_post("program_full_post", tmp_path, 1.2), "no rise crossing of 0.6")


def test_full_program_opens_at_its_own_charge(tmp_path):
    program_record(tmp_path, 1.2, deck="program_full.sp")
    assert_fails(run_post("program_full_post", tmp_path, 1.2), "no rise crossing of 36")


# FUSE VALUES

def test_fuse_values_by_row(tmp_path):
    ohms = [100.0 + 50.0 * row for row in range(ROWS)]
    fuse_file(tmp_path / "fuses.txt", ohms)
    assert program_post.fuse_values(tmp_path / "fuses.txt") == dict(enumerate(ohms))


def test_fuse_values_refuse_a_missing_row(tmp_path):
    fuse_file(tmp_path / "fuses.txt", rows=range(1, ROWS))
    with pytest.raises(MeasureError, match=r"no resistance printed for rows \[0\]"):
        program_post.fuse_values(tmp_path / "fuses.txt")


def test_fuse_values_refuse_a_line_of_another_instance(tmp_path):
    fuse_file(tmp_path / "fuses.txt")
    path = tmp_path / "fuses.txt"
    path.write_text(path.read_text().replace("@r.xip.xcolumn.rf7[", "@r.xcolumn.rf7["))
    with pytest.raises(MeasureError, match=r"rows \[7\]"):
        program_post.fuse_values(path)


def test_fuse_values_refuse_a_garbled_value(tmp_path):
    fuse_file(tmp_path / "fuses.txt")
    path = tmp_path / "fuses.txt"
    path.write_text(path.read_text().replace("rf2[resistance] = 3.000000e+02", "rf2[resistance] = 3.0OOe+02"))
    with pytest.raises(ValueError):
        program_post.fuse_values(path)


def test_fuse_values_need_the_file(tmp_path):
    with pytest.raises(OSError):
        program_post.fuse_values(tmp_path / "fuses.txt")


# SUPPLY-ORDER BENCH
# vprog_first.txt with every fuse at 1 uA, and two rows with a single-sample peak, one of them
# with its fuse node above bf.

VPROG_FIRST_OHMS = [300.0, 1e3, 300.0, 1e3, 300.0, 300.0, 1e3, 300.0, 300.0, 1e3, 300.0, 300.0, 1e3, 300.0, 300.0,
                    1e3]


def vprog_first_record(folder, vdd, peaks=None, deck=ROOT / "benches" / "vprog_first.sp"):
    """The record, its fuse file and run.sp; peaks maps rows to (ns, A) of a one-sample peak."""
    t = timebase(200.0)
    fuse_line = pwl(t, [(20.0, 0.0), (120.0, FUSE_LINE)])
    driven = {"v(xip.bf)": fuse_line}
    for row in range(ROWS):
        current = np.full_like(t, 1e-6)
        if row in (peaks or {}):
            time, amps = peaks[row]
            current += pwl(t, [(time - STEP_NS, 0.0), (time, amps - 1e-6), (time + STEP_NS, 0.0)])
        driven[f"v(xip.xcolumn.f{row})"] = fuse_line - current * VPROG_FIRST_OHMS[row]
    text = deck.read_text()
    columns, lv_node, hv_node = device_columns(t, vdd, driven, overstress.instance_nodes(text, "xip"))
    write_wrdata(folder / "vprog_first.txt", {"time": t * NS, **columns})
    fuse_file(folder / "vprog_first_fuses.txt", VPROG_FIRST_OHMS)
    (folder / "run.sp").write_text(text)
    return lv_node, hv_node


@pytest.mark.parametrize(
    "peaks, worst, fuse_ua",
    [
        # A 300 ohm row and a 1 kohm row in both orders; in the second the larger current has the
        # smaller voltage. In the third the worst current leaves the fuse node above bf.
        ({2: (60.0, 20e-6), 3: (140.0, -25e-6)}, 3, 25.0),
        ({2: (140.0, 30e-6), 3: (60.0, 25e-6)}, 2, 30.0),
        ({7: (100.5, -12e-6), 12: (30.0, 9e-6)}, 7, 12.0),
    ],
)
def test_vprog_first_figures(tmp_path, peaks, worst, fuse_ua):
    vprog_first_record(tmp_path, 1.2, peaks)
    result = run_post("vprog_first_post", tmp_path, 1.2)
    found = figure_values(result)
    assert [name for name, _ in found] == ["fuse_ua", "overstress_lv_v", "overstress_hv_v"]
    values = dict(found)
    assert values["fuse_ua"] == pytest.approx(fuse_ua, rel=1e-6)
    assert f"largest fuse current on row {worst}\n" in result.stdout
    assert_spikes(result, values)


def test_vprog_first_without_a_peak(tmp_path):
    vprog_first_record(tmp_path, 0.9)
    assert dict(figure_values(run_post("vprog_first_post", tmp_path, 0.9)))["fuse_ua"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("vprog_first.txt", "no such file"), ("vprog_first_fuses.txt", "o such file"), ("run.sp", "run.sp")])
def test_vprog_first_needs_every_file(tmp_path, name, message):
    vprog_first_record(tmp_path, 1.2)
    (tmp_path / name).unlink()
    assert_fails(run_post("vprog_first_post", tmp_path, 1.2), message, figures_allowed=name == "run.sp")


def test_vprog_first_prints_no_figure_without_run_sp(tmp_path):
    vprog_first_record(tmp_path, 1.2)
    (tmp_path / "run.sp").unlink()
    assert_fails(run_post("vprog_first_post", tmp_path, 1.2), "run.sp")


def test_vprog_first_needs_every_fuse_printed(tmp_path):
    vprog_first_record(tmp_path, 1.2)
    fuse_file(tmp_path / "vprog_first_fuses.txt", VPROG_FIRST_OHMS, rows=range(ROWS - 1))
    assert_fails(run_post("vprog_first_post", tmp_path, 1.2), "no resistance printed for rows [15]")


@pytest.mark.parametrize("vector", ["v(xip.bf)", "v(xip.xcolumn.f6)"])
def test_vprog_first_needs_every_column(tmp_path, vector):
    vprog_first_record(tmp_path, 1.2)
    drop_column(tmp_path / "vprog_first.txt", vector)
    assert_fails(run_post("vprog_first_post", tmp_path, 1.2), vector)


@pytest.mark.parametrize("how, message", GARBLES)
def test_vprog_first_rejects_garbled_record(tmp_path, how, message):
    vprog_first_record(tmp_path, 1.2)
    garble(tmp_path / "vprog_first.txt", how)
    assert_fails(run_post("vprog_first_post", tmp_path, 1.2), message)


def test_vprog_first_needs_the_instance_line(tmp_path):
    vprog_first_record(tmp_path, 1.2)
    path = tmp_path / "run.sp"
    path.write_text(path.read_text().replace("\nxip ", "\nxother "))
    assert_fails(run_post("vprog_first_post", tmp_path, 1.2), "0 lines for instance xip", figures_allowed=True)


# DECK RECORDS
# The program decks save and write every node of every device that can see vprog, and every
# column their post reads. A deck's bench includes are read in place; the cells are not.

PROGRAM_DECKS = ["program.sp", "program_full.sp"]
DECKS = PROGRAM_DECKS + ["vprog_first.sp"]
PROGRAM_COLUMNS = (["charge", "xip.pulse", "xip.bf", "xip.dout", "done", "xip.vsel"] + [f"xip.wl{row}" for row in range(3)]
                   + [f"xip.xcolumn.f{row}" for row in range(ROWS)] + [f"q{row}" for row in range(ROWS)])
VPROG_FIRST_COLUMNS = ["xip.bf"] + [f"xip.xcolumn.f{row}" for row in range(ROWS)]


def deck_text(path, root=ROOT):
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*\.include\s+(benches/\S+)\s*", line, re.IGNORECASE)
        lines += deck_text(root / match[1], root).splitlines() if match else [line]
    return "\n".join(lines) + "\n"


def uncovered(deck, root=ROOT):
    """Device nodes that the deck's save and wrdata lines leave out."""
    text = deck_text(deck, root)
    nodes, top = overstress.instance_nodes(text, "xip")
    assert top in ("otter_fuse", "otter_fuse_rows")
    devices = vprog_devices(nodes, top)
    return {command: overstress.missing_saves(text, devices, command) for command in ("save", "wrdata")}


def drop_node(text, command, node):
    """text without v(node) in its command lines, and how many it dropped."""
    kept, inside, dropped = [], False, 0
    for line in text.splitlines():
        if not line.lstrip().startswith("+"):
            inside = line.split()[:1] in ([command], [f".{command}"])
        if inside:
            line, count = re.subn(rf"\s*\bv\({re.escape(node)}\)", "", line)
            dropped += count
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


@pytest.mark.parametrize("deck", DECKS)
def test_deck_records_every_node_that_can_see_vprog(deck):
    assert uncovered(ROOT / "benches" / deck) == {"save": [], "wrdata": []}


@pytest.mark.parametrize("deck", PROGRAM_DECKS)
def test_program_deck_places_the_ip_as_the_post_does(deck):
    text = deck_text(ROOT / "benches" / deck)
    assert overstress.instance_nodes(text, "xip") == program_post.instance_nodes(deck)


@pytest.mark.parametrize("deck, columns", [(name, PROGRAM_COLUMNS) for name in PROGRAM_DECKS]
                         + [("vprog_first.sp", VPROG_FIRST_COLUMNS)])
def test_deck_writes_every_column_its_post_reads(deck, columns):
    text = deck_text(ROOT / "benches" / deck)
    for command in ("save", "wrdata"):
        assert sorted(set(columns) - overstress.saved_nodes(text, command)) == []


@pytest.mark.parametrize("deck", PROGRAM_DECKS + ["program_reset.sp"])
def test_program_deck_records_the_current_into_vdd(deck):
    # saved_nodes reads voltages only, so the branch current is looked for in the logical lines
    lines = [line.text.split() for line in overstress.logical_lines(deck_text(ROOT / "benches" / deck))]
    for command in ("save", "wrdata"):
        assert any(fields[:1] == [command] and "i(vdd)" in fields[1:] for fields in lines), command


@pytest.mark.parametrize("command", ["save", "wrdata"])
@pytest.mark.parametrize("pick", ["xip.g2", "vprog", "last"])
@pytest.mark.parametrize("deck", DECKS)
def test_deck_check_finds_a_dropped_node(tmp_path, deck, pick, command):
    place = overstress.instance_nodes(deck_text(ROOT / "benches" / deck), "xip")
    node = overstress.saves(vprog_devices(*place))[-1][2:-1] if pick == "last" else pick
    (tmp_path / "benches").mkdir()
    dropped = 0
    for path in [ROOT / "benches" / deck] + sorted((ROOT / "benches").glob("*.spice")):
        text, count = drop_node(path.read_text(), command, node)
        (tmp_path / "benches" / path.name).write_text(text)
        dropped += count
    assert dropped >= 1
    other = {"save": "wrdata", "wrdata": "save"}[command]
    assert uncovered(tmp_path / "benches" / deck, tmp_path) == {command: [node], other: []}


def test_deck_check_needs_a_save_line(tmp_path):
    (tmp_path / "benches").mkdir()
    for path in sorted((ROOT / "benches").glob("*.spice")):
        shutil.copy(path, tmp_path / "benches")
    text = (ROOT / "benches" / "vprog_first.sp").read_text()
    edited = re.sub(r"\nsave .*?(?=\ntran)", "", text, flags=re.DOTALL)
    assert edited != text
    (tmp_path / "benches" / "vprog_first.sp").write_text(edited)
    with pytest.raises(MeasureError, match="no save line"):
        uncovered(tmp_path / "benches" / "vprog_first.sp", tmp_path)


def test_deck_check_needs_every_include(tmp_path):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "program.sp", tmp_path / "benches")
    with pytest.raises(FileNotFoundError):
        uncovered(tmp_path / "benches" / "program.sp", tmp_path)


# MERGED ROWS
# The program benches' IP holds rows 3 to 15 in one driver of m = 13 on wl4; it is the IP's top
# cell line for line but for those drivers and the column's gates, and its posts refuse a run in
# which row 4 rises.

def subckt_lines(path, name):
    lines = [line.text for line in overstress.logical_lines(Path(path).read_text(), str(path))]
    start = lines.index(next(line for line in lines if line.split()[:2] == [".subckt", name]))
    return lines[start:lines.index(f".ends {name}", start) + 1]


def test_merged_rows_are_the_ip_but_for_rows_3_to_15():
    ip = subckt_lines(ROOT / "cells" / "otter_fuse.spice", "otter_fuse")
    rows = subckt_lines(ROOT / "benches" / "program_rows.spice", "otter_fuse_rows")
    assert rows[0].split()[2:] == ip[0].split()[2:]
    merged = {f"xdriver{row}" for row in range(3, ROWS)} | {"xcolumn"}
    assert list(program_post.MERGED_ROWS) == list(range(3, ROWS))
    assert [line for line in ip[1:-1] if line.split()[0] not in merged] == \
        [line for line in rows[1:-1] if line.split()[0] not in merged]
    driver = next(line for line in ip if line.startswith("xdriver4 "))
    assert [line for line in rows if line.split()[0] in merged] == [
        "xcolumn bf g0 g1 g2" + " g4" * 13 + " vss fuse_column", f"{driver} m=13"]


def raise_row_4(folder, start_ns=700.0):
    path = folder / "program.txt"
    names = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1)
    t = table[:, 0] / NS
    table[:, names.index("v(xip.wl4)")] = pulse(t, start_ns, start_ns + 20.0, 1.2)
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")


def test_program_refuses_a_run_in_which_row_4_rises(tmp_path):
    program_record(tmp_path, 1.2)
    raise_row_4(tmp_path, 300.0)
    assert_fails(run_post("program_post", tmp_path, 1.2), "row 4 rose at 300.00 ns, but otter_fuse_rows holds")


def test_full_program_lets_row_4_rise(tmp_path):
    program_record(tmp_path, 1.2, open_volts=36.0, deck="program_full.sp")
    raise_row_4(tmp_path, 300.0)
    assert dict(figure_values(run_post("program_full_post", tmp_path, 1.2)))["misreads"] == 0


def test_vprog_first_refuses_a_run_in_which_row_4_rises(tmp_path):
    vprog_first_record(tmp_path, 1.2)
    path = tmp_path / "vprog_first.txt"
    names = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1)
    table[:, names.index("v(xip.wl4)")] = pulse(table[:, 0] / NS, 100.0, 120.0, 1.2)
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")
    assert_fails(run_post("vprog_first_post", tmp_path, 1.2), "row 4 rose at 100.00 ns, but otter_fuse_rows holds")
