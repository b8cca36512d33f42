"""Netlist step."""

from leida.benches import write_benches
from leida.netlist.writer import write_all


def write(sizes, design, outputs, source, log=print):
    """Write every cell's netlist and the bench decks."""
    for path in write_all(sizes, outputs.netlist, source):
        log(f"netlist: wrote {outputs.shown(path)}")
    for path in write_benches(sizes, design.frontend.vcm_v, outputs.benches, source):
        log(f"bench: wrote {outputs.shown(path)}")
