"""A block's wiring outside its extracted core, as capacitors on the schematic's top-level nets.

The post-layout view (chirmix.blocks_pex) puts the extracted core into the schematic of the rest
of the block. The nets that leave the core also run through the block: G1 from the RF DC block's
top plate and the PMOS bias source to the core, the LO nets from the buffers, IF to the loads.
Their capacitance is taken here from our own extraction of the whole laid-out block (kit LVS
matched) minus our own extraction of the core alone, per pair of schematic nets:

    C_wiring(A, B) = C_block(A, B) - C_core(A, B)

Nets are named through the kit LVS cross-reference. The substrate is VSS (the block's guard
rings tie it there). A net inside a subcircuit other than the core (e.g. the PMOS bias source's
source node SP_XINP) cannot be reached from the top level: its share goes to VSS, which is what
it is at RF (a supply-side node). Pairs with a core-internal net (the mirror gates G2_*, the
source-switch nodes) are the core extraction's alone and are left out. A pair whose block total
is below its core total (the block's surroundings shield the core's edges) adds nothing.
Resistance outside the core is not added: wire R changed CCG by +0.05 dB inside the core.

The same for the Gilbert cell, whose core is three row cells (chirmix.blocks_pex_gilbert).
Only capacitance from our own extraction: the kpex variant gets the same wiring lines."""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import BUILD

OUT = BUILD / "pex" / "block"
MIN_FF = 0.01            # smaller pair differences are not written
SUB = "VSS"


@dataclass
class Wiring:
    caps_ff: dict            # frozenset({A, B}) -> fF (A == B never; VSS for the substrate)
    lvs_match: bool
    seconds: float

    def lines(self) -> list[str]:
        """Capacitors for the top-level subckt, named CP* (blocks_pex.stripped drops them
        with the core's parasitics)."""
        out = []
        for k, (pair, ff) in enumerate(sorted(self.caps_ff.items(), key=lambda kv: sorted(kv[0]))):
            a, b = sorted(pair)
            out.append(f"CPBW{k} {a} {b} {ff:.4g}f")
        return out

    def total_ff(self, net: str, exclude: tuple = ()) -> float:
        return sum(ff for pair, ff in self.caps_ff.items() if net in pair and not set(exclude) & pair)


def net_names(lvsdb: Path, cell: str) -> dict[str, str]:
    """Layout net name -> schematic net name for `cell`, from the LVS cross-reference."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xr = lvs.xref()
    out = {}
    for cp in xr.each_circuit_pair():
        if cp.first() and cp.first().name.lower() == cell.lower():
            for pair in xr.each_net_pair(cp):
                if pair.first() and pair.second():
                    out[pair.first().expanded_name()] = pair.second().expanded_name()
    return out


def pair_totals(ex, names: dict[str, str]) -> dict[frozenset, float]:
    """Extraction pieces summed per pair of schematic nets (fF); the substrate is VSS."""
    tot: dict[frozenset, float] = defaultdict(float)
    for p in ex.caps:
        a = names.get(p.a, p.a)
        b = SUB if p.b == "SUB" else names.get(p.b, p.b)
        if a != b:
            tot[frozenset((a, b))] += p.farad * 1e15
    return dict(tot)


def top_nets(netlist: str, top: str) -> set[str]:
    """Every node named in the top-level subckt (ports and internal nets)."""
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {top}")
    body = m.group(1).splitlines()
    nets = set(t for t in body[0].split() if "=" not in t)          # the ports
    for ln in body[1:]:
        tok = [t for t in ln.split() if "=" not in t]
        if not tok or ln.startswith(("*", ".", "+")):
            continue
        nets.update(tok[1:-1] if tok[0][0] in "xX" else tok[1:3])
    return nets


def wiring(block_pairs: dict, core_pairs: dict, top: set[str], core_only: set[str]) -> dict:
    """C_block - C_core per pair of top-level nets; other nets go to VSS, core-internal ones
    are left out (module doc)."""
    out: dict[frozenset, float] = defaultdict(float)
    for pair, ff in block_pairs.items():
        if pair & core_only:
            continue
        diff = ff - core_pairs.get(pair, 0.0)
        a, b = (n if n in top else SUB for n in pair)
        if a == b or diff <= 0:
            continue
        out[frozenset((a, b))] += diff
    return {k: v for k, v in out.items() if v >= MIN_FF}


def extract_wiring(layout_mod, cores: list[tuple], netlist: str, top: str, out: Path = OUT,
                   blk=None) -> Wiring:
    """Build the block with `layout_mod` (scm_block or gilbert_block: build, write, TOP), or
    take `blk`, a block the caller built with it already (its outline is also the post-layout
    view's core_area: one build serves both), LVS-match it and extract it, and take the
    difference to each core cell's own extraction (cores: (rc.Extraction, lvsdb, cell), the one
    the post-layout netlist was written from)."""
    import time
    from .extract import rc
    from .layout import verify
    t0 = time.monotonic()
    blk = layout_mod.build() if blk is None else blk
    if getattr(blk, "unreached", None):
        raise RuntimeError(f"block routing left terminals unreached: {blk.unreached}")
    gds, ref = layout_mod.write(blk, out)
    lvs = verify.run_lvs(gds, ref, layout_mod.TOP, Path(out) / "lvs")
    if not lvs.match:
        raise RuntimeError(f"block layout does not match its schematic:\n{lvs.summary()}")
    block_pairs = pair_totals(rc.extract(gds, layout_mod.TOP, lvs.lvsdb), net_names(lvs.lvsdb, layout_mod.TOP))
    top_set = top_nets(netlist, top)
    core_pairs: dict[frozenset, float] = defaultdict(float)
    core_only: set[str] = set()
    for c_ex, c_lvsdb, cell in cores:
        names = net_names(c_lvsdb, cell)
        for pair, ff in pair_totals(c_ex, names).items():
            core_pairs[pair] += ff
        core_only |= {n for n in names.values() if n not in top_set}
    return Wiring(wiring(block_pairs, core_pairs, top_set, core_only), lvs.match, time.monotonic() - t0)
