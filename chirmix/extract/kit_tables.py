"""The kit's parasitic tables, read at run time (never retyped).

Resistance: `libs.tech/parasitics/itf/sg13g2_typ.itf` (CONDUCTOR ... RPSQ [ohm/sq],
THICKNESS [um]; VIA ... RPV [ohm per cut], AREA [um^2]; DIELECTRIC stack).
Capacitance: `libs.tech/magic/ihp-sg13g2-extract.tech`, nominal variant `()` of its
`extract` section.  Magic's units there ("units microns"): area caps in aF/um^2, perimeter
and sidewall caps in aF/um.  Converted here to F/um^2 and F/um.

Layer names are mapped explicitly to the kit GDS layer names used by chirmix.layout.tech:

    magic type   ITF name       GDS layer
    allpoly      GatPoly        GatPoly
    allm1..allm5 Metal1..5      Metal1..Metal5
    allm6        TopMetal1      TopMetal1
    allm7        TopMetal2      TopMetal2
    alldifflvnonfet Activ       Activ (diffusion outside gates)
    pwell/nwell  (substrate)    -> "SUB"
    pc, alldiffcont  Cont / ContIntActiv  Cont (poly contact / diffusion contact)
    via1..via4   Via1..Via4     Via1..Via4
    via5, via6   TopVia1/2      TopVia1, TopVia2

Sidewall model (magic, capiche-fitted): coupling per unit length between two parallel lines
at separation s is  c(s) = value / (s + offset) / 2  [aF/um, s in um]; see coupling_per_um.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from chirmix import pdk

AF = 1e-18
SUB = "SUB"

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CONDUCTORS = ("Activ", "GatPoly") + METALS          # bottom to top
VIAS = {  # GDS via layer -> (lower conductor, upper conductor)
    "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2")}

MAGIC_TO_GDS = {"allpoly": "GatPoly", "allm1": "Metal1", "allm2": "Metal2", "allm3": "Metal3",
                "allm4": "Metal4", "allm5": "Metal5", "allm6": "TopMetal1", "allm7": "TopMetal2",
                "alldifflvnonfet": "Activ", "pwell": SUB, "nwell": SUB}
# ITF via names -> GDS cut layer; the two contact flavours both draw on Cont
ITF_VIA_TO_GDS = {"Via1": "Via1", "Via2": "Via2", "Via3": "Via3", "Via4": "Via4",
                  "TopVia1": "TopVia1", "TopVia2": "TopVia2",
                  "ContIntActiv": "Cont_diff", "Cont": "Cont_poly"}


def itf_path() -> Path:
    return pdk.kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


def magic_tech_path() -> Path:
    return pdk.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


@dataclass
class Tables:
    sheet_ohm: dict[str, float]               # GDS conductor -> ohm/sq
    via_ohm: dict[str, float]                 # Via1.., Cont_diff, Cont_poly -> ohm per cut
    thickness_um: dict[str, float]            # conductor -> um (ITF)
    area_f: dict[str, float]                  # conductor -> F/um^2 to substrate
    fringe_f: dict[str, float]                # conductor -> F/um of edge, to substrate
    sidewall: dict[str, tuple[float, float]]  # conductor -> (F/um * um, offset um)
    overlap_f: dict[tuple[str, str], float] = field(default_factory=dict)      # (upper, lower) F/um^2
    sideoverlap_f: dict[tuple[str, str], float] = field(default_factory=dict)  # (edge layer, other) F/um
    sidehalo_um: float = 0.0                  # magic's reach of sidewall coupling

    def coupling_per_um(self, layer: str, spacing_um: float) -> float:
        """Coupling per um of facing edge length between two lines `spacing_um` apart [F/um].

        Magic (>= 8.3.679) applies value / (s + offset) to each of the two facing edges as
        half of the field-solver value the tech file states, so the net-to-net coupling is
        value / (s + offset) / 2 (klayout-pex reads the table the same way)."""
        value, offset = self.sidewall[layer]
        return value / (spacing_um + offset) / 2.0


def read_itf(path: Path | None = None) -> tuple[dict, dict, dict]:
    """(RPSQ by conductor, RPV by via in GDS naming, THICKNESS by conductor)."""
    text = Path(path or itf_path()).read_text()
    sheet, thick, vias = {}, {}, {}
    for kind, name, body in re.findall(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        kv = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", body))
        if kind == "CONDUCTOR":
            sheet[name] = float(kv["RPSQ"])
            thick[name] = float(kv["THICKNESS"])
        elif name in ITF_VIA_TO_GDS:
            vias[ITF_VIA_TO_GDS[name]] = float(kv["RPV"])
    missing = [m for m in METALS if m not in sheet] + [v for v in VIAS if v not in vias]
    if missing:
        raise RuntimeError(f"{path or itf_path()}: no RPSQ/RPV for {missing}")
    return sheet, vias, thick


def _magic_nominal_lines(text: str) -> list[list[str]]:
    """Token lists of the `extract` section lines active in the nominal variant `()`."""
    out, in_extract, active = [], False, True
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.split()
        if tok[0] == "extract":
            in_extract = True
            continue
        if not in_extract:
            continue
        if tok[0] == "end":
            break
        if tok[0] == "variants":
            spec = " ".join(tok[1:])
            active = spec == "*" or "()" in spec.replace(" ", "").split(",")
            continue
        if active:
            out.append(tok)
    return out


def _gds(magic_types: str) -> str | None:
    return MAGIC_TO_GDS.get(magic_types.split(",")[0])


def read_magic_caps(path: Path | None = None) -> dict:
    text = Path(path or magic_tech_path()).read_text()
    if not re.search(r"^\s*units\s+microns", text, re.M):
        raise RuntimeError("magic extract section not in 'units microns': aF/um units would be wrong")
    area, fringe, side, ov, sov = {}, {}, {}, {}, {}
    for tok in _magic_nominal_lines(text):
        cmd = tok[0]
        if cmd in ("defaultareacap", "defaultperimeter") and len(tok) == 4:
            g = _gds(tok[1])
            if g:
                (area if cmd == "defaultareacap" else fringe)[g] = float(tok[3]) * AF
        elif cmd == "defaultsidewall":
            g = _gds(tok[1])
            if g:
                side[g] = (float(tok[3]) * AF, float(tok[4]) if len(tok) > 4 else 0.0)
        elif cmd in ("defaultoverlap", "defaultsideoverlap") and len(tok) == 6:
            a, b = _gds(tok[1]), _gds(tok[3])
            if a and b and b != SUB and a != SUB:   # to-substrate duplicates areacap/perimeter
                (ov if cmd == "defaultoverlap" else sov)[(a, b)] = float(tok[5]) * AF
    missing = [m for m in METALS if m not in area or m not in fringe or m not in side]
    if missing:
        raise RuntimeError(f"{path or magic_tech_path()}: no area/perimeter/sidewall cap for {missing}")
    halo = re.search(r"^\s*sidehalo\s+([\d.]+)", text, re.M)
    if not halo:
        raise RuntimeError("magic extract section has no sidehalo")
    return dict(area_f=area, fringe_f=fringe, sidewall=side, overlap_f=ov, sideoverlap_f=sov,
                sidehalo_um=float(halo.group(1)))


@functools.lru_cache(maxsize=None)
def load() -> Tables:
    sheet, vias, thick = read_itf()
    return Tables(sheet_ohm=sheet, via_ohm=vias, thickness_um=thick, **read_magic_caps())
