"""Power-down-safe pad slice library for IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
EXTRACTED = BUILD / "extracted"
PEX = BUILD / "pex"
REDUCED = BUILD / "reduced"
RESISTIVE = BUILD / "resistive"


class ZapadError(Exception):
    """A user-facing failure: bad input or a missing tool or kit file."""
