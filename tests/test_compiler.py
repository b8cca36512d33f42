"""Placement compiler tests."""

import pytest

from leida.layout.compiler import (PlacementError, centroid_errors, common_centroid_rows, dac_placement,
                                   pattern_table)


def test_every_unit_has_four_sub_units_and_no_centroid_error():
    placement = dac_placement(7, 4)
    assert (placement.rows, placement.columns) == (6, 9)
    errors = centroid_errors(placement, lambda column: 11.7 * column, lambda row: 6.1 * row)
    for unit, (dx, dy) in errors.items():
        print(f"unit {unit}: centroid error {dx:+.2e}, {dy:+.2e}")
        assert abs(dx) < 1e-9 and abs(dy) < 1e-9


def test_ring_of_dummies():
    placement = dac_placement(7, 4)
    border = [unit for row, column, unit in placement.cells()
              if row in (0, placement.rows - 1) or column in (0, placement.columns - 1)]
    assert len(border) == 26 and all(unit is None for unit in border)


def test_sub_units_spread_over_columns():
    rows = common_centroid_rows(7, 4)
    for unit in range(7):
        columns = {line.index(unit) for line in rows}
        assert len(columns) >= 2


def test_centroid_error_shows_an_uneven_pitch():
    # A wider last column moves the units that sit in it
    placement = dac_placement(7, 4)
    errors = centroid_errors(placement, lambda column: column + (0.5 if column == 7 else 0.0), lambda row: row)
    assert any(abs(dx) > 1e-3 for dx, _ in errors.values())


def test_odd_sub_units_refused():
    with pytest.raises(PlacementError, match="even"):
        common_centroid_rows(7, 3)


def test_no_units_refused():
    with pytest.raises(PlacementError):
        common_centroid_rows(0, 4)


def test_pattern_table_top_row_first():
    table = pattern_table(dac_placement(7, 4))
    assert table[0] == "D D D D D D D D D"
    assert table[-2] == "D 0 1 2 3 4 5 6 D"
