# ---------------------------------------------------------------------------
# line.py  Delay line: pass delay and node timing at a code
# ---------------------------------------------------------------------------
"""Delay line of the corrector as the model sees it.

One pass L runs from the line's input m round the loop back to m: the merge,
the coarse lattice to the turning unit and back to a, the fine interpolator
from a to x, and the recirculation gate. At code (c, f), with c in 0..15 and
f in 0..31,

    L(c, f) = L(c, 0) + s(c) * phi(f)
    L(c, 0) = L0 + c * s                     (linear line)
    s(c)    = L(c + 1, 0) - L(c, 0)          (local coarse step, s above c = 15)

where L0 is the pass at code (0, 0), s the coarse step and phi the fine
shape, the fraction of the local coarse step reached at fine code f, with
phi(0) = 0, phi(32) = 1 and phi monotonic. A measured table of pass delays at
each coarse code (code_delays) replaces the linear form where it is given.

Node timing within a pass, measured from the pulse's leading edge entering m
(used by the TDC model), with h = s / 2 the half step:

    forward tap j    t_in + j h                        j = 0..c
    return tap j     t_in + t_turn + (2 c - j) h       j = 0..c
    a                A0 + c s          (A0 = m to a at coarse 0)
    h, b (latched)   a + h, a + s
    x                L(c, f) - t_back

t_in, t_turn and t_back split the code-0 pass. Their defaults take the split
measured at the slow corner of the first loop (m to a 0.174 ns, fine line
0.325 ns, x to m 0.236 ns of 0.735 ns) as fractions of L0.

A temperature drift is a scale of every delay (scaled).

The constructor's signature and the methods pass_delay, scaled, from_table and
node_times are the interface used by the logic testbench. They will not change.
"""

import math
import pathlib

import numpy as np

# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

UNITS = 16                 # coarse codes 0..15
FINE_CODES = 32            # fine codes a coarse step
CODE_TOP = UNITS * FINE_CODES - 1

# split of the code-0 pass, first loop, slow corner
SPLIT_M_TO_A = 0.174 / 0.735
SPLIT_X_TO_M = 0.236 / 0.735


class LineError(ValueError):
    pass


def total_code(coarse, fine):
    """D = 32 c + f."""
    return FINE_CODES * int(coarse) + int(fine)


def split_code(code):
    code = min(max(int(code), 0), CODE_TOP)
    return code // FINE_CODES, code % FINE_CODES


def _check_code(coarse, fine):
    if not (0 <= coarse < UNITS and 0 <= fine < FINE_CODES):
        raise LineError(f"code ({coarse}, {fine}) outside 0..{UNITS - 1}, 0..{FINE_CODES - 1}")


class Line:
    """Pass delay of the line at every code, in seconds."""

    def __init__(self, coarse_step_s, offset_s, fine_shape=None, code_delays=None,
                 segments=None):
        coarse_step_s = float(coarse_step_s)
        offset_s = float(offset_s)
        if not (math.isfinite(coarse_step_s) and coarse_step_s > 0):
            raise LineError(f"coarse step {coarse_step_s!r} must be positive")
        if not (math.isfinite(offset_s) and offset_s > 0):
            raise LineError(f"offset {offset_s!r} must be positive")
        self.coarse_step_s = coarse_step_s
        self.offset_s = offset_s

        # fine shape phi(0..32)
        if fine_shape is None:
            shape = np.arange(FINE_CODES + 1) / FINE_CODES
        else:
            shape = np.asarray(fine_shape, dtype=float)
            if shape.size == FINE_CODES:
                shape = np.append(shape, 1.0)
            if shape.size != FINE_CODES + 1 or not np.all(np.isfinite(shape)):
                raise LineError(f"fine shape needs {FINE_CODES} or {FINE_CODES + 1} finite values")
            if abs(shape[0]) > 1e-9 or np.any(np.diff(shape) <= 0):
                raise LineError("fine shape must start at 0 and rise at every code")
        self.fine_shape = shape

        # pass at fine 0 of every coarse code, one more for the step above 15
        if code_delays is None:
            delays = offset_s + coarse_step_s * np.arange(UNITS + 1)
        else:
            delays = np.asarray(code_delays, dtype=float)
            if delays.size == UNITS:
                delays = np.append(delays, delays[-1] + coarse_step_s)
            if delays.size != UNITS + 1 or not np.all(np.isfinite(delays)) or np.any(np.diff(delays) <= 0):
                raise LineError(f"code delays need {UNITS} rising finite values")
        self.code_delays = delays

        # node timing split
        base = {"m_to_a": SPLIT_M_TO_A * offset_s, "x_to_m": SPLIT_X_TO_M * offset_s}
        base.update(segments or {})
        self.m_to_a = float(base["m_to_a"])
        self.x_to_m = float(base["x_to_m"])
        self.entry = float(base.get("entry", 0.25 * self.m_to_a))
        self.turn = float(base.get("turn", 0.5 * self.m_to_a))
        if not (0 < self.entry and self.entry + self.turn <= self.m_to_a
                and self.m_to_a + self.x_to_m < offset_s):
            raise LineError("segment split does not fit the pass at code 0")

    # -----------------------------------------------------------------------
    # Pass
    # -----------------------------------------------------------------------

    def step_at(self, coarse):
        return float(self.code_delays[coarse + 1] - self.code_delays[coarse])

    def pass_delay(self, coarse, fine):
        """L(c, f) in seconds."""
        _check_code(coarse, fine)
        return float(self.code_delays[coarse] + self.step_at(coarse) * self.fine_shape[fine])

    def pass_of_code(self, code):
        return self.pass_delay(*split_code(code))

    def table(self):
        """L at every total code D = 0..511."""
        return np.array([self.pass_of_code(code) for code in range(CODE_TOP + 1)])

    def fine_step_s(self):
        """Mean fine step, s / 32."""
        return (self.code_delays[UNITS] - self.code_delays[0]) / (UNITS * FINE_CODES)

    def scaled(self, factor):
        """The same line with every delay multiplied by factor (a temperature drift)."""
        factor = float(factor)
        if not (math.isfinite(factor) and factor > 0):
            raise LineError(f"scale {factor!r} must be positive")
        return Line(self.coarse_step_s * factor, self.offset_s * factor, self.fine_shape,
                    self.code_delays * factor,
                    {"m_to_a": self.m_to_a * factor, "x_to_m": self.x_to_m * factor,
                     "entry": self.entry * factor, "turn": self.turn * factor})

    # -----------------------------------------------------------------------
    # Node timing
    # -----------------------------------------------------------------------

    def node_times(self, coarse, fine):
        """Arrival of the leading edge at each TDC node, from the pulse entering m.

        Returns a dict: forward and return (arrays over the units that the pulse
        reaches, j = 0..c), a, h, b, x and pass (L).
        """
        _check_code(coarse, fine)
        step = self.step_at(0) if coarse == 0 else (self.code_delays[coarse] - self.code_delays[0]) / coarse
        half = step / 2
        units = np.arange(coarse + 1)
        length = self.pass_delay(coarse, fine)
        a = self.m_to_a + (self.code_delays[coarse] - self.code_delays[0])
        return {
            "forward": self.entry + units * half,
            "return": self.entry + self.turn + (2 * coarse - units) * half,
            "a": a,
            "h": a + half,
            "b": a + step,
            "x": length - self.x_to_m,
            "pass": length,
        }

    # -----------------------------------------------------------------------
    # Measured rows
    # -----------------------------------------------------------------------

    @classmethod
    def from_table(cls, rows, segments=None):
        """Fit a line to measured (coarse, fine, pass_s) rows.

        rows is a list of triples or the path of a text file of three columns
        (coarse, fine, pass in seconds; '#' starts a comment). The fine-0 rows
        give L0 and s by least squares (at least two coarse codes). The coarse
        codes measured at fine 0 keep their own delays, and the others follow
        the fit. The fine shape is interpolated through the fine rows of one
        coarse code c, with phi = (L(c, f) - L(c, 0)) / (L(c + 1, 0) - L(c, 0)),
        so that code must have its neighbour c + 1 measured at fine 0.
        """
        triples = _read_rows(rows)
        coarse_rows = {c: value for c, f, value in triples if f == 0}
        if len(coarse_rows) < 2:
            raise LineError("at least two coarse codes at fine 0 are needed")
        codes = np.array(sorted(coarse_rows))
        values = np.array([coarse_rows[c] for c in codes])
        step, offset = np.polyfit(codes, values, 1)
        if step <= 0 or offset <= 0:
            raise LineError(f"fit gives step {step:.3e} s and offset {offset:.3e} s")

        delays = offset + step * np.arange(UNITS + 1)
        for code, value in coarse_rows.items():
            delays[code] = value
        if np.any(np.diff(delays) <= 0):
            raise LineError("measured coarse delays are not monotonic")

        fine_rows = {}
        for c, f, value in triples:
            if f != 0:
                fine_rows.setdefault(c, {})[f] = value
        shape = None
        if fine_rows:
            if len(fine_rows) != 1:
                raise LineError("fine rows must all be at one coarse code")
            (at, sweep), = fine_rows.items()
            if at not in coarse_rows or at + 1 not in coarse_rows:
                raise LineError(f"fine sweep at coarse {at} needs coarse {at} and {at + 1} at fine 0")
            local = coarse_rows[at + 1] - coarse_rows[at]
            known = [0] + sorted(sweep) + [FINE_CODES]
            fraction = [0.0] + [(sweep[f] - coarse_rows[at]) / local for f in sorted(sweep)] + [1.0]
            if np.any(np.diff(fraction) <= 0):
                raise LineError(f"fine sweep at coarse {at} is not monotonic")
            shape = np.interp(np.arange(FINE_CODES + 1), known, fraction)
        return cls(step, offset, shape, delays, segments)


def _read_rows(rows):
    if isinstance(rows, (str, pathlib.Path)):
        path = pathlib.Path(rows)
        if not path.is_file():
            raise LineError(f"no line table at {path}")
        parsed = []
        for number, text in enumerate(path.read_text().splitlines(), 1):
            text = text.split("#")[0].strip()
            if not text:
                continue
            words = text.split()
            if len(words) != 3:
                raise LineError(f"{path}:{number}: three columns expected")
            try:
                parsed.append((int(words[0]), int(words[1]), float(words[2])))
            except ValueError as error:
                raise LineError(f"{path}:{number}: {error}") from None
        rows = parsed
    triples = []
    for row in rows:
        if len(row) != 3:
            raise LineError(f"row {row!r}: (coarse, fine, pass_s) expected")
        coarse, fine, value = int(row[0]), int(row[1]), float(row[2])
        _check_code(coarse, fine)
        if not (math.isfinite(value) and 0 < value < 1e-7):
            raise LineError(f"row {row!r}: pass must be a positive time in seconds")
        triples.append((coarse, fine, value))
    if not triples:
        raise LineError("no rows")
    if len({(c, f) for c, f, _ in triples}) != len(triples):
        raise LineError("a code appears twice")
    return triples
