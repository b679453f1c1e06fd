# ---------------------------------------------------------------------------
# test_jitter.py  Jitter estimate: noise table, kicks, combination
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from marten import jitter as jit

K_T = jit.BOLTZMANN * 300.0


def table_text(scale=1.0, kinds=("nmos", "pmos")):
    """A 2 x 2 noise grid: S_id = scale * 1e-23 * vgs * vds per um, gm = 1 mS."""
    lines = []
    for kind in kinds:
        for vgs in (0.4, 1.2):
            for vds in (0.2, 1.2):
                lines.append(f"noise {kind} {vgs} {vds} {scale * 1e-23 * vgs * vds:.6e} 1e-3")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Noise table
# ---------------------------------------------------------------------------

def test_noise_table_known_values():
    table = jit.parse_noise("some header\n" + table_text() + "\nspectrum nmos 1000 1e-20\n", 0.13e-6)
    assert table.sid("nmos", 1.2, 1.2) == pytest.approx(1.44e-23)
    # bilinear inside the grid, width scales, long devices scale by length
    assert table.sid("pmos", 0.8, 0.7) == pytest.approx(1e-23 * 0.8 * 0.7)
    assert table.sid("nmos", 1.2, 1.2, width=3e-6) == pytest.approx(3 * 1.44e-23)
    assert table.sid("nmos", 1.2, 1.2, length=0.26e-6) == pytest.approx(0.72e-23)
    # clamped outside it
    assert table.sid("nmos", 2.0, 2.0) == pytest.approx(1.44e-23)
    # gamma = S_id / (4 k T gm)
    assert table.gamma("nmos", 1.2, 1.2, 300.0 - 273.15) == pytest.approx(1.44e-23 / (4 * K_T * 1e-3))


def test_noise_table_kinds_differ():
    text = table_text(1.0, ("nmos",)) + "\n" + table_text(2.0, ("pmos",))
    table = jit.parse_noise(text, 0.13e-6)
    assert table.sid("pmos", 1.2, 1.2) == pytest.approx(2 * table.sid("nmos", 1.2, 1.2))


@pytest.mark.parametrize("text", [
    "",                                                       # nothing printed
    table_text(kinds=("nmos",)),                              # no pmos
    table_text() + "\nnoise nmos 1.2 0.6 nan 1e-3",           # point off the grid
    table_text().replace("1.440000e-23", "garbled"),          # unreadable number
    "\n".join(table_text().splitlines()[:-1]),                # grid not filled
])
def test_noise_table_bad_input_fails(text):
    with pytest.raises(jit.JitterError):
        jit.parse_noise(text, 0.13e-6)


def test_flicker_corner():
    # white 1e-23, flicker 1e-20 at 1 kHz: they meet at 1 MHz
    assert jit.flicker_corner([1e3, 1e10], [1e-20 + 1e-23, 1e-23]) == pytest.approx(1e6)
    with pytest.raises(jit.JitterError):
        jit.flicker_corner([1e3, 1e10], [1e-17, float("nan")])


# ---------------------------------------------------------------------------
# Netlist and node noise
# ---------------------------------------------------------------------------

NETLIST = """
.subckt inv a y vdd vss wp=0.84u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends inv
.subckt nand a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xna y a mid vss sg13_lv_nmos w=2u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=3u l=0.13u
.ends nand
.subckt top in out vdd vss
x1 in n1 vdd vss inv wp=2u
x2 n1 in out vdd vss nand
c1 n1 vss 1f
.ends top
"""


def test_flatten_names_and_parameters():
    devices = jit.flatten(NETLIST, "top", "xdut", {"in": "clk", "out": "y", "vdd": "vdd", "vss": "0"})
    by_name = {d.name: d for d in devices}
    assert set(by_name) == {"xdut.x1.xp", "xdut.x1.xn", "xdut.x2.xpa", "xdut.x2.xpb", "xdut.x2.xna", "xdut.x2.xnb"}
    assert by_name["xdut.x1.xp"].width == pytest.approx(2e-6)
    assert by_name["xdut.x1.xp"].drain == "xdut.n1" and by_name["xdut.x1.xp"].gate == "clk"
    assert by_name["xdut.x2.xna"].source == "xdut.x2.mid" and by_name["xdut.x2.xnb"].source == "0"
    with pytest.raises(jit.JitterError):
        jit.flatten(NETLIST, "top", "xdut", {"in": "clk"})
    with pytest.raises(jit.JitterError):
        jit.flatten(NETLIST.replace(" wp=0.84u", "").replace(" wp=2u", ""), "top", "xdut",
                    {"in": "clk", "out": "y", "vdd": "vdd", "vss": "0"})


def test_node_noise_stack_takes_noisiest_device():
    table = jit.parse_noise(table_text(), 0.13e-6)
    devices = jit.flatten(NETLIST, "top", "xdut", {"in": "a", "out": "y", "vdd": "vdd", "vss": "0"})
    # output falling, both nmos of the stack on: the 3 um bottom device at
    # vgs 1.2, vds 0.4 beats the 2 um top one at vgs 0.8, vds 0.2
    voltage = {"a": 1.2, "xdut.n1": 1.2, "y": 0.6, "xdut.x2.mid": 0.4}
    expected = 3 * 1e-23 * 1.2 * 0.4
    top = 2 * 1e-23 * 0.8 * 0.2
    assert top < expected
    assert jit.node_noise("y", devices, voltage, table, 1.2) == pytest.approx(expected)
    # both inputs low: the two pmos conduct and add, the stack is off
    voltage = {"a": 0.0, "xdut.n1": 0.0, "y": 0.6, "xdut.x2.mid": 0.0}
    assert jit.node_noise("y", devices, voltage, table, 1.2) == pytest.approx(2 * 1e-23 * 1.2 * 0.6)
    with pytest.raises(KeyError):
        jit.node_noise("y", devices, {"a": 1.2}, table, 1.2)


def test_trace_path_follows_the_device_that_turns_on():
    devices = jit.flatten(NETLIST, "top", "xdut", {"in": "a", "out": "y", "vdd": "vdd", "vss": "0"})
    # a rises at 0, n1 falls at 20 ps, y (nand of n1 and a) rises at 50 ps:
    # its pmos on n1 turns it, while a had risen earlier
    crossings = {"a": [(0.0, 1)], "xdut.n1": [(20e-12, -1)], "y": [(50e-12, 1)]}
    path, sides = jit.trace_path(devices, crossings, "y", 50e-12, 1, 100e-12, stop="a")
    assert [net for net, _, _ in path] == ["a", "xdut.n1", "y"]
    assert sides == []
    # the same crossings with y falling find no stage: a falling node needs a rising gate on an nmos
    path, _ = jit.trace_path(devices, {"a": [(0.0, -1)], "xdut.n1": [(20e-12, 1)], "y": [(50e-12, -1)]},
                             "y", 50e-12, -1, 100e-12, stop="a")
    assert [net for net, _, _ in path] == ["a", "xdut.n1", "y"]


# ---------------------------------------------------------------------------
# Kicks and shifts
# ---------------------------------------------------------------------------

def kick(node, time, probe_time, sense=1):
    return jit.Kick(node, "block", 0.5, time, f"p:{node}", probe_time, 1e-15, 10e-12, sense)


def test_pack_waits_for_each_probe():
    kicks = [kick("a", 0.0, 50e-12), kick("b", 40e-12, 90e-12), kick("c", 60e-12, 100e-12), kick("d", 95e-12, 130e-12)]
    slots = jit.pack(kicks)
    assert [[k.node for k in slot] for slot in slots] == [["a", "c"], ["b", "d"]]
    assert [[k.node for k in slot] for slot in jit.pack(list(reversed(kicks)))] == [["a", "c"], ["b", "d"]]
    assert len(jit.pack(kicks, margin=20e-12)) == 3


def test_signs_alternate_the_expected_shift():
    slot = [kick("a", 0, 1, sense=1), kick("b", 2, 3, sense=-1), kick("c", 4, 5, sense=1)]
    assert jit.signs(slot) == [-1, -1, -1]
    assert [(-k.sense) * s for k, s in zip(slot, jit.signs(slot))] == [1, -1, 1]


def test_shifts_telescope():
    reference = {"p1": 100e-12, "p2": 200e-12, "p3": 300e-12}
    kicked = {"p1": 102e-12, "p2": 201e-12, "p3": 304e-12}
    assert jit.shifts(reference, kicked, ["p1", "p2", "p3"]) == pytest.approx([2e-12, -1e-12, 3e-12])
    with pytest.raises(jit.JitterError):
        jit.shifts(reference, {"p1": 102e-12}, ["p1", "p2"])
    with pytest.raises(jit.JitterError):
        jit.shifts(reference, {**kicked, "p2": float("nan")}, ["p1", "p2"])


# ---------------------------------------------------------------------------
# Edges in a waveform
# ---------------------------------------------------------------------------

def test_level_times_on_a_ramp():
    time = np.linspace(0, 100e-12, 1001)
    rising = np.clip((time - 20e-12) / 50e-12, 0, 1) * 1.2
    times = jit.level_times(time, rising, 45e-12, 1, 1.2, (0.1, 0.5, 0.9))
    assert times[0.1] == pytest.approx(25e-12, abs=1e-14)
    assert times[0.9] == pytest.approx(65e-12, abs=1e-14)
    # the same ramp falling: 10 % of the swing is reached first, near the top
    times = jit.level_times(time, 1.2 - rising, 45e-12, -1, 1.2, (0.1, 0.9))
    assert times[0.1] == pytest.approx(25e-12, abs=1e-14)
    with pytest.raises(jit.JitterError):
        jit.level_times(time, 0.5 * rising, 45e-12, 1, 1.2, (0.9,))


def test_crossings_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    found = jit.crossings(time, np.array([0.0, 1.0, 1.0, 0.0]), 0.5)
    assert found == [(0.5, 1), (2.5, -1)]


def test_windows_split_the_transition():
    times = {0.1: 0.0, 0.2: 10.0, 0.5: 20.0, 0.8: 30.0, 0.9: 40.0}
    assert jit.windows((0.2, 0.5, 0.8), times) == pytest.approx([15.0, 10.0, 15.0])
    assert jit.windows((0.5,), times) == pytest.approx([40.0])
    with pytest.raises(jit.JitterError):
        jit.windows((0.5,), {0.1: 5.0, 0.5: 3.0, 0.9: 1.0})


# ---------------------------------------------------------------------------
# Combination
# ---------------------------------------------------------------------------

def test_edge_variance_known_answer():
    # 4 ps/fC, 5 pA/rtHz, 20 ps: (4e3)^2 * 25e-24 / 2 * 20e-12 = 4e-27 s^2
    assert jit.edge_variance([(4e3, 25e-24, 20e-12)]) == pytest.approx(4e-27)
    assert jit.edge_variance([(4e3, 25e-24, 20e-12), (-4e3, 25e-24, 20e-12)]) == pytest.approx(8e-27)
    with pytest.raises(jit.JitterError):
        jit.edge_variance([(4e3, -1e-24, 20e-12)])
    with pytest.raises(jit.JitterError):
        jit.edge_variance([(float("nan"), 1e-24, 20e-12)])


def test_lattice_variance_counts_units():
    assert jit.lattice_variance(1.0, 2.0, 4.0, 1) == pytest.approx(5.0)
    assert jit.lattice_variance(1.0, 2.0, 4.0, 7) == pytest.approx(17.0)
    with pytest.raises(jit.JitterError):
        jit.lattice_variance(1.0, 2.0, 4.0, 0)


def test_fine_interpolation():
    assert jit.fine_interpolation(1.0, 3.0, 0) == pytest.approx(1.0)
    assert jit.fine_interpolation(1.0, 3.0, 8) == pytest.approx(2.0)
    assert jit.fine_interpolation(1.0, 3.0, 24) == pytest.approx(2.0)
    with pytest.raises(jit.JitterError):
        jit.fine_interpolation(1.0, 3.0, 32)


def test_combine_rms_and_shares():
    rms, shares = jit.combine({"lattice": 3e-24, "fine_line": 1e-24})
    assert rms == pytest.approx(2e-12)
    assert shares == pytest.approx({"lattice": 0.75, "fine_line": 0.25})
    for bad in ({}, {"lattice": -1e-24}, {"lattice": float("nan")}, {"lattice": 0.0}):
        with pytest.raises(jit.JitterError):
            jit.combine(bad)


def test_worst_in_both_orders():
    low, high = (300e6, 1.0e-12, {}), (500e6, 1.2e-12, {})
    assert jit.worst([low, high])[0] == 500e6
    assert jit.worst([high, low])[0] == 500e6
    with pytest.raises(jit.JitterError):
        jit.worst([])


# ---------------------------------------------------------------------------
# Lock code
# ---------------------------------------------------------------------------

PASSES = {(2, 0): 0.80e-9, (2, 16): 0.88e-9, (3, 0): 0.98e-9}


def test_lock_code_known_answers():
    # coarse step 180 ps, 80 ps over the first 16 fine codes, 100 ps over the rest
    assert jit.lock_code(PASSES, 2 * 0.80e-9) == (2, 0)
    assert jit.lock_code(PASSES, 2 * 0.84e-9) == (2, 8)
    assert jit.lock_code(PASSES, 2 * 0.93e-9) == (2, 24)
    assert jit.lock_code(PASSES, 2 * (0.80e-9 + 5 * 0.18e-9)) == (7, 0)
    # 1.667 ns: four steps above (2, 0), then 67 of the last 100 ps
    assert jit.lock_code(PASSES, 1 / 300e6) == (6, 27)


@pytest.mark.parametrize("passes", [
    {(2, 0): 0.80e-9, (2, 16): 0.88e-9},
    {**PASSES, (2, 16): math.nan},
    {**PASSES, (2, 16): 1.0e-9},
    {(2, 0): 0.80e-9, (2, 16): 0.78e-9, (3, 0): 0.98e-9},
])
def test_lock_code_bad_passes_fail(passes):
    with pytest.raises(jit.JitterError):
        jit.lock_code(passes, 1 / 300e6)
