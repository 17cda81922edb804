"""CI short form of every SCM bench (tt, ss, ff and the short fixed-seed Monte Carlo), held to
the spec table through the gate: a failing row that is not a listed open row fails CI. Then the
post-layout short form (extracted core at tt, ss, ff; chirmix.blocks_pex), which needs the
schematic results of the first test, held by the gate of the pex view."""
from ci_steps import bench_then_gate


def _bench_then_gate(view: str):
    bench_then_gate("scm", view)


def test_scm_ci_benches_meet_the_table_or_are_listed_open():
    _bench_then_gate("schematic")


def test_scm_postlayout_ci_benches_meet_the_table_or_are_listed_open():
    _bench_then_gate("pex")
