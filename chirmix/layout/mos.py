"""sg13_lv_nmos / sg13_lv_pmos primitive: multi-finger, shared S/D diffusion, drawn from rules.

Floor plan (x = along the Activ strip, gates vertical; Activ lower-left at the origin):

    D strap (Metal1)  ──────────────────────────  joins every D column, above the gate strap
    gate pads [G]  ══ poly strap over the gate tops ══  [G] pad at the right end if gate_ends="both"
    Activ       |S| g |D| g |S| g |D| ...         one Cont column + Metal1 column per diffusion
    S strap (Metal1)  ──────────────────────────  joins every S column (and the dummies), below

* Diffusions alternate S, D, S, ... starting with S at the left end.
* Dummies (optional, one per end): a poly finger outside the device, gate tied to S through a
  poly pad under the Activ, outer diffusion tied to S.  They are real transistors to the kit's
  LVS, so the reference netlist lists them (MDL/MDR) with the nets they actually have.
* Netlist lines use the M prefix ("M1 D G S B sg13_lv_nmos w=.. l=.. ng=.. m=1"): the kit's LVS
  reader makes devices only from M/R/C/Q/D/L lines; an xschem-style "XM1 ... sg13_lv_nmos" line
  becomes a call of an undefined subcircuit (a black box) and never matches.
  The kit compares W (x m) and L; ng is carried for the simulator only, and the layout's
  fingers are merged into one device by the deck's netlist simplification.
* N+ is "Activ not pSD": nothing is drawn on nSD (7/0) -- the kit's LVS *excludes* gates under
  nSD.drawing from MOS extraction (lvs/rule_decks/mos_derivations.lvs, mos_exclude).
* pmos: pSD around the Activ (enclosing the gates) and NWell around it; bulk B = the NWell,
  labelled on NWell.text.  nmos: bulk = substrate, no label inside the cell (the parent's tap
  or guard ring names it).  Taps are not part of the cell: `simple_tap` is a minimal stand-in
  for standalone checks until rings.py provides guard rings.

Every dimension comes from chirmix.layout.tech (kit tables); only the Metal1 current density
below is a design choice, since the kit's machine-readable tables have no EM limits.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from chirmix.layout import geom, tech

# Metal1 DC current density used to size the S/D straps (mA per um of width). Our own design
# limit, not a kit figure: the open kit's DRC/LVS tables carry no current-density limits, so this
# is stated here as the layout's assumption (conservative for DC at 1 V, mA-level currents).
J_M1_MA_PER_UM = 1.0

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
FAULTS = (None, "gate_space", "open_gate", "narrow_finger")


def R(name: str) -> float:
    return tech.rule(name)


def _grid_up(x: float, step: float | None = None) -> float:
    step = step or R("grid")
    return round(math.ceil(round(x / step, 6)) * step, 6)


def metal1_width_for(i_ma: float | None) -> float:
    """Metal1 width carrying i_ma DC at J_M1_MA_PER_UM, never below the kit minimum."""
    need = 0.0 if not i_ma else i_ma / J_M1_MA_PER_UM
    return max(R("M1_a"), _grid_up(need))


@dataclass
class MosGeometry:
    """Dimensions derived from the rules for one device; all in um."""
    w_f: float          # finger width (Activ height)
    l: float
    sd_end: float       # Activ from the strip end to the first gate
    sd_in: float        # Activ between two gates
    col_w: float        # Metal1 column width on each diffusion
    strap_w: float      # S/D strap width
    w_sd: float = 0.0   # Activ height at the S/D contacts (> w_f for a dogbone); 0 = w_f
    cnt_gate: float = 0.0  # Cont to gate space used (Cnt_f, more for a dogbone)

    def __post_init__(self):
        self.w_sd = self.w_sd or self.w_f
        self.cnt_gate = self.cnt_gate or R("Cnt_f")

    @property
    def dogbone(self) -> bool:
        return self.w_sd > self.w_f + 1e-9

    @property
    def pitch(self) -> float:
        return self.l + self.sd_in


def min_finger_width() -> float:
    """Narrowest finger: the Activ width rule (a dogbone below one Cont's Activ width)."""
    return R("Act_a")


def contact_activ_width() -> float:
    """Activ width holding one Cont: below it the finger is drawn as a dogbone."""
    return round(R("Cnt_a") + 2 * R("Cnt_c"), 6)


def dogbone_cnt_gate(l: float) -> float:
    """Cont-to-gate space in a dogbone: the widened S/D Activ (Cont + Cnt.c) keeps Gat.d from
    the gate poly, and the notch between two widened pads over a gate keeps Act.b."""
    c = R("Cnt_c")
    return _grid_up(max(R("Cnt_f"), R("Gat_d") + c, (R("Act_b") - l) / 2 + c))


def geometry(w_f: float, l: float, nf: int, i_ma: float | None) -> MosGeometry:
    a, c = R("Cnt_a"), R("Cnt_c")
    if w_f < min_finger_width() - 1e-9:
        raise ValueError(f"finger width {w_f} um < Act_a {min_finger_width()} um")
    w_sd = max(w_f, contact_activ_width())
    f = R("Cnt_f") if w_sd <= w_f + 1e-9 else dogbone_cnt_gate(l)
    if l < R("Gat_a") - 1e-9:
        raise ValueError(f"L {l} um < Gat_a {R('Gat_a')} um")
    # inner columns feed two fingers: 2/nf of the current (all of it for one finger)
    # even grid steps so that a column centred on a Cont stays on grid
    col_w = _grid_up(max(a, metal1_width_for(i_ma * min(1.0, 2.0 / nf) if i_ma else None)), 2 * R("grid"))
    space = col_w + R("M1_b")                          # column pitch needed for M1.b
    sd_in = _grid_up(max(a + 2 * f,                    # Cont with Cnt.f to both gates
                         space - l,                    # inner column to inner column
                         2 * (space - f - a / 2 - l)),  # end column (Cont at Cnt.f) to first inner
                     2 * R("grid"))
    return MosGeometry(w_f=w_f, l=l, sd_end=round(c + a + f, 6), sd_in=sd_in, col_w=col_w,
                       strap_w=metal1_width_for(i_ma), w_sd=w_sd, cnt_gate=f)


def cell_name(kind, w, l, nf, dummies, gate_ends, fault=None) -> str:
    um = lambda v: f"{v:g}".replace(".", "p")
    name = f"{kind}_w{um(w)}_l{um(l)}_nf{nf}{'_dum' if dummies else ''}_g{'2' if gate_ends == 'both' else '1'}"
    return name + (f"_{fault}" if fault else "")


def netlist(name, kind, w, l, nf, dummies, w_f, right_inner_net) -> str:
    model = MODELS[kind]
    lines = [f".subckt {name} D G S B",
             f"M1 D G S B {model} w={w:g}u l={l:g}u ng={nf} m=1"]
    if dummies:
        # gate and outer diffusion on S; inner diffusion is the device's end diffusion
        lines.append(f"MDL S S S B {model} w={w_f:g}u l={l:g}u ng=1 m=1")
        lines.append(f"MDR {right_inner_net} S S B {model} w={w_f:g}u l={l:g}u ng=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def mos(kind: str = "nmos", w: float = 1.0, l: float = 0.13, nf: int = 1, dummies: bool = False,
        gate_ends: str = "one", i_ma: float | None = None, name: str | None = None,
        fault: str | None = None, layout=None) -> geom.Primitive:
    """Draw one MOS primitive cell (pins D, G, S; B is the well/substrate).

    w: total width over the nf real fingers (um); l: gate length (um).
    gate_ends: "one" = gate pad at the left end of the poly strap, "both" = at both ends.
    i_ma: max DC drain/source current; sizes S/D straps and columns at J_M1_MA_PER_UM.
    fault: plant a defect for checker tests -- "gate_space" (two fingers closer than Gat_b),
      "open_gate" (one finger's poly not joined to the strap), "narrow_finger" (one finger
      narrower than drawn in the netlist).  The netlist always describes the intended device.
    """
    if kind not in MODELS:
        raise ValueError(f"kind must be one of {list(MODELS)}")
    if gate_ends not in ("one", "both"):
        raise ValueError("gate_ends must be 'one' or 'both'")
    if fault not in FAULTS:
        raise ValueError(f"fault must be one of {FAULTS}")
    if nf < 1 or (fault in ("gate_space",) and nf < 2):
        raise ValueError("nf >= 1 (>= 2 for fault='gate_space')")
    g = R("grid")
    w_f = w / nf
    if abs(w_f / g - round(w_f / g)) > 1e-6:
        raise ValueError(f"W/nf = {w_f} um is off the {g} um grid")
    w_f = round(round(w_f / g) * g, 6)
    geo = geometry(w_f, l, nf, i_ma)
    name = name or cell_name(kind, w, l, nf, dummies, gate_ends, fault)
    ly = layout or geom.new_layout()
    cell = ly.create_cell(name)

    a, c, d, e = R("Cnt_a"), R("Cnt_c"), R("Cnt_d"), R("Cnt_e")
    m1b, m1c1 = R("M1_b"), R("M1_c1")
    nd = 1 if dummies else 0
    n_all = nf + 2 * nd
    x_gate = [round(geo.sd_end + k * geo.pitch, 6) for k in range(n_all)]
    x_act = round(2 * geo.sd_end + n_all * l + (n_all - 1) * geo.sd_in, 6)
    real = range(nd, nd + nf)

    # --- diffusion regions: centre x and net
    # end Conts sit Cnt.f from the outer gates, inner ones centred between two gates
    f = geo.cnt_gate
    centres = ([geo.sd_end - f - a / 2]
               + [x_gate[k - 1] + l + geo.sd_in / 2 for k in range(1, n_all)]
               + [x_act - geo.sd_end + f + a / 2])
    h = geo.w_sd                                      # Activ height at the contacts
    nets = []
    for k in range(n_all + 1):
        if k < nd or k > nd + nf:
            nets.append("S")                        # outer diffusion of a dummy
        else:
            nets.append("S" if (k - nd) % 2 == 0 else "D")

    # --- Activ (with the narrow_finger fault: one gate's Activ notched from the top)
    narrow_k = nd + nf // 2
    if fault == "narrow_finger" and geo.dogbone:
        raise ValueError("fault 'narrow_finger' needs fingers of at least one Cont's Activ width")
    if fault == "narrow_finger":
        cut = _grid_up(max(w_f * 0.25, 2 * g))
        xg = x_gate[narrow_k]
        geom.rect(cell, "Activ", 0, 0, xg, w_f)
        geom.rect(cell, "Activ", xg, 0, xg + l, w_f - cut)
        geom.rect(cell, "Activ", xg + l, 0, x_act, w_f)
    else:
        geom.rect(cell, "Activ", 0, 0, x_act, w_f)
        if geo.dogbone:
            draw_dogbone_pads(cell, x_gate, l, x_act, h, f - c)

    # --- S/D contacts and Metal1 columns
    col_lo, col_hi = c - m1c1, h - c + m1c1        # covers every Cont with the M1.c1 end cap
    cols = []
    for cx, net in zip(centres, nets):
        geom.cut_array(cell, "Cont", cx - a / 2 - c, 0, cx + a / 2 + c, h, enclosure=c)
        x1 = round(cx - geo.col_w / 2, 6)
        cols.append((x1, round(x1 + geo.col_w, 6), net))

    # --- vertical plan
    pad = a + 2 * d                                   # contacted poly / M1 pad size
    gap_b = _grid_up(max(R("Gat_d"), e - d, m1b - col_lo))           # below Activ: dummy pads
    top_clear = R("Gat_c") + R("Gat_b") if (dummies or fault == "open_gate") else 0.0
    yt0 = _grid_up(h + max(R("Gat_d"), e - d, top_clear))          # poly gate strap bottom
    yt1 = round(yt0 + pad, 6)
    s_top = round(col_lo - m1b, 6)                    # S strap clears the D column ends
    s_bot = round(s_top - geo.strap_w, 6)
    d_bot = round(yt1 + m1b, 6)                       # D strap clears the gate pads
    d_top = round(d_bot + geo.strap_w, 6)

    # --- gate fingers and strap
    for k in range(n_all):
        x1 = x_gate[k]
        if fault == "gate_space" and k == nd + 1:
            x1 = round(x_gate[k - 1] + l + R("Gat_b") - g, 6)   # planted Gat.b violation
        dummy = k < nd or k >= nd + nf
        opened = fault == "open_gate" and k == nd + nf // 2
        y_hi = w_f + R("Gat_c") if (dummy or opened) else yt1
        y_lo = -R("Gat_c")
        if dummy:
            y_lo = -gap_b
        geom.rect(cell, "GatPoly", x1, y_lo, x1 + l, y_hi)
    left_pad_x2 = round(cols[0][0] - m1b, 6)
    right_pad_x1 = round(cols[-1][1] + m1b, 6)
    pads = [(left_pad_x2 - pad, left_pad_x2)]
    if gate_ends == "both":
        pads.append((right_pad_x1, right_pad_x1 + pad))
    strap_x2 = pads[-1][1] if gate_ends == "both" else x_gate[nd + nf - 1] + l
    geom.rect(cell, "GatPoly", pads[0][0], yt0, strap_x2, yt1)
    g_pins = []
    for px1, px2 in pads:
        geom.cut_array(cell, "Cont", px1, yt0, px2, yt1, enclosure=d)
        geom.rect(cell, "Metal1", px1, yt0, px2, yt1)
        g_pins.append((px1, yt0, px2, yt1))

    # --- dummy gate pads under the Activ, tied to S
    fills = []
    for k in ([0, n_all - 1] if dummies else []):
        pw = max(l, pad)
        px1 = round(x_gate[k] + l / 2 - pw / 2, 6)
        px1 = math.floor(px1 / g + 1e-9) * g
        px2 = round(px1 + pw, 6)
        py2, py1 = -gap_b, round(-gap_b - pad, 6)
        geom.rect(cell, "GatPoly", px1, py1, px2, py2)
        geom.cut_array(cell, "Cont", px1, py1, px2, py2, enclosure=d)
        lo = min(py1, s_bot)
        geom.rect(cell, "Metal1", px1, lo, px2, py2)
        # close the narrow M1 gaps to the neighbouring S columns (same net; avoids M1.b notches)
        for ci in (k, k + 1):
            cx1, cx2, net = cols[ci]
            if net == "S":
                geom.rect(cell, "Metal1", min(cx1, px1), lo, max(cx2, px2), py2)
        fills.append((px1, px2))

    # --- columns to straps
    for x1, x2, net in cols:
        if net == "S":
            geom.rect(cell, "Metal1", x1, s_bot, x2, col_hi)
        else:
            geom.rect(cell, "Metal1", x1, col_lo, x2, d_top)
    s_x = [x for x1, x2, n in cols if n == "S" for x in (x1, x2)]
    d_x = [x for x1, x2, n in cols if n == "D" for x in (x1, x2)]
    geom.rect(cell, "Metal1", min(s_x), s_bot, max(s_x), s_top)
    geom.rect(cell, "Metal1", min(d_x), d_bot, max(d_x), d_top)

    # --- implants and well
    if kind == "pmos":
        ps = max(R("pSD_c"), R("pSD_i"))
        geom.rect(cell, "pSD", -ps, -ps, x_act + ps, h + ps)
        nw = R("NW_c")
        geom.rect(cell, "NWell", -nw, -nw, x_act + nw, h + nw)

    pins = [geom.pin(cell, "Metal1", "D", min(d_x), d_bot, max(d_x), d_top),
            geom.pin(cell, "Metal1", "G", *g_pins[0]),
            geom.pin(cell, "Metal1", "S", min(s_x), s_bot, max(s_x), s_top)]
    if kind == "pmos":
        nw = R("NW_c")
        t = geom.li(ly, "NWell.text")
        cell.shapes(t).insert(geom.db.Text("B", geom.db.Trans(tech.to_dbu(x_act / 2), tech.to_dbu(-nw / 2))))
        pins.append(geom.Pin("B", "NWell", (-nw, -nw, x_act + nw, h + nw)))

    right_inner = nets[nd + nf]
    text = netlist(name, kind, w, l, nf, dummies, w_f, right_inner)
    prim = geom.Primitive(layout=ly, cell=cell, netlist=text, pins=pins)
    prim.gate_pads = g_pins       # every contacted gate pad (both ends if gate_ends="both")
    return prim


def draw_dogbone_pads(cell, x_gate: list[float], l: float, x_act: float, h: float,
                      gap: float) -> None:
    """Widen the Activ to h (one Cont) on every S/D diffusion, `gap` um clear of the gates
    (>= Gat.d), so the channel keeps the narrow W drawn along the strip."""
    edges = [0.0] + [v for x in x_gate for v in (round(x - gap, 6), round(x + l + gap, 6))] + [x_act]
    for x1, x2 in zip(edges[::2], edges[1::2]):
        geom.rect(cell, "Activ", x1, 0, x2, h)


def simple_tap(cell, kind: str, x1: float, x2: float, y_top: float) -> tuple:
    """Minimal bulk tap for standalone checks (NOT the guard ring of rings.py): a one-Cont-high
    Activ strip from x1 to x2 whose Metal1 top edge is at y_top.  kind "nmos" -> p-tap
    (Activ in pSD, substrate); "pmos" -> n-tap (Activ in NWell).  Returns the Metal1 box."""
    a, c = R("Cnt_a"), R("Cnt_c")
    h = a + 2 * c
    y1 = round(y_top - h, 6)
    geom.rect(cell, "Activ", x1, y1, x2, y_top)
    geom.cut_array(cell, "Cont", x1, y1, x2, y_top, enclosure=c)
    geom.rect(cell, "Metal1", x1, y1, x2, y_top)
    if kind == "nmos":
        ps = R("pSD_c")
        geom.rect(cell, "pSD", x1 - ps, y1 - ps, x2 + ps, y_top + ps)
    else:
        nw = R("NW_e")
        geom.rect(cell, "NWell", x1 - nw, y1 - nw, x2 + nw, y_top + nw)
    return (x1, y1, x2, y_top)


def with_tap(prim: geom.Primitive, kind: str, name: str | None = None) -> geom.Primitive:
    """Test wrapper: the MOS cell plus a simple_tap under it, pins D, G, S, B at top level, and
    a netlist with the MOS subckt and a wrapper subckt calling it."""
    ly, mcell = prim.layout, prim.cell
    top = ly.create_cell(name or f"tb_{mcell.name}")
    top.insert(geom.db.CellInstArray(mcell.cell_index(), geom.db.Trans()))
    bb = mcell.dbbox()
    # keep the tap's implant/well clear of the device: pSD.j / NW.d-sized margin plus M1 spacing
    s_pin = next(p for p in prim.pins if p.name == "S")
    gap = max(R("pSD_j"), R("NW_d"), R("M1_b")) + R("pSD_c") + R("NW_e")
    y_top = _grid_up(s_pin.box[1] - gap)
    if kind == "pmos":
        y_top = min(y_top, _grid_up(-R("NW_c") - R("pSD_d1") - R("NW_e")))
    tap = simple_tap(top, kind, _grid_up(bb.left), _grid_up(bb.right), y_top)
    if kind == "pmos":   # one NWell: bridge the tap's well to the device's
        nw_e = R("NW_e")
        geom.rect(top, "NWell", tap[0] - nw_e, tap[1] - nw_e, tap[2] + nw_e, 0.0)
    pins = [geom.pin(top, p.layer, p.name, *p.box) for p in prim.pins if p.layer == "Metal1"]
    pins.append(geom.pin(top, "Metal1", "B", *tap))
    text = prim.netlist + f".subckt {top.name} D G S B\nX1 D G S B {mcell.name}\n.ends\n"
    return geom.Primitive(layout=ly, cell=top, netlist=text, pins=pins)
