# ---------------------------------------------------------------------------
# loop.py  Cycle-by-cycle run of the plant and the logic
# ---------------------------------------------------------------------------
"""Input cycles and logic cycles together.

Input cycle n begins with the input's rising edge at t_n, and its pulse
enters m at t_n + t_m. The logic acts on every fourth edge (n = 4k), and its
outputs reach the line t_logic after that edge (measured through the divider,
a flop and a kit buffer, at most 1.0 ns).

Synchroniser. The logic's first SYNC_CYCLES edges after reset release (or
after the standby exit request) pass no decision.

Codes. load_now sets the code at once: the second pass of cycle n and every
later pass use it. load waits for the strobe, the first pass leaving the
lattice at t_n + t_m + t_a(c), and the strobe must come at least t_setup after
load reaches the latch; otherwise the code loads on the next cycle's strobe.
The first pass (the high time) therefore always runs at one code, and the
second pass of the load cycle runs at the new one.

Decision. The detector decides in every running cycle. Its retimed output
for cycle n is sampled at the first logic edge at or after cycle n + 2, and a
code-to-decision latency of two logic cycles reads one logic cycle older.

Acquisition. acquire admits the first input pulse after it reaches steer, the
next input pulse clocks the TDC, and done rises when the sample is taken and
the pulse has left the line (two passes and its width), plus the sequencer's
delay.

Lock. The count is the shared one of model.count, over the pass error of
the first pass, e_n = L1_n - T_n / 2, within two fine steps.

Start. After reset release the first SYNC_CYCLES logic edges are taken by
the reset synchroniser. After a standby exit request the logic runs on, and
sees standby cleared only after SYNC_CYCLES edges of the register block's
synchroniser. The request falls in input cycle 0, and the first logic edge,
which samples it, comes phase input cycles later (1 to 4 over a logic cycle),
so a standby exit counts from the request. A preset run starts in LOCKED at
once, as the loop wrapper starts the RTL.
"""

import copy
from typing import NamedTuple

import numpy as np

from model.count import LOCK_BAND_STEPS, lock_count
from model.logic import FAIL, Logic

SYNC_CYCLES = 2
DECISION_AGE = 2
REQUEST_PHASES = (1, 2, 3, 4)   # input cycles from a standby exit request to its sampling edge
RESET_START, STANDBY_EXIT, PRESET = "reset", "standby", "preset"


class Timing(NamedTuple):
    logic_s: float = 1.0e-9        # clk_in edge to the logic's outputs at the blocks
    entry_s: float = 0.3e-9        # clk_in edge to the pulse at m
    setup_s: float = 0.1e-9        # load ahead of the strobe
    done_s: float = 0.2e-9         # sequencer, pulse gone to done


class Run(NamedTuple):
    lock_cycle: object             # int or None
    errors_s: list
    codes: list
    locked: list
    states: list
    logic: Logic
    code_in_line: int


class Loop:
    """The plant closed round the logic."""

    def __init__(self, plant, encoder, timing=Timing()):
        self.plant = plant
        self.encoder = encoder
        self.timing = timing

    def run(self, periods, logic=None, code_in_line=0, events=None, plant_at=None,
            start=RESET_START, phase=0):
        """Run len(periods) input cycles.

        logic is a fresh Logic when None (a reset release at cycle 0).
        events maps an input cycle to a callable applied to the logic before
        that cycle's edge (standby requests). plant_at maps a cycle to the
        plant in force from it (a drift or a step of the line). phase places
        the first logic edge at that input cycle.
        """
        timing = self.timing
        logic = logic or Logic(self.encoder)
        plant = self.plant
        periods = np.asarray(periods, dtype=float)
        count = periods.size
        starts = np.concatenate(([0.0], np.cumsum(periods)))

        code = code_in_line
        pending = None
        run_line = False
        run_next = logic.run
        admit = None
        acq_word = None
        done_at = None
        decisions = [None] * count
        errors = [None] * count
        codes, locked, states = [], [], []
        edges = 0

        for n in range(count):
            if events and n in events:
                events[n](logic)
            if plant_at and n in plant_at:
                plant = plant_at[n]
            line = plant.line
            period = periods[n]
            now = starts[n]
            run_line = run_next
            load_now_code = None

            # logic edge
            if n >= phase and (n - phase) % 4 == 0:
                edges += 1
                if start == STANDBY_EXIT and edges > SYNC_CYCLES:
                    logic.standby = False
                if edges > SYNC_CYCLES or start != RESET_START:
                    age = n - DECISION_AGE - 4 * (plant.code_latency - 1)
                    window = [decisions[i] for i in range(max(age - 3, 0), age + 1) if i >= 0]
                    late = bool(decisions[age]) if age >= 0 and decisions[age] is not None else False
                    seen = any(value is not None for value in window)
                    if start == PRESET and age < 0:
                        # the line ran at the preset code before the run
                        steady = line.pass_of_code(code)
                        late = plant.decision(periods[0], steady, steady)
                        seen = True
                    done = done_at is not None and done_at <= now
                    out = logic.edge(late=late, seen=seen, done=done,
                                     tdc=acq_word if acq_word is not None else 0)
                    if out["load_now"]:
                        load_now_code = out["code"]
                        pending = None
                    if out["load"]:
                        pending = (out["code"], now + timing.logic_s + timing.setup_s)
                    if out["acquire"]:
                        admit = n + 1
                        acq_word = None
                        done_at = None
                    run_next = out["run"]

            # line
            first = line.pass_of_code(code)
            if load_now_code is not None:
                code = load_now_code
            if n == admit:
                coarse, fine = divmod(code, 32)
                acq_word = plant.tdc_word(period, coarse, fine)
                length = line.pass_of_code(code)
                gone = max(2 * length + plant.pulse_s, period) + timing.entry_s
                done_at = now + gone + timing.done_s
            elif run_line:
                if pending is not None:
                    coarse = code // 32
                    strobe = now + timing.entry_s + line.node_times(coarse, 0)["a"]
                    if strobe >= pending[1]:
                        code = pending[0]
                        pending = None
                second = line.pass_of_code(code)
                decisions[n] = plant.decision(period, first, second)
                errors[n] = first - period / 2
            codes.append(code)
            locked.append(logic.locked)
            states.append(logic.state)

        band = LOCK_BAND_STEPS * plant.line.fine_step_s() * (1 + 1e-9)
        return Run(lock_count(errors, locked, band), errors, codes, locked, states, logic, code)


lock_cycle = lock_count


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def lock_from_reset(plant, encoder, period, cycles=400, timing=Timing()):
    return Loop(plant, encoder, timing).run(np.full(cycles, period))


def relock(plant_before, plant_after, encoder_before, encoder_after, period,
           cycles=400, timing=Timing(), phases=REQUEST_PHASES):
    """Lock with plant_before, enter standby, then leave it with plant_after.

    Returns the first run and one relock run for each request phase (input
    cycles from the exit request to the edge that samples it), each counted
    from the request.
    """
    first = lock_from_reset(plant_before, encoder_before, period, cycles, timing)
    logic = copy.deepcopy(first.logic)
    enter_standby(logic)
    logic.encoder = encoder_after
    return first, exits(Loop(plant_after, encoder_after, timing), logic, period, cycles,
                        first.code_in_line, phases)


def enter_standby(logic):
    """Standby request seen by the logic on its next edge, the line stopped."""
    logic.standby = True
    logic.edge(seen=False)


def exits(loop, logic, period, cycles, code, phases):
    return [loop.run(np.full(cycles, period), logic=copy.deepcopy(logic), code_in_line=code,
                     start=STANDBY_EXIT, phase=phase) for phase in phases]


def relock_from(plant, encoder, period, kept, cycles=400, timing=Timing(), phases=REQUEST_PHASES):
    """Leave standby with a kept code from LOCKED, the line empty at that code; a run a phase."""
    logic = locked_logic(encoder, kept)
    enter_standby(logic)
    return exits(Loop(plant, encoder, timing), logic, period, cycles, kept, phases)


def locked_logic(encoder, code):
    """Logic started in lock at a code, its tracking hold cleared."""
    logic = Logic(encoder)
    logic.preset_locked(code)
    return logic


def step_from_lock(plant, encoder, code, period_after, cycles=400, timing=Timing()):
    """From lock at code, the input at its new period from the first cycle.

    Returns the run; its lock count is the cycles from the step to lock.
    """
    return Loop(plant, encoder, timing).run(np.full(cycles, period_after),
                                            logic=locked_logic(encoder, code), code_in_line=code,
                                            start=PRESET)


def frequency_step(plant, encoder, period_before, period_after, cycles_before=300,
                   cycles_after=600, timing=Timing()):
    """Lock at period_before, then step the input; counts from the step."""
    periods = np.concatenate((np.full(cycles_before, period_before), np.full(cycles_after, period_after)))
    whole = Loop(plant, encoder, timing).run(periods)
    band = LOCK_BAND_STEPS * plant.line.fine_step_s() * (1 + 1e-9)
    before = lock_count(whole.errors_s[:cycles_before], whole.locked[:cycles_before], band)
    settle = lock_count(whole.errors_s[cycles_before:], whole.locked[cycles_before:], band)
    failed = FAIL in whole.states[cycles_before:]
    return before, settle, failed, whole
