"""Closed-form checks of the extraction: structures drawn here (GDS under build/extract/validate),
extracted by rc.extract (own connectivity, no devices), compared with the formula built from
the same kit tables.  A wrong table value or a wrong geometry step shows as a miss.

    long Metal1 wire     R = Rs L / W (exact), C = A Ca + P Cf (exact, isolated)
    Metal2 plate         C = A Ca + P Cf (exact)
    two Metal1 lines     coupling = c(s) L, c(s) = value / (s + offset) / 2   (tol 1 %)
    Via1 chain           R = N RPV + sum of Rs l / W over the wire pieces   (tol 1 %)

`python -m chirmix.extract.validate` prints the table; tests/test_extract.py asserts it.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from chirmix import BUILD
from chirmix.extract import caps as capmod, kit_tables, rc
from chirmix.layout import tech

OUT = BUILD / "extract" / "validate"


@dataclass
class Check:
    name: str
    ours: float
    expected: float
    rel_tol: float
    unit: str

    @property
    def error(self) -> float:
        return abs(self.ours - self.expected) / abs(self.expected)

    @property
    def ok(self) -> bool:
        return self.error <= self.rel_tol

    def row(self) -> str:
        return (f"{self.name:34s} {self.ours:12.5g} {self.expected:12.5g} {self.unit:4s} "
                f"{self.error * 100:8.4f} % (tol {self.rel_tol * 100:g} %) {'ok' if self.ok else 'FAIL'}")


def _um(v: float) -> int:
    return tech.to_dbu(v)


def _new(name: str):
    ly = db.Layout()
    ly.dbu = tech.DBU
    return ly, ly.create_cell(name)


def _box(ly, cell, layer: str, x0, y0, x1, y1):
    cell.shapes(ly.layer(*tech.layer(layer))).insert(db.Box(_um(x0), _um(y0), _um(x1), _um(y1)))


def _label(ly, cell, layer: str, text: str, x, y):
    cell.shapes(ly.layer(*tech.layer(f"{layer}.text"))).insert(db.Text(text, _um(x), _um(y)))


def _save(ly, name: str) -> Path:
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{name}.gds"
    ly.write(str(path))
    return path


def resistance(nw, a: int, b: int) -> float:
    """Two-terminal resistance between nodes a and b of a NetNetwork (nodal analysis)."""
    roots = sorted({nw.find(k) for k in nw.nodes})
    idx = {r: i for i, r in enumerate(roots)}
    n = len(roots)
    G = np.zeros((n, n))
    for p, q, r in nw.resistors:
        i, j = idx[nw.find(p)], idx[nw.find(q)]
        if i != j:
            G[i, i] += 1 / r
            G[j, j] += 1 / r
            G[i, j] -= 1 / r
            G[j, i] -= 1 / r
    ia, ib = idx[nw.find(a)], idx[nw.find(b)]
    keep = [i for i in range(n) if i != ib]           # node b grounded
    I = np.zeros(n)
    I[ia] = 1.0
    v = np.linalg.lstsq(G[np.ix_(keep, keep)], I[keep], rcond=None)[0]
    return float(v[keep.index(ia)])


def wire(t: kit_tables.Tables, length=200.0, width=0.5) -> list[Check]:
    ly, c = _new("val_wire")
    _box(ly, c, "Metal1", 0, 0, length, width)
    _label(ly, c, "Metal1", "W", 0, width / 2)
    _label(ly, c, "Metal1", "W", length, width / 2)     # second terminal
    ex = rc.extract(_save(ly, "val_wire"), "val_wire", r_nets=["W"], tables=t)
    nw = ex.networks["W"]
    far = nw.nearest(length, width / 2)
    ref = kit_tables.load()   # the formula always uses the kit's true values
    r_exp = ref.sheet_ohm["Metal1"] * length / width
    c_exp = length * width * ref.area_f["Metal1"] + 2 * (length + width) * ref.fringe_f["Metal1"]
    return [Check("Metal1 wire R", resistance(nw, nw.port_node, far), r_exp, 1e-6, "ohm"),
            Check("Metal1 wire C", ex.total_cap()["W"], c_exp, 1e-6, "F")]


def plate(t: kit_tables.Tables, side=20.0) -> list[Check]:
    ly, c = _new("val_plate")
    _box(ly, c, "Metal2", 0, 0, side, side)
    _label(ly, c, "Metal2", "P", side / 2, side / 2)
    ex = rc.extract(_save(ly, "val_plate"), "val_plate", tables=t)
    ref = kit_tables.load()
    c_exp = side * side * ref.area_f["Metal2"] + 4 * side * ref.fringe_f["Metal2"]
    return [Check("Metal2 plate C", ex.total_cap()["P"], c_exp, 1e-6, "F")]


def parallel_lines(t: kit_tables.Tables, spacing: float, length=100.0, width=0.3) -> list[Check]:
    name = f"val_lines_{int(round(spacing * 1000))}"
    ly, c = _new(name)
    _box(ly, c, "Metal1", 0, 0, length, width)
    _box(ly, c, "Metal1", 0, width + spacing, length, 2 * width + spacing)
    _label(ly, c, "Metal1", "A", 1, width / 2)
    _label(ly, c, "Metal1", "B", 1, 1.5 * width + spacing)
    ex = rc.extract(_save(ly, name), name, tables=t)
    cc = capmod.pair_matrix(ex.caps).get(("A", "B"), 0.0)
    ref = kit_tables.load()
    return [Check(f"Metal1 coupling at s={spacing:g} um", cc, ref.coupling_per_um("Metal1", spacing) * length,
                  0.01, "F")]


def via_chain(t: kit_tables.Tables, n_links=10, pitch=2.0, width=0.5) -> list[Check]:
    """Alternating Metal1 / Metal2 pieces along x, one Via1 cut at every joint."""
    ly, c = _new("val_chain")
    cut = tech.rule("V1_a")
    enc = max(tech.rule("V1_c1"), tech.rule("M2_c1") if "M2_c1" in tech.rules() else 0.0, 0.05)
    xs = [i * pitch for i in range(n_links + 1)]            # via centres
    for i in range(n_links + 2):                            # pieces between/around vias
        x0 = (xs[i - 1] if i > 0 else xs[0] - pitch / 2) - cut / 2 - enc
        x1 = (xs[i] if i <= n_links else xs[-1] + pitch / 2) + cut / 2 + enc
        _box(ly, c, "Metal1" if i % 2 == 0 else "Metal2", x0, 0, x1, width)
    for x in xs:
        _box(ly, c, "Via1", x - cut / 2, width / 2 - cut / 2, x + cut / 2, width / 2 + cut / 2)
    _label(ly, c, "Metal1", "CH", xs[0] - pitch / 2 + 0.01, width / 2)
    end_layer = "Metal1" if (n_links + 1) % 2 == 0 else "Metal2"
    _label(ly, c, end_layer, "CH", xs[-1] + pitch / 2 - 0.01, width / 2)
    ex = rc.extract(_save(ly, "val_chain"), "val_chain", r_nets=["CH"], tables=t)
    nw = ex.networks["CH"]
    # far end: the last piece's far edge, on its own layer (the network picks the nearest node)
    far = nw.nearest(xs[-1] + pitch / 2, width / 2)
    ref = kit_tables.load()
    # current runs from the label along piece 0 to via 0, via centre to via centre on the
    # inner pieces, from the last via to the far node on the last piece
    first = xs[0] - (xs[0] - pitch / 2 + 0.01)
    far_x = nw.nodes[far][0]
    inner = [(("Metal2" if i % 2 else "Metal1"), pitch) for i in range(1, n_links + 1)]
    last_layer = "Metal1" if (n_links + 1) % 2 == 0 else "Metal2"
    r_exp = (len(xs) * ref.via_ohm["Via1"] + ref.sheet_ohm["Metal1"] * first / width
             + sum(ref.sheet_ohm[m] * l / width for m, l in inner)
             + ref.sheet_ohm[last_layer] * (far_x - xs[-1]) / width)
    return [Check(f"Via1 chain ({len(xs)} cuts) R", resistance(nw, nw.port_node, far), r_exp, 0.01, "ohm")]


def run_all(t: kit_tables.Tables | None = None) -> list[Check]:
    t = t or kit_tables.load()
    return (wire(t) + plate(t) + parallel_lines(t, 0.3) + parallel_lines(t, 1.0) + via_chain(t))


def main() -> int:
    checks = run_all()
    print(f"{'check':34s} {'ours':>12s} {'closed form':>12s}")
    for c in checks:
        print(c.row())
    return 0 if all(c.ok for c in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
