"""Common-centroid placer on the kit's sign-off plus our own layout check.

* mirror pairs (ABBA one row, ABAB/BABA two rows) and binary unit arrays (nmos and pmos, a few
  sizes) are DRC-clean (one run, full deck, no density) and LVS-matched as one device per group;
* every group's centroid is within a stated bound of the array centre (0 for even counts);
* layout_check is clean on every good cell and catches each planted fault: a removed edge
  dummy, a gap in the guard ring, a device outside the ring.

Run: .venv/bin/python -m pytest -s tests/test_layout_placer.py  (-s prints run times)
"""
from __future__ import annotations

import math
import time
from pathlib import Path

import klayout.db as db
import pytest

from chirmix import ROOT
from chirmix.layout import geom, layout_check, picture, placer, tech, verify

OUT = Path(ROOT) / "build" / "layout" / "placer"
RUN = "layout/placer"

VARIANTS = {
    "pair_n_abba": lambda ly: placer.mirror_pair("nmos", w_unit=1.0, l=0.13, units=2, rows=1, layout=ly),
    "pair_p_2row": lambda ly: placer.mirror_pair("pmos", w_unit=2.0, l=0.5, units=4, rows=2, layout=ly),
    "bin_n_1124": lambda ly: placer.unit_array("nmos", [1, 1, 2, 4], w_unit=1.0, rows=2, layout=ly),
    "bin_p_2124": lambda ly: placer.unit_array("pmos", [2, 1, 2, 4], names=["base", "bit0", "bit1", "bit2"],
                                               w_unit=2.0, l=0.5, rows=3, layout=ly),
    "bin_n_11248": lambda ly: placer.unit_array("nmos", [1, 1, 2, 4, 8], w_unit=0.6, l=0.25, rows=4, layout=ly),
}
FAULTS = ("missing_dummy", "ring_gap", "device_outside")


@pytest.fixture(scope="module")
def library():
    OUT.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    ly = geom.new_layout()
    built = {tag: make(ly) for tag, make in VARIANTS.items()}
    top = ly.create_cell("placer_sweep")
    x = 0
    for prim, _ in built.values():
        box = prim.cell.bbox()
        top.insert(db.CellInstArray(prim.cell.cell_index(), db.Trans(db.Vector(x - box.left, -box.bottom))))
        x += box.width() + tech.to_dbu(10.0)
        prim.write_netlist(OUT / f"{prim.cell.name}.cir")
    gds = OUT / "placer_sweep.gds"
    ly.write(str(gds))
    print(f"\nplacing and drawing {len(built)} arrays: {time.monotonic() - t0:.1f} s")
    return gds, built


@pytest.fixture(scope="module")
def drc(library):
    gds, built = library
    res = verify.run_drc(gds, "placer_sweep", f"{RUN}/drc")
    print(f"\nDRC of {len(built)} arrays in one run: {res.seconds:.1f} s")
    return res


@pytest.fixture(scope="module")
def lvs(library):
    gds, built = library
    t0 = time.monotonic()

    results = verify.run_lvs_many({
        tag: (gds, OUT / f"{b[0].cell.name}.cir", b[0].cell.name, f"{RUN}/lvs_{tag}")
        for tag, b in built.items()})
    print(f"\nLVS of {len(results)} arrays: {time.monotonic() - t0:.1f} s wall, "
          + ", ".join(f"{r.seconds:.1f}" for r in results.values()) + " s each")
    return results


# ---------------------------------------------------------------- sign-off

def test_arrays_are_drc_clean(drc):
    assert drc.clean, drc.summary() + f"\n{drc.by_cell}"
    assert drc.density_checked is False


@pytest.mark.parametrize("tag", list(VARIANTS))
def test_arrays_are_lvs_matched(lvs, tag):
    assert lvs[tag].match, lvs[tag].summary()


def test_lvs_sees_one_device_per_group(library):
    """The reference the layout matched has one M line per group with W = count x w_unit."""
    _, built = library
    prim, p = built["bin_p_2124"]
    lines = prim.netlist.splitlines()
    for name, k in zip(p.names, p.counts):
        assert any(ln.startswith(f"M{name} D_{name} G S B sg13_lv_pmos w={k * 2.0:g}u l=0.5u") for ln in lines)


# ---------------------------------------------------------------- placement quality

def test_pair_patterns(library):
    _, built = library
    assert built["pair_n_abba"][1].pattern() in (["ABBA"], ["BAAB"])
    assert built["pair_p_2row"][1].pattern() in (["ABAB", "BABA"], ["BABA", "ABAB"])


@pytest.mark.parametrize("tag", list(VARIANTS))
def test_centroid_error_bound(library, tag):
    """Even counts: centroid on the centre (< 1 nm). Odd counts: within half the diagonal of
    one unit cell (the best a lone unit can do when the grid has no centre cell)."""
    _, built = library
    p = built[tag][1]
    errs = placer.centroid_errors(p)
    half_diag = 0.5 * math.hypot(*p.pitch)
    print(f"\n{tag} {p.pattern()} centroid error um: " + ", ".join(f"{n}={e:.3f}" for n, e in errs.items())
          + f" (bound {half_diag:.3f} for odd counts)")
    for name, k in zip(p.names, p.counts):
        bound = 1e-3 if k % 2 == 0 else half_diag + 1e-6
        assert errs[name] <= bound, (name, errs[name], bound)


def test_centroid_error_can_fail():
    """A clustered AABB row is not common-centroid: the measure must say so."""
    p = placer.Placement(names=["A", "B"], counts=[2, 2], grid=[[0, 0, 1, 1]],
                         unit_xy={(0, c): (float(c), 0.0) for c in range(4)}, rows=[], pitch=(1.0, 1.0))
    assert placer.centroid_errors(p) == pytest.approx({"A": 1.0, "B": 1.0})


# ---------------------------------------------------------------- our layout check

@pytest.mark.parametrize("tag", list(VARIANTS))
def test_layout_check_clean_on_good_cells(library, tag):
    _, built = library
    prim, p = built[tag]
    findings = layout_check.check_array(prim.cell, p)
    assert findings == [], [str(f) for f in findings]


@pytest.fixture(scope="module")
def faulty():
    return {f: placer.unit_array("nmos", [1, 1, 2, 4], rows=2, fault=f) for f in FAULTS}


def test_missing_dummy_is_flagged(faulty):
    prim, p = faulty["missing_dummy"]
    findings = layout_check.check_array(prim.cell, p)
    assert [f.check for f in findings] == ["edge_dummy"], [str(f) for f in findings]
    assert "left end" in findings[0].message
    x1, _, x2, _ = findings[0].box
    assert x1 == pytest.approx(p.rows[1].gate_x[0])


def test_missing_dummy_also_fails_lvs(faulty):
    """LVS compares the dummies too (merged into one S-S-S-B device): one finger less does not
    match, so the LVS match above is a real comparison, not a formality."""
    prim, _ = faulty["missing_dummy"]
    gds, cir = OUT / f"{prim.cell.name}.gds", OUT / f"{prim.cell.name}.cir"
    prim.write_gds(gds)
    prim.write_netlist(cir)
    r = verify.run_lvs(gds, cir, prim.cell.name, f"{RUN}/lvs_missing_dummy")
    print(f"\nLVS of the missing-dummy array: {r.seconds:.1f} s")
    assert not r.match
    # the dummy device hangs on S and B: the kit reports it on those nets (or as a device)
    assert any("net S" in x or "unpaired devices" in x or "parameters differ" in x for x in r.reasons), r.summary()


def test_ring_gap_is_flagged(faulty):
    prim, p = faulty["ring_gap"]
    findings = layout_check.check_guard_ring(prim.cell, p.ring.inner)
    msgs = [str(f) for f in findings]
    assert any(f.check == "guard_ring" and "Activ ring not closed" in f.message for f in findings), msgs
    assert any(f.check == "guard_ring" and "Metal1 ring not closed" in f.message for f in findings), msgs
    # without the generator's box, the geometry alone still shows the core is not enclosed
    assert any(f.check == "outside_ring" for f in layout_check.check_guard_ring(prim.cell)), msgs


def test_device_outside_ring_is_flagged(faulty):
    prim, p = faulty["device_outside"]
    findings = layout_check.check_array(prim.cell, p)
    assert [f.check for f in findings] == ["outside_ring"], [str(f) for f in findings]
    assert findings[0].box[0] > p.ring.outer[2]


# ---------------------------------------------------------------- pictures

def test_picture_is_a_small_png(library):
    _, built = library
    prim = built["pair_n_abba"][0]
    t0 = time.monotonic()
    path = picture.save_png(prim.layout, prim.cell.name, OUT / "pair.png")
    data = path.read_bytes()
    print(f"\npicture: {len(data)} bytes in {time.monotonic() - t0:.1f} s")
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and 5_000 < len(data) < 300_000
    for name in ("abba_pair.png", "binary_array.png"):
        doc = Path(ROOT) / "docs" / "layout" / name
        assert doc.is_file() and doc.stat().st_size < 300_000, doc
