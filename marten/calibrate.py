# ---------------------------------------------------------------------------
# calibrate.py  Line measured at a few codes, and its fit
# ---------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np

from marten.bench import BenchError
from marten.core import CORE, split_code, total_code
from marten.deck import bias_point, code_sources, core_instance, fixture, preset_bias
from marten.line import EMPTY_LEAD, GAP, PASS_ESTIMATE, input_clock, plan, pulse_windows, schedule
from marten.waveform import WaveformError, edge_times, read_wrdata

# The step limit and trtol are those of the loop's transistor runs, so that
# the fit and the loop agree on a pass. The first pulse enters once reset has been
# released, because steer holds the recirculation gate shut in reset and
# would send that pulse to fb. The pulses follow each other with a smaller
# margin on the pass estimate than the line bench's, because these codes lie
# near the lock code where the estimate is closest.
#
# Each code is placed by load_now in the gap before its pulse. The code
# latch loads on load once a load pulse, so a load held high would keep the
# first code for the whole run.
TMAX = "80p"
TRTOL = 1
RELTOL = 1e-3                  # ngspice's default
START = 2.3e-9                 # 0.8 ns after reset release
MARGIN = 1.15
PROBES = ["clk_in", "clk_out", "clk_div4", "xdut.p_in", "xdut.m", "xdut.a", "xdut.x",
          "xdut.ref", "xdut.fb", "xdut.q"]

# Fixed segments of the clock path, each the mean over every measured pulse
SEGMENTS = ("clk_to_m", "clk_to_ref", "x_to_m", "x_to_fb", "pulse_width",
            "m_to_q_rise", "m_to_q_fall", "q_to_out_rise", "q_to_out_fall", "clk_to_div4")


class Pulse(NamedTuple):
    coarse: int
    fine: int
    passes: float            # m to m, P0 to P1
    m_to_a: float
    a_to_x: float
    segments: dict
    second_excess: float = 0.0   # m to x of the second pass less that of the first
    high: float = math.nan       # output high time


class LogicPath(NamedTuple):
    clock_to_code: float         # clk_in to the later code edge at the blocks
    clock_to_div4: float
    div4_to_flop: float          # clk_div4 to the flop output of that edge
    code_rise: float             # clk_in to each code edge
    code_fall: float


# The logic's clock tree, flop and output buffer, hung on the core's
# clk_div4. The flop's D is tied high, so that the one divider edge of the
# run gives a rising edge at Q and a falling one at Q_N, each through its own
# kit buffer into a code input.
LOGIC_REPLICA = """* logic path: clock tree, kit flop, kit buffer into a code input
xtree tree clk_div4 vddl 0 sg13g2_buf_4
* the logic's clock tree, as the model bench takes it
ctree tree 0 30f
xflop flop_q flop_qn tree vddl rst_n vddl 0 sg13g2_dfrbp_1
xcode_rise code_rise flop_q vddl 0 sg13g2_buf_1
xcode_fall code_fall flop_qn vddl 0 sg13g2_buf_1
* code_latch input and its wire
ccode_rise code_rise 0 20f
ccode_fall code_fall 0 20f
"""
LOGIC_PROBES = ["flop_q", "flop_qn", "code_rise", "code_fall"]


# ---------------------------------------------------------------------------
# Codes to measure
# ---------------------------------------------------------------------------

def codes_near_lock(corner, fin, core=CORE):
    """Coarse code below the estimated lock, fine codes 0, 8 and 16, and the next coarse code.

    The fine code 24 was measured too until the CI time was cut: refitted
    without it, the sign-off runs' lines put the lock code at most one fine
    code away and fb - ref at the old lock code within 7 ps. The second
    input pulse is the one after which clock_div4 rises, which the fit needs.
    """
    offset, step = PASS_ESTIMATE.get(corner, PASS_ESTIMATE["slow"])
    coarse = int((0.5 / fin - offset) / step)
    coarse = min(max(coarse, 1), core.units - 3)
    quarter = core.fine_codes // 4
    return [(coarse, 0), (coarse, quarter), (coarse, 2 * quarter), (coarse + 1, 0)]


# ---------------------------------------------------------------------------
# Waveform to pulses
# ---------------------------------------------------------------------------

def _first(edges, after, name, code):
    later = edges[edges > after]
    if later.size == 0:
        raise WaveformError(f"code {code}: no {name} edge after {after:.4e} s")
    return float(later[0])


def pulses(wave, vdd, order, edges, running_end):
    """Delays of every pulse of an open-loop run, one pulse a code."""
    level = vdd / 2
    t = wave["time"]
    rise = {name: edge_times(t, wave[f"v({name})"], level, "rise") for name in PROBES}
    fall = {name: edge_times(t, wave[f"v({name})"], level, "fall") for name in PROBES}

    result = []
    for code, (start, stop) in zip(order, pulse_windows(edges, running_end)):
        inside = lambda e: e[(e >= start) & (e < stop)]                  # noqa: E731
        m = inside(rise["xdut.m"])
        if m.size != 2:
            raise BenchError(f"code {code}: {m.size} pulses at m, two expected")
        clock = _first(rise["clk_in"], start - 1e-12, "clk_in", code)
        p0, p1 = m
        a1 = _first(rise["xdut.a"], p0, "a", code)
        x1 = _first(rise["xdut.x"], a1, "x", code)
        a2 = _first(rise["xdut.a"], p1, "a", code)
        x2 = _first(rise["xdut.x"], a2, "x", code)
        fb = _first(rise["xdut.fb"], x2, "fb", code)
        p_rise = _first(rise["xdut.p_in"], clock, "p_in", code)
        p_fall = _first(fall["xdut.p_in"], p_rise, "p_in", code)
        q_rise = _first(rise["xdut.q"], p0, "q", code)
        q_fall = _first(fall["xdut.q"], p1, "q", code)
        out_rise = _first(rise["clk_out"], q_rise, "clk_out", code)
        out_fall = _first(fall["clk_out"], q_fall, "clk_out", code)
        segments = {
            "clk_to_m":      p0 - clock,
            "clk_to_ref":    _first(rise["xdut.ref"], clock, "ref", code) - clock,
            "x_to_m":        p1 - x1,
            "x_to_fb":       fb - x2,
            "pulse_width":   p_fall - p_rise,
            "m_to_q_rise":   q_rise - p0,
            "m_to_q_fall":   q_fall - p1,
            "q_to_out_rise": out_rise - q_rise,
            "q_to_out_fall": out_fall - q_fall,
        }
        divider = rise["clk_div4"][(rise["clk_div4"] > clock) & (rise["clk_div4"] < clock + 1.5e-9)]
        if divider.size:
            segments["clk_to_div4"] = float(divider[0]) - clock
        result.append(Pulse(code[0], code[1], p1 - p0, a1 - p0, x1 - a1, segments, (x2 - p1) - (x1 - p0),
                            out_fall - out_rise))
    return result


def logic_path(wave, vdd):
    """clk_in to the code at the blocks through the divider and the logic replica.

    The first rise of clk_div4 clocks the replica's flop once; each code
    edge is timed from the input edge that made that divider edge.
    """
    level = vdd / 2
    t = wave["time"]
    divider = edge_times(t, wave["v(clk_div4)"], level, "rise")
    if divider.size == 0:
        raise WaveformError("logic path: clk_div4 never rises")
    div4 = float(divider[0])
    clock = edge_times(t, wave["v(clk_in)"], level, "rise")
    clock = clock[clock < div4]
    if clock.size == 0:
        raise WaveformError("logic path: no input edge before clk_div4 rises")
    start = float(clock[-1])
    flop = {"rise": _first(edge_times(t, wave["v(flop_q)"], level, "rise"), div4, "flop Q", "replica"),
            "fall": _first(edge_times(t, wave["v(flop_qn)"], level, "fall"), div4, "flop Q_N", "replica")}
    code = {"rise": _first(edge_times(t, wave["v(code_rise)"], level, "rise"), flop["rise"], "code", "replica"),
            "fall": _first(edge_times(t, wave["v(code_fall)"], level, "fall"), flop["fall"], "code", "replica")}
    later = max(code, key=lambda edge: code[edge])
    return LogicPath(code[later] - start, div4 - start, flop[later] - div4,
                     code["rise"] - start, code["fall"] - start)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

class LineFit:
    """Pass, lattice and interpolator delays at every code from a few measured ones.

    The lattice delay (m to a) is piecewise linear in the coarse code through
    the measured coarse codes and extended with the end slopes. The
    interpolator's shape over a coarse step is measured at one coarse code
    and carried to the others in proportion to their own coarse step.
    """

    def __init__(self, measured, core=CORE):
        self.core = core
        self.measured = list(measured)
        if not self.measured:
            raise BenchError("line fit: no measured pulse")

        # lattice
        plain = {}
        for pulse in self.measured:
            if pulse.fine == 0:
                plain.setdefault(pulse.coarse, []).append(pulse)
        if len(plain) < 2:
            raise BenchError("line fit: fewer than two coarse codes at fine 0")
        self.coarse_codes = np.array(sorted(plain), dtype=float)
        self.lattice = np.array([np.mean([p.m_to_a for p in plain[c]]) for c in sorted(plain)])
        if np.any(np.diff(self.lattice) <= 0):
            raise BenchError("line fit: lattice delay does not grow with the coarse code")
        self.fine_zero = float(np.mean([p.a_to_x for group in plain.values() for p in group]))

        # interpolator shape at the coarse code with the most fine codes
        counts = {}
        for pulse in self.measured:
            counts[pulse.coarse] = counts.get(pulse.coarse, 0) + 1
        self.shape_coarse = max((c for c in counts if c + 1 in plain and c in plain),
                                key=lambda c: counts[c], default=None)
        if self.shape_coarse is None:
            raise BenchError("line fit: no fine sweep with its next coarse code")
        base = np.mean([p.passes for p in plain[self.shape_coarse]])
        local = np.mean([p.passes for p in plain[self.shape_coarse + 1]]) - base
        points = {0: 0.0, core.fine_codes: 1.0}
        for pulse in self.measured:
            if pulse.coarse == self.shape_coarse and pulse.fine:
                points[pulse.fine] = (pulse.passes - base) / local
        self.shape_codes = np.array(sorted(points), dtype=float)
        self.shape = np.array([points[f] for f in sorted(points)])
        if np.any(np.diff(self.shape) <= 0):
            raise BenchError("line fit: fine codes not monotonic at coarse "
                             f"{self.shape_coarse}: {np.round(self.shape, 3).tolist()}")

        # The second pass can run slower than the first at the same code, so
        # its excess is kept a fine code, from the measured codes, and taken
        # to repeat every coarse step. It belongs to the pair that the fine
        # code picks, so the last measured code holds to the top of the step
        # rather than ramping into the next step's code 0.
        excess = {}
        for pulse in self.measured:
            excess.setdefault(pulse.fine, []).append(pulse.second_excess)
        self.excess_codes = np.array(sorted(excess), dtype=float)
        self.excess = np.array([np.mean(excess[f]) for f in sorted(excess)])

        # fixed segments
        self.segments = {}
        for name in SEGMENTS:
            values = [p.segments[name] for p in self.measured if name in p.segments]
            if not values:
                raise BenchError(f"line fit: segment {name} never measured")
            self.segments[name] = float(np.mean(values))

    # -- delays ---------------------------------------------------------------

    def m_to_a(self, coarse):
        c, d = self.coarse_codes, self.lattice
        if coarse <= c[0]:
            return float(d[0] + (coarse - c[0]) * (d[1] - d[0]) / (c[1] - c[0]))
        if coarse >= c[-1]:
            return float(d[-1] + (coarse - c[-1]) * (d[-1] - d[-2]) / (c[-1] - c[-2]))
        return float(np.interp(coarse, c, d))

    def coarse_step(self, coarse):
        return self.m_to_a(coarse + 1) - self.m_to_a(coarse)

    def a_to_x(self, coarse, fine):
        fraction = float(np.interp(fine, self.shape_codes, self.shape))
        return self.fine_zero + fraction * self.coarse_step(coarse)

    def passes(self, coarse, fine):
        return self.m_to_a(coarse) + self.a_to_x(coarse, fine) + self.segments["x_to_m"]

    def second_excess(self, fine):
        return float(np.interp(fine, self.excess_codes, self.excess))

    def fine_step(self):
        """Nominal fine step near the measured codes: local coarse step over the codes a step."""
        return self.coarse_step(self.shape_coarse) / self.core.fine_codes

    def detector_offset(self):
        """fb - ref less 2L - T, from the input, return, reference and feedback paths."""
        s = self.segments
        return (s["clk_to_m"] - s["x_to_m"]) - (s["clk_to_ref"] - s["x_to_fb"])

    def fb_minus_ref(self, code, period):
        coarse, fine = split_code(code, self.core)
        return 2 * self.passes(coarse, fine) + self.second_excess(fine) + self.detector_offset() - period

    def codes(self):
        top = total_code(*split_code(10 ** 6, self.core), self.core)
        return range(top + 1)

    # -- presets --------------------------------------------------------------

    def lock_code(self, period):
        """Delay code whose fb - ref is nearest zero."""
        return min(self.codes(), key=lambda code: abs(self.fb_minus_ref(code, period)))

    def preset(self, period, error):
        """Code nearest lock whose fb - ref is at least |error| on the side of error's sign."""
        if error > 0:
            found = [code for code in self.codes() if self.fb_minus_ref(code, period) >= error]
            code = min(found) if found else None
        else:
            found = [code for code in self.codes() if self.fb_minus_ref(code, period) <= error]
            code = max(found) if found else None
        if code is None:
            raise BenchError(f"no code with fb - ref beyond {error * 1e12:.1f} ps at this period")
        return code

    def notes(self):
        lines = [f"line_fit shape_coarse {self.shape_coarse} fine_zero_ps {self.fine_zero * 1e12:.2f} "
                 f"fine_step_ps {self.fine_step() * 1e12:.3f} "
                 f"detector_offset_ps {self.detector_offset() * 1e12:.2f}"]
        for code, delay in zip(self.coarse_codes, self.lattice):
            lines.append(f"line_fit m_to_a {int(code)} {delay * 1e12:.2f} ps")
        for code, value in zip(self.shape_codes, self.shape):
            lines.append(f"line_fit shape {int(code)} {value:.4f}")
        for code, value in zip(self.excess_codes, self.excess):
            lines.append(f"line_fit second_excess {int(code)} {value * 1e12:.2f} ps")
        for name, value in self.segments.items():
            lines.append(f"line_fit {name} {value * 1e12:.2f} ps")
        for pulse in self.measured:
            lines.append(f"line_measured {pulse.coarse} {pulse.fine} pass_ps {pulse.passes * 1e12:.2f} "
                         f"fit_ps {self.passes(pulse.coarse, pulse.fine) * 1e12:.2f}")
        return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Transistor run
# ---------------------------------------------------------------------------

def measure_line(setup, order, bias=None, name="calibrate", start=START, trtol=TRTOL, reltol=RELTOL,
                 tmax=TMAX, with_path=True):
    """Open-loop run of the whole core at the given codes.

    Returns the pulses, the logic path (None without the replica) and the
    run's profile.
    """
    vdd = setup.vdd
    bias = bias or bias_point(setup)
    _, edges, running_end = plan(setup.corner, order, start=start, margin=MARGIN, gap=GAP + EMPTY_LEAD)
    code_times, controls, _, _ = schedule(order, edges, running_end, idle_steps=False, empty_loads=True)
    deck = "\n".join([
        "line at a few codes, open loop",
        setup.header(), setup.cells(), fixture(vdd),
        input_clock(vdd, edges),
        core_instance(), code_sources(vdd, code_times, controls), preset_bias(vdd, *bias),
        LOGIC_REPLICA if with_path else "",
        "* integration as the loop's transistor runs set it: with the line at trtol 3",
        "* and the loop at 1, fb - ref at one code came out 70 ps apart",
        f".option method=trap klu trtol={trtol:g} reltol={reltol:g}",
        f".tran 2p {running_end:.4e} 0 {tmax}",
        ".control", "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in PROBES + (LOGIC_PROBES if with_path else [])),
        ".endc", ".end", ""])
    log = setup.run(name, deck)
    wave = read_wrdata(setup.folder / f"{name}.txt")
    path = logic_path(wave, vdd) if with_path else None
    return pulses(wave, vdd, order, edges, running_end), path, profile(log)


def profile(log):
    """Transient time, load time, time points and iterations from ngspice's rusage."""
    keys = {"Transient analysis time": "transient_s", "Transient load time": "load_s",
            "Transient timepoints": "points", "Transient iterations": "iterations",
            "Rejected timepoints": "rejected"}
    found = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in keys:
            try:
                found[keys[name.strip()]] = float(value)
            except ValueError:
                pass
    return found
