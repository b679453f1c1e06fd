# ---------------------------------------------------------------------------
# logic.py  Logic behaviour at clk_div4, state by state
# ---------------------------------------------------------------------------
"""The logic as the architecture gives it (sections 5 and 6), one clk_div4 edge
at a time. Codes are total codes D = 32 c + f, counted in fine steps.

Encoder. The TDC word fixes the pulse's elapsed time at the sample, D_s, to an
interval [D_lo, D_hi) of fine steps (a word that the nominal line never gives
takes the nearest one, by the number of differing bits). The encoder inverts a nominal line of
its own, with a coarse step of 32 fine steps, a pass at code 0 of FIXED fine
steps, the nominal pulse width and the tdc_clk lead, so that

    T       = D_s - t_clk
    L*      = T / 2                                    (lock target)
    L_lo    = (D_lo - t_clk) / 2 - FIXED,   L_hi = (D_hi - t_clk) / 2 - FIXED
    D_start = ceil(min(L_hi, (L_lo + L_hi) / 2 + 2))

The start lies 0 to 4 fine steps above the target when the interval in L is
at most 4 fine steps wide, which the pulse's leading and trailing taps give
in the lattice. While the pulse is between x and m no tap follows it, the
interval is a pulse width, and the start is centred on it (2 steps long).

Search. Each decision moves the code by the step, up when early and down when
late, and halves it: 8, 4, 2, 1 (D carries across coarse codes at either end
and is held within 0..511). Four decisions held at an end of the range enter
FAIL. After the step of 1 the logic tracks.

Tracking (state TRACK). A move of one fine step on each decision, and the
decision after every move is skipped, because it still sees the code before
the move. Two reversals of direction declare lock (the LOCKED state of the
architecture is TRACK with the locked flag set). Six moves in one direction
drop the lock and restart the search with a step of 8.

Acquisition. One cycle after reset (RESET) the top code (15, 0) is loaded
with load_now (LOAD), acquire is raised for one cycle (ARM), and done is awaited for at most ACQ_TIMEOUT
cycles. No pulse, or a pass beyond the second, repeats the acquisition once
with the coarse code 8 lower. A second failure enters FAIL, which drops run and
retries from the top code every FAIL_RETRY cycles.

Relock. Leaving STANDBY acquires from the kept coarse code plus 4 (kept codes
are valid only from LOCKED). When the encoder returns the kept coarse code
and the kept fine code lies within 4 of the encoder's fine remainder, the
search starts from the kept code with a step of 4. Otherwise it starts from
the encoder's code with a step of 8, because a drift of one coarse step moves
the fine target by a whole step even when the coarse code comes back the same.
"""

import math

from model.line import CODE_TOP, FINE_CODES, UNITS, Line, split_code, total_code
from model.plant import BIT_PASS, Plant

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

ACQ_TIMEOUT = 8
FAIL_RETRY = 64
SEARCH_STEP = 8
RELOCK_STEP = 4
KEPT_WINDOW = 4
LOST_MOVES = 6
LOCK_REVERSALS = 2
END_HOLDS = 4
RELOCK_ABOVE = 4
RETRY_BELOW = 8
ACQ_CODE = total_code(UNITS - 1, 0)

RESET, LOAD, ARM, ACQUIRE, SEARCH, TRACK, STANDBY, FAIL = (
    "RESET", "LOAD", "ARM", "ACQUIRE", "SEARCH", "TRACK", "STANDBY", "FAIL")

POSITION_MASK = (1 << BIT_PASS) - 1
GRID = 4                   # encoder table points a fine step
START_LONG = 4             # fine steps


# ---------------------------------------------------------------------------
# Encoder
# ---------------------------------------------------------------------------

class Encoder:
    """TDC word to start code, through a nominal line in fine steps."""

    _tables = {}

    def __init__(self, fixed, pulse, x_pulse=None, tdc_delay=0.0):
        self.fixed = float(fixed)
        self.pulse = float(pulse)
        self.x_pulse = float(x_pulse if x_pulse is not None else pulse)
        self.tdc_delay = float(tdc_delay)
        nominal = Line(FINE_CODES, self.fixed)
        self.nominal = Plant(nominal, pulse_s=self.pulse, x_pulse_s=self.x_pulse, tdc_delay_s=0.0)

    def _table(self, coarse):
        key = (self.fixed, self.pulse, self.x_pulse, coarse)
        if key not in Encoder._tables:
            length = self.nominal.line.pass_delay(coarse, 0)
            words = {}
            for index in range(int(GRID * (2 * length + 2 * self.pulse)) + 1):
                word = self.nominal.tdc_word(index / GRID, coarse)
                words.setdefault(word, []).append(index)
            Encoder._tables[key] = words
        return Encoder._tables[key]

    def interval(self, word, coarse):
        """Elapsed fine steps consistent with the word, or None if it shows no pulse."""
        if not word & POSITION_MASK:
            return None
        table = self._table(coarse)
        if word in table:
            times = table[word]
        else:
            best = min((bin(key ^ word).count("1"), key) for key in table if key & POSITION_MASK)
            times = table[best[1]]
        runs, run = [], [times[0]]
        for value in times[1:]:
            if value == run[-1] + 1:
                run.append(value)
            else:
                runs.append(run)
                run = [value]
        runs.append(run)
        widest = max(runs, key=len)
        return widest[0] / GRID, (widest[-1] + 1) / GRID

    def encode(self, word, coarse):
        """(found, start code D) of one acquisition at coarse code coarse."""
        span = self.interval(word, coarse)
        if span is None:
            return False, None
        low = (span[0] - self.tdc_delay) / 2 - self.fixed
        high = (span[1] - self.tdc_delay) / 2 - self.fixed
        target = min(high, (low + high) / 2 + START_LONG / 2)
        return True, min(max(math.ceil(target - 1e-9), 0), CODE_TOP)


# ---------------------------------------------------------------------------
# State machine
# ---------------------------------------------------------------------------

class Logic:
    """dcc_logic's control at clk_div4, after the reset synchroniser."""

    def __init__(self, encoder):
        self.encoder = encoder
        self.state = RESET
        self.code = 0
        self.run = False
        self.locked = False
        self.cal_fail = False
        self.kept = None
        self.resume = False
        self.acq_coarse = UNITS - 1
        self.retried = False
        self.timer = 0
        self.step = SEARCH_STEP
        self.hold = False
        self.direction = 0
        self.reversals = 0
        self.same = 0
        self.end_holds = 0
        self.lock_lost = 0
        self.restarts = 0
        self.history = []

    # outputs of one edge
    def _outputs(self, load=False, load_now=False, acquire=False):
        return {"code": self.code, "load": load, "load_now": load_now,
                "acquire": acquire, "run": self.run}

    def _start_acquisition(self, coarse):
        self.acq_coarse = coarse
        self.code = total_code(coarse, 0)
        self.run = False
        self.state = ARM
        return self._outputs(load_now=True)

    def _start_search(self, code, step):
        self.code = code
        self.step = step
        self.hold = False
        self.direction = 0
        self.reversals = 0
        self.same = 0
        self.end_holds = 0
        self.run = True
        self.state = SEARCH
        return self._outputs(load_now=True)

    def enter_standby(self):
        self.kept = self.code if self.locked else None
        self.locked = False
        self.run = False
        self.state = STANDBY

    def leave_standby(self):
        """Standby exit: acquire from four coarse codes above the kept code."""
        self.resume = self.kept is not None
        self.retried = False
        self.acq_coarse = UNITS - 1
        if self.resume:
            self.acq_coarse = min(split_code(self.kept)[0] + RELOCK_ABOVE, UNITS - 1)
        self.state = LOAD

    def edge(self, late=False, seen=True, done=False, tdc=0):
        """One clk_div4 edge; returns the outputs it sets."""
        self.history.append(self.state)
        state = self.state

        if state == RESET:
            self.retried = False
            self.resume = False
            self.acq_coarse = UNITS - 1
            self.state = LOAD
            return self._outputs()

        if state == LOAD:
            return self._start_acquisition(self.acq_coarse)

        if state == ARM:
            self.state = ACQUIRE
            self.timer = 0
            return self._outputs(acquire=True)

        if state == ACQUIRE:
            self.timer += 1
            if not done and self.timer < ACQ_TIMEOUT:
                return self._outputs()
            found, start = self.encoder.encode(tdc, self.acq_coarse) if done else (False, None)
            if not found:
                if not self.retried:
                    self.retried = True
                    coarse = max(self.acq_coarse - RETRY_BELOW, 0)
                    return self._start_acquisition(coarse)
                self.state = FAIL
                self.cal_fail = True
                self.run = False
                self.timer = 0
                return self._outputs()
            self.cal_fail = False
            if self.resume and self.kept is not None:
                kept_coarse, kept_fine = split_code(self.kept)
                start_coarse, start_fine = split_code(start)
                self.resume = False
                if kept_coarse == start_coarse and abs(kept_fine - start_fine) <= KEPT_WINDOW:
                    return self._start_search(self.kept, RELOCK_STEP)
            self.resume = False
            return self._start_search(start, SEARCH_STEP)

        if state == FAIL:
            self.timer += 1
            if self.timer >= FAIL_RETRY:
                self.resume = False
                return self._start_acquisition(UNITS - 1)
            return self._outputs()

        if state == STANDBY:
            return self._outputs()

        # SEARCH and TRACK both move the code on late
        if not seen:
            return self._outputs()
        if state == SEARCH:
            move = -self.step if late else self.step
            wanted = self.code + move
            self.code = min(max(wanted, 0), CODE_TOP)
            self.end_holds = self.end_holds + 1 if wanted != self.code else 0
            if self.end_holds >= END_HOLDS:
                self.state = FAIL
                self.cal_fail = True
                self.run = False
                self.timer = 0
                return self._outputs()
            if self.step == 1:
                self.state = TRACK
                self.hold = True
                self.direction = 1 if move > 0 else -1
                self.same = 1
            self.step = max(self.step // 2, 1)
            return self._outputs(load=True)

        # tracking
        if self.hold:
            self.hold = False
            return self._outputs()
        direction = -1 if late else 1
        if direction == self.direction:
            self.same += 1
        else:
            self.reversals += 1
            self.same = 1
        self.direction = direction
        self.code = min(max(self.code + direction, 0), CODE_TOP)
        self.hold = True
        if self.reversals >= LOCK_REVERSALS:
            self.locked = True
        if self.same >= LOST_MOVES:
            if self.locked:
                self.lock_lost += 1
            self.locked = False
            self.restarts += 1
            self.state = SEARCH
            self.step = SEARCH_STEP
            self.reversals = 0
            self.same = 0
        return self._outputs(load=True)
