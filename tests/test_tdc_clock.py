# ---------------------------------------------------------------------------
# test_tdc_clock.py  TDC clock against its own sampling edge
# ---------------------------------------------------------------------------

import math

import pytest

from marten import line_judge as judge

EDGE = 40.0e-9


@pytest.mark.parametrize("delay, follows", [
    (0.3e-9, True),
    (0.6e-9, True),
    (0.999e-9, True),
    (0.0, False),                 # on its edge
    (-1e-12, False),              # before it
    (-0.3e-9, False),
    (1.0e-9, False),              # at the tree limit
    (1.2e-9, False),              # past it
    (2.0e-9, False),
])
def test_clock_after_its_edge(delay, follows):
    assert judge.clock_follows(EDGE, EDGE + delay) is follows


def test_both_orders():
    early, late = EDGE, EDGE + 0.3e-9
    assert judge.clock_follows(early, late)
    assert not judge.clock_follows(late, early)


def test_other_limit():
    assert judge.clock_follows(EDGE, EDGE + 1.5e-9, limit=2e-9)
    assert not judge.clock_follows(EDGE, EDGE + 0.6e-9, limit=0.5e-9)


@pytest.mark.parametrize("sampling, instant", [
    (EDGE, None),
    (EDGE, math.nan),
    (None, EDGE),
    (math.nan, EDGE),
    (EDGE, math.inf),
])
def test_missing_clock_fails(sampling, instant):
    with pytest.raises(judge.JudgeError):
        judge.clock_follows(sampling, instant)
