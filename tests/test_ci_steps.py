"""The CI step cannot pass by accident: a crash of the signoff run (a patch applied to a copy of
the source tree, tests/faults/signoff_crash.patch) makes the step fail even with a passing results
file of an earlier run in place; a second signoff on the same results file, or a second
make signoff on the same build/, is refused."""
import fcntl
import json
import shutil
import subprocess
import sys

import pytest

from chirmix import ROOT
from ci_steps import bench_then_gate

FAULTS = ROOT / "tests" / "faults"
GOOD = ROOT / "tests" / "cases" / "spec" / "good_ci.json"
COPIED = ("chirmix", "specs", "xschem", "design", "pyproject.toml")


def source_copy(tmp_path):
    """A copy of the product (not of build/ or .git) beside a link to the shared folder, laid
    out as the clone is: ROOT.parent/shared holds the customer's brief."""
    root = tmp_path / "repo"
    root.mkdir()
    for name in COPIED:
        src = ROOT / name
        (shutil.copytree if src.is_dir() else shutil.copy)(src, root / name)
    (tmp_path / "shared").symlink_to(ROOT.parent / "shared")
    return root


def apply_patch(root, patch):
    text = (FAULTS / patch).read_text()
    assert text.splitlines()[0].startswith("DELIBERATE TEST BUG"), "a planted bug says so first"
    p = subprocess.run(["patch", "-p1", "--forward", "--fuzz=0"], input=text, cwd=root, text=True,
                       capture_output=True)
    assert p.returncode == 0, f"{patch} no longer applies: {p.stdout}{p.stderr}"


def test_planted_crash_fails_the_ci_step(tmp_path):
    root = source_copy(tmp_path)
    apply_patch(root, "signoff_crash.patch")
    # a passing results file of an earlier run where this run writes its own (the schematic
    # view of the passing case: without its post-layout rows)
    res = json.loads(GOOD.read_text())
    res.update(view="schematic", run_id="an-earlier-run",
               rows={k: v for k, v in res["rows"].items() if k not in ("core_area", "postlayout_gain_delta")})
    stale = root / "build" / "results" / "scm_schematic_ci.json"
    stale.parent.mkdir(parents=True)
    stale.write_text(json.dumps(res))
    with pytest.raises(AssertionError, match="is an error"):
        bench_then_gate("scm", "schematic", root=root)
    assert not stale.exists(), "the run must remove the earlier results when it starts"
    # the signoff's own exit for a crash: 2, with the error on one line at the end
    p = subprocess.run([sys.executable, "-m", "chirmix.signoff", "--block", "scm", "--set", "ci",
                        "--run-id", "crash"], cwd=root, text=True, capture_output=True)
    assert p.returncode == 2, p.stderr
    assert p.stderr.strip().splitlines()[-1].startswith("ERROR: ZeroDivisionError"), p.stderr[-500:]


def test_gate_after_a_crash_finds_no_results_of_this_run(tmp_path):
    """Without the step's own exit check, the gate alone still refuses: the file left behind
    is another run's (exit 2), never judged."""
    res = tmp_path / "scm_pex_ci.json"
    res.write_text(json.dumps({**json.loads(GOOD.read_text()), "run_id": "an-earlier-run"}))
    p = subprocess.run([sys.executable, "-m", "chirmix.gate", "--block", "scm", "--view", "pex",
                        "--run-id", "this-run", "--results", str(res)], cwd=ROOT, text=True,
                       capture_output=True)
    assert p.returncode == 2 and "not of this run" in p.stderr, p.stdout + p.stderr


def test_second_run_on_the_same_results_is_refused(tmp_path):
    from chirmix.signoff import _run_lock
    lock = tmp_path / "r.lock"
    code = ("import sys; from pathlib import Path; from chirmix.signoff import _run_lock\n"
            "try:\n    with _run_lock(Path(sys.argv[1])): pass\n"
            "except RuntimeError as e:\n    print(e); sys.exit(2)\n")
    with _run_lock(lock):
        p = subprocess.run([sys.executable, "-c", code, str(lock)], cwd=ROOT, text=True, capture_output=True)
    assert p.returncode == 2 and "another run holds" in p.stdout, p.stdout + p.stderr
    p = subprocess.run([sys.executable, "-c", code, str(lock)], cwd=ROOT, text=True, capture_output=True)
    assert p.returncode == 0, "the lock is released at the end of a run"


def test_second_make_signoff_on_the_same_build_is_refused(tmp_path):
    """make signoff under a held build/ lock stops at once (exit 2). PY=false: should the lock
    ever not hold, the first stage fails at once instead of running the signoff."""
    build = tmp_path / "build"
    build.mkdir()
    with open(build / "signoff.lock", "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
        p = subprocess.run(["make", "--no-print-directory", "signoff", f"BUILD={build}", "PY=false"],
                           cwd=ROOT, text=True, capture_output=True)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "another make signoff holds" in p.stdout + p.stderr
