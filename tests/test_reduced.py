# ---------------------------------------------------------------------------
# test_reduced.py  Reduced line core: loads, device counts, agreement
# ---------------------------------------------------------------------------

import math

import pytest

from marten import reduced
from marten.bench import LEAVES, PARENTS, ROOT

LEAF_TEXT = "".join((ROOT / "analog" / f"{leaf}.sp").read_text() for leaf in LEAVES)
PARENT_TEXT = "".join((ROOT / "analog" / f"{parent}.sp").read_text() for parent in PARENTS)

SMALL = """
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends inv
.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
xr mid vss vss rppd w=0.5u l=2u
cw mid vss 1f
.ends pair
.subckt top a y vdd vss
x1 a b vdd vss pair
x2 b c vdd vss pair
xn c y vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends top
"""


# ---------------------------------------------------------------------------
# Loads
# ---------------------------------------------------------------------------

def devices(text):
    body = reduced.subckt(text, text.split()[1])[1]
    return [reduced.element(line) for line in body]


def test_tdc_flop_load_keeps_input_and_precharge_stages():
    text = reduced.load_subckt(LEAF_TEXT, reduced.LOADS[0])
    ports, _ = reduced.subckt(text, "tdc_flop_load")
    assert ports == reduced.subckt(LEAF_TEXT, "tdc_flop")[0]
    names = [name for name, _, _ in devices(text)]
    assert names == ["XMP1A", "XMP1B", "XMN1", "XMP2", "XMN2A", "XMN2B"]
    # the d devices keep their sizes from the flop
    assert "w=1.26u" in text.split("XMP1B")[1].splitlines()[0]


def test_ties_replace_nets_on_the_kept_devices():
    pfd = next(load for load in reduced.LOADS if load.block == "pfd")
    text = reduced.load_subckt(LEAF_TEXT, pfd)
    nets = {net for _, terminals, _ in devices(text) for net in terminals}
    assert "hold_arm_up" not in nets and "div_n" not in nets
    assert {"ref", "fb", "clear"} <= nets
    gates = {terminals[1] for _, terminals, model in devices(text) if model in reduced.MOS}
    assert {"ref", "fb"} <= gates


def test_missing_device_fails():
    with pytest.raises(reduced.ReducedError, match="XMNOPE"):
        reduced.load_subckt(LEAF_TEXT, reduced.Load("tdc_flop", ["XMP1A", "XMNOPE"]))


def test_undriven_gate_fails():
    # n1 is written by XMP1B and XMN1 only
    with pytest.raises(reduced.ReducedError, match="n1"):
        reduced.load_subckt(LEAF_TEXT, reduced.Load("tdc_flop", ["XMN2A", "XMN2B", "XMP2"]))


def test_unused_tie_fails():
    with pytest.raises(reduced.ReducedError, match="tied"):
        reduced.load_subckt(LEAF_TEXT, reduced.Load("tdc_flop", reduced.LOADS[0].keep, ties={"qb": "vss"}))


def test_missing_block_fails():
    with pytest.raises(reduced.ReducedError):
        reduced.load_subckt(LEAF_TEXT, reduced.Load("no_such_block", ["x1"]))


def test_reduced_core_has_the_core_ports_and_the_loads():
    text = reduced.reduced_cells(LEAF_TEXT)
    ports, body = reduced.subckt(text, "dcc_line")
    assert ports == reduced.subckt(PARENT_TEXT, "dcc_core")[0]
    models = [reduced.element(line)[2] for line in body]
    assert "coarse_line" not in models and "pfd" not in models and "code_latch" not in models
    assert {"coarse_path", "code_latch_load", "pfd_load", "toggle_flop", "clock_div4_load", "out_buffer",
            "fine_line", "steer", "pulse_gen", "bias_ref"} <= set(models)
    _, path = reduced.subckt(text, "coarse_path")
    flops = [reduced.element(line) for line in path if reduced.element(line)[0].startswith("XTDC")]
    assert len(flops) == 39 and all(model == "tdc_flop_load" for _, _, model in flops)


def test_duty_core_keeps_the_detector_whole():
    text = reduced.reduced_cells(LEAF_TEXT, name="dcc_duty")
    ports, body = reduced.subckt(text, "dcc_duty")
    assert ports == reduced.subckt(PARENT_TEXT, "dcc_core")[0]
    models = [reduced.element(line)[2] for line in body]
    assert "pfd" in models and "pfd_load" not in models
    assert {"coarse_path", "code_latch_load", "clock_div4_load", "toggle_flop", "out_buffer",
            "steer"} <= set(models)
    both = LEAF_TEXT + PARENT_TEXT + reduced.reduced_cells(LEAF_TEXT) + text
    assert (reduced.device_count(both, "dcc_duty") - reduced.device_count(both, "dcc_line")
            == reduced.device_count(both, "pfd") - reduced.device_count(both, "pfd_load"))


def test_unknown_reduced_core_fails():
    with pytest.raises(reduced.ReducedError):
        reduced.deck_cells(LEAF_TEXT, "dcc_half")


# ---------------------------------------------------------------------------
# Device counts
# ---------------------------------------------------------------------------

def test_device_count_known_answer():
    assert reduced.device_count(SMALL, "inv") == 2
    assert reduced.device_count(SMALL, "pair") == 4
    assert reduced.device_count(SMALL, "top") == 9


def test_device_count_of_the_cores():
    whole = LEAF_TEXT + PARENT_TEXT
    both = whole + reduced.reduced_cells(LEAF_TEXT)
    core = reduced.device_count(whole, "dcc_core")
    line = reduced.device_count(both, "dcc_line")
    assert 2000 < core < 2600
    assert line < 0.85 * core
    # the reduced core loses exactly the devices that its swaps leave out
    flops = 39 * (reduced.device_count(whole, "tdc_flop") - reduced.device_count(both, "tdc_flop_load"))
    assert reduced.device_count(whole, "coarse_line") - reduced.device_count(both, "coarse_path") == flops


def test_device_count_missing_subcircuit_fails():
    with pytest.raises(reduced.ReducedError, match="pair"):
        reduced.device_count(SMALL.replace(".subckt pair", ".subckt other").replace(".ends pair", ".ends other"),
                             "top")
    with pytest.raises(reduced.ReducedError):
        reduced.device_count(SMALL, "nothing")


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

WHOLE = {(0, 0): 0.6280, (15, 31): 3.4420}


def test_agreement_known_answer_and_sign():
    worst, code = reduced.agreement({(0, 0): 0.6281, (15, 31): 3.4410}, WHOLE)
    assert worst == pytest.approx(-1.0) and code == (15, 31)
    worst, code = reduced.agreement({(0, 0): 0.6283, (15, 31): 3.4421}, WHOLE)
    assert worst == pytest.approx(0.3) and code == (0, 0)
    # swapped roles give the other sign
    worst, _ = reduced.agreement(WHOLE, {(0, 0): 0.6281, (15, 31): 3.4410})
    assert worst == pytest.approx(1.0)


def test_agreement_worst_in_both_orders():
    ours = {(0, 0): 0.6285, (15, 31): 3.4418}
    forward = reduced.agreement(ours, WHOLE)
    backward = reduced.agreement(dict(reversed(list(ours.items()))), dict(reversed(list(WHOLE.items()))))
    assert forward[1] == backward[1] == (0, 0)
    assert forward[0] == pytest.approx(backward[0]) == pytest.approx(0.5)
    ours = {(0, 0): 0.6281, (15, 31): 3.4400}
    assert reduced.agreement(ours, WHOLE)[1] == (15, 31)


def test_agreement_missing_or_garbled_input_fails():
    with pytest.raises(reduced.ReducedError, match="15, 31"):
        reduced.agreement({(0, 0): 0.628}, WHOLE)
    with pytest.raises(reduced.ReducedError):
        reduced.agreement({(0, 0): math.nan, (15, 31): 3.442}, WHOLE)
    with pytest.raises(reduced.ReducedError):
        reduced.agreement({(0, 0): "0.628", (15, 31): 3.442}, WHOLE)
    with pytest.raises(reduced.ReducedError):
        reduced.agreement(WHOLE, {})


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------

def test_twin_deck_runs_the_reduced_core_on_its_own_nets():
    text = reduced.deck_cores("twin", (0.9, 1.1), 1.2)
    lines = text.replace("\n+", " ").splitlines()
    red = next(line for line in lines if line.startswith("xred "))
    nets = red.split()[1:-1]
    assert red.split()[-1] == "dcc_line"
    assert nets[-2:] == ["vdd", "0"] and all(net.startswith("r_") for net in nets[:-2])
    assert any(line.startswith("xdut ") and line.split()[-1] == "dcc_core" for line in lines)
    assert ".ic v(xred.vbn)=0.9000 v(xred.vbp)=-0.1000" in lines
    buffers = [line for line in lines if line.startswith("xbr_")]
    assert all(line.split()[1] == "r_" + line.split()[2][2:] for line in buffers)
    with pytest.raises(reduced.ReducedError):
        reduced.deck_cores("dcc_other", (0.9, 1.1), 1.2)


def test_pin_load_taken_from_the_fixture():
    fixture = "vdd vdd 0 1.2\nrwire clk_out out_far 100\ncwire clk_out 0 20f\ncload out_far 0 300f\n"
    assert reduced.pin_load(fixture) == "rwire clk_out out_far 100\ncwire clk_out 0 20f\ncload out_far 0 300f\n"


# ---------------------------------------------------------------------------
# Model bench line deck
# ---------------------------------------------------------------------------

def model_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_bench_line_runs_on_the_reduced_deck(tmp_path):
    from marten.bench import Setup
    module = model_bench()
    setup = Setup("typical", tmp_path)
    upper = module.pass_upper("typical", False)
    deck, windows = module.line_deck(setup, setup.header(), (0.9, 1.1), [(0, 0), (2, 0)], upper, "line.txt")
    instances = [line for line in deck.replace("\n+", " ").splitlines() if line.startswith("xdut ")]
    assert len(instances) == 1 and instances[0].split()[-1] == "dcc_line"
    assert ".subckt dcc_line" in deck and "xred" not in deck
    assert "wrdata line.txt v(clk_in) v(xdut.m) v(xdut.a) v(xdut.x)" in deck
    # the second code goes in by load_now before its window, with the line empty
    now = next(line for line in deck.splitlines() if line.startswith("v_load_now "))
    values = [float(word) for word in now.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[::2], values[1::2]))
    rises = [when for (_, before), (when, level) in zip(points, points[1:]) if level > before]
    falls = [when for (_, before), (when, level) in zip(points, points[1:]) if level < before]
    assert len(rises) == len(falls) == 2
    assert [code for code, _, _ in windows] == [(0, 0), (2, 0)]
    assert windows[0][2] - 0.5e-9 < rises[1] < falls[1] < windows[1][1]
    twin, _ = module.line_deck(setup, setup.header(), (0.9, 1.1), [(0, 0), (15, 31)], upper, "agree.txt",
                               core="twin")
    assert "xred " in twin and "wrdata agree.txt v(xdut.m) v(xred.m)" in twin
    assert ".ic v(xred.vbn)=0.9000" in twin and ".ic v(xdut.vbn)=0.9000" in twin
