"""SCM mixer leaf cells against the kit's sign-off: one DRC run (full deck, no density) on a
top cell holding every finished cell spaced apart, and one LVS run per cell against the
numeric xschem LVS netlist of that cell (chirmix.layout.lvs_netlist).  Plus a planted fault:
a cell whose reference netlist has a device size changed must not match.

Run: .venv/bin/python -m pytest -s tests/test_layout_scm_cells.py  (-s prints run times)
"""
from __future__ import annotations

import time
from pathlib import Path

import pytest

from chirmix import ROOT
from chirmix.layout import geom, scm_cells, verify

OUT = Path(ROOT) / "build" / "layout" / "scm_cells"
RUN = "layout/scm_cells"              # verify.py run dirs, relative to build/
CELLS = ["inv", "lo_buffer", "cmfb_ota"]  # finished cells: DRC clean and LVS matched
CELLS += ["bias_gen", "lo_negshift", "offset_dac"]  # routed-row cells (M2 stubs / M3 tracks)
SPACING = 5.0                         # um between cells in the DRC top


@pytest.fixture(scope="module")
def cells() -> dict[str, tuple[geom.Primitive, Path, Path]]:
    OUT.mkdir(parents=True, exist_ok=True)
    out = {}
    for name in CELLS:
        t0 = time.monotonic()
        prim = getattr(scm_cells, name)()
        gds, net = OUT / f"{name}.gds", OUT / f"{name}.ref.spice"
        prim.write_gds(gds)
        prim.write_netlist(net)
        b = prim.cell.dbbox()
        print(f"\n{name}: {b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um2 "
              f"(generated in {time.monotonic() - t0:.1f} s)")
        out[name] = (prim, gds, net)
    return out


def test_drc_all_cells(cells):
    ly = geom.new_layout()
    top = ly.create_cell("scm_cells_drc")
    x = 0.0
    for name, (prim, _, _) in cells.items():
        b = prim.cell.dbbox()
        geom.place(top, prim, x - b.left, -b.bottom)
        x += b.width() + SPACING
    gds = OUT / "scm_cells_drc.gds"
    ly.write(str(gds))
    r = verify.run_drc(gds, top.name, f"{RUN}/drc_all")
    print("\n" + r.summary())
    assert r.clean, f"{r.summary()}\nper cell: {r.by_cell}\nreport: {r.report}"


def test_lvs_each_cell(cells):
    results = verify.run_lvs_many({name: (gds, net, name, f"{RUN}/lvs_{name}")
                                   for name, (_, gds, net) in cells.items()}, workers=4).items()
    bad = []
    for name, r in results:
        print(f"\n{name}: {r.summary()}")
        if not r.match:
            bad.append(f"{name}: {r.summary()}")
    assert not bad, "\n".join(bad)


def test_lvs_catches_wrong_size(cells):
    """The same inv layout against a reference with MN 10 % wider: must be a mismatch."""
    prim, gds, net = cells["inv"]
    text = net.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("MMN "))
    w = float(line.split("w=")[1].split("u")[0])
    bad = OUT / "inv_wrong_w.ref.spice"
    bad.write_text(text.replace(line, line.replace(f"w={w:g}u", f"w={w * 1.1:g}u")))
    assert bad.read_text() != text
    r = verify.run_lvs(gds, bad, "inv", f"{RUN}/lvs_inv_wrong_w")
    print("\nplanted W fault: " + r.summary())
    assert not r.match


def test_offset_dac_units_common_centroid():
    """Binary units in one row: every bit's unit positions are centred on the row centre."""
    order = scm_cells.binary_centroid_order(4)
    assert [order.count(k) for k in range(4)] == [1, 2, 4, 8]
    mid = (len(order) - 1) / 2
    for k in range(4):
        pos = [i for i, b in enumerate(order) if b == k]
        assert sum(pos) / len(pos) == pytest.approx(mid)


def test_reference_netlist_is_numeric():
    """Every symbolic size is replaced by its scm_design value; expressions are evaluated."""
    from chirmix.layout import lvs_netlist
    p = lvs_netlist.params()
    assert lvs_netlist.evaluate("{WU/2}") == pytest.approx(p["WU"] / 2)
    text = lvs_netlist.reference("lo_buffer", OUT / "ref").read_text()
    assert "WI3P" not in text and "expr_eng" not in text and "$" not in text
    assert f"w={p['WI3P']:g}u" in text and f"l={p['RFBL']:g}u" in text
    with pytest.raises(KeyError):
        lvs_netlist.evaluate("NOSUCHPARAM*2")


def test_offset_dac_single_gate_ports_outside_track_band(cells):
    """D0-D3 and PB (one gate each) are Metal2 pins outside the cell's Metal3 track band and
    beyond its rails: a parent reaches them with a via stack, without entering the band."""
    import klayout.db as db
    from chirmix.layout import tech
    prim, _, _ = cells["offset_dac"]
    m3 = db.Region(prim.cell.begin_shapes_rec(geom.li(prim.layout, "Metal3")))
    pins = {p.name: p for p in prim.pins}
    rails = (pins["VSS"].box[1], pins["VDD"].box[3])
    for name in ("D0", "D1", "D2", "D3", "PB"):
        p = pins[name]
        assert p.layer == "Metal2", name
        assert p.box[3] < rails[0] or p.box[1] > rails[1], name
        probe = db.Region(geom.dbox(*p.box)).sized(tech.to_dbu(1.0))
        assert (m3 & probe).is_empty(), name
