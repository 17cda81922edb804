"""Own R/C extraction (chirmix.extract): closed-form structures within tolerance, a planted
wrong table value that the wire check must catch, and the extracted scm_core netlist run in
ngspice (op) with the kit models.  klayout-pex is compared in `python -m chirmix.extract.kpex_peer`
(a Makefile target), not here: it takes ~1 min and may be unavailable.

Run: .venv/bin/python -m pytest -s tests/test_extract.py
"""
from __future__ import annotations

import dataclasses
import time

import pytest

from chirmix import sim
from chirmix.corners import Condition
from chirmix.extract import caps as capmod, kit_tables, netgeom, rc, validate
from chirmix.layout import scm_core, verify

R_NETS = ["IFP", "IFN", "LO", "LOB", "G1P", "G1N"]


def test_kit_tables_read_from_kit():
    t = kit_tables.load()
    # read, not typed: the ITF and magic files are the source; spot-check the mapping shape
    assert set(kit_tables.METALS) <= set(t.sheet_ohm) and set(kit_tables.VIAS) <= set(t.via_ohm)
    assert all(0 < t.area_f[m] < 1e-15 and 0 < t.fringe_f[m] < 1e-15 for m in kit_tables.METALS)
    assert ("Metal2", "Metal1") in t.overlap_f and t.sidehalo_um > 0


def test_closed_form_structures():
    checks = validate.run_all()
    print("\n" + "\n".join(c.row() for c in checks))
    assert len(checks) == 6
    assert all(c.ok for c in checks), [c.row() for c in checks if not c.ok]


def test_planted_doubled_sheet_resistance_fails_wire_check():
    good = kit_tables.load()
    bad = dataclasses.replace(good, sheet_ohm={**good.sheet_ohm, "Metal1": 2 * good.sheet_ohm["Metal1"]})
    r_check = validate.wire(bad)[0]
    print("\n" + r_check.row())
    assert not r_check.ok and abs(r_check.ours / r_check.expected - 2) < 1e-6


def test_planted_wrong_area_cap_fails_plate_check():
    good = kit_tables.load()
    bad = dataclasses.replace(good, area_f={**good.area_f, "Metal2": 1.5 * good.area_f["Metal2"]})
    assert not validate.plate(bad)[0].ok


@pytest.fixture(scope="module")
def core_extraction():
    t0 = time.monotonic()
    c = scm_core.build()
    gds, ref = scm_core.write(c)
    lvs = verify.run_lvs(gds, ref, "scm_core", "extract/scm_core_lvs")
    assert lvs.match, lvs.summary()
    t1 = time.monotonic()
    ex = rc.extract(gds, "scm_core", lvs.lvsdb, r_nets=R_NETS)
    ports = rc.schematic_ports(ref, "scm_core")
    out = ex.write_spice(verify.BUILD / "extract" / "scm_core.pex.spice", ports)
    print(f"\nscm_core: build+LVS {t1 - t0:.1f} s, extraction {ex.seconds:.1f} s -> {out}")
    return ex, out, ports, lvs


def test_core_devices_match_lvs(core_extraction):
    """Split parts add back to the LVS devices: total W per class and per gate net."""
    ex, _, _, lvs = core_extraction
    import klayout.db as db
    l = db.LayoutVsSchematic()
    l.read(str(lvs.lvsdb))
    want: dict = {}
    for d in l.netlist().circuit_by_name("scm_core").each_device():
        g = d.net_for_terminal(d.device_class().terminal_id("G")).expanded_name()
        key = (d.device_class().name, g)
        want[key] = want.get(key, 0.0) + d.parameter("W")
    got: dict = {}
    for p in ex.geom.parts:
        key = (p.cls, p.terminals["G"])
        got[key] = got.get(key, 0.0) + p.params["W"] * p.share
    assert want.keys() == got.keys()
    assert all(abs(want[k] - got[k]) < 1e-6 for k in want)


def test_core_resistor_networks_connected(core_extraction):
    ex, *_ = core_extraction
    for net, nw in ex.networks.items():
        roots = {nw.find(k) for k in nw.nodes}
        adj = {r: set() for r in roots}
        for a, b, _ in nw.resistors:
            adj[nw.find(a)].add(nw.find(b))
            adj[nw.find(b)].add(nw.find(a))
        seen, todo = {nw.find(nw.port_node)}, [nw.find(nw.port_node)]
        while todo:
            for y in adj[todo.pop()] - seen:
                seen.add(y)
                todo.append(y)
        assert seen == roots, f"{net}: {len(roots - seen)} nodes not reached from the pin"
        assert nw.terminal_node, f"{net}: no device terminal attached"


def test_core_caps_reasonable(core_extraction):
    """Every port net has wiring capacitance; the mirrored input pair G1P/G1N within 5 %.
    (IFP/IFN are not drawn symmetric: 20 vs 26 fF, kpex sees the same split.)"""
    ex, _, ports, _ = core_extraction
    tot = ex.total_cap()
    assert all(tot.get(p, 0) > 1e-15 for p in ports), {p: tot.get(p) for p in ports}
    assert abs(tot["G1P"] - tot["G1N"]) / tot["G1P"] < 0.05


def test_core_netlist_runs_in_ngspice(core_extraction):
    """op of the extracted core with the kit models: bias it like the mixer and read the IF
    currents; they must flow (the devices are wired through the R networks)."""
    ex, out, ports, _ = core_extraction
    src = {"VDD": "1.2", "VSS": "0", "LO": "1.2", "LOB": "0", "C0": "1.2", "C1": "1.2", "C2": "1.2",
           "LOBN_S": "-0.45", "LON_S": "0.43", "IFP": "0.6", "IFN": "0.6"}
    lines = [f".include {out}", f"X1 {' '.join(ports)} scm_core"]
    lines += [f"V{n} {n} 0 {v}" for n, v in src.items()]
    lines += ["IG1P VDD G1P 20u", "IG1N VDD G1N 20u"]
    job = sim.Job(name="extract_core_op", body="\n".join(lines),
                  control="op\nwrdata op.txt i(vifp) i(vifn) v(g1p) v(g1n)",
                  cond=Condition(), outputs=("op.txt",), timeout=120)
    r = sim.run_one(job, verify.BUILD / "extract" / "runs")
    t = r.table("op.txt")
    i_ifp, i_ifn = float(t["i(vifp)"][0]), float(t["i(vifn)"][0])
    print(f"\nngspice op {r.seconds:.1f} s: I(IFP)={i_ifp:.3e} A I(IFN)={i_ifn:.3e} A "
          f"V(G1P)={float(t['v(g1p)'][0]):.3f} V")
    # frozen LO high (the levels the running LO gives, chirmix.blocks.SCM.lo_coupled): the
    # source sinks the mirrored current from IFP (negative: it leaves the + terminal)
    assert i_ifp < -1e-6, i_ifp
    assert 0.3 < float(t["v(g1p)"][0]) < 1.1
