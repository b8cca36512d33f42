"""Wiring loop of the opamp."""

import os
import shutil
import subprocess
from pathlib import Path

from leida.flow import layout, netlist, size
from leida.layout.leaves import magic_command
from leida.netlist import wiring

SCRIPT = Path(__file__).resolve().parents[2] / "layout" / "extract" / "wiring.tcl"
PASSES = 3
TOLERANCE = 0.05

# A node under this much wiring counts its change against it, so that a few aF can't hold the loop open
FLOOR_F = 1e-15

# Title line of an envelope of two extractions
ENVELOPE = "* Envelope: the larger of two alternating extractions at each capacitor"


class WiringLoopError(RuntimeError):
    pass


def extract(gds, cell, folder, kit_path):
    """The flat extracted netlist of one cell from Magic, every net named by the label that the router drew."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{cell}.spice"
    env = dict(os.environ, WIRING_GDS=str(Path(gds).resolve()), WIRING_CELL=cell, WIRING_OUT=out.name)
    result = subprocess.run(magic_command(kit_path) + [str(SCRIPT)], env=env, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, cwd=folder)
    log = result.stdout + result.stderr
    (folder / "extract.out").write_text(log)
    if result.returncode != 0 or f"wiring: wrote {out.name}" not in log or not out.is_file():
        raise WiringLoopError(f"Magic failed to extract {cell} from {gds} (exit {result.returncode}), "
                              f"see {folder / 'extract.out'}:\n{log[-1500:]}")
    return out.read_text()


def totals(capacitors):
    """Wiring capacitance at each node: every capacitor that touches it."""
    found = {}
    for first, second, value in capacitors:
        for node in (first, second):
            found[node] = found.get(node, 0.0) + value
    return found


def moves(used, extracted):
    """Each node's change from the wiring the sizing used to the new extraction, signed, against the larger of
    the used value and FLOOR_F."""
    nodes = sorted(set(used) | set(extracted))
    return {node: (extracted.get(node, 0.0) - used.get(node, 0.0)) / max(used.get(node, 0.0), FLOOR_F)
            for node in nodes}


def holds(changes, envelope):
    """Whether the sizing's wiring holds: no node moved more than TOLERANCE, or against an envelope, none grew
    more than TOLERANCE."""
    grown = max(changes.values())
    shrunk = -min(changes.values())
    return grown <= TOLERANCE and (envelope or shrunk <= TOLERANCE)


def envelope(first, second):
    """The larger value of each capacitor of two wiring files, for two layouts that the sizing alternates between."""
    values = {}
    for capacitors in (first, second):
        for one, other, value in capacitors:
            key = tuple(sorted((one, other)))
            values[key] = max(values.get(key, 0.0), value)
    return [(one, other, value) for (one, other), value in sorted(values.items())]


def is_envelope(path):
    return path is not None and ENVELOPE in Path(path).read_text().splitlines()[:3]


def read(path):
    """The capacitors of a wiring file."""
    path = Path(path)
    capacitors = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        try:
            if len(fields) != 4 or fields[0][0] not in "Cc":
                raise ValueError
            capacitors.append((fields[1], fields[2], float(fields[3])))
        except ValueError:
            raise WiringLoopError(f"{path}:{number}: {line.strip()!r} is not a capacitor") from None
    if not capacitors:
        raise WiringLoopError(f"{path}: no capacitors")
    return capacitors


def run(design, outputs, source, log=print):
    """Size, draw and extract until the wiring the sizing used holds within TOLERANCE at every node.

    The sizing starts from the design's wiring file. When two passes have not converged, for example because
    the sizing alternates between two layouts at the threshold of one of its choices, the third pass sizes with
    the envelope of their extractions, and a layout whose wiring grows nowhere past the envelope holds. The view
    outputs.wiring is the wiring of the last sizing, so a design that starts from a committed copy of it
    converges in one pass.
    """
    used = design.opamp.wiring
    work = outputs.root / "wiring"
    extractions = []
    for attempt in range(1, PASSES + 1):
        log(f"wiring: pass {attempt} sizes with {used.name if used else 'no wiring'}")
        sizes = size.size(design, outputs, source, log, wiring=used)
        netlist.write(sizes, design, outputs, source, log)
        layout.build(sizes, design, outputs, source, log)

        # Read the wiring at the schematic's nodes
        folder = work / f"pass_{attempt}"
        folder.mkdir(parents=True, exist_ok=True)
        extracted = extract(outputs.gds / "opamp.gds", "opamp", folder, design.kit_path)
        capacitors = wiring.extract(extracted, (outputs.netlist / "opamp.spice").read_text())
        extractions.append(capacitors)
        wiring.write(capacitors, folder / "opamp_wiring.spice", f"Magic's extraction of {design.name}'s opamp",
                     "leida.flow.wiring")
        new = totals(capacitors)
        old = totals(read(used)) if used is not None else {}
        changes = moves(old, new)
        worst = max(changes, key=lambda node: abs(changes[node]))
        log(f"wiring: pass {attempt}: {len(capacitors)} capacitors, {sum(new.values()) / 2 * 1e15:.1f} fF; "
            f"{worst} moved most, {old.get(worst, 0.0) * 1e15:.1f} to {new.get(worst, 0.0) * 1e15:.1f} fF "
            f"({changes[worst]:+.1%})")
        for node in sorted(new, key=new.get, reverse=True)[:6]:
            log(f"wiring: pass {attempt}: {node} {old.get(node, 0.0) * 1e15:.1f} fF used, "
                f"{new[node] * 1e15:.1f} fF extracted")
        bound = is_envelope(used)
        if used is not None and holds(changes, bound):
            shutil.copyfile(used, outputs.wiring)
            log(f"wiring: converged in {attempt} pass{'es' if attempt > 1 else ''}, no node "
                f"{'grew past the envelope by' if bound else 'moved'} more than {TOLERANCE:.0%}; "
                f"wrote {outputs.shown(outputs.wiring)}")
            return sizes

        # Size again on the new extraction, or on the envelope of the last two
        used = folder / "opamp_wiring.spice"
        if len(extractions) >= 2 and attempt + 1 == PASSES:
            used = folder / "opamp_envelope.spice"
            wiring.write(envelope(extractions[-2], extractions[-1]), used,
                         f"Magic's extractions of {design.name}'s opamp in passes {attempt - 1} and {attempt}",
                         "leida.flow.wiring", title=ENVELOPE)
            log(f"wiring: pass {attempt + 1} sizes with the envelope of passes {attempt - 1} and {attempt}")
    shutil.copyfile(used, outputs.wiring)
    log(f"wiring: not converged after {PASSES} passes; wrote the last extraction to "
        f"{outputs.shown(outputs.wiring)}, which a further run starts from")
    return sizes
