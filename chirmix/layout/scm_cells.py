"""SCM mixer leaf cells (xschem/scm/*.sch) drawn from the MOS / passive primitives.

Sizes are read from chirmix.layout.lvs_netlist.params() -- the scm_design values that also
fill the schematic -- and each cell's reference netlist is the schematic's own xschem LVS
netlist with those values (lvs_netlist.reference), so layout and schematic share one source.

Row style (inverter-like cells):  ptap strip (VSS) at the bottom, NMOS above it with the
source strap down; PMOS mirrored so that its source strap faces the ntap strip (VDD) at the
top; between them a channel with the gate wires (left of each device) and the drain
connectors.  Primitive cells are copied flat without their pin labels, so that only the
schematic's port names label nets.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from chirmix import ROOT
from chirmix.layout import geom, lvs_netlist, mos, passives, routing, tech


def R(name: str) -> float:
    return tech.rule(name)


def grid(x: float) -> float:
    g = R("grid")
    return round(round(x / g) * g, 6)


def up(x: float) -> float:
    return tech.on_grid(x)


def P(name: str) -> float:
    """Design parameter (um) of the schematic, e.g. P('WINVN')."""
    return lvs_netlist.params()[name]


def NG(wname: str) -> int:
    return int(lvs_netlist.params()[f"NG{wname}"])


_LABEL_LAYERS = None


def _label_layers() -> set:
    global _LABEL_LAYERS
    if _LABEL_LAYERS is None:
        _LABEL_LAYERS = {v for k, v in tech.layers().items() if k.endswith((".pin", ".text"))}
    return _LABEL_LAYERS


@dataclass
class Placed:
    """A primitive copied into a cell: its pin boxes (um) after the transformation."""
    pins: dict[str, tuple]
    bbox: tuple


def _tbox(t: db.DCplxTrans, box) -> tuple:
    b = t * db.DBox(*box)
    return (round(b.left, 6), round(b.bottom, 6), round(b.right, 6), round(b.top, 6))


def add_flat(cell: db.Cell, prim: geom.Primitive, x: float, y: float,
             mirror_y: bool = False) -> Placed:
    """Copy prim's shapes (not its pin/text labels) into `cell`, flat, at (x, y) um;
    mirror_y flips it upside down (y -> -y) about its origin first."""
    t = db.DCplxTrans(1.0, 0.0, mirror_y, x, y)
    ly_src, ly_dst = prim.layout, cell.layout()
    it = t.to_itrans(ly_dst.dbu)
    for li in ly_src.layer_indexes():
        info = ly_src.get_info(li)
        if (info.layer, info.datatype) in _label_layers():
            continue
        reg = db.Region(prim.cell.begin_shapes_rec(li))
        if reg.is_empty():
            continue
        cell.shapes(ly_dst.layer(info.layer, info.datatype)).insert(reg.transformed(it))
    pins = {p.name: _tbox(t, p.box) for p in prim.pins}
    bb = prim.cell.dbbox()
    return Placed(pins=pins, bbox=_tbox(t, (bb.left, bb.bottom, bb.right, bb.top)))


def bbox_of(cell: db.Cell, layers=("Activ", "GatPoly", "Metal1", "pSD")) -> tuple:
    b = db.Box()
    for name in layers:
        b += db.Region(cell.begin_shapes_rec(geom.li(cell.layout(), name))).bbox()
    d = cell.layout().dbu
    return (b.left * d, b.bottom * d, b.right * d, b.top * d)


def via12(cell: db.Cell, x: float, y: float) -> tuple:
    """Metal1-Metal2 via stack centred at (x, y)."""
    s = routing.stack_min_size("Metal1", "Metal2")
    x1, y1 = grid(x - s / 2), grid(y - s / 2)
    routing.via_stack(cell, "Metal1", "Metal2", x1, y1, x1 + s, y1 + s)
    return (x1, y1, x1 + s, y1 + s)


# ---------------------------------------------------------------- taps

def tap_height() -> float:
    return up(R("Cnt_a") + 2 * R("Cnt_c"))


def ptap_strip(cell, x1, x2, y1) -> tuple:
    """p+ substrate tie (Activ in pSD) with one Cont row; returns its Metal1 box."""
    h = tap_height()
    y2 = y1 + h
    geom.rect(cell, "Activ", x1, y1, x2, y2)
    geom.cut_array(cell, "Cont", x1, y1, x2, y2, enclosure=R("Cnt_c"))
    geom.rect(cell, "Metal1", x1, y1, x2, y2)
    ps = R("pSD_c")
    geom.rect(cell, "pSD", x1 - ps, y1 - ps, x2 + ps, y2 + ps)
    return (x1, y1, x2, y2)


def ntap_strip(cell, x1, x2, y1) -> tuple:
    """n+ NWell tie (Activ, no pSD) with one Cont row; the caller draws the NWell."""
    h = tap_height()
    y2 = y1 + h
    geom.rect(cell, "Activ", x1, y1, x2, y2)
    geom.cut_array(cell, "Cont", x1, y1, x2, y2, enclosure=R("Cnt_c"))
    geom.rect(cell, "Metal1", x1, y1, x2, y2)
    return (x1, y1, x2, y2)


# ---------------------------------------------------------------- inverter row

def wire_w() -> float:
    """Routing wire width that also lands a Metal1-Metal2 via."""
    return routing.stack_min_size("Metal1", "Metal2")


@dataclass
class Stage:
    """One CMOS inverter column of a row: NMOS w_n / PMOS w_p, fingers, gate length."""
    w_n: float
    nf_n: int
    w_p: float
    nf_p: int
    l: float
    nmos: geom.Primitive = None
    pmos: geom.Primitive = None
    placed: tuple = None


@dataclass
class Row:
    cell: db.Cell
    gate: list = field(default_factory=list)    # per stage: gate wire box (Metal1)
    out: list = field(default_factory=list)     # per stage: drain connector box (Metal1)
    vss: tuple = None
    vdd: tuple = None
    chan: tuple = None                          # (y1, y2) of the free channel
    x2: float = 0.0


def pin_box(prim: geom.Primitive, name: str) -> tuple:
    return next(p for p in prim.pins if p.name == name).box


def inverter_row(cell: db.Cell, stages: list[Stage], x0: float = 0.0, y0: float = 0.0) -> Row:
    """Draw CMOS inverters side by side between a ptap (bottom) and an ntap (top) strip.

    NMOS Activ bottoms share one y; PMOS are mirrored with their drain straps on one y, so
    the channel between the two drain-strap rows is free for one routing track."""
    for s in stages:
        s.nmos = mos.mos("nmos", s.w_n, s.l, s.nf_n, layout=geom.new_layout())
        s.pmos = mos.mos("pmos", s.w_p, s.l, s.nf_p, layout=geom.new_layout())
    th, m1b = tap_height(), R("M1_b")
    y_act_n = up(y0 + th + R("pSD_c") + max(R("pSD_d"), R("pSD_j")))  # pSD.d/j: ptap implant to n+ / gate
    ch1 = up(y_act_n + max(pin_box(s.nmos, "D")[3] for s in stages) + m1b)
    ch2 = up(ch1 + wire_w())
    y_dp = up(ch2 + m1b)                                  # PMOS drain straps' bottom
    row = Row(cell=cell, chan=(ch1, ch2))
    x, top_act = x0, 0.0
    for s in stages:
        xa = up(x - pin_box(s.nmos, "G")[0])              # the gate pad sticks out left
        n = add_flat(cell, s.nmos, xa, y_act_n)
        y_o = y_dp + pin_box(s.pmos, "D")[3]              # mirrored: Activ top at y_o
        p = add_flat(cell, s.pmos, xa, y_o, mirror_y=True)
        top_act = max(top_act, y_o)
        sn = n.pins["S"]                                  # NMOS source strap down to the ptap
        geom.rect(cell, "Metal1", sn[0], y0 + th / 2, sn[2], sn[3])
        gn, gp = n.pins["G"], p.pins["G"]
        gate = (min(gn[0], gp[0]), gn[1], max(gn[2], gp[2]), gp[3])
        geom.rect(cell, "Metal1", *gate)
        dn, dp = n.pins["D"], p.pins["D"]                 # first D column: same x in both
        dx1 = max(dn[0], dp[0])
        out = (dx1, dn[1], dx1 + wire_w(), dp[3])
        geom.rect(cell, "Metal1", *out)
        row.gate.append(gate)
        row.out.append(out)
        s.placed = (n, p)
        x = max(n.bbox[2], p.bbox[2], out[2]) + max(R("pSD_b"), m1b, R("Act_b"))
    bb = bbox_of(cell)
    xl, xr = grid(bb[0]), up(bb[2])
    row.x2 = xr
    row.vss = ptap_strip(cell, xl, xr, y0)
    y_nt = up(top_act + R("pSD_i") + R("pSD_d"))         # pSD enclosure + pSD.d to the n+ tie
    row.vdd = ntap_strip(cell, xl, xr, y_nt)
    for s in stages:
        sp = s.placed[1].pins["S"]
        geom.rect(cell, "Metal1", sp[0], sp[1], sp[2], y_nt + th / 2)
    nw_lo = min(s.placed[1].pins["B"][1] for s in stages)
    e = R("NW_e")
    geom.rect(cell, "NWell", xl - e, nw_lo, xr + e, y_nt + th + e)
    return row


# ---------------------------------------------------------------- cells

REF_DIR = Path(ROOT) / "build" / "layout" / "scm_cells" / "ref"


def _finish(ly: db.Layout, cell: db.Cell, name: str, pins: list[geom.Pin]) -> geom.Primitive:
    ref = lvs_netlist.reference(name, REF_DIR)
    return geom.Primitive(ly, cell, ref.read_text(), pins)


def inv() -> geom.Primitive:
    """inv.sch: MP (WINVP) / MN (WINVN), L = LT."""
    ly = geom.new_layout()
    cell = ly.create_cell("inv")
    row = inverter_row(cell, [Stage(P("WINVN"), NG("WINVN"), P("WINVP"), NG("WINVP"), P("LT"))])
    pins = [geom.pin(cell, "Metal1", "A", *row.gate[0]),
            geom.pin(cell, "Metal1", "Y", *row.out[0]),
            geom.pin(cell, "Metal1", "VDD", *row.vdd),
            geom.pin(cell, "Metal1", "VSS", *row.vss)]
    return _finish(ly, cell, "inv", pins)


def rppd_segments(l_total: float, max_seg: float, odd: bool = False) -> int:
    """Fewest equal meander segments, each on grid and at most max_seg um long; odd=True
    keeps the two heads at opposite ends (a at the bottom, b at the top)."""
    g = R("grid")
    for n in range(1, 64, 2 if odd else 1):
        seg = l_total / n
        if seg <= max_seg + 1e-9 and abs(seg / g - round(seg / g)) < 1e-6:
            return n
    raise ValueError(f"no grid-exact split of rppd length {l_total} um into <= {max_seg} um")


def rppd_with_ring(cell: db.Cell, w: float, l_total: float, max_seg: float,
                   right_x: float, y0: float, odd: bool = False) -> tuple[dict, tuple]:
    """rppd meander (its own ptap ring, the rppd substrate terminal) placed with its ring's
    right edge at right_x and its ring's Activ bottom at y0; returns (pins, ring Activ box)."""
    n = rppd_segments(l_total, max_seg, odd)
    res = passives.rppd(w, round(l_total / n, 6), n)
    bb = res.cell.dbbox()
    e = R("pSD_c1")                  # the ring draws its pSD e beyond its Activ
    dx, dy = up(right_x - bb.right), up(y0 - (bb.bottom + e))
    placed = add_flat(cell, res, dx, dy)
    b = placed.bbox
    return placed.pins, (b[0] + e, b[1] + e, b[2] - e, b[3] - e)


def m2_route(cell: db.Cell, points: list[tuple[float, float]]) -> None:
    """Metal2 wire through the points with a Metal1-Metal2 via at both ends."""
    routing.wire(cell, "Metal2", points, wire_w())
    via12(cell, *points[0])
    via12(cell, *points[-1])


def centre(box) -> tuple[float, float]:
    return (grid((box[0] + box[2]) / 2), grid((box[1] + box[3]) / 2))


def mim_with_m5_tap(cell: db.Cell, side: float, tap_xy: tuple, y1: float) -> tuple:
    """cap_cmim of side x side um whose Metal5 bottom plate is reached from Metal2 at tap_xy
    by a Metal2-Metal5 stack in the plate's left margin (MIM.c band); MIM bottom at y1.
    Returns the MIM (= TopMetal1 top plate) box."""
    cap = passives.cap_cmim(side, side)
    m = up(R("Mim_c"))
    tx, ty = tap_xy
    mim_x1 = up(tx + m / 2)
    routing.via_stack(cell, "Metal2", "Metal5", mim_x1 - m, grid(ty - m / 2), mim_x1, grid(ty - m / 2) + m)
    add_flat(cell, cap, mim_x1, y1)
    return (mim_x1, y1, mim_x1 + cap_side(side), y1 + cap_side(side))


def cap_side(side: float) -> float:
    return tech.on_grid(side)


def lo_buffer() -> geom.Primitive:
    """lo_buffer.sch: IN -cmim CC- A; three inverters A -> X1 -> X2 -> OUT; rppd RFB from X1
    back to A (self bias).  The MIM sits over the inverters and the resistor."""
    ly = geom.new_layout()
    cell = ly.create_cell("lo_buffer")
    lt = P("LT")
    stages = [Stage(P(f"WI{k}N"), NG(f"WI{k}N"), P(f"WI{k}P"), NG(f"WI{k}P"), lt) for k in (1, 2, 3)]
    row = inverter_row(cell, stages)
    ch1, ch2 = row.chan
    for k in (0, 1):                  # X1, X2: drain connector to the next gate, in the channel
        geom.rect(cell, "Metal1", row.out[k][0], ch1, row.gate[k + 1][2], ch2)
    xl = row.vss[0]
    rows_h = row.vdd[3] - row.vss[1]
    # odd segment count: head b on top, so A's Metal2 never crosses X1's track
    rp, ring = rppd_with_ring(cell, P("RFBW"), P("RFBL"), P("WCLO") - 4.0, xl - 1.0, row.vss[1],
                              odd=True)
    geom.rect(cell, "Metal1", ring[2] - tap_height(), row.vss[1], xl + tap_height(), row.vss[3])
    # A: gate of stage 1 (top of its wire) <- M2 -> rppd head b (top); X1: stage-1 drain
    # (channel) <- M2 -> rppd head a (bottom).  A's M2 stays above the channel track.
    g1 = row.gate[0]
    ga = (centre(g1)[0], grid(g1[3] - wire_w() / 2))
    bx, by = centre(rp["b"])
    m2_route(cell, [(bx, by), (ga[0], by), ga])
    ax, ay = centre(rp["a"])
    x1 = (centre(row.out[0])[0], grid((ch1 + ch2) / 2))
    m2_route(cell, [x1, (ax, x1[1]), (ax, ay)])
    # CC over the whole cell; its bottom plate (A) is tapped from A's Metal2 extended left
    # over the resistor ring
    tap = (up(ring[0] + R("Mim_c") / 2), by)
    routing.wire(cell, "Metal2", [tap, (bx, by)], wire_w())
    mim = mim_with_m5_tap(cell, P("WCLO"), tap, row.vss[1])
    pins = [geom.pin(cell, "TopMetal1", "IN", *mim),
            geom.pin(cell, "Metal1", "OUT", *row.out[2]),
            geom.pin(cell, "Metal1", "VDD", *row.vdd),
            geom.pin(cell, "Metal1", "VSS", *row.vss)]
    return _finish(ly, cell, "lo_buffer", pins)


# ---------------------------------------------------------------- general device columns

@dataclass
class Column:
    """NMOS (bottom row) and/or PMOS (top row, mirrored) sharing an x slot.
    join_d: a Metal1 connector joins the two drains across the channel;
    n_gate_up / p_gate_down: the gate pad's wire is extended into the channel;
    n_s_rail: the NMOS source strap is tied to the ptap (VSS)."""
    n: geom.Primitive | None = None
    p: geom.Primitive | None = None
    join_d: bool = False
    n_gate_up: bool = False
    p_gate_down: bool = False
    n_s_rail: bool = True
    pn: Placed | None = None
    pp: Placed | None = None
    gate_n: tuple | None = None
    gate_p: tuple | None = None
    out: tuple | None = None


def column_row(cell: db.Cell, cols: list[Column], y0: float = 0.0) -> Row:
    """Columns between a ptap strip (bottom) and an ntap strip (top) with one channel track.
    NMOS sources not on the rail keep Metal1 space plus a via landing from the ptap."""
    th, m1b = tap_height(), R("M1_b")
    ns = [c.n for c in cols if c.n]
    ps = [c.p for c in cols if c.p]
    s_depth = -min(pin_box(n, "S")[1] for n in ns)            # S strap bottom below Activ
    y_act_n = up(max(y0 + th + R("pSD_c") + max(R("pSD_d"), R("pSD_j")),
                     y0 + th + m1b + s_depth))
    ch1 = up(y_act_n + max(pin_box(n, "D")[3] for n in ns) + m1b)
    ch2 = up(ch1 + wire_w())
    y_dp = up(ch2 + m1b)
    row = Row(cell=cell, chan=(ch1, ch2))
    x, top_act = 0.0, 0.0
    for c in cols:
        lead = min(pin_box(d, "G")[0] for d in (c.n, c.p) if d)
        xa = up(x - lead)
        right = x
        if c.n:
            c.pn = add_flat(cell, c.n, xa, y_act_n)
            if c.n_s_rail:
                sn = c.pn.pins["S"]
                geom.rect(cell, "Metal1", sn[0], y0 + th / 2, sn[2], sn[3])
            g = c.pn.pins["G"]
            c.gate_n = (g[0], g[1], g[2], ch2) if c.n_gate_up else g
            geom.rect(cell, "Metal1", *c.gate_n)
            right = max(right, c.pn.bbox[2])
        if c.p:
            y_o = y_dp + pin_box(c.p, "D")[3]
            c.pp = add_flat(cell, c.p, xa, y_o, mirror_y=True)
            top_act = max(top_act, y_o)
            g = c.pp.pins["G"]
            c.gate_p = (g[0], ch1, g[2], g[3]) if c.p_gate_down else g
            geom.rect(cell, "Metal1", *c.gate_p)
            right = max(right, c.pp.bbox[2])
        if c.join_d:
            dn, dp = c.pn.pins["D"], c.pp.pins["D"]
            dx1 = max(dn[0], dp[0])
            c.out = (dx1, dn[1], dx1 + wire_w(), dp[3])
            geom.rect(cell, "Metal1", *c.out)
            right = max(right, c.out[2])
        x = right + max(R("pSD_b"), m1b, R("Act_b"))
    bb = bbox_of(cell)
    xl, xr = grid(bb[0]), up(bb[2])
    row.x2 = xr
    row.vss = ptap_strip(cell, xl, xr, y0)
    y_nt = up(top_act + R("pSD_i") + R("pSD_d"))
    row.vdd = ntap_strip(cell, xl, xr, y_nt)
    for c in cols:
        if c.pp:
            sp = c.pp.pins["S"]
            geom.rect(cell, "Metal1", sp[0], sp[1], sp[2], y_nt + th / 2)
    nw_lo = min(c.pp.pins["B"][1] for c in cols if c.pp)
    e = R("NW_e")
    geom.rect(cell, "NWell", xl - e, nw_lo, xr + e, y_nt + th + e)
    return row


def cmfb_ota() -> geom.Primitive:
    """cmfb_ota.sch: PMOS tail source MPT (gate PB) into the diode MNT, mirrored by MTAIL
    (m=2) into the pair MIN1 (VCMS) / MIN2 (VREF) with the PMOS mirror load MOL1/MOL2;
    CC (cmim) from PL to VDD over the devices."""
    ly = geom.new_layout()
    cell = ly.create_cell("cmfb_ota")
    i = 0.3   # mA: sizes the S/D straps to one via landing (routing, not current density)
    dev = lambda kind, w, l: mos.mos(kind, P(w), P(l), NG(w), i_ma=i, layout=geom.new_layout())
    mtail = mos.mos("nmos", 2 * P("WTAIL"), P("LTAIL"), 2 * NG("WTAIL"), i_ma=i,
                    layout=geom.new_layout())            # m=2 drawn as twice the fingers
    cols = [Column(n=dev("nmos", "WTAIL", "LTAIL"), p=dev("pmos", "WPT", "LP"), join_d=True,
                   n_gate_up=True),                                          # NT
            Column(n=mtail, n_gate_up=True),                                # TL, gate NT
            Column(n=dev("nmos", "WIN", "LIN"), p=dev("pmos", "WOL", "LOL"), join_d=True,
                   p_gate_down=True, n_s_rail=False),                       # X
            Column(n=dev("nmos", "WIN", "LIN"), p=dev("pmos", "WOL", "LOL"), join_d=True,
                   p_gate_down=True, n_s_rail=False)]                       # PL
    row = column_row(cell, cols)
    ch1, ch2 = row.chan
    c0, c1, c2, c3 = cols
    geom.rect(cell, "Metal1", c0.gate_n[0], ch1, c1.gate_n[2], ch2)          # NT
    geom.rect(cell, "Metal1", c2.gate_p[0], ch1, c3.gate_p[2], ch2)          # X
    s2, s3 = c2.pn.pins["S"], c3.pn.pins["S"]                                # TL: pair sources
    geom.rect(cell, "Metal1", s2[0], s2[1], s3[2], s2[3])
    d1 = c1.pn.pins["D"]                                                     # TL: tail drain
    y_d = centre(d1)[1]
    m2_route(cell, [(grid(d1[2] - wire_w() / 2), y_d), (grid(s2[0] + wire_w() / 2), y_d),
                    (grid(s2[0] + wire_w() / 2), centre(s2)[1])])
    # CC: bottom plate (VDD) tapped from the ntap at the left, top plate (PL) through a
    # TopMetal2 bridge to a stack right of the plate, Metal2 back to the PL connector
    vdd = row.vdd
    m = up(R("Mim_c"))
    side = tech.on_grid(P("WCC"))
    mim_x1 = up(vdd[0] + m)
    mim_y2 = vdd[1]
    mim_y1 = grid(mim_y2 - side)
    routing.via_stack(cell, "Metal1", "Metal5", mim_x1 - m, vdd[1], mim_x1, vdd[1] + m)
    add_flat(cell, passives.cap_cmim(side, side), mim_x1, mim_y1)
    s_tm = routing.stack_min_size("TopMetal1", "TopMetal2")
    cx, cy = grid(mim_x1 + side / 2), grid(mim_y1 + side / 2)
    routing.via_stack(cell, "TopMetal1", "TopMetal2", cx - s_tm / 2, cy - s_tm / 2,
                      cx + s_tm / 2, cy + s_tm / 2)
    s_out = routing.stack_min_size("Metal2", "TopMetal2")
    ox1 = up(mim_x1 + side + max(m + R("Mn_b"), R("TM1_b")))   # clear of both plates
    oy = grid(centre(c3.out)[1])
    routing.via_stack(cell, "Metal2", "TopMetal2", ox1, grid(oy - s_out / 2), ox1 + s_out,
                      grid(oy - s_out / 2) + s_out)
    routing.wire(cell, "TopMetal2", [(cx, cy), (ox1 + s_out / 2, cy), (ox1 + s_out / 2, oy)],
                 routing.min_width("TopMetal2"))
    routing.wire(cell, "Metal2", [(centre(c3.out)[0], oy), (ox1 + s_out / 2, oy)], wire_w())
    via12(cell, centre(c3.out)[0], oy)
    pins = [geom.pin(cell, "Metal1", "VREF", *c3.gate_n),
            geom.pin(cell, "Metal1", "VCMS", *c2.gate_n),
            geom.pin(cell, "Metal1", "PB", *c0.gate_p),
            geom.pin(cell, "Metal1", "PL", *c3.out),
            geom.pin(cell, "Metal1", "VDD", *row.vdd),
            geom.pin(cell, "Metal1", "VSS", *row.vss)]
    return _finish(ly, cell, "cmfb_ota", pins)
