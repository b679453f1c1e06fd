# ---------------------------------------------------------------------------
# test_netlist.py  Drawn blocks in place of their schematics
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marten.bench import DRAWN, BenchError, with_drawn  # noqa: E402

NETLIST = """* cells of one bench
* fine_line_drawn, extracted by Magic
.subckt fine_line_drawn a h b x vdd vss
X0 x a vss vss sg13_lv_nmos w=0.5u l=0.13u
Cw0 x vss 5e-15
.ends fine_line_drawn

.subckt toggle_flop m q vdd vss
XMN q m vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends toggle_flop
.subckt fine_line a h b x vdd vss
XMN_x x a vss vss sg13_lv_nmos w=0.5u l=0.13u
CW_x x vss 1f
.ends fine_line
.subckt toggle_flop m q vdd vss
XMN q m vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends toggle_flop
"""


def subckts(text):
    return re.findall(r"(?m)^\.subckt (\S+)", text)


def test_drawn_block_replaces_its_schematic():
    text = with_drawn(NETLIST, DRAWN)
    assert subckts(text) == ["fine_line", "toggle_flop", "toggle_flop"]
    assert "Cw0 x vss 5e-15" in text and "CW_x" not in text
    assert ".ends fine_line\n" in text and "fine_line_drawn" not in text.split("Magic")[1]


def test_schematic_stays_without_drawn_blocks():
    text = with_drawn(NETLIST, {})
    assert subckts(text) == ["toggle_flop", "fine_line", "toggle_flop"]
    assert "CW_x x vss 1f" in text and "Cw0" not in text


@pytest.mark.parametrize("damage", ["no_extraction", "no_schematic", "extraction_twice"])
def test_netlist_without_one_of_each_fails(damage):
    text = NETLIST
    if damage == "no_extraction":
        text = text.split(".ends fine_line_drawn\n")[1]
    elif damage == "no_schematic":
        text = re.sub(r"(?s)\.subckt fine_line a.*?\.ends fine_line\n", "", text)
    else:
        text = text + text.split("\n\n")[0].split("Magic\n")[1] + "\n"
    with pytest.raises(BenchError):
        with_drawn(text, DRAWN)


def test_standalone_extraction_is_renamed(tmp_path, monkeypatch):
    from marten import bench
    (tmp_path / "fine_line.spice").write_text(
        "* fine_line, extracted by Magic\n.subckt fine_line a x vdd vss\nX0 x a vss vss sg13_lv_nmos w=0.5u\n"
        ".ends fine_line\n")
    monkeypatch.setattr(bench, "EXTRACTED", tmp_path)
    text = bench.extraction("fine_line", "fine_line_drawn")
    assert subckts(text) == ["fine_line_drawn"] and ".ends fine_line_drawn" in text
    monkeypatch.setattr(bench, "EXTRACTED", tmp_path / "none")
    with pytest.raises(BenchError):
        bench.extraction("fine_line", "fine_line_drawn")
