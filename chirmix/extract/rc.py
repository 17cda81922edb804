"""Parasitic R and C extraction of a flat cell, written as a SPICE subckt the benches simulate.

    ex = extract(gds, top, lvsdb, r_nets=["IFP", "IFN", "LO", "LOB"])
    ex.write_spice(out_path, ports=schematic_ports)

Devices come from the kit LVS result (combined devices split back into their placed parts,
W apportioned by gate area), in the form ngspice and the kit models read:
`XM53_0 d g s b sg13_lv_nmos w=0.925u l=0.13u ng=1 m=1`.  Ground capacitance goes to the
substrate net (the net the NMOS bulks sit on, VSS in our cells).  Nets in `r_nets` become
resistor networks (resnet); every capacitance piece hangs on its net's nearest node.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from chirmix import BUILD
from chirmix.extract import caps as capmod, kit_tables, netgeom, resnet
from chirmix.extract.kit_tables import SUB

MIN_CAP_F = 1e-19   # pieces are summed per node pair; below 0.1 aF a capacitor is dropped


def spice_name(net: str) -> str:
    """LVS names like '$20' are not safe SPICE tokens ('$' starts a comment): 'n$20' -> 'N_20'."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("$", "N_", 1) if net.startswith("$") else net)


@dataclass
class Extraction:
    geom: netgeom.NetGeometry
    caps: list[capmod.CapPiece]
    networks: dict[str, resnet.NetNetwork]
    substrate: str
    seconds: float = 0.0
    dropped_f: float = 0.0
    lines: list[str] = field(default_factory=list)

    def total_cap(self) -> dict[str, float]:
        return capmod.totals(self.caps)

    def node(self, net: str, x: float | None = None, y: float | None = None, k: int | None = None) -> str:
        nw = self.networks.get(net)
        if nw is None or not nw.nodes:
            return spice_name(net)
        if k is None:
            k = nw.nearest(x, y) if x is not None else nw.port_node
        k = nw.find(k)
        return spice_name(net) if k == nw.find(nw.port_node) else f"{spice_name(net)}__{k}"

    def device_lines(self) -> list[str]:
        out = []
        for p in self.geom.parts:
            nodes = {}
            for term, net in p.terminals.items():
                nw = self.networks.get(net)
                k = nw.terminal_node.get((p.device, p.index, term)) if nw else None
                nodes[term] = self.node(net, k=k) if k is not None else self.node(net)
            name = spice_name(p.device).replace("N_", "", 1)
            if p.cls.startswith("sg13_") and "mos" in p.cls:
                w = p.params["W"] * p.share
                out.append(f"XM{name}_{p.index} {nodes['D']} {nodes['G']} {nodes['S']} {nodes['B']} "
                           f"{p.cls} w={w:.6g}u l={p.params['L']:.6g}u ng=1 m=1")
            elif p.cls in ("rppd", "rsil", "rhigh"):
                bulk = nodes.get("W", spice_name(self.substrate))
                out.append(f"XR{name}_{p.index} {nodes['A']} {nodes['B']} {bulk} {p.cls} "
                           f"w={p.params['w']:.6g}u l={p.params['l']:.6g}u ps=0 b=0 m=1")
            else:
                raise NotImplementedError(f"device class {p.cls} ({p.device}) not written yet")
        return out

    def parasitic_lines(self) -> list[str]:
        out = []
        for net, nw in self.networks.items():
            seen = set()
            for i, (a, b, r) in enumerate(nw.resistors):
                na, nb = self.node(net, k=a), self.node(net, k=b)
                if na == nb:
                    continue
                out.append(f"RP_{spice_name(net)}_{i} {na} {nb} {r:.6g}")
                seen.add((na, nb))
        agg: dict[tuple[str, str], float] = {}
        for p in self.caps:
            na = self.node(p.a, p.x, p.y)
            nb = spice_name(self.substrate) if p.b == SUB else self.node(p.b, p.x, p.y)
            if na == nb:
                continue
            key = tuple(sorted((na, nb)))
            agg[key] = agg.get(key, 0.0) + p.farad
        self.dropped_f = sum(c for c in agg.values() if c < MIN_CAP_F)
        for i, ((na, nb), c) in enumerate(sorted(agg.items())):
            if c >= MIN_CAP_F:
                out.append(f"CP{i} {na} {nb} {c:.4e}")
        return out

    def write_spice(self, path, ports: list[str] | None = None) -> Path:
        ports = ports or self.geom.ports
        missing = [p for p in ports if p not in self.geom.nets and p not in self.geom.ports]
        if missing:
            raise KeyError(f"ports {missing} are not nets of the extracted layout")
        dev, par = self.device_lines(), self.parasitic_lines()
        tot = self.total_cap()
        head = [f"* {self.geom.top}: kit LVS devices + own R/C extraction (chirmix.extract.rc)",
                f"* tables: {kit_tables.itf_path().name} (R), {kit_tables.magic_tech_path().name} (C, nominal)",
                f"* resistor networks on: {', '.join(self.networks) or 'none'}",
                f"* capacitors below {MIN_CAP_F:g} F dropped: {self.dropped_f:.3g} F in all",
                "* total C per net [fF]: " + " ".join(f"{n}={c * 1e15:.3f}" for n, c in sorted(tot.items()))]
        body = [f".subckt {self.geom.top} {' '.join(spice_name(p) for p in ports)}"] + dev + par + [".ends"]
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(head + body) + "\n")
        return path


def _substrate(g: netgeom.NetGeometry) -> str:
    bulks = {p.terminals.get("B") for p in g.parts if p.cls.endswith("nmos")}
    bulks.discard(None)
    if len(bulks) == 1:
        return bulks.pop()
    return "VSS" if "VSS" in g.nets else "0"


def extract(gds, top: str, lvsdb=None, r_nets=(), substrate: str | None = None,
            tables: kit_tables.Tables | None = None) -> Extraction:
    """R/C extraction of `top`; devices and nets from `lvsdb` (kit LVS) or, without it, nets
    only from our own connectivity (test structures)."""
    t0 = time.monotonic()
    t = tables or kit_tables.load()
    g = netgeom.from_lvsdb(lvsdb, gds, top) if lvsdb else netgeom.from_gds(gds, top)
    unknown = [n for n in r_nets if n not in g.nets]
    if unknown:
        raise KeyError(f"r_nets {unknown} are not nets of {top} (nets: {sorted(g.nets)})")
    pieces = capmod.extract_caps(g, t)
    nws = {n: resnet.build(g, n, t) for n in r_nets}
    return Extraction(g, pieces, nws, substrate or _substrate(g), time.monotonic() - t0)


def schematic_ports(spice_path, cell: str) -> list[str]:
    """Port order of `.subckt cell ...` in a SPICE file."""
    for line in Path(spice_path).read_text().splitlines():
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return [x for x in tok[2:] if "=" not in x]
    raise KeyError(f".subckt {cell} not in {spice_path}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m chirmix.extract.rc", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("top")
    ap.add_argument("--lvsdb", help="kit LVS result (.lvsdb); without it: nets only, no devices")
    ap.add_argument("--r-nets", default="", help="comma-separated nets that get a resistor network")
    ap.add_argument("--ports-from", help="SPICE file whose .subckt <top> gives the port order")
    ap.add_argument("--out", default=None, help="output netlist (default build/extract/<top>.pex.spice)")
    a = ap.parse_args(argv)
    ex = extract(a.gds, a.top, a.lvsdb, [n for n in a.r_nets.split(",") if n])
    ports = schematic_ports(a.ports_from, a.top) if a.ports_from else None
    out = ex.write_spice(a.out or BUILD / "extract" / f"{a.top}.pex.spice", ports)
    print(f"wrote {out} ({ex.seconds:.1f} s)")
    for n, c in sorted(ex.total_cap().items()):
        print(f"  {n:10s} {c * 1e15:9.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
