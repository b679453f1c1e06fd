# ---------------------------------------------------------------------------
# test_logic.py  dcc_logic closed around the model's plant
# ---------------------------------------------------------------------------

import json
import math
import os
import pathlib
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT))

from measure import code_span, decode, moves_in_a_row  # noqa: E402
from model.count import input_cycles, lock_count  # noqa: E402
from model.line import Line  # noqa: E402
from model.logic import STATE_CODES, WIDE_BIN, Encoder, Logic  # noqa: E402
from model.plant import Plant  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

# Coarse step and code-0 pass of the revision-2 budget at each corner
CORNERS = {
    "slow":    (243e-12, 0.80e-9),
    "typical": (177e-12, 0.57e-9),
    "fast":    (139e-12, 0.45e-9),
}

FREQUENCIES = [300e6, 327e6, 354e6, 381e6, 408e6, 435e6, 462e6, 473e6, 500e6]

LOCK_BOUND     = 64      # input cycles from reset release
RELOCK_BOUND   = 32      # input cycles from the standby exit request, 8 logic cycles
STEP_BOUND     = 36      # input cycles from a 5% frequency step, 9 logic cycles
LOCK_LOSS      = 3       # moves one way that end a lock
PHASES         = (0.0, 0.25, 0.5, 0.75)   # standby exit request after a logic edge, in logic cycles
ERROR_BOUND    = 2       # fine steps of pass error
BUS_PERIOD_PS  = 1666    # fastest bus clock, 600 MHz
DONE_DELAY_S   = 0.2e-9  # sequencer, from the pulse leaving to done
ACQ_TIMEOUT    = 8
FAIL_RETRY     = 64
CLOCK_TIMEOUT  = 192

ADDR_CTRL, ADDR_STATUS, ADDR_COARSE, ADDR_FINE, ADDR_TDC, ADDR_FIXED = range(6)
ENABLE, STANDBY, RELOCK, HOLD, MANUAL = 1, 2, 4, 8, 16
LOCKED_BIT, LOST_BIT, FAIL_BIT, CLOCK_BIT, STANDBY_BIT = 1, 2, 4, 8, 32

STATE_NAMES = {0: "RESET", 1: "ACQUIRE", 2: "SEARCH", 3: "LOCKED", 4: "STANDBY", 5: "FAIL"}
STATE_SEARCH, STATE_LOCKED, STATE_STANDBY, STATE_FAIL = 2, 3, 4, 5

OUTPUTS = ["coarse", "fine", "load", "load_now", "acquire", "run", "bias_en", "bus_rdata"]


def corner_line(corner, offset_scale=1.0):
    step, offset = CORNERS[corner]
    return Line(step, offset * offset_scale)


# ---------------------------------------------------------------------------
# Plant around the logic
# ---------------------------------------------------------------------------

class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.failures = []
        self.cases = 0
        self.start_errors = []
        self.lock_times = []
        self.relock_times = []
        self.step_times = []
        self.edge = 0
        self.trace = []
        self.stopped = False
        self.no_return = False
        self.mirror = None
        self.mirror_inputs = None
        self.lockstep_edges = 0
        self.lockstep_misses = 0
        self.case = "start"
        self.origin = 0.0
        self.configure(corner_line("typical"), 2.5e-9)

    def configure(self, line, period_s, latency=1, offset_s=0.0):
        self.line = line
        self.plant = Plant(line, detector_offset_s=offset_s, code_latency=latency)
        self.period_s = period_s
        self.fine_step_s = line.fine_step_s()

    # -----------------------------------------------------------------------
    # Records
    # -----------------------------------------------------------------------

    def fail(self, case, message):
        self.failures.append(f"{case}: {message}")
        self.dut._log.warning("FAIL %s: %s", case, message)

    def expect(self, case, condition, message):
        if not condition:
            self.fail(case, message)
        return bool(condition)

    def error_of(self, code):
        return (self.line.pass_delay(*code) - self.period_s / 2) / self.fine_step_s

    # -----------------------------------------------------------------------
    # Clocks
    # -----------------------------------------------------------------------

    async def logic_clock(self):
        self.dut.clk_div4.value = 0
        while True:
            if self.stopped:
                self.dut.clk_div4.value = 0
                await Timer(1000, unit="ps")
                continue
            half = round(2 * self.period_s * 1e12)
            self.dut.clk_div4.value = 1
            await Timer(half, unit="ps")
            self.dut.clk_div4.value = 0
            await Timer(half, unit="ps")

    # -----------------------------------------------------------------------
    # Line, code latch, detector and steer, one logic cycle at a time
    # -----------------------------------------------------------------------

    def reset_plant(self):
        self.applied = (0, 0)
        self.pending = None
        self.acq_done_at = None
        self.acq_sample_at = None
        self.acq_word = 0
        self.done = 0
        self.tdc = 0
        self.dut.late.value = 0
        self.dut.seen.value = 0
        self.dut.done.value = 0
        self.dut.tdc.value = 0

    async def closed_loop(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_div4)
            await Timer(1, unit="ps")
            now = get_sim_time("ps") * 1e-12 - 1e-12
            period = self.period_s
            next_edge = now + 4 * period
            self.edge += 1

            values = {name: str(getattr(dut, name).value) for name in OUTPUTS}
            unknown = [name for name, text in values.items() if set(text) - {"0", "1"}]
            if unknown:
                self.trace.append({"edge": self.edge, "unknown": unknown})
                self.mirror_inputs = None
                continue
            self.lockstep()
            coarse_bits = int(values["coarse"], 2)
            fine_bits = int(values["fine"], 2)
            load = values["load"] == "1"
            load_now = values["load_now"] == "1"
            acquire = values["acquire"] == "1"
            run = values["run"] == "1"
            code = decode(coarse_bits, fine_bits)

            # Code latch: load_now at once, load on the next strobe
            if self.pending is not None:
                self.applied, self.pending = self.pending, None
            if code is not None and load_now:
                self.applied = code
            elif code is not None and load and not self.stopped and not self.no_return:
                if self.plant.code_latency == 1:
                    self.applied = code
                else:
                    self.pending = code

            # Steer: the next input pulse after acquire makes the acquisition
            if acquire:
                start = now + period
                length = self.line.pass_delay(*self.applied)
                self.done = 0
                if self.no_return:
                    self.acq_done_at = None
                    self.acq_sample_at = None
                else:
                    self.acq_word = self.plant.tdc_word(period, *self.applied)
                    self.acq_sample_at = start + self.plant.sample_time(period)
                    self.acq_done_at = start + max(2 * length, period) + DONE_DELAY_S
            if self.acq_sample_at is not None and self.acq_sample_at <= next_edge:
                self.tdc = self.acq_word
            if self.acq_done_at is not None and self.acq_done_at <= next_edge:
                self.done = 1

            # Detector on the last input cycle, feedback seen while running
            late = self.plant.late(period, *self.applied)
            seen = run and not self.no_return

            dut.late.value = int(late)
            dut.seen.value = int(seen)
            dut.done.value = self.done
            dut.tdc.value = self.tdc
            self.mirror_inputs = self.control_inputs(late, seen)

            state = int(dut.u_control.state.value)
            self.trace.append({
                "edge": self.edge,
                "time": now,
                "state": state,
                "locked": str(dut.u_control.locked.value) == "1",
                "code": code,
                "applied": self.applied,
                "error": self.error_of(self.applied),
                "load": load,
                "load_now": load_now,
                "acquire": acquire,
                "run": run,
                "bias_en": values["bias_en"] == "1",
            })

    # -----------------------------------------------------------------------
    # Lockstep with the model's logic
    # -----------------------------------------------------------------------

    def control_inputs(self, late, seen):
        """What dcc_control will see at the next edge."""
        control = self.dut.u_control
        return {
            "active": str(control.reset_n.value) == "1",
            "late": bool(late), "seen": bool(seen), "done": bool(self.done), "tdc": int(self.tdc),
            "enable": str(control.cfg_enable.value) == "1",
            "standby": str(control.cfg_standby.value) == "1",
            "hold": str(control.cfg_hold.value) == "1",
            "manual": str(control.cfg_manual.value) == "1",
            "relock": str(control.relock_request.value) == "1",
            "manual_code": 32 * int(control.manual_coarse.value) + int(control.manual_fine.value),
            "fixed": int(control.fixed.value),
        }

    def lockstep(self):
        """Step model.logic with the inputs of the last edge and compare every output.

        The first edge after a reset starts the model afresh. Any difference
        is a failure of the case in progress, reported once a case.
        """
        inputs, self.mirror_inputs = self.mirror_inputs, None
        in_reset = str(self.dut.u_control.reset_n.value) != "1"
        if inputs is None or not inputs["active"] or in_reset:
            self.mirror = None
            return
        if self.mirror is None:
            self.mirror = Logic(Encoder(inputs["fixed"]))
        mirror = self.mirror
        mirror.encoder = Encoder(inputs["fixed"])
        mirror.enable, mirror.standby = inputs["enable"], inputs["standby"]
        mirror.hold_request, mirror.manual = inputs["hold"], inputs["manual"]
        mirror.manual_code = inputs["manual_code"]
        out = mirror.edge(late=inputs["late"], seen=inputs["seen"], done=inputs["done"],
                          tdc=inputs["tdc"], relock_request=inputs["relock"])

        dut, control = self.dut, self.dut.u_control
        rtl = {
            "state": int(control.state.value),
            "code": 32 * int(control.coarse_code.value) + int(control.fine_code.value),
            "load": str(dut.load.value) == "1",
            "load_now": str(dut.load_now.value) == "1",
            "acquire": str(dut.acquire.value) == "1",
            "run": str(dut.run.value) == "1",
            "locked": str(control.locked.value) == "1",
        }
        model = dict(out, state=STATE_CODES[out["state"]])
        self.lockstep_edges += 1
        differ = [name for name in rtl if rtl[name] != model[name]]
        if differ:
            self.lockstep_misses += 1
            if self.lockstep_misses_in_case == 0:
                detail = ", ".join(f"{name} rtl {rtl[name]} model {model[name]}" for name in differ)
                self.fail(self.case, f"lockstep edge {self.edge}: {detail}")
            self.lockstep_misses_in_case += 1
            # follow the RTL from here, so one slip is reported once
            self.mirror = None

    # -----------------------------------------------------------------------
    # Bus
    # -----------------------------------------------------------------------

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.bus_clk)
        dut.bus_write.value = 1
        dut.bus_addr.value = address
        dut.bus_wdata.value = data
        await RisingEdge(dut.bus_clk)
        written = get_sim_time("ps") * 1e-12
        await FallingEdge(dut.bus_clk)
        dut.bus_write.value = 0
        return written

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.bus_clk)
        dut.bus_addr.value = address
        await Timer(1, unit="ps")
        text = str(dut.bus_rdata.value)
        return None if set(text) - {"0", "1"} else int(text, 2)

    # -----------------------------------------------------------------------
    # Sequences
    # -----------------------------------------------------------------------

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_div4)
        await Timer(2, unit="ps")

    async def reset(self):
        """Reset between two edges; returns the trace index of the first edge after release."""
        dut = self.dut
        self.stopped = False
        self.no_return = False
        dut.rst_n.value = 0
        dut.bus_write.value = 0
        self.reset_plant()
        await self.cycles(3)
        await Timer(round(self.period_s * 1e12), unit="ps")
        dut.rst_n.value = 1
        self.origin = get_sim_time("ps") * 1e-12
        self.trace = []
        return 0

    def begin(self, case):
        self.cases += 1
        self.case = case
        self.lockstep_misses_in_case = 0

    def after(self, time):
        """Trace index of the first logic edge after a time."""
        for index, entry in enumerate(self.trace):
            if entry.get("time", -1) > time:
                return index
        return len(self.trace)

    def check_trace(self, case, start=0):
        """Outputs known, codes legal, and load high for the cycle of each new code."""
        previous = None
        for entry in self.trace[start:]:
            if "unknown" in entry:
                self.fail(case, f"edge {entry['edge']}: unknown {', '.join(entry['unknown'])}")
                return
            if entry["code"] is None:
                self.fail(case, f"edge {entry['edge']}: coarse or fine bus is not a legal code")
                return
            code = entry["code"]
            if previous is not None and entry["state"] in (STATE_SEARCH, STATE_LOCKED) and not entry["load_now"]:
                if (code != previous) != entry["load"]:
                    self.fail(case, f"edge {entry['edge']}: code {previous} to {code} with load {int(entry['load'])}")
                    return
            previous = code

    def lock_figures(self, case, start, bound, origin=None):
        """Lock time in input cycles from origin, LOCKED flag and dither from start."""
        entries = [entry for entry in self.trace[start:] if "error" in entry]
        if not entries:
            self.fail(case, "no trace")
            return None
        origin = self.origin if origin is None else origin
        offset = max(0, math.ceil((entries[0]["time"] - origin) / self.period_s - 1e-3))
        # A lock held over from before the start does not count
        fresh = next((i for i, entry in enumerate(entries) if not entry["locked"]), len(entries))
        locked_at = next((i for i, entry in enumerate(entries) if i > fresh and entry["locked"]), None)
        flags = [entry["locked"] and i > fresh for i, entry in enumerate(entries)]
        errors, locked = input_cycles(zip((entry["error"] for entry in entries), flags), offset)
        cycles = lock_count(errors, locked, ERROR_BOUND)
        final = entries[-1]
        if cycles is None:
            self.fail(case, f"no lock: pass error {final['error']:.1f} fine steps at the end, "
                            f"code {final['applied']}, locked {int(final['locked'])}")
            return None
        if bound is not None:
            self.expect(case, cycles <= bound, f"lock after {cycles} input cycles, bound {bound}")
        if not self.expect(case, locked_at is not None, "LOCKED never declared"):
            return cycles
        held = all(entry["locked"] for entry in entries[locked_at:])
        self.expect(case, held, "LOCKED not held after it was declared")
        codes = [32 * entry["applied"][0] + entry["applied"][1] for entry in entries[locked_at:]]
        self.expect(case, code_span(codes) <= 1, f"dither over {code_span(codes) + 1} codes after lock")
        self.expect(case, moves_in_a_row(codes) < LOCK_LOSS, "three moves in one direction after lock")
        self.expect(case, all(entry["state"] != STATE_FAIL for entry in entries), "entered FAIL")
        return cycles


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

async def case_lock(bench, case, line, period, latency=1, offset=0.0, bound=LOCK_BOUND, length=48):
    bench.begin(case)
    bench.configure(line, period, latency, offset)
    start = await bench.reset()
    await bench.cycles(length)
    bench.check_trace(case)
    cycles = bench.lock_figures(case, start, bound)
    encoded = next((entry for entry in bench.trace[start:]
                    if entry["load_now"] and entry["state"] == STATE_SEARCH), None)
    start_error = None if encoded is None else round(encoded["error"], 1)
    if latency == 1 and cycles is not None:
        bench.lock_times.append(cycles)
    bench.dut._log.info("%s: start error %s fine steps, lock after %s logic cycles, code %s",
                        case, start_error, cycles, bench.applied)
    return cycles


async def case_relock(bench, case, line, period, scale, kept_check=None, latency=1, phase=0.0):
    """Lock, standby, drift, exit; relock counted from the exit write.

    The write comes phase logic cycles after a logic edge, plus up to one bus
    clock period.
    """
    bench.begin(case)
    bench.configure(line, period, latency)
    await bench.reset()
    await bench.cycles(80 if latency > 1 else 40)
    if not bench.expect(case, bench.trace[-1]["locked"], "not locked before standby"):
        return None
    await bench.write(ADDR_CTRL, ENABLE | STANDBY)
    await bench.cycles(6)
    kept = bench.trace[-1]["code"]
    status = await bench.read(ADDR_STATUS)
    bench.expect(case, status is not None and status & STANDBY_BIT and not status & LOCKED_BIT,
                 f"STATUS {status} in standby")
    bench.expect(case, not bench.trace[-1]["run"] and bench.trace[-1]["bias_en"],
                 "run high or bias_en low in standby")
    drifted = line.scaled(scale)
    bench.configure(drifted, period, latency)
    await bench.cycles(4)
    bench.expect(case, bench.trace[-1]["code"] == kept, "codes not kept in standby")
    if kept_check:
        kept_check(kept)

    if phase > 0:
        await Timer(round(phase * 4 * period * 1e12), unit="ps")
    written = await bench.write(ADDR_CTRL, ENABLE)
    start = bench.after(written)
    bench.origin = written
    await bench.cycles(40)
    entries = bench.trace[start:]
    first_load = next((entry for entry in entries if entry["load_now"]), None)
    expected = min(kept[0] + 4, 15)
    bench.expect(case, first_load is not None and first_load["code"] == (expected, 0),
                 f"acquisition at {first_load and first_load['code']}, expected ({expected}, 0)")
    bench.check_trace(case, start)
    cycles = bench.lock_figures(case, start, RELOCK_BOUND if latency == 1 else None)
    if cycles is not None and latency == 1:
        bench.relock_times.append(cycles)
    target = (period / 2 / scale - line.offset_s) / bench.fine_step_s * scale
    bench.dut._log.info("%s: kept %s, relock after %s logic cycles, code %s, target %.1f",
                        case, kept, cycles, bench.applied, target)
    return cycles


async def cases_encoder(bench):
    """Encoder alone: TDC words of the plant over a period sweep, logic held in reset.

    The start must lie within 4 fine steps of the target, the encoder start
    of the specification, plus the error of FIXED against the line's own pass
    at code 0, and 1 for the rounding of the tap timing. A bin wider than
    WIDE_BIN is flagged wide and sends a relock back to the search step of 8,
    and its allowance is 8.5 fine steps. The flag is checked against the bin
    read from the encoder.
    """
    dut = bench.dut
    bench.stopped = True
    dut.rst_n.value = 0
    await Timer(20, unit="ns")
    fixed = int(dut.u_regs.fixed.value)
    for corner in CORNERS:
        case = f"encoder {corner}"
        bench.begin(case)
        line = corner_line(corner)
        plant = Plant(line)
        step = line.fine_step_s()
        fixed_error = abs(line.pass_delay(0, 0) / step - fixed)
        errors = []
        inside = []
        for acquisition in (15, 11, 7, 4):
            dut.u_control.acq_coarse.value = acquisition
            for index in range(400):
                period = 2.0e-9 + index * 3.33e-12
                if plant.passes_in_window(period, acquisition) > 2:
                    continue
                target = (period / 2 - line.pass_delay(0, 0)) / step
                if not 0 <= target <= 511:
                    continue
                word = plant.tdc_word(period, acquisition)
                dut.tdc.value = word
                await Timer(1, unit="ps")
                found = 32 * int(dut.u_control.coarse_found.value) + int(dut.u_control.fine_found.value)
                wide = int(dut.u_control.wide.value)
                width = int(dut.u_control.u_encoder.next.value) - int(dut.u_control.u_encoder.lead.value)
                allowance = (8.5 if wide else 4.0) + fixed_error + 1.0
                if (width > WIDE_BIN) != bool(wide):
                    bench.fail(case, f"bin of {width} fine steps with wide {wide} at {period * 1e9:.3f} ns")
                errors.append(found - target)
                if not wide:
                    inside.append(found - target)
                if abs(found - target) > allowance:
                    bench.fail(case, f"start {found - target:.1f} fine steps off at {period * 1e9:.3f} ns, "
                                     f"acquisition code {acquisition}, allowance {allowance:.1f}")
        bench.start_errors += [(case, round(min(errors), 1)), (case, round(max(errors), 1))]
        dut._log.info("%s: start error %.1f to %.1f fine steps over %d words (%.1f to %.1f in narrow "
                      "bins), FIXED off by %.1f", case, min(errors), max(errors), len(errors),
                      min(inside), max(inside), fixed_error)
    dut.tdc.value = 0
    bench.stopped = False


async def cases_frequency(bench):
    for corner in CORNERS:
        for frequency in FREQUENCIES:
            await case_lock(bench, f"lock {corner} {frequency / 1e6:.0f} MHz",
                            corner_line(corner), 1 / frequency)


async def cases_offsets(bench):
    for corner in CORNERS:
        for scale in (0.9, 1.1):
            for frequency in (300e6, 400e6, 500e6):
                await case_lock(bench, f"offset x{scale} {corner} {frequency / 1e6:.0f} MHz",
                                corner_line(corner, scale), 1 / frequency)


async def cases_latency(bench):
    for corner in CORNERS:
        for frequency in (300e6, 400e6, 500e6):
            await case_lock(bench, f"latency 2 {corner} {frequency / 1e6:.0f} MHz",
                            corner_line(corner), 1 / frequency, latency=2, bound=None, length=80)
    await case_lock(bench, "detector offset 3 ps slow 500 MHz", corner_line("slow"), 2e-9,
                    offset=3e-12)


async def cases_drift(bench):
    for corner in CORNERS:
        for frequency in FREQUENCIES:
            for scale in (1.2, 1.1, 0.9, 0.85):
                for phase in PHASES:
                    await case_relock(bench, f"relock x{scale} {corner} {frequency / 1e6:.0f} MHz "
                                             f"request {phase} cycle after an edge",
                                      corner_line(corner), 1 / frequency, scale, phase=phase)

    # Kept fine code at one end of its coarse step and the target at the other
    line = corner_line("slow")
    step = line.fine_step_s()
    period = 2 * line.pass_delay(3, 2) + step
    scale = (period / 2) / (line.pass_delay(3, 28) + step / 2)
    await case_relock(bench, "relock kept fine 2, target 28, slow", line, period, scale)
    period = 2 * line.pass_delay(3, 29) + step
    scale = (period / 2) / (line.pass_delay(3, 3) + step / 2)
    await case_relock(bench, "relock kept fine 29, target 3, slow", line, period, scale)

    # Slow drift while locked
    case = "drift while locked, typical 400 MHz"
    bench.begin(case)
    line = corner_line("typical")
    bench.configure(line, 2.5e-9)
    await bench.reset()
    await bench.cycles(40)
    start = len(bench.trace)
    for step_index in range(1, 13):
        bench.configure(line.scaled(1 + 0.004 * step_index), 2.5e-9)
        await bench.cycles(8)
    await bench.cycles(16)
    entries = bench.trace[start:]
    bench.expect(case, all(entry["locked"] for entry in entries), "lock lost while drifting 4.8%")
    bench.expect(case, abs(entries[-1]["error"]) <= ERROR_BOUND,
                 f"pass error {entries[-1]['error']:.1f} fine steps after the drift")


async def cases_lockstep(bench):
    """Relock with a code latency of two logic cycles, the model's logic in lockstep."""
    for corner in CORNERS:
        for frequency in (300e6, 500e6):
            for scale in (1.1, 0.9):
                await case_relock(bench, f"lockstep latency 2 relock x{scale} {corner} {frequency / 1e6:.0f} MHz",
                                  corner_line(corner), 1 / frequency, scale, latency=2)


async def cases_standby(bench):
    # Standby entered before lock keeps no valid code
    case = "standby before lock"
    bench.begin(case)
    bench.configure(corner_line("typical"), 2.5e-9)
    await bench.reset()
    await bench.cycles(7)
    await bench.write(ADDR_CTRL, ENABLE | STANDBY)
    await bench.cycles(8)
    written = await bench.write(ADDR_CTRL, ENABLE)
    start = bench.after(written)
    bench.origin = written
    await bench.cycles(40)
    first_load = next((entry for entry in bench.trace[start:] if entry["load_now"]), None)
    bench.expect(case, first_load is not None and first_load["code"] == (15, 0),
                 f"acquisition at {first_load and first_load['code']}, expected the top code")
    bench.lock_figures(case, start, LOCK_BOUND)

    # Standby entered from RESET (disabled) after a lock keeps no valid code
    case = "standby from reset"
    bench.begin(case)
    bench.configure(corner_line("typical"), 2.5e-9)
    await bench.reset()
    await bench.cycles(40)
    await bench.write(ADDR_CTRL, 0)
    await bench.cycles(6)
    await bench.write(ADDR_CTRL, ENABLE | STANDBY)
    await bench.cycles(6)
    bench.expect(case, bench.trace[-1]["state"] == STATE_STANDBY, "not in STANDBY")
    written = await bench.write(ADDR_CTRL, ENABLE)
    start = bench.after(written)
    bench.origin = written
    await bench.cycles(40)
    first_load = next((entry for entry in bench.trace[start:] if entry["load_now"]), None)
    bench.expect(case, first_load is not None and first_load["code"] == (15, 0),
                 f"acquisition at {first_load and first_load['code']}, expected the top code")
    bench.lock_figures(case, start, LOCK_BOUND)


async def cases_loss(bench):
    case = "loss of lock after a 5% step"
    bench.begin(case)
    bench.configure(corner_line("typical"), 2.5e-9)
    await bench.reset()
    await bench.cycles(40)
    status = await bench.read(ADDR_STATUS)
    bench.expect(case, status is not None and status & LOCKED_BIT and not status & LOST_BIT,
                 f"STATUS {status} before the step")
    start = len(bench.trace)
    step_at = get_sim_time("ps") * 1e-12
    bench.configure(corner_line("typical"), 2.5e-9 / 1.05)
    await bench.cycles(60)
    entries = bench.trace[start:]
    lost = next((i for i, entry in enumerate(entries) if not entry["locked"]), None)
    bench.expect(case, lost is not None, "lock not lost after the step")
    if lost is not None:
        # The last move before the step may already point the same way, and
        # the move that loses lock is the first of a search from 8
        before = bench.trace[start - 8:start]
        codes = [32 * entry["applied"][0] + entry["applied"][1] for entry in before + entries[:lost + 1]]
        bench.expect(case, moves_in_a_row(codes) == LOCK_LOSS,
                     f"lock lost after {moves_in_a_row(codes)} moves in one direction, expected {LOCK_LOSS}")
        bench.expect(case, codes[-1] - codes[-2] == -8,
                     f"the move that lost lock is {codes[-1] - codes[-2]}, expected -8")
        back_to_back = [entries[i]["edge"] for i in range(lost)
                        if entries[i]["load"] and entries[i + 1]["load"]]
        bench.expect(case, not back_to_back, f"tracking moves without a held decision at edges {back_to_back}")
    cycles = bench.lock_figures(case, start, STEP_BOUND, origin=step_at)
    if cycles is not None:
        bench.step_times.append(cycles)
    status = await bench.read(ADDR_STATUS)
    bench.expect(case, status is not None and status & LOST_BIT and status & LOCKED_BIT,
                 f"STATUS {status}: lock_lost sticky and locked again")
    await bench.write(ADDR_STATUS, LOST_BIT)
    await bench.cycles(2)
    status = await bench.read(ADDR_STATUS)
    bench.expect(case, status is not None and not status & LOST_BIT, "lock_lost not cleared by writing 1")


async def cases_step(bench):
    """Locked at 300 MHz, then the input at 315 MHz: input cycles from the step to lock."""
    for corner in CORNERS:
        case = f"5% step 300 to 315 MHz {corner}"
        bench.begin(case)
        line = corner_line(corner)
        bench.configure(line, 1 / 300e6)
        await bench.reset()
        await bench.cycles(40)
        bench.expect(case, bench.trace[-1]["locked"], "not locked before the step")
        start = len(bench.trace)
        step_at = get_sim_time("ps") * 1e-12
        bench.configure(line, 1 / 315e6)
        await bench.cycles(40)
        bench.check_trace(case, start)
        cycles = bench.lock_figures(case, start, STEP_BOUND, origin=step_at)
        if cycles is not None:
            bench.step_times.append(cycles)
        bench.dut._log.info("%s: lock after %s input cycles, code %s", case, cycles, bench.applied)


async def cases_failure(bench):
    dut = bench.dut

    # Input too slow for the line: the pulse has left before the sample
    case = "input too slow for the line"
    bench.begin(case)
    bench.configure(Line(40e-12, 0.3e-9), 1 / 300e6)
    await bench.reset()
    await bench.cycles(40)
    entries = bench.trace
    acquisitions = sum(entry["acquire"] for entry in entries)
    fail_at = next((i for i, entry in enumerate(entries) if entry["state"] == STATE_FAIL), None)
    bench.expect(case, fail_at is not None, "FAIL not entered")
    bench.expect(case, acquisitions == 2, f"{acquisitions} acquisitions before FAIL, expected 2")
    bench.expect(case, not entries[-1]["run"], "run high in FAIL")
    status = await bench.read(ADDR_STATUS)
    bench.expect(case, status is not None and status & FAIL_BIT and not status & LOCKED_BIT,
                 f"STATUS {status}: cal_fail expected")
    await bench.cycles(FAIL_RETRY)
    if fail_at is not None:
        retry = next((i for i, entry in enumerate(entries) if i > fail_at and entry["load_now"]), None)
        bench.expect(case, retry is not None and retry - fail_at == FAIL_RETRY,
                     f"retry {None if retry is None else retry - fail_at} cycles after FAIL, expected {FAIL_RETRY}")

    # No pulse returned: done never comes
    case = "no pulse returned"
    bench.begin(case)
    bench.configure(corner_line("typical"), 2.5e-9)
    await bench.reset()
    bench.no_return = True
    await bench.cycles(3 + 2 * (ACQ_TIMEOUT + 2) + 4)
    entries = bench.trace
    acquisitions = [i for i, entry in enumerate(entries) if entry["acquire"]]
    bench.expect(case, len(acquisitions) == 2, f"{len(acquisitions)} acquisitions, expected 2")
    if len(acquisitions) == 2:
        gap = acquisitions[1] - acquisitions[0]
        bench.expect(case, gap == ACQ_TIMEOUT + 1, f"second acquisition {gap} cycles after the first")
    bench.expect(case, entries[-1]["state"] == STATE_FAIL, f"state {STATE_NAMES.get(entries[-1]['state'])}")
    status = await bench.read(ADDR_STATUS)
    bench.expect(case, status is not None and status & FAIL_BIT, f"STATUS {status}: cal_fail expected")
    bench.no_return = False

    # Line too long for the input: the search holds at code 0
    case = "input too fast for the line"
    bench.begin(case)
    bench.configure(corner_line("slow"), 1.4e-9)
    await bench.reset()
    await bench.cycles(30)
    entries = bench.trace
    fail_at = next((i for i, entry in enumerate(entries) if entry["state"] == STATE_FAIL), None)
    bench.expect(case, fail_at is not None, "FAIL not entered")
    bench.expect(case, entries[-1]["code"] == (0, 0), f"code {entries[-1]['code']} held in FAIL")

    # Stopped clock
    case = "stopped clock"
    bench.begin(case)
    bench.configure(corner_line("typical"), 1 / 300e6)
    await bench.reset()
    await bench.cycles(120)
    status = await bench.read(ADDR_STATUS)
    bench.expect(case, status is not None and not status & CLOCK_BIT,
                 f"STATUS {status}: clock_lost with a live 300 MHz clock")
    bench.stopped = True
    stop = get_sim_time("ps")
    while get_sim_time("ps") - stop < (CLOCK_TIMEOUT + 8) * BUS_PERIOD_PS:
        await RisingEdge(dut.bus_clk)
    status = await bench.read(ADDR_STATUS)
    bench.expect(case, status is not None and status & CLOCK_BIT, f"STATUS {status}: clock_lost not set")
    bench.stopped = False
    await bench.cycles(30)
    status = await bench.read(ADDR_STATUS)
    bench.expect(case, status is not None and status & CLOCK_BIT, "clock_lost not sticky after the clock returns")
    await bench.write(ADDR_STATUS, CLOCK_BIT)
    await bench.cycles(4)
    status = await bench.read(ADDR_STATUS)
    bench.expect(case, status is not None and not status & CLOCK_BIT, "clock_lost not cleared by writing 1")


async def cases_registers(bench):
    case = "registers"
    bench.begin(case)
    line = corner_line("typical")
    bench.configure(line, 2.5e-9)
    await bench.reset()
    await bench.cycles(40)

    # Codes in use, frozen by hold, and the acquisition's TDC position
    await bench.write(ADDR_CTRL, ENABLE | HOLD)
    await bench.cycles(12)
    code = bench.trace[-1]["code"]
    coarse = await bench.read(ADDR_COARSE)
    fine = await bench.read(ADDR_FINE)
    bench.expect(case, (coarse, fine) == code, f"COARSE/FINE read {coarse}/{fine}, code {code}")
    await bench.write(ADDR_CTRL, ENABLE)
    position = await bench.read(ADDR_TDC)
    bench.expect(case, position == int(bench.dut.u_control.tdc_position.value) and position,
                 f"TDC reads {position}")
    fixed = await bench.read(ADDR_FIXED)
    bench.expect(case, fixed == 104, f"FIXED reads {fixed}, expected 104")
    control = await bench.read(ADDR_CTRL)
    bench.expect(case, control == ENABLE, f"CTRL reads {control}")

    # Manual code, then release into a search
    await bench.write(ADDR_COARSE, 5)
    await bench.write(ADDR_FINE, 20)
    await bench.write(ADDR_CTRL, ENABLE | MANUAL)
    await bench.cycles(16)
    bench.expect(case, bench.trace[-1]["applied"] == (5, 20), f"manual code {bench.trace[-1]['applied']}")
    coarse = await bench.read(ADDR_COARSE)
    fine = await bench.read(ADDR_FINE)
    bench.expect(case, (coarse, fine) == (5, 20), f"COARSE/FINE read {coarse}/{fine} in manual")
    written = await bench.write(ADDR_CTRL, ENABLE)
    start = bench.after(written)
    bench.origin = written
    await bench.cycles(40)
    bench.check_trace(case, start)
    bench.lock_figures(case + ", manual release", start, LOCK_BOUND)

    # Hold freezes the code while the period moves
    await bench.write(ADDR_CTRL, ENABLE | HOLD)
    await bench.cycles(4)
    held = bench.trace[-1]["code"]
    bench.configure(line, 2.4e-9)
    await bench.cycles(10)
    bench.expect(case, all(entry["code"] == held for entry in bench.trace[-10:]), "code moved under hold")
    await bench.write(ADDR_CTRL, ENABLE)
    await bench.cycles(40)
    bench.expect(case, abs(bench.trace[-1]["error"]) <= ERROR_BOUND, "no relock after hold")

    # Relock command acquires from the top
    start = len(bench.trace)
    await bench.write(ADDR_CTRL, ENABLE | RELOCK)
    await bench.cycles(40)
    first_load = next((entry for entry in bench.trace[start:] if entry["load_now"]), None)
    bench.expect(case, first_load is not None and first_load["code"] == (15, 0), "relock not from the top code")
    control = await bench.read(ADDR_CTRL)
    bench.expect(case, control == ENABLE, f"CTRL reads {control} after relock, relock bit not cleared")
    bench.expect(case, bench.trace[-1]["locked"], "not locked after relock")

    # New FIXED
    await bench.write(ADDR_FIXED, 100)
    fixed = await bench.read(ADDR_FIXED)
    bench.expect(case, fixed == 100, f"FIXED reads {fixed} after writing 100")
    await bench.write(ADDR_FIXED, 104)

    # Disabled: run and bias off, codes kept
    await bench.write(ADDR_CTRL, 0)
    await bench.cycles(4)
    kept = bench.trace[-1]["code"]
    await bench.cycles(20)
    bench.expect(case, all(entry["code"] == kept and not entry["run"] for entry in bench.trace[-20:]),
                 "codes or run changed while disabled")
    bench.expect(case, not bench.trace[-1]["bias_en"], "bias_en high while disabled")
    written = await bench.write(ADDR_CTRL, ENABLE)
    start = bench.after(written)
    bench.origin = written
    await bench.cycles(40)
    bench.lock_figures(case + ", enable again", start, LOCK_BOUND)


async def run_cases(dut, groups):
    bench = Bench(dut)
    dut.rst_n.value = 1
    dut.bus_write.value = 0
    dut.bus_addr.value = 0
    dut.bus_wdata.value = 0
    bench.reset_plant()
    cocotb.start_soon(Clock(dut.bus_clk, BUS_PERIOD_PS, unit="ps").start())
    cocotb.start_soon(bench.logic_clock())
    cocotb.start_soon(bench.closed_loop())
    await Timer(5, unit="ns")

    for group in groups:
        await group(bench)

    known = [error for _, error in bench.start_errors if error is not None]
    result = {"cases": bench.cases, "failures": bench.failures,
              "start_error_min": min(known, default=None), "start_error_max": max(known, default=None),
              "lock_cycles_max": max(bench.lock_times, default=None),
              "relock_cycles_max": max(bench.relock_times, default=None),
              "step_cycles_max": max(bench.step_times, default=None),
              "lockstep_edges": bench.lockstep_edges, "lockstep_misses": bench.lockstep_misses}
    folder = pathlib.Path(os.environ.get("LOGIC_BENCH_DIR", "."))
    (folder / "logic_cases.json").write_text(json.dumps(result, indent=1))
    assert not bench.failures, f"{len(bench.failures)} failing checks"


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

GROUPS = {
    "encoder":   cases_encoder,
    "frequency": cases_frequency,
    "offsets":   cases_offsets,
    "latency":   cases_latency,
    "drift":     cases_drift,
    "lockstep":  cases_lockstep,
    "standby":   cases_standby,
    "loss":      cases_loss,
    "step":      cases_step,
    "failure":   cases_failure,
    "registers": cases_registers,
}


@cocotb.test()
async def reset_outputs(dut):
    """Unknown outputs on every edge of either clock from reset on."""
    unknown = []
    checking = False

    async def watch(clock):
        while True:
            await (RisingEdge(clock) if clock.value == 0 else FallingEdge(clock))
            await Timer(1, unit="ps")
            if checking:
                for name in OUTPUTS:
                    if set(str(getattr(dut, name).value)) - {"0", "1"}:
                        unknown.append(f"{name} at {get_sim_time('ps')} ps")

    for name in ("late", "seen", "done", "tdc", "bus_write", "bus_addr", "bus_wdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 1
    cocotb.start_soon(Clock(dut.clk_div4, 8000, unit="ps").start())
    cocotb.start_soon(Clock(dut.bus_clk, BUS_PERIOD_PS, unit="ps").start())
    cocotb.start_soon(watch(dut.clk_div4))
    cocotb.start_soon(watch(dut.bus_clk))

    # Held reset, released, then asserted again away from any edge
    await Timer(3, unit="ns")
    dut.rst_n.value = 0
    await Timer(10, unit="ps")
    checking = True
    await Timer(43, unit="ns")
    dut.rst_n.value = 1
    await Timer(400, unit="ns")
    for address in range(8):
        dut.bus_addr.value = address
        await Timer(3, unit="ns")
    await Timer(2345, unit="ps")
    dut.rst_n.value = 0
    await Timer(10, unit="ps")
    for name in OUTPUTS:
        if set(str(getattr(dut, name).value)) - {"0", "1"}:
            unknown.append(f"{name} right after the second reset")
    await Timer(37, unit="ns")
    dut.rst_n.value = 1
    await Timer(400, unit="ns")

    folder = pathlib.Path(os.environ.get("LOGIC_BENCH_DIR", "."))
    (folder / "logic_reset.json").write_text(json.dumps({"unknown": unknown}, indent=1))
    assert not unknown, f"{len(unknown)} unknown outputs"


@cocotb.test()
async def logic_cases(dut):
    names = os.environ.get("LOGIC_BENCH_GROUPS", ",".join(GROUPS)).split(",")
    await run_cases(dut, [GROUPS[name] for name in names])
