"""Opamp loop gain and supply current with res_xhigh_po drifting."""

import sys
from pathlib import Path

# Import leida from this tree, also in a copy made for a planted fault
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from leida import kit, spice  # noqa: E402
from leida.benches import CommandError, command_inputs, print_figures, run_drifted  # noqa: E402

LOOPGAIN = ("dc_gain_db", "ugf_mhz", "pm_deg", "swing_gain_db", "cm_gain_db")
SUPPLY = ("idd_ma",)


def main():
    try:
        header, netlist, folder, dac = command_inputs(ROOT)
        figures = {}
        for name, expect in (("loopgain", LOOPGAIN), ("supply", SUPPLY)):
            deck = (ROOT / "benches" / f"{name}.sp").read_text()
            figures.update(run_drifted(deck, header, (netlist, dac), folder / name, expect))
    except (CommandError, kit.KitError, spice.SpiceError, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    print_figures(figures, LOOPGAIN + SUPPLY)
    return 0


if __name__ == "__main__":
    sys.exit(main())
