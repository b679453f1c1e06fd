# ---------------------------------------------------------------------------
# deck.py  Deck pieces around dcc_core: sources, load, logic
# ---------------------------------------------------------------------------

from marten.bench import ROOT, BenchError, bus

VVP = ROOT / "build" / "rtl" / "loop_logic.vvp"

EDGE = 50e-12            # source edge
RESET = 3e-9             # reset released after this
RAMP = 0.5e-9            # supply ramp at start-up
OUT_LOAD = "300f"        # output pin load
OUT_WIRE = ("100", "20f")

CODE_OUTPUTS = ([f"coarse{i}" for i in range(32)] + [f"fine{i}" for i in range(16)]
                + ["load", "load_now", "acquire", "run", "bias_en"])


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
            f"+ {bus('coarse', 32)}\n+ {bus('fine', 16)}\n"
            "+ clk_out clk_div4 late seen done\n"
            f"+ {bus('tdc', 68)}\n+ vdd 0 dcc_core\n")


def buffers():
    """Kit buffers between the logic (or the code sources) and the blocks."""
    return "\n".join(f"xb_{name} {name} l_{name} vddl 0 sg13g2_buf_1" for name in CODE_OUTPUTS) + "\n"


def logic_instance(plusargs):
    """The logic in d_cosim with its bridges; vectors go most significant bit first."""
    inputs = ["clk_div4", "rst_n", "late", "seen", "done"] + [f"tdc{i}" for i in reversed(range(68))]
    outputs = ([f"coarse{i}" for i in reversed(range(32))] + [f"fine{i}" for i in reversed(range(16))]
               + ["load", "load_now", "acquire", "run", "bias_en"])
    lines = [
        f"aadc [{' '.join(inputs)}] [{' '.join('d_' + n for n in inputs)}] to_logic",
        f"alogic [{' '.join('d_' + n for n in inputs)}] [{' '.join('q_' + n for n in outputs)}] logic",
        f"adac [{' '.join('q_' + n for n in outputs)}] [{' '.join('l_' + n for n in outputs)}] to_block",
    ]
    extra = "".join(f', "{arg}"' for arg in plusargs)
    lines.append(f'.model logic d_cosim simulation="ivlng" sim_args=["{VVP}"{extra}]')
    return "\n".join(lines) + "\n" + buffers()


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
    for bit in range(32):
        points = [(when, coarse > bit) for when, coarse, _ in schedule]
        lines.append(f"vc{bit} l_coarse{bit} 0 pwl({pwl(points, vdd)})")
    for bit in range(16):
        points = [(when, fine > bit) for when, _, fine in schedule]
        lines.append(f"vf{bit} l_fine{bit} 0 pwl({pwl(points, vdd)})")
    for name, points in controls.items():
        lines.append(f"v_{name} l_{name} 0 pwl({pwl(points, vdd)})")
    return "\n".join(lines) + "\n" + buffers()


def bias_point(setup):
    """vbn and vbp of bias_ref alone at the corner, from its operating point."""
    vdd = setup.vdd
    deck = "\n".join([
        "bias reference operating point", setup.header(), setup.cells(),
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
