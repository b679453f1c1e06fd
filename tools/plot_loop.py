#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_loop.py  Lock transient plot from a loop bench run folder
# ---------------------------------------------------------------------------

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import matplotlib                                        # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                          # noqa: E402
import numpy as np                                       # noqa: E402

from marten.waveform import edge_times, read_wrdata      # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="lock transient of one loop run")
    parser.add_argument("folder", help="loop bench run folder holding transistor.txt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    wave = read_wrdata(pathlib.Path(args.folder) / "transistor.txt")
    t = wave["time"]
    level = args.vdd / 2
    ref = edge_times(t, wave["v(xdut.ref)"], level, "rise")
    fb = edge_times(t, wave["v(xdut.fb)"], level, "rise")
    rises = edge_times(t, wave["v(clk_out)"], level, "rise")
    falls = edge_times(t, wave["v(clk_out)"], level, "fall")

    # phase error at each reference edge, nearest feedback edge
    errors = []
    for edge in ref:
        if fb.size:
            nearest = fb[np.argmin(np.abs(fb - edge))]
            errors.append((edge, (nearest - edge) * 1e12))
    errors = [(edge, error) for edge, error in errors if abs(error) < 500]

    # output high time of each cycle
    highs = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            highs.append((rise, (after[0] - rise) * 1e9))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.plot([e[0] * 1e9 for e in errors], [e[1] for e in errors], "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(args.title, fontsize=9)
    bottom.plot([h[0] * 1e9 for h in highs], [h[1] for h in highs], "o-", markersize=3)
    bottom.set_ylabel("output high (ns)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
