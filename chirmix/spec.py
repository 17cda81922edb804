"""Specification table (specs/mixer.yaml) and the checker that holds results against it.

    python -m chirmix.spec show specs/mixer.yaml
    python -m chirmix.spec check specs/mixer.yaml RESULTS.json [--set ci|signoff]

Exit codes of `check`: 0 every row passes, 1 some row fails, 2 the input is malformed or
incomplete. Incomplete results are an error, never a pass: a row that was not simulated at a
required corner has not been shown to meet its limit.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import yaml

from chirmix.corners import MOS, UnknownCondition, parse

LIMIT_KEYS = ("min", "max", "min_exclusive", "max_exclusive")
VIEWS = ("schematic", "layout", "pex")   # netlist source a results file is measured on
ROW_KEYS = ("id", "brief", "brief_figure", "quantity", "unit", "limit", "revised", "over", "bench")
OVER_CORNERS = ("all", "ci", "none")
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
    for k in ("brief", "brief_figure", "quantity", "unit", "bench"):
        if not isinstance(row[k], str) or not row[k].strip():
            raise SpecError(f"{where}: field {k!r} must be a non-empty string")
    _check_limit(f"{where}: limit", row["limit"])

    rev = row["revised"]
    if rev is not None:
        # A limit that departs from the brief must say where it came from and why.
        if not isinstance(rev, dict):
            raise SpecError(f"{where}: revised must be null or a mapping with 'from' and 'reason'")
        if "from" not in rev:
            raise SpecError(f"{where}: revised.from (the brief's limit) is missing")
        _check_limit(f"{where}: revised.from", rev["from"])
        reason = rev.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            raise SpecError(f"{where}: revised.reason must be a non-empty string saying why the "
                            f"limit differs from the brief's {limit_text(rev['from'])}")
        if rev["from"] == row["limit"]:
            raise SpecError(f"{where}: revised.from equals the limit; use 'revised: null'")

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


def load_table(path) -> dict:
    """Read and validate a specification table; raises SpecError naming the row and field."""
    try:
        t = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SpecError(f"cannot read table {path}: {e}") from None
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
        parse(nom["condition"])
    except (UnknownCondition, AttributeError) as e:
        raise SpecError(f"{path}: nominal.condition: {e}") from None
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
    sweep = t.setdefault("supply_sweep_rows", [])
    if not isinstance(sweep, list) or any(r not in seen for r in sweep):
        raise SpecError(f"{path}: supply_sweep_rows must list ids of rows in the table")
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
        # the full reason is in the table and in docs/hand_analysis.md; one line here
        rev = (f"REVISED from {limit_text(r['revised']['from'])} (reason in specs/mixer.yaml)"
               if r["revised"] else "as brief")
        out.append(f"  {r['id']:<{w_id}}  {r['unit']:<{w_unit}}  {r['brief_figure']:<{w_fig}}  "
                   f"{limit_text(r['limit']):<{w_lim}}  {rev:<9}  over {over_text(table, r)}")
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


def _validate_row(table: dict, row: dict, entries: list, set_name: str, view: str = "schematic") -> None:
    """Entry values, condition names, supply and coverage of one row; raises SpecError."""
    rid, over, conds = row["id"], row["over"], table["conditions"]
    if not entries:
        raise SpecError(f"missing result: row {rid!r} has no entries")
    mos_27, mos_any, seeds = set(), set(), set()
    for e in entries:
        v, code, name = e["value"], e.get("code"), e["cond"]
        if not _is_num(v):
            raise SpecError(f"row {rid!r} at {name!r}: value must be a finite number, got {v!r}")
        if code is not None and (not isinstance(code, int) or isinstance(code, bool)
                                 or not 0 <= code <= 7):
            raise SpecError(f"row {rid!r} at {name!r}: code must be an integer 0..7 or null, "
                            f"got {code!r}")
        if name == LAYOUT and over["corners"] == "none":
            continue
        try:
            c = parse(name)
        except (UnknownCondition, AttributeError) as err:
            raise SpecError(f"row {rid!r}: unknown or malformed condition {name!r}: {err}") from None
        if c.vdd != table["supply_v"] and rid not in table["supply_sweep_rows"]:
            raise SpecError(f"row {rid!r} at {name}: supply {c.vdd:g} V is not the table's "
                            f"{table['supply_v']:g} V (row not in supply_sweep_rows)")
        mos_any.add(c.mos)
        if c.temp == 27:
            mos_27.add(c.mos)
        if c.mc:
            seeds.add(c.seed)

    if over["corners"] in ("ci", "all"):
        missing = [m for m in conds["ci_corners"] if m not in mos_27]
        if missing:
            raise SpecError(f"row {rid!r}: missing required corner(s) {', '.join(missing)} at 27 C")
    if set_name == "signoff" and over["corners"] == "all":
        missing = [m for m in conds["corners"] if m not in mos_any]
        if missing:
            raise SpecError(f"row {rid!r}: signoff needs all corners; missing {', '.join(missing)}")
    if over["mc"]:
        need = mc_runs_needed(table, set_name, view)
        if len(seeds) < need:
            raise SpecError(f"row {rid!r}: {len(seeds)} Monte Carlo seed(s), set {set_name} "
                            f"needs at least {need}")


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
        _validate_row(table, row, entries, set_name, view)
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
    sub.add_parser("show").add_argument("table")
    p = sub.add_parser("check")
    p.add_argument("table")
    p.add_argument("results")
    p.add_argument("--set", choices=SETS, help="condition set (default: the results' 'set', else ci)")
    a = ap.parse_args(argv)
    try:
        table = load_table(a.table)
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
