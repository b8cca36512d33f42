"""Placement compiler."""

from dataclasses import dataclass


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    grid: list            # rows bottom to top, each a list of unit numbers, None for a dummy
    units: int
    subunits: int

    @property
    def rows(self):
        return len(self.grid)

    @property
    def columns(self):
        return len(self.grid[0])

    def cells(self):
        for row, line in enumerate(self.grid):
            for column, unit in enumerate(line):
                yield row, column, unit


def common_centroid_rows(units, subunits):
    """Rows of unit numbers whose every unit has its centroid at the array centre.

    Rows come in point-symmetric pairs: row r and row subunits-1-r hold the same
    sequence reversed, and each pair shifts the sequence by three places so that
    a unit's sub-units land in different columns.
    """
    if units < 1:
        raise PlacementError(f"units must be 1 or more, got {units}")
    if subunits < 2 or subunits % 2:
        raise PlacementError(f"a common centroid needs an even number of sub-units, got {subunits}")
    rows = [None] * subunits
    for pair in range(subunits // 2):
        sequence = [(column + 3 * pair) % units for column in range(units)]
        rows[pair] = sequence
        rows[subunits - 1 - pair] = list(reversed(sequence))
    return rows


def dac_placement(units, subunits):
    """The unit rows inside one ring of dummies."""
    core = common_centroid_rows(units, subunits)
    width = units + 2
    grid = [[None] * width]
    for line in core:
        grid.append([None] + line + [None])
    grid.append([None] * width)
    return Placement(grid=grid, units=units, subunits=subunits)


def centroid_errors(placement, x_of, y_of):
    """Each unit's centroid against the centre of all unit sub-units, in the units of x_of and y_of."""
    spots = {unit: [] for unit in range(placement.units)}
    for row, column, unit in placement.cells():
        if unit is not None:
            spots[unit].append((x_of(column), y_of(row)))
    every = [spot for unit_spots in spots.values() for spot in unit_spots]
    centre_x = sum(x for x, _ in every) / len(every)
    centre_y = sum(y for _, y in every) / len(every)
    errors = {}
    for unit, unit_spots in spots.items():
        if len(unit_spots) != placement.subunits:
            raise PlacementError(f"unit {unit} has {len(unit_spots)} sub-units, expected {placement.subunits}")
        x = sum(x for x, _ in unit_spots) / len(unit_spots)
        y = sum(y for _, y in unit_spots) / len(unit_spots)
        errors[unit] = (x - centre_x, y - centre_y)
    return errors


def pattern_table(placement):
    """The pattern as text rows, top row first, D for a dummy."""
    return [" ".join("D" if unit is None else str(unit) for unit in line) for line in reversed(placement.grid)]
