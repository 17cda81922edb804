"""Rule-driven drawing helpers on klayout.db: rectangles, cut arrays, pins.

Coordinates are in um at the interface and converted to database units here; every rule value
comes from chirmix.layout.tech (the kit's tables).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from chirmix.layout import tech

# Cut layers with their kit rule names: (size, spacing, spacing in large arrays, count for large)
CUTS = {
    "Cont": ("Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_b1_nr"),
    "Via1": ("V1_a", "V1_b", "V1_b1", "V1_b1_nr"),
    "Via2": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
    "Via3": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
    "Via4": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
    "TopVia1": ("TV1_a", "TV1_b", None, None),
    "TopVia2": ("TV2_a", "TV2_b", None, None),
}


@dataclass
class Pin:
    name: str
    layer: str          # metal layer name, e.g. "Metal1"
    box: tuple          # (x1, y1, x2, y2) in um


@dataclass
class Primitive:
    """A generated cell with its own reference netlist (one .subckt named after the cell)."""
    layout: db.Layout
    cell: db.Cell
    netlist: str
    pins: list[Pin] = field(default_factory=list)

    def write_gds(self, path) -> None:
        self.layout.write(str(path))

    def write_netlist(self, path) -> None:
        with open(path, "w") as f:
            f.write(self.netlist)


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = tech.DBU
    return ly


def li(ly: db.Layout, name: str) -> int:
    """Layer index for a kit layer name ('Metal1', 'Metal1.pin')."""
    l, d = tech.layer(name)
    return ly.layer(l, d)


def dbox(x1: float, y1: float, x2: float, y2: float) -> db.Box:
    return db.Box(tech.to_dbu(min(x1, x2)), tech.to_dbu(min(y1, y2)),
                  tech.to_dbu(max(x1, x2)), tech.to_dbu(max(y1, y2)))


def rect(cell: db.Cell, name: str, x1: float, y1: float, x2: float, y2: float) -> None:
    cell.shapes(li(cell.layout(), name)).insert(dbox(x1, y1, x2, y2))


def cut_size_space(cut: str, n_max: int = 1) -> tuple[float, float]:
    size_r, space_r, big_r, big_n = CUTS[cut]
    space = tech.rule(space_r)
    if big_r and n_max >= tech.rule(big_n) + 1:
        space = tech.rule(big_r)  # larger arrays need the wider spacing
    return tech.rule(size_r), space


def cut_array(cell: db.Cell, cut: str, x1: float, y1: float, x2: float, y2: float,
              enclosure: float = 0.0) -> int:
    """Fill the box (shrunk by `enclosure`) with as many cuts as fit, centred; return count.

    The box is the region the cuts' enclosing layers cover; at least one cut is placed
    (the caller is responsible for the box being large enough for one)."""
    size, space = cut_size_space(cut)
    w, h = (x2 - x1) - 2 * enclosure, (y2 - y1) - 2 * enclosure
    nx = max(1, int(math.floor((w + space) / (size + space) + 1e-9)))
    ny = max(1, int(math.floor((h + space) / (size + space) + 1e-9)))
    if nx * ny > 1:
        size, space = cut_size_space(cut, max(nx, ny))
        nx = max(1, int(math.floor((w + space) / (size + space) + 1e-9)))
        ny = max(1, int(math.floor((h + space) / (size + space) + 1e-9)))
    pitch = size + space
    span_x, span_y = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
    g = tech.rule("grid")
    ox = math.floor(((x1 + x2) / 2 - span_x / 2) / g + 1e-9) * g
    oy = math.floor(((y1 + y2) / 2 - span_y / 2) / g + 1e-9) * g
    for i in range(nx):
        for j in range(ny):
            rect(cell, cut, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
    return nx * ny


def pin(cell: db.Cell, metal: str, name: str, x1: float, y1: float, x2: float, y2: float) -> Pin:
    """Pin shape on the metal's .pin layer plus its text on .text (x/25: the kit's LVS
    attaches net names from the text layer, not the pin layer)."""
    rect(cell, f"{metal}.pin", x1, y1, x2, y2)
    lay = li(cell.layout(), f"{metal}.text")
    cx, cy = tech.to_dbu((x1 + x2) / 2), tech.to_dbu((y1 + y2) / 2)
    cell.shapes(lay).insert(db.Text(name, db.Trans(cx, cy)))
    return Pin(name, metal, (x1, y1, x2, y2))


def place(parent: db.Cell, prim: Primitive, x: float = 0.0, y: float = 0.0) -> db.Cell:
    """Copy a primitive's cell tree into the parent's layout (once per cell name) and
    instantiate it with its origin at (x, y) um; returns the copied cell."""
    ly = parent.layout()
    child = ly.cell(prim.cell.name)
    if child is None:
        child = ly.create_cell(prim.cell.name)
        child.copy_tree(prim.cell)
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(tech.to_dbu(x), tech.to_dbu(y))))
    return child
