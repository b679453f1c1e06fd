#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jitter.py  Random jitter estimate of the output falling edge
# ---------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np                                                       # noqa: E402

from marten import jitter as jit                                         # noqa: E402
from marten import jitter_deck as paths                                  # noqa: E402
from marten.bench import BenchError, Setup                               # noqa: E402
from marten.deck import bias_point                                       # noqa: E402
from marten.waveform import WaveformError, edge_times, read_wrdata       # noqa: E402

FREQUENCIES = (300e6, 500e6)
LEVELS = (0.5,)                      # kicks along each edge, fractions of its swing
CHARGE_PER_WIDTH = 0.2e-15 / 1e-6    # kick charge per um of channel on the node
PROBE_MARGIN = 10e-12                # a kick starts this long after the previous kick's probe crossed
PROBE_DELAY = 20e-12                 # and is read no sooner than this after it
FINE_SLOT = 4.0                      # fine line deck slot, in a to x delays of the path deck
LOOKBACK = 0.3e-9                    # longest stage on the path, with margin (the fine line's ramp at the slow corner)
BLOCKS = ("pulse_gen", "merge", "lattice", "fine_line", "return", "toggle_flop", "out_buffer")
PATH_BLOCKS = ("xpulse", "xsteer", "xcoarse", "xfine", "xtoggle", "xout")
# lattice units of the deck at coarse code 2, by the nets they drive
KICK_CODES = ((paths.DECK_COARSE, 0), (paths.DECK_COARSE, 16))
UNIT_NETS = {"first": ("xdut.xcoarse.xu0.", "xdut.xcoarse.f0", "xdut.a"),
             "inner": ("xdut.xcoarse.xu1.", "xdut.xcoarse.f1", "xdut.xcoarse.r1"),
             "turn":  ("xdut.xcoarse.xu2.", "xdut.xcoarse.r2")}


# ---------------------------------------------------------------------------
# Netlist of the path
# ---------------------------------------------------------------------------

def path_devices(setup):
    text = paths.path_cells(setup.cells()).lower()
    words = paths.core_instance_words()
    bodies = re.search(r"(?ims)^\s*\.subckt\s+dcc_path\b([^\n]*(?:\n\+[^\n]*)*)", text)
    if not bodies:
        raise BenchError("no dcc_path in the path deck")
    port_names = [w for w in re.sub(r"\n\+", " ", bodies.group(1)).split() if "=" not in w]
    nets = [w.lower() for w in words[1:-1]]
    if len(port_names) != len(nets):
        raise BenchError(f"dcc_path has {len(port_names)} ports, the core instance {len(nets)} nets")
    devices = jit.flatten(text, "dcc_path", "xdut", dict(zip(port_names, nets)))
    return [d for d in devices if d.name.split(".")[1] in PATH_BLOCKS]


def block_of(net, time, marks, devices):
    """Block that a path node's edge belongs to, from the instance that drives the node."""
    owners = {d.name.split(".")[1] for d in devices if net in (d.drain, d.source)}
    if len(owners) != 1:
        raise BenchError(f"path node {net} is driven from {sorted(owners) or 'nothing'}")
    owner = owners.pop()
    if owner == "xsteer":
        return "merge" if time <= marks["m0"] + 1e-12 else "return"
    if owner == "xcoarse":
        return "lattice" if unit_of(net) else "fine_line"
    return {"xpulse": "pulse_gen", "xfine": "fine_line", "xtoggle": "toggle_flop", "xout": "out_buffer"}[owner]


def unit_of(net):
    for unit, prefix in UNIT_NETS.items():
        if net.startswith(prefix[0]) or net in prefix[1:]:
            return unit
    return None


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def ngspice_seconds(log):
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    return float(match.group(1)) if match else math.nan


def slot_edges(wave, vdd, slots):
    """Input edge and the two rises at m in each slot."""
    clock = edge_times(wave["time"], wave["v(clk_in)"], vdd / 2, "rise")
    rises = edge_times(wave["time"], wave["v(xdut.m)"], vdd / 2, "rise")
    out = []
    for code, (start, stop) in zip(slots.codes, slots.windows):
        edge = clock[(clock >= start) & (clock < stop)]
        inside = rises[(rises >= start) & (rises < stop)]
        if edge.size != 1 or inside.size != 2:
            raise BenchError(f"slot at {start * 1e9:.2f} ns, code {code}: {edge.size} input edges and "
                             f"{inside.size} rises at m, one and two expected")
        out.append((float(edge[0]), float(inside[0]), float(inside[1])))
    return out


def reference(setup, bias, devices):
    """One pulse at each kick code with every path net saved, and the passes.

    The pass one coarse code up is the pass at the first code plus the inner
    unit's forward and return steps, which is what a unit adds.
    """
    nets = sorted({n for d in devices for n in (d.drain, d.gate, d.source) if n not in jit.RAILS})
    vectors = ["clk_in", "clk_out"] + [n for n in nets if n not in ("clk_in", "clk_out")]
    slots = paths.Slots(setup.corner, list(KICK_CODES))
    log = setup.run("reference", paths.path_deck(setup, bias, slots, "reference", vectors))
    wave = read_wrdata(setup.folder / "reference.txt")
    edges = slot_edges(wave, setup.vdd, slots)
    passes = {code: m1 - m0 for code, (_, m0, m1) in zip(KICK_CODES, edges)}
    (edge, _, _), (_, stop) = edges[0], slots.windows[0]
    first = {}
    for net in ("xdut.xcoarse.f0", "xdut.xcoarse.f1", "xdut.xcoarse.r2", "xdut.xcoarse.r1"):
        rises = edge_times(wave["time"], wave[f"v({net})"], setup.vdd / 2, "rise", edge, stop)
        if rises.size == 0:
            raise BenchError(f"{net} does not rise in the first slot")
        first[net] = float(rises[0])
    step = (first["xdut.xcoarse.f1"] - first["xdut.xcoarse.f0"]) + (first["xdut.xcoarse.r1"] - first["xdut.xcoarse.r2"])
    coarse, fine = KICK_CODES[0]
    passes[(coarse + 1, fine)] = passes[KICK_CODES[0]] + step
    return wave, dict(zip(KICK_CODES, zip(edges, slots.windows))), passes, ngspice_seconds(log)


def channel_width(net, devices):
    return sum(d.width for d in devices if net in (d.drain, d.source))


def slot_crossings(wave, vdd, edge, stop):
    """Waveforms of one slot and every net's crossings, times from the input edge."""
    t = wave["time"]
    inside = (t >= edge - 0.1e-9) & (t <= stop)
    local = {name: vector[inside] for name, vector in wave.items()}
    crossing = {name[2:-1]: [(c - edge, s) for c, s in jit.crossings(local["time"], vector, vdd / 2)]
                for name, vector in local.items() if name != "time"}
    local["time"] = local["time"] - edge
    return local, crossing


def plan_kicks(local, crossing, vdd, devices, end, start, block):
    """Path from start to end (net, time, direction), its branches and a kick on each node.

    The start net itself is left out; block(net, time) names a node's block.
    """
    path, sides = jit.trace_path(devices, crossing, *end, LOOKBACK, stop=start)
    if path[0][0] != start:
        raise BenchError(f"the traced path stops at {path[0][0]}, not at {start}")
    branches = jit.trace_sides(devices, crossing, path, sides, LOOKBACK)
    path = path[1:]
    branches = [(net, when, sense, join - 1, fed - 1) for net, when, sense, join, fed in branches]
    kicks = []
    targets = [(net, when, sense, index + 1) for index, (net, when, sense) in enumerate(path)]
    targets += [(net, when, sense, fed + 1) for net, when, sense, _, fed in branches]
    for net, when, sense, first in targets:
        times = jit.level_times(local["time"], local[f"v({net})"], when, sense, vdd, (0.1, *LEVELS, 0.9))
        spans = jit.windows(LEVELS, times)
        charge = CHARGE_PER_WIDTH * channel_width(net, devices)
        for level, span in zip(LEVELS, spans):
            index = next((i for i in range(min(first, len(path) - 1), len(path))
                          if funnel(path, branches, i, times[level])
                          and path[i][1] >= times[level] + PROBE_DELAY), None)
            if index is None:
                # after the output's own crossing a kick cannot move it
                continue
            kicks.append(jit.Kick(net, block(net, when), level, times[level], probe_name(index, path),
                                  path[index][1], charge, span, sense))
    return path, branches, kicks


def plan_path(wave, vdd, devices, edge, m0, m1, stop):
    """Kicks of the pass path, from the input edge to the output's falling edge."""
    local, crossing = slot_crossings(wave, vdd, edge, stop)
    falls = [c for c, s in crossing["clk_out"] if s < 0 and c > m1 - edge]
    if not falls:
        raise BenchError("no falling output edge after P1")
    marks = {"m0": m0 - edge, "m1": m1 - edge}
    path, branches, kicks = plan_kicks(local, crossing, vdd, devices, ("clk_out", falls[0], -1), "clk_in",
                                       lambda net, when: block_of(net, when, marks, devices))
    names = [net for net, _, _ in path]
    if names.count("xdut.m") != 2:
        raise BenchError(f"the traced path passes m {names.count('xdut.m')} times, twice expected")
    return path, branches, kicks


def funnel(path, branches, index, kick_time):
    """Whether path node index carries the whole of a kick made at kick_time.

    A path node between a branch's start and the node that the branch feeds
    carries only part of a kick made after the branch started.
    """
    return not any(join < index <= fed and kick_time > path[join][1] for _, _, _, join, fed in branches)


def late_probes(slot, path, branches):
    """Latest path node that each kick of a slot can be read at: the last funnel before the next kick."""
    out = []
    for number, kick in enumerate(slot):
        limit = slot[number + 1].time - PROBE_MARGIN if number + 1 < len(slot) else math.inf
        early = int(kick.probe.split(":")[0])
        index = max(i for i in range(early, len(path))
                    if i == early or (path[i][1] < limit and funnel(path, branches, i, kick.time)))
        out.append(probe_name(index, path))
    return out


def probe_name(index, path):
    return f"{index}:{path[index][0]}"


def probe_times(wave, vdd, edge, path):
    """Crossing of each path node nearest its reference time, from the input edge."""
    t = wave["time"]
    out = {}
    for index, (net, when, sense) in enumerate(path):
        found = edge_times(t, wave[f"v({net})"], vdd / 2, "rise" if sense > 0 else "fall",
                           edge + when - 50e-12, edge + when + 50e-12)
        # a kick against the edge can take its own node back over the level
        # once; the last crossing is the one that the next stage follows
        if found.size == 0:
            raise BenchError(f"probe {net}: no crossing within 50 ps of {when * 1e12:.1f} ps")
        out[probe_name(index, path)] = float(found[-1]) - edge
    return out


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="random jitter estimate of the output falling edge")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--levels", default=None,
                        help="kick levels along each edge, fractions of its swing (default 0.5)")
    args = parser.parse_args()
    if args.levels:
        global LEVELS
        LEVELS = tuple(sorted(float(level) for level in args.levels.split(",")))
    try:
        setup = Setup(args.corner, args.folder)
        return estimate(setup)
    except (BenchError, jit.JitterError, WaveformError, KeyError) as error:
        print(f"jitter bench: {error}")
        return 1


def fine_reference(setup, bias, devices, path_slots):
    """The fine line deck at each kick code, a warm-up pulse before each, every net saved."""
    length = max(FINE_SLOT * a_to_x for a_to_x in path_slots["a_to_x"].values())
    width = path_slots["a_width"]
    slots = paths.FineSlots([code for code in KICK_CODES for _ in range(2)], length, width)
    nets = sorted({n for d in devices for n in (d.drain, d.gate, d.source) if n not in jit.RAILS})
    log = setup.run("fine_reference", paths.fine_deck(setup, bias, slots, "fine_reference", nets))
    wave = read_wrdata(setup.folder / "fine_reference.txt")
    edges = a_edges(wave, setup.vdd, slots)
    return wave, {code: (edges[2 * i + 1], slots.windows[2 * i + 1]) for i, code in enumerate(KICK_CODES)}, \
        (length, width), ngspice_seconds(log)


def a_edges(wave, vdd, slots):
    """Rising edge at a in each slot of the fine line deck, and x after it."""
    rises = edge_times(wave["time"], wave["v(xdut.a)"], vdd / 2, "rise")
    out = []
    for code, (start, stop) in zip(slots.codes, slots.windows):
        inside = rises[(rises >= start) & (rises < stop)]
        if inside.size != 1:
            raise BenchError(f"fine line deck, slot at {start * 1e9:.2f} ns: {inside.size} rises at a, one expected")
        out.append(float(inside[0]))
    return out


def fine_devices(setup):
    text = (setup.cells() + paths.fine_cells()).lower()
    ports = ["ia"] + [f"en{j}" for j in range(16)] + ["vbp", "vbn", "vdd", "vss"]
    nets = ["ia"] + [f"en{j}" for j in range(16)] + ["vbp", "vbn", "vdd", "0"]
    return jit.flatten(text, "fine_path", "xdut", dict(zip(ports, nets)))


def plan_fine(wave, vdd, devices, edge, stop):
    local, crossing = slot_crossings(wave, vdd, edge, stop)
    rises = [c for c, s in crossing["xdut.x"] if s > 0 and c > 0]
    if not rises:
        raise BenchError("fine line deck: x does not rise after a")
    return plan_kicks(local, crossing, vdd, devices, ("xdut.x", rises[0], 1), "xdut.a",
                      lambda net, when: "fine_line")


def kick_run(setup, name, groups, plans, offsets, make_slots, make_deck, input_edges, checks=()):
    """One transient of warm-up, reference, kick and check slots; the sensitivity of every kick.

    groups is [(code, kicks)]; the first group also carries the linearity
    slots for checks (at minus and twice the charge of their packed kick)
    and a repeat of its reference, which gives the numerical floor.
    """
    layout = []
    for number, (code, kicks) in enumerate(groups):
        layout += [(code, "warm", [], []), (code, "reference", [], [])]
        for slot in jit.pack(kicks, PROBE_MARGIN):
            layout.append((code, "kicks", slot, jit.signs(slot)))
        if number == 0:
            packed = {kick: sign for _, kind, slot, signs in layout if kind == "kicks"
                      for kick, sign in zip(slot, signs)}
            if checks:
                base = [packed[kick] for kick in checks]
                layout += [(code, "linear", list(checks), [-sign for sign in base]),
                           (code, "linear", list(checks), [2 * sign for sign in base])]
            layout.append((code, "repeat", [], []))
    slots = make_slots([code for code, _, _, _ in layout])
    lines = []
    for index, ((code, kind, slot, scales), edge) in enumerate(zip(layout, slots.edges)):
        # kick times are from the reference run's input edge, which sits at
        # the same offset from the source edge in every slot
        at = edge + offsets[code]
        lines += [paths.kick_source(f"{index}_{number}", kick.node, at + kick.time, scale * kick.charge)
                  for number, (kick, scale) in enumerate(zip(slot, scales))]
    vectors = sorted({n for code, _ in groups for n, _, _ in plans[code][0]})
    log = setup.run(name, make_deck(slots, name, vectors, lines))
    wave = read_wrdata(setup.folder / f"{name}.txt")
    edges = input_edges(wave, slots)
    found = [probe_times(wave, setup.vdd, edge, plans[code][0]) for (code, _, _, _), edge in zip(layout, edges)]
    base = {code: found[index] for index, (code, kind, _, _) in enumerate(layout) if kind == "reference"}
    first = groups[0][0]
    repeat = next(found[index] for index, (_, kind, _, _) in enumerate(layout) if kind == "repeat")
    floor = max(abs(repeat[probe] - base[first][probe]) for probe in repeat)

    # read at the last funnel before the next kick; the earliest probe
    # gives the same to within the spread
    gains, linear, spread = {code: {} for code, _ in groups}, {}, 0.0
    for (code, kind, slot, scales), times in zip(layout, found):
        if not slot:
            continue
        path, branches, _ = plans[code]
        late = jit.shifts(base[code], times, late_probes(slot, path, branches))
        early = jit.shifts(base[code], times, [kick.probe for kick in slot])
        for number, (kick, scale, shift) in enumerate(zip(slot, scales, late)):
            spread = max(spread, abs(early[number] - shift))
            gain = shift / (scale * kick.charge)
            if kind == "kicks":
                gains[code][kick] = gain
            else:
                linear.setdefault(kick, {})[scale * packed[kick]] = gain
    for kick, values in linear.items():
        values[1.0] = gains[first][kick]
    return gains, linear, floor, spread, len(layout), ngspice_seconds(log)


def variances(gains, wave, edge, devices, table, vdd, label):
    """Variance of each node's edge, from its kicks and the noise of its devices along the edge."""
    nodes = {}
    for kick, gain in gains.items():
        voltage = {name[2:-1]: float(np.interp(edge + kick.time, wave["time"], vector))
                   for name, vector in wave.items() if name != "time"}
        noise = jit.node_noise(kick.node, devices, voltage, table, vdd)
        nodes.setdefault((kick.node, kick.block), []).append((gain, noise, kick.window))
        print(f"kick {label} {kick.node.replace('xdut.', ''):22s} {kick.level:.0%}  {gain * 1e-3:8.4f} ps/fC  "
              f"{math.sqrt(noise) * 1e12:8.4f} pA/rtHz  window {kick.window * 1e12:6.1f} ps")
    return {node: jit.edge_variance(samples) for node, samples in nodes.items()}


def estimate(setup):
    seconds = {}
    vdd, temp = setup.vdd, setup.temp

    # device noise
    log = setup.run("noise", paths.noise_deck(setup.header(), vdd))
    table = jit.parse_noise(log, paths.NOISE_LENGTH)
    spectra = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "spectrum":
            spectra.setdefault(words[1], []).append((float(words[2]), float(words[3])))
    corners = {}
    for kind in ("nmos", "pmos"):
        points = sorted(spectra.get(kind, []))
        if len(points) != 2:
            raise jit.JitterError(f"noise deck: {len(points)} spectrum points of the {kind}, two expected")
        corners[kind] = jit.flicker_corner([p[0] for p in points], [p[1] for p in points])

    # passes, lock codes and the path
    bias = bias_point(setup)
    devices = path_devices(setup)
    wave, slots_of, passes, seconds["reference"] = reference(setup, bias, devices)
    codes = {fin: jit.lock_code(passes, 1 / fin) for fin in FREQUENCIES}
    print("run reference  path deck, passes " + ", ".join(f"{c}: {p * 1e9:.4f} ns" for c, p in passes.items())
          + "  lock " + ", ".join(f"{fin / 1e6:g} MHz {code}" for fin, code in codes.items()))
    first, second = KICK_CODES
    (edge, m0, m1), (_, stop) = slots_of[first]
    plan = plan_path(wave, vdd, devices, edge, m0, m1, stop)
    print(f"path at {first}  " + " ".join(n.replace("xdut.", "") for n, _, _ in plan[0])
          + "  branches " + " ".join(n.replace("xdut.", "") for n, _, _, _, _ in plan[1]))

    # the fine line on its own deck, driven and loaded as in the path
    timing = {"a_to_x": {}}
    for code in KICK_CODES:
        (edge, _, _), (_, stop) = slots_of[code]
        local, crossing = slot_crossings(wave, vdd, edge, stop)
        a = next(c for c, s in crossing["xdut.a"] if s > 0)
        x = next(c for c, s in crossing["xdut.x"] if s > 0 and c > a)
        timing["a_to_x"][code] = x - a
        if code == first:
            timing["a_width"] = next(c for c, s in crossing["xdut.a"] if s < 0 and c > a) - a
    fine = fine_devices(setup)
    fine_wave, fine_of, (length, width), seconds["fine_reference"] = fine_reference(setup, bias, fine,
                                                                                   {**slots_of, **timing})
    fine_plans = {}
    agreement = 0.0
    for code in KICK_CODES:
        edge, (_, stop) = fine_of[code]
        fine_plans[code] = plan_fine(fine_wave, vdd, fine, edge, stop)
        path = fine_plans[code][0]
        agreement = max(agreement, abs(path[-1][1] - timing["a_to_x"][code]))
        print(f"fine line at {code}  " + " ".join(n.replace("xdut.", "") for n, _, _ in path)
              + "  branches " + " ".join(n.replace("xdut.", "") for n, _, _, _, _ in fine_plans[code][1])
              + f"  a to x {path[-1][1] * 1e12:.1f} ps against {timing['a_to_x'][code] * 1e12:.1f} ps in the path deck")

    # kicks: the path deck at the first code without the fine line's inner
    # nodes, which the fine line deck takes at both codes
    path_kicks = [k for k in plan[2] if k.block != "fine_line" or k.node == "xdut.x"]
    checks = linearity_kicks(path_kicks)
    path_gains, linear, floor, spread, path_count, seconds["kicks"] = kick_run(
        setup, "kicks", [(first, path_kicks)], {first: plan},
        {first: slots_of[first][0][0] - slots_of[first][1][0]},
        lambda codes_: paths.Slots(setup.corner, codes_, lengths={first: 2 * passes[first] + paths.CLEARANCE}),
        lambda slots, name, vectors, lines: paths.path_deck(setup, bias, slots, name,
                                                            sorted({"clk_in", "xdut.m", *vectors}), lines),
        lambda kicked, slots: [edge for edge, _, _ in slot_edges(kicked, vdd, slots)], checks)
    fine_gains, _, fine_floor, fine_spread, fine_count, seconds["fine_kicks"] = kick_run(
        setup, "fine_kicks", [(code, fine_plans[code][2]) for code in KICK_CODES], fine_plans,
        {code: fine_of[code][0] - fine_of[code][1][0] for code in KICK_CODES},
        lambda codes_: paths.FineSlots(codes_, length, width),
        lambda slots, name, vectors, lines: paths.fine_deck(setup, bias, slots, name,
                                                            sorted({"xdut.a", *vectors}), lines),
        lambda kicked, slots: a_edges(kicked, vdd, slots))
    for kick, values in linear.items():
        print(f"linearity  {kick.node.replace('xdut.', '')} at {kick.level:.0%}  "
              + "  ".join(f"{scale:+g}q {gain * 1e-3:.4f} ps/fC" for scale, gain in sorted(values.items())))
    linearity = max(abs(g / values[1.0] - 1) for values in linear.values() for g in values.values())

    # variances of the blocks
    path_nodes = variances(path_gains[first], wave, slots_of[first][0][0], devices, table, vdd, first)
    fine_nodes = {code: variances(fine_gains[code], fine_wave, fine_of[code][0], fine, table, vdd, code)
                  for code in KICK_CODES}
    blocks = {block: 0.0 for block in BLOCKS}
    units = {"first": 0.0, "inner": 0.0, "turn": 0.0}
    for (node, block), value in path_nodes.items():
        if block == "lattice":
            units[unit_of(node)] += value
        else:
            blocks[block] += value
    fine_line = {code: sum(nodes.values()) for code, nodes in fine_nodes.items()}

    results = []
    for fin, (coarse, fine_code) in codes.items():
        values = dict(blocks)
        values["fine_line"] += jit.fine_interpolation(fine_line[first], fine_line[second], fine_code)
        values["lattice"] = jit.lattice_variance(units["first"], units["inner"], units["turn"], coarse)
        rms, shares = jit.combine(values)
        results.append((fin, rms, shares))
        print(f"estimate {fin / 1e6:g} MHz  lock ({coarse}, {fine_code})  rms {rms * 1e12:.4f} ps  units "
              + " ".join(f"{name} {math.sqrt(v) * 1e12:.4f}" for name, v in units.items()) + " ps")
    fin, rms, shares = jit.worst(results)

    print("falling_rj is an estimate: white channel noise of the kit's devices (.noise) through the "
          "edge sensitivities measured by charge kicks, not a noisy transient")
    print(f"falling_rj_ps = {rms * 1e12:.4f}")
    for freq, value, _ in results:
        print(f"falling_rj_{freq / 1e6:g}_ps = {value * 1e12:.4f}")
    print(f"worst_mhz = {fin / 1e6:g}")
    for block in BLOCKS:
        print(f"share_{block}_pct = {shares[block] * 100:.2f}")
    for freq, (coarse, fine_code) in codes.items():
        print(f"lock_coarse_{freq / 1e6:g} = {coarse}")
        print(f"lock_fine_{freq / 1e6:g} = {fine_code}")
    for kind in ("nmos", "pmos"):
        print(f"gamma_{kind} = {table.gamma(kind, vdd, vdd / 2, temp):.3f}")
        print(f"flicker_corner_{kind}_mhz = {corners[kind] / 1e6:.1f}")
    print(f"numerical_floor_ps = {max(floor, fine_floor) * 1e12:.4f}")
    print(f"linearity_pct = {linearity * 100:.2f}")
    print(f"probe_spread_ps = {max(spread, fine_spread) * 1e12:.4f}")
    print(f"fine_agreement_ps = {agreement * 1e12:.4f}")
    print(f"kicks = {len(path_kicks) + sum(len(fine_plans[code][2]) for code in KICK_CODES)}")
    print(f"slots = {path_count + fine_count}")
    print(f"ngspice_s = {sum(seconds.values()):.1f}")
    return 0


def linearity_kicks(kicks):
    """One mid-level kick in each of three blocks, in time order, to share one slot."""
    chosen, after = [], -1.0
    for block in ("lattice", "return", "toggle_flop"):
        middle = [k for k in kicks if k.block == block and k.level == 0.5 and k.time >= after]
        if not middle:
            raise BenchError(f"no kick in {block} for the linearity check")
        pick = min(middle, key=lambda k: (k.probe_time, -k.window))
        chosen.append(pick)
        after = pick.probe_time
    return chosen


if __name__ == "__main__":
    sys.exit(main())
