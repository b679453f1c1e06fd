#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# integration.py  Loop transistor cycles rerun at other integration settings
# ---------------------------------------------------------------------------

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop                                                                 # noqa: E402
from marten.bench import CORNERS, BenchError                                # noqa: E402
from marten.calibrate import profile                                        # noqa: E402
from marten.waveform import read_wrdata                                     # noqa: E402

CONTROL = re.compile(r"^set xtrtol=\S+$", re.M)
TRAN = re.compile(r"^\.tran (\S+) (\S+) 0 (\S+)$", re.M)
OPTION = re.compile(r"^\.option method=trap klu(?: reltol=\S+)?$", re.M)


def variant(deck, xtrtol, step, reltol):
    """The run's own deck at another xtrtol, step limit and reltol."""
    if len(CONTROL.findall(deck)) != 1 or len(TRAN.findall(deck)) != 1 or len(OPTION.findall(deck)) != 1:
        raise BenchError("transistor.sp: no single xtrtol, .option and .tran line to change")
    deck = CONTROL.sub(f"set xtrtol={xtrtol:g}", deck)
    deck = OPTION.sub(f".option method=trap klu reltol={reltol:g}", deck)
    return TRAN.sub(lambda match: f".tran {match.group(1)} {match.group(2)} 0 {step}", deck)


def main():
    parser = argparse.ArgumentParser(description="rerun a loop point's transistor cycles at other settings")
    parser.add_argument("folder", help="finished lock run of benches/loop.py")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--fin", type=float, required=True)
    parser.add_argument("--xtrtol", type=float, required=True)
    parser.add_argument("--steps", type=int, default=50, help="time steps an input cycle at most")
    parser.add_argument("--reltol", type=float, default=1e-3)
    args = parser.parse_args()

    source = pathlib.Path(args.folder)
    name = f"xtrtol{args.xtrtol:g}_steps{args.steps}_reltol{args.reltol:g}"
    target = source / "integration" / name
    target.mkdir(parents=True, exist_ok=True)
    for file in (".spiceinit", "loop_logic.vvp"):
        shutil.copy(source / file, target / file)
    step = f"{1e12 / (args.steps * args.fin):.0f}p"
    (target / "transistor.sp").write_text(variant((source / "transistor.sp").read_text(), args.xtrtol, step,
                                                  args.reltol))
    with open(target / "transistor.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "transistor.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT)
    text = (target / "transistor.log").read_text(errors="replace")
    if result.returncode != 0 or "simulation interrupted" in text.lower():
        raise SystemExit(f"{name}: ngspice failed")

    vdd = CORNERS[args.corner][1]
    wave = read_wrdata(target / "transistor.txt")
    cycles = loop.transistor_cycles(wave, vdd, args.fin, 10, ["locked"])
    if "shape_error" in cycles:
        raise SystemExit(f"{name}: {cycles['shape_error']}")
    values = profile(text)
    highs = " ".join(f"{code} {high * 1e12:.2f}" for code, high in sorted(cycles["high_after_move"].items()))
    print(f"{name}  points {values.get('points', float('nan')):.0f}  high_ps {highs}  "
          f"spread_ps {cycles['numerical_spread_ps']:.2f}  duty_pct {cycles['duty_pct']:.3f}  "
          f"minutes {values.get('transient_s', float('nan')) / 60:.1f}")


if __name__ == "__main__":
    main()
