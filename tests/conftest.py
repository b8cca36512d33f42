"""Test setup."""

import sys
from pathlib import Path

# Import leida from this tree when it is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from leida import tech  # noqa: E402

# Find the kit where the machine keeps it
KIT = tech.kit_path()
