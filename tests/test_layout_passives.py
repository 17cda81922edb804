"""Layout primitives against the kit's own sign-off: one DRC run (no density) on a top cell
holding every sweep variant, one LVS run per variant against the generator's netlist, a
planted LVS fault, and the closed-ring check with a planted gap.

Run: .venv/bin/python -m pytest -s tests/test_layout_passives.py  (-s prints run times)
"""
from __future__ import annotations

import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from chirmix import ROOT
from chirmix.layout import geom, passives, rings, routing, tech, verify

OUT = Path(ROOT) / "build" / "layout" / "passives"
RUN = "layout/passives"          # verify.py run dirs, relative to build/


def cmim_routed(w: float, l: float) -> geom.Primitive:
    """cap_cmim brought out on Metal1 (bottom: Metal5->Metal1 stack in the MIM.c margin, then
    an L wire) and TopMetal2 (top: TopMetal1->TopMetal2 stack on the plate, straight wire):
    puts via_stack and wire under LVS, where a device-less cell would compare nothing."""
    cap = passives.cap_cmim(w, l)
    ly = geom.new_layout()
    name = f"{cap.cell.name}_routed"
    cell = ly.create_cell(name)
    geom.place(cell, cap)
    m = tech.on_grid(tech.rule("Mim_c"))
    routing.via_stack(cell, "Metal1", "Metal5", -m, 0, 0, m)
    ww = routing.min_width("Metal1") * 2
    routing.wire(cell, "Metal1", [(-m / 2, m / 2), (-4, m / 2), (-4, -3)], ww)
    pins = [geom.pin(cell, "Metal1", "bot", -4 - ww / 2, -3 - ww / 2, -4 + ww / 2, -3 + ww / 2)]
    s = routing.stack_min_size("TopMetal1", "TopMetal2")
    cx, cy = tech.on_grid(w / 2), tech.on_grid(l / 2)
    routing.via_stack(cell, "TopMetal1", "TopMetal2", cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)
    tw = routing.min_width("TopMetal2")
    routing.wire(cell, "TopMetal2", [(cx, cy), (w + 5, cy)], tw)
    pins.append(geom.pin(cell, "TopMetal2", "top", w + 5 - tw / 2, cy - tw / 2, w + 5 + tw / 2, cy + tw / 2))
    body = cap.netlist.splitlines()[1]
    return geom.Primitive(ly, cell, f".subckt {name} top bot\n{body}\n.ends {name}\n", pins)


def lvs_variants() -> list[geom.Primitive]:
    return [
        passives.rppd(0.5, 0.5, 1),
        passives.rppd(1.0, 5.0, 3),
        passives.rppd(2.0, 10.0, 4),
        passives.rppd(0.8, 2.0, 2, ring="ntap"),
        passives.cap_cmim(passives.cmim_min_side(), passives.cmim_min_side()),
        passives.cap_cmim(5, 5),
        passives.cap_cmim(10, 20),
        passives.cap_cmim(30, 30),
        cmim_routed(8, 8),
    ]


def drc_only_variants() -> list[geom.Primitive]:
    """Device-less cells: DRC only (their LVS is covered inside the variants above)."""
    return [
        routing.via_stack_primitive("Metal1", "TopMetal2"),
        routing.via_stack_primitive("Metal1", "TopMetal2", 5, 3),
        routing.via_stack_primitive("Metal2", "Metal4", 1, 0.5),
        routing.via_stack_primitive("Metal5", "TopMetal1"),
        routing.via_stack_primitive("TopMetal1", "TopMetal2", 3, 3),
        rings.ring_primitive("ptap", 4, 3),
        rings.ring_primitive("ptap", 20, 1, width=1.0),
        rings.ring_primitive("ntap", 4, 3),
        rings.ring_primitive("ntap", 10, 10, width=0.5),
    ]


def write_sweep(prims: list[geom.Primitive], path: Path) -> str:
    """All variants as instances under one top cell, in a row 10 um apart."""
    ly = geom.new_layout()
    top = ly.create_cell("PASSIVES_SWEEP")
    x = 0.0
    for p in prims:
        bb = p.cell.dbbox()
        geom.place(top, p, x - bb.left, -bb.bottom)
        x += bb.width() + 10.0
    ly.write(str(path))
    return top.name


def bad_length_netlist(p: geom.Primitive) -> str:
    """Planted fault: the reference netlist says l one um longer than drawn."""
    return re.sub(r" l=([0-9.]+)u", lambda m: f" l={float(m.group(1)) + 1:g}u", p.netlist)


@pytest.fixture(scope="module")
def signoff():
    OUT.mkdir(parents=True, exist_ok=True)
    lvs_set = lvs_variants()
    t0 = time.monotonic()
    jobs = {}
    for p in lvs_set:
        p.write_gds(OUT / f"{p.cell.name}.gds")
        p.write_netlist(OUT / f"{p.cell.name}.cir")
    planted = lvs_set[1]
    (OUT / "planted_bad_l.cir").write_text(bad_length_netlist(planted))
    sweep_gds = OUT / "sweep.gds"
    top = write_sweep(lvs_set + drc_only_variants(), sweep_gds)
    print(f"\ngenerated {len(lvs_set)} LVS + {len(drc_only_variants())} DRC-only cells "
          f"in {time.monotonic() - t0:.1f} s -> {OUT}")

    with ThreadPoolExecutor(max_workers=2) as pool:   # CI: 2 cores
        jobs["DRC"] = pool.submit(verify.run_drc, sweep_gds, top, f"{RUN}/drc")
        for p in lvs_set:
            n = p.cell.name
            jobs[n] = pool.submit(verify.run_lvs, OUT / f"{n}.gds", OUT / f"{n}.cir", n, f"{RUN}/lvs_{n}")
        jobs["planted"] = pool.submit(verify.run_lvs, OUT / f"{planted.cell.name}.gds",
                                      OUT / "planted_bad_l.cir", planted.cell.name, f"{RUN}/lvs_planted")
        results = {k: f.result() for k, f in jobs.items()}
    wall = time.monotonic() - t0
    lines = [f"DRC {top}: {results['DRC'].seconds:.1f} s"]
    lines += [f"LVS {k}: {r.seconds:.1f} s {'match' if r.match else 'MISMATCH'}"
              for k, r in results.items() if k != "DRC"]
    lines.append(f"wall (2 workers): {wall:.1f} s")
    print("\n".join(lines))
    (OUT / "times.txt").write_text("\n".join(lines) + "\n")
    return results, [p.cell.name for p in lvs_set]


def test_sweep_drc_clean(signoff):
    results, _ = signoff
    drc = results["DRC"]
    assert drc.clean, drc.summary()


def test_sweep_lvs_match(signoff):
    results, names = signoff
    bad = {n: results[n].summary() for n in names if not results[n].match}
    assert not bad, "\n".join(bad.values())


def test_planted_wrong_length_mismatches(signoff):
    results, _ = signoff
    r = results["planted"]
    assert not r.match, "LVS accepted a netlist whose rppd l differs from the layout"
    # 3 segments of l=5 merged in series: layout l=15, planted schematic 3 x 6 = 18
    assert any("l=18" in why for why in r.reasons), r.summary()


def _cut_gap(cell: db.Cell, layers, box) -> None:
    gap = db.Region(geom.dbox(*box))
    for name in layers:
        shapes = cell.shapes(geom.li(cell.layout(), name))
        reg = db.Region(shapes) - gap
        shapes.clear()
        shapes.insert(reg)


def test_rings_closed():
    for kind, w, h, width in (("ptap", 4, 3, None), ("ntap", 10, 10, 0.5), ("ptap", 20, 1, 1.0)):
        p = rings.ring_primitive(kind, w, h, width=width)
        assert rings.ring_is_closed(p.cell, (0, 0, w, h)), p.cell.name
    r = passives.rppd(1.0, 5.0, 3)
    bb = r.cell.dbbox()
    assert rings.ring_is_closed(r.cell, (bb.center().x - 0.1, bb.center().y - 0.1,
                                         bb.center().x + 0.1, bb.center().y + 0.1))


def test_ring_gap_flagged():
    p = rings.ring_primitive("ptap", 4, 3)
    assert rings.ring_is_closed(p.cell, (0, 0, 4, 3))
    _cut_gap(p.cell, ["Activ", "Metal1", "Cont", "pSD"], (3.9, 1.0, 5.0, 1.6))
    assert not rings.ring_is_closed(p.cell, (0, 0, 4, 3))


def test_ring_metal_gap_flagged():
    p = rings.ring_primitive("ntap", 4, 3)
    _cut_gap(p.cell, ["Metal1"], (1.0, -1.0, 1.5, 0.1))
    assert rings.ring_is_closed(p.cell, (0, 0, 4, 3), layers=("Activ",))
    assert not rings.ring_is_closed(p.cell, (0, 0, 4, 3))


def test_ring_must_not_cut_into_box():
    p = rings.ring_primitive("ptap", 4, 3)
    assert not rings.ring_is_closed(p.cell, (-0.5, 0, 4, 3))


def test_below_min_rejected():
    with pytest.raises(ValueError):
        passives.rppd(tech.rule("Rppd_a") - 0.1, 2.0)
    with pytest.raises(ValueError):
        passives.rppd(1.0, tech.rule("Rppd_e") - 0.1)
    with pytest.raises(ValueError):
        passives.cap_cmim(1.0, 10.0)
    with pytest.raises(ValueError):
        passives.cap_cmim(80, 80)          # above MIM.g area
    ly = geom.new_layout()
    c = ly.create_cell("x")
    with pytest.raises(ValueError):
        routing.via_stack(c, "Metal1", "TopMetal2", 0, 0, 1, 1)
    with pytest.raises(ValueError):
        routing.wire(c, "Metal3", [(0, 0), (5, 0)], 0.1)
    with pytest.raises(ValueError):
        routing.wire(c, "Metal3", [(0, 0), (5, 5)], 0.3)


def test_netlists_name_their_cells():
    for p in lvs_variants() + drc_only_variants():
        first = p.netlist.splitlines()[0].split()
        assert first[:2] == [".subckt", p.cell.name]
    r = passives.rppd(1.0, 5.0, 3)
    assert sum(1 for ln in r.netlist.splitlines() if ln.startswith("R")) == 3
