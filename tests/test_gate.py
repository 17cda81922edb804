"""The gate against the one open list: unlisted failures, new conditions or codes of a listed
row, listed items that no longer fail, stale values and limits all fail it; a results file of
another run, a missing, empty or garbled input, a NaN and a missing row are errors (exit 2);
the open list refuses unknown keys."""
import json
import subprocess
import sys

import pytest

from chirmix import ROOT, gate, openlist

GOOD = ROOT / "tests" / "cases" / "spec" / "good_ci.json"
CASES = ROOT / "tests" / "cases" / "gate"
LIMITS = {"nf_dsb": {"max": 15.0}, "gain_error": {"min": -1.0, "max": 1.0}, "iip3": {"min": 0.0},
          "core_area": {"max": 0.02}}
TT, SS, FF = "tt_typ_typ_27C_1V", "ss_wcs_wcs_27C_1V", "ff_bcs_bcs_27C_1V"


def entry(limit, *items):
    return {"limit": limit, "run": "test", "cause": "test", "items": [tuple(i) for i in items]}


OPEN = {"nf_dsb": entry("<= 15 dB", (TT, 2, 24.0)),
        "gain_error": entry("[-1, 1] dB", (SS, 0, -1.1))}


def rec(rid, failures=(), unit="dB", limit=None):
    lim = limit or {"nf_dsb": "<= 15", "gain_error": "[-1, 1]", "iip3": ">= 0"}[rid]
    return {"id": rid, "pass": not failures, "failures": list(failures), "unit": unit, "limit": lim,
            "worst": failures[0]["value"] if failures else 0.0,
            "worst_cond": failures[0]["cond"] if failures else TT}


def f(cond, value, code=2):
    return {"cond": cond, "value": value, "code": code}


def good_records():
    return [rec("nf_dsb", [f(TT, 24.0)]), rec("gain_error", [f(SS, -1.1, 0)]), rec("iip3", unit="dBm")]


def test_listed_failures_pass_the_gate():
    assert gate.judge(good_records(), OPEN, LIMITS) == []


def test_unlisted_row_failure_fails_the_gate():
    recs = good_records()[:2] + [rec("iip3", [f(SS, -0.5)], unit="dBm")]
    probs = gate.judge(recs, OPEN, LIMITS)
    assert len(probs) == 1 and "iip3" in probs[0] and "not on the open list" in probs[0]


def test_new_condition_or_code_of_a_listed_row_fails_the_gate():
    recs = [rec("nf_dsb", [f(TT, 24.0), f(FF, 23.0)]),
            rec("gain_error", [f(SS, -1.1, 0), f(SS, -1.05, 7)])]
    probs = gate.judge(recs, OPEN, LIMITS)
    assert len(probs) == 2
    assert any(FF in p for p in probs) and any("code 7" in p for p in probs)


def test_mc_run_is_its_own_condition():
    """A failure in MC run 3 is not covered by a listing of the base condition, and the
    reverse: each run is one item of the list."""
    recs = [rec("nf_dsb", [f(TT + "_mc3", 24.0)]), rec("gain_error", [f(SS, -1.1, 0)])]
    probs = gate.judge(recs, OPEN, LIMITS)
    assert any("_mc3" in p and "new failure" in p for p in probs)
    assert any(TT in p and "does not fail" in p for p in probs)


@pytest.mark.parametrize("which", ["whole row", "one condition", "one code"])
def test_listed_item_that_no_longer_fails_is_stale(which):
    """One listed item passes now while the rest still fail: the gate names that one."""
    listed = {"nf_dsb": entry("<= 15 dB", (TT, 2, 24.0), (SS, 2, 24.5)),
              "gain_error": entry("[-1, 1] dB", (SS, 0, -1.1), (SS, 7, -1.2))}
    nf = [f(TT, 24.0), f(SS, 24.5)]
    ge = [f(SS, -1.1, 0), f(SS, -1.2, 7)]
    if which == "whole row":
        nf = []
    elif which == "one condition":
        nf = nf[:1]
    else:
        ge = ge[:1]
    probs = gate.judge([rec("nf_dsb", nf), rec("gain_error", ge)], listed, LIMITS)
    want = {"whole row": 2, "one condition": 1, "one code": 1}[which]
    assert len(probs) == want and all("does not fail in this run" in p for p in probs), probs
    if which == "one code":
        assert "code 7" in probs[0]


def test_listed_row_missing_from_results_fails():
    probs = gate.judge([rec("gain_error", [f(SS, -1.1, 0)])], OPEN, LIMITS)
    assert any("nf_dsb" in p and "not in the results" in p for p in probs)


@pytest.mark.parametrize("measured,ok", [(24.0 * 1.019, True), (24.0 * 1.021, False),
                                         (24.0 * 0.981, True), (24.0 * 0.979, False)])
def test_listed_value_must_be_current(measured, ok):
    """2 % each side of the listed 24.0 dB (the measured value sets the tolerance)."""
    recs = [rec("nf_dsb", [f(TT, measured)]), rec("gain_error", [f(SS, -1.1, 0)])]
    probs = gate.judge(recs, OPEN, LIMITS)
    assert (probs == []) == ok, probs


def test_listed_limit_must_be_the_tables():
    listed = {**OPEN, "nf_dsb": entry("<= 18 dB", (TT, 2, 24.0))}
    probs = gate.judge(good_records(), listed, LIMITS)
    assert len(probs) == 1 and "limit" in probs[0] and "<= 15 dB" in probs[0]


def test_value_tolerance_floor_near_zero():
    # an IIP3 near 0 dBm: 1 % of the limit's scale (1) as the floor, not 2 % of ~0
    assert gate.value_tolerance(-0.01, {"min": 0.0}) == pytest.approx(0.01)
    assert gate.value_tolerance(-4.86, {"min": 0.0}) == pytest.approx(0.0972)


# ---------------------------------------------------------------- the open list

def test_committed_open_list_loads_and_prints():
    data = openlist.load()
    text = openlist.show(data)
    assert text.startswith("OPEN LIST") and "not built or not run" in text


@pytest.mark.parametrize("case,msg", [
    ("unknown_row_key.yaml", "unknown key"),
    ("misspelt_items.yaml", "unknown key"),
    ("unknown_view.yaml", "unknown view"),
    ("nan_value.yaml", "finite number"),
    ("duplicate_item.yaml", "listed twice"),
    ("no_cause.yaml", "missing 'cause'"),
    ("bad_status.yaml", "status"),
    ("garbled.yaml", "not YAML"),
    ("empty.yaml", "empty"),
])
def test_open_list_refuses_bad_input(case, msg):
    with pytest.raises(openlist.OpenListError, match=msg):
        openlist.load(CASES / case)


def test_open_list_missing_file_is_an_error(tmp_path):
    with pytest.raises(openlist.OpenListError, match="cannot read"):
        openlist.load(tmp_path / "none.yaml")


def test_readme_summary_is_generated_from_the_list():
    text = (ROOT / "README.md").read_text()
    i, j = openlist.readme_section(text)
    assert text[i:j] == openlist.summary_md(openlist.load()), \
        "README's open-list summary is stale: python -m chirmix.openlist readme"


def test_summary_worst_is_the_farthest_outside_each_side():
    """The summary's worst listed value: the one farthest outside the limit, in both orders
    and on both sides of a two-sided limit."""
    for items in ([(TT, 0, -1.2), (SS, 0, -2.4)], [(SS, 0, -2.4), (TT, 0, -1.2)]):
        data = {"failing": {"scm": {"schematic": {"ci": {"gain_error": entry("[-1, 1] dB", *items)}}}},
                "not_built": []}
        assert "| -2.4 |" in openlist.summary_md(data)
    for items in ([(TT, 0, 1.2), (SS, 0, -1.1)], [(SS, 0, -1.1), (TT, 0, 1.2)]):
        data = {"failing": {"scm": {"schematic": {"ci": {"gain_error": entry("[-1, 1] dB", *items)}}}},
                "not_built": []}
        assert "| 1.2 |" in openlist.summary_md(data)
    for lim, items, worst in (("<= 15 dB", [(TT, 2, 16.0), (SS, 2, 22.0)], "22"),
                              (">= 0 dBm", [(TT, 2, -0.5), (SS, 2, -4.9)], "-4.9")):
        for its in (items, items[::-1]):
            data = {"failing": {"scm": {"schematic": {"ci": {"x": entry(lim, *its)}}}}, "not_built": []}
            assert f"| {worst} |" in openlist.summary_md(data)


# ---------------------------------------------------------------- the gate's command line

def _gate(tmp_path, results, listed="empty_list.yaml", run_id="run-a", block="scm", view="pex"):
    path = tmp_path / "results.json"
    if results is not None:
        path.write_text(results if isinstance(results, str) else json.dumps(results))
    p = subprocess.run([sys.executable, "-m", "chirmix.gate", "--block", block, "--set", "ci",
                        "--view", view, "--run-id", run_id, "--results", str(path),
                        "--list", str(CASES / listed)], cwd=ROOT, text=True, capture_output=True)
    return p.returncode, p.stdout + p.stderr


def good(run_id="run-a"):
    return {**json.loads(GOOD.read_text()), "run_id": run_id}


def test_gate_cli_passes_this_runs_good_results(tmp_path):
    rc, out = _gate(tmp_path, good())
    assert rc == 0, out


def test_gate_cli_fails_a_stale_listing(tmp_path):
    rc, out = _gate(tmp_path, good(), listed="stale_list.yaml")
    assert rc == 1 and "does not fail in this run" in out, out


def test_stale_results_of_another_run_are_an_error(tmp_path):
    rc, out = _gate(tmp_path, good("an-earlier-run"))
    assert rc == 2 and "not of this run" in out, out


@pytest.mark.parametrize("what", ["missing", "empty", "garbled", "not an object", "no rows",
                                  "nan", "missing row", "other block"])
def test_gate_cli_cannot_judge_bad_input(tmp_path, what):
    res = good()
    if what == "missing":
        res = None
    elif what == "empty":
        res = ""
    elif what == "garbled":
        res = json.dumps(good())[:-40]
    elif what == "not an object":
        res = "[1, 2]"
    elif what == "no rows":
        del res["rows"]
    elif what == "nan":
        res = json.dumps(res).replace('"value": 3.1', '"value": NaN', 1)
    elif what == "missing row":
        del res["rows"]["iip3"]
    elif what == "other block":
        res["block"] = "gilbert"
    rc, out = _gate(tmp_path, res)
    assert rc == 2, out
    assert "gate: ERROR" in out and "Traceback" not in out, out
    assert len([ln for ln in out.splitlines() if ln.strip()]) == 1, out


def test_gate_cli_refuses_a_garbled_list(tmp_path):
    rc, out = _gate(tmp_path, good(), listed="unknown_row_key.yaml")
    assert rc == 2 and "unknown key" in out, out


def _xfails_in_tests() -> set[str]:
    """Node ids of the tests that carry an xfail (a decorator before the def, or a
    pytest.xfail call inside it)."""
    import re
    out = set()
    for f in sorted((ROOT / "tests").glob("test_*.py")):
        text = f.read_text()
        defs = [(m.start(), m.group(1)) for m in re.finditer(r"^def (test_\w+)", text, re.M)]
        for m in re.finditer(r"^\s*(@pytest\.mark\.xfail|.*\bpytest\.xfail\()", text, re.M):
            if m.group(1).lstrip().startswith("@"):
                name = next(n for p, n in defs if p > m.start())
            else:
                name = [n for p, n in defs if p < m.start()][-1]
            out.add(f"tests/{f.name}::{name}")
    return out - {"tests/test_gate.py::_xfails_in_tests"}


def test_every_xfail_is_a_listed_miss_and_back():
    """A failing case stays in as a listed miss: each xfail in the tests is on the list's
    `misses`, and each listed miss still carries its xfail."""
    listed = {m["id"] for m in openlist.load()["misses"]}
    assert _xfails_in_tests() == listed
