"""Specification table and checker: the real table loads and is held to the customer's brief
(quotes verbatim, limits exactly the quotes'); results are held against it; every malformed or
incomplete results file (a condition, trim code or Monte Carlo seed missing) is an error (exit
2), never a pass."""
import math
import re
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


def test_table_loads_every_row_has_a_source(table):
    assert table["rows"]
    for row in table["rows"]:
        assert row["source"] in ("brief", "project"), row["id"]
        if row["source"] == "brief":
            assert row["brief"].strip() and row["brief_figure"].strip(), row["id"]
        else:
            assert row["source_reason"].strip() and "brief" not in row, row["id"]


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
    nf = next(l for l in out.splitlines() if "nf_dsb" in l)
    assert "<= 15 " in nf and "as brief" in nf
    assert "REVISED" not in out and "revised" not in out.lower()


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
    ("missing_corner.json", "row 'offset_cal': missing required condition(s) ff_bcs_bcs_27C_1V (set ci, pex view)"),
    ("few_mc.json", "row 'lo_if_feedthrough': missing Monte Carlo seed(s) 7, 8 at tt_typ_typ_27C_1V "
                    "(set ci, schematic view needs seeds 1..8)"),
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
    with pytest.raises(spec.SpecError, match=r"missing Monte Carlo seed\(s\) 1, 2, 3, 4, 5, 6, 7, 8 "):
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


# ---------------------------------------------------------------- the table held to the brief

BRIEF = spec.BRIEF     # chirmix.ROOT.parent / "shared" / "BRIEF.md" (in CI: ../shared)


def _row_text(text: str, rid: str) -> tuple[int, int]:
    """Span of one row of specs/mixer.yaml's text (from its '- id:' line to the next row)."""
    start = text.index(f"  - id: {rid}\n")
    nxt = text.find("\n  - id: ", start + 1)
    return start, (len(text) if nxt < 0 else nxt)


def _with_limit(text: str, rid: str, limit: dict) -> str:
    a, b = _row_text(text, rid)
    row = text[a:b]
    i = row.index("    limit: ")
    j = row.index("\n", i)
    line = "    limit: {" + ", ".join(f"{k}: {v!r}" for k, v in limit.items()) + "}"
    return text[:a] + row[:i] + line + row[j:] + text[b:]


def _load_text(tmp_path, text: str, brief=None):
    (tmp_path / "t.yaml").write_text(text)
    return spec.load_table(tmp_path / "t.yaml", **({"brief": brief} if brief else {}))


def _eased(table):
    """Every brief row's limit eased on each side it has, one side at a time, by the smallest
    step: 0.01, or 1 % of a limit smaller than 1 (0.02 mm2 -> 0.0202)."""
    for row in table["rows"]:
        if row["source"] != "brief":
            continue
        for k, v in row["limit"].items():
            step = min(0.01, abs(v) / 100) if v else 0.01
            yield row["id"], k, {**row["limit"], k: v - step if k.startswith("min") else v + step}


def test_every_brief_limit_eased_by_the_smallest_step_is_refused(tmp_path, table):
    text = TABLE.read_text()
    cases = list(_eased(table))
    # every side of every brief row: if_frequency both sides, gain_error and the post-layout
    # delta both sides, one side of each other row
    assert len(cases) == sum(len(r["limit"]) for r in table["rows"] if r["source"] == "brief") == 13
    assert ("nf_dsb", "max", {"max": 15.01}) in cases and ("iip3", "min", {"min": -0.01}) in cases
    assert ("gain_error", "min", {"min": -1.01, "max": 1.0}) in cases
    assert ("gain_error", "max", {"min": -1.0, "max": 1.01}) in cases
    for rid, k, eased in cases:
        with pytest.raises(spec.SpecError, match=rf"row '{rid}': limit .* is not the brief's"):
            _load_text(tmp_path, _with_limit(text, rid, eased))


def test_a_limit_is_compared_exactly_tighter_or_by_a_hair(tmp_path):
    text = TABLE.read_text()
    for lim in ({"max": 14.99}, {"max": 15.000000001}, {"max_exclusive": 15.0}):
        with pytest.raises(spec.SpecError, match="row 'nf_dsb': limit .* is not the brief's"):
            _load_text(tmp_path, _with_limit(text, "nf_dsb", lim))


def test_a_quote_not_in_the_brief_is_refused(tmp_path):
    text = TABLE.read_text()
    for new in ('"DSB NF at most 18 dB."', '"DSB NF at most 15 dB (revised)."'):
        t = text.replace('"DSB NF at most 15 dB."', new)
        with pytest.raises(spec.SpecError, match="row 'nf_dsb': the quote .* is not in the brief"):
            _load_text(tmp_path, t)


def test_quote_whitespace_is_normalised_but_nothing_else(tmp_path):
    t = TABLE.read_text().replace('"DSB NF at most 15 dB."', '"DSB  NF at\\n most 15 dB."')
    assert _load_text(tmp_path, t)
    # a fragment is in the brief verbatim, but the brief's table row is then quoted by no row
    t = TABLE.read_text().replace('"DSB NF at most 15 dB."', '"DSB NF at most 15 dB"')
    with pytest.raises(spec.SpecError, match="without a brief row quoting them: 'DSB NF at most 15 dB.'"):
        _load_text(tmp_path, t)
    t = TABLE.read_text().replace('"DSB NF at most 15 dB."', '"dsb nf at most 15 db."')
    with pytest.raises(spec.SpecError, match="not in the brief"):
        _load_text(tmp_path, t)


def test_a_quote_the_grammar_cannot_read_is_refused(tmp_path):
    """The garbled quote is put into a copy of the brief, so the refusal is the grammar's."""
    brief = tmp_path / "BRIEF.md"
    for garbled in ("DSB NF at most fifteen dB.", "DSB NF at most 15dB.", "DSB NF below 15 dB.",
                    "DSB NF at most 15 dB, at most 18 dB."):
        brief.write_text(BRIEF.read_text() + f"\n{garbled}\n")
        t = TABLE.read_text().replace('"DSB NF at most 15 dB."', f'"{garbled}"')
        with pytest.raises(spec.SpecError, match="row 'nf_dsb': cannot read the quote"):
            _load_text(tmp_path, t, brief=brief)


def test_the_phrase_grammar():
    q = spec.limit_from_quote
    assert q("Core area at most 0.02 mm2.") == ({"max": 0.02}, "mm2", {})     # "mm2" is a unit
    assert q("DSB NF at most 15 dB.") == ({"max": 15.0}, "dB", {})
    assert q("LO-to-IF feedthrough at most -40 dBc.") == ({"max": -40.0}, "dBc", {})
    assert q("IIP3 at least 0 dBm.") == ({"min": 0.0}, "dBm", {})
    assert q("Post-layout gain within 0.5 dB of schematic.") == ({"min": -0.5, "max": 0.5}, "dB", {})
    assert q("Trim monotonic in all eight codes.") == ({"min_exclusive": 0.0}, None, {})
    assert q("Calibrated IF offset inside one DAC LSB over 40 Monte Carlo runs.") == (
        {"max": 1.0}, "LSB", {"mc_runs": 40})
    assert q("Supply 1.0 V, core current at most 2 mA.") == ({"max": 2.0}, "mA", {"supply_v": 1.0})
    assert q("RF 2.4 GHz, LO 2.39 GHz, IF 10 MHz.") == (
        {"min": 10.0, "max": 10.0}, "MHz", {"rf_hz": 2.4e9, "lo_hz": 2.39e9, "if_hz": 10e6})
    gain = next(r["brief"] for r in spec.load_table(TABLE)["rows"] if r["id"] == "gain_error")
    assert q(gain) == ({"min": -1.0, "max": 1.0}, "dB", {})   # "2a/pi", "a=1", "-3.9 dB": context
    for bad in ("", "Core area small.", "Core area at most 0.02mm2.", "at most 2 mA, at most 3 mA.",
                "at least 0 dBm and at most 2 mA.", "within -1 dB of schematic."):
        with pytest.raises(spec.SpecError, match="cannot read the quote"):
            q(bad)


def test_a_missing_brief_is_an_error_not_a_pass(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot read the brief"):
        spec.load_table(TABLE, brief=tmp_path / "BRIEF.md")
    rc, out, err = run("show", TABLE, "--brief", tmp_path / "BRIEF.md")
    assert rc == 2 and "cannot read the brief" in err
    rc, out, err = run("check", TABLE, CASES / "good_ci.json", "--brief", tmp_path / "BRIEF.md")
    assert rc == 2 and "cannot read the brief" in err


def test_the_default_brief_is_shared_beside_the_repository():
    from chirmix import ROOT as PKG_ROOT
    assert spec.BRIEF == PKG_ROOT.parent / "shared" / "BRIEF.md"
    assert spec.BRIEF.is_file()      # the real table loads against it (the fixture above)


def test_the_postlayout_row_quotes_the_brief(table):
    """Its quote is in the brief's CI list (not its table); its limit is the quote's."""
    row = next(r for r in table["rows"] if r["id"] == "postlayout_gain_delta")
    assert row["source"] == "brief" and row["limit"] == {"min": -0.5, "max": 0.5}
    assert "- Post-layout gain within 0.5 dB of schematic." in BRIEF.read_text()


def test_every_row_of_the_briefs_table_is_quoted(tmp_path, table):
    bullets = spec.brief_table_rows(BRIEF.read_text())
    assert len(bullets) == 9 and "DSB NF at most 15 dB." in bullets
    quoted = {" ".join(r["brief"].split()) for r in table["rows"] if r["source"] == "brief"}
    assert set(bullets) <= quoted
    # dropping a row, or relabelling it as the project's, leaves a row of the brief unquoted
    text = TABLE.read_text()
    a, b = _row_text(text, "core_area")
    with pytest.raises(spec.SpecError, match="without a brief row quoting them: 'Core area at most"):
        _load_text(tmp_path, text[:a] + text[b + 1:])
    row = text[a:b].replace("source: brief", "source: project\n    source_reason: smaller die")
    row = "\n".join(l for l in row.split("\n") if not l.lstrip().startswith(("brief:", "brief_figure:")))
    with pytest.raises(spec.SpecError, match="without a brief row quoting them: 'Core area at most"):
        _load_text(tmp_path, text[:a] + row + text[b:])
    brief = tmp_path / "BRIEF.md"
    brief.write_text(BRIEF.read_text().replace(spec.BRIEF_TABLE_HEADING, "The table:"))
    with pytest.raises(spec.SpecError, match="its table cannot be found"):
        spec.load_table(TABLE, brief=brief)


def test_table_facts_are_held_to_the_brief(tmp_path):
    text = TABLE.read_text()
    with pytest.raises(spec.SpecError, match=r"frequencies.rf_hz is 2500000000.0, the brief"):
        _load_text(tmp_path, text.replace("rf_hz: 2400000000.0", "rf_hz: 2500000000.0"))
    with pytest.raises(spec.SpecError, match="frequencies.if_hz is None"):
        _load_text(tmp_path, text.replace("if_hz: 10000000.0", "ifhz: 10000000.0"))


PROJECT_ROW = """  - id: p1db
    source: project
    quantity: input 1 dB compression point from the compression sweep
    unit: dBm
    limit: {min: -10.0}
    over: {corners: ci, mc: false}
    bench: compression
"""


def test_project_rows_need_a_reason_and_print_as_project(tmp_path):
    text = TABLE.read_text().rstrip("\n") + "\n"
    with pytest.raises(spec.SpecError, match="row 'p1db': field 'source_reason' must be a non-empty"):
        _load_text(tmp_path, text + PROJECT_ROW)
    with pytest.raises(spec.SpecError, match="row 'p1db': field 'source_reason'"):
        _load_text(tmp_path, text + PROJECT_ROW + "    source_reason: ' '\n")
    t = _load_text(tmp_path, text + PROJECT_ROW + "    source_reason: the team's own compression figure\n")
    line = next(l for l in spec.format_table(t).splitlines() if "p1db" in l)
    assert "project" in line and "as brief" not in line and spec.PROJECT_FIGURE in line
    with pytest.raises(spec.SpecError, match="a project row has no 'brief' quote"):
        _load_text(tmp_path, text + PROJECT_ROW + "    source_reason: x\n    brief: \"IIP3 at least 0 dBm.\"\n")
    with pytest.raises(spec.SpecError, match="a project row has no brief_figure"):
        _load_text(tmp_path, text + PROJECT_ROW + "    source_reason: x\n    brief_figure: \">= -10 dBm\"\n")
    with pytest.raises(spec.SpecError, match="source must be one of"):
        _load_text(tmp_path, text + PROJECT_ROW.replace("source: project", "source: hand") + "    source_reason: x\n")


def test_the_revised_mechanism_is_gone(tmp_path):
    assert "revised" not in spec.ROW_KEYS
    assert "revised" not in TABLE.read_text()
    t = TABLE.read_text().replace("    limit: {max: 15.0}\n",
                                  "    limit: {max: 15.0}\n    revised: null\n")
    with pytest.raises(spec.SpecError, match=r"row 'nf_dsb': unknown field\(s\) \['revised'\]"):
        _load_text(tmp_path, t)


# ---------------------------------------------------------------- the sets, and coverage

SETS = ROOT / "specs" / "conditions.yaml"


def test_the_table_conditions_are_the_sets(table):
    import yaml
    sets = yaml.safe_load(SETS.read_text())["sets"]
    c = table["conditions"]
    assert c["corners"] == sets["signoff"]["corners"] and c["temps"] == sets["signoff"]["temps"]
    assert c["ci_corners"] == sets["ci"]["corners"]
    assert c["mc_runs_signoff"] == sets["signoff"]["mc_runs"] and c["mc_runs_ci"] == sets["ci"]["mc_runs"]
    assert table["sets"]["ci"]["trim_codes"] == {"schematic": {"corners": [0, 2, 7], "mc": [2]},
                                                "pex": {"corners": [2], "mc": []}}
    every = list(range(8))
    assert table["sets"]["signoff"]["trim_codes"] == {v: {"corners": every, "mc": every}
                                                     for v in ("schematic", "pex")}


@pytest.mark.parametrize("old, new, message", [
    ("    corners: [tt, ss, ff]\n", "    corners: [tt, ss]\n", "conditions.ci_corners"),
    ("    temps: [-40, 27, 85]\n", "    temps: [27, 85]\n", "conditions.temps"),
    ("    corners: [tt, ss, ff, sf, fs]\n", "    corners: [tt, ss, ff, sf]\n", "conditions.corners"),
    ("    mc_runs: 40\n", "    mc_runs: 39\n", "conditions.mc_runs_signoff"),
    ("      schematic: {corners: [0, 2, 7], mc: [2]}\n", "      schematic: {corners: [0, 2, 7], mc: []}\n",
     "the schematic view runs Monte Carlo but trim_codes.schematic.mc lists no code"),
    ("      schematic: {corners: [0, 2, 7], mc: [2]}\n", "      schematic: {corners: [0, 7], mc: [2]}\n",
     "lacks the nominal code 2"),
    ("      schematic: {corners: [0, 2, 7], mc: [2]}\n", "      schematic: {corners: [0, 2, 8], mc: [2]}\n",
     "trim codes 0..7"),
    ("      schematic: {corners: [0, 2, 7], mc: [2]}\n", "      schematic: {corners: [7, 2, 0], mc: [2]}\n",
     "increasing order"),
    ("      pex: {corners: [2], mc: []}\n", "", "trim_codes must give exactly the views"),
    ("    vdd: [1.0]\n", "", "vdd is missing"),
])
def test_sets_that_disagree_with_the_table_are_refused(tmp_path, old, new, message):
    text = SETS.read_text()
    assert old in text
    (tmp_path / "c.yaml").write_text(text.replace(old, new, 1))
    with pytest.raises(spec.SpecError, match=re.escape(message)):
        spec.load_table(TABLE, sets=tmp_path / "c.yaml")


def test_missing_sets_file_is_an_error(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot read condition sets"):
        spec.load_table(TABLE, sets=tmp_path / "none.yaml")


def test_the_benches_run_the_codes_the_check_requires(table):
    """chirmix.signoff.codes_at and the check read one list (specs/conditions.yaml trim_codes)."""
    from chirmix.blocks import BLOCKS
    from chirmix.corners import process
    from chirmix.signoff import codes_at
    scm = BLOCKS["scm"]
    for set_name, full in (("ci", False), ("signoff", True)):
        for view, pex in (("schematic", False), ("pex", True)):
            for cd, mc in ((process("ss", temp=85), False), (process("tt").with_(seed=3), True)):
                assert codes_at(scm, cd, full, pex) == spec.codes_required(table, set_name, view, mc)
    assert codes_at(BLOCKS["gilbert"], process("tt"), False) == [None]     # no trim code


def _signoff():
    import json
    return json.loads((CASES / "good_signoff.json").read_text())


def test_complete_signoff_results_pass(table):
    recs = spec.check(table, _signoff(), "signoff")
    assert len(recs) == 8 and all(r["pass"] for r in recs)
    rc, out, err = run("check", TABLE, CASES / "good_signoff.json")
    assert rc == 0 and "8/8 rows pass" in out, out + err


def _drop(res, rid, cond, code="any"):
    before = len(res["rows"][rid])
    res["rows"][rid] = [e for e in res["rows"][rid]
                        if not (e["cond"] == cond and (code == "any" or e["code"] == code))]
    assert len(res["rows"][rid]) < before
    return res


@pytest.mark.parametrize("rid, cond, code, message", [
    # one temperature at one corner
    ("core_current", "sf_typ_typ_-40C_1V", "any",
     "row 'core_current': missing required condition(s) sf_typ_typ_-40C_1V (set signoff, schematic view)"),
    ("nf_dsb", "ff_bcs_bcs_85C_1V", "any", "row 'nf_dsb': missing required condition(s) ff_bcs_bcs_85C_1V"),
    # one code at one condition, and in one Monte Carlo run
    ("gain_error", "fs_typ_typ_85C_1V", 5,
     "row 'gain_error': missing trim code(s) (set signoff, schematic view): fs_typ_typ_85C_1V code(s) 5"),
    ("gain_error", "tt_typ_typ_27C_1V_mc40", 0,
     "row 'gain_error': missing trim code(s) (set signoff, schematic view): tt_typ_typ_27C_1V_mc40 code(s) 0"),
    # one Monte Carlo seed
    ("lo_if_feedthrough", "tt_typ_typ_27C_1V_mc17", "any",
     "row 'lo_if_feedthrough': missing Monte Carlo seed(s) 17 at tt_typ_typ_27C_1V (set signoff, "
     "schematic view needs seeds 1..40)"),
    ("offset_cal", "tt_typ_typ_27C_1V_mc1", "any", "row 'offset_cal': missing Monte Carlo seed(s) 1 "),
    ("trim_monotonic", "tt_typ_typ_27C_1V_mc40", "any", "row 'trim_monotonic': missing Monte Carlo seed(s) 40 "),
])
def test_incomplete_signoff_results_name_what_is_missing(table, rid, cond, code, message):
    with pytest.raises(spec.SpecError) as e:
        spec.check(table, _drop(_signoff(), rid, cond, code), "signoff")
    assert message in str(e.value)


def test_signoff_mc_seeds_are_the_fixed_ones_not_a_count(table):
    """40 distinct seeds are not enough: they must be seeds 1..40 (specs/conditions.yaml)."""
    res = _signoff()
    for e in res["rows"]["lo_if_feedthrough"]:
        if e["cond"] == "tt_typ_typ_27C_1V_mc17":
            e["cond"] = "tt_typ_typ_27C_1V_mc41"
    with pytest.raises(spec.SpecError, match=r"missing Monte Carlo seed\(s\) 17 "):
        spec.check(table, res, "signoff")


def test_ci_schematic_needs_codes_0_2_7_at_each_corner_and_2_in_each_mc_run(table):
    import json
    res = json.loads((CASES / "good_ci.json").read_text())
    res = {**res, "view": "schematic",
           "rows": {k: v for k, v in res["rows"].items() if k not in ("core_area", "postlayout_gain_delta")}}
    assert spec.check(table, res, "ci")
    import copy
    for cond, code in (("ss_wcs_wcs_27C_1V", 7), ("ff_bcs_bcs_27C_1V", 0), ("tt_typ_typ_27C_1V", 2),
                       ("tt_typ_typ_27C_1V_mc5", 2)):
        bad = copy.deepcopy(res)       # the condition stays (with code 3), the code goes
        for e in bad["rows"]["gain_error"]:
            if e["cond"] == cond and e["code"] == code:
                e["code"] = 3
        with pytest.raises(spec.SpecError, match=rf"missing trim code\(s\) \(set ci, schematic view\): "
                                                 rf"{cond} code\(s\) {code}$"):
            spec.check(table, bad, "ci")
    # codes the set does not run are not required: only 0, 2, 7 at the corners, 2 in MC
    only = copy.deepcopy(res)
    only["rows"]["gain_error"] = [e for e in only["rows"]["gain_error"]
                                  if e["code"] in ((2,) if "_mc" in e["cond"] else (0, 2, 7))]
    assert spec.check(table, only, "ci")
    # results without a block name are held to every row, code coverage included
    anon = {k: v for k, v in copy.deepcopy(res).items() if k != "block"}
    with pytest.raises(spec.SpecError, match="missing trim code"):
        spec.check(table, _drop(anon, "gain_error", "ss_wcs_wcs_27C_1V", 7), "ci")


def test_ci_pex_needs_the_nominal_code_and_no_monte_carlo(table):
    import copy
    import json
    res = json.loads((CASES / "good_ci.json").read_text())
    assert res["view"] == "pex"
    res["rows"]["gain_error"] = [e for e in res["rows"]["gain_error"] if e["code"] == 2 and "_mc" not in e["cond"]]
    assert spec.check(table, res, "ci")
    bad = copy.deepcopy(res)
    for e in bad["rows"]["gain_error"]:
        if e["cond"] == "ss_wcs_wcs_27C_1V":
            e["code"] = 7
    with pytest.raises(spec.SpecError, match=r"\(set ci, pex view\): ss_wcs_wcs_27C_1V code\(s\) 2$"):
        spec.check(table, bad, "ci")


def test_a_block_without_a_trim_code_needs_no_code_coverage(table):
    """The Gilbert cell (excluded by trim_monotonic's blocks) has entries with code null."""
    import json
    res = json.loads((CASES / "good_ci.json").read_text())
    rows = {k: v for k, v in res["rows"].items()
            if k not in ("core_area", "postlayout_gain_delta", "trim_monotonic")}
    rows["gain_error"] = [{**e, "code": None} for e in rows["gain_error"] if e["code"] == 2]
    gil = {"block": "gilbert", "view": "schematic", "set": "ci", "rows": rows}
    assert spec.check(table, gil, "ci")
    with pytest.raises(spec.SpecError, match="missing trim code"):
        spec.check(table, {**gil, "block": "scm", "rows": {**rows, "trim_monotonic": res["rows"]["trim_monotonic"]}}, "ci")


def test_layout_rows_need_no_conditions(table):
    only = {**table, "rows": [r for r in table["rows"] if r["id"] == "core_area"]}
    rec, = spec.check(only, {"block": "scm", "view": "layout", "set": "signoff",
                             "rows": {"core_area": [{"cond": "layout", "code": None, "value": 0.015}]}},
                      "signoff")
    assert rec["pass"] and rec["typ"] == 0.015


def test_a_table_with_fewer_rows_still_knows_which_blocks_have_a_trim_code(table):
    only = {**table, "rows": [r for r in table["rows"] if r["id"] == "gain_error"]}
    ents = [{"cond": c, "code": None, "value": 0.1} for c in
            ("tt_typ_typ_27C_1V", "ss_wcs_wcs_27C_1V", "ff_bcs_bcs_27C_1V")]
    ents += [{"cond": f"tt_typ_typ_27C_1V_mc{s}", "code": None, "value": 0.1} for s in range(1, 9)]
    res = {"view": "schematic", "set": "ci", "rows": {"gain_error": ents}}
    assert spec.check(only, {**res, "block": "gilbert"}, "ci")
    with pytest.raises(spec.SpecError, match="missing trim code"):
        spec.check(only, {**res, "block": "scm"}, "ci")
    assert spec.limit_from_quote("Trim monotonic.")[0] == {"min_exclusive": 0.0}
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.limit_from_quote("Trim non-monotonic in all eight codes.")


def test_the_brief_is_the_one_the_table_was_read_against():
    """tests/fixtures/BRIEF.md is a copy of ../shared/BRIEF.md as the table's quotes were checked
    against it (issue 23). A changed brief fails here, so the table is read against it again
    before the copy is renewed."""
    fixture = Path(__file__).resolve().parent / "fixtures" / "BRIEF.md"
    assert spec.BRIEF.read_text() == fixture.read_text(), (
        "the customer's brief differs from tests/fixtures/BRIEF.md: check specs/mixer.yaml "
        "against it, then copy it to the fixture")
