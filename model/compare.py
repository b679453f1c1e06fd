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
DECISIONS = 4               # logic cycles locked and within band that confirm a lock
PER_DECISION = 4            # input cycles a logic cycle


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
# Lock count
# ---------------------------------------------------------------------------

def lock_cycles(errors, locked, band):
    """First input cycle from which the logic is LOCKED and the pass error within band to the end.

    This is the shared count with the lock flag held from the count on,
    confirmed by DECISIONS logic cycles before the end of the run. A lock
    too near the end to be confirmed has no count (None), as has a run that
    never locks.
    """
    errors, locked = list(errors), list(locked)
    if len(errors) != len(locked):
        raise CompareError(f"{len(errors)} errors against {len(locked)} lock flags")
    count = lock_count([error if flag else None for error, flag in zip(errors, locked)], locked, band)
    if count is None or len(errors) - count < DECISIONS * PER_DECISION:
        return None
    return count


def first_move(codes, start_code):
    """(index, sign) of the first code that differs from start_code, or None."""
    for index, code in enumerate(codes):
        if code != start_code:
            return index, int(np.sign(code - start_code))
    return None


# ---------------------------------------------------------------------------
# Transistor run
# ---------------------------------------------------------------------------

def cycle_pulses(input_edges_s, m_rises_s, out_rises_s):
    """First pass and output pulse count of every whole input cycle.

    A cycle runs from one input edge to the next. Its pass is the second
    rise at m less the first; a cycle with other than two rises at m has no
    pass (None).
    """
    edges = _increasing(input_edges_s, "input edges")
    m_rises = _increasing(m_rises_s, "rises at m")
    out_rises = _increasing(out_rises_s, "output rises")
    if edges.size < 2:
        raise CompareError(f"{edges.size} input edges, no whole cycle")
    passes, outputs = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = m_rises[(m_rises >= begin) & (m_rises < end)]
        passes.append(float(inside[1] - inside[0]) if inside.size == 2 else None)
        outputs.append(int(np.count_nonzero((out_rises >= begin) & (out_rises < end))))
    return passes, outputs


def transistor_settling(records, logic_edges_s, input_edges_s, passes, outputs, period_s,
                        band_s, fine_step_s, start_code, cycles, stopped=False):
    """Lock count, final code and first move of a transistor run started in LOCKED.

    Record k of the trace is taken at logic_edges_s[k]. The wrapper holds
    the preset through the first logic edge, so record 0 must show it, and
    cycle 0 is the input cycle that holds logic edge 1, as in the model. The
    pass error of a cycle is its pass less half the period, and the lock
    flag of a cycle is that of the last logic edge before it ends. Only
    cycles 0 to cycles - 1 are judged, so that the figures do not depend on
    the run's slack. The first move is right when its sign is against the
    mean pass error of the cycles before it (the first whole cycle after
    the preset is loaded is left out), and that error is at least one fine
    step. A run that the bench stopped on the logic's relock (stopped) is
    judged over the whole cycles it holds, up to cycles.
    """
    edges = _increasing(input_edges_s, "input edges")
    logic = _increasing(logic_edges_s, "logic edges")
    if len(passes) != edges.size - 1 or len(outputs) != edges.size - 1:
        raise CompareError(f"{len(passes)} passes and {len(outputs)} output counts "
                           f"against {edges.size - 1} cycles")
    for value in passes:
        if value is not None and not (isinstance(value, float) and math.isfinite(value)):
            raise CompareError(f"pass {value!r}")
    if not (period_s > 0 and band_s > 0 and fine_step_s > 0 and cycles > DECISIONS * PER_DECISION):
        raise CompareError(f"period {period_s!r}, band {band_s!r}, fine step {fine_step_s!r} "
                           f"or {cycles!r} cycles")
    if abs(logic.size - len(records)) > 1:
        raise CompareError(f"{len(records)} logic records against {logic.size} clk_div4 edges")
    count = min(logic.size, len(records))
    if count < 2:
        raise CompareError(f"{count} logic edges, the preset and one decision needed")
    records, logic = records[:count], logic[:count]
    if records[0]["code"] != start_code or records[0]["state"] != "LOCKED":
        raise CompareError(f"the first record is {records[0]['state']} at code {records[0]['code']}, "
                           f"not the preset LOCKED at {start_code}")

    # cycles of the count
    origin = int(np.searchsorted(edges, logic[1], side="right")) - 1
    if origin < 0:
        raise CompareError("logic edge 1 comes before the first input edge")
    if stopped:
        cycles = min(cycles, len(passes) - origin)
        if cycles <= DECISIONS * PER_DECISION:
            raise CompareError(f"the run stopped {cycles} whole input cycles after the step")
    if origin + cycles > len(passes):
        raise CompareError(f"{len(passes) - origin} whole input cycles after the step, {cycles} needed")
    end = edges[origin + cycles]
    if logic[-1] < end - PER_DECISION * period_s:
        raise CompareError("the logic trace ends before the run")
    errors, locked = [], []
    for n in range(origin, origin + cycles):
        errors.append(None if passes[n] is None else passes[n] - period_s / 2)
        last = int(np.searchsorted(logic, edges[n + 1])) - 1
        locked.append(last >= 0 and records[last]["locked"])
    window = outputs[origin:origin + cycles]

    # final code
    judged = [record for record, edge in zip(records, logic) if edge < end]
    final = float(np.mean([record["code"] for record in judged[-FINAL_CYCLES:]]))

    # first move
    moved = first_move([record["code"] for record in judged[1:]], start_code)
    right, error_before = 0, math.nan
    if moved is not None:
        index, sign = moved[0] + 1, moved[1]
        begin = int(np.searchsorted(edges, logic[0], side="right")) + 1
        stop = int(np.searchsorted(edges, logic[index]))
        before = [passes[n] - period_s / 2 for n in range(begin, stop) if passes[n] is not None]
        if before:
            error_before = float(np.mean(before))
            right = int(abs(error_before) >= fine_step_s and sign == -np.sign(error_before))

    return {"cycles": lock_cycles(errors, locked, band_s), "code": final,
            "first_move_right": right, "error_before_s": error_before,
            "first_move_edge": moved[0] + 1 if moved else None,
            "missing": sum(1 for n in window if n == 0), "doubled": sum(1 for n in window if n > 1),
            "no_pass": sum(1 for value in errors if value is None), "origin": origin,
            "judged": cycles}


def _increasing(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
        raise CompareError(f"{name} are not finite increasing times")
    return array


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def counted_cycles(measured, run_cycles, limit):
    """Transistor count of the comparison; a lock that the run did not confirm counts past the limit."""
    if measured is not None:
        return measured
    return max(run_cycles, limit + 1)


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
    line. A model run that never locks has no figure and fails; the
    transistor count of a run that does not lock is given by the caller.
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
