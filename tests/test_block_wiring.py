"""chirmix.block_wiring's bookkeeping without a layout: block minus core per pair of top-level
nets, nets of other subcircuits to VSS, core-internal pairs left to the core."""
import pytest

from chirmix import block_wiring as bw

NETLIST = """.subckt top RFP IFP IFN VDD VSS
XINP RFP PB G1P VDD VSS scm_input
XCORE G1P LO IFP IFN VDD VSS scm_core
CPBW0 IFP IFN 1f
.ends
"""


def test_top_nets_are_ports_and_instance_nodes():
    assert bw.top_nets(NETLIST, "top") == {"RFP", "IFP", "IFN", "VDD", "VSS", "PB", "G1P", "LO"}


def test_block_minus_core_per_pair():
    f = frozenset
    block = {f(("G1P", "VSS")): 5.0, f(("G1P", "SP_XINP")): 2.0, f(("G2_XA", "VSS")): 3.0,
             f(("IFP", "IFN")): 1.0, f(("G1P", "RFP")): 70.0}
    core = {f(("G1P", "VSS")): 1.5, f(("IFP", "IFN")): 1.2}
    out = bw.wiring(block, core, {"G1P", "VSS", "IFP", "IFN", "RFP"}, {"G2_XA"})
    # SP_XINP (inside another subcircuit) goes to VSS; the shielded IF pair adds nothing;
    # the core-internal G2 pair stays the core's
    assert out == {f(("G1P", "VSS")): pytest.approx(5.5), f(("G1P", "RFP")): pytest.approx(70.0)}
    w = bw.Wiring(out, True, 0.0)
    assert w.total_ff("G1P", exclude=("RFP",)) == pytest.approx(5.5)
    assert all(ln.startswith("CPBW") for ln in w.lines())


def test_missing_top_subckt_is_an_error():
    with pytest.raises(ValueError):
        bw.top_nets(NETLIST, "other")
