import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from otter_fuse import clock as bench_clock
from otter_fuse import measure

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
ROWS = 16
ACCESS_ROWS = 10                   # rows that the access bench reads
ACCESS_EXPECTED = (1, 0, 1, 1, 1, 1, 1, 0, 1, 0)
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Fuses of the strobe run, as shares of the trip resistance (the seventh is open). The bit
# changes on every read, so each strobe moves dout.
STROBE_FUSES = (1.8, 0.4, 1.3, 0.7, 1.15, 0.85, 1.0e6, 0.55)
STROBE_ROWS = len(STROBE_FUSES)
TRIP_ROW = 8                       # the fuse at the trip, for the small-signal run
SHARP = 0.05                       # |dV| above which the StrongARM's output edge is sharp, V
SEQUENCER_MODULES = ("otter_fuse_strobe", "otter_fuse_program", "otter_fuse_seq")


class ModelError(RuntimeError):
    """A block run that gives no parameter, or a model run that fails."""


# DC SWEEP
# The trip is where X equals VG. The supply is not read here: with ren high and no strobe the SR
# latch holds either state, and a DC solution can leave it undecided, drawing crowbar current.

TRIP_ROW_TIME = (230e-9, 240e-9)   # end of the strobe run, on the trip fuse with no strobe
FIT_WINDOW = (0.55, 1.8)           # shares of the trip over which the clamp and X are fitted


def dc_trip(sweep):
    """Trip resistance and the bitline, mirror gate, select and well current there."""
    needed = ["res-sweep", "v(xcore.x)", "v(vg)", "v(bl)", "v(xcolumn.f0)", "i(vcol)", "i(vj)"]
    missing = [name for name in needed if name not in sweep]
    if missing:
        raise ModelError(f"DC sweep lacks {missing}")
    ohms = sweep["res-sweep"]
    difference = sweep["v(xcore.x)"] - sweep["v(vg)"]
    if np.any(np.diff(ohms) <= 0):
        raise ModelError("DC sweep's fuse resistance does not rise")
    rises = np.nonzero((difference[:-1] <= 0) & (difference[1:] > 0))[0]
    if rises.size != 1:
        raise ModelError(f"X - VG crosses zero {rises.size} times between {ohms[0]:g} and {ohms[-1]:g} ohm, not once")
    k = rises[0]
    share = -difference[k] / (difference[k + 1] - difference[k])

    def at_trip(values):
        return float(values[k] + share * (values[k + 1] - values[k]))

    # The select is everything in series with the fuse below the clamp: the column isolation,
    # the bit device and their wiring.
    fuse = at_trip(sweep["i(vcol)"])
    bitline = at_trip(sweep["v(bl)"])
    select = bitline / fuse - at_trip(ohms)
    if not 0 < select < 1e4:
        raise ModelError(f"select {select:g} ohm out of range")
    return {"RTRIP": at_trip(ohms), "VG": at_trip(sweep["v(vg)"]), "VBL": bitline,
            "RSEL": select, "IJ": at_trip(sweep["i(vj)"]), "FUSE": fuse}


def settled_supply(wave, window=TRIP_ROW_TIME, tolerance=0.03):
    """Supply and well current averaged over the window, where X must sit at VG."""
    time = wave["time"]
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 3:
        raise ModelError("the strobe run does not reach the window on the trip fuse")
    difference = float(np.mean(wave["v(xcore.x)"][inside] - wave["v(vg)"][inside]))
    if abs(difference) > tolerance:
        raise ModelError(f"X - VG is {difference * 1e3:.1f} mV on the trip fuse, so the supply is not read at the trip")
    span = time[inside][-1] - time[inside][0]
    supply = -np.trapezoid(wave["i(vdd)"][inside], time[inside]) / span
    well = np.trapezoid(wave["i(vj)"][inside], time[inside]) / span
    return float(supply), float(well)


def column_parameters(sweep, trip, supply, well):
    """Bleed, reference current, clamp resistance and resistance at X.

    At the trip M1 and M2 carry the same current, so the supply gives twice the column's
    current plus the well current, and the bleed is what the column draws beyond the fuse."""
    column_at_trip = (supply - well) / 2
    bleed = trip["VBL"] / (column_at_trip - trip["FUSE"])
    if not 0 < bleed < 1e5:
        raise ModelError(f"bleed {bleed:g} ohm out of range")
    ohms = sweep["res-sweep"]
    window = (ohms >= FIT_WINDOW[0] * trip["RTRIP"]) & (ohms <= FIT_WINDOW[1] * trip["RTRIP"])
    if window.sum() < 10:
        raise ModelError("too few sweep points around the trip to fit the clamp")
    bitline = sweep["v(bl)"][window]
    column = sweep["i(vcol)"][window] + bitline / bleed
    difference = (sweep["v(xcore.x)"] - sweep["v(vg)"])[window]
    clamp_slope, _ = np.polyfit(column, bitline, 1)
    x_slope, _ = np.polyfit(column, difference, 1)
    if clamp_slope >= 0 or x_slope >= 0:
        raise ModelError(f"bitline or X rises with the column current ({clamp_slope:g}, {x_slope:g} ohm)")
    return {"RB": bleed, "IREF": column_at_trip + well, "RCL": float(-clamp_slope), "RX": float(-x_slope)}


# SMALL SIGNAL
# A current drawn from the bitline reaches X through the clamp, so the pole of X is the first
# one of the transfer; its -3 dB point gives RX CX.

def pole_time_constant(frequency, gain):
    """1 / (2 pi f) at the first -3 dB point of gain."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.size < 3 or gain.shape != frequency.shape:
        raise ModelError("AC record too short or of unequal columns")
    if not (np.all(np.isfinite(gain)) and gain[0] > 0):
        raise ModelError("AC gain is not a positive finite number")
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if below.size == 0:
        raise ModelError("AC gain never falls 3 dB in the record")
    k = below[0]
    if k == 0:
        raise ModelError("AC record starts above the pole")
    level = math.log(gain[0] / math.sqrt(2))
    share = (math.log(gain[k - 1]) - level) / (math.log(gain[k - 1]) - math.log(gain[k]))
    corner = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    return 1.0 / (2 * math.pi * corner)


# STROBES

def strobe_delays(wave, vdd):
    """(dV at the strobe, StrongARM delay, latch delay, bit) of each read whose strobe moves dout."""
    time = wave["time"]
    difference = wave["v(xcore.x)"] - wave["v(vg)"]
    output = np.maximum(wave["v(xcore.outp)"], wave["v(xcore.outn)"])
    reads = []
    for row in range(STROBE_ROWS):
        start = measure.crossing(time, wave[f"v(wl{row})"], vdd / 2, "rise")
        end = measure.crossing(time, wave[f"v(wl{row})"], vdd / 2, "fall", after=start)
        strobe = measure.crossing(time, wave["v(sae)"], vdd / 2, "rise", after=start)
        decided = measure.crossing(time, output, vdd / 2, "rise", after=strobe)
        try:
            edge = measure.crossing(time, wave["v(dout)"], vdd / 2, "either", after=strobe)
        except measure.MeasureError:
            continue
        if edge > end:
            continue
        bit = int(np.interp(edge + 0.2e-9, time, wave["v(dout)"]) > vdd / 2)
        reads.append((float(np.interp(strobe, time, difference)), decided - strobe, edge - decided, bit))
    return reads


def decision_law(reads, bit, vdd):
    """T0, TAU and the latch delay for the reads that give this bit."""
    chosen = [read for read in reads if read[3] == bit]
    if len(chosen) < 2:
        raise ModelError(f"only {len(chosen)} strobe(s) moved dout to {bit}, so no decision law")
    logs = np.array([math.log(vdd / abs(dv)) for dv, *_ in chosen])
    delays = np.array([delay for _, delay, _, _ in chosen])
    if np.ptp(logs) < 0.5:
        raise ModelError(f"the strobes that gave {bit} span too little of dV to fit a decision law")
    t0, tau = fit_law(logs, delays)
    sharp = [latch for dv, _, latch, _ in chosen if abs(dv) >= SHARP]
    if not sharp:
        raise ModelError(f"no strobe that gave {bit} had |dV| of {SHARP} V or more")
    return t0, tau, float(np.median(sharp))


def fit_law(logs, delays):
    """Least-squares T0 and TAU of delay = T0 + TAU ln(VDD/|dV|), neither below zero.

    A delay cannot fall as dV shrinks, nor be negative where dV reaches VDD, so where the free
    line breaks either bound the best fit on that bound is taken: T0 alone (the mean delay,
    a flat law) or TAU alone (a line through the origin), whichever leaves less error.
    """
    tau, t0 = np.polyfit(logs, delays, 1)
    if tau >= 0 and t0 >= 0:
        return float(t0), float(tau)
    candidates = [(float(np.mean(delays)), 0.0), (0.0, float(np.dot(logs, delays) / np.dot(logs, logs)))]
    feasible = [(t0, tau) for t0, tau in candidates if t0 >= 0 and tau >= 0]
    if not feasible:
        raise ModelError("the strobe delays are negative, so no decision law fits them")
    return min(feasible, key=lambda law: float(np.sum((law[0] + law[1] * logs - delays) ** 2)))


# RUNS

def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    # the project's root on the source path, as signoff's own start-up file has it, for the
    # benches' includes of benches/decision_step.spice
    lines = ["set num_threads=1", "set xtrtol=7"] + [f"osdi {osdi / name}" for name in KIT_OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, deck, log):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Simulation interrupted", text, re.MULTILINE):
        raise ModelError(f"ngspice failed on {deck}; see {folder / log}")


def link(folder, name, target):
    path = folder / name
    if path.resolve() != Path(target).resolve():
        if path.exists() or path.is_symlink():
            path.unlink()
        path.symlink_to(Path(target).resolve())


def access_fuses():
    """The fuse values of the access bench, by row."""
    text = (ROOT / "benches" / "access_reads.spice").read_text()
    values = dict(re.findall(r"\brfuse(\d+)=(\S+)", text))
    if sorted(int(row) for row in values) != list(range(ROWS)):
        raise ModelError("benches/access_reads.spice does not set rfuse0 to rfuse15")
    return [spice_number(values[str(row)]) for row in range(ROWS)]


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def model_edges(text):
    """Wordline, sae and dout edges printed by the model bench, in seconds."""
    wordlines, strobes, dout, end = [], [], [], None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("wl", "sae", "dout", "end"):
            continue
        try:
            if fields[0] == "end":
                end = float(fields[1]) * 1e-9
            elif fields[0] == "wl":
                if len(fields[1]) != ROWS or set(fields[1]) - {"0", "1"}:
                    raise ModelError(f"wordlines not 16 known bits: {line!r}")
                wordlines.append((float(fields[2]) * 1e-9, fields[1][::-1]))
            else:
                if fields[1] not in ("0", "1"):
                    raise ModelError(f"{fields[0]} unknown: {line!r}")
                (dout if fields[0] == "dout" else strobes).append((float(fields[2]) * 1e-9, int(fields[1])))
        except (IndexError, ValueError):
            raise ModelError(f"unreadable model line {line!r}") from None
    if end is None or not wordlines or not strobes or not dout:
        raise ModelError("model bench printed no end, wordline, sae or dout line")
    return wordlines, strobes, dout, end


def model_waves(wordlines, strobes, dout, end, vdd, edge=1e-12):
    """Piecewise-linear waves of the wordlines, sae and dout, with edges of one picosecond."""
    events = [t for t, _ in wordlines] + [t for t, _ in strobes] + [t for t, _ in dout]
    time = np.array(sorted({0.0, end} | set(events) | {t + edge for t in events}))

    def wave(events):
        levels = np.zeros_like(time)
        for t, value in events:
            levels[time >= t + edge] = value * vdd
        return levels

    lines = [wave([(t, int(bits[row])) for t, bits in wordlines]) for row in range(ROWS)]
    return time, lines, wave(strobes), wave(dout)


def access_and_misreads(time, wordlines, sae, dout, vdd, clock=None):
    """Worst access time, worst decision time and misreads of the access bench's reads.

    With clock, the clock's rising edges in seconds, the access time runs from the edge that
    launches each wordline, as access_post measures it; the model's wordlines move on that edge,
    so it runs from them there. The decision time runs from the strobe to the dout edge, on the
    reads where dout moves."""
    lines = wordlines[:ACCESS_ROWS]
    if clock is None:
        access = measure.worst_access(time, lines, dout, vdd)
    else:
        access = measure.launch_access(time, clock, lines, dout, vdd)
    starts = [measure.crossing(time, line, vdd / 2, "rise") for line in lines]
    ends = [measure.crossing(time, line, vdd / 2, "fall", after=start) for line, start in zip(lines, starts)]
    bits = measure.sample_bits(time, dout, [end - 0.5e-9 for end in ends], vdd)
    decisions = []
    for start, end in zip(starts, ends):
        strobe = measure.crossing(time, sae, vdd / 2, "rise", after=start, before=end)
        try:
            edge = measure.crossing(time, dout, vdd / 2, "either", after=strobe, before=end)
        except measure.MeasureError:
            continue
        decisions.append(edge - strobe)
    if not decisions:
        raise measure.MeasureError("dout moves on no read, so no decision time")
    return access, max(decisions), measure.count_misreads(bits, ACCESS_EXPECTED)


def core_parameters(sweep, found, strobes, ac, vdd):
    """The sense core's parameters from its DC sweep, strobe run and small-signal run."""
    parameters = {name: found[name] for name in ("VG", "VBL", "IJ")}
    parameters.update(column_parameters(sweep, found, *settled_supply(strobes)))
    parameters["CX"] = pole_time_constant(ac["frequency"], ac["gain"]) / parameters["RX"]
    reads = strobe_delays(strobes, vdd)
    parameters["T0_HIGH"], parameters["TAU_HIGH"], parameters["TSR_SET"] = decision_law(reads, 1, vdd)
    parameters["T0_LOW"], parameters["TAU_LOW"], parameters["TSR_RESET"] = decision_law(reads, 0, vdd)
    return parameters


def compile_bench(vvp, bench, parameters, sources):
    """Compile a model bench with every parameter set on its top, and print the parameters."""
    for name, value in sorted(parameters.items()):
        print(f"parameter {name} = {value:.6g}")
    command = ["iverilog", "-g2012", "-I", str(ROOT), "-o", str(vvp)]
    command += [f"-P{bench}.{name}={value:.9g}" for name, value in sorted(parameters.items())]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stderr}")


def block_folder(bench):
    """The run folder that signoff gives the command, with the kit's start-up file and the decks' includes."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set: run `signoff sim signoff/otter_fuse.toml {bench} --corner NAME`")
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    link(folder, "header.spice", os.environ["SIGNOFF_HEADER"])
    link(folder, "cells.spice", os.environ["SIGNOFF_NETLIST"])
    link(folder, "header_read.spice", ROOT / "benches" / "header_read.spice")
    link(folder, "column_read.spice", ROOT / "benches" / "column_read.spice")
    return folder


def dc_block_run(folder):
    """The DC block run: its sweep and what dc_trip finds in it."""
    (folder / "blocks_dc.sp").write_text((MODEL / "blocks_dc.sp").read_text())
    ngspice(folder, "blocks_dc.sp", "blocks_dc.log")
    sweep = measure.read_wrdata(folder / "blocks_dc.txt")
    return sweep, dc_trip(sweep)


def trip_main():
    """The DC block run alone, for the model's trip row, which the reference fault reruns at every corner."""
    _, found = dc_block_run(block_folder("model_dc"))
    for name in ("VG", "VBL"):
        print(f"parameter {name} = {found[name]:.6g}")
    measure.print_figure("trip_ohm", found["RTRIP"])


def main():
    folder = block_folder("model")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # DC SWEEP
    sweep, found = dc_block_run(folder)
    trip = found["RTRIP"]

    # POLE AND STROBES
    fuses = [trip * share for share in STROBE_FUSES]
    fuses += [trip] + [300.0] * (ROWS - STROBE_ROWS - 1)
    (folder / "fuses.spice").write_text(".param " + " ".join(f"rfuse{row}={value:.6g}" for row, value in enumerate(fuses)) + "\n")
    (folder / "blocks_tran.sp").write_text((MODEL / "blocks_tran.sp").read_text())
    ngspice(folder, "blocks_tran.sp", "blocks_tran.log")
    strobes = measure.read_wrdata(folder / "blocks_tran.txt")
    parameters = core_parameters(sweep, found, strobes, measure.read_wrdata(folder / "blocks_ac.txt"), vdd)
    parameters["RSEL"] = found["RSEL"]
    parameters["VDD"] = vdd

    # MODEL
    vvp = folder / "tb_access.vvp"
    sources = [ROOT / "rtl" / f"{name}.sv" for name in SEQUENCER_MODULES]
    compile_bench(vvp, "tb_access", parameters, sources + [MODEL / "otter_fuse_model.sv", MODEL / "tb_access.sv"])
    plusargs = [f"+rfuse{row}={value:g}" for row, value in enumerate(access_fuses())]
    result = subprocess.run(["vvp", "-n", str(vvp)] + plusargs, capture_output=True, text=True)
    (folder / "tb_access.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp failed:\n{result.stdout[-2000:]}{result.stderr}")
    time, lines, sae, dout = model_waves(*model_edges(result.stdout), vdd)
    model_access, model_decision, model_misreads = access_and_misreads(time, lines, sae, dout, vdd)

    # TRANSISTORS
    # the access bench's own reads, from its shared stimulus and control lines
    title = (ROOT / "benches" / "access.sp").read_text().split("\n", 1)[0]
    includes = [ROOT / "benches" / name for name in ("sequencer_cosim.spice", "header_read.spice", "access_reads.spice")]
    deck = [title, ".include header.spice", ".include cells.spice"] + [f".include {path}" for path in includes]
    deck += [".control", f".include {ROOT / 'benches' / 'access_control.spice'}", ".endc", ".end"]
    (folder / "access.sp").write_text("\n".join(deck) + "\n")
    ngspice(folder, "access.sp", "access.log")
    wave = measure.read_wrdata(folder / "access.txt")
    rises, _ = bench_clock.read(folder / "clock.txt")
    transistor_access, transistor_decision, _ = access_and_misreads(
        wave["time"], [wave[f"v(wl{row})"] for row in range(ACCESS_ROWS)], wave["v(sae)"], wave["v(dout)"], vdd,
        clock=rises)

    measure.print_figure("access_error_pct", 100 * abs(model_access - transistor_access) / transistor_access)
    measure.print_figure("t_access_model_ns", model_access, unit="ns")
    measure.print_figure("t_access_transistor_ns", transistor_access, unit="ns")
    measure.print_figure("decision_error_pct", 100 * abs(model_decision - transistor_decision) / transistor_decision)
    measure.print_figure("t_decision_model_ns", model_decision, unit="ns")
    measure.print_figure("t_decision_transistor_ns", transistor_decision, unit="ns")
    measure.print_figure("misreads", model_misreads)
    measure.print_figure("trip_ohm", trip)


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["--trip"]):
            raise ModelError(f"usage: python3 -m otter_fuse.model [--trip], not {' '.join(sys.argv[1:])}")
        trip_main() if sys.argv[1:] == ["--trip"] else main()
    except (ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
