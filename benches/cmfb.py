"""CMFB loop gain on the opamp netlist."""

import os
import sys
from pathlib import Path

# Import leida from this tree, also in a copy made for a planted fault
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from leida import spice, tech  # noqa: E402
from leida.benches import BreakError, break_cmfb  # noqa: E402

FIGURES = ("cmfb_ugf_mhz", "cmfb_pm_deg")
ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cmfb.sp"
DAC = (ROOT / "netlist" / "dac_unit.spice", ROOT / "netlist" / "dac_array.spice")


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"cmfb: {missing} is not set", file=sys.stderr)
        return 1
    for path in (header, netlist, DECK) + DAC:
        if not path.is_file():
            print(f"cmfb: {path} missing", file=sys.stderr)
            return 1
    try:
        broken = break_cmfb(netlist.read_text())
    except BreakError as error:
        print(f"cmfb: {error}", file=sys.stderr)
        return 1

    # Assemble and run the deck on one thread, with the DAC array as its committed schematic
    dac = DAC[0].read_text() + DAC[1].read_text().replace(".include dac_unit.spice", "")
    deck = tech.with_header(DECK.read_text(), f".include {header}", broken, dac)
    try:
        figures = spice.run(deck, folder / "cmfb", expect=FIGURES, repeated=True)
    except spice.SpiceError as error:
        print(f"cmfb: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        for value in figures[name]:
            print(f"{name} = {value:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
