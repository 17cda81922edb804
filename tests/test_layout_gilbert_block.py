"""The whole Gilbert cell (chirmix.layout.gilbert_block) against the kit's sign-off: full DRC
(--no_density) once, LVS against the flattened xschem netlist, the core_area row measured as
the block outline (docs/ports.md) and held to the table through the gate's open list, guard
ring, and the planted half-width transconductor caught by LVS (device size).

Run: .venv/bin/python -m pytest -s tests/test_layout_gilbert_block.py
"""
from __future__ import annotations

import dataclasses
import json
import re

import pytest

from chirmix import ROOT, gate, spec
from chirmix.layout import gilbert_block, scm_block, verify

RUN = "layout/gilbert_block"
# every part the written definition puts inside the core area (docs/ports.md): RF DC blocks, LO
# coupling and LO common-mode caps, IF capacitor, bias (generator, replicas, rppd bank), CMFB,
# offset DAC and the three core rows (the Gilbert cell has no LO buffer)
PARTS = ("CRNP", "CRNN", "CRPP", "CRPN", "CLOP", "CLON", "CDLO", "CIF", "bias_gen", "replicas_n",
         "replicas_p", "rppd_bank", "cmfb_ota", "offset_dac", "transconductors", "quad", "pmos")


@pytest.fixture(scope="module")
def block():
    blk = gilbert_block.build()
    gds, net = gilbert_block.write(blk)
    print(f"\ngilbert_mixer built in {blk.seconds:.1f} s; core area (outline) {blk.area_mm2:.5f} mm2, "
          f"guard ring {blk.ring_area_mm2:.5f} mm2")
    return blk, gds, net


def test_every_terminal_reached(block):
    assert not block[0].unreached, "\n".join(block[0].unreached)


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
    ports = re.search(r"^\.subckt gilbert_mixer (.*)$", net.read_text(), re.M).group(1).split()
    assert sorted({n for n, _ in scm_block.pin_boxes(blk.prim.cell)}) == sorted(ports)
    assert blk.ring_area_mm2 < blk.area_mm2
    ring = dataclasses.replace(blk, box=blk.core_box)
    assert scm_block.outline_findings(ring)
    with pytest.raises(ValueError):
        ring.area_mm2
    b = blk.placed["CIF"]
    out = dataclasses.replace(blk, placed={**blk.placed, "CIF": (b[0], y1 - 10.0, b[2], y1 - 1.0)})
    assert any("CIF" in f for f in scm_block.outline_findings(out))


def test_summary_names_the_definition(block, tmp_path):
    blk = block[0]
    s = json.loads(scm_block.summary(blk, out_dir=tmp_path).read_text())
    assert s["core_area_mm2"] == round(blk.area_mm2, 6)
    assert s["ring_area_mm2"] == round(blk.ring_area_mm2, 6)
    assert s["core_area_definition"] == scm_block.CORE_AREA_DEFINITION


def test_core_area_row_fails_as_listed(block):
    """The core_area row judged through the table: the outline exceeds 0.02 mm2, so it fails
    with the measured value, and the gate finds that failure on the open list."""
    blk = block[0]
    table = spec.load_table(ROOT / "specs" / "mixer.yaml")
    res = {"block": "gilbert", "view": "layout", "set": "ci",
           "rows": {"core_area": [{"cond": spec.LAYOUT, "code": None, "value": blk.area_mm2}]}}
    recs = spec.check({**table, "rows": [r for r in table["rows"] if r["id"] == "core_area"]}, res, "ci")
    assert [r["id"] for r in recs] == ["core_area"]
    rec = recs[0]
    assert not rec["pass"] and rec["worst"] == pytest.approx(blk.area_mm2)
    assert [f["value"] for f in rec["failures"]] == [pytest.approx(blk.area_mm2)]
    assert gate.judge_listed(recs, "gilbert", "layout", "ci") == []


def test_drc_clean(block):
    _, gds, _ = block
    r = verify.run_drc(gds, gilbert_block.TOP, f"{RUN}/drc")
    print("\n" + r.summary())
    assert r.clean, r.summary()


def test_lvs_match(block):
    _, gds, net = block
    r = verify.run_lvs(gds, net, gilbert_block.TOP, f"{RUN}/lvs")
    assert r.match, "\n".join(r.reasons[:30])


def test_reference_is_flat_and_complete(block):
    text = block[2].read_text()
    assert not re.search(r"^X", text, re.M)
    for dev in ("MMGNP", "MMRUN", "MMBLP", "MMS_XS1", "MMS_XS4", "CCIF", "RRLP", "MMU3_XDAC", "MMIN1_XCMFB"):
        assert re.search(rf"^{dev}\b", text, re.M), dev


def test_lvs_catches_half_width_transconductor(block):
    """Planted (the schematic fault of the gain benches): MGNP at half width in the reference."""
    _, gds, net = block
    p = verify.planted_reference(net, r"^(MMGNP XP GNP VSS VSS sg13_lv_nmos) w=([0-9.]+)u",
                                 lambda m: f"{m.group(1)} w={float(m.group(2)) / 2:g}u", "gm_half")
    assert not verify.run_lvs(gds, p, gilbert_block.TOP, f"{RUN}/lvs_gm_half").match


def test_guard_ring_closed(block):
    blk = block[0]
    assert not scm_block.guard_ring_findings(blk.prim.cell, blk)
