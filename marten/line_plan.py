# ---------------------------------------------------------------------------
# line_plan.py  Cases of the line bench and their input timing
# ---------------------------------------------------------------------------

from typing import NamedTuple

from marten.core import CORE
from marten.line import estimate

START = 3.5e-9                     # first input edge of a run, 2 ns after reset release
STATIC_START = 2.5e-9              # first edge of the passes, 1 ns after reset release
CODE_LEAD = 0.9e-9                 # code bus set this long before its pulse
NOW_DELAY = 0.1e-9                 # load_now after the code bus
# load_now pulse: the code latch takes 0.49 ns from load_now to the fine
# enables at the typical corner (code_latch_tb), and a 0.2 ns pulse left the
# fine codes and the coarse codes above 8 unloaded (line bench, typical)
NOW_WIDTH = 0.65e-9
GAP = 0.3e-9                       # idle after a pulse's second pass
# The passes' pulses are spaced by the upper estimate below, which already
# leaves a tenth of the pass after the second pass has left x
STATIC_GAP = 0.1e-9
MARGIN = 1.1                       # on the upper pass estimates of marten.line

# Pass at code 0 and coarse step of a straight line through every pass that
# the line bench measured in the sign-off run of .ci/run (schematic); the
# passes lie within 1.1 / 0.7 / 2.3 % of it (typical / slow / fast). The
# input pulses are spaced by it with LINE_MARGIN, and a corner that it does
# not list falls back to marten.line's wider estimate. A line that has
# become slower shows as a pulse count at m.
LINE_ESTIMATE = {"typical": (0.624e-9, 0.1768e-9), "slow": (0.901e-9, 0.2420e-9),
                 "fast": (0.444e-9, 0.1382e-9)}
LINE_MARGIN = 1.05
IDLE_STEP = 0.5e-9                 # code steps at idle
LOAD_CYCLES = 2                    # load high over half a logic cycle, as the logic drives it
LOAD_GAP = 2                       # and low over the other half
FLIGHT_CODES = (0, 1, 2)
# 2L - T of each load in turn, the loads alternately up and down: both
# ends and the middle are met in both directions
FLIGHT_OFFSETS = (-0.6e-9, 0.6e-9, -0.3e-9, 0.3e-9, 0.0, -0.6e-9, 0.6e-9, 0.0)
LOAD_DELAYS = (0.1e-9, 0.5e-9, 0.9e-9)     # load after the input edge, up to the logic's 1.0 ns
# P0 reaches m 0.30 / 0.39 / 0.53 ns after the input edge (fast / typical /
# slow, flight case of the sign-off run), and the code latch closes its load
# input as first rises just after. A load that rises inside this window may
# be taken by that P0 or by the next one.
TAKE_WINDOW = (0.25e-9, 0.7e-9)

# P1 of a cycle must have left m before P0 of the next one enters, so a
# period is never shorter than the longer pass of a load plus this.
MERGE_CLEARANCE = 0.45e-9

# The input never runs faster than 500 MHz plus a 5% step, so 2L - T is
# taken only as far as this period allows. The table gives what was reached.
PERIOD_MIN = 1.9e-9

# The logic reads the TDC only after a load_now of fine code 0, so the
# samples are taken at that code.
TDC_CODE_COARSE = 2
TDC_STEP_FRACTION = 0.5            # sample spacing, in coarse steps
TDC_FIRST = 0.8e-9                 # earliest sample after the admitted edge
# steer's sequencer flops are transparent only while p_in is high, so every
# input pulse keeps the full pulse_gen width
TDC_HIGH = 0.4e-9
SEQUENCE = 0.8e-9                  # input edges of the acquisition sequence
TDC_LAST_CLEAR = 0.1e-9            # last sample this far before the second pass ends at m
# The word is read at least this long after its sampling edge. At the slow
# corner the flops are clocked 0.76 ns after the input edge (steer's tdc_clk
# and the tree) and q settles about 0.15 ns later; read at SEQUENCE, the late
# samples gave the word from before their own clock.
TDC_READ = 1.2e-9
# steer's sequencer takes acquire while p_in is high: 0.10 to 0.26 ns (fast),
# 0.14 to 0.36 ns (typical) and 0.20 to 0.50 ns (slow) after clk_in, which
# follows the source edge through the clock buffer (the loop bench's line
# runs). acquire is changed 0.65 ns after the source edge, between that p_in
# and the next one: at 0.4 ns it changed inside the slow corner's p_in, the
# clear edge armed, and every later sample was one edge early (line bench).
ACQUIRE_SHIFT = 0.65e-9


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def anchors(core=CORE):
    """Lowest, middle and top coarse codes of the fine cases."""
    return 0, core.units // 2 - 1, core.units - 1


def chains(core=CORE):
    """Runs of adjacent codes whose steps are judged, by kind."""
    low, middle, top = anchors(core)
    switch = core.fine_codes // 2
    last = core.fine_codes - 1
    result = {"coarse": [[(c, 0) for c in range(core.units)]]}
    result["switch"] = [[(c, f) for f in range(switch - 2, switch + 2)] for c in (low, middle, top)]
    result["carry"] = [[(c, last - 1), (c, last), (c + 1, 0)] for c in (low, middle, top - 1)]
    return result


def flight_pair(coarse, core=CORE):
    """Old and new code of a load in flight.

    Every fine bit and two coarse bits change, and the codes lie 33 fine
    codes apart, so a coarse or fine code loaded alone reads about a
    coarse step away from both.
    """
    return (coarse, core.fine_codes - 1), (coarse + 2, 0)


def pass_codes(core=CORE):
    """Every code whose pass the bench measures, in the order run."""
    codes = set()
    for runs in chains(core).values():
        for run in runs:
            codes.update(run)
    for coarse in FLIGHT_CODES:
        codes.update(flight_pair(coarse, core))
    codes.add(top_code(core))
    return sorted(codes)


def agreement_codes(core=CORE):
    """Codes at which the reduced deck is run against the whole core: both ends."""
    return [(0, 0), top_code(core)]


def top_code(core=CORE):
    return core.units - 1, core.fine_codes - 1


def full_codes(core=CORE):
    return [(c, f) for c in range(core.units) for f in range(core.fine_codes)]


# ---------------------------------------------------------------------------
# Static passes and idle steps
# ---------------------------------------------------------------------------

def upper_pass(corner, coarse, fine, core=CORE):
    """Upper estimate of the pass at a code, for spacing the input pulses."""
    if corner not in LINE_ESTIMATE:
        return estimate(corner, coarse, fine, MARGIN, core)
    offset, step = LINE_ESTIMATE[corner]
    return LINE_MARGIN * (offset + (coarse + fine / core.fine_codes) * step)


def latch_loads(edges, order):
    """Code bus and load_now placing each code through the code latch, CODE_LEAD before its edge."""
    codes, now = [], [(0.0, 0)]
    for edge, (coarse, fine) in zip(edges, order):
        codes.append((edge - CODE_LEAD, coarse, fine))
        now += [(edge - CODE_LEAD + NOW_DELAY, 1), (edge - CODE_LEAD + NOW_DELAY + NOW_WIDTH, 0)]
    return codes, now


class Timing(NamedTuple):
    edges: list            # input rising edges
    highs: list            # input high time of each edge
    codes: list            # (time, coarse, fine) on the code bus
    controls: dict         # load, load_now, acquire, run, bias_en: [(time, bit)]
    windows: list          # (start, stop) of each case
    stop: float


def static_timing(corner, order, idle=True, start=STATIC_START, core=CORE):
    """One isolated pulse a code, each code loaded by load_now while the line is empty.

    Then run falls, and every coarse code is stepped up and back down at
    idle. steer takes run on the falling edge of an input pulse, so one more
    pulse at code 0 follows the fall of run, and the steps start once it has
    left the line. No input edge follows that pulse, so steer's line enable,
    which follows run one input pulse later, stays high: the steps are taken
    with the line empty and its recirculation open.
    """
    edges = []
    when = start
    for coarse, fine in order:
        edges.append(when)
        when += 2 * upper_pass(corner, coarse, fine, core) + STATIC_GAP + CODE_LEAD
    codes, now = latch_loads(edges, order)
    windows = list(zip(edges, edges[1:] + [when]))
    running_end = when

    steps = []
    idle_start = running_end
    if idle:
        top = core.units - 1
        steps = [(c, 0) for c in range(1, top + 1)] + [(c, 0) for c in range(top - 1, -1, -1)]
        codes.append((running_end - CODE_LEAD, 0, 0))
        now += [(running_end - CODE_LEAD + NOW_DELAY, 1), (running_end - CODE_LEAD + NOW_DELAY + NOW_WIDTH, 0)]
        edges.append(running_end)
        # the steps wait a whole pulse slot, as the next code would
        idle_start = running_end + 2 * upper_pass(corner, 0, 0, core) + STATIC_GAP + CODE_LEAD
    # load_now is held high over the whole stepping, so each step reaches the
    # line as soon as the latch passes it. A pulse made by a step would reach
    # x within a pass at the longer of its two codes, so the run ends when
    # the last of those has passed.
    stop = idle_start
    previous = 0
    for index, (coarse, fine) in enumerate(steps):
        at = idle_start + index * IDLE_STEP
        codes.append((at, coarse, fine))
        stop = max(stop, at + upper_pass(corner, max(coarse, previous), 0, core))
        previous = coarse
    if steps:
        now += [(idle_start - NOW_DELAY, 1), (stop - NOW_DELAY, 0)]
    windows.append((idle_start - 0.05e-9, stop))

    controls = {
        "load":     [(0.0, 0)],
        "load_now": now,
        "run":      [(0.0, 1), (running_end - 0.2e-9, 0)],
        "acquire":  [(0.0, 0)],
        "bias_en":  [(0.0, 1)],
    }
    return Timing(edges, [0.4e-9] * len(edges), codes, controls, windows, stop)


# ---------------------------------------------------------------------------
# Loads in flight
# ---------------------------------------------------------------------------

class Load(NamedTuple):
    coarse: int            # short code of the pair
    offset: float          # 2L - T asked for
    delay: float           # load after the input edge
    old: tuple
    new: tuple
    cycle: int             # index of the input edge after which load rises


def flight_events(codes=FLIGHT_CODES, offsets=FLIGHT_OFFSETS):
    """(coarse, offset, up) of every load.

    The directions alternate through the list, and the list is shared out
    among the short codes, so no code runs every offset.
    """
    events = [(offset, index % 2 == 0) for index, offset in enumerate(offsets)]
    share, extra = divmod(len(events), len(codes))
    result, at = [], 0
    for rank, coarse in enumerate(codes):
        count = share + (1 if rank < extra else 0)
        result += [(coarse, offset, up) for offset, up in events[at:at + count]]
        at += count
    return result


def flight_timing(passes, start=START, core=CORE):
    """Bursts of input cycles at each short code with loads in flight.

    passes maps codes to their measured pass in seconds. A cycle's period
    is its two passes less the offset, held above the merge clearance and
    PERIOD_MIN. A P0 entering m after load has risen takes the load, so its
    first pass runs at the old code and its second at the new. Each request
    is a load pulse of its own, high for the first half of a logic cycle.
    """
    edges, codes, loads = [], [], []
    load_points, now = [(0.0, 0)], [(0.0, 0)]
    windows = []
    when = start
    events = flight_events()
    for coarse in FLIGHT_CODES:
        mine = [event for event in events if event[0] == coarse]
        low, high = flight_pair(coarse, core)
        line = low if mine[0][2] else high
        codes.append((when - CODE_LEAD, *line))
        now += [(when - CODE_LEAD + NOW_DELAY, 1), (when - CODE_LEAD + NOW_DELAY + NOW_WIDTH, 0)]
        first = len(edges)
        burst_start = when

        # one cycle at the loaded code, then the loads; each cycle is
        # (first pass, second pass, offset) and gets its period at the end
        cycles = [[passes[line], passes[line], mine[0][1]]]
        for _, offset, up in mine:
            old, new = line, (high if up else low)
            delay = LOAD_DELAYS[len(loads) % len(LOAD_DELAYS)]
            cycle = first + len(cycles)
            loads.append(Load(coarse, offset, delay, old, new, cycle))
            cycles[-1][2] = offset
            cycles += load_cycles(passes[old], passes[new], offset, delay)
            line = new
        for number, (one, two, offset) in enumerate(cycles):
            edges.append(when)
            cycle = first + number
            for load in loads:
                if 0 <= cycle - load.cycle < LOAD_CYCLES:
                    if cycle == load.cycle:
                        codes.append((when + load.delay, *load.new))
                        load_points.append((when + load.delay, 1))
                elif cycle - load.cycle == LOAD_CYCLES:
                    load_points.append((when + load.delay, 0))
            when += period(one, two, offset)
        when += 2 * passes[line] + GAP + CODE_LEAD
        windows.append((burst_start, when - CODE_LEAD, first, len(edges)))

    controls = {
        "load":     load_points,
        "load_now": now,
        "run":      [(0.0, 1)],
        "acquire":  [(0.0, 0)],
        "bias_en":  [(0.0, 1)],
    }
    return Timing(edges, [0.4e-9] * len(edges), codes, controls, windows, when), loads


def load_cycles(old, new, offset, delay):
    """(first pass, second pass, offset) that set the periods from the cycle in which load rises.

    The cycle before the one whose P0 takes the load runs at the old code
    and 2L - T of offset, which sets the window in which the code latch
    must find that P0's first pass. The loop's input period does not move
    as a code loads, so it is held over the cycle that takes the load and
    follows the new code from the next one. A load that rises before its
    cycle's P0 reaches m is taken by that P0, one that rises well after by
    the next. Inside TAKE_WINDOW either may take it, and the second cycle
    gets the longer of its two periods.
    """
    steady = [[new, new, offset]] * (LOAD_CYCLES + LOAD_GAP - 2)
    if delay < TAKE_WINDOW[0]:
        return [[old, old, offset], [new, new, offset]] + steady
    if delay > TAKE_WINDOW[1]:
        return [[old, old, offset], [old, old, offset]] + steady
    return [[old, old, offset], [max(old, new), max(old, new), offset]] + steady


def stress_cycle(load):
    """The cycle before the one whose P0 takes the load, or may take it."""
    return load.cycle - 1 if load.delay < TAKE_WINDOW[0] else load.cycle


def period(first, second, offset):
    """Input period for two passes and 2L - T, held above the merge clearance and PERIOD_MIN."""
    return max(first + second - offset, max(first, second) + MERGE_CLEARANCE, PERIOD_MIN)


# ---------------------------------------------------------------------------
# TDC samples
# ---------------------------------------------------------------------------

def tdc_code():
    """Code of the TDC samples, as an acquisition loads it."""
    return (TDC_CODE_COARSE, 0)


class Sample(NamedTuple):
    admitted: float        # input edge of the pulse let into the line
    sampling: float        # input edge that clocks the TDC
    read: float            # instant the word is read
    window: tuple


def tdc_timing(passes, coarse_step, start=START, core=CORE):
    """One acquisition a sample, the sampling edge swept over both passes.

    steer samples acquire on the falling edge of each input pulse. With run
    low, two pulses with acquire low clear the request, the next one
    (acquire high) arms it, the one after is let into the line, and the
    following one clocks the TDC. The TDC clock cannot follow the admitted
    pulse by less than about two flop delays, so the sweep starts at
    TDC_FIRST.

    The logic holds acquire low for a logic cycle or more between two
    acquisitions, and so does the sweep: after a single clear edge, steer's
    second request flop was still set from the last acquisition when the
    arm edge came, and at the slow corner admit rose 72 ps after the
    admitted pulse had, which cut 81 ps off its start at m.
    """
    code = tdc_code()
    journey = 2 * passes[code]
    spacing = TDC_STEP_FRACTION * coarse_step
    offsets = []
    offset = TDC_FIRST
    while offset < journey - TDC_LAST_CLEAR:
        offsets.append(offset)
        offset += spacing

    edges, samples = [start - 2 * SEQUENCE], []
    acquire = [(0.0, 0)]
    when = start
    for offset in offsets:
        clear, arm, admitted = when + SEQUENCE, when + 2 * SEQUENCE, when + 3 * SEQUENCE
        sampling = admitted + offset
        edges += [when, clear, arm, admitted, sampling]
        acquire += [(clear + ACQUIRE_SHIFT, 1), (sampling + ACQUIRE_SHIFT, 0)]
        # the next clear edge waits for the second pass, and for acquire to
        # fall after the sampling edge's own p_in
        finish = max(admitted + max(offset, journey) + GAP, sampling + SEQUENCE, sampling + TDC_READ)
        samples.append(Sample(admitted, sampling, finish - 0.05e-9, (arm, finish)))
        when = finish

    controls = {
        "load":     [(0.0, 0)],
        "load_now": [(0.0, 0), (start - CODE_LEAD + NOW_DELAY, 1), (start - CODE_LEAD + NOW_DELAY + NOW_WIDTH, 0)],
        "run":      [(0.0, 0)],
        "acquire":  acquire,
        "bias_en":  [(0.0, 1)],
    }
    codes = [(start - CODE_LEAD, *code)]
    stop = when + 0.2e-9
    return Timing(edges, [TDC_HIGH] * len(edges), codes, controls, [s.window for s in samples], stop), samples, code
