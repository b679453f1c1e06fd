# ---------------------------------------------------------------------------
# plant.py  Detector, toggle flop and TDC around the line
# ---------------------------------------------------------------------------
"""The clock path around the line, one input cycle at a time.

Input cycle n starts when its pulse P0 enters m. P0 makes its first pass (L1),
re-enters m as P1, makes its second pass (L2) and leaves as P2 for the
detector's feedback input fb, while the next input pulse reaches the reference
input ref one period T after P0. L1 and L2 differ only in the cycle in which a
code is loaded.

Toggle flop:
    high time H = L1

Detector (fb after ref reads late):
    late = L1 + L2 - T + t_off > 0

where t_off is the detector's offset, the fb lead at which it decides either
way. Two further cases read late, as the steer and the detector are built:
    * the first pass is still in the line when the next input pulse enters
      (L1 > T - w, with w the pulse width), so no feedback pulse precedes the
      reference;
    * the second pass is still due when the next input pulse enters
      (L1 + L2 > T); steer sends it to fb, after ref.
Both follow from the equation above, so the decision is the one sign test.

TDC, one acquisition: a single pulse enters m at t = 0 with the line at the
loaded code, and the next input edge, one period T later, clocks the TDC.
Each node is placed where its flop sees it against that edge, in fine steps
f of the line (a coarse step over 32), as the line bench's tdc case measures
the transistor TDC at code (2, 0): the taps, their buffers and the clock tree
are gate delays, which scale with the lattice. At code c, in units of f,

    m               M_TAP
    forward tap j   ENTRY + 16 j                   j < c (none at the turn)
    return tap j    ENTRY + TURN + 32 c - 16 j     j <= c, A_LATE more on a
    la, lh, lb      LA_OFFSET + 32 c, then LH_STEP and LB_STEP after it
    x, xa           L - X_RETURN, then XA_DELAY after it

with L the pass. A node is read high when pass k (k = 0, 1, starting at
k L) covers it at T: from its arrival for the pulse's width at m on the
first pass and x's on the second, la, lh and lb until x's pulse has passed
(they are latched until the precharge). The first-pass state is high for
0 <= T < L. The word has the bit order of the TDC table: m, forward taps
0..15, return taps 0..15 (the last is a), la, lh, lb, x, xa, first-pass
state.

The constructor's signature and the methods late, tdc_word and passes_in_window
are the interface used by the logic testbench. They will not change.
"""

import math

from model.line import FINE_CODES, UNITS, Line, LineError

# ---------------------------------------------------------------------------
# TDC word
# ---------------------------------------------------------------------------

TDC_BITS = 39
BIT_M = 0
BIT_FORWARD = 1
BIT_RETURN = 1 + UNITS
BIT_LA = 1 + 2 * UNITS
BIT_LH, BIT_LB = BIT_LA + 1, BIT_LA + 2
BIT_X, BIT_XA = BIT_LA + 3, BIT_LA + 4
BIT_PASS = BIT_LA + 5
assert BIT_PASS == TDC_BITS - 1

# arrival at the flops against the sampling edge, fine steps: mean of the
# line bench's TDC case at the three corners (rising edges, with the slow
# corner's flop setup of 2.5 steps)
M_TAP     = -17.6
ENTRY     = -14.5
TURN      = 16.7
A_LATE    = 6.2
LA_OFFSET = 12.7
LH_STEP   = 17.8
LB_STEP   = 35.1
X_RETURN  = 39.3
XA_DELAY  = 16.5


class Plant:
    """Line, detector, toggle flop and TDC at one corner."""

    def __init__(self, line, detector_offset_s=0.0, pulse_s=None, code_latency=1,
                 x_pulse_s=None, tdc_delay_s=0.0):
        if not isinstance(line, Line):
            raise LineError("plant needs a Line")
        if code_latency not in (1, 2):
            raise LineError(f"code latency {code_latency!r} must be 1 or 2 logic cycles")
        self.line = line
        self.detector_offset_s = float(detector_offset_s)
        self.pulse_s = float(pulse_s) if pulse_s is not None else 1.3 * line.coarse_step_s
        self.x_pulse_s = float(x_pulse_s) if x_pulse_s is not None else self.pulse_s
        self.code_latency = int(code_latency)
        self.tdc_delay_s = float(tdc_delay_s)
        for name in ("detector_offset_s", "pulse_s", "x_pulse_s", "tdc_delay_s"):
            if not math.isfinite(getattr(self, name)):
                raise LineError(f"{name} is not finite")
        if self.pulse_s <= 0 or self.x_pulse_s <= 0:
            raise LineError("pulse widths must be positive")

    # -----------------------------------------------------------------------
    # Detector and toggle flop
    # -----------------------------------------------------------------------

    def decision(self, period_s, first_s, second_s):
        """late for one cycle with passes L1, L2."""
        return first_s + second_s - period_s + self.detector_offset_s > 0

    def late(self, period_s, coarse, fine):
        """2L - T + offset > 0 at a steady code."""
        length = self.line.pass_delay(coarse, fine)
        return self.decision(period_s, length, length)

    def high_time(self, first_s):
        return first_s

    # -----------------------------------------------------------------------
    # TDC
    # -----------------------------------------------------------------------

    def sample_time(self, period_s):
        return period_s + self.tdc_delay_s

    def passes_in_window(self, period_s, coarse, fine=0):
        """Passes begun at m by the TDC instant: 1, 2, or 3 when the pulse has left."""
        length = self.line.pass_delay(coarse, fine)
        instant = self.sample_time(period_s)
        if instant < length:
            return 1
        return 2 if instant < 2 * length else 3

    def tdc_word(self, period_s, coarse_loaded, fine_loaded=0):
        """The 39-bit word after one acquisition at the loaded code."""
        line = self.line
        fine = line.coarse_step_s / FINE_CODES
        length = line.pass_delay(coarse_loaded, fine_loaded)
        instant = self.sample_time(period_s)
        widths = (self.pulse_s, self.x_pulse_s)

        def covered(arrival, until=None):
            for k in (0, 1):
                start = k * length + arrival
                stop = k * length + (arrival + widths[k] if until is None else until)
                if start <= instant < stop:
                    return True
            return False

        turn = 32 * coarse_loaded
        word = 0
        if covered(M_TAP * fine):
            word |= 1 << BIT_M
        for j in range(coarse_loaded + 1):
            # the turning unit's forward tap never fires, its sel being low
            if j < coarse_loaded and covered((ENTRY + 16 * j) * fine):
                word |= 1 << (BIT_FORWARD + j)
            back = ENTRY + TURN + turn - 16 * j + (A_LATE if j == 0 else 0)
            if covered(back * fine):
                word |= 1 << (BIT_RETURN + j)
        x = length - X_RETURN * fine
        clear = x + self.x_pulse_s
        for bit, start, stop in ((BIT_LA, LA_OFFSET, None), (BIT_LH, LA_OFFSET + LH_STEP, None),
                                 (BIT_LB, LA_OFFSET + LB_STEP, None)):
            if covered((start + turn) * fine, clear):
                word |= 1 << bit
        if covered(x, clear):
            word |= 1 << BIT_X
        if covered(x + XA_DELAY * fine, clear + XA_DELAY * fine):
            word |= 1 << BIT_XA
        if 0 <= instant < length:
            word |= 1 << BIT_PASS
        return word


def word_bits(word):
    """Named fields of a TDC word, for reports and tests."""
    return {
        "m": (word >> BIT_M) & 1,
        "forward": [(word >> (BIT_FORWARD + j)) & 1 for j in range(UNITS)],
        "return": [(word >> (BIT_RETURN + j)) & 1 for j in range(UNITS)],
        "la": (word >> BIT_LA) & 1,
        "lh": (word >> BIT_LH) & 1,
        "lb": (word >> BIT_LB) & 1,
        "x": (word >> BIT_X) & 1,
        "xa": (word >> BIT_XA) & 1,
        "pass": (word >> BIT_PASS) & 1,
    }


__all__ = ["Plant", "TDC_BITS", "word_bits", "FINE_CODES", "UNITS"]
