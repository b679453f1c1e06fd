# ---------------------------------------------------------------------------
# compare.py  Logic trace of a transistor run against the model
# ---------------------------------------------------------------------------

import math
import re

import numpy as np

from model.count import lock_count

STATES = ("RESET", "ACQUIRE", "SEARCH", "LOCKED", "STANDBY", "FAIL")
MARK = "loop_logic: cycle"
RECORD = re.compile(r"loop_logic: cycle (\d+) state (\w+) locked ([01]) coarse (\d+) fine (\d+) load ([01])\b")
FINAL_CYCLES = 4            # logic cycles averaged for the final code


class CompareError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Trace
# ---------------------------------------------------------------------------

def parse_trace(text):
    """Records of the wrapper's +trace_logic output, one a logic cycle.

    ngspice's progress output can precede a record on the same line, so a
    record is found anywhere in a line. A line that carries the mark but no
    whole record, an unknown state, a code out of range or a cycle out of
    order fails.
    """
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        if MARK not in line:
            continue
        found = RECORD.search(line)
        if not found:
            raise CompareError(f"line {number}: garbled trace record: {line.strip()!r}")
        cycle, state, locked, coarse, fine, load = found.groups()
        cycle, coarse, fine = int(cycle), int(coarse), int(fine)
        if state not in STATES:
            raise CompareError(f"line {number}: unknown state {state}")
        if coarse > 15 or fine > 31:
            raise CompareError(f"line {number}: code ({coarse}, {fine}) out of range")
        if records and cycle != records[-1]["cycle"] + 1:
            raise CompareError(f"line {number}: cycle {cycle} after {records[-1]['cycle']}")
        records.append({"cycle": cycle, "state": state, "locked": locked == "1",
                        "code": 32 * coarse + fine, "load": load == "1"})
    if not records:
        raise CompareError("no trace record")
    return records


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settling(records, logic_edges_s, input_edges_s, high_times_s, period_s, step_s, band_s):
    """Input cycles from the step to lock, and the final code, of a transistor run.

    input_edges_s are the input's rising edges and high_times_s the high time
    of the cycle that each begins (the first pass). Record k of the trace is
    taken at logic_edges_s[k], the k-th rising edge of clk_div4, which lags
    its input edge by the divider, so a logic edge counts for the input cycle
    that it lies in. The pass error is the high time less half the period,
    and cycles count from the first input edge at or after step_s.
    """
    edges = np.asarray(input_edges_s, dtype=float)
    highs = np.asarray(high_times_s, dtype=float)
    logic = np.asarray(logic_edges_s, dtype=float)
    if edges.size != highs.size or edges.size < 8:
        raise CompareError(f"{edges.size} input edges against {highs.size} high times")
    if not np.all(np.isfinite(highs)) or np.any(np.diff(edges) <= 0) or np.any(np.diff(logic) <= 0):
        raise CompareError("edges not increasing or high times not finite")
    if not (period_s > 0 and band_s > 0):
        raise CompareError(f"period {period_s!r} or band {band_s!r}")
    if not 0 <= logic.size - len(records) <= 1:
        raise CompareError(f"{len(records)} logic records against {logic.size} clk_div4 edges")
    first = int(np.searchsorted(edges, step_s - 0.01 * period_s))
    if first >= edges.size - 4:
        raise CompareError("the step is at the end of the run")

    errors, locked = [], []
    for n in range(first, edges.size):
        errors.append(float(highs[n] - period_s / 2))
        end = edges[n + 1] if n + 1 < edges.size else edges[n] + period_s
        index = int(np.searchsorted(logic[:len(records)], end)) - 1
        locked.append(index >= 0 and records[index]["locked"])
    if logic[:len(records)][-1] < edges[-1] - 4 * period_s:
        raise CompareError("the logic trace ends before the run")
    cycles = lock_count(errors, locked, band_s)
    codes = [record["code"] for record in records[-FINAL_CYCLES:]]
    return cycles, float(np.mean(codes))


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def percent_error(model, transistor):
    """|model - transistor| in percent of the transistor figure."""
    if not (isinstance(model, (int, float)) and isinstance(transistor, (int, float))):
        raise CompareError(f"no error of {model!r} against {transistor!r}")
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0:
        raise CompareError(f"no error of {model!r} against {transistor!r}")
    return 100.0 * abs(model - transistor) / transistor


def compare(model, transistor, start_code):
    """Errors of the model's lock cycles and final code against the transistor run.

    The code error is taken on the move that the step causes (final code
    less the code before the step), so that it does not shrink with a long
    line. A run that never locks has no figure and fails.
    """
    for side, figures in (("model", model), ("transistor", transistor)):
        if figures.get("cycles") is None:
            raise CompareError(f"the {side} run did not lock")
    move_model = float(model["code"]) - start_code
    move_transistor = float(transistor["code"]) - start_code
    if move_transistor == 0:
        raise CompareError("the transistor code did not move with the step")
    return {
        "cycles_error_pct": percent_error(float(model["cycles"]), float(transistor["cycles"])),
        "code_error_pct": 100.0 * abs(move_model - move_transistor) / abs(move_transistor),
    }
