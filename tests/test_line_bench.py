# ---------------------------------------------------------------------------
# test_line_bench.py  Line bench cases and measurements
# ---------------------------------------------------------------------------

import math

import pytest

from marten.core import REVISIONS
from marten import line_judge as judge
from marten import line_plan as plan

REV2 = REVISIONS[2]


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def test_chains_cover_switch_and_carries():
    chains = plan.chains(REV2)
    assert chains["coarse"][0] == [(c, 0) for c in range(16)]
    assert [(0, 14), (0, 15), (0, 16), (0, 17)] in chains["switch"]
    assert [(15, 14), (15, 15), (15, 16), (15, 17)] in chains["switch"]
    assert [(14, 30), (14, 31), (15, 0)] in chains["carry"]
    assert (15, 31) in plan.pass_codes(REV2)


def test_flight_events_cover_the_range():
    events = plan.flight_events()
    offsets = [o for _, o, _ in events]
    assert min(offsets) == pytest.approx(-0.6e-9) and max(offsets) == pytest.approx(0.6e-9)
    for offset in (-0.6e-9, 0.0, 0.6e-9):
        assert sorted(up for _, o, up in events if o == offset) == [False, True]
    for coarse in plan.FLIGHT_CODES:
        mine = [up for c, _, up in events if c == coarse]
        assert all(a != b for a, b in zip(mine, mine[1:]))


def test_flight_periods_and_load_pulses():
    passes = {code: 0.6e-9 + 0.18e-9 * (code[0] + code[1] / 32) for code in plan.pass_codes(REV2)}
    timing, loads = plan.flight_timing(passes, core=REV2)
    gaps = [b - a for a, b in zip(timing.edges, timing.edges[1:])]
    for load in loads:
        for cycle in range(load.cycle, min(load.cycle + plan.LOAD_CYCLES + plan.LOAD_GAP, len(gaps))):
            assert gaps[cycle] >= max(passes[load.old], passes[load.new]) + plan.MERGE_CLEARANCE - 1e-15
    load = timing.controls["load"]
    rises = [when for (when, bit), (_, before) in zip(load[1:], load) if bit and not before]
    assert len(rises) == len(loads) == 8
    first = loads[0]
    assert timing.edges[first.cycle] + first.delay == pytest.approx(rises[0])
    assert min(gaps) >= plan.PERIOD_MIN - 1e-15
    # 2L - T of the offset before the P0 that takes the load, the period held over that P0's cycle
    long = {code: 1.3e-9 + 0.18e-9 * (code[0] + code[1] / 32) for code in plan.pass_codes(REV2)}
    timing, loads = plan.flight_timing(long, core=REV2)
    gaps = [b - a for a, b in zip(timing.edges, timing.edges[1:])]
    early, late, either = [next(load for load in loads if check(load.delay)) for check in (
        lambda d: d < plan.TAKE_WINDOW[0], lambda d: d > plan.TAKE_WINDOW[1],
        lambda d: plan.TAKE_WINDOW[0] <= d <= plan.TAKE_WINDOW[1])]
    old, new, n = long[early.old], long[early.new], early.cycle
    assert plan.stress_cycle(early) == n - 1
    assert 2 * old - gaps[n - 1] == pytest.approx(early.offset)
    assert 2 * old - gaps[n] == pytest.approx(early.offset)
    assert 2 * new - gaps[n + 1] == pytest.approx(early.offset)
    old, new, n = long[late.old], long[late.new], late.cycle
    assert plan.stress_cycle(late) == n
    assert gaps[n] == pytest.approx(gaps[n + 1]) and 2 * old - gaps[n] == pytest.approx(late.offset)
    assert 2 * new - gaps[n + 2] == pytest.approx(late.offset)
    old, new, n = long[either.old], long[either.new], either.cycle
    assert 2 * old - gaps[n] == pytest.approx(either.offset)
    assert 2 * max(old, new) - gaps[n + 1] == pytest.approx(either.offset)


def test_tdc_samples_cover_two_passes():
    passes = {(2, 0): 0.9e-9}
    timing, samples, code = plan.tdc_timing(passes, 0.18e-9, core=REV2)
    offsets = [s.sampling - s.admitted for s in samples]
    assert code == (2, 0)
    assert offsets[0] == pytest.approx(plan.TDC_FIRST)
    limit = 1.8e-9 - plan.TDC_LAST_CLEAR
    assert limit - 0.5 * 0.18e-9 - 1e-15 <= offsets[-1] <= limit + 1e-15
    # clear twice, arm, admit, sample: five input edges an acquisition after the first clear
    assert len(timing.edges) == 1 + 5 * len(samples)
    edges = sorted(timing.edges)
    for sample in samples:
        index = edges.index(sample.admitted)
        assert edges[index - 1] == pytest.approx(sample.admitted - plan.SEQUENCE)
        # acquire low at the two edges before the arm edge, high at the arm edge
        def acquire_at(instant):
            return [value for when, value in timing.controls["acquire"] if when <= instant][-1]
        assert [acquire_at(edge) for edge in edges[index - 3:index]] == [0, 0, 1]
        # the word is read after the flops have been clocked
        assert sample.read >= sample.sampling + plan.TDC_READ - 0.05e-9 - 1e-15
    assert timing.controls["run"] == [(0.0, 0)]
    assert max(b - a for a, b in zip(offsets, offsets[1:])) == pytest.approx(0.5 * 0.18e-9)


def test_tdc_acquire_changes_between_pulses():
    # acquire must not change while steer's sequencer is open (p_in high, up
    # to 0.55 ns after an edge at the slow corner) nor just before the next
    # edge, including after a sampling edge late in the second pass
    passes = {(2, 0): 1.6e-9}
    timing, samples, _ = plan.tdc_timing(passes, 0.24e-9, core=REV2)
    edges = sorted(timing.edges)
    changes = [when for when, _ in timing.controls["acquire"][1:]]
    assert len(changes) == 2 * len(samples)
    for when in changes:
        before = max(edge for edge in edges if edge <= when)
        after = min((edge for edge in edges if edge > when), default=math.inf)
        assert when - before >= 0.6e-9 - 1e-15
        assert after - when >= 0.15e-9 - 1e-15
    # the last sample, 0.1 ns before the second pass ends, still leaves a
    # whole sequence step before the next clear edge
    last = samples[-1]
    assert last.window[1] - last.sampling >= plan.SEQUENCE - 1e-15


# ---------------------------------------------------------------------------
# Line figures
# ---------------------------------------------------------------------------

def linear_table(step=0.18, offset=0.6, fine_codes=32):
    return {code: offset + step * (code[0] + code[1] / fine_codes) for code in plan.pass_codes(REV2)}


def test_figures_known_answer():
    figures = judge.line_figures(linear_table(), plan.chains(REV2), REV2)
    assert figures["pass_min"] == pytest.approx(0.6)
    assert figures["pass_max"] == pytest.approx(0.6 + 0.18 * (15 + 31 / 32))
    assert figures["coarse_step"] == pytest.approx(0.18)
    assert figures["split"] == pytest.approx(32)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("first, second", [((0, 15), (7, 30)), ((7, 30), (0, 15))])
def test_largest_step_either_order(first, second):
    table = linear_table()
    chains = plan.chains(REV2)
    # lengthen the step above each code by 5 and 10 ps, in both orders
    for code, extra in ((first, 0.005), (second, 0.010)):
        following = next(run[run.index(code) + 1] for kind in ("switch", "carry")
                         for run in chains[kind] if code in run[:-1])
        table[following] += extra
    figures = judge.line_figures(table, chains, REV2)
    assert figures["largest_at"] == second
    assert figures["largest_step"] == pytest.approx(0.18 / 32 + 0.010, abs=1e-9)


def test_swapped_codes_break_monotonic():
    table = linear_table()
    table[(0, 16)], table[(0, 15)] = table[(0, 15)], table[(0, 16)]
    figures = judge.line_figures(table, plan.chains(REV2), REV2)
    assert figures["monotonic"] == 0
    assert figures["shortest"].low == (0, 15)


@pytest.mark.parametrize("garble", ["missing", "nan", "negative"])
def test_figures_garbled_table_fails(garble):
    table = linear_table()
    if garble == "missing":
        del table[(7, 16)]
    else:
        table[(7, 16)] = math.nan if garble == "nan" else -0.1
    with pytest.raises(judge.JudgeError):
        judge.line_figures(table, plan.chains(REV2), REV2)


# ---------------------------------------------------------------------------
# Loads in flight
# ---------------------------------------------------------------------------

def test_clean_load():
    verdict = judge.judge_load([1.0, 1.0, 1.2, 1.2, 1.2, 1.2], 1.0, 1.2)
    assert verdict.good and verdict.switch == 1 and verdict.labels == "oonnnn"


@pytest.mark.parametrize("passes, reason", [
    ([1.0, 1.0, 1.0, 1.0, 1.0, 1.0], "never loaded"),
    ([1.0, 1.4, 1.2, 1.2, 1.2, 1.2], "a pass at neither code"),
    ([1.0, 1.2, 1.0, 1.2, 1.2, 1.2], "back at the old code after loading"),
    ([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.2], "loaded after load fell"),
    ([1.0, 1.2, math.nan, 1.2, 1.2, 1.2], "a cycle without a pass"),
])
def test_bad_loads(passes, reason):
    verdict = judge.judge_load(passes, 1.0, 1.2)
    assert not verdict.good and verdict.reason == reason


def test_load_direction_down():
    assert judge.judge_load([1.2, 1.2, 1.2, 1.2, 1.2, 1.0], 1.2, 1.0).good
    assert not judge.judge_load([1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 1.2, 1.0).good


def test_load_within_a_half_cycle_pulse():
    assert judge.judge_load([1.0, 1.0, 1.0, 1.2, 1.2], 1.0, 1.2, high_cycles=2).good
    verdict = judge.judge_load([1.0, 1.0, 1.0, 1.0, 1.2], 1.0, 1.2, high_cycles=2)
    assert verdict.reason == "loaded after load fell"


def test_load_garbled_fails():
    with pytest.raises(judge.JudgeError):
        judge.judge_load([1.0, 1.0, 1.2, 1.2, 1.2], 1.0, 1.2)
    with pytest.raises(judge.JudgeError):
        judge.judge_load([1.0] * 6, 1.0, 1.0)


def test_pulse_errors():
    assert judge.pulse_errors([2, 2, 2]) == 0
    assert judge.pulse_errors([2, 1, 3, 2]) == 2
    assert judge.pulse_errors([1, 1], expected=1) == 0
    with pytest.raises(judge.JudgeError):
        judge.pulse_errors([])
    with pytest.raises(judge.JudgeError):
        judge.pulse_errors([2, 1.5])


# ---------------------------------------------------------------------------
# TDC words
# ---------------------------------------------------------------------------

BITS = 39
PASS = BITS - 1
LA, LH, LB, X, XA = range(33, 38)


def word(*high):
    bits = [0] * BITS
    for bit in high:
        bits[bit] = 1
    return bits


def settled(bits):
    return bits, [False] * BITS


def test_tdc_path_order():
    # the turning unit's forward tap (2 at code 1) never fires
    assert judge.tdc_path(1, REV2) == [0, 1, 18, 17, LA, LH, LB, X, XA]
    assert judge.tdc_path(2, REV2) == [0, 1, 2, 19, 18, 17, LA, LH, LB, X, XA]


def test_pulse_round_the_turn_is_one_segment():
    bits = word(2, 19, PASS)
    assert judge.judge_word(bits, *settled(bits), 1, 2, REV2).good
    assert "beyond" in judge.judge_word(word(3, 19), *settled(word(3, 19)), 1, 2, REV2).reason


def test_word_in_the_return_row():
    bits = word(18, 17, PASS)
    levels, uncertain = settled(bits)
    assert judge.judge_word(bits, levels, uncertain, 1, 2, REV2).good


def test_word_wrapping_round_x_and_m():
    bits = word(X, XA, 0)
    levels, uncertain = settled(bits)
    assert judge.judge_word(bits, levels, uncertain, None, 2, REV2).good


def test_stale_tail_beside_the_head():
    bits = word(LA, LH, LB, 1, 2)
    levels, uncertain = settled(bits)
    assert judge.judge_word(bits, levels, uncertain, 0, 2, REV2).good
    # x's copy outlasts x and the pulse has left m
    bits = word(XA, 1, 2)
    assert judge.judge_word(bits, *settled(bits), 0, 2, REV2).good
    # a stale tail beside a pulse that is not at the head
    bits = word(LA, LH, LB, 18)
    levels, uncertain = settled(bits)
    assert judge.judge_word(bits, levels, uncertain, 0, 2, REV2).reason == "2 covered segments"


def test_run_of_uncertain_bits_may_read_either_way():
    # the m bit's node fell within the window, so its 1 is allowed beside f1
    bits = word(0, 2, PASS)
    levels = word(2, PASS)
    uncertain = [False] * BITS
    assert judge.judge_word(bits, levels, uncertain, 1, 2, REV2).reason == "2 covered segments"
    uncertain[0] = True
    assert judge.judge_word(bits, levels, uncertain, 1, 2, REV2).good
    # a settled bit in the run keeps it counted
    bits = word(0, 1, 19, PASS)
    levels = word(1, 19, PASS)
    uncertain = [False] * BITS
    uncertain[0] = True
    assert judge.judge_word(bits, levels, uncertain, 1, 2, REV2).reason == "2 covered segments"
    # a word of uncertain bits alone is blind, as it may read all zero
    bits = word(2, PASS)
    uncertain = [False] * BITS
    uncertain[2] = True
    assert judge.judge_word(bits, word(PASS), uncertain, 1, 2, REV2).reason == "blind"
    assert judge.judge_word(word(PASS), word(PASS), uncertain, 1, 2, REV2).reason == "blind"
    # with its node settled high the same word is a reading
    assert judge.judge_word(bits, word(2, PASS), [False] * BITS, 1, 2, REV2).good


def test_blind_and_split_words():
    bits = word(PASS)
    assert judge.judge_word(bits, *settled(bits), 1, 2, REV2).reason == "blind"
    bits = word(1, LA)
    assert not judge.judge_word(bits, *settled(bits), 1, 2, REV2).good


def test_word_against_nodes_and_pass():
    bits = word(19, 18)
    levels = word(18, 17)
    uncertain = [False] * BITS
    assert judge.judge_word(bits, levels, uncertain, 0, 2, REV2).reason == "bits [17, 19] differ from their nodes"
    uncertain[19] = uncertain[17] = True
    assert judge.judge_word(bits, levels, uncertain, 0, 2, REV2).good
    assert judge.judge_word(bits, levels, uncertain, 1, 2, REV2).reason == "pass bit wrong"
    # the pass bit is judged against its own node as well
    bits = word(18, 17, PASS)
    levels = word(18, 17)
    assert judge.judge_word(bits, levels, [False] * BITS, 1, 2, REV2).reason == f"bits [{PASS}] differ from their nodes"
    bits = word(5)
    assert "beyond" in judge.judge_word(bits, *settled(bits), 1, 2, REV2).reason


def test_word_garbled_fails():
    with pytest.raises(judge.JudgeError):
        judge.word_bits("0101", REV2)
    with pytest.raises(judge.JudgeError):
        judge.word_bits([0, 2] + [0] * (BITS - 2), REV2)
    with pytest.raises(judge.JudgeError):
        judge.word_bits([0] * 41, REV2)
    assert judge.word_bits("1" + "0" * PASS, REV2)[PASS] == 1


def test_expected_pass_outside_the_visits_to_m():
    rises, falls = [1.0e-9, 2.0e-9], [1.2e-9, 2.2e-9]
    assert judge.expected_pass(1.5e-9, rises, falls) == judge.FIRST_PASS
    assert judge.expected_pass(2.5e-9, rises, falls) == 1 - judge.FIRST_PASS
    # while P1 is at the m bit's node, and within the guard of its edges
    assert judge.expected_pass(2.1e-9, rises, falls) is None
    assert judge.expected_pass(1.99e-9, rises, falls) is None
    assert judge.expected_pass(2.21e-9, rises, falls) is None
    assert judge.expected_pass(1.1e-9, rises, falls) is None
    with pytest.raises(judge.JudgeError):
        judge.expected_pass(1.5e-9, [1.0e-9], [1.2e-9])
    with pytest.raises(judge.JudgeError):
        judge.expected_pass(1.5e-9, rises, [2.2e-9, 1.2e-9])


class StubEncoder:
    """Reads bit 1 as a pulse at 0.4 ns and bit 2 at 0.6 ns past a known line."""

    def __init__(self, fixed):
        self.fixed = fixed

    def encode(self, value, coarse):
        if value & 4:
            return True, 0, 60
        if value & 2:
            return True, 0, 40
        return False, 0, 0


def test_encoder_errors_known_answer():
    # fine step 5 ps, pass at code 0 0.5 ns: FIXED 100, a period of 1.4 ns
    # wants code 40, 1.6 ns code 60
    readings = [(1.4e-9, word(1)), (1.6e-9, word(2)), (1.5e-9, word(1))]
    errors = judge.encoder_errors(readings, 2, 0.5e-9, 160e-12, StubEncoder, REV2)
    assert [round(error, 6) for _, error in errors] == [0.0, 0.0, -10.0]
    assert judge.worst_error(errors) == pytest.approx(-10.0)
    # a factor of 2 in the step doubles the target's distance from FIXED
    errors = judge.encoder_errors([(1.6e-9, word(2))], 2, 0.5e-9, 320e-12, StubEncoder, REV2)
    assert errors[0][1] == pytest.approx(30.0)


def test_encoder_errors_worst_in_either_order():
    first = [(1.0, 2.0), (1.1, -3.5), (1.2, 1.0)]
    assert judge.worst_error(first) == -3.5
    assert judge.worst_error(list(reversed(first))) == -3.5
    assert judge.worst_error([(1.0, 3.5), (1.1, -2.0)]) == 3.5


def test_encoder_errors_missing_input_fails():
    with pytest.raises(judge.JudgeError):
        judge.encoder_errors([(1.4e-9, word())], 2, 0.5e-9, 160e-12, StubEncoder, REV2)
    with pytest.raises(judge.JudgeError):
        judge.encoder_errors([(1.4e-9, word(1))], 2, float("nan"), 160e-12, StubEncoder, REV2)
    with pytest.raises(judge.JudgeError):
        judge.encoder_errors([(float("nan"), word(1))], 2, 0.5e-9, 160e-12, StubEncoder, REV2)
    with pytest.raises(judge.JudgeError):
        judge.encoder_errors([(1.4e-9, [1, 0])], 2, 0.5e-9, 160e-12, StubEncoder, REV2)
    with pytest.raises(judge.JudgeError):
        judge.worst_error([])


def test_static_timing_idle_after_the_run_pulse():
    order = [(0, 0), (3, 0), (15, 31)]
    timing = plan.static_timing("typical", order, core=REV2)
    assert len(timing.edges) == len(order) + 1
    run_falls = timing.controls["run"][1][0]
    assert timing.edges[len(order) - 1] < run_falls < timing.edges[-1]
    idle_start, stop = timing.windows[-1]
    assert idle_start > timing.edges[-1] + 2 * 0.55e-9
    # the steps wait as long after the last pulse as a next code would
    slot = 2 * plan.upper_pass("typical", 0, 0, REV2) + plan.STATIC_GAP + plan.CODE_LEAD
    assert idle_start == pytest.approx(timing.edges[-1] + slot - 0.05e-9)
    steps = [code for when, *code in timing.codes if when > idle_start]
    assert steps[0] == [1, 0] and steps[14] == [15, 0] and steps[-1] == [0, 0] and len(steps) == 30
    # every code loaded once the line is empty, before its pulse
    for (when, *code), edge in zip(timing.codes, timing.edges):
        assert edge - when == pytest.approx(plan.CODE_LEAD)


def test_static_timing_tail_covers_every_idle_step():
    order = [(0, 0), (15, 31)]
    timing = plan.static_timing("typical", order, core=REV2)
    idle_start, stop = timing.windows[-1]
    steps = [(when, code) for when, code, _ in timing.codes if when > idle_start]
    # a pulse made by the top step (14 to 15) needs a pass at code 15, the last
    # step (1 to 0) one at code 1
    top = next(when for when, code in steps if code == 15)
    assert stop >= top + plan.upper_pass("typical", 15, 0, REV2)
    assert stop >= steps[-1][0] + plan.upper_pass("typical", 1, 0, REV2)
    assert stop == pytest.approx(max(top + plan.upper_pass("typical", 15, 0, REV2),
                                     steps[-1][0] + plan.upper_pass("typical", 1, 0, REV2)))
    # without the idle steps the run ends with the last pulse's window
    bare = plan.static_timing("typical", order, idle=False, core=REV2)
    assert bare.stop == pytest.approx(bare.windows[len(order) - 1][1])
    assert bare.edges[0] == pytest.approx(plan.STATIC_START)


def test_latch_loads_place_each_code_before_its_edge():
    codes, now = plan.latch_loads([2e-9, 6e-9], [(0, 0), (15, 31)])
    assert codes == [(pytest.approx(2e-9 - plan.CODE_LEAD), 0, 0), (pytest.approx(6e-9 - plan.CODE_LEAD), 15, 31)]
    rises = [when for when, bit in now if bit]
    falls = [when for when, bit in now[1:] if not bit]
    assert len(rises) == len(falls) == 2
    for rise, fall, edge in zip(rises, falls, (2e-9, 6e-9)):
        assert fall - rise == pytest.approx(plan.NOW_WIDTH)
        assert edge - plan.CODE_LEAD < rise < fall < edge


def flop_netlist(bits=BITS, skip=None):
    lines = [".subckt coarse_line m x first tdc_clk la lh lb a h b vdd vss"]
    for bit in range(bits):
        if bit != skip:
            d = {0: "m", X: "x", PASS: "first"}.get(bit, f"tap{bit}")
            lines.append(f"xq{bit} {d} ck{bit % 2} tdc{bit}\n+ vdd vss tdc_flop")
    return "\n".join(lines + [".ends coarse_line", "xq99 m tdc_clk tdc7 vdd vss tdc_flop"])


def test_tdc_nodes_from_the_flops():
    nodes = judge.tdc_nodes(flop_netlist(), REV2)
    assert nodes[0] == ("xdut.m", "xdut.xcoarse.ck0") and nodes[X][0] == "xdut.x"
    assert nodes[PASS][0] == "xdut.first"
    assert nodes[7] == ("xdut.xcoarse.tap7", "xdut.xcoarse.ck1")


def test_tdc_nodes_missing_flop_fails():
    with pytest.raises(judge.JudgeError):
        judge.tdc_nodes(flop_netlist(skip=12), REV2)
    with pytest.raises(judge.JudgeError):
        judge.tdc_nodes("* nothing here", REV2)


def test_window_passes():
    rises = [1.0, 1.7, 3.0, 3.9, 5.0]
    passes = judge.window_passes(rises, [(0.5, 2.5), (2.5, 4.5), (4.5, 6.0)])
    assert passes[:2] == [pytest.approx(0.7), pytest.approx(0.9)]
    assert math.isnan(passes[2])
    with pytest.raises(judge.JudgeError):
        judge.window_passes([1.0, 0.5], [(0.0, 2.0)])
    with pytest.raises(judge.JudgeError):
        judge.window_passes(rises, [(2.0, 2.0)])


def test_upper_pass_known_answer_and_fallback():
    # typical (3, 16): 1.05 * (0.624 + 3.5 * 0.1768) ns
    assert plan.upper_pass("typical", 3, 16, REV2) == pytest.approx(1.305e-9, rel=1e-3)
    # a longer code is spaced longer, and the slow corner wider than the fast
    assert plan.upper_pass("typical", 15, 31, REV2) > plan.upper_pass("typical", 15, 0, REV2)
    assert plan.upper_pass("slow", 4, 0, REV2) > plan.upper_pass("fast", 4, 0, REV2)
    # a corner not in the table takes marten.line's wider estimate
    from marten.line import estimate
    assert plan.upper_pass("nocorner", 2, 0, REV2) == pytest.approx(estimate("nocorner", 2, 0, plan.MARGIN, REV2))


def test_read_settled_after_the_last_flop():
    edges = [1.0e-9, 1.3e-9, 1.1e-9]
    assert judge.read_settled(1.5e-9, edges)
    assert not judge.read_settled(1.45e-9, edges)              # 0.15 ns after the last clock
    assert not judge.read_settled(1.5e-9, list(reversed(edges)) + [1.35e-9])
    for bad in ([], [1.0e-9, math.nan]):
        with pytest.raises(judge.JudgeError):
            judge.read_settled(1.5e-9, bad)
    with pytest.raises(judge.JudgeError):
        judge.read_settled(None, edges)
