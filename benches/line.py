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
from marten.bench import BenchError, Setup                               # noqa: E402
from marten.deck import (EDGE, bias_point, code_sources, core_instance,  # noqa: E402
                         fixture, preset_bias)
from marten.waveform import edge_times, read_wrdata                      # noqa: E402

# ---------------------------------------------------------------------------
# Codes and timing
# ---------------------------------------------------------------------------

COARSE = [0, 1, 2, 15, 16, 29, 30, 31]        # ends and middle of the range, each with its step
FINE_AT = 0                                    # coarse code of the fine sweep
START = 5e-9                                   # first input edge
GAP = 0.4e-9                                   # idle time after a pulse's second pass
IDLE_STEP = 0.8e-9                             # time between code steps at idle

# Upper estimates of the pass (offset, coarse step) for spacing the input
# pulses, so that every second pass leaves before the next pulse enters.
# A pulse that meets another is caught by the pulse count at m.
PASS_ESTIMATE = {"typical": (0.55e-9, 0.19e-9), "slow": (0.80e-9, 0.27e-9), "fast": (0.45e-9, 0.14e-9)}


def codes():
    order = [(coarse, 0) for coarse in COARSE]
    order += [(FINE_AT, fine) for fine in range(1, 17)]
    return order


def plan(corner, order=None):
    """Input edges (one a code) and the time each code is presented."""
    offset, step = PASS_ESTIMATE.get(corner, PASS_ESTIMATE["slow"])
    order = order or codes()
    edges, when = [], START
    for coarse, fine in order:
        edges.append(when)
        estimate = 1.3 * (offset + (coarse + fine / 16) * step)
        when += 2 * estimate + GAP + 0.3e-9
    return order, edges, when


def input_clock(vdd, edges):
    """One input pulse a code, from a pwl source through the same fixture as the loop."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.5e} 0", f"{edge + EDGE:.5e} {vdd}",
                   f"{edge + 0.4e-9:.5e} {vdd}", f"{edge + 0.4e-9 + EDGE:.5e} 0"]
    return (f"vclk clk_src 0 pwl({' '.join(points)})\n"
            "rclk clk_src clk_drv 100\n"
            "xclkbuf clk_in clk_drv vddl 0 sg13g2_buf_8\n"
            "cw_clk clk_in 0 10f\n")


def schedule(vdd, order, edges, running_end, idle_steps=True):
    """Codes: the first by load_now, each next one presented after the previous pulse entered.

    Then idle: run low, every coarse code stepped up and back down by load_now.
    """
    first = order[0]
    code_times = [(0.0, *first)]
    for index in range(1, len(order)):
        code_times.append((edges[index - 1] + 0.3e-9, *order[index]))
    idle_start = running_end
    idle = [(c, 0) for c in range(1, 32)] + [(c, 0) for c in range(30, -1, -1)] if idle_steps else []
    load_now = [(0, 0), (1e-9, 1), (2e-9, 0)]
    for index, (coarse, fine) in enumerate(idle):
        when = idle_start + index * IDLE_STEP
        code_times.append((when, coarse, fine))
        load_now += [(when + 0.2e-9, 1), (when + 0.5e-9, 0)]
    controls = {
        "load":     [(0, 1), (idle_start - 0.2e-9, 0)],
        "run":      [(0, 1), (idle_start - 0.2e-9, 0)],
        "acquire":  [(0, 0)],
        "bias_en":  [(0, 1)],
        "load_now": load_now,
    }
    stop = idle_start + len(idle) * IDLE_STEP + 0.5e-9
    return code_times, controls, (idle_start, stop), stop


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def passes(wave, vdd, order, edges, running_end):
    """Loop delay m to m (P0 to P1) of each input pulse, in ns."""
    t, m = wave["time"], wave["v(xdut.m)"]
    bounds = list(edges) + [running_end]
    result = []
    for index, (coarse, fine) in enumerate(order):
        rises = edge_times(t, m, vdd / 2, "rise", bounds[index], bounds[index + 1])
        if rises.size != 2:
            raise BenchError(f"code ({coarse}, {fine}): {rises.size} pulses at m, two expected")
        result.append((rises[1] - rises[0]) * 1e9)
    return np.array(result)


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

    order, edges, running_end = plan(setup.corner)
    code_times, controls, idle_window, stop = schedule(vdd, order, edges, running_end)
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
