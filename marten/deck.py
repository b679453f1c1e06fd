# ---------------------------------------------------------------------------
# deck.py  Deck pieces around dcc_core: sources, load, logic
# ---------------------------------------------------------------------------

import re
import subprocess

from marten.bench import ROOT, BenchError, bus
from marten.core import CORE, coarse_bits, fine_bits

WRAPPER = ROOT / "benches" / "loop" / "loop_logic.sv"
LOGIC_FILES = ROOT / "rtl" / "dcc_logic.f"

EDGE = 50e-12            # source edge
RESET = 1.5e-9           # reset released after this, 1 ns after the supply ramp
RAMP = 0.5e-9            # supply ramp at start-up
OUT_LOAD = "300f"        # output pin load
OUT_WIRE = ("100", "20f")

CONTROLS = ["load", "load_now", "acquire", "run", "bias_en"]
CODE_OUTPUTS = ([f"coarse{i}" for i in range(CORE.units)] + [f"fine{i}" for i in range(CORE.fine_bits)]
                + CONTROLS)


def clock_source(vdd, fin, duty, delay):
    period = 1.0 / fin
    high = duty * period - EDGE
    return (f"vclk clk_src 0 pulse(0 {vdd} {delay:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{high:.4e} {period:.6e})\n"
            "* source impedance, then a kit clock buffer for real edges\n"
            "rclk clk_src clk_drv 100\n"
            "xclkbuf clk_in clk_drv vddl 0 sg13g2_buf_8\n"
            "cw_clk clk_in 0 10f\n")


def fixture(vdd):
    """Supplies, reset, output load and the bridge models."""
    lines = [
        "* supplies ramp up from zero, so the operating point is the trivial one at 0 V",
        f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})",
        "* kit buffers and the source driver on their own supply, outside the power figure",
        f"vddl vddl 0 pwl(0 0 {RAMP:.3e} {vdd})",
        f"vrst rst_src 0 pwl(0 0 {RESET:.3e} 0 {RESET + EDGE:.3e} {vdd})",
        "xrstbuf rst_n rst_src vddl 0 sg13g2_buf_1",
        f"rwire clk_out out_far {OUT_WIRE[0]}",
        f"cwire clk_out 0 {OUT_WIRE[1]}",
        f"cload out_far 0 {OUT_LOAD}",
        f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        f".model to_block dac_bridge(out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12)",
    ]
    return "\n".join(lines) + "\n"


def core_instance():
    return ("xdut clk_in rst_n bias_en run acquire load load_now\n"
            f"+ {bus('coarse', CORE.units)}\n+ {bus('fine', CORE.fine_bits)}\n"
            "+ clk_out clk_div4 late seen done\n"
            f"+ {bus('tdc', CORE.tdc_bits)}\n+ vdd 0 dcc_core\n")


def buffers():
    """Kit buffers between the logic (or the code sources) and the blocks."""
    return "\n".join(f"xb_{name} {name} l_{name} vddl 0 sg13g2_buf_1" for name in CODE_OUTPUTS) + "\n"


# ---------------------------------------------------------------------------
# Logic in d_cosim
# ---------------------------------------------------------------------------

def wrapper_ports(path=WRAPPER):
    """Ports of the loop wrapper in order: (direction, name, width)."""
    text = re.sub(r"//[^\n]*", "", path.read_text())
    header = re.search(r"module\s+loop_logic\s*(?:#\s*\((?:[^()]|\([^()]*\))*\))?\s*\((.*?)\);", text, re.S)
    if not header:
        raise BenchError(f"{path.name}: no loop_logic port list")
    ports = []
    for match in re.finditer(r"(input|output)\s+(?:logic|wire|reg)?\s*(?:\[(\d+)\s*:\s*0\])?\s*(\w+)",
                             header.group(1)):
        direction, top, name = match.groups()
        ports.append((direction, name, int(top) + 1 if top else 1))
    return ports


def logic_nets(ports=None, core=CORE):
    """Analog nets of the wrapper's input and output vectors, most significant bit first.

    The TDC arrives in chunks of at most 32 bits (the ngspice Icarus shim
    keeps 32 bits a port); their concatenation in port order is tdc[N-1:0].
    Outputs other than the codes and controls (a lock flag) come out on
    their own nets, named l_NAME.
    """
    ports = wrapper_ports() if ports is None else ports
    inputs, outputs, extra = [], [], []
    tdc_bits, tdc_at = 0, None
    widths = {"coarse": core.units, "fine": core.fine_bits}
    for direction, name, width in ports:
        if direction == "input":
            if name.startswith("tdc"):
                if tdc_at is not None and inputs[tdc_at:]:
                    raise BenchError("wrapper TDC ports are not next to each other")
                tdc_at = len(inputs) if tdc_at is None else tdc_at
                tdc_bits += width
                continue
            if width != 1:
                raise BenchError(f"wrapper input {name} is {width} bits wide")
            inputs.append(name)
        elif name in widths:
            if width != widths[name]:
                raise BenchError(f"wrapper output {name} is {width} bits, the core table says {widths[name]}")
            outputs += [f"{name}{i}" for i in reversed(range(width))]
        else:
            if width != 1:
                raise BenchError(f"wrapper output {name} is {width} bits wide")
            outputs.append(name)
            if name not in CONTROLS:
                extra.append(name)
    if tdc_bits != core.tdc_bits:
        raise BenchError(f"wrapper TDC ports hold {tdc_bits} bits, the core table says {core.tdc_bits}")
    inputs[tdc_at:tdc_at] = [f"tdc{i}" for i in reversed(range(core.tdc_bits))]
    return inputs, outputs, extra


def compile_logic(folder):
    """The logic and its loop wrapper for Icarus, built into the run folder."""
    target = folder / "loop_logic.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "loop_logic",
                             "-f", str(LOGIC_FILES.relative_to(ROOT)), str(WRAPPER.relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed on the loop wrapper: " + result.stderr.strip()[-400:])
    return target


# adc_bridge, d_cosim and half the dac_bridge's 40 ps edge, as logic_instance sets them
BRIDGES = 1e-12 + 100e-12 + 0.5 * 40e-12


def wrapper_delay_ps(div4_to_flop):
    """The wrapper's transport delay: clk_div4 to the logic flop's output, less the bridges."""
    delay = (div4_to_flop - BRIDGES) * 1e12
    if not delay > 0:
        raise BenchError(f"logic path: clk_div4 to the flop's output is {div4_to_flop * 1e12:.1f} ps, "
                         "no longer than the bridges")
    return round(delay)


def logic_instance(vvp, plusargs, ports=None):
    """The logic in d_cosim with its bridges; returns the deck lines and the extra outputs."""
    inputs, outputs, extra = logic_nets(ports)
    lines = [
        f"aadc [{' '.join(inputs)}] [{' '.join('d_' + n for n in inputs)}] to_logic",
        f"alogic [{' '.join('d_' + n for n in inputs)}] [{' '.join('q_' + n for n in outputs)}] logic",
        f"adac [{' '.join('q_' + n for n in outputs)}] [{' '.join('l_' + n for n in outputs)}] to_block",
    ]
    arguments = "".join(f', "{arg}"' for arg in plusargs)
    # d_cosim delays every output change by 1 ns unless told otherwise. At
    # 1 ps the outputs' edges start in the step after the Icarus shim has
    # advanced, and a rejected step then takes ngspice back behind it (time
    # reversal), so the outputs leave 100 ps late and the wrapper takes the
    # rest of the logic path.
    lines.append(f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"{arguments}] delay=100e-12')
    lines += [f"c_{name} l_{name} 0 5f" for name in extra]
    return "\n".join(lines) + "\n" + buffers(), extra


def pwl(points, vdd):
    """Piecewise-linear logic level from [(time, bit)] with source edges."""
    out = []
    level = None
    for when, bit in points:
        value = vdd if bit else 0.0
        if level is None:
            out.append(f"0 {value}")
        elif value != level:
            out.append(f"{when:.5e} {level}")
            out.append(f"{when + EDGE:.5e} {value}")
        level = value
    return " ".join(out)


def code_sources(vdd, schedule, controls):
    """Codes and controls from sources in place of the logic.

    schedule is [(time, coarse, fine)]; controls maps load, load_now, acquire,
    run and bias_en to [(time, bit)].
    """
    lines = []
    coarse = [coarse_bits(c) for _, c, _ in schedule]
    fine = [fine_bits(f) for _, _, f in schedule]
    for bit in range(CORE.units):
        points = [(when, bits[bit]) for (when, _, _), bits in zip(schedule, coarse)]
        lines.append(f"vc{bit} l_coarse{bit} 0 pwl({pwl(points, vdd)})")
    for bit in range(CORE.fine_bits):
        points = [(when, bits[bit]) for (when, _, _), bits in zip(schedule, fine)]
        lines.append(f"vf{bit} l_fine{bit} 0 pwl({pwl(points, vdd)})")
    for name, points in controls.items():
        lines.append(f"v_{name} l_{name} 0 pwl({pwl(points, vdd)})")
    return "\n".join(lines) + "\n" + buffers()


def bias_point(setup, header=None):
    """vbn and vbp of bias_ref alone, from its operating point.

    header defaults to the corner's; the model bench passes one at another
    temperature for its drift cases.
    """
    vdd = setup.vdd
    deck = "\n".join([
        "bias reference operating point", header or setup.header(), setup.cells(),
        f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
        "xbias en vbp vbn vdd 0 bias_ref",
        "* the fine line's starving gates and keeper as loads",
        "cvbn vbn 0 20f", "cvbp vbp 0 2f",
        ".op", ".control", "run", "print v(vbn) v(vbp)", ".endc", ".end", ""])
    text = setup.run("bias_point", deck)
    values = {}
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("v(vbn)", "v(vbp)"):
            values[words[0]] = float(words[1])
    if len(values) != 2:
        raise BenchError("bias_point: vbn or vbp not printed")
    return values["v(vbn)"], values["v(vbp)"]


def preset_bias(vdd, vbn, vbp):
    """Start the bias at its operating point, so the loop does not wait for its start-up.

    The supplies ramp from 0 V, and vbp is decoupled to vdd, so its initial
    value is taken below its final one by the supply step.
    """
    return f".ic v(xdut.vbn)={vbn:.4f} v(xdut.vbp)={vbp - vdd:.4f}\n"
