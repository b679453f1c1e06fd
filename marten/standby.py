# ---------------------------------------------------------------------------
# standby.py  Standby entry, hold and relock figures
# ---------------------------------------------------------------------------

import math

import numpy as np

from marten.waveform import WaveformError, check_edges, check_trace

TO_PS = 1e12


def standby_window(clock_rises, run_fall, exit_acquire):
    """Window in which standby holds the line: second input edge after run falls, to the exit's acquire.

    The input pulse whose fall first samples run low is still admitted, and
    its passes end before the input edge after it.
    """
    clock_rises = check_edges(clock_rises, "input edges")
    after = clock_rises[clock_rises > run_fall]
    if after.size < 2:
        raise WaveformError("fewer than two input edges after run fell")
    start = float(after[1])
    if not exit_acquire > start:
        raise WaveformError("the exit's acquire comes before the standby window opens")
    return start, float(exit_acquire)


def cycles_in(clock_rises, start, stop):
    """Input edges in (start, stop]."""
    clock_rises = check_edges(clock_rises, "input edges")
    return int(np.sum((clock_rises > start) & (clock_rises <= stop)))


def last_high_error_ps(out_rises, out_falls, reference, window):
    """High time of the last output pulse before the window against the mean of those in reference, in ps.

    reference is (start, stop) of the pulses taken as whole. A last pulse
    that never falls before the window closes counts as high to its end.
    """
    out_rises = check_edges(out_rises, "output rises")
    out_falls = check_edges(out_falls, "output falls")
    start, stop = window
    highs = []
    for rise in out_rises[(out_rises >= reference[0]) & (out_rises < reference[1])]:
        falls = out_falls[out_falls > rise]
        if falls.size and falls[0] < reference[1]:
            highs.append(falls[0] - rise)
    if not highs:
        raise WaveformError("no whole output pulse in the reference window")
    before = out_rises[out_rises < start]
    if before.size == 0 or before[-1] < reference[1]:
        raise WaveformError("no output pulse between the reference and the standby window")
    last = before[-1]
    falls = out_falls[out_falls > last]
    fall = falls[0] if falls.size and falls[0] < stop else stop
    return abs(float(fall - last) - float(np.mean(highs))) * TO_PS


def codes_held(time, codes, kept, start, stop):
    """1 when every sample of the code trace in [start, stop] equals kept."""
    time, codes = check_trace(time, codes)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise WaveformError("no code sample in the standby window")
    return int(np.all(codes[inside] == kept))


def settled_from(ref_edges, phase_errors, band, after):
    """First reference edge after `after` from which the pass error stays within band to the end, or NaN.

    phase_errors are fb - ref, one for each ref edge. fb leaves after two
    passes, so the pass error (first pass less half the period), which the
    model's lock count bounds, is half of fb - ref.
    """
    ref_edges = check_edges(ref_edges, "ref edges")
    phase_errors = np.asarray(phase_errors, dtype=float)
    if phase_errors.shape != ref_edges.shape:
        raise WaveformError("one phase error is needed for each ref edge")
    if not band > 0:
        raise ValueError("band must be positive")
    later = ref_edges > after
    edges, values = ref_edges[later], phase_errors[later] / 2
    within = np.abs(np.nan_to_num(values, nan=np.inf)) <= band
    if within.size == 0 or not within[-1]:
        return math.nan
    outside = np.flatnonzero(~within)
    return float(edges[outside[-1] + 1 if outside.size else 0])


def relock_cycles(clock_rises, request, settled, locked_rise):
    """Input cycles from the exit request to the cycle from which the pass error stays settled.

    The cycle counts when LOCKED is set again (locked_rise) by the end of the
    run; otherwise the count is NaN.
    """
    if math.isnan(settled) or math.isnan(locked_rise) or locked_rise <= request:
        return math.nan
    return float(cycles_in(clock_rises, request, settled))


def deviation_pct(time, signal, reference, start, stop):
    """Largest |signal - reference| in [start, stop], in percent of reference."""
    time, signal = check_trace(time, signal)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise WaveformError("no sample in the window")
    if not reference > 0:
        raise ValueError("reference must be positive")
    return float(np.max(np.abs(signal[inside] - reference)) / reference * 100)


def bus_writes(log):
    """(cycle, address, data, time in s) of every register write the loop wrapper reports."""
    writes = []
    for line in log.splitlines():
        words = line.partition("loop_logic: bus write ")[2].split()
        if not words:
            continue
        if len(words) != 8 or words[0::2] != ["cycle", "addr", "data", "time_ps"]:
            raise WaveformError(f"bus write record not read: {line.strip()!r}")
        try:
            cycle, address, data, when = (int(word) for word in words[1::2])
        except ValueError:
            raise WaveformError(f"bus write record not read: {line.strip()!r}") from None
        writes.append((cycle, address, data, when * 1e-12))
    return writes
