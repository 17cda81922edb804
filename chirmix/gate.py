"""Gate on the spec rows against the one open list (specs/open_rows.yaml, chirmix.openlist):

- every failing (row, condition, code) of this run must be listed, with its measured value
  (within VALUE_TOL) and the table's limit: a new failure fails the gate;
- every listed (row, condition, code) must still fail: one that passes now, or that the run
  did not measure, fails the gate, so the list can neither hide a regression nor go stale.

The datasheet and summary keep printing FAIL for the listed rows.

    python -m chirmix.gate --block scm --set ci --view schematic --run-id ID

--run-id is the id the signoff run printed and wrote into its results: the gate judges only the
results of that run (a results file left by an earlier run is an error, never a pass).
Exit 0 the gate passes, 1 it fails (problems printed one per line), 2 it cannot judge: a
missing, empty or garbled results file or open list, another run's results, a NaN, a missing
row (one line on stderr)."""
import argparse
import json
import sys
from pathlib import Path

from . import ROOT, openlist, spec

TABLE = ROOT / "specs" / "mixer.yaml"
VALUE_TOL = 0.02        # a listed value within 2 % of the measured one (or 1 % of the limit's
                        # scale, for values near zero) is current; beyond that the list is stale


class GateError(ValueError):
    """The gate cannot judge (exit 2)."""


def _scale(limit: dict) -> float:
    bounds = [abs(v) for v in limit.values()]
    return max(bounds) if bounds and max(bounds) > 0 else 1.0


def value_tolerance(measured: float, limit: dict) -> float:
    return max(VALUE_TOL * abs(measured), 0.5 * VALUE_TOL * _scale(limit))


def judge(records: list[dict], listed: dict, limits: dict | None = None) -> list[str]:
    """Problems that fail the gate (empty: it passes). records: chirmix.spec.check's; listed:
    {row: entry} of chirmix.openlist for the same block, view and set; limits: {row: limit
    dict} from the table (the listed values' tolerance)."""
    problems = []
    by_id = {r["id"]: r for r in records}
    for rid in listed:
        if rid not in by_id:
            problems.append(f"{rid}: listed as failing but not in the results of this run")
    for rec in records:
        rid, unit = rec["id"], rec["unit"]
        entry = listed.get(rid)
        fails = {(f["cond"], f.get("code")): f["value"] for f in rec["failures"]}
        if entry is None:
            for (cond, code), v in fails.items():
                problems.append(f"{rid}: fails at {cond} code {code} ({v:.4g} {unit}, limit "
                                f"{rec['limit']}) and is not on the open list")
            continue
        want = f"{rec['limit']} {unit}".strip()
        if entry["limit"].strip() != want:
            problems.append(f"{rid}: the list says limit {entry['limit']!r}, the table {want!r}")
        items = {(c, k): v for c, k, v in entry["items"]}
        for key, v in fails.items():
            if key not in items:
                problems.append(f"{rid}: new failure {v:.4g} {unit} at {key[0]} code {key[1]} "
                                f"(limit {rec['limit']}): not on the open list")
            elif limits is not None and abs(items[key] - v) > value_tolerance(v, limits[rid]):
                problems.append(f"{rid}: at {key[0]} code {key[1]} the list says {items[key]:.4g}, "
                                f"this run measured {v:.4g} {unit}: update the list")
        for key, v in items.items():
            if key not in fails:
                problems.append(f"{rid}: listed as failing at {key[0]} code {key[1]} ({v:.4g} {unit}) "
                                "but does not fail in this run (it passes, or was not measured): "
                                "remove it from the list")
    return problems


def judge_listed(records: list[dict], block: str, view: str, set_name: str,
                 path=openlist.OPEN_ROWS) -> list[str]:
    """judge() against the committed list for (block, view, set)."""
    table = spec.load_table(TABLE)
    limits = {r["id"]: r["limit"] for r in table["rows"]}
    return judge(records, openlist.listed(openlist.load(path), block, view, set_name), limits)


def load_results(path: Path, block: str, view: str, set_name: str, run_id: str) -> dict:
    """The results file of this run, or GateError."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise GateError(f"no results of this run: {path}: {e.strerror or e} (did the run crash?)") from None
    if not text.strip():
        raise GateError(f"{path}: empty results file")
    try:
        res = json.loads(text)
    except json.JSONDecodeError as e:
        raise GateError(f"{path}: garbled results file: {e}") from None
    if not isinstance(res, dict):
        raise GateError(f"{path}: results must be a JSON object")
    if res.get("run_id") != run_id:
        raise GateError(f"{path}: results of run {res.get('run_id')!r}, not of this run {run_id!r} "
                        "(a stale file from an earlier run is never judged)")
    for k, want in (("block", block), ("view", view), ("set", set_name)):
        if res.get(k) != want:
            raise GateError(f"{path}: {k} is {res.get(k)!r}, the gate was asked for {want!r}")
    if not isinstance(res.get("rows"), dict):
        raise GateError(f"{path}: no 'rows' object")
    return res


def main(argv=None) -> int:
    from .signoff import results_path        # (signoff imports the benches: only when run)
    ap = argparse.ArgumentParser(prog="python -m chirmix.gate", description=__doc__.splitlines()[0])
    ap.add_argument("--block", required=True, choices=openlist.BLOCKS)
    ap.add_argument("--set", default="ci", choices=openlist.SETS)
    ap.add_argument("--view", default="schematic", choices=("schematic", "pex"))
    ap.add_argument("--run-id", required=True, help="the id printed by the signoff run to judge")
    ap.add_argument("--results", type=Path, default=None, help="results file (default: the run's)")
    ap.add_argument("--list", type=Path, default=openlist.OPEN_ROWS)
    a = ap.parse_args(argv)
    path = a.results or results_path(a.block, a.view, a.set)
    try:
        res = load_results(path, a.block, a.view, a.set, a.run_id)
        table = spec.load_table(TABLE)
        records = spec.check(table, {k: res[k] for k in ("block", "view", "set", "rows")}, a.set)
        limits = {r["id"]: r["limit"] for r in table["rows"]}
        problems = judge(records, openlist.listed(openlist.load(a.list), a.block, a.view, a.set), limits)
    except (GateError, spec.SpecError, openlist.OpenListError) as e:
        print(f"gate: ERROR: {e}", file=sys.stderr)
        return 2
    n_open = sum(not r["pass"] for r in records)
    for p in problems:
        print(f"GATE FAIL  {a.block} {a.view} {a.set} {p}")
    print(f"gate {a.block} {a.view} {a.set} (run {a.run_id}): {len(records) - n_open} rows pass, "
          f"{n_open} listed row(s) fail as listed" + ("" if not problems else f", {len(problems)} problem(s)"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
