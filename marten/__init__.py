# ---------------------------------------------------------------------------
# __init__.py  waveform measurements for the corrector benches
# ---------------------------------------------------------------------------
from marten.waveform import (
    WaveformError,
    check_edges,
    check_trace,
    edge_times,
    in_window,
    read_wrdata,
)
from marten.measure import (
    Delay,
    DutyCycle,
    Lock,
    count_pulses,
    duty_cycle,
    high_time_wander_ps,
    high_times,
    insertion_delay,
    lock_check,
    pass_delays_ns,
    supply_power_mw,
)

__all__ = [
    "Delay",
    "DutyCycle",
    "Lock",
    "WaveformError",
    "check_edges",
    "check_trace",
    "count_pulses",
    "duty_cycle",
    "edge_times",
    "high_time_wander_ps",
    "high_times",
    "in_window",
    "insertion_delay",
    "lock_check",
    "pass_delays_ns",
    "read_wrdata",
    "supply_power_mw",
]
