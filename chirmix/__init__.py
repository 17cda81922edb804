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
