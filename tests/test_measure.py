# ---------------------------------------------------------------------------
# test_measure.py  short tests of the waveform measurements
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from marten import (  # noqa: E402
    WaveformError,
    count_pulses,
    duty_cycle,
    edge_times,
    high_time_wander_ps,
    insertion_delay,
    lock_check,
    pass_delays_ns,
    read_wrdata,
    supply_power_mw,
)

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
PS = 1e-12
VDD = 1.2
LEVEL = VDD / 2


# ---------------------------------------------------------------------------
# synthetic traces
# ---------------------------------------------------------------------------

def clock_trace(rises, falls, stop, ramp=40 * PS, step=1 * PS):
    """Sampled trapezoid clock whose half-swing crossings are exactly at the given edges."""
    corners_time = [0.0]
    corners_value = [0.0]
    for rise, fall in zip(rises, falls):
        corners_time += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        corners_value += [0.0, VDD, VDD, 0.0]
    corners_time.append(stop)
    corners_value.append(0.0)

    # Offset the grid by a fraction of a step so that no sample lands on a crossing.
    time = np.arange(0.0, stop, step) + 0.37 * step
    return time, np.interp(time, corners_time, corners_value)


def periodic_clock(period, high, cycles):
    rises = 0.5 * NS + period * np.arange(cycles)
    return clock_trace(rises, rises + high, rises[-1] + period)


def write_wrdata(path, header, rows):
    path.write_text(header + "\n" + "".join(row + "\n" for row in rows))
    return path


GOOD_ROWS = [
    " 0.00000000e+00  0.00000000e+00 -1.00000000e-03",
    " 1.00000000e-10  6.00000000e-01 -1.50000000e-03",
    " 2.00000000e-10  1.20000000e+00 -1.00000000e-03",
]


# ---------------------------------------------------------------------------
# reader
# ---------------------------------------------------------------------------

def test_read_names_and_values(tmp_path):
    path = write_wrdata(tmp_path / "good.dat", " time  v(m)  i(vdd)", GOOD_ROWS)
    waves = read_wrdata(path)
    assert list(waves) == ["time", "v(m)", "i(vdd)"]
    assert waves["time"] == pytest.approx([0.0, 1e-10, 2e-10])
    assert waves["v(m)"] == pytest.approx([0.0, 0.6, 1.2])
    assert waves["i(vdd)"][1] == pytest.approx(-1.5e-3)


@pytest.mark.parametrize("header, rows", [
    ("", []),
    (" time  v(m)  i(vdd)", []),
    (" v(m)  i(vdd)", [row.split(None, 1)[1] for row in GOOD_ROWS]),
    (" 0.0  0.0  -1e-3", GOOD_ROWS),
    (" time  v(m)  time  i(vdd)", GOOD_ROWS),
    (" time  v(m)  i(vdd)", GOOD_ROWS[:2] + [" 2.0e-10  1.2"]),
    (" time  v(m)  i(vdd)", GOOD_ROWS[:2] + [" 2.0e-10  1.2  -1e-3  0.0"]),
    (" time  v(m)  i(vdd)", GOOD_ROWS[:2] + [" 2.0e-10  1.2x  -1e-3"]),
    (" time  v(m)  i(vdd)", GOOD_ROWS[:2] + [" 2.0e-10  nan  -1e-3"]),
    (" time  v(m)  i(vdd)", GOOD_ROWS[:2] + [" 1.0e-10  1.2  -1e-3"]),
    (" time  v(m)  i(vdd)", GOOD_ROWS[:2] + [" 0.5e-10  1.2  -1e-3"]),
], ids=["empty", "header only", "no time", "no names", "repeated time",
        "short row", "long row", "garbled field", "nan field",
        "repeated time point", "time goes back"])
def test_read_rejects_bad_files(tmp_path, header, rows):
    path = write_wrdata(tmp_path / "bad.dat", header, rows)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.dat")


def test_read_ngspice_sample():
    # Made by tests/cases/rc_pulse.sp: 400 MHz pulse of 0.95 ns at half
    # swing into 1 kohm and 100 fF.
    waves = read_wrdata(CASES / "rc_pulse.dat")
    assert list(waves) == ["time", "v(in)", "v(out)", "i(v1)"]
    time = waves["time"]
    assert time.size > 100 and np.all(np.diff(time) > 0)
    assert waves["v(in)"].max() == pytest.approx(1.2)

    assert duty_cycle(time, waves["v(in)"], LEVEL).mean_pct == pytest.approx(38.0, abs=0.1)
    delay = insertion_delay(time, waves["v(in)"], waves["v(out)"], LEVEL)
    assert 0.05 < delay.worst_ns < 0.1

    # ngspice's own meas of -v(in)*i(v1) at a 1 ps step gives 0.0491 mW.
    power = supply_power_mw(time, waves["v(in)"], waves["i(v1)"], 2.5 * NS, 0.05 * NS, 5.2 * NS)
    assert power == pytest.approx(0.0491, rel=0.05)


# ---------------------------------------------------------------------------
# edges and pulses
# ---------------------------------------------------------------------------

def test_edge_times_rise_and_fall():
    time, clock = clock_trace([1 * NS, 3 * NS], [1.5 * NS, 3.7 * NS], 5 * NS)
    assert edge_times(time, clock, LEVEL, "rise") == pytest.approx([1 * NS, 3 * NS], abs=0.01 * PS)
    assert edge_times(time, clock, LEVEL, "fall") == pytest.approx([1.5 * NS, 3.7 * NS], abs=0.01 * PS)
    assert edge_times(time, clock, LEVEL, "rise", start=2 * NS) == pytest.approx([3 * NS], abs=0.01 * PS)
    with pytest.raises(ValueError):
        edge_times(time, clock, LEVEL, "up")


def test_count_pulses_in_window():
    time, signal = clock_trace([1 * NS, 3 * NS, 5 * NS], [1.2 * NS, 3.2 * NS, 5.2 * NS], 7 * NS)
    assert count_pulses(time, signal, LEVEL) == 3
    assert count_pulses(time, signal, LEVEL, start=2 * NS, stop=6 * NS) == 2

    # a dip below half swing is no pulse
    runt = np.where((time > 4 * NS) & (time < 4.1 * NS), 0.4 * VDD, signal)
    assert count_pulses(time, runt, LEVEL, start=2 * NS, stop=6 * NS) == 2


# ---------------------------------------------------------------------------
# duty cycle and wander
# ---------------------------------------------------------------------------

def test_duty_cycle_37p5_at_400mhz():
    time, clock = periodic_clock(2.5 * NS, 0.9375 * NS, 8)
    duty = duty_cycle(time, clock, LEVEL)
    assert duty.mean_pct == pytest.approx(37.5, abs=0.1)
    assert duty.cycles_pct == pytest.approx(np.full(7, 37.5), abs=0.1)


def test_duty_cycle_window_whole_cycles():
    rises = 0.5 * NS + 2 * NS * np.arange(6)
    highs = np.array([0.6, 0.6, 1.0, 1.0, 1.4, 1.4]) * NS
    time, clock = clock_trace(rises, rises + highs, 13 * NS)
    duty = duty_cycle(time, clock, LEVEL, start=4 * NS, stop=12 * NS)
    assert duty.cycles_pct == pytest.approx([50.0, 50.0, 70.0], abs=0.1)
    assert duty.mean_pct == pytest.approx(170.0 / 3, abs=0.1)


@pytest.mark.parametrize("highs_ps, wander", [
    ([1250, 1270, 1250, 1262], 20.0),
    ([1270, 1250, 1262, 1250], 20.0),
])
def test_high_time_wander(highs_ps, wander):
    rises = 0.5 * NS + 2.5 * NS * np.arange(len(highs_ps))
    time, clock = clock_trace(rises, rises + np.array(highs_ps) * PS, rises[-1] + 2.5 * NS)
    assert high_time_wander_ps(time, clock, LEVEL) == pytest.approx(wander, abs=0.1)


# ---------------------------------------------------------------------------
# delays
# ---------------------------------------------------------------------------

def test_insertion_delay_sign_and_size():
    rises = 0.5 * NS + 2.5 * NS * np.arange(6)
    time, clock_in = clock_trace(rises, rises + 1.0 * NS, 16 * NS)
    _, clock_out = clock_trace(rises + 0.7 * NS, rises + 1.95 * NS, 16 * NS)
    delay = insertion_delay(time, clock_in, clock_out, LEVEL)
    assert delay.worst_ns == pytest.approx(0.7, abs=0.001)
    assert delay.mean_ns == pytest.approx(0.7, abs=0.001)
    assert delay.delays_ns.size == 5


@pytest.mark.parametrize("lags_ns", [[0.6, 0.8, 0.6, 0.6], [0.8, 0.6, 0.6, 0.6], [0.6, 0.6, 0.6, 0.8]])
def test_insertion_delay_worst_in_any_order(lags_ns):
    rises = 0.5 * NS + 2.5 * NS * np.arange(5)
    time, clock_in = clock_trace(rises, rises + 1 * NS, 13 * NS)
    output_rises = rises[:4] + np.array(lags_ns) * NS
    _, clock_out = clock_trace(output_rises, output_rises + 1.25 * NS, 13 * NS)
    delay = insertion_delay(time, clock_in, clock_out, LEVEL)
    assert delay.worst_ns == pytest.approx(0.8, abs=0.001)
    assert delay.mean_ns == pytest.approx(0.65, abs=0.001)


def test_insertion_delay_missing_output_edge():
    rises = 0.5 * NS + 2.5 * NS * np.arange(5)
    time, clock_in = clock_trace(rises, rises + 1 * NS, 13 * NS)
    output_rises = rises[[0, 1, 3]] + 0.7 * NS
    _, clock_out = clock_trace(output_rises, output_rises + 1.25 * NS, 13 * NS)
    with pytest.raises(WaveformError):
        insertion_delay(time, clock_in, clock_out, LEVEL)
    assert insertion_delay(time, clock_in, clock_out, LEVEL, stop=3 * NS).worst_ns == pytest.approx(0.7, abs=0.001)


def test_pass_delays():
    m_edges = np.array([1.0, 11.0, 21.0]) * NS
    x_edges = np.array([0.5, 2.2, 12.5, 22.3]) * NS
    assert pass_delays_ns(m_edges, x_edges) == pytest.approx([1.2, 1.5, 1.3])

    with pytest.raises(WaveformError):
        pass_delays_ns(m_edges, x_edges[:3])
    with pytest.raises(WaveformError):
        pass_delays_ns(m_edges, np.array([2.2, 22.3]) * NS)


# ---------------------------------------------------------------------------
# supply power
# ---------------------------------------------------------------------------

def test_supply_power_sign():
    time = np.linspace(0.0, 10 * NS, 1001)
    voltage = np.full(time.size, 1.2)
    current = np.full(time.size, -1e-3)
    assert supply_power_mw(time, voltage, current, 2.5 * NS) == pytest.approx(1.2, rel=1e-6)


def test_supply_power_whole_periods():
    # A quarter-period burst of -1 mA averages 0.3 mW over whole periods and
    # more over a window that cuts a period short after a burst.
    time = np.arange(0.0, 20 * NS, 1 * PS)
    phase = np.mod(time, 2.5 * NS)
    current = np.where(phase < 0.625 * NS, -1e-3, 0.0)
    voltage = np.full(time.size, 1.2)
    assert supply_power_mw(time, voltage, current, 2.5 * NS, 0.3 * NS, 8.4 * NS) == pytest.approx(0.3, rel=0.01)
    with pytest.raises(WaveformError):
        supply_power_mw(time, voltage, current, 2.5 * NS, 0.3 * NS, 2.0 * NS)


# ---------------------------------------------------------------------------
# lock
# ---------------------------------------------------------------------------

PERIOD = 2.5 * NS
FINE = 3 * PS


def lock_edges(errors_ps):
    ref = 1 * NS + PERIOD * np.arange(len(errors_ps))
    return ref, ref + np.array(errors_ps) * PS


def test_lock_settles_and_holds():
    errors_ps = [40, -25, 12, 7, -8] + [4, -5.5, 2, 5, -3, 0, 5, -4, 1, 3, -2, 5, -5, 2, 0, 1]
    ref, fb = lock_edges(errors_ps)
    lock = lock_check(ref, fb, PERIOD, 2 * FINE, 16)
    assert lock.errors_s == pytest.approx(np.array(errors_ps) * PS, abs=1e-3 * PS)
    assert lock.locked == 1
    assert lock.settling_cycle == 5
    assert lock.worst_error_s == pytest.approx(-5.5 * PS, abs=1e-3 * PS)


def test_lock_not_held():
    errors_ps = [0] * 20 + [9]
    ref, fb = lock_edges(errors_ps)
    lock = lock_check(ref, fb, PERIOD, 2 * FINE, 16)
    assert lock.locked == 0
    assert lock.settling_cycle == -1

    ref, fb = lock_edges([0] * 10)
    assert lock_check(ref, fb, PERIOD, 2 * FINE, 16).locked == 0
    with pytest.raises(ValueError):
        lock_check(ref, fb, PERIOD, 2 * FINE, 8)


@pytest.mark.parametrize("tail_ps, worst_ps", [
    ([3, -5] + [0] * 14, -5),
    ([-5, 3] + [0] * 14, -5),
    ([0] * 14 + [-3, 5], 5),
    ([0] * 14 + [5, -3], 5),
])
def test_lock_worst_in_any_order(tail_ps, worst_ps):
    ref, fb = lock_edges(tail_ps)
    lock = lock_check(ref, fb, PERIOD, 2 * FINE, 16)
    assert lock.worst_error_s == pytest.approx(worst_ps * PS, abs=1e-3 * PS)
    assert lock.locked == 1


def test_lock_missing_feedback_is_not_zero():
    ref, fb = lock_edges([0] * 20)
    fb = np.delete(fb, 12)
    lock = lock_check(ref, fb, PERIOD, 2 * FINE, 16)
    assert math.isnan(lock.errors_s[12])
    assert np.isfinite(np.delete(lock.errors_s, 12)).all()
    assert lock.locked == 0
    assert lock.settling_cycle == 13
    assert math.isnan(lock.worst_error_s)

    # a feedback edge more than half a period away is not paired
    ref, fb = lock_edges([0] * 20)
    fb[12] += 0.6 * PERIOD
    assert math.isnan(lock_check(ref, fb, PERIOD, 2 * FINE, 16).errors_s[12])
