"""Chirmix: SG13G2 2.4 GHz down-conversion mixers, benches and sign-off."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
