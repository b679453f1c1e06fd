#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_tables.py  gm/ID and gate-delay tables from the kit
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import MARKER, TABLE_DIR  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD_DIR = ROOT / "build" / "tables"


# ---------------------------------------------------------------------------
# Corners and sizes
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: int

    def describe(self):
        return f"corner {self.name}: process {self.process}, vdd {self.vdd:.2f} V, temp {self.temp} C"


CORNERS = {
    "typical": Corner("typical", "mos_tt", 1.20, 25),
    "slow":    Corner("slow",    "mos_ss", 1.14, 125),
    "fast":    Corner("fast",    "mos_ff", 1.26, -40),
}

GMID_LENGTHS = (0.13, 0.26)
GMID_WIDTH   = 1.0
VGS_START    = 0.2
VGS_STEP     = 0.02

# gate, wn, wp (um)
GATES = (
    ("inv",         0.42, 0.84),
    ("inv",         0.84, 1.68),
    ("nand2",       0.84, 0.84),
    ("nand2",       1.68, 1.68),
    ("nor2",        0.42, 1.68),
    ("starved_inv", 0.42, 0.84),
)
FANOUTS    = (1, 2, 4)
WIRES_FF   = (0, 2)

EDGE_PS = 50

# input rise, input fall, stop (ns), max step (ps)
WINDOW         = (0.2, 2.2, 4.4, 2)
STARVED_WINDOW = (0.2, 8.2, 16.4, 5)

GMID_COLUMNS  = ("l_um", "vgs_v", "vth_v", "id_a_per_um", "gm_over_id_per_v", "gm_over_gds", "cgg_f_per_um")
DELAY_COLUMNS = ("gate", "wn_um", "wp_um", "fanout", "wire_ff", "tplh_ps", "tphl_ps", "trise_ps", "tfall_ps")


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Netlist helpers
# ---------------------------------------------------------------------------

def number(value):
    return f"{round(value, 6):g}"


def mos(name, drain, gate, source, bulk, kind, width, length=0.13):
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return (f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={number(width)}u l={number(length)}u "
            f"ad={number(area)}p as={number(area)}p pd={number(perimeter)}u ps={number(perimeter)}u")


def deck_head(title, corner):
    return [
        title,
        f".lib cornerMOSlv.lib {corner.process}",
        f".option temp={corner.temp}",
    ]


# Input a is the device next to the output in every stack, as in the kit's
# cells, and b is tied to its non-controlling level inside the cell.
def cell_body(gate, wn, wp):
    if gate == "inv":
        return [mos("P", "y", "a", "vdd", "vdd", "pmos", wp),
                mos("N", "y", "a", "vss", "vss", "nmos", wn)]
    if gate == "nand2":
        return [mos("PA", "y", "a", "vdd", "vdd", "pmos", wp),
                mos("PB", "y", "vdd", "vdd", "vdd", "pmos", wp),
                mos("NA", "y", "a", "mid", "vss", "nmos", wn),
                mos("NB", "mid", "vdd", "vss", "vss", "nmos", wn)]
    if gate == "nor2":
        return [mos("PB", "mid", "vss", "vdd", "vdd", "pmos", wp),
                mos("PA", "y", "a", "mid", "vdd", "pmos", wp),
                mos("NA", "y", "a", "vss", "vss", "nmos", wn),
                mos("NB", "y", "vss", "vss", "vss", "nmos", wn)]
    if gate == "starved_inv":
        return [mos("PS", "top", "vbp", "vdd", "vdd", "pmos", wp),
                mos("P", "y", "a", "top", "vdd", "pmos", wp),
                mos("N", "y", "a", "bottom", "vss", "nmos", wn),
                mos("NS", "bottom", "vbn", "vss", "vss", "nmos", wn)]
    raise ValueError(gate)


# ---------------------------------------------------------------------------
# gm/ID deck
# ---------------------------------------------------------------------------

def sweep_points(corner):
    return int(round((corner.vdd - VGS_START) / VGS_STEP)) + 1


def gmid_deck(kind, corner):
    sign = 1 if kind == "nmos" else -1
    lines = deck_head(f"gm/ID sweep, sg13_lv_{kind}, {corner.describe()}", corner)
    lines += [
        f"Vd d 0 {number(sign * corner.vdd / 2)}",
        f"Vg g 0 {number(sign * VGS_START)}",
    ]
    for index, length in enumerate(GMID_LENGTHS, start=1):
        lines.append(mos(str(index), "d", "g", "0", "0", kind, GMID_WIDTH, length))

    vectors = []
    for index in range(1, len(GMID_LENGTHS) + 1):
        for quantity in ("ids", "gm", "gds", "vth", "cgg", "cgsol", "cgdol"):
            vectors.append(f"@n.x{index}.nsg13_lv_{kind}[{quantity}]")

    # The stop value sits half a step past vdd so that vdd itself is swept.
    stop = sign * (corner.vdd + VGS_STEP / 2)
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"dc Vg {number(sign * VGS_START)} {number(stop)} {number(sign * VGS_STEP)}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def gmid_rows(kind, corner, folder):
    path = folder / "sweep.txt"
    if not path.exists():
        raise SimulationError(f"{folder}: sweep.txt was not written")
    text = path.read_text().splitlines()
    names = text[0].split()
    data = np.array([[float(value) for value in line.split()] for line in text[1:] if line.strip()])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: malformed sweep output")
    if data.shape[0] != sweep_points(corner):
        raise SimulationError(f"{path}: {data.shape[0]} sweep points, expected {sweep_points(corner)}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values in the sweep")

    vgs = np.abs(data[:, 0])
    if abs(vgs[0] - VGS_START) > 1e-6 or abs(vgs[-1] - corner.vdd) > 1e-6:
        raise SimulationError(f"{path}: sweep runs {vgs[0]} to {vgs[-1]} V")
    column = {name: data[:, position] for position, name in enumerate(names)}

    rows = []
    for index, length in enumerate(GMID_LENGTHS, start=1):
        prefix = f"@n.x{index}.nsg13_lv_{kind}"
        current = np.abs(column[f"{prefix}[ids]"])
        gm = np.abs(column[f"{prefix}[gm]"])
        gds = np.abs(column[f"{prefix}[gds]"])
        vth = np.abs(column[f"{prefix}[vth]"])
        # PSP103 reports cgg without the overlaps, so they are added back.
        cgg = np.abs(column[f"{prefix}[cgg]"]) + np.abs(column[f"{prefix}[cgsol]"]) + np.abs(column[f"{prefix}[cgdol]"])
        if np.any(current <= 0) or np.any(gm <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise SimulationError(f"{path}: zero or negative operating point at l={length}u")
        for point in range(len(vgs)):
            rows.append((
                f"{length:.2f}",
                f"{vgs[point]:.3f}",
                f"{vth[point]:.4f}",
                f"{current[point] / GMID_WIDTH:.5g}",
                f"{gm[point] / current[point]:.5g}",
                f"{gm[point] / gds[point]:.5g}",
                f"{cgg[point] / GMID_WIDTH:.5g}",
            ))
    return rows


# ---------------------------------------------------------------------------
# Delay deck
# ---------------------------------------------------------------------------

def case_name(fanout, wire):
    return f"f{fanout}_w{wire}"


def delay_deck(gate, wn, wp, corner):
    vdd = corner.vdd
    rise_at, fall_at, stop, max_step = STARVED_WINDOW if gate == "starved_inv" else WINDOW
    ports = "a y vbp vbn vdd vss"
    lines = deck_head(f"gate delay, {gate} wn {number(wn)}u wp {number(wp)}u, {corner.describe()}", corner)
    lines += [
        ".option method=trap",
        "",
        f".subckt cell {ports}",
        *cell_body(gate, wn, wp),
        ".ends",
        "",
        f"Vdd vdd 0 {number(vdd)}",
        f"Vbp vbp 0 {number(vdd / 2)}",
        f"Vbn vbn 0 {number(vdd / 2)}",
        (f"Vin src 0 PWL(0 0 {rise_at}n 0 {number(rise_at + EDGE_PS / 1000)}n {number(vdd)} "
         f"{fall_at}n {number(vdd)} {number(fall_at + EDGE_PS / 1000)}n 0)"),
    ]

    # The driver carries the same fan-out and wire as the gate under test,
    # so the input edge is the one the gate would see inside a chain.
    for fanout in FANOUTS:
        for wire in WIRES_FF:
            case = case_name(fanout, wire)
            lines += [
                "",
                f"* {case}",
                f"Xshape_{case} src pre_{case} vbp vbn vdd 0 cell",
                f"Xdrive_{case} pre_{case} in_{case} vbp vbn vdd 0 cell",
                f"Xtest_{case} in_{case} out_{case} vbp vbn vdd 0 cell",
            ]
            for copy in range(1, fanout):
                lines.append(f"Xside_{case}_{copy} in_{case} side_{case}_{copy} vbp vbn vdd 0 cell")
            for copy in range(1, fanout + 1):
                lines.append(f"Xload_{case}_{copy} out_{case} load_{case}_{copy} vbp vbn vdd 0 cell")
            if wire:
                lines.append(f"Cwire_in_{case} in_{case} 0 {wire}f")
                lines.append(f"Cwire_out_{case} out_{case} 0 {wire}f")

    # measures
    half = number(vdd / 2)
    low = number(0.2 * vdd)
    high = number(0.8 * vdd)
    lines.append("")
    for fanout in FANOUTS:
        for wire in WIRES_FF:
            case = case_name(fanout, wire)
            node_in, node_out = f"v(in_{case})", f"v(out_{case})"
            lines += [
                f".meas tran tphl_{case} trig {node_in} val={half} rise=1 targ {node_out} val={half} fall=1",
                f".meas tran tplh_{case} trig {node_in} val={half} fall=1 targ {node_out} val={half} rise=1",
                f".meas tran tfall_{case} trig {node_out} val={high} fall=1 targ {node_out} val={low} fall=1",
                f".meas tran trise_{case} trig {node_out} val={low} rise=1 targ {node_out} val={high} rise=1",
            ]
    lines += [
        "",
        f".tran 0.5p {stop}n 0 {max_step}p",
        ".end",
    ]
    return "\n".join(lines) + "\n"


MEASURE = re.compile(r"^\s*(t(?:plh|phl|rise|fall)_f\d+_w\d+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def delay_rows(gate, wn, wp, log):
    found = {name.lower(): float(value) for name, value in MEASURE.findall(log)}
    rows = []
    for fanout in FANOUTS:
        for wire in WIRES_FF:
            case = case_name(fanout, wire)
            figures = []
            for quantity in ("tplh", "tphl", "trise", "tfall"):
                name = f"{quantity}_{case}"
                if name not in found:
                    raise SimulationError(f"{gate} wn {wn} wp {wp}: measure {name} missing")
                value = found[name] * 1e12
                if not np.isfinite(value) or value <= 0:
                    raise SimulationError(f"{gate} wn {wn} wp {wp}: measure {name} is {value} ps")
                figures.append(f"{value:.2f}")
            rows.append((gate, f"{wn:.2f}", f"{wp:.2f}", str(fanout), str(wire), *figures))
    return rows


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

def spiceinit_source():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.exists():
        raise SimulationError(f"{path} not found")
    return path


def run_deck(folder, deck):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = spiceinit_source().read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
    if re.search(r"^\s*(Error|error:)", log, re.MULTILINE) or "simulation(s) aborted" in log:
        raise SimulationError(f"{folder}: ngspice reported an error, see deck.log")
    return log


def make_corner(corner):
    corner_dir = BUILD_DIR / corner.name
    tables = {}

    # gm/ID
    for kind in ("nmos", "pmos"):
        folder = corner_dir / f"gmid_{kind}"
        run_deck(folder, gmid_deck(kind, corner))
        notes = [
            f"sg13_lv_{kind}, w = {number(GMID_WIDTH)} um, vds = vdd/2, source and bulk at 0 V",
            "vth is the model's own threshold at the same bias",
            "cgg is the total gate capacitance, intrinsic plus both overlaps (PSP103 cgg + cgsol + cgdol)",
        ]
        if kind == "pmos":
            notes.append("pmos voltages and currents are given as magnitudes (vsg, vsd, |id|)")
        tables[f"gmid_{kind}_{corner.name}.csv"] = (notes, GMID_COLUMNS, gmid_rows(kind, corner, folder))

    # gate delays
    rows = []
    for gate, wn, wp in GATES:
        folder = corner_dir / f"delay_{gate}_{number(wn)}_{number(wp)}"
        log = run_deck(folder, delay_deck(gate, wn, wp, corner))
        rows += delay_rows(gate, wn, wp, log)
    notes = [
        "each gate is driven by a gate of its own kind carrying the same fan-out and wire",
        "and is loaded by fanout copies of its own input plus wire_ff to ground",
        "nand2 and nor2 switch input a (the device next to the output), b held non-controlling",
        "starved_inv has starving devices of the same widths with their gates at vdd/2",
        "delays are 50% to 50%, transitions 20% to 80%, all at l = 0.13 um",
    ]
    tables[f"delay_{corner.name}.csv"] = (notes, DELAY_COLUMNS, rows)
    return corner, tables


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def table_text(corner, notes, columns, rows):
    lines = [MARKER, "# " + corner.describe()]
    lines += ["# " + note for note in notes]
    lines.append(",".join(columns))
    for row in rows:
        if len(row) != len(columns) or any(not field for field in row):
            raise SimulationError(f"incomplete row {row}")
        lines.append(",".join(row))
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def main():
    parser = argparse.ArgumentParser(description="Generate the gm/ID and gate-delay tables.")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append",
                        help="corner to generate (repeatable, default all)")
    arguments = parser.parse_args()
    selected = [CORNERS[name] for name in (arguments.corner or CORNERS)]

    start = time.monotonic()
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=min(3, len(selected))) as pool:
        futures = {pool.submit(make_corner, corner): corner for corner in selected}
        for future, corner in futures.items():
            try:
                results[corner.name] = future.result()[1]
            except (SimulationError, OSError, ValueError) as error:
                failures.append(f"{corner.name}: {error}")

    # Nothing is written unless every selected corner is complete.
    if failures:
        for failure in failures:
            print(f"make_tables: {failure}", file=sys.stderr)
        return 1

    TABLE_DIR.mkdir(exist_ok=True)
    texts = {}
    for corner in selected:
        for file_name, (notes, columns, rows) in results[corner.name].items():
            texts[file_name] = table_text(corner, notes, columns, rows)
    for file_name, text in texts.items():
        write_atomic(TABLE_DIR / file_name, text)
        print(f"wrote tables/{file_name}")
    print(f"make_tables: {len(texts)} tables in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
