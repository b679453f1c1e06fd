# ---------------------------------------------------------------------------
# test_model.py  short tests of the loop model and the model bench
# ---------------------------------------------------------------------------
import importlib.util
import math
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
    # fine step 6.25 ps: forward tap j at -96.9 + 100 j ps, pulse 180 ps,
    # sample at 1.02 ns: taps 10 and 11
    plant = Plant(known_line(), pulse_s=180 * PS)
    word = plant.tdc_word(1.02 * NS, 15)
    assert word == (1 << 11) | (1 << 12) | (1 << (TDC_BITS - 1))
    bits = word_bits(word)
    assert bits["forward"][10] == 1 and bits["forward"][11] == 1 and sum(bits["forward"]) == 2
    assert bits["pass"] == 1 and bits["m"] == 0
    # return tap 15 - k of the turn at 15 lies at 1506 + 100 k ps, a 37.5 ps later
    word = plant.tdc_word(1.55 * NS, 15)
    assert word == (1 << (1 + 16 + 15)) | (1 << (TDC_BITS - 1))
    bits = word_bits(plant.tdc_word(3.1 * NS, 15))
    assert bits["return"][0] == 1 and bits["return"][1] == 0


def test_tdc_word_second_pass_takes_the_x_pulse_width():
    line = known_line()
    plant = Plant(line, pulse_s=150 * PS, x_pulse_s=300 * PS)
    length = line.pass_delay(15, 0)
    # forward tap 5 arrives at 403 ps: 250 ps later it is low on the first
    # pass and still high on the second
    assert word_bits(plant.tdc_word(653 * PS, 15))["forward"][5] == 0
    assert word_bits(plant.tdc_word(length + 653 * PS, 15))["forward"][5] == 1


def test_tdc_word_second_pass_at_m():
    line = known_line()
    plant = Plant(line, pulse_s=250 * PS)
    length = line.pass_delay(15, 0)
    early = word_bits(plant.tdc_word(0.1 * NS, 15))
    again = word_bits(plant.tdc_word(length + 0.1 * NS, 15))
    assert early["m"] == again["m"] == 1
    assert early["pass"] == 1 and again["pass"] == 0
    assert plant.passes_in_window(length + 0.1 * NS, 15) == 2
    assert plant.tdc_word(2 * length + 0.5 * NS, 15) == 0


def test_encoder_start_within_a_quarter_step():
    line = known_line()
    step = line.fine_step_s()
    plant = Plant(line, pulse_s=250 * PS)
    encoder = Encoder(round(0.8 * NS / step))
    for period in np.arange(1.7, 3.1, 0.037) * NS:           # pulse in the lattice
        found, _, start = encoder.encode(plant.tdc_word(period, 15), 15)
        assert found
        target = (period / 2 - 0.8 * NS) / step
        assert -5.0 <= start - target <= 5.0, period


# ---------------------------------------------------------------------------
# loop
# ---------------------------------------------------------------------------

def test_known_line_locks_at_known_code():
    line = known_line()
    step = line.fine_step_s()
    plant = Plant(line, pulse_s=250 * PS)
    period = 2 * line.pass_delay(5, 16)
    run = lock_from_reset(plant, Encoder(round(0.8 * NS / step)), period)
    assert run.lock_cycle is not None and run.lock_cycle < 64
    assert abs(run.code_in_line - (5 * 32 + 16)) <= 1


def test_no_pulse_twice_enters_fail():
    line = known_line()
    step = line.fine_step_s()
    plant = Plant(line, pulse_s=250 * PS)
    period = 2 * line.pass_delay(15, 31) + 1 * NS          # the pulse has left before the sample
    run = lock_from_reset(plant, Encoder(round(0.8 * NS / step)), period, cycles=80)
    assert "FAIL" in run.states and run.logic.cal_fail
    assert run.lock_cycle is None
    assert run.states.index("FAIL") > run.states.index("ACQUIRE")


def test_step_twice_too_large_misses_the_code():
    true_line = known_line()
    wrong = known_line(step=400 * PS)
    period = 2 * true_line.pass_delay(5, 16)
    step = wrong.fine_step_s()
    run = lock_from_reset(Plant(wrong, pulse_s=250 * PS), Encoder(round(0.8 * NS / step)), period)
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
    from model.compare import percent_error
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


def test_reset_encoder_ignores_the_measured_pass(tmp_path):
    from model.logic import FIXED_DEFAULT
    path = tmp_path / "measured.txt"
    # pass at code 0 of 0.6 ns in steps of 200 / 32 ps: 96 fine steps
    write_measured(path, measured_values(), measured_rows(offset=0.6 * NS), measured_rows(offset=0.6 * NS))
    corner = Corner.from_file(path)
    assert corner.fixed == 96 != FIXED_DEFAULT
    assert corner.encoder().fixed == 96 and corner.encoder(-8).fixed == 88
    assert corner.reset_encoder().fixed == FIXED_DEFAULT
    assert corner.figures()["fixed_reset"] == FIXED_DEFAULT


def test_model_reset_value_is_the_logic_reset_value():
    import re
    from model.logic import FIXED_DEFAULT
    root = Path(__file__).resolve().parents[1]
    for name in ("dcc_logic.sv", "dcc_regs.sv"):
        found = re.findall(r"FIXED_DEFAULT\s*=\s*8'd(\d+)", (root / "rtl" / name).read_text())
        assert found == [str(FIXED_DEFAULT)], name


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


def test_measured_file_without_drift(tmp_path):
    """The compare bench's file: the corner alone, whose drift cases fail."""
    values = {name: value for name, value in measured_values().items() if not name.startswith("drift_")}
    path = tmp_path / "measured.txt"
    write_measured(path, values, measured_rows(), [])
    corner = Corner.from_file(path)
    assert corner.drift_line is None
    assert corner.line.coarse_step_s == pytest.approx(200 * PS, rel=1e-6)
    assert "drift_pass_code0_ns" not in corner.figures()
    corner.plant(0.25)
    with pytest.raises(CornerError):
        corner.plant(0.25, drifted=True)
    with pytest.raises(CornerError):
        corner.encoder(drifted=True)


@pytest.mark.parametrize("part", ["rows_only", "one_name"])
def test_measured_file_refuses_part_of_the_drift(tmp_path, part):
    values = {name: value for name, value in measured_values().items() if not name.startswith("drift_")}
    drift_rows = measured_rows(scale=1.2)
    if part == "one_name":
        values["drift_pulse_s"] = 250 * PS
        drift_rows = []
    path = tmp_path / "measured.txt"
    write_measured(path, values, measured_rows(), drift_rows)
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


def divider_wave(delays, vdd=1.2):
    """clk_div4 rising every 8 ns, the flop toggling the given delay after each rise."""
    time = np.arange(0.0, 40 * NS, 1 * PS)
    rises = [2 * NS + 8 * NS * k for k in range(len(delays))]
    divider = np.zeros_like(time)
    for rise in rises:
        divider[(time >= rise) & (time < rise + 4 * NS)] = vdd
    _, flop = staircase([rise + delay for rise, delay in zip(rises, delays)],
                        [vdd * ((k + 1) % 2) for k in range(len(delays))], 40 * NS)
    return {"time": time, "v(clk_div4)": divider, "v(flop_q)": flop}


@pytest.mark.parametrize("delays", [(0.30 * NS, 0.15 * NS), (0.15 * NS, 0.30 * NS)])
def test_divider_to_flop_takes_the_worst(delays):
    module = bench()
    wave = divider_wave(list(delays) + [0.2 * NS])
    assert module.divider_to_flop(wave, 1.2) == pytest.approx(0.30 * NS, abs=2 * PS)


def test_divider_to_flop_needs_edges():
    module = bench()
    with pytest.raises(module.BenchError):
        module.divider_to_flop(divider_wave([0.2 * NS]), 1.2)


def test_divider_to_flop_leaves_out_the_power_up_edge():
    module = bench()
    wave = divider_wave([0.2 * NS, 0.25 * NS])
    # the flop settles high as the supplies ramp, long before the first divider edge
    wave["v(flop_q)"] = wave["v(flop_q)"].copy()
    early = (wave["time"] > 0.2 * NS) & (wave["time"] < 0.6 * NS)
    wave["v(flop_q)"][early] = 1.2
    assert module.divider_to_flop(wave, 1.2) == pytest.approx(0.25 * NS, abs=2 * PS)


def test_divider_to_flop_needs_a_divider_edge():
    module = bench()
    wave = divider_wave([0.2 * NS, 0.25 * NS])
    wave["v(clk_div4)"] = np.zeros_like(wave["time"])
    with pytest.raises(module.BenchError):
        module.divider_to_flop(wave, 1.2)


def test_wrapper_delay_takes_off_the_bridges():
    from marten.bench import BenchError
    from marten.deck import BRIDGES, wrapper_delay_ps
    assert wrapper_delay_ps(400 * PS) == round((400 * PS - BRIDGES) * 1e12)
    assert 270 < wrapper_delay_ps(400 * PS) < 290
    with pytest.raises(BenchError):
        wrapper_delay_ps(BRIDGES)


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


# ---------------------------------------------------------------------------
# shared count and the logic
# ---------------------------------------------------------------------------

def test_lock_count_refuses_garbled_traces():
    from model.count import CountError, lock_count
    with pytest.raises(CountError):
        lock_count([1.0, 0.5], [True], 2.0)
    with pytest.raises(CountError):
        lock_count([1.0, float("nan")], [True, True], 2.0)
    with pytest.raises(CountError):
        lock_count([1.0], [True], -1.0)


def test_input_cycles_expand_logic_edges():
    from model.count import input_cycles, lock_count
    errors, locked = input_cycles([(9.0, False), (1.0, False), (0.5, True)], offset=3)
    assert errors == [None] * 3 + [9.0] * 4 + [1.0] * 4 + [0.5] * 4
    assert lock_count(errors, locked, 2.0) == 7


def test_encoder_known_forward_tap():
    from model.logic import Encoder
    encoder = Encoder(104)
    # forward taps 4 and 5 high, pass bit set: lead 32 - 15 + 80, next tap
    # 16 later, and tap 3 (at 65) has cleared 44 after it, so the pulse lies
    # in 109 to 113, middle 111 less BASE
    word = (1 << (1 + 4)) | (1 << (1 + 5)) | (1 << 38)
    found, elapsed, start = encoder.encode(word, 15)
    assert found and elapsed == 79
    assert start == 0                       # 39 - 104 clamps at 0
    # with tap 3 still high the pulse lies in 97 to 109
    found, elapsed, start = encoder.encode(word | (1 << (1 + 3)), 15)
    assert elapsed == 71
    # the same taps on the second pass add the pass at code 15
    found, elapsed, start = encoder.encode(word & ~(1 << 38), 15)
    assert elapsed == 79 + 104 + 480 and start == (elapsed >> 1) - 104 == 227


def test_logic_reset_timeline():
    from model.logic import ACQUIRE, SEARCH, Encoder, Logic
    logic = Logic(Encoder(104))
    out = logic.edge()
    assert out["state"] == ACQUIRE and out["load_now"] and out["code"] == 15 * 32
    assert logic.edge()["acquire"]
    word = (1 << (1 + 4)) | (1 << (1 + 5))                      # second pass, forward taps 4 and 5
    out = logic.edge(done=True, tdc=word)
    assert out["state"] == SEARCH and out["load_now"] and out["run"]
    assert out["code"] == ((79 + 584) >> 1) - 104
    codes = [logic.edge(late=late)["code"] for late in (False, True, True, False)]
    assert [b - a for a, b in zip([out["code"]] + codes, codes)] == [8, -4, -2, 1]


def test_logic_three_moves_one_way_lose_lock():
    from model.logic import LOCKED, SEARCH, Encoder, Logic
    for late, sign in ((True, -1), (False, 1)):
        logic = Logic(Encoder(104))
        logic.preset_locked(200)
        outs = [logic.edge(late=late) for _ in range(5)]
        assert [out["state"] for out in outs] == [LOCKED] * 4 + [SEARCH]
        assert [out["code"] - 200 for out in outs] == [sign, sign, 2 * sign, 2 * sign, 10 * sign]
        assert logic.lock_lost_toggle and logic.step == 4 and not logic.hold
        # the search goes on without a held decision: 4, 2, 1
        codes = [logic.edge(late=value)["code"] for value in (not late, late, not late)]
        assert [code - 200 for code in codes] == [6 * sign, 8 * sign, 7 * sign]


@pytest.mark.parametrize("latency", [1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_lock_holds_through_a_slow_drift(latency, sign):
    from model.loop import PRESET, Loop, locked_logic
    line = known_line()
    period = 2 * line.pass_delay(5, 16)
    code = 5 * 32 + 16
    # the pass at the lock code moves a tenth of a fine step a logic cycle
    rate = sign * 0.1 * line.fine_step_s() / line.pass_delay(5, 16)
    plants = {n: Plant(line.scaled(1 + rate * (n // 4)), pulse_s=250 * PS, code_latency=latency)
              for n in range(0, 320, 4)}
    encoder = Encoder(round(0.8 * NS / line.fine_step_s()))
    run = Loop(plants[0], encoder).run(np.full(320, period), logic=locked_logic(encoder, code),
                                      code_in_line=code, start=PRESET, plant_at=plants)
    assert all(run.locked) and not run.logic.lock_lost_toggle
    assert sign * (run.codes[-1] - code) <= -6                      # it tracked about 8 codes


def test_logic_six_moves_before_lock_restart_a_paced_search():
    from model.logic import SEARCH, Encoder, Logic
    logic = Logic(Encoder(104))
    logic.preset_locked(200)
    logic.state, logic.reversals = SEARCH, 0
    codes = [logic.edge(late=True)["code"] for _ in range(14)]
    assert codes[:11] == [199, 199, 198, 198, 197, 197, 196, 196, 195, 195, 194]
    assert logic.state == SEARCH and not logic.lock_lost_toggle
    assert codes[11:] == [194, 186, 186]


def test_encoder_bins_through_the_return_from_x():
    from model.logic import Encoder
    encoder = Encoder(104)
    # x and the pass bit at acquisition code 7, BASE 32 added: x at
    # 32 + 328 - 39, xa 16 later, the next pass's m bit at 32 + 328 - 18
    assert encoder.bin((1 << 36) | (1 << 38), 7) == (True, 297, 44, False)
    assert encoder.bin((1 << 36) | (1 << 37) | (1 << 38), 7) == (True, 307, 49, False)
    # on the second pass no m bit follows, and xa's bin ends where x clears,
    # 44 after x: 28 wide, so flagged wide
    assert encoder.bin(1 << 37, 7) == (True, 647, 219, True)
    assert encoder.bin((1 << (1 + 4)) | (1 << (1 + 5)), 7) == (True, 407, 99, False)
    # return tap 1 at 32 - 15 + 17 + 224 - 16 and a 22 later, on the first
    # pass; return tap 3 (at 210) clears at 254 and splits the bin
    assert encoder.bin((1 << 18) | (1 << 19) | (1 << 38), 7) == (True, 227, 9, False)
    assert encoder.bin((1 << 18) | (1 << 19) | (1 << 20) | (1 << 38), 7) == (True, 216, 4, False)
    with pytest.raises(TypeError):
        encoder.bin(None, 7)


def test_encoder_wide_bin_between_lb_and_x():
    from model.logic import Encoder
    # with FIXED 200 at code 7, lb lies at 32 + 13 + 224 + 35 and x at
    # 32 + 424 - 39, and a (at 264) clears at 308: 109 apart
    assert Encoder(200).bin((1 << 33) | (1 << 34) | (1 << 35) | (1 << 38), 7) == (True, 330, 0, True)


def test_encoder_turning_bin_split_by_the_tap_behind():
    from model.logic import Encoder
    encoder = Encoder(104)
    # at code 7 the last forward tap lies at 113 and return tap 7 at 146;
    # forward tap 5 still high puts the pulse before 141, tap 4 low after
    # 125, and tap 4 high before it
    assert encoder.bin((1 << 7) | (1 << 6), 7) == (True, 429, 110, False)
    assert encoder.bin((1 << 7) | (1 << 6) | (1 << 5), 7) == (True, 415, 103, False)
    assert encoder.bin(1 << 7, 7) == (True, 439, 115, False)
    # at code 1 no tap lies behind, and the bin of 32 is wide
    assert encoder.bin(1 << 1, 1)[3]


def standby_logic(kept, fixed=104):
    from model.logic import STANDBY, Encoder, Logic
    logic = Logic(Encoder(fixed))
    logic.preset_locked(kept)
    logic.standby = True
    assert logic.edge(seen=False)["state"] == STANDBY
    logic.standby = False
    return logic


def test_standby_exit_loads_and_acquires_on_one_edge():
    from model.logic import ACQUIRE, SEARCH
    logic = standby_logic(3 * 32 + 10)
    out = logic.edge(seen=False)
    assert out["state"] == ACQUIRE and out["load_now"] and out["acquire"]
    assert out["code"] == 7 * 32 and not out["run"]
    # the encoded code goes out on the edge that first sees done: 107, kept fine 10
    out = logic.edge(seen=False, done=True, tdc=(1 << (1 + 6)) | (1 << (1 + 5)))
    assert out["state"] == SEARCH and out["load_now"] and out["code"] == 3 * 32 + 10
    assert [logic.edge(late=True)["code"] for _ in range(2)] == [102, 100]


@pytest.mark.parametrize("word, fixed, start, step", [((1 << (1 + 4)) | (1 << (1 + 5)), 104, 99, 4),
                                                      ((1 << 35) | (1 << 38), 200, 0, 8)])
def test_relock_step_follows_the_encoder_bin(word, fixed, start, step):
    logic = standby_logic(3 * 32 + 10, fixed)
    logic.edge(seen=False)
    assert logic.edge(seen=False, done=True, tdc=word)["code"] == start
    assert logic.edge(late=False)["code"] == start + step


def test_relock_counts_from_the_request():
    from model.loop import relock_from
    line = known_line()
    step = line.fine_step_s()
    plant = Plant(line, pulse_s=250 * PS)
    period = 2 * line.pass_delay(5, 16)
    runs = relock_from(plant, Encoder(round(0.8 * NS / step)), period, 5 * 32 + 16, cycles=120,
                       phases=(1, 2, 4))
    counts = [run.lock_cycle for run in runs]
    assert None not in counts and counts[0] <= 32
    assert [count - counts[0] for count in counts] == [0, 1, 3]
    assert all(state == "STANDBY" for state in runs[2].states[:12])


@pytest.mark.parametrize("exits", [(20, 31, 25), (31, 25, 20), (25, None, 31)])
def test_relock_rows_take_the_worst_phase(tmp_path, monkeypatch, exits):
    from types import SimpleNamespace
    from model import cases
    path = tmp_path / "measured.txt"
    write_measured(path, measured_values(), measured_rows(), measured_rows(scale=1.2))
    corner = Corner.from_file(path)
    runs = [SimpleNamespace(lock_cycle=value) for value in exits]
    monkeypatch.setattr(cases, "relock",
                        lambda *args, **kwargs: (SimpleNamespace(locked=[True]), runs))
    monkeypatch.setattr(cases, "relock_from", lambda *args, **kwargs: runs[:1])
    result = cases.relock_rows(corner, frequencies=[300e6, 400e6])
    expected = cases.CYCLES if None in exits else max(exits)
    assert result["relock_cycles"] == result["relock_cycles_drift"] == expected
    monkeypatch.setattr(cases, "relock",
                        lambda *args, **kwargs: (SimpleNamespace(locked=[False]), runs))
    assert cases.relock_rows(corner, frequencies=[300e6])["relock_cycles_drift"] == cases.CYCLES


# ---------------------------------------------------------------------------
# compare bench
# ---------------------------------------------------------------------------

TRACE = """ngspice progress 12%loop_logic: cycle 1 state LOCKED locked 1 coarse 9 fine 12 load 0
loop_logic: cycle 2 state LOCKED locked 1 coarse 9 fine 13 load 1
some other line
loop_logic: cycle 3 state SEARCH locked 0 coarse 10 fine 5 load 1
"""


def test_trace_known_records():
    from model.compare import parse_trace
    records = parse_trace(TRACE)
    assert [r["cycle"] for r in records] == [1, 2, 3]
    assert [r["code"] for r in records] == [300, 301, 325]
    assert [r["locked"] for r in records] == [True, True, False]
    assert records[2]["state"] == "SEARCH" and records[1]["load"]


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("fine 13", "fine x3"),
    lambda t: t.replace("state SEARCH", "state SLEEP"),
    lambda t: t.replace("cycle 3", "cycle 5"),
    lambda t: t.replace("coarse 10", "coarse 16"),
    lambda t: "no records here\n",
    lambda t: t[:t.index("locked 0")],
])
def test_trace_refuses_damage(damage):
    from model.compare import CompareError, parse_trace
    with pytest.raises(CompareError):
        parse_trace(damage(TRACE))


# A transistor run of the compare: input cycles of PERIOD_STEP, logic edge k
# 0.3 ns into cycle 1 + 4k, record 0 the preset, so cycle 0 of the count is
# cycle 5. The pass errors are in fine steps of 5 ps, the band two steps.
PERIOD_STEP = 3.2 * NS
FINE = 5 * PS
BEFORE = [14] * 5
AFTER = [14, 14, 14, 14, 12, 12, 10, 10, 8, 6, 4, 3, 1, 1, 0, 0,
         -1, 0, 1, 0, 0, 0, 1, 0, 0, 0, 0, 0]
STEP_CODES = [200, 199, 199, 198, 190, 186, 187, 186, 187]
FLAGS = [True, True, False, False, True, True, True, True, True]


def settle_case(errors=None, codes=None, flags=None, cycles=len(AFTER)):
    errors = BEFORE + AFTER if errors is None else errors
    edges = np.arange(len(errors) + 1) * PERIOD_STEP
    passes = [PERIOD_STEP / 2 + e * FINE if e is not None else None for e in errors]
    logic = edges[1::4] + 0.3 * NS
    codes = STEP_CODES if codes is None else codes
    flags = FLAGS if flags is None else flags
    records = [{"cycle": k + 1, "state": "LOCKED" if f else "SEARCH", "locked": f, "code": c, "load": False}
               for k, (c, f) in enumerate(zip(codes, flags))]
    return dict(records=records, logic_edges_s=logic[:len(records)], input_edges_s=edges, passes=passes,
                outputs=[1] * len(passes), period_s=PERIOD_STEP, band_s=2 * FINE, fine_step_s=FINE,
                start_code=200, cycles=cycles)


def test_lock_cycles_needs_four_confirming_decisions():
    from model.compare import CompareError, lock_cycles
    errors = [9, 7, 5] + [0] * 20
    assert lock_cycles(errors, [True] * 23, 2) == 3
    assert lock_cycles(errors[:18], [True] * 18, 2) is None          # 15 cycles after the lock
    assert lock_cycles(errors, [True] * 4 + [False] + [True] * 18, 2) == 5
    assert lock_cycles(errors, [True] * 2 + [False] * 3 + [True] * 18, 2) == 5     # LOCKED after the band
    assert lock_cycles(errors, [True] * 4 + [False] * 8 + [True] * 11, 2) is None
    assert lock_cycles(errors, [False] * 23, 2) is None
    with pytest.raises(CompareError):
        lock_cycles(errors, [True] * 22, 2)


def test_cycle_pulses_known_answer():
    from model.compare import cycle_pulses
    edges = [0.0, 3.0, 6.0, 9.0, 12.0]
    m = [0.3, 1.9, 3.3, 6.3, 7.8, 8.0, 8.5, 9.3, 10.9]
    out = [0.5, 3.5, 3.6, 9.5]
    passes, outputs = cycle_pulses(edges, m, out)
    assert passes[0] == pytest.approx(1.6) and passes[3] == pytest.approx(1.6)
    assert passes[1] is None and passes[2] is None          # one rise, then four
    assert outputs == [1, 2, 0, 1]


@pytest.mark.parametrize("damage", [
    lambda e, m, o: (e, m[::-1], o),
    lambda e, m, o: (e, m, [o[0], float("nan")]),
    lambda e, m, o: ([0.0], m, o),
])
def test_cycle_pulses_refuse_garbled_edges(damage):
    from model.compare import CompareError, cycle_pulses
    with pytest.raises(CompareError):
        cycle_pulses(*damage([0.0, 3.0, 6.0], [0.3, 1.9, 3.3, 4.9], [0.5, 3.5]))


def test_settling_known_answer():
    from model.compare import transistor_settling
    result = transistor_settling(**settle_case())
    assert result["origin"] == 5
    assert result["cycles"] == 12                  # within two steps from cycle 12, locked from 12
    assert result["code"] == pytest.approx(np.mean([190, 186, 187, 186]))
    assert result["first_move_right"] == 1 and result["first_move_edge"] == 1
    assert result["error_before_s"] == pytest.approx(14 * FINE)
    assert (result["missing"], result["doubled"], result["no_pass"]) == (0, 0, 0)


def test_settling_first_move_the_wrong_way():
    from model.compare import transistor_settling
    wrong = transistor_settling(**settle_case(codes=[200, 201] + STEP_CODES[2:]))
    assert wrong["first_move_right"] == 0
    short = transistor_settling(**settle_case(errors=[-14] * 6 + AFTER[1:]))
    assert short["first_move_right"] == 0          # the line was short, and the code went down
    tiny = transistor_settling(**settle_case(errors=[0.5] * 9 + AFTER[4:]))
    assert tiny["first_move_right"] == 0           # half a step before the move judges no sign
    still = transistor_settling(**settle_case(codes=[200] * 9))
    assert still["first_move_right"] == 0 and still["first_move_edge"] is None


def test_settling_late_lock_has_no_count():
    from model.compare import transistor_settling
    late = transistor_settling(**settle_case(flags=FLAGS[:4] + [False, True, True, True, True]))
    assert late["cycles"] is None                  # locked for three decisions only
    drop = transistor_settling(**settle_case(errors=BEFORE + AFTER[:-3] + [4, 0, 0]))
    assert drop["cycles"] is None


def test_settling_of_a_stopped_run():
    from model.compare import CompareError, transistor_settling
    case = settle_case()
    whole = len(case["passes"]) - 5
    stopped = transistor_settling(**dict(case, cycles=whole + 10), stopped=True)
    assert stopped["judged"] == whole and stopped["cycles"] == 12
    cut = dict(case, passes=case["passes"][:5 + 28], outputs=case["outputs"][:5 + 28],
               input_edges_s=case["input_edges_s"][:5 + 29])
    assert transistor_settling(**cut, stopped=True)["cycles"] == 12       # cycles 12 to 27 confirm
    early = dict(case, passes=case["passes"][:5 + 27], outputs=case["outputs"][:5 + 27],
                 input_edges_s=case["input_edges_s"][:5 + 28])
    assert transistor_settling(**early, stopped=True)["cycles"] is None    # 15 cycles do not
    with pytest.raises(CompareError):
        transistor_settling(**dict(case, cycles=whole + 10))               # not stopped: too few cycles


def test_settling_counts_lost_and_doubled_pulses():
    from model.compare import transistor_settling
    case = settle_case()
    case["outputs"] = [1] * 9 + [0, 2, 3] + [1] * 21
    case["passes"][12] = None
    result = transistor_settling(**case)
    assert (result["missing"], result["doubled"], result["no_pass"]) == (1, 2, 1)
    assert result["cycles"] == 12


@pytest.mark.parametrize("damage", [
    lambda c: c.update(records=[dict(c["records"][0], code=199)] + c["records"][1:]),
    lambda c: c.update(records=[dict(c["records"][0], state="SEARCH")] + c["records"][1:]),
    lambda c: c.update(records=c["records"][:6]),
    lambda c: c.update(cycles=40),
    lambda c: c.update(passes=c["passes"][:-1]),
    lambda c: c.update(passes=c["passes"][:7] + [float("nan")] + c["passes"][8:]),
    lambda c: c.update(band_s=0.0),
])
def test_settling_refuses_garbled_runs(damage):
    from model.compare import CompareError, transistor_settling
    case = settle_case()
    damage(case)
    with pytest.raises(CompareError):
        transistor_settling(**case)


def test_compare_known_answer_both_orders():
    from model.compare import compare
    # transistor 40 cycles and a move of 10 codes, model 44 cycles and a move of 9
    one = compare({"cycles": 44, "code": 209.0}, {"cycles": 40, "code": 210.0}, 200)
    assert one["cycles_error_pct"] == pytest.approx(10.0)
    assert one["code_error_pct"] == pytest.approx(10.0)
    other = compare({"cycles": 40, "code": 210.0}, {"cycles": 44, "code": 209.0}, 200)
    assert other["cycles_error_pct"] == pytest.approx(100 * 4 / 44)
    assert other["code_error_pct"] == pytest.approx(100 / 9)
    down = compare({"cycles": 40, "code": 191.0}, {"cycles": 40, "code": 190.0}, 200)
    assert down["code_error_pct"] == pytest.approx(10.0)


def test_compare_refuses_unlocked_runs():
    from model.compare import CompareError, compare
    with pytest.raises(CompareError):
        compare({"cycles": None, "code": 209.0}, {"cycles": 40, "code": 210.0}, 200)
    with pytest.raises(CompareError):
        compare({"cycles": 40, "code": 209.0}, {"cycles": 40, "code": 200.0}, 200)


@pytest.mark.parametrize("model_cycles", [5, 30, 100, 400])
def test_unconfirmed_lock_is_counted_past_the_limit(model_cycles):
    from model.compare import compare, counted_cycles
    module = bench()
    limit, cycles = module.run_length(model_cycles)
    for run in (cycles, limit - 10):
        late = counted_cycles(None, run, limit)
        error = compare({"cycles": model_cycles, "code": 190.0}, {"cycles": late, "code": 190.0}, 200)
        assert error["cycles_error_pct"] > 20
    assert counted_cycles(37, cycles, limit) == 37
    at_limit = compare({"cycles": model_cycles, "code": 190.0},
                       {"cycles": math.floor(1.25 * model_cycles), "code": 190.0}, 200)
    assert at_limit["cycles_error_pct"] <= 20


def step_wave(case, vdd=1.2, entry=0.3 * NS, drop=None):
    """clk_in, m, clk_out and clk_div4 of a settle_case, from the bench's reset on."""
    module = bench()
    shift = module.CORE_RESET + 1 * NS
    edges = case["input_edges_s"] + shift
    grid = np.arange(module.CORE_RESET, edges[-1] + PERIOD_STEP, 2 * PS)
    waves = {name: np.zeros_like(grid) for name in ("v(clk_in)", "v(xdut.m)", "v(clk_out)", "v(clk_div4)")}

    def pulse(name, begin, width):
        waves[name][(grid >= begin) & (grid < begin + width)] = vdd

    for n, edge in enumerate(edges):
        pulse("v(clk_in)", edge, 0.25 * PERIOD_STEP)
        if n < len(case["passes"]) and n != drop:
            pulse("v(xdut.m)", edge + entry, 0.2 * NS)
            pulse("v(xdut.m)", edge + entry + case["passes"][n], 0.2 * NS)
            pulse("v(clk_out)", edge + 0.6 * NS, case["passes"][n])
    for edge in case["logic_edges_s"] + shift:
        pulse("v(clk_div4)", edge, 2 * PERIOD_STEP)
    waves["time"] = grid
    text = "ngspice 12%" + "\n".join(
        f"loop_logic: cycle {r['cycle']} state {r['state']} locked {int(r['locked'])} "
        f"coarse {r['code'] // 32} fine {r['code'] % 32} load 0" for r in case["records"])
    return module, waves, text


def test_step_figures_known_answer():
    case = settle_case()
    module, wave, text = step_wave(case)
    result = module.step_figures(text, wave, 1.2, 1 / PERIOD_STEP, 200, len(AFTER), 2 * FINE, FINE)
    assert result["cycles"] == 12 and result["first_move_right"] == 1
    assert result["code"] == pytest.approx(np.mean([190, 186, 187, 186]))


def test_step_figures_count_a_lost_pulse():
    case = settle_case()
    module, wave, text = step_wave(case, drop=12)
    result = module.step_figures(text, wave, 1.2, 1 / PERIOD_STEP, 200, len(AFTER), 2 * FINE, FINE)
    assert (result["missing"], result["no_pass"], result["cycles"]) == (1, 1, 12)
    module, wave, text = step_wave(case, drop=22)
    result = module.step_figures(text, wave, 1.2, 1 / PERIOD_STEP, 200, len(AFTER), 2 * FINE, FINE)
    assert (result["missing"], result["no_pass"], result["cycles"]) == (1, 1, None)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("coarse 6 fine 6", "coarse 6 fine ?"),
    lambda text: text.replace("loop_logic", "other"),
    lambda text: text.replace("cycle 4 ", "cycle 7 "),
])
def test_step_figures_refuse_a_garbled_trace(damage):
    case = settle_case()
    module, wave, text = step_wave(case)
    with pytest.raises(module.CompareError):
        module.step_figures(damage(text), wave, 1.2, 1 / PERIOD_STEP, 200, len(AFTER), 2 * FINE, FINE)


# ---------------------------------------------------------------------------
# ngspice logs
# ---------------------------------------------------------------------------

STOPPED_LOG = """Note: ngspice ready
1 : condition met: stop  when v(l_relocked) > 0.6
doAnalyses: pause requested

run simulation interrupted
Total analysis time (seconds) = 1.5
"""


def test_run_errors_take_a_met_stop_as_the_end():
    from marten.bench import run_errors
    assert run_errors(STOPPED_LOG, stop_when=True) == []
    assert run_errors(STOPPED_LOG) == ["run simulation interrupted"]


def test_run_errors_refuse_other_interruptions():
    from marten.bench import run_errors
    assert run_errors("run simulation interrupted\n", stop_when=True) == ["run simulation interrupted"]
    twice = STOPPED_LOG + "tran simulation interrupted\n"
    assert run_errors(twice, stop_when=True) == ["tran simulation interrupted"]
    assert run_errors("doAnalyses: TRAN:  Timestep too small\n", stop_when=True) != []
    assert run_errors("Error: no such vector v(x)\n", stop_when=True) != []


# ---------------------------------------------------------------------------
# the logic as it resets, and when LOCKED rises
# ---------------------------------------------------------------------------

def test_flag_rise_is_the_last_rise():
    from model.count import CountError, flag_rise
    assert flag_rise([False, True, True, False, False, True, True]) == 5
    assert flag_rise([True, True]) == 0
    assert flag_rise([False, True, False]) is None
    assert flag_rise([]) is None
    with pytest.raises(CountError):
        flag_rise([False, None, True])


@pytest.mark.parametrize("runs", [((20, 9), (12, 12)), ((12, 12), (20, 9))])
def test_flag_lag_takes_the_latest_rise_and_the_largest_lag(runs):
    from types import SimpleNamespace
    from model import cases
    lag = cases.FlagLag()
    for count, rise in runs:
        lag.add(SimpleNamespace(lock_cycle=count, locked=[False] * rise + [True] * 10))
    # rises at 9 and 12 against counts 20 and 12: latest rise 12, largest lag 0
    assert (lag.rise, lag.lag) == (12, 0)
    lag.add(SimpleNamespace(lock_cycle=5, locked=[False] * 30 + [True] * 4))
    assert (lag.rise, lag.lag) == (30, 25)
    lag.add(SimpleNamespace(lock_cycle=None, locked=[False] * 40))
    assert (lag.rise, lag.lag) == (cases.CYCLES, cases.CYCLES)


@pytest.mark.parametrize("counts", [(30, 50, None), (None, 50, 30), (50, 30, 41)])
def test_reset_rows_run_the_reset_value_and_take_the_worst(tmp_path, monkeypatch, counts):
    from types import SimpleNamespace
    from model import cases
    from model.logic import FIXED_DEFAULT
    path = tmp_path / "measured.txt"
    write_measured(path, measured_values(), measured_rows(offset=0.6 * NS), measured_rows(scale=1.2))
    corner = Corner.from_file(path)
    answers = iter(counts * 2)
    seen = []

    def lock(plant, encoder, *args, **kwargs):
        seen.append(encoder.fixed)
        return SimpleNamespace(lock_cycle=next(answers))

    def relock(before, after, first, then, *args, **kwargs):
        seen.extend([first.fixed, then.fixed])
        return SimpleNamespace(locked=[True]), [SimpleNamespace(lock_cycle=value) for value in counts]

    monkeypatch.setattr(cases, "lock_from_reset", lock)
    monkeypatch.setattr(cases, "relock", relock)
    result = cases.reset_rows(corner, frequencies=[300e6, 400e6, 500e6], relock_frequencies=[400e6])
    expected = cases.CYCLES if None in counts else max(counts)
    assert result == {"lock_cycles_reset": expected, "relock_cycles_reset": expected}
    assert set(seen) == {FIXED_DEFAULT}
