"""The Gilbert cell (xschem/gilbert/gilbert_mixer.sch) laid out as one flat cell `gilbert_mixer`,
from the same primitives and router as the SCM block (chirmix.layout.scm_block).

Floorplan (y up; RF+ parts left, RF- parts right, mirror images about the core's centre line):

    [ CLOP ]        [ CDLO ]        [ CLON ]                         LOP / LON (top edge)
    [ CRNP CRPP ]   [   core   ]    [ CRPN CRNN ]                    RFP (left)  RFN (right)
    [ rppd bank ] [ replicas ] [ cmfb_ota ] [ bias_gen + CIF ] [ offset_dac ]   IF, DAC (bottom)
    VSS ring (outer) and VDD ring (inner) around everything

The table's core_area is the whole outline above (scm_block.CORE_AREA_DEFINITION); the core
(inside its ptap guard ring; that box's area is reported beside it as ring_area) is three rows,
    transconductors  MGNP MGNN MGNN MGNP   (ABBA: each device split in two halves)
    quad             XS2  XS1  XS4  XS3    (LO- LO+ LO+ LO-: each LO net symmetric about the centre)
    PMOS             MRUP MRUN MRUN MRUP  MBLP MBLN MBLN MBLP   (reuse and bleeders, ABBA)
The quad's sources are the tail nodes XP/XN, so the quad carries no dummies (they would load the
tail); the transconductor and PMOS rows are common-centroid.

Sizes: chirmix.gilbert_design through lvs_netlist.design("gilbert"), which the SCM leaf cells
(bias_gen, cmfb_ota, offset_dac) read as well. LVS reference: the xschem LVS netlist flattened.
"""
from __future__ import annotations

import time
from pathlib import Path


from chirmix import ROOT
from chirmix.layout import geom, lvs_netlist, rings, scm_block, scm_cells, scm_core, tech
from chirmix.layout.scm_block import (Part, Placer, GAP, BAND, cap, leaf, node_w, plate_via,
                                      split_dev, tm2_landing, tm2_wire, tm_stack_side, _size,
                                      _port_terms)
from chirmix.layout.scm_cells import Term, grid, up, P, NG

OUT = Path(ROOT) / "build" / "layout" / "gilbert_block"
TOP = "gilbert_mixer"
SCH = Path(ROOT) / "xschem" / "gilbert" / f"{TOP}.sch"
R = tech.rule
EDGE_PORTS = ["IFP", "IFN", "DS", "D0", "D1", "D2", "D3", "VDD"]
SLOTS = 3          # stub slots between neighbouring core devices (every device reaches 2-3 nets)
# tail and IF nets keep their plain row tracks (no exit run: every um of wire on them costs gain);
# the gate and bias nets get exits (chirmix.layout.gilbert_block._track_exits)
SIGNAL = ("XP", "XN", "IFP", "IFN")


def reference(out_dir=OUT / "ref") -> Path:
    """gilbert_mixer.ref.spice: the xschem LVS netlist flattened to devices (as scm_block's)."""
    out_dir = Path(out_dir)
    subs = scm_core._subckts(lvs_netlist.reference(SCH, out_dir).read_text())
    return scm_block.flatten_reference(subs, TOP, out_dir)


def _halves(name, kind, w, l, ng, d, g, s) -> tuple[list, list]:
    """A device as two equal halves (for ABBA): returns (first half, second half) device lists."""
    h = round(w / 2, 6)
    nf = max(1, ng // 2)
    return (split_dev(f"{name}a", kind, h, l, nf, d, g, s), split_dev(f"{name}b", kind, h, l, nf, d, g, s))


def _abba(name_a, name_b, kind, w, l, ng, nets_a, nets_b) -> list:
    a1, a2 = _halves(name_a, kind, w, l, ng, *nets_a)
    b1, b2 = _halves(name_b, kind, w, l, ng, *nets_b)
    return a1 + b1 + b2 + a2


def _row_part(name: str, kind: str, devs: list, ports: list[str], exits: bool = True) -> Part:
    """One device row with its tap strip(s); its nets joined on the row's own Metal3 tracks."""
    ly = geom.new_layout()
    cell = ly.create_cell(name)
    rails = scm_cells.stacked_rows(cell, [(kind, devs)], slots=[SLOTS])
    terms = rails + scm_cells.dev_terms(devs)
    bb = scm_cells.bbox_of(cell)
    tracks = scm_cells.route_nets(cell, terms, grid(bb[3] + 1.0))
    # supplies: the row's wide tap strip is the block router's landing (a track among the
    # signal tracks can be walled in)
    sig = [p for p in ports if p not in ("VDD", "VSS")]
    return Part(geom.Primitive(ly, cell, "", []),
                (_port_terms(terms, tracks, [p for p in sig if p in SIGNAL or not exits])
                 + (_track_exits(cell, tracks, [p for p in sig if p not in SIGNAL]) if exits else []))
                + [t for t in rails if t.net in ports])


def _track_exits(cell, tracks: dict, ports: list[str]) -> list[Term]:
    """Each port's Metal3 track run on past the row's right end, the lowest track ending first:
    the end of every track then has free space below it for the block router's via, where the
    stacked band itself can wall a short track in. Returns the end boxes as Metal3 terminals."""
    right = max(b[2] for b in tracks.values())
    out = []
    order = sorted((n for n in ports if n in tracks), key=lambda n: tracks[n][1])
    for k, n in enumerate(order):
        b = tracks[n]
        x_end = up(right + 1.5 + 1.5 * k)
        geom.rect(cell, "Metal3", b[0], b[1], x_end, b[3])
        out.append(Term(n, (round(x_end - 1.0, 6), b[1], x_end, b[3]), layer="Metal3"))
    return out


def core_rows() -> list[tuple[str, Part]]:
    """The core's three rows, bottom to top (placed inside one ptap guard ring by build())."""
    gm = _abba("MGNP", "MGNN", "nmos", P("WGN"), P("LGN"), NG("WGN"),
               ("XP", "GNP", "VSS"), ("XN", "GNN", "VSS"))
    sw = [scm_cells.mos_dev(n, "nmos", P("WSW"), P("LSW"), NG("WSW"), d, g, s)
          for n, d, g, s in (("XS2", "IFN", "LGN", "XP"), ("XS1", "IFP", "LGP", "XP"),
                             ("XS4", "IFN", "LGP", "XN"), ("XS3", "IFP", "LGN", "XN"))]
    reuse = _abba("MRUP", "MRUN", "pmos", P("WGP"), P("LGP"), NG("WGP"),
                  ("XP", "GPP", "VDD"), ("XN", "GPN", "VDD"))
    bleed = _abba("MBLP", "MBLN", "pmos", P("WBL"), P("LBL"), NG("WBL"),
                  ("XP", "VBB", "VDD"), ("XN", "VBB", "VDD"))
    return [("transconductors", _row_part("gm_row", "nmos", gm, ["XP", "XN", "GNP", "GNN", "VSS"])),
            ("quad", _row_part("quad_row", "nmos", sw, ["XP", "XN", "LGP", "LGN", "IFP", "IFN", "VSS"])),
            ("pmos", _row_part("pmos_row", "pmos", reuse + bleed, ["XP", "XN", "GPP", "GPN", "VBB", "VDD"]))]


def replicas() -> list[tuple[str, Part]]:
    """Bias replicas: NMOS diode (VBN) fed from PB, the reuse-gate PMOS diode (VBP) with its NMOS
    sink, the LO common-mode switch replica (VLOCM) over RX."""
    n = (split_dev("MRN", "nmos", P("WGRN"), P("LGN"), NG("WGRN"), "VBN", "VBN", "VSS")
         + split_dev("MRSP", "nmos", P("WGRS"), P("LGN"), NG("WGRS"), "VBP", "VBN", "VSS")
         + split_dev("MRSW", "nmos", P("WGRSW"), P("LSW"), NG("WGRSW"), "VLOCM", "VLOCM", "SX"))
    p = (split_dev("MRPN", "pmos", P("WGRPN"), P("LP"), NG("WGRPN"), "VBN", "PB", "VDD")
         + split_dev("MRP", "pmos", P("WGRP"), P("LGP"), NG("WGRP"), "VBP", "VBP", "VDD"))
    return [("replicas_n", _row_part("replicas_n", "nmos", n, ["VBN", "VBP", "VLOCM", "SX", "VSS"], exits=False)),
            ("replicas_p", _row_part("replicas_p", "pmos", p, ["VBN", "VBP", "PB", "VDD"], exits=False))]


# (name, a, b, w, l): every rppd of gilbert_mixer.sch (a = the symbol's first pin)
RESISTORS = [("RLP", "VDD", "IFP", "RGLW", "RGLL"), ("RLN", "VDD", "IFN", "RGLW", "RGLL"),
             ("RBNP", "VBN", "GNP", "RGBW", "RGBL"), ("RBNN", "VBN", "GNN", "RGBW", "RGBL"),
             ("RBPP", "VBP", "GPP", "RGBW", "RGBL"), ("RBPN", "VBP", "GPN", "RGBW", "RGBL"),
             ("RLOP", "VLOCM", "LGP", "RGBW", "RGBL"), ("RLON", "VLOCM", "LGN", "RGBW", "RGBL"),
             ("RCMP", "IFP", "VCMS", "RGBW", "RGBL"), ("RCMN", "IFN", "VCMS", "RGBW", "RGBL"),
             ("RV1", "VDD", "VREF", "RGBW", "RV1L"), ("RV2", "VREF", "VSS", "RGBW", "RV2L"),
             ("RX", "SX", "VSS", "RXW", "RXL"), ("RTOP", "VDD", "VLOCM", "RXW", "RTOPL")]


def resistor_bank() -> Part:
    """Every rppd side by side (each a meander in its own ptap ring = its substrate, VSS)."""
    ly = geom.new_layout()
    cell = ly.create_cell("rppd_bank")
    terms, x = [], 0.0
    for _, a, b, w, l in RESISTORS:
        r = scm_cells.place_rppd(cell, P(w), P(l), 12.0, x, 0.0)
        terms += [Term(a, r["a"]), Term(b, r["b"]), Term("VSS", r["sub"])]
        x = up(scm_cells.bbox_of(cell)[2] + 1.5)
    return Part(geom.Primitive(ly, cell, "", []), terms)


def build() -> scm_block.Block:
    with lvs_netlist.design("gilbert"):
        return _build()


def _build() -> scm_block.Block:
    t0 = time.monotonic()
    ly = geom.new_layout()
    top = ly.create_cell(TOP)
    pl = Placer(top)
    rows = core_rows()
    cw = max(_size(p)[0] for _, p in rows)
    ch = sum(_size(p)[1] for _, p in rows) + GAP * (len(rows) - 1)
    ring_m = up(tech.rule("pSD_c") + 2.0)        # guard ring just outside the rows' tap strips
    enc = up(R("Mim_c"))
    s_rf, s_rp, s_lo = (tech.on_grid(P(k)) for k in ("WGCRF", "WGCRP", "WGCLO"))
    col_w = s_rf + s_rp + 4 * enc + 2 * (node_w() + 0.2) + GAP
    # middle band: RF caps | core | RF caps
    x_core = col_w + GAP
    y = 0.0
    for name, part in rows:
        pl.put(name, part, up(x_core + (cw - _size(part)[0]) / 2), up(y))
        y += _size(part)[1] + GAP
    rb = [pl.boxes[n] for n, _ in rows]
    inner = (up(min(b[0] for b in rb) - ring_m), up(min(b[1] for b in rb) - ring_m),
             up(max(b[2] for b in rb) + ring_m), up(max(b[3] for b in rb) + ring_m))
    gring = rings.tap_ring(top, inner, "ptap")
    pl.terms.append(Term("VSS", (gring.activ[0], gring.activ[1], gring.activ[2], gring.inner[1])))
    core_ring = gring.inner          # the core box: inside the guard ring (as the SCM core)
    cdx, cdy = 0.0, 0.0
    x_mid = round((core_ring[0] + core_ring[2]) / 2, 6)
    cw = core_ring[2] - core_ring[0]
    plates, tabs = {}, []
    for tag, sgn in (("P", -1), ("N", +1)):
        # big DC block nearest the edge, reuse-gate coupling cap next to the core
        x_big = 0.0 if tag == "P" else up(x_core + cw + GAP + s_rp + 2 * enc + node_w() + 0.2 + GAP / 2)
        x_small = up(x_big + s_rf + 2 * enc + node_w() + 0.2 + GAP / 2) if tag == "P" else up(x_core + cw + GAP)
        tb, pb = cap(top, s_rf, up(x_big + (enc + node_w() + 0.2 if tag == "P" else enc)), up(enc),
                     f"GN{tag}", tab_left=(tag == "P"), boxes=pl.boxes, name=f"CRN{tag}")
        ts, ps = cap(top, s_rp, up(x_small + (enc + node_w() + 0.2 if tag == "P" else enc)), up(enc),
                     f"GP{tag}", tab_left=(tag == "P"), boxes=pl.boxes, name=f"CRP{tag}")
        tabs += [tb, ts]
        plates[f"RF{tag}"] = (pb, ps)
    # top band: CLOP | CDLO | CLON, centred on the core
    y_top = up(max(ch, s_rf + 2 * enc) + GAP)
    s_cd = tech.on_grid(P("WCD"))
    span = 2 * s_lo + s_cd + 2 * GAP + 6 * enc
    x0 = up(x_mid - span / 2)
    t_lop, p_lop = cap(top, s_lo, up(x0 + enc + node_w() + 0.2), y_top, "LGP", tab_left=True,
                       boxes=pl.boxes, name="CLOP")
    t_cd, p_cd = cap(top, s_cd, up(x0 + s_lo + 2 * enc + GAP + node_w()), y_top, "VSS", tab_left=False,
                     boxes=pl.boxes, name="CDLO")
    t_lon, p_lon = cap(top, s_lo, up(x0 + s_lo + s_cd + 4 * enc + 2 * GAP + node_w()), y_top, "LGN",
                       tab_left=False, boxes=pl.boxes, name="CLON")
    tabs += [t_lop, t_cd, t_lon]
    # bottom band: resistors | replicas | cmfb | bias_gen (CIF over it) | DAC
    res = resistor_bank()
    cmfb, bias, dac = (leaf(scm_cells.cmfb_ota(), {"PL": "VBB"}), leaf(scm_cells.bias_gen()),
                       leaf(scm_cells.offset_dac()))
    parts = [("rppd_bank", res)] + replicas() + [("cmfb_ota", cmfb), ("bias_gen", bias), ("offset_dac", dac)]
    s_if = tech.on_grid(P("WGCIF"))
    h_bot = max(max(_size(p)[1] for _, p in parts), s_if + 2 * enc)
    w_bot = sum(max(_size(p)[0], s_if + 2 * enc if n == "bias_gen" else 0) for n, p in parts) + 2 * GAP * (len(parts) - 1)
    y_bot = up(-GAP - h_bot - (s_if + 2 * enc + GAP))
    xb = up(x_mid - w_bot / 2)
    for n, p in parts:
        pl.put(n, p, xb, y_bot)
        xb = up(xb + max(_size(p)[0], s_if + 2 * enc if n == "bias_gen" else 0) + 2 * GAP)
    gb = pl.boxes["bias_gen"]
    t_if, p_if = cap(top, s_if, up(gb[0] + enc + node_w() + 0.2), up(gb[3] + GAP / 2 + enc), "IFN",
                     boxes=pl.boxes, name="CIF")
    tabs.append(t_if)
    pl.terms += tabs
    # top plates: IFP and VLOCM down to Metal3 landings; RF and LO ports straight to the edge
    for plate, net in ((p_if, "IFP"), (p_cd, "VLOCM")):
        cx, cy = plate_via(top, plate)
        xl = up(plate[2] + R("Mim_c") + R("TM1_b") + tm_stack_side() / 2 + 0.5)
        tm2_wire(top, [(cx, cy), (xl, cy)])
        pl.terms.append(tm2_landing(top, xl, cy, net))
    allb = top.dbbox()
    p_ = up(node_w() + R("Mn_b"))
    ring = (2 * BAND + 2) * p_ + GAP / 2
    box = (grid(allb.left - ring), grid(allb.bottom - ring), up(allb.right + ring), up(allb.top + ring))
    _edge_tm_pins(top, plates, {"LOP": p_lop, "LON": p_lon}, box)
    unreached = scm_block.route_block(top, pl, box, EDGE_PORTS)
    prim = geom.Primitive(ly, top, reference().read_text(), [])
    blk = scm_block.Block(prim, tuple(core_ring), box, None, (cdx, cdy), time.monotonic() - t0, pl.boxes)
    blk.unreached = unreached
    blk.terms = pl.terms
    return blk


def _edge_tm_pins(top, rf_plates: dict, lo_plates: dict, box):
    """RFP/RFN join their two caps' top plates in TopMetal2 and run to the left/right edge;
    LOP/LON run from their plate to the top edge."""
    s = tm_stack_side()
    for net, (pb, ps) in rf_plates.items():
        (xb, yb), (xs, ys) = plate_via(top, pb), plate_via(top, ps)
        tm2_wire(top, [(xs, ys), (xs, yb), (xb, yb)])
        xe = box[0] + s / 2 if net == "RFP" else box[2] - s / 2
        tm2_wire(top, [(xb, yb), (xe, yb)])
        geom.pin(top, "TopMetal2", net, xe - s / 2, yb - s / 2, xe + s / 2, yb + s / 2)
    for net, plate in lo_plates.items():
        x, y = plate_via(top, plate)
        tm2_wire(top, [(x, y), (x, box[3] - s / 2)])
        geom.pin(top, "TopMetal2", net, x - s / 2, box[3] - s, x + s / 2, box[3])


def write(blk, out_dir=OUT) -> tuple[Path, Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds, net = out_dir / f"{TOP}.gds", out_dir / f"{TOP}.ref.spice"
    blk.prim.write_gds(gds)
    blk.prim.write_netlist(net)
    return gds, net


def main() -> int:
    """Build, write, kit DRC (--no_density) and LVS, summary.json and the PNG."""
    from chirmix.layout import picture, verify
    blk = build()
    gds, net = write(blk)
    drc = verify.run_drc(gds, TOP, "layout/gilbert_block/drc")
    lvs = verify.run_lvs(gds, net, TOP, "layout/gilbert_block/lvs")
    print(drc.summary())
    print(lvs.summary())
    print(scm_block.summary(blk, drc, lvs, OUT).read_text())
    picture.save_png(blk.prim.layout, TOP, Path(ROOT) / "reports" / "gilbert" / "layout.png")
    return 0 if drc.clean and lvs.match else 1


if __name__ == "__main__":
    from chirmix import run_entry
    raise SystemExit(run_entry(main))
