# ---------------------------------------------------------------------------
# line.py  Open-loop line runs: plan, code schedule, passes
# ---------------------------------------------------------------------------

import numpy as np

from marten.bench import BenchError
from marten.core import CORE
from marten.deck import EDGE
from marten.waveform import edge_times

START = 5e-9                                   # first input edge
GAP = 0.4e-9                                   # idle time after a pulse's second pass
IDLE_STEP = 0.8e-9                             # time between code steps at idle
HIGH = 0.4e-9                                  # input high time
EMPTY_LEAD = 0.9e-9                            # code placed by load_now before its pulse

# Upper estimates of the pass (offset, coarse step) for spacing the input
# pulses, so that every second pass leaves before the next pulse enters.
# A pulse that meets another is caught by the pulse count at m.
PASS_ESTIMATE = {"typical": (0.55e-9, 0.19e-9), "slow": (0.80e-9, 0.27e-9), "fast": (0.45e-9, 0.14e-9)}


# ---------------------------------------------------------------------------
# Input edges and codes
# ---------------------------------------------------------------------------

def estimate(corner, coarse, fine, margin=1.3, core=CORE):
    offset, step = PASS_ESTIMATE.get(corner, PASS_ESTIMATE["slow"])
    return margin * (offset + (coarse + fine / core.fine_codes) * step)


def plan(corner, order, start=START, margin=1.3, gap=GAP, core=CORE):
    """Input edges (one a code) and the end of the last code's second pass."""
    edges, when = [], start
    for coarse, fine in order:
        edges.append(when)
        when += 2 * estimate(corner, coarse, fine, margin, core) + gap + 0.3e-9
    return order, edges, when


def input_clock(vdd, edges):
    """One input pulse a code, from a pwl source through the loop's clock fixture."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.5e} 0", f"{edge + EDGE:.5e} {vdd}",
                   f"{edge + HIGH:.5e} {vdd}", f"{edge + HIGH + EDGE:.5e} 0"]
    return (f"vclk clk_src 0 pwl({' '.join(points)})\n"
            "rclk clk_src clk_drv 100\n"
            "xclkbuf clk_in clk_drv vddl 0 sg13g2_buf_8\n"
            "cw_clk clk_in 0 10f\n")


def schedule(order, edges, running_end, idle_steps=True, empty_loads=False, core=CORE):
    """Codes: the first by load_now, each next one presented after the previous pulse entered.

    With empty_loads each next code is placed by load_now instead, in the
    gap before its pulse, while the line is empty. Then idle: run low, every
    coarse code stepped up and back down by load_now.
    """
    code_times = [(0.0, *order[0])]
    load_now = [(0, 0), (1e-9, 1), (2e-9, 0)]
    for index in range(1, len(order)):
        if empty_loads:
            when = edges[index] - EMPTY_LEAD
            code_times.append((when, *order[index]))
            # 0.3 ns of load_now left the slow corner's latch at the first code
            load_now += [(when + 0.1e-9, 1), (when + 0.7e-9, 0)]
        else:
            code_times.append((edges[index - 1] + 0.3e-9, *order[index]))

    idle_start = running_end
    idle = []
    if idle_steps:
        top = core.units - 1
        idle = [(c, 0) for c in range(1, top + 1)] + [(c, 0) for c in range(top - 1, -1, -1)]
    for index, (coarse, fine) in enumerate(idle):
        when = idle_start + index * IDLE_STEP
        code_times.append((when, coarse, fine))
        load_now += [(when + 0.2e-9, 1), (when + 0.5e-9, 0)]

    controls = {
        "load":     [(0, 0)] if empty_loads else [(0, 1), (idle_start - 0.2e-9, 0)],
        "run":      [(0, 1), (idle_start - 0.2e-9, 0)],
        "acquire":  [(0, 0)],
        "bias_en":  [(0, 1)],
        "load_now": load_now,
    }
    stop = idle_start + len(idle) * IDLE_STEP + 0.5e-9
    return code_times, controls, (idle_start, stop), stop


# ---------------------------------------------------------------------------
# Passes
# ---------------------------------------------------------------------------

def pulse_windows(edges, running_end):
    bounds = list(edges) + [running_end]
    return list(zip(bounds[:-1], bounds[1:]))


def passes(wave, vdd, order, edges, running_end):
    """Loop delay m to m (P0 to P1) of each input pulse, in ns."""
    t, m = wave["time"], wave["v(xdut.m)"]
    result = []
    for (coarse, fine), (start, stop) in zip(order, pulse_windows(edges, running_end)):
        rises = edge_times(t, m, vdd / 2, "rise", start, stop)
        if rises.size != 2:
            raise BenchError(f"code ({coarse}, {fine}): {rises.size} pulses at m, two expected")
        result.append((rises[1] - rises[0]) * 1e9)
    return np.array(result)
