"""DAC unit errors of one Monte Carlo sample, with the reference tracking res_xhigh_po and its drift."""

import sys
from pathlib import Path

# Import leida from this tree, also in a copy made for a planted fault
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from leida.benches import run_dac_mc  # noqa: E402

if __name__ == "__main__":
    sys.exit(run_dac_mc(ROOT))
