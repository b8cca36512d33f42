"""DAC cells."""

from leida import tech
from leida.cells.arrangement import Placement, Routing, Spot, common_centroid_rows, pattern_table, ring_of_dummies
from leida.cells.cell import LEAF_FOLDER, Cell, Leaf
from leida.spice import instance

NFET = tech.model(tech.NFET)
UNIT_PORTS = ("d", "db", "iop", "ion", "vbias", "vss")
UNIT_GENERATOR = LEAF_FOLDER / "dac_unit.tcl"
DUMMY_GENERATOR = LEAF_FOLDER / "dac_dummy.tcl"


def leaf_parameters(dac):
    return {"device": tech.magic_device(tech.NFET), "source_w": dac.subunit_w_um, "source_l": dac.source_l_um,
            "switch_w": dac.switch_w_um, "switch_l": dac.switch_l_um}


def devices(dac, nodes):
    """Current source and switch pair of one sub-unit, on the nodes given for each device."""
    return [
        instance("XMS", nodes[0], NFET, dac.subunit_w_um, dac.source_l_um),
        instance("XMP", nodes[1], NFET, dac.switch_w_um, dac.switch_l_um),
        instance("XMN", nodes[2], NFET, dac.switch_w_um, dac.switch_l_um),
    ]


# Unit

def unit_schematic(dac):
    return ([".subckt dac_unit " + " ".join(UNIT_PORTS)]
            + devices(dac, [("sw", "vbias", "vss", "vss"), ("iop", "d", "sw", "vss"), ("ion", "db", "sw", "vss")])
            + [".ends dac_unit"])


UNIT = Cell(
    name="dac_unit",
    part=lambda sizes: sizes.dac,
    ports=lambda dac: UNIT_PORTS,
    title=lambda dac: "dac_unit: one DAC sub-unit",
    schematic=unit_schematic,
    leaves=lambda dac: [Leaf("dac_unit", UNIT_GENERATOR, leaf_parameters(dac))],
)


# Array

def array_ports(units):
    return tuple([f"d{unit}" for unit in range(units)] + [f"db{unit}" for unit in range(units)]
                 + ["iop", "ion", "vbias", "vss"])


def array_leaves(dac):
    leaves = [Leaf("dac_dummy", DUMMY_GENERATOR, leaf_parameters(dac))]

    # Give every unit a cell of its own so that each unit's sub-units can be told apart
    for unit in range(dac.units):
        parameters = leaf_parameters(dac)
        leaves.append(Leaf(f"dac_unit_u{unit}", UNIT_GENERATOR, parameters))
    return leaves


def array_placement(units, subunits):
    """The common-centroid unit rows inside one ring of dummies."""
    def unit_spot(unit):
        nets = {"vss": "vss", "iop": "iop", "ion": "ion", "vbias": "vbias", "d": f"d{unit}", "db": f"db{unit}"}
        return Spot(f"dac_unit_u{unit}", nets, group=unit)

    core = [[unit_spot(unit) for unit in line] for line in common_centroid_rows(units, subunits)]
    routing = Routing(ring_net="vss", slot_pads=("d", "db"), centred_pads=("iop", "ion"), side_pads=("vbias", "vss"),
                      below=array_ports(units)[:2 * units], above=("vbias", "iop", "ion"))
    return Placement(cell="dac_array", grid=ring_of_dummies(core, Spot("dac_dummy", {"vss": "vss"})),
                     ports=array_ports(units), routing=routing)


def array_schematic(dac):
    """The array as intended: each unit's sub-units and the dummies of its arrangement."""
    placement = array_placement(dac.units, dac.subunits)
    lines = [".subckt dac_dummy vss"]
    lines += devices(dac, [("vss", "vss", "vss", "vss")] * 3)
    lines += [".ends dac_dummy", "", ".subckt dac_array " + " ".join(placement.ports)]
    for unit, spots in placement.groups().items():
        for part, spot in enumerate(spots):
            lines.append(f"XU{unit}_{part} " + " ".join(spot.nets[port] for port in UNIT_PORTS) + " dac_unit")
    for index, spot in enumerate(placement.dummies()):
        lines.append(f"XD{index} {spot.nets['vss']} dac_dummy")
    lines.append(".ends dac_array")
    return lines


def array_datasheet(dac, placement, tiler, design_name):
    """The pattern, the guard ring and each unit's centroid error."""
    ring = tiler.ring_box
    lines = [f"# DAC array of {design_name}", "",
             f"Pattern, top row first (D is a dummy), {placement.rows} rows by {placement.columns} columns:", ""]
    lines += ["    " + row for row in pattern_table(placement)]
    lines += ["", f"Guard ring outer box: {ring.width():.2f} x {ring.height():.2f} um", "",
              "| Unit | Centroid error x (um) | Centroid error y (um) |", "|---|---|---|"]
    for unit, (dx, dy) in tiler.centroids().items():
        lines.append(f"| {unit} | {round(dx, 3) + 0.0:.3f} | {round(dy, 3) + 0.0:.3f} |")
    return "\n".join(lines) + "\n"


ARRAY = Cell(
    name="dac_array",
    part=lambda sizes: sizes.dac,
    ports=lambda dac: array_ports(dac.units),
    title=lambda dac: f"dac_array: {dac.units} units of {dac.subunits} sub-units with dummies",
    schematic=array_schematic,
    includes=("dac_unit",),
    leaves=array_leaves,
    placement=lambda dac: array_placement(dac.units, dac.subunits),
    datasheet=array_datasheet,
)
