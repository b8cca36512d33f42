"""Leaf and tiler tests on the kit's Magic generators."""


import klayout.db as db
import pytest

from tests import conftest

from leida.layout.checks import check_guard_ring
from leida.cells.dac import array_placement
from leida.layout.leaves import build_leaves
from leida.flow.layout import leaves_of
from leida.layout.tiler import Tiler, TilerError, read_leaf
from leida.tech import MET1_LABEL, VIA1
from tests.test_netlist import proving_sizes

KIT = str(conftest.KIT)


@pytest.fixture(scope="module")
def leaf_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leaf")
    return build_leaves(leaves_of(proving_sizes()), KIT, folder, "tests", log=print)


@pytest.fixture(scope="module")
def tiled(leaf_files, tmp_path_factory):
    leaves = {name: read_leaf(path, name) for name, path in leaf_files.items() if name != "dac_unit"}
    tiler = Tiler(array_placement(7, 4), leaves).build()
    path = tiler.write(tmp_path_factory.mktemp("gds") / "dac_array.gds")
    return tiler, path


@pytest.mark.kit
def test_leaf_pads(leaf_files):
    leaf = read_leaf(leaf_files["dac_unit"], "dac_unit")
    assert sorted(leaf.pads) == sorted(["d", "db", "iop", "ion", "vbias", "vss"])
    dummy = read_leaf(leaf_files["dac_dummy"], "dac_dummy")
    assert sorted(dummy.pads) == ["vss"]
    assert dummy.box == leaf.box


@pytest.mark.kit
def test_array_has_its_ring_and_ports(tiled):
    tiler, path = tiled
    report = check_guard_ring(path)
    print(report.message)
    assert report.ok

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    texts = {shape.text_string for index in layout.layer_indexes() for shape in top.shapes(index).each()
             if shape.is_text()}
    assert texts == {f"d{unit}" for unit in range(7)} | {f"db{unit}" for unit in range(7)} | {
        "iop", "ion", "vbias", "vss"}
    assert sum(1 for _ in top.each_inst()) == 54


@pytest.mark.kit
def test_every_pad_gets_a_via(tiled):
    tiler, path = tiled
    layout = db.Layout()
    layout.read(str(path))
    vias = layout.top_cell().shapes(layout.layer(*VIA1)).size()

    # Six pads a unit sub-unit, one a dummy, two ring vias a ground track
    ground_tracks = len(tiler.tracks)
    assert vias == 28 * 6 + 26 + 2 * ground_tracks


@pytest.mark.kit
def test_centroids_are_exact(tiled):
    tiler, _ = tiled
    for unit, (dx, dy) in tiler.centroids().items():
        assert abs(dx) < 1e-6 and abs(dy) < 1e-6, unit


def test_missing_leaf_fails(tmp_path):
    with pytest.raises(TilerError, match="missing"):
        read_leaf(tmp_path / "nothing.gds", "nothing")


@pytest.mark.kit
def test_leaf_without_a_pad_fails(leaf_files, tmp_path):
    layout = db.Layout()
    layout.read(str(leaf_files["dac_unit_u0"]))
    top = layout.top_cell()
    label = layout.find_layer(*MET1_LABEL)
    for shape in list(top.shapes(label).each()):
        if shape.text_string == "db":
            top.shapes(label).erase(shape)
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))

    leaves = {name: read_leaf(path, name) for name, path in leaf_files.items() if name != "dac_unit"}
    leaves["dac_unit_u0"] = read_leaf(broken, "dac_unit_u0")
    tiler = Tiler(array_placement(7, 4), leaves)
    with pytest.raises(TilerError, match="pad"):
        tiler.build()


def test_garbled_leaf_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x01garbage" * 20)
    with pytest.raises(Exception):
        read_leaf(path, "garbled")


@pytest.mark.kit
def test_missing_leaf_of_the_placement_fails(leaf_files):
    leaves = {name: read_leaf(path, name) for name, path in leaf_files.items() if name != "dac_unit_u5"}
    with pytest.raises(TilerError, match="dac_unit_u5"):
        Tiler(array_placement(7, 4), leaves)
