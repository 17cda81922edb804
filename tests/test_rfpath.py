"""chirmix.rfpath without a layout: the gate-net C totals from an extracted netlist, and the
static RF-path bench's sign on the schematic (more C on a gate net, less gain)."""
import pytest

from chirmix import ROOT, rfpath, sim
from chirmix.benches import rfpath as bench
from chirmix.blocks import SCM
from chirmix.corners import Condition

CASE = ROOT / "tests" / "cases" / "rfpath_caps.spice"


def test_net_caps_count_r_network_nodes_and_coupling():
    names = {"G1P": "G1P", "G2_XA": "N_20", "G2_XB": "N_30"}
    caps = rfpath.net_caps_ff(CASE.read_text(), names)
    assert caps == pytest.approx({"G1P": 3.75, "G2_XA": 0.75, "G2_XB": 0.0})


def test_unreadable_capacitance_is_an_error():
    with pytest.raises(ValueError):
        rfpath.net_caps_ff("CP0 G1P VSS 1e-15x2\n", {"G1P": "G1P"})


def test_static_gain_falls_with_gate_c(tmp_path):
    cond, code = Condition(), SCM.nominal_code
    jobs = rfpath.sensitivity_jobs(SCM, cond, code)
    sch, g1, g2 = (bench.measure(r) for r in sim.run_all(jobs, root=tmp_path))
    # a = 1 at code 2: the static gain sits below 0 dB by the node loss, not far from it
    assert -6.0 < sch["gain_db"] < 0.0, sch
    assert 1.0 < sch["g_ms"] < 3.0 and 20.0 < sch["c_ff"] < 150.0, sch
    assert g1["gain_db"] < sch["gain_db"] - 0.1, (g1, sch)
    assert g2["gain_db"] < sch["gain_db"] - 0.1, (g2, sch)
    assert g1["c_ff"] > sch["c_ff"] + 0.8 * rfpath.STEP_G1_FF, (g1, sch)
