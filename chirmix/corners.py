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


class BadSets(ValueError):
    """specs/conditions.yaml is missing a field or holds a value it cannot hold."""


SIM_VIEWS = ("schematic", "pex")   # the simulated views; each set lists its trim codes per view
TRIM_CODES = range(8)              # the brief's 3-bit code


def _codes(where: str, x, allow_empty: bool) -> list[int]:
    if (not isinstance(x, list) or (not x and not allow_empty)
            or any(not isinstance(c, int) or isinstance(c, bool) or c not in TRIM_CODES for c in x)):
        raise BadSets(f"{where}: must be a{'' if allow_empty else ' non-empty'} list of trim codes "
                      f"{TRIM_CODES.start}..{TRIM_CODES.stop - 1}, got {x!r}")
    if any(b <= a for a, b in zip(x, x[1:])):      # one order, so runs and checks list alike
        raise BadSets(f"{where}: codes must be listed once each, in increasing order, got {x!r}")
    return list(x)


def read_sets(path: Path) -> dict[str, dict]:
    """The named sets of specs/conditions.yaml as data, each field checked: corners, temps, vdd,
    mc_runs, and trim_codes per simulated view (the codes run in transient at each corner
    condition, `corners`, and in each Monte Carlo run, `mc`). A missing field is an error, not a
    default: the benches and the specification check (chirmix.spec) both read these lists."""
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise BadSets(f"cannot read condition sets {path}: {e}") from None
    if not isinstance(data, dict) or not isinstance(data.get("sets"), dict) or not data["sets"]:
        raise BadSets(f"{path}: needs a non-empty 'sets' mapping")
    out = {}
    for name, s in data["sets"].items():
        where = f"{path}: set {name!r}"
        if not isinstance(s, dict):
            raise BadSets(f"{where}: must be a mapping")
        extra = set(s) - {"corners", "temps", "vdd", "mc_runs", "trim_codes"}
        if extra:
            raise BadSets(f"{where}: unknown key(s) {sorted(extra)}")
        for k in ("corners", "temps", "vdd", "mc_runs", "trim_codes"):
            if k not in s:
                raise BadSets(f"{where}: {k} is missing")
        if not isinstance(s["corners"], list) or not s["corners"] or any(c not in PROCESS for c in s["corners"]):
            raise BadSets(f"{where}: corners must be a non-empty list of {', '.join(PROCESS)}")
        for k in ("temps", "vdd"):
            if (not isinstance(s[k], list) or not s[k]
                    or any(not isinstance(x, (int, float)) or isinstance(x, bool) for x in s[k])):
                raise BadSets(f"{where}: {k} must be a non-empty list of numbers")
        if not isinstance(s["mc_runs"], int) or isinstance(s["mc_runs"], bool) or s["mc_runs"] < 0:
            raise BadSets(f"{where}: mc_runs must be an integer >= 0")
        tc = s["trim_codes"]
        if not isinstance(tc, dict) or set(tc) != set(SIM_VIEWS):
            raise BadSets(f"{where}: trim_codes must give exactly the views {', '.join(SIM_VIEWS)}")
        codes = {}
        for view in SIM_VIEWS:
            v = tc[view]
            if not isinstance(v, dict) or set(v) != {"corners", "mc"}:
                raise BadSets(f"{where}: trim_codes.{view} must give exactly 'corners' and 'mc'")
            codes[view] = {"corners": _codes(f"{where}: trim_codes.{view}.corners", v["corners"], False),
                           # empty: a view whose Monte Carlo count is 0 (chirmix.spec checks that)
                           "mc": _codes(f"{where}: trim_codes.{view}.mc", v["mc"], True)}
        out[name] = {**s, "trim_codes": codes}
    return out


def load_sets(path: Path) -> dict[str, list[Condition]]:
    """Named condition sets (ci, signoff, ...) from specs/conditions.yaml."""
    sets = {}
    for set_name, spec in read_sets(path).items():
        conds = []
        for corner in spec["corners"]:
            for temp in spec["temps"]:
                for vdd in spec["vdd"]:
                    conds.append(process(corner, temp=temp, vdd=vdd))
        sets[set_name] = conds
    return sets
