# ---------------------------------------------------------------------------
# test_duty.py  Duty after calibration from edge times
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from marten.duty import DutyError, calibrated_duty

PS = 1e-12
T = 2000 * PS
DELAYS = dict(d_in=100, line=950, d_rec=60, d_fb=40, d_ref=90, d_set=70, d_reset=75)


def edges(cycles=5, **change):
    d = {**DELAYS, **change}
    out = {name: [] for name in ("in", "m", "x", "ref", "fb", "out_rise", "out_fall")}
    for k in range(cycles + 1):
        start = 1e-9 + k * T
        m0 = start + d["d_in"] * PS
        x1 = m0 + d["line"] * PS
        m1 = x1 + d["d_rec"] * PS
        x2 = m1 + d["line"] * PS
        out["in"].append(start)
        out["ref"].append(start + d["d_ref"] * PS)
        out["m"] += [m0, m1]
        out["x"] += [x1, x2]
        out["fb"].append(x2 + d["d_fb"] * PS)
        out["out_rise"].append(m0 + d["d_set"] * PS)
        out["out_fall"].append(m1 + d["d_reset"] * PS)
    return {name: np.array(times) for name, times in out.items()}


def test_known_answer():
    # H = 950 + 60 + 75 - 70 = 1015 ps; E = 100 + 1900 + 60 + 40 - 2000 - 90 = 10 ps
    result = calibrated_duty(edges(), T, (0.9e-9, 9e-9))
    assert result["high"] == pytest.approx(1015 * PS)
    assert result["error"] == pytest.approx(10 * PS)
    assert result["duty"] == pytest.approx((1015 - 5) / 2000)
    assert result["cycles"] == 4
    for name in ("d_in", "d_rec", "d_fb", "d_ref", "d_set", "d_reset"):
        assert result[name] == pytest.approx(DELAYS[name] * PS)


def test_error_takes_half_and_its_sign():
    # a line 50 ps long makes E 100 ps and H 50 ps longer, which calibration removes
    long = calibrated_duty(edges(line=1000), T, (0.9e-9, 9e-9))
    base = calibrated_duty(edges(), T, (0.9e-9, 9e-9))
    assert long["error"] - base["error"] == pytest.approx(100 * PS)
    assert long["duty"] == pytest.approx(base["duty"])
    # a slower fb path, in both orders, moves the duty down and a slower ref up
    slow_fb = calibrated_duty(edges(d_fb=80), T, (0.9e-9, 9e-9))
    slow_ref = calibrated_duty(edges(d_ref=130), T, (0.9e-9, 9e-9))
    assert slow_fb["duty"] == pytest.approx(base["duty"] - 20 * PS / T)
    assert slow_ref["duty"] == pytest.approx(base["duty"] + 20 * PS / T)


def test_reset_and_set_paths():
    later_fall = calibrated_duty(edges(d_reset=95), T, (0.9e-9, 9e-9))
    later_rise = calibrated_duty(edges(d_set=90), T, (0.9e-9, 9e-9))
    assert later_fall["duty"] - later_rise["duty"] == pytest.approx(40 * PS / T)


def test_swapped_output_edges_fail():
    bad = edges()
    bad["out_rise"], bad["out_fall"] = bad["out_fall"], bad["out_rise"]
    with pytest.raises(DutyError):
        calibrated_duty(bad, T, (0.9e-9, 9e-9))


def test_missing_fb_fails():
    bad = edges()
    bad["fb"] = bad["fb"][:2]
    with pytest.raises(DutyError):
        calibrated_duty(bad, T, (0.9e-9, 9e-9))


def test_lost_pulse_fails():
    bad = edges()
    bad["m"] = np.delete(bad["m"], 5)
    with pytest.raises(DutyError):
        calibrated_duty(bad, T, (0.9e-9, 9e-9))


def test_missing_trace_and_empty_window_fail():
    bad = edges()
    del bad["ref"]
    with pytest.raises(DutyError):
        calibrated_duty(bad, T, (0.9e-9, 9e-9))
    with pytest.raises(DutyError):
        calibrated_duty(edges(), T, (20e-9, 30e-9))


def test_wrong_period_fails():
    with pytest.raises(DutyError):
        calibrated_duty(edges(), 2 * T, (0.9e-9, 9e-9))
