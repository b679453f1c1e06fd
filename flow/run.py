#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py  Logic through the kit's OpenROAD flow, slack at two corners
# ---------------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
HERE = pathlib.Path(__file__).resolve().parent
DESIGN = "dcc_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# detailed-route metrics: DRC markers left, and nets that break the antenna rule
METRICS = {
    "route_violations":   ("5_2_route.json", "detailedroute__route__drc_errors"),
    "antenna_violations": ("5_2_route.json", "detailedroute__antenna__violating__nets"),
}


class FlowError(RuntimeError):
    pass


def tail(path, lines=30):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no {path})"


def metric(logs, name):
    stage, key = METRICS[name]
    path = logs / stage
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError) as error:
        raise FlowError(f"{name}: {path} cannot be read ({error})") from None
    except KeyError:
        raise FlowError(f"{name}: {path} has no {key}") from None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{name}: {key} = {value!r} is not a count")
    return int(value)


def parse_slack(text, corner):
    """setup_slack_ns and hold_slack_ns from sta.tcl's output."""
    found = {}
    for kind in ("setup", "hold"):
        hits = re.findall(rf"^{kind}_slack_ns = (\S+)$", text, re.M)
        if len(hits) != 1:
            raise FlowError(f"{corner}: {len(hits)} {kind} slack lines in the timing report")
        try:
            value = float(hits[0])
        except ValueError:
            raise FlowError(f"{corner}: {kind} slack {hits[0]!r} is not a number") from None
        if abs(value) > 1e6:
            raise FlowError(f"{corner}: {kind} slack {value} ns, no path was timed")
        found[kind] = value
    return found


def timing(flow_home, results, folder, corner):
    environment = dict(os.environ,
                       STA_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / CORNERS[corner]),
                       STA_ODB=str(results / "6_final.odb"),
                       STA_SDC=str(HERE / "constraint.sdc"),
                       STA_SPEF=str(results / "6_final.spef"))
    for name in ("STA_ODB", "STA_SPEF"):
        if not pathlib.Path(environment[name]).is_file():
            raise FlowError(f"{corner}: the flow left no {environment[name]}")
    log = folder / f"sta_{corner}.log"
    with log.open("w") as handle:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                               str(HERE / "sta.tcl")],
                              stdout=handle, stderr=subprocess.STDOUT, env=environment, cwd=folder)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"{corner}: timing failed, see {log}\n{tail(log)}")
    return parse_slack(text, corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR or build/flow)")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        print(f"flow: no OpenROAD flow at FLOW_HOME={flow_home!r}")
        return 1
    flow_home = pathlib.Path(flow_home)
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            print(f"flow: {tool} is not on PATH")
            return 1

    folder = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    # The flow runs on one thread, as every bench does
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={HERE / 'config.mk'}",
               f"PROJECT_ROOT={ROOT}", f"WORK_HOME={work}", "NUM_CORES=1"]
    log = folder / "flow.log"
    with log.open("w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode != 0:
        print(f"flow: the OpenROAD flow failed ({done.returncode}), see {log}\n{tail(log)}")
        return 1

    try:
        figures = {name: metric(logs, name) for name in METRICS}
        for corner in CORNERS:
            slack = timing(flow_home, results, folder, corner)
            figures[f"setup_slack_{corner}_ns"] = slack["setup"]
            figures[f"hold_slack_{corner}_ns"] = slack["hold"]
    except FlowError as error:
        print(f"flow: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
