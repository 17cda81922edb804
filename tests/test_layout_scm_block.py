"""The whole SCM mixer block (chirmix.layout.scm_block) against the kit's sign-off: full DRC
(--no_density: density belongs to a finished tile) once, LVS against the flattened xschem
netlist of scm_mixer, core area held against the 0.02 mm2 row, and planted faults.

Run: .venv/bin/python -m pytest -s tests/test_layout_scm_block.py
"""
from __future__ import annotations

import re

import pytest

from chirmix.layout import scm_block, verify

RUN = "layout/scm_block"


@pytest.fixture(scope="module")
def block():
    blk = scm_block.build()
    gds, net = scm_block.write(blk)
    print(f"\nscm_mixer built in {blk.seconds:.1f} s; core {blk.core_area_mm2:.5f} mm2, "
          f"block {blk.block_area_mm2:.5f} mm2")
    return blk, gds, net


def test_every_terminal_reached(block):
    blk, _, _ = block
    assert not blk.unreached, "\n".join(blk.unreached)


def test_core_area(block):
    blk, _, _ = block
    assert blk.core_area_mm2 <= 0.02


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
