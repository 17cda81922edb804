"""The SCM mixer post-layout, as a Block the benches run unchanged.

What "post-layout" means here: the EXTRACTED CORE and the block's WIRING outside the core, inside
the SCHEMATIC devices of the rest of the block. The core (chirmix.layout.scm_core: M1 units + source
switches of XINP/XINN and every device of the mirrors XA..XD) carries all RF, LO-switch and IF
signal paths; it is laid out, checked by the kit LVS and extracted. The rest (input DC-block
caps and PMOS bias, LO buffers, negative shifter, loads, CMFB, DAC) keeps its schematic devices;
the whole block is laid out, LVS-matched and extracted too, and the capacitance its wiring
adds outside the core (block minus core, per pair of top-level nets: chirmix.block_wiring) is
put on the top-level nets, so the G1 route from the DC block and the bias source to the core,
the DC block's plates, the LO routes from the buffers and the IF routes to the loads load the
benches as drawn. wiring=False gives the core alone (the view before the block wiring; the
static RF path of both views is in reports/scm/rfpath.md, chirmix.rfpath).

    blk = scm_pex_block()                    # own extraction (chirmix.extract), good layout
    kp = scm_pex_block("kpex")               # klayout-pex 2.5D (C only) on the same GDS
    bad = scm_pex_block(fault="if_short")    # IFP and IFN tracks bridged in Metal2
    core = scm_pex_block(wiring=False)       # the core alone, without the block's wiring

Netlist: xschem's SCM netlist without XA..XD, scm_input without MM1/MMS1 (a copy, scm_input_rest),
plus `XCORE <core ports> scm_core` and the block wiring capacitors (CPBW*) in scm_mixer and the
extracted scm_core subckt.  Build products under build/pex/<variant>[_<fault>]/ and
build/pex/block/; made once per process.

Because the A/B (and C/D) branch currents merge on the core's IFP/IFN wiring, the IF current is
sensed at the core's two IF pins. tau_sw is measured on the extracted gate nets of mirrors A and
B (named through the LVS cross-reference); the kpex variant, whose nets are named by kpex, takes
it from the schematic run at the same condition and code (chirmix.signoff.Reference).
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, replace
from pathlib import Path

from . import BUILD, netedit
from . import block_wiring as block_wiring_mod
from .blocks import PEX_VARIANTS as VARIANTS, SCM, Block, _pin_net
from .extract import rc
from .layout import scm_core, verify

OUT = BUILD / "pex"
R_NETS = ("IFP", "IFN", "LO", "LOB", "G1P", "G1N", "LON_S", "LOBN_S")
CORE_CELL = "scm_core"
MIRRORS = ("XA", "XB", "XC", "XD")
INPUTS = ("XINP", "XINN")
IN_CORE = ("XM1", "XMS1")             # scm_input devices drawn in the core
FAULTS = ("if_short",)


@dataclass
class CoreExtraction:
    spice: Path                 # extracted subckt scm_core
    ports: list[str]            # its port order (the reference's)
    lvs: verify.LvsResult
    seconds: float              # extraction only
    ring_area_mm2: float        # the core inside its guard ring: information only, not the
                                # table's core_area (that is the block outline, PexBlock.area_mm2)
    gds: Path | None = None
    extraction: rc.Extraction | None = None      # our own (variant "own"); block_wiring reuses it


@dataclass
class PexBlock(Block):
    """A Block whose netlist text is made here (not by xschem) and whose IF is sensed on two
    pins of one instance: sense nets/sources are named per (instance, pin)."""
    text: str = ""
    core: CoreExtraction | None = None
    base: str = "scm"                   # the block whose table rows these are
    variant: str = "own"
    wiring: object = None               # chirmix.block_wiring.Wiring (SCM)
    # the table's core_area: the laid-out block's outline (chirmix.layout.scm_block.Block.area_mm2,
    # CORE_AREA_DEFINITION), the same figure as the layout view's
    area_mm2: float | None = None

    def ratio_sense(self) -> str:
        # LO frozen high: of the four mirrors only XA is on and feeds IF+ (XC's TG is off)
        return f"vs{_tag('XCORE', 'IFP').lower()}"

    def base_netlist(self) -> str:
        return self.text

    def netlist(self, sense: bool = True, freeze: tuple | None = None, fault: str | None = None) -> str:
        if fault:
            raise ValueError("post-layout faults are layouts: use scm_pex_block(fault=...)")
        # Block senses each (instance, pin) of if_branches and rf_branches on this text
        return Block.netlist(self, sense=sense, freeze=freeze)


def _tag(inst: str, pin: str) -> str:
    return f"{inst}_{pin}"


# ---------------------------------------------------------------- the extracted core

_CORES: dict = {}
_BLOCKS: dict = {}
_WIRING: dict = {}
_LAYOUT: dict = {}


def block_layout():
    """The whole SCM block laid out (chirmix.layout.scm_block.build), once per process: its
    outline is the post-layout view's core_area, and block_wiring() extracts this same build."""
    if "blk" not in _LAYOUT:
        from .layout import scm_block
        _LAYOUT["blk"] = scm_block.build()
    return _LAYOUT["blk"]


def _core_gds(fault: str | None, out: Path) -> tuple[Path, Path, float]:
    """The core cell's GDS and reference, and its area inside the guard ring (mm2)."""
    core = scm_core.build()
    gds, ref = scm_core.write(core, out)
    if fault == "if_short":
        scm_core.if_short(core).write_gds(gds)
    elif fault:
        raise ValueError(f"unknown fault {fault!r} (known: {FAULTS})")
    return gds, ref, core.area_um2 * 1e-6


class KpexUnavailable(RuntimeError):
    """klayout-pex could not be installed or run here (the reason is the message)."""


def extract_core(variant: str = "own", fault: str | None = None) -> CoreExtraction:
    """Build the core layout (with the fault), run the kit LVS against the flattened schematic
    reference and extract it.  The good layout must match; the faulted one is extracted from
    the LVS layout-side netlist even though it does not match (the nets and devices of the
    drawn layout are what is simulated)."""
    if variant not in VARIANTS:
        raise ValueError(f"unknown extraction variant {variant!r} (known: {VARIANTS})")
    key = (variant, fault)
    if key in _CORES:
        return _CORES[key]
    out = OUT / (variant + (f"_{fault}" if fault else ""))
    gds, ref, ring_area = _core_gds(fault, out)
    lvs = verify.run_lvs(gds, ref, CORE_CELL, out / "lvs")
    if not fault and not lvs.match:
        raise RuntimeError(f"core layout does not match its schematic:\n{lvs.summary()}")
    ports = rc.schematic_ports(ref, CORE_CELL)
    t0 = time.monotonic()
    if variant == "own":
        net_of = _layout_net_of(lvs.lvsdb)
        ex = rc.extract(gds, CORE_CELL, lvs.lvsdb, r_nets=list(dict.fromkeys(net_of[n] for n in R_NETS)))
        spice = _write_spice(ex, out / f"{CORE_CELL}.pex.spice", ports, net_of)
    else:
        ex, spice = None, _kpex_spice(gds, ref, ports, out)
    _CORES[key] = CoreExtraction(spice, ports, lvs, time.monotonic() - t0, ring_area, gds, ex)
    return _CORES[key]


def _kpex_spice(gds: Path, ref: Path, ports: list[str], out: Path, cell: str = CORE_CELL) -> Path:
    """klayout-pex 2.5D (capacitance only: ground and coupling C, no wire R) on the same GDS.
    Its subckt is renamed and wrapped so the ports come in the schematic's order; '$' (kpex's
    unnamed devices and nets) becomes 'K_' for ngspice."""
    from .extract import kpex_peer
    netlist, why = kpex_peer.run_kpex(gds, cell, ref, out / f"kpex_{cell}", netlist=True)
    if netlist is None:
        raise KpexUnavailable(why)
    text = re.sub(r"\$", "K_", netlist.read_text())
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    k_ports = m.group(1).split()
    # a cell without its own substrate tie (a PMOS row in its NWell) gets kpex's substrate port:
    # the p-substrate is the bench's ground node
    subs = [p for p in k_ports if p.lower() in ("sub!", "vsubs") and p not in ports]
    if sorted(p for p in k_ports if p not in subs) != sorted(ports):
        raise RuntimeError(f"kpex subckt ports {k_ports} differ from the schematic's {ports}")
    text = text[:m.start()] + f".subckt {cell}_kpex {' '.join(k_ports)}" + text[m.end():]
    path = out / f"{cell}.kpex.spice"
    path.write_text(f"* {cell}: klayout-pex 2.5D netlist ({netlist}), wrapped to the schematic's ports\n"
                    f".subckt {cell} {' '.join(ports)}\nXK {' '.join('0' if p in subs else p for p in k_ports)} {cell}_kpex\n"
                    f".ends\n{text}\n")
    return path


def _layout_net_of(lvsdb, cell: str = CORE_CELL) -> dict[str, str]:
    """Label -> layout net.  A net carrying several labels (a short) is named 'IFN,IFP' by the
    extractor; each label maps to it."""
    import klayout.db as db
    l = db.LayoutVsSchematic()
    l.read(str(lvsdb))
    out = {}
    for net in l.netlist().circuit_by_name(cell).each_net():
        name = net.expanded_name()
        for label in name.split(","):
            out[label] = name
    return out


def _write_spice(ex: rc.Extraction, path: Path, ports: list[str], net_of: dict, cell: str = CORE_CELL) -> Path:
    """The extracted subckt with the schematic's ports.  A port whose layout net is a merge of
    several labels (the planted short) is tied to that net through a 0 V source, so the
    subckt keeps one port per schematic pin."""
    merged = {p: net_of[p] for p in ports if net_of[p] != p}
    rc_ports = list(dict.fromkeys(net_of[p] for p in ports))
    ex.write_spice(path, rc_ports)
    if not merged:
        return path
    lines = path.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    lines[i] = f".subckt {cell} {' '.join(ports)}"
    ties = [f"VTIE_{p} {p} {rc.spice_name(n)} 0" for p, n in merged.items()]
    lines[i + 1:i + 1] = [f"* layout nets holding several pins: {sorted(set(merged.values()))}"] + ties
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- the block

def pex_netlist(core: CoreExtraction, wiring_lines: list[str] = ()) -> str:
    """SCM schematic netlist with the core's devices taken out, XCORE put in, and the block's
    wiring outside the core (chirmix.block_wiring) on the top-level nets."""
    text = SCM.base_netlist()
    top = SCM.top
    for inst in MIRRORS:
        text = _drop_instance(text, top, inst)
    text = netedit.clone_subckt(text, "scm_input", "scm_input_rest")
    for dev in IN_CORE:
        text = _drop_instance(text, "scm_input_rest", dev)
    for inst in INPUTS:
        text = netedit.retarget(text, top, inst, "scm_input_rest")
    wires = ["* block wiring outside the core (chirmix.block_wiring)", *wiring_lines] if wiring_lines else []
    text = netedit.add_lines(text, top, [f"XCORE {' '.join(core.ports)} {CORE_CELL}"] + wires)
    sub = [ln for ln in core.spice.read_text().splitlines()]
    return text + "\n\n* ---- extracted core (" + str(core.spice) + ")\n" + "\n".join(sub) + "\n"


def _drop_instance(text: str, parent: str, inst: str) -> str:
    return netedit.replace_instance(text, parent, inst, [])


def pex_block(block: str, variant: str = "own") -> "PexBlock":
    """The post-layout view of a block by name (signoff --view pex)."""
    if block == "scm":
        return scm_pex_block(variant)
    if block == "gilbert":
        from .blocks_pex_gilbert import gilbert_pex_block
        return gilbert_pex_block(variant)
    raise ValueError(f"no post-layout view of {block!r}")


def block_wiring() -> "block_wiring_mod.Wiring":
    """The block's wiring C outside the core (own extraction of the good block and core),
    made once per process."""
    if "w" not in _WIRING:
        good = extract_core("own")
        from .layout import scm_block
        _WIRING["w"] = block_wiring_mod.extract_wiring(scm_block, [(good.extraction, good.lvs.lvsdb, CORE_CELL)],
                                                       pex_netlist(good), SCM.top, OUT / "block",
                                                       blk=block_layout())
    return _WIRING["w"]


def _pex_switching(core: CoreExtraction):
    """The schematic's switching nodes mapped onto the extracted core: the M2 gate nets G2 of
    mirrors A and B by the LVS cross-reference (they carry no label)."""
    from .benches.switching import Switch, Switching
    from .rfpath import extracted_names
    names = extracted_names(core.lvs.lvsdb, nets=("G2_XA", "G2_XB"))
    g2a, g2b = (f"xdut.xcore.{names[n].lower()}" for n in ("G2_XA", "G2_XB"))
    return Switching(gates=((g2a, None), (g2b, None)),
                     switches=(Switch(g2a, "ifp"), Switch(g2b, "ifn")), cell=SCM.switching.cell)


def scm_pex_block(variant: str = "own", fault: str | None = None, wiring: bool = True) -> PexBlock:
    """SCM post-layout: the extracted core and the block's wiring outside it in the schematic
    of the rest (see the module doc); wiring=False: the core alone (chirmix.rfpath compares
    the two)."""
    key = (variant, fault, wiring)
    if key not in _BLOCKS:
        core = extract_core(variant, fault)
        wires = block_wiring() if wiring else None
        name = f"scm_pex_{variant}" + (f"_{fault}" if fault else "") + ("" if wiring else "_core")
        _BLOCKS[key] = PexBlock(
            name=name, sch=SCM.sch, top=SCM.top, params=SCM.params, codes=SCM.codes, a_of=SCM.a_of,
            nominal_code=SCM.nominal_code,
            # the core sinks the IF current at its pins, like XA..XD's OUT did: same signs
            if_branches=(("XCORE", "IFP", +1), ("XCORE", "IFN", -1)),
            tau_branches=(),          # A/B merged inside the core's IF wiring
            # tau_sw on the extracted gate nets of mirrors A and B (own extraction of the good
            # layout; kpex names them its own way, and a planted fault's LVS does not match:
            # tau_sw from the schematic run)
            switching=_pex_switching(core) if variant == "own" and not fault else None,
            rf_node=SCM.rf_node,
            lo_drivers=SCM.lo_drivers, lo_coupled=SCM.lo_coupled, faults={},
            code_pins=SCM.code_pins, dac_pins=SCM.dac_pins,
            # the rest of the block keeps its schematic paths; the core's extracted devices
            # (XCORE.*) are listed in the DC margins but not held (their roles are not named)
            saturated=SCM.saturated,
            on_current=SCM.on_current, text=pex_netlist(core, wires.lines() if wires else ()),
            core=core, variant=variant, wiring=wires, area_mm2=block_layout().area_mm2)
    return _BLOCKS[key]


# ---------------------------------------------------------------- attribution (diagnostics)

def stripped(block: PexBlock, keep_r: bool = False, c_nets: set | None = None) -> PexBlock:
    """The pex block with parasitics taken out, to see where a gain difference comes from:
    without R every network node is merged into its net; capacitors are kept only if one end
    is on a net in `c_nets` (None: all, empty set: none).  Devices only (keep_r=False,
    c_nets=set()) must reproduce the schematic."""
    base = lambda node: re.sub(r"__\d+$", "", node)
    out = []
    for ln in block.text.splitlines():
        tok = ln.split()
        if ln.startswith("RP_") and not keep_r:
            continue
        if not keep_r:
            ln = re.sub(r"__\d+\b", "", ln)
            tok = ln.split()
        if ln.startswith("CP") and (tok[1] == tok[2] or (c_nets is not None
                                                          and not {base(tok[1]), base(tok[2])} & c_nets)):
            continue
        out.append(ln)
    tag = f"r{int(keep_r)}_c{'all' if c_nets is None else '-'.join(sorted(c_nets)) or 'none'}"
    return replace(block, name=f"{block.name}_{tag}", text="\n".join(out))
