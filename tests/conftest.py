"""Test setup."""

import sys
from pathlib import Path

# Import leida from this tree when it is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leida import tech  # noqa: E402

# Find the kit where the machine keeps it
KIT = tech.kit_path()

# Design inputs that a copied design names beside itself
ROOT = Path(__file__).resolve().parents[1]
BESIDE = (ROOT / "designs/proving_opamp_wiring.spice",)


def copy_beside(design):
    """Copy the files that the proving case names into the folder of a copied design."""
    folder = Path(design).parent
    folder.mkdir(parents=True, exist_ok=True)
    for path in BESIDE:
        (folder / path.name).write_bytes(path.read_bytes())
    return design
