"""Test setup."""

import sys
from pathlib import Path

# Import leida from this tree when it is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leida import tech  # noqa: E402

# Find the kit where the machine keeps it
KIT = tech.kit_path()

# Design inputs that a copied design names, by their paths from the design's folder
ROOT = Path(__file__).resolve().parents[1]
BESIDE = ("proving_opamp_wiring.spice", "../signoff/frontend.limits.toml")


def copy_beside(design):
    """Copy the files that the proving case names to the same places beside a copied design."""
    folder = Path(design).parent
    for name in BESIDE:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes((ROOT / "designs" / name).read_bytes())
    return design
