"""Wire and via resistor network of one net.

Each metal of the net is cut into rectangles (horizontal slabs of its merged shape).  In a
rectangle current is taken to flow along its long side: its ports (junctions with touching
rectangles, via / contact landings, pin labels) are sorted along that axis and chained with
R = Rs * dx / W (W = the short side).  A straight wire with ports at its two ends gives
exactly Rs L / W.  Each via cut is its own resistor RPV between its two landings.
Contacts land on an ideal diffusion / poly node per polygon, where the device terminals
attach (diffusion and gate poly resistance are left to the device models; poly between a
gate contact and the channel is short in our cells).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from chirmix.extract.kit_tables import METALS, VIAS, Tables
from chirmix.extract.netgeom import NetGeometry


@dataclass
class NetNetwork:
    net: str
    nodes: dict[int, tuple[float, float]] = field(default_factory=dict)   # id -> (x, y) um
    resistors: list[tuple[int, int, float]] = field(default_factory=list)
    port_node: int | None = None
    terminal_node: dict[tuple[str, int, str], int] = field(default_factory=dict)  # (device, part, term)
    _parent: dict[int, int] = field(default_factory=dict)

    def new(self, x: float, y: float) -> int:
        k = len(self.nodes)
        self.nodes[k] = (x, y)
        self._parent[k] = k
        return k

    def find(self, k: int) -> int:
        while self._parent[k] != k:
            self._parent[k] = self._parent[self._parent[k]]
            k = self._parent[k]
        return k

    def short(self, a: int, b: int):
        self._parent[self.find(a)] = self.find(b)

    def nearest(self, x: float, y: float) -> int:
        return self.find(min(self.nodes, key=lambda k: (self.nodes[k][0] - x) ** 2 + (self.nodes[k][1] - y) ** 2))


class _Rect:
    def __init__(self, box: db.Box, layer: str):
        self.box, self.layer = box, layer
        self.horizontal = box.width() >= box.height()
        self.ports: list[tuple[int, int]] = []   # (position along the axis in dbu, node)

    def add(self, pt: db.Point, node: int):
        self.ports.append((pt.x if self.horizontal else pt.y, node))

    def clamp(self, pt: db.Point) -> db.Point:
        b = self.box
        return db.Point(min(max(pt.x, b.left), b.right), min(max(pt.y, b.bottom), b.top))


def _clusters(cuts: db.Region) -> list[tuple[db.Box, int]]:
    """Cuts one by one, (bbox, 1): grouping neighbours could join cuts that land on two
    different wires, and a cut per node places each landing exactly."""
    return [(p.bbox(), 1) for p in cuts.each()]


def build(g: NetGeometry, net: str, t: Tables) -> NetNetwork:
    nw = NetNetwork(net)
    per = g.nets.get(net, {})
    dbu = g.dbu
    rects: dict[str, list[_Rect]] = {}
    for m in METALS:
        if m in per:
            slabs = list(per[m].decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
            for poly in slabs:
                if not poly.is_box():
                    raise NotImplementedError(f"{net}/{m}: non-Manhattan shape at {poly.bbox()}")
            rects[m] = [_Rect(p.bbox(), m) for p in slabs]

    def node_at(pt: db.Point) -> int:
        return nw.new(pt.x * dbu, pt.y * dbu)

    def rect_at(layer: str, pt: db.Point) -> _Rect | None:
        best, bd = None, None
        for r in rects.get(layer, []):
            q = r.clamp(pt)
            d = q.distance(pt)
            if bd is None or d < bd:
                best, bd = r, d
        return best

    # junctions between touching rectangles of one layer
    for rs in rects.values():
        for i, a in enumerate(rs):
            for b in rs[i + 1:]:
                common = a.box.enlarged(1, 1) & b.box.enlarged(1, 1)
                if common.empty() or (common.width() <= 2 and common.height() <= 2):
                    continue       # no contact or corner only
                k = node_at(common.center())
                a.add(common.center(), k)
                b.add(common.center(), k)

    # vias between metals
    for via, (lo, hi) in VIAS.items():
        if via not in per:
            continue
        for box, n in _clusters(per[via]):
            c = box.center()
            a, b = node_at(c), node_at(c)
            for lay, k in ((lo, a), (hi, b)):
                r = rect_at(lay, c)
                if r is None:
                    raise RuntimeError(f"{net}: {via} at {c} lands on no {lay} of the net")
                r.add(r.clamp(c), k)
            nw.resistors.append((a, b, t.via_ohm[via] / n))

    # contacts to ideal diffusion / poly nodes, device terminals on those
    diff = g.diff.get(net, db.Region())
    poly = per.get("GatPoly", db.Region())
    ideal: dict[tuple[str, int], int] = {}
    diff_polys, poly_polys = list(diff.each()), list(poly.each())

    def ideal_node(kind: str, i: int, p: db.Polygon) -> int:
        if (kind, i) not in ideal:
            ideal[(kind, i)] = node_at(p.bbox().center())
        return ideal[(kind, i)]

    if "Cont" in per:
        for box, n in _clusters(per["Cont"]):
            c = box.center()
            probe = db.Region(box)
            hit = None
            for kind, polys, via in (("diff", diff_polys, "Cont_diff"), ("poly", poly_polys, "Cont_poly")):
                for i, p in enumerate(polys):
                    if not (db.Region(p) & probe).is_empty():
                        hit = (kind, i, p, via)
                        break
                if hit:
                    break
            if hit is None:
                continue           # contact to a tap or well: not a device terminal of ours
            kind, i, p, via = hit
            r = rect_at("Metal1", c)
            if r is None:
                raise RuntimeError(f"{net}: contact at {c} has no Metal1 of the net")
            a = node_at(c)
            r.add(r.clamp(c), a)
            nw.resistors.append((a, ideal_node(kind, i, p), t.via_ohm[via] / n))

    for part in g.parts:
        for term, tnet in part.terminals.items():
            if tnet != net or term not in part.shapes:
                continue
            polys = poly_polys if term == "G" else diff_polys
            kind = "poly" if term == "G" else "diff"
            for i, p in enumerate(polys):
                if not (db.Region(p) & part.shapes[term].sized(1)).is_empty():
                    nw.terminal_node[(part.device, part.index, term)] = ideal_node(kind, i, p)
                    break

    # the pin: where the (first) label sits; every label of the net becomes a node
    for lay, pt in g.labels.get(net, []):
        r = rect_at(lay, pt)
        if r is not None:
            k = node_at(r.clamp(pt))
            r.add(r.clamp(pt), k)
            if nw.port_node is None:
                nw.port_node = k

    # chain each rectangle's ports along its axis
    for rs in rects.values():
        rs_ohm = t.sheet_ohm[rs[0].layer] if rs else 0.0
        for r in rs:
            w = r.box.height() if r.horizontal else r.box.width()
            ports = sorted(r.ports)
            if not ports:
                ports = [(0, node_at(r.box.center()))]
            for (p0, a), (p1, b) in zip(ports, ports[1:]):
                if p1 == p0:
                    nw.short(a, b)
                else:
                    nw.resistors.append((a, b, rs_ohm * (p1 - p0) / w))
    if nw.port_node is None and nw.nodes:
        nw.port_node = 0
    return nw
