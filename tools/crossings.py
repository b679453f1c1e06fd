#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py  Block benches at the crossing corners
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/blocks/blocks.toml"
FOLDER = "build/crossings"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")


class CrossingError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def read_config(path):
    """Benches and corners written in the file itself.

    The sign-off corners come in through the included limits file and are not
    read here, so the file's own [[corner]] tables are the crossings.
    """
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CrossingError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None

    benches = data.get("bench", [])
    corners = data.get("corner", [])
    if not benches:
        raise CrossingError(f"{path}: no [[bench]]")
    if not corners:
        raise CrossingError(f"{path}: no [[corner]] of its own")
    for kind, entries in (("bench", benches), ("corner", corners)):
        names = [entry.get("name") for entry in entries]
        if any(not isinstance(name, str) or not name for name in names):
            raise CrossingError(f"{path}: a [[{kind}]] has no name")
        if len(set(names)) != len(names):
            raise CrossingError(f"{path}: a [[{kind}]] name is repeated")
    return benches, corners


def supply_source(bench):
    """How a bench gets its supply: a deck that never uses {vdd} keeps its own
    supply at every corner, so its crossing figures are not at the corner's supply."""
    if "deck" not in bench:
        return "command"
    try:
        text = (ROOT / bench["deck"]).read_text()
    except OSError:
        return "no deck"
    return "{vdd}" if "{vdd}" in text else "own"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def read_figures(text):
    """Figures printed as "name = number", in order, with every value of a repeated name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def format_figures(figures):
    words = []
    for name, values in figures.items():
        if len(values) == 1:
            words.append(f"{name} = {values[0]:.4g}")
        else:
            words.append(f"{name} = {min(values):.4g}..{max(values):.4g}")
    return ", ".join(words)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_one(config, bench, corner, folder):
    """One bench at one corner: (figures, failure), exactly one of them None."""
    out = folder / "runs" / f"{bench}.{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).strip().splitlines()
    if result.returncode != 0:
        reason = lines[0] if lines else "no output"
        return None, f"signoff sim exit {result.returncode}: {reason}"

    log = out / "spec" / bench / corner / "run.log"
    try:
        text = log.read_text()
    except OSError:
        return None, f"no run log at {log.relative_to(ROOT) if log.is_relative_to(ROOT) else log}"
    figures = read_figures(text)
    if not figures:
        return None, "no figures printed"
    return figures, None


def write_table(path, config, corners, rows):
    lines = [
        "# Block benches at the crossing corners",
        "",
        f"Every bench of {config} was run once with signoff sim at each crossing corner",
        "below, on the schematics. A run that failed is given with its first line of output.",
        "A bench whose supply is its own, not {vdd}, ran at the corner's devices but not",
        "at its supply.",
        "",
        "The crossing corners are listed below.",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('vdd', '')} "
                     f"| {corner.get('temp', '')} | {corner.get('res', 'typical')} |")
    lines += [
        "",
        "The results are listed below, one row for each bench and corner.",
        "",
        "| Bench | Corner | Supply | Result | Figures |",
        "|---|---|---|---|---|",
    ]
    for bench, corner, figures, failure in rows:
        start = f"| {bench['name']} | {corner} | {supply_source(bench)} |"
        if failure is None:
            lines.append(f"{start} ran | {format_figures(figures)} |")
        else:
            lines.append(f"{start} failed | {failure.replace('|', '/')} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every block bench at every crossing corner.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--jobs", type=int, default=1,
                        help="runs at once, each in its own folder with one ngspice thread")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print(f"crossings: --jobs {args.jobs}", file=sys.stderr)
        return 2

    config = pathlib.Path(args.config)
    folder = ROOT / args.folder
    try:
        benches, corners = read_config(ROOT / config)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    pairs = [(bench, corner) for bench in benches for corner in corners]

    def one(pair):
        bench, corner = pair
        print(f"crossings: {bench['name']} at {corner['name']}", flush=True)
        figures, failure = run_one(config, bench["name"], corner["name"], folder)
        if failure is not None:
            print(f"crossings: {bench['name']} at {corner['name']} failed: {failure}", flush=True)
        return bench, corner["name"], figures, failure

    # the table keeps the order of the configuration whatever order the runs end in
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(one, pairs))

    write_table(folder / "results.md", config, corners, rows)
    failed = sum(1 for row in rows if row[3] is not None)
    print(f"crossings: {len(rows)} runs, {failed} failed; {folder / 'results.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
