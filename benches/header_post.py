import argparse
import os
import sys
from pathlib import Path

import numpy

from benches.program_mc_post import read_values
from otter_fuse import measure

LOW, HIGH = 8e-3, 16e-3       # the program window, A
ROWS = (0, 1)                 # 300 ohm in the first pulse, 100 ohm in the second
SPAN = 50e-9                  # the settled current is the mean over this span
GUARD = 2e-9                  # between the span and the pulse's fall
SETTLED = 0.001               # each point of the span, and the span before it, within 0.1% of that mean


def pulses(time, pulse, vdd):
    """(on, off) times of every pulse, at half of VDD."""
    time = numpy.asarray(time, dtype=float)
    pulse = numpy.asarray(pulse, dtype=float)
    found, after = [], None
    while True:
        try:
            on = measure.crossing(time, pulse, vdd / 2, "rise", after=after)
        except measure.MeasureError:
            break
        off = measure.crossing(time, pulse, vdd / 2, "fall", after=on)
        found.append((on, off))
        after = off
    return found


def settled_current(time, current, on, off):
    """Mean current over the span that ends GUARD before the pulse falls, once it has settled there."""
    stop = off - GUARD
    start = stop - SPAN
    if start - SPAN < on:
        raise measure.MeasureError(f"a pulse of {(off - on) * 1e9:.0f} ns is too short for two spans")
    mean = measure.span_mean(time, current, start, stop)
    if not mean > 0:
        raise measure.MeasureError(f"settled current of {mean:g} A")
    _, values = measure.span(time, current, start, stop)
    before = measure.span_mean(time, current, start - SPAN, start)
    worst = max(numpy.max(numpy.abs(values - mean)), abs(before - mean)) / mean
    if worst > SETTLED:
        raise measure.MeasureError(f"current not settled: {worst * 100:.2f}% off its mean of {mean * 1e3:.3f} mA")
    return mean


def window_margin(currents, low=LOW, high=HIGH):
    """Least distance of any current to the nearer limit of the window, as a share of that limit, %."""
    if not currents:
        raise measure.MeasureError("no current to judge")
    margins = []
    for current in currents:
        below, above = current - low, high - current
        margins.append(below / low if abs(below) <= abs(above) else above / high)
    return 100 * min(margins)


def main(folder, deck):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(Path(folder) / f"{deck}.txt")
    names = [f"@r.xcolumn.rf{row}[resistance]" for row in ROWS]
    fuses = read_values(Path(folder) / f"{deck}_fuses.txt", names)
    time = wave["time"]
    found = pulses(time, wave["v(pulse)"], vdd)
    if len(found) != len(ROWS):
        raise measure.MeasureError(f"{len(found)} pulses, not {len(ROWS)}")
    currents = []
    for (on, off), row, name in zip(found, ROWS, names):
        ohms = fuses[name]
        if not ohms > 0:
            raise measure.MeasureError(f"bench fuse of {ohms:g} ohm")
        current = (wave["v(bf)"] - wave[f"v(xcolumn.f{row})"]) / ohms
        currents.append(settled_current(time, current, on, off))

    measure.print_figure("low_ma", currents[0], unit="mA")
    measure.print_figure("high_ma", currents[1], unit="mA")
    measure.print_figure("window_margin", window_margin(currents), unit="%")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=".")
    parser.add_argument("--deck", default="header", help="the deck's name, which names its output files")
    options = parser.parse_args()
    try:
        main(os.environ.get("SIGNOFF_DIR", options.folder), options.deck)
    except measure.MeasureError as problem:
        print(f"header_post: {problem}", file=sys.stderr)
        sys.exit(1)
