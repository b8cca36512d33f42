"""SPICE text and ngspice runs."""

import re
import shutil
import subprocess
from pathlib import Path

from leida import tech

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(-?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*$")

# ngspice failure lines
FAILURES = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error\b",
    r"doAnalyses:",
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"simulation interrupted due to error",
    r"could not find a valid modelname",
    r"unknown subckt",
    r"unknown parameter",
    r"undefined parameter",
    r"^\s*\.?meas\w*\s.*\bfailed!",
    r"is not a valid .* instance line, ignored",
)]

# Expression range errors raised inside Newton iterations are dropped once a
# convergence aid completes after them, because ngspice then discards those
# iterates. The proving case at zero loop delay hits one in a kit resistor.
RANGE_ERROR = re.compile(r"^\s*error: .* out of range for \S+\s*$", re.IGNORECASE)
RECOVERED = re.compile(r"(gmin|source) stepping completed|transient op finished successfully", re.IGNORECASE)

# ngspice echoes the deck title, which can name any of the above
TITLE = re.compile(r"^Circuit: ")


class SpiceError(RuntimeError):
    pass


def check_log(log, expect=(), repeated=False):
    """Return the figures of a batch log, or raise SpiceError on an error it did not recover from.

    A figure printed more than once keeps its last value, or every value in order when repeated is set.
    """
    pending = []
    for line in log.splitlines():
        if TITLE.match(line):
            continue
        if RANGE_ERROR.match(line):
            pending.append(line.strip())
        elif RECOVERED.search(line):
            pending.clear()
        elif any(pattern.search(line) for pattern in FAILURES):
            raise SpiceError(f"ngspice reported an error: {line.strip()}")
    if pending:
        raise SpiceError(f"ngspice reported an error that no convergence aid recovered: {pending[-1]}")

    # Collect the printed figures
    figures = {}
    every = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
            every.setdefault(match.group(1), []).append(float(match.group(2)))
    for name in expect:
        prefix = re.compile(rf"^\s*{re.escape(name)}\s*=")
        garbled = [line for line in log.splitlines() if prefix.match(line) and not FIGURE.match(line)]
        if garbled:
            raise SpiceError(f"ngspice printed {name} in a form that is not one number: {garbled[0].strip()}")
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return every if repeated else figures


def run(deck, folder, expect=(), repeated=False):
    """Run one deck in batch mode on one thread and return its printed figures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.out").write_text(log)
    if result.returncode != 0:
        try:
            check_log(log)
        except SpiceError as error:
            raise SpiceError(f"{folder}: ngspice failed (exit {result.returncode}), {error}") from None
        raise SpiceError(f"ngspice failed in {folder} (exit {result.returncode})")
    try:
        return check_log(log, expect, repeated)
    except SpiceError as error:
        raise SpiceError(f"{folder}: {error}") from None


# Netlist lines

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
