"""The whole SCM mixer block (chirmix.layout.scm_block) against the kit's sign-off: full DRC
(--no_density: density belongs to a finished tile) once, LVS against the flattened xschem
netlist of scm_mixer, the core_area row measured as the block outline (docs/ports.md) and held
to the table through the gate's open list, and planted faults.

Run: .venv/bin/python -m pytest -s tests/test_layout_scm_block.py
"""
from __future__ import annotations

import dataclasses
import json
import re

import pytest

from chirmix import ROOT, gate, signoff, spec
from chirmix.blocks import BLOCKS
from chirmix.layout import scm_block, verify

RUN = "layout/scm_block"
# every part the written definition puts inside the core area (docs/ports.md): DC blocks, IF
# capacitor, bias (PMOS input bias, bias generator), LO buffers and shifter, offset DAC, IF
# loads, CMFB and the mirror array
PARTS = ("CCB_XINP", "CCB_XINN", "CCIF", "input_bias_P", "input_bias_N", "bias_gen", "XLO", "XLOB",
         "XNS", "offset_dac", "if_loads", "cmfb_ota", "core")


@pytest.fixture(scope="module")
def block():
    blk = scm_block.build()
    gds, net = scm_block.write(blk)
    print(f"\nscm_mixer built in {blk.seconds:.1f} s; core area (outline) {blk.area_mm2:.5f} mm2, "
          f"guard ring {blk.ring_area_mm2:.5f} mm2")
    return blk, gds, net


def test_every_terminal_reached(block):
    blk, _, _ = block
    assert not blk.unreached, "\n".join(blk.unreached)


def _inside(b, box) -> bool:
    return box[0] <= b[0] and box[1] <= b[1] and b[2] <= box[2] and b[3] <= box[3]


def test_core_area_is_the_outline(block):
    """The area reported is the outline box's; the drawn cell fills exactly that box, every part
    of the definition lies inside it and every port's pin is on its edge. Planted: the guard
    ring's box as the outline, and a part moved outside it, are refused."""
    blk, _, net = block
    x1, y1, x2, y2 = blk.box
    assert blk.area_mm2 == pytest.approx((x2 - x1) * (y2 - y1) * 1e-6, rel=0, abs=1e-12)
    bb = blk.prim.cell.dbbox()
    assert (bb.left, bb.bottom, bb.right, bb.top) == pytest.approx(blk.box, abs=0.0015)
    missing = [p for p in PARTS if p not in blk.placed]
    assert not missing, missing
    outside = [p for p in PARTS if not _inside(blk.placed[p], blk.box)]
    assert not outside, outside
    assert not scm_block.outline_findings(blk)
    ports = re.search(r"^\.subckt scm_mixer (.*)$", net.read_text(), re.M).group(1).split()
    assert sorted({n for n, _ in scm_block.pin_boxes(blk.prim.cell)}) == sorted(ports)
    assert blk.ring_area_mm2 < blk.area_mm2
    ring = dataclasses.replace(blk, box=blk.core_box)
    assert scm_block.outline_findings(ring)
    with pytest.raises(ValueError):
        ring.area_mm2
    b = blk.placed["CCIF"]
    out = dataclasses.replace(blk, placed={**blk.placed, "CCIF": (b[0], y1 - 10.0, b[2], y1 - 1.0)})
    assert any("CCIF" in f for f in scm_block.outline_findings(out))


def test_summary_names_the_definition(block, tmp_path):
    blk, _, _ = block
    s = json.loads(scm_block.summary(blk, out_dir=tmp_path).read_text())
    assert s["core_area_mm2"] == round(blk.area_mm2, 6)
    assert s["ring_area_mm2"] == round(blk.ring_area_mm2, 6)
    assert s["core_area_definition"] == scm_block.CORE_AREA_DEFINITION
    assert s["block_box_um"] == [round(v, 3) for v in blk.box]


def test_core_area_row_fails_as_listed(block):
    """The core_area row judged through the table: the outline exceeds 0.02 mm2, so it fails
    with the measured value, and the gate finds that failure on the open list."""
    blk, _, _ = block
    table = spec.load_table(ROOT / "specs" / "mixer.yaml")
    res = {"block": "scm", "view": "layout", "set": "ci",
           "rows": {"core_area": [{"cond": spec.LAYOUT, "code": None, "value": blk.area_mm2}]}}
    recs = spec.check({**table, "rows": [r for r in table["rows"] if r["id"] == "core_area"]}, res, "ci")
    assert [r["id"] for r in recs] == ["core_area"]
    rec = recs[0]
    assert not rec["pass"] and rec["worst"] == pytest.approx(blk.area_mm2)
    assert [f["value"] for f in rec["failures"]] == [pytest.approx(blk.area_mm2)]
    assert gate.judge_listed(recs, "scm", "layout", "ci") == []


def test_layout_records_refuse_an_old_summary(tmp_path, monkeypatch):
    """A summary.json without the outline definition (written before issue 23: its
    core_area_mm2 is the guard ring's box) is an error, never a passing row."""
    path = tmp_path / "scm_block" / "summary.json"
    path.parent.mkdir()
    path.write_text(json.dumps({"drc_errors": 0, "lvs_match": True, "core_area_mm2": 0.002078}))
    monkeypatch.setattr(signoff, "LAYOUT_SUMMARY", tmp_path / "{block}_block" / "summary.json")
    table = spec.load_table(ROOT / "specs" / "mixer.yaml")
    with pytest.raises(ValueError, match="definition"):
        signoff.layout_records(BLOCKS["scm"], table, "signoff")


def test_drc_clean(block):
    blk, gds, _ = block
    r = verify.run_drc(gds, scm_block.TOP, f"{RUN}/drc")
    print("\n" + r.summary())
    assert r.clean, r.summary()


def test_lvs_match(block):
    blk, gds, net = block
    r = verify.run_lvs(gds, net, scm_block.TOP, f"{RUN}/lvs")
    assert r.match, "\n".join(r.reasons[:30])


def test_reference_is_flat_and_complete(block):
    _, _, net = block
    text = net.read_text()
    assert not re.search(r"^X", text, re.M)                 # no subcircuit calls: no black box
    for dev in ("MMLP", "CCIF", "CCB_XINP", "MMPB_XINN", "MMU3_XDAC", "MMP_XDAC_XI", "MMTN_XA"):
        assert re.search(rf"^{dev}\b", text, re.M), dev


def test_lvs_catches_if_short(block):
    """Planted: the reference ties MLN's drain to IFP (IF+ shorted to IF-)."""
    _, gds, net = block
    p = verify.planted_reference(net, r"^(MMLN) IFN ", r"\1 IFP ", "if_short")
    assert not verify.run_lvs(gds, p, scm_block.TOP, f"{RUN}/lvs_if_short").match


def test_lvs_catches_open_lo_gate(block):
    """Planted: one TG gate column loses its Via1 onto the core's LO track (the gate floats)."""
    blk, _, net = block
    gds = scm_block.write_cell(scm_block.open_lo_gate(blk), scm_block.OUT / "scm_mixer_lo_open.gds")
    assert not verify.run_lvs(gds, net, scm_block.TOP, f"{RUN}/lvs_lo_open").match


def test_drc_catches_poly_spacing(block):
    """Planted: a poly finger Gat.b - 50 nm beside a core gate, DRC on a window around it
    (the good block's full DRC above has no Gat.b marker)."""
    blk, _, _ = block
    fault = scm_block.poly_too_close(blk)
    gds = scm_block.write_cell(fault, scm_block.OUT / "scm_mixer_poly_fault.gds")
    r = verify.run_drc(gds, fault.cell.name, f"{RUN}/drc_poly_fault")
    print("\n" + r.summary())
    assert r.counts.get("Gat.b", 0) > 0, r.summary()


def test_guard_ring_closed(block):
    blk, _, _ = block
    found = scm_block.guard_ring_findings(blk.prim.cell, blk)
    assert not found, "\n".join(map(str, found))


def test_guard_ring_gap_flagged(block):
    """Planted: the core's guard ring cut open on its left side: layout_check flags it."""
    blk, _, _ = block
    assert scm_block.guard_ring_findings(scm_block.guard_ring_gap(blk).cell, blk)
