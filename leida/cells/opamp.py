"""Opamp cell."""

from leida.cells import Cell, register
from leida.netlist.format import elements

PORTS = ("inp", "inn", "outp", "outn", "vcm", "vdd", "vss")


def schematic(amplifier, placement):
    """The opamp as sized, with its CMFB and compensation."""
    return [".subckt opamp " + " ".join(PORTS)] + elements(amplifier.devices, amplifier.passives) + [".ends opamp"]


# Judged on its schematic until it is drawn
register(Cell(
    name="opamp",
    part=lambda sizes: sizes.opamp,
    ports=lambda amplifier: PORTS,
    title=lambda amplifier: "opamp: fully differential two-stage Miller opamp with CMFB and constant-gm bias",
    schematic=schematic,
))
