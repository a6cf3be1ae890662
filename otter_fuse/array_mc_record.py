import re
import statistics
import sys

from otter_fuse import records
from otter_fuse.records import RecordError

READ_FIGURES = ("misreads", "signal_mv", "offset_pct", "trip_ohm")
FIGURES = READ_FIGURES + ("column_gap_ns",)
READ_LINE = re.compile(r"^row \d+ column \d+: ")


def sample_figures(post_log):
    """The figures of one sample's post log, or the reason it has none."""
    return records.sample_figures(post_log, FIGURES, skip=READ_LINE)


def samples(folder, bench="array_mc", needed=FIGURES):
    """(name, figures or None, reason) for every sample of a mismatch bench under a signoff sim output folder."""
    return records.samples(folder, bench, needed, skip=READ_LINE)


def summary(found, expected, stretch=False):
    """Figures over the samples of one run, and the failures written out.

    In a stretch run a misread is a miss of the stretch row, written down apart, and no failure.
    """
    good = [figures for _, figures, _ in found if figures is not None]
    failures = [f"{name}: {reason}" for name, figures, reason in found if figures is None]
    if len(found) != expected:
        failures.append(f"{len(found)} samples where {expected} were asked for")
    misread = [f"{name}: {figures['misreads']:g} misreads" for name, figures, _ in found
               if figures is not None and figures["misreads"] > 0]
    result = {"samples": len(good), "failures": failures, "misses": misread if stretch else []}
    if not stretch:
        failures += misread
    if good:
        offsets = [figures["offset_pct"] for figures in good]
        trips = [figures["trip_ohm"] for figures in good]
        result.update(misreads=sum(figures["misreads"] for figures in good),
                      offset_mean=statistics.mean(offsets),
                      offset_sigma=statistics.stdev(offsets) if len(offsets) > 1 else 0.0,
                      offset_worst=max(offsets, key=abs),
                      signal=min(figures["signal_mv"] for figures in good),
                      trip_low=min(trips), trip_high=max(trips))
        gaps = [figures["column_gap_ns"] for figures in good if "column_gap_ns" in figures]
        if gaps:
            result.update(gap_least=min(gaps), gap_mean=statistics.mean(gaps),
                          gap_sigma=statistics.stdev(gaps) if len(gaps) > 1 else 0.0)
            failures += [f"{name}: column gap {figures['column_gap_ns']:.4f} ns, two selects on at once"
                         for name, figures, _ in found if figures is not None and figures["column_gap_ns"] < 0]
    return result


def document(results, commands, date):
    lines = ["Array read over mismatch", "========================", "", records.made_by("array-mc"), "",
             "The array_mc bench makes the four reads of the access bench (an open fuse, 300 ohm after it,",
             "1 kohm after the row cycle and 300 ohm after it) on the drawn core's merged netlist, with",
             "the rows driven from sources through the row driver's output resistance. Each sample then",
             "sweeps fuse (0, 0) at DC through the trip. The offset is the trip current's distance from",
             "the 550 ohm reference current, as a share of it. The sense signal is the least magnitude of",
             "X - VG just before the four strobes.", "",
             "Every sample must read without a misread. The offset sigma is held to at most 6% by the",
             "specification and budgeted at 3% for the array. The column gap runs from one select's",
             "gate falling below 0.3 V to the next one's rising past it, over the selects of columns 0",
             "and 1 and park's, and must stay above 0 ns in every sample. It is least at fast, where",
             "the gap runs hold it.", ""]
    if any(result.get("stretch") for _, result in results):
        lines += ["The runs at 0.8 V, the specification's stretch supply, keep the bench's row sources,",
                  "whose edges are shaped on the array row driver at 0.9 V, so they read the core, the",
                  "selects and the column at 0.8 V but not that driver's slower rise there.", ""]
    lines += records.commands(date, commands)
    lines += records.table(["run", "samples", "misreads", "offset mean, %", "offset sigma, %",
                            "largest offset, %", "least sense signal, mV", "trip, ohm",
                            "column gap, least, mean and sigma, ns", "result"])
    failed = False
    for label, result in results:
        if result["failures"]:
            failed = True
        outcome = "pass" if not result["failures"] else f"failed ({len(result['failures'])})"
        if "offset_mean" not in result:
            lines += records.table_row([label, "0"] + ["none"] * 7 + [outcome])
            continue
        gap = (f"{result['gap_least']:.3f}, {result['gap_mean']:.3f}, {result['gap_sigma']:.4f}"
               if "gap_least" in result else "none")
        lines += records.table_row([label, result["samples"], f"{result['misreads']:g}", f"{result['offset_mean']:.3f}",
                                    f"{result['offset_sigma']:.3f}", f"{result['offset_worst']:.3f}",
                                    f"{result['signal']:.1f}", f"{result['trip_low']:.1f} to {result['trip_high']:.1f}",
                                    gap, outcome])
    lines += ["", "Failures", "--------", ""]
    written = [f"- {label}, {failure}" for label, result in results for failure in result["failures"]]
    lines += written or ["No sample failed and no sample misread."]
    if any(result.get("stretch") for _, result in results):
        lines += ["", "Stretch misses", "--------------", "",
                  "A run at the stretch supply counts its misreads against the stretch row, which gates",
                  "nothing, so they are written here and fail nothing.", ""]
        missed = [f"- {label}, {miss}" for label, result in results if result.get("stretch")
                  for miss in result["misses"]]
        lines += missed or ["No sample of a stretch run misread."]
    lines.append("")
    return "\n".join(lines), failed


def main(arguments=None):
    parser = records.parser("Write the record of the array's mismatch runs.")
    parser.add_argument("--run", nargs=3, action="append", required=True, metavar=("LABEL", "FOLDER", "SAMPLES"),
                        help="a run's label, the output folder of its signoff sim run and the samples asked of it")
    parser.add_argument("--stretch-run", nargs=3, action="append", default=[], metavar=("LABEL", "FOLDER", "SAMPLES"),
                        help="the same for a run at the stretch supply, whose misreads fail nothing")
    arguments = parser.parse_args(arguments)
    results = []
    runs = [(run, False) for run in arguments.run] + [(run, True) for run in arguments.stretch_run]
    for (label, folder, count), stretch in runs:
        try:
            result = summary(samples(folder), int(count), stretch=stretch)
        except RecordError as error:
            result = {"samples": 0, "failures": [str(error)], "misses": []}
        result["stretch"] = stretch
        results.append((label, result))
    text, failed = document(results, arguments.command, records.today())
    return records.write("array_mc_record", arguments.record, text, failed, passed="every sample passed")


if __name__ == "__main__":
    sys.exit(main())
