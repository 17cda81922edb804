"""MOS primitive on the kit's own sign-off: a sweep of sizes is DRC-clean (full main deck plus
extra rules, density off: cells, not a tile) and LVS-matched, and three planted faults are
caught -- a Gat.b poly spacing (DRC), an opened gate finger (LVS), a narrower finger (LVS size).

Budget: all variants are cells of ONE GDS; DRC runs once on a top cell holding all of them
(markers are attributed per cell), LVS runs per variant wrapper, two at a time."""
import time

import klayout.db as db
import pytest

from chirmix import ROOT
from chirmix.layout import geom, mos, tech, verify

OUT = ROOT / "build" / "layout" / "mos"

SWEEP = [
    dict(kind="nmos", w=0.3, l=0.13, nf=1),                                   # minimum finger
    dict(kind="nmos", w=1.0, l=0.13, nf=1, gate_ends="both"),
    dict(kind="nmos", w=2.0, l=0.13, nf=2, dummies=True),
    dict(kind="nmos", w=10.0, l=0.13, nf=5, gate_ends="both"),
    dict(kind="nmos", w=32.0, l=0.13, nf=16, dummies=True, gate_ends="both", i_ma=5.0),
    dict(kind="nmos", w=4.0, l=0.5, nf=4),
    dict(kind="nmos", w=3.0, l=1.0, nf=3, dummies=True),
    dict(kind="nmos", w=20.0, l=1.0, nf=2, i_ma=3.0),                          # 10 um fingers
    dict(kind="pmos", w=0.3, l=0.13, nf=1),
    dict(kind="pmos", w=2.0, l=0.13, nf=2, gate_ends="both"),
    dict(kind="pmos", w=8.0, l=0.13, nf=8, dummies=True),
    dict(kind="pmos", w=48.0, l=0.13, nf=16, dummies=True, gate_ends="both", i_ma=10.0),
    dict(kind="pmos", w=5.0, l=0.5, nf=5, dummies=True, gate_ends="both"),
    dict(kind="pmos", w=6.0, l=1.0, nf=3),
    # dogbones: fingers narrower than one Cont's Activ (0.30 um), down to Act_a
    dict(kind="nmos", w=0.15, l=0.13, nf=1),
    dict(kind="nmos", w=0.2, l=0.13, nf=1, dummies=True),
    dict(kind="nmos", w=0.6, l=0.5, nf=3, dummies=True, gate_ends="both"),  # 0.2 um fingers
    dict(kind="pmos", w=0.15, l=20.0, nf=1),                                 # bias start-up MMSTP
    dict(kind="pmos", w=0.4, l=0.13, nf=2, dummies=True),
]
FAULT_BASE = dict(kind="nmos", w=2.0, l=0.13, nf=4)
FAULTS = ("gate_space", "open_gate", "narrow_finger")


def _tag(v):
    return mos.cell_name(v["kind"], v["w"], v["l"], v["nf"], v.get("dummies", False),
                         v.get("gate_ends", "one"), v.get("fault"))


@pytest.fixture(scope="module")
def library():
    """All variants (sweep + planted faults) as test wrappers in one GDS under a top cell."""
    OUT.mkdir(parents=True, exist_ok=True)
    ly = geom.new_layout()
    wrappers = {}
    for v in SWEEP + [dict(FAULT_BASE, fault=f) for f in FAULTS]:
        prim = mos.mos(layout=ly, **v)
        wrappers[_tag(v)] = (prim, mos.with_tap(prim, v["kind"]))
    top = ly.create_cell("mos_sweep")
    x = 0
    for prim, tb in wrappers.values():
        box = tb.cell.bbox()
        top.insert(db.CellInstArray(tb.cell.cell_index(), db.Trans(db.Vector(x - box.left, -box.bottom))))
        x += box.width() + tech.to_dbu(10.0)       # 10 um apart: no interaction between variants
    gds = OUT / "mos_sweep.gds"
    ly.write(str(gds))
    for prim, tb in wrappers.values():
        tb.write_netlist(OUT / f"{tb.cell.name}.cir")
    return gds, wrappers


@pytest.fixture(scope="module")
def drc(library):
    gds, _ = library
    res = verify.run_drc(gds, "mos_sweep", OUT / "drc")
    print(f"\nDRC of {len(SWEEP) + len(FAULTS)} MOS variants in one run: {res.seconds:.1f} s")
    return res


@pytest.fixture(scope="module")
def lvs(library):
    gds, wrappers = library
    t0 = time.monotonic()

    results = verify.run_lvs_many({
        tag: (gds, OUT / f"{tb.cell.name}.cir", tb.cell.name, OUT / f"lvs_{tag}")
        for tag, (_, tb) in wrappers.items()})
    print(f"\nLVS of {len(results)} variants: {time.monotonic() - t0:.1f} s wall, "
          + ", ".join(f"{r.seconds:.1f}" for r in results.values()) + " s each")
    return results


def _markers(drc_res, cell_name):
    """Markers reported in a cell (deep mode may add $n variant suffixes to the name)."""
    out = {}
    for cell, rules in drc_res.by_cell.items():
        if cell == cell_name or cell.startswith(cell_name + "$"):
            for r, n in rules.items():
                out[r] = out.get(r, 0) + n
    return out


# ---------------------------------------------------------------- sweep: clean and matched

def test_sweep_is_drc_clean(drc):
    faulty = {c: r for c, r in drc.by_cell.items() if not any(f in c for f in FAULTS)}
    assert not faulty, f"DRC markers in sweep cells: {faulty}"
    assert drc.density_checked is False


@pytest.mark.parametrize("variant", SWEEP, ids=_tag)
def test_sweep_is_lvs_matched(lvs, variant):
    r = lvs[_tag(variant)]
    assert r.match, r.summary()


# ---------------------------------------------------------------- planted faults are caught

def test_fault_gate_spacing_fails_drc_on_gat_b(drc):
    tag = _tag(dict(FAULT_BASE, fault="gate_space"))
    assert _markers(drc, tag).get("Gat.b", 0) >= 1, drc.summary()
    # the same device without the fault has no Gat.b anywhere in the sweep
    assert all("Gat.b" not in r for c, r in drc.by_cell.items() if "gate_space" not in c)


def test_fault_open_gate_fails_lvs(lvs):
    r = lvs[_tag(dict(FAULT_BASE, fault="open_gate"))]
    assert not r.match
    assert any("net" in x for x in r.reasons), r.summary()


def test_fault_narrow_finger_fails_lvs_on_size(lvs):
    r = lvs[_tag(dict(FAULT_BASE, fault="narrow_finger"))]
    assert not r.match
    size = [x for x in r.reasons if "unpaired devices" in x or "parameters differ" in x]
    assert size, r.summary()
    # layout W is the drawn W minus the notched finger's loss; schematic still says W=2
    assert "W=2)" in size[0] and "W=1.875" in size[0], size[0]


# ---------------------------------------------------------------- generator contract

def test_netlist_lines_are_kit_lvs_devices():
    p = mos.mos(kind="pmos", w=3.0, l=0.5, nf=3, dummies=True)
    lines = p.netlist.splitlines()
    assert lines[0] == f".subckt {p.cell.name} D G S B"
    assert lines[1] == "M1 D G S B sg13_lv_pmos w=3u l=0.5u ng=3 m=1"
    # odd nf: right end diffusion is D, so the right dummy sits between D and S
    assert "MDL S S S B sg13_lv_pmos w=1u l=0.5u ng=1 m=1" in lines
    assert "MDR D S S B sg13_lv_pmos w=1u l=0.5u ng=1 m=1" in lines
    assert {pin.name for pin in p.pins} == {"D", "G", "S", "B"}


def test_dimensions_come_from_kit_rules():
    g = mos.geometry(w_f=1.0, l=0.13, nf=2, i_ma=None)
    assert g.sd_in >= tech.rule("Cnt_a") + 2 * tech.rule("Cnt_f")
    assert g.sd_in >= tech.rule("Gat_b")
    assert g.strap_w == tech.rule("M1_a")
    wide = mos.geometry(w_f=1.0, l=0.13, nf=2, i_ma=4.0)
    assert wide.strap_w == pytest.approx(4.0 / mos.J_M1_MA_PER_UM)
    assert wide.col_w >= 4.0 / mos.J_M1_MA_PER_UM - 1e-9     # inner column carries 2/nf of it
    assert wide.pitch >= wide.col_w + tech.rule("M1_b")


def test_rejects_what_it_cannot_draw():
    with pytest.raises(ValueError):
        mos.mos(w=0.1, nf=1)                       # narrower than Act_a
    with pytest.raises(ValueError):
        mos.mos(w=0.2, nf=1, fault="narrow_finger")  # no notch fault on a dogbone
    with pytest.raises(ValueError):
        mos.mos(w=1.0, nf=3)                       # 0.333 um fingers: off grid
    with pytest.raises(ValueError):
        mos.mos(l=0.1)                             # below Gat_a


def test_dogbone_channel_is_the_drawn_width():
    """Under each gate the Activ is W/nf wide; at the contacts it widens to hold one Cont,
    and the widening keeps Gat.d from the gate poly."""
    p = mos.mos(kind="nmos", w=0.4, l=0.13, nf=2)
    ly = p.layout
    act = db.Region(p.cell.shapes(geom.li(ly, "Activ"))).merged()
    poly = db.Region(p.cell.shapes(geom.li(ly, "GatPoly"))).merged()
    gates = (act & poly).merged()
    assert gates.count() == 2
    for g in gates.each():
        assert g.bbox().height() == tech.to_dbu(0.2)
    assert act.bbox().height() == tech.to_dbu(mos.contact_activ_width())
    wide = act - db.Region(db.Box(act.bbox().left, 0, act.bbox().right, tech.to_dbu(0.2)))
    assert wide.separation_check(poly, tech.to_dbu(tech.rule("Gat_d"))).is_empty()


# ---------------------------------------------------------------- harness fails loudly

def test_drc_missing_input_is_an_error():
    with pytest.raises(verify.VerifyError):
        verify.run_drc(OUT / "does_not_exist.gds", "x", OUT / "drc_missing")


def test_missing_kit_python_is_an_error(monkeypatch, library):
    gds, _ = library
    monkeypatch.setenv("PYTHON_EXE", "/nonexistent/python3")
    with pytest.raises(verify.VerifyError):
        verify.run_lvs(gds, gds, "mos_sweep", OUT / "lvs_missing")
