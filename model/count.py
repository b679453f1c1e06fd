# ---------------------------------------------------------------------------
# count.py  Lock and relock counts in input cycles
# ---------------------------------------------------------------------------
"""One definition of lock time, shared by the model bench and the logic bench.

Input cycle n carries the pass error e_n (the first pass less half the
period, in any unit) and the logic's lock flag after the last logic edge at
or before it. After reset release, cycle 0 starts with the logic edge that
first samples the release; a release later in the logic cycle adds up to
three input cycles, which the logic bench's own timing includes. After a
standby exit request, cycle 0 is the cycle in which the request falls, one
to four input cycles before the edge that samples it. The lock count is the
first cycle from which |e_n| stays within the band to the end of the run,
with the lock flag set at the end and never dropped from that cycle on. A run that ends outside the
band or unlocked has no count (None).
"""

import math

LOCK_BAND_STEPS = 2


class CountError(ValueError):
    pass


def lock_count(errors, locked, band):
    errors, locked = list(errors), list(locked)
    if len(errors) != len(locked):
        raise CountError(f"{len(errors)} errors against {len(locked)} lock flags")
    if not (isinstance(band, (int, float)) and math.isfinite(band) and band >= 0):
        raise CountError(f"band {band!r}")
    for index, value in enumerate(errors):
        if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise CountError(f"error at cycle {index} is {value!r}")
    if not errors or not locked[-1]:
        return None
    first = None
    for n in range(len(errors) - 1, -1, -1):
        if errors[n] is None or abs(errors[n]) > band:
            break
        first = n
    if first is None:
        return None
    if any(locked[n] and not locked[n + 1] for n in range(first, len(locked) - 1)):
        return None
    return first


def flag_rise(locked):
    """The cycle from which the lock flag stays set to the end of the run, or None.

    This is when STATUS.locked last rises, which may come after the lock
    count: the count needs the flag set only at the end.
    """
    locked = list(locked)
    if any(not isinstance(flag, (bool, int)) for flag in locked):
        raise CountError("lock flags must be booleans")
    if not locked or not locked[-1]:
        return None
    rise = len(locked) - 1
    while rise > 0 and locked[rise - 1]:
        rise -= 1
    return rise


def input_cycles(entries, offset, per_edge=4):
    """Per-input-cycle errors and lock flags from a per-logic-edge trace.

    entries holds (error, locked) after each logic edge, the first edge
    offset input cycles after cycle 0. The cycles before the first edge have
    no error and no lock flag.
    """
    if offset < 0 or per_edge < 1:
        raise CountError(f"offset {offset} or {per_edge} cycles an edge")
    errors, locked = [None] * offset, [False] * offset
    for error, flag in entries:
        errors += [error] * per_edge
        locked += [bool(flag)] * per_edge
    return errors, locked
