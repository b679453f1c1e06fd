# ---------------------------------------------------------------------------
# bench.py  Corner set-up, netlists and ngspice runs for the benches
# ---------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# process, supply, temperature and passive corners of the limits file
CORNERS = {
    "typical": ("tt", 1.20, 25, "typ"),
    "slow":    ("ss", 1.14, 125, "wcs"),
    "fast":    ("ff", 1.26, -40, "bcs"),
}

LEAVES = ["pulse_gen", "steer", "lattice_unit", "dflop", "tdc_flop", "code_bit", "fine_line",
          "bias_ref", "pfd", "toggle_flop", "out_buffer", "clock_div4"]
PARENTS = ["coarse_line", "code_latch", "dcc_core"]

PASSIVE = {"typ": ("res_typ", "cap_typ"), "wcs": ("res_wcs", "cap_wcs"), "bcs": ("res_bcs", "cap_bcs")}

# The drawn fine line is listed in the sign-off configuration under its own
# name, beside the schematic, so that a bench can take either. Outside
# signoff its extraction is the one that signoff extract writes.
DRAWN = {"fine_line": "fine_line_drawn"}
EXTRACTED = ROOT / "build" / "extracted"


class BenchError(RuntimeError):
    pass


class Setup:
    """Corner, header and cells of one bench run, from signoff or from a corner name.

    With drawn, the cells hold the extracted fine line in place of its
    schematic.
    """

    def __init__(self, corner=None, folder=None, drawn=False):
        self.signoff = "SIGNOFF_HEADER" in os.environ
        self.drawn = drawn
        if self.signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        else:
            if corner not in CORNERS:
                raise BenchError(f"unknown corner {corner!r}")
            self.corner = corner
            self.vdd = CORNERS[corner][1]
            self.temp = CORNERS[corner][2]
            self.folder = pathlib.Path(folder or ROOT / "build" / "runs" / corner)
        self.folder.mkdir(parents=True, exist_ok=True)
        self._write_spiceinit()

    def _write_spiceinit(self):
        source = KIT / "libs.tech" / "ngspice" / ".spiceinit"
        text = source.read_text().replace("$PDK_ROOT/$PDK", str(KIT))
        text += "\nset num_threads=1\nset ng_nomodcheck\nset numdgt=12\nset norefvalue\n"
        (self.folder / ".spiceinit").write_text(text)

    def header(self):
        if self.signoff:
            lines = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
            # A global parameter named vdd turns the vdd port of the parents
            # (long subcircuit headers) into a node called {vdd} in ngspice 45,
            # which leaves the whole core unpowered. The benches use numbers.
            return "\n".join(line for line in lines if not line.lower().startswith(".param vdd")) + "\n"
        process, vdd, temp, passive = CORNERS[self.corner]
        res, cap = PASSIVE[passive]
        return "\n".join([
            f"* {self.corner}",
            f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
            f".lib {MODELS}/cornerRES.lib {res}",
            f".lib {MODELS}/cornerCAP.lib {cap}",
            ".option seed=1",
            f".temp {temp}",
        ]) + "\n"

    def cells(self):
        """Leaf cells (from signoff when it runs the bench), then the parents."""
        if self.signoff:
            text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            text = with_drawn(text, DRAWN if self.drawn else {})
        else:
            text = "".join((ROOT / "analog" / f"{leaf}.sp").read_text() for leaf in LEAVES)
            if self.drawn:
                text += "\n" + extraction("fine_line", DRAWN["fine_line"])
            text = with_drawn(text, DRAWN if self.drawn else {})
        parents = "".join(f".include {ROOT / 'analog' / parent}.sp\n" for parent in PARENTS)
        return text + "\n" + f".include {STDCELLS}\n" + parents

    def run(self, name, deck, timeout_steps=None, stop_when=False):
        """Run one deck in the bench folder; raise on any simulator error.

        With stop_when, the deck may end early on its own stop condition:
        ngspice then reports the run as interrupted, which is taken as the
        deck's end only after the line that says the condition was met.
        """
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT)))
        text = log.read_text(errors="replace")
        bad = run_errors(text, stop_when)
        if result.returncode != 0 or bad:
            raise BenchError(f"{name}: ngspice failed ({result.returncode}): " + "; ".join(bad[:5]))
        return text


def extraction(block, name):
    """signoff extract's netlist of a block, renamed as the configuration lists it."""
    path = EXTRACTED / f"{block}.spice"
    if not path.is_file():
        raise BenchError(f"no extraction at {path}: run signoff extract signoff/{block}.toml {block}")
    text = path.read_text()
    renamed = re.sub(rf"(?im)^(\.subckt|\.ends)\s+{block}\b", rf"\1 {name}", text)
    if renamed.count(f" {name}") < 2:
        raise BenchError(f"{path} holds no subcircuit {block}")
    return renamed


def with_drawn(text, drawn):
    """Leaf netlist with each drawn block in place of its schematic.

    drawn maps a block to the name of its extraction. The schematic's
    subcircuit is dropped and the extraction takes its name; without drawn
    blocks every extraction is dropped, so that no bench runs one by
    accident.
    """
    blocks = list(re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*\n?", text))
    names = [match.group(1) for match in blocks]
    kept, renamed = [], {}
    for block, extraction in drawn.items():
        for name in (block, extraction):
            if names.count(name) != 1:
                raise BenchError(f"the netlist holds {names.count(name)} subcircuits {name}, one expected")
        renamed[extraction] = block
    dropped = set(drawn) | (set(DRAWN.values()) - set(drawn.values()))
    position = 0
    for match in blocks:
        name = match.group(1)
        kept.append(text[position:match.start()])
        position = match.end()
        if name in dropped:
            continue
        body = match.group(0)
        if name in renamed:
            body = re.sub(rf"(?im)^(\.subckt|\.ends)\s+{name}\b", rf"\1 {renamed[name]}", body)
            if re.search(rf"\b{name}\b", body):
                raise BenchError(f"{name} names itself inside its own netlist")
        kept.append(body)
    kept.append(text[position:])
    return "".join(kept)


def run_errors(text, stop_when=False):
    """Lines of an ngspice log that make the run a failure.

    An interrupted run is a failure, except the one interruption that
    follows a met stop condition in a deck that sets one.
    """
    stopped = False
    bad = []
    for line in text.splitlines():
        lower = line.lower()
        if stop_when and "condition met: stop" in lower:
            stopped = True
        elif "simulation interrupted" in lower and stopped:
            stopped = False
        elif (lower.startswith(("error", "fatal")) or "simulation interrupted" in lower
              or "timestep too small" in lower):
            bad.append(line)
    return bad


def bus(name, width):
    return " ".join(f"{name}{index}" for index in range(width))
