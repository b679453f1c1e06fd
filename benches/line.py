#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# line.py  Delay line: pass at each code, carry, idle code steps
# ---------------------------------------------------------------------------

import argparse
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np                                                       # noqa: E402

from marten import measure                                               # noqa: E402
from marten.bench import Setup                                          # noqa: E402
from marten.deck import (bias_point, code_sources, core_instance,        # noqa: E402
                         fixture, preset_bias)
from marten.line import input_clock, passes, plan, schedule             # noqa: E402
from marten.waveform import read_wrdata                                  # noqa: E402

# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

COARSE = [0, 1, 2, 15, 16, 29, 30, 31]        # ends and middle of the range, each with its step
FINE_AT = 0                                    # coarse code of the fine sweep


def codes():
    order = [(coarse, 0) for coarse in COARSE]
    order += [(FINE_AT, fine) for fine in range(1, 17)]
    return order


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(order, delays):
    table = dict(zip(order, delays))
    coarse_steps = {c: table[(c + 1, 0)] - table[(c, 0)] for c in COARSE if (c + 1, 0) in table}
    sweep = [table[(FINE_AT, 0)]] + [table[(FINE_AT, fine)] for fine in range(1, 17)]
    fine_steps = np.diff(sweep)
    carry = table[(FINE_AT, 16)] - table[(FINE_AT + 1, 0)]
    steps = list(coarse_steps.values()) + list(fine_steps)
    return {
        "pass_min_ns": float(delays.min()),
        "pass_max_ns": float(delays.max()),
        "split": float(coarse_steps[FINE_AT] / fine_steps.max()),
        "monotonic": int(min(steps) > 0),
        "coarse_steps_ps": {c: v * 1e3 for c, v in coarse_steps.items()},
        "fine_steps_ps": fine_steps * 1e3,
        "carry_ps": carry * 1e3,
    }


def main():
    parser = argparse.ArgumentParser(description="delay line bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    setup = Setup(args.corner, args.folder)
    started = time.time()
    vdd = setup.vdd

    order, edges, running_end = plan(setup.corner, codes())
    code_times, controls, idle_window, stop = schedule(order, edges, running_end)
    deck = "\n".join([
        "delay line at its codes, then code steps at idle",
        setup.header(), setup.cells(), fixture(vdd),
        input_clock(vdd, edges),
        core_instance(), code_sources(vdd, code_times, controls), preset_bias(vdd, *bias_point(setup)),
        ".option method=trap klu",
        f".tran 2p {stop:.4e} 0 40p",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata line.txt v(xdut.m) v(xdut.x)",
        ".endc", ".end", ""])
    setup.run("line", deck)
    wave = read_wrdata(setup.folder / "line.txt")

    delays = passes(wave, vdd, order, edges, running_end)
    result = figures(order, delays)
    idle_pulses = measure.count_pulses(wave["time"], wave["v(xdut.x)"], vdd / 2, *idle_window)
    step = result["coarse_steps_ps"][FINE_AT]
    fixed_half_steps = result["pass_min_ns"] * 1e3 / (step / 2) - 1

    with open(setup.folder / "line_table.txt", "w") as handle:
        handle.write(f"corner {setup.corner} run_s {time.time() - started:.0f}\n")
        for (coarse, fine), delay in zip(order, delays):
            handle.write(f"pass {coarse:3d} {fine:3d} {delay:.5f} ns\n")
        for coarse, value in result["coarse_steps_ps"].items():
            handle.write(f"coarse_step {coarse} {value:.2f} ps\n")
        handle.write("fine_steps_ps " + " ".join(f"{v:.2f}" for v in result["fine_steps_ps"]) + "\n")
        handle.write(f"carry_ps {result['carry_ps']:.2f}\n")
        handle.write(f"fixed_half_steps {fixed_half_steps:.3f}\n")

    for name in ("pass_min_ns", "pass_max_ns", "split", "monotonic"):
        print(f"{name} = {float(result[name]):.6g}")
    print(f"idle_pulses = {idle_pulses}")


if __name__ == "__main__":
    main()
