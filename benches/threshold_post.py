import os
import sys

from otter_fuse import measure

RECORD = "threshold_reads.txt"
COLUMNS = ("step", "after_low_ohm", "after_low_v", "after_high_ohm", "after_high_v", "short_v", "open_v")
SIDES = ("after_low", "after_high")
BRACKET = ((300.0, 1000.0), (1000.0, 300.0))   # test values of the first two passes
UNPROGRAMMED_OHM = 300.0
PROGRAMMED_OHM = 1000.0
NEAR_OHM, NEAR_SHARE = 2.0, 0.002   # how near the trip an undecided probe may lie


def bit(level, vdd, what):
    """Bit of a read whose answer is known, which must have settled."""
    if 0.3 * vdd < level < 0.7 * vdd:
        raise measure.MeasureError(f"{what}: dout undecided at {level:g} V")
    return int(level > 0.5 * vdd)


def at_limit(ohm):
    return ohm <= UNPROGRAMMED_OHM or ohm >= PROGRAMMED_OHM


def expected(ohm):
    return int(ohm >= PROGRAMMED_OHM)


def trip(side, reads):
    """Middle of the closed bracket between the largest value read 0 and the smallest read 1."""
    zeros = [ohm for ohm, value in reads if value == 0]
    ones = [ohm for ohm, value in reads if value == 1]
    if not zeros:
        raise measure.MeasureError(f"{side}: every read from {min(ones):g} to {max(ones):g} ohm gave 1, so no trip")
    if not ones:
        raise measure.MeasureError(f"{side}: every read from {min(zeros):g} to {max(zeros):g} ohm gave 0, so no trip")
    low, high = max(zeros), min(ones)
    if low >= high:
        raise measure.MeasureError(f"{side}: {low:g} ohm read 0 and {high:g} ohm read 1, so the reads are not monotonic")

    # the deck stops at 1 ohm or 0.1%, and echoes six digits
    tolerance = max(1.0, high / 1000.0) * 1.001
    if high - low > tolerance:
        raise measure.MeasureError(f"{side}: bracket {low:g} to {high:g} ohm still open after {len(reads)} reads")
    return 0.5 * (low + high)


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = measure.read_wrdata(os.path.join(folder, RECORD))
    if tuple(record) != COLUMNS:
        raise measure.MeasureError(f"{RECORD}: columns {list(record)}, expected {list(COLUMNS)}")

    # PASSES
    steps = [int(step) for step in record["step"]]
    if steps != list(range(len(steps))) or len(steps) < len(BRACKET) + 1:
        raise measure.MeasureError(f"{RECORD}: passes {steps} are not 0, 1, 2 and on")
    for step, probes in enumerate(BRACKET):
        found = (record["after_low_ohm"][step], record["after_high_ohm"][step])
        if found != probes:
            raise measure.MeasureError(f"{RECORD}: pass {step} read {found}, expected {probes}")

    # READS
    # A side that has finished reads its last value again while the other goes on, and a
    # repeated misread is counted once. A probe between the limits is read at half of vdd. One still between 30% and 70% of
    # vdd at the end of its read sits at the trip, where the StrongARM decides last, and is
    # counted, and must lie near the trip that the others give.
    misreads = search_misreads = 0
    reads = {side: [] for side in SIDES}
    undecided = {side: [] for side in SIDES}
    for step in steps:
        wrong = 0
        where = f"pass {step}"
        wrong += bit(record["short_v"][step], vdd, f"{where}, 300 ohm") != 0
        wrong += bit(record["open_v"][step], vdd, f"{where}, open fuse") != 1
        for side in SIDES:
            ohm = float(record[f"{side}_ohm"][step])
            level = float(record[f"{side}_v"][step])
            if at_limit(ohm):
                value = bit(level, vdd, f"{where}, {side} at {ohm:g} ohm")
                if (ohm, value) not in reads[side]:
                    wrong += value != expected(ohm)
            else:
                value = int(level > 0.5 * vdd)
                if 0.3 * vdd < level < 0.7 * vdd:
                    undecided[side].append(ohm)
            reads[side].append((ohm, value))
        if step < len(BRACKET):
            misreads += wrong
        else:
            search_misreads += wrong

    # TRIPS
    # The counts are printed before a side without a trip fails the run, so the record shows
    # which reads went wrong.
    trips, failures = {}, []
    for side in SIDES:
        try:
            trips[side] = trip(side, reads[side])
        except measure.MeasureError as error:
            failures.append(str(error))
            continue
        for ohm in undecided[side]:
            if abs(ohm - trips[side]) > max(NEAR_OHM, NEAR_SHARE * trips[side]):
                raise measure.MeasureError(
                    f"{side}: {ohm:g} ohm left dout undecided, away from the trip at {trips[side]:g} ohm")

    measure.print_figure("misreads", misreads)
    measure.print_figure("search_misreads", search_misreads)
    measure.print_figure("undecided_probes", sum(len(ohms) for ohms in undecided.values()))
    measure.print_figure("passes", len(steps))
    for side in SIDES:
        if side in trips:
            measure.print_figure(f"trip_{side}_ohm", trips[side])
    if failures:
        raise measure.MeasureError("; ".join(failures))
    measure.print_figure("trip_ohm", 0.5 * (trips["after_low"] + trips["after_high"]))
    measure.print_figure("history_ohm", trips["after_high"] - trips["after_low"])

if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
