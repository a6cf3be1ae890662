import os
import re
import sys

from otter_fuse import figures

LEAD = 5e-9                                # ren rises, the deck's lead
HIGH = 9e-9                                # the deck's clock high time, row edge to strobe
READ_ENDS = tuple(LEAD + end for end in (39.5e-9, 59.5e-9, 79.5e-9))   # just before each next wordline edge
EXPECTED = (1, 0, 1)                       # 1 kohm, 300 ohm, 800 ohm
REFERENCE_OHM = 550.0
STROBE_BEFORE = 0.1e-9                     # each margin is read this long before its strobe
STROBE_300 = LEAD + 40e-9 + HIGH - STROBE_BEFORE   # just before the strobe of the 300 ohm read
STROBE_800 = LEAD + 60e-9 + HIGH - STROBE_BEFORE   # and of the 800 ohm read after it
FRAME = re.compile(r"reads ([23]) skew (\S+)")


def high_time(text):
    """The clock high time that a run sets with --at high, in s: a number of seconds or of ns ('10n')."""
    try:
        return float(text[:-1]) * 1e-9 if text.endswith("n") else float(text)
    except ValueError:
        raise figures.MeasureError(f"SIGNOFF_HIGH {text!r} is not a time") from None


def misread_count(read, expected):
    return sum(bit != want for bit, want in zip(read, expected))


def frame(path):
    """The reads that the deck ran, 2 or 3, and its strobes' skew in s, from its mc_frame.txt."""
    try:
        text = open(path).read().strip()
    except OSError as error:
        raise figures.MeasureError(f"cannot read {path}: {error.strerror}") from None
    match = FRAME.fullmatch(text)
    try:
        return int(match[1]), float(match[2])
    except (TypeError, ValueError):
        raise figures.MeasureError(f"{path} reads {text!r}, not the reads and the skew") from None


def main(folder):
    # The post runs once a sample, so it reads its records without numpy (otter_fuse.figures).
    vdd = float(os.environ["SIGNOFF_VDD"])
    # a run may set the deck's high time or the sequencer's skew, and the strobes move with both
    reads, skew = frame(os.path.join(folder, "mc_frame.txt"))
    shift = high_time(os.environ["SIGNOFF_HIGH"]) - HIGH if "SIGNOFF_HIGH" in os.environ else 0.0
    shift += skew

    # READS
    tran = figures.read_columns(os.path.join(folder, "mc_tran.txt"))
    for name in ("v(dout)", "v(xcore.x)", "v(vg)"):
        if name not in tran:
            raise figures.MeasureError(f"mc_tran.txt has no {name}")
    low = reads == 2
    bits = figures.bits_at(tran["time"], tran["v(dout)"], READ_ENDS[:2] if low else READ_ENDS, vdd)
    misreads = misread_count(bits[:2], EXPECTED[:2])

    # MARGINS
    # Each read's sense signal just before its strobe, positive when the read is right: VG - X for
    # the 300 ohm read and X - VG for the 800 ohm read after it. The first is the analog figure
    # beside the counts at every supply.
    difference = [x - vg for x, vg in zip(tran["v(xcore.x)"], tran["v(vg)"])]
    margin_300 = -figures.interpolate(STROBE_300 + shift, tran["time"], difference)
    if low:
        figures.print_figure("misreads", misreads)
        figures.print_figure("margin_300_mv", margin_300, unit="mV")
        return
    margin_800 = figures.interpolate(STROBE_800 + shift, tran["time"], difference)
    misreads_800 = misread_count(bits[2:], EXPECTED[2:])

    # TRIP
    sweep = figures.read_columns(os.path.join(folder, "mc_sweep.txt"))
    for name in ("res-sweep", "v(xcore.x)", "v(vg)", "v(bf)", "v(xcolumn.f5)"):
        if name not in sweep:
            raise figures.MeasureError(f"mc_sweep.txt has no {name}")
    ohms = sweep["res-sweep"]
    difference = [x - vg for x, vg in zip(sweep["v(xcore.x)"], sweep["v(vg)"])]
    current = [(line - end) / r for line, end, r in zip(sweep["v(bf)"], sweep["v(xcolumn.f5)"], ohms)]
    trip_ohm = figures.zero_by_bisection(ohms, difference, 0.01)
    trip_current = figures.interpolate(trip_ohm, ohms, current)
    reference_current = figures.interpolate(REFERENCE_OHM, ohms, current)
    if not reference_current > 0:
        raise figures.MeasureError(f"reference current of {reference_current:g} A at {REFERENCE_OHM:g} ohm")

    figures.print_figure("misreads", misreads)
    figures.print_figure("misreads_800", misreads_800)
    figures.print_figure("offset_pct", 100.0 * (trip_current - reference_current) / reference_current)
    figures.print_figure("trip_ohm", trip_ohm)
    figures.print_figure("margin_300_mv", margin_300, unit="mV")
    figures.print_figure("margin_800_mv", margin_800, unit="mV")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
