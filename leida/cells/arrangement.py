"""Arrangement of a cell's leaves."""

from collections import Counter
from dataclasses import dataclass, field


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Spot:
    """One leaf of an array: its cell, the net on each of its pads and the group it belongs to."""
    leaf: str
    nets: dict
    group: int | None = None


@dataclass(frozen=True)
class Routing:
    """How the tiler wires an array.

    Every column gets a vertical track for each net on its pads. Slot pads span the column and
    take one track per group, centred pads take their track at the pad centre, side pads at the
    first free place past the slots. The ring net is strapped to the guard ring, the other nets
    run to buses below or above the ring.
    """
    ring_net: str
    slot_pads: tuple
    centred_pads: tuple
    side_pads: tuple
    below: tuple
    above: tuple


@dataclass(frozen=True)
class Placement:
    cell: str
    grid: list            # rows bottom to top, each a list of spots
    ports: tuple
    routing: Routing = field(default=None)

    @property
    def rows(self):
        return len(self.grid)

    @property
    def columns(self):
        return len(self.grid[0])

    def cells(self):
        for row, line in enumerate(self.grid):
            for column, spot in enumerate(line):
                yield row, column, spot

    def leaves(self):
        """Leaf names in the order they first appear."""
        return list(dict.fromkeys(spot.leaf for _, _, spot in self.cells()))

    def groups(self):
        """Each group's spots in grid order, groups in ascending order."""
        spots = {}
        for _, _, spot in self.cells():
            if spot.group is not None:
                spots.setdefault(spot.group, []).append(spot)
        return dict(sorted(spots.items()))

    def dummies(self):
        return [spot for _, _, spot in self.cells() if spot.group is None]

    def counts(self):
        return Counter(spot.leaf for _, _, spot in self.cells())


@dataclass(frozen=True)
class Floorplan:
    """Leaves in floors, bottom floor first, each floor's leaves left to right and centred on x = 0.

    pairs are nets routed as mirror images about x = 0, and wide nets carry supply current on
    wide stubs, tracks and trunks with a row of cuts at every via.
    """
    cell: str
    floors: tuple
    ports: tuple
    pairs: tuple = ()
    wide: tuple = ()

    def leaves(self):
        return [name for floor in self.floors for name in floor]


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


def ring_of_dummies(core, dummy):
    """The core rows inside one ring of dummy spots."""
    width = len(core[0]) + 2
    grid = [[dummy] * width]
    for line in core:
        grid.append([dummy] + list(line) + [dummy])
    grid.append([dummy] * width)
    return grid


def centroid_errors(placement, x_of, y_of):
    """Each group's centroid against the centre of every grouped spot, in the units of x_of and y_of."""
    spots = {}
    for row, column, spot in placement.cells():
        if spot.group is not None:
            spots.setdefault(spot.group, []).append((x_of(column), y_of(row)))
    if not spots:
        raise PlacementError(f"{placement.cell}: no grouped spots")
    sizes = {len(group_spots) for group_spots in spots.values()}
    if len(sizes) != 1:
        raise PlacementError(f"{placement.cell}: groups of unequal size, "
                             + ", ".join(f"{group} has {len(found)}" for group, found in sorted(spots.items())))
    every = [spot for group_spots in spots.values() for spot in group_spots]
    centre_x = sum(x for x, _ in every) / len(every)
    centre_y = sum(y for _, y in every) / len(every)
    errors = {}
    for group, group_spots in sorted(spots.items()):
        x = sum(x for x, _ in group_spots) / len(group_spots)
        y = sum(y for _, y in group_spots) / len(group_spots)
        errors[group] = (x - centre_x, y - centre_y)
    return errors


def pattern_table(placement):
    """The pattern as text rows, top row first, D for a dummy."""
    return [" ".join("D" if spot.group is None else str(spot.group) for spot in line)
            for line in reversed(placement.grid)]
