# ---------------------------------------------------------------------------
# test_loop.py  short tests of the loop bench's verdicts and fits
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop                                                        # noqa: E402
from marten import WaveformError                                   # noqa: E402
from marten.bench import BenchError                                # noqa: E402
from marten.calibrate import LineFit, LogicPath, Pulse, logic_path, pulses  # noqa: E402
from marten.core import CORE, REVISIONS, coarse_bits, decode_fine, fine_bits, split_code, total_code  # noqa: E402
from marten.deck import logic_nets, wrapper_ports                  # noqa: E402
from marten.measure import (LogicSample, correction_check, dither_spread_ps, doubled_pulses,  # noqa: E402
                            missing_pulses, numerical_spread_ps, pulses_between_moves, settling_check,
                            steady_codes, wander_ps)
from marten.settle import behav_parameters, read_events            # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.2
FIN = 500e6
PERIOD = 1 / FIN


# ---------------------------------------------------------------------------
# core table
# ---------------------------------------------------------------------------

def test_fine_encoding_revision_2():
    core = REVISIONS[2]
    bits = fine_bits(21, core)
    assert bits[15] and sum(bits[:15]) == 5 and all(bits[:5]) and not any(bits[5:15])
    assert decode_fine(fine_bits(15, core), core) == 15
    assert decode_fine(fine_bits(16, core), core) == 16
    assert [decode_fine(fine_bits(f, core), core) for f in range(32)] == list(range(32))
    with pytest.raises(ValueError):
        fine_bits(32, core)


def test_codes_revision_1():
    core = REVISIONS[1]
    assert sum(fine_bits(16, core)) == 16
    assert coarse_bits(3, core)[:4] == [True, True, True, False]
    assert split_code(total_code(5, 7, core), core) == (5, 7)
    assert split_code(10 ** 6, core) == (31, 0)
    assert split_code(10 ** 6, REVISIONS[2]) == (15, 31)


# ---------------------------------------------------------------------------
# wrapper ports
# ---------------------------------------------------------------------------

def test_wrapper_ports_of_the_wrapper():
    ports = wrapper_ports()
    assert ("output", "locked", 1) in ports
    inputs, outputs, extra = logic_nets(ports, REVISIONS[2])
    assert inputs[:6] == ["clk_div4", "rst_n", "late", "seen", "done", "tdc38"]
    assert inputs[-1] == "tdc0" and len(inputs) == 5 + 39
    assert outputs[0] == "coarse15" and outputs[16] == "fine15" and outputs[-2:] == ["locked", "relocked"]
    assert extra == ["locked", "relocked"]


def test_wrapper_ports_garbled(tmp_path):
    path = tmp_path / "loop_logic.sv"
    path.write_text("module other (input logic a);\nendmodule\n")
    with pytest.raises(BenchError, match="port list"):
        wrapper_ports(path)


def test_wrapper_ports_wrong_width():
    ports = [("input", "done", 1), ("input", "tdc", 39), ("output", "coarse", 32), ("output", "fine", 16)]
    with pytest.raises(Exception, match="coarse"):
        logic_nets(ports, REVISIONS[2])
    with pytest.raises(Exception, match="TDC"):
        logic_nets([("input", "tdc", 41), ("output", "coarse", 16)], REVISIONS[2])


# ---------------------------------------------------------------------------
# line fit
# ---------------------------------------------------------------------------

SEGMENTS = dict(clk_to_m=274 * PS, clk_to_ref=227 * PS, x_to_m=137 * PS, x_to_fb=86 * PS,
                pulse_width=214 * PS, m_to_q_rise=112 * PS, m_to_q_fall=110 * PS,
                q_to_out_rise=144 * PS, q_to_out_fall=145 * PS, clk_to_div4=224 * PS)


def pulse(coarse, fine, step=177 * PS, segments=SEGMENTS):
    m_to_a = 130 * PS + step * coarse
    a_to_x = 300 * PS + step * (fine / CORE.fine_codes) ** 1.5
    return Pulse(coarse, fine, m_to_a + a_to_x + segments["x_to_m"], m_to_a, a_to_x, dict(segments))


def line(step=177 * PS):
    quarter = CORE.fine_codes // 4
    return LineFit([pulse(5, 0, step), pulse(5, quarter, step), pulse(5, 2 * quarter, step),
                    pulse(5, 3 * quarter, step), pulse(6, 0, step), pulse(7, 0, step)])


def test_line_fit_known_answer():
    fit = line()
    assert fit.coarse_step(5) == pytest.approx(177 * PS)
    assert fit.fine_step() == pytest.approx(177 * PS / CORE.fine_codes)
    assert fit.passes(5, 0) == pytest.approx(130 * PS + 5 * 177 * PS + 300 * PS + 137 * PS)
    assert fit.passes(9, 0) - fit.passes(8, 0) == pytest.approx(177 * PS)
    half = CORE.fine_codes // 2
    assert fit.a_to_x(5, half) - fit.a_to_x(5, 0) == pytest.approx(177 * PS * 0.5 ** 1.5)
    # (274 - 137) - (227 - 86)
    assert fit.detector_offset() == pytest.approx(-4 * PS)


def test_line_fit_second_pass_excess():
    quarter = CORE.fine_codes // 4
    slow = [pulse(5, 0)._replace(second_excess=120 * PS), pulse(5, quarter)._replace(second_excess=40 * PS),
            pulse(5, 2 * quarter), pulse(5, 3 * quarter), pulse(6, 0)._replace(second_excess=120 * PS),
            pulse(7, 0)._replace(second_excess=120 * PS)]
    fit, plain = LineFit(slow), line()
    assert fit.second_excess(0) == pytest.approx(120 * PS)
    assert fit.second_excess(quarter // 2) == pytest.approx(80 * PS)
    assert fit.second_excess(CORE.fine_codes - 1) == pytest.approx(0.0)
    # the excess enters fb - ref once, on the slow side
    code = 6 * CORE.fine_codes
    assert fit.fb_minus_ref(code, PERIOD) - plain.fb_minus_ref(code, PERIOD) == pytest.approx(120 * PS)
    assert fit.lock_code(PERIOD) <= plain.lock_code(PERIOD)


def test_line_fit_presets_on_their_side():
    fit = line()
    bound = 4 * fit.fine_step()
    long_code = fit.preset(PERIOD, 2 * bound)
    short_code = fit.preset(PERIOD, -2 * bound)
    assert fit.fb_minus_ref(long_code, PERIOD) >= 2 * bound
    assert fit.fb_minus_ref(long_code - 1, PERIOD) < 2 * bound
    assert fit.fb_minus_ref(short_code, PERIOD) <= -2 * bound
    assert short_code < fit.lock_code(PERIOD) < long_code


def test_line_fit_rejects_bad_input():
    with pytest.raises(Exception):
        LineFit([])
    with pytest.raises(Exception, match="lattice"):
        LineFit([pulse(5, 0), pulse(6, 0, step=-50 * PS)])
    broken = dict(SEGMENTS)
    del broken["x_to_fb"]
    with pytest.raises(Exception, match="x_to_fb"):
        LineFit([pulse(5, 0, segments=broken), pulse(5, 4, segments=broken), pulse(6, 0, segments=broken)])


# ---------------------------------------------------------------------------
# settling verdict
# ---------------------------------------------------------------------------

def settling_record(errors_ps, lock_at, drop_at=None, cycles=80):
    ref = 10 * NS + PERIOD * np.arange(cycles)
    fb = ref + np.asarray(errors_ps) * PS
    samples = []
    for index, when in enumerate(ref[::4]):
        flag = int(lock_at is not None and index >= lock_at and (drop_at is None or index < drop_at))
        samples.append(LogicSample(when - 0.1 * NS, 3 if flag else 2, 5, 8, flag))
    return ref, fb, samples


def test_settling_healthy_logic_locks():
    errors = np.concatenate([np.linspace(120, 10, 24), 10 * np.cos(np.arange(56))])
    ref, fb, samples = settling_record(errors, lock_at=8)
    verdict = settling_check(ref, fb, samples, PERIOD, 44 * PS)
    assert verdict.locked == 1 and verdict.restart == 0
    assert abs(verdict.worst_error_s) <= 10 * PS


def test_settling_frozen_logic_fails():
    # a frozen logic never sets LOCKED, even with the line inside the bound
    ref, fb, samples = settling_record(np.full(80, 5.0), lock_at=None)
    assert settling_check(ref, fb, samples, PERIOD, 44 * PS).locked == 0


def test_settling_error_beyond_bound_fails():
    errors = np.full(80, 20.0)
    errors[40] = -60
    ref, fb, samples = settling_record(errors, lock_at=9)
    verdict = settling_check(ref, fb, samples, PERIOD, 44 * PS)
    assert verdict.locked == 0 and verdict.worst_error_s == pytest.approx(-60 * PS)


@pytest.mark.parametrize("first, second", [(50, -70), (-70, 50)])
def test_settling_worst_in_either_order(first, second):
    errors = np.full(80, 1.0)
    errors[37], errors[38] = first, second
    ref, fb, samples = settling_record(errors, lock_at=9)
    assert settling_check(ref, fb, samples, PERIOD, 100 * PS).worst_error_s == pytest.approx(-70 * PS)


def test_settling_restart_fails():
    ref, fb, samples = settling_record(np.full(80, 5.0), lock_at=6, drop_at=14)
    verdict = settling_check(ref, fb, samples, PERIOD, 44 * PS)
    assert verdict.locked == 0 and verdict.restart == 1


def test_settling_missing_feedback_fails():
    ref, fb, samples = settling_record(np.full(80, 5.0), lock_at=6)
    fb = np.delete(fb, 30)
    assert settling_check(ref, fb, samples, PERIOD, 44 * PS).locked == 0


def test_settling_lock_too_late_fails():
    ref, fb, samples = settling_record(np.full(80, 5.0), lock_at=18)
    assert settling_check(ref, fb, samples, PERIOD, 44 * PS).locked == 0


def test_events_file(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("ref 1000.000\nfb 1010.500\n"
                    "logic 900.000 state 2 coarse 5 fine 8 locked 0 late 1\n")
    edges, samples = read_events(path)
    assert edges["fb"][0] == pytest.approx(1010.5 * PS)
    assert samples[0].fine == 8 and samples[0].locked == 0
    path.write_text("ref 1000.000\nlogic 900 state two coarse 5 fine 8 locked 0 late 1\n")
    with pytest.raises(WaveformError):
        read_events(path)
    with pytest.raises(WaveformError):
        read_events(tmp_path / "absent.txt")


def one_code_wave(out_fall_ns=2.58):
    """Open-loop line run of one code: m at 1.3 and 2.3 ns, q and the output high across the pass."""
    t = np.arange(0, 4 * NS, 2 * PS) + 0.7 * PS
    edges = {"clk_in": [(1.0, 0.4)], "xdut.p_in": [(1.05, 0.2)], "xdut.ref": [(1.2, 0.2)],
             "xdut.m": [(1.3, 0.2), (2.3, 0.2)], "xdut.a": [(1.5, 0.2), (2.5, 0.2)],
             "xdut.x": [(2.0, 0.2), (3.05, 0.2)], "xdut.fb": [(3.15, 0.2)], "xdut.q": [(1.4, 1.02)],
             "clk_out": [(1.55, out_fall_ns - 1.55)], "clk_div4": []}
    wave = {"time": t}
    for name, pulses_ns in edges.items():
        wave[f"v({name})"] = square(t, [rise * NS for rise, _ in pulses_ns], [width * NS for _, width in pulses_ns])
    return wave


def test_line_pulse_high_time():
    pulse, = pulses(one_code_wave(), VDD, [(5, 16)], [0.9 * NS], 4 * NS)
    assert pulse.passes == pytest.approx(1.0 * NS, abs=1 * PS)
    assert pulse.high == pytest.approx(1.03 * NS, abs=1 * PS)
    assert pulses(one_code_wave(2.60), VDD, [(5, 16)], [0.9 * NS], 4 * NS)[0].high == pytest.approx(1.05 * NS, abs=1 * PS)
    with pytest.raises(WaveformError, match="clk_out"):
        pulses(one_code_wave(4.5), VDD, [(5, 16)], [0.9 * NS], 4 * NS)


# ---------------------------------------------------------------------------
# logic path
# ---------------------------------------------------------------------------

def replica_wave(clock_ns=(3.0, 5.0), div4_ns=5.25, q_ns=5.60, qn_ns=5.62, rise_ns=5.66, fall_ns=5.70):
    """Line run with the logic replica: one clk_div4 rise, Q up and Q_N down, each through a buffer."""
    t = np.arange(0, 8 * NS, 2 * PS) + 0.5 * PS
    wave = {"time": t}
    wave["v(clk_in)"] = square(t, np.array(clock_ns) * NS, 0.5 * NS)
    wave["v(clk_div4)"] = square(t, [div4_ns * NS], 2 * NS)
    wave["v(flop_q)"] = square(t, [q_ns * NS], 10 * NS)
    wave["v(flop_qn)"] = VDD - square(t, [qn_ns * NS], 10 * NS)
    wave["v(code_rise)"] = square(t, [rise_ns * NS], 10 * NS)
    wave["v(code_fall)"] = VDD - square(t, [fall_ns * NS], 10 * NS)
    return wave


def test_logic_path_known_answer():
    path = logic_path(replica_wave(), VDD)
    # from the input edge at 5 ns, the later code edge (the fall, through Q_N)
    assert path.clock_to_code == pytest.approx(700 * PS, abs=1 * PS)
    assert path.clock_to_div4 == pytest.approx(250 * PS, abs=1 * PS)
    assert path.div4_to_flop == pytest.approx(370 * PS, abs=1 * PS)
    assert path.code_rise == pytest.approx(660 * PS, abs=1 * PS)


@pytest.mark.parametrize("rise_ns, fall_ns, later", [(5.66, 5.70, 700), (5.74, 5.70, 740)])
def test_logic_path_takes_the_later_edge_in_either_order(rise_ns, fall_ns, later):
    path = logic_path(replica_wave(rise_ns=rise_ns, fall_ns=fall_ns), VDD)
    assert path.clock_to_code == pytest.approx(later * PS, abs=1 * PS)
    flop = 370 if later == 700 else 350
    assert path.div4_to_flop == pytest.approx(flop * PS, abs=1 * PS)


def test_logic_path_missing_edges_fail():
    wave = replica_wave()
    wave["v(clk_div4)"] = np.zeros_like(wave["time"])
    with pytest.raises(WaveformError, match="clk_div4"):
        logic_path(wave, VDD)
    wave = replica_wave()
    wave["v(code_fall)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(WaveformError):
        logic_path(wave, VDD)
    with pytest.raises(KeyError):
        logic_path({key: value for key, value in replica_wave().items() if key != "v(flop_qn)"}, VDD)


def test_wrapper_delay_from_the_path():
    path = LogicPath(700 * PS, 250 * PS, 370 * PS, 660 * PS, 700 * PS)
    # clk_div4 to the flop less the adc, d_cosim and half the dac edge
    assert loop.wrapper_delay_ps(path) == 249
    with pytest.raises(BenchError):
        loop.wrapper_delay_ps(path._replace(div4_to_flop=110 * PS))


def test_behavioural_output_delay_from_the_path():
    path = LogicPath(700 * PS, 250 * PS, 370 * PS, 660 * PS, 700 * PS)
    params = behav_parameters(line(), path)
    # clk_in to the code less the behavioural divider's clk_in to clk_div4
    assert params["OUTPUT_DELAY"] == pytest.approx(700 - 224)
    with pytest.raises(BenchError, match="OUTPUT_DELAY"):
        behav_parameters(line(), path._replace(clock_to_code=200 * PS))


# ---------------------------------------------------------------------------
# first move, pulses, spreads
# ---------------------------------------------------------------------------

MOVE_DOWN = [(20 * NS, 201, 200)]


def test_correction_first_move_towards_lock():
    verdict = correction_check(MOVE_DOWN, [12 * PS, 14 * PS], 0, 0.0, -1, 5 * PS)
    assert verdict.passed == 1 and verdict.first_move == -1
    assert verdict.start_error_s == pytest.approx(13 * PS)


def test_correction_error_below_one_fine_step_fails():
    verdict = correction_check(MOVE_DOWN, [4 * PS, 4.5 * PS], 0, 0.0, -1, 5 * PS)
    assert verdict.passed == 0 and "not 5.0 ps" in verdict.reason


def test_correction_swapped_sign_fails():
    # the move goes down, but fb - ref asks for up: the start was short, not long
    assert correction_check(MOVE_DOWN, [-13 * PS], 0, 0.0, -1, 5 * PS).passed == 0
    # the error asks for down but the logic went up
    verdict = correction_check([(20 * NS, 201, 202)], [13 * PS], 0, 0.0, -1, 5 * PS)
    assert verdict.passed == 0 and "away from the lock code" in verdict.reason
    # from a short start the first move must go up
    assert correction_check([(20 * NS, 199, 200)], [-13 * PS], 0, 0.0, 1, 5 * PS).passed == 1


def test_correction_needs_an_error():
    assert correction_check([(1.0, 5, 4)], [math.nan], 0, 0.0, -1, 5 * PS).passed == 0
    assert correction_check([], [13 * PS], 0, 0.0, -1, 5 * PS).passed == 0
    with pytest.raises(ValueError):
        correction_check(MOVE_DOWN, [13 * PS], 0, 0.0, 0, 5 * PS)
    with pytest.raises(ValueError):
        correction_check(MOVE_DOWN, [13 * PS], 0, 0.0, -1, 0.0)


def test_correction_counts_doubled_pulses():
    verdict = correction_check(MOVE_DOWN, [13 * PS], 0, 0.0, -1, 5 * PS, doubled=1)
    assert verdict.passed == 0 and "doubled" in verdict.reason


def test_missing_pulses_known_answer():
    inputs = np.arange(10) * 2.0
    outputs = np.array([0.5, 2.5, 6.5, 8.5, 8.7, 12.5])
    assert missing_pulses(inputs, outputs, 0, 12) == 2     # the cycles from 4 and from 10
    assert missing_pulses(inputs, outputs, 0, 16) == 4


def test_doubled_pulses_known_answer():
    inputs = np.arange(10) * 2.0
    outputs = np.array([0.5, 2.5, 6.5, 8.5, 8.7, 12.5, 12.6, 12.7])
    assert doubled_pulses(inputs, outputs, 0, 12) == 2     # the cycles from 8 and from 12
    assert doubled_pulses(inputs, outputs, 0, 6) == 0
    with pytest.raises(WaveformError):
        doubled_pulses(inputs, outputs, 30, 40)
    with pytest.raises(WaveformError):
        doubled_pulses(inputs, outputs[::-1], 0, 12)


def test_pulses_between_moves():
    rises = np.arange(8) * 2.0
    falls = rises + 1.0
    # a move at 6.5 (pulse 3 is high across it) and one at 11.2
    stretches = pulses_between_moves(rises, falls, [6.5, 11.2], 2.0)
    assert [list(index) for index in stretches] == [[0, 1, 2], [5], [7]]
    with pytest.raises(WaveformError):
        pulses_between_moves(rises, rises - 1.0, [6.5], 2.0)


@pytest.mark.parametrize("first, second", [(3.0, 0.5), (0.5, 3.0)])
def test_numerical_spread_worst_stretch_in_either_order(first, second):
    base = 1000 * PS
    highs = np.array([base, base + first * PS, base, base + 50 * PS, base + 50 * PS + second * PS])
    stretches = [np.array([0, 1, 2]), np.array([3, 4])]
    assert numerical_spread_ps(highs, stretches) == pytest.approx(max(first, second))


def test_numerical_spread_needs_two_pulses_at_one_code():
    with pytest.raises(WaveformError):
        numerical_spread_ps(np.array([1e-9, 1.1e-9]), [np.array([0]), np.array([1])])
    with pytest.raises(WaveformError):
        numerical_spread_ps(np.array([1e-9, math.nan]), [np.array([0, 1])])


def test_steady_codes_after_lock():
    samples = [LogicSample(float(k), 3, 5, 10 - min(k, 6) + (k % 2), int(k >= 3)) for k in range(12)]
    assert steady_codes(samples, 4) == [(5, 4 + (k % 2)) for k in range(7, 12)]
    with pytest.raises(WaveformError):
        steady_codes([sample._replace(locked=0) for sample in samples], 4)
    with pytest.raises(WaveformError):
        steady_codes(samples, 9)


def test_dither_spread_known_answer():
    highs = {164: 1000 * PS, 165: 1006 * PS, 166: 1011 * PS}
    assert dither_spread_ps(highs, [165, 164, 165, 166]) == pytest.approx(11.0)
    assert dither_spread_ps(highs, [165]) == pytest.approx(0.0)
    with pytest.raises(WaveformError, match="167"):
        dither_spread_ps(highs, [165, 167])
    with pytest.raises(WaveformError):
        dither_spread_ps({165: math.nan, 166: 1e-9}, [165, 166])
    with pytest.raises(WaveformError):
        dither_spread_ps(highs, [])


@pytest.mark.parametrize("cycle, dither", [(1.5, 11.0), (11.0, 1.5)])
def test_wander_takes_the_larger_part_in_either_order(cycle, dither):
    assert wander_ps(cycle, dither) == pytest.approx(11.0)


def test_wander_needs_both_parts():
    with pytest.raises(WaveformError):
        wander_ps(math.nan, 3.0)
    with pytest.raises(WaveformError):
        wander_ps(3.0, -1.0)


# ---------------------------------------------------------------------------
# transistor cycles on a synthetic waveform
# ---------------------------------------------------------------------------

def square(t, rises, width, ramp=30 * PS):
    """Trapezoid pulses of the given width (one for all, or one each) at the given rising edges."""
    level = np.zeros_like(t)
    widths = np.broadcast_to(np.asarray(width, dtype=float), np.shape(rises))
    for rise, high in zip(rises, widths):
        up = np.clip((t - rise + ramp / 2) / ramp, 0, 1)
        down = np.clip((t - rise - high + ramp / 2) / ramp, 0, 1)
        level = np.maximum(level, up - down)
    return VDD * level


def synthetic_run(move=-1, skip_output=None, double_output=None, error_ps=40.0, highs_ps=None,
                  locked_low=None):
    """Ten cycles from a preset code two steps long; the logic moves the code once at 17 ns.

    move is the code step the logic makes (0 for a frozen logic).
    """
    t = np.arange(0, 40 * NS, 5 * PS) + 1.3 * PS
    clock = 3 * NS + PERIOD * np.arange(19)
    wave = {"time": t}
    wave["v(clk_in)"] = square(t, clock, 0.3 * PERIOD)
    wave["v(clk_div4)"] = square(t, [16.2 * NS], 4 * PERIOD)
    outputs = [edge + 0.8 * NS for edge in clock if skip_output is None or abs(edge - skip_output) > 1e-12]
    highs = np.full(len(outputs), PERIOD / 2) if highs_ps is None else np.asarray(highs_ps)[:len(outputs)] * PS
    out = square(t, outputs, highs)
    if double_output is not None:
        out = np.maximum(out, square(t, [double_output + 1.88 * NS], 0.08 * NS))
    wave["v(clk_out)"] = out
    wave["v(xdut.ref)"] = square(t, clock + 0.25 * NS, 0.2 * NS)
    fb = clock + 0.25 * NS + np.where(clock < 17 * NS, error_ps * PS, (error_ps - 11) * PS)
    wave["v(xdut.fb)"] = square(t, fb, 0.2 * NS)
    wave["v(l_load_now)"] = np.where((t > 3.5 * NS) & (t < 7.5 * NS), VDD, 0.0)
    wave["v(l_locked)"] = np.where((t > 3.5 * NS) & ((locked_low is None) | (t < (locked_low or 0))), VDD, 0.0)
    wave["v(vdd)"] = np.full_like(t, VDD)
    wave["i(vdd)"] = np.full_like(t, -1e-3)
    for prefix, at in (("l_", 17 * NS), ("", 17.03 * NS)):
        code = np.where(t < at, 200, 200 + move)
        code = np.where(t < 4 * NS, 0, code)
        coarse, fine = np.divmod(code, CORE.fine_codes)
        for bit in range(CORE.units):
            wave[f"v({prefix}coarse{bit})"] = np.where(coarse > bit, VDD, 0.0)
        for bit in range(CORE.fine_bits):
            lines = np.array([fine_bits(int(f))[bit] for f in fine])
            wave[f"v({prefix}fine{bit})"] = np.where(lines, VDD, 0.0)
    return wave


def cycles_of(wave, toward=-1, extra=("locked",)):
    return loop.transistor_cycles(wave, VDD, FIN, 10, list(extra), toward, 5 * PS)


def test_transistor_cycles_healthy_logic_passes():
    result = cycles_of(synthetic_run(move=-1))
    correction = result["correction"]
    assert correction.passed == 1 and correction.missing_pulses == 0 and result["doubled"] == 0
    assert correction.first_move == -1 and correction.expected == -1
    assert correction.start_error_s == pytest.approx(40 * PS, abs=1 * PS)
    assert result["flag_low"] == 0 and result["start_code"] == 200
    assert result["duty_pct"] == pytest.approx(50.0, abs=0.5)
    assert result["insertion_ns"] == pytest.approx(0.8, abs=0.01)
    assert result["power_mw"] == pytest.approx(1.2, rel=1e-3)
    # from the input edge at 15 ns before the clk_div4 edge at 16.2 ns to the move at the blocks
    assert result["logic_path_s"] == pytest.approx(2.03 * NS, abs=10 * PS)
    assert result["numerical_spread_ps"] == pytest.approx(0.0, abs=0.5)


def test_transistor_cycles_duty_and_spreads_after_the_first_move():
    # The window holds the pulses rising at 11.8 to 29.8 ns: 1100 ps (one of
    # them 1103) before the move at 17 ns, then a pulse in flight, then 1000
    # and 1004 ps from 19.8 ns.
    highs = [1100, 1100, 1100, 1100, 1100, 1103, 1100, 1100] + [1000, 1004] * 6
    result = cycles_of(synthetic_run(move=-1, highs_ps=highs))
    assert result["duty_pct"] == pytest.approx(100 * 5008 / 10000, abs=0.05)
    assert result["cycle_spread_ps"] == pytest.approx(4.0, abs=0.3)
    assert result["numerical_spread_ps"] == pytest.approx(4.0, abs=0.3)


def test_transistor_cycles_frozen_logic_fails():
    result = cycles_of(synthetic_run(move=0))
    assert result["correction"].passed == 0 and "never moved" in result["correction"].reason
    assert "shape_error" in result


def test_transistor_cycles_wrong_sign_fails():
    correction = cycles_of(synthetic_run(move=+1))["correction"]
    assert correction.passed == 0 and correction.first_move == 1


def test_transistor_cycles_short_start_expects_up():
    correction = cycles_of(synthetic_run(move=+1, error_ps=-40), toward=1)["correction"]
    assert correction.passed == 1 and correction.expected == 1


def test_transistor_cycles_small_error_fails():
    correction = cycles_of(synthetic_run(move=-1, error_ps=3))["correction"]
    assert correction.passed == 0


def test_transistor_cycles_missing_pulse_counted():
    wave = synthetic_run(move=-1, skip_output=3 * NS + 6 * PERIOD)
    result = cycles_of(wave)
    assert result["correction"].missing_pulses == 1 and result["correction"].passed == 0
    assert result["insertion_ns"] == pytest.approx(0.8, abs=0.01)


def test_transistor_cycles_doubled_pulse_counted():
    result = cycles_of(synthetic_run(move=-1, double_output=3 * NS + 6 * PERIOD))
    assert result["doubled"] == 1 and result["correction"].passed == 0
    assert result["correction"].missing_pulses == 0


def test_transistor_cycles_locked_flag():
    assert cycles_of(synthetic_run(locked_low=20 * NS))["flag_low"] == 1
    # a wrapper that does not bring LOCKED out cannot pass
    assert cycles_of(synthetic_run(), extra=())["flag_low"] == 1


def test_transistor_cycles_without_preset_fails():
    wave = synthetic_run()
    wave["v(l_load_now)"] = np.zeros_like(wave["time"])
    with pytest.raises(Exception, match="preset"):
        cycles_of(wave)
