# ---------------------------------------------------------------------------
# test_standby.py  Standby and relock figures of the loop bench
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from marten import standby                                          # noqa: E402
from marten.waveform import WaveformError                           # noqa: E402

NS = 1e-9
PS = 1e-12
PERIOD = 2 * NS
CLOCK = np.arange(20) * PERIOD + 0.1 * NS


# ---------------------------------------------------------------------------
# window and counts
# ---------------------------------------------------------------------------

def test_window_opens_two_edges_after_run_falls():
    start, stop = standby.standby_window(CLOCK, 4.9 * NS, 30 * NS)
    # edges at 6.1 and 8.1 ns follow run's fall; the first is still admitted
    assert start == pytest.approx(8.1 * NS) and stop == pytest.approx(30 * NS)
    assert standby.cycles_in(CLOCK, start, stop) == 10


def test_window_needs_the_exit_after_it():
    with pytest.raises(WaveformError, match="before"):
        standby.standby_window(CLOCK, 4.9 * NS, 7 * NS)
    with pytest.raises(WaveformError, match="fewer than two"):
        standby.standby_window(CLOCK, 37.5 * NS, 40 * NS)


def test_cycles_in_counts_the_end_not_the_start():
    assert standby.cycles_in(CLOCK, CLOCK[0], CLOCK[2]) == 2
    assert standby.cycles_in(CLOCK, CLOCK[2], CLOCK[0]) == 0


# ---------------------------------------------------------------------------
# last admitted pulse
# ---------------------------------------------------------------------------

def pulses(highs, first=0.5 * NS):
    rises = first + np.arange(len(highs)) * PERIOD
    return rises, rises + np.array(highs)


def test_last_pulse_whole():
    rises, falls = pulses([1.0 * NS] * 5 + [1.004 * NS])
    error = standby.last_high_error_ps(rises, falls, (0, 9 * NS), (12 * NS, 30 * NS))
    assert error == pytest.approx(4.0, abs=1e-6)


def test_last_pulse_cut_short_and_long_read_alike():
    rises, falls = pulses([1.0 * NS] * 5 + [0.8 * NS])
    short = standby.last_high_error_ps(rises, falls, (0, 9 * NS), (12 * NS, 30 * NS))
    rises, falls = pulses([1.0 * NS] * 5 + [1.2 * NS])
    long = standby.last_high_error_ps(rises, falls, (0, 9 * NS), (12 * NS, 30 * NS))
    assert short == pytest.approx(200) and long == pytest.approx(200)


def test_last_pulse_stuck_high_counts_to_the_window_end():
    rises, falls = pulses([1.0 * NS] * 5)
    rises = np.append(rises, 10.5 * NS)
    error = standby.last_high_error_ps(rises, falls, (0, 9 * NS), (12 * NS, 30 * NS))
    assert error == pytest.approx((30 - 10.5 - 1.0) * 1e3)


def test_last_pulse_missing():
    rises, falls = pulses([1.0 * NS] * 5)
    with pytest.raises(WaveformError, match="no output pulse between"):
        standby.last_high_error_ps(rises, falls, (0, 11 * NS), (12 * NS, 30 * NS))
    with pytest.raises(WaveformError, match="reference"):
        standby.last_high_error_ps(rises, falls, (20 * NS, 21 * NS), (22 * NS, 30 * NS))


# ---------------------------------------------------------------------------
# codes, relock and bias
# ---------------------------------------------------------------------------

TIME = np.arange(100) * 0.5 * NS


def test_codes_held():
    codes = np.full(TIME.size, 45)
    assert standby.codes_held(TIME, codes, 45, 5 * NS, 40 * NS) == 1
    codes[50] = 44
    assert standby.codes_held(TIME, codes, 45, 5 * NS, 40 * NS) == 0
    # outside the window a change is allowed
    assert standby.codes_held(TIME, codes, 45, 26 * NS, 40 * NS) == 1
    with pytest.raises(WaveformError):
        standby.codes_held(TIME, codes, 45, 60 * NS, 70 * NS)


REF = CLOCK + 0.3 * NS


def test_settled_from_takes_the_last_excursion():
    # fb - ref; the pass error is half of it
    errors = np.array([np.nan] * 8 + [80, -50, 24, 16, -6, 40, 4, -2, 6, -4, 2, 0]) * PS
    settled = standby.settled_from(REF, errors, 15 * PS, 8 * NS)
    assert settled == pytest.approx(REF[14])
    # a sign swapped at the last excursion changes nothing
    errors[13] = -40 * PS
    assert standby.settled_from(REF, errors, 15 * PS, 8 * NS) == pytest.approx(REF[14])


def test_settled_from_halves_the_phase_error():
    # 25 ps of fb - ref is 12.5 ps of pass error, inside a 15 ps band and
    # outside a 10 ps one
    errors = np.array([0.0] * 12 + [25] + [0.0] * 7) * PS
    assert standby.settled_from(REF, errors, 15 * PS, 8 * NS) == pytest.approx(REF[4])
    assert standby.settled_from(REF, errors, 10 * PS, 8 * NS) == pytest.approx(REF[13])


def test_settled_from_needs_the_last_within():
    errors = np.array([0.0] * 19 + [40]) * PS
    assert math.isnan(standby.settled_from(REF, errors, 15 * PS, 8 * NS))
    errors[-1] = np.nan
    assert math.isnan(standby.settled_from(REF, errors, 15 * PS, 8 * NS))
    with pytest.raises(WaveformError):
        standby.settled_from(REF, errors[:-1], 15 * PS, 8 * NS)


def test_relock_cycles_from_the_request():
    # request 50 ps after an input edge at 8.1 ns: the cycles of 10.1 to 28.1 ns
    assert standby.relock_cycles(CLOCK, 8.15 * NS, REF[14], 30 * NS) == 10
    assert math.isnan(standby.relock_cycles(CLOCK, 8.15 * NS, REF[14], math.nan))
    assert math.isnan(standby.relock_cycles(CLOCK, 8.15 * NS, math.nan, 30 * NS))
    assert math.isnan(standby.relock_cycles(CLOCK, 8.15 * NS, REF[14], 5 * NS))


def test_deviation_pct_either_sign():
    signal = np.full(TIME.size, 0.5)
    signal[40] = 0.49
    assert standby.deviation_pct(TIME, signal, 0.5, 10 * NS, 30 * NS) == pytest.approx(2.0)
    signal[40] = 0.51
    assert standby.deviation_pct(TIME, signal, 0.5, 10 * NS, 30 * NS) == pytest.approx(2.0)
    with pytest.raises(WaveformError):
        standby.deviation_pct(TIME, signal, 0.5, 60 * NS, 70 * NS)


# ---------------------------------------------------------------------------
# register writes in the log
# ---------------------------------------------------------------------------

def test_bus_writes_from_the_log():
    log = ("loop_logic: cycle 4 state LOCKED locked 1 coarse 1 fine 9 load 0\n"
           "Reference value :  2.8e-08\rloop_logic: bus write cycle 4 addr 0 data 3 time_ps 28050\n"
           "loop_logic: bus write cycle 8 addr 0 data 1 time_ps 60050\n")
    assert standby.bus_writes(log) == [(4, 0, 3, pytest.approx(28.05 * NS)),
                                       (8, 0, 1, pytest.approx(60.05 * NS))]
    assert standby.bus_writes("no record\n") == []


def test_bus_writes_garbled():
    with pytest.raises(WaveformError, match="not read"):
        standby.bus_writes("loop_logic: bus write cycle 4 addr 0 data 3\n")
    with pytest.raises(WaveformError, match="not read"):
        standby.bus_writes("loop_logic: bus write cycle 4 addr 0 data x time_ps 28050\n")
