#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py  Closed loop: measured line, settling run, transistor cycles
# ---------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np                                                          # noqa: E402

from marten import measure, standby                                         # noqa: E402
from marten.bench import BenchError, Setup                                  # noqa: E402
from marten.calibrate import RELTOL, TRTOL, LineFit, codes_near_lock, measure_line, profile  # noqa: E402
from marten.core import CORE, decode_fine, split_code, total_code           # noqa: E402
from marten.deck import (RESET, bias_point, clock_source, compile_logic,    # noqa: E402
                         core_instance, fixture, logic_instance, preset_bias)
from marten.deck import wrapper_delay_ps as deck_wrapper_delay_ps           # noqa: E402
from marten.settle import settling_run                                      # noqa: E402
from marten.waveform import WaveformError, edge_times, read_wrdata          # noqa: E402

SETTLE_CYCLES = 120       # input cycles of each behavioural settling run
LEAD_CYCLES = 3           # input cycles before the first whole cycle at the preset code
DECISIONS = 4             # logic cycles held within bound after LOCKED
SETTLE_AFTER_CHANGE = 3   # input cycles after a code change before its high time counts
LOGIC_CYCLES = 4          # input cycles a logic cycle

# Standby case: CTRL writes by logic cycle, as the wrapper's trace numbers them
ADDR_CTRL = 0
CTRL_ENABLE = 1
CTRL_STANDBY = 2
STANDBY_ENTRY = 2         # the preset lock holds from cycle 1
STOP_HELD = 2             # logic cycles of LOCKED after relock before the run stops
RELOCK_BOUND_STEPS = 2    # pass error, in fine steps, that the relock count settles within


# ngspice lowers trtol from its default of 7 to 1 in any deck with XSPICE
# devices (the logic's bridges). The transistor cycles and this bench's line
# runs integrate alike, at trtol 1 and 50 steps an input cycle at most: at
# trtol 3 the high time at one code of the fast corner at 300 MHz lay 35 ps
# above that at trtol 1 and moved by 6 ps from cycle to cycle. reltol 1e-4
# took it 10.6 ps lower still, but moved the closed loop's duty by 0.07 %
# only, for three times the CPU time (datasheet, section Numerical settings
# and CI time).


def step_limit(fin):
    """Largest time step: 50 a cycle of the input."""
    return f"{1.0 / (50 * fin) * 1e12:.0f}p"


# ---------------------------------------------------------------------------
# Transistor cycles
# ---------------------------------------------------------------------------

def transistor_deck(setup, bias, fin, duty, cycles, plusargs, vvp, extra_lines="", with_bias=True,
                    trtol=TRTOL, reltol=RELTOL, more_probes=(), stop_when=None):
    vdd = setup.vdd
    stop = RESET + (cycles + 1) / fin
    logic, extra = logic_instance(vvp.name, plusargs)
    probes = ["v(clk_in)", "v(clk_out)", "v(clk_div4)", "v(xdut.ref)", "v(xdut.fb)", "v(xdut.m)", "v(vdd)", "i(vdd)",
              "v(l_load_now)", "v(l_acquire)", "v(l_run)", "v(l_bias_en)", "v(done)", "v(xdut.vbn)"]
    probes += [f"v(l_coarse{i})" for i in range(CORE.units)] + [f"v(l_fine{i})" for i in range(CORE.fine_bits)]
    probes += [f"v(coarse{i})" for i in range(CORE.units)] + [f"v(fine{i})" for i in range(CORE.fine_bits)]
    probes += [f"v(l_{name})" for name in extra] + list(more_probes)
    control = [".control", f"set xtrtol={trtol:g}"] + ([f"stop when {stop_when}"] if stop_when else [])
    deck = "\n".join([
        "closed loop on transistors, logic in d_cosim",
        setup.header(), setup.cells(), fixture(vdd),
        clock_source(vdd, fin, duty, RESET),
        core_instance(), logic, preset_bias(vdd, *bias) if with_bias else "", extra_lines,
        f".option method=trap klu reltol={reltol:g}",
        f".tran 2p {stop:.4e} 0 {step_limit(fin)}",
        *control, "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
        "wrdata transistor.txt " + " ".join(probes),
        ".endc", ".end", ""])
    return deck, extra


def wrapper_delay_ps(path):
    """The wrapper's transport delay for a measured logic path."""
    return deck_wrapper_delay_ps(path.div4_to_flop)


def format_path(path):
    return (f"logic_path  clk_in to code at the blocks {path.clock_to_code * 1e12:.1f} ps "
            f"(rise {path.code_rise * 1e12:.1f} fall {path.code_fall * 1e12:.1f})  "
            f"clk_in to clk_div4 {path.clock_to_div4 * 1e12:.1f} ps  "
            f"clk_div4 to flop {path.div4_to_flop * 1e12:.1f} ps  wrapper_delay_ps {wrapper_delay_ps(path)}")


def decode_codes(wave, vdd, prefix="l_", coarse_bus="coarse", fine_bus="fine"):
    """Total delay code on the logic's output lines (or, with no prefix, at the blocks) at every time point.

    With prefix "xdut." and the buses "sel" and "en" it reads the code
    latch's own bits.
    """
    level = vdd / 2
    coarse = np.sum([wave[f"v({prefix}{coarse_bus}{i})"] > level for i in range(CORE.units)], axis=0)
    fine_lines = np.array([wave[f"v({prefix}{fine_bus}{i})"] > level for i in range(CORE.fine_bits)])
    fine = np.array([decode_fine(column) for column in fine_lines.T])
    return coarse * CORE.fine_codes + fine


def transistor_cycles(wave, vdd, fin, cycles, extra, toward=-1, min_error=1e-12):
    """Verdict and figures of the transistor cycles started off the lock code."""
    period = 1.0 / fin
    level = vdd / 2
    t = wave["time"]
    clock = edge_times(t, wave["v(clk_in)"], level, "rise", RESET)
    loaded = edge_times(t, wave["v(l_load_now)"], level, "fall", RESET)
    if loaded.size == 0:
        raise BenchError("transistor run: the wrapper never placed the preset code (no load_now)")
    # The pulse that entered before the preset was loaded can be lost in a
    # line with no turning unit and leave the pass state one pass behind, so
    # the first input pulse after the load only re-establishes it and the
    # ten cycles start with the next one.
    after = clock[clock > loaded[0]][1:]
    if after.size < cycles + 1:
        raise BenchError(f"transistor run: {after.size - 1} whole input cycles after the preset, "
                         f"{cycles} needed")
    start, stop = after[0], after[cycles]

    # output pulses, one an input cycle
    out_rise = edge_times(t, wave["v(clk_out)"], level, "rise")
    missing = measure.missing_pulses(clock, out_rise, start, stop - 0.5 * period)
    doubled = measure.doubled_pulses(clock, out_rise, start, stop - 0.5 * period)

    # first move against fb - ref, which may already judge the cycle in
    # which the preset was loaded
    ref = edge_times(t, wave["v(xdut.ref)"], level, "rise", loaded[0], stop)
    fb = edge_times(t, wave["v(xdut.fb)"], level, "rise", loaded[0] - 0.5 * period, stop + 0.5 * period)
    errors = measure.phase_errors(ref, fb, period)
    codes = decode_codes(wave, vdd)
    moves = [move for move in measure.code_moves(t, codes) if move[0] > start]
    first_move = moves[0][0] if moves else stop
    before = errors[ref < first_move - 0.5 * period]
    correction = measure.correction_check(moves, before, missing, start, toward, min_error, doubled)

    flag_low = 1
    if "locked" in extra:
        inside = (t >= start) & (t <= stop)
        flag_low = int(np.any(wave["v(l_locked)"][inside] < level))

    result = {"correction": correction, "flag_low": flag_low, "window": (start, stop), "doubled": doubled,
              "start_code": int(codes[np.searchsorted(t, start)]), "moves": moves, "errors": errors}
    clk_out = wave["v(clk_out)"]
    try:
        # the logic path as the run has it, from each move at the blocks
        result["logic_path_s"] = logic_path_in_run(wave, vdd, clock, start)

        # after calibration: from the cycle after the first move reached the line
        steady = first_move + period
        if not moves or steady > stop - 2 * period:
            raise WaveformError("fewer than two whole cycles after the first move")
        result["duty_pct"] = measure.duty_cycle(t, clk_out, level, steady, stop).mean_pct
        result["cycle_spread_ps"] = measure.high_time_wander_ps(t, clk_out, level, steady, stop)

        # High time at one code, between code changes (the preset and each
        # move). A new code is not settled in the pulses that follow it: at
        # the slow corner and 500 MHz the high time reached the new code's
        # only in the fourth pulse after the move, the two before it 14 and
        # 8 ps above, and at the fast corner and 300 MHz the first whole pulse
        # lay 2.5 ps short at 50 and at 100 steps a cycle alike. A stretch
        # starts three cycles after the change, and the pulses before it
        # count in the wander.
        rises = edge_times(t, clk_out, level, "rise", start, stop)
        falls = edge_times(t, clk_out, level, "fall", start)
        position = np.searchsorted(falls, rises)
        whole = position < falls.size
        rises, falls = rises[whole], falls[position[whole]]
        changes = [loaded[0]] + [move[0] for move in moves]
        stretches = measure.pulses_between_moves(rises, falls, changes, SETTLE_AFTER_CHANGE * period)
        result["numerical_spread_ps"] = measure.numerical_spread_ps(falls - rises, stretches)
        result["high_after_move"] = {int(codes[np.searchsorted(t, rises[index[0]])]): float(np.mean(falls[index] - rises[index]))
                                     for index in stretches if len(index)}

        # cycles without an output pulse are counted as missing, not timed
        inputs = clock[(clock >= start) & (clock < stop - 0.5 * period)]
        following = out_rise[np.minimum(np.searchsorted(out_rise, inputs), out_rise.size - 1)]
        timed = (following > inputs) & (following < inputs + period)
        if not np.any(timed):
            raise WaveformError("no input cycle in the window has an output pulse")
        result["insertion_ns"] = float(np.max(following[timed] - inputs[timed])) * 1e9
    except WaveformError as error:
        result["shape_error"] = str(error)
    result["power_mw"] = measure.supply_power_mw(t, wave["v(vdd)"], wave["i(vdd)"], period, start, stop)
    return result


def logic_path_in_run(wave, vdd, clock, start):
    """Longest clk_in to code change at the blocks over the logic's moves after start."""
    t = wave["time"]
    level = vdd / 2
    divider = edge_times(t, wave["v(clk_div4)"], level, "rise")
    moves = [move for move in measure.code_moves(t, decode_codes(wave, vdd, prefix="")) if move[0] > start]
    paths = []
    for when, _, _ in moves:
        tick = divider[divider < when]
        if tick.size == 0:
            raise WaveformError("a code move before the first clk_div4 edge")
        edge = clock[clock < tick[-1]]
        if edge.size == 0:
            raise WaveformError("a clk_div4 edge before the first input edge")
        paths.append(when - edge[-1])
    if not paths:
        raise WaveformError("no code move at the blocks to time the logic path")
    return max(paths)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def carry_frequency(fit, fin):
    """Input frequency near fin whose lock code lies on a coarse boundary."""
    boundary = max(round(fit.lock_code(1.0 / fin) / CORE.fine_codes), 1)
    period = 2 * fit.passes(boundary, 0) + fit.detector_offset()
    return 1.0 / period, boundary


def lock_case(setup, fin, args, notes, carry=False):
    bias = bias_point(setup)

    # line at the corner, with the logic path
    pulses, path, line_profile = measure_line(setup, codes_near_lock(setup.corner, fin), bias,
                                               trtol=args.trtol, reltol=args.reltol,
                                               tmax=step_limit(fin))
    fit = LineFit(pulses)
    bound = 4 * fit.fine_step()
    notes.append(fit.notes().rstrip())
    notes.append(format_path(path))
    notes.append(f"run line  transistors, open loop  {len(pulses)} codes  {format_profile(line_profile)}")
    if carry:
        fin, boundary = carry_frequency(fit, fin)
        notes.append(f"carry  boundary {boundary}  fin_used {fin:.6e}")
    period = 1.0 / fin

    # behavioural settling, long and short
    settled, steady = {}, []
    for side, sign in (("long", 1), ("short", -1)):
        code = fit.preset(period, sign * 2 * bound)
        (edges, samples), log = settling_run(setup, fit, path, fin, args.duty, SETTLE_CYCLES,
                                             split_code(code), f"settle_{side}")
        verdict = measure.settling_check(edges["ref"], edges["fb"], samples, period, bound, DECISIONS)
        settled[side] = verdict
        if verdict.locked:
            steady += measure.steady_codes(samples, DECISIONS)
        predicted = fit.fb_minus_ref(code, period)
        notes.append(f"run settle_{side}  behavioural fit, logic in d_cosim  preset {split_code(code)} "
                     f"predicted_fb_ref_ps {predicted * 1e12:.1f} bound_ps {bound * 1e12:.1f}  "
                     f"locked {verdict.locked} lock_ns {verdict.lock_time * 1e9:.1f} "
                     f"restart {verdict.restart} worst_ps {verdict.worst_error_s * 1e12:.1f} "
                     f"lock_code {verdict.lock_code} {verdict.reason}  {format_profile(profile(log))}")
    if not steady:
        raise BenchError("neither settling run locked, so there is no lock code to start from")

    # Lock code and dither of the settling runs. A dither of two codes held
    # alike has its lock between them, and the longer one is taken, so that
    # the start lies two codes beyond both.
    held = sorted(set(steady))
    lock = total_code(*max(reversed(held), key=steady.count))
    dither = [total_code(*code) for code in held]
    notes.append(f"settled  lock_code {split_code(lock)}  dither_codes {held}  "
                 f"fit_lock_code {split_code(fit.lock_code(period))}")

    # dither codes on transistors, open loop
    dither_pulses, _, dither_profile = measure_line(setup, [split_code(code) for code in dither], bias,
                                                    name="dither", with_path=False, trtol=args.trtol,
                                                    reltol=args.reltol, tmax=step_limit(fin))
    high_by_code = {total_code(pulse.coarse, pulse.fine): pulse.high for pulse in dither_pulses}
    dither_spread = measure.dither_spread_ps(high_by_code, dither)
    notes.append("run dither  transistors, open loop  high_ps " +
                 " ".join(f"{split_code(code)} {high * 1e12:.1f}" for code, high in sorted(high_by_code.items())) +
                 f"  spread_ps {dither_spread:.2f}  {format_profile(dither_profile)}")

    # Transistor cycles from the settled lock code, a few fine codes long on
    # purpose, so that the first move is a decision the logic must get right
    if args.offset == 0:
        raise BenchError("the transistor cycles need a start off the lock code")
    start_code = split_code(lock + args.offset)
    toward = -1 if args.offset > 0 else 1
    plusargs = [f"+out_delay_ps={wrapper_delay_ps(path)}", f"+preset_coarse={start_code[0]}",
                f"+preset_fine={start_code[1]}", "+preset_locked=1", "+preset_step=1", "+trace_logic=1"]
    vvp = compile_logic(setup.folder)
    deck, extra = transistor_deck(setup, bias, fin, args.duty, LEAD_CYCLES + args.cycles, plusargs, vvp,
                                  trtol=args.trtol, reltol=args.reltol)
    log = setup.run("transistor", deck)
    wave = read_wrdata(setup.folder / "transistor.txt")
    cycles = transistor_cycles(wave, setup.vdd, fin, args.cycles, extra, toward, fit.fine_step())
    correction = cycles["correction"]
    start_ok = cycles["start_code"] == total_code(*start_code)
    passed = (correction.passed and start_ok and not cycles["flag_low"] and "shape_error" not in cycles)
    cross = {split_code(code): f"{(high - high_by_code[code]) * 1e12:+.1f}"
             for code, high in cycles.get("high_after_move", {}).items() if code in high_by_code}
    notes.append(f"run transistor  every block on transistors, logic in d_cosim  start {start_code} "
                 f"(settled lock {split_code(lock)} + {args.offset})  "
                 f"start_on_lines {split_code(cycles['start_code'])} start_ok {int(start_ok)}  "
                 f"cycles {args.cycles}  fb_ref_before_ps {correction.start_error_s * 1e12:.1f} "
                 f"min_ps {fit.fine_step() * 1e12:.1f} first_move {correction.first_move} "
                 f"toward {correction.expected} missing {correction.missing_pulses} doubled {cycles['doubled']} "
                 f"locked_flag_low {cycles['flag_low']}  "
                 f"logic_path_in_run_ps {cycles.get('logic_path_s', math.nan) * 1e12:.1f}  "
                 f"cycle_spread_ps {cycles.get('cycle_spread_ps', math.nan):.2f}  "
                 f"high_against_dither_run_ps {cross}  "
                 f"{correction.reason} {cycles.get('shape_error', '')}  {format_profile(profile(log))}")

    try:
        wander = measure.wander_ps(cycles.get("cycle_spread_ps", math.nan), dither_spread)
    except WaveformError:
        wander = math.nan
    locked = int(settled["long"].locked and settled["short"].locked and passed)
    figures = {
        "locked":              (locked, "settle_long, settle_short and transistor"),
        "missing_pulses":      (correction.missing_pulses, "transistor"),
        "doubled_pulses":      (cycles["doubled"], "transistor"),
        "duty_pct":            (cycles.get("duty_pct", math.nan), "transistor, cycles after the first move"),
        "wander_ps":           (wander, "transistor cycles after the first move and the dither codes"),
        "numerical_spread_ps": (cycles.get("numerical_spread_ps", math.nan), "transistor, between moves"),
        "insertion_ns":        (cycles.get("insertion_ns", math.nan), "transistor, cycles with their output pulse"),
        "power_mw":            (cycles.get("power_mw", math.nan), "transistor, all ten cycles"),
        "logic_path_ns":       (path.clock_to_code * 1e9, "line"),
    }
    if carry:
        return {name: figures[name] for name in ("locked", "wander_ps")}
    return figures


def acquire_case(setup, fin, args, notes):
    """From reset, with the bias starting from 0 V: acquisition pulses and the bias start-up."""
    vdd = setup.vdd
    bias = bias_point(setup)
    vbn_final, _ = bias

    # The logic path from two pulses of the line, the fewest after which clk_div4 rises
    _, path, line_profile = measure_line(setup, codes_near_lock(setup.corner, fin)[:2], bias, name="logic_path",
                                         trtol=args.trtol, reltol=args.reltol,
                                               tmax=step_limit(fin))
    notes.append(format_path(path))
    notes.append(f"run logic_path  transistors, open loop  2 codes  {format_profile(line_profile)}")
    vvp = compile_logic(setup.folder)
    deck, _ = transistor_deck(setup, None, fin, args.duty, args.cycles, [f"+out_delay_ps={wrapper_delay_ps(path)}"],
                              vvp, with_bias=False, trtol=args.trtol, reltol=args.reltol)
    log = setup.run("transistor", deck)
    wave = read_wrdata(setup.folder / "transistor.txt")
    t = wave["time"]
    level = vdd / 2

    enable = edge_times(t, wave["v(l_bias_en)"], level, "rise")
    vbn = wave["v(xdut.vbn)"]
    if enable.size == 0:
        raise BenchError("acquisition: the logic never enabled the bias")
    # settled from the last sample outside 2% of the operating point; never
    # settled by the end of the run leaves the figure out
    outside = np.flatnonzero((t > enable[0]) & (np.abs(vbn - vbn_final) > 0.02 * vbn_final))
    if outside.size == 0:
        settled = enable[0]
    elif outside[-1] + 1 < t.size and t[-1] - t[outside[-1]] > 2 / fin:
        settled = t[outside[-1] + 1]
    else:
        settled = math.nan

    acquire = edge_times(t, wave["v(l_acquire)"], level, "rise", RESET)
    done = edge_times(t, wave["v(done)"], level, "rise", RESET)
    pulses, done_ns = math.nan, math.nan
    if acquire.size:
        later = done[done > acquire[0]]
        if later.size:
            pulses = measure.count_pulses(t, wave["v(xdut.m)"], level, acquire[0], later[0])
            done_ns = (later[0] - acquire[0]) * 1e9
    notes.append(f"run transistor  every block on transistors, logic in d_cosim, from reset, bias from 0 V  "
                 f"vbn_final {vbn_final:.4f} V  bias_en_ns {enable[0] * 1e9:.2f}  "
                 f"acquire_ns {acquire[0] * 1e9 if acquire.size else math.nan:.2f}  done_after_ns {done_ns:.2f}  "
                 f"{format_profile(profile(log))}")
    return {
        "acquire_pulses": (pulses, "transistor"),
        "bias_settle_ns": ((settled - enable[0]) * 1e9, "transistor"),
    }


def stuck_case(setup, fin, args, notes):
    """m pushed high with the recirculation gate open, from lock; input cycles until the output recovers."""
    vdd = setup.vdd
    period = 1.0 / fin
    bias = bias_point(setup)
    pulses, path, line_profile = measure_line(setup, codes_near_lock(setup.corner, fin), bias,
                                               trtol=args.trtol, reltol=args.reltol,
                                               tmax=step_limit(fin))
    notes.append(format_path(path))
    notes.append(f"run line  transistors, open loop  {len(pulses)} codes  {format_profile(line_profile)}")
    fit = LineFit(pulses)
    lock = split_code(fit.lock_code(period))
    plusargs = [f"+out_delay_ps={wrapper_delay_ps(path)}", f"+preset_coarse={lock[0]}", f"+preset_fine={lock[1]}",
                "+preset_locked=1", "+preset_step=1"]

    # The push starts as an input pulse leaves m, which opens the
    # recirculation gate, and lasts one and a half passes, so that x is high
    # when it ends and the loop could hold m high by itself. The clock buffer
    # ahead of clk_in is taken as 100 ps. At 3 mA the push took m to 2.2 V,
    # above the supply, so it is held to 1 mA.
    first = RESET + (LEAD_CYCLES + 1) * period + 100e-12
    begin = first + fit.segments["clk_to_m"] + fit.segments["pulse_width"] + 20e-12
    end = begin + 1.5 * fit.passes(*lock)
    push = (f"* push on m through the source's own edges\n"
            f"ipush 0 xdut.m pwl(0 0 {begin:.4e} 0 {begin + 50e-12:.4e} 1m {end:.4e} 1m "
            f"{end + 50e-12:.4e} 0)\n")
    vvp = compile_logic(setup.folder)
    deck, _ = transistor_deck(setup, bias, fin, args.duty, LEAD_CYCLES + args.cycles, plusargs, vvp, push,
                              trtol=args.trtol, reltol=args.reltol)
    log = setup.run("transistor", deck)
    wave = read_wrdata(setup.folder / "transistor.txt")
    t = wave["time"]
    level = vdd / 2

    # the start condition: m held high through the push, gate open behind it
    m = wave["v(xdut.m)"]
    during = (t > begin + 100e-12) & (t < end)
    pushed = int(np.all(m[during] > level))
    clock = edge_times(t, wave["v(clk_in)"], level, "rise", end)
    out_rise = edge_times(t, wave["v(clk_out)"], level, "rise")
    recovered = math.nan
    for index in range(clock.size - 4):
        if measure.missing_pulses(clock, out_rise, clock[index], clock[index + 3]) == 0:
            recovered = index
            break
    notes.append(f"run transistor  every block on transistors, logic in d_cosim  lock {lock}  "
                 f"push_ns {begin * 1e9:.3f} to {end * 1e9:.3f}  pushed {pushed}  "
                 f"recovery_cycles {recovered}  {format_profile(profile(log))}")
    return {
        "pushed": (pushed, "transistor"),
        "recovery_cycles": (recovered, "transistor"),
    }


def standby_case(setup, fin, args, notes):
    """From lock into standby by a register write, held, then out again until LOCKED."""
    vdd = setup.vdd
    period = 1.0 / fin
    level = vdd / 2
    bias = bias_point(setup)
    pulses, path, line_profile = measure_line(setup, codes_near_lock(setup.corner, fin), bias,
                                               trtol=args.trtol, reltol=args.reltol,
                                               tmax=step_limit(fin))
    notes.append(format_path(path))
    notes.append(f"run line  transistors, open loop  {len(pulses)} codes  {format_profile(line_profile)}")
    fit = LineFit(pulses)
    notes.append(fit.notes().rstrip())
    lock = split_code(fit.lock_code(period))

    # FIXED as a controller writes it after calibration, the pass at code
    # (0, 0) in fine steps, as the model bench's relock row takes it. The
    # reset value fits neither line, which reset_relock keeps listed.
    fixed = round(fit.passes(0, 0) / fit.fine_step())
    exit_cycle = STANDBY_ENTRY + args.hold
    plusargs = [f"+out_delay_ps={wrapper_delay_ps(path)}", f"+preset_coarse={lock[0]}", f"+preset_fine={lock[1]}",
                "+preset_locked=1", "+preset_step=1", "+trace_logic=1", f"+stop_relocked={STOP_HELD}",
                f"+preset_fixed={fixed}",
                f"+bus_write0={STANDBY_ENTRY}:{ADDR_CTRL}:{CTRL_ENABLE | CTRL_STANDBY}",
                f"+bus_write1={exit_cycle}:{ADDR_CTRL}:{CTRL_ENABLE}"]
    probes = (["v(xdut.x)", "v(run)", "v(acquire)", "v(load_now)"]
              + [f"v(xdut.sel{i})" for i in range(CORE.units)] + [f"v(xdut.en{i})" for i in range(CORE.fine_bits)])
    vvp = compile_logic(setup.folder)
    deck, extra = transistor_deck(setup, bias, fin, args.duty, LOGIC_CYCLES * (exit_cycle + 3) + args.cycles,
                                  plusargs, vvp, trtol=args.trtol, reltol=args.reltol, more_probes=probes,
                                  stop_when=f"v(l_relocked) > {level:.3f}")
    log = setup.run("transistor", deck, stop_when=True)
    wave = read_wrdata(setup.folder / "transistor.txt")
    t = wave["time"]

    # the two writes and where they reach the line
    writes = standby.bus_writes(log)
    if len(writes) != 2:
        raise BenchError(f"standby: {len(writes)} register writes in the log, 2 expected")
    entry_request, exit_request = writes[0][3], writes[1][3]
    clock = edge_times(t, wave["v(clk_in)"], level, "rise", RESET)
    run_falls = edge_times(t, wave["v(run)"], level, "fall", entry_request)
    acquires = edge_times(t, wave["v(acquire)"], level, "rise", exit_request)
    loaded = edge_times(t, wave["v(l_load_now)"], level, "fall", RESET)
    if run_falls.size == 0 or acquires.size == 0 or loaded.size == 0:
        raise BenchError("standby: run never fell, the exit raised no acquire, or the preset was never loaded")
    run_fall = run_falls[0]
    start, stop = standby.standby_window(clock, run_fall, acquires[0])
    cycles_held = standby.cycles_in(clock, start, stop)

    # pulses on the line and at the output while standby holds; a runt
    # counts from a quarter of the supply. The last admitted pulse's second
    # pass leaves x just after the window opens.
    quarter = vdd / 4
    counts = {"m": measure.count_pulses(t, wave["v(xdut.m)"], quarter, start, stop),
              "x": measure.count_pulses(t, wave["v(xdut.x)"], quarter, start + period / 4, stop),
              "clk_out": measure.count_pulses(t, wave["v(clk_out)"], quarter, start, stop)}
    peaks = {name: float(np.max(wave[f"v({net})"][(t >= start) & (t <= stop)]))
             for name, net in (("m", "xdut.m"), ("x", "xdut.x"), ("clk_out", "clk_out"))}

    # the last admitted pulse against the locked ones before it
    reference = (clock[clock > loaded[0]][1], run_fall)
    out_rises = edge_times(t, wave["v(clk_out)"], level, "rise")
    out_falls = edge_times(t, wave["v(clk_out)"], level, "fall")
    last_error = standby.last_high_error_ps(out_rises, out_falls, reference, (start, stop))

    # codes at entry, in the code latch through standby, and after relock
    logic_codes = decode_codes(wave, vdd)
    latched = decode_codes(wave, vdd, "xdut.", "sel", "en")
    kept = int(logic_codes[np.searchsorted(t, run_fall)])
    kept_latched = standby.codes_held(t, latched, kept, start, stop)
    kept_logic = standby.codes_held(t, logic_codes, kept, start, exit_request)
    final = int(latched[-1])
    code_steps = abs(fit.passes(*split_code(final)) - fit.passes(*split_code(kept))) / fit.fine_step()

    # relock from the exit request
    ref = edge_times(t, wave["v(xdut.ref)"], level, "rise", RESET)
    fb = edge_times(t, wave["v(xdut.fb)"], level, "rise", RESET)
    errors = measure.phase_errors(ref, fb, period)
    settled = standby.settled_from(ref, errors, RELOCK_BOUND_STEPS * fit.fine_step(), exit_request)
    locked_rises = edge_times(t, wave["v(l_locked)"], level, "rise", exit_request)
    locked_rise = float(locked_rises[0]) if locked_rises.size else math.nan
    relock = standby.relock_cycles(clock, exit_request, settled, locked_rise)
    flag = float(standby.cycles_in(clock, exit_request, locked_rise)) if locked_rises.size else math.nan

    # bias and supply
    vbn = wave["v(xdut.vbn)"]
    locked_window = (t >= reference[0]) & (t <= reference[1])
    bias_pct = standby.deviation_pct(t, vbn, float(np.mean(vbn[locked_window])), start, stop)
    locked_mw = measure.supply_power_mw(t, wave["v(vdd)"], wave["i(vdd)"], period, *reference)
    standby_mw = measure.supply_power_mw(t, wave["v(vdd)"], wave["i(vdd)"], period, start, stop)

    notes.append(f"run transistor  every block on transistors, logic in d_cosim  lock {lock}  fixed {fixed}  "
                 f"writes {writes}  run_fall_ns {run_fall * 1e9:.3f}  window_ns {start * 1e9:.3f} to "
                 f"{stop * 1e9:.3f}  standby_cycles {cycles_held}  pulses {counts}  peaks_v "
                 f"{ {name: round(value, 3) for name, value in peaks.items()} }  last_high_error_ps {last_error:.1f}  "
                 f"kept {split_code(kept)} latched_kept {kept_latched} logic_kept {kept_logic}  "
                 f"final {split_code(final)} code_steps {code_steps:.2f}  "
                 f"settled_ns {settled * 1e9:.3f} locked_ns {locked_rise * 1e9:.3f}  "
                 f"relock_cycles {relock} locked_cycles {flag}  bias_pct {bias_pct:.3f}  "
                 f"power_mw locked {locked_mw:.3f} standby {standby_mw:.3f}  stopped "
                 f"{int('condition met: stop' in log)}  {format_profile(profile(log))}")
    return {
        "standby_pulses":     (sum(counts.values()), "transistor, m, x and clk_out in standby"),
        "last_high_error_ps": (last_error, "transistor, last admitted pulse against the locked ones"),
        "codes_kept":         (kept_latched, "transistor, code latch bits in standby"),
        "relock_cycles":      (relock, "transistor, exit request to settled pass error"),
        "locked_cycles":      (flag, "transistor, exit request to LOCKED"),
        "relock_code_steps":  (code_steps, "transistor, latched code after relock against the kept code"),
        "standby_bias_pct":   (bias_pct, "transistor, vbn in standby against locked"),
        "standby_cycles":     (cycles_held, "transistor"),
        "locked_power_mw":    (locked_mw, "transistor, locked before entry"),
        "standby_power_mw":   (standby_mw, "transistor, standby window"),
    }


def settle_case(setup, fin, args, notes):
    """The whole settling run on transistors, from a preset twice the lock bound long."""
    vdd = setup.vdd
    period = 1.0 / fin
    bias = bias_point(setup)
    pulses, path, line_profile = measure_line(setup, codes_near_lock(setup.corner, fin), bias,
                                               trtol=args.trtol, reltol=args.reltol,
                                               tmax=step_limit(fin))
    notes.append(format_path(path))
    notes.append(f"run line  transistors, open loop  {len(pulses)} codes  {format_profile(line_profile)}")
    fit = LineFit(pulses)
    bound = 4 * fit.fine_step()
    code = split_code(fit.preset(period, 2 * bound))
    plusargs = [f"+out_delay_ps={wrapper_delay_ps(path)}", f"+preset_coarse={code[0]}", f"+preset_fine={code[1]}",
                f"+preset_step={CORE.search_step}"]
    vvp = compile_logic(setup.folder)
    deck, extra = transistor_deck(setup, bias, fin, args.duty, LEAD_CYCLES + args.cycles, plusargs, vvp,
                                  trtol=args.trtol, reltol=args.reltol)
    log = setup.run("transistor", deck)
    wave = read_wrdata(setup.folder / "transistor.txt")
    t = wave["time"]
    level = vdd / 2

    ref = edge_times(t, wave["v(xdut.ref)"], level, "rise", RESET)
    fb = edge_times(t, wave["v(xdut.fb)"], level, "rise", RESET)
    codes = decode_codes(wave, vdd)
    if "locked" in extra:
        ticks = edge_times(t, wave["v(clk_div4)"], level, "rise", RESET)
        flag = wave["v(l_locked)"]
        samples = [measure.LogicSample(tick, 0, *split_code(codes[np.searchsorted(t, tick)]),
                                       int(np.interp(tick, t, flag) > level)) for tick in ticks]
        verdict = measure.settling_check(ref, fb, samples, period, bound, DECISIONS)
        locked, how = verdict.locked, f"LOCKED flag, {verdict.reason or 'held'}"
    else:
        verdict = measure.lock_check(ref, fb, period, bound, 16)
        locked, how = verdict.locked, "fb - ref over the last 16 cycles (the wrapper brings out no LOCKED flag)"
    moves = len(measure.code_moves(t, codes))
    notes.append(f"run transistor  every block on transistors, logic in d_cosim, full settling  preset {code}  "
                 f"final {split_code(codes[-1])}  code_moves {moves}  locked {locked} by {how}  "
                 f"{format_profile(profile(log))}")
    return {"locked": (locked, "transistor, full settling")}


def record(path, setup, fin, notes, outcome):
    """One row of the settling table, written in one piece so that two runs can share the file."""
    detail = next((line for line in notes if line.startswith("run transistor")), "")

    def field(key):
        return detail.partition(key + " ")[2].partition("  ")[0]

    words = " ".join(notes).split()
    cpu = sum(float(words[i + 1]) for i, word in enumerate(words[:-1]) if word == "transient_s")
    row = (f"| {setup.corner} | {fin / 1e6:.0f} MHz | {field('preset')} | {field('final')} | {outcome} | "
           f"{field('by')} | {cpu / 60:.1f} min |\n")
    with open(path, "a") as handle:
        handle.write(row)


def format_profile(values):
    if not values:
        return "rusage missing"
    return (f"transient_s {values.get('transient_s', math.nan):.1f} load_s {values.get('load_s', math.nan):.1f} "
            f"points {values.get('points', math.nan):.0f} iterations {values.get('iterations', math.nan):.0f} "
            f"rejected {values.get('rejected', math.nan):.0f}")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="closed loop: measured line, settling run, transistor cycles")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--fin", type=float, default=None)
    parser.add_argument("--duty", type=float, default=0.30)
    parser.add_argument("--cycles", type=int, default=10, help="transistor input cycles from lock")
    parser.add_argument("--offset", type=int, default=2,
                        help="fine codes the transistor run starts long of the settled lock code")
    parser.add_argument("--trtol", type=float, default=TRTOL,
                        help="truncation-error tolerance of every transistor run")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="reltol of every transistor run")
    parser.add_argument("--case", choices=["lock", "carry", "acquire", "stuck", "settle", "standby"],
                        default="lock")
    parser.add_argument("--hold", type=int, default=4,
                        help="logic cycles from the standby write to the exit write, four at least for the "
                             "register handshake")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--results", default=None, help="table to which the settling run adds its row")
    parser.add_argument("--drawn", action="store_true",
                        help="the drawn fine line's extraction in place of its schematic")
    args = parser.parse_args()
    fin = args.fin or float(os.environ.get("SIGNOFF_FIN", "0"))
    if not fin:
        raise SystemExit("no input frequency: give --fin or run under signoff")

    setup = Setup(args.corner, args.folder, drawn=args.drawn)
    started = time.time()
    notes = [f"case {args.case} corner {setup.corner} fin {fin:.5e} duty {args.duty} core_units {CORE.units} "
             f"fine_codes {CORE.fine_codes}"]
    case = {"lock": lock_case, "acquire": acquire_case, "stuck": stuck_case, "settle": settle_case,
            "standby": standby_case, "carry": lambda *rest: lock_case(*rest, carry=True)}[args.case]
    try:
        figures = case(setup, fin, args, notes)
    except Exception as error:
        # The recorded runs keep their failures too.
        if args.results:
            record(args.results, setup, fin, notes, f"failed: {error}")
        raise
    if args.results:
        record(args.results, setup, fin, notes, figures["locked"][0])
    notes.append(f"wall_s {time.time() - started:.0f}")
    for name, (value, run) in figures.items():
        notes.append(f"figure {name} = {float(value):.6g}  from {run}")
    (setup.folder / "loop_notes.txt").write_text("\n".join(notes) + "\n")

    # A figure that could not be measured is left out, so its row fails.
    unmeasured = []
    for name, (value, _) in figures.items():
        value = float(value)
        if math.isnan(value):
            unmeasured.append(name)
            continue
        print(f"{name} = {value:.6g}")
    if unmeasured:
        raise SystemExit("could not be measured: " + ", ".join(unmeasured))


if __name__ == "__main__":
    main()
