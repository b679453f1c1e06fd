# ---------------------------------------------------------------------------
# jitter_deck.py  Short pass-path deck with charge kicks
# ---------------------------------------------------------------------------

import re

from marten import reduced
from marten.bench import ROOT, BenchError
from marten.core import CORE
from marten.deck import EDGE
from marten.line_plan import CODE_LEAD, NOW_DELAY, NOW_WIDTH, upper_pass

# Units of the short lattice. At coarse code 2 units 0 and 1 pass, unit 2
# turns and units 3 and 4 carry the loads that units 1 and 2 see in the
# line; code 3 is run as well, for the coarse step.
UNITS = 5
DECK_COARSE = 2
SWAPS = dict(reduced.SWAPS, coarse_line="coarse_short")
GAP = 0.2e-9                  # idle after a pulse's second pass
# Slots of the kick run follow the pass measured in the reference run: two
# passes and this much for the second pass to leave through fb and the fine
# line to recover, about a third of a typical pass longer than lock spacing
CLEARANCE = 0.4e-9
HIGH = 0.4e-9                 # input high time


# ---------------------------------------------------------------------------
# Short core
# ---------------------------------------------------------------------------

def short_coarse(text, units=UNITS):
    """coarse_line with its first units only, the last one's return input tied low.

    The TDC flops and wire loads of the dropped units' nodes go with them.
    """
    lines = re.sub(r"\n\+", " ", text).splitlines()
    inside, kept, found = False, [], 0
    dropped = {f"f{j}" for j in range(units, CORE.units)} | {f"r{j}" for j in range(units, CORE.units)}
    dropped |= {f"tapf{j}" for j in range(units, CORE.units)} | {f"tapr{j}" for j in range(units, CORE.units)}
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1] == "coarse_line":
            inside = True
        if not inside:
            continue
        match = re.fullmatch(r"xu(\d+)", head)
        if match:
            index = int(match.group(1))
            if index >= units:
                continue
            found += 1
            if index == units - 1:
                words[2] = "vss"
            line = " ".join(words)
        elif words and not head.startswith("*") and head != ".subckt" and head != ".ends":
            if dropped & set(words[1:3]):
                continue
        kept.append(line)
        if head == ".ends":
            break
    if found != units:
        raise BenchError(f"coarse_line: {found} of {units} units found")
    return "\n".join(kept) + "\n"


def short_load(load, units):
    """The code latch's load without the select bits of the dropped units."""
    if load.block != "code_latch":
        return load
    dropped = {f"xsel{j}" for j in range(units, CORE.units)} | {f"cw_sel{j}" for j in range(units, CORE.units)}
    dropped.add(f"XMT{CORE.units - 1}")
    return reduced.Load(load.block, [name for name in load.keep if name not in dropped], load.ties, load.models)


def path_cells(cells, units=UNITS):
    """The reduced core's loads, the short lattice and dcc_path after the leaf cells."""
    parents = {part: (ROOT / "analog" / f"{part}.sp").read_text() for part in ("coarse_line", "code_latch",
                                                                             "dcc_core")}
    sources = {"tdc_flop": cells, "pfd": cells, "toggle_flop": cells, "clock_div4": cells,
               "code_latch": parents["code_latch"]}
    parts = [reduced.load_subckt(sources[load.block], short_load(load, units)) for load in reduced.LOADS]
    parts.append(reduced.swap_models(short_coarse(parents["coarse_line"], units), "coarse_line", "coarse_short",
                                     {"tdc_flop": "tdc_flop_load"}))
    parts.append(reduced.swap_models(parents["dcc_core"], "dcc_core", "dcc_path", SWAPS))
    return cells + "\n" + "\n".join(parts)


# ---------------------------------------------------------------------------
# Slots
# ---------------------------------------------------------------------------

class Slots:
    """One isolated input pulse a slot; a code change waits CODE_LEAD for the latch."""

    def __init__(self, corner, codes, start=2.3e-9, lengths=None):
        """lengths maps a code to its slot; by default twice the line's upper pass estimate."""
        self.codes = list(codes)
        self.edges, self.windows = [], []
        self.bus, self.now = [(0.0, *self.codes[0])], [(0.0, 0), (1.0e-9, 1), (1.0e-9 + NOW_WIDTH, 0)]
        when, previous = start, self.codes[0]
        for code in self.codes:
            if code != previous:
                self.bus.append((when, *code))
                self.now += [(when + NOW_DELAY, 1), (when + NOW_DELAY + NOW_WIDTH, 0)]
                when += CODE_LEAD
                previous = code
            length = lengths[code] if lengths else 2 * upper_pass(corner, *code) + GAP
            self.edges.append(when)
            self.windows.append((when, when + length))
            when += length
        self.stop = when

    def clock(self, vdd):
        points = ["0 0"]
        for edge in self.edges:
            points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {vdd}",
                       f"{edge + HIGH:.6e} {vdd}", f"{edge + HIGH + EDGE:.6e} 0"]
        return (f"vclk clk_src 0 pwl({' '.join(points)})\n"
                "rclk clk_src clk_drv 100\n"
                "xclkbuf clk_in clk_drv vddl 0 sg13g2_buf_8\n"
                "cw_clk clk_in 0 10f\n")

    def controls(self):
        return {"load": [(0.0, 0)], "load_now": self.now, "run": [(0.0, 1)], "acquire": [(0.0, 0)],
                "bias_en": [(0.0, 1)]}


# ---------------------------------------------------------------------------
# Kicks
# ---------------------------------------------------------------------------

KICK_RISE = 1e-12             # each kick is a 3 ps trapezoid of current


def kick_source(name, node, when, charge):
    """Current into node (charge in coulombs) centred on when."""
    peak = charge / (2 * KICK_RISE)
    start = when - 1.5 * KICK_RISE
    points = [(start, 0.0), (start + KICK_RISE, peak), (start + 2 * KICK_RISE, peak), (start + 3 * KICK_RISE, 0.0)]
    text = " ".join(f"{t:.7e} {i:.6e}" for t, i in points)
    return f"ik_{name} 0 {node} pwl(0 0 {text})"


# ---------------------------------------------------------------------------
# Device noise deck
# ---------------------------------------------------------------------------

NOISE_LENGTH = 0.13e-6
NOISE_FREQUENCY = 1e9          # inside the white floor, above the flicker corner
SPECTRUM = (1e3, 1e10)


def noise_grid(vdd):
    vgs = [0.3, 0.45, 0.6, 0.75, 0.9, 1.05, vdd]
    vds = [0.05, 0.2, 0.4, 0.6, 0.8, 1.0, vdd]
    return vgs, vds


def noise_deck(header, vdd):
    """One 1 um lv nmos and pmos each, drain current noise over a grid of bias points.

    Each drain is held by a source through a 0 V sense source, and a 1 V/A
    transresistance turns the drain current into the output, so the output
    noise is S_id and the gain from the gate is gm.
    """
    vgs, vds = noise_grid(vdd)
    device = "w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u"
    lines = [
        "lv device drain current noise", header,
        f"vsup sup 0 {vdd}",
        "vgn gn 0 dc 1.2 ac 1",
        "vdn dn 0 dc 0.6",
        "vsn dn nd 0",
        f"xn nd gn 0 0 sg13_lv_nmos {device}",
        "hn outn 0 vsn 1",
        "vgp gp 0 dc 0 ac 1",
        "vdp dp 0 dc 0.6",
        "vsp dp pd 0",
        f"xp pd gp sup sup sg13_lv_pmos {device}",
        "hp outp 0 vsp 1",
        ".control",
    ]
    for vg in vgs:
        for vd in vds:
            lines += [
                f"alter vgn dc = {vg}", f"alter vdn dc = {vd}",
                f"alter vgp dc = {vdd - vg:.4f}", f"alter vdp dc = {vdd - vd:.4f}",
                f"noise v(outn) vgn lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                "let sid = onoise_spectrum * onoise_spectrum",
                "let gm = onoise_spectrum / inoise_spectrum",
                f"echo noise nmos {vg} {vd} $&sid $&gm",
                "destroy all",
                f"noise v(outp) vgp lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                "let sid = onoise_spectrum * onoise_spectrum",
                "let gm = onoise_spectrum / inoise_spectrum",
                f"echo noise pmos {vg} {vd} $&sid $&gm",
                "destroy all",
            ]
    # spectra at full gate drive and half supply, for the flicker corner
    lines += [f"alter vgn dc = {vdd}", f"alter vdn dc = {vdd / 2}",
              "alter vgp dc = 0", f"alter vdp dc = {vdd / 2}"]
    for kind in ("n", "p"):
        for frequency in SPECTRUM:
            lines += [
                f"noise v(out{kind}) vg{kind} lin 1 {frequency:g} {frequency:g}",
                "let sid = onoise_spectrum * onoise_spectrum",
                f"echo spectrum {kind}mos {frequency:g} $&sid",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Path deck
# ---------------------------------------------------------------------------

TRTOL = 1
MAX_STEP = "10p"


def path_deck(setup, bias, slots, name, vectors, kicks=()):
    from marten.deck import code_sources, core_instance, fixture, preset_bias
    vdd = setup.vdd
    return "\n".join([
        "pass path with charge kicks, isolated pulses",
        setup.header(), path_cells(setup.cells()), fixture(vdd), slots.clock(vdd),
        core_instance().replace(" dcc_core", " dcc_path"),
        code_sources(vdd, slots.bus, slots.controls()), preset_bias(vdd, *bias),
        *kicks,
        f".option method=trap klu trtol={TRTOL}",
        f".tran 1p {slots.stop:.4e} 0 {MAX_STEP}",
        ".control", "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(f"v({vector})" for vector in vectors),
        ".endc", ".end", ""])


def core_instance_words():
    from marten.deck import core_instance
    return core_instance().replace("\n+", " ").split()


# ---------------------------------------------------------------------------
# Fine line deck
# ---------------------------------------------------------------------------

# The fine line with the coarse line's replica points, a driven by a lattice
# return gate, and the loads of the fine line testbench on a, x and the TDC
# copies. Its nets carry the path deck's names (xdut.a, xdut.xcoarse.hf,
# xdut.xfine.sum), so that its kicks and the path deck's read alike.
DRIVE = ROOT / "benches" / "blocks" / "fine_line_drive.sp"
DRIVE_PARTS = ("nand_high", "tap", "gate_input")
DRIVE_LOADS = ("xca1", "xta", "cwa", "xtla", "xtlh", "xtlb", "cwla", "cwlh", "cwlb",
               "xsx", "xrecirc", "xfeed", "xcx", "xtx", "cwx")
REPLICA = ("xmpr1a", "xmpr1b", "xmnr1a", "xmnr1b", "xmpr2a", "xmpr2b", "xmnr2a", "xmnr2b",
           "xmpr3a", "xmpr3b", "xmnr3a", "xmnr3b", "xmpr4a", "xmpr4b", "xmnr4a", "xmnr4b",
           "cw_hf", "cw_h", "cw_b", "cw_bf")
FINE_SOURCE = 1e3             # source impedance of the drive and the enables, as the testbench has
FINE_EDGE = 40e-12
FINE_START = 1.0e-9
FINE_LEAD = 0.3e-9            # idle before a code's first pulse, for its enables to settle


def _lines(text, names):
    lines = re.sub(r"\n\+", " ", text).splitlines()
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() in names and words[0].lower() not in found:
            found[words[0].lower()] = line
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"lines {missing[:4]} not found")
    return [found[name] for name in names]


def fine_cells():
    """Subcircuits of the fine line deck: the drive's gates, the replica and fine_path."""
    drive = DRIVE.read_text()
    parts = []
    for name in DRIVE_PARTS:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n", drive)
        if not match:
            raise BenchError(f"{DRIVE.name} has no subcircuit {name}")
        parts.append(match.group(0))
    replica = _lines((ROOT / "analog" / "coarse_line.sp").read_text(), REPLICA)
    parts.append("\n".join([".subckt fine_replica a h b vdd vss", *replica, ".ends fine_replica", ""]))
    loads = [line.replace(" 0 ", " vss ") for line in _lines(drive, DRIVE_LOADS)]
    enables = " ".join(f"en{j}" for j in range(CORE.fine_bits))
    parts.append("\n".join([
        f".subckt fine_path ia {enables} vbp vbn vdd vss",
        "xga a ia vdd vss nand_high",
        "xcoarse a h b vdd vss fine_replica",
        f"xfine a h b {enables} vbp vbn x la lh lb vdd vss fine_line",
        *loads, ".ends fine_path", ""]))
    return "\n".join(parts)


class FineSlots:
    """One pulse at a a slot; a code change waits FINE_LEAD."""

    def __init__(self, codes, length, width):
        self.codes = list(codes)
        self.edges, self.windows = [], []
        self.changes = [(0.0, self.codes[0])]
        when, previous = FINE_START, self.codes[0]
        for code in self.codes:
            if code != previous:
                self.changes.append((when, code))
                when += FINE_LEAD
                previous = code
            self.edges.append(when)
            self.windows.append((when, when + length))
            when += length
        self.stop = when
        self.width = width

    def sources(self, vdd):
        from marten.core import fine_bits
        from marten.deck import pwl
        points = ["0 {0}".format(vdd)]
        for edge in self.edges:
            points += [f"{edge:.6e} {vdd}", f"{edge + FINE_EDGE:.6e} 0",
                       f"{edge + self.width:.6e} 0", f"{edge + self.width + FINE_EDGE:.6e} {vdd}"]
        lines = [f"vsrc src 0 pwl({' '.join(points)})", f"rsrc src ia {FINE_SOURCE:g}"]
        for bit in range(CORE.fine_bits):
            schedule = [(when, fine_bits(code[1])[bit]) for when, code in self.changes]
            lines.append(f"ve{bit} c{bit} 0 pwl({pwl(schedule, vdd)})")
            lines.append(f"re{bit} c{bit} en{bit} {FINE_SOURCE:g}")
        return "\n".join(lines) + "\n"


def fine_deck(setup, bias, slots, name, vectors, kicks=()):
    from marten.deck import RAMP
    vdd = setup.vdd
    enables = " ".join(f"en{j}" for j in range(CORE.fine_bits))
    return "\n".join([
        "fine line with charge kicks, isolated pulses",
        setup.header(), setup.cells(), fine_cells(),
        f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})",
        slots.sources(vdd),
        "xbias vdd vbp vbn vdd 0 bias_ref",
        f"xdut ia {enables} vbp vbn vdd 0 fine_path",
        f".ic v(vbn)={bias[0]:.4f} v(vbp)={bias[1] - vdd:.4f}",
        *kicks,
        f".option method=trap klu trtol={TRTOL}",
        f".tran 1p {slots.stop:.4e} 0 {MAX_STEP}",
        ".control", "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(f"v({vector})" for vector in vectors),
        ".endc", ".end", ""])
