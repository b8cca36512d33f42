"""Netlist step."""

from leida.benches import Conditions, write_benches
from leida.netlist.writer import write_all


def write(sizes, design, outputs, source, log=print):
    """Write every cell's netlist and the bench decks."""
    for path in write_all(sizes, outputs.netlist, source):
        log(f"netlist: wrote {outputs.shown(path)}")
    for path in write_benches(sizes, Conditions.of(design), outputs.benches, source):
        log(f"bench: wrote {outputs.shown(path)}")
