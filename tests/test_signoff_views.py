"""The post-layout view's plumbing in chirmix.signoff: tau_sw and the schematic CCG are looked up
per condition and code in the schematic results (a missing point is an error, not a skip), the
post-layout short form runs the nominal code, and long runs are queued first."""
import json

import pytest

from chirmix.blocks import SCM
from chirmix.corners import process
from chirmix.signoff import Plan, Reference, codes_at

SCH = {"extra": {
    "per_code": {"tt_typ_typ_27C_1V": {"2": {"tau_sw_ps": 221.9, "ccg_db": -8.1}},
                 "tt_typ_typ_27C_1V_mc3": {"5": {"tau_sw_ps": 230.0, "ccg_db": -4.0}}},
    "two_tone": {"ss_wcs_wcs_27C_1V": {"tau_sw_ps": 180.0}},
    "supply": {"0.9": {"tau_sw_ps": 250.0}}, "compression": {"0.0": {"tau_sw_ps": 222.0}}}}


def test_reference_reads_the_schematic_point_after_a_json_round_trip():
    ref = Reference(json.loads(json.dumps(SCH)))
    assert ref.tau("one", "tt_typ_typ_27C_1V", 2) == pytest.approx(221.9e-12)
    assert ref.gain("one", "tt_typ_typ_27C_1V_mc3", 5)["ccg_db"] == -4.0
    assert ref.tau("two", "ss_wcs_wcs_27C_1V") == pytest.approx(180e-12)
    assert ref.tau("supply", None, point=0.9) == pytest.approx(250e-12)
    assert ref.tau("compression", None, point=0.0) == pytest.approx(222e-12)


@pytest.mark.parametrize("args", [("one", "tt_typ_typ_27C_1V", 7), ("one", "ff_bcs_bcs_27C_1V", 2),
                                  ("two", "tt_typ_typ_27C_1V")])
def test_a_point_the_schematic_did_not_run_is_an_error(args):
    with pytest.raises(KeyError, match="run the schematic set first"):
        Reference(SCH).tau(*args)


def test_postlayout_short_form_runs_the_nominal_code_and_signoff_every_code():
    for corner in ("tt", "ss", "ff"):
        assert codes_at(SCM, process(corner), full=False, pex=True) == [SCM.nominal_code]
        assert codes_at(SCM, process(corner), full=True, pex=True) == list(SCM.codes)
    assert codes_at(SCM, process("tt"), full=False) == [0, SCM.nominal_code, 7]
    assert codes_at(SCM, process("ss"), full=False) == [0, SCM.nominal_code, 7]


def test_long_runs_are_queued_first_and_keys_stay_with_their_jobs():
    p = Plan()
    for key in [("one", 1), ("two", 1), ("noise", 1), ("ntran", "a"), ("dac", 1)]:
        p.add(key, f"job{key}", first=key[0] in ("two", "ntran"))
    assert [k[0] for k in p.keys[:2]] == ["two", "ntran"]
    assert all(j == f"job{k}" for k, j in zip(p.keys, p.jobs))
