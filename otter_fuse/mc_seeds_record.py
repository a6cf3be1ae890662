import json
import re
import resource
import statistics
import subprocess
import sys
import time
from pathlib import Path

from otter_fuse import records
from otter_fuse.records import RecordError

LOW_SUPPLY = 0.85             # under it the mc bench reads rows 0 and 1 only and sweeps no fuse
READ_LINE = re.compile(r"^row \d+ column \d+: ")
STOP = re.compile(r"(Timestep too small.*|doAnalyses: .*|.*simulation\(s\) aborted.*)", re.IGNORECASE)
TIMES = "cpu_time.json"
NEEDED = {
    "mc": ("misreads", "margin_300_mv"),
    "mc_full": ("misreads", "misreads_800", "offset_pct", "trip_ohm", "margin_300_mv", "margin_800_mv"),
    "array_mc": ("misreads", "signal_mv", "margin_300_mv", "margin_1k_mv", "offset_pct", "trip_ohm", "column_gap_ns"),
}
# the programmed read's margin: the 16-fuse bench's 800 ohm read, the least of the array's 1 kohm and open reads
PROGRAMMED = {"mc": "margin_800_mv", "array_mc": "margin_1k_mv"}
SUPPLY = re.compile(r"_vdd_([0-9.]+)_sample_")


# TIMED RUN

def timed(folder, command):
    """Run command, then write its wall and CPU time (its children's user and system) into folder."""
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = subprocess.call(command)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = {"wall_s": time.monotonic() - start,
            "cpu_s": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
            "status": status, "command": " ".join(command)}
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / TIMES).write_text(json.dumps(used, indent=1) + "\n")
    return status


def cpu_time(folder):
    path = Path(folder) / TIMES
    if not path.is_file():
        raise RecordError(f"{folder}: no {TIMES}, so the run was not timed")
    return json.loads(path.read_text())


# SAMPLES

def stop_reason(run):
    """The simulator's own words for a sample that wrote no figures."""
    log = Path(run) / "run.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = STOP.search(line)
            if match:
                return match.group(1).strip()
    return "the sample wrote no post log"


def supply(run_name, corner_vdd):
    match = SUPPLY.search(run_name)
    return float(match.group(1)) if match else corner_vdd


def sample_sets(folder, bench, corner_vdd=0.9):
    """The samples of one signoff sim output folder, split by supply: {vdd: [(name, figures, reason)]}."""
    found = {}
    for run in records.run_folders(folder, bench):
        vdd = supply(run.name, corner_vdd)
        kind = bench if bench == "array_mc" else ("mc" if vdd < LOW_SUPPLY else "mc_full")
        figures, reason = records.sample_figures(run / "post.log", NEEDED[kind], skip=READ_LINE)
        if figures is None and not (run / "post.log").is_file():
            reason = stop_reason(run)
        found.setdefault(vdd, []).append((run.name, figures, reason))
    return found


def summary(bench, vdd, found, expected):
    """Figures over the samples of one supply of one run, and its failures written out.

    A stopped sample fails the record, and so does a misread at 0.9 V; the misreads at 0.8 V are
    the stretch row's and are counted, not failed.
    """
    good = [figures for _, figures, _ in found if figures is not None]
    stopped = [f"{name}: {reason}" for name, figures, reason in found if figures is None]
    failures = list(stopped)
    if len(found) != expected:
        failures.append(f"{len(found)} samples where {expected} were asked for")
    misread = [name for name, figures, _ in found if figures is not None and figures["misreads"] > 0]
    stretch = vdd < LOW_SUPPLY
    if not stretch:
        failures += [f"{name}: misread" for name in misread]
    result = {"samples": len(good), "stopped": len(stopped), "failures": failures,
              "misread_samples": len(misread)}
    if good:
        for key, name in (("margin_300", "margin_300_mv"), ("margin_programmed", PROGRAMMED[bench])):
            margins = [figures[name] for figures in good if name in figures]
            if margins:
                sigma = statistics.stdev(margins) if len(margins) > 1 else None
                result[key] = (statistics.mean(margins), sigma, min(margins))
        offsets = [figures["offset_pct"] for figures in good if "offset_pct" in figures]
        if len(offsets) > 1:
            result["offset_sigma"] = statistics.stdev(offsets)
            result["offset_worst"] = max(offsets, key=abs)
    return result


# PAGE

def margin_cell(margin):
    if margin is None:
        return "none"
    mean, sigma, least = margin
    return f"{mean:.1f}, {'none' if sigma is None else f'{sigma:.1f}'}, {least:.1f}"


def document(results, commands, date):
    lines = ["Mismatch on unused seeds", "========================", "", records.made_by("mc-seeds"), "",
             "The 16-fuse mc bench and the array's array_mc bench run at slow, -40 C and 105 C, on three",
             "seeds that no configuration uses, 200 samples each, every sample on the drawn core's merged",
             "netlist. mc runs each sample at 0.9 V and again at 0.8 V, where the stretch row reads the",
             "1 kohm and 300 ohm rows only. A sample that stops before its figures fails the record, as",
             "does a misread at 0.9 V. The misreads at 0.8 V are counted as samples with a misread.", "",
             "A margin is X - VG just before a strobe, signed to be positive while the read is right,",
             "given as its mean, sigma and least over the samples. The 300 ohm margin is that of mc's",
             "300 ohm read, or the least of array_mc's two 300 ohm reads; the programmed margin is that",
             "of mc's 800 ohm read after the 300 ohm read, or the least of array_mc's 1 kohm and open",
             "reads. mc strobes 9 ns after each row edge and array_mc 9 ns after each select edge (45%",
             "duty), and mc's runs at 0.8 V read no 800 ohm row. The offset is the trip current's",
             "distance from the 550 ohm reference current, as a share of it, from the DC sweep at 0.9 V.",
             "CPU time is user and system time of the signoff sim run, every ngspice run and post",
             "included. An exit status beside it is signoff sim's, which is not 0 when a row that the",
             "run reads is missed; those rows and their figures are in signoff/pending, and the record",
             "judges only stopped samples and misreads at 0.9 V.", ""]
    lines += records.commands(date, commands)
    lines += records.table(["bench", "seed", "temperature", "VDD", "samples run through", "stopped",
                            "samples with a misread", "offset sigma, %", "largest offset, %",
                            "300 ohm margin: mean, sigma, least, mV", "programmed margin: mean, sigma, least, mV",
                            "CPU time of the run, s", "result"])
    failed = False
    for row in results:
        result = row["result"]
        failed = failed or bool(result["failures"])
        outcome = "pass" if not result["failures"] else f"failed ({len(result['failures'])})"
        lines += records.table_row([
            row["bench"], row["seed"], f"{row['temp']} C", f"{row['vdd']:g} V", result["samples"],
            result.get("stopped", "none"), result.get("misread_samples", "none"),
            f"{result['offset_sigma']:.3f}" if "offset_sigma" in result else "none",
            f"{result['offset_worst']:.3f}" if "offset_worst" in result else "none",
            margin_cell(result.get("margin_300")), margin_cell(result.get("margin_programmed")),
            row["cpu"], outcome])
    lines += ["", "Failures", "--------", ""]
    written = [f"- {row['bench']}, seed {row['seed']}, {row['temp']} C, {row['vdd']:g} V, {failure}"
               for row in results for failure in row["result"]["failures"]]
    lines += written or ["No sample stopped and no sample misread at 0.9 V."]
    lines.append("")
    return "\n".join(lines), failed


def run_rows(bench, seed, temp, folder, expected):
    """The record's rows of one signoff sim output folder, one a supply."""
    try:
        used = cpu_time(folder)
        cpu = f"{used['cpu_s']:.0f}" + ("" if used["status"] == 0 else f" (exit {used['status']})")
        found = sample_sets(folder, bench)
    except RecordError as error:
        return [{"bench": bench, "seed": seed, "temp": temp, "vdd": 0.9, "cpu": "none",
                 "result": {"samples": 0, "failures": [str(error)]}}]
    rows = []
    for vdd in sorted(found, reverse=True):
        rows.append({"bench": bench, "seed": seed, "temp": temp, "vdd": vdd, "cpu": cpu,
                     "result": summary(bench, vdd, found[vdd], expected)})
        cpu = "same run"
    supplies = (0.9, 0.8) if bench == "mc" else (0.9,)
    for vdd in supplies:
        if vdd not in found:
            rows.append({"bench": bench, "seed": seed, "temp": temp, "vdd": vdd, "cpu": "none",
                         "result": {"samples": 0, "failures": [f"{folder}: no sample at {vdd:g} V"]}})
    return rows


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments[:1] == ["time"]:
        if len(arguments) < 4 or arguments[2] != "--":
            return records.refuse("mc_seeds_record", "usage: time FOLDER -- COMMAND ...")
        return timed(arguments[1], arguments[3:])
    parser = records.parser("Write the record of the mismatch runs on unused seeds.")
    parser.add_argument("--run", nargs=5, action="append", required=True,
                        metavar=("BENCH", "SEED", "TEMPERATURE", "FOLDER", "SAMPLES"),
                        help="a run's bench (mc or array_mc), seed, temperature, output folder and samples asked")
    arguments = parser.parse_args(arguments)
    rows = []
    for bench, seed, temp, folder, count in arguments.run:
        if bench not in ("mc", "array_mc"):
            return records.refuse("mc_seeds_record", f"unknown bench {bench}")
        rows += run_rows(bench, seed, temp, folder, int(count))
    text, failed = document(rows, arguments.command, records.today())
    # the stopped and misread samples on the terminal as well, not only in the page
    for row in rows:
        for failure in row["result"]["failures"]:
            print(f"{row['bench']}, seed {row['seed']}, {row['temp']} C, {row['vdd']:g} V: {failure}", file=sys.stderr)
    return records.write("mc_seeds_record", arguments.record, text, failed, passed="every sample ran through")


if __name__ == "__main__":
    sys.exit(main())
