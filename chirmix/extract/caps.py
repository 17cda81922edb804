"""Capacitance pieces of a NetGeometry, from the kit's magic tables (kit_tables).

Model (magic's, simplified):
* area: each conductor's area goes to the nearest conductor below it (overlap cap to that
  net; nothing if same net), else to substrate (area cap).  Lower conductors shield.
* edges: each edge over a lower conductor couples to it (sideoverlap); an edge over nothing
  fringes to substrate (perimeter cap).  Edges of a lower conductor under an upper plate
  couple up (reverse sideoverlap) unless a layer in between covers them.
* same layer: facing edges of two nets within magic's sidehalo couple with
  value / (s + offset) / 2 per um (kit_tables.coupling_per_um), unless a third net lies
  between them; a facing shape at distance d also cuts the edge's fringe (see _reach).
Diffusion under metal is the S/D diffusion of the devices (its own cap is in the models);
poly counts outside the transistor channels only.

Every piece keeps a location (um) so the resistor network can hang it on the nearest node.
"""
from __future__ import annotations

from dataclasses import dataclass

import math

import klayout.db as db

from chirmix.extract import kit_tables
from chirmix.extract.kit_tables import METALS, SUB
from chirmix.extract.netgeom import NetGeometry


@dataclass
class CapPiece:
    a: str            # net
    b: str            # net or SUB
    farad: float
    x: float          # um, where the piece sits
    y: float
    kind: str         # area, fringe, overlap, sideoverlap, sidewall


def conductor_stack(g: NetGeometry) -> list[tuple[str, dict[str, db.Region]]]:
    """[(layer, {net: region})] bottom to top: Activ (S/D diffusion), field GatPoly, metals."""
    gates = db.Region()
    for p in g.parts:
        if "G" in p.shapes:
            gates += p.shapes["G"]
    stack = [("Activ", dict(g.diff))]
    poly = {n: (per["GatPoly"] - gates).merged() for n, per in g.nets.items() if "GatPoly" in per}
    stack.append(("GatPoly", {n: r for n, r in poly.items() if not r.is_empty()}))
    for m in METALS:
        stack.append((m, {n: per[m] for n, per in g.nets.items() if m in per}))
    return [(lay, nets) for lay, nets in stack if nets]


def _union(nets: dict[str, db.Region]) -> db.Region:
    r = db.Region()
    for x in nets.values():
        r += x
    return r.merged()


def _centre(box: db.Box, dbu: float) -> tuple[float, float]:
    c = box.center()
    return c.x * dbu, c.y * dbu


def _edge_len(e: db.Edges) -> float:
    return sum(x.length() for x in e.each())


def extract_caps(g: NetGeometry, tables: kit_tables.Tables | None = None) -> list[CapPiece]:
    t = tables or kit_tables.load()
    dbu = g.dbu
    stack = conductor_stack(g)
    unions = [_union(nets) for _, nets in stack]
    out: list[CapPiece] = []

    for i, (lay, nets) in enumerate(stack):
        if lay == "Activ":          # diffusion-to-substrate is in the device models
            continue
        lower = list(range(i - 1, -1, -1))   # nearest first
        for a, reg in nets.items():
            rem = reg.dup()
            for j in lower:
                low, low_nets = stack[j]
                for b, breg in low_nets.items():
                    ov = rem & breg
                    if b != a and not ov.is_empty() and (lay, low) in t.overlap_f:
                        for poly in ov.each():
                            out.append(CapPiece(a, b, poly.area() * dbu * dbu * t.overlap_f[(lay, low)],
                                                *_centre(poly.bbox(), dbu), "overlap"))
                rem -= unions[j]
            if lay in t.area_f:
                for poly in rem.each():
                    out.append(CapPiece(a, SUB, poly.area() * dbu * dbu * t.area_f[lay],
                                        *_centre(poly.bbox(), dbu), "area"))
            for d, piece in _edges_by_lateral_distance(reg, unions[i], t, dbu):
                for j in lower:
                    low, low_nets = stack[j]
                    alpha = _ALPHA * t.overlap_f.get((lay, low), 0.0) / kit_tables.AF
                    pbox = piece.bbox()
                    for b, breg in low_nets.items():
                        if b == a or not pbox.overlaps(breg.bbox()):
                            continue
                        e_in = piece & breg
                        if b != a and not e_in.is_empty() and (lay, low) in t.sideoverlap_f:
                            out.append(CapPiece(a, b, _edge_len(e_in) * dbu * t.sideoverlap_f[(lay, low)]
                                                * _reach(alpha, d), *_centre(e_in.bbox(), dbu), "sideoverlap"))
                    piece -= unions[j]
                if lay in t.fringe_f and not piece.is_empty():
                    alpha = _ALPHA * t.area_f[lay] / kit_tables.AF
                    out.append(CapPiece(a, SUB, _edge_len(piece) * dbu * t.fringe_f[lay] * _reach(alpha, d),
                                        *_centre(piece.bbox(), dbu), "fringe"))
            # edges of lower conductors under this plate, not covered in between
            for j in lower:
                low, low_nets = stack[j]
                between = db.Region()
                for k in range(j + 1, i):
                    between += unions[k]
                for b, breg in low_nets.items():
                    if b == a or (low, lay) not in t.sideoverlap_f:
                        continue
                    e_up = (breg.edges() & reg) - between
                    if not e_up.is_empty():
                        out.append(CapPiece(b, a, _edge_len(e_up) * dbu * t.sideoverlap_f[(low, lay)],
                                            *_centre(e_up.bbox(), dbu), "sideoverlap"))
        out += _sidewall(lay, nets, unions[i], t, dbu)
    return out


# magic's fringe model (ExtCouple): the fringe of an edge spreads sideways; the part within
# lateral distance d is (2/pi) atan(alpha d), alpha = 0.02/um per aF/um^2 of the matching
# area cap.  A same-layer shape at distance d facing the edge cuts the fringe off there.
_ALPHA = 0.02


def _reach(alpha: float, d_um: float | None) -> float:
    return 1.0 if d_um is None else (2.0 / math.pi) * math.atan(alpha * d_um)


def _edges_by_lateral_distance(reg, union, t, dbu):
    """[(distance to the nearest facing same-layer shape in um or None, Edges)] of reg's edges."""
    halo = int(round(t.sidehalo_um / dbu))
    others = union - reg
    # unshielded is 3x faster; the nearest-first bucketing below does the shielding
    eps = reg.separation_check(others, halo, False, db.Region.Projection, None, None, None, False)
    eps += reg.space_check(halo, False, db.Region.Projection, None, None, None, False)
    buckets: dict[float, db.Edges] = {}
    for ep in eps.each():
        # 5 % buckets: the fringe reach varies slowly with d, few buckets keep it fast
        d = round(1.05 ** round(math.log(max(ep.distance() * dbu, 1e-3)) / math.log(1.05)), 4)
        buckets.setdefault(d, db.Edges()).insert(ep.first)
    out, covered = [], db.Edges()
    for d in sorted(buckets):
        e = buckets[d].merged() - covered       # nearest neighbour wins
        covered += e
        covered.merge()
        if not e.is_empty():
            out.append((d, e))
    free = reg.edges() - covered
    if not free.is_empty():
        out.append((None, free))
    return out


def _sidewall(lay, nets, union, t, dbu) -> list[CapPiece]:
    if lay not in t.sidewall:
        return []
    halo = int(round(t.sidehalo_um / dbu))
    names = sorted(nets)
    out = []
    for ia, a in enumerate(names):
        ra = nets[a]
        box_a = ra.bbox().enlarged(halo, halo)
        for b in names[ia + 1:]:
            rb = nets[b]
            if not box_a.overlaps(rb.bbox()):
                continue
            eps = ra.separation_check(rb, halo, False, db.Region.Projection)
            if eps.is_empty():
                continue
            others = union - ra - rb
            for ep in eps.each():
                gap = db.Region(ep.polygon(0))
                if not others.is_empty() and not (gap & others).is_empty():
                    continue              # a third net in between shields
                length = 0.5 * (ep.first.length() + ep.second.length()) * dbu
                s = ep.distance() * dbu
                if length <= 0 or s <= 0:
                    continue
                out.append(CapPiece(a, b, t.coupling_per_um(lay, s) * length,
                                    *_centre(ep.bbox(), dbu), "sidewall"))
    return out


def totals(pieces: list[CapPiece]) -> dict[str, float]:
    """Total capacitance per net: to substrate plus every coupling it takes part in [F]."""
    tot: dict[str, float] = {}
    for p in pieces:
        tot[p.a] = tot.get(p.a, 0.0) + p.farad
        if p.b != SUB:
            tot[p.b] = tot.get(p.b, 0.0) + p.farad
    return tot


def pair_matrix(pieces: list[CapPiece]) -> dict[tuple[str, str], float]:
    m: dict[tuple[str, str], float] = {}
    for p in pieces:
        key = (p.a, p.b) if p.b == SUB else tuple(sorted((p.a, p.b)))
        m[key] = m.get(key, 0.0) + p.farad
    return m
