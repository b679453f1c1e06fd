# ---------------------------------------------------------------------------
# test_code_latch_tb.py  Code latch testbench against its generator
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import code_latch_tb as tb  # noqa: E402


def test_deck_is_whole():
    # make writes it into the build folder and it is not committed, so its parts are checked here
    lines = tb.deck().splitlines()
    assert lines[0] == "code_latch load window, once per load, load_now"
    assert ".include ../../analog/code_latch.sp" in lines and lines[-1] == ".end"
    # a kit buffer for each code bit, as the logic drives them
    bits = [line.split()[0] for line in lines if line.split()[-1:] == ["sg13g2_buf_1"]]
    assert sorted(bits) == sorted([f"Xbc{bit}" for bit in range(16)] + [f"Xbf{bit}" for bit in range(16)]
                                  + ["Xbm", "Xba", "Xbx", "Xbload", "Xbnow", "Xbfirst"])
    assert [line for line in lines if line.startswith(".tran")] and ".control" in lines and ".endc" in lines
    for name in ("cases", "loads_once", "min_sel_margin_ps", "min_en_margin_ps"):
        assert f"echo {name} = $&{name}" in lines


def test_passes_follow_the_measured_line():
    # measured codes come back exactly, the rest lie between their neighbours
    assert tb.pass_ns("slow", 0) == pytest.approx(0.6993712)
    assert tb.pass_ns("slow", 8) == pytest.approx(2.590476)
    assert tb.pass_ns("typical", 1, 16) == pytest.approx(0.7418207)
    assert tb.pass_ns("fast", 4) == pytest.approx(0.5951935 + 2 * (1.340674 - 0.5951935) / 6)
    assert tb.pass_ns("slow", 1, 31) < tb.pass_ns("slow", 2, 0) < tb.pass_ns("slow", 2, 1)
    with pytest.raises(ValueError):
        tb.pass_ns("slow", 16)
    with pytest.raises(KeyError):
        tb.pass_ns("nominal", 0)


def test_line_timing_adds_up_to_the_pass():
    timing = tb.line_timing("slow", (2, 16))
    assert timing["m_to_a"] == pytest.approx(0.1998884 + 1.162632 - 0.6993712)
    assert timing["m_to_a"] + timing["a_to_x"] + 0.1678882 == pytest.approx(tb.pass_ns("slow", 2, 16))
    # a to x at code 0 is the fine line with its latch, about 0.33 ns at the slow corner
    assert tb.line_timing("slow", (0, 0))["a_to_x"] == pytest.approx(0.3315946, abs=1e-6)


def test_cases_cover_the_range_at_every_corner():
    for corner in tb.MEASURED:
        cases = tb.cases(corner)
        carries = [case for case in cases if not case["short"]]
        assert len(carries) == 20
        assert sorted({case["difference"] for case in carries}) == [-0.6, -0.3, 0.0, 0.3, 0.6]
        for case in cases:
            old = tb.pass_ns(corner, *case["old"])
            assert 2 * old - case["period"] == pytest.approx(case["difference"])
            assert tb.PERIOD_RANGE[0] <= case["period"] <= tb.PERIOD_RANGE[1]
            assert (case["new"] > case["old"]) == case["up"]
        for case in carries:
            # a carry: one coarse step up or down, fine 31 against 0
            low, high = sorted((case["old"], case["new"]))
            assert high == (low[0] + 1, 0) and low[1] == 31
        assert {case["up"] for case in carries} == {True, False}


def test_short_codes_load_units_0_and_1_both_ways():
    # the line bench's loads in flight that the merged core missed, (2, 0) to
    # (0, 31) and (3, 0) to (1, 31), and the same pairs upwards
    for corner in tb.MEASURED:
        short = {(case["old"], case["new"]) for case in tb.cases(corner) if case["short"]}
        assert short == {((2, 0), (0, 31)), ((0, 31), (2, 0)), ((3, 0), (1, 31)), ((1, 31), (3, 0))}
        for case in tb.schedule(corner):
            if case["short"]:
                # P1 of one period has left m before the next P0 enters
                passes = [tb.pass_ns(corner, *code) for code in (case["old"], case["new"])]
                assert case["period"] >= max(passes) + tb.MERGE_CLEARANCE - 1e-12
    assert tb.label(tb.cases("fast")[-1]) == "short1_dn"


def test_judging_times_follow_the_taking_period():
    case = tb.schedule("typical")[0]
    edge = case["edges"][tb.LOAD_PERIOD + 1]
    figures = tb.MEASURED["typical"]
    old = tb.line_timing("typical", case["old"])
    times = case["times"]
    assert times["m0_fall"] == pytest.approx(edge + figures["pulse"])
    assert times["a0"] == pytest.approx(edge + old["m_to_a"])
    assert times["x0"] - times["a0"] == pytest.approx(old["a_to_x"])
    assert times["m1"] - times["x0"] == pytest.approx(figures["x_to_m"])
    # P1 runs at the new code
    assert times["a1"] - times["m1"] == pytest.approx(tb.line_timing("typical", case["new"])["m_to_a"])
    for case in tb.schedule("slow"):
        times = case["times"]
        assert case["edges"][tb.LOAD_PERIOD] < case["load"] < times["a0"] < times["x0"] < times["m1"] < times["a1"]


def test_first_falls_once_p1_has_entered_m():
    trains = tb.trains("fast")
    back = tb.MEASURED["fast"]["x_to_m"]
    for (rise, fall), (x_rise, _) in zip(trains["first"], trains["x"][::2]):
        assert fall == pytest.approx(x_rise + 2.0 * back)
        assert rise < x_rise < fall


def test_load_follows_the_logic_path():
    figures = tb.MEASURED["slow"]
    delays = {round(case["delay"], 6) for case in tb.cases("slow")}
    assert delays == {round(figures["logic"] - figures["entry"], 6), round(1.0 - figures["entry"], 6)}


def test_schedule_takes_the_load_with_the_next_p0():
    for corner in tb.MEASURED:
        for case in tb.schedule(corner):
            edges = case["edges"]
            assert edges[tb.LOAD_PERIOD] < case["load"] < edges[tb.LOAD_PERIOD + 1]
            assert case["codes"][tb.LOAD_PERIOD] == (case["old"], case["old"])
            assert case["codes"][tb.LOAD_PERIOD + 1] == (case["old"], case["new"])
            assert case["codes"][-1] == (case["new"], case["new"])
            assert case["now"] + tb.CASE_NOW < edges[0]


def test_trains_never_overlap():
    for corner in tb.MEASURED:
        trains = tb.trains(corner)
        for name, pulses in trains.items():
            pulses = sorted(pulses)
            assert all(fall < rise for (_, fall), (rise, _) in zip(pulses, pulses[1:])), (corner, name)
    with pytest.raises(ValueError):
        tb.pwl("Vbad", "bad", [(1.0, 2.0), (1.5, 2.5)])


def test_code_buses():
    assert tb.word(tb.coarse_bus(5)) == 31
    assert tb.word(tb.coarse_bus(15)) == 32767
    assert tb.word(tb.fine_bus(12)) == 4095
    assert tb.word(tb.fine_bus(31)) == 65535
    assert tb.word(tb.fine_bus(16)) == 32768


def test_reference_windows_hold_one_edge_each():
    # each judging edge is found on the driven node within its window, and
    # no other pulse on that node starts or ends there
    for corner in tb.MEASURED:
        trains = tb.trains(corner)
        for case in tb.schedule(corner):
            times = case["times"]
            for node, kind, at in (("a", 0, times["a0"]), ("m", 1, times["m0_fall"]), ("x", 0, times["x0"]),
                                   ("m", 0, times["m1"]), ("a", 0, times["a1"])):
                edges = [pulse[kind] for pulse in trains[node]]
                inside = [t for t in edges if at - 0.02 <= t <= at + tb.REFERENCE_WINDOW]
                assert inside == [pytest.approx(at)], (corner, tb.label(case), node)


def test_a_load_counts_once_only_if_settled_before_p1():
    case = tb.schedule("fast")[-1]
    lines = tb.case_lines("fast", case)
    once = [line for line in lines if line.strip().startswith(f"let once_{tb.label(case)}")]
    assert len(once) == 1
    assert f"(sel_margin_ps_{tb.label(case)} gt 0)" in once[0]
    assert f"(en_margin_ps_{tb.label(case)} gt 0)" in once[0]
    # the margins are set before once reads them
    names = [line.split("=")[0].split()[-1] for line in lines if line.strip().startswith("let ")]
    assert names.index(f"sel_margin_ps_{tb.label(case)}") < names.index(f"once_{tb.label(case)}")
