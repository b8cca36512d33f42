"""CMFB loop gain on the opamp netlist."""

import sys
from pathlib import Path

# Import leida from this tree, also in a copy made for a planted fault
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from leida.benches import break_cmfb, run_command  # noqa: E402

if __name__ == "__main__":
    sys.exit(run_command("cmfb", ROOT, [("cmfb.sp", ("cmfb_ugf_mhz", "cmfb_pm_deg"))], netlist_view=break_cmfb))
