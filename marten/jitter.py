# ---------------------------------------------------------------------------
# jitter.py  Edge jitter from charge-kick sensitivity and device noise
# ---------------------------------------------------------------------------

import math
import re
from typing import NamedTuple

import numpy as np

BOLTZMANN = 1.380649e-23
RAILS = {"vdd", "vss", "0", "gnd"}
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
ON_LEVEL = 0.25                 # |vgs| above which a device counts as conducting, V


class JitterError(ValueError):
    """An input that the jitter estimate cannot use."""


# ---------------------------------------------------------------------------
# Device noise table
# ---------------------------------------------------------------------------

# The noise deck prints one line a bias point:
#   noise KIND VGS VDS SID GM
# with SID the drain current noise density in A^2/Hz of a 1 um device at the
# deck's length and GM its transconductance in S.
NOISE_LINE = re.compile(r"^noise\s+(nmos|pmos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class NoiseTable:
    """Drain current noise of 1 um wide devices over |vgs| and |vds|."""

    def __init__(self, points, length):
        self.length = length
        self.grids = {}
        for kind in ("nmos", "pmos"):
            rows = sorted((vgs, vds, sid, gm) for k, vgs, vds, sid, gm in points if k == kind)
            if not rows:
                raise JitterError(f"noise table: no {kind} point")
            vgs = sorted({row[0] for row in rows})
            vds = sorted({row[1] for row in rows})
            if len(vgs) < 2 or len(vds) < 2 or len(rows) != len(vgs) * len(vds):
                raise JitterError(f"noise table: {kind} points do not fill a grid of vgs and vds")
            sid = np.zeros((len(vgs), len(vds)))
            gm = np.zeros_like(sid)
            for g, d, s, m in rows:
                if not (math.isfinite(s) and math.isfinite(m)) or s < 0:
                    raise JitterError(f"noise table: {kind} at vgs {g}, vds {d} reads {s!r}")
                sid[vgs.index(g), vds.index(d)] = s
                gm[vgs.index(g), vds.index(d)] = m
            self.grids[kind] = (np.array(vgs), np.array(vds), sid, gm)

    def sid(self, kind, vgs, vds, width=1e-6, length=None):
        """Channel noise in A^2/Hz of one device, clamped to the table's range.

        Width scales the density directly; a longer device scales it by the
        length ratio, which only the long keepers use.
        """
        grid_vgs, grid_vds, table, _ = self.grids[kind]
        value = _bilinear(grid_vgs, grid_vds, table, abs(vgs), abs(vds))
        scale = width / 1e-6
        if length is not None and length > self.length:
            scale *= self.length / length
        return value * scale

    def gamma(self, kind, vgs, vds, temp_c):
        """Excess noise factor S_id / (4 k T gm) at one grid point."""
        grid_vgs, grid_vds, table, gm = self.grids[kind]
        i = int(np.argmin(abs(grid_vgs - vgs)))
        j = int(np.argmin(abs(grid_vds - vds)))
        return table[i, j] / (4 * BOLTZMANN * (temp_c + 273.15) * gm[i, j])


def _bilinear(xs, ys, table, x, y):
    x = min(max(x, xs[0]), xs[-1])
    y = min(max(y, ys[0]), ys[-1])
    i = min(max(int(np.searchsorted(xs, x)) - 1, 0), len(xs) - 2)
    j = min(max(int(np.searchsorted(ys, y)) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def parse_noise(text, length):
    """The noise deck's log as a NoiseTable; any unreadable point fails."""
    points = []
    for line in text.splitlines():
        if not line.startswith("noise "):
            continue
        match = NOISE_LINE.match(line.strip())
        if not match:
            raise JitterError(f"noise table: cannot read {line.strip()!r}")
        kind = match.group(1)
        try:
            values = [float(match.group(k)) for k in range(2, 6)]
        except ValueError as error:
            raise JitterError(f"noise table: cannot read {line.strip()!r}") from error
        points.append((kind, *values))
    if not points:
        raise JitterError("noise table: no point printed")
    return NoiseTable(points, length)


def flicker_corner(frequencies, density):
    """Frequency at which the 1/f part of a noise spectrum meets its white floor.

    The floor is the spectrum's value at its highest frequency; the 1/f part
    is fitted at its lowest.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.size < 2 or density.shape != frequencies.shape or not np.all(np.isfinite(density)):
        raise JitterError("flicker corner: spectrum missing or not finite")
    white = density[-1]
    excess = density[0] - white
    if white <= 0:
        raise JitterError("flicker corner: no white floor")
    return frequencies[0] * max(excess, 0.0) / white


# ---------------------------------------------------------------------------
# Netlist devices and node noise
# ---------------------------------------------------------------------------

class Device(NamedTuple):
    name: str
    kind: str               # nmos or pmos
    drain: str
    gate: str
    source: str
    width: float            # m, all fingers
    length: float


def _value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not match:
        raise JitterError(f"cannot read the value {text!r}")
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12, "f": 1e-15}
    unit = match.group(2).lower()[:1]
    if unit not in scale:
        raise JitterError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale[unit]


def flatten(text, top, instance, ports):
    """Every MOS device under one instance, with flattened net names.

    ports maps the top subcircuit's ports to the nets of the instance;
    internal nets are named INSTANCE.PATH.NET as ngspice names them. Widths
    and lengths may be subcircuit parameters ({wp}).
    """
    joined = re.sub(r"\n\+", " ", text)
    bodies = {}
    for match in re.finditer(r"(?ims)^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends\b", joined):
        name = match.group(1)
        if name in bodies:
            continue
        header = match.group(2).split()
        words = [w for w in header if "=" not in w]
        defaults = dict(w.split("=", 1) for w in header if "=" in w)
        lines = [line.strip() for line in match.group(3).splitlines()
                 if line.strip() and not line.strip().startswith("*")]
        bodies[name] = (words, lines, defaults)
    if top not in bodies:
        raise JitterError(f"no subcircuit {top}")
    devices = []

    def expand(name, prefix, mapping, values, depth):
        if depth > 8:
            raise JitterError(f"{name} nests too deep")
        _, lines, _ = bodies[name]
        local = lambda net: mapping.get(net, net if net in RAILS else f"{prefix}.{net}")  # noqa: E731
        for line in lines:
            words = line.split()
            head = words[0]
            if head[0] not in "xX":
                continue
            plain = [w for w in words if "=" not in w]
            params = dict(w.split("=", 1) for w in words if "=" in w)
            model = plain[-1]
            nets = plain[1:-1]
            if model in MOS:
                width = _value(_parameter(params.get("w", "0"), values))
                length = _value(_parameter(params.get("l", "0"), values))
                devices.append(Device(f"{prefix}.{head.lower()}", MOS[model], local(nets[0]), local(nets[1]),
                                      local(nets[2]), width, length))
            elif model in bodies:
                child_ports, _, defaults = bodies[model]
                if len(child_ports) != len(nets):
                    raise JitterError(f"{head} in {name}: {len(nets)} nets for {len(child_ports)} ports of {model}")
                given = {key: _parameter(value, values) for key, value in params.items()}
                expand(model, f"{prefix}.{head.lower()}", {p: local(n) for p, n in zip(child_ports, nets)},
                       {**defaults, **given}, depth + 1)

    top_ports = bodies[top][0]
    missing = [port for port in top_ports if port not in ports]
    if missing:
        raise JitterError(f"{top}: no net for ports {missing[:4]}")
    expand(top, instance, dict(ports), dict(bodies[top][2]), 0)
    return devices


def _parameter(text, values):
    """A parameter reference ({name}) resolved, anything else as written."""
    match = re.fullmatch(r"\{\s*(\w+)\s*\}", text)
    if not match:
        return text
    if match.group(1) not in values:
        raise JitterError(f"parameter {match.group(1)} has no value")
    return values[match.group(1)]


def node_noise(node, devices, voltage, table, vdd, depth=3):
    """Channel noise current density in A^2/Hz into a node at one instant.

    voltage maps a net to its voltage at that instant. Each conducting path
    from the node to a rail counts once, as its noisiest device at its own
    bias: in a series stack the device in saturation sets the noise, and
    that is the one with the largest density. A device shared by two paths
    counts once.
    """
    level = lambda net: 0.0 if net in ("vss", "0", "gnd") else vdd if net == "vdd" else voltage[net]  # noqa: E731
    by_net = {}
    for device in devices:
        by_net.setdefault(device.drain, []).append(device)
        if device.source != device.drain:
            by_net.setdefault(device.source, []).append(device)

    def density(device):
        drain, gate, source = level(device.drain), level(device.gate), level(device.source)
        if device.kind == "nmos":
            low = min(drain, source)
            vgs, vds = gate - low, abs(drain - source)
        else:
            high = max(drain, source)
            vgs, vds = high - gate, abs(drain - source)
        if vgs < ON_LEVEL:
            return None
        return table.sid(device.kind, vgs, vds, device.width, device.length)

    dominant = {}

    def walk(net, seen, best, steps):
        for device in by_net.get(net, []):
            if device.name in seen:
                continue
            value = density(device)
            if value is None:
                continue
            other = device.source if device.drain == net else device.drain
            pick = best if best is not None and best[1] >= value else (device.name, value)
            if other in RAILS:
                dominant[pick[0]] = pick[1]
            elif steps > 1:
                walk(other, seen | {device.name}, pick, steps - 1)

    walk(node, frozenset(), None, depth)
    return sum(dominant.values())


# ---------------------------------------------------------------------------
# Path through the netlist
# ---------------------------------------------------------------------------

def trace_path(devices, crossings, end, when, direction, lookback, stop=()):
    """Stage outputs that carry an edge, traced back from (end, when, direction).

    crossings maps a net to its crossings as (time, direction), +1 rising
    and -1 falling. A rising node is driven by pmos devices whose gates
    fall, a falling one by nmos devices whose gates rise; of those gates the
    one that crossed last before the node (within lookback) is the stage
    before. The trace ends at a net in stop, or where no gate crossed.
    Returns the path, earliest first, as (net, time, direction), and the
    side inputs: the other such gates that crossed before the next stage
    did, as (net, time, direction, index of the path node that they drive).
    """
    stop = {stop} if isinstance(stop, str) else set(stop)
    by_net = {}
    for device in devices:
        by_net.setdefault(device.drain, []).append(device)
        by_net.setdefault(device.source, []).append(device)
    path, sides = [(end, when, direction)], []
    later = when
    while path[-1][0] not in stop:
        node, time, edge = path[-1]
        kind = "pmos" if edge > 0 else "nmos"
        candidates, others = {}, {}
        for device in _drivers(node, by_net):
            if device.kind != kind or device.gate in RAILS:
                continue
            for crossing, sense in crossings.get(device.gate, ()):
                if sense != -edge or not time - lookback < crossing < later:
                    continue
                pool = candidates if crossing < time else others
                if crossing > pool.get(device.gate, (-1.0, 0))[0]:
                    pool[device.gate] = (crossing, sense)
        if not candidates:
            break
        previous = max(candidates, key=lambda net: candidates[net][0])
        for net, (crossing, sense) in list(candidates.items()) + list(others.items()):
            if net != previous:
                sides.append((net, crossing, sense, len(path) - 1))
        later = time
        path.append((previous, *candidates[previous]))
    path.reverse()
    count = len(path)
    on_path = {net for net, _, _ in path}
    sides = [(net, time, sense, count - 1 - index) for net, time, sense, index in sides if net not in on_path]
    return path, sides


def trace_sides(devices, crossings, path, sides, lookback):
    """Nodes of each side branch, traced back until the branch meets the path.

    Returns (net, time, direction, join, fed): join is the index of the path
    node that the branch leaves from and fed the index of the node it drives.
    """
    on_path = {net for net, _, _ in path}
    found = {}
    for net, time, sense, fed in sides:
        branch, _ = trace_path(devices, crossings, net, time, sense, lookback, stop=on_path)
        start = branch[0][0]
        if start not in on_path:
            continue
        joins = [index for index, (n, t, _) in enumerate(path) if n == start and t < branch[1][1]]
        if not joins:
            continue
        join = joins[-1]
        for node, when, edge in branch[1:]:
            if node not in on_path and node not in found:
                found[node] = (node, when, edge, join, fed)
    return sorted(found.values(), key=lambda side: side[1])


def _drivers(node, by_net, depth=2):
    """Devices on a node and on its stack nodes (series devices one step away)."""
    found, frontier = [], [node]
    for _ in range(depth):
        following = []
        for net in frontier:
            for device in by_net.get(net, []):
                if device not in found:
                    found.append(device)
                    other = device.source if device.drain == net else device.drain
                    if other not in RAILS and len(by_net.get(other, [])) <= 3:
                        following.append(other)
        frontier = following
    return found


# ---------------------------------------------------------------------------
# Kicks and slots
# ---------------------------------------------------------------------------

class Kick(NamedTuple):
    node: str
    block: str
    level: float            # fraction of the node's swing at the kick
    time: float             # kick time from the slot's input edge
    probe: str              # earliest path node whose crossing takes the whole shift
    probe_time: float
    charge: float           # magnitude, C
    window: float           # span of the node's 10 to 90 % transition that this sample stands for
    sense: int = 1          # +1 rising or -1 falling edge at the node


def pack(kicks, margin=0.0):
    """Kicks in slots, each slot in time order, a kick only once the previous kick's probe has crossed."""
    slots = []
    for kick in sorted(kicks, key=lambda k: k.time):
        for slot in slots:
            if kick.time >= slot[-1].probe_time + margin:
                slot.append(kick)
                break
        else:
            slots.append([kick])
    return slots


def signs(slot):
    """Charge sign of each kick, so that the shifts expected from them alternate.

    Charge into a rising node brings it forward and into a falling node
    holds it back, so the sign that delays the edge is -sense. Alternating
    keeps the slot's running shift near one kick's, and each kick meets its
    edge close to where the reference run placed it.
    """
    return [(-kick.sense) * (1 if index % 2 == 0 else -1) for index, kick in enumerate(slot)]


def shifts(reference, kicked, probes):
    """Shift that each kick adds at its probe, in s, probes in slot order.

    reference and kicked map a probe name to its crossing time from the
    slot's input edge. The shifts telescope: each probe's total shift less
    the previous probe's is the effect of the kick between them.
    """
    out, before = [], 0.0
    for probe in probes:
        for table, name in ((reference, "reference"), (kicked, "kicked")):
            if probe not in table or not math.isfinite(table[probe]):
                raise JitterError(f"no {name} crossing of {probe}")
        total = kicked[probe] - reference[probe]
        out.append(total - before)
        before = total
    return out


# ---------------------------------------------------------------------------
# Combination
# ---------------------------------------------------------------------------

def edge_variance(samples):
    """Variance in s^2 of one node's edge from its samples (sensitivity, noise, window).

    Each sample is (sensitivity in s/C, current noise in A^2/Hz, window in s):
    white noise of one-sided density S over a window w with sensitivity G
    adds G^2 S / 2 w.
    """
    total = 0.0
    for sensitivity, noise, window in samples:
        if not all(math.isfinite(v) for v in (sensitivity, noise, window)) or noise < 0 or window < 0:
            raise JitterError(f"edge sample ({sensitivity!r}, {noise!r}, {window!r}) is not usable")
        total += sensitivity ** 2 * noise / 2 * window
    return total


def windows(levels, times):
    """Share of the 10 to 90 % transition that each sample level stands for.

    levels are the sample levels in increasing order, times maps a level
    (0.1, 0.9 and each sample level) to its crossing time; each sample takes
    the span between the midpoints to its neighbours.
    """
    bounds = [times[0.1]] + [(times[a] + times[b]) / 2 for a, b in zip(levels, levels[1:])] + [times[0.9]]
    spans = [after - before for before, after in zip(bounds, bounds[1:])]
    if any(span < 0 for span in spans):
        raise JitterError("transition times out of order")
    return spans


def lattice_variance(unit_first, unit_inner, turn, coarse):
    """Lattice variance at a coarse code from one measured first, inner and turning unit."""
    if coarse < 1:
        raise JitterError(f"coarse code {coarse}: the lattice terms need at least one passing unit")
    return unit_first + (coarse - 1) * unit_inner + turn


def fine_interpolation(at_zero, at_pair, fine, pair=16, fine_codes=32):
    """Fine line variance at a fine code, linear between codes 0, the pair switch and the next coarse code."""
    if not 0 <= fine < fine_codes:
        raise JitterError(f"fine code {fine} outside 0..{fine_codes - 1}")
    if fine <= pair:
        return at_zero + (at_pair - at_zero) * fine / pair
    return at_pair + (at_zero - at_pair) * (fine - pair) / (fine_codes - pair)


def combine(variances):
    """Total rms in s and each block's share of the variance."""
    if not variances:
        raise JitterError("no block to combine")
    for name, value in variances.items():
        if not (math.isfinite(value) and value >= 0):
            raise JitterError(f"{name}: variance {value!r}")
    total = sum(variances.values())
    if total <= 0:
        raise JitterError("total variance is zero")
    return math.sqrt(total), {name: value / total for name, value in variances.items()}


def worst(results):
    """The (label, rms, shares) with the largest rms."""
    if not results:
        raise JitterError("no result to pick from")
    return max(results, key=lambda result: result[1])


# ---------------------------------------------------------------------------
# Lock code from the passes
# ---------------------------------------------------------------------------

def lock_code(passes, period, coarse_low=2, fine_codes=32, pair=16):
    """(coarse, fine) whose pass is half the period, from passes at three codes.

    passes maps (coarse_low, 0), (coarse_low, pair) and (coarse_low + 1, 0)
    to their passes in s. The pass is linear in the coarse code and
    piecewise linear in the fine code on either side of the pair switch.
    """
    needed = [(coarse_low, 0), (coarse_low, pair), (coarse_low + 1, 0)]
    for code in needed:
        value = passes.get(code)
        if value is None or not math.isfinite(value) or value <= 0:
            raise JitterError(f"no pass at code {code}")
    low, middle, high = (passes[code] for code in needed)
    step = high - low
    if not (low < middle < high):
        raise JitterError(f"passes {low:.4e}, {middle:.4e}, {high:.4e} s do not rise with the code")
    target = period / 2
    coarse = coarse_low + math.floor((target - low) / step)
    rest = target - (low + (coarse - coarse_low) * step)
    first = middle - low
    if rest < first:
        fine = rest / first * pair
    else:
        fine = pair + (rest - first) / (step - first) * (fine_codes - pair)
    fine = int(round(fine))
    if fine >= fine_codes:
        coarse, fine = coarse + 1, 0
    return coarse, fine


# ---------------------------------------------------------------------------
# Edges in a waveform
# ---------------------------------------------------------------------------

def crossings(time, signal, level):
    """Every crossing of level as (time, +1 rising or -1 falling), in time order."""
    from marten.waveform import edge_times
    rises = [(t, 1) for t in edge_times(time, signal, level, "rise")]
    falls = [(t, -1) for t in edge_times(time, signal, level, "fall")]
    return sorted(rises + falls)


def level_times(time, signal, middle, direction, vdd, levels, reach=1e-9):
    """Times at which one edge passes each level, a fraction of its swing.

    middle is the edge's half-supply crossing and direction +1 or -1; the
    times are taken on the same edge, before middle below one half and
    after it above.
    """
    from marten.waveform import edge_times
    out = {}
    for level in levels:
        voltage = level * vdd if direction > 0 else (1 - level) * vdd
        sense = "rise" if direction > 0 else "fall"
        found = edge_times(time, signal, voltage, sense, middle - reach, middle + reach)
        if level < 0.5:
            found = found[found <= middle]
            pick = found[-1] if found.size else None
        elif level > 0.5:
            found = found[found >= middle]
            pick = found[0] if found.size else None
        else:
            pick = found[np.argmin(abs(found - middle))] if found.size else None
        if pick is None:
            raise JitterError(f"the edge at {middle:.4e} s does not reach {level:.0%} of its swing")
        out[level] = float(pick)
    return out
