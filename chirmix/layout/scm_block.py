"""The whole SCM mixer (xschem/scm/scm_mixer.sch) laid out as one flat cell `scm_mixer`.

Floorplan (y up; the two RF sides mirror about the core's centre line):

    [ lo_buffer XLO ] [   lo_negshift XNS   ] [ lo_buffer XLOB ]          LON / LOP (top)
    [ CCB (P)       ] [        core         ] [ CCB (N)        ]
    [ MPB/MPS (P)   ]                         [ MPB/MPS (N)    ]    RFP (left)  RFN (right)
    [ IF loads + VCM replica ] [ CCIF ] [ cmfb_ota ] [ bias_gen ] [ offset_dac ]   IF, codes (bottom)
    VSS ring (outer) and VDD ring (inner) around everything

Leaf cells come from scm_cells / scm_core (flat copies); the devices of scm_mixer.sch itself
and the scm_input parts outside the core (CCB, MPB, MPS) are drawn here with scm_cells' row
builder.  Block-level nets run on a Metal3/Metal4 grid router (`Router`): every node is a
square landing, pitch = landing + Mn.b, so neighbouring nodes of different nets are legal;
cell geometry blocks nodes with the wide-metal space.  Each terminal is reached by a checked
via stack from its own metal up to Metal3 and a short Metal3 jog to the nearest node.
The LO/LOB/LON_S/LOBN_S feeds enter the core's shared Metal2 tracks at the core's centre line,
so the LO path from the feed to the switches of IF+ and IF- is the mirror image of itself.

LVS reference: scm_mixer's xschem LVS netlist flattened completely (`reference()`), inert
all-one-net dummies dropped (the kit purges them on the layout side, see scm_core).
"""
from __future__ import annotations

import heapq
import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from chirmix import ROOT
from chirmix.scm_design import write_atomic
from chirmix.layout import geom, lvs_netlist, passives, routing, scm_cells, scm_core, tech
from chirmix.layout.scm_cells import Term, grid, mos_dev, up, P, NG

OUT = Path(ROOT) / "build" / "layout" / "scm_block"
TOP = "scm_mixer"
PORTS = ["RFP", "RFN", "LOP", "LON", "C0", "C1", "C2", "DS", "D0", "D1", "D2", "D3",
         "IFP", "IFN", "VDD", "VSS"]
R = tech.rule


# ---------------------------------------------------------------- reference netlist

def reference(out_dir=OUT / "ref") -> Path:
    """scm_mixer.ref.spice: the xschem LVS netlist of scm_mixer flattened to devices (internal
    nets named net_inst), inert dummies (all terminals on one net) listed as comments only."""
    out_dir = Path(out_dir)
    subs = scm_core._subckts(lvs_netlist.reference(TOP, out_dir).read_text())
    return flatten_reference(subs, TOP, out_dir)


def flatten_reference(subs: dict, top: str, out_dir: Path) -> Path:
    """<top>.ref.spice from the parsed xschem LVS netlist: every instance expanded to devices."""
    TOP = top
    ports = subs[TOP][0]
    lines, dummies = [], []

    def expand(body, net, path):
        for ln in body:
            tok = ln.split()
            if tok[0][0] in "Xx":
                sub = tok[-1]
                formal, inner = subs[sub]
                actual = [net(n) for n in tok[1:-1]]
                m = dict(zip(formal, actual))
                p = f"{path}_{tok[0]}" if path else tok[0]
                expand(inner, lambda n, m=m, p=p: m.get(n, f"{n}_{p}"), p)
                continue
            k = 4 if tok[0][0] in "Mm" else 3 if tok[0][0] in "Rr" else 2
            nodes = [net(n) for n in tok[1:1 + k]]
            name = f"{tok[0]}_{path}" if path else tok[0]
            text = " ".join([name] + nodes + tok[1 + k:])
            (dummies if len(set(nodes)) == 1 else lines).append(text)

    expand(subs[TOP][1], lambda n: n, "")
    path = out_dir / f"{TOP}.ref.spice"
    # atomic: test processes build the same reference at once (pytest-xdist)
    return write_atomic(path, f"* {TOP}: xschem LVS netlist flattened; sizes from the design's parameters\n"
                        + "".join(f"* inert dummy, not compared: {d}\n" for d in dummies)
                        + f".subckt {TOP} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {TOP}\n")


# ---------------------------------------------------------------- grid router

FREE, BLOCK = -1, -2


def _wide(reg: db.Region, layer: str) -> db.Region:
    """The parts of reg wider than the wide-metal width (where the wide space applies)."""
    w = tech.to_dbu(R("Mn_e_w") if layer != "Metal1" else R("M1_e_w"))
    h = w // 2 + 1
    return reg.sized(-h).sized(h)
LAYERS = ("Metal3", "Metal4")
CHECKED = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")


def node_w() -> float:
    """Node landing side: lands a Via2/Via3, holds Mn.d alone, stays below the wide-metal width."""
    g2 = 2 * R("grid")                       # even: the node edges stay on the grid
    w = max(routing.stack_min_size("Metal2", "Metal4"), R("Mn_d") ** 0.5)
    w = round(-(-round(w / g2, 6) // 1) * g2, 6)
    assert w <= R("Mn_e_w"), w
    return w


def keep_out(layer: str) -> float:
    """Space kept from foreign shapes: the wide-metal space (shapes may be wide) plus margin."""
    if layer.startswith("Via"):
        return R("Vn_b") + 0.03
    return max(R("Mn_e"), R("M1_e")) + 0.02


@dataclass
class Access:
    net: str
    node: tuple          # (layer index, i, j)


class Router:
    """Metal3 (horizontal preferred) / Metal4 (vertical preferred) grid over `box`."""

    def __init__(self, cell: db.Cell, box: tuple):
        self.cell, self.ly = cell, cell.layout()
        self.w = node_w()
        self.p = up(self.w + R("Mn_b"))
        self.x0, self.y0 = up(box[0] + self.w / 2), up(box[1] + self.w / 2)
        self.nx = int((box[2] - self.w / 2 - self.x0) / self.p) + 1
        self.ny = int((box[3] - self.w / 2 - self.y0) / self.p) + 1
        self.owner = np.full((2, self.nx, self.ny), FREE, dtype=np.int32)
        self.nets: list[str] = []
        self.drawn: dict[str, set] = {}          # net -> nodes
        self.edges: dict[str, set] = {}          # net -> {(node_a, node_b)}

    # -- coordinates
    def xy(self, i: int, j: int) -> tuple[float, float]:
        return round(self.x0 + i * self.p, 6), round(self.y0 + j * self.p, 6)

    def sq(self, i: int, j: int) -> tuple:
        x, y = self.xy(i, j)
        h = self.w / 2
        return (round(x - h, 6), round(y - h, 6), round(x + h, 6), round(y + h, 6))

    def nearest(self, x: float, y: float) -> tuple[int, int]:
        i = min(max(int(round((x - self.x0) / self.p)), 0), self.nx - 1)
        j = min(max(int(round((y - self.y0) / self.p)), 0), self.ny - 1)
        return i, j

    def net_id(self, net: str) -> int:
        if net not in self.nets:
            self.nets.append(net)
        return self.nets.index(net)

    def _span(self, box, d):
        """Index ranges of nodes whose square comes closer than d to box."""
        h = self.w / 2 + d
        i1 = max(0, int(np.ceil((box[0] - h - self.x0) / self.p - 1e-9)))
        i2 = min(self.nx - 1, int(np.floor((box[2] + h - self.x0) / self.p + 1e-9)))
        j1 = max(0, int(np.ceil((box[1] - h - self.y0) / self.p - 1e-9)))
        j2 = min(self.ny - 1, int(np.floor((box[3] + h - self.y0) / self.p + 1e-9)))
        return i1, i2, j1, j2

    def mark(self, k: int, box, d: float, value: int, only_free: bool = True):
        i1, i2, j1, j2 = self._span(box, d - 1e-6)
        if i1 > i2 or j1 > j2:
            return
        sub = self.owner[k, i1:i2 + 1, j1:j2 + 1]
        if only_free:
            sub[sub == FREE] = value
        else:
            sub[...] = value

    def block_geometry(self):
        """Every drawn Metal3/Metal4 shape (and the cuts landing on them) blocks nearby nodes."""
        for k, layer in enumerate(LAYERS):
            for name, d in ((layer, keep_out(layer)),):
                it = self.cell.begin_shapes_rec(geom.li(self.ly, name))
                while not it.at_end():
                    b = it.shape().bbox().transformed(it.trans())
                    self.mark(k, (b.left * tech.DBU, b.bottom * tech.DBU, b.right * tech.DBU,
                                  b.top * tech.DBU), d, BLOCK)
                    it.next()

    # -- terminal access
    def _local(self, layer: str, box, d: float) -> db.Region:
        sb = geom.dbox(box[0] - d - 3, box[1] - d - 3, box[2] + d + 3, box[3] + d + 3)
        reg = db.Region(self.cell.begin_shapes_rec_touching(geom.li(self.ly, layer), db.DBox(
            sb.left * tech.DBU, sb.bottom * tech.DBU, sb.right * tech.DBU, sb.top * tech.DBU)))
        return reg.merged()

    STACK = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")

    def _trace(self, layer: str, box, win: float = 15.0) -> dict[str, db.Region]:
        """The terminal's own shapes near it per layer (gate poly up to Metal4), flood-filled
        through the cuts from its polygon: a gate pad's net reaches its Metal2/3 via the poly."""
        regs = {L: self._local(L, box, win) for L in self.STACK}
        own = {L: db.Region() for L in self.STACK}
        own[layer] = regs[layer].interacting(db.Region(geom.dbox(*box)))
        for _ in range(6):
            n0 = sum(r.count() for r in own.values())
            for k in range(0, len(self.STACK) - 2, 2):
                lo, cut, hi = self.STACK[k:k + 3]
                c = regs[cut].interacting(own[lo]) + regs[cut].interacting(own[hi])
                own[cut] = c
                own[lo] = regs[lo].interacting(c) + own[lo]
                own[hi] = regs[hi].interacting(c) + own[hi]
                own[lo].merge()
                own[hi].merge()
            if sum(r.count() for r in own.values()) == n0:
                break
        return {L: own[L] for L in CHECKED}

    def _clear(self, layer: str, shapes: list[tuple], own: db.Region | None = None) -> bool:
        """The shapes may touch (merge with) the net's own shapes on this layer, never a
        foreign one; what they merge into must keep the plain space from everything else,
        and the wide-metal space wherever either side is wide (DRC sees no nets)."""
        d = keep_out(layer)
        bb = (min(s[0] for s in shapes), min(s[1] for s in shapes),
              max(s[2] for s in shapes), max(s[3] for s in shapes))
        local = self._local(layer, bb, d)
        probe = db.Region()
        for s in shapes:
            probe.insert(geom.dbox(*s))
        probe.merge()
        touched = local.interacting(probe)
        if layer.startswith("Via"):          # cuts never share: a new cut keeps Vn.b from all
            return local.interacting(probe.sized(tech.to_dbu(d) - 1)).is_empty()
        foreign = touched if own is None or own.is_empty() else touched.not_interacting(own)
        if not foreign.is_empty():
            return False
        rest = local.not_interacting(probe)
        plain = R("M1_b") if layer == "Metal1" else R("Mn_b")
        added = probe - touched               # only what the probe adds can come too close
        if not rest.interacting(added.sized(tech.to_dbu(plain + 0.005) - 1)).is_empty():
            return False
        body = (probe + touched).merged()
        if not touched.is_empty() and body.notch_check(tech.to_dbu(plain)).count():
            return False                      # a step between the probe and its own shape
        # merging into an own narrow track can make it wide: the new wide part keeps Mn.e
        grown = _wide(body, layer) - _wide(touched, layer)
        if not rest.interacting(grown.sized(tech.to_dbu(d) - 1)).is_empty():
            return False
        near = rest.interacting(added.sized(tech.to_dbu(d) - 1))
        return near.is_empty() or (_wide(probe, layer).is_empty() and _wide(near, layer).is_empty())

    def _jog(self, x, y, i, j) -> list[tuple]:
        """Metal3 L from the stack at (x, y) to node (i, j): horizontal at y, then vertical."""
        nx, ny = self.xy(i, j)
        h = self.w / 2
        return [(min(x, nx) - h, y - h, max(x, nx) + h, y + h),
                (nx - h, min(y, ny) - h, nx + h, max(y, ny) + h)]

    def access(self, t: Term, step: float = 0.1, prefer=None) -> Access:
        """Cheapest checked way from terminal t onto a node: a via stack from one of the net's
        own metals near t up to Metal3 (jog to a Metal3 node) or Metal4 (stack on a node column,
        Metal4 jog along it)."""
        nid = self.net_id(t.net)
        owns = {box: self._trace(t.layer, box) for box in (t.box,) + tuple(t.alt)}
        # first the nearest node of each stack position; failing that, its neighbours too
        # (a wide own landing blocks every node around the nearest one)
        for spread in (False, True):
            got = self._try_access(t, owns, nid, step, prefer, spread)
            if got is not None:
                return got
        raise RuntimeError(f"no access for {t.net} at {t.box} ({t.layer})")

    def _has_exit(self, k, i, j, nid) -> bool:
        """The node leads somewhere: a neighbour on its layer or the via to the other is open."""
        steps = [(k, i + 1, j), (k, i - 1, j), (k, i, j + 1), (k, i, j - 1), (1 - k, i, j)]
        return any(0 <= a < self.nx and 0 <= b < self.ny and self.owner[m, a, b] in (FREE, nid)
                   for m, a, b in steps)

    def _try_access(self, t: Term, owns, nid, step, prefer, spread) -> Access | None:
        cands = []
        for box, own in owns.items():
            cx, cy = prefer or ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
            for L in ("Metal1", "Metal2", "Metal3"):
                for poly in own[L].each():
                    self._sample(cands, poly, L, box, cx, cy, step, spread)
        cands.sort()
        for _, x, y, i, j, box, L, k in cands:
            if self.owner[k, i, j] not in (FREE, BLOCK, nid) or not self._has_exit(k, i, j, nid):
                continue
            shapes = self._first_clear(L, x, y, k, i, j, nid, owns[box])
            if shapes is None:
                continue
            self._draw(shapes)
            for s_ in shapes[LAYERS[k]]:
                self.mark(k, s_, R("Mn_b"), nid)
            for s_ in shapes.get(LAYERS[1 - k], []):    # the stack's pass-through landing
                self.mark(1 - k, s_, keep_out(LAYERS[1 - k]), BLOCK)
            self.owner[k, i, j] = nid
            self._free_own(nid, owns[box], x, y)
            return Access(t.net, (k, i, j))
        return None

    def _first_clear(self, L, x, y, k, i, j, nid, own) -> dict | None:
        """The stack + jog at (x, y) in its first shape variant that is clear (None if none)."""
        for shape in ("square", "tall", "wide"):
            shapes = self._stack_shapes(L, x, y, "Metal3" if k == 0 else "Metal4", shape)
            shapes.setdefault(LAYERS[k], []).extend(self._jog(x, y, i, j))
            if any(self.owner[k, a, b] not in (FREE, BLOCK, nid)
                   for a, b in self._nodes_near(shapes[LAYERS[k]])):
                return None
            if all(self._clear(M, s, own.get(M)) for M, s in shapes.items()):
                return shapes
        return None

    def _free_own(self, nid, own, x, y, reach: float = 4.0):
        """Nodes blocked only by the net's own Metal3/Metal4 (e.g. a TopMetal2 landing stack)
        near the access become the net's: a node inside an own shape, or clear of it (a row
        of nodes half over a narrow own track would make it wide, which no one node shows), or
        one touching an own shape that is wide already (a landing stack)."""
        for k, L in enumerate(LAYERS):
            if own.get(L) is None or own[L].is_empty():
                continue
            i1, i2, j1, j2 = self._span((x - reach, y - reach, x + reach, y + reach), 0)
            for i in range(i1, i2 + 1):
                for j in range(j1, j2 + 1):
                    if self.owner[k, i, j] != BLOCK:
                        continue
                    sq = db.Region(geom.dbox(*self.sq(i, j)))
                    if (sq - own[L]).is_empty() or self._clear(L, [self.sq(i, j)]) or (
                            not _wide(own[L].interacting(sq), L).is_empty()
                            and self._clear(L, [self.sq(i, j)], own[L])):
                        self.owner[k, i, j] = nid

    def _stack_shapes(self, layer: str, x: float, y: float, top: str = "Metal3",
                      shape: str = "square") -> dict[str, list]:
        """A stack from `layer` up to `top` centred at (x, y): the bottom metal at the narrow
        stack size (it merges with the terminal), the others holding Mn.d: node-sized squares
        ('square') or narrow bars, vertical ('tall') or horizontal ('wide'), that fit between
        close neighbours; the top metal stays node-sized (the jog is that wide), one cut each."""
        lv, tv = routing.METALS.index(layer), routing.METALS.index(top)
        n = routing.stack_min_size("Metal2", "Metal3")
        bar = up(R("Mn_d") / n)
        size = {"square": (self.w, self.w), "tall": (n, bar), "wide": (bar, n)}[shape]
        out = {}
        for m in routing.METALS[lv:tv + 1]:
            w, h = (n, n) if m == layer else (self.w, self.w) if m == top else size
            x1, y1 = grid(x - w / 2), grid(y - h / 2)
            out[m] = [(x1, y1, round(x1 + w, 6), round(y1 + h, 6))]
        for v in routing.VIAS[lv:tv]:
            c, _ = geom.cut_size_space(v)
            out[v] = [(grid(x - c / 2), grid(y - c / 2), grid(x - c / 2) + c, grid(y - c / 2) + c)]
        return out

    def _sample(self, cands, poly, L, box, cx, cy, step, spread=False):
        """Stack positions inside one own polygon; cost: far from the preferred point, long jog,
        and lower metals (a stack from Metal1 crowds the cell more than one from Metal3)."""
        pb, d = poly.bbox(), tech.DBU
        pen = {"Metal1": 2.0, "Metal2": 1.0}.get(L, 0.0)
        xs = np.arange(pb.left * d, pb.right * d + 1e-9, step)
        i1, i2, _, _ = self._span((pb.left * d, 0, pb.right * d, 0), -self.w / 2)
        xs = np.concatenate([xs, [self.xy(i, 0)[0] for i in range(i1, i2 + 1)]])
        ys = np.arange(pb.bottom * d, pb.top * d + 1e-9, step)
        # the centre lines too: a narrow track only takes a landing centred on it
        xs = np.concatenate([xs, [(pb.left + pb.right) * d / 2]])
        ys = np.concatenate([ys, [(pb.bottom + pb.top) * d / 2]])
        for x in xs:
            for y in ys:
                x_, y_ = grid(x), grid(y)
                if not poly.inside(db.Point(tech.to_dbu(x_), tech.to_dbu(y_))):
                    continue
                i0, j0 = self.nearest(x_, y_)
                around = ((0, 0), (1, 0), (-1, 0), (0, 1), (0, -1)) if spread else ((0, 0),)
                for di, dj in around:
                    i, j = i0 + di, j0 + dj
                    if not (0 <= i < self.nx and 0 <= j < self.ny):
                        continue
                    nxy = self.xy(i, j)
                    cost = abs(x_ - cx) + abs(y_ - cy) + 3 * (abs(nxy[0] - x_) + abs(nxy[1] - y_)) + pen
                    cands.append((cost, x_, y_, i, j, box, L, 0))
                    if abs(nxy[0] - x_) < 1e-6:      # on a node column: straight up to Metal4
                        cands.append((cost + 1.0, x_, y_, i, j, box, L, 1))

    def _nodes_near(self, shapes):
        out = []
        for s in shapes:
            i1, i2, j1, j2 = self._span(s, R("Mn_b") - 1e-6)
            out += [(a, b) for a in range(i1, i2 + 1) for b in range(j1, j2 + 1)]
        return out

    def _draw(self, shapes: dict[str, list]):
        for L, boxes in shapes.items():
            for b in boxes:
                geom.rect(self.cell, L, *b)

    def own(self, net: str, k: int, i: int, j: int):
        """Reserve a node for a net (rings, edge pins)."""
        self.owner[k, i, j] = self.net_id(net)

    # -- search
    def route(self, net: str, accesses: list[Access], extra: set | None = None, hfun=None):
        """Connect the accesses (and any pre-owned `extra` nodes of the net, e.g. its ring,
        reached with the heuristic hfun) into one tree."""
        nid = self.net_id(net)
        tree = set(extra or ())
        todo = [a.node for a in accesses]
        grown = [] if tree else [todo.pop(0)]
        tree.update(grown)
        edges = self.edges.setdefault(net, set())
        while todo:
            src = todo.pop(0)
            if src in tree:
                continue
            path = self._astar(nid, src, tree, grown, hfun)
            if path is None:
                raise RuntimeError(f"router: no path for {net} from {self.xy(src[1], src[2])}")
            for a, b in zip(path, path[1:]):
                edges.add((a, b))
            for n in path:
                self.owner[n] = nid
                tree.add(n)
                grown.append(n)
        self.drawn.setdefault(net, set()).update(tree - set(extra or ()))

    def _astar(self, nid, src, tree, grown, hfun):
        if grown:
            tl = np.array([[t[1], t[2]] for t in grown])
            bx = (tl[:, 0].min(), tl[:, 0].max(), tl[:, 1].min(), tl[:, 1].max())
        else:
            bx = None

        def h(n):
            out = 1e9 if hfun is None else hfun(n)
            if bx is not None:
                out = min(out, max(bx[0] - n[1], 0, n[1] - bx[1]) + max(bx[2] - n[2], 0, n[2] - bx[3]))
            return out

        own = self.owner
        best = {src: 0}
        prev = {}
        q = [(h(src), 0, src)]
        while q:
            _, g, n = heapq.heappop(q)
            if n in tree:
                path = [n]
                while path[-1] != src:
                    path.append(prev[path[-1]])
                return path[::-1]
            if g > best.get(n, 1e18):
                continue
            k, i, j = n
            steps = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                a, b = i + di, j + dj
                if 0 <= a < self.nx and 0 <= b < self.ny:
                    pref = (dj == 0) if k == 0 else (di == 0)
                    steps.append(((k, a, b), 1.0 if pref else 4.0))
            steps.append(((1 - k, i, j), 3.0))
            for m, c in steps:
                o = own[m]
                if o != FREE and o != nid:
                    continue
                ng = g + c
                if ng < best.get(m, 1e18):
                    best[m] = ng
                    prev[m] = n
                    heapq.heappush(q, (ng + h(m), ng, m))
        return None

    def _layer_change(self, *sq):
        """Metal3-Metal4 via at a node; a node inside a landing stack already has its cuts
        (a second, offset array would overlap them)."""
        cuts = self._local("Via3", sq, 0).interacting(db.Region(geom.dbox(*sq)))
        if cuts.is_empty():
            routing.via_stack(self.cell, "Metal3", "Metal4", *sq)
        else:
            geom.rect(self.cell, "Metal3", *sq)
            geom.rect(self.cell, "Metal4", *sq)

    def draw(self):
        """Wires for every routed edge, a landing per node, Via3 where a net changes layer."""
        h = self.w / 2
        for net, nodes in self.drawn.items():
            for n in nodes:
                geom.rect(self.cell, LAYERS[n[0]], *self.sq(n[1], n[2]))
            for a, b in self.edges.get(net, ()):
                if a[0] != b[0]:
                    self._layer_change(*self.sq(a[1], a[2]))
                    continue
                (xa, ya), (xb, yb) = self.xy(a[1], a[2]), self.xy(b[1], b[2])
                geom.rect(self.cell, LAYERS[a[0]], min(xa, xb) - h, min(ya, yb) - h,
                          max(xa, xb) + h, max(ya, yb) + h)


# ---------------------------------------------------------------- parts drawn here

@dataclass
class Part:
    """A drawn part in its own layout: block-level terminals in its coordinates."""
    prim: geom.Primitive
    terms: list[Term]


def _port_terms(terms: list[Term], tracks: dict, ports: list[str]) -> list[Term]:
    """Per port net: its Metal3 track if the cell router made one, else its first terminal."""
    out = []
    for p in ports:
        if p in tracks:
            out.append(Term(p, tracks[p], layer="Metal3"))
        else:
            out += [t for t in terms if t.net == p][:1]
    return out


def _rows_part(name: str, rows, ports: list[str], extra=None) -> Part:
    """Device rows + optional extra terminals (rppd), joined by scm_cells' stub/track router."""
    ly = geom.new_layout()
    cell = ly.create_cell(name)
    terms = scm_cells.stacked_rows(cell, rows)
    terms += scm_cells.dev_terms([d for _, ds in rows for d in ds])
    if extra:
        terms += extra(cell)
    bb = scm_cells.bbox_of(cell)
    tracks = scm_cells.route_nets(cell, terms, grid((bb[1] + bb[3]) / 2))
    return Part(geom.Primitive(ly, cell, "", []), _port_terms(terms, tracks, ports))


def split_dev(name: str, kind: str, w: float, l: float, nf: int, d: str, g: str, s: str) -> list:
    """One schematic device whose W/nf is off the grid as two parallel devices with on-grid
    fingers (LVS adds parallel W): nf-k fingers of w_f and k of w_f + grid, total W exact."""
    g_ = R("grid")
    w_f = round(int(w / nf / g_ + 1e-9) * g_, 6)
    k = int(round((w - nf * w_f) / g_))
    if k == 0:
        return [mos_dev(name, kind, w, l, nf, d, g, s)]
    out = [mos_dev(f"{name}b", kind, round(k * (w_f + g_), 6), l, k, d, g, s)]
    if nf > k:
        out.insert(0, mos_dev(f"{name}a", kind, round((nf - k) * w_f, 6), l, nf - k, d, g, s))
    return out


def input_bias(tag: str) -> Part:
    """scm_input's PMOS bias of one RF side: MPB (m=4, gate PB) over MPS (m=4, gate VSS)."""
    mpb = [d for k in range(4)
           for d in split_dev(f"MPB{k}", "pmos", P("WPU"), P("LP"), NG("WPU"), "G1", "PB", "SP")]
    mps = [d for k in range(4)
           for d in split_dev(f"MPS{k}", "pmos", P("WPSS"), P("LSS"), NG("WPSS"), "SP", "VSS", "VDD")]
    return _rows_part(f"input_bias_{tag}", [("pmos", mpb + mps)], ["G1", "PB", "VDD", "VSS"])


def if_loads() -> Part:
    """scm_mixer's own devices: IF loads MLP/MLN (gate PL), the VCM replica MVP/MVPS/MVN/MVNS,
    and the rppd loads RLP/RLN (IF -> VCMS) right of the rows."""
    n = (split_dev("MVNS", "nmos", P("WSS"), P("LSS"), NG("WSS"), "SVN", "VDD", "VSS")
         + split_dev("MVN", "nmos", P("WU"), P("LM"), NG("WU"), "VREF", "VREF", "SVN"))
    p = (split_dev("MLP", "pmos", P("WPL"), P("LP"), NG("WPL"), "IFP", "PL", "VDD")
         + split_dev("MVPS", "pmos", P("WPSS"), P("LSS"), NG("WPSS"), "SVP", "VSS", "VDD")
         + split_dev("MVP", "pmos", P("WPU"), P("LP"), NG("WPU"), "VREF", "PB", "SVP")
         + split_dev("MLN", "pmos", P("WPL"), P("LP"), NG("WPL"), "IFN", "PL", "VDD"))

    def resistors(cell):
        bb = scm_cells.bbox_of(cell)
        out = []
        x = up(bb[2] + 1.5)
        for net in ("IFP", "IFN"):
            r = scm_cells.place_rppd(cell, P("RLW"), P("RLL"), 8.0, x, bb[1])
            out += [Term(net, r["a"]), Term("VCMS", r["b"]), Term("VSS", r["sub"])]
            x = up(scm_cells.bbox_of(cell)[2] + 1.5)
        return out

    return _rows_part("if_loads", [("nmos", n), ("pmos", p)],
                      ["IFP", "IFN", "PL", "PB", "VREF", "VCMS", "VDD", "VSS"], resistors)


def leaf(prim: geom.Primitive, rename: dict | None = None) -> Part:
    rename = rename or {}
    return Part(prim, [Term(rename.get(p.name, p.name), p.box, layer=p.layer)
                       for p in prim.pins if p.layer in ("Metal1", "Metal2", "Metal3")])


def core_part() -> tuple[Part, scm_core.Core]:
    """The core; its Metal2 pins widened to the whole track they sit on (one net)."""
    c = scm_core.build()
    cell = c.prim.cell
    m2 = db.Region(cell.begin_shapes_rec(geom.li(c.prim.layout, "Metal2"))).merged()
    terms = []
    for p in c.prim.pins:
        if p.layer != "Metal2":
            terms.append(Term(p.name, p.box, layer=p.layer))
            continue
        poly = m2.interacting(db.Region(geom.dbox(*p.box)))
        b = poly.bbox()
        d = tech.DBU
        terms.append(Term(p.name, (b.left * d, b.bottom * d, b.right * d, b.top * d), layer="Metal2"))
    return Part(c.prim, terms), c


# ---------------------------------------------------------------- MIM plates and TopMetal2

def tm_stack_side() -> float:
    return up(max(routing.stack_min_size("Metal3", "TopMetal2"), R("TM2_a")))


def plate_via(cell, plate: tuple) -> tuple[float, float]:
    """TopVia2 stack (TopMetal1 -> TopMetal2) at the plate centre; returns the centre."""
    s = tm_stack_side()
    cx, cy = grid((plate[0] + plate[2]) / 2), grid((plate[1] + plate[3]) / 2)
    routing.via_stack(cell, "TopMetal1", "TopMetal2", cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)
    return cx, cy


def tm2_wire(cell, points):
    routing.wire(cell, "TopMetal2", points, tm_stack_side())


def tm2_landing(cell, x: float, y: float, net: str) -> Term:
    """Metal3 .. TopMetal2 stack centred at (x, y): a Metal3 terminal for the grid router."""
    s = tm_stack_side()
    box = (grid(x - s / 2), grid(y - s / 2), grid(x - s / 2) + s, grid(y - s / 2) + s)
    routing.via_stack(cell, "Metal3", "TopMetal2", *box)
    return Term(net, box, layer="Metal3")


def rf_block(cell, side: float, x: float, y: float, boxes: dict | None = None,
             name: str | None = None) -> tuple[tuple, tuple]:
    """The RF DC block of one side: cap_cmim with MIM lower left at (x, y), its top plate on
    G1 (TopVia2 at the plate centre; the caller runs TopMetal2 from there to a landing) and
    its Metal5 bottom plate on the RF pin (rf_pin, once the block edge is known): the plate's
    substrate C then couples substrate noise into the 50 ohm-driven pin, not into the
    ~550 ohm M1 diode node. For the gain it changes nothing: the 2 pF block is 33 ohm at
    2.4 GHz, so both plates are one node there (reports/scm/rfpath.md, block view: the input
    node carries the plate C either way). Returns (MIM box, plate centre); boxes[name]: the
    cap cell's drawn extent (the block's outline check, outline_findings)."""
    side = tech.on_grid(side)
    _record(boxes, name, scm_cells.add_flat(cell, passives.cap_cmim(side, side), x, y))
    plate = (x, y, x + side, y + side)
    return plate, plate_via(cell, plate)


def rf_pin(cell, plate: tuple, net: str, edge_x: float):
    """Metal5 strip from the bottom plate (under the MIM's middle) out to `edge_x`, stacked up
    to a TopMetal2 pin at the edge."""
    s = tm_stack_side()
    ym = grid((plate[1] + plate[3]) / 2)
    inner = grid((plate[0] + plate[2]) / 2)
    xe = grid(edge_x + s / 2) if edge_x < plate[0] else grid(edge_x - s / 2)
    routing.wire(cell, "Metal5", [(inner, ym), (xe, ym)], s)
    routing.via_stack(cell, "Metal5", "TopMetal2", xe - s / 2, ym - s / 2, xe + s / 2, ym + s / 2)
    geom.pin(cell, "TopMetal2", net, xe - s / 2, ym - s / 2, xe + s / 2, ym + s / 2)


def cap(cell, side: float, x: float, y: float, bot_net: str, tab_left: bool = True,
        boxes: dict | None = None, name: str | None = None) -> tuple:
    """cap_cmim with MIM lower left at (x, y); the Metal5 bottom plate gets a Metal3..Metal5
    tab (left or right, bottom corner).  Returns (tab Term, MIM box); boxes[name]: the cap
    cell's drawn extent (the block's outline check, outline_findings)."""
    side = tech.on_grid(side)
    _record(boxes, name, scm_cells.add_flat(cell, passives.cap_cmim(side, side), x, y))
    enc = up(R("Mim_c"))
    t = node_w() + 0.1
    x_t = grid(x - enc - t) if tab_left else grid(x + side + enc)
    box = (x_t, grid(y - enc), round(x_t + t, 6), round(grid(y - enc) + t, 6))
    routing.via_stack(cell, "Metal3", "Metal5", *box)
    return Term(bot_net, box, layer="Metal3"), (x, y, x + side, y + side)


def _record(boxes: dict | None, name: str | None, placed: scm_cells.Placed) -> None:
    if boxes is not None:
        boxes[name] = placed.bbox


# ---------------------------------------------------------------- floorplan and build

GAP = 6.0          # channel between bands (room for the TopMetal2 landings and the grid)
BAND = 3           # supply ring width in grid nodes


# The table's core_area row (specs/mixer.yaml) as measured here; docs/ports.md says the same.
CORE_AREA_DEFINITION = ("core_area is the block's outline, the bounding box of every shape drawn in "
                        "the block cell: it holds the mixing core with its DC blocks, IF capacitor, "
                        "bias, LO buffer (SCM; the Gilbert cell has none) and offset DAC, and the "
                        "block's pins lie on its edge (the blocks have no pads).")


def _area_mm2(b: tuple) -> float:
    return (b[2] - b[0]) * (b[3] - b[1]) * 1e-6


@dataclass
class Block:
    prim: geom.Primitive
    core_box: tuple            # core guard ring, inner edge (block coordinates): ring_area_mm2
    box: tuple                 # block outline: the table's core_area (area_mm2)
    core: scm_core.Core
    core_offset: tuple
    seconds: float
    placed: dict = field(default_factory=dict)     # part name -> bbox (parts and caps)

    @property
    def area_mm2(self) -> float:
        """The table's core_area (CORE_AREA_DEFINITION): the outline box. Refused (ValueError)
        where the outline is not the block's drawn extent (outline_findings): a part outside
        it, or a box smaller or larger than what is drawn, would misstate the row."""
        found = outline_findings(self)
        if found:
            raise ValueError("block outline is not the drawn block, core_area not measured:\n"
                             + "\n".join(found))
        return _area_mm2(self.box)

    @property
    def ring_area_mm2(self) -> float:
        """The mixing core alone, inside the inner edge of its guard ring (SCM: the mirror
        array; Gilbert: the three core rows). Information only: not the table's core_area."""
        return _area_mm2(self.core_box)


def outline_findings(blk: Block) -> list[str]:
    """Why blk.box is not the outline CORE_AREA_DEFINITION measures (empty: it is): the cell's
    drawn extent must equal it (to one database unit), every placed part and cap lie inside
    it, and every pin lie inside it touching its edge."""
    tol = 1.5 * tech.DBU
    box = blk.box
    bb = blk.prim.cell.dbbox()
    drawn = (bb.left, bb.bottom, bb.right, bb.top)
    out = []
    if any(abs(a - b) > tol for a, b in zip(drawn, box)):
        out.append(f"drawn extent {tuple(round(v, 3) for v in drawn)} is not the outline {box}")
    for name, b in blk.placed.items():
        if not _inside(b, (box[0] - tol, box[1] - tol, box[2] + tol, box[3] + tol)):
            out.append(f"{name} {b} lies outside the outline {box}")
    for name, b in pin_boxes(blk.prim.cell):
        on_edge = (abs(b[0] - box[0]) <= tol or abs(b[2] - box[2]) <= tol
                   or abs(b[1] - box[1]) <= tol or abs(b[3] - box[3]) <= tol)
        if not _inside(b, (box[0] - tol, box[1] - tol, box[2] + tol, box[3] + tol)) or not on_edge:
            out.append(f"pin {name} {b} is not on the outline's edge {box}")
    return out


def pin_boxes(cell: db.Cell) -> list[tuple[str, tuple]]:
    """(net, box um) of every shape on a .pin layer of the cell, named by the text of its
    metal's .text layer that lies on it (geom.pin draws both); '?' where none does."""
    ly = cell.layout()
    names = tech.layers()
    out = []
    for name, (l, d) in names.items():
        if not name.endswith(".pin"):
            continue
        li = ly.find_layer(l, d)
        if li is None:
            continue
        texts = []
        txt = names.get(name[:-4] + ".text")
        lt = ly.find_layer(*txt) if txt else None
        if lt is not None:
            it = cell.begin_shapes_rec(lt)
            while not it.at_end():
                if it.shape().is_text():
                    texts.append((it.shape().text_string, it.trans() * it.shape().text_pos))
                it.next()
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            bb = it.shape().bbox().transformed(it.trans())
            net = next((t for t, pos in texts if bb.contains(pos)), "?")
            out.append((net, (bb.left * tech.DBU, bb.bottom * tech.DBU, bb.right * tech.DBU, bb.top * tech.DBU)))
            it.next()
    return out


class Placer:
    """Flat copies of parts into the top cell; terminals moved along."""

    def __init__(self, cell):
        self.cell = cell
        self.terms: list[Term] = []
        self.boxes: dict[str, tuple] = {}

    def put(self, name: str, part: Part, x: float, y: float, rename=None) -> tuple:
        """Part with its bbox lower left at (x, y); returns (dx, dy)."""
        bb = part.prim.cell.dbbox()
        dx, dy = up(x - bb.left), up(y - bb.bottom)
        scm_cells.add_flat(self.cell, part.prim, dx, dy)
        rename = rename or {}
        for t in part.terms:
            mv = lambda b: (round(b[0] + dx, 6), round(b[1] + dy, 6), round(b[2] + dx, 6), round(b[3] + dy, 6))
            self.terms.append(Term(rename.get(t.net, t.net), mv(t.box), tuple(mv(a) for a in t.alt), t.layer))
        self.boxes[name] = (round(bb.left + dx, 6), round(bb.bottom + dy, 6),
                            round(bb.right + dx, 6), round(bb.top + dy, 6))
        return dx, dy


def _size(part: Part) -> tuple[float, float]:
    b = part.prim.cell.dbbox()
    return b.width(), b.height()


def build(fault: str | None = None) -> Block:
    """The block.  fault: None | 'if_short' | 'lo_gate_open' (planted faults for the tests)."""
    t0 = time.monotonic()
    ly = geom.new_layout()
    top = ly.create_cell(TOP)
    pl = Placer(top)
    core, c = core_part()
    cw, ch = _size(core)
    lob = leaf(scm_cells.lo_buffer())
    ns = leaf(scm_cells.lo_negshift(), {"LON": "LON_S", "LOBN": "LOBN_S"})
    cmfb, bias, dac = leaf(scm_cells.cmfb_ota()), leaf(scm_cells.bias_gen()), leaf(scm_cells.offset_dac())
    ib = {t: input_bias(t) for t in "PN"}
    loads = if_loads()
    side = tech.on_grid(P("WCRF"))
    enc = up(R("Mim_c"))
    col_w = max(_size(ib["P"])[0], side + 2 * enc + node_w() + 0.2)
    # middle band: core over the DAC, the CCB columns either side
    dw, dh = _size(dac)
    mid_h = max(ch + 3.0 + dh, side + 2 * enc)
    y_mid = 0.0
    x_core = col_w + GAP
    pl.put("offset_dac", dac, x_core + (cw - dw) / 2, y_mid)
    cdx, cdy = pl.put("core", core, x_core, y_mid + mid_h - ch)
    x_mid = cdx + (c.inner[0] + c.inner[2]) / 2 + 0.0
    x_mid = round(cdx + scm_core_mid(c), 6)
    caps = {}
    for tag, x in (("P", 0.0), ("N", x_core + cw + GAP)):
        pl.put(f"input_bias_{tag}", ib[tag], x, y_mid, rename={"G1": f"G1{tag}"})
        cx = up(x + (enc + node_w() + 0.2 if tag == "P" else enc))
        caps[tag], (px, py) = rf_block(top, side, cx, up(y_mid + enc), pl.boxes, f"CCB_XIN{tag}")
        # G1 from the top plate: TopMetal2 to a landing in the channel next to the core
        xl = up(x_core - GAP / 2) if tag == "P" else up(x_core + cw + GAP / 2)
        tm2_wire(top, [(px, py), (xl, py)])
        pl.terms.append(tm2_landing(top, xl, py, f"G1{tag}"))
    # top band: XLO | XNS | XLOB, centred on the core
    y_top = up(y_mid + mid_h + GAP)
    bw, bh = _size(lob)
    nw_, nh = _size(ns)
    gap_lob = 10.0                     # room for the LOB TopMetal2 run right of XNS
    span = bw + GAP + nw_ + gap_lob + bw
    x0 = up(x_mid - span / 2)
    dlo = pl.put("XLO", lob, x0, y_top, rename={"IN": "LON", "OUT": "LO"})
    dns = pl.put("XNS", ns, x0 + bw + GAP, y_top)
    dlb = pl.put("XLOB", lob, x0 + bw + GAP + nw_ + gap_lob, y_top, rename={"IN": "LOP", "OUT": "LOB"})
    # bottom band: IF loads | cmfb | bias_gen with CCIF over it
    lw, lh = _size(loads)
    fw, fh = _size(cmfb)
    gw, gh = _size(bias)
    y_bot = up(y_mid - GAP - max(lh, fh, gh))
    xb = up(x_mid - (lw + fw + gw + 2 * GAP) / 2)
    pl.put("if_loads", loads, xb, y_bot)
    pl.put("cmfb_ota", cmfb, xb + lw + GAP, y_bot)
    pl.put("bias_gen", bias, xb + lw + fw + 2 * GAP, y_bot)
    gb = pl.boxes["bias_gen"]
    wif = tech.on_grid(P("WCIF"))
    tab_if, plate_if = cap(top, wif, up((gb[0] + gb[2] - wif) / 2), up(gb[1] + enc + 0.5), "IFN",
                           boxes=pl.boxes, name="CCIF")
    pl.terms.append(tab_if)
    pl.terms += _tm_landings(top, ns, dns, plate_if, pl.boxes["XNS"], gap_lob)
    # outline: everything + channel + the two supply bands and their guard rows
    allb = top.dbbox()
    p_ = up(node_w() + R("Mn_b"))
    ring = (2 * BAND + 2) * p_ + GAP / 2
    box = (grid(allb.left - ring), grid(allb.bottom - ring), up(allb.right + ring), up(allb.top + ring))
    for tag, plate in caps.items():
        rf_pin(top, plate, f"RF{tag}", box[0] if tag == "P" else box[2])
    _tm_edge_pins(top, lob, dlo, dlb, box)
    feeds = ("LO", "LOB", "LON_S", "LOBN_S")
    core_box = pl.boxes["core"]

    def prefer(t):
        if t.net in feeds and t.layer == "Metal2" and _inside(t.box, core_box):
            return (x_mid, (t.box[1] + t.box[3]) / 2)
        return None
    unreached = route_block(top, pl, box, EDGE_PORTS, prefer)
    inner = (c.inner[0] + cdx, c.inner[1] + cdy, c.inner[2] + cdx, c.inner[3] + cdy)
    prim = geom.Primitive(ly, top, reference().read_text(), [])
    blk = Block(prim, inner, box, c, (cdx, cdy), time.monotonic() - t0, pl.boxes)
    blk.unreached = unreached
    blk.terms = pl.terms
    return blk


def route_block(top, pl: Placer, box, edge_ports: list[str], prefer=lambda t: None) -> list[str]:
    """Supply rings, bottom-edge ports and every placed terminal joined on the Metal3/Metal4
    grid; returns what could not be reached (reported, never hidden: LVS then fails).
    prefer(t): an (x, y) the terminal's access should be near, or None."""
    rt = Router(top, box)
    rt.block_geometry()
    extra = _rings(rt)
    edge = _edge_ports(rt, pl, box, edge_ports)
    acc: dict[str, list[Access]] = {}
    unreached: list[str] = []
    for t in sorted(pl.terms, key=lambda t: (t.layer != "Metal1", t.box[2] - t.box[0])):
        try:
            acc.setdefault(t.net, []).append(rt.access(t, prefer=prefer(t)))
        except RuntimeError as e:
            unreached.append(str(e))
    for net in sorted(acc, key=lambda n: (n in ("VDD", "VSS"), len(acc[n]))):
        try:
            rt.route(net, acc[net] + edge.get(net, []), extra.get(net), ring_h(rt, net))
        except RuntimeError as e:
            unreached.append(str(e))
    rt.draw()
    _ring_shapes(rt, top)
    _edge_labels(rt, top, edge)
    return unreached


def scm_core_mid(c: scm_core.Core) -> float:
    """The core's mirror line (P side and N side mirror about it)."""
    return round((c.inner[0] + c.inner[2]) / 2, 6)


def _inside(b, box) -> bool:
    return b[0] >= box[0] and b[2] <= box[2] and b[1] >= box[1] and b[3] <= box[3]


def _plate(part: Part, name: str, d: tuple) -> tuple:
    b = next(p.box for p in part.prim.pins if p.name == name and p.layer == "TopMetal1")
    return (b[0] + d[0], b[1] + d[1], b[2] + d[0], b[3] + d[1])


def _tm_landings(top, ns: Part, dns, plate_if, ns_box, gap_lob) -> list[Term]:
    """XNS's LO / LOB plates and CCIF's top plate down to Metal3 through TopMetal2: LO straight
    down into the channel under XNS, LOB right then down (past LO's run), IFP right of CCIF."""
    s = tm_stack_side()
    y_ch = grid(ns_box[1] - GAP / 2)
    cx, cy = plate_via(top, _plate(ns, "LO", dns))
    tm2_wire(top, [(cx, cy), (cx, y_ch)])
    out = [tm2_landing(top, cx, y_ch, "LO")]
    bx, by = plate_via(top, _plate(ns, "LOB", dns))
    xr = grid(ns_box[2] + gap_lob / 2)
    tm2_wire(top, [(bx, by), (xr, by), (xr, y_ch)])
    out.append(tm2_landing(top, xr, y_ch, "LOB"))
    ix, iy = plate_via(top, plate_if)
    xl = up(plate_if[2] + R("Mim_c") + R("TM1_b") + s / 2 + 0.5)
    tm2_wire(top, [(ix, iy), (xl, iy)])
    out.append(tm2_landing(top, xl, iy, "IFP"))
    return out


def _tm_edge_pins(top, lob: Part, dlo, dlb, box):
    """LO ports on the LO buffers' input MIM top plates: TopMetal2 from the plate centre
    straight to the block's top edge (the RF ports: rf_block)."""
    s = tm_stack_side()
    for d, net in ((dlo, "LON"), (dlb, "LOP")):
        x, y = plate_via(top, _plate(lob, "IN", d))
        tm2_wire(top, [(x, y), (x, box[3] - s / 2)])
        geom.pin(top, "TopMetal2", net, x - s / 2, box[3] - s, x + s / 2, box[3])


def _band_nodes(rt: Router, off: int) -> tuple[set, set]:
    """Ring `off` nodes in from the edge, BAND wide: Metal3 rows (bottom/top) and Metal4
    columns (left/right); returns (band nodes, guard nodes just inside the band)."""
    nx, ny = rt.nx, rt.ny
    lo_i, hi_i, lo_j, hi_j = off, nx - 1 - off, off, ny - 1 - off
    band, guard = set(), set()
    for b in range(BAND):
        for i in range(lo_i, hi_i + 1):
            band |= {(0, i, lo_j + b), (0, i, hi_j - b)}
        for j in range(lo_j, hi_j + 1):
            band |= {(1, lo_i + b, j), (1, hi_i - b, j)}
    for i in range(lo_i + BAND, hi_i - BAND + 1):
        guard |= {(0, i, lo_j + BAND), (0, i, hi_j - BAND)}
    for j in range(lo_j + BAND, hi_j - BAND + 1):
        guard |= {(1, lo_i + BAND, j), (1, hi_i - BAND, j)}
    return band, guard


RING_OFF = {"VSS": 0, "VDD": BAND + 1}


def _rings(rt: Router) -> dict[str, set]:
    out = {}
    for net, off in RING_OFF.items():
        band, guard = _band_nodes(rt, off)
        for n in guard:
            if rt.owner[n] == FREE:
                rt.owner[n] = BLOCK
        for n in band:
            rt.own(net, *n)
        out[net] = band
    return out


def ring_h(rt: Router, net: str):
    """A* heuristic term for the supply nets: grid distance to their ring band."""
    if net not in RING_OFF:
        return None
    off = RING_OFF[net]
    nx, ny = rt.nx, rt.ny

    def h(n):
        _, i, j = n
        return max(0, min(i - off - BAND + 1, nx - off - BAND - i, j - off - BAND + 1, ny - off - BAND - j))
    return h


def _ring_shapes(rt: Router, top):
    """The supply bands as solid Metal3 rows / Metal4 columns, Via3 fields in the corners."""
    for net, off in RING_OFF.items():
        a, b = off, off + BAND - 1
        nx, ny = rt.nx - 1 - off, rt.ny - 1 - off
        box = lambda i1, j1, i2, j2: (rt.sq(i1, j1)[0], rt.sq(i1, j1)[1], rt.sq(i2, j2)[2], rt.sq(i2, j2)[3])
        geom.rect(top, "Metal3", *box(a, a, nx, b))
        geom.rect(top, "Metal3", *box(a, ny - BAND + 1, nx, ny))
        geom.rect(top, "Metal4", *box(a, a, b, ny))
        geom.rect(top, "Metal4", *box(nx - BAND + 1, a, nx, ny))
        for i, j in ((a, a), (a, ny - BAND + 1), (nx - BAND + 1, a), (nx - BAND + 1, ny - BAND + 1)):
            routing.via_stack(top, "Metal3", "Metal4", *box(i, j, i + BAND - 1, j + BAND - 1))
        if net == "VSS":
            geom.pin(top, "Metal3", "VSS", *box(rt.nx // 2, 0, rt.nx // 2 + 2, BAND - 1))


EDGE_PORTS = ["IFP", "IFN", "C0", "C1", "C2", "DS", "D0", "D1", "D2", "D3", "VDD"]


def _edge_ports(rt: Router, pl: Placer, box, ports=None) -> dict[str, list[Access]]:
    """Bottom-edge ports: a Metal4 run from the edge across both supply bands (they are Metal3
    there), owned by the port's net; the router picks it up at its inner end."""
    EDGE_PORTS_ = ports or EDGE_PORTS
    n = len(EDGE_PORTS_)
    i1, i2 = int(rt.nx * 0.2), int(rt.nx * 0.8)
    j_top = 2 * BAND + 2
    out = {}
    for k, net in enumerate(EDGE_PORTS_):
        i = i1 + (i2 - i1) * k // (n - 1)
        chain = [(1, i, j) for j in range(j_top + 1)]
        for c in chain:
            rt.own(net, *c)
        rt.edges.setdefault(net, set()).update(zip(chain, chain[1:]))
        rt.drawn.setdefault(net, set()).update(chain)
        out[net] = [Access(net, chain[-1])]
    rt.edge_pins = {net: (1, i1 + (i2 - i1) * k // (n - 1), 0) for k, net in enumerate(EDGE_PORTS_)}
    return out


def _edge_labels(rt: Router, top, edge):
    for net, (k, i, j) in rt.edge_pins.items():
        geom.pin(top, "Metal4", net, *rt.sq(i, j))


# ---------------------------------------------------------------- planted faults (tests)
# Each works on a copy of the finished block's layout and returns it as a Primitive (the
# layout must stay referenced: a bare klayout Cell does not keep its Layout alive).

def _copy_top(blk: Block) -> geom.Primitive:
    ly = db.Layout()
    ly.dbu = blk.prim.layout.dbu
    top = ly.create_cell(TOP)
    top.copy_tree(blk.prim.cell)
    return geom.Primitive(ly, top, "", [])


def _cut(top: db.Cell, layers, box) -> None:
    for L in layers:
        shapes = top.shapes(geom.li(top.layout(), L))
        reg = db.Region(shapes) - db.Region(geom.dbox(*box))
        shapes.clear()
        shapes.insert(reg)


def open_lo_gate(blk: Block) -> geom.Primitive:
    """The leftmost switch gate column on the core's LO track loses its Via1 landing: that
    TG gate floats (LVS must fail)."""
    out = _copy_top(blk)
    top = out.cell
    core = blk.placed["core"]
    track = next(t.box for t in blk.terms
                 if t.net == "LO" and t.layer == "Metal2" and _inside(t.box, core))
    cuts = db.Region(top.shapes(geom.li(top.layout(), "Via1"))).interacting(db.Region(geom.dbox(*track)))
    x0 = min(c.bbox().left for c in cuts.each()) * tech.DBU
    _cut(top, ["Via1"], (x0 - 0.01, track[1] - 0.01, x0 + 0.5, track[3] + 0.01))
    return out


def poly_too_close(blk: Block, window: float = 6.0) -> geom.Primitive:
    """A window of the core around its first gate finger, with a GatPoly finger added Gat.b
    - 0.05 right of it (DRC must flag Gat.b).  Returns the window's cell (a smaller DRC)."""
    row = blk.core.placements["P"].rows[1]
    dx, dy = blk.core_offset
    x, y1, y2, l = row.gate_x[1] + dx, row.y0 + dy, row.y0 + row.w_f + dy, row.l
    out = _copy_top(blk)
    top = out.cell
    xn = grid(x + l + R("Gat_b") - 0.05)
    geom.rect(top, "GatPoly", xn, y1, xn + l, y2)
    ly = top.layout()
    clip = ly.cell(ly.clip(top.cell_index(), geom.dbox(x - window, y1 - window, x + window, y2 + window)))
    clip.name = f"{TOP}_poly_fault"
    return geom.Primitive(ly, clip, "", [])


def guard_ring_gap(blk: Block) -> geom.Primitive:
    """The core's guard ring (Activ and Metal1) cut open on its left side."""
    out = _copy_top(blk)
    top = out.cell
    x1, y1, x2, y2 = blk.core_box
    ym = (y1 + y2) / 2
    _cut(top, ["Activ", "Metal1"], (x1 - 3.0, ym - 0.5, x1, ym + 0.5))
    return out


def guard_ring_findings(cell: db.Cell, blk: Block) -> list:
    """layout_check's closed-ring test on the core's guard ring (the block's other parts lie
    outside it by design, so only the ring findings count here)."""
    from chirmix.layout import layout_check
    return [f for f in layout_check.check_guard_ring(cell, blk.core_box) if f.check == "guard_ring"]


def write_cell(prim: geom.Primitive, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    prim.write_gds(path)
    return path


# ---------------------------------------------------------------- outputs

def write(blk: Block, out_dir=OUT) -> tuple[Path, Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds, net = out_dir / f"{TOP}.gds", out_dir / f"{TOP}.ref.spice"
    blk.prim.write_gds(gds)
    blk.prim.write_netlist(net)
    return gds, net


def summary(blk: Block, drc=None, lvs=None, out_dir=OUT) -> Path:
    """summary.json for the datasheet: DRC errors, LVS match, the table's core area (the
    outline, CORE_AREA_DEFINITION) and the guard ring's for information, run times."""
    data = {"drc_errors": None if drc is None else drc.total,
            "drc_density_checked": False,
            "lvs_match": None if lvs is None else lvs.match,
            "lvs_reasons": [] if lvs is None else lvs.reasons[:20],
            "unreached_terminals": blk.unreached,
            "core_area_mm2": round(blk.area_mm2, 6),
            "core_area_definition": CORE_AREA_DEFINITION,
            "core_area_limit_mm2": 0.02,
            "ring_area_mm2": round(blk.ring_area_mm2, 6),
            "block_box_um": [round(v, 3) for v in blk.box],
            "ring_box_um": [round(v, 3) for v in blk.core_box],
            "seconds": {"build": round(blk.seconds, 1),
                        "drc": None if drc is None else round(drc.seconds, 1),
                        "lvs": None if lvs is None else round(lvs.seconds, 1)}}
    path = Path(out_dir) / "summary.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n")
    return path


def main() -> int:
    """Build, write, run the kit DRC (--no_density) and LVS, write summary.json and the PNG."""
    from chirmix.layout import picture, verify
    blk = build()
    gds, net = write(blk)
    drc = verify.run_drc(gds, TOP, "layout/scm_block/drc")
    lvs = verify.run_lvs(gds, net, TOP, "layout/scm_block/lvs")
    print(drc.summary())
    print(lvs.summary() if hasattr(lvs, "summary") else lvs)
    print(summary(blk, drc, lvs).read_text())
    picture.save_png(blk.prim.layout, TOP, Path(ROOT) / "reports" / "scm" / "layout.png")
    return 0 if drc.clean and lvs.match else 1


if __name__ == "__main__":
    from chirmix import run_entry
    raise SystemExit(run_entry(main))
