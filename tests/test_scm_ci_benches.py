"""CI short form of every SCM bench (tt, ss, ff and the short fixed-seed Monte Carlo), held to
the spec table through the gate: a failing row that is not a listed open row fails CI."""
import subprocess
import sys

from chirmix import ROOT


def test_scm_ci_benches_meet_the_table_or_are_listed_open():
    run = subprocess.run([sys.executable, "-m", "chirmix.signoff", "--block", "scm", "--set", "ci"],
                         cwd=ROOT, text=True, capture_output=True)
    print(run.stdout[-4000:], run.stderr[-2000:])
    assert run.returncode in (0, 1), f"bench error (not a row failure): {run.stderr[-2000:]}"
    gate = subprocess.run([sys.executable, "-m", "chirmix.gate", "--block", "scm", "--set", "ci"],
                          cwd=ROOT, text=True, capture_output=True)
    print(gate.stdout)
    assert gate.returncode == 0, gate.stdout
