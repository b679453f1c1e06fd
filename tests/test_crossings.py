# ---------------------------------------------------------------------------
# test_crossings.py  figure reader and configuration of the crossing runs
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402
from crossings import (CrossingError, format_figures, read_config, read_figures,  # noqa: E402
                       run_one, supply_source)

LOG = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
t_en                =  3.012281e-08
i_on                =  3.059289e-05 from=  1.900000e-07 to=  1.950050e-07
t_step              =  2.080187e-07
t_step              =  4.261197e-07
settle_vbn_ns = 5.36202
down_vbn_mv = -33.4617
Total analysis time (seconds) = 15.8
"""

CONFIG = """\
include = "signoff/dcc.limits.toml"

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.14
temp    = -40

[[corner]]
name    = "fast_hot_low"
process = "ff"
vdd     = 1.14
temp    = 125

[[bench]]
name = "bias_ref_tb"
deck = "benches/blocks/bias_ref_tb.sp"

[[bench]]
name = "dflop_tb"
deck = "benches/blocks/dflop_tb.sp"
"""


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_figures_known_answer():
    figures = read_figures(LOG)
    assert figures["t_en"] == [3.012281e-08]
    assert figures["i_on"] == [3.059289e-05]
    assert figures["settle_vbn_ns"] == [5.36202]
    assert figures["down_vbn_mv"] == [-33.4617]
    assert figures["t_step"] == [2.080187e-07, 4.261197e-07]
    assert "Doing" not in figures and "Total" not in figures


def test_repeated_figure_is_a_range_in_either_order():
    assert format_figures({"delay_ps": [5.0, 3.0]}) == "delay_ps = 3..5"
    assert format_figures({"delay_ps": [3.0, 5.0]}) == "delay_ps = 3..5"
    assert format_figures({"a": [1.5], "b": [-2.0]}) == "a = 1.5, b = -2"


def test_garbled_values_are_not_figures():
    assert read_figures("settle_ns = fast\nvbn_v = 0.9.1x\n= 3\n") == {}


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def test_config_lists_own_benches_and_corners(tmp_path):
    path = tmp_path / "blocks.toml"
    path.write_text(CONFIG)
    benches, corners = read_config(path)
    assert [bench["name"] for bench in benches] == ["bias_ref_tb", "dflop_tb"]
    assert [corner["name"] for corner in corners] == ["slow_cold", "fast_hot_low"]
    assert corners[1]["temp"] == 125


@pytest.mark.parametrize("text", [
    "",
    CONFIG.replace("[[bench]]", "[[skipped]]"),
    CONFIG.replace("[[corner]]", "[[skipped]]"),
    CONFIG.replace('name = "dflop_tb"', 'name = "bias_ref_tb"'),
    CONFIG.replace('name = "dflop_tb"', 'label = "dflop_tb"'),
    CONFIG.replace("[[bench]]", "[[bench"),
])
def test_bad_config_fails(tmp_path, text):
    path = tmp_path / "blocks.toml"
    path.write_text(text)
    with pytest.raises(CrossingError):
        read_config(path)


def test_missing_config_fails(tmp_path):
    with pytest.raises(CrossingError):
        read_config(tmp_path / "none.toml")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def fake_signoff(monkeypatch, returncode, log_text):
    def run(command, **options):
        out = Path(command[command.index("--out") + 1])
        if log_text is not None:
            log = out / "spec" / command[3] / command[5] / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text(log_text)
        return subprocess.CompletedProcess(command, returncode, "bench corner: ngspice: Error\n", "")
    monkeypatch.setattr(crossings.subprocess, "run", run)


def test_run_with_figures(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, 0, LOG)
    figures, failure = run_one("blocks.toml", "bias_ref_tb", "slow_cold", tmp_path)
    assert failure is None
    assert figures["settle_vbn_ns"] == [5.36202]


@pytest.mark.parametrize("returncode, log_text", [(1, LOG), (0, None), (0, "no numbers here\n")])
def test_failed_run_is_recorded(monkeypatch, tmp_path, returncode, log_text):
    fake_signoff(monkeypatch, returncode, log_text)
    figures, failure = run_one("blocks.toml", "bias_ref_tb", "slow_cold", tmp_path)
    assert figures is None
    assert failure


def test_supply_source(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "own_tb.sp").write_text("own\nVdd vdd 0 1.2\n")
    (tmp_path / "signoff_tb.sp").write_text("signoff\nVdd vdd 0 {vdd}\n")
    assert supply_source({"deck": "signoff_tb.sp"}) == "{vdd}"
    assert supply_source({"deck": "own_tb.sp"}) == "own"
    assert supply_source({"deck": "missing_tb.sp"}) == "no deck"
    assert supply_source({"command": "python3 benches/line.py"}) == "command"
