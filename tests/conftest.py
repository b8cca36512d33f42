"""Test setup."""

import sys
from pathlib import Path

# Import leida from this tree when it is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
