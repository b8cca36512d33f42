"""CMFB loop gain on the opamp netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

# Import leida from this tree, also in a copy made for a planted fault
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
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
    bench = DECK.read_text().splitlines()
    deck = "\n".join([bench[0], f".include {header}", broken] + bench[1:])
    (folder / "cmfb_run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "cmfb_run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "cmfb_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"cmfb: ngspice exited with {result.returncode}", file=sys.stderr)
        return 1
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line.strip())
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        print(f"cmfb: ngspice printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {float(found[name]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
