"""Opamp layout tests."""

import json
import re
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from tests import conftest

from leida.cells import opamp as cell
from leida.flow import layout as layout_step
from leida.flow.wiring import extract as extract_cell
from leida.layout import router as routing
from leida.netlist.wiring import extract, nets_of
from leida.outputs import Outputs
from leida.records import OpampSizes, Sizes, current_estimate
from leida.sizing.fingers import ROWS
from leida.spice import subcircuit
from leida.tech import MET4_PIN
from tests.test_netlist import proving_sizes

CASES = Path(__file__).resolve().parent / "cases"


def proving_opamp():
    """The proving case's sized opamp, as the case file holds it."""
    return OpampSizes.from_dict(json.loads((CASES / "proving_opamp.json").read_text())["opamp"])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("opamp")
    outputs = Outputs(folder)
    sizes = Sizes(design="proving", dac=proving_sizes().dac, opamp=proving_opamp())
    print(f"drawing the proving opamp into {folder}")
    layout_step.build(sizes, SimpleNamespace(name="proving", kit_path=conftest.KIT), outputs, "tests", log=print)
    plan = cell.floorplan(sizes.opamp)
    leaves = {name: routing.read_leaf(outputs.leaf / f"{name}.gds", name) for name in plan.leaves()}
    return SimpleNamespace(outputs=outputs, amplifier=sizes.opamp, router=routing.Router(plan, leaves).build())


def centroids(pattern):
    units = pattern.split(",")
    positions = {}
    for index, token in enumerate(units):
        positions.setdefault(token, []).append(index)
    middle = (len(units) - 1) / 2
    return {token: sum(spots) / len(spots) - middle for token, spots in positions.items()}


def test_matched_rows_share_their_centroid():
    for leaf in cell.row_leaves(proving_opamp()):
        row = next(row for row in ROWS if leaf.name.startswith(f"opamp_{row.name}"))
        found = centroids(leaf.parameters["pattern"])
        print(leaf.name, leaf.parameters["pattern"], found)
        if row.matched:
            assert all(abs(offset) < 1e-9 for offset in found.values())


def test_spread_keeps_every_unit_near_the_middle():
    counts = {"A": 1, "B": 13, "C": 12, "E": 4}
    pattern = cell.spread(counts)
    print(" ".join(pattern))
    assert {token: pattern.count(token) for token in counts} == counts
    offsets = centroids(",".join(pattern))
    assert all(abs(offset) <= 1.0 for offset in offsets.values())


@pytest.mark.parametrize("counts", [{"A": 3, "B": 1}, {"B": 1, "A": 3}])
def test_spread_does_not_depend_on_the_order_given(counts):
    assert cell.spread(counts) == cell.spread(dict(sorted(counts.items())))


def test_odd_units_of_a_matched_pair_fail():
    with pytest.raises(cell.CellError, match="even number"):
        cell.matched_pattern(["A", "B"], 3)


@pytest.mark.kit
def test_opamp_nets_are_labelled_in_the_top_cell_and_only_ports_pinned(built):
    layout = db.Layout()
    layout.read(str(built.outputs.gds / "opamp.gds"))
    top = layout.cell("opamp")
    found = sorted(shape.text_string for index in layout.layer_indexes() for shape in top.shapes(index).each()
                   if shape.is_text())
    header, body = subcircuit("\n".join(cell.schematic(built.amplifier)), "opamp")
    pins = db.Region(top.shapes(layout.layer(*MET4_PIN)))
    print(found, pins.count())
    assert found == sorted(nets_of(header, body))
    assert pins.count() == len(cell.PORTS)


@pytest.mark.kit
def test_magic_names_every_wired_net_as_the_schematic_does(built, tmp_path):
    extracted = extract_cell(built.outputs.gds / "opamp.gds", "opamp", tmp_path, conftest.KIT)

    # Check that every capacitor joins two nets of the schematic and that every net has some
    schematic = "\n".join(cell.schematic(built.amplifier))
    capacitors = extract(extracted, schematic)
    reached = {net for first, second, _ in capacitors for net in (first, second)}
    header, body = subcircuit(schematic, "opamp")
    print(f"{len(capacitors)} capacitors, {sum(value for _, _, value in capacitors) * 1e15:.1f} fF")
    assert reached == nets_of(header, body)


@pytest.mark.kit
def test_differential_nets_are_routed_as_mirror_images(built):
    router = built.router
    for first, second in cell.PAIRS:
        left = sorted((channel, round(x, 3)) for channel, pad, x in router.stubs if pad.net == first)
        right = sorted((channel, round(-x, 3)) for channel, pad, x in router.stubs if pad.net == second)
        print(first, left, second, right)
        assert left == right
        if first in router.trunks:
            assert router.trunks[first] == pytest.approx(-router.trunks[second])


@pytest.mark.kit
def test_layout_picture_is_drawn(built):
    picture = built.outputs.gds / "opamp.png"
    assert picture.is_file() and picture.stat().st_size > 10000


@pytest.mark.kit
def test_datasheet_currents_against_a_hand_calculation(built):
    amplifier = built.amplifier
    text = (built.outputs.root / "opamp.md").read_text()
    print(text)

    # Supply by design: both second stages, tail, CMFB, the bias diode and three bias branches
    supply = (2 * amplifier.second_stage_a + amplifier.tail_a + amplifier.cmfb_a + 4 * amplifier.ibias_a) * 1e3
    assert current_estimate(amplifier) * 1e3 == pytest.approx(supply)

    # A 1.2 um metal2 supply bus carries 2.8 mA/um, and five via2 cuts 0.48 mA each
    bus = re.search(r"\| supply bus in a leaf \| 1.2 \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|", text)
    assert bus and float(bus.group(1)) == pytest.approx(3.36) and float(bus.group(2)) == pytest.approx(supply, abs=1e-3)
    assert float(bus.group(3)) == pytest.approx(3.36 / supply, abs=0.05)
    vias = re.search(r"\| supply vias onto a stub or track \| 5 cuts \| ([\d.]+) \|", text)
    assert vias and float(vias.group(1)) == pytest.approx(2.4)
