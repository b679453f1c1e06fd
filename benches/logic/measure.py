# ---------------------------------------------------------------------------
# measure.py  Lock time and dither from a logic-cycle trace
# ---------------------------------------------------------------------------

import math


class TraceError(ValueError):
    pass


def _checked(errors):
    values = list(errors)
    if not values:
        raise TraceError("empty trace")
    for index, value in enumerate(values):
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TraceError(f"trace entry {index} is {value!r}")
    return values


def decode(coarse_bits, fine_bits):
    """(c, f) from the coarse and fine buses, or None for an illegal bus.

    coarse[j] = (c > j) with coarse[15] always 0; fine[15] picks the pair and
    fine[14:0] is a thermometer of f mod 16.
    """
    if not (0 <= coarse_bits < 1 << 16 and 0 <= fine_bits < 1 << 16):
        return None
    coarse = bin(coarse_bits).count("1")
    if coarse_bits != (1 << coarse) - 1 or coarse > 15:
        return None
    low = fine_bits & 0x7FFF
    count = bin(low).count("1")
    if low != (1 << count) - 1:
        return None
    return coarse, 16 * (fine_bits >> 15) + count


def lock_cycle(errors, bound, start=0):
    """Cycles from start until the pass error stays within bound.

    errors[i] is the pass error (in fine steps) of the code in use after
    logic edge i. The answer counts edges from start, or is None when the
    error is outside the bound at the end of the trace.
    """
    values = _checked(errors)
    if not (isinstance(bound, (int, float)) and bound >= 0):
        raise TraceError(f"bound {bound!r}")
    if not 0 <= start < len(values):
        raise TraceError(f"start {start} outside the trace of {len(values)}")
    settled = None
    for index in range(len(values) - 1, start - 1, -1):
        if abs(values[index]) > bound:
            break
        settled = index
    return None if settled is None else settled - start


def code_span(codes):
    """Largest minus smallest code, the dither of a locked loop."""
    values = _checked(codes)
    return max(values) - min(values)


def moves_in_a_row(codes):
    """Longest run of moves in one direction over a code trace."""
    values = _checked(codes)
    longest = run = 0
    direction = 0
    for previous, current in zip(values, values[1:]):
        if current == previous:
            continue
        sign = 1 if current > previous else -1
        run = run + 1 if sign == direction else 1
        direction = sign
        longest = max(longest, run)
    return longest
