"""Specification table and checker: the real table loads; results are held against it; every
malformed or incomplete results file is an error (exit 2), never a pass."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

from chirmix import spec

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "specs" / "mixer.yaml"
CASES = ROOT / "tests" / "cases" / "spec"


def run(*args):
    p = subprocess.run([sys.executable, "-m", "chirmix.spec", *map(str, args)],
                       cwd=ROOT, capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


@pytest.fixture(scope="module")
def table():
    return spec.load_table(TABLE)


def test_table_loads_every_row_has_brief(table):
    assert table["rows"]
    for row in table["rows"]:
        assert row["brief"].strip() and row["brief_figure"].strip(), row["id"]


def test_revised_without_reason_rejected():
    with pytest.raises(spec.SpecError, match=r"nf_dsb.*revised\.reason"):
        spec.load_table(CASES / "bad_revised_no_reason.yaml")
    t = spec.load_table(CASES / "revised_with_reason.yaml")
    assert "REVISED from" in spec.format_table(t)


def test_duplicate_id_rejected(tmp_path, table):
    text = TABLE.read_text().replace("id: nf_dsb", "id: iip3")
    (tmp_path / "t.yaml").write_text(text)
    with pytest.raises(spec.SpecError, match="duplicate row id 'iip3'"):
        spec.load_table(tmp_path / "t.yaml")


def test_limit_text_and_margin():
    assert spec.limit_text({"min": 0.0}) == ">= 0"
    assert spec.limit_text({"max": 15.0}) == "<= 15"
    assert spec.limit_text({"min": -1.0, "max": 1.0}) == "[-1, 1]"
    assert spec.limit_text({"min_exclusive": 0.0}) == "> 0"
    assert spec._margin({"min": -1.0, "max": 1.0}, 0.7) == (pytest.approx(0.3), True)
    assert spec._margin({"min": 0.0}, 0.0) == (0.0, True)
    assert spec._margin({"min_exclusive": 0.0}, 0.0) == (0.0, False)  # strict fails at 0


def test_show_cli():
    rc, out, err = run("show", TABLE)
    assert rc == 0, err
    assert "chirmix-mixer" in out and "supply 1 V" in out
    line = next(l for l in out.splitlines() if "trim_monotonic" in l)
    assert "> 0" in line and "as brief" in line and "MC" in line


def test_good_passes(table):
    recs = spec.check(table, spec.load_results(CASES / "good_ci.json"), "ci")
    assert [r["id"] for r in recs] == [r["id"] for r in table["rows"]]
    assert all(r["pass"] for r in recs)
    iip3 = next(r for r in recs if r["id"] == "iip3")
    assert iip3["typ"] == 3.1 and iip3["worst"] == 1.2
    assert iip3["worst_cond"] == "ss_wcs_wcs_27C_1V" and math.isclose(iip3["margin"], 1.2)
    gain = next(r for r in recs if r["id"] == "gain_error")
    assert gain["typ"] == pytest.approx(-0.1)  # nominal condition, nominal code 2
    assert next(r for r in recs if r["id"] == "core_area")["typ"] == 0.0142
    rc, out, err = run("check", TABLE, CASES / "good_ci.json", "--set", "ci")
    assert rc == 0, out + err
    assert "10/10 rows pass" in out


def test_failing_row_names_condition():
    rc, out, _ = run("check", TABLE, CASES / "fail_iip3_ss.json")
    assert rc == 1
    line = next(l for l in out.splitlines() if "iip3" in l)
    assert line.startswith("FAIL") and "ss_wcs_wcs_27C_1V" in line
    assert "fails at ss_wcs_wcs_27C_1V: -2 dBm (limit >= 0)" in out


def test_signoff_on_ci_results_is_incomplete():
    rc, _, err = run("check", TABLE, CASES / "good_ci.json", "--set", "signoff")
    assert rc == 2 and "ERROR:" in err


@pytest.mark.parametrize("case, message", [
    ("missing_row.json", "missing result for row(s): nf_dsb"),
    ("unknown_row.json", "unknown row(s) in results: extra_row"),
    ("unknown_corner.json", "'xx_typ_typ_27C_1V'"),
    ("malformed.json", "malformed JSON"),
    ("nan_value.json", "finite number"),
    ("missing_corner.json", "row 'offset_cal': missing required corner(s) ff at 27 C"),
    ("few_mc.json", "row 'lo_if_feedthrough': 6 Monte Carlo seed(s), set ci needs at least 8"),
    ("wrong_supply.json", "supply 1.2 V"),
])
def test_bad_results_exit_2(case, message):
    rc, out, err = run("check", TABLE, CASES / case, "--set", "ci")
    assert rc == 2, out
    assert err.startswith("ERROR:") and message in err, err


def test_rows_follow_the_view(tmp_path, table):
    """A schematic results file carries no layout rows; a layout row in it is an error."""
    import json
    res = json.loads((CASES / "good_ci.json").read_text())
    res["view"] = "schematic"
    with pytest.raises(spec.SpecError, match="not measured in the schematic view"):
        spec.check(table, res, "ci")
    for rid in ("core_area", "postlayout_gain_delta"):
        del res["rows"][rid]
    records = spec.check(table, res, "ci")
    assert {r["id"] for r in records} == {r["id"] for r in table["rows"]} - {"core_area", "postlayout_gain_delta"}


def test_pex_view_in_ci_needs_no_monte_carlo_but_the_schematic_does(table):
    """conditions.mc_runs_ci_pex (0, with its reason in the table) applies to the pex view of the
    CI set only: the schematic CI view and every signoff view keep their Monte Carlo counts."""
    import json
    res = json.loads((CASES / "good_ci.json").read_text())
    for rows in res["rows"].values():
        rows[:] = [e for e in rows if "_mc" not in e["cond"]]
    assert table["conditions"]["mc_runs_ci_pex"] == 0 and table["conditions"]["mc_runs_ci_pex_reason"]
    assert spec.check(table, {**res, "view": "pex"}, "ci")
    sch = {**res, "view": "schematic",
           "rows": {k: v for k, v in res["rows"].items() if k not in ("core_area", "postlayout_gain_delta")}}
    with pytest.raises(spec.SpecError, match="0 Monte Carlo seed"):
        spec.check(table, sch, "ci")
    assert spec.mc_runs_needed(table, "signoff", "pex") == table["conditions"]["mc_runs_signoff"]


def test_mc_runs_ci_pex_without_reason_rejected(tmp_path):
    import yaml
    t = yaml.safe_load(TABLE.read_text())
    del t["conditions"]["mc_runs_ci_pex_reason"]
    bad = tmp_path / "t.yaml"
    bad.write_text(yaml.safe_dump(t, sort_keys=False))
    with pytest.raises(spec.SpecError, match="mc_runs_ci_pex_reason"):
        spec.load_table(bad)


def test_trim_row_is_the_scms_only(table):
    """The trim row names its block (blocks: [scm]) with a reason: Gilbert results without it
    pass the completeness check, Gilbert results with it are an error, SCM results need it."""
    import json
    res = json.loads((CASES / "good_ci.json").read_text())
    res = {**res, "view": "schematic",
           "rows": {k: v for k, v in res["rows"].items() if k not in ("core_area", "postlayout_gain_delta")}}
    trim = next(r for r in table["rows"] if r["id"] == "trim_monotonic")
    assert trim["blocks"] == ["scm"] and trim["blocks_reason"].strip()
    with pytest.raises(spec.SpecError, match="not measured in the schematic view of gilbert"):
        spec.check(table, {**res, "block": "gilbert"}, "ci")
    without = {k: v for k, v in res["rows"].items() if k != "trim_monotonic"}
    ids = {r["id"] for r in spec.check(table, {**res, "block": "gilbert", "rows": without}, "ci")}
    assert "trim_monotonic" not in ids
    with pytest.raises(spec.SpecError, match="trim_monotonic"):
        spec.check(table, {**res, "block": "scm", "rows": without}, "ci")


def test_blocks_without_reason_rejected(tmp_path):
    import yaml
    t = yaml.safe_load(TABLE.read_text())
    row = next(r for r in t["rows"] if r["id"] == "trim_monotonic")
    del row["blocks_reason"]
    bad = tmp_path / "t.yaml"
    bad.write_text(yaml.safe_dump(t, sort_keys=False))
    with pytest.raises(spec.SpecError, match="blocks_reason"):
        spec.load_table(bad)


def test_typical_from_the_monte_carlo_median_and_its_refusals():
    """lo_if_feedthrough's typical is the median of the MC runs at the nominal condition (the
    symmetric netlist's nominal value is the simulator's floor); the key needs a reason and a
    row held over MC."""
    import copy
    table = spec.load_table(ROOT / "specs" / "mixer.yaml")
    row = next(r for r in table["rows"] if r["id"] == "lo_if_feedthrough")
    assert row["typical"] == "mc_median"
    only = {**table, "rows": [row]}
    ents = [{"cond": c, "code": 2, "value": -120.0} for c in
            ("tt_typ_typ_27C_1V", "ss_wcs_wcs_27C_1V", "ff_bcs_bcs_27C_1V")]
    ents += [{"cond": f"tt_typ_typ_27C_1V_mc{k}", "code": 2, "value": v}
             for k, v in zip(range(1, 9), (-50, -48, -60, -45, -52, -47, -55, -49))]
    rec, = spec.check(only, {"block": "scm", "view": "schematic", "set": "ci",
                             "rows": {"lo_if_feedthrough": ents}})
    assert rec["typ"] == -49.0 and rec["worst"] == -45.0       # upper middle of 8; the max
    for bad, msg in (({"typical_reason": ""}, "typical_reason"), ({"typical": "mean"}, "typical must be"),
                     ({"over": {**row["over"], "mc": False}}, "needs a row held over Monte Carlo")):
        t = copy.deepcopy(table)
        r = next(x for x in t["rows"] if x["id"] == "lo_if_feedthrough")
        r.update(bad)
        with pytest.raises(spec.SpecError, match=msg):
            spec._check_row(0, r)
