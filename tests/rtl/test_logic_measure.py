# ---------------------------------------------------------------------------
# test_logic_measure.py  Lock time and dither of the logic bench
# ---------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches" / "logic"))

from measure import TraceError, code_span, decode, lock_cycle, moves_in_a_row  # noqa: E402


def test_lock_cycle_known_answer():
    errors = [40, 20, 9, 5, 3, 1, -1, 0, 1, -2, 1]
    assert lock_cycle(errors, 2) == 5
    assert lock_cycle(errors, 2, start=2) == 3
    assert lock_cycle(errors, 4) == 4


def test_lock_cycle_counts_the_last_excursion():
    assert lock_cycle([0, 0, 5, 0, 0], 2) == 3
    assert lock_cycle([0, 0, -5, 0, 0], 2) == 3
    assert lock_cycle([0, 0, 0, 0, 5], 2) is None


def test_lock_cycle_bound_is_a_magnitude():
    assert lock_cycle([-8, -3, 2, -2], 2) == 2
    assert lock_cycle([8, 3, -2, 2], 2) == 2


@pytest.mark.parametrize("errors", [[], [1, None, 2], [1, math.nan], ["3"]])
def test_lock_cycle_refuses_a_garbled_trace(errors):
    with pytest.raises(TraceError):
        lock_cycle(errors, 2)


def test_lock_cycle_refuses_a_start_outside():
    with pytest.raises(TraceError):
        lock_cycle([0, 0], 2, start=2)


def test_code_span_in_both_orders():
    assert code_span([100, 101, 100, 102]) == 2
    assert code_span([102, 100, 101, 100]) == 2
    with pytest.raises(TraceError):
        code_span([])


def test_moves_in_a_row():
    assert moves_in_a_row([0, 1, 2, 2, 3, 2, 1]) == 3
    assert moves_in_a_row([5, 4, 3, 2, 1, 0, 1]) == 5
    assert moves_in_a_row([0, 1, 0, 1]) == 1
    with pytest.raises(TraceError):
        moves_in_a_row([0, float("inf")])


def test_decode_known_codes():
    assert decode(0x0000, 0x0000) == (0, 0)
    assert decode(0x01FF, 0x007F) == (9, 7)
    assert decode(0x01FF, 0x807F) == (9, 23)
    assert decode(0x7FFF, 0xFFFF) == (15, 31)
    assert decode(0x0007, 0x8000) == (3, 16)


def test_decode_refuses_illegal_buses():
    assert decode(0xFFFF, 0) is None        # coarse[15] set
    assert decode(0x0005, 0) is None        # not a thermometer
    assert decode(0x0001, 0x0006) is None   # fine thermometer broken
    assert decode(-1, 0) is None
    assert decode(1 << 16, 0) is None
