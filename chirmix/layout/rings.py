"""Tap rings: substrate (p+ Activ in pSD, PWell) and n-well (n+ Activ in NWell) guard rings,
plus a geometric check that a ring really encloses its box.

Netlist: plain taps are connections, not devices, in the kit's LVS (general_derivations.lvs:
`ptap`/`ntap` join pwell/NWell to Cont). The kit only extracts `ptap1`/`ntap1` devices where a
Substrate marker / NWell carries a special text label; these rings draw neither, so a ring
adds no device to the reference netlist, only its net (the Metal1 label) as a pin.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from chirmix.layout import geom, tech


@dataclass
class RingBoxes:
    inner: tuple      # clear region inside the ring's Activ (the box it was asked to enclose)
    activ: tuple      # outer edge of the ring's Activ / Metal1
    outer: tuple      # outer edge of everything drawn (pSD or NWell): neighbours' keep-out
    pin: geom.Pin | None = None


def default_width() -> float:
    """Narrowest Activ band that holds one Cont row: Cnt.a + 2 * Cnt.c."""
    return _snap_width(tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))


def _snap_width(w: float) -> float:
    # Even number of grid steps, so a centred Cont row keeps its enclosure exact on both sides.
    g2 = 2 * tech.rule("grid")
    return round(-(-round(w / g2, 6) // 1) * g2, 6)


def _grow(box, d):
    x1, y1, x2, y2 = box
    return (x1 - d, y1 - d, x2 + d, y2 + d)


def _band(cell: db.Cell, layer: str, inner, outer) -> None:
    reg = db.Region(geom.dbox(*outer)) - db.Region(geom.dbox(*inner))
    cell.shapes(geom.li(cell.layout(), layer)).insert(reg)


def _side_contacts(cell: db.Cell, inner, outer) -> None:
    """Cont rows on the four sides. Top/bottom rows run the full length (corners included);
    left/right columns stop one Cont space short of them so the corner cuts keep Cnt.b."""
    enc = tech.rule("Cnt_c")
    space = tech.rule("Cnt_b1")   # the wider array space covers any row length
    ix1, iy1, ix2, iy2 = inner
    ox1, oy1, ox2, oy2 = outer
    geom.cut_array(cell, "Cont", ox1, oy1, ox2, iy1, enclosure=enc)
    geom.cut_array(cell, "Cont", ox1, iy2, ox2, oy2, enclosure=enc)
    ys, ye = iy1 + space - enc, iy2 - space + enc
    if ye - ys >= tech.rule("Cnt_a") + 2 * enc:
        geom.cut_array(cell, "Cont", ox1, ys, ix1, ye, enclosure=enc)
        geom.cut_array(cell, "Cont", ix2, ys, ox2, ye, enclosure=enc)


def tap_ring(cell: db.Cell, box, kind: str = "ptap", width: float | None = None,
             net: str | None = None) -> RingBoxes:
    """Draw a closed tap ring whose Activ inner edge is `box` (x1, y1, x2, y2 in um).

    kind='ptap': p+ Activ with pSD (pSD.c1 enclosure) for the substrate, outside any NWell.
    kind='ntap': n+ Activ (no pSD) inside an NWell that also fills the whole inner box
    (the PMOS region), NWell enclosure of the tie NW.e.
    Cont rows on every side and a Metal1 ring over the Activ; `net` puts a Metal1 pin/label
    on the bottom side. Returns the ring's boxes for placing neighbours."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"kind must be 'ptap' or 'ntap', not {kind!r}")
    w = _snap_width(width) if width else default_width()
    if w < default_width():
        raise ValueError(f"ring width {w} um < {default_width()} um (one Cont row)")
    x1, y1, x2, y2 = box   # snap outwards so the ring never cuts into the asked box
    box = (-tech.on_grid(-x1), -tech.on_grid(-y1), tech.on_grid(x2), tech.on_grid(y2))
    outer = _grow(box, w)
    _band(cell, "Activ", box, outer)
    _band(cell, "Metal1", box, outer)
    _side_contacts(cell, box, outer)
    if kind == "ptap":
        e = tech.on_grid(tech.rule("pSD_c1"))
        drawn = _grow(outer, e)
        _band(cell, "pSD", _grow(box, -e), drawn)
    else:
        e = tech.on_grid(tech.rule("NW_e"))
        drawn = _grow(outer, e)
        geom.rect(cell, "NWell", *drawn)
    pin = None
    if net:
        ox1, oy1, ox2, _ = outer
        pin = geom.pin(cell, "Metal1", net, ox1 + w, oy1, ox2 - w, oy1 + w)
    return RingBoxes(inner=box, activ=outer, outer=drawn, pin=pin)


def _region_of(src, layer: str) -> db.Region:
    if isinstance(src, db.Region):
        return src.merged()
    return db.Region(src.begin_shapes_rec(geom.li(src.layout(), layer))).merged()


def ring_is_closed(src, box, layers=("Activ", "Metal1")) -> bool:
    """True when every named layer of `src` (a Cell, or one Region for all layers) forms a
    closed loop around `box`: the empty space around the box's centre must be an enclosed
    hole, not connected to the outside. Catches gaps, missing sides and missing layers."""
    cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    probe = db.Region(geom.dbox(cx - 0.001, cy - 0.001, cx + 0.001, cy + 0.001))
    for layer in layers:
        reg = _region_of(src, layer)
        if reg.is_empty():
            return False
        frame = reg.bbox().enlarged(tech.to_dbu(1.0))
        empty = (db.Region(frame) - reg).merged()
        pocket = empty.interacting(probe)
        if pocket.is_empty():
            return False           # the centre is covered: no ring hole there
        if pocket.bbox() == frame:  # the centre's empty space reaches the outside
            return False
        if not db.Region(geom.dbox(*box)).inside(pocket).count() == 1:
            return False           # the ring cuts into the box it must enclose
    return True


def ring_primitive(kind: str, w: float, h: float, width: float | None = None,
                   net: str | None = None) -> geom.Primitive:
    """Stand-alone ring around a w x h um clear box (origin at the box's lower left)."""
    net = net or ("sub" if kind == "ptap" else "well")
    ly = geom.new_layout()
    name = f"{kind}_ring_{w:g}x{h:g}".replace(".", "p")
    cell = ly.create_cell(name)
    ring = tap_ring(cell, (0, 0, w, h), kind, width, net)
    return geom.Primitive(ly, cell, f".subckt {name} {net}\n.ends {name}\n", [ring.pin])
