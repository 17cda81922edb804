"""The whole Gilbert cell (chirmix.layout.gilbert_block) against the kit's sign-off: full DRC
(--no_density) once, LVS against the flattened xschem netlist, core area, guard ring, and the
planted half-width transconductor caught by LVS (device size).

Run: .venv/bin/python -m pytest -s tests/test_layout_gilbert_block.py
"""
from __future__ import annotations

import re

import pytest

from chirmix.layout import gilbert_block, scm_block, verify

RUN = "layout/gilbert_block"


@pytest.fixture(scope="module")
def block():
    blk = gilbert_block.build()
    gds, net = gilbert_block.write(blk)
    print(f"\ngilbert_mixer built in {blk.seconds:.1f} s; core {blk.core_area_mm2:.5f} mm2, "
          f"block {blk.block_area_mm2:.5f} mm2")
    return blk, gds, net


def test_every_terminal_reached(block):
    assert not block[0].unreached, "\n".join(block[0].unreached)


def test_core_area(block):
    assert 0 < block[0].core_area_mm2 <= 0.02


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
