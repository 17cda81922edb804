"""Passive primitives drawn from the kit's rules: rppd poly resistor and cap_cmim MIM capacitor.

How the kit's LVS sees them (libs.tech/klayout/tech/lvs/rule_decks):
- rppd (res_derivations.lvs): body = PolyRes & EXTBlock & pSD & SalBlock (no nSD), touching
  GatPoly; ports = the GatPoly outside the body; w = port edge length, l = body side length,
  b = bends of the PolyRes marker; substrate terminal = body grown 5 nm on PWell. One PolyRes
  rectangle per segment makes each segment its own straight device (b=0), so a series meander
  joined by Metal1 straps is listed segment by segment in the reference netlist (the kit's
  series combiner merges equal-width segments on both sides alike, so both forms compare).
- cap_cmim (cap_derivations.lvs, custom_mim_extractor.lvs): MIM over Metal5 (bottom) with
  TopVia1/Vmim cuts to TopMetal1 (top); compared parameters are area A and perimeter P
  (primary), w/l are carried but not compared.
"""
from __future__ import annotations

import functools
import re

from chirmix import pdk
from chirmix.layout import geom, rings, tech


@functools.lru_cache(maxsize=None)
def _typ_model_param(corner_file: str, section: str, name: str) -> float:
    """A `.param` of the typical section of one of the kit's ngspice corner files."""
    text = (pdk.ngspice_dir() / "models" / corner_file).read_text()
    m = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    p = m and re.search(rf"\.param\s+{name}\s*=\s*([0-9.eE+-]+)", m.group(1), re.I)
    if not p:
        raise RuntimeError(f"{name} not found in section {section} of {corner_file}")
    return float(p.group(1))


def rppd_sheet_ohm() -> float:
    """Typical rppd sheet resistance (ohm/sq), cornerRES.lib `res_typ`."""
    return _typ_model_param("cornerRES.lib", "res_typ", "rsh_rppd")


def cmim_area_farad_per_um2() -> float:
    """Typical MIM area capacitance (F per um^2), cornerCAP.lib `cap_typ`."""
    return _typ_model_param("cornerCAP.lib", "cap_typ", "cap_carea")


def _name(prefix: str, **dims) -> str:
    body = "_".join(f"{k}{v:g}" for k, v in dims.items())
    return f"{prefix}_{body}".replace(".", "p")


def _um(v: float) -> str:
    return f"{v:g}u"


def rppd_segment_space() -> float:
    """Space between meander segments: GatPoly space and Metal1 space of the heads."""
    return tech.on_grid(max(tech.rule("Gat_b"), tech.rule("M1_b")))


def rppd(w: float, l: float, segments: int = 1, name: str | None = None,
         ring: str = "ptap") -> geom.Primitive:
    """rppd resistor of `segments` equal straight segments (each w x l um body), in series
    through Metal1 straps over the contact heads; a tap ring is the `sub` terminal:
    ring='ptap' (substrate) or 'ntap' (resistor in an NWell, the kit connects the rppd
    substrate terminal to NWell as well as to PWell).

    Pins: a, b (Metal1 heads), sub (ring Metal1). Reference netlist: one `rppd` R element per
    segment with w, l, b=0 as the kit's LVS reader takes them."""
    w, l = tech.on_grid(w), tech.on_grid(l)
    if w + 1e-9 < tech.rule("Rppd_a"):
        raise ValueError(f"rppd width {w} um < Rppd.a {tech.rule('Rppd_a')} um")
    if l + 1e-9 < tech.rule("Rppd_e"):
        raise ValueError(f"rppd length {l} um < Rppd.e (SalBlock length) {tech.rule('Rppd_e')} um")
    if segments < 1:
        raise ValueError("segments must be >= 1")
    name = name or _name("rppd", w=w, l=l, s=segments) + ("_nw" if ring == "ntap" else "")
    ly = geom.new_layout()
    cell = ly.create_cell(name)

    sal_to_cnt = tech.rule("Rppd_c")      # SalBlock-to-Cont is both min and max
    cnt, cnt_enc = tech.rule("Cnt_a"), tech.rule("Cnt_d")
    head = tech.on_grid(sal_to_cnt + cnt + cnt_enc)
    m1_cap = tech.rule("M1_c1")            # Metal1 endcap over the Cont row, body side
    pitch = w + rppd_segment_space()
    xs = [i * pitch for i in range(segments)]

    # Metal1 over each head: (y1, y2) bottom and top
    m1_bot = (-head, -sal_to_cnt + m1_cap)
    m1_top = (l + sal_to_cnt - m1_cap, l + head)
    for x in xs:
        geom.rect(cell, "GatPoly", x, -head, x + w, l + head)
        geom.rect(cell, "PolyRes", x, 0, x + w, l)
        for cy in (-sal_to_cnt - cnt, l + sal_to_cnt):
            geom.cut_array(cell, "Cont", x + cnt_enc, cy, x + w - cnt_enc, cy + cnt)
        geom.rect(cell, "Metal1", x, m1_bot[0], x + w, m1_bot[1])
        geom.rect(cell, "Metal1", x, m1_top[0], x + w, m1_top[1])
    for j in range(segments - 1):   # even j: join tops of j, j+1; odd j: bottoms
        y1, y2 = m1_top if j % 2 == 0 else m1_bot
        geom.rect(cell, "Metal1", xs[j], y1, xs[j + 1] + w, y2)

    x_end = xs[-1] + w
    sal = tech.rule("Sal_c")
    geom.rect(cell, "SalBlock", -sal, 0, x_end + sal, l)
    imp = tech.on_grid(max(tech.rule("Rppd_b"), tech.rule("Rppd_d"), sal))
    implant = (-imp, -head - imp, x_end + imp, l + head + imp)
    geom.rect(cell, "pSD", *implant)
    geom.rect(cell, "EXTBlock", *implant)

    pins = [geom.pin(cell, "Metal1", "a", xs[0], m1_bot[0], xs[0] + w, m1_bot[1])]
    yb = m1_top if segments % 2 == 1 else m1_bot
    pins.append(geom.pin(cell, "Metal1", "b", xs[-1], yb[0], xs[-1] + w, yb[1]))

    # Ring clear of the resistor's EXTBlock/pSD/SalBlock/GatPoly (EXTB.c, pSD.b, Sal.d, Gat.d)
    gap = tech.on_grid(max(tech.rule("EXTB_c"), tech.rule("pSD_b"), tech.rule("Sal_d"),
                           tech.rule("Gat_d")) + tech.rule("pSD_c1"))
    x1, y1, x2, y2 = implant
    taps = rings.tap_ring(cell, (x1 - gap, y1 - gap, x2 + gap, y2 + gap), ring, net="sub")
    pins.append(taps.pin)

    # R= is the nominal body value (sheet x squares, heads not counted): the kit's LVS does not
    # compare it, but a plain SPICE reader needs a value on every R line.
    r_body = rppd_sheet_ohm() * l / w
    nodes = ["a"] + [f"n{i}" for i in range(1, segments)] + ["b"]
    lines = [f".subckt {name} a b sub"]
    for i in range(segments):
        lines.append(f"R{i + 1} {nodes[i]} {nodes[i + 1]} sub rppd w={_um(w)} l={_um(l)} "
                     f"ps=0 b=0 m=1 R={r_body:.6g}")
    lines.append(f".ends {name}")
    return geom.Primitive(ly, cell, "\n".join(lines) + "\n", pins)


def cmim_min_side() -> float:
    """MIM side limit: MIM.a, and the TopMetal1 plate (drawn on the MIM outline) needs TM1.a."""
    return tech.on_grid(max(tech.rule("Mim_a"), tech.rule("TM1_a")))


def cap_cmim(w: float, l: float, name: str | None = None) -> geom.Primitive:
    """MIM capacitor with a w x l um MIM plate.

    Metal5 bottom plate encloses MIM by MIM.c; the TopMetal1 top plate is the MIM outline
    (kept inside MIM, so MIM.e's TopMetal1-to-MIM space never applies); TopVia1 cuts fill the
    MIM with MIM.d / TV1.d enclosure. Pins: top (TopMetal1), bot (Metal5, in the enclosure
    margin)."""
    w, l = tech.on_grid(w), tech.on_grid(l)
    if min(w, l) + 1e-9 < cmim_min_side():
        raise ValueError(f"cmim side {min(w, l)} um < {cmim_min_side()} um (MIM.a / TM1.a)")
    if not tech.rule("Mim_f") <= w * l <= tech.rule("Mim_g"):
        raise ValueError(f"cmim area {w * l} um2 outside MIM.f..MIM.g "
                         f"[{tech.rule('Mim_f')}, {tech.rule('Mim_g')}]")
    name = name or _name("cmim", w=w, l=l)
    ly = geom.new_layout()
    cell = ly.create_cell(name)
    enc5 = tech.on_grid(tech.rule("Mim_c"))
    geom.rect(cell, "Metal5", -enc5, -enc5, w + enc5, l + enc5)
    geom.rect(cell, "MIM", 0, 0, w, l)
    geom.rect(cell, "TopMetal1", 0, 0, w, l)
    cut_enc = max(tech.rule("Mim_d"), tech.rule("TV1_d"))
    geom.cut_array(cell, "TopVia1", 0, 0, w, l, enclosure=cut_enc)
    pins = [geom.pin(cell, "TopMetal1", "top", 0, 0, w, l),
            geom.pin(cell, "Metal5", "bot", -enc5, -enc5, 0, l + enc5)]
    # C= is the nominal area term (LVS compares A and P, not C; plain readers need a value)
    c_area = cmim_area_farad_per_um2() * w * l
    netlist = (f".subckt {name} top bot\n"
               f"C1 top bot cap_cmim w={_um(w)} l={_um(l)} m=1 C={c_area:.6g}\n"
               f".ends {name}\n")
    return geom.Primitive(ly, cell, netlist, pins)
