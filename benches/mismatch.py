"""Opamp loop gain of one mismatch sample, with res_xhigh_po drifting."""

import sys
from pathlib import Path

# Import leida from this tree, also in a copy made for a planted fault
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from leida.benches import run_command  # noqa: E402

if __name__ == "__main__":
    sys.exit(run_command("mismatch", ROOT, [("mismatch.sp", ("ugf_mhz", "pm_deg"))]))
