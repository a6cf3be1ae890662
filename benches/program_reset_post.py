import os
import sys
from pathlib import Path

from benches import program_post
from otter_fuse import measure, overstress


def main(folder, record="program.txt", deck="program_reset.sp", bench=program_post):
    """Figures of a reset in the pulse; bench is the program post whose IP the deck places."""
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = measure.read_wrdata(folder / record)
    for name in ("v(xip.vsel)", "v(xip.vwl)", "v(xip.wl0)", "v(xip.pulse)", "i(vdd)"):
        if name not in wave:
            raise measure.MeasureError(f"{record} has no {name}")
    time = wave["time"]

    # RESET
    # rst_n falls while the pulse is on, and vsel falls with it
    pulse_on = measure.crossing(time, wave["v(xip.pulse)"], vdd / 2, "rise")
    vsel_off = measure.crossing(time, wave["v(xip.vsel)"], vdd / 2, "fall", after=pulse_on)
    measure.crossing(time, wave["v(xip.pulse)"], vdd / 2, "fall", after=pulse_on, before=vsel_off + 2e-9)

    # CURRENT INTO VDD
    peak, charge = program_post.reverse_current(time, wave["i(vdd)"], vsel_off)

    # RETURN OF VWL
    settle, margin = program_post.vwl_return(time, wave["v(xip.vwl)"], vsel_off, wave["v(xip.wl0)"], vdd)

    # OVERSTRESS
    place = bench.instance_nodes(deck)
    found = bench.stresses(wave, place)
    program_post.merged_rows_low(wave, place, vdd, record)

    measure.print_figure("reverse_ma", peak, unit="mA")
    measure.print_figure("reverse_pc", charge * 1e12)
    overstress.print_overstress(found)
    measure.print_figure("vwl_settle_ns", settle, unit="ns")
    measure.print_figure("vwl_margin_ns", margin, unit="ns")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
