# ---------------------------------------------------------------------------
# bench.py  Corner set-up, netlists and ngspice runs for the benches
# ---------------------------------------------------------------------------

import os
import pathlib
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


class BenchError(RuntimeError):
    pass


class Setup:
    """Corner, header and cells of one bench run, from signoff or from a corner name."""

    def __init__(self, corner=None, folder=None):
        self.signoff = "SIGNOFF_HEADER" in os.environ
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
        else:
            text = "".join((ROOT / "analog" / f"{leaf}.sp").read_text() for leaf in LEAVES)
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
