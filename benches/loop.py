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

# ---------------------------------------------------------------------------
# Line calibration for the preset
# ---------------------------------------------------------------------------

CAL_PERIOD = 6e-9        # long enough that no second pass meets the next input pulse
TMAX = "40p"           # max step, about 50 a cycle at 500 MHz
CAL_CODES = [(2, 0), (8, 0)]
CAL_CYCLES = 2


def calibrate(setup, bias):
    """Pass at two coarse codes, open loop, then the offset and the coarse step."""
    vdd = setup.vdd
    span = CAL_CYCLES * CAL_PERIOD
    schedule = [(index * span + 0.6 * CAL_PERIOD, coarse, fine)
                for index, (coarse, fine) in enumerate(CAL_CODES)]
    controls = {"load": [(0, 1)], "run": [(0, 1)], "acquire": [(0, 0)], "bias_en": [(0, 1)],
                "load_now": [(0, 0), (1e-9, 1), (2e-9, 0)]}
    stop = span * len(CAL_CODES) + 0.5 * CAL_PERIOD
    deck = "\n".join([
        "line calibration for the loop preset",
        setup.header(), setup.cells(), fixture(vdd),
        clock_source(vdd, 1 / CAL_PERIOD, 0.5, 0.5 * CAL_PERIOD),
        core_instance(), code_sources(vdd, schedule, controls), preset_bias(vdd, *bias),
        ".option method=trap klu",
        f".tran 2p {stop:.4e} 0 {TMAX}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata calibrate.txt v(xdut.m)",
        ".endc", ".end", ""])
    setup.run("calibrate", deck)
    wave = read_wrdata(setup.folder / "calibrate.txt")
    passes = []
    for index, _ in enumerate(CAL_CODES):
        # from just before the second input pulse of the segment, when the new code is in
        start = index * span + 1.5 * CAL_PERIOD - 0.2e-9
        rises = edge_times(wave["time"], wave["v(xdut.m)"], vdd / 2, "rise", start, (index + 1) * span)
        if rises.size < 2 or rises.size % 2:
            raise BenchError(f"calibration: {rises.size} pulses at m for code {CAL_CODES[index]}")
        # each input pulse (P0) is followed by its recirculated copy (P1)
        pairs = rises[1::2] - rises[0::2]
        passes.append(float(pairs.mean()))
    (c0, _), (c1, _) = CAL_CODES
    step = (passes[1] - passes[0]) / (c1 - c0)
    offset = passes[0] - c0 * step
    if not (step > 0 and offset > 0):
        raise BenchError(f"calibration: step {step:.3e} offset {offset:.3e}")
    return offset, step


def preset(offset, step, fin, error_steps):
    """Codes error_steps fine steps away from the lock code."""
    target = round((0.5 / fin - offset) / step * 16) + error_steps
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
    lock = measure.lock_check(ref, fb, period, 2 * step / 16, 16)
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
    offset, step = calibrate(setup, bias)
    note = ""

    if args.case == "acquire":
        # from reset: acquisition, encoder, search
        wave = closed_loop(setup, bias, fin, args.duty, args.cycles, [])
        figures_out = acquisition(wave, setup.vdd)
    else:
        if args.case == "carry":
            fin, boundary = carry_point(offset, step, fin)
            coarse, fine = boundary - 1, 16 - args.error_steps
            note = f"carry boundary {boundary} fin_used {fin:.5e} "
        else:
            coarse, fine = preset(offset, step, fin, args.error_steps)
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
