# ---------------------------------------------------------------------------
# measure.py  clock, delay, power and lock figures
# ---------------------------------------------------------------------------
import math
from typing import NamedTuple

import numpy as np

from marten.waveform import WaveformError, check_edges, check_trace, edge_times, in_window

TO_NS = 1e9
TO_PS = 1e12
TO_MW = 1e3
LOCK_CYCLES_MIN = 16


class DutyCycle(NamedTuple):
    cycles_pct: np.ndarray
    mean_pct: float


class Delay(NamedTuple):
    delays_ns: np.ndarray
    worst_ns: float
    mean_ns: float


class Lock(NamedTuple):
    errors_s: np.ndarray
    locked: int
    settling_cycle: int
    worst_error_s: float


# ---------------------------------------------------------------------------
# clock shape
# ---------------------------------------------------------------------------

def _whole_cycles(time, clock, level, start, stop):
    rises = edge_times(time, clock, level, "rise", start, stop)
    falls = edge_times(time, clock, level, "fall", start, stop)
    if rises.size < 2:
        raise WaveformError("fewer than two rising edges in the window")

    position = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(position >= falls.size):
        raise WaveformError("a cycle in the window has no falling edge")
    fall = falls[position]
    if np.any(fall >= rises[1:]):
        raise WaveformError("a cycle in the window has no falling edge")
    return rises, fall


def duty_cycle(time, clock, level, start=None, stop=None):
    """Duty cycle in percent, rising edge to rising edge.

    Returns each whole cycle in the window and the mean over those cycles
    (total high time over total time).
    """
    rises, falls = _whole_cycles(time, clock, level, start, stop)
    high = falls - rises[:-1]
    period = np.diff(rises)
    mean = 100.0 * float(np.sum(high)) / float(rises[-1] - rises[0])
    return DutyCycle(100.0 * high / period, mean)


def high_times(time, clock, level, start=None, stop=None):
    """High time in seconds of every pulse that rises and falls in the window."""
    rises = edge_times(time, clock, level, "rise", start, stop)
    falls = edge_times(time, clock, level, "fall", start, stop)
    position = np.searchsorted(falls, rises, side="right")
    complete = position < falls.size
    return falls[position[complete]] - rises[complete]


def high_time_wander_ps(time, clock, level, start=None, stop=None):
    """Peak-to-peak of the high times in the window, in ps."""
    high = high_times(time, clock, level, start, stop)
    if high.size < 2:
        raise WaveformError("fewer than two whole pulses in the window")
    return float(np.max(high) - np.min(high)) * TO_PS


# ---------------------------------------------------------------------------
# delays
# ---------------------------------------------------------------------------

def insertion_delay(time, clock_in, clock_out, level, start=None, stop=None):
    """Input rising edge to the next output rising edge, in ns.

    Every input rising edge in the window that has a later input rising edge
    is measured, and its output edge must come before that later edge.
    """
    inputs = edge_times(time, clock_in, level, "rise")
    outputs = edge_times(time, clock_out, level, "rise")
    index = np.flatnonzero(in_window(inputs[:-1], start, stop))
    if index.size == 0:
        raise WaveformError("no whole input cycle starts in the window")

    edge = inputs[index]
    following = inputs[index + 1]
    position = np.searchsorted(outputs, edge, side="right")
    output = np.append(outputs, np.inf)[position]
    late = output >= following
    if np.any(late):
        first = edge[np.flatnonzero(late)[0]]
        raise WaveformError(f"no output rising edge after the input edge at {first:.6g} s")

    delays = (output - edge) * TO_NS
    return Delay(delays, float(np.max(delays)), float(np.mean(delays)))


def pass_delays_ns(m_edges, x_edges):
    """Delay from each rising edge at m to the next rising edge at x, in ns."""
    m_edges = check_edges(m_edges, "m edges")
    x_edges = check_edges(x_edges, "x edges")
    position = np.searchsorted(x_edges, m_edges, side="right")
    if np.any(position >= x_edges.size):
        raise WaveformError("an m edge has no x edge after it")

    # Two m edges that claim one x edge mean a pass was lost in the line.
    if np.any(np.diff(position) == 0):
        raise WaveformError("two m edges share one x edge")
    return (x_edges[position] - m_edges) * TO_NS


# ---------------------------------------------------------------------------
# supply power
# ---------------------------------------------------------------------------

def supply_power_mw(time, voltage, current, period, start=None, stop=None):
    """Mean power drawn from a supply source over whole periods, in mW.

    current is the ngspice branch current of the source, which is negative
    while the source delivers power, so the result is positive for a load.
    The mean is taken from start over as many whole periods as fit before stop.
    """
    time, voltage = check_trace(time, voltage)
    _, current = check_trace(time, current)
    if not period > 0:
        raise ValueError("period must be positive")
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if start < time[0] or stop > time[-1]:
        raise WaveformError("power window lies outside the trace")

    # Round the period count to absorb float error when the window is exact.
    count = math.floor((stop - start) / period * (1 + 1e-9))
    if count < 1:
        raise WaveformError("power window is shorter than one period")
    end = min(start + count * period, time[-1])

    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    power = np.interp(grid, time, voltage) * np.interp(grid, time, current)
    energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))
    return -energy / (end - start) * TO_MW


# ---------------------------------------------------------------------------
# pulse count and lock
# ---------------------------------------------------------------------------

def count_pulses(time, signal, level, start=None, stop=None):
    """Number of rising crossings of level in the window."""
    return int(edge_times(time, signal, level, "rise", start, stop).size)


def lock_check(ref_edges, fb_edges, period, bound, cycles):
    """Per-cycle phase error t_fb - t_ref and the lock verdict.

    Each reference edge is paired with the nearest feedback edge less than
    half a period away. A reference edge without one gets NaN. locked is 1
    when every one of the last `cycles` errors is within +-bound, and
    settling_cycle is the first cycle from which all errors stay within it
    (-1 if the last one does not). worst_error_s is the signed error of
    largest magnitude over the last `cycles` cycles, NaN if one is missing.
    """
    if cycles < LOCK_CYCLES_MIN:
        raise ValueError(f"lock needs at least {LOCK_CYCLES_MIN} cycles, not {cycles}")
    if not (period > 0 and bound > 0):
        raise ValueError("period and bound must be positive")
    ref_edges = check_edges(ref_edges, "ref edges")
    fb_edges = check_edges(fb_edges, "fb edges")

    errors = phase_errors(ref_edges, fb_edges, period)

    # settling and verdict
    within = np.abs(np.nan_to_num(errors, nan=np.inf)) <= bound
    if within.size == 0 or not within[-1]:
        settling = -1
    else:
        outside = np.flatnonzero(~within)
        settling = int(outside[-1]) + 1 if outside.size else 0
    locked = int(errors.size >= cycles and settling != -1
                 and settling <= errors.size - cycles)

    tail = errors[-cycles:]
    if tail.size == 0 or np.any(np.isnan(tail)):
        worst = math.nan
    else:
        worst = float(tail[np.argmax(np.abs(tail))])
    return Lock(errors, locked, settling, worst)


# ---------------------------------------------------------------------------
# settling run and transistor cycles
# ---------------------------------------------------------------------------

class LogicSample(NamedTuple):
    time: float
    state: int
    coarse: int
    fine: int
    locked: int


class Settling(NamedTuple):
    locked: int
    lock_time: float
    restart: int
    errors_s: np.ndarray
    worst_error_s: float
    lock_code: tuple
    reason: str


class Correction(NamedTuple):
    passed: int
    missing_pulses: int
    first_move: int
    expected: int
    start_error_s: float
    reason: str


def phase_errors(ref_edges, fb_edges, period):
    """fb - ref at each reference edge, nearest feedback edge within half a period, else NaN."""
    ref_edges = check_edges(ref_edges, "ref edges")
    fb_edges = check_edges(fb_edges, "fb edges")
    errors = np.full(ref_edges.size, np.nan)
    if fb_edges.size:
        position = np.searchsorted(fb_edges, ref_edges)
        before = fb_edges[np.maximum(position - 1, 0)] - ref_edges
        after = fb_edges[np.minimum(position, fb_edges.size - 1)] - ref_edges
        nearest = np.where(np.abs(before) <= np.abs(after), before, after)
        paired = np.abs(nearest) < 0.5 * period
        errors[paired] = nearest[paired]
    return errors


def settling_check(ref_edges, fb_edges, samples, period, bound, decisions=4):
    """Verdict of a settling run from the logic's own LOCKED flag.

    Locked when the flag rises, stays high to the end of the run (no
    restart), and every fb - ref over the next `decisions` logic cycles is
    within +-bound with no feedback pulse missing. The lock code is the
    code held most often after the flag rose.
    """
    if not (period > 0 and bound > 0 and decisions >= 1):
        raise ValueError("period, bound and decisions must be positive")
    if len(samples) < 2:
        raise WaveformError("fewer than two logic samples")
    ref_edges = check_edges(ref_edges, "ref edges")
    errors = phase_errors(ref_edges, fb_edges, period)
    times = np.array([sample.time for sample in samples])
    if np.any(np.diff(times) <= 0):
        raise WaveformError("logic samples do not increase in time")

    flags = np.array([sample.locked for sample in samples])
    rising = np.flatnonzero(flags == 1)
    if rising.size == 0:
        return Settling(0, math.nan, 0, errors, math.nan, (-1, -1), "LOCKED never set")
    first = int(rising[0])
    restart = int(np.any(flags[first:] == 0))
    codes = [(sample.coarse, sample.fine) for sample in samples[first:]]
    lock_code = max(set(codes), key=codes.count)
    if first + decisions >= len(samples):
        return Settling(0, times[first], restart, errors, math.nan, lock_code,
                        "run ends before four decisions after lock")

    window = (ref_edges >= times[first]) & (ref_edges < times[first + decisions])
    tail = errors[window]
    if tail.size == 0 or np.any(np.isnan(tail)):
        return Settling(0, times[first], restart, errors, math.nan, lock_code,
                        "a feedback pulse is missing after lock")
    worst = float(tail[np.argmax(np.abs(tail))])
    within = abs(worst) <= bound
    reason = "restart after lock" if restart else ("" if within else "pass error beyond bound after lock")
    return Settling(int(within and not restart), times[first], restart, errors, worst, lock_code, reason)


def _pulses_per_cycle(input_rises, output_rises, start, stop):
    input_rises = check_edges(input_rises, "input edges")
    output_rises = check_edges(output_rises, "output edges")
    index = np.flatnonzero(in_window(input_rises[:-1], start, stop))
    if index.size == 0:
        raise WaveformError("no whole input cycle in the window")
    begin, end = input_rises[index], input_rises[index + 1]
    return np.searchsorted(output_rises, end) - np.searchsorted(output_rises, begin)


def missing_pulses(input_rises, output_rises, start=None, stop=None):
    """Input cycles in the window (rise to next rise) with no output rising edge."""
    return int(np.sum(_pulses_per_cycle(input_rises, output_rises, start, stop) == 0))


def doubled_pulses(input_rises, output_rises, start=None, stop=None):
    """Input cycles in the window (rise to next rise) with more than one output rising edge."""
    return int(np.sum(_pulses_per_cycle(input_rises, output_rises, start, stop) > 1))


def code_moves(time, codes):
    """(time, old, new) at every change of a sampled code trace."""
    time = np.asarray(time, dtype=float)
    codes = np.asarray(codes)
    if time.shape != codes.shape or time.size < 2:
        raise WaveformError("code trace and time differ in length or are too short")
    change = np.flatnonzero(codes[1:] != codes[:-1]) + 1
    return [(float(time[i]), int(codes[i - 1]), int(codes[i])) for i in change]


def correction_check(moves, errors_before, missing, start, toward, min_error, doubled=0):
    """Verdict of the transistor cycles started off the lock code.

    moves are the code changes of the run, errors_before the fb - ref values
    measured from start until the first move, and toward the sign of the
    move that leads back to the lock code (-1 from a long start). The first
    move after start must go that way, and fb - ref before it must ask for
    it by at least min_error (a long line has fb after ref), so that the
    move is a decision and not noise. Every output pulse must be there once.
    """
    if toward not in (-1, 1):
        raise ValueError(f"toward is {toward!r}, not -1 or 1")
    if not min_error > 0:
        raise ValueError("min_error must be positive")
    moves = [move for move in moves if move[0] > start]
    errors = np.asarray(errors_before, dtype=float)
    errors = errors[np.isfinite(errors)]
    if errors.size == 0:
        return Correction(0, missing, 0, toward, math.nan, "no fb - ref measured before the first move")
    error = float(np.mean(errors))
    reasons = []
    if -toward * error < min_error:
        reasons.append(f"fb - ref before the first move is {error * TO_PS:.1f} ps, not "
                       f"{-toward * min_error * TO_PS:.1f} ps or beyond")
    if not moves:
        reasons.append("the code never moved")
        return Correction(0, missing, 0, toward, error, "; ".join(reasons))
    first = 1 if moves[0][2] > moves[0][1] else -1
    if first != toward:
        reasons.append("first move away from the lock code")
    if missing:
        reasons.append(f"{missing} output pulses missing")
    if doubled:
        reasons.append(f"{doubled} input cycles with a doubled output pulse")
    return Correction(int(not reasons), missing, first, toward, error, "; ".join(reasons))


# ---------------------------------------------------------------------------
# high time at one code and over the dither
# ---------------------------------------------------------------------------

def pulses_between_moves(rises, falls, move_times, settle):
    """Indices of the pulses in each stretch between code moves.

    A pulse that is high across a move, or rises within settle after it,
    belongs to no stretch.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.shape != falls.shape or np.any(falls <= rises):
        raise WaveformError("pulse rises and falls do not pair up")
    bounds = np.concatenate(([-np.inf], np.sort(np.asarray(move_times, dtype=float)), [np.inf]))
    stretches = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = (rises > begin + settle) & (falls < end)
        stretches.append(np.flatnonzero(inside))
    return stretches


def numerical_spread_ps(highs, stretches):
    """Largest peak-to-peak high time at one code, over stretches of two pulses or more."""
    highs = np.asarray(highs, dtype=float)
    spreads = [float(np.ptp(highs[index])) for index in stretches if len(index) >= 2]
    if not spreads or not np.all(np.isfinite(spreads)):
        raise WaveformError("no two pulses at one code to compare")
    return max(spreads) * TO_PS


def steady_codes(samples, decisions):
    """Codes the logic holds from `decisions` logic cycles after LOCKED first rose."""
    flags = [sample.locked for sample in samples]
    if 1 not in flags:
        raise WaveformError("LOCKED never set, so there is no dither")
    first = flags.index(1) + decisions
    if first >= len(samples):
        raise WaveformError("the run ends before the dither settles")
    return [(sample.coarse, sample.fine) for sample in samples[first:]]


def dither_spread_ps(high_by_code, codes):
    """Peak-to-peak of the measured high times over the codes of the dither."""
    codes = sorted(set(codes))
    if not codes:
        raise WaveformError("no dither code")
    missing = [code for code in codes if code not in high_by_code]
    if missing:
        raise WaveformError(f"dither codes without a measured high time: {missing}")
    highs = np.array([high_by_code[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(highs)):
        raise WaveformError("a dither code's high time is not a number")
    return float(np.ptp(highs)) * TO_PS


def wander_ps(cycle_spread, dither_spread):
    """Wander: the larger of the transistor cycles' spread and the dither's."""
    values = [float(cycle_spread), float(dither_spread)]
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise WaveformError(f"wander from {values}: both parts must be measured")
    return max(values)
