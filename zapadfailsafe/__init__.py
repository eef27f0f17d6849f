"""Power-down-safe pad slice library for IHP SG13G2."""

import shutil
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
EXTRACTED = BUILD / "extracted"
PEX = BUILD / "pex"
REDUCED = BUILD / "reduced"
RESISTIVE = BUILD / "resistive"


class ZapadError(Exception):
    """A user-facing failure: bad input or a missing tool or kit file."""


def write_staged(target, text):
    """Stage, then move, so that a failure leaves no half-written file."""
    target.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=target.parent, prefix=f".{target.stem}.") as staging:
        staged = Path(staging) / target.name
        staged.write_text(text)
        shutil.move(staged, target)
    return target.relative_to(ROOT) if target.is_relative_to(ROOT) else target
