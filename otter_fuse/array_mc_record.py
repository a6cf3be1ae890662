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


def summary(found, expected):
    """Figures over the samples of one run, and the failures written out."""
    good = [figures for _, figures, _ in found if figures is not None]
    failures = [f"{name}: {reason}" for name, figures, reason in found if figures is None]
    if len(found) != expected:
        failures.append(f"{len(found)} samples where {expected} were asked for")
    failures += [f"{name}: {figures['misreads']:g} misreads" for name, figures, _ in found
                 if figures is not None and figures["misreads"] > 0]
    result = {"samples": len(good), "failures": failures}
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
    lines.append("")
    return "\n".join(lines), failed


def main(arguments=None):
    parser = records.parser("Write the record of the array's mismatch runs.")
    parser.add_argument("--run", nargs=3, action="append", required=True, metavar=("LABEL", "FOLDER", "SAMPLES"),
                        help="a run's label, the output folder of its signoff sim run and the samples asked of it")
    arguments = parser.parse_args(arguments)
    results = []
    for label, folder, count in arguments.run:
        try:
            results.append((label, summary(samples(folder), int(count))))
        except RecordError as error:
            results.append((label, {"samples": 0, "failures": [str(error)]}))
    text, failed = document(results, arguments.command, records.today())
    return records.write("array_mc_record", arguments.record, text, failed, passed="every sample passed")


if __name__ == "__main__":
    sys.exit(main())
