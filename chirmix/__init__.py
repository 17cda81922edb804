"""Chirmix: SG13G2 2.4 GHz down-conversion mixers, benches and sign-off."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def provenance() -> str:
    """The commit a report is made from (and '+ uncommitted changes' when the tree differs)."""
    import subprocess
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               text=True, capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown (no git checkout)"
    return f"commit {head}" + (" + uncommitted changes" if dirty else "")


def run_entry(main, *args) -> int:
    """An entry point's exit: its own (0 pass, 1 rows or checks fail), or 2 on any exception, so
    that a crash is never read as "checks fail" by make signoff or a test."""
    import sys
    import traceback
    try:
        return main(*args)
    except Exception as e:
        traceback.print_exc()
        print(f"ERROR: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
