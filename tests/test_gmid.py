import math
import os
from pathlib import Path

import numpy as np
import pytest

from ldopy import gmid
from ldopy.waveform import Waveform

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "sizing" / "tables"


# RAW SWEEP TO TABLE

def raw_wave(sign=1.0):
    """A sweep whose every length has the same operating point at every V_GS."""
    scale = sign * np.round(np.arange(0, 1.8 + 1e-9, gmid.SWEEP_STEP), 6)
    point = {"ids": 1e-5, "gm": 2e-4, "gds": 1e-6, "cgg": 2e-14, "cgs": 1.5e-14,
             "cgsol": 0.5e-14, "cgdol": 0.5e-14, "vth": 0.7, "vdss": 0.1}
    vectors = {name: np.full_like(scale, sign * point[name.rsplit("_", 1)[0]]) for name in gmid.vector_names()}
    return Waveform("sweep.txt", scale, vectors)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_table_rows_from_operating_point(sign):
    rows = gmid.table_rows(raw_wave(sign), "typ")
    per_length = round((gmid.TABLE_VGS[1] - gmid.TABLE_VGS[0]) / gmid.TABLE_VGS[2]) + 1
    assert len(rows) == per_length * len(gmid.LENGTHS_UM)
    row = rows[0]
    assert row["vgs_v"] == pytest.approx(0.2)
    assert row["id_ua_per_um"] == pytest.approx(1.0)               # 10 uA in 10 um
    assert row["gm_id"] == pytest.approx(20.0)
    assert row["gm_gds"] == pytest.approx(200.0)
    assert row["cgs_ff_per_um"] == pytest.approx(2.0)              # with the source overlap
    assert row["cgg_ff_per_um"] == pytest.approx(3.0)              # with both overlaps
    assert row["ft_ghz"] == pytest.approx(2e-4 / (2 * math.pi * 3e-14) / 1e9)
    assert row["vth_v"] == pytest.approx(0.7)


def test_table_round_trip(tmp_path):
    rows = gmid.table_rows(raw_wave(), "slow_cold")
    path = tmp_path / "table.csv"
    gmid.write_table(path, rows, "sg13_hv_nmos")
    assert path.read_text().startswith("# made by sizing/gmid_sweep.py")
    table = gmid.read_table(path)
    assert set(table["corner"]) == {"slow_cold"}
    assert np.allclose(table["gm_id"], 20.0)


def test_read_table_errors(tmp_path):
    with pytest.raises(gmid.SizingError, match="no such file"):
        gmid.read_table(tmp_path / "none.csv")
    (tmp_path / "bad.csv").write_text("# made by hand\ncorner,vgs\ntyp,0.5\n")
    with pytest.raises(gmid.SizingError, match="header"):
        gmid.read_table(tmp_path / "bad.csv")
    (tmp_path / "short.csv").write_text(",".join(gmid.COLUMNS) + "\ntyp,1,0.5\n")
    with pytest.raises(gmid.SizingError, match="bad"):
        gmid.read_table(tmp_path / "short.csv")


# LOOKUP

def small_table():
    """Five points of one length: gm/ID peaks at 0.3 V and falls above it, densities a decade apart."""
    vgs = np.array([0.2, 0.3, 0.5, 0.7, 0.9])
    table = {"corner": np.array(["typ"] * 5), "l_um": np.full(5, 1.0), "vgs_v": vgs,
             "id_ua_per_um": np.array([0.01, 0.1, 1.0, 10.0, 100.0]),
             "gm_id": np.array([18.0, 25.0, 20.0, 10.0, 5.0]),
             "gm_gds": np.array([100.0, 100.0, 80.0, 60.0, 40.0]),
             "cgs_ff_per_um": np.full(5, 2.0), "cgg_ff_per_um": np.full(5, 3.0),
             "ft_ghz": np.array([0.001, 0.01, 0.1, 1.0, 2.0]),
             "vth_v": np.full(5, 0.7), "vdsat_v": np.array([0.1, 0.1, 0.12, 0.2, 0.3])}
    return table


def test_lookup_at_a_row():
    found = gmid.lookup(small_table(), 10.0, 1.0)
    assert found["vgs_v"] == pytest.approx(0.7)
    assert found["id_ua_per_um"] == pytest.approx(10.0)
    assert found["gm_gds"] == pytest.approx(60.0)


def test_lookup_between_rows():
    found = gmid.lookup(small_table(), 15.0, 1.0)
    assert found["vgs_v"] == pytest.approx(0.6)
    assert found["id_ua_per_um"] == pytest.approx(math.sqrt(10.0))   # halfway on a log scale
    assert found["gm_gds"] == pytest.approx(70.0)


def test_lookup_ignores_the_branch_below_the_peak():
    # 22 also occurs between 0.2 and 0.3 V, below the peak, but the answer lies between 0.3 and 0.5 V
    found = gmid.lookup(small_table(), 22.0, 1.0)
    assert found["vgs_v"] == pytest.approx(0.3 + 0.2 * 3 / 5)


def test_lookup_errors():
    with pytest.raises(gmid.SizingError, match="outside"):
        gmid.lookup(small_table(), 30.0, 1.0)
    with pytest.raises(gmid.SizingError, match="outside"):
        gmid.lookup(small_table(), 4.0, 1.0)
    with pytest.raises(gmid.SizingError, match="no rows"):
        gmid.lookup(small_table(), 10.0, 2.0)
    with pytest.raises(gmid.SizingError, match="no rows"):
        gmid.lookup(small_table(), 10.0, 1.0, corner="fast_hot")


# DECK AND START-UP FILE

def test_spiceinit_expands_the_kit_osdi_lines(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("* comment\nosdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    text = gmid.spiceinit_text(tmp_path)
    assert text.splitlines() == [f"osdi '{tmp_path}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'",
                                 "set num_threads=1"]


def test_sweep_deck_corner_and_polarity():
    deck = gmid.sweep_deck("sg13_hv_pmos", "slow_cold", "/kit", "out.txt")
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss" in deck
    assert ".temp -40" in deck
    assert "Vds d 0 -0.6" in deck
    assert "dc Vgs 0 -1.8 -0.01" in deck
    assert "@n.x5.nsg13_hv_pmos[gm]" in deck
    assert deck.count("sg13_hv_pmos w=10.0u") == 5


# COMMITTED TABLES

@pytest.mark.parametrize("device", gmid.DEVICES)
def test_committed_tables(device):
    path = TABLES / f"{device}.csv"
    assert path.read_text().startswith("# made by sizing/gmid_sweep.py")
    table = gmid.read_table(path)
    assert set(table["corner"]) == set(gmid.CORNERS)
    assert sorted(set(table["l_um"])) == gmid.LENGTHS_UM
    # fT must agree with gm/ID, current density and Cgg to the four digits kept
    ft = table["gm_id"] * table["id_ua_per_um"] * 1e-6 / (2 * math.pi * table["cgg_ff_per_um"] * 1e-15) / 1e9
    assert np.allclose(ft, table["ft_ghz"], rtol=2e-3)
    found = gmid.lookup(table, 10.0, 1.0)
    assert 0.6 < found["vgs_v"] < 0.9


def test_tables_are_small():
    assert sum(path.stat().st_size for path in TABLES.glob("*.csv")) < 100_000


def test_sweep_reproduces_a_committed_row(tmp_path):
    # the kit and ngspice are on every machine that runs the benches, so this runs in CI too
    output = gmid.run_sweep(tmp_path, "sg13_hv_nmos", "typ", os.environ["PDK_ROOT"])
    rows = gmid.table_rows(gmid.read_wrdata(output, gmid.vector_names()), "typ")
    table = gmid.read_table(TABLES / "sg13_hv_nmos.csv")
    chosen = (table["corner"] == "typ") & (table["l_um"] == 1.0) & np.isclose(table["vgs_v"], 0.8)
    row = next(row for row in rows if row["l_um"] == 1.0 and abs(row["vgs_v"] - 0.8) < 1e-9)
    for name in ("id_ua_per_um", "gm_id", "gm_gds", "cgg_ff_per_um", "ft_ghz"):
        assert row[name] == pytest.approx(table[name][chosen][0], rel=1e-3)
