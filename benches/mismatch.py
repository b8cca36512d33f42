"""Opamp loop gain of one mismatch sample, with res_xhigh_po drifting."""

import sys
from pathlib import Path

# Import leida from this tree, also in a copy made for a planted fault
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from leida import kit, spice  # noqa: E402
from leida.benches import CommandError, command_inputs, print_figures, run_drifted  # noqa: E402

FIGURES = ("ugf_mhz", "pm_deg")
DECK = ROOT / "benches" / "mismatch.sp"


def main():
    try:
        header, netlist, folder, dac = command_inputs(ROOT)
        figures = run_drifted(DECK.read_text(), header, (netlist, dac), folder / "mismatch", FIGURES)
    except (CommandError, kit.KitError, spice.SpiceError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print_figures(figures, FIGURES)
    return 0


if __name__ == "__main__":
    sys.exit(main())
