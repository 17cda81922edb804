"""SG13G2 layer numbers and drawing rules, read from the kit at run time (never retyped).

Layers come from the KLayout layer-properties file (`sg13g2.lyp`: "Metal1.drawing" -> 8/0);
rule values from the DRC deck's `sg13g2_tech_default.json` (e.g. "Gat_a" = 0.13 um).
"""
from __future__ import annotations

import functools
import json
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from chirmix import pdk

DBU = 0.001  # um per database unit; the kit's GDS uses 1 nm


def klayout_tech_dir() -> Path:
    return pdk.kit_root() / "libs.tech" / "klayout" / "tech"


@functools.lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """{'Metal1.drawing': (8, 0), 'Metal1.pin': (8, 2), ...} from sg13g2.lyp."""
    root = ET.parse(klayout_tech_dir() / "sg13g2.lyp").getroot()
    table: dict[str, tuple[int, int]] = {}
    for props in root.iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source:
            continue
        m = re.match(r"\s*(\d+)/(\d+)", source)
        if m:
            table.setdefault(name.strip(), (int(m.group(1)), int(m.group(2))))
    if "Metal1.drawing" not in table:
        raise RuntimeError("kit layer table sg13g2.lyp has no Metal1.drawing: wrong kit?")
    return table


def layer(name: str) -> tuple[int, int]:
    """Layer/datatype by kit name; a bare name means its drawing layer ('Metal1')."""
    key = name if "." in name else f"{name}.drawing"
    try:
        return layers()[key]
    except KeyError:
        raise KeyError(f"layer {key!r} not in the kit's sg13g2.lyp") from None


@functools.lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    path = klayout_tech_dir() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


def rule(name: str) -> float:
    """Rule value in um by its DRC-manual name ('Gat_a' = min gate length)."""
    try:
        return float(rules()[name])
    except KeyError:
        raise KeyError(f"rule {name!r} not in the kit's sg13g2_tech_default.json") from None


def to_dbu(um: float) -> int:
    return int(round(um / DBU))


def on_grid(um: float) -> float:
    """Snap up to the manufacturing grid read from the rules."""
    g = rule("grid")
    return round(-(-round(um / g, 6) // 1) * g, 6)
