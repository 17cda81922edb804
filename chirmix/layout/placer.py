"""Common-centroid placement of unit MOS devices: a mirror pair (ABBA / ABAB-BABA) and a unit
array for binary-weighted groups, drawn from rules in one guard-ringed cell.

Unit = two gate fingers around their own drain diffusion (S | g | D | g | S); neighbouring
units share the S diffusion, so a row is one Activ strip:

    S  dum  S  A  S  B  S  B  S  A  S  dum  S        (ABBA, one row)

Why fingers of one diffusion rather than one mos() instance per unit: no Activ/well spacing
between units (tighter, identical surroundings for every unit), and the kit's LVS merges the
parallel fingers of a group into one device of W = count x w_unit, which is what we compare.
Consequence: S is shared by construction and G is one poly strap per row, so only
shared=("G", "S") can be drawn; D of every group is its own net and pin.

Floor plan of a row (Activ bottom at y0):
    M2 tracks, one per group, above the gate strap; D columns (Metal1) rise to their group's
      track (Via1); tracks run right to one Metal3 column per group (Via2) = pin D_<name>
    poly gate strap over the gate tops, contacted pad at the left end -> Via1 -> Metal2 G bar
    Activ with one Cont + Metal1 column per diffusion
    S strap (Metal1) under the Activ, joined by a Metal1 S bar at the right of all rows
Array edges: one dummy finger at each row end (gate and outer diffusion on S, poly pad under
the Activ like mos.py) and one dummy row above and below (every finger and diffusion on S,
gate strap tied to the S bar at the right), so every real finger sees the same neighbours.
A tap ring (ptap for nmos, ntap + NWell for pmos) encloses the core; its net is B.
"""
from __future__ import annotations

import math
import random
from dataclasses import dataclass, field

import klayout.db as db

from chirmix.layout import geom, mos, rings, tech

R = tech.rule
FAULTS = (None, "missing_dummy", "ring_gap", "device_outside")


def _up(x: float, step: float | None = None) -> float:
    step = step or R("grid")
    return round(math.ceil(round(x / step, 6)) * step, 6)


# ---------------------------------------------------------------- placement (pure grid logic)

def _cost(grid, n_groups, px, py):
    """Centroid term (um^2, dominant) + same-group neighbours (spread the groups out)."""
    rows, cols = len(grid), len(grid[0])
    cx, cy = (cols - 1) / 2 * px, (rows - 1) / 2 * py
    sx = [0.0] * (n_groups + 1)
    sy = [0.0] * (n_groups + 1)
    n = [0] * (n_groups + 1)
    adj = 0
    for r in range(rows):
        for c in range(cols):
            g = grid[r][c]
            sx[g] += c * px
            sy[g] += r * py
            n[g] += 1
            if c + 1 < cols and grid[r][c + 1] == g:
                adj += 1
            if r + 1 < rows and grid[r + 1][c] == g:
                adj += 1
    err = sum((sx[g] / n[g] - cx) ** 2 + (sy[g] / n[g] - cy) ** 2 for g in range(n_groups + 1) if n[g])
    return 1000.0 * err + adj


def interdigitate(counts: list[int], rows: int, cols: int, px: float = 1.0, py: float = 1.0,
                  starts: int = 8) -> list[list[int | None]]:
    """Assign counts[g] cells of a rows x cols grid to group g (None = filler unit) so that
    every group's centroid is as close to the grid centre as the counts allow, then with as
    few same-group neighbours as possible. px/py: physical cell pitch (the x and y pitches
    differ, so the centroid is weighed in um). Deterministic: seeded multi-start pair swaps."""
    n = sum(counts)
    if n > rows * cols:
        raise ValueError(f"{n} units do not fit a {rows} x {cols} grid")
    filler = len(counts)
    cells = [g for g, k in enumerate(counts) for _ in range(k)] + [filler] * (rows * cols - n)
    best, best_cost = None, float("inf")
    rng = random.Random(0)
    for s in range(starts):
        flat = cells[:]
        if s:
            rng.shuffle(flat)
        grid = [flat[r * cols:(r + 1) * cols] for r in range(rows)]
        cost = _cost(grid, filler, px, py)
        improved = True
        while improved:
            improved = False
            for i in range(rows * cols):
                for j in range(i + 1, rows * cols):
                    (ri, ci), (rj, cj) = divmod(i, cols), divmod(j, cols)
                    if grid[ri][ci] == grid[rj][cj]:
                        continue
                    grid[ri][ci], grid[rj][cj] = grid[rj][cj], grid[ri][ci]
                    c2 = _cost(grid, filler, px, py)
                    if c2 < cost - 1e-9:
                        cost, improved = c2, True
                    else:
                        grid[ri][ci], grid[rj][cj] = grid[rj][cj], grid[ri][ci]
        if cost < best_cost - 1e-9:
            best, best_cost = [row[:] for row in grid], cost
    return [[None if g == filler else g for g in row] for row in best]


# ---------------------------------------------------------------- record of a drawn array

@dataclass
class RowRecord:
    y0: float                 # Activ bottom
    w_f: float                # Activ height = finger width
    gate_x: list[float]       # left edge of every poly finger, left to right
    l: float
    dummy_row: bool           # every finger is a dummy
    # indices into gate_x of the dummies (all of them in a dummy row, the two ends otherwise)
    dummy_fingers: list[int] = field(default_factory=list)


@dataclass
class Placement:
    names: list[str]
    counts: list[int]
    grid: list[list[int | None]]          # rows (bottom to top) of group index / None = filler
    unit_xy: dict                         # (row, col) of grid -> (x, y) um of the unit's centre
    rows: list[RowRecord]                 # drawn rows incl. dummy rows, bottom to top
    pitch: tuple[float, float]            # unit pitch (x, y) um
    ring: rings.RingBoxes | None = None

    @property
    def centre(self) -> tuple[float, float]:
        pts = list(self.unit_xy.values())
        return (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))

    def pattern(self) -> list[str]:
        """Rows top to bottom as letters ('.' = filler): the names' first letters when those
        are unique, else A, B, C ... by group index."""
        first = [n[0] for n in self.names]
        tags = first if len(set(first)) == len(first) else [chr(ord("A") + i) for i in range(len(first))]
        return ["".join("." if g is None else tags[g] for g in row) for row in reversed(self.grid)]


def centroids(p: Placement) -> dict[str, tuple[float, float]]:
    """Centroid (um) of each group's units, from the placement."""
    out = {}
    for g, name in enumerate(p.names):
        pts = [p.unit_xy[rc] for rc in p.unit_xy if p.grid[rc[0]][rc[1]] == g]
        out[name] = (sum(x for x, _ in pts) / len(pts), sum(y for _, y in pts) / len(pts))
    return out


def centroid_errors(p: Placement) -> dict[str, float]:
    """Distance (um) of each group's centroid from the centre of the unit grid."""
    cx, cy = p.centre
    return {n: math.hypot(x - cx, y - cy) for n, (x, y) in centroids(p).items()}


# ---------------------------------------------------------------- drawing

@dataclass
class _Plan:
    """Row dimensions from the rules (um, relative to the row's Activ lower left)."""
    geo: mos.MosGeometry
    n_fingers: int            # incl. the two end dummies
    x_gate: list[float]
    x_act: float
    centres: list[float]      # Cont column centre per diffusion
    gap_b: float
    yt0: float
    yt1: float
    s_bot: float
    s_top: float
    col_lo: float
    col_hi: float
    track_y: list[float]      # bottom of each group's M2 track
    track_w: float
    bottom: float
    top: float

    @property
    def pad(self) -> float:
        return R("Cnt_a") + 2 * R("Cnt_d")


def _plan(w_f, l, cols, n_groups, i_ma) -> _Plan:
    geo = mos.geometry(w_f, l, 2, i_ma)
    a, c, d, e, f = R("Cnt_a"), R("Cnt_c"), R("Cnt_d"), R("Cnt_e"), R("Cnt_f")
    n = 2 * cols + 2
    x_gate = [round(geo.sd_end + k * geo.pitch, 6) for k in range(n)]
    x_act = round(2 * geo.sd_end + n * l + (n - 1) * geo.sd_in, 6)
    centres = ([geo.sd_end - f - a / 2]
               + [round(x_gate[k - 1] + l + geo.sd_in / 2, 6) for k in range(1, n)]
               + [round(x_act - geo.sd_end + f + a / 2, 6)])
    m1b, m1c1 = R("M1_b"), R("M1_c1")
    col_lo, col_hi = round(c - m1c1, 6), round(w_f - c + m1c1, 6)
    gap_b = _up(max(R("Gat_d"), e - d, m1b - col_lo))
    yt0 = _up(w_f + max(R("Gat_d"), e - d, R("Gat_c") + R("Gat_b")))
    pad = a + 2 * d
    yt1 = round(yt0 + pad, 6)
    s_top = round(col_lo - m1b, 6)
    s_bot = round(s_top - geo.strap_w, 6)
    # M2 track wide enough to enclose a Via1 on all sides; its M1 landing is the same square
    tw = _up(max(R("Mn_a"), R("V1_a") + 2 * R("V1_c1"), R("V1_a") + 2 * R("Mn_c")), 2 * R("grid"))
    t0 = round(yt1 + m1b, 6)     # via landings clear the gate pads' Metal1
    track_y = [round(t0 + k * (tw + R("Mn_b")), 6) for k in range(n_groups)]
    bottom = min(s_bot, round(-gap_b - pad, 6))
    top = round(track_y[-1] + tw, 6)
    return _Plan(geo, n, x_gate, x_act, centres, gap_b, yt0, yt1, s_bot, s_top, col_lo, col_hi,
                 track_y, tw, bottom, top)


def _draw_row(cell, P: _Plan, y0, units, dummy_row, x_sbar, x_gbar, fault_no_left_dummy=False):
    """One Activ strip. units: group index / None per unit (ignored for a dummy row).
    Returns (RowRecord, {group: [D column centre x]}, gate pad box or None)."""
    a, c, d = R("Cnt_a"), R("Cnt_c"), R("Cnt_d")
    m1b, g = R("M1_b"), R("grid")
    geo, l, w_f, n = P.geo, P.geo.l, P.geo.w_f, P.n_fingers
    Y = lambda v: round(y0 + v, 6)
    geom.rect(cell, "Activ", 0, y0, P.x_act, Y(w_f))
    # nets per diffusion: ("S",) or ("D", group)
    nets = []
    for j in range(n + 1):
        m = j - 1                           # index among the real diffusions 0..2*cols
        if dummy_row or j == 0 or j == n or m % 2 == 0:
            nets.append(None)
        else:
            nets.append(units[(m - 1) // 2])
            if nets[-1] is None:            # filler unit: its drain is tied to S
                nets[-1] = "fill"
    cols_x, d_cols = [], {}
    for j, (cx, net) in enumerate(zip(P.centres, nets)):
        geom.cut_array(cell, "Cont", cx - a / 2 - c, y0, cx + a / 2 + c, Y(w_f), enclosure=c)
        x1 = round(cx - geo.col_w / 2, 6)
        x2 = round(x1 + geo.col_w, 6)
        cols_x.append((x1, x2))
        if net is None or net == "fill":
            geom.rect(cell, "Metal1", x1, Y(P.s_bot), x2, Y(P.col_hi))
        else:
            d_cols.setdefault(net, []).append(cx)
            ty = P.track_y[net]
            geom.rect(cell, "Metal1", x1, Y(P.col_lo), x2, Y(ty + P.track_w))
            h = P.track_w / 2
            geom.rect(cell, "Metal1", cx - h, Y(ty), cx + h, Y(ty + P.track_w))
            geom.cut_array(cell, "Via1", cx - h, Y(ty), cx + h, Y(ty + P.track_w), enclosure=R("V1_c1"))
    # S strap under the row, to the S bar
    geom.rect(cell, "Metal1", cols_x[0][0], Y(P.s_bot), x_sbar[1], Y(P.s_top))

    dummies = list(range(n)) if dummy_row else [0, n - 1]
    for k in range(n):
        if fault_no_left_dummy and k == 0:
            continue                        # planted: the left edge dummy finger is missing
        end_dummy = not dummy_row and k in (0, n - 1)
        y_lo = -P.gap_b if end_dummy else -R("Gat_c")
        y_hi = w_f + R("Gat_c") if end_dummy else P.yt1
        geom.rect(cell, "GatPoly", P.x_gate[k], Y(y_lo), P.x_gate[k] + l, Y(y_hi))

    pad = P.pad
    gate_pad = None
    if dummy_row:
        # gate strap to a pad right of the last column, merged into the S bar
        px1 = x_sbar[0]
        geom.rect(cell, "GatPoly", P.x_gate[0], Y(P.yt0), px1 + pad, Y(P.yt1))
        geom.cut_array(cell, "Cont", px1, Y(P.yt0), px1 + pad, Y(P.yt1), enclosure=d)
        geom.rect(cell, "Metal1", px1, Y(P.yt0), px1 + pad, Y(P.yt1))
    else:
        px1 = x_gbar[0]
        geom.rect(cell, "GatPoly", px1, Y(P.yt0), P.x_gate[n - 2] + l, Y(P.yt1))
        geom.cut_array(cell, "Cont", px1, Y(P.yt0), px1 + pad, Y(P.yt1), enclosure=d)
        geom.rect(cell, "Metal1", px1, Y(P.yt0), px1 + pad, Y(P.yt1))
        geom.cut_array(cell, "Via1", px1, Y(P.yt0), px1 + pad, Y(P.yt1), enclosure=R("V1_c1"))
        gate_pad = (px1, Y(P.yt0), px1 + pad, Y(P.yt1))
        # end dummies: gate pad under the Activ, tied to the S strap and the S columns beside
        for k in (0, n - 1):
            pw = max(l, pad)
            qx1 = math.floor(round(P.x_gate[k] + l / 2 - pw / 2, 6) / g + 1e-9) * g
            qx2 = round(qx1 + pw, 6)
            py2, py1 = -P.gap_b, round(-P.gap_b - pad, 6)
            geom.rect(cell, "GatPoly", qx1, Y(py1), qx2, Y(py2))
            geom.cut_array(cell, "Cont", qx1, Y(py1), qx2, Y(py2), enclosure=d)
            lo = min(py1, P.s_bot)
            for ci in (k, k + 1):
                cx1, cx2 = cols_x[ci]
                geom.rect(cell, "Metal1", min(cx1, qx1), Y(lo), max(cx2, qx2), Y(py2))
    rec = RowRecord(y0=y0, w_f=w_f, gate_x=list(P.x_gate), l=l, dummy_row=dummy_row,
                    dummy_fingers=dummies)
    return rec, d_cols, gate_pad


def _netlist(name, kind, names, counts, fill, w_unit, l, dummy_w, shared) -> str:
    model = mos.MODELS[kind]
    ports = " ".join(f"D_{n}" for n in names) + " G S B"
    lines = [f".subckt {name} {ports}"]
    for n, k in zip(names, counts):
        lines.append(f"M{n} D_{n} G S B {model} w={k * w_unit:g}u l={l:g}u ng={2 * k} m=1")
    if fill:
        lines.append(f"MFILL S G S B {model} w={fill * w_unit:g}u l={l:g}u ng={2 * fill} m=1")
    # every edge dummy has gate, drain and source on S: the kit merges them into one device
    lines.append(f"MDUM S S S B {model} w={dummy_w:g}u l={l:g}u m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def unit_array(kind: str = "nmos", counts=(1, 1, 2, 4), names=None, w_unit: float = 1.0,
               l: float = 0.13, rows: int | None = None, cols: int | None = None,
               dummy_rows: bool = True, shared=("G", "S"), i_ma: float | None = None,
               name: str | None = None, fault: str | None = None, layout=None):
    """Common-centroid unit array: group g gets counts[g] units of width w_unit (two fingers of
    w_unit/2), interdigitated on a rows x cols grid (default: near-square in um, fillers only
    when the counts leave no exact grid), edge dummies, tap ring (net B).
    Pins: D_<name> (Metal3) per group, G (Metal2), S (Metal1), B (ring, Metal1).
    fault (for layout_check tests; the netlist still describes the intended array):
      "missing_dummy" -- the left dummy finger of the first real row is not drawn,
      "ring_gap" -- a slot through the guard ring's Activ/Metal1/Cont on the left side,
      "device_outside" -- an extra transistor (Activ + GatPoly) outside the ring.
    Returns (Primitive, Placement)."""
    if kind not in mos.MODELS:
        raise ValueError(f"kind must be one of {list(mos.MODELS)}")
    if set(shared) != {"G", "S"}:
        raise NotImplementedError("units share S diffusions and a per-row gate strap: only "
                                  "shared=('G', 'S') can be drawn (separate gates need per-unit gate routing)")
    if fault not in FAULTS:
        raise ValueError(f"fault must be one of {FAULTS}")
    counts = list(counts)
    names = list(names or [chr(ord("A") + i) for i in range(len(counts))])
    if len(names) != len(counts) or min(counts) < 1:
        raise ValueError("one name and a count >= 1 per group")
    w_f = round(w_unit / 2, 6)
    if abs(w_f / R("grid") - round(w_f / R("grid"))) > 1e-6:
        raise ValueError(f"w_unit/2 = {w_f} um is off the {R('grid')} um grid")
    n = sum(counts)
    P0 = _plan(w_f, l, 1, len(counts), i_ma)
    px = 2 * P0.geo.pitch
    py_est = P0.top - P0.bottom + 1.0
    if rows is None and cols is None:
        # exact grids first (no fillers), then the most square one in um
        opts = [(r, -(-n // r)) for r in range(1, n + 1)]
        rows, cols = min(opts, key=lambda rc: (rc[0] * rc[1] - n, abs(math.log(rc[1] * px / (rc[0] * py_est)))))
    elif cols is None:
        cols = -(-n // rows)
    elif rows is None:
        rows = -(-n // cols)
    P = _plan(w_f, l, cols, len(counts), i_ma)
    space = max(R("M1_b"), R("Mn_b"), R("Gat_b"))
    row_pitch = _up(P.top - P.bottom + space)
    grid = interdigitate(counts, rows, cols, px, row_pitch)
    fill = rows * cols - n

    name = name or _cell_name(kind, counts, w_unit, l, rows, cols, fault)
    ly = layout or geom.new_layout()
    cell = ly.create_cell(name)

    pad = P.pad
    m1b = R("M1_b")
    last = P.centres[-1] + P.geo.col_w / 2
    x_sbar = (_up(last + m1b), _up(last + m1b) + pad)
    gx2 = round(P.centres[0] - P.geo.col_w / 2 - m1b, 6)
    x_gbar = (round(gx2 - pad, 6), gx2)

    drawn = ([None] if dummy_rows else []) + list(range(rows)) + ([None] if dummy_rows else [])
    recs, unit_xy, tracks, gate_pads = [], {}, {}, []
    for i, r in enumerate(drawn):
        y0 = round(i * row_pitch - P.bottom, 6)
        units = grid[r] if r is not None else None
        rec, d_cols, gpad = _draw_row(cell, P, y0, units, r is None, x_sbar, x_gbar,
                                      fault_no_left_dummy=(fault == "missing_dummy" and r == 0))
        recs.append(rec)
        if r is None:
            continue
        gate_pads.append(gpad)
        for c_ in range(cols):
            unit_xy[(r, c_)] = (P.centres[2 + 2 * c_], round(y0 + P.geo.w_f / 2, 6))
        for gi, xs in d_cols.items():
            if gi == "fill":
                continue
            tracks.setdefault(gi, []).append((min(xs), round(y0 + P.track_y[gi], 6)))

    # G bar (Metal2) over the gate pads of the real rows
    gy1, gy2 = gate_pads[0][1], gate_pads[-1][3]
    gy2 = max(gy2, _up(gy1 + R("Mn_d") / pad))          # Mn.d minimum area with one row
    geom.rect(cell, "Metal2", x_gbar[0], gy1, x_gbar[1], gy2)
    # S bar (Metal1) through every row's S strap
    sy1 = round(recs[0].y0 + P.s_bot, 6)
    sy2 = round(recs[-1].y0 + (P.yt1 if dummy_rows else P.s_top), 6)
    geom.rect(cell, "Metal1", x_sbar[0], sy1, x_sbar[1], sy2)
    # D tracks (Metal2) to one Metal3 column per group
    w3 = _up(max(R("Mn_a"), R("Vn_a") + 2 * R("Vn_c1")), 2 * R("grid"))
    pins = []
    for gi in range(len(counts)):
        x3 = round(x_sbar[1] + R("Mn_b") + gi * (w3 + R("Mn_b")), 6)
        ys = []
        for xl, ty in tracks.get(gi, []):
            geom.rect(cell, "Metal2", round(xl - P.track_w / 2, 6), ty, x3 + w3, ty + P.track_w)
            geom.rect(cell, "Metal3", x3, ty, x3 + w3, ty + P.track_w)
            geom.cut_array(cell, "Via2", x3, ty, x3 + w3, ty + P.track_w, enclosure=R("Vn_c1"))
            ys.append(ty)
        y3 = max(max(ys) + P.track_w, _up(min(ys) + R("Mn_d") / w3))   # Mn.d minimum area
        geom.rect(cell, "Metal3", x3, min(ys), x3 + w3, y3)
        pins.append(geom.pin(cell, "Metal3", f"D_{names[gi]}", x3, min(ys), x3 + w3, y3))
    pins.append(geom.pin(cell, "Metal2", "G", x_gbar[0], gy1, x_gbar[1], gy2))
    pins.append(geom.pin(cell, "Metal1", "S", x_sbar[0], sy1, x_sbar[1], sy2))

    if kind == "pmos":
        ps = max(R("pSD_c"), R("pSD_i"))
        for rec in recs:
            geom.rect(cell, "pSD", -ps, rec.y0 - ps, P.x_act + ps, rec.y0 + rec.w_f + ps)

    # guard ring around everything drawn so far
    core = cell.dbbox()
    margin = _up(max(R("pSD_i"), R("pSD_j")) + R("pSD_c") + R("pSD_d") + R("NW_c"))
    box = (core.left - margin, core.bottom - margin, core.right + margin, core.top + margin)
    ring = rings.tap_ring(cell, box, "ptap" if kind == "nmos" else "ntap", net="B")
    pins.append(ring.pin)
    if fault == "ring_gap":
        gy = (ring.inner[1] + ring.inner[3]) / 2
        slot = geom.dbox(ring.outer[0] - 1, gy - 0.5, ring.inner[0], gy + 0.5)
        for lay in ("Activ", "Metal1", "Cont", "pSD"):
            idx = geom.li(ly, lay)
            reg = (db.Region(cell.shapes(idx)) - db.Region(slot)).merged()
            cell.shapes(idx).clear()
            cell.shapes(idx).insert(reg)
    if fault == "device_outside":
        x = ring.outer[2] + 2.0
        geom.rect(cell, "Activ", x, 0, x + 1.0, w_f)
        geom.rect(cell, "GatPoly", x + 0.4, -R("Gat_c"), x + 0.4 + l, w_f + R("Gat_c"))

    n_dummy_fingers = 2 * rows + (2 * (2 * cols + 2) if dummy_rows else 0)
    text = _netlist(name, kind, names, counts, fill, w_unit, l, round(n_dummy_fingers * w_f, 6), shared)
    placement = Placement(names=names, counts=counts, grid=grid, unit_xy=unit_xy, rows=recs,
                          pitch=(px, row_pitch), ring=ring)
    return geom.Primitive(layout=ly, cell=cell, netlist=text, pins=pins), placement


def mirror_pair(kind: str = "nmos", w_unit: float = 1.0, l: float = 0.13, units: int = 2,
                rows: int = 1, names=("A", "B"), **kw):
    """Current-mirror pair: two devices of `units` units each, common centroid (ABBA in one
    row, ABAB/BABA in two), shared G and S, pins D_A, D_B, G, S, B. Returns (Primitive, Placement)."""
    return unit_array(kind, counts=[units, units], names=list(names), w_unit=w_unit, l=l,
                      rows=rows, name=kw.pop("name", None) or _cell_name(kind, [units, units], w_unit, l, rows,
                                                                       None, kw.get("fault"), "pair"), **kw)


def _cell_name(kind, counts, w_unit, l, rows, cols, fault, base="arr") -> str:
    um = lambda v: f"{v:g}".replace(".", "p")
    s = f"{base}_{kind}_c{'_'.join(map(str, counts))}_w{um(w_unit)}_l{um(l)}_r{rows or 'a'}"
    return s + (f"_{fault}" if fault else "")
