# ---------------------------------------------------------------------------
# logic.py  dcc_control and dcc_encoder, one clk_div4 edge at a time
# ---------------------------------------------------------------------------
"""The logic's control, register for register as the RTL states it.

Codes are total codes D = 32 c + f. Each call of Logic.edge is one rising
edge of clk_div4 after the reset synchroniser: it takes the inputs present
before the edge (late, seen, done, tdc and the control fields from the
register block) and returns the registered outputs after it. The cocotb
logic bench runs this class in lockstep with dcc_logic and counts any
difference in state, codes or outputs as a failure.

The encoder is the RTL's integer arithmetic in fine steps. It places the TDC
taps where their flops see the pulse against the sampling edge, as fixed
numbers of fine steps from the line bench's TDC case, with only the pass
FIXED + 32 c taken from FIXED (the pass at code 0). It takes the middle of
the bin between the furthest tap reached and the next one, split where a
pulse tap behind the leading edge clears, as the pulse's position, and
starts the search at D = elapsed / 2 - FIXED.
"""

from model.line import CODE_TOP, UNITS

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

ACQ_TIMEOUT  = 8
FAIL_RETRY   = 64
SEARCH_STEP  = 8
RELOCK_STEP  = 4
RELOCK_ABOVE = 4
KEPT_WINDOW  = 4
LOSS_MOVES   = 6
LOCK_LOSS_MOVES = 3
END_HOLDS    = 4
COARSE_TOP   = UNITS - 1
FIXED_DEFAULT = 104

RESET, ACQUIRE, SEARCH, LOCKED, STANDBY, FAIL = (
    "RESET", "ACQUIRE", "SEARCH", "LOCKED", "STANDBY", "FAIL")
STATE_CODES = {RESET: 0, ACQUIRE: 1, SEARCH: 2, LOCKED: 3, STANDBY: 4, FAIL: 5}
REQUEST, WAIT = "REQUEST", "WAIT"

TAPS = 40
TDC_BITS = 39
MASK12 = 0xFFF
WIDE_BIN = 20               # fine steps of elapsed time above which a relock searches from 8

# Tap timing in fine steps from the pulse entering m, as each flop sees it
# against the sampling edge: the mean of the line bench's TDC case at the
# three corners, each within 3.5 steps of it
BASE       = 32             # keeps every position positive
M_TAP      = -18            # m bit
ENTRY      = -15            # forward tap of unit 0
TURN       = 17             # return tap of the turning unit c, less ENTRY + 16 c
A_LATE     = 6              # return tap of unit 0, on a
LA_OFFSET  = 13             # la after 32 c
LH_STEP    = 18
LB_STEP    = 35
X_RETURN   = 39             # x bit before the pass ends
XA_DELAY   = 16             # xa bit after the x bit
# A pulse tap reads high this long after the pulse reached it. The pulse at
# m is 38 to 41 fine steps wide and x's 42 to 43 (model bench), and on the
# line bench's TDC words a tap's flop reads it high a few steps longer.
PULSE_WIDTH = 44

# word layout: m, forward taps, return taps (the last is a), la, lh, lb, x,
# xa, first-pass state
BIT_FORWARD = 1
BIT_RETURN = 1 + UNITS
BIT_LA = 1 + 2 * UNITS
BIT_X = BIT_LA + 3
BIT_PASS = TDC_BITS - 1


# ---------------------------------------------------------------------------
# Encoder
# ---------------------------------------------------------------------------

class Encoder:
    """TDC word to the starting code, with the RTL's 12-bit arithmetic."""

    def __init__(self, fixed=FIXED_DEFAULT):
        fixed = int(round(fixed))
        if not 0 <= fixed <= 255:
            raise ValueError(f"FIXED {fixed} does not fit its 8-bit register")
        self.fixed = fixed

    def positions(self, acq_coarse):
        """Tap positions (fine steps, BASE added) and their valid flags.

        Index i < 38 is TDC bit i, index 38 the m bit of the next pass.
        """
        length = self.fixed + 32 * acq_coarse
        turn_at = 32 * acq_coarse
        position = [0] * TAPS
        valid = [False] * TAPS
        head = [False] * TAPS
        position[0] = BASE + M_TAP
        valid[0] = head[0] = True
        for j in range(UNITS):
            # the turning unit's forward tap never fires
            valid[BIT_FORWARD + j] = j < acq_coarse
            valid[BIT_RETURN + j] = j <= acq_coarse
            head[BIT_FORWARD + j] = True
            position[BIT_FORWARD + j] = (BASE + ENTRY + 16 * j) & MASK12
            position[BIT_RETURN + j] = (BASE + ENTRY + TURN + turn_at - 16 * j
                                        + (A_LATE if j == 0 else 0)) & MASK12
        for k, step in enumerate((0, LH_STEP, LB_STEP)):
            position[BIT_LA + k] = (BASE + LA_OFFSET + turn_at + step) & MASK12
        position[BIT_X] = (BASE + length - X_RETURN) & MASK12
        position[BIT_X + 1] = (BASE + length - X_RETURN + XA_DELAY) & MASK12
        position[TAPS - 2] = (BASE + length + M_TAP) & MASK12
        for i in range(BIT_LA, TAPS - 1):
            valid[i] = position[i] < position[TAPS - 2] or i == TAPS - 2
        return position, valid, head, length

    def encode(self, tdc, acq_coarse):
        """(found, elapsed, start code D) of one TDC word at an acquisition code."""
        return self.bin(tdc, acq_coarse)[:3]

    def bin(self, tdc, acq_coarse):
        """(found, elapsed, start code D, wide) with wide set for a bin over WIDE_BIN steps."""
        position, valid, head, length = self.positions(acq_coarse)
        high = [bool((tdc >> i) & 1) and valid[i] for i in range(BIT_PASS)] + [False, False]
        found = any(high[:BIT_PASS])

        tap_m = tdc & 1
        forward = (tdc >> BIT_FORWARD) & 0xFFFF
        tail = (tdc >> BIT_LA) & 0x1F
        tap_pass = (tdc >> BIT_PASS) & 1
        head_seen = bool(tap_m or forward)
        wrap = bool(tap_m or (head_seen and tail))
        second_pass = wrap or not tap_pass

        lead = 0
        for i in range(BIT_PASS):
            if high[i] and (head[i] or not wrap) and position[i] > lead:
                lead = position[i]
        # the bin after the last tap ends at the next pass's m bit, or on the
        # second pass where x clears, which also clears la, lh and lb
        upper = (position[BIT_X] + PULSE_WIDTH) & MASK12 if second_pass else position[TAPS - 2]
        for i in range(1, TAPS - 2):
            if valid[i] and lead < position[i] < upper:
                upper = position[i]

        # A pulse tap behind the leading edge reads high until PULSE_WIDTH
        # after the pulse reached it, so where that instant falls inside the
        # bin its level splits the bin. This also splits the turning bin, two
        # half steps wide because the turning unit's own forward tap never
        # fires. la, lh and lb are latched, and behind a wrapped pulse only the
        # head taps belong to its pass.
        for i in range(BIT_PASS):
            if not valid[i] or BIT_LA <= i < BIT_X or (wrap and not head[i]):
                continue
            clears = (position[i] + PULSE_WIDTH) & MASK12
            if position[i] < lead < clears < upper:
                if high[i]:
                    upper = clears
                else:
                    lead = clears

        middle = ((lead + upper) & MASK12) >> 1
        elapsed = (middle - BASE + (length if second_pass else 0)) & MASK12
        target = (elapsed >> 1) - self.fixed
        start = min(max(target, 0), CODE_TOP)
        return found, elapsed, start, upper - lead > WIDE_BIN


# ---------------------------------------------------------------------------
# Control
# ---------------------------------------------------------------------------

class Logic:
    """dcc_control's registers after reset."""

    REGISTERS = ("state", "acq_phase", "acq_timer", "acq_retry", "acq_coarse", "resume",
                 "kept_valid", "kept_coarse", "kept_fine", "step", "tracking", "hold",
                 "paced", "last_up", "have_direction", "reversals", "run_length",
                 "end_count", "fail_timer", "manual_active", "coarse_code", "fine_code",
                 "tdc_position", "run", "cal_fail", "lock_lost_toggle")

    def __init__(self, encoder=None):
        self.encoder = encoder or Encoder()
        self.state = RESET
        self.acq_phase = REQUEST
        self.acq_timer = 0
        self.acq_retry = False
        self.acq_coarse = COARSE_TOP
        self.resume = False
        self.kept_valid = False
        self.kept_coarse = 0
        self.kept_fine = 0
        self.step = SEARCH_STEP
        self.tracking = False
        self.hold = False
        self.paced = False
        self.last_up = False
        self.have_direction = False
        self.reversals = 0
        self.run_length = 0
        self.end_count = 0
        self.fail_timer = 0
        self.manual_active = False
        self.coarse_code = 0
        self.fine_code = 0
        self.tdc_position = 0
        self.run = False
        self.cal_fail = False
        self.lock_lost_toggle = False
        self.load = False
        self.load_now = False
        self.acquire = False
        self.locked = False
        self.bias_en = True

        # control fields from the register block
        self.enable = True
        self.standby = False
        self.hold_request = False
        self.manual = False
        self.manual_code = 0

    # -----------------------------------------------------------------------
    # Views
    # -----------------------------------------------------------------------

    @property
    def code(self):
        return 32 * self.coarse_code + self.fine_code

    @code.setter
    def code(self, value):
        self.coarse_code, self.fine_code = divmod(int(value), 32)

    def outputs(self):
        return {"code": self.code, "load": self.load, "load_now": self.load_now,
                "acquire": self.acquire, "run": self.run, "bias_en": self.bias_en,
                "state": self.state, "locked": self.locked}

    def preset_locked(self, code):
        """Start in LOCKED, tracking with no decision held, as the loop wrapper does."""
        self.state = LOCKED
        self.step = 1
        self.tracking = True
        self.hold = False
        self.paced = False
        self.have_direction = False
        self.reversals = 2
        self.run_length = 0
        self.end_count = 0
        self.code = code
        self.run = True
        self.locked = True

    # -----------------------------------------------------------------------
    # One edge
    # -----------------------------------------------------------------------

    def edge(self, late=False, seen=True, done=False, tdc=0, relock_request=False):
        now = {name: getattr(self, name) for name in self.REGISTERS}
        nxt = dict(now)
        load_next = load_now_next = acquire_next = False

        start_full = start_resume = no_pulse = fail_now = go_standby = decide = False
        up = not late
        moved = losing = False
        delay = 32 * now["coarse_code"] + now["fine_code"]
        found, elapsed, start, wide = self.encoder.bin(tdc, now["acq_coarse"])
        fine_found = start % 32
        coarse_found = start // 32
        kept_near = abs(now["kept_fine"] - fine_found) <= KEPT_WINDOW
        state = now["state"]

        # mode control
        if state == RESET:
            if self.standby:
                go_standby = True
            else:
                start_full = True
        elif state == ACQUIRE:
            if self.standby:
                go_standby = True
            elif relock_request:
                start_full = True
            elif now["acq_phase"] == REQUEST:
                acquire_next = True
                nxt["acq_timer"] = 0
                nxt["acq_phase"] = WAIT
            elif done:
                if found:
                    nxt["state"] = SEARCH
                    nxt["coarse_code"], nxt["fine_code"] = coarse_found, fine_found
                    nxt["step"] = SEARCH_STEP
                    nxt["tdc_position"] = 255 if elapsed > 2047 else elapsed >> 3
                    load_now_next = True
                    nxt["run"] = True
                    if now["resume"] and not wide:
                        nxt["step"] = RELOCK_STEP
                        if coarse_found == now["kept_coarse"] and kept_near:
                            nxt["fine_code"] = now["kept_fine"]
                else:
                    no_pulse = True
            elif now["acq_timer"] == ACQ_TIMEOUT - 1:
                no_pulse = True
            else:
                nxt["acq_timer"] = now["acq_timer"] + 1
        elif state in (SEARCH, LOCKED):
            if self.standby:
                go_standby = True
            elif relock_request:
                start_full = True
            elif not now["run"]:
                nxt["run"] = True
            elif not seen:
                nxt["run"] = False
            elif self.manual:
                nxt["coarse_code"], nxt["fine_code"] = divmod(self.manual_code, 32)
                nxt["manual_active"] = True
                load_next = self.manual_code != delay
            elif now["manual_active"]:
                nxt["manual_active"] = False
                start_full = True
            elif not self.hold_request:
                decide = True
        elif state == STANDBY:
            if not self.standby:
                if now["kept_valid"]:
                    start_resume = True
                else:
                    start_full = True
        elif state == FAIL:
            if self.standby:
                go_standby = True
            elif relock_request or now["fail_timer"] == FAIL_RETRY - 1:
                start_full = True
            else:
                nxt["fail_timer"] = now["fail_timer"] + 1

        # decision
        if decide and (now["tracking"] or now["paced"]) and now["hold"]:
            nxt["hold"] = False
        elif decide:
            at_end = delay == CODE_TOP if up else delay == 0
            if at_end:
                nxt["end_count"] = (now["end_count"] + 1) & 7
                if now["end_count"] == END_HOLDS - 1:
                    fail_now = True
            else:
                nxt["end_count"] = 0
                moved = True
                load_next = True
                # the third move one way in LOCKED is the first of a search from 8
                losing = (state == LOCKED and now["have_direction"] and up == now["last_up"]
                          and now["run_length"] == LOCK_LOSS_MOVES - 1)
                size = SEARCH_STEP if losing else now["step"]
                moved_to = min(delay + size, CODE_TOP) if up else max(delay - size, 0)
                nxt["coarse_code"], nxt["fine_code"] = divmod(moved_to, 32)

            # steps 8, 4, 2, 1, then tracking
            if not now["tracking"]:
                if now["step"] == 1:
                    nxt["tracking"] = True
                else:
                    nxt["step"] = now["step"] >> 1
                nxt["hold"] = now["paced"] and moved
            elif moved:
                nxt["hold"] = True
                changed = now["have_direction"] and up != now["last_up"]
                nxt["run_length"] = 1 if changed else (now["run_length"] + 1) & 7
                if changed and now["reversals"] != 2:
                    nxt["reversals"] = now["reversals"] + 1
                nxt["last_up"] = up
                nxt["have_direction"] = True

                # three moves one way end a lock, and the search goes on at once
                if losing:
                    nxt["lock_lost_toggle"] = not now["lock_lost_toggle"]
                    nxt["state"] = SEARCH
                    nxt["step"] = SEARCH_STEP >> 1
                    nxt["tracking"] = False
                    nxt["paced"] = False
                    nxt["hold"] = False
                    nxt["have_direction"] = False
                    nxt["reversals"] = 0
                    nxt["run_length"] = 0

                # six moves one way before lock restart a paced search
                elif nxt["run_length"] == LOSS_MOVES:
                    nxt["state"] = SEARCH
                    nxt["step"] = SEARCH_STEP
                    nxt["tracking"] = False
                    nxt["paced"] = True
                    nxt["hold"] = True
                    nxt["have_direction"] = False
                    nxt["reversals"] = 0
                    nxt["run_length"] = 0
                elif state == SEARCH and nxt["reversals"] == 2:
                    nxt["state"] = LOCKED
                    nxt["cal_fail"] = False

        # no pulse: once more from the top, then FAIL
        if no_pulse:
            nxt["tdc_position"] = 0
            if not now["acq_retry"]:
                nxt["acq_retry"] = True
                nxt["acq_coarse"] = COARSE_TOP
                nxt["coarse_code"], nxt["fine_code"] = COARSE_TOP, 0
                load_now_next = True
                nxt["acq_phase"] = REQUEST
            else:
                fail_now = True

        # new acquisition, from the top or four codes above the kept code
        if start_full or start_resume:
            nxt["state"] = ACQUIRE
            nxt["acq_phase"] = REQUEST
            nxt["acq_retry"] = False
            nxt["acq_coarse"] = COARSE_TOP
            if start_resume and now["kept_coarse"] < COARSE_TOP - RELOCK_ABOVE:
                nxt["acq_coarse"] = now["kept_coarse"] + RELOCK_ABOVE
            nxt["coarse_code"], nxt["fine_code"] = nxt["acq_coarse"], 0
            load_now_next = True
            nxt["run"] = False
            nxt["resume"] = start_resume
            nxt["fail_timer"] = 0
            nxt["end_count"] = 0

            # the line is empty in standby: load_now and acquire on the exit edge
            if state == STANDBY:
                acquire_next = True
                nxt["acq_timer"] = 0
                nxt["acq_phase"] = WAIT

        if fail_now:
            nxt["state"] = FAIL
            nxt["run"] = False
            load_next = False
            nxt["cal_fail"] = True
            nxt["fail_timer"] = 0
            nxt["end_count"] = 0

        # standby keeps the codes, valid for the relock only from LOCKED
        if go_standby:
            nxt["state"] = STANDBY
            nxt["run"] = False
            load_next = False
            nxt["kept_valid"] = state == LOCKED
            nxt["kept_coarse"] = now["coarse_code"]
            nxt["kept_fine"] = now["fine_code"]
            nxt["coarse_code"], nxt["fine_code"] = now["coarse_code"], now["fine_code"]

        if not self.enable:
            nxt["state"] = RESET
            nxt["run"] = False
            load_next = load_now_next = acquire_next = False
            nxt["kept_valid"] = False
            nxt["coarse_code"], nxt["fine_code"] = now["coarse_code"], now["fine_code"]

        # every search entry clears the decision history
        if nxt["state"] == SEARCH and state not in (SEARCH, LOCKED):
            for name in ("tracking", "hold", "paced", "have_direction", "manual_active"):
                nxt[name] = False
            nxt["reversals"] = nxt["run_length"] = nxt["end_count"] = 0

        for name, value in nxt.items():
            setattr(self, name, value)
        self.load = load_next
        self.load_now = load_now_next
        self.acquire = acquire_next
        self.bias_en = self.enable
        self.locked = nxt["state"] == LOCKED
        return self.outputs()
