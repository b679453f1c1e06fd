# ---------------------------------------------------------------------------
# cases.py  Lock, relock and step cases of the model bench
# ---------------------------------------------------------------------------
"""The model bench's cases at one corner.

Lock from reset runs over 300 to 500 MHz, at 25 and 75 % input duty (the
pulse width of each), and over FIXED errors of -8 to +8 fine steps. Relock
locks at one end of the drift, enters standby, and leaves it at the other
end, both ways, over 300 to 500 MHz, counted from the exit request. A case that does not lock within its run
counts as the run's length, so that it fails its limit.
"""

import numpy as np

from model.line import CODE_TOP
from model.count import LOCK_BAND_STEPS, flag_rise, lock_count
from model.loop import PRESET, Loop, frequency_step, lock_from_reset, locked_logic, relock, relock_from

FREQUENCIES = np.arange(300e6, 500e6 + 1, 5e6)
RELOCK_FREQUENCIES = np.arange(300e6, 500e6 + 1, 4e6)
FIXED_ERRORS = (-8, -4, 0, 4, 8)
DUTIES = (0.25, 0.75)
CYCLES = 400
END = 3                     # fine codes from an end of the range, G1
STEP = (300e6, 360e6)
S3_POINTS = 9

ROWS = ("lock_cycles_d25", "lock_cycles_d75", "relock_cycles")
RESET_ROWS = ("lock_cycles_reset", "relock_cycles_reset")


def counted(run_lock):
    return CYCLES if run_lock is None else run_lock


def latest(runs):
    return max(counted(run.lock_cycle) for run in runs)


class FlagLag:
    """Latest rise of LOCKED over a set of runs, and its largest lag behind the count."""

    def __init__(self):
        self.rise = 0
        self.lag = 0

    def add(self, run):
        rise = flag_rise(run.locked)
        if run.lock_cycle is None or rise is None:
            rise, lag = CYCLES, CYCLES
        else:
            lag = rise - run.lock_cycle
        self.rise = max(self.rise, rise)
        self.lag = max(self.lag, lag)


def lock_rows(corner, frequencies=FREQUENCIES, errors=FIXED_ERRORS, code_latency=None, flags=None):
    result = {}
    for duty in DUTIES:
        plant = corner.plant(duty, code_latency=code_latency)
        worst = 0
        for error in errors:
            encoder = corner.encoder(error)
            for frequency in frequencies:
                run = lock_from_reset(plant, encoder, 1 / frequency, CYCLES, corner.timing())
                worst = max(worst, counted(run.lock_cycle))
                if flags is not None:
                    flags.add(run)
        result[f"lock_cycles_d{round(duty * 100)}"] = worst
    return result


def nearest_code(line, period):
    table = line.table()
    return int(np.argmin(np.abs(table - period / 2)))


def relock_rows(corner, frequencies=RELOCK_FREQUENCIES, flags=None):
    """Relock after the drift both ways, and the cases of G1.

    In a drift case the logic locks at one end of the drift, enters standby
    and leaves it at the other end. FIXED keeps the value set at the corner's
    temperature; relock_cycles_fixed_rewritten gives the same cases with
    FIXED set again at the drift temperature. In a case of G1 the kept code
    (from LOCKED) is on the target's coarse code with its fine code at the
    other end of the range (0 or 2 against 29 to 31, 31 or 29 against 0 to 2).
    Every case counts from the exit request, worst over the request's phase
    within the logic cycle.
    """
    encoder = corner.encoder(0)
    rewritten = corner.encoder(0, drifted=True)
    worst, worst_rewritten, worst_ends, ends = 0, 0, 0, 0
    for duty in DUTIES:
        near = corner.plant(duty)
        far = corner.plant(duty, drifted=True)
        for before, after, after_encoder in ((near, far, rewritten), (far, near, encoder)):
            for frequency in frequencies:
                for use, name in ((encoder, "kept"), (after_encoder, "rewritten")):
                    first, exits = relock(before, after, encoder, use, 1 / frequency,
                                          CYCLES, corner.timing())
                    cycles = latest(exits) if first.locked[-1] else CYCLES
                    if name == "kept":
                        worst = max(worst, cycles)
                        if flags is not None:
                            for run in exits:
                                flags.add(run)
                    else:
                        worst_rewritten = max(worst_rewritten, cycles)

        # cases of G1 on both lines
        for plant, use in ((near, encoder), (far, encoder)):
            for frequency in frequencies:
                target = nearest_code(plant.line, 1 / frequency)
                coarse, fine = divmod(target, 32)
                if fine <= END - 1:
                    kept_fines = (31, 29)
                elif fine >= 32 - END:
                    kept_fines = (0, 2)
                else:
                    continue
                for kept_fine in kept_fines:
                    kept = min(coarse * 32 + kept_fine, CODE_TOP)
                    exits = relock_from(plant, use, 1 / frequency, kept, CYCLES, corner.timing())
                    ends += 1
                    worst_ends = max(worst_ends, latest(exits))
    return {"relock_cycles": max(worst, worst_ends), "relock_cycles_drift": worst,
            "relock_cycles_g1": worst_ends, "relock_g1_cases": ends,
            "relock_cycles_fixed_rewritten": worst_rewritten}


def reset_rows(corner, frequencies=FREQUENCIES, relock_frequencies=RELOCK_FREQUENCIES):
    """Lock from reset and relock after the drift with the logic as it resets.

    FIXED stays at its reset value and no register is written. Lock runs at
    both duties over 300 to 500 MHz, relock over the drift both ways, counted
    from the exit request at its worst phase.
    """
    return fixed_rows(corner, corner.reset_encoder(), "reset", frequencies, relock_frequencies)


def fixed_rows(corner, encoder, name, frequencies=FREQUENCIES, relock_frequencies=RELOCK_FREQUENCIES):
    """The cases of reset_rows with one encoder, whatever its FIXED."""
    lock, relocked = 0, 0
    for duty in DUTIES:
        near = corner.plant(duty)
        far = corner.plant(duty, drifted=True)
        for frequency in frequencies:
            run = lock_from_reset(near, encoder, 1 / frequency, CYCLES, corner.timing())
            lock = max(lock, counted(run.lock_cycle))
        for before, after in ((near, far), (far, near)):
            for frequency in relock_frequencies:
                first, exits = relock(before, after, encoder, encoder, 1 / frequency,
                                      CYCLES, corner.timing())
                relocked = max(relocked, latest(exits) if first.locked[-1] else CYCLES)
    return {f"lock_cycles_{name}": lock, f"relock_cycles_{name}": relocked}


def step_rows(corner):
    """S1: lock at 300 MHz, step to 360 MHz; cycles from the step to lock."""
    plant = corner.plant(0.25)
    before, after, failed, _ = frequency_step(plant, corner.encoder(0), 1 / STEP[0], 1 / STEP[1],
                                              timing=corner.timing())
    return {"s1_step_cycles": counted(after) if before is not None else CYCLES,
            "s1_fail": float(failed)}


def top_pass_rows(corner):
    """S3: the TDC sample just after the pulse re-enters m at the top code."""
    plant = corner.plant(0.25)
    length = plant.line.pass_delay(15, 0)
    worst = 0
    for k in range(S3_POINTS):
        period = length - plant.tdc_delay_s + plant.pulse_s * k / (S3_POINTS - 1)
        run = lock_from_reset(plant, corner.encoder(0), period, CYCLES, corner.timing())
        worst = max(worst, counted(run.lock_cycle))
    return {"s3_lock_cycles": worst, "s3_period_ns": length * 1e9}


def step_prediction(corner, frequency_before, frequency_after, duty=0.25, cycles=CYCLES):
    """Model side of the compare bench: from lock at one frequency, the input at another.

    The logic starts in LOCKED at the code whose pass is nearest half the
    period before the step, and the input runs at the frequency after it
    from the first cycle, as in the transistor run. The count is the
    compare's own (model.compare.lock_cycles), and the final code is the
    line's mean over the last four logic cycles.
    """
    from model.compare import FINAL_CYCLES, PER_DECISION, first_move, lock_cycles

    plant = corner.plant(duty)
    code = nearest_code(plant.line, 1 / frequency_before)
    periods = np.full(cycles, 1 / frequency_after)
    run = Loop(plant, corner.encoder(0), corner.timing()).run(
        periods, logic=locked_logic(corner.encoder(0), code), code_in_line=code, start=PRESET)
    band = LOCK_BAND_STEPS * plant.line.fine_step_s() * (1 + 1e-9)
    moved = first_move(run.codes, code)
    return {"start_code": code, "band_s": band, "fine_step_s": plant.line.fine_step_s(),
            "model_cycles": lock_cycles(run.errors_s, run.locked, band),
            "model_code": float(np.mean(run.codes[-FINAL_CYCLES * PER_DECISION:])),
            "model_error_start_s": run.errors_s[0],
            "model_first_move": (moved[0], moved[1]) if moved else None}


def all_cases(corner):
    result = {}
    lock_flags, relock_flags = FlagLag(), FlagLag()
    result.update(lock_rows(corner, flags=lock_flags))
    result.update(relock_rows(corner, flags=relock_flags))
    # when LOCKED last rises, which the counts above do not wait for
    result.update({"lock_flag_cycles": lock_flags.rise, "lock_flag_lag_cycles": lock_flags.lag,
                   "relock_flag_cycles": relock_flags.rise, "relock_flag_lag_cycles": relock_flags.lag})
    result.update(step_rows(corner))
    result.update(top_pass_rows(corner))
    latency = lock_rows(corner, errors=(0,), code_latency=2)
    result.update({f"{name}_latency2": value for name, value in latency.items()})
    return result
