#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fine_line.py  Layout of the fine interpolating line
# ---------------------------------------------------------------------------
"""Draws analog/fine_line.sp as one row of devices between two channels.

Every device keeps its schematic size. Sources and drains rise on Metal2 into
the upper channel and gates fall into the lower one, each channel holding one
Metal3 track a net. A net that is both a gate and a source or drain crosses
the row once, on its own Metal2 column. The sixteen slices form one array in
the row, wired inside it, with the latches at its left end and the detector
at its right.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import gdstk

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
PSD      = (14, 0)
NWELL    = (31, 0)
METAL1   = (8, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

# ---------------------------------------------------------------------------
# Rules used here (um)
# ---------------------------------------------------------------------------

CONT_SIZE     = 0.16
CONT_SPACE    = 0.18
CONT_IN_ACTIV = 0.07
CONT_TO_GATE  = 0.11
PAD           = 0.30          # contact pad of a narrow device
PAD_TO_GATE   = 0.07          # gate to the widened pad
GATE_OVER     = 0.18          # gate past the channel
M1_WIDTH      = 0.21          # Metal1 that also holds a Via1
M1_MIN_TOP    = 0.45          # Metal1 column height, for its minimum area
VIA           = 0.19
VIA_END       = 0.05
M2_WIDTH      = 0.20
TRACK_WIDTH   = 0.20
TRACK_PITCH   = 0.42
TRACK_MIN     = 0.80          # a track's shortest length, for Metal3's area
COLUMN_PITCH  = 0.42          # Metal2 columns
ACTIV_GAP     = 0.25
WELL_GAP      = 1.00          # NMOS to PMOS Activ, across the well's edge
NWELL_OVER    = 0.31
PSD_OVER      = 0.30          # pSD past a PMOS gate (pSD.i)
FINGER_MAX    = 1.50          # tallest finger, so that the row stays low
TAP_EVERY     = 8             # devices between substrate or well taps

# gate contact below the channel
GATE_CONT_TOP = -0.30
GATE_PAD_TOP  = GATE_CONT_TOP + 0.07
GATE_M1_TOP   = -0.20
GATE_M1_BOT   = -0.66


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def read_schematic(path):
    """Devices of the subcircuit, in file order, with their nets and sizes."""
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports, devices = None, {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].upper().startswith("XM"):
            size = dict(word.split("=") for word in words[6:])
            devices[words[0]] = dict(
                kind="p" if words[5].endswith("pmos") else "n",
                d=words[1], g=words[2], s=words[3], b=words[4],
                w=to_um(size["w"]), l=to_um(size["l"]))
        elif words[0].upper().startswith("XR"):
            size = dict(word.split("=") for word in words[5:])
            devices[words[0]] = dict(kind="r", a=words[1], b=words[2], bulk=words[3],
                                     w=to_um(size["w"]), l=to_um(size["l"]))
    if ports is None:
        sys.exit(f"no subcircuit in {path}")
    return ports, devices


def to_um(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    if not match:
        sys.exit(f"unreadable size {value}")
    return float(match.group(1))


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Each element is drawn with its first contact column at x and returns its
# width, its columns up (net at x) and down, and the height of its Metal1.

class Element:
    def __init__(self, kind, width, up, down, top, activ, bottom=GATE_M1_BOT, box=None):
        self.kind, self.width, self.up, self.down = kind, width, up, down
        self.top, self.activ, self.bottom = top, activ, bottom
        # Activ's extent (x0, y0, x1, y1), for the well and the implant
        self.box = box if box is not None or activ is None else (activ[0], 0, activ[1], activ[2])


def contact_column(cell, x, height, narrow):
    """Contacts, Metal1 and the Via1 at the top of one source or drain."""
    if narrow:
        rect(cell, CONT, x - 0.08, 0.07, x + 0.08, 0.23)
    else:
        count = max(1, int((height - 2 * CONT_IN_ACTIV + CONT_SPACE + 1e-6)
                           / (CONT_SIZE + CONT_SPACE)))
        total = count * CONT_SIZE + (count - 1) * CONT_SPACE
        y = snap((height - total) / 2)
        for _ in range(count):
            rect(cell, CONT, x - 0.08, y, x + 0.08, y + CONT_SIZE)
            y += CONT_SIZE + CONT_SPACE
    top = max(height, M1_MIN_TOP)
    rect(cell, METAL1, x - M1_WIDTH / 2, 0, x + M1_WIDTH / 2, top)
    rect(cell, VIA1, x - VIA / 2, top - VIA_END - VIA, x + VIA / 2, top - VIA_END)
    return top


def gate_contact(cell, x, length):
    """Poly pad, contact, Metal1 and Via1 of a gate, below the channel."""
    half = max(length, PAD) / 2
    rect(cell, GATPOLY, x - half, GATE_PAD_TOP - PAD, x + half, GATE_PAD_TOP)
    rect(cell, CONT, x - 0.08, GATE_CONT_TOP - CONT_SIZE, x + 0.08, GATE_CONT_TOP)
    rect(cell, METAL1, x - M1_WIDTH / 2, GATE_M1_BOT, x + M1_WIDTH / 2, GATE_M1_TOP)
    rect(cell, VIA1, x - VIA / 2, GATE_CONT_TOP - 0.175, x + VIA / 2, GATE_CONT_TOP + 0.015)


def mos(cell, x, device):
    """One transistor, in fingers of at most FINGER_MAX."""
    # bodies are drawn as the well and the substrate, tied to vdd and vss
    if device["b"] != ("vdd" if device["kind"] == "p" else "vss"):
        sys.exit(f"a body on {device['b']} cannot be drawn in the shared well or substrate")
    fingers = max(1, math.ceil(device["w"] / FINGER_MAX - 1e-9))
    width = snap(device["w"] / fingers)
    length = device["l"]
    narrow = width < PAD
    if narrow:
        pitch = PAD / 2 + PAD_TO_GATE + length + PAD_TO_GATE + PAD / 2
        gap = PAD / 2 + PAD_TO_GATE
    else:
        pitch = CONT_SIZE + 2 * CONT_TO_GATE + length
        gap = CONT_SIZE / 2 + CONT_TO_GATE
    columns = [x + k * pitch for k in range(fingers + 1)]
    gates = [c + gap + length / 2 for c in columns[:-1]]

    # active area
    if narrow:
        middle = PAD / 2
        for c in columns:
            rect(cell, ACTIV, c - PAD / 2, 0, c + PAD / 2, PAD)
        rect(cell, ACTIV, columns[0], middle - width / 2, columns[-1], middle + width / 2)
        channel = (middle - width / 2, middle + width / 2)
        height = PAD
    else:
        rect(cell, ACTIV, columns[0] - PAD / 2, 0, columns[-1] + PAD / 2, width)
        channel = (0, width)
        height = width

    # gates, joined below the channel
    for g in gates:
        rect(cell, GATPOLY, g - length / 2, GATE_PAD_TOP, g + length / 2, channel[1] + GATE_OVER)
    if fingers > 1:
        rect(cell, GATPOLY, gates[0] - length / 2, GATE_PAD_TOP - PAD,
             gates[-1] + length / 2, GATE_PAD_TOP)
    middle_gate = gates[len(gates) // 2]
    gate_contact(cell, middle_gate, length)

    # sources and drains
    up, top = [], 0
    for k, c in enumerate(columns):
        top = max(top, contact_column(cell, c, height, narrow))
        up.append((c, device["s"] if k % 2 == 0 else device["d"]))

    if device["kind"] == "p":
        rect(cell, PSD, columns[0] - PAD / 2 - PSD_OVER, -PSD_OVER,
             columns[-1] + PAD / 2 + PSD_OVER, height + PSD_OVER)
    return Element(device["kind"], columns[-1] - x, up, [(middle_gate, device["g"])], top,
                   (columns[0] - PAD / 2, columns[-1] + PAD / 2, height))


def tap(cell, x, kind, net):
    """A substrate tie (ptap) or a well tie (ntap), one contact high."""
    rect(cell, ACTIV, x - PAD / 2, 0, x + PAD / 2, M1_MIN_TOP)
    top = contact_column(cell, x, M1_MIN_TOP, False)
    if kind == "ptap":
        rect(cell, PSD, x - PAD / 2 - 0.1, -0.1, x + PAD / 2 + 0.1, M1_MIN_TOP + 0.1)
    return Element(kind, 0, [(x, net)], [], top, (x - PAD / 2, x + PAD / 2, M1_MIN_TOP))


def resistor(cell, x, device):
    """rppd laid along the row, its heads as the kit's cell draws them."""
    body, width = device["l"], device["w"]
    left = x + 0.28              # body start, past the left head's contact column
    right = left + body
    rect(cell, GATPOLY, left - 0.43, 0, right + 0.43, width)
    rect(cell, CONT, left - 0.36, 0.07, left - 0.20, width - 0.07)
    rect(cell, CONT, right + 0.20, 0.07, right + 0.36, width - 0.07)
    heads = [left - 0.28, right + 0.28]
    for h in heads:
        rect(cell, METAL1, h - 0.15, 0.02, h + 0.15, width - 0.02)
        rect(cell, VIA1, h - VIA / 2, width / 2 - VIA / 2, h + VIA / 2, width / 2 + VIA / 2)
    rect(cell, PSD, left - 0.61, -0.18, right + 0.61, width + 0.18)
    rect(cell, SALBLOCK, left, -0.20, right, width + 0.20)
    rect(cell, EXTBLOCK, left - 0.61, -0.18, right + 0.61, width + 0.18)
    rect(cell, EXTBLOCK, left, -0.20, right, width + 0.20)
    rect(cell, POLYRES, left, 0, right, width)
    top = width - 0.02
    return Element("r", heads[1] - x, [(heads[0], device["a"]), (heads[1], device["b"])], [],
                   top, None)


# ---------------------------------------------------------------------------
# Slices
# ---------------------------------------------------------------------------
# The slices stand side by side, each a vertical strip (sum, v, c, pu, b, w,
# sum) over its current source. sen, sln and vbp are poly lines across every
# strip, sen and sln strapped on Metal3 at every fourth gap, and sum is two
# Metal1 lines along the strips' ends, taken up at both ends of the array.
# en and enb of each slice leave on Metal2 columns beside its strip, and pu
# reaches the current source on a Metal2 column over the strip.

SLICE_PITCH = 2.35
SIDE        = 0.725           # en and enb columns beside the strip
STRAP_EVERY = 4               # slices between straps of sen and sln

# heights below the top of the array
Y_SUM_TOP = -0.15
Y_SEN     = -0.54
Y_EN      = -1.02
Y_PU      = -1.305
Y_ENB     = -1.59
Y_SLN     = -2.07
Y_SUM_BOT = -2.46
Y_DRAIN   = -3.00
Y_VBP     = -3.255
Y_SOURCE  = -3.51
Y_TIE     = -4.30


def slice_array(cell, x, y0, devices):
    count = 16
    first = x + 2.2                     # strip of slice 0, past the end columns
    strips = [first + k * SLICE_PITCH for k in range(count)]
    last = strips[-1]
    up, down = [], []
    v, u = devices["XMP_v0"], devices["XMP_u0"]
    width, length = v["w"], v["l"]
    for k in range(count):
        for part in "vcbwu":
            name = f"XMP_{part}{k}"
            if name in devices and name[:5] != "XMP_u" and \
                    (devices[name]["w"], devices[name]["l"]) != (width, length):
                sys.exit(f"{name} differs in size from the rest of the slices")
        if (devices[f"XMP_u{k}"]["w"], devices[f"XMP_u{k}"]["l"]) != (u["w"], u["l"]):
            sys.exit(f"XMP_u{k} differs in size from the other current sources")
        # the array draws these nets as its own lines
        stages, _, _ = slice_stages(devices, k)
        source = devices[f"XMP_u{k}"]
        if (stages[0], stages[1], source["g"], source["s"], source["d"]) != \
                ("sum", "sen", "vbp", "vdd", stages[4]) or \
                (len(stages) > 5 and (stages[7], stages[8]) != ("sln", "sum")):
            sys.exit(f"slice {k} is not wired as the array draws it")
    half_u = u["w"] / 2

    def box(layer, x0, ya, x1, yb):
        rect(cell, layer, x0, y0 + ya, x1, y0 + yb)

    def via1(xc, yc):
        box(VIA1, xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)

    def poly_contact(xc, yc):
        box(GATPOLY, xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
        box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)

    # lines along the array
    line_left, line_right = first - 0.9, last + 0.9
    for yc in (Y_SEN, Y_SLN):
        box(GATPOLY, line_left, yc - length / 2, line_right, yc + length / 2)
        box(METAL3, first - 1.8, yc - TRACK_WIDTH / 2, line_right, yc + TRACK_WIDTH / 2)
    box(GATPOLY, first - 1.45, Y_VBP - u["l"] / 2, last + half_u + 0.18, Y_VBP + u["l"] / 2)
    for yc in (Y_SUM_TOP, Y_SUM_BOT):
        box(METAL1, first - 2.25, yc - 0.105, last + 1.35, yc + 0.105)
    # vdd along the sources, with a well tie under it, so that no PMOS of the
    # array is over 20 um from a tie (LU.a)
    box(METAL1, first - half_u, Y_TIE - 0.2, last + 1.8, Y_SOURCE + 0.105)
    box(ACTIV, first - half_u, Y_TIE - 0.15, last + half_u, Y_TIE + 0.15)
    xc = first - half_u + 0.15
    while xc + 0.08 < last + half_u - 0.07:
        box(CONT, xc - 0.08, Y_TIE - 0.08, xc + 0.08, Y_TIE + 0.08)
        xc += 1.0

    # sen and sln strapped on Metal3, away from sum's Metal1
    # A strap at every gap put 2.2 fF more on sen and 5.3 fF on sln by
    # extraction.
    # Every slice is at most three and a half pitches of poly from a strap,
    # which by an estimate from the poly's sheet resistance adds well under a
    # picosecond.
    for xc in [s + SLICE_PITCH / 2 for s in strips[STRAP_EVERY - 1:-1:STRAP_EVERY]]:
        for yc in (Y_SEN, Y_SLN):
            poly_contact(xc, yc)
            box(METAL1, xc - 0.225, yc - 0.105, xc + 0.225, yc + 0.105)
            via1(xc, yc)
            box(METAL2, xc - M2_WIDTH / 2, yc - 0.37, xc + M2_WIDTH / 2, yc + 0.37)
            box(VIA2, xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)

    for k, xs in enumerate(strips):
        stages, _, _ = slice_stages(devices, k)
        # strip with contacts at sum, pu and sum
        # a slice without a late path (the last) ends at pu
        late = len(stages) > 5
        box(ACTIV, xs - width / 2, Y_SUM_BOT if late else Y_PU, xs + width / 2, Y_SUM_TOP)
        for yc in (Y_SUM_TOP, Y_PU, Y_SUM_BOT) if late else (Y_SUM_TOP, Y_PU):
            box(ACTIV, xs - PAD / 2, yc - PAD / 2, xs + PAD / 2, yc + PAD / 2)
            box(CONT, xs - 0.08, yc - 0.08, xs + 0.08, yc + 0.08)
        box(METAL1, xs - 0.16, Y_PU - 0.145, xs + 0.16, Y_PU + 0.145)
        via1(xs, Y_PU)

        # en to the right of the strip, enb to the left
        for yc, side, net in ((Y_EN, 1, stages[3]), (Y_ENB, -1, stages[5] if len(stages) > 5 else None)):
            if net is None:
                continue
            near = xs - side * (width / 2 + GATE_OVER)
            pad = xs + side * 0.5
            box(GATPOLY, min(near, pad), yc - length / 2, max(near, pad), yc + length / 2)
            poly_contact(xs + side * 0.5, yc)
            column = xs + side * SIDE
            box(METAL1, min(xs + side * 0.37, column + side * 0.145), yc - 0.105,
                max(xs + side * 0.37, column + side * 0.145), yc + 0.105)
            via1(column, yc)
            down.append((column, net, y0 + yc + VIA / 2 + VIA_END))

        # current source below, its drain to pu on Metal2
        box(ACTIV, xs - half_u, Y_SOURCE - 0.15, xs + half_u, Y_DRAIN + 0.15)
        for yc in (Y_DRAIN, Y_SOURCE):
            for xc in (xs - 0.17, xs + 0.17):
                box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        box(METAL1, xs - 0.3, Y_DRAIN - 0.105, xs + 0.3, Y_DRAIN + 0.105)
        via1(xs, Y_DRAIN)
        box(METAL2, xs - M2_WIDTH / 2, Y_DRAIN - VIA / 2 - VIA_END, xs + M2_WIDTH / 2,
            Y_PU + VIA / 2 + VIA_END)

    # ends: sen, sln and sum up and vbp down on the left, sum and vdd up on
    # the right
    sen_x, sln_x, vbp_x = first - 1.65, first - 1.2, first - 1.2
    for xc, yc, net in ((sen_x, Y_SEN, "sen"), (sln_x, Y_SLN, "sln")):
        box(VIA2, xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)
        up.append((xc, net, y0 + yc - VIA / 2 - VIA_END))
    poly_contact(vbp_x, Y_VBP)
    box(METAL1, vbp_x - 0.105, Y_VBP - 0.225, vbp_x + 0.105, Y_VBP + 0.225)
    via1(vbp_x, Y_VBP)
    down.append((vbp_x, "vbp", y0 + Y_VBP + VIA / 2 + VIA_END))
    sum_left, sum_right, vdd_x = first - 2.1, last + 1.2, last + 1.65
    for sum_x in (sum_left, sum_right):
        box(METAL2, sum_x - M2_WIDTH / 2, Y_SUM_BOT - VIA / 2 - VIA_END, sum_x + M2_WIDTH / 2,
            Y_SUM_TOP + VIA / 2 + VIA_END)
        via1(sum_x, Y_SUM_BOT)
        via1(sum_x, Y_SUM_TOP)
        up.append((sum_x, "sum", y0 + Y_SUM_TOP - VIA / 2 - VIA_END))
    via1(vdd_x, Y_SOURCE)
    up.append((vdd_x, "vdd", y0 + Y_SOURCE - VIA / 2 - VIA_END))

    left, right = first - half_u, last + half_u
    rect(cell, PSD, left - PSD_OVER, y0 + Y_SOURCE - 0.15 - PSD_OVER,
         right + PSD_OVER, y0 + Y_SUM_TOP + PAD / 2 + PSD_OVER)
    bottom = y0 + Y_TIE - 0.3
    return Element("p", vdd_x - x, up, down, y0, (left, right, 0.0), bottom=bottom,
                   box=(left, y0 + Y_TIE - 0.15, right, y0 + Y_SUM_TOP + PAD / 2))


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

def plan(devices):
    """The row from left to right: the TDC copies, the edge latches with both
    set stacks next to the copies, the restore, the slice array, the detector
    and width delay, the width resistor and the slice inverters. a, h and b
    stay within the copies and set stacks, sen and sln within the latches,
    restore and array, and sum reaches the restore and the detector from the
    two ends of the array."""
    p_tdc = ["XMP_tar", "XMP_taf", "XMP_tak", "XMP_thr", "XMP_thf", "XMP_thk",
             "XMP_tbr", "XMP_tbf", "XMP_tbk"]
    n_tdc = ["XMN_tas", "XMN_taf", "XMN_tak", "XMN_ths", "XMN_thf", "XMN_thk",
             "XMN_tbs", "XMN_tbf", "XMN_tbk"]
    n_early = ["XMN_dx", "XMN_da", "XMN_dy", "XMN_db", "XMN_pb", "XMN_ps", "XMN_e1", "XMN_e0",
               "XMN_e3", "XMN_e2", "XMN_l1", "XMN_l0", "XMN_l3", "XMN_l2", "XMN_ef", "XMN_ek"]
    p_latch = ["XMP_pb", "XMP_ps", "XMP_er", "XMP_ek", "XMP_ef", "XMP_lf", "XMP_lk", "XMP_lr"]
    n_late = ["XMN_lk", "XMN_lf", "XMN_rb", "XMN_ra"]
    p_slices = [("tap",), ("array",), ("tap",), "XMP_x", "XMP_fw", "XMP_f"]
    n_detector = ["XMN_f", "XMN_fw", "XMN_x", "XMN_s"]
    p_width = ["XMP_s", "XMP_r", "XMP_w", "XMP_d", "XMP_wn"]
    n_width = ["XMN_r", "XMN_w", "XMN_wn", "XMN_d"]
    p_inverters = [f"XMP_i{k}" for k in range(15)]
    n_inverters = [f"XMN_i{k}" for k in range(14, -1, -1)]
    runs = [("p", p_tdc), ("n", n_tdc + n_early), ("p", p_latch), ("n", n_late),
            ("p", p_slices), ("n", n_detector), ("p", p_width), ("n", n_width), ("r", ["XR_w"]),
            ("p", p_inverters), ("n", n_inverters)]

    placed = {name for _, run in runs for name in run if isinstance(name, str)}
    placed |= {f"XMP_{part}{k}" for k in range(16) for part in "cvbwu"}
    missing = set(devices) - placed
    if missing:
        sys.exit(f"devices not placed: {sorted(missing)}")
    return runs


def slice_stages(devices, k):
    """Series chain of slice k: sum, v, pe, c, pu, b, pl, w, sum."""
    v, c = devices[f"XMP_v{k}"], devices[f"XMP_c{k}"]
    stages = [v["d"], v["g"], None, c["g"], c["s"]]
    if f"XMP_b{k}" in devices:
        b, w = devices[f"XMP_b{k}"], devices[f"XMP_w{k}"]
        stages += [b["g"], None, w["g"], w["d"]]
    for part in "vcbw":
        name = f"XMP_{part}{k}"
        if name in devices and (devices[name]["w"], devices[name]["l"]) != (v["w"], v["l"]):
            sys.exit(f"{name} differs in size from the rest of its slice")
    return stages, v["w"], v["l"]


def nets_of(devices, item):
    if item == ("tap",):
        return [], []
    if item == ("array",):
        gates = ["vbp"]
        for k in range(16):
            stages, _, _ = slice_stages(devices, k)
            gates += [net for net in stages[1::2] if net not in gates]
        return ["sen", "sln", "sum", "vdd"], gates
    d = devices[item]
    if d["kind"] == "r":
        return [d["a"], d["b"]], []
    return [d["s"], d["d"]], [d["g"]]


def build(schematic, out, name="fine_line"):
    ports, devices = read_schematic(schematic)
    runs = plan(devices)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(name)

    # nets that cross the row: gates that are also sources, drains or ties
    upper, lower = set(), set()
    for _, run in runs:
        for item in run:
            up, down = nets_of(devices, item)
            upper.update(up)
            lower.update(down)
    upper.update(["vdd", "vss"])
    crossing = upper & lower
    crossed = set()

    elements = []
    previous_kind, previous_right, previous_column = None, None, None
    for kind, run in runs:
        items = list(run) if kind == "r" else [("tap",)] + list(run)
        count, index = 0, 0
        while index < len(items):
            item = items[index]
            index += 1
            # a crossing sits just before the first gate of its net
            _, down = nets_of(devices, item)
            for net in down:
                if net in crossing and net not in crossed:
                    column = previous_column + COLUMN_PITCH
                    elements.append(Element("feed", 0, [(column, net)], [(column, net)], 0, None))
                    crossed.add(net)
                    previous_column = column

            # left edge of the next element, from the last column and Activ
            gap = ACTIV_GAP if previous_kind in (kind, None) else WELL_GAP
            if previous_kind in ("ntap", "ptap") or item == ("tap",):
                gap = max(gap, 0.6)
            if previous_kind == "r" or kind == "r":
                gap = 1.0
            start = 0.0 if previous_right is None else previous_right + gap + PAD / 2
            if previous_column is not None:
                start = max(start, previous_column + COLUMN_PITCH)
            if item == ("tap",):
                element = tap(cell, start, "ntap" if kind == "p" else "ptap",
                              "vdd" if kind == "p" else "vss")
                count = 0
            elif item == ("array",):
                element = slice_array(cell, start, 1.5, devices)
                array_right = element.box[2]
            elif devices[item]["kind"] == "r":
                element = resistor(cell, start, devices[item])
            else:
                element = mos(cell, start, devices[item])
                count += 1
                if count == TAP_EVERY and index < len(items) and items[index] != ("tap",):
                    items.insert(index, ("tap",))
            elements.append(element)
            columns = [stub[0] for stub in element.up + element.down]
            previous_column = max(columns)
            previous_right = element.activ[1] if element.activ else previous_column + 0.45
            previous_kind = element.kind

    # wells, one for each run of PMOS and its well ties
    wells, current = [], None
    for element in elements:
        if element.kind in ("p", "ntap"):
            x0, y0, x1, y1 = element.box
            if current is None:
                current = [x0, y0, x1, y1]
            else:
                current = [current[0], min(current[1], y0), x1, max(current[3], y1)]
        elif element.kind in ("n", "ptap", "r"):
            if current is not None:
                wells.append(current)
                current = None
    if current is not None:
        wells.append(current)
    for x0, y0, x1, y1 in wells:
        rect(cell, NWELL, x0 - NWELL_OVER, min(y0, 0) - NWELL_OVER - 0.2, x1 + NWELL_OVER,
             y1 + NWELL_OVER)

    # one implant over neighbouring PMOS, so that no gap is left between them
    devices_only = [e for e in elements if e.kind != "feed"]
    for left, right in zip(devices_only, devices_only[1:]):
        if left.kind == right.kind == "p":
            low = min(left.activ[2] or PAD, right.activ[2] or PAD)
            rect(cell, PSD, left.activ[1], -PSD_OVER, right.activ[0], low + PSD_OVER)

    route(cell, elements, ports, array_right)
    library.write_gds(out)
    return cell


# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------

# nets that the array carries from end to end, so that a track on each side
# of it is enough
SPLIT_NETS = {"sum"}

# nets given the tracks nearest the row, so that their columns stay short
CRITICAL = ["sum", "sen", "sln", "eq", "lq", "a", "h", "b", "x", "rstn", "dn", "sn", "wide", "wn",
            "late", "lr", "fm", "pr", "e0", "e2", "l0", "l2", "pb", "ps"]


def tracks(columns):
    """First-fit packing of the nets' spans into tracks, critical nets first."""
    spans = {}
    for x, net in columns:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        if high - low < TRACK_MIN:
            middle = (low + high) / 2
            spans[net] = (middle - TRACK_MIN / 2, middle + TRACK_MIN / 2)

    def rank(net):
        base = net.split("/")[0]
        if base in CRITICAL:
            return (0, CRITICAL.index(base), 0)
        local = re.fullmatch(r"(pu|pe|pl|enb)[0-9]+", net)
        return (1 if local else 2, 0, spans[net][0])

    # A critical net keeps the tracks on either side of it empty along its
    # span: Metal3 at the minimum space couples about 0.2 fF/um to each
    # neighbour, and one empty track cuts that to about a third.
    used, assigned = [], {}

    def free(index, low, high):
        return all(low > end + 0.6 or high < start - 0.6 for start, end in used[index])

    for net in sorted(spans, key=rank):
        low, high = spans[net]
        critical = net.split("/")[0] in CRITICAL
        index = 0
        while True:
            while len(used) < index + 2:
                used.append([])
            if free(index, low, high) and \
                    (not critical or ((index == 0 or free(index - 1, low, high))
                                      and free(index + 1, low, high))):
                break
            index += 1
        used[index].append((low, high))
        assigned[net] = index
        if critical:
            for side in (index - 1, index + 1):
                if side >= 0:
                    used[side].append((low, high))
    while used and not used[-1]:
        used.pop()
    return spans, assigned, len(used)


def segment(x, net, array_right):
    """The name of the track that a column of net at x joins."""
    return f"{net}/right" if net in SPLIT_NETS and x > array_right else net


def route(cell, elements, ports, array_right):
    for e in elements:
        e.up = [(stub[0], segment(stub[0], stub[1], array_right)) + tuple(stub[2:]) for stub in e.up]
        e.down = [(stub[0], segment(stub[0], stub[1], array_right)) + tuple(stub[2:])
                  for stub in e.down]
    up = [stub[:2] for e in elements for stub in e.up]
    down = [stub[:2] for e in elements for stub in e.down]
    top = max(e.top for e in elements)
    up_spans, up_track, _ = tracks(up)
    down_spans, down_track, _ = tracks(down)
    upper_base = top + 0.6
    lower_base = min(e.bottom for e in elements) - 0.6

    def upper_y(net):
        return upper_base + up_track[net] * TRACK_PITCH

    def lower_y(net):
        return lower_base - down_track[net] * TRACK_PITCH

    for spans, where in ((up_spans, upper_y), (down_spans, lower_y)):
        for net, (low, high) in spans.items():
            y = where(net)
            rect(cell, METAL3, low - 0.15, y - TRACK_WIDTH / 2, high + 0.15, y + TRACK_WIDTH / 2)

    for e in elements:
        if e.kind == "feed":
            (x, net), = e.up
            y0, y1 = lower_y(net), upper_y(net)
            rect(cell, METAL2, x - M2_WIDTH / 2, y0 - 0.145, x + M2_WIDTH / 2, y1 + 0.145)
            for y in (y0, y1):
                rect(cell, VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            continue
        for stub in e.up:
            x, net = stub[:2]
            y = upper_y(net)
            if len(stub) > 2:
                start = stub[2]
            elif e.kind == "r":
                start = 0.25 - VIA / 2 - VIA_END
            else:
                start = e.top - VIA_END - VIA - VIA_END
            rect(cell, METAL2, x - M2_WIDTH / 2, start, x + M2_WIDTH / 2, y + 0.145)
            rect(cell, VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        for stub in e.down:
            x, net = stub[:2]
            y = lower_y(net)
            end = stub[2] if len(stub) > 2 else GATE_CONT_TOP + 0.015 + VIA_END
            rect(cell, METAL2, x - M2_WIDTH / 2, y - 0.145, x + M2_WIDTH / 2, end)
            rect(cell, VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    # port and probe labels on the tracks
    probes = ["sen", "sln", "sum", "rstn", "dn", "tan", "thn", "tbn"]
    for net in list(ports) + probes:
        if net in up_spans:
            low, high = up_spans[net]
            y = upper_y(net)
        elif net in down_spans:
            low, high = down_spans[net]
            y = lower_y(net)
        else:
            # a port with no device, vbn, gets a labelled piece of its own
            low, high = -2.0, -2.0 + TRACK_MIN
            y = upper_base
            rect(cell, METAL3, low - 0.15, y - TRACK_WIDTH / 2, high + 0.15, y + TRACK_WIDTH / 2)
        x = (low + high) / 2
        rect(cell, METAL3_PIN, x - 0.1, y - TRACK_WIDTH / 2, x + 0.1, y + TRACK_WIDTH / 2)
        cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL3_TEXT[0],
                             texttype=METAL3_TEXT[1]))


def drawn_netlist(schematic, out, name="fine_line"):
    """The schematic without its estimated wire loads, which the drawing
    replaces: the netlist that LVS compares the layout with."""
    kept = [re.sub(r"^(\.subckt|\.ends)\s+fine_line\b", rf"\1 {name}", line)
            for line in Path(schematic).read_text().splitlines()
            if not re.match(r"C[WD]_", line)]
    Path(out).write_text(f"* written by layout/fine_line.py from {schematic}" +
                         " without its estimated wire loads\n" + "\n".join(kept) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default="analog/fine_line.sp")
    parser.add_argument("--out", default="build/layout/fine_line.gds")
    parser.add_argument("--name", default="fine_line", help="name of the top cell and of its subcircuit")
    args = parser.parse_args()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    cell = build(args.schematic, args.out, args.name)
    drawn_netlist(args.schematic, str(Path(args.out).with_suffix(".sp")), args.name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{args.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, written to {args.out}")


if __name__ == "__main__":
    main()
