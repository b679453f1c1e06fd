# ---------------------------------------------------------------------------
# cases.py  Lock, relock and step cases of the model bench
# ---------------------------------------------------------------------------
"""The model bench's cases at one corner.

Lock from reset runs over 300 to 500 MHz, at 25 and 75 % input duty (the
pulse width of each), and over FIXED errors of -4 to +4 fine steps. Relock
locks at one end of the drift, enters standby, and leaves it at the other
end, both ways, over 300 to 500 MHz. A case that does not lock within its run
counts as the run's length, so that it fails its limit.
"""

import numpy as np

from model.loop import frequency_step, lock_from_reset, relock

FREQUENCIES = np.arange(300e6, 500e6 + 1, 5e6)
RELOCK_FREQUENCIES = np.arange(300e6, 500e6 + 1, 4e6)
FIXED_ERRORS = (-4, -2, 0, 2, 4)
DUTIES = (0.25, 0.75)
CYCLES = 400
END = 3                     # fine codes from an end of the range
STEP = (300e6, 360e6)
S3_POINTS = 9

ROWS = ("lock_cycles_d25", "lock_cycles_d75", "relock_cycles")


def counted(run_lock):
    return CYCLES if run_lock is None else run_lock


def lock_rows(corner, frequencies=FREQUENCIES, errors=FIXED_ERRORS, code_latency=None):
    result = {}
    for duty in DUTIES:
        plant = corner.plant(duty, code_latency=code_latency)
        worst = 0
        for error in errors:
            encoder = corner.encoder(error)
            for frequency in frequencies:
                run = lock_from_reset(plant, encoder, 1 / frequency, CYCLES, corner.timing())
                worst = max(worst, counted(run.lock_cycle))
        result[f"lock_cycles_d{round(duty * 100)}"] = worst
    return result


def relock_rows(corner, frequencies=RELOCK_FREQUENCIES):
    """Worst relock over the drift both ways, and over the cases of G1 alone.

    A case of G1 keeps a fine code within END of one end of its range and
    locks after the drift within END of the other end.
    """
    encoder = corner.encoder(0)
    worst, worst_ends, ends = 0, 0, 0
    for duty in DUTIES:
        near = corner.plant(duty)
        far = corner.plant(duty, drifted=True)
        for before, after in ((near, far), (far, near)):
            for frequency in frequencies:
                first, second = relock(before, after, encoder, encoder, 1 / frequency,
                                       CYCLES, corner.timing())
                cycles = counted(second.lock_cycle) if first.lock_cycle is not None else CYCLES
                worst = max(worst, cycles)
                kept = first.code_in_line % 32
                target = second.code_in_line % 32
                if (kept <= END and target >= 31 - END) or (kept >= 31 - END and target <= END):
                    ends += 1
                    worst_ends = max(worst_ends, cycles)
    return {"relock_cycles": worst, "relock_cycles_g1": worst_ends, "relock_g1_cases": ends}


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


def all_cases(corner):
    result = {}
    result.update(lock_rows(corner))
    result.update(relock_rows(corner))
    result.update(step_rows(corner))
    result.update(top_pass_rows(corner))
    latency = lock_rows(corner, errors=(0,), code_latency=2)
    result.update({f"{name}_latency2": value for name, value in latency.items()})
    return result
