"""Our own checks on a finished array cell, beyond DRC/LVS (which pass without dummies or with
a device outside its ring):

* edge dummies: the placement record says where the array's rows and edge fingers are; the
  check looks at the drawn geometry (GatPoly crossing Activ = a finger) at those places, and
  also that every unit finger the record claims is really drawn (a stale record is a finding).
* guard ring: the ring's Activ and Metal1 form closed loops around the core (rings.ring_is_closed),
  and every core device (GatPoly, and the Activ it crosses) lies inside the ring's inner hole, found from the merged
  Activ geometry (a ring = an Activ polygon with a hole).

Each check returns a list of Finding; empty = clean.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from chirmix.layout import geom, rings, tech


@dataclass
class Finding:
    check: str             # "edge_dummy", "record", "guard_ring", "outside_ring"
    message: str
    box: tuple             # (x1, y1, x2, y2) um, where to look

    def __str__(self) -> str:
        return f"{self.check}: {self.message} at ({', '.join(f'{v:.3f}' for v in self.box)})"


def _flat(cell: db.Cell, layer: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(geom.li(cell.layout(), layer))).merged()


def _um(box: db.Box) -> tuple:
    d = tech.DBU
    return (box.left * d, box.bottom * d, box.right * d, box.top * d)


def _finger_present(gates: db.Region, x1, y1, x2, y2) -> bool:
    """A poly finger covers (nearly) all of the expected gate area."""
    probe = db.Region(geom.dbox(x1, y1, x2, y2))
    return (gates & probe).area() >= 0.9 * probe.area()


def check_edge_dummies(cell: db.Cell, placement) -> list[Finding]:
    """Every row's end dummies, every finger of a dummy row, and every unit finger of the
    record must be drawn (GatPoly over Activ) in the cell."""
    gates = _flat(cell, "GatPoly") & _flat(cell, "Activ")
    out = []
    for i, row in enumerate(placement.rows):
        y1, y2 = row.y0, row.y0 + row.w_f
        for k, x in enumerate(row.gate_x):
            if _finger_present(gates, x, y1, x + row.l, y2):
                continue
            if k in row.dummy_fingers:
                where = "dummy row" if row.dummy_row else ("left end" if k == 0 else "right end")
                out.append(Finding("edge_dummy", f"missing dummy finger {k} ({where}) of row {i}",
                                   (x, y1, x + row.l, y2)))
            else:
                out.append(Finding("record", f"unit finger {k} of row {i} in the record is not drawn",
                                   (x, y1, x + row.l, y2)))
    if placement.rows and not placement.rows[0].dummy_row:
        r = placement.rows[0]
        out.append(Finding("edge_dummy", "no dummy row below the array",
                           (r.gate_x[0], r.y0, r.gate_x[-1] + r.l, r.y0 + r.w_f)))
    if placement.rows and not placement.rows[-1].dummy_row:
        r = placement.rows[-1]
        out.append(Finding("edge_dummy", "no dummy row above the array",
                           (r.gate_x[0], r.y0, r.gate_x[-1] + r.l, r.y0 + r.w_f)))
    return out


def ring_holes(cell: db.Cell) -> tuple[db.Region, db.Region]:
    """(ring Activ polygons, their inner holes) from the merged Activ of the cell."""
    act = _flat(cell, "Activ")
    ring, holes = db.Region(), db.Region()
    for poly in act.each():
        if poly.holes() > 0:
            ring.insert(poly)
            for h in range(poly.holes()):
                holes.insert(db.Polygon(list(poly.each_point_hole(h))))
    return ring, holes.merged()


def check_guard_ring(cell: db.Cell, inner_box=None) -> list[Finding]:
    """The core (every Activ shape that is not a ring, every GatPoly) must lie in the hole of a
    closed tap ring; with inner_box (the ring's inner edge from the generator) the ring's
    Activ and Metal1 must also be closed around that box."""
    out = []
    bbox = _um(cell.bbox())
    if inner_box is not None:
        inner = db.Region(geom.dbox(*inner_box))
        for layer in ("Activ", "Metal1"):
            # ring_is_closed probes the box's centre, so the core that fills it is cut away
            if not rings.ring_is_closed(_flat(cell, layer) - inner, inner_box):
                out.append(Finding("guard_ring", f"{layer} ring not closed around the core", tuple(inner_box)))
    ring, holes = ring_holes(cell)
    if ring.is_empty():
        out.append(Finding("guard_ring", "no closed Activ ring in the cell", bbox))
    # devices = poly plus the Activ it crosses; Activ without poly is a tap, not core
    poly = _flat(cell, "GatPoly")
    core = ((_flat(cell, "Activ") - ring).interacting(poly)) + poly
    outside = core.merged() - holes
    for poly in outside.each():
        out.append(Finding("outside_ring", "device shape (Activ/GatPoly) outside the guard ring's hole",
                           _um(poly.bbox())))
    return out


def check_array(cell: db.Cell, placement) -> list[Finding]:
    """Both checks on a placer.unit_array / mirror_pair cell."""
    inner = placement.ring.inner if placement.ring else None
    return check_edge_dummies(cell, placement) + check_guard_ring(cell, inner)
