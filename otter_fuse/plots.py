import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from otter_fuse import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLOTS = os.path.join(ROOT, "doc", "plots")
NOTE = "made by python3 -m otter_fuse.plots from"


def access_plot(folder, vdd, output, view):
    wave = measure.read_wrdata(os.path.join(folder, "access.txt"))
    time = wave["time"] * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.2), sharex=True)

    # STROBES
    for row in range(10):
        axes[0].plot(time, wave[f"v(wl{row})"], color="tab:blue", linewidth=0.8)
    axes[0].plot(time, wave["v(sae)"], color="tab:orange", linewidth=0.8, label="sae")
    axes[0].plot([], [], color="tab:blue", label="wl0 to wl9")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left", fontsize=7)

    # SENSE NODE
    axes[1].plot(time, wave["v(xcore.x)"], label="X")
    axes[1].plot(time, wave["v(vg)"], label="VG")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper left", fontsize=7)

    # OUTPUT
    axes[2].plot(time, wave["v(dout)"], label="dout")
    axes[2].plot(time, wave["v(bf)"], label="bf")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="upper left", fontsize=7)

    axes[0].set_title(f"Reads of 1k, 300, 800, open, 800, 10k, open, 300, 1k, 300 ohm, slow corner, {vdd} V, -40 C", fontsize=9)
    figure.text(0.01, 0.005, f"{NOTE} {os.path.relpath(folder, ROOT)} ({view})", fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output, dpi=80)


def offset_plot(folders, output, view):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for label, pattern in folders:
        values = []
        for log in sorted(glob.glob(os.path.join(pattern, "post.log"))):
            match = re.search(r"^offset_pct = (\S+)$", open(log).read(), re.MULTILINE)
            if not match:
                raise measure.MeasureError(f"{log}: no offset_pct line")
            values.append(float(match.group(1)))
        if not values:
            raise measure.MeasureError(f"no mc samples under {pattern}")
        axes.hist(values, bins=20, alpha=0.6, label=f"{label}, {len(values)} samples")
    axes.set_xlabel("offset, % of the reference current")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    figure.text(0.01, 0.005, f"{NOTE} mc runs ({view})", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--access", default="build/signoff/otter_fuse.sim.access/spec/access/slow")
    parser.add_argument("--mc", default="build/signoff/otter_fuse.sim.mc/spec/mc")
    parser.add_argument("--view", default="extracted core", help="what the runs simulated")
    arguments = parser.parse_args()
    os.makedirs(PLOTS, exist_ok=True)
    access_plot(arguments.access, 0.9, os.path.join(PLOTS, "access_slow.png"), arguments.view)
    offset_plot(
        [("slow, -40 C", os.path.join(arguments.mc, "slow_temp_-40_sample_*")),
         ("slow, 105 C", os.path.join(arguments.mc, "slow_temp_105_sample_*"))],
        os.path.join(PLOTS, "offset_slow.png"),
        arguments.view,
    )


if __name__ == "__main__":
    sys.exit(main())
