import math
import statistics
import sys
from pathlib import Path

from otter_fuse import records
from otter_fuse.array_mc_record import RecordError, samples

NETLISTS = {
    "merged": "the merged netlist, Magic's with parallel fingers merged (build/layout/sense_core_merged.spice)",
    "magic": "Magic's own netlist, every finger its own MOSFET (build/layout/magic/sense_core.spice)",
}


MC_FIGURES = ("misreads", "offset_pct", "trip_ohm")


def offsets(folder, expected):
    """Offsets of every sample of mc, and the failures written out."""
    # the bench's 0.8 V stretch row runs under the same command, in folders named with its vdd
    found = [sample for sample in samples(folder, bench="mc", needed=MC_FIGURES) if "_vdd_" not in sample[0]]
    failures = [f"{name}: {reason}" for name, figures, reason in found if figures is None]
    if len(found) != expected:
        failures.append(f"{len(found)} samples where {expected} were asked for")
    good = {name: figures for name, figures, _ in found if figures is not None}
    failures += [f"{name}: {figures['misreads']:g} misreads" for name, figures in good.items() if figures["misreads"] > 0]
    return good, failures


def document(runs, commands, date):
    lines = ["Offset on the merged and on Magic's core netlist", "================================================", "",
             records.made_by("offset-netlists"), "",
             "The benches simulate the drawn sense core from Magic's extraction with its parallel fingers",
             "merged into one device each. The kit's lv models scale a fringe capacitance by the finger",
             "count, so the merged netlist is checked here against Magic's own on the offset: the mc bench",
             "at slow, 0.9 V, -40 C, the same 200 samples of seed 777 on each netlist. The offset is the",
             "trip current's distance from the reference current, as a share of it. The command runs the",
             "bench's 0.8 V stretch row as well, whose samples this record leaves out.", ""]
    lines += records.commands(date, commands)
    lines += records.table(["netlist", "samples", "misreads", "offset mean, %", "offset sigma, %", "trip, ohm"])
    summaries = {}
    for label, (good, _) in runs.items():
        values = [figures["offset_pct"] for figures in good.values()]
        trips = [figures["trip_ohm"] for figures in good.values()]
        if len(values) < 2:
            lines += [f"   * - {label}", f"     - {len(values)}", "     - none", "     - none", "     - none", "     - none"]
            continue
        summaries[label] = (statistics.mean(values), statistics.stdev(values))
        lines += [f"   * - {label}", f"     - {len(values)}",
                  f"     - {sum(figures['misreads'] for figures in good.values()):g}",
                  f"     - {summaries[label][0]:.3f}", f"     - {summaries[label][1]:.3f}",
                  f"     - {min(trips):.1f} to {max(trips):.1f}"]
    lines.append("")
    lines += [f"- {label}: {NETLISTS[label]}" for label in runs]
    if set(summaries) == {"merged", "magic"}:
        # The netlists hold different numbers of devices, so one seed gives each its own draws and
        # only the statistics compare; the standard errors are those of independent samples.
        count = min(len(runs["merged"][0]), len(runs["magic"][0]))
        sigma = (summaries["merged"][1] + summaries["magic"][1]) / 2
        mean_error = sigma * math.sqrt(2 / count)
        sigma_error = sigma / math.sqrt(count)
        mean_shift = summaries["merged"][0] - summaries["magic"][0]
        sigma_shift = summaries["merged"][1] - summaries["magic"][1]
        lines += ["", "Magic's netlist gives every finger its own mismatch draw and the merged one a draw for each",
                  "device, so one seed draws differently on each, and the runs compare as two sets of samples.",
                  f"The merged netlist's mean is {mean_shift:+.3f} points from Magic's, {abs(mean_shift) / mean_error:.1f} "
                  f"times the standard error of {mean_error:.3f} points",
                  f"for two independent sets of {count}, and its sigma {sigma_shift:+.3f} points, "
                  f"{abs(sigma_shift) / sigma_error:.1f} times its standard error of about",
                  f"{sigma_error:.3f} points."]
    lines += ["", "Failures", "--------", ""]
    written = [f"- {label}, {failure}" for label, (_, failures) in runs.items() for failure in failures]
    lines += written or ["No sample failed and no sample misread."]
    lines.append("")
    failed = bool(written) or set(summaries) != {"merged", "magic"}
    return "\n".join(lines), failed


def main(arguments=None):
    parser = records.parser("Write the record of the offset on both core netlists.")
    parser.add_argument("--merged", type=Path, required=True, help="output folder of the mc run on the merged netlist")
    parser.add_argument("--magic", type=Path, required=True, help="output folder of the mc run on Magic's netlist")
    parser.add_argument("--samples", type=int, required=True, help="samples asked of each run")
    arguments = parser.parse_args(arguments)
    runs = {}
    for label, folder in (("merged", arguments.merged), ("magic", arguments.magic)):
        try:
            runs[label] = offsets(folder, arguments.samples)
        except RecordError as error:
            runs[label] = ({}, [str(error)])
    text, failed = document(runs, arguments.command, records.today())
    return records.write("offset_netlists", arguments.record, text, failed, passed="every sample passed")


if __name__ == "__main__":
    sys.exit(main())
