import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

import numpy

from otter_fuse import measure, records
from otter_fuse.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/otter_fuse.toml"
RUNS = Path("build") / "settling"     # under the project's root, where the commands run

# THE MC DECK'S TIMING
LEAD = 5e-9                         # ren rises
EDGE_300 = LEAD + 40e-9             # the 300 ohm read's row edge
STROBE_BEFORE = 0.1e-9              # a level 'just before' an edge is read this long before it
LIFT_WINDOW = 8e-9                  # X's peak and bf's bump are sought this long after the edge
HELD_LEVEL = 0.8                    # row 0 is held until row 1's gate passes this, V

# LIFT
LIFT_HIGH = "10n"                   # the diagnostic strobes at 50% duty, as CI's runs did before
LIFT_TIMES = (9e-9, 9.9e-9)         # VG - X this long after the row edge
LIFT_TEMPERATURES = (-40, 105)

# FLIP
FLIP_HIGH = "9n"                    # the mc deck's own 45% duty
FLIP_CONDITIONS = ((0.9, -40), (0.9, 105), (0.8, 105))
FLIP_FUSE_OHM = 300.0               # the deck's fuse, whose margin is the row's
FLIP_LOW_OHM = 100.0                # a fuse that reads 0 at every condition
FLIP_HIGH_OHM = 1000.0              # and one that reads 1
FLIP_TOLERANCE_OHM = 1.0


def columns(wave, names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise measure.MeasureError(f"the record has no {', '.join(missing)}")


def lift_figures(wave):
    """Figures of the 300 ohm read of one mc record.

    bf's bump is its rise over its level just before the edge, X's peak the largest X - VG after
    the edge, both within LIFT_WINDOW; the margins are VG - X at each of LIFT_TIMES after the
    edge.
    """
    columns(wave, ("time", "v(bf)", "v(xcore.x)", "v(vg)", "v(g1)"))
    time = wave["time"]
    end = EDGE_300 + LIFT_WINDOW
    difference = wave["v(xcore.x)"] - wave["v(vg)"]
    found = {
        "bf_bump_mv": 1e3 * (measure.peak(time, wave["v(bf)"], EDGE_300, end)
                             - float(numpy.interp(EDGE_300 - STROBE_BEFORE, time, wave["v(bf)"]))),
        "x_before_mv": 1e3 * float(numpy.interp(EDGE_300 - STROBE_BEFORE, time, difference)),
        "x_peak_mv": 1e3 * measure.peak(time, difference, EDGE_300, end),
        "g1_on_ns": 1e9 * (measure.crossing(time, wave["v(g1)"], HELD_LEVEL, "rise", after=EDGE_300) - EDGE_300),
    }
    for after in LIFT_TIMES:
        found[f"margin_{after * 1e9:g}ns_mv"] = -1e3 * float(numpy.interp(EDGE_300 + after, time, difference))
    return found


def held_time(wave):
    """How long past its edge row 0 is held: until row 1's gate passes HELD_LEVEL, s."""
    columns(wave, ("time", "v(g1)"))
    return measure.crossing(wave["time"], wave["v(g1)"], HELD_LEVEL, "rise", after=EDGE_300) - EDGE_300


# RUNS

def sim(out, at):
    """One nominal run of the mc bench at slow; the folder of its run, and the command."""
    command = ["signoff", "sim", CONFIG, "mc", "--corner", "slow", "--samples", "0", "-j", "1"]
    for key, value in at:
        command += ["--at", f"{key}={value}"]
    command += ["--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    try:
        runs = records.run_folders(ROOT / out, "mc", holding="mc_tran.txt")
    except RecordError:
        raise RecordError(f"{' '.join(command)}: no record; {result.stdout[-400:]}{result.stderr[-400:]}") from None
    if len(runs) != 1:
        raise RecordError(f"{out}: {len(runs)} runs of mc where one was made")
    return runs[0], " ".join(command)


def post_figures(run, needed):
    figures, reason = records.sample_figures(Path(run) / "post.log", needed)
    if figures is None:
        raise RecordError(f"{run}: {reason}")
    return figures


# LIFT RECORD

def lift(out=RUNS / "lift"):
    """(rows, commands): the plain and the held deck at each temperature."""
    rows, made = [], []
    for temp in LIFT_TEMPERATURES:
        plain, command = sim(out / f"plain_{temp}", [("temp", temp), ("high", LIFT_HIGH)])
        made.append(command)
        plain_wave = measure.read_wrdata(plain / "mc_tran.txt")
        hold = held_time(plain_wave)
        held, command = sim(out / f"held_{temp}", [("temp", temp), ("high", LIFT_HIGH), ("hold0", f"{hold * 1e9:.3f}n")])
        made.append(command)
        for name, run in (("plain", plain_wave), ("row 0 held", measure.read_wrdata(held / "mc_tran.txt"))):
            rows.append({"deck": name, "temp": temp, "hold_ns": hold * 1e9 if name != "plain" else None,
                         **lift_figures(run)})
    return rows, made


def lift_page(rows, made, date):
    lines = ["Row change in the 16-fuse read", "==============================", "", records.made_by("read-lift"), "",
             "The mc bench's deck runs on nominal devices at slow, 0.9 V, strobing at 50% duty, as the",
             "runs of CI did before the deck moved to 45%. Beside each plain run, a second run holds",
             "row 0 (1 kohm) until row 1's gate passes 0.8 V, which leaves the 300 ohm read of row 1",
             "no gap without a fuse and keeps only the charge that its rising gate pushes onto bf.",
             "bf's bump is its rise after row 1's edge over its level just before it, X's peak the",
             "largest X - VG after the edge, and the margins are VG - X after the edge, positive",
             "while the read is right. The strobe comes 10 ns after the edge.", ""]
    lines += records.commands(date, made)
    lines += records.table(["deck", "temperature", "row 0 held past its edge, ns", "row 1 at 0.8 V, ns",
                            "bf's bump, mV", "X - VG before the edge, mV", "X's peak, mV", "VG - X at 9 ns, mV",
                            "VG - X at 9.9 ns, mV"])
    for row in rows:
        lines += records.table_row([
            row["deck"], f"{row['temp']} C", "none" if row["hold_ns"] is None else f"{row['hold_ns']:.2f}",
            f"{row['g1_on_ns']:.2f}", f"{row['bf_bump_mv']:.1f}", f"{row['x_before_mv']:.1f}", f"{row['x_peak_mv']:.1f}",
            f"{row['margin_9ns_mv']:.1f}", f"{row['margin_9.9ns_mv']:.1f}"])
    lines.append("")
    return "\n".join(lines)


# FLIP RECORD

def bisect_flip(reads_one, low, high, tolerance):
    """The least fuse that reads 1, to within tolerance, between low (reads 0) and high (reads 1).

    reads_one(ohms) is True where the read flips. Both ends are tried first, and an end that
    reads the wrong way raises MeasureError.
    """
    if reads_one(low):
        raise measure.MeasureError(f"{low:g} ohm already reads 1")
    if not reads_one(high):
        raise measure.MeasureError(f"{high:g} ohm still reads 0")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if reads_one(middle):
            high = middle
        else:
            low = middle
    return low, high


def flip(vdd, temp, out=RUNS / "flip"):
    """The flip of the 300 ohm read at one condition: the fuses either side and their margins."""
    probes = {}

    def reads_one(ohms):
        folder = out / f"{vdd:g}V_{temp}C_{ohms:.3f}"
        run, command = sim(folder, [("vdd", vdd), ("temp", temp), ("high", FLIP_HIGH), ("rfuse1", f"{ohms:.3f}")])
        figures = post_figures(run, ("misreads", "margin_300_mv"))
        # row 0's 1 kohm read comes before row 1's and reads right at the bisection's low end, so a
        # misread is the 300 ohm row's
        probes[ohms] = (figures, command)
        return figures["misreads"] > 0

    reads_one(FLIP_FUSE_OHM)
    below, above = bisect_flip(reads_one, FLIP_LOW_OHM, FLIP_HIGH_OHM, FLIP_TOLERANCE_OHM)
    fuse = probes[FLIP_FUSE_OHM][0]
    return {"vdd": vdd, "temp": temp, "below_ohm": below, "above_ohm": above,
            "margin_below_mv": probes[below][0]["margin_300_mv"], "margin_above_mv": probes[above][0]["margin_300_mv"],
            "margin_300_mv": fuse["margin_300_mv"], "misreads_300": fuse["misreads"], "probes": len(probes),
            "command": probes[FLIP_FUSE_OHM][1]}


def flip_page(rows, date):
    lines = ["Where the 16-fuse read flips", "============================", "", records.made_by("read-flip"), "",
             "The mc bench's deck runs on nominal devices at slow with its own timing, the strobe 9 ns",
             "after each row edge (45% duty). Row 1's fuse, 300 ohm in the deck, is raised by",
             f"bisection between {FLIP_LOW_OHM:g} and {FLIP_HIGH_OHM:g} ohm, to {FLIP_TOLERANCE_OHM:g} ohm, until the read of row 1 gives 1. The margin",
             "is VG - X 0.1 ns before the strobe, as margin_300 reads it, positive while the read is",
             "right. Because the StrongARM goes on integrating X after the strobe, the read flips where",
             "the margin is already negative, and the margin at the flip says how far below zero it may",
             "go before a misread.", ""]
    lines += records.commands(date, [f"{row['command']} (and the same with rfuse1 at each probe)" for row in rows])
    lines += records.table(["VDD", "temperature", "margin at 300 ohm, mV", "300 ohm reads", "last fuse that reads 0, ohm",
                            "its margin, mV", "first fuse that reads 1, ohm", "its margin, mV", "runs"])
    for row in rows:
        lines += records.table_row([
            f"{row['vdd']:g} V", f"{row['temp']} C", f"{row['margin_300_mv']:.1f}",
            "1, a misread" if row["misreads_300"] else "0", f"{row['below_ohm']:.1f}",
            f"{row['margin_below_mv']:.1f}", f"{row['above_ohm']:.1f}", f"{row['margin_above_mv']:.1f}",
            row["probes"]])
    lines.append("")
    return "\n".join(lines)


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(description="The 16-fuse read's settling records.")
    parser.add_argument("record", choices=("lift", "flip"))
    parser.add_argument("--page", type=Path, required=True, help="the reStructuredText file to write")
    arguments = parser.parse_args(sys.argv[1:] if arguments is None else arguments)
    try:
        if arguments.record == "lift":
            rows, made = lift()
            text = lift_page(rows, made, records.today())
        else:
            with concurrent.futures.ThreadPoolExecutor(len(FLIP_CONDITIONS)) as pool:
                rows = list(pool.map(lambda condition: flip(*condition), FLIP_CONDITIONS))
            text = flip_page(rows, records.today())
    except (RecordError, measure.MeasureError) as error:
        return records.refuse(f"settling {arguments.record}", error)
    return records.write(f"settling {arguments.record}", arguments.page, text, False)


if __name__ == "__main__":
    sys.exit(main())
