# ---------------------------------------------------------------------------
# test_model.py  short tests of the loop model and the model bench
# ---------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.corner import Corner, CornerError            # noqa: E402
from model.line import Line, LineError                   # noqa: E402
from model.logic import Encoder                          # noqa: E402
from model.loop import lock_cycle, lock_from_reset       # noqa: E402
from model.plant import TDC_BITS, Plant, word_bits       # noqa: E402

PS = 1e-12
NS = 1e-9
CODES = [(0, 0), (0, 8), (0, 16), (0, 24), (1, 0), (8, 0), (15, 0)]


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def known_line(step=200 * PS, offset=0.8 * NS):
    return Line(step, offset, segments={"m_to_a": 0.2 * NS, "x_to_m": 0.25 * NS})


def measured_values(scale=0.85):
    return {
        "temp": 25.0, "drift_temp": 125.0,
        "pulse_s": 250 * PS, "x_pulse_s": 250 * PS, "pulse_d25_s": 245 * PS, "pulse_d75_s": 255 * PS,
        "entry_s": 0.3 * NS, "m_to_a_s": 0.2 * NS, "x_to_m_s": 0.25 * NS,
        "drift_pulse_s": 250 * PS / scale, "drift_x_pulse_s": 250 * PS / scale,
        "drift_m_to_a_s": 0.2 * NS / scale, "drift_x_to_m_s": 0.25 * NS / scale,
        "detector_offset_s": 1 * PS, "logic_s": 0.9 * NS,
    }


def measured_rows(step=200 * PS, offset=0.8 * NS, scale=1.0):
    return [(c, f, scale * (offset + (c + f / 32) * step)) for c, f in CODES]


# ---------------------------------------------------------------------------
# line
# ---------------------------------------------------------------------------

def test_pass_delay_known_codes():
    line = known_line()
    assert line.pass_delay(0, 0) == pytest.approx(0.8 * NS)
    assert line.pass_delay(5, 16) == pytest.approx(0.8 * NS + 5.5 * 200 * PS)
    assert line.pass_delay(3, 31) + line.fine_step_s() == pytest.approx(line.pass_delay(4, 0))
    assert line.fine_step_s() == pytest.approx(200 * PS / 32)


def test_fit_recovers_step_and_shape():
    rows = measured_rows()
    rows[1] = (0, 8, 0.8 * NS + 0.4 * 200 * PS)            # a fine line that is fast at first
    line = Line.from_table(rows)
    assert line.coarse_step_s == pytest.approx(200 * PS, rel=1e-6)
    assert line.pass_delay(0, 8) == pytest.approx(0.8 * NS + 80 * PS)
    assert line.pass_delay(0, 4) == pytest.approx(0.8 * NS + 40 * PS)
    assert line.pass_delay(8, 16) == pytest.approx(0.8 * NS + 8.5 * 200 * PS, rel=1e-3)


@pytest.mark.parametrize("rows", [
    [(0, 0, 0.8e-9)],                                      # one coarse code
    [(0, 0, 0.8e-9), (1, 0, 0.7e-9)],                      # falling
    [(0, 0, 0.8e-9), (1, 0, "x")],                         # garbled
    [(0, 0, 0.8e-9), (1, 0, 1.0e-9), (0, 8, 0.7e-9)],      # fine sweep not monotonic
    [(0, 0, 0.8e-9), (16, 0, 1.0e-9)],                     # code out of range
    [(0, 0, 800.0), (1, 0, 1000.0)],                       # not in seconds
])
def test_fit_refuses_bad_rows(rows):
    with pytest.raises((LineError, ValueError)):
        Line.from_table(rows)


# ---------------------------------------------------------------------------
# detector and TDC
# ---------------------------------------------------------------------------

def test_detector_sign_and_offset():
    line = known_line()
    plant = Plant(line)
    length = line.pass_delay(5, 16)
    assert plant.late(2 * length - 10 * PS, 5, 16)          # fb 10 ps after ref
    assert not plant.late(2 * length + 10 * PS, 5, 16)      # fb 10 ps before ref
    shifted = Plant(line, detector_offset_s=5 * PS)
    assert shifted.late(2 * length + 3 * PS, 5, 16)
    assert not shifted.late(2 * length + 7 * PS, 5, 16)


def test_tdc_word_of_a_known_position():
    # forward tap j at 50 + 100 j ps, pulse 250 ps, sample at 1.02 ns: taps 8 and 9
    plant = Plant(known_line(), pulse_s=250 * PS)
    word = plant.tdc_word(1.02 * NS, 15)
    assert word == (1 << 9) | (1 << 10) | (1 << (TDC_BITS - 1))
    bits = word_bits(word)
    assert bits["forward"][8] == 1 and bits["forward"][9] == 1 and sum(bits["forward"]) == 2
    assert bits["pass"] == 1 and bits["m"] == 0


def test_tdc_word_second_pass_at_m():
    line = known_line()
    plant = Plant(line, pulse_s=250 * PS)
    length = line.pass_delay(15, 0)
    early = word_bits(plant.tdc_word(0.1 * NS, 15))
    again = word_bits(plant.tdc_word(length + 0.1 * NS, 15))
    assert early["m"] == again["m"] == 1
    assert early["pass"] == 0 and again["pass"] == 1
    assert plant.passes_in_window(length + 0.1 * NS, 15) == 2
    assert plant.tdc_word(2 * length + 0.5 * NS, 15) == 0


def test_encoder_start_is_a_few_steps_long():
    line = known_line()
    step = line.fine_step_s()
    plant = Plant(line, pulse_s=250 * PS)
    encoder = Encoder(0.8 * NS / step, 250 * PS / step)
    for period in np.arange(1.7, 3.1, 0.037) * NS:           # pulse in the lattice
        found, start = encoder.encode(plant.tdc_word(period, 15), 15)
        assert found
        target = (period / 2 - 0.8 * NS) / step
        assert -0.5 <= start - target <= 4.5, period


# ---------------------------------------------------------------------------
# loop
# ---------------------------------------------------------------------------

def test_known_line_locks_at_known_code():
    line = known_line()
    step = line.fine_step_s()
    plant = Plant(line, pulse_s=250 * PS)
    period = 2 * line.pass_delay(5, 16)
    run = lock_from_reset(plant, Encoder(0.8 * NS / step, 250 * PS / step), period)
    assert run.lock_cycle is not None and run.lock_cycle < 64
    assert abs(run.code_in_line - (5 * 32 + 16)) <= 1


def test_no_pulse_twice_enters_fail():
    line = known_line()
    step = line.fine_step_s()
    plant = Plant(line, pulse_s=250 * PS)
    period = 2 * line.pass_delay(15, 31) + 1 * NS          # the pulse has left before the sample
    run = lock_from_reset(plant, Encoder(0.8 * NS / step, 250 * PS / step), period, cycles=80)
    assert "FAIL" in run.states and run.logic.cal_fail
    assert run.lock_cycle is None
    assert run.states.index("FAIL") > run.states.index("ARM")


def test_step_twice_too_large_misses_the_code():
    true_line = known_line()
    wrong = known_line(step=400 * PS)
    period = 2 * true_line.pass_delay(5, 16)
    step = wrong.fine_step_s()
    run = lock_from_reset(Plant(wrong, pulse_s=250 * PS), Encoder(0.8 * NS / step, 250 * PS / step), period)
    assert abs(run.code_in_line - (5 * 32 + 16)) > 32


def test_lock_cycle_counts_from_the_last_excursion():
    band = 2.0
    errors = [None, 9.0, -5.0, 1.0, 3.0, 1.5, -1.0, 0.5, -0.5]
    assert lock_cycle(errors, [False] * 8 + [True], band) == 5
    assert lock_cycle(errors, [False] * 9, band) is None
    assert lock_cycle(errors[:-1] + [2.5], [True] * 9, band) is None
    assert lock_cycle(errors, [False] * 6 + [True, False, True], band) is None


@pytest.mark.parametrize("counts", [(30, 50, None), (None, 50, 30), (50, 30, 41)])
def test_lock_rows_take_the_worst(tmp_path, monkeypatch, counts):
    from types import SimpleNamespace
    from model import cases
    path = tmp_path / "measured.txt"
    write_measured(path, measured_values(), measured_rows(), measured_rows(scale=1.2))
    corner = Corner.from_file(path)
    answers = iter(counts * 2)
    monkeypatch.setattr(cases, "lock_from_reset",
                        lambda *args, **kwargs: SimpleNamespace(lock_cycle=next(answers)))
    result = cases.lock_rows(corner, frequencies=[300e6, 400e6, 500e6], errors=(0,))
    expected = cases.CYCLES if None in counts else max(counts)
    assert result == {"lock_cycles_d25": expected, "lock_cycles_d75": expected}


def test_percent_error_against_transistors():
    from model.cases import percent_error
    assert percent_error(48, 40) == pytest.approx(20.0)
    assert percent_error(40, 48) == pytest.approx(100 * 8 / 48)
    with pytest.raises(ValueError):
        percent_error(40, 0)
    with pytest.raises(ValueError):
        percent_error(float("nan"), 40)


# ---------------------------------------------------------------------------
# measured input
# ---------------------------------------------------------------------------

def write_measured(path, values, rows, drift_rows):
    lines = [f"{name} {value!r}" for name, value in values.items()]
    lines += [f"pass {c} {f} {v!r}" for c, f, v in rows]
    lines += [f"drift_pass {c} {f} {v!r}" for c, f, v in drift_rows]
    path.write_text("\n".join(lines) + "\n")


def test_measured_file_round_trip(tmp_path):
    path = tmp_path / "measured.txt"
    write_measured(path, measured_values(), measured_rows(), measured_rows(scale=1.2))
    corner = Corner.from_file(path)
    assert corner.line.coarse_step_s == pytest.approx(200 * PS, rel=1e-6)
    assert corner.drift_line.coarse_step_s == pytest.approx(240 * PS, rel=1e-6)
    assert corner.fixed == 128
    assert corner.figures()["detector_offset_ps"] == pytest.approx(1.0)


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "negative", "no_rows", "extra"])
def test_measured_file_refuses_damage(tmp_path, damage):
    values = measured_values()
    rows, drift_rows = measured_rows(), measured_rows(scale=1.2)
    path = tmp_path / "measured.txt"
    if damage == "missing":
        del values["detector_offset_s"]
    if damage == "nan":
        values["logic_s"] = float("nan")
    if damage == "negative":
        values["pulse_d25_s"] = -1e-10
    if damage == "no_rows":
        drift_rows = []
    write_measured(path, values, rows, drift_rows)
    if damage == "garbled":
        path.write_text(path.read_text().replace("logic_s", "logic_s 0.9e-9 ns"))
    if damage == "extra":
        path.write_text(path.read_text() + "pass 2 0\n")
    with pytest.raises(CornerError):
        Corner.from_file(path)


def test_measured_file_missing(tmp_path):
    with pytest.raises(CornerError):
        Corner.from_file(tmp_path / "absent.txt")


# ---------------------------------------------------------------------------
# bench measurements
# ---------------------------------------------------------------------------

def staircase(times, levels, stop):
    time = np.arange(0.0, stop, 1 * PS)
    value = np.zeros_like(time)
    for when, level in zip(times, levels):
        value[time >= when] = level
    return time, value


def sweep_wave(module, flip_cycle, vdd=1.2):
    times, levels = [], []
    for k in range(len(module.SWEEP_SHIFTS)):
        times.append(module.SWEEP_START + k * module.SWEEP_PERIOD + 1.25 * NS)
        levels.append(vdd if k >= flip_cycle else 0.0)
    time, late = staircase(times, levels, module.SWEEP_START + (len(module.SWEEP_SHIFTS) + 1) * module.SWEEP_PERIOD)
    return {"time": time, "v(late)": late}


def test_detector_offset_known_flip():
    module = bench()
    shifts = module.SWEEP_SHIFTS
    # late from fb - ref = -1.5 ps on: the detector reads fb 2 ps early as late
    wave = sweep_wave(module, flip_cycle=shifts.index(-1.5))
    assert module.detector_offset(wave, 1.2) == pytest.approx(2.0 * PS)
    wave = sweep_wave(module, flip_cycle=shifts.index(2.5))
    assert module.detector_offset(wave, 1.2) == pytest.approx(-2.0 * PS)


def test_detector_offset_refuses_a_wrong_sign():
    module = bench()
    wave = sweep_wave(module, flip_cycle=9)
    wave["v(late)"] = 1.2 - wave["v(late)"]
    with pytest.raises(module.BenchError):
        module.detector_offset(wave, 1.2)


def logic_wave(delays, period=2 * NS, vdd=1.2):
    clock_rises = [1 * NS + k * period for k in range(13)]
    out_times = [clock_rises[4 * (k + 1)] + delay for k, delay in enumerate(delays)]
    time = np.arange(0.0, 26 * NS, 1 * PS)
    clock = np.zeros_like(time)
    for rise in clock_rises:
        clock[(time >= rise) & (time < rise + period / 2)] = vdd
    _, code = staircase(out_times, [vdd * ((k + 1) % 2) for k in range(len(out_times))], 26 * NS)
    return {"time": time, "v(clk_in)": clock, "v(code)": code}


@pytest.mark.parametrize("delays", [(0.9 * NS, 0.7 * NS), (0.7 * NS, 0.9 * NS)])
def test_logic_delay_takes_the_worst(delays):
    module = bench()
    wave = logic_wave(list(delays) + [0.8 * NS])
    assert module.logic_delay(wave, 1.2) == pytest.approx(0.9 * NS, abs=2 * PS)


def test_logic_delay_needs_edges():
    module = bench()
    wave = logic_wave([0.8 * NS])
    with pytest.raises(module.BenchError):
        module.logic_delay(wave, 1.2)


def test_core_ports_and_codes():
    module = bench()
    ports = (["m", "x", "pass", "tdc_clk"] + [f"sel{j}" for j in range(16)]
             + ["la", "lh", "lb", "a", "h", "b"] + [f"tdc{j}" for j in range(39)] + ["vdd", "vss"])
    fine = ["a", "h", "b"] + [f"en{j}" for j in range(16)] + ["vbp", "vbn", "x", "la", "lh", "lb", "vdd", "vss"]
    core = module.Core(ports, fine)
    assert core.tdc_bits == 39 and core.paired
    assert core.fine_bits_of(0) == [False] * 16
    assert core.fine_bits_of(17) == [True] + [False] * 14 + [True]
    assert core.fine_bits_of(15) == [True] * 15 + [False]
    assert sum(core.coarse_bits_of(15)) == 15
    with pytest.raises(module.BenchError):
        module.Core(ports[:10] + ports[12:], fine)
    assert module.instance("xfine", "fine_line", fine).split()[4:6] == ["en0", "en1"]
    with pytest.raises(module.BenchError):
        module.instance("xfine", "fine_line", fine + ["spare"])
