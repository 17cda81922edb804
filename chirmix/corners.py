"""Simulation conditions as named data: process corners, temperature, supply, Monte Carlo seed.

A condition names the model sections it loads from the kit's corner libraries;
adding a corner is a one-line edit of PROCESS below or of specs/conditions.yaml.
"""
from dataclasses import dataclass, replace
from pathlib import Path

import yaml

MOS = ("tt", "ss", "ff", "sf", "fs")
RES = ("typ", "bcs", "wcs")
CAP = ("typ", "bcs", "wcs")

# Process corners: MOS corner with the passive corners that go with it.
# Slow MOS pairs with worst-case (high) rppd sheet and high cmim density; fast with best case.
PROCESS = {
    "tt": ("tt", "typ", "typ"),
    "ss": ("ss", "wcs", "wcs"),
    "ff": ("ff", "bcs", "bcs"),
    "sf": ("sf", "typ", "typ"),
    "fs": ("fs", "typ", "typ"),
}


class UnknownCondition(ValueError):
    pass


@dataclass(frozen=True)
class Condition:
    mos: str = "tt"
    res: str = "typ"
    cap: str = "typ"
    temp: float = 27.0
    vdd: float = 1.0
    seed: int | None = None  # None: no mismatch; an int: *_mismatch sections, setseed/mc_source

    def __post_init__(self):
        if self.mos not in MOS:
            raise UnknownCondition(f"unknown MOS corner {self.mos!r} (known: {', '.join(MOS)})")
        if self.res not in RES:
            raise UnknownCondition(f"unknown res corner {self.res!r} (known: {', '.join(RES)})")
        if self.cap not in CAP:
            raise UnknownCondition(f"unknown cap corner {self.cap!r} (known: {', '.join(CAP)})")

    @property
    def mc(self) -> bool:
        return self.seed is not None

    @property
    def name(self) -> str:
        s = f"{self.mos}_{self.res}_{self.cap}_{self.temp:g}C_{self.vdd:g}V"
        return s + (f"_mc{self.seed}" if self.mc else "")

    def lib_lines(self) -> str:
        """The .lib lines that load this condition's model sections from the kit."""
        mm = "_mismatch" if self.mc else ""
        return (f".lib cornerMOSlv.lib mos_{self.mos}{mm}\n"
                f".lib cornerRES.lib res_{self.res}{mm}\n"
                f".lib cornerCAP.lib cap_{self.cap}{mm}\n")

    def with_(self, **kw) -> "Condition":
        return replace(self, **kw)


def process(corner: str, **kw) -> Condition:
    if corner not in PROCESS:
        raise UnknownCondition(f"unknown process corner {corner!r} (known: {', '.join(PROCESS)})")
    mos, res, cap = PROCESS[corner]
    return Condition(mos=mos, res=res, cap=cap, **kw)


def parse(name: str) -> Condition:
    """Inverse of Condition.name, so a results file can name its worst condition."""
    parts = name.split("_")
    if len(parts) not in (5, 6):
        raise UnknownCondition(f"malformed condition name {name!r}")
    try:
        temp = float(parts[3].removesuffix("C"))
        vdd = float(parts[4].removesuffix("V"))
        seed = int(parts[5].removeprefix("mc")) if len(parts) == 6 else None
    except ValueError as e:
        raise UnknownCondition(f"malformed condition name {name!r}: {e}") from None
    return Condition(parts[0], parts[1], parts[2], temp, vdd, seed)


def load_sets(path: Path) -> dict[str, list[Condition]]:
    """Named condition sets (ci, signoff, ...) from specs/conditions.yaml."""
    data = yaml.safe_load(Path(path).read_text())
    sets = {}
    for set_name, spec in data["sets"].items():
        conds = []
        for corner in spec["corners"]:
            for temp in spec.get("temps", [27]):
                for vdd in spec.get("vdd", [1.0]):
                    conds.append(process(corner, temp=temp, vdd=vdd))
        sets[set_name] = conds
    return sets
