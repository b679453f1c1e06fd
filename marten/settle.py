# ---------------------------------------------------------------------------
# settle.py  Behavioural settling run fitted to the measured line
# ---------------------------------------------------------------------------

import subprocess

from marten.bench import ROOT, BenchError
from marten.core import CORE, verilog_parameters
from marten.deck import EDGE
from marten.measure import LogicSample
from marten.waveform import WaveformError

BEHAV = ROOT / "benches" / "behav"
LOGIC_FILES = ROOT / "rtl" / "dcc_logic.f"

# The clock runs through reset, because the logic's reset synchroniser and
# the bus-side enable need clock edges before the preset is placed.
CLOCK_START = 1e-9
RESET = 20e-9


# ---------------------------------------------------------------------------
# Fit to behavioural parameters
# ---------------------------------------------------------------------------

def behav_parameters(fit, path):
    """Gate delays of the behavioural clock path, in ps, from the measured segments.

    The logic's outputs reach the blocks the measured logic path after the
    input edge, of which the behavioural divider takes clk_in to clk_div4.

    The recirculation gate and the merge split the measured x to m in
    half. The feedback and reference inverters then take what is left of
    x to fb and clk to ref, and the pulse generator what is left of clk to
    m, so that each measured path is matched whole.
    """
    s = {name: value * 1e12 for name, value in fit.segments.items()}
    nand = s["x_to_m"] / 2
    params = {
        "T_NAND2":     nand,
        "T_MERGE":     s["x_to_m"] - nand,
        "T_INVX":      s["x_to_fb"] - nand,
        "PULSE_DELAY": s["clk_to_m"] - s["x_to_m"],
        "PULSE_WIDTH": s["pulse_width"],
        "Q_RISE":      s["m_to_q_rise"],
        "Q_FALL":      s["m_to_q_fall"],
        "OUT_RISE":    s["q_to_out_rise"],
        "OUT_FALL":    s["q_to_out_fall"],
        "DIV_DELAY":   s["clk_to_div4"] / 2,
        "STEP":        fit.coarse_step(fit.shape_coarse) * 1e12,
        "OUTPUT_DELAY": (path.clock_to_code - fit.segments["clk_to_div4"]) * 1e12,
    }
    params["T_GREF"] = s["clk_to_ref"] - params["PULSE_DELAY"] - params["T_INVX"]
    bad = [name for name, value in params.items() if not value > 0]
    if bad:
        raise BenchError("behavioural fit gives delays that are not positive: " + ", ".join(bad))
    return params


def line_table(fit, core=CORE):
    """m to a at every coarse code and a to x at every code, in ps, one a line."""
    lines = [f"m_to_a {c} 0 {fit.m_to_a(c) * 1e12:.3f}" for c in range(core.units)]
    lines += [f"a_to_x {c} {f} {fit.a_to_x(c, f) * 1e12:.3f}"
              for c in range(core.units) for f in range(core.fine_codes + 1)]
    return "\n".join(lines) + "\n"


def compile_behav(folder, params, core=CORE):
    target = folder / "behav_dut.vvp"
    overrides = {**verilog_parameters(core), "FINE_BITS": core.fine_bits, **params}
    flags = []
    for name, value in overrides.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        flags.append(f"-Pbehav_dut.{name}={text}")
    sources = sorted(str(path.relative_to(ROOT)) for path in BEHAV.glob("behav_*.sv")
                     if path.name != "behav_tb.sv")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "behav_dut", *flags,
                             "-f", str(LOGIC_FILES.relative_to(ROOT)), *sources],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed on the behavioural core: " + result.stderr.strip()[-400:])
    return target


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def settling_deck(setup, vvp, fin, duty, cycles, plusargs):
    # The Icarus shim keeps whole picoseconds and stops the run with a time
    # reversal when an input edge falls between two of them, so the period
    # is rounded to a whole picosecond.
    vdd = setup.vdd
    period = round(1e12 / fin) * 1e-12
    stop = RESET + (cycles + 1) * period
    arguments = "".join(f', "{arg}"' for arg in plusargs)
    return "\n".join([
        "behavioural settling run, logic in d_cosim",
        setup.header(),
        f"vclk clk_src 0 pulse(0 {vdd} {CLOCK_START:.4e} {EDGE:.3e} {EDGE:.3e} "
        f"{duty * period - EDGE:.4e} {period:.6e})",
        "* source impedance and pin load only: a transistor buffer here makes ngspice",
        "* reject time steps that the Icarus shim has already passed",
        "rclk clk_src clk_in 100",
        "cw_clk clk_in 0 10f",
        f"vrst rst_in 0 pwl(0 {vdd} 0.5n {vdd} {0.5e-9 + EDGE:.4e} 0 {RESET:.4e} 0 "
        f"{RESET + EDGE:.4e} {vdd})",
        f".model to_digital adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        "abridge [clk_in rst_in] [clk_d rst_d] to_digital",
        "adut [clk_d rst_d] [out_d locked_d] dut",
        f'.model dut d_cosim(simulation="ivlng" sim_args=["{vvp}"{arguments}] delay=1e-12)',
        "aout [out_d locked_d] [clk_out locked_out] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)",
        "cload clk_out 0 300f",
        "clock locked_out 0 5f",
        ".option method=trap",
        "* a 20 ps step limit let the Icarus shim see a time reversal at some periods;",
        "* the bridge takes the clock edge at the first time point past it, so at a",
        "* 10 ps limit the input edges wandered by up to 8 ps and fb - ref by up to",
        "* 18 ps against a bound of 16 ps at the fast corner; at 2 ps they stay within 1 ps",
        f".tran 1p {stop:.4e} 0 2p uic",
        ".control", "run", "rusage all", ".endc", ".end", ""])


def read_events(path):
    """Edge lists (seconds) and logic samples from the behavioural core's record."""
    edges = {"ref": [], "fb": [], "out_rise": [], "out_fall": [], "in_rise": []}
    samples = []
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read: {error}") from error
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] in edges and len(words) == 2:
                edges[words[0]].append(float(words[1]) * 1e-12)
            elif words[0] == "logic" and len(words) == 12:
                fields = dict(zip(words[2::2], words[3::2]))
                samples.append(LogicSample(float(words[1]) * 1e-12, int(fields["state"]),
                                           int(fields["coarse"]), int(fields["fine"]),
                                           int(fields["locked"])))
            else:
                raise ValueError
        except (ValueError, KeyError):
            raise WaveformError(f"{path}:{number}: garbled line {line!r}") from None
    if not samples or not edges["ref"]:
        raise WaveformError(f"{path}: no logic sample or no reference edge")
    return edges, samples


def settling_run(setup, fit, path, fin, duty, cycles, preset, name):
    """One behavioural run from a preset code; returns the events and the run's log."""
    folder = setup.folder
    (folder / "behav_line.txt").write_text(line_table(fit))
    vvp = compile_behav(folder, behav_parameters(fit, path))
    events = folder / "behav_events.txt"
    if events.exists():
        events.unlink()
    plusargs = [f"+preset_coarse={preset[0]}", f"+preset_fine={preset[1]}", "+line", "+events"]
    log = setup.run(name, settling_deck(setup, vvp.name, fin, duty, cycles, plusargs))
    kept = folder / f"{name}_events.txt"
    events.replace(kept)
    return read_events(kept), log
