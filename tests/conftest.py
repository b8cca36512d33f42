"""Test setup."""

import os
import sys
from pathlib import Path

# Import leida from this tree when it is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

# Find the kit where the machine keeps it
KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A"
