#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch.py  Output duty with device mismatch, one sample a run
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from marten import reduced                                               # noqa: E402
from marten.bench import BenchError, Setup                               # noqa: E402
from marten.deck import bias_point, clock_source, code_sources, fixture, preset_bias  # noqa: E402
from marten.duty import PATHS, DutyError, calibrated_duty                # noqa: E402
from marten.waveform import edge_times, read_wrdata                      # noqa: E402

# settled lock codes of the loop bench at the typical corner
LOCK_CODES = {300e6: (7, 1), 500e6: (3, 4)}
START = 2.5e-9              # first input edge, 1 ns after reset release
CYCLES = 3
SETTLE = 1                  # cycles left out while the latches and bias settle
TRTOL = 1
MAX_STEP = "20p"
# The correction H - E/2 is first order, so the held code must lie close to lock
ERROR_LIMIT = 40e-12

VECTORS = {"in": "v(xdut.p_in)", "m": "v(xdut.m)", "x": "v(xdut.x)", "ref": "v(xdut.ref)",
           "fb": "v(xdut.fb)", "out": "v(clk_out)"}


def deck(setup, bias, fin, code):
    vdd = setup.vdd
    period = 1 / fin
    stop = START + (CYCLES + 0.8) * period
    now = 1.7e-9
    controls = {"load": [(0.0, 0)], "load_now": [(0.0, 0), (now, 1), (now + 0.65e-9, 0)],
                "run": [(0.0, 1)], "acquire": [(0.0, 0)], "bias_en": [(0.0, 1)]}
    return "\n".join([
        "output duty with device mismatch, open loop at the lock code",
        setup.header(), reduced.deck_cells(setup.cells(), "dcc_duty"), fixture(vdd),
        clock_source(vdd, fin, 0.5, START),
        reduced.deck_cores("dcc_duty", bias, vdd), code_sources(vdd, [(0.0, *code)], controls),
        preset_bias(vdd, *bias),
        f".option method=trap klu trtol={TRTOL}",
        f".tran 2p {stop:.4e} 0 {MAX_STEP}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata duty.txt " + " ".join(VECTORS.values()),
        "rusage time", ".endc", ".end", ""]), stop


def measure(setup, fin, code):
    bias = bias_point(setup)
    text, stop = deck(setup, bias, fin, code)
    setup.run("duty", text)
    wave = read_wrdata(setup.folder / "duty.txt")
    level = setup.vdd / 2
    edges = {name: edge_times(wave["time"], wave[vector], level, "rise")
             for name, vector in VECTORS.items() if name != "out"}
    edges["out_rise"] = edge_times(wave["time"], wave[VECTORS["out"]], level, "rise")
    edges["out_fall"] = edge_times(wave["time"], wave[VECTORS["out"]], level, "fall")
    period = 1 / fin
    window = (START + (SETTLE - 0.5) * period, START + (CYCLES - 0.5) * period)
    result = calibrated_duty(edges, period, window)
    if abs(result["error"]) > ERROR_LIMIT:
        raise DutyError(f"fb - ref is {result['error'] * 1e12:.1f} ps at {code}, too far from lock "
                        "for the first-order correction")
    return result


def main():
    parser = argparse.ArgumentParser(description="output duty with device mismatch")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--fin", type=float, default=None, help="input frequency (default $SIGNOFF_FIN)")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    fin = args.fin or float(os.environ.get("SIGNOFF_FIN", "0"))
    code = LOCK_CODES.get(fin)
    if code is None:
        print(f"mismatch bench: no lock code for {fin / 1e6:g} MHz; it runs at {sorted(LOCK_CODES)}")
        return 1
    setup = Setup(args.corner, args.folder)
    if setup.corner != "typical":
        print(f"mismatch bench: the lock codes are the typical corner's, not {setup.corner}'s")
        return 1
    try:
        result = measure(setup, fin, code)
    except (BenchError, DutyError) as error:
        print(f"mismatch bench: {error}")
        return 1

    print(f"duty_pct = {result['duty'] * 100:.4f}")
    print(f"high_ps = {result['high'] * 1e12:.3f}")
    print(f"error_ps = {result['error'] * 1e12:.3f}")
    for name in PATHS:
        print(f"{name}_ps = {result[name] * 1e12:.3f}")
    print(f"cycles = {result['cycles']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
