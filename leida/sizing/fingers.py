"""Finger plan of the opamp's transistor rows."""

from dataclasses import replace

from leida.cells.opamp import ROWS, FingerError, Row, row_of, units_of  # noqa: F401
from leida.tech import SIZE_GRID_UM

# The largest change of a ratioed device's width that the rounding may make
RATIO_TOLERANCE = 0.05

# How many times finer than its own units a ratioed row may split its reference
REFERENCE_SPLITS = 8


def finger_width(width, count):
    """Finger width on the size grid, so that the generator's half-width stays on the layout grid."""
    return round(round(width / count / SIZE_GRID_UM) * SIZE_GRID_UM, 6)


def plan_row(row, widths, lengths, counts=None):
    """The finger width and each device's unit count of one row, kept as it is where it already holds."""
    missing = [name for name in row.devices if name not in widths]
    if missing:
        raise FingerError(f"row {row.name}: no device named {', '.join(missing)}")
    if len({lengths[name] for name in row.devices}) != 1:
        raise FingerError(f"row {row.name}: devices of unequal length {[lengths[name] for name in row.devices]}")
    first = row.devices[0]
    if row.matched:
        if len({widths[name] for name in row.devices}) != 1:
            raise FingerError(f"row {row.name}: matched devices of unequal width")

    # Keep a plan whose devices are already whole units of one finger
    if counts is not None and all(counts.get(name, 0) > 0 and counts[name] % row.fingers == 0 for name in row.devices):
        finger = finger_width(widths[first], counts[first])
        if all(abs(counts[name] * finger - widths[name]) < 1e-6 for name in row.devices):
            return finger, {name: counts[name] // row.fingers for name in row.devices}
    # Split the reference into more units until every ratio rounds within the tolerance
    worst = None
    for reference in range(row.reference_units, row.reference_units * REFERENCE_SPLITS + 1, row.reference_units):
        finger = finger_width(widths[first], row.fingers * reference)
        if finger <= 0:
            break
        units = {name: max(1, round(widths[name] / (row.fingers * finger))) for name in row.devices}
        changes = {name: units[name] * row.fingers * finger / widths[name] - 1 for name in row.devices}
        name = max(changes, key=lambda item: abs(changes[item]))
        if abs(changes[name]) <= RATIO_TOLERANCE:
            return finger, units
        if worst is None:
            worst = (name, changes[name], units[name], finger)
        if row.matched:
            break
    name, change, count, finger = worst
    raise FingerError(f"row {row.name}: {name} moves {change:+.1%} when rounded to {count} units of "
                      f"{row.fingers} x {finger} um, and finer units of the reference do not bring it within "
                      f"{RATIO_TOLERANCE:.0%}")


def quantise(amplifier, log=print):
    """The amplifier with every transistor's width a whole number of its row's fingers."""
    widths = {device.name: device.w_um for device in amplifier.devices}
    lengths = {device.name: device.l_um for device in amplifier.devices}
    counts = {device.name: device.fingers for device in amplifier.devices}
    placed = [name for row in ROWS for name in row.devices]
    stray = sorted(set(widths) - set(placed))
    if stray:
        raise FingerError(f"devices {', '.join(stray)} belong to no row")
    drawn = {}
    for row in ROWS:
        finger, units = plan_row(row, widths, lengths, counts)
        for name, count in units.items():
            drawn[name] = (count * row.fingers, finger)
        log(f"opamp: row {row.name} of {finger} um fingers, "
            + ", ".join(f"{name} {units[name] * row.fingers}" for name in row.devices))
    devices = tuple(replace(device, w_um=round(drawn[device.name][0] * drawn[device.name][1], 6),
                            fingers=drawn[device.name][0]) for device in amplifier.devices)
    return replace(amplifier, devices=devices)
