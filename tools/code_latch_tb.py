#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# code_latch_tb.py  Writes the code latch load window testbench
# ---------------------------------------------------------------------------

import sys

COMMAND = "python3 tools/code_latch_tb.py > benches/blocks/code_latch_tb.sp"

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

FREQUENCIES = (500, 300)                       # MHz
DIFFERENCES = (-0.6, -0.3, 0.0, 0.3, 0.6)      # 2L - T, ns
STEPS = ((15, 0, 0), (0, 1, 31), (1, 2, 0), (2, 15, 31))   # coarse from, to, fine
LOAD_DELAYS = (0.2, 0.5, 0.75)                 # load after P0 enters m, ns
PERIODS_A_CASE = 5
LOAD_PERIODS = 4
START = 25.0                                   # first pulse, ns
WARMUP_PERIODS = 2
NOW_CODES = ((3.0, 5, 12), (13.0, 15, 31))     # load_now time, coarse, fine
NOW_WIDTH = 8.0
TAIL = 2.0


def coarse_bus(code):
    return [int(i < code) for i in range(16)]


def fine_bus(code):
    # bit 15 picks the pair, bits 0 to 14 are a thermometer of code mod 16
    return [int(i < code % 16) for i in range(15)] + [code >> 4]


def word(bits):
    return sum(bit << i for i, bit in enumerate(bits))


def ns(value):
    return f"{value:.4f}n"


def cases():
    result = []
    start = START + WARMUP_PERIODS * 1e3 / FREQUENCIES[0]
    for frequency in FREQUENCIES:
        period = 1e3 / frequency
        for difference in DIFFERENCES:
            for old, new, fine in STEPS:
                index = len(result)
                result.append(dict(
                    index=index, frequency=frequency, period=period,
                    difference=difference, old=old, new=new, fine=fine,
                    start=start, end=start + PERIODS_A_CASE * period,
                    load=start + LOAD_DELAYS[index % len(LOAD_DELAYS)]))
                start += PERIODS_A_CASE * period
    return result


def periods(all_cases):
    """Start, pass and the new coarse code where P1 may take it, a period each."""
    first = all_cases[0]
    result = []
    for number in range(WARMUP_PERIODS):
        time = START + number * first["period"]
        result.append((time, (first["period"] + first["difference"]) / 2, None))
    # P1 of a case's second period is the first pass that may run on its new code
    for case in all_cases:
        passes = (case["period"] + case["difference"]) / 2
        for number in range(PERIODS_A_CASE):
            time = case["start"] + number * case["period"]
            result.append((time, passes, case["new"] if number == 1 else None))
    return result


# ---------------------------------------------------------------------------
# PWL text
# ---------------------------------------------------------------------------

def source(name, node, points, per_line):
    lines = [f"{name:<8} {node:<9} 0 PWL("]
    for first in range(0, len(points), per_line):
        chunk = points[first:first + per_line]
        lines.append("+ " + " ".join(f"{time} {level}" for time, level in chunk))
    lines[-1] += ")"
    return lines


def pulse(rise, fall):
    return [(f"{{{rise}}}", "0"), (f"{{{rise}+ledge}}", "{vdd}"),
            (f"{{{fall}}}", "{vdd}"), (f"{{{fall}+ledge}}", "0")]


def level(bit):
    return "{vdd}" if bit else "0"


def code_source(name, node, changes):
    points = [("0", level(changes[0][1]))]
    held = changes[0][1]
    for time, bit in changes[1:]:
        if bit != held:
            points += [(ns(time), level(held)), (f"{{{ns(time)}+ledge}}", level(bit))]
            held = bit
    return source(name, node, points, 8)


def code_sources(all_cases):
    coarse = [(None, coarse_bus(NOW_CODES[0][1]))]
    fine = [(None, fine_bus(NOW_CODES[0][2]))]
    for time, coarse_code, fine_code in NOW_CODES[1:]:
        coarse.append((time, coarse_bus(coarse_code)))
        fine.append((time, fine_bus(fine_code)))
    for case in all_cases:
        coarse.append((case["load"], coarse_bus(case["new"])))
        fine.append((case["load"], fine_bus(case["fine"])))
    lines = []
    for bit in range(16):
        lines += code_source(f"Vcoarse{bit}", f"lc{bit}",
                             [(time, bits[bit]) for time, bits in coarse])
    for bit in range(16):
        lines += code_source(f"Vfine{bit}", f"lf{bit}",
                             [(time, bits[bit]) for time, bits in fine])
    return lines


def plain_pulse(rise, fall):
    return [(ns(rise), "0"), (f"{{{ns(rise)}+ledge}}", "{vdd}"),
            (ns(fall), "{vdd}"), (f"{{{ns(fall)}+ledge}}", "0")]


def strobe_sources(all_cases):
    points = [("0", "0")]
    for case in all_cases:
        points += plain_pulse(case["load"], case["load"] + LOAD_PERIODS * case["period"])
    lines = source("Vload", "lload", points, 4)
    now = []
    for time, _, _ in NOW_CODES:
        now += plain_pulse(time, time + NOW_WIDTH)
    return lines + source("Vnow", "lnow", now, 4)


def pass_sources(all_cases):
    trains = {name: [("0", "0")] for name in
              ("m", "a", "x", "first", "lat0", "lat1", "fin0", "fin1")}
    for time, passes, new in periods(all_cases):
        t, length = ns(time), ns(passes)
        first_pass = f"{length}-lfine-lxm"
        second_pass = first_pass if new is None else \
            f"min({length}-lfine-lxm,lma0+{new}*lstep)"
        p0_a = f"{t}+{first_pass}"
        p1_m = f"{t}+{length}"
        p1_a = f"{p1_m}+{second_pass}"
        trains["m"] += pulse(t, f"{t}+lw") + pulse(p1_m, f"{p1_m}+lw")
        trains["a"] += pulse(p0_a, f"{p0_a}+lw") + pulse(p1_a, f"{p1_a}+lw")
        trains["x"] += pulse(f"{t}+{length}-lxm", f"{t}+{length}-lxm+lw") + \
            pulse(f"{p1_a}+lfine", f"{p1_a}+lfine+lw")
        trains["first"] += pulse(t, f"{t}+{length}-lxm+lfx")
        trains["lat0"] += pulse(t, f"{p0_a}+lw")
        trains["lat1"] += pulse(p1_m, f"{p1_a}+lw")
        trains["fin0"] += pulse(p0_a, f"{t}+{length}-lxm")
        trains["fin1"] += pulse(p1_a, f"{p1_a}+lfine")
    return {name: source(f"V{tag}", f"s{name}", trains[name], 4)
            for name, tag in (("m", "pm"), ("a", "pa"), ("x", "px"),
                              ("first", "pfirst"), ("lat0", "lat0"),
                              ("lat1", "lat1"), ("fin0", "fin0"), ("fin1", "fin1"))}


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def case_label(case):
    sign = "dm" if case["difference"] < 0 else "dp"
    return f"f{case['frequency']}_{sign}{round(abs(case['difference']) * 10)}_c{case['new']}"


def case_lines(case):
    k = case["index"]
    unit = min(case["old"], case["new"])
    window = f"from={ns(case['start'])} to={ns(case['end'])}"
    sample = ns(case["end"] - 0.1)
    sel = f"v(sel{unit})"
    if case["new"] > case["old"]:
        sel_start, sel_end = f"{sel}=lo rise=1", f"{sel}=hi rise=last"
    else:
        sel_start, sel_end = f"{sel}=hi fall=1", f"{sel}=lo fall=last"
    if case["fine"]:
        en_start, en_end, en_far = "v(en0)=lo rise=1", "v(en0)=hi rise=last", "v(en15)=hi rise=last"
    else:
        en_start, en_end, en_far = "v(en0)=hi fall=1", "v(en0)=lo fall=last", "v(en15)=lo fall=last"
    label = case_label(case)
    once, sel_margin, sel_clear = f"once_{label}", f"sel_margin_ps_{label}", f"sel_clear_ps_{label}"
    en_margin, en_clear = f"en_margin_ps_{label}", f"en_clear_ps_{label}"
    forward = f"{unit} * fwd_ns * 1e-9"
    lines = [
        f"* case {k}: {case['frequency']} MHz, 2L - T = {case['difference']:+.1f} ns, "
        f"coarse {case['old']} to {case['new']}, fine to {case['fine']}; unit {unit} first to move",
        f"meas tran ss{k} when {sel_start} {window}",
        f"meas tran se{k} when {sel_end} {window}",
        f"meas tran sc1_{k} when {sel}=half cross=1 {window}",
        f"meas tran scl_{k} when {sel}=half cross=last {window}",
        f"meas tran es{k} when {en_start} {window}",
        f"meas tran ee{k} when {en_end} {window}",
        f"meas tran ef{k} when {en_far} {window}",
        f"meas tran ec1_{k} when v(en0)=half cross=1 {window}",
        f"meas tran ecl_{k} when v(en0)=half cross=last {window}",
        f"meas tran llast{k} when lattice=half fall=last from={ns(case['start'])} to=ss{k}",
        f"meas tran lnext{k} when lattice=half rise=1 from=llast{k} to={ns(case['end'])}",
        f"meas tran flast{k} when fineline=half fall=last from={ns(case['start'])} to=es{k}",
        f"meas tran fnext{k} when fineline=half rise=1 from=flast{k} to={ns(case['end'])}",
        f"meas tran sw{k} find selword at={sample}",
        f"meas tran ew{k} find enword at={sample}",
        f"let {once} = (abs(sc1_{k} - scl_{k}) lt 1e-13) * (abs(ec1_{k} - ecl_{k}) lt 1e-13)"
        f" * (abs(sw{k} - {word(coarse_bus(case['new']))}) lt 0.5)"
        f" * (abs(ew{k} - {word(fine_bus(case['fine']))}) lt 0.5)",
        f"let {sel_margin} = (lnext{k} + {forward} - se{k}) * 1e12",
        f"let {sel_clear} = (ss{k} - llast{k} + {forward}) * 1e12",
        f"let {en_margin} = (fnext{k} - max(ee{k}, ef{k})) * 1e12",
        f"let {en_clear} = (es{k} - flast{k}) * 1e12",
        f"echo {once} = $&{once}",
        f"echo {sel_margin} = $&{sel_margin}",
        f"echo {en_margin} = $&{en_margin}",
        f"let loads_once = loads_once + {once}",
        f"let min_sel_margin_ps = min(min_sel_margin_ps, {sel_margin})",
        f"let min_en_margin_ps = min(min_en_margin_ps, {en_margin})",
    ]
    if k == 0:
        lines += [f"let min_sel_clear_ps = {sel_clear}", f"let min_en_clear_ps = {en_clear}"]
    else:
        lines += [f"let min_sel_clear_ps = min(min_sel_clear_ps, {sel_clear})",
                  f"let min_en_clear_ps = min(min_en_clear_ps, {en_clear})"]
    return lines + [""]


def load_now_lines():
    (first, coarse1, fine1), (second, coarse2, fine2) = NOW_CODES
    sample1, sample2 = ns(first + NOW_WIDTH + 0.5), ns(second + NOW_WIDTH + 0.5)
    return [
        f"* load_now: ({coarse1}, {fine1}) with the line empty, then ({coarse2}, {fine2}), and its delay",
        f"meas tran now1_sel find selword at={sample1}",
        f"meas tran now1_en find enword at={sample1}",
        f"meas tran now2_sel find selword at={sample2}",
        f"meas tran now2_en find enword at={sample2}",
        f"let load_now_errors = (abs(now1_sel - {word(coarse_bus(coarse1))}) gt 0.5)"
        f" + (abs(now1_en - {word(fine_bus(fine1))}) gt 0.5)"
        f" + (abs(now2_sel - {word(coarse_bus(coarse2))}) gt 0.5)"
        f" + (abs(now2_en - {word(fine_bus(fine2))}) gt 0.5)",
        "echo load_now_errors = $&load_now_errors",
        "meas tran now_rise when v(load_now)=half rise=2",
        f"meas tran now_sel14 when v(sel14)=hi rise=1 from={ns(second)}",
        f"meas tran now_en15 when v(en15)=hi rise=1 from={ns(second)}",
        "let load_now_to_code_ps = (max(now_sel14, now_en15) - now_rise) * 1e12",
        "echo load_now_to_code_ps = $&load_now_to_code_ps",
        "",
        "",
    ]


# ---------------------------------------------------------------------------
# Fixed text
# ---------------------------------------------------------------------------

HEADER = f"""\
code_latch load window, once per load, load_now
* ---------------------------------------------------------------------------
* code_latch_tb.sp  Load window of the code latch over 2L - T
* ---------------------------------------------------------------------------

* Generated; edit tools/code_latch_tb.py and rerun
*   {COMMAND}

.include ../../analog/code_latch.sp
.include sg13g2_stdcell.spice

* ---------------------------------------------------------------------------
* Loop timing at the corner
* ---------------------------------------------------------------------------

* The corner is told by the supply of the sign-off header. First-pass width
* at a, m to a at code 0 and the coarse step are the measured
* figures of the first loop. a to x is the revised fine line's schematic
* budget at code 0, x to m the measured return at the slow corner, scaled to
* the others as the pulse width scales.
.param corner_slow = {{vdd < 1.17}}
.param corner_fast = {{vdd > 1.23}}
.param lw    = {{corner_slow ? 301p : (corner_fast ? 155p : 214p)}}
.param lma0  = {{corner_slow ? 174p : (corner_fast ?  97p : 132p)}}
.param lstep = {{corner_slow ? 243p : (corner_fast ? 139p : 177p)}}
.param lfine = {{corner_slow ? 310p : (corner_fast ? 159p : 220p)}}
.param lxm   = {{corner_slow ? 236p : (corner_fast ? 122p : 168p)}}
.param lfx   = {{corner_slow ? 110p : (corner_fast ?  56p :  80p)}}
.param lfwd  = {{lstep / 2}}
.param ledge = 30p

.option method=trap

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* ramped from 0 V so that every latch starts from a resolved state; the kit
* buffers that stand for the logic and for steer have their own supply
Vdd      vdd       0 PWL(0 0 1n {{vdd}})
Vlogic   vlogic    0 PWL(0 0 1n {{vdd}})
Vss      vss       0 0

* ---------------------------------------------------------------------------
* Codes, load and load_now from the logic
* ---------------------------------------------------------------------------

* Each case raises load 0.2, 0.5 or 0.75 ns after P0 has entered m (0.45 to
* 1.0 ns after the input edge), with its new code, and holds it for four
* periods. load_now loads (5, 12) from 3 ns and (15, 31) from 13 ns with the
* line empty.
"""

PULSES = """\
* ---------------------------------------------------------------------------
* Pulses of the line
* ---------------------------------------------------------------------------

* A loop with pass L = (T + 2L - T) / 2. P0 enters m at the start of each
* period and first rises with it. The first pass leaves a at L - (a to x)
* - (x to m), so that the window after a is the real one whatever L is, and
* first falls as the recirculation gate fires. In the period that loads, P1
* reaches a after the new code's m to a time if that is shorter.
"""

MARKERS = """\
* ---- markers, not connected to the latch ------------------------------------
* lat0 and lat1: the first and second pass in the lattice (m rise to a fall),
* fin0 and fin1: in the fine line (a rise to x rise), through like buffers
"""

LATCH = """\
Xblat0   lat0     slat0   vlogic vss sg13g2_buf_1
Xblat1   lat1     slat1   vlogic vss sg13g2_buf_1
Xbfin0   fin0     sfin0   vlogic vss sg13g2_buf_1
Xbfin1   fin1     sfin1   vlogic vss sg13g2_buf_1
Cmk0     lat0     vss 5f
Cmk1     lat1     vss 5f
Cmk2     fin0     vss 5f
Cmk3     fin1     vss 5f

* ---------------------------------------------------------------------------
* Latch and its loads
* ---------------------------------------------------------------------------

Xdut
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ load load_now a x first
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ en0 en1 en2 en3 en4 en5 en6 en7
+ en8 en9 en10 en11 en12 en13 en14 en15
+ vdd vss code_latch

* sel0 drives a lattice unit, idle, the others its select inputs' gate
* capacitance (select inverter and both select nands, 5.8 um of gate)
Xunit0   vss vss sel0 fo0 ro0 tf0 tr0 vdd vss lattice_unit
"""

LINE_LOADS = """\
* the fine line's latch and the half and full replica units on a, steer's
* recirculation and feedback gates on x, steer's wire on m and first
Ca       a        vss 5f
Cx       x        vss 3f
Cm       m        vss 8f
Cfirst   first    vss 2f

* ---- corner figures, read back by the measurements ---------------------------
Vpfwd    pfwd     0 {lfwd*1e9}
Vpstep   pstep    0 {lstep*1e9}
Vpma0    pma0     0 {lma0*1e9}
Rpfwd    pfwd     0 1k
Rpstep   pstep    0 1k
Rpma0    pma0     0 1k
"""

SAVED = ("v(vdd) v(pfwd) v(pstep) v(pma0) v(xdut.open_sel0) v(xdut.open_sel) v(xdut.open_en) "
         "v(xdut.arm) v(xdut.done) v(xdut.due) v(xdut.take) v(xdut.lq) v(xdut.passed) "
         "v(xdut.exit) v(xdut.take_b) v(xdut.open_sel0_b) v(xdut.open_sel_b) v(xdut.open_en_b) "
         "v(xdut.take_b) v(m) v(a) v(x) v(first) v(load) v(load_now) v(lat0) v(lat1) v(fin0) v(fin1)")

CONTROL_START = """\
run
meas tran vdd_level find v(vdd) at=2n
let half = vdd_level / 2
let lo = 0.1 * vdd_level
let hi = 0.9 * vdd_level
let lattice = v(lat0) + v(lat1)
let fineline = v(fin0) + v(fin1)
let min_sel_margin_ps = 1e6
let min_en_margin_ps = 1e6
let loads_once = 0
"""

CONTROL_CORNER = """\
meas tran fwd_ns find v(pfwd) at=2n
meas tran step_ns find v(pstep) at=2n
meas tran ma0_ns find v(pma0) at=2n
"""


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def buffer(instance, output, node):
    return f"{instance:<6} {output:<9} {node:<5} vlogic vss sg13g2_buf_1"


def deck():
    all_cases = cases()
    lines = HEADER.splitlines() + [""]
    lines += code_sources(all_cases)
    lines += strobe_sources(all_cases)
    lines.append("")
    lines += [buffer(f"Xbc{bit}", f"coarse{bit}", f"lc{bit}") for bit in range(16)]
    lines += [buffer(f"Xbf{bit}", f"fine{bit}", f"lf{bit}") for bit in range(16)]
    lines += ["Xbload  load      lload  vlogic vss sg13g2_buf_1",
              "Xbnow   load_now  lnow   vlogic vss sg13g2_buf_1", ""]

    trains = pass_sources(all_cases)
    lines += PULSES.splitlines() + [""]
    for name in ("m", "a", "x", "first"):
        lines += trains[name]
    lines += ["",
              "Xbm      m        sm      vlogic vss sg13g2_buf_1",
              "Xba      a        sa      vlogic vss sg13g2_buf_1",
              "Xbx      x        sx      vlogic vss sg13g2_buf_1",
              "Xbfirst  first    sfirst  vlogic vss sg13g2_buf_1", ""]
    lines += MARKERS.splitlines() + [""]
    for name in ("lat0", "lat1", "fin0", "fin1"):
        lines += trains[name]
    lines.append("")
    lines += LATCH.splitlines()
    lines += [f"{f'Csel{bit}':<7} {f'sel{bit}':<7} vss 6.5f" for bit in range(1, 16)]
    lines.append("* each en drives the fine line's slice inputs, taken as 4 fF of gate")
    lines += [f"{f'Cen{bit}':<7} {f'en{bit}':<6} vss 4f" for bit in range(16)]
    lines += LINE_LOADS.splitlines() + [""]

    lines += [f".tran 50p {ns(all_cases[-1]['end'] + TAIL)}", "", ".control", "set num_threads=1"]
    lines.append("save " + SAVED + " " + " ".join(f"v(sel{bit})" for bit in range(16)) + " "
                 + " ".join(f"v(en{bit})" for bit in range(16)))
    lines += CONTROL_START.splitlines()
    for bus, name in (("sel", "selword"), ("en", "enword")):
        lines.append(f"let {name} = " + " + ".join(
            f"(v({bus}{bit}) gt half)*{1 << bit}" for bit in range(16)))
    lines += CONTROL_CORNER.splitlines() + [""]
    lines += load_now_lines()
    for case in all_cases:
        lines += case_lines(case)

    lines += [f"let cases = {len(all_cases)}", "echo cases = $&cases"]
    lines += [f"echo {name} = $&{name}" for name in
              ("loads_once", "min_sel_margin_ps", "min_en_margin_ps",
               "min_sel_clear_ps", "min_en_clear_ps")]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(deck())
