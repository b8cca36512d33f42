"""Opamp cell."""

from dataclasses import dataclass
from string import ascii_uppercase

from leida import tech
from leida.cells.arrangement import Floorplan
from leida.cells.cell import LEAF_FOLDER, Cell, CellError, Leaf
from leida.records import current_estimate
from leida.spice import elements
from leida.tech import SLOT_PITCH, STUB_WIDTH, WIDE_CUTS, WIDE_SLOTS

PORTS = ("inp", "inn", "outp", "outn", "vcm", "vdd", "vss")
ROW_GENERATOR = LEAF_FOLDER / "mos_row.tcl"
PASSIVE_GENERATOR = LEAF_FOLDER / "passive_row.tcl"
DUMMY = "D"
TOKENS = [letter for letter in ascii_uppercase if letter != DUMMY]


class FingerError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    """Devices drawn side by side from one finger of one width and length.

    fingers is the generator's finger count of one unit. A matched row gives each device the same
    number of units. A ratioed row sizes its first device in reference_units units and rounds
    every other device to whole units of the same finger, so that the mirror ratios are those of
    the unit counts.
    """
    name: str
    devices: tuple
    fingers: int
    matched: bool
    reference_units: int = 1


# Rows of the opamp and its bias cell, each a transistor row of the layout
ROWS = (
    Row("pair", ("M1", "M2"), fingers=4, matched=True, reference_units=4),
    Row("second", ("M5", "M6"), fingers=6, matched=True, reference_units=2),
    Row("cmfb", ("M9", "M10"), fingers=2, matched=True, reference_units=2),
    Row("load", ("M11", "M12", "M3", "M4"), fingers=2, matched=False),
    Row("source", ("MB", "MT", "M7", "M8", "MCT"), fingers=1, matched=False),
    Row("bias_n", ("MBN1", "MBN2", "MBO", "MBS2"), fingers=2, matched=False),
    Row("bias_p", ("MBP1", "MBP2"), fingers=4, matched=False),
    Row("start_n", ("MBS3",), fingers=1, matched=True),
    Row("start_p", ("MBS1",), fingers=1, matched=True),
)


def units_of(device, row):
    """A device's unit count in its row."""
    if device.fingers % row.fingers:
        raise FingerError(f"{device.name} has {device.fingers} fingers, not whole units of {row.fingers}")
    return device.fingers // row.fingers


def row_of(name):
    for row in ROWS:
        if name in row.devices:
            return row
    raise FingerError(f"{name} belongs to no row")


# Passive rows, left to right, each mirror-symmetric where its devices come in pairs
PASSIVE_ROWS = (
    ("compensation", ("RZ1", "CC1", "CC2", "RZ2")),
    ("sense", ("RS1", "CS1", "CS2", "RS2")),
    ("bias_resistor", ("RB",)),
)
PASSIVE_KINDS = {tech.MIM_CAP: "mim", tech.RES_XHIGH: "xhigh", tech.RES_HIGH: "high", tech.RES_GENERIC: "generic"}

# Floors of the layout, bottom first
FLOORS = (
    ("second",),
    ("load",),
    ("compensation",),
    ("pair",),
    ("cmfb",),
    ("source",),
    ("sense",),
    ("bias_n", "start_n", "bias_resistor", "start_p"),
    ("bias_p_vdd", "bias_p_br"),
)

# Bus widths of the transistor rows in um, a supply's wide for its current
BUS_WIDTH = 0.4
SUPPLY_BUS_WIDTH = 1.2

# Nets routed as mirror images
PAIRS = (("inp", "inn"), ("d1", "d2"), ("outp", "outn"), ("z1", "z2"))
WIDE = ("vdd", "vss")


def schematic(amplifier):
    """The opamp as sized, with its CMFB and compensation."""
    return [".subckt opamp " + " ".join(PORTS)] + elements(amplifier.devices, amplifier.passives) + [".ends opamp"]


def spread(counts):
    """Unit order of a row that spreads each device's units evenly, so that every centroid is near the middle."""
    total = sum(counts.values())
    marks = []
    for token, count in counts.items():
        marks += [((index + 0.5) * total / count, token) for index in range(count)]
    return [token for _, token in sorted(marks, key=lambda mark: (mark[0], mark[1]))]


def matched_pattern(tokens, units):
    """ABBA order repeated for two matched devices, one device alone as it is."""
    if len(tokens) == 1:
        return list(tokens) * units
    first, second = tokens
    if units == 1:
        return [first, second]
    if units % 2:
        raise CellError(f"a matched pair needs one unit or an even number of units, got {units}")
    return [first, second, second, first] * (units // 2)


def span(*counts):
    """The least bus length that gives every bus of the busiest side a stub slot, a wide net two."""
    return (max(counts) + 2) * SLOT_PITCH + 1.0


def row_leaves(amplifier):
    """One transistor-row leaf per row and body, with the unit pattern and the net of each unit."""
    devices = {device.name: device for device in amplifier.devices}
    leaves = []
    for row in ROWS:
        bodies = list(dict.fromkeys(devices[name].body for name in row.devices))
        for body in bodies:
            members = [devices[name] for name in row.devices if devices[name].body == body]
            name = row.name if len(bodies) == 1 else f"{row.name}_{body}"
            tokens = {device.name: TOKENS[index] for index, device in enumerate(members)}
            counts = {tokens[device.name]: units_of(device, row) for device in members}
            if row.matched:
                pattern = matched_pattern(list(counts), next(iter(counts.values())))
            else:
                pattern = spread(counts)
            dummies = len(members) > 1
            if dummies:
                pattern = [DUMMY] + pattern + [DUMMY]
            nets = [f"{tokens[device.name]}/{device.drain}/{device.gate}/{device.source}" for device in members]
            if dummies:
                nets.append(f"{DUMMY}/{body}/{body}/{body}")
            sources = [device.source for device in members]
            drains = [device.drain for device in members]
            bottom = list(dict.fromkeys([body] + sources + drains))
            top = list(dict.fromkeys([device.gate for device in members] + ([body] if dummies else [])))
            first = members[0]
            kind = "p" if first.model.startswith("pfet") else "n"
            leaves.append(Leaf(f"opamp_{name}", ROW_GENERATOR, {
                "device": tech.magic_device(first.model), "kind": kind,
                "w": round(first.w_um / first.fingers, 6), "l": first.l_um, "nf": row.fingers,
                "pattern": ",".join(pattern), "nets": ",".join(nets), "body": body,
                "bottom": ",".join(bottom), "top": ",".join(top), "guard": "vss" if kind == "p" else "none",
                "span": span(len(bottom), len(top)), "wide": ",".join(WIDE), "bus_width": BUS_WIDTH,
                "wide_width": SUPPLY_BUS_WIDTH}))
    return leaves


def passive_leaves(amplifier):
    passives = {passive.name: passive for passive in amplifier.passives}
    leaves = []
    for name, members in PASSIVE_ROWS:
        missing = [member for member in members if member not in passives]
        if missing:
            raise CellError(f"passive row {name}: no passive named {', '.join(missing)}")
        chosen = [passives[member] for member in members]
        entries = [f"{PASSIVE_KINDS[item.model]}/{item.w_um:g}/{item.l_um:g}/{item.first}/{item.second}"
                   for item in chosen]
        leaves.append(Leaf(f"opamp_{name}", PASSIVE_GENERATOR, {
            "devices": ",".join(entries),
            "top": ",".join(dict.fromkeys(item.first for item in chosen)),
            "bottom": ",".join(dict.fromkeys(item.second for item in chosen)),
            "guard": "vss", "span": span(len({item.first for item in chosen}), len({item.second for item in chosen}))}))
    placed = {member for _, members in PASSIVE_ROWS for member in members}
    stray = sorted(set(passives) - placed)
    if stray:
        raise CellError(f"passives {', '.join(stray)} belong to no row")
    return leaves


def leaves(amplifier):
    return row_leaves(amplifier) + passive_leaves(amplifier)


def floorplan(amplifier):
    names = {leaf.name for leaf in leaves(amplifier)}
    floors = tuple(tuple(f"opamp_{name}" for name in floor) for floor in FLOORS)
    placed = [name for floor in floors for name in floor]
    unknown = sorted(set(placed) - names)
    unplaced = sorted(names - set(placed))
    if unknown or unplaced:
        raise CellError(f"opamp floors name {', '.join(unknown) or 'no unknown leaf'} and leave out "
                        f"{', '.join(unplaced) or 'no leaf'}")
    return Floorplan(cell="opamp", floors=floors, ports=PORTS, pairs=PAIRS, wide=WIDE)


def branch_currents(amplifier):
    """Each transistor's drain current by design at tt 27 C."""
    currents = {"MB": amplifier.ibias_a, "MT": amplifier.tail_a, "MCT": amplifier.cmfb_a}
    for name in ("M1", "M2", "M3", "M4"):
        currents[name] = amplifier.tail_a / 2
    for name in ("M5", "M6", "M7", "M8"):
        currents[name] = amplifier.second_stage_a
    for name in ("M9", "M10", "M11", "M12"):
        currents[name] = amplifier.cmfb_a / 2
    for device in amplifier.devices:
        currents.setdefault(device.name, amplifier.ibias_a)
    return currents


def drain_strips(device, row):
    """Drain contacts of a device across its units."""
    per_unit = (row.fingers + 1) // 2
    return units_of(device, row) * per_unit


def datasheet(amplifier, plan, routed, design_name):
    """Size, floors, unit patterns and the current that each kind of wire carries against its limit."""
    box = routed.top.dbbox()
    lines = [f"# Opamp layout of {design_name}", "",
             f"Generated by leida.flow.layout from the sizes of {design_name}; do not edit.", "",
             f"Size: {box.width():.2f} x {box.height():.2f} um ({box.width() * box.height():.0f} um2).", "",
             "| Floor, bottom first | Leaves |", "|---|---|"]
    for index, floor in enumerate(plan.floors):
        lines.append(f"| {index} | {', '.join(floor)} |")

    # Unit patterns
    lines += ["", "| Leaf | Fingers of a unit | Finger width (um) | Units, left to right (D is a dummy) |",
              "|---|---|---|---|"]
    for leaf in row_leaves(amplifier):
        parameters = leaf.parameters
        lines.append(f"| {leaf.name} | {parameters['nf']} | {parameters['w']:g} | {parameters['pattern'].replace(',', ' ')} |")

    # Wires against the kit's current limits
    currents = branch_currents(amplifier)
    devices = {device.name: device for device in amplifier.devices}
    strip = max(currents[name] / drain_strips(devices[name], row_of(name)) for name in currents)
    signal = max(currents[name] for name in currents)
    supply = current_estimate(amplifier)
    wires = [
        ("source or drain strip in a leaf", tech.MET1, 0.23, 1, strip),
        ("via from a strip to its bus", tech.VIA1, None, 1, strip),
        ("signal bus in a leaf", tech.MET2, BUS_WIDTH, 1, signal),
        ("supply bus in a leaf", tech.MET2, SUPPLY_BUS_WIDTH, 1, supply),
        ("signal stub, track or trunk", tech.MET3, STUB_WIDTH, 1, signal),
        ("signal via onto a stub or track", tech.VIA2, None, 1, signal),
        ("supply stub, track or trunk", tech.MET3, STUB_WIDTH + SLOT_PITCH * (WIDE_SLOTS - 1), 1, supply),
        ("supply vias onto a stub or track", tech.VIA2, None, WIDE_CUTS, supply),
    ]
    lines += ["", f"Limits are the kit's average-current figures at a junction temperature of 90 C ({tech.EM_SOURCE}). "
              f"Currents are by design at tt 27 C: second stage {amplifier.second_stage_a * 1e6:.1f} uA a side, "
              f"tail {amplifier.tail_a * 1e6:.1f} uA, supply {supply * 1e3:.3f} mA.", "",
              "| Wire | Width (um) or cuts | Limit (mA) | Largest current (mA) | Margin |", "|---|---|---|---|---|"]
    for name, layer, width, cuts, current in wires:
        if width is None:
            limit = tech.EM_MA_PER_CUT[layer] * cuts
            size = f"{cuts} cut" + ("s" if cuts > 1 else "")
        else:
            limit = tech.EM_MA_PER_UM[layer] * width
            size = f"{width:g}"
        lines.append(f"| {name} | {size} | {limit:.3f} | {current * 1e3:.3f} | {limit / (current * 1e3):.1f} |")
    return "\n".join(lines) + "\n"


CELL = Cell(
    name="opamp",
    part=lambda sizes: sizes.opamp,
    ports=lambda amplifier: PORTS,
    title=lambda amplifier: "opamp: fully differential two-stage Miller opamp with CMFB and constant-gm bias",
    schematic=schematic,
    leaves=leaves,
    placement=floorplan,
    datasheet=datasheet,
)
