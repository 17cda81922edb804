"""SCM mixer core: per RF side the diode M1 units and the M2 fingers of its two mirrors in one
common-centroid row, each unit in series with its own source switch; the mirrors' TG switches
and pull-downs at the row ends; both sides mirrored about the centre; one ptap guard ring.

Hierarchy / LVS: M1 lives in scm_input and M2 in scm_mirror, but they are interleaved here, so
the layout is one flat cell `scm_core`.  Its reference is generated from the xschem LVS netlist
of scm_mixer (`reference()`): the instances XINP/XINN (only M1, MS1: the DC-block cap and the
PMOS bias are drawn elsewhere) and XA..XD (all devices) are flattened into one circuit whose
ports are the top-level nets they touch.  Flattening it ourselves rather than relying on the
deck's `align` (which flattens unpaired circuits) keeps the excluded devices out.
The inert dummies (D = G = S = B = VSS) are listed as comments only: the kit's LVS removes
every device whose terminals are all on one net from the layout netlist before comparing
(rules deck rfmos_model_mapping.lvs: `target_netlist.purge_devices`, layout side only), so
LVS cannot see them; `dummy_count()` holds the drawn dummies against the schematic instead.

Unit (gates vertical, one Activ, M part top-aligned on the taller switch part):

        [gM pad]      [gS pad]          pads -> Metal1 columns up to the upper Metal2 tracks
    | D | gM | S ---- | gS | VSS |       M: W = WU (top of the Activ), switch: W = WSS (full)
              S      |    |     |
    D, S, VSS columns go down to the lower Metal2 tracks / the bottom dummy row (VSS)

Two units mirrored share the VSS diffusion (a pair); pairs sit Act_b apart, so every unit's D
faces another D (or an end-dummy unit's D).  Dummy rows (all VSS, one WU finger under every M
gate position) lie beyond the track bands; with the end dummies they are the inert MDM2/MDSS
devices of scm_mirror.sch.  Sizes from lvs_netlist.params() (= scm_design, the schematic's).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from chirmix import ROOT
from chirmix.scm_design import write_atomic
from chirmix.layout import geom, layout_check, lvs_netlist, mos, placer, rings, routing, tech

OUT = Path(ROOT) / "build" / "layout" / "scm_core"
R = tech.rule


def P(name: str) -> float:
    return lvs_netlist.params()[name]


def up(x: float) -> float:
    return tech.on_grid(x)


def snap(x: float) -> float:
    g = R("grid")
    return round(round(x / g) * g, 6)


# ---------------------------------------------------------------- reference netlist

CORE_DEVICES = {"scm_input": ("MM1", "MMS1"), "scm_mirror": None}   # None = every device
CORE_INSTANCES = ("XINP", "XINN", "XA", "XB", "XC", "XD")


def _subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    out, name = {}, None
    for ln in text.splitlines():
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            name = tok[1]
            out[name] = (tok[2:], [])
        elif tok[0].lower() == ".ends":
            name = None
        elif name and not tok[0].startswith(("*", ".")):
            out[name][1].append(ln)
    return out


def reference(out_dir=OUT / "ref") -> Path:
    """scm_core.ref.spice: the core devices of scm_mixer's xschem LVS netlist, flattened."""
    out_dir = Path(out_dir)
    subs = _subckts(lvs_netlist.reference("scm_mixer", out_dir).read_text())
    lines, ports, dummies = [], [], []
    for ln in subs["scm_mixer"][1]:
        tok = ln.split()
        if tok[0] not in CORE_INSTANCES:
            continue
        sub = tok[-1]
        formal, body = subs[sub]
        net = dict(zip(formal, tok[1:-1]))
        keep = CORE_DEVICES[sub]
        for dev in body:
            d = dev.split()
            if keep is not None and d[0] not in keep:
                continue
            nodes = [net.get(n, f"{n}_{tok[0]}") for n in d[1:5]]
            if len(set(nodes)) == 1:
                dummies.append(" ".join([f"{d[0]}_{tok[0]}"] + nodes + d[5:]))
                continue      # purged on the layout side too (see the module docstring)
            ports += [n for n in nodes if n in net.values()]
            lines.append(" ".join([f"{d[0]}_{tok[0]}"] + nodes + d[5:]))
    ports = list(dict.fromkeys(ports))
    path = out_dir / "scm_core.ref.spice"
    # atomic: test processes build the same reference at once (pytest-xdist)
    return write_atomic(path, "* scm_core: XINP/XINN (M1, MS1) and XA..XD of scm_mixer's xschem LVS netlist, "
                        "flattened; sizes from chirmix.scm_design\n"
                        + "".join(f"* inert dummy, not compared: {d}\n" for d in dummies)
                        + f".subckt scm_core {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends scm_core\n")


# ---------------------------------------------------------------- dimensions

@dataclass
class Dims:
    """Unit and track dimensions (um) from the rules and the design sizes."""
    wm: float = field(default_factory=lambda: P("WU"))
    h: float = field(default_factory=lambda: P("WSS"))
    l: float = field(default_factory=lambda: P("LM"))
    ls: float = field(default_factory=lambda: P("LSS"))

    def __post_init__(self):
        a, c, f, m1c1 = R("Cnt_a"), R("Cnt_c"), R("Cnt_f"), R("M1_c1")
        self.cw = a                                    # Metal1 column width over one Cont column
        self.pad = a + 2 * R("Cnt_d")
        self.x_d = c + a / 2                           # D Cont centre
        self.x_gm = c + a + f                          # M gate left edge
        # the switch's tall Activ starts Gat_d after gM; the S Cont keeps Cnt_c inside it
        self.x_t = self.x_gm + self.l + R("Gat_d")
        self.x_s = self.x_t + c + a / 2
        self.x_gs = up(self.x_s + a / 2 + f)
        sd_in = a + 2 * f
        self.x_vp = self.x_gs + self.ls + sd_in / 2    # pair VSS Cont centre (= pair mid line)
        self.x_ve = self.x_gs + self.ls + f + a / 2    # end-dummy VSS Cont centre
        self.end_pair = self.x_vp
        self.end_dummy = self.x_gs + self.ls + f + a + c
        self.col_lo = c - m1c1
        self.yt0 = up(self.h + max(R("Gat_d"), R("Cnt_e") - R("Cnt_d"), R("M1_b") + self.col_lo))
        self.yt1 = round(self.yt0 + self.pad, 6)
        self.gap = R("Act_b")                          # between pairs: D faces D
        self.lw = routing.stack_min_size("Metal1", "Metal2")   # via landing = track width
        self.tp = round(self.lw + R("Mn_b"), 6)        # track pitch

    @property
    def pair_w(self) -> float:
        return round(2 * self.x_vp, 6)

    def gm_c(self) -> float:
        return round(self.x_gm + self.l / 2, 6)

    def gs_c(self) -> float:
        return round(self.x_gs + self.ls / 2, 6)


# Upper track band, from the devices up. None is an empty slot. The switched mirror gates and
# G1 come first so their Metal1 columns are the shortest (their C loads the M1 diode node, the
# post-layout gain loss); VDD and the static code tracks lie between them and the LO tracks
# at the top, and G2X, G2Y and G1 sit one slot apart. Measured post-layout at tt code 2
# (docs/scm_status.md): CCG delta -1.17 -> -0.72 dB, LO-IF feedthrough -58 -> -62 dBc against
# the earlier order (LO tracks first, VDD, then the gates).
UPPER = ["G2X", None, "G2Y", None, "G1", None, "VDD", None, "C0", "C1", "C2", None,
         "LO", "LOB", "LOBN_S", "LON_S"]
LOWER = ["OUTX", "OUTY", "S1", "SAX", "SB1X", "SB2X", "SAY", "SB1Y", "SB2Y"]

# one side's row, left to right: (group, mirror) per unit; pairs (k, 21-k) share a group so that
# every group with an even count sits on the row centre; the two bit-0 units straddle it
GROUPS = ["M1", "Xa", "Xb0", "Xb1", "Xb2", "Ya", "Yb0", "Yb1", "Yb2"]
COUNTS = [4, 2, 1, 2, 4, 2, 1, 2, 4]
_PAIR_ORDER = ["M1", "Xb2", "Yb2", "Xb1", "Xa", "M1", "Ya", "Yb1", "Xb2", "Yb2"]


def row_pattern() -> list[str]:
    n = sum(COUNTS)
    row = [None] * n
    for k, g in enumerate(_PAIR_ORDER):
        row[k] = row[n - 1 - k] = g
    row[n // 2 - 1], row[n // 2] = "Xb0", "Yb0"
    return row


@dataclass
class SideNets:
    g1: str
    x: str                      # mirror instance names (X at the left end, Y at the right)
    y: str
    lo: dict                    # mirror -> (MTN gate, MPD gate, MTP gate)
    out: dict                   # mirror -> OUT net


SIDE_P = SideNets("G1P", "XA", "XB", {"XA": ("LO", "LOB", "LOBN_S"), "XB": ("LOB", "LO", "LON_S")},
                  {"XA": "IFP", "XB": "IFN"})
SIDE_N = SideNets("G1N", "XC", "XD", {"XC": ("LOB", "LO", "LON_S"), "XD": ("LO", "LOB", "LOBN_S")},
                  {"XC": "IFP", "XD": "IFN"})


def slot_nets(s: SideNets) -> tuple[dict, dict]:
    """(net -> upper slot index, net -> lower slot index) for one side."""
    up_map = {"G2X": f"G2_{s.x}", "G2Y": f"G2_{s.y}", "G1": s.g1}
    lo_map = {"OUTX": s.out[s.x], "OUTY": s.out[s.y], "S1": f"S1_{'XINP' if s.g1 == 'G1P' else 'XINN'}",
              "SAX": f"SA_{s.x}", "SB1X": f"SB1_{s.x}", "SB2X": f"SB2_{s.x}",
              "SAY": f"SA_{s.y}", "SB1Y": f"SB1_{s.y}", "SB2Y": f"SB2_{s.y}"}
    return ({up_map.get(k, k): i for i, k in enumerate(UPPER) if k is not None},
            {lo_map[k]: i for i, k in enumerate(LOWER)})


# ---------------------------------------------------------------- drawing helpers

def _rect(cell, layer, x1, y1, x2, y2):
    geom.rect(cell, layer, min(x1, x2), y1, max(x1, x2), y2)


def _cuts(cell, layer, x1, y1, x2, y2, enc):
    geom.cut_array(cell, layer, min(x1, x2), y1, max(x1, x2), y2, enclosure=enc)


@dataclass
class Col:
    """A Metal1 column from a device (y_from) to a track of `net` (up or down)."""
    x: float
    y_from: float
    net: str
    up: bool
    w: float


@dataclass
class Side:
    """One RF side drawn in local coordinates."""
    cols: list[Col]
    gate_x: list[float]          # left poly edge of every M gate in the row (incl. end dummies)
    unit_x: list[float]          # M gate centre of each real unit, left to right
    pattern: list[str]
    x_lo: float
    x_hi: float


def _unit(cell, D: Dims, xd: float, s: int, end_w: float, v_cont: float | None,
          diode: bool = False) -> dict[str, float]:
    """One M + source-switch unit, D edge at xd, growing in direction s (+1 right, -1 left).
    Returns column x of D, S, V (VSS, if contacted here), gM, gS."""
    X = lambda u: round(xd + s * u, 6)
    h, wm, a, c = D.h, D.wm, R("Cnt_a"), R("Cnt_c")
    _rect(cell, "Activ", X(0), h - wm, X(D.x_s + a / 2 + c), h)
    _rect(cell, "Activ", X(D.x_t), 0, X(end_w), h)
    _rect(cell, "GatPoly", X(D.x_gm), round(h - wm - R("Gat_c"), 6), X(D.x_gm + D.l), D.yt1)
    _rect(cell, "GatPoly", X(D.x_gs), -R("Gat_c"), X(D.x_gs + D.ls), D.yt1)
    for gc in (D.gm_c(), D.gs_c()):
        box = (X(gc - D.pad / 2), D.yt0, X(gc + D.pad / 2), D.yt1)
        _rect(cell, "GatPoly", *box)
        _cuts(cell, "Cont", *box, R("Cnt_d"))
        _rect(cell, "Metal1", *box)
    _cuts(cell, "Cont", X(0), h - wm, X(a + 2 * c), h, c)
    _rect(cell, "Metal1", X(D.x_d - D.cw / 2), round(h - wm + D.col_lo, 6), X(D.x_d + D.cw / 2), h - D.col_lo)
    centres = [D.x_s] + ([v_cont] if v_cont is not None else [])
    for xc in centres:
        _cuts(cell, "Cont", X(xc - a / 2 - c), 0, X(xc + a / 2 + c), h, c)
        _rect(cell, "Metal1", X(xc - D.cw / 2), D.col_lo, X(xc + D.cw / 2), h - D.col_lo)
    if diode:   # M1: drain to its own gate pad (pad widened over the D column)
        _rect(cell, "Metal1", X(D.x_d - D.cw / 2), h - D.col_lo, X(D.x_d + D.cw / 2), D.yt1)
        _rect(cell, "Metal1", X(D.x_d - D.cw / 2), D.yt0, X(D.gm_c() + D.pad / 2), D.yt1)
    out = {"D": X(D.x_d), "S": X(D.x_s), "gM": X(D.gm_c()), "gS": X(D.gs_c())}
    if v_cont is not None:
        out["V"] = X(v_cont)
    return out


def _copy(cell, prim: geom.Primitive, t: db.DCplxTrans):
    """Copy prim's shapes (no labels) into cell through t."""
    labels = {v for k, v in tech.layers().items() if k.endswith((".pin", ".text"))}
    src, dst = prim.layout, cell.layout()
    it = t.to_itrans(dst.dbu)
    for li in src.layer_indexes():
        info = src.get_info(li)
        if (info.layer, info.datatype) in labels:
            continue
        reg = db.Region(prim.cell.begin_shapes_rec(li))
        if not reg.is_empty():
            cell.shapes(dst.layer(info.layer, info.datatype)).insert(reg.transformed(it))


def _tg_prims() -> list[tuple[str, geom.Primitive]]:
    """MPD, MTN, MTP (with an ntap under its source strap, tied to S = G1 = its bulk)."""
    mk = lambda k, w: mos.mos(k, P(w), P("LT"), int(P(f"NG{w}")), layout=geom.new_layout())
    mtp = mk("pmos", "WTP")
    s = next(p.box for p in mtp.pins if p.name == "S")
    act = mtp.cell.dbbox_per_layer(geom.li(mtp.layout, "Activ"))
    a, c = R("Cnt_a"), R("Cnt_c")
    top = round(-max(R("pSD_c"), R("pSD_i")) - R("pSD_d"), 6)
    bot = round(top - (a + 2 * c), 6)
    geom.rect(mtp.cell, "Activ", act.left, bot, act.right, top)
    geom.cut_array(mtp.cell, "Cont", act.left, bot, act.right, top, enclosure=c)
    geom.rect(mtp.cell, "Metal1", act.left, bot, act.right, top)
    geom.rect(mtp.cell, "Metal1", s[0], bot, s[2], s[3])
    nw = R("NW_c")
    geom.rect(mtp.cell, "NWell", act.left - nw, round(bot - R("NW_e"), 6), act.right + nw, 0)
    return [("MPD", mk("nmos", "WPD")), ("MTN", mk("nmos", "WTN")), ("MTP", mtp)]


def _tg_block(cell, x_edge: float, s: int, mirror: str, nets: SideNets, row_edge: float):
    """TG + pull-down of one mirror, outward from x_edge (s = -1: to the left)."""
    g_mtn, g_mpd, g_mtp = nets.lo[mirror]
    g2 = f"G2_{mirror}"
    conn = {"MPD": (g_mpd, g2, "VSS"), "MTN": (g_mtn, g2, nets.g1), "MTP": (g_mtp, g2, nets.g1)}
    space = max(R("Act_b"), R("M1_b"), R("Gat_b"), R("NW_d")) * 2
    cols, cursor = [], x_edge
    for name, prim in _tg_prims():
        bb = prim.cell.dbbox()
        # local device x -> s * (x - near edge) + cursor, near edge = the one facing the row
        # the device's right edge faces the row (mirrored for the right-hand block)
        t = (db.DCplxTrans(1, 180, True, cursor + bb.right, 0) if s > 0
             else db.DCplxTrans(1, 0, False, cursor - bb.right, 0))
        _copy(cell, prim, t)
        pin = {p.name: p.box for p in prim.pins}
        X = lambda x: round(t.disp.x + (x if s < 0 else -x), 6)
        g, d_, s_ = conn[name]
        gb, db_, sb = pin["G"], pin["D"], pin["S"]
        cols.append(Col(X((gb[0] + gb[2]) / 2), gb[1], g, True, round(gb[2] - gb[0], 6)))
        cols.append(Col(X((db_[0] + db_[2]) / 2), db_[1], d_, True, round(db_[2] - db_[0], 6)))
        if s_ == "VSS":   # source strap extended to the end-dummy unit's VSS sheet
            _rect(cell, "Metal1", X(sb[0]), sb[1], row_edge, sb[3])
        else:
            cols.append(Col(X((sb[0] + sb[2]) / 2), sb[1], s_, True, round(sb[2] - sb[0], 6)))
        cursor = round(cursor + s * (bb.width() + space), 6)
    return cols, cursor


def draw_side(cell, D: Dims, nets: SideNets) -> Side:
    """One RF side in local coordinates (row's left dummy outer edge at x = 0)."""
    mir = {"X": nets.x, "Y": nets.y}
    pattern = row_pattern()
    cols: list[Col] = []
    gate_x, unit_x = [], []
    dummy_cols = []
    # left end dummy: D faces the row
    xd = round(D.end_dummy, 6)
    u = _unit(cell, D, xd, -1, D.end_dummy, D.x_ve)
    dummy_cols.append((xd, -1))
    gate_x.append(round(u["gM"] - D.l / 2, 6))
    x = round(xd + D.gap, 6)
    for i, g in enumerate(pattern):
        left = i % 2 == 0
        xdu = x if left else round(x + D.pair_w, 6)
        u = _unit(cell, D, xdu, 1 if left else -1, D.end_pair, D.x_vp if left else None,
                  diode=(g == "M1"))
        gate_x.append(round(u["gM"] - D.l / 2, 6))
        unit_x.append(u["gM"])
        if g == "M1":
            cols += [Col(u["gM"], D.yt1, nets.g1, True, D.cw),
                     Col(u["gS"], D.yt1, "VDD", True, D.cw),
                     Col(u["S"], D.col_lo, f"S1_{'XINP' if nets.g1 == 'G1P' else 'XINN'}", False, D.cw)]
        else:
            m, kind = mir[g[0]], g[1:]
            sw = {"a": "VDD", "b0": "C0", "b1": "C1", "b2": "C2"}[kind]
            snet = {"a": "SA", "b0": "SB0", "b1": "SB1", "b2": "SB2"}[kind] + f"_{m}"
            cols += [Col(u["gM"], D.yt1, f"G2_{m}", True, D.cw),
                     Col(u["gS"], D.yt1, sw, True, D.cw),
                     Col(u["D"], round(D.h - D.wm + D.col_lo, 6), nets.out[m], False, D.cw)]
            if kind != "b0":       # a single finger's source needs no track
                cols.append(Col(u["S"], D.col_lo, snet, False, D.cw))
        if "V" in u:
            cols.append(Col(u["V"], D.col_lo, "VSS", False, D.cw))
        if not left:
            x = round(x + D.pair_w + D.gap, 6)
    u = _unit(cell, D, x, 1, D.end_dummy, D.x_ve)
    dummy_cols.append((x, 1))
    gate_x.append(round(u["gM"] - D.l / 2, 6))
    x_hi = round(x + D.end_dummy, 6)
    tg_gap = 2 * max(R("M1_b"), R("Act_b"), R("Gat_b"))
    c_left, lo = _tg_block(cell, -tg_gap, -1, nets.x, nets, 0.0)
    c_right, hi = _tg_block(cell, x_hi + tg_gap, 1, nets.y, nets, x_hi)
    cols += c_left + c_right
    side = Side(cols, gate_x, unit_x, pattern, lo, hi)
    side.dummy_units = dummy_cols
    return side


def _dummy_sheet(cell, D: Dims, xd: float, s: int, y_bot: float):
    """Metal1 over an end-dummy unit: every node (D, S, VSS, both gates) on VSS."""
    x1 = round(xd + s * (D.x_d - D.cw / 2), 6)      # row side: the D column's outer edge
    x2 = round(xd + s * D.end_dummy, 6)
    _rect(cell, "Metal1", x1, y_bot, x2, D.yt1)


def _dummy_row(cell, D: Dims, gate_x: list[float], y0: float, strap_below: bool) -> tuple:
    """Activ strip (W = WU) with a finger at every gate_x, gates on a poly strap, every node
    under one Metal1 sheet (all VSS). Returns the sheet box."""
    a, c, f, d = R("Cnt_a"), R("Cnt_c"), R("Cnt_f"), R("Cnt_d")
    wm, l = D.wm, D.l
    x1, x2 = round(gate_x[0] - D.x_gm, 6), round(gate_x[-1] + l + D.x_gm, 6)
    geom.rect(cell, "Activ", x1, y0, x2, y0 + wm)
    gap = up(max(R("Gat_d"), R("Cnt_e") - d, R("Gat_c")))
    if strap_below:
        sy1, sy2 = round(y0 - gap - D.pad, 6), round(y0 - gap, 6)
        fy1, fy2 = sy1, round(y0 + wm + R("Gat_c"), 6)
    else:
        sy1, sy2 = round(y0 + wm + gap, 6), round(y0 + wm + gap + D.pad, 6)
        fy1, fy2 = round(y0 - R("Gat_c"), 6), sy2
    for gx in gate_x:
        geom.rect(cell, "GatPoly", gx, fy1, gx + l, fy2)
    geom.rect(cell, "GatPoly", gate_x[0], sy1, gate_x[-1] + l, sy2)
    geom.cut_array(cell, "Cont", gate_x[0], sy1, gate_x[-1] + l, sy2, enclosure=d)
    edges = [x1] + [v for gx in gate_x for v in (gx, gx + l)] + [x2]
    for k in range(0, len(edges), 2):
        lo, hi = edges[k], edges[k + 1]
        lo = lo if k == 0 else lo + f - c
        hi = hi if k == len(edges) - 2 else hi - f + c
        geom.cut_array(cell, "Cont", lo, y0, hi, y0 + wm, enclosure=c)
    box = (x1, min(sy1, y0), x2, max(sy2, y0 + wm))
    geom.rect(cell, "Metal1", *box)
    return box


# ---------------------------------------------------------------- the core

@dataclass
class Core:
    prim: geom.Primitive
    placements: dict            # side -> placer.Placement (row + dummy rows, ring)
    inner: tuple                # guard ring inner box
    area_um2: float
    side_gap: float


def _tracks(D: Dims, y_top_up0: float, y_top_lo0: float):
    """Bottom y of every upper and lower track slot."""
    upper = [round(y_top_up0 + k * D.tp, 6) for k in range(len(UPPER))]
    lower = [round(y_top_lo0 - D.lw - k * D.tp, 6) for k in range(len(LOWER))]
    return upper, lower


def build(name: str = "scm_core") -> Core:
    D = Dims()
    ly = geom.new_layout()
    top = ly.create_cell(name)
    sides = {}
    for tag, nets in (("P", SIDE_P), ("N", SIDE_N)):
        c = ly.create_cell(f"_{name}_side{tag}")
        sides[tag] = (c, draw_side(c, D, nets), nets)
    # track bands: above the highest device pin top / below everything drawn under y = 0
    c0 = sides["P"][0]
    wide = R("M1_e")                      # Metal1 space next to the wide dummy sheets
    y_up0 = up(c0.dbbox().top + wide)
    y_lo0 = -up(R("Gat_c") + wide)
    upper, lower = _tracks(D, y_up0, y_lo0)
    y_strip_lo = round(lower[-1] - wide - D.wm, 6)        # bottom dummy row Activ
    y_strip_hi = round(upper[-1] + D.lw + R("M1_b") + D.pad + up(R("Gat_c")), 6)
    # place sides: P as drawn, N mirrored about the centre line
    sp, sn = sides["P"][1], sides["N"][1]
    side_gap = up(2 * R("NW_b"))
    xP = -sp.x_lo
    x_mid = round(xP + sp.x_hi + side_gap / 2, 6)
    tP = db.DCplxTrans(1, 0, False, xP, 0)
    tN = db.DCplxTrans(1, 180, True, round(2 * x_mid - xP, 6), 0)
    TX = {"P": lambda x: round(xP + x, 6), "N": lambda x: round(2 * x_mid - xP - x, 6)}
    landings: dict[tuple[str, str, str], list[float]] = {}
    placements = {}
    for tag, t in (("P", tP), ("N", tN)):
        cell, side, nets = sides[tag]
        up_slot, lo_slot = slot_nets(nets)
        sheet_lo = _dummy_row(cell, D, side.gate_x, y_strip_lo, strap_below=True)
        _dummy_row(cell, D, side.gate_x, y_strip_hi, strap_below=False)
        for xd, s in side.dummy_units:
            _dummy_sheet(cell, D, xd, s, sheet_lo[3] - D.cw)
        for col in side.cols:
            _route(cell, D, col, up_slot, lo_slot, upper, lower, sheet_lo[3], landings, tag, TX[tag],
                   side.cols)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        placements[tag] = _placement(D, side, TX[tag], y_strip_lo, y_strip_hi)
    top.flatten(-1, True)
    # Metal2 tracks spanning each net's landings (shared nets run across both sides)
    pins = []
    for (band, slot, net), xs in landings.items():
        y = upper[slot] if band == "u" else lower[slot]
        x1, x2 = round(min(xs) - D.lw / 2, 6), round(max(xs) + D.lw / 2, 6)
        geom.rect(top, "Metal2", x1, y, x2, y + D.lw)
        if not re.match(r"^(G2|S1|SA|SB)", net):
            pins.append(geom.pin(top, "Metal2", net, x1, y, x1 + D.lw, y + D.lw))
    # guard ring (VSS) around everything; the dummy rows' sheets reach it
    core = top.dbbox()
    margin = up(max(R("pSD_i"), R("pSD_j")) + R("pSD_c") + R("pSD_d") + R("NW_c"))
    box = (core.left - margin, core.bottom - margin, core.right + margin, core.top + margin)
    ring = rings.tap_ring(top, box, "ptap", net="VSS")
    pins.append(ring.pin)
    inner = ring.inner
    for tag in ("P", "N"):
        gx = placements[tag].rows[0].gate_x          # already in core coordinates
        xa, xb = gx[0], gx[-1] + D.l
        geom.rect(top, "Metal1", xa, inner[1], xb, y_strip_lo)
        geom.rect(top, "Metal1", xa, y_strip_hi + D.wm, xb, inner[3])
    for p in placements.values():
        p.ring = ring
    area = (inner[2] - inner[0]) * (inner[3] - inner[1])
    prim = geom.Primitive(ly, top, reference().read_text(), pins)
    return Core(prim, placements, inner, area, side_gap)


def _landing_x(D, col: Col, y: float, cols: list[Col], up_slot, upper) -> float:
    """Left edge of col's Via1 landing at track y.  The landing is wider than the column; where
    another net's column runs past it closer than M1_b (the TG columns to the LO tracks, which
    lie above the gate tracks), the landing is flush with the column on that side instead."""
    hw, sp = col.w / 2, R("M1_b")
    x1 = snap(col.x - D.lw / 2)
    near = [o for o in cols if o.up and o.net != col.net and o.y_from < y + D.lw
            and upper[up_slot[o.net]] + D.lw > y]
    for _ in range(2):
        clash = [o for o in near if max(o.x - o.w / 2 - (x1 + D.lw), x1 - (o.x + o.w / 2)) < sp - 1e-9]
        if not clash:
            return x1
        o = clash[0]
        x1 = snap(col.x + hw - D.lw) if o.x > col.x else snap(col.x - hw)
    raise ValueError(f"no room for the {col.net} landing at x={col.x}: {[o.net for o in clash]}")


def _route(cell, D, col: Col, up_slot, lo_slot, upper, lower, vss_y, landings, tag, tx, cols=()):
    """Metal1 column from the device to its track (landing + Via1), or down to the VSS sheet."""
    hw = col.w / 2
    if not col.up and col.net == "VSS":
        _rect(cell, "Metal1", col.x - hw, vss_y - D.cw, col.x + hw, col.y_from)
        return
    if col.up:
        slot = up_slot[col.net]
        y = upper[slot]
        _rect(cell, "Metal1", col.x - hw, col.y_from, col.x + hw, y + D.lw)
    else:
        slot = lo_slot[col.net]
        y = lower[slot]
        _rect(cell, "Metal1", col.x - hw, y, col.x + hw, col.y_from)
    x1 = _landing_x(D, col, y, list(cols), up_slot, upper) if col.up else snap(col.x - D.lw / 2)
    routing.via_stack(cell, "Metal1", "Metal2", x1, y, round(x1 + D.lw, 6), y + D.lw)
    net = col.net
    landings.setdefault(("u" if col.up else "l", slot, net), []).append(tx(x1 + D.lw / 2))


def _placement(D, side: Side, tx, y_lo, y_hi) -> placer.Placement:
    """Record in core coordinates: the real row (end dummies at both ends) and the two dummy rows."""
    xs = sorted(round(tx(g + D.l) if tx(0) > tx(1) else tx(g), 6) for g in side.gate_x)
    n = len(xs)
    rows = [placer.RowRecord(y_lo, D.wm, xs, D.l, True, list(range(n))),
            placer.RowRecord(round(D.h - D.wm, 6), D.wm, xs, D.l, False, [0, n - 1]),
            placer.RowRecord(y_hi, D.wm, xs, D.l, True, list(range(n)))]
    grp = {g: i for i, g in enumerate(GROUPS)}
    order = sorted(range(len(side.unit_x)), key=lambda i: tx(side.unit_x[i]))
    grid = [[grp[side.pattern[i]] for i in order]]
    unit_xy = {(0, c): (tx(side.unit_x[i]), round(D.h - D.wm / 2, 6)) for c, i in enumerate(order)}
    return placer.Placement(names=list(GROUPS), counts=list(COUNTS), grid=grid, unit_xy=unit_xy,
                            rows=rows, pitch=(D.pair_w / 2, D.h))


def code_centroid_errors(p: placer.Placement) -> dict[str, float]:
    """Per mirror and code 0..7: distance (um) of the active M2 units' centroid from M1's."""
    cents = placer.centroids(p)
    pts = lambda g: [p.unit_xy[rc] for rc in p.unit_xy if p.names[p.grid[rc[0]][rc[1]]] == g]
    m1 = cents["M1"]
    out = {}
    for m in "XY":
        for code in range(8):
            units = pts(f"{m}a") + [u for b in range(3) if code >> b & 1 for u in pts(f"{m}b{b}")]
            cx = sum(u[0] for u in units) / len(units)
            cy = sum(u[1] for u in units) / len(units)
            out[f"{m}{code}"] = math.hypot(cx - m1[0], cy - m1[1])
    return out


def check(core: Core) -> list:
    """layout_check on the finished core: edge dummies of both sides' rows, closed guard ring."""
    cell = core.prim.cell
    out = []
    for p in core.placements.values():
        out += layout_check.check_edge_dummies(cell, p)
    return out + layout_check.check_guard_ring(cell, core.inner)


def write(core: Core, out_dir=OUT) -> tuple[Path, Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds, net = out_dir / "scm_core.gds", out_dir / "scm_core.ref.spice"
    core.prim.write_gds(gds)
    core.prim.write_netlist(net)
    return gds, net


def dummy_count(core: Core) -> dict[str, int]:
    """Drawn dummy gates by size, counted from the geometry (GatPoly over Activ of WU / WSS
    width that is not a unit of the rows): compare with the schematic's MDM2/MDSS m."""
    cell = core.prim.cell
    gates = (layout_check._flat(cell, "GatPoly") & layout_check._flat(cell, "Activ")).merged()
    D = Dims()
    real = {tuple(round(v, 3) for v in p.unit_xy[rc]) for p in core.placements.values() for rc in p.unit_xy}
    out = {"WU": 0, "WSS": 0}
    for poly in gates.each():
        b = poly.bbox()
        w = b.height() * tech.DBU
        c = (round((b.left + b.right) / 2 * tech.DBU, 3), round((b.bottom + b.top) / 2 * tech.DBU, 3))
        if abs(w - D.wm) < 1e-6 and c not in real:
            out["WU"] += 1
        elif abs(w - D.h) < 1e-6:
            out["WSS"] += 1
    out["WSS"] -= sum(sum(p.counts) for p in core.placements.values())   # the units' switches
    return out


# ---------------------------------------------------------------- planted fault (post-layout)

def if_short(core: Core) -> geom.Primitive:
    """A copy of the core with a Metal2 bar bridging the IFP and IFN tracks (IF+ shorted to
    IF-, issue 6): LVS must fail and the extracted netlist must lose the differential IF."""
    ly = db.Layout()
    ly.dbu = core.prim.layout.dbu
    top = ly.create_cell(core.prim.cell.name)
    top.copy_tree(core.prim.cell)
    m2 = db.Region(top.shapes(geom.li(ly, "Metal2"))).merged()
    at = {t.text.string: t.text.trans.disp for t in top.shapes(geom.li(ly, "Metal2.text")).each()
          if t.is_text()}
    poly = {n: next(p for p in m2.each() if p.inside(db.Point(at[n].x, at[n].y))) for n in ("IFP", "IFN")}
    track = {n: p.bbox() for n, p in poly.items()}
    a, b = sorted(track.values(), key=lambda bx: bx.bottom)
    x1, x2 = max(a.left, b.left), min(a.right, b.right)
    if x2 <= x1 or b.bottom <= a.top:
        raise ValueError(f"IFP/IFN tracks do not face each other: {track}")
    w = a.height()
    xm = (x1 + x2) // 2
    bar = db.Box(xm - w // 2, a.top, xm + w // 2, b.bottom)
    others = m2 - db.Region(poly["IFP"]) - db.Region(poly["IFN"])
    if not others.interacting(db.Region(bar)).is_empty():
        raise ValueError("the IF bridge would touch another Metal2 net")
    top.shapes(geom.li(ly, "Metal2")).insert(bar)
    return geom.Primitive(ly, top, core.prim.netlist, list(core.prim.pins))
