"""SCM mixer core (chirmix.layout.scm_core) against the kit's sign-off and our own checks:
full DRC (no density) once, LVS once against the flattened xschem reference, centroid bounds,
layout_check (edge dummies, guard ring), dummies drawn = dummies in the schematic, and a
planted fault that LVS must catch.

Run: .venv/bin/python -m pytest -s tests/test_layout_scm_core.py  (-s prints results and times)
"""
from __future__ import annotations

import math
import re
import time

import pytest

from chirmix.layout import placer, scm_core, verify

RUN = "layout/scm_core"


@pytest.fixture(scope="module")
def core():
    t0 = time.monotonic()
    c = scm_core.build()
    gds, net = scm_core.write(c)
    x1, y1, x2, y2 = c.inner
    print(f"\nscm_core built in {time.monotonic() - t0:.1f} s; inside the guard ring "
          f"{x2 - x1:.2f} x {y2 - y1:.2f} um = {c.area_um2:.0f} um2")
    return c, gds, net


def test_drc_clean(core):
    c, gds, _ = core
    r = verify.run_drc(gds, "scm_core", f"{RUN}/drc")
    print("\n" + r.summary())
    assert r.clean, f"{r.summary()}\n{r.report}"


def test_lvs_match(core):
    c, gds, net = core
    r = verify.run_lvs(gds, net, "scm_core", f"{RUN}/lvs")
    print("\n" + r.summary())
    assert r.match, r.summary()


def test_lvs_catches_if_short(core):
    """Planted: the reference ties mirror B's output to IFP (a short of IF+ and IF-)."""
    c, gds, net = core
    bad = verify.planted_reference(net, r"^(MM2A_XB) IFN ", r"\1 IFP ", "if_short")
    r = verify.run_lvs(gds, bad, "scm_core", f"{RUN}/lvs_if_short")
    assert not r.match


def test_reference_is_the_schematic_flattened(core):
    _, _, net = core
    text = net.read_text()
    devs = [ln.split()[0] for ln in text.splitlines() if ln.startswith("M")]
    # per side M1 + MS1, per mirror 3 switches + 4 M2 groups + 4 source switches
    assert len(devs) == 2 * 2 + 4 * 11
    assert not any(d.startswith(("MMPB", "MMPS", "CCB")) for d in devs)
    assert "MM2B2_XD IFN G2_XD SB2_XD VSS sg13_lv_nmos" in text


def test_centroids(core):
    """Every even-count group on the row centre (< 1 nm); bit 0 (one unit per mirror) within
    half a pair of it; per code, mirror vs M1 centroid within the same bound."""
    c, _, _ = core
    for side, p in c.placements.items():
        errs = placer.centroid_errors(p)
        codes = scm_core.code_centroid_errors(p)
        bound = p.pitch[0]
        print(f"\nside {side} {p.pattern()[0]}: " + ", ".join(f"{n}={e:.3f}" for n, e in errs.items())
              + f"\n  per code (um): " + ", ".join(f"{k}={v:.3f}" for k, v in codes.items()))
        for n, k in zip(p.names, p.counts):
            assert errs[n] < (1e-3 if k % 2 == 0 else bound), (side, n, errs[n])
        assert max(codes.values()) < bound
        assert codes["X0"] < 1e-3 and codes["Y0"] < 1e-3   # base alone: exact


def test_layout_check_clean(core):
    c, _, _ = core
    findings = scm_core.check(c)
    assert not findings, "\n".join(map(str, findings))


def test_dummies_match_schematic(core):
    """LVS cannot see all-VSS dummies (the kit purges them): count them against the schematic."""
    c, _, net = core
    m = {"WU": 0, "WSS": 0}
    for ln in net.read_text().splitlines():
        if ln.startswith("* inert dummy"):
            w = float(re.search(r"w=([0-9.]+)u", ln).group(1))
            n = int(re.search(r"m=(\d+)", ln).group(1))
            m["WU" if math.isclose(w, scm_core.Dims().wm) else "WSS"] += n
    drawn = scm_core.dummy_count(c)
    print(f"\ndummies drawn {drawn}, in the schematic {m}")
    assert drawn == m


def test_layout_check_catches_missing_dummy(core):
    """Planted: remove one end-dummy finger of side P's row: the edge-dummy check flags it."""
    import klayout.db as db
    from chirmix.layout import geom
    c = scm_core.build(name="scm_core_no_dummy")
    cell = c.prim.cell
    row = c.placements["P"].rows[1]
    x = row.gate_x[0]
    hole = geom.dbox(x, row.y0, x + row.l, row.y0 + row.w_f)
    li = geom.li(cell.layout(), "GatPoly")
    reg = db.Region(cell.shapes(li)) - db.Region(hole)
    cell.shapes(li).clear()
    cell.shapes(li).insert(reg)
    assert any(f.check == "edge_dummy" for f in scm_core.check(c))
