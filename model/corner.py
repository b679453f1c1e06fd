# ---------------------------------------------------------------------------
# corner.py  Measured block figures of one corner
# ---------------------------------------------------------------------------
"""Measured figures of one corner, read from the model bench's text file.

Each line holds a name and a number, or a pass row:

    pass        C F SECONDS       line at the corner's temperature
    drift_pass  C F SECONDS       line after a drift of 100 degrees

Names (seconds unless stated): temp and drift_temp (degrees), pulse_s and
x_pulse_s (widths at m and x), pulse_d25_s and pulse_d75_s (width at m at
500 MHz and 25 or 75 % input duty), entry_s (clk_in to m), m_to_a_s and
x_to_m_s (split of the pass at code 0), the same five with the prefix drift_
where measured, detector_offset_s and logic_s (clk_in to the logic's outputs).

A file without drift (no drift_ names and no drift_pass rows) gives the
corner alone, as the compare bench measures it: its cases after a drift
fail. A file with part of the drift fails.

The encoder's FIXED register is the pass at code (0, 0) in fine steps of the
corner's line, rounded, as a characterisation would set it. It is not changed
by a drift. reset_encoder gives the encoder as the logic resets, with FIXED at
its reset value and no register written.
"""

import math
import pathlib

from model.line import Line, LineError
from model.logic import FIXED_DEFAULT, Encoder
from model.loop import Timing
from model.plant import Plant

REQUIRED = ("temp", "pulse_s", "x_pulse_s", "pulse_d25_s", "pulse_d75_s",
            "entry_s", "m_to_a_s", "x_to_m_s", "detector_offset_s", "logic_s")
DRIFT_REQUIRED = ("drift_temp", "drift_pulse_s", "drift_x_pulse_s", "drift_m_to_a_s", "drift_x_to_m_s")
TIMES = {name for name in REQUIRED + DRIFT_REQUIRED if name.endswith("_s")}
LIMITS = {"detector_offset_s": 100e-12}


class CornerError(ValueError):
    pass


class Corner:
    """Line, detector, pulse widths and logic path at one corner."""

    def __init__(self, values, rows, drift_rows, code_latency=1):
        self.values = dict(values)
        try:
            self.line = Line.from_table(rows, self._segments(""))
            drift = None
            if drift_rows:
                drift = Line.from_table(drift_rows, self._segments("drift_"))
                if all(fine == 0 for _, fine, _ in drift_rows):
                    # the fine shape is taken as the corner's, scaled with the step
                    drift = Line(drift.coarse_step_s, drift.offset_s, self.line.fine_shape,
                                 drift.code_delays, self._segments("drift_"))
            self.drift_line = drift
        except LineError as error:
            raise CornerError(str(error)) from None
        self.code_latency = code_latency
        self.fine_step_s = self.line.fine_step_s()
        self.fixed = round(self.line.pass_delay(0, 0) / self.fine_step_s)

    def _segments(self, prefix):
        return {"m_to_a": self.values[prefix + "m_to_a_s"], "x_to_m": self.values[prefix + "x_to_m_s"]}

    @classmethod
    def from_file(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise CornerError(f"no measured file at {path}")
        values, rows, drift_rows = {}, [], []
        for number, text in enumerate(path.read_text().splitlines(), 1):
            words = text.split()
            if not words:
                continue
            where = f"{path.name}:{number}"
            try:
                if words[0] in ("pass", "drift_pass"):
                    if len(words) != 4:
                        raise CornerError(f"{where}: pass rows have coarse, fine and seconds")
                    row = (int(words[1]), int(words[2]), float(words[3]))
                    (rows if words[0] == "pass" else drift_rows).append(row)
                    continue
                if len(words) != 2:
                    raise CornerError(f"{where}: name and one number expected")
                if words[0] in values:
                    raise CornerError(f"{where}: {words[0]} given twice")
                values[words[0]] = float(words[1])
            except ValueError:
                raise CornerError(f"{where}: garbled line {text!r}") from None
        return cls.checked(values, rows, drift_rows)

    @classmethod
    def checked(cls, values, rows, drift_rows, code_latency=1):
        drifted = bool(drift_rows) or any(name.startswith("drift_") for name in values)
        missing = [name for name in REQUIRED + (DRIFT_REQUIRED if drifted else ()) if name not in values]
        if missing:
            raise CornerError(f"measured figures missing: {', '.join(missing)}")
        for name, value in values.items():
            if not math.isfinite(value):
                raise CornerError(f"{name} is not a number")
            if name in TIMES and name not in LIMITS and not (0 < value < 1e-7):
                raise CornerError(f"{name} = {value!r} is not a positive time in seconds")
        if abs(values["detector_offset_s"]) > LIMITS["detector_offset_s"]:
            raise CornerError(f"detector offset {values['detector_offset_s']!r} s is not a detector's")
        if not rows or (drifted and not drift_rows):
            raise CornerError("pass rows missing at the corner or after the drift")
        return cls(values, rows, drift_rows, code_latency)

    # -----------------------------------------------------------------------
    # Model parts
    # -----------------------------------------------------------------------

    def pulse(self, duty):
        return self.values[f"pulse_d{round(duty * 100)}_s"]

    def _drift(self):
        if self.drift_line is None:
            raise CornerError("no drift was measured at this corner")
        return self.drift_line

    def plant(self, duty, drifted=False, code_latency=None):
        prefix = "drift_" if drifted else ""
        if drifted:
            self._drift()
        line = self.drift_line if drifted else self.line
        # the duty's own width, scaled with the line after a drift
        width = self.pulse(duty) * self.values[prefix + "pulse_s"] / self.values["pulse_s"]
        return Plant(line, self.values["detector_offset_s"], pulse_s=width,
                     code_latency=code_latency or self.code_latency,
                     x_pulse_s=self.values[prefix + "x_pulse_s"])

    def encoder(self, fixed_error=0, drifted=False):
        """The logic's encoder; drifted sets FIXED again from the line after the drift."""
        fixed = self.fixed
        if drifted:
            drift = self._drift()
            fixed = round(drift.pass_delay(0, 0) / drift.fine_step_s())
        return Encoder(fixed + fixed_error)

    def reset_encoder(self):
        """The logic's encoder as it resets: FIXED at its reset value."""
        return Encoder(FIXED_DEFAULT)

    def timing(self):
        return Timing(logic_s=self.values["logic_s"], entry_s=self.values["entry_s"])

    def figures(self):
        line, drift = self.line, self.drift_line
        figures = {
            "pass_code0_ns":        line.pass_delay(0, 0) * 1e9,
            "pass_top_ns":          line.pass_delay(15, 31) * 1e9,
            "coarse_step_ps":       line.coarse_step_s * 1e12,
            "fine_step_ps":         self.fine_step_s * 1e12,
            "fine_step_max_ps":     max(line.step_at(0) * (b - a) for a, b in
                                        zip(line.fine_shape[:-1], line.fine_shape[1:])) * 1e12,
            "pulse_d25_ps":         self.values["pulse_d25_s"] * 1e12,
            "pulse_d75_ps":         self.values["pulse_d75_s"] * 1e12,
            "x_pulse_ps":           self.values["x_pulse_s"] * 1e12,
            "detector_offset_ps":   self.values["detector_offset_s"] * 1e12,
            "logic_path_ns":        self.values["logic_s"] * 1e9,
            "fixed":                float(self.fixed),
            "fixed_reset":          float(FIXED_DEFAULT),
        }
        if drift is not None:
            figures["drift_pass_code0_ns"] = drift.pass_delay(0, 0) * 1e9
            figures["drift_coarse_step_ps"] = drift.coarse_step_s * 1e12
        return figures
