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
from marten.calibrate import LineFit, Pulse                        # noqa: E402
from marten.core import CORE, REVISIONS, coarse_bits, decode_fine, fine_bits, split_code, total_code  # noqa: E402
from marten.deck import logic_nets                                 # noqa: E402
from marten.measure import (LogicSample, correction_check, missing_pulses,  # noqa: E402
                            settling_check)
from marten.settle import read_events                              # noqa: E402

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

def test_wrapper_ports_revision_2():
    ports = [("input", "clk_div4", 1), ("input", "rst_n", 1), ("input", "late", 1), ("input", "seen", 1),
             ("input", "done", 1), ("input", "tdc_high", 7), ("input", "tdc_low", 32),
             ("output", "coarse", 16), ("output", "fine", 16), ("output", "load", 1),
             ("output", "load_now", 1), ("output", "acquire", 1), ("output", "run", 1),
             ("output", "bias_en", 1), ("output", "locked", 1)]
    inputs, outputs, extra = logic_nets(ports, REVISIONS[2])
    assert inputs[:6] == ["clk_div4", "rst_n", "late", "seen", "done", "tdc38"]
    assert inputs[-1] == "tdc0" and len(inputs) == 5 + 39
    assert outputs[0] == "coarse15" and outputs[16] == "fine15" and outputs[-1] == "locked"
    assert extra == ["locked"]


def test_wrapper_ports_wrong_width():
    ports = [("input", "done", 1), ("input", "tdc", 39), ("output", "coarse", 32), ("output", "fine", 16)]
    with pytest.raises(Exception, match="coarse"):
        logic_nets(ports, REVISIONS[2])
    with pytest.raises(Exception, match="TDC"):
        logic_nets([("input", "tdc", 38), ("output", "coarse", 16)], REVISIONS[2])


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


# ---------------------------------------------------------------------------
# transistor cycles on a synthetic waveform
# ---------------------------------------------------------------------------

def square(t, rises, width, ramp=30 * PS):
    """Trapezoid pulses of the given width at the given rising edges."""
    level = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise + ramp / 2) / ramp, 0, 1)
        down = np.clip((t - rise - width + ramp / 2) / ramp, 0, 1)
        level = np.maximum(level, up - down)
    return VDD * level


def synthetic_run(move=-1, skip_output=None, error_ps=40.0):
    """Ten cycles from a preset code two steps long; the logic moves the code once at 25 ns.

    move is the code step the logic makes (0 for a frozen logic).
    """
    t = np.arange(0, 40 * NS, 5 * PS) + 1.3 * PS
    clock = 3 * NS + PERIOD * np.arange(19)
    wave = {"time": t}
    wave["v(clk_in)"] = square(t, clock, 0.3 * PERIOD)
    outputs = [edge + 0.8 * NS for edge in clock if skip_output is None or abs(edge - skip_output) > 1e-12]
    wave["v(clk_out)"] = square(t, outputs, PERIOD / 2)
    wave["v(xdut.ref)"] = square(t, clock + 0.25 * NS, 0.2 * NS)
    fb = clock + 0.25 * NS + np.where(clock < 25 * NS, error_ps * PS, (error_ps - 11) * PS)
    wave["v(xdut.fb)"] = square(t, fb, 0.2 * NS)
    wave["v(l_load_now)"] = np.where((t > 3.5 * NS) & (t < 7.5 * NS), VDD, 0.0)
    wave["v(vdd)"] = np.full_like(t, VDD)
    wave["i(vdd)"] = np.full_like(t, -1e-3)
    code = np.where(t < 25 * NS, 200, 200 + move)
    code = np.where(t < 4 * NS, 0, code)
    coarse, fine = np.divmod(code, CORE.fine_codes)
    for bit in range(CORE.units):
        wave[f"v(l_coarse{bit})"] = np.where(coarse > bit, VDD, 0.0)
    for bit in range(CORE.fine_bits):
        lines = np.array([fine_bits(int(f))[bit] for f in fine])
        wave[f"v(l_fine{bit})"] = np.where(lines, VDD, 0.0)
    return wave


def test_transistor_cycles_healthy_logic_passes():
    result = loop.transistor_cycles(synthetic_run(move=-1), VDD, FIN, 10, [])
    correction = result["correction"]
    assert correction.passed == 1 and correction.missing_pulses == 0
    assert correction.first_move == -1 and correction.expected == -1
    assert correction.start_error_s == pytest.approx(40 * PS, abs=1 * PS)
    assert result["duty_pct"] == pytest.approx(50.0, abs=0.5)
    assert result["insertion_ns"] == pytest.approx(0.8, abs=0.01)
    assert result["power_mw"] == pytest.approx(1.2, rel=1e-3)


def test_transistor_cycles_frozen_logic_fails():
    correction = loop.transistor_cycles(synthetic_run(move=0), VDD, FIN, 10, [])["correction"]
    assert correction.passed == 0 and "never moved" in correction.reason


def test_transistor_cycles_wrong_sign_fails():
    correction = loop.transistor_cycles(synthetic_run(move=+1), VDD, FIN, 10, [])["correction"]
    assert correction.passed == 0 and correction.first_move == 1


def test_transistor_cycles_short_line_expects_up():
    correction = loop.transistor_cycles(synthetic_run(move=+1, error_ps=-40), VDD, FIN, 10, [])["correction"]
    assert correction.passed == 1 and correction.expected == 1


def test_transistor_cycles_missing_pulse_counted():
    wave = synthetic_run(move=-1, skip_output=3 * NS + 6 * PERIOD)
    result = loop.transistor_cycles(wave, VDD, FIN, 10, [])
    assert result["correction"].missing_pulses == 1 and result["correction"].passed == 0
    assert result["insertion_ns"] == pytest.approx(0.8, abs=0.01)


def test_transistor_cycles_without_preset_fails():
    wave = synthetic_run()
    wave["v(l_load_now)"] = np.zeros_like(wave["time"])
    with pytest.raises(Exception, match="preset"):
        loop.transistor_cycles(wave, VDD, FIN, 10, [])


def test_missing_pulses_known_answer():
    inputs = np.arange(10) * 2.0
    outputs = np.array([0.5, 2.5, 6.5, 8.5, 8.7, 12.5])
    assert missing_pulses(inputs, outputs, 0, 12) == 2     # the cycles from 4 and from 10
    assert missing_pulses(inputs, outputs, 0, 16) == 4


def test_correction_needs_an_error():
    assert correction_check([(1.0, 5, 4)], [math.nan], 0, 0.0).passed == 0
