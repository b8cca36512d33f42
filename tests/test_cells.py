"""Cell registry tests."""

import ast
import tomllib
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from tests import conftest

from leida import cells, tech
from leida.cells import Cell, CellError, Leaf
from leida.flow import layout as layout_step
from leida.netlist import writer
from leida.outputs import Outputs
from leida.records import Sizes
from tests.test_netlist import proving_sizes
from tests.test_layout_opamp import proving_opamp

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
CONFIG = tomllib.loads((ROOT / "signoff/frontend.toml").read_text())
NAMES = [cell.name for cell in cells.every()]


def every_sizes():
    return Sizes(design="proving", dac=proving_sizes().dac, opamp=proving_opamp())


def labels(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell_name)
    assert top is not None, f"{path} has no cell {cell_name}"
    return {shape.text_string for index in layout.layer_indexes() for shape in top.shapes(index).each()
            if shape.is_text()}


def port_labels(path, cell_name):
    """Labels of the top cell with a pin shape of their metal under them."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell_name)
    found = set()
    for label_spec, pin_spec in tech.PIN_LAYERS:
        label, pin = layout.find_layer(*label_spec), layout.find_layer(*pin_spec)
        if label is None or pin is None:
            continue
        pins = [shape.dbbox() for shape in top.shapes(pin).each() if not shape.is_text()]
        found |= {shape.text_string for shape in top.shapes(label).each()
                  if shape.is_text() and any(box.contains(db.DPoint(shape.dtext.x, shape.dtext.y)) for box in pins)}
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    outputs = Outputs(folder)
    sizes = every_sizes()
    print(f"writing every registered cell into {folder}")
    writer.write_all(sizes, outputs.netlist, "tests")
    layout_step.build(sizes, SimpleNamespace(name="proving", kit_path=conftest.KIT), outputs, "tests", log=print)
    return outputs


# Every registered cell

@pytest.mark.kit
@pytest.mark.parametrize("name", NAMES)
def test_schematic_ports_are_the_cell_ports(built, name):
    cell = cells.get(name)
    part = cell.part(every_sizes())
    text = (built.netlist / f"{name}.spice").read_text()
    header = next(line for line in text.splitlines() if line.startswith(f".subckt {name} "))
    print(header)
    assert tuple(header.split()[2:]) == tuple(cell.ports(part))
    for include in cell.includes:
        assert (built.netlist / f"{include}.spice").is_file()


@pytest.mark.kit
@pytest.mark.parametrize("name", NAMES)
def test_drawn_cell_has_its_ports_labelled(built, name):
    cell = cells.get(name)
    part = cell.part(every_sizes())
    gds = built.gds / f"{name}.gds"
    if not cell.drawn:
        print(f"{name} is not drawn yet")
        assert not gds.exists()
        return
    found = port_labels(gds, name)
    print(f"{name}: {sorted(found)}")
    assert found == set(cell.ports(part))
    for leaf in cell.leaves(part):
        assert Path(leaf.generator).is_file()


@pytest.mark.parametrize("name", NAMES)
def test_signoff_configuration_knows_the_cell(name):
    library = CONFIG["library"]["cells"]
    undrawn = {entry["name"] for entry in CONFIG.get("cell", []) if entry.get("layout") == ""}
    if cells.get(name).drawn:
        assert name in library and name not in undrawn
    else:
        assert name in undrawn and name not in library


def test_registering_a_name_twice_fails():
    with pytest.raises(CellError, match="twice"):
        cells.register(cells.get("dac_unit"))


def test_unknown_cell_is_named():
    with pytest.raises(CellError, match="nokit_cell"):
        cells.get("nokit_cell")


def test_cells_absent_from_the_sizes_are_skipped():
    present = [cell.name for cell, _ in cells.present(proving_sizes())]
    print(present)
    assert "opamp" not in present and "dac_array" in present


def test_leaf_drawn_twice_with_other_parameters_fails():
    dac = proving_sizes().dac
    clash = Cell(name="clash", part=lambda sizes: sizes.dac, ports=lambda part: ("vss",),
                 title=lambda part: "clash", schematic=lambda part, placement: [],
                 leaves=lambda part: [Leaf("dac_dummy", CASES / "throwaway_resistor.tcl", {"length": 1.0})])
    cells.register(clash)
    try:
        with pytest.raises(CellError, match="dac_dummy"):
            layout_step.leaves_of(Sizes(design="proving", dac=dac))
    finally:
        cells.unregister("clash")


# A cell added through the registry alone

def throwaway_schematic(dac):
    return [".subckt throwaway_resistor a b vss",
            f"XR a b vss {tech.model(tech.RES_XHIGH)} w={tech.XHIGH_WIDTH_UM} l={dac.source_l_um:g}",
            ".ends throwaway_resistor"]


THROWAWAY = Cell(
    name="throwaway_resistor",
    part=lambda sizes: sizes.dac,
    ports=lambda dac: ("a", "b", "vss"),
    title=lambda dac: "throwaway_resistor: one res_xhigh_po",
    schematic=throwaway_schematic,
    leaves=lambda dac: [Leaf("throwaway_resistor", CASES / "throwaway_resistor.tcl",
                             {"device": tech.magic_device("res_xhigh_po_0p35"), "length": dac.source_l_um})],
)


@pytest.mark.kit
def test_throwaway_cell_builds_its_netlist_and_gds(tmp_path):
    sizes = proving_sizes()
    outputs = Outputs(tmp_path)
    cells.register(THROWAWAY)
    try:
        written = writer.write_all(sizes, outputs.netlist, "tests")
        drawn = layout_step.build(sizes, SimpleNamespace(name="proving", kit_path=conftest.KIT), outputs, "tests",
                                  log=print)
    finally:
        cells.unregister("throwaway_resistor")
    assert "throwaway_resistor" not in [cell.name for cell in cells.every()]

    # Check the netlist and the layout of the new cell
    netlist = (outputs.netlist / "throwaway_resistor.spice").read_text()
    print(netlist)
    assert outputs.netlist / "throwaway_resistor.spice" in written
    assert f"l={sizes.dac.source_l_um:g}" in netlist
    gds = drawn["throwaway_resistor"]
    assert labels(gds, "throwaway_resistor") == {"a", "b", "vss"}
    layout = db.Layout()
    layout.read(str(gds))
    marker = layout.find_layer(*tech.POLY_RES)
    assert marker is not None
    resistor = db.Region(layout.cell("throwaway_resistor").begin_shapes_rec(marker)).bbox()
    print(f"res_xhigh_po body {resistor.height() * layout.dbu:.3f} um long")
    assert resistor.height() * layout.dbu == pytest.approx(sizes.dac.source_l_um, abs=0.005)


def test_leaf_parameter_that_is_not_one_tcl_word_fails(tmp_path):
    from leida.layout.leaves import LeafError, write_parameters

    for value in ("two words", "{brace", "$variable", ""):
        with pytest.raises(LeafError, match="plain Tcl word"):
            write_parameters("leaf", {"device": value}, tmp_path, "tests")
    path = write_parameters("leaf", {"device": "sky130::sky130_fd_pr__nfet_01v8", "w": 1.0}, tmp_path, "tests")
    print(path.read_text())
    assert path.read_text().splitlines()[2:] == ["set device sky130::sky130_fd_pr__nfet_01v8", "set w 1.0000"]


@pytest.mark.kit
def test_leaf_missing_a_parameter_fails(tmp_path):
    from leida.layout.leaves import LeafError, build_leaves

    leaf = Leaf("throwaway_resistor", CASES / "throwaway_resistor.tcl",
                {"device": tech.magic_device("res_xhigh_po_0p35")})
    with pytest.raises(LeafError, match="length is not set"):
        build_leaves([leaf], conftest.KIT, tmp_path, "tests", log=print)


@pytest.mark.kit
def test_leaf_with_a_missing_generator_fails(tmp_path):
    from leida.layout.leaves import LeafError, build_leaves

    leaf = Leaf("nothing", CASES / "no_such_leaf.tcl", {"length": 1.0})
    with pytest.raises(LeafError, match="generator .*no_such_leaf.tcl missing"):
        build_leaves([leaf], conftest.KIT, tmp_path, "tests", log=print)


def test_layout_draws_only_the_cells_named():
    from leida.flow.layout import drawn, leaves_of

    sizes = proving_sizes()
    print([cell.name for cell, _ in drawn(sizes, ["dac_array"])])
    assert [cell.name for cell, _ in drawn(sizes, ["dac_array"])] == ["dac_array"]
    assert {leaf.name for leaf in leaves_of(sizes, ["dac_unit"])} == {"dac_unit"}
    assert len(drawn(sizes)) == len(drawn(sizes, [cell.name for cell, _ in drawn(sizes)]))
    with pytest.raises(CellError, match="no drawn cell named nokit_cell"):
        drawn(sizes, ["dac_unit", "nokit_cell"])
