"""Wiring loop tests."""

from pathlib import Path

import pytest

from leida.flow import wiring as loop
from leida.netlist import wiring
from leida.outputs import Outputs

SCHEMATIC = (".subckt opamp inp inn outp outn vcm vdd vss\n"
             "XM1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=1\n.ends opamp\n")


def extraction(capacitors):
    lines = [".subckt opamp inp inn outp outn vcm vdd vss"]
    lines += [f"C{index} {first} {second} {value:g}" for index, (first, second, value) in enumerate(capacitors)]
    return "\n".join(lines + [".ends", ""])


class FakeDesign:
    name = "case"
    kit_path = Path("/nokit")

    def __init__(self, start):
        self.opamp = type("Opamp", (), {"wiring": start})()


@pytest.fixture
def flow(tmp_path, monkeypatch):
    """The loop with the sizing, drawing and Magic replaced by a list of extractions, one a pass."""
    outputs = Outputs(tmp_path / "build")
    outputs.netlist.mkdir(parents=True)
    (outputs.netlist / "opamp.spice").write_text(SCHEMATIC)
    used, extractions = [], []
    monkeypatch.setattr(loop.size, "size", lambda design, outputs, source, log, wiring: used.append(wiring) or "sizes")
    monkeypatch.setattr(loop.netlist, "write", lambda *args: None)
    monkeypatch.setattr(loop.layout, "build", lambda *args: None)
    monkeypatch.setattr(loop, "extract", lambda gds, cell, folder, kit: extraction(extractions.pop(0)))
    return outputs, used, extractions


def start_file(tmp_path, capacitors):
    path = tmp_path / "start.spice"
    wiring.write(capacitors, path, "a test")
    return path


BASE = [("outp", "d1", 100e-15), ("inp", "vss", 20e-15)]


def scaled(factor):
    return [("outp", "d1", 100e-15 * factor), ("inp", "vss", 20e-15)]


def test_start_that_holds_converges_in_one_pass(flow, tmp_path):
    outputs, used, extractions = flow
    start = start_file(tmp_path, BASE)
    extractions += [scaled(1.049)]
    loop.run(FakeDesign(start), outputs, "test")
    print(f"passes {len(used)}")
    assert used == [start]
    assert outputs.wiring.read_bytes() == start.read_bytes()


def test_node_just_past_the_tolerance_takes_another_pass(flow, tmp_path):
    outputs, used, extractions = flow
    start = start_file(tmp_path, BASE)
    extractions += [scaled(1.051), scaled(1.052)]
    loop.run(FakeDesign(start), outputs, "test")
    print(f"passes {len(used)}: {[path.name for path in used]}")
    assert len(used) == 2 and used[0] == start
    assert outputs.wiring.read_bytes() == used[1].read_bytes()
    assert loop.read(outputs.wiring)[0][2] == pytest.approx(105.1e-15, rel=1e-4)


def test_loop_stops_after_three_passes(flow, tmp_path):
    outputs, used, extractions = flow
    extractions += [scaled(1.2), scaled(1.5), scaled(2.0)]
    loop.run(FakeDesign(start_file(tmp_path, BASE)), outputs, "test")
    assert len(used) == loop.PASSES
    assert loop.read(outputs.wiring)[0][2] == pytest.approx(200e-15, rel=1e-4)


def test_design_without_wiring_sizes_bare_first(flow):
    outputs, used, extractions = flow
    extractions += [BASE, BASE]
    loop.run(FakeDesign(None), outputs, "test")
    assert used[0] is None and len(used) == 2


@pytest.mark.parametrize("old, new", [({"a": 2e-15}, {"a": 2.2e-15}), ({"a": 2.2e-15}, {"a": 2e-15})])
def test_move_is_against_the_used_value(old, new):
    change = loop.moves(old, new)["a"]
    print(f"{old} to {new}: {change:+.4f}")
    assert change == pytest.approx((new["a"] - old["a"]) / old["a"])


def test_small_node_moves_against_the_floor():
    assert loop.moves({"a": 1e-18}, {"a": 3e-18})["a"] == pytest.approx(2e-18 / loop.FLOOR_F)
    assert loop.moves({}, {"b": 2e-15})["b"] == pytest.approx(2.0)
    assert loop.moves({"b": 2e-15}, {})["b"] == pytest.approx(-1.0)


def test_totals_count_both_ends():
    found = loop.totals([("a", "b", 1e-15), ("a", "c", 2e-15)])
    assert found == pytest.approx({"a": 3e-15, "b": 1e-15, "c": 2e-15})


@pytest.mark.parametrize("text", ["", "* only a title\n", "CW0 outp d1 lots\n", "RW0 outp d1 1e-15\n",
                                  "CW0 outp 1e-15\n"])
def test_garbled_wiring_file_fails(tmp_path, text):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(loop.WiringLoopError) as caught:
        loop.read(path)
    print(f"refused: {caught.value}")


def test_missing_wiring_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.read(tmp_path / "absent.spice")


def test_node_shrinking_past_the_tolerance_takes_another_pass(flow, tmp_path):
    outputs, used, extractions = flow
    extractions += [scaled(0.949), scaled(0.948)]
    loop.run(FakeDesign(start_file(tmp_path, BASE)), outputs, "test")
    assert len(used) == 2


def test_third_pass_sizes_with_the_envelope_of_two_alternating_layouts(flow, tmp_path):
    outputs, used, extractions = flow
    first, second = scaled(1.3), [("outp", "d1", 100e-15), ("inp", "vss", 30e-15)]
    extractions += [first, second, first]
    loop.run(FakeDesign(start_file(tmp_path, BASE)), outputs, "test")
    print(f"passes {[path.name for path in used[1:]]}")
    assert len(used) == 3 and loop.is_envelope(used[2])
    assert sorted(loop.read(used[2])) == [("d1", "outp", pytest.approx(130e-15)), ("inp", "vss", pytest.approx(30e-15))]
    assert outputs.wiring.read_bytes() == used[2].read_bytes()


def test_start_from_an_envelope_holds_a_layout_under_it(flow, tmp_path):
    outputs, used, extractions = flow
    start = tmp_path / "envelope.spice"
    loop.wiring.write(scaled(1.3), start, "a test")
    start.write_text(loop.ENVELOPE + "\n" + start.read_text())
    extractions += [BASE]
    loop.run(FakeDesign(start), outputs, "test")
    assert used == [start]
    assert outputs.wiring.read_bytes() == start.read_bytes()


def test_envelope_holds_no_growth_past_it(flow, tmp_path):
    outputs, used, extractions = flow
    start = tmp_path / "envelope.spice"
    loop.wiring.write(BASE, start, "a test")
    start.write_text(loop.ENVELOPE + "\n" + start.read_text())
    extractions += [scaled(1.051), scaled(1.051)]
    loop.run(FakeDesign(start), outputs, "test")
    assert len(used) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_envelope_takes_the_larger_of_each_capacitor_in_either_order(order):
    one = [("a", "b", 1e-15), ("c", "d", 4e-15)]
    other = [("b", "a", 2e-15), ("c", "e", 3e-15)]
    found = loop.envelope(*[one, other][::order])
    print(found)
    assert found == [("a", "b", 2e-15), ("c", "d", 4e-15), ("c", "e", 3e-15)]
