"""The Gilbert cell post-layout, as a Block the benches run unchanged (the counterpart of
chirmix.blocks_pex for the SCM mixer).

What "post-layout" means here: the three EXTRACTED CORE ROWS (chirmix.layout.gilbert_block:
transconductors, quad, reuse/bleeder PMOS; each row cell LVS-matched on its own and extracted
with its wiring) inside the SCHEMATIC of the rest of the block (bias, replicas, CMFB, DAC,
rppd, cmim), with the block's wiring outside the rows (the router's Metal3/Metal4 between
them, the DC blocks' plates, the routes to the loads) as capacitors on the top-level nets:
whole-block extraction minus the rows' (chirmix.block_wiring), as for the SCM.

Keeping the quad a cell of its own is what lets the benches measure the Gilbert cell's CCG
post-layout as they do on the schematic: its XP/XN pins carry the tail currents (the RF current
of the gain row, docs/ports.md) and its IFP/IFN pins the IF current. tau_sw is measured on the quad's gate drive LGP - LGN (the
row's pins, with the block's wiring on them), as on the schematic.

Variants: "own" (chirmix.extract: R on the tail, IF and LO nets, ground and coupling C) and
"kpex" (klayout-pex 2.5D on the same row cells, C only; a row without its own substrate tie gets
kpex's substrate port tied to ground).
"""
from __future__ import annotations

import time
from pathlib import Path

from . import BUILD, netedit
from . import block_wiring as block_wiring_mod
from .blocks import GILBERT
from .blocks import PEX_VARIANTS as VARIANTS
from .blocks_pex import CoreExtraction, PexBlock, _kpex_spice, _layout_net_of, _write_spice
from .extract import rc
from .layout import geom, gilbert_block, lvs_netlist, verify

OUT = BUILD / "pex"
# row part -> (cell, reference device prefixes in the flat reference, schematic instances, instance)
ROWS = {"transconductors": ("gm_row", ("MMGNP", "MMGNN"), ("XMGNP", "XMGNN"), "XGM"),
        "quad": ("quad_row", ("MMS_XS1", "MMS_XS2", "MMS_XS3", "MMS_XS4"), ("XS1", "XS2", "XS3", "XS4"), "XQUAD"),
        "pmos": ("pmos_row", ("MMRUP", "MMRUN", "MMBLP", "MMBLN"), ("XMRUP", "XMRUN", "XMBLP", "XMBLN"), "XPR")}
R_NETS = ("XP", "XN", "IFP", "IFN", "LGP", "LGN")
_BLOCKS: dict = {}
_WIRING: dict = {}
_ROWS: dict = {}


def _row_reference(flat: Path, prefixes: tuple, cell: str, out: Path) -> tuple[Path, list[str]]:
    lines = [ln for ln in flat.read_text().splitlines() if ln.split() and ln.split()[0] in prefixes]
    if len(lines) != len(prefixes):
        raise RuntimeError(f"{cell}: reference devices {prefixes} not all in {flat}")
    ports = sorted({n for ln in lines for n in ln.split()[1:5]})
    path = out / f"{cell}.ref.spice"
    path.write_text(f"* {cell}: the {', '.join(prefixes)} lines of {flat.name}\n"
                    f".subckt {cell} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {cell}\n")
    return path, ports


def _labelled_gds(part, ports: list[str], path: Path) -> Path:
    """The row cell with a pin label on one terminal of each port net (the kit LVS names nets
    from labels)."""
    cell = part.prim.cell
    done = set()
    for t in part.terms:
        if t.net in ports and t.net not in done:
            geom.pin(cell, t.layer, t.net, *t.box)
            done.add(t.net)
    part.prim.write_gds(path)
    return path


def extract_rows(variant: str = "own") -> tuple[dict, object]:
    """LVS and extract each core row; returns ({row: CoreExtraction}, the laid-out block:
    chirmix.layout.scm_block.Block, whose outline is the core_area row's), once per process
    and variant."""
    if variant not in VARIANTS:
        raise ValueError(f"unknown extraction variant {variant!r} (known: {VARIANTS})")
    if variant not in _ROWS:
        _ROWS[variant] = _extract_rows(variant)
    return _ROWS[variant]


def _extract_rows(variant: str) -> tuple[dict, object]:
    out = OUT / f"gilbert_{variant}"
    out.mkdir(parents=True, exist_ok=True)
    with lvs_netlist.design("gilbert"):
        blk = gilbert_block.build()                   # the outline (core_area), the flat reference
        flat = gilbert_block.reference(out / "ref")
        parts = dict(gilbert_block.core_rows())
        res = {}
        for name, (cell, prefixes, _, _) in ROWS.items():
            ref, ports = _row_reference(flat, prefixes, cell, out)
            gds = _labelled_gds(parts[name], ports, out / f"{cell}.gds")
            lvs = verify.run_lvs(gds, ref, cell, out / f"lvs_{cell}")
            if not lvs.match:
                raise RuntimeError(f"{cell} does not match its reference:\n{lvs.summary()}")
            t0 = time.monotonic()
            if variant == "kpex":          # klayout-pex 2.5D on the same row cell (C only)
                ex, spice = None, _kpex_spice(gds, ref, ports, out, cell)
            else:
                net_of = _layout_net_of(lvs.lvsdb, cell)
                r_nets = [net_of[n] for n in R_NETS if n in net_of]
                ex = rc.extract(gds, cell, lvs.lvsdb, r_nets=list(dict.fromkeys(r_nets)))
                spice = _write_spice(ex, out / f"{cell}.pex.spice", ports, net_of, cell)
            # ring_area: the guard ring around all three rows (the rows share it)
            res[name] = CoreExtraction(spice, ports, lvs, time.monotonic() - t0, blk.ring_area_mm2, gds, ex)
    return res, blk


def pex_netlist(rows: dict, wiring_lines: list[str] = ()) -> str:
    """Gilbert schematic netlist with the core devices taken out, the extracted rows put in and
    the block's wiring outside the rows (chirmix.block_wiring) on the top-level nets."""
    text = GILBERT.base_netlist()
    top = GILBERT.top
    add = []
    for name, (cell, _, insts, inst) in ROWS.items():
        for i in insts:
            text = netedit.replace_instance(text, top, i, [])
        add.append(f"{inst} {' '.join(rows[name].ports)} {cell}")
    if wiring_lines:
        add += ["* block wiring outside the core rows (chirmix.block_wiring)", *wiring_lines]
    text = netedit.add_lines(text, top, add)
    subs = "\n".join(f"* ---- extracted {rows[n].spice}\n{rows[n].spice.read_text()}" for n in ROWS)
    return text + "\n\n" + subs + "\n"


def block_wiring():
    """The Gilbert block's wiring C outside its three core rows (own extraction), once per
    process."""
    if "w" not in _WIRING:
        rows, blk = extract_rows("own")
        cores = [(rows[n].extraction, rows[n].lvs.lvsdb, cell) for n, (cell, *_) in ROWS.items()]
        # the block extract_rows built (no second build)
        _WIRING["w"] = block_wiring_mod.extract_wiring(gilbert_block, cores, pex_netlist(rows),
                                                       GILBERT.top, OUT / "gilbert_block", blk=blk)
    return _WIRING["w"]


def gilbert_pex_block(variant: str = "own", wiring: bool = True) -> PexBlock:
    """The Gilbert cell post-layout: extracted rows and (wiring) the block's wiring outside
    them in the schematic of the rest."""
    key = (variant, wiring)
    if key not in _BLOCKS:
        rows, blk = extract_rows(variant)
        wires = block_wiring() if wiring else None
        core = next(iter(rows.values()))
        _BLOCKS[key] = PexBlock(
            name=f"gilbert_pex_{variant}" + ("" if wiring else "_rows"), sch=GILBERT.sch, top=GILBERT.top, params=GILBERT.params,
            codes=GILBERT.codes, a_of=GILBERT.a_of, nominal_code=GILBERT.nominal_code,
            # the quad row's pins: IF currents out of its drains, tail currents into its sources
            if_branches=(("XQUAD", "IFP", +1), ("XQUAD", "IFN", -1)),
            rf_branches=(("XQUAD", "XP", +1), ("XQUAD", "XN", -1)),
            tau_branches=(), lo_drivers=GILBERT.lo_drivers, lo_level=GILBERT.lo_level,
            # the quad's gate drive and tail are top-level nets (the row's pins): tau_sw is
            # measured on them as on the schematic
            switching=GILBERT.switching, rf_node=GILBERT.rf_node,
            freeze_ref=GILBERT.freeze_ref, faults={}, dac_pins=GILBERT.dac_pins,
            # the rest keeps its schematic paths; the rows' extracted devices are listed, not held
            saturated=GILBERT.saturated, text=pex_netlist(rows, wires.lines() if wires else ()),
            core=core, base="gilbert", variant=variant, wiring=wires, area_mm2=blk.area_mm2)
    return _BLOCKS[key]
