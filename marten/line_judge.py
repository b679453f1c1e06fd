# ---------------------------------------------------------------------------
# line_judge.py  Line figures, loads in flight and TDC words
# ---------------------------------------------------------------------------

import math
import re
from typing import NamedTuple

import numpy as np

from marten.core import CORE


class JudgeError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Passes and steps
# ---------------------------------------------------------------------------

class Step(NamedTuple):
    kind: str
    low: tuple
    high: tuple
    step: float


def _pass(table, code):
    if code not in table:
        raise JudgeError(f"no pass measured at code {code}")
    value = table[code]
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
        raise JudgeError(f"pass at code {code} is {value!r}")
    return float(value)


def steps(table, chains):
    """Every adjacent step of the chains, lower code first."""
    result = []
    for kind, runs in chains.items():
        for run in runs:
            for low, high in zip(run, run[1:]):
                result.append(Step(kind, low, high, _pass(table, high) - _pass(table, low)))
    return result


def window_passes(m_rises, windows):
    """First pass (P0 to P1 at m) in each window, NaN where m did not rise twice."""
    rises = np.asarray(m_rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise JudgeError("rises at m must be finite and increasing")
    result = []
    for start, stop in windows:
        if not stop > start:
            raise JudgeError(f"window {start!r} to {stop!r} is empty")
        inside = rises[(rises >= start) & (rises < stop)]
        result.append(inside[1] - inside[0] if inside.size == 2 else math.nan)
    return result


def line_figures(table, chains, core=CORE):
    """pass_min, pass_max, split, monotonic and the largest fine step.

    The coarse step is the mean over the coarse sweep. The largest step is
    taken over the fine chains (pair switch and carry), which hold every
    step between adjacent codes that the bench measures below a coarse step.
    """
    coarse = chains["coarse"][0]
    if len(coarse) < 2:
        raise JudgeError("coarse sweep holds fewer than two codes")
    every = steps(table, chains)
    fine = [step for step in every if step.kind != "coarse"]
    if not fine:
        raise JudgeError("no fine step measured")
    coarse_step = (_pass(table, coarse[-1]) - _pass(table, coarse[0])) / (len(coarse) - 1)
    largest = max(fine, key=lambda step: step.step)
    top = (core.units - 1, core.fine_codes - 1)
    return {
        "pass_min": _pass(table, (0, 0)),
        "pass_max": _pass(table, top),
        "coarse_step": coarse_step,
        "largest_step": largest.step,
        "largest_at": largest.low,
        "split": coarse_step / largest.step if largest.step > 0 else 0.0,
        "monotonic": int(all(step.step > 0 for step in every)),
        "shortest": min(every, key=lambda step: step.step),
    }


# ---------------------------------------------------------------------------
# Loads in flight
# ---------------------------------------------------------------------------

class Verdict(NamedTuple):
    good: bool
    switch: int            # first cycle at the new code, counted from the load, or -1
    labels: str            # o old, n new, ? neither, - no pass
    reason: str


def judge_load(passes, old, new, tolerance=0.25, high_cycles=4):
    """A load in flight from the passes of the cycles around it.

    passes holds the first pass of each cycle, from the cycle before load
    rises (then the cycle in which it rises, and so on) to the last one measured, NaN where no pass was measured. Each
    must match the old or the new code's pass to within tolerance times
    their difference, the line must switch exactly once, while load is
    high, and end at the new code.
    """
    if not math.isfinite(old) or not math.isfinite(new) or old == new:
        raise JudgeError(f"old and new passes {old!r}, {new!r} do not tell the codes apart")
    if len(passes) < high_cycles + 2:
        raise JudgeError(f"{len(passes)} cycles around the load, {high_cycles + 2} needed")
    limit = tolerance * abs(new - old)
    labels = ""
    for value in passes:
        if value is None or not math.isfinite(value):
            labels += "-"
        elif abs(value - old) <= limit:
            labels += "o"
        elif abs(value - new) <= limit:
            labels += "n"
        else:
            labels += "?"
    if labels[0] != "o":
        return Verdict(False, -1, labels, "the cycle before the load is not at the old code")
    if "-" in labels:
        return Verdict(False, -1, labels, "a cycle without a pass")
    if "?" in labels:
        return Verdict(False, -1, labels, "a pass at neither code")
    switch = labels.find("n")
    if switch < 0:
        return Verdict(False, -1, labels, "never loaded")
    if "o" in labels[switch:]:
        return Verdict(False, switch - 1, labels, "back at the old code after loading")
    # a strobe in the last cycle with load high shows in the cycle after
    if switch > high_cycles + 1:
        return Verdict(False, switch - 1, labels, "loaded after load fell")
    return Verdict(True, switch - 1, labels, "")


def pulse_errors(rises_per_cycle, expected=2):
    """Pulses lost or doubled: the distance of each cycle's count from expected."""
    counts = list(rises_per_cycle)
    if not counts:
        raise JudgeError("no cycles counted")
    if any(int(count) != count or count < 0 for count in counts):
        raise JudgeError(f"pulse counts {counts!r} are not whole numbers")
    return int(sum(abs(int(count) - expected) for count in counts))


# ---------------------------------------------------------------------------
# TDC words
# ---------------------------------------------------------------------------

FIRST_PASS = 1            # pass bit while the pulse is on its first pass
TAIL = ("la", "lh", "lb", "x", "xa")
PASS_GUARD = 25e-12       # the pass state may change this close to P1 at the m bit's node


def tail_bits(core=CORE):
    """Bit numbers of the bits after the return taps, by name."""
    return {name: 2 * core.units + 1 + k for k, name in enumerate(TAIL)}


def tdc_path(coarse, core=CORE):
    """Bits of the TDC word in the order the pulse meets them, at coarse code c.

    m, the forward taps before the turning unit (whose own forward tap
    never fires, because its sel is low), the return taps back (the last is
    a), the latched edges la, lh and lb, then x and its delayed copy xa,
    after which the pulse is back at m.
    """
    units = core.units
    forward = [1 + j for j in range(coarse)]
    back = [1 + units + j for j in range(coarse, -1, -1)]
    return [0] + forward + back + list(tail_bits(core).values())


def word_bits(word, core=CORE):
    if isinstance(word, str):
        if len(word) != core.tdc_bits or set(word) - {"0", "1"}:
            raise JudgeError(f"TDC word {word!r} is not {core.tdc_bits} binary digits")
        return [int(digit) for digit in reversed(word)]
    bits = list(word)
    if len(bits) != core.tdc_bits or any(bit not in (0, 1, True, False) for bit in bits):
        raise JudgeError(f"TDC word of {len(bits)} bits, {core.tdc_bits} expected")
    return [int(bit) for bit in bits]


def segments(bits, path):
    """Runs of high bits along the circular path, each a list of bit numbers."""
    high = [bits[bit] == 1 for bit in path]
    if all(high):
        return [list(path)]
    start = high.index(False)
    order = path[start:] + path[:start]
    runs, current = [], []
    for bit in order:
        if bits[bit]:
            current.append(bit)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    return runs


class Reading(NamedTuple):
    good: bool
    reason: str


def judge_word(word, levels, uncertain, expected_pass, coarse, core=CORE):
    """One TDC word against the nodes it sampled.

    levels are the node levels at each flop's sampling edge and uncertain
    marks nodes with an edge too close to it to be judged, both by bit
    number, the pass bit included. The word must show one covered segment
    (a stale run of the tail beside a pulse back at the head of the line is
    allowed, as the encoder reads it). A run made only of uncertain bits may
    read either way, so it is not counted: beside a settled run it does not
    split the word, and alone it leaves the word blind, because the same
    sample may read all zero. The word must also agree with every node that
    was settled, and carry the pass bit of the pulse's pass. expected_pass is
    None while the pulse enters m for the second time, where the pass state
    changes by design.
    """
    bits = word_bits(word, core)
    if len(levels) != core.tdc_bits or len(uncertain) != core.tdc_bits:
        raise JudgeError("levels or uncertain marks do not cover the word")
    units = core.units
    path = tdc_path(coarse, core)
    stale = set(tail_bits(core).values())
    head = {0} | {1 + j for j in range(units)}

    outside = [bit for bit in range(core.tdc_bits - 1) if bits[bit] and bit not in path]
    if outside:
        return Reading(False, f"bits {outside} beyond the turning unit")
    runs = [run for run in segments(bits, path) if not all(uncertain[bit] for bit in run)]
    if not runs:
        return Reading(False, "blind")
    if len(runs) > 1:
        live = [run for run in runs if not set(run) <= stale]
        old = [run for run in runs if set(run) <= stale]
        if not (len(live) == 1 and len(old) == 1 and set(live[0]) & head):
            return Reading(False, f"{len(runs)} covered segments")
    wrong = [bit for bit in range(core.tdc_bits)
             if not uncertain[bit] and bits[bit] != int(bool(levels[bit]))]
    if wrong:
        return Reading(False, f"bits {wrong} differ from their nodes")
    if expected_pass is not None and bits[core.tdc_bits - 1] != expected_pass:
        return Reading(False, "pass bit wrong")
    return Reading(True, "")


def tdc_nodes(netlist, core=CORE):
    """Node sampled by each TDC bit and the clock of its flop, as vector names.

    The flops of coarse_line are found by their q net (tdcN); their ports
    are d, clk, q, vdd, vss. A d net that is a port of coarse_line is named
    at the core's level, anything else inside the coarse_line instance.
    """
    text = re.sub(r"\n\+", " ", netlist)
    header = re.search(r"^\.subckt\s+coarse_line\s+(.*)$", text, re.M | re.I)
    if not header:
        raise JudgeError("no coarse_line subcircuit in the netlist")
    ports = header.group(1).split()
    body = text[header.end():]
    ends = re.search(r"^\.ends", body, re.M | re.I)
    body = body[:ends.start()] if ends else body
    nodes = {}
    for line in body.splitlines():
        words = line.split()
        if (len(words) >= 7 and words[0].lower().startswith("x") and re.fullmatch(r"tdc\d+", words[3])
                and "flop" in words[6].lower()):
            nodes[int(words[3][3:])] = (words[1], words[2])
    missing = [bit for bit in range(core.tdc_bits) if bit not in nodes]
    if missing:
        raise JudgeError(f"no flop drives TDC bits {missing[:6]}")

    def vector(node):
        return f"xdut.{node}" if node in ports else f"xdut.xcoarse.{node}"
    return {bit: (vector(d), vector(clock)) for bit, (d, clock) in nodes.items()}


def expected_pass(instant, m_rises, m_falls, guard=PASS_GUARD):
    """Pass bit of the admitted pulse at an instant, from its two visits to the m bit's node.

    The first-pass state is cleared as P1 enters m, and its bit follows the
    m bit. While the m bit is high the encoder takes the pulse as on its
    second pass whatever the pass bit says, so the bit is judged outside
    those visits only: FIRST_PASS between them, the other value after the
    second, each from guard beyond its edge. None elsewhere.
    """
    if len(m_rises) < 2 or len(m_falls) < 2:
        raise JudgeError(f"{len(m_rises)} rises and {len(m_falls)} falls at m, two of each expected")
    if not m_rises[0] < m_falls[0] < m_rises[1] < m_falls[1]:
        raise JudgeError("edges at m out of order")
    if m_falls[0] + guard < instant < m_rises[1] - guard:
        return FIRST_PASS
    if instant > m_falls[1] + guard:
        return 1 - FIRST_PASS
    return None


# ---------------------------------------------------------------------------
# Encoder start
# ---------------------------------------------------------------------------

def word_value(bits):
    """The TDC word as a number, bit 0 first."""
    return sum(int(bit) << index for index, bit in enumerate(bits))


def encoder_errors(readings, coarse, pass_zero, coarse_step, encoder_class, core=CORE):
    """Start code error of each TDC word through the encoder, in fine steps.

    readings holds (period, bits): the input period that the acquisition
    stood for (the admitted input edge to the sampling one) and the word
    read. FIXED is the pass at code 0 in fine steps of the mean coarse step,
    rounded as its register holds it, and the target is the code whose pass
    is half the period. Words that found nothing and targets outside the
    code range are left out; if none is left the check cannot run.
    """
    for name, value in (("pass at code 0", pass_zero), ("coarse step", coarse_step)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise JudgeError(f"{name} is {value!r}")
    step = coarse_step / core.fine_codes
    encoder = encoder_class(round(pass_zero / step))
    top = core.units * core.fine_codes - 1
    errors = []
    for period, bits in readings:
        if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
            raise JudgeError(f"period {period!r}")
        target = (period / 2 - pass_zero) / step
        found, _, start = encoder.encode(word_value(word_bits(bits, core)), coarse)
        if found and 0 <= target <= top:
            errors.append((period, start - target))
    if not errors:
        raise JudgeError("no TDC word with a target inside the code range")
    return errors


def worst_error(errors):
    """The error of largest size, with its sign."""
    if not errors:
        raise JudgeError("no start error to judge")
    return max((error for _, error in errors), key=abs)


TREE_LIMIT = 1.0e-9       # longest clock tree delay from tdc_clk to a flop
Q_SETTLE = 0.2e-9         # a flop's q is read no sooner than this after its clock edge


def read_settled(read, clock_edges, settle=Q_SETTLE):
    """Whether the word read at read comes after every flop's clock edge and q's settling."""
    edges = list(clock_edges)
    if not edges or any(edge is None or not math.isfinite(edge) for edge in edges):
        raise JudgeError(f"flop clock edges missing: {edges[:4]!r}")
    if read is None or not math.isfinite(read):
        raise JudgeError(f"read instant {read!r}")
    return read >= max(edges) + settle


def clock_follows(sampling, instant, limit=TREE_LIMIT):
    """Whether tdc_clk at instant is the clock of its own sampling edge.

    It must come after that edge and within the clock tree's delay of it; a
    clock from another edge means the sequence ran off its edges.
    """
    for name, value in (("sampling edge", sampling), ("tdc_clk edge", instant)):
        if value is None or not math.isfinite(value):
            raise JudgeError(f"{name} missing: {value!r}")
    return sampling < instant < sampling + limit
