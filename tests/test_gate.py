"""The CI gate: unlisted failures, new conditions of a listed row and stale entries all fail it."""
from chirmix.gate import judge

OPEN = {"nf_dsb": {"conditions": ["tt_typ_typ_27C_1V"]},
        "gain_error": {"conditions": ["ss_wcs_wcs_27C_1V"], "codes": [0]}}


def rec(rid, failures=(), unit="dB"):
    return {"id": rid, "pass": not failures, "failures": list(failures), "unit": unit,
            "worst": failures[0]["value"] if failures else 0.0,
            "worst_cond": failures[0]["cond"] if failures else "tt"}


def f(cond, value, code=2):
    return {"cond": cond, "value": value, "code": code}


def test_listed_failures_pass_the_gate():
    recs = [rec("nf_dsb", [f("tt_typ_typ_27C_1V", 24.0)]),
            rec("gain_error", [f("ss_wcs_wcs_27C_1V", -1.1, 0)]), rec("iip3")]
    assert judge(recs, OPEN) == []


def test_unlisted_row_failure_fails_the_gate():
    recs = [rec("nf_dsb", [f("tt_typ_typ_27C_1V", 24.0)]),
            rec("gain_error", [f("ss_wcs_wcs_27C_1V", -1.1, 0)]),
            rec("iip3", [f("ss_wcs_wcs_27C_1V", -0.5)], unit="dBm")]
    assert any("iip3" in p for p in judge(recs, OPEN))


def test_new_condition_or_code_of_a_listed_row_fails_the_gate():
    recs = [rec("nf_dsb", [f("tt_typ_typ_27C_1V", 24.0), f("ff_bcs_bcs_27C_1V", 23.0)]),
            rec("gain_error", [f("ss_wcs_wcs_27C_1V", -1.1, 0), f("ss_wcs_wcs_27C_1V", -1.05, 7)])]
    probs = judge(recs, OPEN)
    assert any("ff_bcs_bcs" in p for p in probs) and any("code 7" in p for p in probs)


def test_listed_row_that_passes_is_stale():
    recs = [rec("nf_dsb"), rec("gain_error", [f("ss_wcs_wcs_27C_1V", -1.1, 0)])]
    assert any("passes now" in p for p in judge(recs, OPEN))


def test_mc_runs_count_as_their_base_condition():
    recs = [rec("nf_dsb", [f("tt_typ_typ_27C_1V_mc3", 24.0)]),
            rec("gain_error", [f("ss_wcs_wcs_27C_1V", -1.1, 0)])]
    assert judge(recs, OPEN) == []
