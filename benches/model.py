#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  Block measurements at the corner, then the loop model
# ---------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np                                                       # noqa: E402

from marten import reduced                                               # noqa: E402
from marten.bench import ROOT, BenchError, Setup                         # noqa: E402
from marten.calibrate import profile as profile_of                        # noqa: E402
from marten.core import split_code                                       # noqa: E402
from marten.deck import (EDGE, RESET as CORE_RESET, bias_point, clock_source,  # noqa: E402
                         code_sources, compile_logic, core_instance, fixture, logic_instance,
                         preset_bias, wrapper_delay_ps)
from marten.line_plan import agreement_codes, latch_loads               # noqa: E402
from marten.waveform import WaveformError, edge_times, read_wrdata      # noqa: E402
from model import cases                                                  # noqa: E402
from model.compare import (DECISIONS, PER_DECISION, CompareError, compare,  # noqa: E402
                           counted_cycles, cycle_pulses, parse_trace, transistor_settling)
from model.corner import Corner, CornerError                             # noqa: E402

# ---------------------------------------------------------------------------
# Measurement plan
# ---------------------------------------------------------------------------

# (coarse, fine) in codes of 32 fine steps a coarse step. The fine sweep is
# taken at coarse 1: at coarse 0 with fine codes 8 to 16 the pulse back from x
# meets steer's route while it is still opening after the first pass, and
# the recirculated pulse is a runt or is lost (see the failure record).
LINE_CODES = [(0, 0), (1, 0), (1, 8), (1, 16), (1, 24), (2, 0), (8, 0), (15, 0)]
DRIFT_CODES = [(0, 0), (8, 0)]
# The first loop's line loses the pulse at code 15 after a long idle (see the
# failure record), so on that line the fit stops at code 8.
FIRST_LOOP_CODES = LINE_CODES[:-1]
START = 1.6e-9
RESET = 1.0e-9
RAMP = 0.5e-9
GAP = 0.5e-9
LOAD_LEAD = 0.5e-9
WARM_UP = 2                                    # input pulses before the first window

# Pass at code 0 and coarse step, about 1.15 times those measured by this
# bench in the sign-off run of .ci/run (0.612 / 0.883 / 0.441 ns and 177 /
# 242 / 138 ps), for spacing the input pulses, and the same for the drawn
# line (0.678 / 0.989 / 0.480 ns and 170 / 239 / 124 ps). A window that is
# too short shows as a pulse count.
PASS_UPPER = {"typical": (0.70e-9, 0.20e-9), "slow": (1.0e-9, 0.275e-9), "fast": (0.50e-9, 0.16e-9)}
PASS_UPPER_DRAWN = {"typical": (0.78e-9, 0.20e-9), "slow": (1.13e-9, 0.275e-9), "fast": (0.55e-9, 0.16e-9)}
HOT_SCALE = 1.15                               # a drift of 100 degrees upwards (measured 1.035 to 1.06)

BURST_PERIOD = 2e-9                            # 500 MHz
BURST_DUTIES = (0.25, 0.75)
BURST_PULSES = 3
DRIFT = 100.0                                  # degrees

# Compare run: the logic in LOCKED at the lock code for 300 MHz, the input at
# 315 MHz from the first cycle. The 5 % step needs 10 to 19 fine steps at every
# corner, well past the loss of lock at three moves, so the model and the
# transistors both take the path through the search (design review, K3).
COMPARE_STEP = (300e6, 315e6)                  # lock code's input, then the input run
COMPARE_DUTY = 0.25
COMPARE_LIMIT = (1.25, 4)                      # times the model's count, plus input cycles
COMPARE_LEAD = 6                               # input cycles before the first decision
# The run ends at the sixth logic edge that sees LOCKED after its loss: the
# edge that raises it, the four confirming decisions and one more, which
# leaves a logic cycle for the pass error to enter its band after the flag.
# In the sign-off runs the count began with the flag at every corner.
STOP_RELOCKED = DECISIONS + 2
# xtrtol 1, as the loop bench's transistor cycles and this bench's line
# runs: at the slow corner the loop settled two codes lower at 3 than at 2
# (90.5 against 92.5) for the same lock count, and at the fast corner the
# loop bench's high time at one code lay 12 ps above trtol 1 at 2
COMPARE_TRTOL = 1
COMPARE_STEPS = 50                             # time steps an input cycle, at least
TEMP_RANGE = (-40.0, 125.0)

# The drawn fine line's measurement, beside the schematic's. It takes the
# blocks that hold no fine line from the schematic's run.
DRAWN_MEASURED = "model_measured_drawn.txt"
BLOCK_VALUES = ("pulse_d25_s", "pulse_d75_s", "detector_offset_s", "logic_s", "div4_to_flop_s")
DRAWN_FIGURES = ("pass_code0_ns", "coarse_step_ps", "fine_step_ps", "fine_step_max_ps", "x_pulse_ps",
                 "fixed", "drift_pass_code0_ns", "drift_coarse_step_ps")

# detector sweep: fb minus ref, one a cycle, in ps; the half picoseconds keep
# the two edges apart, where a coincidence stops the fast corner. The outer
# points reach 60 ps, so that a detector whose offset is several times its
# budget is still measured, and the model shows what it does to lock.
SWEEP_SHIFTS = [-60.5, -45.5, -30.5, -20.5, -12.5, -9.5, -7.5, -6.5, -5.5, -4.5, -3.5, -2.5, -1.5, -0.5,
                0.5, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5, 9.5, 12.5, 20.5, 30.5, 45.5, 60.5]
SWEEP_PERIOD = 1.8e-9
SWEEP_START = 1.5e-9


# ---------------------------------------------------------------------------
# Core ports
# ---------------------------------------------------------------------------

def subckt_ports(text, name):
    """Port names of one .subckt, with its continuation lines."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return [port for port in ports if "=" not in port]
    raise BenchError(f"no .subckt {name}")


class Core:
    """Bus widths and code encoding of the line in the tree."""

    def __init__(self, coarse_ports, fine_ports):
        self.coarse_ports = coarse_ports
        self.fine_ports = fine_ports
        self.coarse_bits = sum(1 for p in coarse_ports if re.fullmatch(r"sel\d+", p))
        self.fine_bits = sum(1 for p in fine_ports if re.fullmatch(r"en\d+", p))
        self.tdc_bits = sum(1 for p in coarse_ports if re.fullmatch(r"tdc\d+", p))
        # Revision 2: 16 units, fine[15] picks the pair, 32 fine codes a step.
        # The first loop's line: 32 units, a thermometer of 16 fine codes.
        self.paired = self.coarse_bits == 16
        if (self.coarse_bits, self.fine_bits) not in ((16, 16), (32, 16)):
            raise BenchError(f"line with {self.coarse_bits} coarse and {self.fine_bits} fine bits")

    def fine_bits_of(self, fine):
        if self.paired:
            low = fine % 16
            return [low > j for j in range(15)] + [fine >= 16]
        if fine % 2:
            raise BenchError(f"fine code {fine} has no equal on a line of 16 fine codes")
        return [fine // 2 > j for j in range(16)]

    def coarse_bits_of(self, coarse):
        return [coarse > j for j in range(self.coarse_bits)]

    def code_nets(self):
        return ([f"sel{j}" for j in range(self.coarse_bits)]
                + [f"en{j}" for j in range(self.fine_bits)])


# nets of the line's blocks by port name, as dcc_core wires them
NETS = {
    "clk_in": "clk_in", "p_in": "p_in", "x": "x", "a": "a", "h": "h", "b": "b",
    "la": "la", "lh": "lh", "lb": "lb", "acquire": "acquire", "run": "run",
    "rst_n": "rst_n", "m": "m", "ref": "ref", "fb": "fb", "pass": "pass",
    "first": "first", "strobe": "first", "clear": "clear", "tdc_clk": "tdc_clk",
    "done": "done", "vbp": "vbp", "vbn": "vbn", "en": "bias_en", "retime": "q",
    "clk_div4": "clk_div4", "late": "late", "seen": "seen", "up": "up", "dn": "dn",
    "q": "q", "clk_out": "clk_out", "vdd": "vdd", "vss": "0",
}


def instance(name, cell, ports):
    nets = []
    for port in ports:
        if re.fullmatch(r"(sel|en|tdc)\d+", port):
            nets.append(port)
        elif port in NETS:
            nets.append(NETS[port])
        else:
            raise BenchError(f"{cell} port {port} is not known to the bench")
    return f"{name} " + " ".join(nets) + f" {cell}\n"


def line_circuit(vdd, bias, core="dcc_line"):
    """The line's core, from marten.reduced: the reduced core, the whole one, or both side by side."""
    return reduced.pin_load(fixture(vdd)) + reduced.deck_cores(core, bias, vdd) + preset_bias(vdd, *bias)


def clock_edges(vdd, edges):
    """Input clock from [(rise, high)] through a source impedance and a kit buffer."""
    points = ["0 0"]
    for rise, high in edges:
        points += [f"{rise:.5e} 0", f"{rise + EDGE:.5e} {vdd}",
                   f"{rise + high:.5e} {vdd}", f"{rise + high + EDGE:.5e} 0"]
    return (f"vclk clk_src 0 pwl({' '.join(points)})\n"
            "rclk clk_src clk_drv 100\n"
            "xclkbuf clk_in clk_drv vddl 0 sg13g2_buf_8\n"
            "cw_clk clk_in 0 10f\n")


# ---------------------------------------------------------------------------
# Line deck
# ---------------------------------------------------------------------------

def line_plan(codes_to_measure, upper):
    """Input edges, code windows and the code schedule of one line run."""
    offset, step = upper
    edges, windows = [], []
    when = START
    codes = [(0.0, *codes_to_measure[0])]

    # steer samples run on the fall of p_in, so the first pulses after reset
    # are not recirculated; they only warm it up
    for _ in range(WARM_UP):
        edges.append((when, 0.4e-9))
        when += 2 * offset + GAP
    for index, (coarse, fine) in enumerate(codes_to_measure):
        if index:
            codes.append((when - LOAD_LEAD, coarse, fine))
        edges.append((when, 0.4e-9))
        stop = when + 2 * (offset + (coarse + fine / 32) * step) + GAP
        windows.append(((coarse, fine), when, stop))
        when = stop + LOAD_LEAD
    levels = {"run": [(0.0, 1)], "acquire": [(0.0, 0)], "bias_en": [(0.0, 1)],
              "clk_div4": [(0.0, 0)]}
    return edges, windows, codes, levels, when


def pass_upper(corner, hotter, drawn=False):
    table = PASS_UPPER_DRAWN if drawn else PASS_UPPER
    offset, step = table.get(corner, table["slow"])
    scale = HOT_SCALE if hotter else 1.0
    return offset * scale, step * scale


def supplies(vdd):
    """Supplies from 0 V, so the operating point is the trivial one, and reset."""
    return "\n".join([
        f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})",
        "* kit buffers and sources on their own supply",
        f"vddl vddl 0 pwl(0 0 {RAMP:.3e} {vdd})",
        f"vrst rst_src 0 pwl(0 0 {RESET:.3e} 0 {RESET + EDGE:.3e} {vdd})",
        "xrstbuf rst_n rst_src vddl 0 sg13g2_buf_1",
    ]) + "\n"


def line_deck(setup, header, bias, codes_to_measure, upper, output, core="dcc_line"):
    vdd = setup.vdd
    edges, windows, _, levels, stop = line_plan(codes_to_measure, upper)
    # each code goes in through the code latch while the line is empty, the
    # first one before the warm-up pulses
    starts = [edges[0][0]] + [start for _, start, _ in windows[1:]]
    codes, load_now = latch_loads(starts, [code for code, _, _ in windows])
    controls = {name: levels[name] for name in ("run", "acquire", "bias_en")}
    controls.update({"load": [(0.0, 0)], "load_now": load_now})
    vectors = "v(xdut.m) v(xred.m)" if core == "twin" else "v(clk_in) v(xdut.m) v(xdut.a) v(xdut.x)"
    deck = "\n".join([
        "model bench: pass of the line at a few codes, one input pulse a code",
        header, reduced.deck_cells(setup.cells(), core), supplies(vdd), clock_edges(vdd, edges),
        line_circuit(vdd, bias, core), code_sources(vdd, codes, controls),
        # trtol 1, as the compare's and the loop's transistor runs: at the
        # default of 7 the pass at (8, 0) read 1.543 ns at the fast corner
        # against 1.468 ns in the loop bench's line run at trtol 3, and the
        # model's lock code moved with it. 40 ps as in the line and loop
        # benches: with 100 ps the trapezoidal steps failed (timestep too
        # small) as x rose at the typical corner
        ".option method=trap klu trtol=1",
        f".tran 2p {stop:.4e} 0 40p",
        ".control", "run", "rusage time", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {output} {vectors}",
        ".endc", ".end", ""])
    return deck, windows


def widths(time, signal, level, start, stop):
    rises = edge_times(time, signal, level, "rise", start, stop)
    falls = edge_times(time, signal, level, "fall", start, stop)
    result = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            result.append(after[0] - rise)
    return rises, np.array(result)


def line_figures(wave, vdd, windows):
    """Pass at each code, the split at code 0 and the pulse widths."""
    t = wave["time"]
    m, a, x = wave["v(m)"], wave["v(a)"], wave["v(x)"]
    half = vdd / 2
    rows, figures = [], {}
    m_widths, x_widths = [], []
    for (coarse, fine), start, stop in windows:
        rises, spans = widths(t, m, half, start, stop)
        if rises.size != 2 or spans.size != 2:
            raise BenchError(f"code ({coarse}, {fine}): {rises.size} pulses at m, two expected")
        rows.append((coarse, fine, float(rises[1] - rises[0])))
        m_widths.append(spans[0])
        x_rises, x_spans = widths(t, x, half, start, stop)
        if x_rises.size < 1 or x_spans.size < 1:
            raise BenchError(f"code ({coarse}, {fine}): no pulse at x")
        x_widths.append(x_spans[0])
        if (coarse, fine) == (0, 0):
            a_rises = edge_times(t, a, half, "rise", start, stop)
            clk = edge_times(t, wave["v(clk_in)"], half, "rise", start - 0.1e-9, stop)
            if a_rises.size < 1 or clk.size < 1:
                raise BenchError("code (0, 0): no pulse at a or no input edge")
            figures["entry_s"] = float(rises[0] - clk[0])
            figures["m_to_a_s"] = float(a_rises[0] - rises[0])
            figures["x_to_m_s"] = float(rises[1] - x_rises[0])
    figures["pulse_s"] = float(np.mean(m_widths))
    figures["x_pulse_s"] = float(np.mean(x_widths))
    return rows, figures


# ---------------------------------------------------------------------------
# Pulse deck
# ---------------------------------------------------------------------------

def pulse_deck(setup, header, steer_ports):
    """pulse_gen and steer at 500 MHz, 25 then 75 % duty, m loaded as in the line."""
    vdd = setup.vdd
    edges, windows, when = [], [], START
    for duty in BURST_DUTIES:
        first = when
        for _ in range(BURST_PULSES):
            edges.append((when, duty * BURST_PERIOD))
            when += BURST_PERIOD
        windows.append((duty, first, when))
    nets = {"p_in": "p_in", "x": "0", "a": "0", "acquire": "0", "run": "vdd", "rst_n": "rst_n",
            "m": "m", "ref": "ref", "fb": "fb", "pass": "pass", "first": "first", "strobe": "first",
            "clear": "clear", "tdc_clk": "tdc_clk", "done": "done", "vdd": "vdd", "vss": "0"}
    unknown = [p for p in steer_ports if p not in nets]
    if unknown:
        raise BenchError(f"steer ports not known to the bench: {unknown}")
    deck = "\n".join([
        "model bench: pulse at m at 25 and 75 percent duty",
        header, setup.cells(), supplies(vdd),
        clock_edges(vdd, edges),
        "xpulse clk_in p_in vdd 0 pulse_gen",
        "xsteer " + " ".join(nets[p] for p in steer_ports) + " steer",
        "* m drives the first lattice unit, turning, the toggle flop and a TDC flop",
        "xunit m 0 0 unit_f unit_r unit_tf unit_tr vdd 0 lattice_unit",
        "xtog m pass rst_n q vdd 0 toggle_flop",
        "xtdc m 0 tdc_m vdd 0 dflop",
        "cq q 0 5f", "cw_m m 0 5f", "cref ref 0 5f", "cfb fb 0 5f",
        ".option method=trap klu",
        f".tran 1p {when:.4e} 0 20p",
        ".control", "run", "rusage time", "set wr_singlescale", "set wr_vecnames",
        "wrdata pulse.txt v(m)",
        ".endc", ".end", ""])
    return deck, windows


def pulse_figures(wave, vdd, windows):
    figures = {}
    for duty, start, stop in windows:
        rises, spans = widths(wave["time"], wave["v(m)"], vdd / 2, start, stop)
        if rises.size != BURST_PULSES or spans.size != BURST_PULSES:
            raise BenchError(f"{duty:.2f} duty: {rises.size} pulses at m, {BURST_PULSES} expected")
        figures[f"pulse_d{round(duty * 100)}_s"] = float(spans[-1])
    return figures


# ---------------------------------------------------------------------------
# Detector and logic path deck
# ---------------------------------------------------------------------------

def detector_deck(setup, header, pfd_ports):
    """pfd offset sweep and the logic path through clock_div4, one run."""
    vdd = setup.vdd
    stop = SWEEP_START + len(SWEEP_SHIFTS) * SWEEP_PERIOD
    ref, fb, retime, clear = ["0 0"], ["0 0"], ["0 0"], ["0 0"]
    for k, shift in enumerate(SWEEP_SHIFTS):
        base = SWEEP_START + k * SWEEP_PERIOD
        shift *= 1e-12
        for points, rise, high in ((ref, base, 0.2e-9), (fb, base + shift, 0.2e-9),
                                   (retime, base + 0.3e-9, 0.9e-9), (clear, base + 1.35e-9, 0.15e-9)):
            points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}",
                       f"{rise + high:.6e} {vdd}", f"{rise + high + EDGE:.6e} 0"]
    nets = {"ref": "ref", "fb": "fb", "rst_n": "rst_n", "retime": "retime", "clear": "clear",
            "clk_div4": "div_ref", "late": "late", "seen": "seen", "up": "up", "dn": "dn",
            "vdd": "vdd", "vss": "0"}
    unknown = [p for p in pfd_ports if p not in nets]
    if unknown:
        raise BenchError(f"pfd ports not known to the bench: {unknown}")
    period = 2e-9
    deck = "\n".join([
        "model bench: detector offset and logic path",
        header, setup.cells(), supplies(vdd),
        "* ref and fb from equal kit drivers and wires",
        f"vref ref_src 0 pwl({' '.join(ref)})",
        f"vfb fb_src 0 pwl({' '.join(fb)})",
        "rref ref_src ref_drv 100", "rfb fb_src fb_drv 100",
        "xbref ref ref_drv vddl 0 sg13g2_buf_2", "xbfb fb fb_drv vddl 0 sg13g2_buf_2",
        "cwref ref 0 3f", "cwfb fb 0 3f",
        f"vrt rt_src 0 pwl({' '.join(retime)})", "xbrt retime rt_src vddl 0 sg13g2_buf_1",
        f"vcl cl_src 0 pwl({' '.join(clear)})", "xbcl clear cl_src vddl 0 sg13g2_buf_1",
        f"vdv dv_src 0 pulse(0 {vdd} 0.2n {EDGE} {EDGE} 3.9n 8n)",
        "xbdv div_ref dv_src vddl 0 sg13g2_buf_1",
        "xpfd " + " ".join(nets[p] for p in pfd_ports) + " pfd",
        "cup up 0 2f", "cdn dn 0 2f", "xblate late_b late vddl 0 sg13g2_buf_1",
        "xbseen seen_b seen vddl 0 sg13g2_buf_1",
        "* logic path: divider, clock tree buffer, kit flop, kit buffer, code_latch input",
        f"vclk clk_src 0 pulse(0 {vdd} {START:.3e} {EDGE} {EDGE} {period / 2 - EDGE:.4e} {period:.4e})",
        "rclk clk_src clk_drv 100", "xclkbuf clk_in clk_drv vddl 0 sg13g2_buf_8", "cw_clk clk_in 0 10f",
        "xdiv clk_in rst_n clk_div4 vdd 0 clock_div4",
        "xtree tree clk_div4 vdd 0 sg13g2_buf_4", "ctree tree 0 30f",
        "xflop flop_q tog_d tree tog_d rst_n vdd 0 sg13g2_dfrbp_1",
        "xout code flop_q vdd 0 sg13g2_buf_1", "ccode code 0 20f",
        ".option method=trap klu",
        f".tran 1p {stop:.4e} 0 20p",
        ".control", "run", "rusage time", "set wr_singlescale", "set wr_vecnames",
        "wrdata detector.txt v(late) v(clk_in) v(code) v(clk_div4) v(flop_q)",
        ".endc", ".end", ""])
    return deck


def detector_offset(wave, vdd):
    """Offset t_off of the model: the decision flips at fb - ref = -t_off."""
    t, late = wave["time"], wave["v(late)"]
    decisions = []
    for k, shift in enumerate(SWEEP_SHIFTS):
        at = SWEEP_START + k * SWEEP_PERIOD + 1.6e-9
        value = float(np.interp(at, t, late))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise BenchError(f"detector at fb - ref = {shift} ps: late at {value:.3f} V, not a level")
        decisions.append(value > vdd / 2)
    flips = [k for k in range(1, len(decisions)) if decisions[k] != decisions[k - 1]]
    if len(flips) != 1 or decisions[0] or not decisions[-1]:
        raise BenchError(f"detector sweep is not one flip from early to late: {decisions}")
    k = flips[0]
    flip = 0.5 * (SWEEP_SHIFTS[k - 1] + SWEEP_SHIFTS[k]) * 1e-12
    return -flip


def worst_delay(wave, vdd, clock, output, names):
    """Worst delay from a rise of clock to the next edge of output, over the output's toggles.

    An output edge before the first clock edge is the flop settling as the
    supplies ramp (seen at the slow corner), not a toggle, and is left out.
    """
    t = wave["time"]
    starts = edge_times(t, wave[f"v({clock})"], vdd / 2, "rise")
    if starts.size == 0:
        raise BenchError(f"logic path: no {names[0]} edge")
    edges = np.sort(np.concatenate([edge_times(t, wave[f"v({output})"], vdd / 2, "rise"),
                                    edge_times(t, wave[f"v({output})"], vdd / 2, "fall")]))
    edges = edges[edges > starts[0]]
    if edges.size < 2:
        raise BenchError(f"logic path: {edges.size} edges at {names[1]} after the first {names[0]} edge, "
                         "a rise and a fall expected")
    return float(max(edge - starts[starts < edge][-1] for edge in edges))


def logic_delay(wave, vdd):
    """Worst clk_in rise to code edge over the flop's toggles."""
    return worst_delay(wave, vdd, "clk_in", "code", ("input", "the flop's buffer"))


def divider_to_flop(wave, vdd):
    """Worst clk_div4 rise to the logic flop's output edge, over the flop's toggles."""
    return worst_delay(wave, vdd, "clk_div4", "flop_q", ("divider", "the flop"))


# ---------------------------------------------------------------------------
# Compare run: the whole core with the logic, through a frequency step
# ---------------------------------------------------------------------------

def compare_deck(setup, bias, vvp, code, fin, cycles, numerics, out_delay_ps):
    """Whole core with the logic in d_cosim, preset in LOCKED at code, input at fin."""
    vdd = setup.vdd
    coarse, fine = split_code(code)
    plusargs = [f"+out_delay_ps={out_delay_ps}", f"+preset_coarse={coarse}", f"+preset_fine={fine}",
                "+preset_locked=1", "+trace_logic=1", f"+stop_relocked={STOP_RELOCKED}"]
    logic, _ = logic_instance(vvp.name, plusargs)
    trtol, steps = numerics
    stop = CORE_RESET + (COMPARE_LEAD + cycles + 0.5) / fin
    return "\n".join([
        "compare bench: whole core from a lock code, the input at another frequency",
        setup.header(), setup.cells(), fixture(vdd),
        clock_source(vdd, fin, COMPARE_DUTY, CORE_RESET),
        core_instance(), logic, preset_bias(vdd, *bias),
        ".option method=trap klu",
        f".tran 2p {stop:.4e} 0 {1e12 / (steps * fin):.0f}p",
        ".control", f"set xtrtol={trtol:g}", f"stop when v(l_relocked) > {vdd / 2:.3f}", "run",
        "rusage all", "set wr_singlescale", "set wr_vecnames",
        "wrdata compare.txt v(clk_in) v(xdut.m) v(clk_out) v(clk_div4)",
        ".endc", ".end", ""])


def transistor_step(setup, predicted, fin, cycles, numerics, out_delay_ps):
    """The transistor run, the logic built in the run folder; its figures and ngspice's profile."""
    bias = bias_point(setup)
    vvp = compile_logic(setup.folder)
    deck = compare_deck(setup, bias, vvp, predicted["start_code"], fin, cycles, numerics, out_delay_ps)
    log = setup.run("compare", deck, stop_when=True)
    stopped = "condition met: stop" in log
    wave = read_wrdata(setup.folder / "compare.txt")
    measured = step_figures(log, wave, setup.vdd, fin, predicted["start_code"], cycles,
                            predicted["band_s"], predicted["fine_step_s"], stopped)
    measured["stopped"] = stopped
    return measured, profile_of(log)


def step_figures(text, wave, vdd, fin, start_code, cycles, band, fine_step, stopped=False):
    """Lock count, final code and first move of the transistor run, from its log and waveform."""
    records = parse_trace(text)
    t, half = wave["time"], vdd / 2
    clock = edge_times(t, wave["v(clk_in)"], half, "rise", CORE_RESET)
    m = edge_times(t, wave["v(xdut.m)"], half, "rise", CORE_RESET)
    out = edge_times(t, wave["v(clk_out)"], half, "rise", CORE_RESET)
    logic = edge_times(t, wave["v(clk_div4)"], half, "rise")
    passes, outputs = cycle_pulses(clock, m, out)
    return transistor_settling(records, logic, clock, passes, outputs, 1 / fin, band, fine_step,
                               start_code, cycles, stopped)


def run_length(model_cycles):
    """Count limit of the transistor run, and its input cycles with the confirming decisions."""
    scale, extra = COMPARE_LIMIT
    limit = math.ceil(scale * model_cycles) + extra
    return limit, limit + DECISIONS * PER_DECISION


def compare_run(setup, corner, profile, args):
    """Model and whole transistor loop through the same step; figures and notes."""
    before, after = reversed(COMPARE_STEP) if args.down else COMPARE_STEP
    started = cpu()
    predicted = cases.step_prediction(corner, before, after, COMPARE_DUTY)
    model_cycles = predicted["model_cycles"]
    if model_cycles is None:
        raise BenchError("the model does not lock after the step, so the run has no length")
    limit, cycles = run_length(model_cycles)
    cycles = args.cycles or cycles
    profile.append(("compare model", cpu() - started))

    started = cpu()
    # the logic path of the wrapper, from the divider and flop measured in this run
    if "div4_to_flop_s" not in corner.values:
        raise BenchError("the measured blocks hold no clk_div4 to flop delay for the wrapper")
    out_delay_ps = wrapper_delay_ps(corner.values["div4_to_flop_s"])
    measured, used = transistor_step(setup, predicted, after, cycles, (args.trtol, args.steps), out_delay_ps)
    profile.append((f"compare transistors, {cycles} cycles", cpu() - started))

    # A lock later than the run can confirm counts past the limit, so that it
    # fails the row with a figure rather than without one.
    counted = counted_cycles(measured["cycles"], cycles, limit)
    figures = compare({"cycles": model_cycles, "code": predicted["model_code"]},
                      {"cycles": counted, "code": measured["code"]}, predicted["start_code"])
    figures["first_move_right"] = measured["first_move_right"]

    model_move = predicted["model_first_move"]
    notes = [
        f"step {before / 1e6:.0f} to {after / 1e6:.0f} MHz  duty {COMPARE_DUTY}  start_code "
        f"{predicted['start_code']} {split_code(predicted['start_code'])}  band_ps {predicted['band_s'] * 1e12:.2f}",
        f"model  cycles {model_cycles}  final_code {predicted['model_code']:.2f}  "
        f"error_start_ps {predicted['model_error_start_s'] * 1e12:.1f}  first_move "
        f"{'none' if model_move is None else f'cycle {model_move[0]} sign {model_move[1]:+d}'}",
        f"transistor  cycles {measured['cycles'] if measured['cycles'] is not None else 'not locked'}  "
        f"counted {counted}  limit {limit}  run_cycles {cycles}{'  shortened by --cycles' if args.cycles else ''}  "
        f"judged_cycles {measured['judged']}  "
        f"{'stopped on relock' if measured['stopped'] else 'ran to its count'}  final_code {measured['code']:.2f}",
        f"transistor  first_move_edge {measured['first_move_edge']}  error_before_ps "
        f"{measured['error_before_s'] * 1e12:.1f}  first_move_right {measured['first_move_right']}  "
        f"missing {measured['missing']}  doubled {measured['doubled']}  cycles_without_pass {measured['no_pass']}",
        f"numerics  xtrtol {args.trtol:g}  out_delay_ps {out_delay_ps}  steps_a_cycle {args.steps}  transient_s "
        f"{used.get('transient_s', math.nan):.1f}  points {used.get('points', math.nan):.0f}  "
        f"iterations {used.get('iterations', math.nan):.0f}  rejected {used.get('rejected', math.nan):.0f}",
    ]
    return figures, notes


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def drift_temperature(temp):
    low, high = TEMP_RANGE
    return temp + DRIFT if temp + DRIFT <= high else temp - DRIFT


def header_at(header, temp):
    lines, found = [], False
    for line in header.splitlines():
        words = line.lower().split()
        if words and words[0] == ".temp":
            lines.append(f".temp {temp:g}")
            found = True
        elif words and words[0] == ".option" and "temp=" in line.lower():
            lines.append(re.sub(r"(?i)\btemp\s*=\s*[-+0-9.eE]+", f"temp={temp:g}", line))
            found = True
        else:
            lines.append(line)
    if not found:
        raise BenchError("no temperature line in the corner header")
    return "\n".join(lines) + "\n"


def cpu():
    own, children = os.times()[0:2], os.times()[2:4]
    return sum(own) + sum(children)


def measure(setup, profile, drift=True, line_only=False, tag=""):
    """The blocks of the model at the corner; without drift, the corner's alone.

    The compare bench takes drift=False: its case runs at the corner's
    temperature, so the line after a drift and the side by side run of the
    reduced and whole line are the model bench's, in the same run of CI.
    With line_only the line runs alone, their decks named with tag first.
    """
    leaves = setup.cells()
    core = Core(subckt_ports((ROOT / "analog" / "coarse_line.sp").read_text(), "coarse_line"),
                subckt_ports(leaves, "fine_line"))
    header = setup.header()
    other = drift_temperature(setup.temp)

    values = {"temp": setup.temp}
    line_codes = LINE_CODES if core.paired else FIRST_LOOP_CODES
    runs = [("", setup.temp, line_codes, False)]
    if drift:
        values["drift_temp"] = other
        runs.append(("drift_", other, DRIFT_CODES, other > setup.temp))
    for prefix, temp, codes_to_measure, hotter in runs:
        started = cpu()
        upper = pass_upper(setup.corner, hotter, setup.drawn)
        # the bias starts at its own operating point at each temperature
        bias = bias_point(setup, header_at(header, temp))
        name = f"{tag}line_{prefix or 'corner'}"
        deck, windows = line_deck(setup, header_at(header, temp), bias, codes_to_measure, upper,
                                  f"{name}.txt")
        setup.run(name, deck)
        wave = read_wrdata(setup.folder / f"{name}.txt")
        wave = {name.replace("xdut.", ""): trace for name, trace in wave.items()}
        rows, figures = line_figures(wave, setup.vdd, windows)
        values[f"{prefix}rows"] = rows
        for name, value in figures.items():
            if prefix and name == "entry_s":
                continue
            values[f"{prefix}{name}"] = value
        profile.append((f"{tag.replace('_', ' ')}line at {temp:g} C", cpu() - started))

    if line_only:
        return values
    if drift:
        line_agreement(setup, header, profile)

    started = cpu()
    deck, windows = pulse_deck(setup, header, subckt_ports(leaves, "steer"))
    setup.run("pulse", deck)
    values.update(pulse_figures(read_wrdata(setup.folder / "pulse.txt"), setup.vdd, windows))
    profile.append(("pulse widths", cpu() - started))

    started = cpu()
    setup.run("detector", detector_deck(setup, header, subckt_ports(leaves, "pfd")))
    wave = read_wrdata(setup.folder / "detector.txt")
    values["detector_offset_s"] = detector_offset(wave, setup.vdd)
    values["logic_s"] = logic_delay(wave, setup.vdd)
    values["div4_to_flop_s"] = divider_to_flop(wave, setup.vdd)
    profile.append(("detector and logic path", cpu() - started))
    return values


def line_agreement(setup, header, profile):
    """The reduced core beside the whole one at the corner's temperature; prints the row."""
    started = cpu()
    bias = bias_point(setup, header)
    deck, windows = line_deck(setup, header, bias, agreement_codes(), pass_upper(setup.corner, False),
                              "line_agreement.txt", core="twin")
    setup.run("line_agreement", deck)
    try:
        tables = reduced.twin_passes(read_wrdata(setup.folder / "line_agreement.txt"), setup.vdd, windows)
        worst, code = reduced.agreement(tables["dcc_line"], tables["dcc_core"])
    except reduced.ReducedError as error:
        raise BenchError(f"line agreement: {error}") from error
    print(f"line_agreement_ps = {abs(worst):.6g}")
    print(f"model bench: reduced line {worst:+.3f} ps from the whole core at {code}", file=sys.stderr)
    profile.append(("line agreement, whole core and reduced", cpu() - started))


def write_measured(path, values):
    lines = []
    for key, value in values.items():
        if key.endswith("rows"):
            for coarse, fine, delay in value:
                lines.append(f"{key[:-4]}pass {coarse} {fine} {delay:.6e}")
        else:
            lines.append(f"{key} {value:.6e}")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="model bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--measured", default=None, help="reuse a measured file, no block simulation")
    parser.add_argument("--drawn-measured", default=None,
                        help=f"the drawn line's measured file with --measured (default: {DRAWN_MEASURED} beside it)")
    parser.add_argument("--compare", action="store_true",
                        help="compare bench: then the whole core through a 5 %% step, against the model")
    parser.add_argument("--down", action="store_true", help="compare the step from 315 to 300 MHz")
    parser.add_argument("--trtol", type=float, default=COMPARE_TRTOL, help="xtrtol of the compare run")
    parser.add_argument("--steps", type=int, default=COMPARE_STEPS,
                        help="time steps an input cycle, at least, in the compare run")
    parser.add_argument("--cycles", type=int, default=None,
                        help="input cycles of the compare run in place of the model's count, for trials")
    args = parser.parse_args()

    profile = []
    started = cpu()
    compared, notes = None, []
    try:
        if args.measured:
            path = pathlib.Path(args.measured)
            folder = path.parent
            drawn_path = pathlib.Path(args.drawn_measured) if args.drawn_measured else folder / DRAWN_MEASURED
            if args.compare:
                setup = Setup(args.corner, args.folder or folder)
                folder = setup.folder
                notes.append(f"blocks from {path}, not measured in this run")
        else:
            setup = Setup(args.corner, args.folder)
            folder = setup.folder
            path = folder / "model_measured.txt"
            values = measure(setup, profile, drift=not args.compare)
            write_measured(path, values)
            if args.compare:
                notes.append("blocks measured at the corner's temperature only: the line after a drift "
                             "and the reduced line's agreement with the whole core are the model bench's")
            else:
                # the drawn fine line, which the chip carries, for the logic as it resets
                drawn = measure(Setup(args.corner, folder, drawn=True), profile, line_only=True, tag="drawn_")
                drawn.update({name: values[name] for name in BLOCK_VALUES})
                drawn_path = folder / DRAWN_MEASURED
                write_measured(drawn_path, drawn)
        corner = Corner.from_file(path)
        if args.compare:
            compared, run_notes = compare_run(setup, corner, profile, args)
            notes += run_notes
        else:
            drawn_corner = Corner.from_file(drawn_path)
            model_started = cpu()
            result = cases.all_cases(corner)
            drawn_result = cases.reset_rows(drawn_corner)
            # with FIXED written from the drawn line's own pass, which tells
            # the reset value's share from the drawn line's own
            written = cases.fixed_rows(drawn_corner, drawn_corner.encoder(0), "written")
            drawn_result.update({f"drawn_{name}": value for name, value in written.items()})
            profile.append(("model", cpu() - model_started))
    except (BenchError, WaveformError, CornerError, CompareError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        write_profile(folder if "folder" in locals() else None, profile, started, args)
        sys.exit(1)

    write_profile(folder, profile, started, args)
    if args.compare:
        notes.append(f"cpu_s {cpu() - started:.1f} (this script and its ngspice runs)")
        (folder / "compare_notes.txt").write_text("\n".join(notes) + "\n")
        for line in notes:
            print(f"compare: {line}", file=sys.stderr)
        for name, value in compared.items():
            print(f"{name} = {value:.6g}")
        return
    for name, value in corner.figures().items():
        print(f"{name} = {value:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    drawn_figures = drawn_corner.figures()
    for name in DRAWN_FIGURES:
        print(f"drawn_{name} = {drawn_figures[name]:.6g}")
    for name, value in drawn_result.items():
        print(f"{name} = {value:.6g}")
    result.update(drawn_result)
    missing = [name for name in cases.ROWS + cases.RESET_ROWS if name not in result]
    if missing:
        print(f"model bench: no figure for {missing}", file=sys.stderr)
        sys.exit(1)


def write_profile(folder, profile, started, args):
    if folder is None:
        return
    name = "model_profile_rerun.txt" if args.measured else "model_profile.txt"
    with open(pathlib.Path(folder) / name, "w") as handle:
        for step, seconds in profile:
            handle.write(f"{step:36s} {seconds:8.1f} s\n")
        handle.write(f"{'total':36s} {cpu() - started:8.1f} s\n")


if __name__ == "__main__":
    main()
