"""Opamp cell."""

from leida import tech
from leida.cells import Cell, register
from leida.netlist.format import instance

PORTS = ("inp", "inn", "outp", "outn", "vcm", "vdd", "vss")


def schematic(amplifier, placement):
    """The opamp as sized, with its CMFB and compensation."""
    lines = [".subckt opamp " + " ".join(PORTS)]
    for device in amplifier.devices:
        nodes = (device.drain, device.gate, device.source, device.body)
        lines.append(instance(f"X{device.name}", nodes, tech.model(device.model), device.w_um, device.l_um))
    for passive in amplifier.passives:
        nodes = (passive.first, passive.second) + ((passive.body,) if passive.body else ())
        lines.append(instance(f"X{passive.name}", nodes, tech.model(passive.model), passive.w_um, passive.l_um))
    lines.append(".ends opamp")
    return lines


# Judged on its schematic until it is drawn
register(Cell(
    name="opamp",
    part=lambda sizes: sizes.opamp,
    ports=lambda amplifier: PORTS,
    title=lambda amplifier: "opamp: fully differential two-stage Miller opamp with CMFB and constant-gm bias",
    schematic=schematic,
))
