#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# code_latch_tb.py  Writes the code latch load window testbench
# ---------------------------------------------------------------------------

import sys

COMMAND = "make build/blocks/code_latch_tb.sp"

# ---------------------------------------------------------------------------
# Line timing at each corner
# ---------------------------------------------------------------------------

# model_measured.txt of the model bench on the merged core, one run a corner
# (signoff sim signoff/dcc.toml model --corner CORNER), in ns. pass is m to
# m at a code, entry the input edge to P0 at m, logic the input edge to a
# logic output.
MEASURED = {
    "slow": {
        "pass": {(0, 0): 0.6993712, (1, 0): 0.9283317, (1, 8): 0.9856049, (1, 16): 1.054186,
                 (1, 24): 1.10399, (2, 0): 1.162632, (8, 0): 2.590476, (15, 0): 4.26543},
        "m_to_a": 0.1998884, "x_to_m": 0.1678882, "pulse": 0.3027493, "x_pulse": 0.3239786,
        "entry": 0.3812084, "logic": 0.7921911,
    },
    "typical": {
        "pass": {(0, 0): 0.4880692, (1, 0): 0.6519526, (1, 8): 0.6931948, (1, 16): 0.7418207,
                 (1, 24): 0.7771301, (2, 0): 0.8189786, (8, 0): 1.838183, (15, 0): 3.030163},
        "m_to_a": 0.14204, "x_to_m": 0.1196836, "pulse": 0.2116489, "x_pulse": 0.231438,
        "entry": 0.2725751, "logic": 0.5669404,
    },
    "fast": {
        "pass": {(0, 0): 0.3513839, (1, 0): 0.4725278, (1, 8): 0.5018507, (1, 16): 0.539271,
                 (1, 24): 0.564985, (2, 0): 0.5951935, (8, 0): 1.340674, (15, 0): 2.212795},
        "m_to_a": 0.1040831, "x_to_m": 0.08788935, "pulse": 0.1538382, "x_pulse": 0.1676869,
        "entry": 0.2003711, "logic": 0.4128168,
    },
}

# the sign-off header's supply tells the corner, as in the other block testbenches
CORNER_CODES = {"slow": 1, "typical": 2, "fast": 3}
FINE_CODES = 32

# first falls about two returns after x, once P1 has entered m (line bench,
# loads in flight, every corner)
FIRST_AFTER_X = 2.0


def pass_ns(corner, coarse, fine=0):
    """Pass at a code: coarse by straight lines between the measured codes, fine by code 1's shape."""
    table = MEASURED[corner]["pass"]
    known = sorted(c for c, f in table if f == 0)
    if not 0 <= coarse <= 15 or not 0 <= fine < FINE_CODES:
        raise ValueError(f"code ({coarse}, {fine}) out of range")
    low = max(c for c in known if c <= coarse)
    high = min((c for c in known if c > coarse), default=None)
    if high is None:
        low, high = known[-2], known[-1]
    step = (table[(high, 0)] - table[(low, 0)]) / (high - low)
    base = table[(low, 0)] + (coarse - low) * step
    shape = sorted((f, table[(1, f)]) for c, f in table if c == 1) + [(FINE_CODES, table[(2, 0)])]
    for (f0, p0), (f1, p1) in zip(shape, shape[1:]):
        if f0 <= fine <= f1:
            share = (p0 + (fine - f0) * (p1 - p0) / (f1 - f0) - table[(1, 0)]) / (table[(2, 0)] - table[(1, 0)])
            return base + share * step
    raise ValueError(f"fine code {fine} not in the measured shape")


def coarse_step_ns(corner, coarse):
    return pass_ns(corner, min(coarse + 1, 15)) - pass_ns(corner, min(coarse + 1, 15) - 1)


def line_timing(corner, code):
    """m to a, a to x and the pass at a code, in ns."""
    figures = MEASURED[corner]
    coarse, fine = code
    lattice = figures["m_to_a"] + pass_ns(corner, coarse) - pass_ns(corner, 0)
    whole = pass_ns(corner, coarse, fine)
    return {"m_to_a": lattice, "a_to_x": whole - lattice - figures["x_to_m"], "pass": whole}


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

FREQUENCIES = (500, 300)                       # MHz, before the code is picked
DIFFERENCES = (-0.6, -0.3, 0.0, 0.3, 0.6)      # 2L - T at the old code, ns
PERIOD_RANGE = (1.9, 3.5)                      # 500 MHz + 5 % to 300 MHz - 5 %, ns
# The carries above pick codes of 2 and more, where P1 reaches the changed
# unit a few forward steps after m. Units 0 and 1 have the shortest windows,
# so the line bench's loads in flight at the short codes are run as well, at
# the shortest period; their 2L - T is below -0.5 ns.
SHORT_PAIRS = (((0, 31), (2, 0)), ((1, 31), (3, 0)))
MERGE_CLEARANCE = 0.45                         # P1 leaves m before the next P0, as in the line bench, ns
REFERENCE_WINDOW = 0.2                         # a node follows its source edge within this, ns
WARM_PERIODS = 2
PERIODS_A_CASE = 6                             # load rises in period 2, P0 of period 3 takes it
LOAD_PERIOD = 2
LOAD_HIGH = 2                                  # periods; half a logic cycle, as the logic drives it
ARCHITECTURE_LOGIC = 1.0                       # ns, latest logic output after an input edge
START = 22.0                                   # first case's load_now, ns
NOW_CODES = ((3.0, (5, 12)), (13.0, (15, 31)))  # load_now time, code
NOW_WIDTH = 8.0
CASE_NOW = 1.2                                 # load_now before each case, ns
CASE_GAP = 0.3                                 # after load_now falls, ns
CLEAR = 0.3                                    # after the last pass has left x, ns
TAIL = 1.0


def carry_pair(coarse, up):
    """The tracking carry: one sel bit and every fine bit change."""
    low, high = (coarse, FINE_CODES - 1), (coarse + 1, 0)
    return (low, high) if up else (high, low)


def pick_codes(corner, frequency, difference, up):
    """Old and new code and the period: the old code's pass nearest (T + 2L - T) / 2."""
    wanted = (1e3 / frequency + difference) / 2
    best = None
    for coarse in range(15):
        old, new = carry_pair(coarse, up)
        period = 2 * pass_ns(corner, *old) - difference
        if not PERIOD_RANGE[0] <= period <= PERIOD_RANGE[1]:
            continue
        miss = abs(pass_ns(corner, *old) - wanted)
        if best is None or miss < best[0]:
            best = (miss, old, new, period)
    if best is None:
        raise ValueError(f"no carry at {corner} for {frequency} MHz and {difference:+.1f} ns")
    return best[1:]


def cases(corner):
    figures = MEASURED[corner]
    delays = (figures["logic"] - figures["entry"], ARCHITECTURE_LOGIC - figures["entry"])
    result = []
    for frequency in FREQUENCIES:
        for difference in DIFFERENCES:
            for up in (True, False):
                old, new, period = pick_codes(corner, frequency, difference, up)
                result.append(dict(index=len(result), frequency=frequency, difference=difference, up=up,
                                   old=old, new=new, period=period, short=False,
                                   delay=delays[(len(result) + len(result) // 2) % 2]))
    for low, high in SHORT_PAIRS:
        for up in (True, False):
            old, new = (low, high) if up else (high, low)
            period = max(PERIOD_RANGE[0], max(pass_ns(corner, *old), pass_ns(corner, *new)) + MERGE_CLEARANCE)
            result.append(dict(index=len(result), frequency=1e3 / period,
                               difference=2 * pass_ns(corner, *old) - period, up=up,
                               old=old, new=new, period=period, short=True,
                               delay=delays[(len(result) + len(result) // 2) % 2]))
    return result


def schedule(corner):
    """Cases with their times: load_now, input periods and the load, in ns."""
    figures = MEASURED[corner]
    when = START
    result = []
    for case in cases(corner):
        case = dict(case)
        case["now"] = when
        first = when + CASE_NOW + CASE_GAP
        case["edges"] = [first + number * case["period"] for number in range(PERIODS_A_CASE)]
        case["load"] = case["edges"][LOAD_PERIOD] + case["delay"]
        case["load_end"] = case["edges"][LOAD_PERIOD + LOAD_HIGH] + case["delay"]
        # codes of the first and second pass in each period
        taken = LOAD_PERIOD + 1
        case["codes"] = [(case["old"] if n <= taken else case["new"], case["old"] if n < taken else case["new"])
                         for n in range(PERIODS_A_CASE)]
        # the taking period's first pass and P1, against which the load is judged
        edge = case["edges"][taken]
        first, second = line_timing(corner, case["old"]), line_timing(corner, case["new"])
        a0 = edge + first["m_to_a"]
        x0 = a0 + first["a_to_x"]
        m1 = x0 + figures["x_to_m"]
        case["times"] = {"m0_fall": edge + figures["pulse"], "a0": a0, "x0": x0, "m1": m1,
                         "a1": m1 + second["m_to_a"]}
        last = case["edges"][-1]
        case["end"] = last + 2 * line_timing(corner, case["new"])["pass"] + figures["x_pulse"]
        when = case["end"] + CLEAR
        result.append(case)
    return result


def coarse_bus(code):
    return [int(i < code) for i in range(16)]


def fine_bus(code):
    # bit 15 picks the pair, bits 0 to 14 are a thermometer of code mod 16
    return [int(i < code % 16) for i in range(15)] + [code >> 4]


def word(bits):
    return sum(bit << i for i, bit in enumerate(bits))


def label(case):
    direction = "up" if case["up"] else "dn"
    if case["short"]:
        return f"short{min(case['old'], case['new'])[0]}_{direction}"
    sign = "dm" if case["difference"] < 0 else "dp"
    return f"f{case['frequency']}_{sign}{round(abs(case['difference']) * 10)}_{direction}"


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

EDGE = 0.03                                    # ns


def pwl(name, node, pulses, per_line=4):
    points = [(0.0, 0)]
    for rise, fall in sorted(pulses):
        if rise <= points[-1][0]:
            raise ValueError(f"{name}: pulse at {rise:.4f} ns overlaps the one before")
        points += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    text = [f"{t:.4f}n {'{vdd}' if level else '0'}" for t, level in points]
    lines = [f"{name:<9} {node:<8} 0 PWL("]
    lines += ["+ " + " ".join(text[i:i + per_line]) for i in range(0, len(text), per_line)]
    lines[-1] += ")"
    return lines


def levels(name, node, changes):
    """A code bit from (time, level) changes, the first at time 0."""
    points = [(0.0, changes[0][1])]
    for time, bit in changes[1:]:
        if bit != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, bit)]
    text = [f"{t:.4f}n {'{vdd}' if level else '0'}" for t, level in points]
    lines = [f"{name:<9} {node:<8} 0 PWL("]
    lines += ["+ " + " ".join(text[i:i + 8]) for i in range(0, len(text), 8)]
    lines[-1] += ")"
    return lines


def trains(corner):
    """Pulse trains of the line for one corner."""
    figures = MEASURED[corner]
    width, x_width, back = figures["pulse"], figures["x_pulse"], figures["x_to_m"]
    names = ("m", "a", "x", "first")
    result = {name: [] for name in names}
    for case in schedule(corner):
        for edge, (one, two) in zip(case["edges"], case["codes"]):
            first, second = line_timing(corner, one), line_timing(corner, two)
            a0 = edge + first["m_to_a"]
            x0 = a0 + first["a_to_x"]
            m1 = x0 + back
            a1 = m1 + second["m_to_a"]
            x1 = a1 + second["a_to_x"]
            result["m"] += [(edge, edge + width), (m1, m1 + width)]
            result["a"] += [(a0, a0 + width), (a1, a1 + width)]
            result["x"] += [(x0, x0 + x_width), (x1, x1 + x_width)]
            result["first"].append((edge, x0 + FIRST_AFTER_X * back))
    return result


def controls(corner):
    """load, load_now and the code bus for one corner."""
    now = [(time, time + NOW_WIDTH) for time, _ in NOW_CODES]
    code_changes = [(0.0, NOW_CODES[0][1])] + [(time, code) for time, code in NOW_CODES[1:]]
    load = []
    for case in schedule(corner):
        now.append((case["now"], case["now"] + CASE_NOW))
        code_changes += [(case["now"] - 0.1, case["old"]), (case["load"], case["new"])]
        load.append((case["load"], case["load_end"]))
    return now, load, code_changes


def corner_sources(corner):
    lines = []
    pulses = trains(corner)
    for name in ("m", "a", "x", "first"):
        lines += pwl(f"Vp{name}", f"s{name}", pulses[name])
    now, load, code_changes = controls(corner)
    lines += pwl("Vload", "lload", load)
    lines += pwl("Vnow", "lnow", now)
    for bit in range(16):
        lines += levels(f"Vcoarse{bit}", f"lc{bit}",
                        [(time, coarse_bus(code[0])[bit]) for time, code in code_changes])
    for bit in range(16):
        lines += levels(f"Vfine{bit}", f"lf{bit}",
                        [(time, fine_bus(code[1])[bit]) for time, code in code_changes])
    return lines


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def case_lines(corner, case):
    k = case["index"]
    unit = case["old"][0] if case["up"] else case["new"][0]
    start, end = case["edges"][0], case["end"]
    times = case["times"]
    window = f"from={start:.4f}n to={end:.4f}n"
    sample = f"{end:.4f}n"
    sel = f"v(sel{unit})"
    if case["up"]:
        sel_start, sel_end = f"{sel}=lo rise=1", f"{sel}=hi rise=last"
        en_start, en_end, en_far = "v(en0)=hi fall=1", "v(en0)=lo fall=last", "v(en15)=lo fall=last"
    else:
        sel_start, sel_end = f"{sel}=hi fall=1", f"{sel}=lo fall=last"
        en_start, en_end, en_far = "v(en0)=lo rise=1", "v(en0)=hi rise=last", "v(en15)=hi rise=last"
    # P0 leaves the unit's forward gates and P1 reaches them this much after m
    forward = coarse_step_ns(corner, unit) / 2 * unit
    name = label(case)
    once, sel_margin, sel_clear = f"once_{name}", f"sel_margin_ps_{name}", f"sel_clear_ps_{name}"
    en_margin, en_clear = f"en_margin_ps_{name}", f"en_clear_ps_{name}"
    measured = [f"ss{k}", f"se{k}", f"sc1_{k}", f"scl_{k}", f"es{k}", f"ee{k}", f"ef{k}", f"ec1_{k}",
                f"ecl_{k}", f"fc1_{k}", f"fcl_{k}", f"sw{k}", f"ew{k}", f"ra{k}", f"rm0_{k}", f"rx{k}",
                f"rm1_{k}", f"ra1_{k}"]
    # the first pass and P1 as the latch sees them, behind the drivers of m,
    # a and x, each found within a window that opens just before its source
    # edge and closes before the next pulse on that node
    def edge(name, node, kind, at):
        return f"  meas tran {name} when v({node})=half {kind}=1 from={at - 0.02:.4f}n to={at + REFERENCE_WINDOW:.4f}n"
    kind = "shortest period" if case["short"] else f"{1e3 / case['period']:.0f} MHz"
    lines = [
        f"  * case {k}: {kind}, 2L - T = {case['difference']:+.2f} ns, "
        f"{case['old']} to {case['new']}, unit {unit}",
        "  let " + " = -1\n  let ".join(measured) + " = -1",
        f"  meas tran ss{k} when {sel_start} {window}",
        f"  meas tran se{k} when {sel_end} {window}",
        f"  meas tran sc1_{k} when {sel}=half cross=1 {window}",
        f"  meas tran scl_{k} when {sel}=half cross=last {window}",
        f"  meas tran es{k} when {en_start} {window}",
        f"  meas tran ee{k} when {en_end} {window}",
        f"  meas tran ef{k} when {en_far} {window}",
        f"  meas tran ec1_{k} when v(en0)=half cross=1 {window}",
        f"  meas tran ecl_{k} when v(en0)=half cross=last {window}",
        f"  meas tran fc1_{k} when v(en15)=half cross=1 {window}",
        f"  meas tran fcl_{k} when v(en15)=half cross=last {window}",
        f"  meas tran sw{k} find selword at={sample}",
        f"  meas tran ew{k} find enword at={sample}",
        edge(f"ra{k}", "a", "rise", times["a0"]),
        edge(f"rm0_{k}", "m", "fall", times["m0_fall"]),
        edge(f"rx{k}", "x", "rise", times["x0"]),
        edge(f"rm1_{k}", "m", "rise", times["m1"]),
        edge(f"ra1_{k}", "a", "rise", times["a1"]),
        # a measurement that failed keeps the -1 set above, which no case can reach
        f"  let found{k} = (ss{k} gt 0) * (se{k} gt 0) * (es{k} gt 0) * (ee{k} gt 0) * (ef{k} gt 0)"
        f" * (sc1_{k} gt 0) * (ec1_{k} gt 0) * (fc1_{k} gt 0) * (sw{k} ge 0) * (ew{k} ge 0)"
        f" * (ra{k} gt 0) * (rm0_{k} gt 0) * (rx{k} gt 0) * (rm1_{k} gt 0) * (ra1_{k} gt 0)",
        f"  let {sel_margin} = found{k} * (rm1_{k} + {forward:.4f}e-9 - se{k}) * 1e12 - (1 - found{k}) * 1e6",
        f"  let {sel_clear} = found{k} * (ss{k} - max(rm0_{k} + {forward:.4f}e-9, ra{k})) * 1e12"
        f" - (1 - found{k}) * 1e6",
        f"  let {en_margin} = found{k} * (ra1_{k} - max(ee{k}, ef{k})) * 1e12 - (1 - found{k}) * 1e6",
        f"  let {en_clear} = found{k} * (es{k} - rx{k}) * 1e12 - (1 - found{k}) * 1e6",
        # once: each bit moves once, to the new code, and has settled before P1 reaches it
        f"  let {once} = found{k} * (abs(sc1_{k} - scl_{k}) lt 1e-13) * (abs(ec1_{k} - ecl_{k}) lt 1e-13)"
        f" * (abs(fc1_{k} - fcl_{k}) lt 1e-13)"
        f" * (abs(sw{k} - {word(coarse_bus(case['new'][0]))}) lt 0.5)"
        f" * (abs(ew{k} - {word(fine_bus(case['new'][1]))}) lt 0.5)"
        f" * ({sel_margin} gt 0) * ({en_margin} gt 0)",
        f"  echo {once} = $&{once}",
        f"  echo {sel_margin} = $&{sel_margin}",
        f"  echo {sel_clear} = $&{sel_clear}",
        f"  echo {en_margin} = $&{en_margin}",
        f"  echo {en_clear} = $&{en_clear}",
        f"  let loads_once = loads_once + {once}",
        f"  let min_sel_margin_ps = min(min_sel_margin_ps, {sel_margin})",
        f"  let min_en_margin_ps = min(min_en_margin_ps, {en_margin})",
        f"  let min_sel_clear_ps = min(min_sel_clear_ps, {sel_clear})",
        f"  let min_en_clear_ps = min(min_en_clear_ps, {en_clear})",
        "",
    ]
    return lines


def load_now_lines():
    (first, code1), (second, code2) = NOW_CODES
    sample1, sample2 = f"{first + NOW_WIDTH + 0.5:.4f}n", f"{second + NOW_WIDTH + 0.5:.4f}n"
    return [
        f"* load_now: {code1} with the line empty, then {code2}, and its delay",
        "let now1_sel = -1",
        "let now1_en = -1",
        "let now2_sel = -1",
        "let now2_en = -1",
        "let now_rise = -1",
        "let now_sel14 = -1",
        "let now_en15 = -1",
        f"meas tran now1_sel find selword at={sample1}",
        f"meas tran now1_en find enword at={sample1}",
        f"meas tran now2_sel find selword at={sample2}",
        f"meas tran now2_en find enword at={sample2}",
        f"let load_now_errors = (abs(now1_sel - {word(coarse_bus(code1[0]))}) gt 0.5)"
        f" + (abs(now1_en - {word(fine_bus(code1[1]))}) gt 0.5)"
        f" + (abs(now2_sel - {word(coarse_bus(code2[0]))}) gt 0.5)"
        f" + (abs(now2_en - {word(fine_bus(code2[1]))}) gt 0.5)",
        "echo load_now_errors = $&load_now_errors",
        "meas tran now_rise when v(load_now)=half rise=2",
        f"meas tran now_sel14 when v(sel14)=hi rise=1 from={second:.4f}n",
        f"meas tran now_en15 when v(en15)=hi rise=1 from={second:.4f}n",
        "let now_found = (now_rise gt 0) * (now_sel14 gt 0) * (now_en15 gt 0)",
        "let load_now_to_code_ps = now_found * (max(now_sel14, now_en15) - now_rise) * 1e12"
        " + (1 - now_found) * 1e6",
        "echo load_now_to_code_ps = $&load_now_to_code_ps",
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

* Generated into the build folder by tools/code_latch_tb.py, never committed:
*   {COMMAND}

.include ../../analog/code_latch.sp
.include sg13g2_stdcell.spice

.param corner_slow = {{vdd < 1.17}}
.param corner_fast = {{vdd > 1.23}}
.option method=trap

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* ramped from 0 V so that every latch starts from a resolved state; the kit
* buffers that stand for the logic and for steer have their own supply
Vdd      vdd       0 PWL(0 0 1n {{vdd}})
Vlogic   vlogic    0 PWL(0 0 1n {{vdd}})
Vss      vss       0 0
Vcorner  pcorner   0 {{corner_slow ? 1 : (corner_fast ? 3 : 2)}}
Rcorner  pcorner   0 1k
"""

TIMING = """\
* ---------------------------------------------------------------------------
* Line, load and codes at the corner
* ---------------------------------------------------------------------------

* The pulses at m, a and x follow the model bench's measured line at the
* corner (m to a, a to x, x to m and the pass at each code). Each case loads
* the old code with load_now into an empty line, then runs six input periods
* at T = 2L - (2L - T) of the old code, so that T stays put over the load as
* the loop's input does. load rises in period 2 as long after P0 entered m
* as the measured logic path, or as the 1.0 ns that the logic is allowed,
* and stays high for two periods. P0 of period 3 takes it: its first pass
* runs at the old code, its second pass and the later periods at the new.
* first falls two returns after x, once P1 has entered m, as on the core.
* Each load is judged against the times of that first pass and its P1.
"""

LATCH = """\
Xbm      m        sm      vlogic vss sg13g2_buf_1
Xba      a        sa      vlogic vss sg13g2_buf_1
Xbx      x        sx      vlogic vss sg13g2_buf_1
Xbfirst  first    sfirst  vlogic vss sg13g2_buf_1
Xbload   load     lload   vlogic vss sg13g2_buf_1
Xbnow    load_now lnow    vlogic vss sg13g2_buf_1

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
"""

SAVED = "v(vdd) v(pcorner) v(m) v(a) v(x) v(first) v(load) v(load_now)"

CONTROL_START = """\
run
rusage time
meas tran vdd_level find v(vdd) at=2n
meas tran corner_code find v(pcorner) at=2n
let half = vdd_level / 2
let lo = 0.1 * vdd_level
let hi = 0.9 * vdd_level
let loads_once = 0
let min_sel_margin_ps = 1e6
let min_en_margin_ps = 1e6
let min_sel_clear_ps = 1e6
let min_en_clear_ps = 1e6
"""


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck():
    lines = HEADER.splitlines() + [""] + TIMING.splitlines() + [""]
    for number, corner in enumerate(("slow", "fast", "typical")):
        lines.append(".if (corner_slow)" if corner == "slow" else
                     ".elseif (corner_fast)" if corner == "fast" else ".else")
        lines += corner_sources(corner)
    lines += [".endif", ""]
    lines += [f"Xbc{bit:<6} coarse{bit:<3} lc{bit:<5} vlogic vss sg13g2_buf_1" for bit in range(16)]
    lines += [f"Xbf{bit:<6} fine{bit:<5} lf{bit:<5} vlogic vss sg13g2_buf_1" for bit in range(16)]
    lines += LATCH.splitlines()
    lines += [f"{f'Csel{bit}':<8} {f'sel{bit}':<8} vss 6.5f" for bit in range(1, 16)]
    lines.append("* each en drives the fine line's slice inputs, taken as 4 fF of gate")
    lines += [f"{f'Cen{bit}':<8} {f'en{bit}':<8} vss 4f" for bit in range(16)]
    lines += LINE_LOADS.splitlines() + [""]

    stop = max(schedule(corner)[-1]["end"] for corner in MEASURED) + TAIL
    lines += [f".tran 50p {stop:.4f}n", "", ".control", "set num_threads=1"]
    lines.append("save " + SAVED + " " + " ".join(f"v(sel{bit})" for bit in range(16)) + " "
                 + " ".join(f"v(en{bit})" for bit in range(16)))
    lines += CONTROL_START.splitlines()
    for bus, name in (("sel", "selword"), ("en", "enword")):
        lines.append(f"let {name} = " + " + ".join(
            f"(v({bus}{bit}) gt half)*{1 << bit}" for bit in range(16)))
    lines.append("")
    lines += load_now_lines()
    for corner in ("slow", "typical", "fast"):
        lines.append(f"if corner_code eq {CORNER_CODES[corner]}")
        lines.append(f"  let cases = {len(cases(corner))}")
        for case in schedule(corner):
            lines += case_lines(corner, case)
        lines.append("end")
    lines += ["echo cases = $&cases"]
    lines += [f"echo {name} = $&{name}" for name in
              ("loads_once", "min_sel_margin_ps", "min_en_margin_ps", "min_sel_clear_ps", "min_en_clear_ps")]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def summary():
    """Cases of each corner, one a line."""
    rows = []
    for corner in MEASURED:
        for case in schedule(corner):
            rows.append(f"{corner:8s} {label(case):16s} {1e3 / case['period']:4.0f} MHz "
                        f"{case['old']} -> {case['new']}  load {case['delay']:.3f} ns after P0")
    return "\n".join(rows) + "\n"


if __name__ == "__main__":
    sys.stdout.write(summary() if sys.argv[1:] == ["--cases"] else deck())
