"""CI gate on the spec rows: every failure must be a listed open row (specs/open_rows.yaml), and
every listed row must still fail (strict), so the list can neither hide a regression nor go
stale. The datasheet and summary keep printing FAIL for the open rows.

    python -m chirmix.gate --block scm --set ci     # after python -m chirmix.signoff"""
import argparse
import json
import sys
from pathlib import Path

import yaml

from . import ROOT, spec
from .signoff import results_path

OPEN_ROWS = ROOT / "specs" / "open_rows.yaml"


def load_open(path=OPEN_ROWS, block="scm", view="schematic") -> dict:
    data = yaml.safe_load(Path(path).read_text()) or {}
    return (data.get(block) or {}).get(view) or {}


def _base(cond: str) -> str:
    return cond.split("_mc")[0]


def judge(records: list[dict], open_rows: dict) -> list[str]:
    """Problems that fail the gate (empty: gate passes)."""
    problems = []
    ids = {r["id"] for r in records}
    for rid in open_rows:
        if rid not in ids:
            problems.append(f"open row {rid!r} is not in the results")
    for rec in records:
        listed = open_rows.get(rec["id"])
        if rec["pass"]:
            if listed:
                problems.append(f"{rec['id']}: listed as open but passes now: remove it from "
                                f"{OPEN_ROWS.name}")
            continue
        if not listed:
            problems.append(f"{rec['id']}: fails and is not an open row "
                            f"(worst {rec['worst']:.4g} {rec['unit']} at {rec['worst_cond']})")
            continue
        conds, codes = set(listed.get("conditions", [])), listed.get("codes")
        for f in rec["failures"]:
            if _base(f["cond"]) not in conds or (codes is not None and f.get("code") not in codes):
                problems.append(f"{rec['id']}: new failure {f['value']:.4g} {rec['unit']} at "
                                f"{f['cond']} code {f.get('code')} (not among the listed conditions)")
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", default="scm")
    ap.add_argument("--set", default="ci", choices=("ci", "signoff"))
    ap.add_argument("--view", default="schematic")
    a = ap.parse_args(argv)
    path = results_path(a.block, a.view, a.set)
    results = json.loads(path.read_text())
    table = spec.load_table(ROOT / "specs" / "mixer.yaml")
    records = spec.check(table, {k: results[k] for k in ("block", "view", "set", "rows")}, a.set)
    problems = judge(records, load_open(block=a.block, view=a.view))
    n_open = sum(not r["pass"] for r in records)
    for p in problems:
        print(f"GATE FAIL  {p}")
    print(f"gate {a.block} {a.view} {a.set}: {len(records) - n_open} rows pass, {n_open} open "
          f"row(s) fail as listed" + ("" if not problems else f", {len(problems)} problem(s)"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
