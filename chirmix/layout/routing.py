"""Via stacks between any two routing metals and straight / L-shaped wires.

Metal order, cut layer between neighbours and every width/enclosure come from the kit's rule
table through chirmix.layout.tech.
"""
from __future__ import annotations

import klayout.db as db

from chirmix.layout import geom, tech

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# Cut layer above each metal (the cut joining METALS[i] and METALS[i + 1]).
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

_MIN_WIDTH = {"Metal1": "M1_a", "Metal2": "Mn_a", "Metal3": "Mn_a", "Metal4": "Mn_a",
              "Metal5": "Mn_a", "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}
_MIN_SPACE = {"Metal1": "M1_b", "Metal2": "Mn_b", "Metal3": "Mn_b", "Metal4": "Mn_b",
              "Metal5": "Mn_b", "TopMetal1": "TM1_b", "TopMetal2": "TM2_b"}

# (lower-metal enclosure rules, upper-metal enclosure rules) per cut; the larger value of each
# list is used on all sides so that any side may act as an endcap (Mx.c1 / Vx.c1 rules).
# The kit's json has no separate upper-metal endcap value for Via1..Via4 (M2.c1 .. M5.c1 in
# the maximal deck equal the Vn.c1 value), so the via's own endcap value stands in for it.
_ENCLOSURE = {
    "Via1": (["V1_c", "V1_c1"], ["Mn_c", "V1_c1"]),
    "Via2": (["Vn_c", "Vn_c1"], ["Mn_c", "Vn_c1"]),
    "Via3": (["Vn_c", "Vn_c1"], ["Mn_c", "Vn_c1"]),
    "Via4": (["Vn_c", "Vn_c1"], ["Mn_c", "Vn_c1"]),
    "TopVia1": (["TV1_c"], ["TV1_d"]),
    "TopVia2": (["TV2_c"], ["TV2_d"]),
}


def min_width(metal: str) -> float:
    return tech.rule(_MIN_WIDTH[metal])


def min_space(metal: str) -> float:
    return tech.rule(_MIN_SPACE[metal])


def via_enclosure(via: str) -> tuple[float, float]:
    """(lower metal, upper metal) enclosure of the cut, all sides."""
    lo, up = _ENCLOSURE[via]
    return max(tech.rule(r) for r in lo), max(tech.rule(r) for r in up)


def _level(metal: str) -> int:
    try:
        return METALS.index(metal)
    except ValueError:
        raise ValueError(f"{metal!r} is not a routing metal; one of {METALS}") from None


def stack_min_size(bottom: str, top: str) -> float:
    """Smallest square side that holds one cut of every level and meets each metal's width."""
    lo, hi = sorted((_level(bottom), _level(top)))
    need = max(min_width(m) for m in METALS[lo:hi + 1])
    for via in VIAS[lo:hi]:
        size, _ = geom.cut_size_space(via)
        need = max(need, size + 2 * max(via_enclosure(via)))
    return tech.on_grid(need)


def via_stack(cell: db.Cell, bottom: str, top: str,
              x1: float, y1: float, x2: float, y2: float) -> dict[str, int]:
    """Draw every metal from `bottom` to `top` over the box and fill each via level with as
    many cuts as its enclosures allow. Returns {cut layer: count}. Raises if the box is too
    small for one cut per level (caller sizes the landing, nothing is grown silently)."""
    lo, hi = sorted((_level(bottom), _level(top)))
    side = min(abs(x2 - x1), abs(y2 - y1))
    if side + 1e-9 < stack_min_size(bottom, top):
        raise ValueError(f"via stack {bottom}->{top}: box side {side:.3f} um < "
                         f"{stack_min_size(bottom, top):.3f} um needed")
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    for metal in METALS[lo:hi + 1]:
        geom.rect(cell, metal, x1, y1, x2, y2)
    counts = {}
    for via in VIAS[lo:hi]:
        counts[via] = geom.cut_array(cell, via, x1, y1, x2, y2, enclosure=max(via_enclosure(via)))
    return counts


def wire(cell: db.Cell, metal: str, points: list[tuple[float, float]], width: float) -> db.Region:
    """Manhattan path (straight or L, or more bends) of `width` on `metal`; the ends extend
    by half the width so L corners are square and a via landing at an end point is covered.
    Width is rounded up to twice the grid so the edges stay on grid."""
    if width + 1e-9 < min_width(metal):
        raise ValueError(f"{metal} wire width {width} um < min {min_width(metal)} um")
    if len(points) < 2:
        raise ValueError("a wire needs at least two points")
    for (ax, ay), (bx, by) in zip(points, points[1:]):
        if abs(ax - bx) > 1e-9 and abs(ay - by) > 1e-9:
            raise ValueError(f"wire segment {(ax, ay)}->{(bx, by)} is not Manhattan")
    g2 = 2 * tech.rule("grid")
    width = round(-(-round(width / g2, 6) // 1) * g2, 6)
    half = tech.to_dbu(width / 2)
    pts = [db.Point(tech.to_dbu(x), tech.to_dbu(y)) for x, y in points]
    reg = db.Region(db.Path(pts, 2 * half, half, half).polygon())
    reg.merge()
    cell.shapes(geom.li(cell.layout(), metal)).insert(reg)
    return reg


def via_stack_primitive(bottom: str, top: str, w: float | None = None,
                        h: float | None = None, net: str = "a") -> geom.Primitive:
    """Stand-alone via stack cell with a pin on its bottom and top metal (one net)."""
    side = stack_min_size(bottom, top)
    w, h = tech.on_grid(w or side), tech.on_grid(h or side)
    ly = geom.new_layout()
    name = f"via_{bottom}_{top}_{w:g}x{h:g}".replace(".", "p")
    cell = ly.create_cell(name)
    via_stack(cell, bottom, top, 0, 0, w, h)
    pins = [geom.pin(cell, bottom, net, 0, 0, w, h)]
    if top != bottom:
        pins.append(geom.pin(cell, top, net, 0, 0, w, h))
    netlist = f".subckt {name} {net}\n.ends {name}\n"
    return geom.Primitive(ly, cell, netlist, pins)
