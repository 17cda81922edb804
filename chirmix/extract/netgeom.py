"""Net geometry per kit layer, and device parts with their terminal shapes: the input of the
R and C extraction.  Two front ends give the same NetGeometry:

* `from_lvsdb`: the kit LVS result (.lvsdb).  Its layers are derived, unnamed ('l10'); each
  is identified with a kit GDS layer by geometry (the net shapes of an lvsdb layer and the
  drawn GDS layer coincide, IoU > 0.98), so no layer number is guessed.  Device abstracts'
  terminal shapes and the parts of combined devices (the kit LVS merges parallel fingers
  that sit far apart, e.g. in a common-centroid row) are read from the lvsdb text, because
  the API gives terminal shapes of the main part only.
* `from_gds`: our own klayout.db.LayoutToNetlist over the metal/via stack, nets named by
  their labels; no devices (for the closed-form test structures).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from chirmix.extract.kit_tables import METALS, VIAS
from chirmix.layout import tech

# conductors and cuts whose geometry we use; Diff = S/D diffusion (device terminal layer)
GEOM_LAYERS = ("GatPoly", "Cont") + METALS + tuple(VIAS)


@dataclass
class DevicePart:
    """One placed piece of an extracted device (a combined device has several)."""
    device: str                     # lvsdb device name, e.g. '$53'
    index: int                      # part number within the device
    cls: str                        # sg13_lv_nmos, rppd, ...
    params: dict[str, float]        # device params (W etc. for the whole device)
    share: float                    # this part's fraction of the device (gate-area ratio)
    terminals: dict[str, str]       # terminal -> net name
    shapes: dict[str, db.Region]    # terminal -> shapes (top coordinates, dbu; Diff/GatPoly)


@dataclass
class NetGeometry:
    top: str
    ports: list[str]
    nets: dict[str, dict[str, db.Region]]      # net -> layer -> merged region (dbu)
    diff: dict[str, db.Region] = field(default_factory=dict)   # net -> S/D diffusion
    parts: list[DevicePart] = field(default_factory=list)
    labels: dict[str, list[tuple[str, db.Point]]] = field(default_factory=dict)  # net -> [(layer, pt)]
    dbu: float = tech.DBU

    def layer_union(self, layer: str) -> db.Region:
        r = db.Region()
        for per in self.nets.values():
            if layer in per:
                r += per[layer]
        return r.merged()


# ------------------------------------------------------------------ GDS labels

def _label_layers() -> dict[tuple[int, int], str]:
    out = {}
    for name in ("GatPoly",) + METALS:
        for purpose in ("text", "pin", "label"):
            try:
                out[tech.layer(f"{name}.{purpose}")] = name
            except KeyError:
                pass
    return out


def read_labels(gds, top: str) -> dict[str, list[tuple[str, db.Point]]]:
    """Text labels of the top cell: net name -> [(conductor, position)]."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    out: dict[str, list] = {}
    for (l, d), cond in _label_layers().items():
        li = ly.find_layer(l, d)
        if li is None:
            continue
        for sh in cell.shapes(li).each(db.Shapes.STexts):
            out.setdefault(sh.text_string, []).append((cond, sh.text_pos))
    return out


def _gds_regions(gds, top: str, names) -> dict[str, db.Region]:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise KeyError(f"cell {top!r} not in {gds}")
    scale = ly.dbu / tech.DBU
    out = {}
    for nm in names:
        li = ly.find_layer(*tech.layer(nm))
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
            if abs(scale - 1) > 1e-12:
                r = r.transformed(db.ICplxTrans(scale))
            out[nm] = r.merged()
    return out


# ------------------------------------------------------------------ own L2N (no devices)

def from_gds(gds, top: str) -> NetGeometry:
    """Nets of the metal/via stack by our own LayoutToNetlist; named by top-cell labels."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    regs = {}
    for nm in METALS + tuple(VIAS):
        li = ly.find_layer(*tech.layer(nm))
        regs[nm] = l2n.make_layer(li if li is not None else ly.layer(), nm)
    for nm in METALS:
        l2n.connect(regs[nm])
    for via, (lo, hi) in VIAS.items():
        l2n.connect(regs[via])
        l2n.connect(regs[lo], regs[via])
        l2n.connect(regs[via], regs[hi])
    for (l, d), cond in _label_layers().items():
        li = ly.find_layer(l, d)
        if li is not None and cond in regs:
            t = l2n.make_text_layer(li, f"t{l}_{d}")
            l2n.connect(regs[cond], t)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top)
    nets: dict[str, dict[str, db.Region]] = {}
    for k, net in enumerate(circ.each_net()):
        name = net.name or f"$n{k}"
        per = {}
        for nm, r in regs.items():
            s = l2n.shapes_of_net(net, r, True)
            if not s.is_empty():
                per[nm] = s.merged()
        if per:
            nets[name] = per
    labels = read_labels(gds, top)
    ports = [n for n in nets if n in labels]
    return NetGeometry(top=top, ports=ports, nets=nets, labels=labels)


# ------------------------------------------------------------------ lvsdb

_PT = re.compile(r"\((-?\d+) (-?\d+)\)")


def _shape_from_text(kind: str, body: str) -> db.Polygon:
    pts = [(int(x), int(y)) for x, y in _PT.findall(body)]
    if kind == "R":
        (x, y), (dx, dy) = pts
        return db.Polygon(db.Box(x, y, x + dx, y + dy))
    acc, out = None, []
    for x, y in pts:   # first point absolute, then deltas
        acc = (x, y) if acc is None else (acc[0] + x, acc[1] + y)
        out.append(db.Point(*acc))
    return db.Polygon(out)


def parse_abstracts(text: str) -> dict[str, dict[str, list[tuple[str, db.Polygon]]]]:
    """Device abstracts of an lvsdb: name -> terminal -> [(lvsdb layer, polygon)]."""
    out: dict[str, dict] = {}
    for m in re.finditer(r"^ D\((D\$\S+) \S+\n(.*?)^ \)", text, re.M | re.S):
        terms: dict[str, list] = {}
        for t in re.finditer(r"T\((\w+)\n(.*?)\n\s*\)", m.group(2), re.S):
            shapes = [(lay, _shape_from_text(k, body))
                      for k, lay, body in re.findall(r"([RQ])\((l\d+) ((?:\(-?\d+ -?\d+\) ?)+)\)", t.group(2))]
            terms[t.group(1)] = shapes
        out[m.group(1)] = terms
    return out


def parse_part_routing(text: str) -> dict[int, dict[tuple[int, str], str]]:
    """Combined devices: device id -> {(part, part terminal): device terminal}."""
    out: dict[int, dict] = {}
    for m in re.finditer(r"^  D\((\d+) D\$\S+\n(.*?)^  \)", text, re.M | re.S):
        routes = re.findall(r"^   C\((\d+) (\w+) (\w+)\)", m.group(2), re.M)
        if routes:
            out[int(m.group(1))] = {(int(i), a): b for i, a, b in routes}
    return out


def identify_layers(lvs: db.LayoutVsSchematic, circ, gds, top) -> dict[str, str]:
    """lvsdb layer name -> kit GDS layer, where their net shapes coincide (IoU > 0.98)."""
    drawn = _gds_regions(gds, top, GEOM_LAYERS)
    out = {}
    for i in lvs.layer_indexes():
        r = lvs.layer_by_index(i)
        reg = db.Region()
        for n in circ.each_net():
            reg += lvs.shapes_of_net(n, r, True)
        if reg.is_empty():
            continue
        reg.merge()
        for nm, g in drawn.items():
            union = (reg | g).area()
            if union and (reg & g).area() / union > 0.98:
                out[lvs.layer_name(i)] = nm
                break
    return out


def _to_dbu_trans(t: db.DCplxTrans) -> db.ICplxTrans:
    d = t.disp
    return db.ICplxTrans(t.mag, t.angle, t.is_mirror(),
                         db.Vector(round(d.x / tech.DBU), round(d.y / tech.DBU)))


def from_lvsdb(lvsdb, gds, top: str) -> NetGeometry:
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    circ = lvs.netlist().circuit_by_name(top)
    if circ is None:
        raise KeyError(f"circuit {top!r} not in {lvsdb}")
    if any(True for _ in circ.each_subcircuit()):
        raise NotImplementedError(f"{top}: hierarchical LVS netlist; flat extraction only")
    text = Path(lvsdb).read_text()
    abstracts = parse_abstracts(text)
    routing = parse_part_routing(text)
    names = identify_layers(lvs, circ, gds, top)
    idx = {lvs.layer_name(i): i for i in lvs.layer_indexes()}

    # the S/D diffusion layer: the lvsdb layer of MOS source terminals
    diff_layer = next((lay for terms in abstracts.values() for t, shapes in terms.items()
                       if t in ("S", "D") for lay, _ in shapes), None)
    nets, diff = {}, {}
    for net in circ.each_net():
        per = {}
        for lname, kit in names.items():
            s = lvs.shapes_of_net(net, lvs.layer_by_index(idx[lname]), True)
            if not s.is_empty():
                per[kit] = s.merged()
        if per:
            nets[net.name or net.expanded_name()] = per
        if diff_layer:
            s = lvs.shapes_of_net(net, lvs.layer_by_index(idx[diff_layer]), True)
            if not s.is_empty():
                diff[net.name or net.expanded_name()] = s.merged()

    parts = []
    for dev in circ.each_device():
        dc = dev.device_class()
        params = {p.name: dev.parameter(p.name) for p in dc.parameter_definitions()}
        term_net = {t.name: (dev.net_for_terminal(t.id()).expanded_name()
                             if dev.net_for_terminal(t.id()) else None)
                    for t in dc.terminal_definitions()}
        placed = [(dev.device_abstract.name, dev.trans)]
        placed += [(a.device_abstract.name, dev.trans * a.trans) for a in dev.each_combined_abstract()]
        route = routing.get(dev.id(), {})
        dev_parts = []
        for k, (aname, tr) in enumerate(placed):
            shapes, terms = {}, {}
            for t, polys in abstracts[aname].items():
                dt = route.get((k, t), t)
                terms[dt] = term_net[dt]
                itr = _to_dbu_trans(tr)
                shapes[dt] = db.Region([p.transformed(itr) for _, p in polys])
            dev_parts.append((shapes, terms))
        gate_area = [sum(s.area() for s in [sh.get("G", db.Region())]) for sh, _ in dev_parts]
        total = sum(gate_area)
        for k, (shapes, terms) in enumerate(dev_parts):
            share = gate_area[k] / total if total else 1.0 / len(dev_parts)
            parts.append(DevicePart(dev.expanded_name(), k, dc.name, params, share, terms, shapes))
    ports = [p.name() for p in circ.each_pin()]
    return NetGeometry(top=top, ports=ports, nets=nets, diff=diff, parts=parts,
                       labels=read_labels(gds, top))
