"""The committed device tables come from the kit's models, and the committed hand analysis is
exactly what the script makes of them."""
import csv

import pytest

from chirmix import ROOT, sim, xschem
from chirmix.devices import sweep_job, gmid_rows, sweep_table
from chirmix import hand


def test_xschem_netlists_the_dut():
    for lvs in (False, True):
        text = xschem.netlist(ROOT / "xschem" / "devices" / "lv_nmos_dut.sch", lvs=lvs).read_text()
        assert ".subckt lv_nmos_dut D G S B" in text
        assert "sg13_lv_nmos w=W l=L ng=NG" in text


@pytest.mark.parametrize("dev,l_um", [("nmos", 0.13), ("pmos", 0.5)])
def test_committed_gmid_rows_reproduce(tmp_path, dev, l_um):
    (r,) = sim.run_all([sweep_job(dev, l_um)], root=tmp_path)
    fresh = {row["gm_id"]: row for row in gmid_rows(dev, l_um, sweep_table(r))}
    with open(ROOT / "reports" / "devices" / "gmid.csv") as f:
        committed = [row for row in csv.DictReader(f)
                     if row["device"] == dev and float(row["L_um"]) == l_um]
    assert len(committed) >= 10
    for row in committed:
        new = fresh[int(float(row["gm_id"]))]
        for k in ("vgs", "id_per_um", "ft_ghz", "vdsat"):
            assert new[k] == pytest.approx(float(row[k]), rel=2e-3), (dev, l_um, row["gm_id"], k)


def test_hand_analysis_document_is_generated_from_the_tables():
    s, g, dt = hand.analyse(ROOT / "reports" / "devices")
    assert (ROOT / "docs" / "hand_analysis.md").read_text() == hand.render(s, g, dt)


def test_hand_analysis_core_figures_are_sane():
    s, g, _ = hand.analyse(ROOT / "reports" / "devices")
    assert s["current"]["total_ma_top_code"] <= 2.0
    assert s["per_code"][2]["a"] == 1.0
    assert s["per_code"][2]["formula_db"] < -3.9          # 2/pi = -3.92 dB before the sinc loss
    codes = [p["ccg_db"] for p in s["per_code"]]
    assert all(b > a for a, b in zip(codes, codes[1:]))
    assert s["offset"]["msb_dnl_sigma_lsb"] * 3 < 0.5
    assert g["variants"][0]["r_load_ohm"] < g["variants"][-1]["r_load_ohm"]
