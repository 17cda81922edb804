"""Specification table (specs/mixer.yaml) and the checker that holds results against it.

    python -m chirmix.spec show specs/mixer.yaml [--brief BRIEF.md]
    python -m chirmix.spec check specs/mixer.yaml RESULTS.json [--set ci|signoff] [--brief BRIEF.md]

Exit codes of `check`: 0 every row passes, 1 some row fails, 2 the input is malformed or
incomplete. Incomplete results are an error, never a pass: a row that was not simulated at a
required condition, code or Monte Carlo seed has not been shown to meet its limit.

The table is held to the customer's brief when it is loaded: a `source: brief` row's quote must
occur in the brief (compared with runs of whitespace collapsed to one space, so a quote may
differ from the brief only in line breaks and spacing), and the limit the quote states, read by
the phrase grammar below, must equal the row's limit exactly. A brief that cannot be read, or a
quote the grammar cannot read, is an error: the check cannot run, so it does not pass.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import yaml

from chirmix import ROOT
from chirmix.corners import MOS, BadSets, UnknownCondition, parse, process, read_sets

LIMIT_KEYS = ("min", "max", "min_exclusive", "max_exclusive")
VIEWS = ("schematic", "layout", "pex")   # netlist source a results file is measured on
ROW_KEYS = ("id", "source", "quantity", "unit", "limit", "over", "bench")
# optional row keys; any other key is refused (a misspelt key would otherwise be ignored)
ROW_OPTIONAL = ("brief", "brief_figure", "source_reason", "views", "typical", "typical_reason",
                "blocks", "blocks_reason")
SOURCES = ("brief", "project")
PROJECT_FIGURE = "none (project row)"    # the brief-figure column of a row the brief does not have
OVER_CORNERS = ("all", "ci", "none")
# The customer's brief: the folder shared/ beside the repository (in CI: ../shared).
BRIEF = ROOT.parent / "shared" / "BRIEF.md"
CONDITION_SETS = ROOT / "specs" / "conditions.yaml"
# The line that opens the brief's specification table; each "- " line after it is one row of
# that table, and each must be quoted by a brief row (every row of the brief's table stays).
BRIEF_TABLE_HEADING = "The table is common to both topologies:"
# The row whose `blocks` names the blocks that have a trim code (the others need no code coverage)
TRIM_ROW = "trim_monotonic"
SETS = ("ci", "signoff")
LAYOUT = "layout"  # the cond of a row measured on the layout, not in a simulation
# typical column: the nominal condition (default), or the median of the Monte Carlo runs (a row
# whose nominal value on a symmetric netlist is only the simulator's numerical floor)
TYPICAL = ("nominal", "mc_median")


class SpecError(ValueError):
    pass


def _is_num(x) -> bool:
    # bool is an int subclass; True as a limit or value is a typo, not a number.
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


# ---------------------------------------------------------------- table

def _check_limit(where: str, lim) -> None:
    if not isinstance(lim, dict) or not lim:
        raise SpecError(f"{where}: must be a mapping with one or more of {', '.join(LIMIT_KEYS)}")
    for k, v in lim.items():
        if k not in LIMIT_KEYS:
            raise SpecError(f"{where}: unknown key {k!r} (allowed: {', '.join(LIMIT_KEYS)})")
        if not _is_num(v):
            raise SpecError(f"{where}.{k}: must be a finite number, got {v!r}")
    if "min" in lim and "min_exclusive" in lim or "max" in lim and "max_exclusive" in lim:
        raise SpecError(f"{where}: give a bound either inclusive or exclusive, not both")
    lo = lim.get("min", lim.get("min_exclusive"))
    hi = lim.get("max", lim.get("max_exclusive"))
    if lo is not None and hi is not None:
        strict = "min_exclusive" in lim or "max_exclusive" in lim
        if lo > hi or (strict and lo == hi):
            raise SpecError(f"{where}: empty interval (lower bound {lo:g}, upper {hi:g})")


def _check_row(i: int, row) -> None:
    if not isinstance(row, dict):
        raise SpecError(f"rows[{i}]: must be a mapping")
    rid = row.get("id")
    if not isinstance(rid, str) or not rid:
        raise SpecError(f"rows[{i}]: missing or empty 'id'")
    where = f"row {rid!r}"
    for k in ROW_KEYS:
        if k not in row:
            raise SpecError(f"{where}: missing field {k!r}")
    extra = set(row) - set(ROW_KEYS) - set(ROW_OPTIONAL)
    if extra:
        raise SpecError(f"{where}: unknown field(s) {sorted(extra)}")
    if row["source"] not in SOURCES:
        raise SpecError(f"{where}: source must be one of {', '.join(SOURCES)}, got {row['source']!r}")
    if row["source"] == "brief":
        texts = ("brief", "brief_figure", "quantity", "unit", "bench")
    else:
        # a project row's limit is the project's own; it says why it is there, and quotes nothing
        if "brief" in row:
            raise SpecError(f"{where}: a project row has no 'brief' quote (source: brief if the "
                            "brief states it)")
        texts = ("source_reason", "quantity", "unit", "bench")
    for k in texts:
        if not isinstance(row.get(k), str) or not row[k].strip():
            raise SpecError(f"{where}: field {k!r} must be a non-empty string")
    _check_limit(f"{where}: limit", row["limit"])

    views = row.get("views", list(VIEWS))
    if not isinstance(views, list) or not views or any(v not in VIEWS for v in views):
        raise SpecError(f"{where}: views must be a non-empty list drawn from {', '.join(VIEWS)}")

    if "typical" in row:   # where the typical column comes from (default: the nominal condition)
        if row["typical"] not in TYPICAL:
            raise SpecError(f"{where}: typical must be one of {', '.join(TYPICAL)}")
        if row["typical"] == "mc_median" and not row["over"].get("mc"):
            raise SpecError(f"{where}: typical mc_median needs a row held over Monte Carlo")
        if not str(row.get("typical_reason") or "").strip():
            raise SpecError(f"{where}: typical needs typical_reason")

    if "blocks" in row:    # a row that only some blocks can have (the trim row: the SCM's code)
        b = row["blocks"]
        if not isinstance(b, list) or not b or any(not isinstance(x, str) or not x for x in b):
            raise SpecError(f"{where}: blocks must be a non-empty list of block names")
        if not str(row.get("blocks_reason") or "").strip():
            raise SpecError(f"{where}: blocks needs blocks_reason (why the other blocks lack the row)")

    over = row["over"]
    if not isinstance(over, dict):
        raise SpecError(f"{where}: over must be a mapping")
    extra = set(over) - {"corners", "mc", "temps", "codes"}
    if extra:
        raise SpecError(f"{where}: over has unknown key(s) {sorted(extra)}")
    if over.get("corners") not in OVER_CORNERS:
        raise SpecError(f"{where}: over.corners must be one of {'|'.join(OVER_CORNERS)}, "
                        f"got {over.get('corners')!r}")
    if not isinstance(over.get("mc"), bool):
        raise SpecError(f"{where}: over.mc must be true or false, got {over.get('mc')!r}")
    for k in ("temps", "codes"):
        if k in over and over[k] != "all":
            raise SpecError(f"{where}: over.{k} may only be 'all', got {over[k]!r}")


def _ws(text: str) -> str:
    """Runs of whitespace (line breaks included) as one space: the quote comparison's only licence."""
    return " ".join(text.split())


# The phrase grammar over a brief quote (whitespace-normalised). A limit phrase gives bounds and
# the unit it states them in; a number outside a phrase is context and is not read (so the "2" of
# "mm2", "2a/pi" or "a=1" is never a limit). A fact phrase gives a table-level value the quote
# also states (supply, frequencies, Monte Carlo count), held to the table by load_table.
_NUM = r"(?P<x>-?\d+(?:\.\d+)?)"
_POS = r"(?P<x>\d+(?:\.\d+)?)"
_UNIT = r"(?P<unit>[A-Za-z][A-Za-z0-9]*)(?![A-Za-z0-9])"
LIMIT_PHRASES = (   # (name, pattern with the number x and the unit, bounds from x)
    ("at most X <unit>", re.compile(rf"\bat most {_NUM} {_UNIT}"), lambda x: {"max": x}),
    ("at least X <unit>", re.compile(rf"\bat least {_NUM} {_UNIT}"), lambda x: {"min": x}),
    ("within X dB of", re.compile(rf"\bwithin {_POS} (?P<unit>dB) of\b"), lambda x: {"min": -x, "max": x}),
    ("inside one ... LSB", re.compile(r"\binside one(?: [A-Za-z]+)*? (?P<unit>LSB)\b"),
     lambda x: {"max": 1.0}),
    ("IF X MHz", re.compile(rf"\bIF {_NUM} (?P<unit>MHz)(?![A-Za-z0-9])"), lambda x: {"min": x, "max": x}),
    ("monotonic", re.compile(r"(?<![\w-])monotonic\b"), lambda x: {"min_exclusive": 0.0}),
)
FACT_PHRASES = (    # (name, pattern, fact, scale to the table's unit)
    ("Supply X V", re.compile(rf"\bSupply {_NUM} V(?![A-Za-z0-9])"), "supply_v", "1"),
    ("RF X GHz", re.compile(rf"\bRF {_NUM} GHz(?![A-Za-z0-9])"), "rf_hz", "e9"),
    ("LO X GHz", re.compile(rf"\bLO {_NUM} GHz(?![A-Za-z0-9])"), "lo_hz", "e9"),
    ("IF X MHz", re.compile(rf"\bIF {_NUM} MHz(?![A-Za-z0-9])"), "if_hz", "e6"),
    ("over N Monte Carlo runs", re.compile(r"\bover (?P<x>\d+) Monte Carlo runs\b"), "mc_runs", "int"),
)


def limit_from_quote(quote: str) -> tuple[dict, str | None, dict]:
    """(limit, unit, facts) that a brief quote states, read by the phrase grammar: "at most X"
    -> max X; "at least X" -> min X; "within X dB of" -> [-X, X]; "inside one ... LSB" -> max 1;
    "IF X MHz" -> = X; "monotonic" -> min_exclusive 0. A quote with no limit phrase, with a bound
    given twice, or with two units is unreadable: SpecError, never a pass."""
    q = _ws(quote)
    limit, units, facts = {}, set(), {}
    for name, pat, bounds in LIMIT_PHRASES:
        for m in pat.finditer(q):
            g = m.groupdict()
            for k, v in bounds(float(g["x"]) if g.get("x") else None).items():
                if k in limit:
                    raise SpecError(f"cannot read the quote {quote!r}: its {k} bound is stated "
                                    "twice")
                limit[k] = v
            if g.get("unit"):
                units.add(g["unit"])
    if not limit:
        raise SpecError(f"cannot read the quote {quote!r}: no limit phrase (known: "
                        + "; ".join(n for n, _, _ in LIMIT_PHRASES) + ")")
    if len(units) > 1:
        raise SpecError(f"cannot read the quote {quote!r}: limits in more than one unit "
                        f"({', '.join(sorted(units))})")
    for name, pat, fact, scale in FACT_PHRASES:
        for m in pat.finditer(q):
            # from the digits ("2.39" + "e9"), the float YAML reads for the table's 2390000000.0
            x = m.group("x")
            v = int(x) if scale == "int" else float(x + ("" if scale == "1" else scale))
            if facts.get(fact, v) != v:
                raise SpecError(f"cannot read the quote {quote!r}: {name} is stated twice")
            facts[fact] = v
    return limit, (units.pop() if units else None), facts


def brief_table_rows(brief_text: str) -> list[str]:
    """The rows of the brief's specification table: the "- " lines after its heading line."""
    lines = brief_text.splitlines()
    try:
        i = next(j for j, line in enumerate(lines) if _ws(line) == BRIEF_TABLE_HEADING)
    except StopIteration:
        raise SpecError(f"the brief has no line {BRIEF_TABLE_HEADING!r}: its table cannot be "
                        "found") from None
    rows = []
    for line in lines[i + 1:]:
        if not line.startswith("- "):
            break
        rows.append(_ws(line[2:]))
    if not rows:
        raise SpecError(f"the brief's table under {BRIEF_TABLE_HEADING!r} has no '- ' rows")
    return rows


def _check_against_brief(t: dict, brief_text: str, path) -> None:
    """Each brief row's quote is in the brief and states exactly the row's limit, in the row's
    unit; the table-level facts the quotes state equal the table's; every row of the brief's table
    is quoted by a brief row."""
    brief_ws = _ws(brief_text)
    facts: dict = {}
    for row in t["rows"]:
        if row["source"] != "brief":
            continue
        where = f"row {row['id']!r}"
        if _ws(row["brief"]) not in brief_ws:
            raise SpecError(f"{where}: the quote {row['brief']!r} is not in the brief (compared "
                            "with whitespace collapsed)")
        try:
            limit, unit, fs = limit_from_quote(row["brief"])
        except SpecError as e:
            raise SpecError(f"{where}: {e}") from None
        if limit != row["limit"]:
            raise SpecError(f"{where}: limit {limit_text(row['limit'])} {row['unit']} is not the "
                            f"brief's {limit_text(limit)} {unit or ''} (quote {row['brief']!r})")
        if unit is not None and unit != row["unit"]:
            raise SpecError(f"{where}: unit {row['unit']!r} is not the brief's {unit!r}")
        for k, v in fs.items():
            if facts.setdefault(k, (v, row["id"]))[0] != v:
                raise SpecError(f"{where}: states {k} = {v}, row {facts[k][1]!r} states {facts[k][0]}")
    freq = t.get("frequencies") or {}
    held = {"supply_v": ("supply_v", t["supply_v"]), "mc_runs": ("conditions.mc_runs_signoff",
                                                                 t["conditions"]["mc_runs_signoff"]),
            **{k: (f"frequencies.{k}", freq.get(k)) for k in ("rf_hz", "lo_hz", "if_hz")}}
    for k, (v, rid) in facts.items():
        name, have = held[k]
        if have != v:
            raise SpecError(f"{path}: {name} is {have!r}, the brief (row {rid!r}) states {v:g}")
    quoted = {_ws(r["brief"]) for r in t["rows"] if r["source"] == "brief"}
    unquoted = [b for b in brief_table_rows(brief_text) if b not in quoted]
    if unquoted:
        raise SpecError(f"{path}: row(s) of the brief's table without a brief row quoting them: "
                        + "; ".join(repr(b) for b in unquoted))


def _check_sets(t: dict, sets: dict, path) -> None:
    """The table's conditions agree with the named sets (specs/conditions.yaml) that the benches
    run: corners and temps with signoff, ci_corners with ci, the Monte Carlo counts, the supply;
    each set lists the nominal code, and Monte Carlo codes wherever a view runs Monte Carlo."""
    c = t["conditions"]
    missing = [s for s in SETS if s not in sets]
    if missing:
        raise SpecError(f"condition sets: no set(s) {', '.join(missing)}")
    for mine, (set_name, theirs) in {"corners": ("signoff", "corners"), "temps": ("signoff", "temps"),
                                     "ci_corners": ("ci", "corners"),
                                     "mc_runs_signoff": ("signoff", "mc_runs"),
                                     "mc_runs_ci": ("ci", "mc_runs")}.items():
        if c[mine] != sets[set_name][theirs]:
            raise SpecError(f"{path}: conditions.{mine} {c[mine]!r} is not set {set_name}'s "
                            f"{theirs} {sets[set_name][theirs]!r} (specs/conditions.yaml)")
    nom = t["nominal"]["code"]
    for set_name in SETS:
        if t["supply_v"] not in sets[set_name]["vdd"]:
            raise SpecError(f"set {set_name}: vdd {sets[set_name]['vdd']} lacks the table's "
                            f"supply {t['supply_v']:g} V")
        for view, codes in sets[set_name]["trim_codes"].items():
            if nom not in codes["corners"]:
                raise SpecError(f"set {set_name}: trim_codes.{view}.corners lacks the nominal code {nom}")
            if mc_runs_needed(t, set_name, view) > 0 and not codes["mc"]:
                raise SpecError(f"set {set_name}: the {view} view runs Monte Carlo but "
                                f"trim_codes.{view}.mc lists no code")


def load_table(path, brief=None, sets=None) -> dict:
    """Read and validate a specification table; raises SpecError naming the row and field.
    brief: the customer's brief the brief rows are held to (default BRIEF); sets: the named
    condition sets (default specs/conditions.yaml), kept in the table as table["sets"]."""
    brief = Path(brief) if brief is not None else BRIEF
    sets = Path(sets) if sets is not None else CONDITION_SETS
    try:
        t = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SpecError(f"cannot read table {path}: {e}") from None
    try:
        brief_text = brief.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise SpecError(f"cannot read the brief {brief}: {e} (the table cannot be held to it)") from None
    try:
        t_sets = read_sets(sets)
    except BadSets as e:
        raise SpecError(str(e)) from None
    if not isinstance(t, dict):
        raise SpecError(f"{path}: top level must be a mapping")
    for k in ("table", "supply_v", "nominal", "conditions", "rows"):
        if k not in t:
            raise SpecError(f"{path}: missing top-level key {k!r}")
    if not _is_num(t["supply_v"]):
        raise SpecError(f"{path}: supply_v must be a number")
    nom = t["nominal"]
    if not isinstance(nom, dict) or "condition" not in nom or "code" not in nom:
        raise SpecError(f"{path}: nominal needs 'condition' and 'code'")
    try:
        nom_cond = parse(nom["condition"])
    except (UnknownCondition, AttributeError) as e:
        raise SpecError(f"{path}: nominal.condition: {e}") from None
    if nom_cond.mc or nom_cond.vdd != t["supply_v"]:
        raise SpecError(f"{path}: nominal.condition must be at the table's supply, without a seed")
    if not isinstance(nom["code"], int) or isinstance(nom["code"], bool) or not 0 <= nom["code"] <= 7:
        raise SpecError(f"{path}: nominal.code must be an integer 0..7")
    c = t["conditions"]
    if not isinstance(c, dict):
        raise SpecError(f"{path}: conditions must be a mapping")
    for k in ("corners", "temps", "ci_corners", "mc_runs_signoff", "mc_runs_ci"):
        if k not in c:
            raise SpecError(f"{path}: conditions.{k} is missing")
    for k in ("corners", "ci_corners"):
        if not isinstance(c[k], list) or not c[k] or any(x not in MOS for x in c[k]):
            raise SpecError(f"{path}: conditions.{k} must be a non-empty list of {', '.join(MOS)}")
    for k in ("mc_runs_signoff", "mc_runs_ci"):
        if not isinstance(c[k], int) or isinstance(c[k], bool) or c[k] < 1:
            raise SpecError(f"{path}: conditions.{k} must be a positive integer")
    # optional: a smaller Monte Carlo count for the post-layout view of the CI set, with its reason
    if "mc_runs_ci_pex" in c:
        k = c["mc_runs_ci_pex"]
        if not isinstance(k, int) or isinstance(k, bool) or k < 0:
            raise SpecError(f"{path}: conditions.mc_runs_ci_pex must be an integer >= 0")
        if not str(c.get("mc_runs_ci_pex_reason") or "").strip():
            raise SpecError(f"{path}: conditions.mc_runs_ci_pex needs mc_runs_ci_pex_reason")
    if not isinstance(t["rows"], list) or not t["rows"]:
        raise SpecError(f"{path}: rows must be a non-empty list")
    seen = set()
    for i, row in enumerate(t["rows"]):
        _check_row(i, row)
        if row["id"] in seen:
            raise SpecError(f"{path}: duplicate row id {row['id']!r}")
        seen.add(row["id"])
        if row["source"] == "project":
            if "brief_figure" in row:     # the brief states no figure for a row it does not have
                raise SpecError(f"{path}: row {row['id']!r}: a project row has no brief_figure")
            row["brief_figure"] = PROJECT_FIGURE    # the datasheets print the column for every row
    sweep = t.setdefault("supply_sweep_rows", [])
    if not isinstance(sweep, list) or any(r not in seen for r in sweep):
        raise SpecError(f"{path}: supply_sweep_rows must list ids of rows in the table")
    _check_against_brief(t, brief_text, path)
    _check_sets(t, t_sets, path)
    t["sets"] = t_sets
    trim = next((r for r in t["rows"] if r["id"] == TRIM_ROW), None)
    t["trim_blocks"] = trim.get("blocks") if trim else None     # None: every block
    return t


def limit_text(lim: dict) -> str:
    lo, hi = lim.get("min", lim.get("min_exclusive")), lim.get("max", lim.get("max_exclusive"))
    if lo is not None and hi is not None:
        if lo == hi:
            return f"= {lo:g}"
        return (("(" if "min_exclusive" in lim else "[") + f"{lo:g}, {hi:g}"
                + (")" if "max_exclusive" in lim else "]"))
    if lo is not None:
        return (">" if "min_exclusive" in lim else ">=") + f" {lo:g}"
    return ("<" if "max_exclusive" in lim else "<=") + f" {hi:g}"


def over_text(table: dict, row: dict) -> str:
    over = row["over"]
    if over["corners"] == "none":
        parts = ["layout"]
    elif over["corners"] == "ci":
        parts = ["ci corners (" + ", ".join(table["conditions"]["ci_corners"]) + ")"]
    else:
        parts = ["all corners"]
    if over.get("temps") == "all":
        parts.append("all temps")
    if over.get("codes") == "all":
        parts.append("all codes")
    if over["mc"]:
        parts.append("MC")
    return " x ".join(parts)


def format_table(table: dict) -> str:
    rows = table["rows"]
    w_id = max(len(r["id"]) for r in rows)
    w_unit = max(len(r["unit"]) for r in rows)
    w_fig = max(len(r["brief_figure"]) for r in rows)
    w_lim = max(len(limit_text(r["limit"])) for r in rows)
    out = [f"{table['table']}  (supply {table['supply_v']:g} V, "
           f"nominal {table['nominal']['condition']} code {table['nominal']['code']})"]
    for r in rows:
        # a brief row's limit is the brief's figure (load_table holds it to the quote); a project
        # row's reason is in the table
        src = "as brief" if r["source"] == "brief" else "project"
        out.append(f"  {r['id']:<{w_id}}  {r['unit']:<{w_unit}}  {r['brief_figure']:<{w_fig}}  "
                   f"{limit_text(r['limit']):<{w_lim}}  {src:<8}  over {over_text(table, r)}")
    return "\n".join(out)


# ---------------------------------------------------------------- results

def load_results(path) -> dict:
    """Read a results JSON file and check its shape (not yet its content against a table)."""
    try:
        res = json.loads(Path(path).read_text())
    except OSError as e:
        raise SpecError(f"cannot read results {path}: {e}") from None
    except json.JSONDecodeError as e:
        raise SpecError(f"malformed JSON in {path}: {e}") from None
    if not isinstance(res, dict) or not isinstance(res.get("rows"), dict):
        raise SpecError(f"{path}: top level must be an object with a 'rows' object")
    for k in ("block", "view", "set"):
        if k in res and not isinstance(res[k], str):
            raise SpecError(f"{path}: '{k}' must be a string")
    for rid, entries in res["rows"].items():
        if not isinstance(entries, list):
            raise SpecError(f"{path}: row {rid!r} must be a list of entries")
        for j, e in enumerate(entries):
            if not isinstance(e, dict) or "cond" not in e or "value" not in e:
                raise SpecError(f"{path}: row {rid!r} entry {j}: needs 'cond' and 'value'")
            extra = set(e) - {"cond", "code", "value"}
            if extra:  # a misspelt key would otherwise be silently ignored
                raise SpecError(f"{path}: row {rid!r} entry {j}: unknown key(s) {sorted(extra)}")
    return res


def _margin(lim: dict, v: float) -> tuple[float, bool]:
    """Distance inside the limit (positive = inside) and whether v passes."""
    checks = []  # (margin, strict)
    if "min" in lim:
        checks.append((v - lim["min"], False))
    if "min_exclusive" in lim:
        checks.append((v - lim["min_exclusive"], True))
    if "max" in lim:
        checks.append((lim["max"] - v, False))
    if "max_exclusive" in lim:
        checks.append((lim["max_exclusive"] - v, True))
    ok = all(m > 0 if strict else m >= 0 for m, strict in checks)
    return min(m for m, _ in checks), ok


def _where(e: dict) -> str:
    return e["cond"] + (f" code {e['code']}" if e.get("code") is not None else "")


def mc_runs_needed(table: dict, set_name: str, view: str = "schematic") -> int:
    conds = table["conditions"]
    if set_name == "signoff":
        return conds["mc_runs_signoff"]
    if view == "pex" and "mc_runs_ci_pex" in conds:
        return conds["mc_runs_ci_pex"]
    return conds["mc_runs_ci"]


def has_trim_code(table: dict, block: str | None) -> bool:
    """Whether a block has a trim code: every block the TRIM_ROW row applies to (results without a
    block name, too; a table without that row: every block). Read from table["trim_blocks"],
    which load_table keeps, so a copy of the table with fewer rows still knows."""
    if "trim_blocks" in table:
        tb = table["trim_blocks"]
    else:
        trim = next((r for r in table["rows"] if r["id"] == TRIM_ROW), None)
        tb = trim.get("blocks") if trim else None
    return tb is None or block is None or block in tb


def codes_required(table: dict, set_name: str, view: str, mc: bool) -> list[int]:
    """The trim codes a set runs in transient, in the given view, at each corner condition
    (mc False) or in each Monte Carlo run (mc True): specs/conditions.yaml trim_codes. The benches
    run the same list (chirmix.signoff.codes_at)."""
    try:
        codes = table["sets"][set_name]["trim_codes"][view]
    except KeyError:
        raise SpecError(f"set {set_name!r} lists no trim codes for the {view} view "
                        "(specs/conditions.yaml trim_codes)") from None
    return list(codes["mc" if mc else "corners"])


def required_conditions(table: dict, row: dict, set_name: str) -> list[str]:
    """Names of the corner conditions a row needs in a set: (the set's corners if over.corners is
    all, else the table's ci_corners) x (the set's temps if over.temps is all, else the nominal
    condition's 27 C) x the table's supply. A layout row (over.corners none) needs none."""
    over = row["over"]
    if over["corners"] == "none":
        return []
    s = table["sets"][set_name]
    corners = s["corners"] if over["corners"] == "all" else table["conditions"]["ci_corners"]
    temps = s["temps"] if over.get("temps") == "all" else [parse(table["nominal"]["condition"]).temp]
    return [process(c, temp=t, vdd=table["supply_v"]).name for c in corners for t in temps]


def mc_conditions(table: dict, set_name: str, view: str) -> list[str]:
    """Names of the Monte Carlo runs a set needs in a view: the nominal condition with the fixed
    seeds 1..mc_runs_needed (specs/conditions.yaml)."""
    nom = parse(table["nominal"]["condition"])
    return [nom.with_(seed=s).name for s in range(1, mc_runs_needed(table, set_name, view) + 1)]


def _validate_row(table: dict, row: dict, entries: list, set_name: str, view: str = "schematic",
                  block: str | None = None) -> None:
    """Entry values, condition names, supply and coverage of one row; raises SpecError naming
    what is missing. Coverage: every required corner condition (required_conditions); with
    over.mc, every Monte Carlo seed (mc_conditions); with over.codes all and a block that has a
    trim code, every code the set runs there (codes_required)."""
    rid, over = row["id"], row["over"]
    if not entries:
        raise SpecError(f"missing result: row {rid!r} has no entries")
    have: dict[str, set] = {}     # condition name -> codes it has entries for
    for e in entries:
        v, code, name = e["value"], e.get("code"), e["cond"]
        if not _is_num(v):
            raise SpecError(f"row {rid!r} at {name!r}: value must be a finite number, got {v!r}")
        if code is not None and (not isinstance(code, int) or isinstance(code, bool)
                                 or not 0 <= code <= 7):
            raise SpecError(f"row {rid!r} at {name!r}: code must be an integer 0..7 or null, "
                            f"got {code!r}")
        have.setdefault(name, set()).add(code)
        if name == LAYOUT and over["corners"] == "none":
            continue
        try:
            c = parse(name)
        except (UnknownCondition, AttributeError) as err:
            raise SpecError(f"row {rid!r}: unknown or malformed condition {name!r}: {err}") from None
        if c.vdd != table["supply_v"] and rid not in table["supply_sweep_rows"]:
            raise SpecError(f"row {rid!r} at {name}: supply {c.vdd:g} V is not the table's "
                            f"{table['supply_v']:g} V (row not in supply_sweep_rows)")

    where = f"set {set_name}, {view} view"
    need = required_conditions(table, row, set_name)
    missing = [n for n in need if n not in have]
    if missing:
        raise SpecError(f"row {rid!r}: missing required condition(s) {', '.join(missing)} ({where})")
    coded = over.get("codes") == "all" and has_trim_code(table, block)
    if coded:
        _require_codes(rid, have, need, codes_required(table, set_name, view, mc=False), where)
    if over["mc"]:
        runs = mc_conditions(table, set_name, view)
        missing = [n for n in runs if n not in have]
        if missing:
            seeds = ", ".join(str(parse(n).seed) for n in missing)
            raise SpecError(f"row {rid!r}: missing Monte Carlo seed(s) {seeds} at "
                            f"{table['nominal']['condition']} ({where} needs seeds 1..{len(runs)})")
        if coded:
            _require_codes(rid, have, runs, codes_required(table, set_name, view, mc=True), where)


def _require_codes(rid: str, have: dict, conds: list[str], codes: list[int], where: str) -> None:
    gaps = [f"{n} code(s) {', '.join(str(k) for k in codes if k not in have[n])}"
            for n in conds if any(k not in have[n] for k in codes)]
    if gaps:
        raise SpecError(f"row {rid!r}: missing trim code(s) ({where}): {'; '.join(gaps)}")


def row_applies(row: dict, block: str | None) -> bool:
    """A row without `blocks` holds for every block; results without a block name get all rows."""
    return "blocks" not in row or block is None or block in row["blocks"]


def check(table: dict, results: dict, set_name: str = "ci") -> list[dict]:
    """One record per table row; raises SpecError if the results are malformed or incomplete."""
    if set_name not in SETS:
        raise SpecError(f"unknown set {set_name!r} (known: {', '.join(SETS)})")
    ids = [r["id"] for r in table["rows"]]
    unknown = [rid for rid in results["rows"] if rid not in ids]
    if unknown:
        raise SpecError(f"unknown row(s) in results: {', '.join(unknown)}")
    view = results.get("view", "schematic")
    if view not in VIEWS:
        raise SpecError(f"unknown view {view!r} (known: {', '.join(VIEWS)})")
    applies = {r["id"] for r in table["rows"] if view in r.get("views", VIEWS)
               and row_applies(r, results.get("block"))}
    foreign = [rid for rid in results["rows"] if rid not in applies]
    if foreign:
        raise SpecError(f"row(s) {', '.join(foreign)} are not measured in the {view} view"
                        + (f" of {results['block']}" if results.get("block") else ""))
    missing = [rid for rid in ids if rid in applies and rid not in results["rows"]]
    if missing:
        raise SpecError(f"missing result for row(s): {', '.join(missing)}")

    nom_cond, nom_code = table["nominal"]["condition"], table["nominal"]["code"]
    records = []
    for row in table["rows"]:
        if row["id"] not in applies:
            continue
        entries = results["rows"][row["id"]]
        _validate_row(table, row, entries, set_name, view, results.get("block"))
        lim = row["limit"]
        scored = [(e, *_margin(lim, e["value"])) for e in entries]
        worst, margin, _ = min(scored, key=lambda s: s[1])
        # Typical: nominal condition (and nominal code when the row is swept over codes);
        # a layout-only row has one value, which is its typical.
        coded = any(e.get("code") is not None for e in entries)
        typ = next((e["value"] for e in entries
                    if e["cond"] in (nom_cond, LAYOUT)
                    and (not coded or e.get("code") == nom_code)), None)
        if typ is None:     # a row held at another code (core current: the worst code)
            at_nom = [e["value"] for e in entries if e["cond"] == nom_cond]
            typ = at_nom[0] if len(at_nom) == 1 else None
        mc = [e["value"] for e in entries if e["cond"].startswith(nom_cond + "_mc")]
        if row.get("typical") == "mc_median" and mc:     # (a view without MC: the nominal)
            typ = float(sorted(mc)[len(mc) // 2])
        records.append({
            "id": row["id"], "unit": row["unit"], "brief_figure": row["brief_figure"],
            "limit": limit_text(lim), "typ": typ, "worst": worst["value"],
            "worst_cond": _where(worst), "margin": margin,
            "pass": all(ok for _, _, ok in scored),
            "min": min(e["value"] for e in entries), "max": max(e["value"] for e in entries),
            "failures": [e for e, _, ok in scored if not ok],
        })
    return records


def format_check(records: list[dict]) -> str:
    w_id = max(len(r["id"]) for r in records)
    w_fig = max(len(r["brief_figure"]) for r in records)
    w_lim = max(len(f"{r['limit']} {r['unit']}") for r in records)
    out = []
    for r in records:
        typ = "-" if r["typ"] is None else f"{r['typ']:.4g}"
        out.append(f"{'PASS' if r['pass'] else 'FAIL'}  {r['id']:<{w_id}}  "
                   f"{r['brief_figure']:<{w_fig}}  limit {r['limit'] + ' ' + r['unit']:<{w_lim}}  typ {typ}  "
                   f"worst {r['worst']:.4g} at {r['worst_cond']}  margin {r['margin']:+.4g}")
        for e in r["failures"]:
            out.append(f"        fails at {_where(e)}: {e['value']:.6g} {r['unit']} "
                       f"(limit {r['limit']})")
    n_fail = sum(not r["pass"] for r in records)
    out.append(f"{len(records) - n_fail}/{len(records)} rows pass"
               + (f", {n_fail} FAIL" if n_fail else ""))
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m chirmix.spec", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    show = sub.add_parser("show")
    show.add_argument("table")
    p = sub.add_parser("check")
    p.add_argument("table")
    p.add_argument("results")
    p.add_argument("--set", choices=SETS, help="condition set (default: the results' 'set', else ci)")
    for q in (show, p):
        q.add_argument("--brief", type=Path, default=BRIEF, help=f"the customer's brief (default {BRIEF})")
    a = ap.parse_args(argv)
    try:
        table = load_table(a.table, brief=a.brief)
        if a.cmd == "show":
            print(format_table(table))
            return 0
        results = load_results(a.results)
        set_name = a.set or results.get("set", "ci")
        records = check(table, results, set_name)
    except SpecError as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    head = " ".join(f"{k} {results[k]}" for k in ("block", "view") if k in results)
    print(f"{table['table']}: {head + ', ' if head else ''}set {set_name}")
    print(format_check(records))
    return 0 if all(r["pass"] for r in records) else 1


if __name__ == "__main__":
    sys.exit(main())
