# ---------------------------------------------------------------------------
# test_code_latch_tb.py  Code latch testbench against its generator
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import code_latch_tb  # noqa: E402


def test_deck_is_the_generated_one():
    assert (ROOT / "benches" / "blocks" / "code_latch_tb.sp").read_text() == code_latch_tb.deck()


def test_cases_and_windows():
    cases = code_latch_tb.cases()
    assert len(cases) == 40
    assert cases[0]["start"] == 29.0 and cases[19]["end"] == 229.0
    assert abs(cases[-1]["end"] - 562.3333) < 1e-3
    delays = [case["load"] - case["start"] for case in cases[:3]]
    assert all(abs(delay - want) < 1e-9 for delay, want in zip(delays, (0.2, 0.5, 0.75)))


def test_code_buses():
    assert code_latch_tb.word(code_latch_tb.coarse_bus(5)) == 31
    assert code_latch_tb.word(code_latch_tb.coarse_bus(15)) == 32767
    assert code_latch_tb.word(code_latch_tb.fine_bus(12)) == 4095
    assert code_latch_tb.word(code_latch_tb.fine_bus(31)) == 65535
    assert code_latch_tb.word(code_latch_tb.fine_bus(16)) == 32768
