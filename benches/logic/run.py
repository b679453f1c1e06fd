#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py  Logic bench: cocotb cases and reset test on Icarus
# ---------------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))


def sources():
    listing = (ROOT / "rtl" / "dcc_logic.f").read_text().splitlines()
    return [ROOT / line.strip() for line in listing if line.strip().startswith("rtl/")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--groups", help="comma-separated case groups (default: all)")
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args()

    # The plant is the model's own, and the bench cannot pass without it
    try:
        import model.line  # noqa: F401
        import model.plant  # noqa: F401
    except ImportError as error:
        print(f"logic bench: the model's line and plant cannot be imported ({error})")
        return 1

    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("logic_cases.json", "logic_reset.json"):
        (folder / name).unlink(missing_ok=True)

    environment = {
        "LOGIC_BENCH_DIR": str(folder),
        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
    }
    if args.groups:
        environment["LOGIC_BENCH_GROUPS"] = args.groups

    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="dcc_logic", build_dir=folder / "sim",
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    runner.test(test_module="test_logic", hdl_toplevel="dcc_logic", test_dir=HERE,
                build_dir=folder / "sim", extra_env=environment,
                results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")

    # A part that wrote no result did not run, and gives no figure
    try:
        cases = json.loads((folder / "logic_cases.json").read_text())
        reset = json.loads((folder / "logic_reset.json").read_text())
        failures = list(cases["failures"])
        unknown = list(reset["unknown"])
        count = int(cases["cases"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"logic bench: no complete result in {folder} ({error}); see {folder / 'sim.log'}")
        return 1

    for line in failures:
        print(f"FAIL {line}")
    for line in unknown:
        print(f"UNKNOWN {line}")
    for name in ("lock_cycles_max", "relock_cycles_max", "step_cycles_max", "start_error_min", "start_error_max",
                 "lockstep_edges", "lockstep_misses"):
        if cases.get(name) is not None:
            print(f"{name} = {cases[name]}")
    print(f"cases = {count}")
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
