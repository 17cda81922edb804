"""The CI step that holds a block's short form to the table: run the signoff benches with a
fresh run id, then the gate on the results of that run only. A crash of the run (exit 2) is an
error, never a failing row; the gate is given the run's id, so a results file left by an
earlier run cannot pass it. Used by the bench tests and by the planted-crash test on a copy."""
import subprocess
import sys
import uuid
from pathlib import Path

from chirmix import ROOT


def _run(root: Path, *args):
    return subprocess.run([sys.executable, "-m", *args], cwd=root, text=True, capture_output=True)


def bench_then_gate(block: str, view: str, root: Path = ROOT, set_name: str = "ci"):
    run_id = f"ci-{uuid.uuid4().hex[:10]}"
    args = ["--block", block, "--set", set_name, "--view", view, "--run-id", run_id]
    run = _run(root, "chirmix.signoff", *args)
    print(run.stdout[-5000:], run.stderr[-3000:])
    assert run.returncode in (0, 1), (f"signoff run {run_id} is an error (exit {run.returncode}), "
                                      f"not a row failure: {run.stderr[-2000:]}")
    gate = _run(root, "chirmix.gate", *args)
    print(gate.stdout, gate.stderr)
    assert gate.returncode == 0, f"gate exit {gate.returncode}: {gate.stdout[-3000:]}{gate.stderr[-1000:]}"
    return run, gate
