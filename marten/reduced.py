# ---------------------------------------------------------------------------
# reduced.py  Pass-path core with the other blocks as their loads
# ---------------------------------------------------------------------------

import math
import re

from marten.bench import ROOT
from marten.deck import CODE_OUTPUTS, core_instance
from marten.waveform import edge_times

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("rppd", "rhigh", "rsil", "cap_cmim")
SUPPLIES = {"vdd", "vss", "0"}

# ---------------------------------------------------------------------------
# Loads of the removed blocks
# ---------------------------------------------------------------------------

# Each load keeps, by instance name, the devices of its block whose gates sit
# on the pass path's nets, and what those devices need to switch as they do
# in the block. Nets in ties are held at the level they keep while a pulse
# passes with no load requested, no acquisition and the TDC clock low.


class Load:
    def __init__(self, block, keep, ties=None, models=None):
        self.block = block
        self.name = f"{block}_load"
        self.keep = list(keep)
        self.ties = dict(ties or {})
        self.models = dict(models or {})


LOADS = [
    # TDC flop: the input stage on its tap and the precharge stage on n1.
    # With tdc_clk low nothing after n2 moves.
    Load("tdc_flop", ["XMP1A", "XMP1B", "XMN1", "XMP2", "XMN2A", "XMN2B"]),

    # detector: the gates on ref, fb and clear. The flops stand armed (the
    # arm gates' hold inputs low) and the seen window open (div_n high).
    Load("pfd", ["XMUAP1", "XMUAP2", "XMUAN1", "XMUAN2", "XMUSP1", "XMUSP2", "XMUSN1", "XMUSN2",
                 "XMDAP1", "XMDAP2", "XMDAN1", "XMDAN2", "XMDSP1", "XMDSP2", "XMDSN1", "XMDSN2",
                 "XMSSP1", "XMSSP2", "XMSSN1", "XMSSN2", "XMSDP1", "XMSDP2", "XMSDN1", "XMSDN2",
                 "XMSLP", "XMSLN", "XMRKP", "XMRKN", "CW_clear"],
         ties={"hold_arm_up": "vss", "hold_arm_dn": "vss", "div_n": "vdd"}),

    # toggle flop inside the divider: its local clock on clk_in and the
    # master's input gate
    Load("toggle_flop", ["XMPC1", "XMPC2", "XMNC1", "XMNC2", "XMPC3", "XMNC3",
                         "XMPI1", "XMPI2", "XMNI2", "XMNI1"]),

    # divider: the clock inputs of its two flops on clk_in
    Load("clock_div4", ["Xhalf", "Xquarter"], ties={"half": "vss", "same": "vss"},
         models={"toggle_flop": "toggle_flop_load"}),

    # code latch: every register bit with its enable gates, held at the code
    # by load_now as in the core, and the latch's inputs on a, x and first.
    # Nothing is armed (load low), so take and the states behind it idle.
    Load("code_latch",
         ["xfirsti", "xnowi", "xai", "xap", "xlq", "xarms", "xpas", "xdues", "xduec", "xexs", "xtks",
          "xen0n", "xen0p", "xen1n", "xen1p", "xens0", "xens", "xenep", "xenen",
          "xsel0a", "xsel0b", "xsel0c", "XMT15"] + [f"xsel{j}" for j in range(1, 15)] + [f"xen{j}" for j in range(16)]
         + ["cw_en0n", "cw_en0p", "cw_en1n", "cw_en1p", "cw_enrn", "cw_enen", "cw_enep",
            "cw_a", "cw_ap", "cw_x", "cw_first"] + [f"cw_sel{j}" for j in range(16)] + [f"cw_en{j}" for j in range(16)],
         ties={"due_b": "vdd", "due": "vss", "done_b": "vdd", "armed": "vss", "passed": "vss", "exit": "vss",
               "exit_b": "vdd", "take": "vss", "take_b": "vdd"}),
]

# models that the reduced core gives the core's instances. The toggle flop
# and the output buffer stay whole: with the toggle flop as its clock and
# pass gates and no output buffer, the pass at code 0 came out 0.57 ps long
# beside the whole core (typical).
SWAPS = {"coarse_line": "coarse_path", "code_latch": "code_latch_load", "pfd": "pfd_load",
         "clock_div4": "clock_div4_load"}

# The duty core keeps the detector whole as well, because its input paths
# set what calibration leaves of the duty
DUTY_SWAPS = {block: model for block, model in SWAPS.items() if block != "pfd"}
CORES = {"dcc_line": SWAPS, "dcc_duty": DUTY_SWAPS}


class ReducedError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

def _joined(text):
    return re.sub(r"\n\+", " ", text)


def subckt(text, name):
    """Ports and element lines (comments dropped) of one .subckt."""
    lines = _joined(text).splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for follow in lines[index + 1:]:
                head = follow.split()[:1]
                if head and head[0].lower() == ".ends":
                    return [w for w in words[2:] if "=" not in w], body
                if head and not head[0].startswith("*"):
                    body.append(follow.strip())
            raise ReducedError(f"subcircuit {name} has no .ends")
    raise ReducedError(f"no subcircuit {name} in the netlist")


def element(line):
    """(name, nets, model) of an instance or capacitor line."""
    words = [w for w in line.split() if "=" not in w]
    if words[0][0] in "xX":
        return words[0], words[1:-1], words[-1]
    if words[0][0] in "cCrR":
        return words[0], words[1:3], None
    raise ReducedError(f"element {words[0]} is neither an instance nor a capacitor")


def _rename(line, ties, models):
    words = line.split()
    name, nets, model = element(line)
    out = [words[0]] + [ties.get(net, net) for net in nets]
    rest = words[1 + len(nets):]
    if model is not None:
        rest = [models.get(model, model)] + rest[1:]
    return " ".join(out + rest)


# ---------------------------------------------------------------------------
# Loads and the reduced core
# ---------------------------------------------------------------------------

def load_subckt(text, load):
    """The load as a subcircuit with its block's ports, from the block's netlist."""
    ports, body = subckt(text, load.block)
    by_name = {element(line)[0]: line for line in body}
    missing = [name for name in load.keep if name not in by_name]
    if missing:
        raise ReducedError(f"{load.block} has no {', '.join(missing)}")
    kept = [_rename(by_name[name], load.ties, load.models) for name in load.keep]
    unused = [net for net in load.ties if not any(net in element(by_name[n])[1] for n in load.keep)]
    if unused:
        raise ReducedError(f"{load.name}: tied nets {unused} are on no kept device")
    undriven = undriven_inputs(kept, ports)
    if undriven:
        raise ReducedError(f"{load.name}: {', '.join(sorted(undriven))} driven by nothing kept")
    return "\n".join([f".subckt {load.name} {' '.join(ports)}", *kept, f".ends {load.name}", ""])


def undriven_inputs(lines, ports):
    """Gate nets of the kept devices that no port, rail or kept output drives.

    A MOS device drives its drain and source. A subcircuit instance drives
    the net before its two supply nets, which is the output of every gate
    and register bit of the project.
    """
    driven = set(ports) | SUPPLIES
    read = set()
    for line in lines:
        name, nets, model = element(line)
        if model is None:
            continue
        if model in MOS:
            driven.update((nets[0], nets[2]))
            read.add(nets[1])
        else:
            driven.add(nets[-3])
            read.update(nets[:-3])
    return read - driven


def swap_models(text, name, new_name, swaps):
    """A copy of a subcircuit with the models of its instances swapped."""
    ports, body = subckt(text, name)
    lines = [f".subckt {new_name} {' '.join(ports)}"]
    for line in body:
        _, _, model = element(line)
        lines.append(_rename(line, {}, swaps) if model in swaps else line)
    lines.append(f".ends {new_name}")
    return "\n".join(lines) + "\n"


def reduced_cells(leaves, swaps=None, name="dcc_line"):
    """Subcircuits of a reduced core, dcc_line by default, after the leaf cells.

    leaves is the leaf netlist that the deck includes; the parents are read
    from analog/. The reduced core has the ports of dcc_core.
    """
    parents = {part: (ROOT / "analog" / f"{part}.sp").read_text() for part in ("coarse_line", "code_latch",
                                                                             "dcc_core")}
    sources = {"tdc_flop": leaves, "pfd": leaves, "toggle_flop": leaves, "clock_div4": leaves,
               "code_latch": parents["code_latch"]}
    parts = [load_subckt(sources[load.block], load) for load in LOADS]
    parts.append(swap_models(parents["coarse_line"], "coarse_line", "coarse_path", {"tdc_flop": "tdc_flop_load"}))
    parts.append(swap_models(parents["dcc_core"], "dcc_core", name, CORES[name] if swaps is None else swaps))
    return "\n".join(parts)


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------

PIN_LOAD = ("rwire", "cwire", "cload")
TWIN = "r_"                    # net prefix of the reduced core beside the whole one


def deck_cells(cells, core):
    """A deck's cells, with the reduced core's subcircuits after them where it is used."""
    if core == "dcc_core":
        return cells
    if core not in ("dcc_line", "dcc_duty", "twin"):
        raise ReducedError(f"unknown core {core!r}")
    return cells + "\n" + reduced_cells(cells, name="dcc_duty" if core == "dcc_duty" else "dcc_line")


def pin_load(fixture):
    """The output pin load of a fixture."""
    return "".join(line + "\n" for line in fixture.splitlines() if line.startswith(PIN_LOAD))


def deck_cores(core, bias, vdd):
    """Instances of the deck: xdut, and for the twin xred, the reduced core beside the whole.

    The twin runs both cores from the same sources, each through its own
    kit buffers, so that they share one time grid. Its vectors are xdut's
    and xred's.
    """
    if core in ("dcc_core", "dcc_line", "dcc_duty"):
        return core_instance().replace(" dcc_core", f" {core}")
    if core != "twin":
        raise ReducedError(f"unknown core {core!r}")
    words = core_instance().replace("\n+", " ").split()
    nets = [net if net in ("vdd", "0") else TWIN + net for net in words[1:-1]]
    lines = [core_instance(),
             "* the reduced core beside it, on its own clock, reset and code buffers",
             f"rclk{TWIN}x clk_src {TWIN}clk_drv 100",
             f"xclkbuf{TWIN}x {TWIN}clk_in {TWIN}clk_drv vddl 0 sg13g2_buf_8",
             f"cw_clk{TWIN}x {TWIN}clk_in 0 10f",
             f"xrstbuf{TWIN}x {TWIN}rst_n rst_src vddl 0 sg13g2_buf_1"]
    lines += [f"xb{TWIN}{name} {TWIN}{name} l_{name} vddl 0 sg13g2_buf_1" for name in CODE_OUTPUTS]
    lines.append("xred " + " ".join(nets) + " dcc_line")
    lines.append(f".ic v(xred.vbn)={bias[0]:.4f} v(xred.vbp)={bias[1] - vdd:.4f}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Device counts
# ---------------------------------------------------------------------------

def device_count(text, top):
    """MOS devices of a subcircuit, its instances flattened."""
    joined = _joined(text)
    bodies = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)", joined, re.M | re.I):
        name = match.group(1)
        if name not in bodies:
            bodies[name] = subckt(joined, name)[1]
    counts = {}

    def count(name, stack=()):
        if name in stack:
            raise ReducedError(f"subcircuit {name} instantiates itself")
        if name not in counts:
            total = 0
            for line in bodies[name]:
                _, _, model = element(line)
                if model in MOS:
                    total += 1
                elif model is not None and model not in PASSIVES:
                    if model not in bodies:
                        raise ReducedError(f"{name} instantiates {model}, which is not in the netlist")
                    total += count(model, stack + (name,))
            counts[name] = total
        return counts[name]

    if top not in bodies:
        raise ReducedError(f"no subcircuit {top} in the netlist")
    return count(top)


def core_devices(cells):
    """MOS devices of the whole core, the reduced one and the two side by side."""
    parents = "".join((ROOT / "analog" / f"{name}.sp").read_text() for name in ("coarse_line", "code_latch",
                                                                              "dcc_core"))
    text = cells + parents + reduced_cells(cells)
    whole, line = device_count(text, "dcc_core"), device_count(text, "dcc_line")
    return {"dcc_core": whole, "dcc_line": line, "twin": whole + line}


# ---------------------------------------------------------------------------
# Agreement with the whole core
# ---------------------------------------------------------------------------

def twin_passes(wave, vdd, windows):
    """Passes in ns of the whole core (xdut) and the reduced one (xred) in a twin deck.

    windows holds (code, start, stop), one input pulse each; m must rise
    exactly twice in every window.
    """
    tables = {}
    for core, vector in (("dcc_core", "v(xdut.m)"), ("dcc_line", "v(xred.m)")):
        if vector not in wave:
            raise ReducedError(f"no {vector} in the twin deck's waveform")
        rises = edge_times(wave["time"], wave[vector], vdd / 2, "rise")
        table = {}
        for code, start, stop in windows:
            inside = rises[(rises >= start) & (rises < stop)]
            if inside.size != 2:
                raise ReducedError(f"{core}: {inside.size} rises at m for code {code}, two expected")
            table[code] = float(inside[1] - inside[0]) * 1e9
        tables[core] = table
    return tables


def agreement(reduced, whole):
    """Largest difference in ps between the passes of the two decks, and its code.

    Both map codes to passes in ns; every code of the whole core must be in
    the reduced deck's table and both must be finite.
    """
    if not whole:
        raise ReducedError("no pass of the whole core to compare")
    worst = None
    for code, value in whole.items():
        if code not in reduced:
            raise ReducedError(f"no pass of the reduced deck at code {code}")
        ours = reduced[code]
        if not (isinstance(value, (int, float)) and isinstance(ours, (int, float))
                and math.isfinite(value) and math.isfinite(ours)):
            raise ReducedError(f"pass at code {code} is {ours!r} reduced, {value!r} whole")
        difference = (ours - value) * 1e3
        if worst is None or abs(difference) > abs(worst[0]):
            worst = (difference, code)
    return worst
