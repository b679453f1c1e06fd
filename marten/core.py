# ---------------------------------------------------------------------------
# core.py  Widths and code encoding of the core revisions
# ---------------------------------------------------------------------------

from typing import NamedTuple


class Revision(NamedTuple):
    units: int            # coarse lattice units, coarse code 0 .. units - 1
    fine_codes: int       # fine codes a coarse step
    fine_top: int         # highest fine code the logic drives
    fine_bits: int        # width of the fine bus
    tdc_bits: int         # width of the TDC word
    pair_bit: bool        # top fine bit picks the interpolator pair
    search_step: int      # first search step, in fine codes
    strobe: str           # steer output that times the code load


# ---------------------------------------------------------------------------
# Revisions
# ---------------------------------------------------------------------------

REVISIONS = {
    1: Revision(units=32, fine_codes=16, fine_top=16, fine_bits=16, tdc_bits=68,
                pair_bit=False, search_step=4, strobe="strobe"),
    2: Revision(units=16, fine_codes=32, fine_top=31, fine_bits=16, tdc_bits=39,
                pair_bit=True, search_step=8, strobe="first"),
}

# The revision that analog/dcc_core.sp and rtl/ implement. Every bench takes
# its widths and encodings from here.
REVISION = 2
CORE = REVISIONS[REVISION]


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def total_code(coarse, fine, core=CORE):
    """Delay code D, monotonic in delay."""
    return coarse * core.fine_codes + fine


def split_code(code, core=CORE):
    """(coarse, fine) of a delay code, clamped to the range the logic drives."""
    top = total_code(core.units - 2, core.fine_top, core) if core.fine_top == core.fine_codes \
        else total_code(core.units - 1, core.fine_top, core)
    code = min(max(int(code), 0), top)
    coarse, fine = divmod(code, core.fine_codes)
    return coarse, fine


def coarse_bits(coarse, core=CORE):
    """Thermometer bus: bit j is set when the pulse passes unit j."""
    if not 0 <= coarse < core.units:
        raise ValueError(f"coarse code {coarse} outside 0..{core.units - 1}")
    return [coarse > bit for bit in range(core.units)]


def fine_bits(fine, core=CORE):
    """Fine bus of a fine code, bit 0 first."""
    if not 0 <= fine <= core.fine_top:
        raise ValueError(f"fine code {fine} outside 0..{core.fine_top}")
    if not core.pair_bit:
        return [fine > bit for bit in range(core.fine_bits)]
    half = core.fine_bits
    slices = fine % half
    return [slices > bit for bit in range(half - 1)] + [fine >= half]


def decode_fine(bits, core=CORE):
    """Fine code from the fine bus, bit 0 first."""
    bits = [bool(bit) for bit in bits]
    if len(bits) != core.fine_bits:
        raise ValueError(f"{len(bits)} fine bits, {core.fine_bits} expected")
    if not core.pair_bit:
        return sum(bits)
    return core.fine_bits * bits[-1] + sum(bits[:-1])


def decode_coarse(bits, core=CORE):
    bits = [bool(bit) for bit in bits]
    if len(bits) != core.units:
        raise ValueError(f"{len(bits)} coarse bits, {core.units} expected")
    return sum(bits)


def verilog_parameters(core=CORE):
    """Widths handed to the behavioural core at compile time."""
    return {
        "COARSE_UNITS": core.units,
        "FINE_CODES":   core.fine_codes,
        "FINE_TOP":     core.fine_top,
        "TDC_BITS":     core.tdc_bits,
        "PAIR_BIT":     int(core.pair_bit),
        "SEARCH_STEP":  core.search_step,
    }
