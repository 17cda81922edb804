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


def _tap_strip(cell, x1, x2, y1) -> tuple:
    """Activ with one Cont row and its Metal1; the implant (or its absence) makes it p+ or n+."""
    y2 = y1 + tap_height()
    geom.rect(cell, "Activ", x1, y1, x2, y2)
    geom.cut_array(cell, "Cont", x1, y1, x2, y2, enclosure=R("Cnt_c"))
    geom.rect(cell, "Metal1", x1, y1, x2, y2)
    return (x1, y1, x2, y2)


def ptap_strip(cell, x1, x2, y1) -> tuple:
    """p+ substrate tie (Activ in pSD) with one Cont row; returns its Metal1 box."""
    box = _tap_strip(cell, x1, x2, y1)
    ps = R("pSD_c")
    geom.rect(cell, "pSD", box[0] - ps, box[1] - ps, box[2] + ps, box[3] + ps)
    return box


def ntap_strip(cell, x1, x2, y1) -> tuple:
    """n+ NWell tie (Activ, no pSD) with one Cont row; the caller draws the NWell."""
    return _tap_strip(cell, x1, x2, y1)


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


# ---------------------------------------------------------------- device rows + net router
# bias_gen / lo_negshift / offset_dac: devices in plain rows (no channel), every net joined by
# an M3 track over the cell and one M2 stub per terminal at its own x (stubs never share an x,
# so they cross any Metal1 and each other's tracks freely).

ROUTE_I_MA = 0.3   # mA: sizes S/D straps to one Metal1-Metal2 via landing (routing, not EM)


@dataclass
class Dev:
    """A device to place: its primitive and the net of each pin (D, G, S)."""
    name: str
    prim: geom.Primitive
    nets: dict[str, str]
    placed: Placed | None = None
    cell: db.Cell | None = None         # the cell it was placed into


@dataclass
class Term:
    net: str
    box: tuple          # Metal1 box the stub lands on (or any of `alt`: same net)
    alt: tuple = ()
    layer: str = "Metal1"   # "Metal2": the box is already a Metal2 landing (no Via1)


def mos_dev(name: str, kind: str, w: float, l: float, nf: int, d: str, g: str, s: str,
            dummies: bool = False) -> Dev:
    """Gate pads at both ends: the router lands on whichever pad has a free stub x."""
    prim = mos.mos(kind, w, l, nf, dummies=dummies, gate_ends="both", i_ma=ROUTE_I_MA,
                   layout=geom.new_layout())
    return Dev(name, prim, {"D": d, "G": g, "S": s})


def row_gap() -> float:
    """Between two rows' bboxes: NW.d (NWell to n+ Activ) covers every same-row space too."""
    return up(max(R("NW_d"), R("Act_b"), R("M1_b"), R("Gat_b"), R("pSD_d")) + 0.1)


def tap_gap() -> float:
    """Tap strip to a device bbox: tap implant edge plus its space to the device's Activ/gate."""
    return up(R("pSD_c") + max(R("pSD_d"), R("pSD_j")) + 0.05)


def place_row(cell: db.Cell, devs: list[Dev], y: float, x0: float = 0.0, slots: int = 1) -> tuple:
    """Devices left to right, bbox bottoms at y, `slots` stub slots between neighbours;
    returns the row bbox."""
    x = x0
    box = None
    for d in devs:
        bb = d.prim.cell.dbbox()
        d.placed = add_flat(cell, d.prim, up(x - bb.left), up(y - bb.bottom))
        d.cell = cell
        b = d.placed.bbox
        box = b if box is None else (min(box[0], b[0]), min(box[1], b[1]), max(box[2], b[2]), max(box[3], b[3]))
        x = b[2] + max(row_gap(), slots * stub_pitch())   # stub slots between neighbours' landings
    return box


def stacked_rows(cell: db.Cell, rows: list[tuple[str, list[Dev]]],
                 slots: list[int] | None = None) -> list[Term]:
    """Rows bottom to top, kind 'nmos' or 'pmos' (all nmos rows first); a ptap strip (VSS)
    under every nmos row (LU.b keeps n+ within reach of a tie), an ntap strip (VDD) over the
    pmos rows, one NWell around the pmos rows and the ntap.  Returns the rail terminals."""
    boxes = []
    y = 0.0
    th = tap_height()
    tap_rows = []
    stagger = stub_pitch()             # rows start offset so that gate pads do not line up
    for i, (kind, devs) in enumerate(rows):
        if kind == "nmos":
            tap_rows.append(("ptap", y))
            y = up(y + th + tap_gap())
        boxes.append((kind, place_row(cell, devs, y, x0=i * stagger, slots=slots[i] if slots else 1)))
        y = up(boxes[-1][1][3] + row_gap())
    xl = grid(min(b[0] for _, b in boxes))
    xr = up(max(b[2] for _, b in boxes))
    terms = [Term("VSS", ptap_strip(cell, xl, xr, ty)) for _, ty in tap_rows]
    p_boxes = [b for k, b in boxes if k == "pmos"]
    if p_boxes:
        y_nt = up(p_boxes[-1][3] + R("pSD_d") + 0.15)
        terms.append(Term("VDD", ntap_strip(cell, xl, xr, y_nt)))
        e = R("NW_e")
        nw_lo = min(d.placed.pins["B"][1] for k, devs in rows if k == "pmos" for d in devs)
        geom.rect(cell, "NWell", xl - e, nw_lo, xr + e, y_nt + th + e)
    return terms


def dev_terms(devs: list[Dev]) -> list[Term]:
    out = []
    for d in devs:
        for p, net in d.nets.items():
            alt = ()
            if p == "G":
                g = d.placed.pins["G"]
                dx, dy = g[0] - d.prim.gate_pads[0][0], g[1] - d.prim.gate_pads[0][1]
                alt = tuple((b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy) for b in d.prim.gate_pads[1:])
            box = d.placed.pins[p]
            if p in ("S", "D"):        # straps run the device's full width: more stub room
                box = (d.placed.bbox[0], box[1], d.placed.bbox[2], box[3])
                geom.rect(d_cell(d), "Metal1", *box)
            out.append(Term(net, box, alt))
    return out


def d_cell(d: Dev) -> db.Cell:
    return d.cell


def stub_pitch() -> float:
    s = max(routing.stack_min_size("Metal1", "Metal2"), routing.stack_min_size("Metal2", "Metal3"))
    return up(s + R("Mn_b"))


def route_nets(cell: db.Cell, terms: list[Term], band_y: float,
               exits: dict[str, float] | None = None) -> dict[str, tuple]:
    """Join the terminals of each net: Via1 + M2 stub at a free x inside the terminal's Metal1
    box, down/up to the net's M3 track (tracks stacked from band_y).  Returns net -> track box.
    exits: single-terminal nets (net -> y) whose M2 stub runs on to y, past the track band,
    where a parent can reach it; their returned box is the M2 landing there (no M3 track)."""
    exits = exits or {}
    s12 = routing.stack_min_size("Metal1", "Metal2")
    s23 = routing.stack_min_size("Metal2", "Metal3")
    s = max(s12, s23)
    pitch = stub_pitch()
    by_net: dict[str, list[Term]] = {}
    for t in terms:
        by_net.setdefault(t.net, []).append(t)
    routed = [n for n, ts in by_net.items() if len(ts) > 1]
    # nets reaching lower rows get lower tracks: shorter stubs, fewer crossings
    low = {n: min(t.box[1] for t in by_net[n]) for n in routed}
    track_y = {n: grid(band_y + i * pitch + s / 2)
               for i, n in enumerate(sorted(routed, key=lambda n: (low[n], n)))}
    track_y.update({n: grid(y) for n, y in exits.items()})
    used: list[tuple[float, float, float, float]] = []   # (x1, x2, y1, y2) of all Metal2
    stubs: dict[str, list[float]] = {n: [] for n in routed}
    # narrow terminals (gate pads) first: they have the fewest x choices
    order = sorted((t for t in terms if t.net in track_y),
                   key=lambda t: sum(b[2] - b[0] for b in (t.box,) + t.alt))
    for t in order:
        ty = track_y[t.net]
        for k, box in enumerate((t.box,) + t.alt):
            yc = grid((box[1] + box[3]) / 2)
            y_lo, y_hi = min(box[1], ty - s), max(box[3], ty + s)
            near = [u for u in used if u[2] < y_hi + R("Mn_b") and u[3] > y_lo - R("Mn_b")]
            try:
                x = free_x(box, s, near)
                break
            except ValueError:
                if k == len(t.alt):
                    raise
        x1, x2 = (box[0], box[2]) if t.layer == "Metal2" else (x - s / 2, x + s / 2)
        used.append((min(x1, x - s / 2), max(x2, x + s / 2), y_lo, y_hi))
        if t.layer == "Metal1":
            via12(cell, x, yc)
        # Mn.d (min area): a stub shorter than one landing runs on past its track
        y_end = ty if abs(ty - yc) >= s else ty + (s if ty >= yc else -s)
        routing.wire(cell, "Metal2", [(x, yc), (x, y_end)], s)
        stubs.setdefault(t.net, []).append(x)
        if t.net in exits:
            continue
        routing.via_stack(cell, "Metal2", "Metal3", grid(x - s23 / 2), grid(ty - s23 / 2),
                          grid(x - s23 / 2) + s23, grid(ty - s23 / 2) + s23)
    tracks = {n: exit_landing(stubs[n][0], track_y[n], s) for n in exits}
    for n, xs in stubs.items():
        if n in exits:
            continue
        ty = track_y[n]
        routing.wire(cell, "Metal3", [(min(xs), ty), (max(xs), ty)], s23)
        tracks[n] = (grid(min(xs) - s23 / 2), grid(ty - s23 / 2), grid(max(xs) + s23 / 2), grid(ty + s23 / 2))
    return tracks


def exit_landing(x: float, y: float, s: float) -> tuple:
    """The M2 box an exit stub ends in (its last landing-sized stretch)."""
    return (grid(x - s / 2), grid(y - s / 2), grid(x - s / 2) + s, grid(y - s / 2) + s)


def free_x(box: tuple, s: float, used: list[tuple]) -> float:
    """Leftmost grid x inside box (a landing of side s fits) whose stub keeps Mn.b from every
    used Metal2 interval."""
    b = R("Mn_b")
    x = up(box[0] + s / 2)
    x_max = box[2] - s / 2 + 1e-9
    while x <= x_max:
        clash = [u for u in used if u[0] < x + s / 2 + b - 1e-9 and u[1] > x - s / 2 - b + 1e-9]
        if not clash:
            return x
        x = up(max(u[1] for u in clash) + b + s / 2)
    raise ValueError(f"no free stub x in Metal1 box {box}")


def place_rppd(cell: db.Cell, w: float, l_total: float, max_seg: float, x1: float,
               y1: float) -> dict:
    """rppd meander (own ptap ring = its substrate terminal) with its bbox lower left at (x1, y1)."""
    n = rppd_segments(l_total, max_seg)
    res = passives.rppd(w, round(l_total / n, 6), n)
    rb = res.cell.dbbox()
    return add_flat(cell, res, up(x1 - rb.left), up(y1 - rb.bottom)).pins


def label_ports(cell: db.Cell, terms: list[Term], ports: list[str]) -> list[geom.Pin]:
    """Port labels on each port's first Metal1 terminal."""
    pins = []
    for p in ports:
        t = next(t for t in terms if t.net == p)
        pins.append(geom.pin(cell, "Metal1", p, *t.box))
    return pins


def bias_gen() -> geom.Primitive:
    """bias_gen.sch: beta-multiplier.  NMOS MNA (1x) / MNB (m=4) at LBN, each 80 um device
    folded to 10 um fingers; MNB's source degeneration RB (rppd); PMOS mirror MPA/MPB with
    their always-on series switches MPAS/MPBS; start-up MST/MSTN/MSTP (MSTP a 0.15 um dogbone)."""
    ly = geom.new_layout()
    cell = ly.create_cell("bias_gen")
    w_bn, l_bn, m_bn = P("WBN"), P("LBN"), 4
    nf_big = max(1, int(round(w_bn / 10.0)))          # 10 um fingers
    mnb = [mos_dev(f"MNB{k}", "nmos", w_bn, l_bn, nf_big, "PB", "VNA", "RS") for k in range(m_bn)]
    mna = mos_dev("MNA", "nmos", w_bn, l_bn, nf_big, "VNA", "VNA", "VSS")
    mstn = mos_dev("MSTN", "nmos", P("WSTN"), P("LT"), NG("WSTN"), "ST", "VNA", "VSS")
    mst = mos_dev("MST", "nmos", P("WST0"), P("LT"), NG("WST0"), "PB", "ST", "VNA")
    pdev = [mos_dev("MPAS", "pmos", P("WPRS"), P("LSS"), NG("WPRS"), "SPA", "VSS", "VDD"),
            mos_dev("MPA", "pmos", P("WPR"), P("LP"), NG("WPR"), "VNA", "PB", "SPA"),
            mos_dev("MPB", "pmos", P("WPR"), P("LP"), NG("WPR"), "PB", "PB", "SPB"),
            mos_dev("MPBS", "pmos", P("WPRS"), P("LSS"), NG("WPRS"), "SPB", "VSS", "VDD"),
            mos_dev("MSTP", "pmos", P("WSTP"), P("LSTP"), NG("WSTP"), "ST", "VSS", "VDD")]
    rows = [("nmos", [mnb[0], mna, mnb[1]]), ("nmos", [mnb[2], mnb[3], mstn, mst]), ("pmos", pdev)]
    terms = stacked_rows(cell, rows)
    devs = [d for _, ds in rows for d in ds]
    terms += dev_terms(devs)
    bb = bbox_of(cell)
    rp = place_rppd(cell, P("RBW"), P("RBL"), 8.0, up(bb[2] + 1.5), bb[1])
    terms += [Term("RS", rp["a"]), Term("VSS", rp["b"]), Term("VSS", rp["sub"])]
    route_nets(cell, terms, grid((bb[1] + bb[3]) / 2))
    pins = label_ports(cell, terms, ["PB", "VDD", "VSS"])
    return _finish(ly, cell, "bias_gen", pins)


# ---------------------------------------------------------------- MIM capacitors for the router

def mim_for_router(cell: db.Cell, side: float, x1: float, y1: float, bot_net: str,
                   tab_at_top: bool = True) -> tuple[Term, tuple]:
    """cap_cmim (MIM lower left at x1, y1); its Metal5 bottom plate gets a Metal2-Metal5 tab
    left of the plate (top or bottom corner).  Returns (tab Term on Metal2, MIM/TopMetal1 box)."""
    side = cap_side(side)
    add_flat(cell, passives.cap_cmim(side, side), x1, y1)
    enc = up(R("Mim_c"))
    t = routing.stack_min_size("Metal2", "Metal5")
    h = max(t, up(R("Mn_d") / t + R("grid")))        # Mn.d: the lone M3/M4 squares need area
    ty = up(y1 + side + enc - h) if tab_at_top else grid(y1 - enc)
    box = (grid(x1 - enc - t), ty, grid(x1 - enc), round(ty + h, 6))
    routing.via_stack(cell, "Metal2", "Metal5", *box)
    return Term(bot_net, box, layer="Metal2"), (x1, y1, x1 + side, y1 + side)


def top_plate_landing(cell: db.Cell, plate: tuple, x: float, y: float, net: str) -> Term:
    """TopMetal1 plate -> TopVia2 at its centre -> TopMetal2 wire -> Metal2..TopMetal2 stack
    centred at (x, y), clear of every plate; returns the stack's Metal2 landing as a Term."""
    s_tm = routing.stack_min_size("TopMetal1", "TopMetal2")
    cx, cy = centre(plate)
    routing.via_stack(cell, "TopMetal1", "TopMetal2", cx - s_tm / 2, cy - s_tm / 2,
                      cx + s_tm / 2, cy + s_tm / 2)
    s = routing.stack_min_size("Metal2", "TopMetal2")
    box = (grid(x - s / 2), grid(y - s / 2), grid(x - s / 2) + s, grid(y - s / 2) + s)
    routing.via_stack(cell, "Metal2", "TopMetal2", *box)
    routing.wire(cell, "TopMetal2", [(cx, cy), (x, cy), (x, y)], routing.min_width("TopMetal2"))
    return Term(net, box, layer="Metal2")


def lo_negshift() -> geom.Primitive:
    """lo_negshift.sch: LO/LOB AC-coupled (CCA/CCB) onto LON/LOBN, cross-coupled PMOS clamps
    MCA/MCB to VCLP; VCLP from the rppd divider RR1 (VDD) / RR2 (VSS), decoupled by CCD.
    CCD sits over the clamps and resistors; CCA/CCB in a column right of it."""
    ly = geom.new_layout()
    cell = ly.create_cell("lo_negshift")
    w, l = P("WCL"), P("LT")
    nf = NG("WCL")
    devs = [mos_dev("MCA", "pmos", w, l, nf, "LON", "LOBN", "VCLP"),
            mos_dev("MCB", "pmos", w, l, nf, "LOBN", "LON", "VCLP")]
    terms = stacked_rows(cell, [("pmos", devs)]) + dev_terms(devs)
    bb = bbox_of(cell)
    gap = 1.5
    r1 = place_rppd(cell, P("RDW"), P("RD1L"), 16.0, up(bb[2] + gap), bb[1])
    bb = bbox_of(cell)
    r2 = place_rppd(cell, P("RDW"), P("RD2L"), 16.0, up(bb[2] + gap), bb[1])
    terms += [Term("VDD", r1["a"]), Term("VCLP", r1["b"]), Term("VSS", r1["sub"]),
              Term("VCLP", r2["a"]), Term("VSS", r2["b"]), Term("VSS", r2["sub"])]
    bb = bbox_of(cell)
    enc = up(R("Mim_c"))
    t25 = routing.stack_min_size("Metal2", "Metal5")
    x_d = up(bb[0] - 0.5 + enc)                # CCD tab left of every device stub
    tab_d, plate_d = mim_for_router(cell, P("WCD"), x_d, up(bb[1] + enc), "VSS")
    # CCA / CCB column right of CCD, clear of its plates and of the landing stacks between
    s_top = routing.stack_min_size("Metal2", "TopMetal2")
    x_land = up(plate_d[2] + enc + R("TM1_b") + s_top / 2)
    x_ab = up(x_land + s_top / 2 + R("TM1_b") + enc + t25 + 0.5)
    tab_a, plate_a = mim_for_router(cell, P("WCB"), x_ab, plate_d[1], "LON", tab_at_top=False)
    # CCB one stub pitch right of CCA: its tab's stub passes beside CCA's tab
    tab_b, plate_b = mim_for_router(cell, P("WCB"), up(x_ab + stub_pitch() + 0.1), up(plate_a[3] + 2 * enc + R("Mim_b") + 1.0),
                                    "LOBN")
    land_d = top_plate_landing(cell, plate_d, x_land, grid(plate_d[3] - s_top / 2 - 1.0), "VCLP")
    terms += [tab_d, tab_a, tab_b, land_d]
    band = up(bb[1] - 1.0 - 6 * stub_pitch())
    route_nets(cell, terms, band)
    pins = [geom.pin(cell, "TopMetal1", "LO", *plate_a), geom.pin(cell, "TopMetal1", "LOB", *plate_b)]
    pins += label_ports(cell, terms, ["LON", "LOBN", "VDD", "VSS"])
    return _finish(ly, cell, "lo_negshift", pins)


def vss_to_tap(cell: db.Cell, devs: list[Dev]) -> list[tuple]:
    """NMOS sources on VSS: full-width Metal1 from the S strap down to the ptap under the row
    (stacked_rows puts one under every nmos row), instead of a routed stub.  Returns those
    S strap boxes as dev_terms gives them, so that they get no stub."""
    boxes = []
    for d in devs:
        if d.nets["S"] == "VSS":
            s = d.placed.pins["S"]
            box = (d.placed.bbox[0], s[1], d.placed.bbox[2], s[3])
            geom.rect(cell, "Metal1", box[0], grid(s[1] - tap_gap() - tap_height() / 2), box[2], s[3])
            boxes.append(box)
    return boxes


def poly_gate_chain(cell: db.Cell, devs: list[Dev]) -> None:
    """Join the gates of a row of identical devices with GatPoly between each right gate pad
    and the next device's left pad (a DC gate net: no current in the poly)."""
    for a, b in zip(devs, devs[1:]):
        ra = a.placed.pins["G"]
        dx = ra[0] - a.prim.gate_pads[0][0]
        right = a.prim.gate_pads[-1]
        lb = b.placed.pins["G"]
        geom.rect(cell, "GatPoly", right[2] + dx, lb[1], lb[0], lb[3])


def on_grid_fingers(w: float, ng: int) -> int:
    """Fewest fingers >= ng whose width w/nf is on the grid (LVS compares total W, not ng)."""
    g = R("grid")
    for nf in range(max(1, ng), 4 * max(1, ng) + 8):
        if abs((w / nf) / g - round(w / nf / g)) < 1e-6:
            return nf
    raise ValueError(f"no on-grid finger split of W={w}")


def binary_centroid_order(bits: int) -> list[int]:
    """1-D common-centroid order of binary-weighted units (bit k has 2**k units): unit i
    (1-based) belongs to bit (bits-1) - trailing_zeros(i); the order is symmetric about the
    middle unit, so every bit's centroid is the row centre."""
    n = 2 ** bits - 1
    out = []
    for i in range(1, n + 1):
        tz = (i & -i).bit_length() - 1
        out.append(bits - 1 - tz)
    return out


DAC_SLOTS = [2, 1, 3, 3]     # stub slots per row (code, units, switches, PMOS): the greedy stub router fits with these


def offset_dac() -> geom.Primitive:
    """offset_dac.sch: PMOS source MPN (+ always-on MPNS) into the diode MNB (4 units, +MNBS);
    binary units MU0..3 (1, 2, 4, 8 units of MNB's size) each through its switch MSk, steered
    to IFP / IFN by MPk / MMk (DS, DSB from the inverter XI).
    The 15 MU units plus MNB's 4 sit in one row in a 1-D common-centroid order (MNB split
    2 + 2 at the ends).  placer.unit_array is not used: it shares S among the groups, while
    each MUk has its own source net Sk (its switch)."""
    ly = geom.new_layout()
    cell = ly.create_cell("offset_dac")
    wu, lu, lss, lt = P("WDU"), P("LDU"), P("LSS"), P("LT")
    nfu = NG("WDU")
    unit = lambda name, d, s: mos_dev(name, "nmos", wu, lu, nfu, d, "NB", s)
    order = binary_centroid_order(4)
    units = ([unit("MNB_a", "NB", "SNB"), unit("MNB_b", "NB", "SNB")]
             + [unit(f"MU{k}_{i}", f"N{k}", f"S{k}") for i, k in enumerate(order)]
             + [unit("MNB_c", "NB", "SNB"), unit("MNB_d", "NB", "SNB")])
    wds, wstr = P("WDS"), P("WSTR")
    sw = lambda name, m, d, g, s: mos_dev(name, "nmos", m * wds, lss, m * NG("WDS"), d, g, s)
    # the code switches MSk in a row of their own under the units: no Metal3 track runs over
    # them, and their code inputs' exit stubs cross only that short row down to the cell edge
    codes = [f"D{k}" for k in range(4)]
    code_row = [sw(f"MS{k}", 2 ** k, f"S{k}", f"D{k}", "VSS") for k in range(4)]
    row1 = [sw("MNBS", 4, "SNB", "VDD", "VSS")]
    row1 += [mos_dev(f"M{pm}{k}", "nmos", wstr, lt, NG("WSTR"), out, g, f"N{k}")
             for k in range(4) for pm, out, g in (("P", "IFP", "DS"), ("M", "IFN", "DSB"))]
    row1.append(mos_dev("XI_MN", "nmos", P("WINVN"), lt, NG("WINVN"), "DSB", "DS", "VSS"))
    wpss = P("WPSS")
    prow = [mos_dev("MPNS", "pmos", wpss, lss, on_grid_fingers(wpss, NG("WPSS")), "SPN", "VSS", "VDD"),
            mos_dev("MPN", "pmos", P("WPDAC"), P("LP"), on_grid_fingers(P("WPDAC"), NG("WPDAC")),
                    "NB", "PB", "SPN"),
            mos_dev("XI_MP", "pmos", P("WINVP"), lt, NG("WINVP"), "DSB", "DS", "VDD")]
    rows = [("nmos", code_row), ("nmos", units), ("nmos", row1), ("pmos", prow)]
    terms = stacked_rows(cell, rows, slots=DAC_SLOTS)
    poly_gate_chain(cell, units)
    on_tap = vss_to_tap(cell, [d for k, ds in rows if k == "nmos" for d in ds])
    chained = [d.placed.pins["G"] for d in units[1:]]    # one stub serves the whole chain
    terms += [t for t in dev_terms([d for _, ds in rows for d in ds])
              if t.box not in on_tap and t.box not in chained]
    terms = straps_past_row_end(cell, terms, prow[-1], 2 * stub_pitch())
    # tracks between the unit row and the switch row: unit and code-switch stubs run up, the
    # others down; the code inputs' stubs run down past the VSS strip, where the block
    # reaches them
    # PB (MPN's gate, under the top tracks) likewise leaves up past the VDD strip
    exits = {n: bottom_exit_y(cell) for n in codes} | {"PB": top_exit_y(cell)}
    tracks = route_nets(cell, terms, up(max(d.placed.bbox[3] for d in units) + 0.5), exits)
    pins = label_ports(cell, terms, ["DS", "IFP", "IFN", "VDD", "VSS"])
    pins += [geom.pin(cell, "Metal2", n, *tracks[n]) for n in exits]
    return _finish(ly, cell, "offset_dac", pins)


def straps_past_row_end(cell: db.Cell, terms: list[Term], d: Dev, dx: float) -> list[Term]:
    """The S/D straps of a row's last device run on dx to the right, into free Metal1: a narrow
    device has room for its own stubs only, not for those that pass it as well."""
    s_d = {d.placed.pins[p] for p in ("S", "D")}
    out = []
    for t in terms:
        b = t.box
        if (d.placed.bbox[0], b[1], d.placed.bbox[2], b[3]) == b and any(
                abs(b[1] - q[1]) < 1e-9 and abs(b[3] - q[3]) < 1e-9 for q in s_d):
            b = (b[0], b[1], up(b[2] + dx), b[3])
            geom.rect(cell, "Metal1", *b)
            t = Term(t.net, b, t.alt, t.layer)
        out.append(t)
    return out


def top_exit_y(cell: db.Cell) -> float:
    """Above everything drawn so far by the M2 space plus half a landing."""
    s = stub_pitch() - R("Mn_b")
    return up(cell.dbbox().top + R("Mn_b") + s / 2)


def bottom_exit_y(cell: db.Cell) -> float:
    """Below everything drawn so far by the M2 space plus half a landing."""
    s = stub_pitch() - R("Mn_b")
    return grid(cell.dbbox().bottom - R("Mn_b") - s / 2)
