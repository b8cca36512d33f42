"""Netlist step."""

from leida.benches import Conditions, cold_start, write_benches
from leida.netlist.writer import write_all


def write(sizes, design, outputs, source, log=print):
    """Write every cell's netlist and the bench decks."""
    for path in write_all(sizes, outputs.netlist, source):
        log(f"netlist: wrote {outputs.shown(path)}")
    conditions = Conditions.of(design)

    # Find the loopgain bench's starting levels at the slow, high-resistance corner when coldest
    start = None
    if sizes.opamp is not None and sizes.bank is not None:
        point = design.limits.startup()[0]
        start = cold_start(sizes, conditions, design.kit_path, design.supply.vdd_min, point,
                           outputs.sizing / "cold_start")
        log(f"bench: loopgain starts {len(start)} nets from their levels at {' '.join(map(str, point))} C")
    for path in write_benches(sizes, conditions, outputs.benches, source, start):
        log(f"bench: wrote {outputs.shown(path)}")
