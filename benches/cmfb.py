"""CMFB loop gain on the opamp netlist."""

import os
import sys
from pathlib import Path

# Import leida from this tree, also in a copy made for a planted fault
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from leida import spice, tech  # noqa: E402
from leida.benches import BreakError, break_cmfb  # noqa: E402

FIGURES = ("cmfb_dc_gain_db", "cmfb_ugf_mhz", "cmfb_pm_deg")
DECK = Path(__file__).resolve().parent / "cmfb.sp"


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"cmfb: {missing} is not set", file=sys.stderr)
        return 1
    for path in (header, netlist, DECK):
        if not path.is_file():
            print(f"cmfb: {path} missing", file=sys.stderr)
            return 1
    try:
        broken = break_cmfb(netlist.read_text())
    except BreakError as error:
        print(f"cmfb: {error}", file=sys.stderr)
        return 1

    # Assemble and run the deck on one thread
    deck = tech.with_header(DECK.read_text(), f".include {header}", broken)
    try:
        figures = spice.run(deck, folder / "cmfb", expect=FIGURES)
    except spice.SpiceError as error:
        print(f"cmfb: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
