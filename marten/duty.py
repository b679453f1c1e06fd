# ---------------------------------------------------------------------------
# duty.py  Output duty left after calibration, with each path's delay
# ---------------------------------------------------------------------------
"""Duty at clk_out once the loop has nulled fb against the next ref.

Input cycle k starts at the input pulse's rise at p_in. Its pulse enters m
(P0), raises clk_out, leaves the line at x, re-enters m (P1), lowers
clk_out, leaves at x again and reaches the detector at fb, against the next
input pulse at ref. With E = fb - ref at the code held, calibration moves
each pass by -E/2, so the high time it leaves is H - E/2 and

    duty = (H - E/2) / T.

The path delays are taken at each edge pair: d_in (p_in to m), d_rec (x to
m), d_fb (x to fb), d_ref (p_in to ref), d_set (m to clk_out rising) and
d_reset (m to clk_out falling).
"""

import numpy as np

NAMES = ("in", "m", "x", "ref", "fb", "out_rise", "out_fall")
PATHS = ("d_in", "d_rec", "d_fb", "d_ref", "d_set", "d_reset")


class DutyError(ValueError):
    pass


def _first_after(times, after, before, what):
    hits = times[(times > after) & (times < before)]
    if hits.size == 0:
        raise DutyError(f"no {what} between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return float(hits[0])


def _count(times, start, stop):
    return int(np.count_nonzero((times >= start) & (times < stop)))


def cycle(edges, start, stop):
    """Times and delays of the input cycle from one p_in rise to the next."""
    m0 = _first_after(edges["m"], start, stop, "P0 at m")
    x1 = _first_after(edges["x"], m0, stop, "first pass at x")
    m1 = _first_after(edges["m"], x1, stop, "P1 at m")
    rise = _first_after(edges["out_rise"], m0, m1, "clk_out rise before P1")
    fall = _first_after(edges["out_fall"], m1, np.inf, "clk_out fall after P1")
    x2 = _first_after(edges["x"], m1, np.inf, "second pass at x")
    fb = _first_after(edges["fb"], x2, np.inf, "fb after the second pass")
    ref = _first_after(edges["ref"], stop, np.inf, "ref of the next input pulse")
    if not 0 < fall - rise < stop - start:
        raise DutyError(f"clk_out high for {(fall - rise) * 1e9:.3f} ns in the cycle at {start * 1e9:.3f} ns")
    if _count(edges["m"], start, stop) != 2:
        raise DutyError(f"{_count(edges['m'], start, stop)} pulses at m in the cycle at {start * 1e9:.3f} ns, not 2")
    if _count(edges["out_rise"], start, stop) != 1:
        raise DutyError(f"{_count(edges['out_rise'], start, stop)} clk_out rises in the cycle at {start * 1e9:.3f} ns")
    return {
        "high": fall - rise,
        "error": fb - ref,
        "d_in": m0 - start, "d_rec": m1 - x1, "d_fb": fb - x2, "d_ref": ref - stop,
        "d_set": rise - m0, "d_reset": fall - m1,
    }


def calibrated_duty(edges, period, window):
    """Mean duty and path delays over the input cycles that start inside window.

    edges maps each of NAMES to its rising (or, for out_fall, falling) edge
    times. Every cycle needs the next input rise, so the last one in the run
    is not taken.
    """
    missing = [name for name in NAMES if name not in edges]
    if missing:
        raise DutyError(f"edges missing: {', '.join(missing)}")
    edges = {name: np.asarray(edges[name], dtype=float) for name in NAMES}
    if not period > 0:
        raise DutyError(f"period {period!r} is not positive")
    starts = edges["in"][(edges["in"] >= window[0]) & (edges["in"] < window[1])]
    later = edges["in"][edges["in"] > starts[-1]] if starts.size else np.array([])
    if starts.size == 0 or later.size == 0:
        raise DutyError("no whole input cycle inside the window")
    bounds = list(starts) + [float(later[0])]
    spacing = np.diff(bounds)
    if np.any(np.abs(spacing - period) > 0.01 * period):
        raise DutyError(f"input rises {spacing * 1e9} ns apart, not one period of {period * 1e9:.4f} ns")
    cycles = [cycle(edges, start, stop) for start, stop in zip(bounds[:-1], bounds[1:])]
    mean = {name: float(np.mean([c[name] for c in cycles])) for name in ("high", "error") + PATHS}
    mean["duty"] = (mean["high"] - mean["error"] / 2) / period
    mean["cycles"] = len(cycles)
    return mean
