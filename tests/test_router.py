"""Channel router tests."""

import klayout.db as db
import pytest

from leida.cells.arrangement import Floorplan
from leida.layout.router import (SLOT_PITCH, STUB_WIDTH, TRACK_PITCH, Router, RouterError, read_leaf)
from leida.tech import (MET1, MET1_LABEL, MET1_PIN, MET2, MET2_LABEL, MET2_PIN, MET3, MET4, MET4_LABEL, MET4_PIN, VIA2,
                        VIA3)


def write_leaf(path, name, buses, width=20.0, label=(MET2_LABEL, MET2_PIN), pin=True):
    """A leaf of labelled metal2 buses: (net, y) pairs about a device block at y = 0."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(*MET1)).insert(db.DBox(0, -2, width, 2))
    for net, y in buses:
        box = db.DBox(0.5, y - 0.2, width - 0.5, y + 0.2)
        top.shapes(layout.layer(label[0][0], 20)).insert(box)
        if pin:
            top.shapes(layout.layer(*label[1])).insert(box)
        top.shapes(layout.layer(*label[0])).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))
    layout.write(str(path))
    return path


def leaves(tmp_path, table):
    return {name: read_leaf(write_leaf(tmp_path / f"{name}.gds", name, buses), name) for name, buses in table.items()}


def boxes(router, spec):
    region = db.Region(router.top.shapes(router.layer(spec)))
    return [polygon.bbox().to_dtype(router.layout.dbu) for polygon in region.each()]


def two_floors(tmp_path, pairs=(("a", "b"),)):
    table = {"low": [("a", 3.0), ("b", 3.8), ("a", -3.0), ("b", -3.8), ("vss", -4.6)],
             "high": [("a", -3.0), ("b", -3.8), ("vss", 3.0)]}
    plan = Floorplan("block", (("low",), ("high",)), ("vss",), pairs=pairs, wide=("vss",))
    return Router(plan, leaves(tmp_path, table)).build()


def test_leaf_pads_face_the_side_of_their_bus(tmp_path):
    leaf = read_leaf(write_leaf(tmp_path / "leaf.gds", "leaf", [("up", 3.0), ("down", -3.0)]), "leaf")
    print([(pad.net, pad.up) for pad in leaf.pads])
    assert {pad.net: pad.up for pad in leaf.pads} == {"up": True, "down": False}


def test_label_without_metal_under_it_fails(tmp_path):
    path = tmp_path / "leaf.gds"
    layout = db.Layout()
    top = layout.create_cell("leaf")
    top.shapes(layout.layer(*MET1)).insert(db.DBox(0, -2, 10, 2))
    top.shapes(layout.layer(*MET2_LABEL)).insert(db.DText("lost", db.DTrans(50.0, 50.0)))
    layout.write(str(path))
    with pytest.raises(RouterError, match="lost has no pin box"):
        read_leaf(path, "leaf")


def test_label_on_metal1_fails(tmp_path):
    path = write_leaf(tmp_path / "leaf.gds", "leaf", [("low", 3.0)], label=(MET1_LABEL, MET1_PIN))
    with pytest.raises(RouterError, match="not on metal2"):
        read_leaf(path, "leaf")


def test_leaf_without_labels_fails(tmp_path):
    path = write_leaf(tmp_path / "leaf.gds", "leaf", [])
    with pytest.raises(RouterError, match="no port labels"):
        read_leaf(path, "leaf")


def test_missing_leaf_gds_fails(tmp_path):
    with pytest.raises(RouterError, match="leaf GDS missing"):
        read_leaf(tmp_path / "absent.gds", "absent")


def test_every_pad_gets_a_stub_onto_a_track_of_its_net(tmp_path):
    router = two_floors(tmp_path)
    print(router.stubs)
    assert len(router.stubs) == 8
    for channel, pad, x in router.stubs:
        assert pad.box.left < x < pad.box.right
        assert pad.net in router.track_y[channel]
    assert boxes(router, VIA2) and boxes(router, VIA3) and boxes(router, MET3) and boxes(router, MET4)


def test_paired_nets_are_mirror_images(tmp_path):
    router = two_floors(tmp_path)
    stubs = {(channel, pad.net): x for channel, pad, x in router.stubs}
    print(stubs, router.trunks)
    assert stubs[(1, "a")] == pytest.approx(-stubs[(1, "b")])
    assert router.trunks["a"] == pytest.approx(-router.trunks["b"])


def test_stubs_of_one_channel_keep_their_spacing(tmp_path):
    router = two_floors(tmp_path)
    for channel in range(len(router.channel_nets)):
        placed = sorted((x - router.width(pad.net) / 2, x + router.width(pad.net) / 2)
                        for stub_channel, pad, x in router.stubs if stub_channel == channel)
        for (_, right), (left, _) in zip(placed, placed[1:]):
            assert left - right >= SLOT_PITCH - STUB_WIDTH - 1e-9


def test_tracks_of_a_channel_do_not_overlap(tmp_path):
    router = two_floors(tmp_path)
    for tracks in router.track_y:
        heights = sorted(tracks.items(), key=lambda item: item[1])
        print(heights)
        for (low_net, low), (high_net, high) in zip(heights, heights[1:]):
            gap = high - low - router.width(low_net) / 2 - router.width(high_net) / 2
            assert gap >= TRACK_PITCH - STUB_WIDTH - 1e-9


def test_every_net_is_labelled_on_its_track_and_only_the_port_pinned(tmp_path):
    router = two_floors(tmp_path)
    labels = {shape.text_string: shape.dtext for shape in router.top.shapes(router.layer(MET4_LABEL)).each()
              if shape.is_text()}
    pins = boxes(router, MET4_PIN)
    print(labels, pins)
    assert sorted(labels) == ["a", "b", "vss"]
    assert len(pins) == 1 and pins[0].contains(db.DPoint(labels["vss"].x, labels["vss"].y))
    for net, text in labels.items():
        assert any(abs(text.y - tracks[net]) < 1e-9 for tracks in router.track_y if net in tracks)


def test_net_that_reaches_one_pad_fails(tmp_path):
    table = {"low": [("a", 3.0), ("lonely", 3.8)], "high": [("a", -3.0)]}
    plan = Floorplan("block", (("low",), ("high",)), ())
    with pytest.raises(RouterError, match="lonely reaches one pad only"):
        Router(plan, leaves(tmp_path, table)).build()


def test_port_without_pad_fails(tmp_path):
    table = {"low": [("a", 3.0)], "high": [("a", -3.0)]}
    plan = Floorplan("block", (("low",), ("high",)), ("absent",))
    with pytest.raises(RouterError, match="port absent has no pad"):
        Router(plan, leaves(tmp_path, table)).build()


def test_floor_naming_an_unknown_leaf_fails(tmp_path):
    plan = Floorplan("block", (("low", "nowhere"),), ())
    with pytest.raises(RouterError, match="no leaf named nowhere"):
        Router(plan, leaves(tmp_path, {"low": [("a", 3.0)]}))


def test_leaf_placed_twice_fails(tmp_path):
    plan = Floorplan("block", (("low",), ("low",)), ())
    with pytest.raises(RouterError, match="placed twice"):
        Router(plan, leaves(tmp_path, {"low": [("a", 3.0)]}))


def test_too_many_buses_for_a_narrow_leaf_fail(tmp_path):
    buses = [(f"n{index}", 3.0 + 0.8 * index) for index in range(6)]
    table = {"low": buses, "high": [(net, -y) for net, y in buses]}
    plan = Floorplan("block", (("low",), ("high",)), ())
    narrow = {name: read_leaf(write_leaf(tmp_path / f"{name}.gds", name, rows, width=3.0), name)
              for name, rows in table.items()}
    with pytest.raises(RouterError, match="no free stub slot"):
        Router(plan, narrow).build()


@pytest.mark.parametrize("narrow_below", [True, False])
def test_narrow_leaf_is_served_first_from_either_side(tmp_path, narrow_below):
    # A 4 um leaf with three buses faces the same channel as a 30 um one whose pads would take the middle
    nets = ("a", "b", "c")
    sign = 1 if narrow_below else -1
    narrow = [(net, sign * (3.0 + 0.8 * index)) for index, net in enumerate(nets)]
    wide = [(net, -sign * (3.0 + 0.8 * index)) for index, net in enumerate(nets)]
    built = {"narrow": read_leaf(write_leaf(tmp_path / "narrow.gds", "narrow", narrow, width=4.0), "narrow"),
             "wide": read_leaf(write_leaf(tmp_path / "wide.gds", "wide", wide, width=30.0), "wide")}
    floors = (("narrow",), ("wide",)) if narrow_below else (("wide",), ("narrow",))
    router = Router(Floorplan("block", floors, ()), built).build()
    print([(pad.net, x) for _, pad, x in router.stubs])
    assert len(router.stubs) == 6
