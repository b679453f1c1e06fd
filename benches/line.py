#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# line.py  Delay line: passes, idle steps, loads in flight, TDC
# ---------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np                                                       # noqa: E402

from marten import line_judge as judge                                   # noqa: E402
from marten import line_plan as plan                                     # noqa: E402
from marten import reduced                                               # noqa: E402
from marten.bench import ROOT, BenchError, Setup                         # noqa: E402
from marten.core import CORE, REVISION                                   # noqa: E402
from marten.deck import EDGE, bias_point, code_sources, fixture, preset_bias  # noqa: E402
from marten.waveform import edge_times, read_wrdata                      # noqa: E402
from model.logic import Encoder                                          # noqa: E402

UNCERTAIN = 25e-12        # a TDC node this close to its sampling edge may read either way
TREE_LIMIT = judge.TREE_LIMIT
# Every case runs at trtol 1 with a 20 ps step limit, the loads in flight and
# the TDC samples too, because they are judged against the passes. At
# trtol 7 and 40 ps the coarse steps of one run read 165 to 184 ps (typical)
# and 126 to 152 ps (fast), enough to turn a fine step negative; at trtol 1
# a 40 ps and a 20 ps limit gave the same steps within 1.5 ps.
TRTOL = 1
MAX_STEP = "20p"
WINDOW_SHIFT = 0.1e-9
# fine line nodes written beside m and x in the passes, to find a step's cause
TRACE = [f"v(xdut.{node})" for node in ("a", "h", "b", "sel0", "en15", "xfine.sen", "xfine.sln", "xfine.sum")]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def input_clock(vdd, edges, highs):
    points = ["0 0"]
    for edge, high in zip(edges, highs):
        points += [f"{edge:.5e} 0", f"{edge + EDGE:.5e} {vdd}",
                   f"{edge + high:.5e} {vdd}", f"{edge + high + EDGE:.5e} 0"]
    return (f"vclk clk_src 0 pwl({' '.join(points)})\n"
            "* source impedance, then a kit clock buffer for real edges\n"
            "rclk clk_src clk_drv 100\n"
            "xclkbuf clk_in clk_drv vddl 0 sg13g2_buf_8\n"
            "cw_clk clk_in 0 10f\n")


def run_deck(setup, bias, name, title, timing, vectors, core="dcc_core"):
    vdd = setup.vdd
    deck = "\n".join([
        title,
        setup.header(), reduced.deck_cells(setup.cells(), core), fixture(vdd),
        input_clock(vdd, timing.edges, timing.highs),
        reduced.deck_cores(core, bias, vdd), code_sources(vdd, timing.codes, timing.controls),
        preset_bias(vdd, *bias),
        f".option method=trap klu trtol={TRTOL}",
        f".tran 2p {timing.stop:.4e} 0 {MAX_STEP}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(vectors),
        "rusage time", ".endc", ".end", ""])
    started = time.process_time()
    log = setup.run(name, deck)
    seconds = _ngspice_seconds(log)
    wave = read_wrdata(setup.folder / f"{name}.txt")
    return wave, seconds if seconds is not None else time.process_time() - started


def _ngspice_seconds(log):
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    return float(match.group(1)) if match else None


# ---------------------------------------------------------------------------
# Static passes and idle steps
# ---------------------------------------------------------------------------

def static_case(setup, bias, order, idle=True, name="passes", core="dcc_line"):
    timing = plan.static_timing(setup.corner, order, idle=idle)
    wave, seconds = run_deck(setup, bias, name, "delay line at isolated codes, then code steps at idle",
                             timing, ["v(xdut.m)", "v(xdut.x)"] + TRACE, core)
    rises = edge_times(wave["time"], wave["v(xdut.m)"], setup.vdd / 2, "rise")
    delays = judge.window_passes(rises, timing.windows[:len(order)])
    lost = [code for code, delay in zip(order, delays) if not np.isfinite(delay)]
    if lost:
        raise BenchError(f"{name}: no second visit to m, or an extra one, at codes {lost}")
    table = {code: delay * 1e9 for code, delay in zip(order, delays)}
    idle_pulses = None
    if idle:
        start, stop = timing.windows[-1]
        idle_pulses = int(edge_times(wave["time"], wave["v(xdut.x)"], setup.vdd / 2, "rise", start, stop).size)
    return table, idle_pulses, seconds


# ---------------------------------------------------------------------------
# Reduced deck against the whole core
# ---------------------------------------------------------------------------

def agreement_case(setup, bias):
    """Two pulses on the whole core and the reduced deck side by side; the largest difference.

    Both cores run in one deck, so that they share one time grid: at the
    line's step limit a change anywhere in a deck moves the grid, and with
    it the passes, by several ps.
    """
    order = plan.agreement_codes()
    timing = plan.static_timing(setup.corner, order, idle=False)
    wave, seconds = run_deck(setup, bias, "agreement", "whole core and reduced deck side by side", timing,
                             ["v(xdut.m)", "v(xred.m)"], core="twin")
    windows = [(code, start, stop) for code, (start, stop) in zip(order, timing.windows)]
    try:
        tables = reduced.twin_passes(wave, setup.vdd, windows)
        worst, code = reduced.agreement(tables["dcc_line"], tables["dcc_core"])
    except reduced.ReducedError as error:
        raise BenchError(str(error)) from error
    return worst, code, tables, seconds


# ---------------------------------------------------------------------------
# Loads in flight
# ---------------------------------------------------------------------------

def flight_case(setup, bias, table_ns):
    table = {code: value * 1e-9 for code, value in table_ns.items()}
    timing, loads = plan.flight_timing(table)
    wave, seconds = run_deck(setup, bias, "flight", "delay line with loads in flight at the short codes",
                             timing, ["v(xdut.m)", "v(xdut.fb)"])
    t, level = wave["time"], setup.vdd / 2
    m_rises = edge_times(t, wave["v(xdut.m)"], level, "rise")
    fb_rises = edge_times(t, wave["v(xdut.fb)"], level, "rise")

    lost, rows, first_passes = 0, [], {}
    for start, stop, first, last in timing.windows:
        # windows start just after each input edge, before its P0 reaches m
        edges = [edge + WINDOW_SHIFT for edge in timing.edges[first:last]] + [stop]
        counts = []
        for index, (begin, end) in enumerate(zip(edges, edges[1:])):
            inside = m_rises[(m_rises >= begin) & (m_rises < end)]
            counts.append(inside.size)
            first_passes[first + index] = (inside[1] - inside[0]) if inside.size == 2 else np.nan
        lost += judge.pulse_errors(counts, expected=2)
        fb = int(((fb_rises >= start) & (fb_rises < stop)).sum())
        lost += abs(fb - (last - first))

    bad = 0
    for load in loads:
        around = [first_passes.get(cycle, np.nan)
                  for cycle in range(load.cycle - 1, load.cycle + plan.LOAD_CYCLES + plan.LOAD_GAP)]
        verdict = judge.judge_load(around, table[load.old], table[load.new], high_cycles=plan.LOAD_CYCLES)
        bad += not verdict.good
        stress = plan.stress_cycle(load)
        offset = 2 * table[load.old] - (timing.edges[stress + 1] - timing.edges[stress])
        rows.append((load, offset, verdict))
    return bad, lost, rows, seconds


# ---------------------------------------------------------------------------
# TDC at each position
# ---------------------------------------------------------------------------

def tdc_case(setup, bias, table_ns, coarse_step_ns, core=CORE):
    table = {code: value * 1e-9 for code, value in table_ns.items()}
    try:
        nodes = judge.tdc_nodes((ROOT / "analog" / "coarse_line.sp").read_text(), core)
    except judge.JudgeError as error:
        raise BenchError(str(error)) from error
    timing, samples, code = plan.tdc_timing(table, coarse_step_ns * 1e-9)
    vectors = ["v(xdut.m)", "v(xdut.tdc_clk)"] + [f"v(tdc{bit})" for bit in range(core.tdc_bits)]
    vectors += [f"v({nodes[bit][0]})" for bit in range(core.tdc_bits)]
    vectors += [f"v({nodes[bit][1]})" for bit in range(core.tdc_bits)]
    vectors = list(dict.fromkeys(vectors))
    wave, seconds = run_deck(setup, bias, "tdc", "TDC sampled over both passes of one pulse", timing, vectors)
    t, level = wave["time"], setup.vdd / 2

    bad, rows, readings = 0, [], []
    for sample in samples:
        start, stop = sample.window
        clocks = edge_times(t, wave["v(xdut.tdc_clk)"], level, "rise", start, stop)
        rises = edge_times(t, wave["v(xdut.m)"], level, "rise", start, stop)
        # the pass bit is judged against the pulse's visits to the m bit's node
        tap = wave[f"v({nodes[0][0]})"]
        tap_rises = edge_times(t, tap, level, "rise", start, stop + TREE_LIMIT)
        tap_falls = edge_times(t, tap, level, "fall", start, stop + TREE_LIMIT)
        if clocks.size != 1:
            bad += 1
            rows.append((sample, None, "", f"{clocks.size} tdc_clk edges"))
            continue
        instant = clocks[0]
        if not judge.clock_follows(sample.sampling, instant):
            bad += 1
            rows.append((sample, instant - rises[0] if rises.size else None, "",
                         f"tdc_clk {(instant - sample.sampling) * 1e9:+.3f} ns from its sampling edge"))
            continue
        at = np.searchsorted(t, sample.read)
        word = [int(wave[f"v(tdc{bit})"][at] > level) for bit in range(core.tdc_bits)]
        # each bit, the pass bit too, is judged at the clock edge of its own
        # flop, behind the clock tree
        levels, uncertain, edges = [], [], []
        for bit in range(core.tdc_bits):
            # the flop's clock follows tdc_clk through the tree, which may end after the window
            edge = edge_times(t, wave[f"v({nodes[bit][1]})"], level, "rise", instant - 0.05e-9,
                              instant + TREE_LIMIT)
            if edge.size == 0:
                raise BenchError(f"TDC bit {bit}: its flop clock never rose after tdc_clk")
            trace = wave[f"v({nodes[bit][0]})"]
            edges.append(edge[0])
            levels.append(int(np.interp(edge[0], t, trace) > level))
            near = np.concatenate([edge_times(t, trace, level, "rise", edge[0] - UNCERTAIN, edge[0] + UNCERTAIN),
                                   edge_times(t, trace, level, "fall", edge[0] - UNCERTAIN, edge[0] + UNCERTAIN)])
            uncertain.append(bool(near.size))
        if not judge.read_settled(sample.read, edges):
            raise BenchError(f"TDC word read {(sample.read - max(edges)) * 1e9:+.3f} ns from its last "
                             "flop clock, before q settled")
        try:
            passing = judge.expected_pass(edges[-1], tap_rises, tap_falls)
        except judge.JudgeError as error:
            bad += 1
            rows.append((sample, instant - rises[0] if rises.size else None, "", str(error)))
            continue
        reading = judge.judge_word(word, levels, uncertain, passing, code[0], core)
        bad += not reading.good
        readings.append((sample.sampling - sample.admitted, word))
        text = "".join(str(bit) for bit in reversed(word))
        rows.append((sample, instant - rises[0], text, reading.reason))
    return bad, rows, readings, seconds


def encoder_start(readings, table_ns, coarse_step_ns, core=CORE):
    """Worst start error in fine steps of the encoder on the TDC words, and every error."""
    try:
        errors = judge.encoder_errors(readings, plan.TDC_CODE_COARSE, table_ns[(0, 0)] * 1e-9,
                                      coarse_step_ns * 1e-9, Encoder, core)
        return judge.worst_error(errors), errors
    except (judge.JudgeError, KeyError) as error:
        raise BenchError(f"encoder start: {error}") from error


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def write_table(path, corner, table, figures, extra):
    with open(path, "w") as handle:
        handle.write(f"corner {corner} revision {REVISION}\n")
        for (coarse, fine), value in sorted(table.items()):
            handle.write(f"pass {coarse:3d} {fine:3d} {value:.5f} ns\n")
        for step in judge.steps(table, plan.chains()):
            handle.write(f"step {step.kind:7s} {step.low} {step.high} {step.step * 1e3:8.2f} ps\n")
        for key, value in figures.items():
            handle.write(f"{key} {value}\n")
        for line in extra:
            handle.write(line + "\n")


def full_sweep(setup, bias, path):
    """Every fine code at every coarse code, one deck a coarse code."""
    table, spent = {}, 0.0
    with open(path, "w") as handle:
        handle.write(f"# Line, every code, {setup.corner} corner (schematic, revision {REVISION})\n\n")
        handle.write("Passes in ns, one row a coarse code, with the largest fine step of the row.\n\n")
        handle.write("| Coarse | " + " | ".join(str(f) for f in range(CORE.fine_codes)) + " | Largest step (ps) |\n")
        handle.write("|---" * (CORE.fine_codes + 2) + "|\n")
        for coarse in range(CORE.units):
            order = [(coarse, fine) for fine in range(CORE.fine_codes)]
            if coarse + 1 < CORE.units:
                order.append((coarse + 1, 0))
            row, _, seconds = static_case(setup, bias, order, idle=False, name=f"full_{coarse}")
            spent += seconds
            table.update(row)
            values = [row[code] for code in order]
            largest = max(np.diff(values)) * 1e3
            handle.write(f"| {coarse} | " + " | ".join(f"{row[(coarse, f)]:.4f}" for f in range(CORE.fine_codes))
                         + f" | {largest:.2f} |\n")
            handle.flush()
        deltas = [table[(c, f + 1)] - table[(c, f)] for c in range(CORE.units) for f in range(CORE.fine_codes - 1)]
        deltas += [table[(c + 1, 0)] - table[(c, CORE.fine_codes - 1)] for c in range(CORE.units - 1)]
        coarse_step = (table[(CORE.units - 1, 0)] - table[(0, 0)]) / (CORE.units - 1)
        handle.write(f"\nCoarse step {coarse_step * 1e3:.2f} ps, largest fine step {max(deltas) * 1e3:.2f} ps, "
                     f"smallest {min(deltas) * 1e3:.2f} ps, split {coarse_step / max(deltas):.2f}, "
                     f"monotonic {int(min(deltas) > 0)}. Simulation time {spent / 60:.1f} minutes.\n")


def main():
    parser = argparse.ArgumentParser(description="delay line bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--full", default=None, help="write the every-code table to this file")
    parser.add_argument("--cases", default="passes,flight,tdc", help="cases to run, comma-separated")
    args = parser.parse_args()
    setup = Setup(args.corner, args.folder)
    bias = bias_point(setup)

    if args.full:
        path = pathlib.Path(args.full)
        path.parent.mkdir(parents=True, exist_ok=True)
        full_sweep(setup, bias, path)
        print(path.read_text())
        return

    cases = set(filter(None, args.cases.split(",")))
    unknown = cases - {"passes", "flight", "tdc"}
    if unknown or not cases:
        raise BenchError(f"unknown cases {sorted(unknown)}" if unknown else "no case asked for")
    if "passes" in cases:
        table, idle_pulses, seconds = static_case(setup, bias, plan.pass_codes())
        figures = judge.line_figures(table, plan.chains())
        extra = [f"idle_pulses {idle_pulses}"]
        printed = {
            "pass_min_ns": figures["pass_min"],
            "pass_max_ns": figures["pass_max"],
            "split": figures["split"],
            "monotonic": figures["monotonic"],
            "largest_step_ps": figures["largest_step"] * 1e3,
            "coarse_step_ps": figures["coarse_step"] * 1e3,
            "idle_pulses": idle_pulses,
        }
        worst, code, agreeing, spent_agreement = agreement_case(setup, bias)
        printed["agreement_ps"] = abs(worst)
        extra.append(f"agreement {worst:+.3f} ps at {code}, reduced against whole: "
                     + ", ".join(f"{c} {agreeing['dcc_line'][c]:.5f} {agreeing['dcc_core'][c]:.5f} ns"
                                 for c in plan.agreement_codes()))
    else:
        # the passes that the other cases need, measured in this run
        order = {(1, 0), (2, 0)}
        if "flight" in cases:
            order |= {code for coarse in plan.FLIGHT_CODES for code in plan.flight_pair(coarse)}
        if "tdc" in cases:
            order |= {(0, 0), plan.tdc_code()}
        table, _, seconds = static_case(setup, bias, sorted(order), idle=False)
        figures = {"coarse_step": table[(2, 0)] - table[(1, 0)]}
        printed, extra = {}, [f"coarse_step {figures['coarse_step'] * 1e3:.2f} ps"]
    spent = {"passes": seconds}
    pulses = {"passes": len(plan.static_timing(setup.corner, plan.pass_codes()).edges) if "passes" in cases
              else len(order)}
    if "passes" in cases:
        spent["agreement"] = spent_agreement
        pulses["agreement"] = len(plan.agreement_codes())

    if "flight" in cases:
        bad, lost, rows, spent["flight"] = flight_case(setup, bias, table)
        pulses["flight"] = len(plan.flight_timing({c: v * 1e-9 for c, v in table.items()})[0].edges)
        printed["bad_loads"], printed["lost_pulses"] = bad, lost
        for load, offset, verdict in rows:
            extra.append(f"load {load.old}->{load.new} offset {load.offset * 1e9:+.2f} "
                         f"(2L-T {offset * 1e9:+.3f}) delay {load.delay * 1e9:.1f} ns "
                         f"{verdict.labels} {'ok' if verdict.good else verdict.reason}")
    if "tdc" in cases:
        bad, rows, readings, spent["tdc"] = tdc_case(setup, bias, table, figures["coarse_step"])
        pulses["tdc"] = len(plan.tdc_timing({c: v * 1e-9 for c, v in table.items()},
                                            figures["coarse_step"] * 1e-9)[0].edges)
        printed["tdc_bad_samples"] = bad
        worst, errors = encoder_start(readings, table, figures["coarse_step"])
        printed["encoder_start_steps"] = abs(worst)
        for sample, position, word, reason in rows:
            where = f"{position * 1e9:.3f}" if position is not None else "-"
            extra.append(f"tdc at {where} ns {word} {reason or 'ok'}")
        extra += [f"encoder start at period {period * 1e9:.3f} ns {error:+.1f} fine steps" for period, error in errors]

    devices = reduced.core_devices(setup.cells())
    extra.append("devices " + " ".join(f"{name} {count}" for name, count in devices.items()))
    decks = {"passes": "dcc_line", "agreement": "twin", "flight": "dcc_core", "tdc": "dcc_core"}
    extra += [f"seconds {name} {value:.0f} pulses {pulses[name]} deck {decks[name]}" for name, value in spent.items()]
    if "passes" in cases:
        write_table(setup.folder / "line_table.txt", setup.corner, table,
                    {k: v for k, v in figures.items() if k != "shortest"}, extra)
    else:
        (setup.folder / "line_table.txt").write_text(
            "".join(f"pass {c} {f} {v:.5f} ns\n" for (c, f), v in sorted(table.items())) + "\n".join(extra) + "\n")
    for name, value in printed.items():
        print(f"{name} = {float(value):.6g}")
    print(f"line bench simulation {sum(spent.values()) / 60:.1f} minutes", file=sys.stderr)


if __name__ == "__main__":
    main()
