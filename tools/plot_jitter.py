#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_jitter.py  Falling-edge jitter by block from jitter bench logs
# ---------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

import matplotlib                                        # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                          # noqa: E402

BLOCKS = ("pulse_gen", "merge", "lattice", "fine_line", "return", "toggle_flop", "out_buffer")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def figures(path):
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in ["falling_rj_ps"] + [f"share_{block}_pct" for block in BLOCKS] if name not in found]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="falling-edge jitter by block")
    parser.add_argument("logs", nargs="+", help="LABEL=PATH of a jitter bench log, one a corner")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    runs = []
    for item in args.logs:
        label, _, path = item.partition("=")
        runs.append((label, figures(path)))

    # rms of each block alone, so that the bars add in quadrature to the total
    width = 0.8 / len(runs)
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for number, (label, values) in enumerate(runs):
        total = values["falling_rj_ps"]
        heights = [total * math.sqrt(values[f"share_{block}_pct"] / 100) for block in BLOCKS]
        positions = [index + (number - (len(runs) - 1) / 2) * width for index in range(len(BLOCKS))]
        axes.bar(positions, heights, width, label=f"{label} ({total:.2f} ps rms)")
    axes.set_xticks(range(len(BLOCKS)))
    axes.set_xticklabels([block.replace("_", " ") for block in BLOCKS], fontsize=8)
    axes.set_ylabel("rms alone (ps)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
