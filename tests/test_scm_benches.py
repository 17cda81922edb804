"""SCM benches at schematic level: the planted M2 fault is caught by the gain row, and the
harness edits (sense sources, frozen LO) leave the block's DC state intact."""
import pytest

from chirmix import sim, spec, ROOT
from chirmix.blocks import SCM
from chirmix.benches import gain, dcop
from chirmix.corners import Condition

TABLE = spec.load_table(ROOT / "specs" / "mixer.yaml")
GAIN_ROW = next(r for r in TABLE["rows"] if r["id"] == "gain_error")


def _gains(tmp_path):
    code = SCM.nominal_code
    jobs = [gain.job(SCM, Condition(), code, -30.0, two_tone=False, fault=f) for f in (None, "m2_half_finger")]
    return [gain.measure(r, SCM, code, -30.0, two_tone=False) for r in sim.run_all(jobs, root=tmp_path)]


def test_half_width_m2_finger_fails_the_a1_gain_row(tmp_path):
    """The base finger (2 of the 4 units at a = 1) at half width makes a = 3/4 as built: CCG
    falls by 20 log(4/3) = 2.5 dB against the good copy, and the gain row fails. The good copy
    fails the row too today (an open row: its CCG is ~3.7 dB under the formula with the gate-edge
    tau_sw), so the fault is also held to its own drop, which only the fault can cause."""
    good, bad = _gains(tmp_path)
    lo, hi = GAIN_ROW["limit"]["min"], GAIN_ROW["limit"]["max"]
    drop = bad["ccg_db"] - good["ccg_db"]
    print(f"\ngood: CCG {good['ccg_db']:.2f} dB, gain error {good['gain_error']:+.2f} dB; half finger: "
          f"CCG {bad['ccg_db']:.2f} dB, gain error {bad['gain_error']:+.2f} dB, drop {drop:+.2f} dB")
    assert not lo <= bad["gain_error"] <= hi, f"planted fault not caught: gain error {bad['gain_error']:.2f} dB"
    assert -3.5 < drop < -1.5, f"half-width base finger moved CCG by {drop:+.2f} dB (expected ~-2.5)"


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
