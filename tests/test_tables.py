# ---------------------------------------------------------------------------
# test_tables.py  known answers and reader checks for the tables
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import tables  # noqa: E402
from tables import TableError, load, load_table, select  # noqa: E402

VDD = {"typical": 1.20, "slow": 1.14, "fast": 1.26}


def one_row(table, **conditions):
    row = select(table, **conditions)
    assert len(row["tplh_ps"]) == 1, conditions
    return {name: column[0] for name, column in row.items()}


def current_at(kind, corner, vgs, length=0.13):
    sweep = select(load(f"gmid_{kind}", corner), l_um=length)
    return np.interp(vgs, sweep["vgs_v"], sweep["id_a_per_um"])


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_nand2_fo1_delay_typical():
    row = one_row(load("delay", "typical"), gate="nand2", wn_um=0.84, fanout=1, wire_ff=0)
    for delay in (row["tplh_ps"], row["tphl_ps"]):
        assert 20 < delay < 60


def test_inverter_fo4_delay_typical():
    row = one_row(load("delay", "typical"), gate="inv", wn_um=0.42, fanout=4, wire_ff=0)
    for delay in (row["tplh_ps"], row["tphl_ps"]):
        assert 50 < delay < 110


def test_gmid_weak_inversion_typical():
    for kind in ("nmos", "pmos"):
        table = load(f"gmid_{kind}", "typical")
        for length in (0.13, 0.26):
            sweep = select(table, l_um=length)
            assert sweep["vgs_v"][0] == pytest.approx(0.2)
            assert 15 < sweep["gm_over_id_per_v"][0] < 35


# The starving devices sit at |vgs| = vdd/2, so the side with more current
# there must give the shorter delay. A swap of tplh and tphl breaks this.
@pytest.mark.parametrize("corner", tables.CORNERS)
def test_starved_edges_follow_drive(corner):
    row = one_row(load("delay", corner), gate="starved_inv", fanout=1, wire_ff=0)
    pull_down = current_at("nmos", corner, VDD[corner] / 2) * row["wn_um"]
    pull_up = current_at("pmos", corner, VDD[corner] / 2) * row["wp_um"]
    assert abs(pull_up / pull_down - 1) > 0.2
    assert (row["tplh_ps"] < row["tphl_ps"]) == (pull_up > pull_down)
    assert (row["trise_ps"] < row["tfall_ps"]) == (pull_up > pull_down)


# ---------------------------------------------------------------------------
# Consistency
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", tables.CORNERS)
def test_gm_matches_current_slope(corner):
    for kind in ("nmos", "pmos"):
        table = load(f"gmid_{kind}", corner)
        for length in (0.13, 0.26):
            sweep = select(table, l_um=length)
            slope = np.gradient(np.log(sweep["id_a_per_um"]), sweep["vgs_v"])
            assert np.allclose(slope[1:-1], sweep["gm_over_id_per_v"][1:-1], rtol=0.03)
            assert sweep["vgs_v"][-1] == pytest.approx(VDD[corner])


def test_corners_order_delays():
    slow, typical, fast = (load("delay", corner) for corner in ("slow", "typical", "fast"))
    for column in ("tplh_ps", "tphl_ps", "trise_ps", "tfall_ps"):
        assert np.all(slow[column] > typical[column])
        assert np.all(typical[column] > fast[column])


@pytest.mark.parametrize("corner", tables.CORNERS)
def test_delay_grows_with_load(corner):
    table = load("delay", corner)
    for gate, wn in sorted(set(zip(table["gate"], table["wn_um"]))):
        for wire in (0, 2):
            rows = select(table, gate=gate, wn_um=wn, wire_ff=wire)
            order = np.argsort(rows["fanout"])
            assert list(rows["fanout"][order]) == [1, 2, 4]
            for column in ("tplh_ps", "tphl_ps"):
                assert np.all(np.diff(rows[column][order]) > 0)


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

GOOD = (
    tables.MARKER + "\n"
    "# corner typical: process mos_tt, vdd 1.20 V, temp 25 C\n"
    "gate,wn_um,tplh_ps\n"
    "inv,0.42,25.80\n"
    "nand2,0.84,37.54\n"
)

GARBLED = {
    "no_marker":     GOOD.replace(tables.MARKER + "\n", ""),
    "no_corner":     GOOD.replace("# corner typical", "# typical"),
    "short_row":     GOOD.replace("inv,0.42,25.80", "inv,0.42"),
    "long_row":      GOOD.replace("inv,0.42,25.80", "inv,0.42,25.80,1"),
    "text_number":   GOOD.replace("37.54", "failed"),
    "empty_field":   GOOD.replace("25.80", ""),
    "not_a_number":  GOOD.replace("25.80", "nan"),
    "no_rows":       GOOD.split("inv,")[0],
    "empty":         "",
}


def test_reader_loads_good_table(tmp_path):
    path = tmp_path / "delay_typical.csv"
    path.write_text(GOOD)
    table = load_table(path)
    assert list(table["gate"]) == ["inv", "nand2"]
    assert table["tplh_ps"] == pytest.approx([25.80, 37.54])


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_reader_rejects_garbled_table(tmp_path, name):
    path = tmp_path / "delay_typical.csv"
    path.write_text(GARBLED[name])
    with pytest.raises(TableError):
        load_table(path)


def test_reader_rejects_missing_table(tmp_path):
    with pytest.raises(TableError):
        load_table(tmp_path / "delay_typical.csv")
