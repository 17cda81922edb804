"""CI short form of every SCM bench (tt, ss, ff and the short fixed-seed Monte Carlo), held to
the spec table through the gate: a failing row that is not a listed open row fails CI. Then the
post-layout short form (extracted core at tt, ss, ff; chirmix.blocks_pex), which needs the
schematic results of the first test, held by the gate of the pex view."""
import subprocess
import sys

from chirmix import ROOT


def _run(*args):
    return subprocess.run([sys.executable, "-m", *args], cwd=ROOT, text=True, capture_output=True)


def _bench_then_gate(view: str):
    run = _run("chirmix.signoff", "--block", "scm", "--set", "ci", "--view", view)
    print(run.stdout[-5000:], run.stderr[-2000:])
    assert run.returncode in (0, 1), f"bench error (not a row failure): {run.stderr[-2000:]}"
    gate = _run("chirmix.gate", "--block", "scm", "--set", "ci", "--view", view)
    print(gate.stdout)
    assert gate.returncode == 0, gate.stdout


def test_scm_ci_benches_meet_the_table_or_are_listed_open():
    _bench_then_gate("schematic")


def test_scm_postlayout_ci_benches_meet_the_table_or_are_listed_open():
    _bench_then_gate("pex")
