"""Placement compiler tests."""

from dataclasses import replace

import pytest

from leida import cells
from leida.cells.dac import array_placement
from leida.cells.arrangement import (Placement, PlacementError, Spot, centroid_errors, common_centroid_rows,
                                     pattern_table)
from leida.layout.compiler import place
from tests.test_netlist import proving_sizes


def test_every_unit_has_four_sub_units_and_no_centroid_error():
    placement = array_placement(7, 4)
    assert (placement.rows, placement.columns) == (6, 9)
    errors = centroid_errors(placement, lambda column: 11.7 * column, lambda row: 6.1 * row)
    for unit, (dx, dy) in errors.items():
        print(f"unit {unit}: centroid error {dx:+.2e}, {dy:+.2e}")
        assert abs(dx) < 1e-9 and abs(dy) < 1e-9


def test_ring_of_dummies():
    placement = array_placement(7, 4)
    border = [spot for row, column, spot in placement.cells()
              if row in (0, placement.rows - 1) or column in (0, placement.columns - 1)]
    assert len(border) == 26 and all(spot.group is None and spot.leaf == "dac_dummy" for spot in border)
    assert len(placement.dummies()) == 26
    assert placement.counts()["dac_dummy"] == 26


def test_sub_units_spread_over_columns():
    rows = common_centroid_rows(7, 4)
    for unit in range(7):
        columns = {line.index(unit) for line in rows}
        assert len(columns) >= 2


def test_centroid_error_shows_an_uneven_pitch():
    # A wider last column moves the units that sit in it
    placement = array_placement(7, 4)
    errors = centroid_errors(placement, lambda column: column + (0.5 if column == 7 else 0.0), lambda row: row)
    assert any(abs(dx) > 1e-3 for dx, _ in errors.values())


def test_odd_sub_units_refused():
    with pytest.raises(PlacementError, match="even"):
        common_centroid_rows(7, 3)


def test_no_units_refused():
    with pytest.raises(PlacementError):
        common_centroid_rows(0, 4)


def test_pattern_table_top_row_first():
    table = pattern_table(array_placement(7, 4))
    assert table[0] == "D D D D D D D D D"
    assert table[-2] == "D 0 1 2 3 4 5 6 D"


def test_groups_and_their_nets():
    placement = array_placement(7, 4)
    groups = placement.groups()
    assert list(groups) == list(range(7))
    for unit, spots in groups.items():
        assert len(spots) == 4
        assert all(spot.leaf == f"dac_unit_u{unit}" and spot.nets["d"] == f"d{unit}" for spot in spots)


def test_place_checks_the_cell():
    cell = cells.get("dac_array")
    dac = proving_sizes().dac
    placement = place(cell, dac)
    print(f"{placement.cell}: {placement.rows} x {placement.columns}, leaves {', '.join(placement.leaves())}")
    assert placement.ports == cell.ports(dac)
    assert set(placement.leaves()) == {leaf.name for leaf in cell.leaves(dac)}


def test_place_refuses_a_single_leaf_cell():
    with pytest.raises(PlacementError, match="single leaf"):
        place(cells.get("dac_unit"), proving_sizes().dac)


def test_place_refuses_an_unknown_leaf_and_other_ports():
    cell = cells.get("dac_array")
    dac = proving_sizes().dac
    good = array_placement(7, 4)
    stray = Placement(cell="dac_array", grid=[[Spot("stray", {"vss": "vss"})] + good.grid[0][1:]] + good.grid[1:],
                      ports=good.ports, routing=good.routing)
    with pytest.raises(PlacementError, match="stray"):
        place(replace(cell, placement=lambda part: stray), dac)
    renamed = replace(good, ports=good.ports[:-1] + ("gnd",))
    with pytest.raises(PlacementError, match="ports"):
        place(replace(cell, placement=lambda part: renamed), dac)


def test_place_refuses_unequal_groups_in_both_orders():
    cell = cells.get("dac_array")
    dac = proving_sizes().dac
    good = array_placement(7, 4)
    for row, column in ((1, 1), (4, 7)):
        grid = [list(line) for line in good.grid]
        grid[row][column] = Spot("dac_dummy", {"vss": "vss"})
        short = replace(good, grid=grid)
        print(f"unit {good.grid[row][column].group} loses its sub-unit at row {row} column {column}")
        with pytest.raises(PlacementError, match="unequal"):
            place(replace(cell, placement=lambda part: short), dac)
        with pytest.raises(PlacementError, match="unequal"):
            centroid_errors(short, lambda column: column, lambda row: row)


def test_ragged_grid_refused():
    cell = cells.get("dac_array")
    good = array_placement(7, 4)
    ragged = replace(good, grid=good.grid[:-1] + [good.grid[-1][:-1]])
    with pytest.raises(PlacementError, match="rectangular"):
        place(replace(cell, placement=lambda part: ragged), proving_sizes().dac)
