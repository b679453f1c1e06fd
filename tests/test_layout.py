# ---------------------------------------------------------------------------
# test_layout.py  Fine line layout script
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fine_line_layout", ROOT / "layout" / "fine_line.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

SCHEMATIC = ROOT / "analog" / "fine_line.sp"


def test_schematic_is_read_whole():
    ports, devices = layout.read_schematic(SCHEMATIC)
    assert ports[:3] == ["a", "h", "b"] and ports[-2:] == ["vdd", "vss"]
    assert len(devices) == 171
    assert devices["XMN_l1"] == dict(kind="n", d="l0", g="pb", s="vss", b="vss", w=5.5, l=0.13)
    assert devices["XMP_tak"]["l"] == 0.5 and devices["XMP_tak"]["kind"] == "p"
    assert devices["XR_w"] == dict(kind="r", a="lr", b="late", bulk="vss", w=0.5, l=5.0)


def test_garbled_size_fails():
    with pytest.raises(SystemExit):
        layout.to_um("0.5n")
    with pytest.raises(SystemExit):
        layout.to_um("u")


def test_unplaced_device_fails(tmp_path):
    extra = tmp_path / "fine_line.sp"
    text = SCHEMATIC.read_text().replace(
        ".ends fine_line",
        "XMN_spare  x  x  vss  vss  sg13_lv_nmos w=0.3u l=0.13u\n.ends fine_line")
    extra.write_text(text)
    with pytest.raises(SystemExit):
        layout.build(extra, tmp_path / "fine_line.gds")


def test_layout_labels_ports_and_probes(tmp_path):
    gds = tmp_path / "fine_line.gds"
    layout.build(SCHEMATIC, gds)
    library = gdstk.read_gds(str(gds))
    cell, = library.top_level()
    labels = {label.text for label in cell.labels
              if (label.layer, label.texttype) == layout.METAL3_TEXT}
    ports, _ = layout.read_schematic(SCHEMATIC)
    assert set(ports) <= labels
    # the nets that the benches probe inside the line
    assert {"sen", "sln", "sum", "rstn", "dn", "tan", "thn", "tbn"} <= labels


def test_drawn_netlist_drops_only_wire_estimates(tmp_path):
    out = tmp_path / "fine_line.sp"
    layout.drawn_netlist(SCHEMATIC, out)
    kept = out.read_text().splitlines()
    source = SCHEMATIC.read_text().splitlines()
    dropped = [line for line in source if line not in kept]
    assert dropped and all(line.startswith(("CW_", "CD_")) for line in dropped)
    assert any(line.startswith("XMP_v15") for line in kept)


def test_renamed_drawing_keeps_its_shapes(tmp_path):
    plain, renamed = tmp_path / "fine_line.gds", tmp_path / "fine_line_drawn.gds"
    layout.build(SCHEMATIC, plain)
    layout.build(SCHEMATIC, renamed, "fine_line_drawn")
    first, = gdstk.read_gds(str(plain)).top_level()
    second, = gdstk.read_gds(str(renamed)).top_level()
    assert (first.name, second.name) == ("fine_line", "fine_line_drawn")
    assert len(first.get_polygons()) == len(second.get_polygons())
    layout.drawn_netlist(SCHEMATIC, tmp_path / "fine_line_drawn.sp", "fine_line_drawn")
    text = (tmp_path / "fine_line_drawn.sp").read_text()
    assert ".subckt fine_line_drawn a h b" in text and ".ends fine_line_drawn" in text
    assert "fine_line " not in text.replace("fine_line_drawn", "")


def test_sum_takes_a_track_on_each_side_of_the_array():
    assert layout.segment(10.0, "sum", 50.0) == "sum"
    assert layout.segment(60.0, "sum", 50.0) == "sum/right"
    assert layout.segment(60.0, "sen", 50.0) == "sen"
    spans, assigned, _ = layout.tracks([(10.0, "sum"), (40.0, "sum"), (60.0, "sum/right"),
                                        (70.0, "sum/right")])
    assert spans["sum"] == (10.0, 40.0) and spans["sum/right"] == (60.0, 70.0)
    assert assigned["sum"] == assigned["sum/right"] == 0


def test_sen_and_sln_are_strapped_every_fourth_gap():
    _, devices = layout.read_schematic(SCHEMATIC)
    cell = gdstk.Cell("array")
    layout.slice_array(cell, 0.0, 0.0, devices)
    contacts = [polygon for polygon in cell.polygons
                if (polygon.layer, polygon.datatype) == layout.CONT]
    for row in (layout.Y_SEN, layout.Y_SLN):
        # poly contacts on the line, one a strap
        on_line = [polygon for polygon in contacts if abs(polygon.points[:, 1].mean() - row) < 0.01]
        assert len(on_line) == 3
        xs = sorted(float(polygon.points[:, 0].mean()) for polygon in on_line)
        gaps = [right - left for left, right in zip(xs, xs[1:])]
        assert gaps == pytest.approx([layout.SLICE_PITCH * layout.STRAP_EVERY] * 2)
