"""SCM benches at schematic level: the planted M2 fault is caught by the gain row, and the
harness edits (sense sources, frozen LO) leave the block's DC state intact."""
import pytest

from chirmix import sim, spec, ROOT
from chirmix.blocks import SCM
from chirmix.benches import gain, dcop
from chirmix.corners import Condition

TABLE = spec.load_table(ROOT / "specs" / "mixer.yaml")
GAIN_ROW = next(r for r in TABLE["rows"] if r["id"] == "gain_error")


def _gain_error(tmp_path, fault):
    code = SCM.nominal_code
    (r,) = sim.run_all([gain.job(SCM, Condition(), code, -30.0, two_tone=False, fault=fault)], root=tmp_path)
    return gain.measure(r, SCM, code, -30.0, two_tone=False)


def test_half_width_m2_finger_fails_the_a1_gain_row(tmp_path):
    m = _gain_error(tmp_path, "m2_half_finger")
    lo, hi = GAIN_ROW["limit"]["min"], GAIN_ROW["limit"]["max"]
    assert not lo <= m["gain_error"] <= hi, f"planted fault not caught: gain error {m['gain_error']:.2f} dB"


def test_planted_fault_edits_only_the_base_finger():
    good = SCM.netlist(sense=False)
    bad = SCM.netlist(sense=False, fault="m2_half_finger")
    diff = [(a, b) for a, b in zip(good.splitlines(), bad.splitlines()) if a != b]
    assert len(diff) == 1 and "XM2A" in diff[0][0] and "w={WU/2}" in diff[0][1]


def test_every_device_meant_to_be_saturated_is_saturated_at_tt(tmp_path):
    (r,) = sim.run_all([dcop.job(SCM, Condition(), 7, "lo_high")], root=tmp_path)
    held = [d for d in dcop.measure(r, SCM) if d["held"]]
    assert len(held) >= 20
    bad = [(d["device"], round(d["margin"], 3)) for d in held if d["margin"] < 0]
    assert not bad, f"devices out of saturation: {bad}"
