"""CMFB loop gain on the opamp netlist."""

import sys
from pathlib import Path

# Import leida from this tree, also in a copy made for a planted fault
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from leida import kit, spice  # noqa: E402
from leida.benches import BreakError, CommandError, break_cmfb, command_inputs, print_figures, run_drifted  # noqa: E402

FIGURES = ("cmfb_ugf_mhz", "cmfb_pm_deg")
DECK = ROOT / "benches" / "cmfb.sp"


def main():
    try:
        header, netlist, folder, dac = command_inputs(ROOT)
        broken = break_cmfb(netlist)
        figures = run_drifted(DECK.read_text(), header, (broken, dac), folder / "cmfb", FIGURES)
    except (CommandError, BreakError, kit.KitError, spice.SpiceError, OSError) as error:
        print(f"cmfb: {error}", file=sys.stderr)
        return 1
    print_figures(figures, FIGURES)
    return 0


if __name__ == "__main__":
    sys.exit(main())
