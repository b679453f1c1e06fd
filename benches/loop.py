#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py  Closed loop on transistors from preset codes
# ---------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from marten import measure                                                # noqa: E402
from marten.bench import BenchError, Setup                                # noqa: E402
from marten.deck import (RESET, bias_point, clock_source, code_sources,     # noqa: E402
                         core_instance, fixture, logic_instance, preset_bias)
from marten.waveform import edge_times, read_wrdata                       # noqa: E402

import line                                                               # noqa: E402

# ---------------------------------------------------------------------------
# Line calibration for the preset
# ---------------------------------------------------------------------------

# Coarse step from codes 2 and 8, and the shape of the fine interpolation
# (its steps are not equal) from a fine sweep at coarse 2, one input pulse a code.
CAL_CODES = [(2, 0), (2, 4), (2, 8), (2, 12), (3, 0), (8, 0)]
TMAX = "40p"           # max step, about 50 a cycle at 500 MHz


def calibrate(setup, bias):
    """Pass at each calibration code, open loop; returns offset, coarse step and fine shape."""
    vdd = setup.vdd
    _, edges, running_end = line.plan(setup.corner, CAL_CODES)
    code_times, controls, _, _ = line.schedule(vdd, CAL_CODES, edges, running_end, idle_steps=False)
    deck = "\n".join([
        "line calibration for the loop preset",
        setup.header(), setup.cells(), fixture(vdd),
        line.input_clock(vdd, edges),
        core_instance(), code_sources(vdd, code_times, controls), preset_bias(vdd, *bias),
        ".option method=trap klu",
        f".tran 2p {running_end:.4e} 0 {TMAX}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata calibrate.txt v(xdut.m)",
        ".endc", ".end", ""])
    setup.run("calibrate", deck)
    wave = read_wrdata(setup.folder / "calibrate.txt")
    passes = dict(zip(CAL_CODES, line.passes(wave, vdd, CAL_CODES, edges, running_end) * 1e-9))
    step = (passes[(8, 0)] - passes[(2, 0)]) / 6
    offset = passes[(2, 0)] - 2 * step
    local = passes[(3, 0)] - passes[(2, 0)]
    shape = [(passes[(2, fine)] - passes[(2, 0)]) / local for fine in (0, 4, 8, 12)] + [1.0]
    if not (step > 0 and offset > 0 and local > 0):
        raise BenchError(f"calibration: step {step:.3e} offset {offset:.3e}")
    return offset, step, shape


def preset(offset, step, shape, fin, error_steps):
    """Codes error_steps fine steps longer than the lock code.

    The fine code is found on the measured interpolation shape, piecewise
    linear between fine codes 0, 4, 8, 12 and 16.
    """
    position = (0.5 / fin - offset) / step
    coarse = int(position)
    fraction = position - coarse
    fine = 16.0
    for index in range(4):
        low, high = shape[index], shape[index + 1]
        if low <= fraction <= high and high > low:
            fine = 4 * index + 4 * (fraction - low) / (high - low)
            break
    target = coarse * 16 + round(fine) + error_steps
    target = min(max(target, 0), 30 * 16 + 15)
    return target // 16, target % 16


# ---------------------------------------------------------------------------
# Closed loop
# ---------------------------------------------------------------------------

def closed_loop(setup, bias, fin, duty, cycles, plusargs, extra=""):
    vdd = setup.vdd
    stop = RESET + (cycles + 1) / fin
    deck = "\n".join([
        "closed loop from preset codes",
        setup.header(), setup.cells(), fixture(vdd),
        clock_source(vdd, fin, duty, RESET),
        core_instance(), logic_instance(plusargs), preset_bias(vdd, *bias),
        ".option method=trap klu",
        f".tran 2p {stop:.4e} 0 {TMAX}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata loop.txt v(clk_in) v(clk_out) v(xdut.ref) v(xdut.fb) v(xdut.m) v(vdd) i(vdd) "
        "v(acquire) v(done) v(run)" + extra,
        ".endc", ".end", ""])
    setup.run("loop", deck)
    return read_wrdata(setup.folder / "loop.txt")


def figures(wave, vdd, fin, step):
    """Lock over the last 16 cycles, and the output figures over the same window."""
    period = 1.0 / fin
    t = wave["time"]
    ref = edge_times(t, wave["v(xdut.ref)"], vdd / 2, "rise", RESET)
    fb = edge_times(t, wave["v(xdut.fb)"], vdd / 2, "rise", RESET)
    # fb - ref is 2L - T, twice the pass error, so two fine steps of pass
    # error are four fine steps of fb - ref
    lock = measure.lock_check(ref, fb, period, 2 * 2 * step / 16, 16)
    window = (t[-1] - 16.5 * period, t[-1] - 0.25 * period)
    clk_out = wave["v(clk_out)"]
    return {
        "locked": lock.locked,
        "duty_pct": measure.duty_cycle(t, clk_out, vdd / 2, *window).mean_pct,
        "wander_ps": measure.high_time_wander_ps(t, clk_out, vdd / 2, *window),
        "insertion_ns": measure.insertion_delay(t, wave["v(clk_in)"], clk_out, vdd / 2, *window).worst_ns,
        "power_mw": measure.supply_power_mw(t, wave["v(vdd)"], wave["i(vdd)"], period, *window),
        "settle_cycle": lock.settling_cycle,
        "worst_error_ps": lock.worst_error_s * 1e12,
    }


def carry_point(offset, step, fin):
    """Frequency near fin at which the lock code lies on a coarse boundary."""
    boundary = round((0.5 / fin - offset) / step)
    return 1.0 / (2 * (offset + boundary * step)), boundary


def main():
    parser = argparse.ArgumentParser(description="closed loop on transistors")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--fin", type=float, default=None)
    parser.add_argument("--duty", type=float, default=0.30)
    parser.add_argument("--cycles", type=int, default=24)
    parser.add_argument("--error-steps", type=int, default=3)
    parser.add_argument("--case", choices=["preset", "carry", "acquire"], default="preset")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    fin = args.fin or float(os.environ.get("SIGNOFF_FIN", "0"))
    if not fin:
        raise SystemExit("no input frequency: give --fin or run under signoff")

    setup = Setup(args.corner, args.folder)
    started = time.time()
    bias = bias_point(setup)
    offset, step, shape = calibrate(setup, bias)
    note = ""

    if args.case == "acquire":
        # from reset: acquisition, encoder, search
        wave = closed_loop(setup, bias, fin, args.duty, args.cycles, [])
        figures_out = acquisition(wave, setup.vdd)
    else:
        if args.case == "carry":
            fin, boundary = carry_point(offset, step, fin)
            # start long, above the boundary, so that the first decisions cross it downwards
            coarse, fine = boundary, args.error_steps
            note = f"carry boundary {boundary} fin_used {fin:.5e} "
        else:
            coarse, fine = preset(offset, step, shape, fin, args.error_steps)
        plusargs = [f"+preset_coarse={coarse}", f"+preset_fine={fine}", "+preset_step=1"]
        wave = closed_loop(setup, bias, fin, args.duty, args.cycles, plusargs)
        result = figures(wave, setup.vdd, fin, step)
        note += (f"preset {coarse} {fine} settle_cycle {result['settle_cycle']} "
                 f"worst_error_ps {result['worst_error_ps']:.2f} ")
        names = ("locked", "duty_pct", "wander_ps", "insertion_ns", "power_mw")
        if args.case == "carry":
            names = ("locked", "wander_ps")
        figures_out = {name: result[name] for name in names}
    elapsed = time.time() - started

    # figures on stdout, the rest in the run folder
    (setup.folder / "loop_notes.txt").write_text(
        f"case {args.case} corner {setup.corner} fin {fin:.5e} duty {args.duty} "
        f"offset_ns {offset * 1e9:.4f} step_ps {step * 1e12:.2f} {note}run_s {elapsed:.0f}\n")
    for name, value in figures_out.items():
        value = float(value)
        if math.isnan(value):
            raise SystemExit(f"{name} could not be measured")
        print(f"{name} = {value:.6g}")


def acquisition(wave, vdd):
    """Pulses at m from the first acquire to done, and whether done came at all."""
    t = wave["time"]
    acquire = edge_times(t, wave["v(acquire)"], vdd / 2, "rise", RESET)
    done = edge_times(t, wave["v(done)"], vdd / 2, "rise", RESET)
    if acquire.size == 0:
        raise BenchError("acquisition: the logic never raised acquire")
    later = done[done > acquire[0]]
    if later.size == 0:
        raise BenchError("acquisition: done never rose after acquire")
    pulses = measure.count_pulses(t, wave["v(xdut.m)"], vdd / 2, acquire[0], later[0])
    return {"acquire_pulses": pulses, "done_ns": (later[0] - acquire[0]) * 1e9}


if __name__ == "__main__":
    main()
