"""SPICE line formatting."""

import re

from leida import tech


def number(value):
    """A size in um with at most four decimals and no trailing zeros."""
    return f"{value:.4f}".rstrip("0").rstrip(".")


def instance(name, nodes, model, w_um, l_um, fingers=1):
    """One kit instance; a device of several fingers is one finger's width times m, as the layout draws it.

    The kit bins its transistor models by the width of one device, so a single device of the whole
    width would take another bin than the drawn fingers (8 % less current in a 124 um PMOS source).
    """
    if fingers > 1:
        return f"{name} {' '.join(nodes)} {model} w={number(w_um / fingers)} l={number(l_um)} m={fingers}"
    return f"{name} {' '.join(nodes)} {model} w={number(w_um)} l={number(l_um)}"


def elements(devices, passives):
    """Instance lines of sized kit transistors (drain, gate, source, body) and passives (two plates and a body)."""
    lines = []
    for device in devices:
        nodes = (device.drain, device.gate, device.source, device.body)
        lines.append(instance(f"X{device.name}", nodes, tech.model(device.model), device.w_um, device.l_um,
                              device.fingers))
    for passive in passives:
        nodes = (passive.first, passive.second) + ((passive.body,) if passive.body else ())
        lines.append(instance(f"X{passive.name}", nodes, tech.model(passive.model), passive.w_um, passive.l_um))
    return lines


def subcircuit(text, cell, error=ValueError):
    """The header line of one subcircuit and its body, with continuation lines joined so that every element is one line."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{cell}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise error(f"no .subckt {cell} in the netlist")
    body = []
    for line in lines[start + 1:]:
        if re.match(r"\s*\.ends", line, re.IGNORECASE):
            return lines[start], body
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        else:
            body.append(line)
    raise error(f".subckt {cell} has no .ends")
