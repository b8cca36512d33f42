"""Placement check of a cell."""

from leida.cells.arrangement import Floorplan, PlacementError


def place(cell, part):
    """The placement of a registered cell, checked against the cell's leaves and ports."""
    if cell.placement is None:
        raise PlacementError(f"{cell.name} is a single leaf and has no placement")
    placement = cell.placement(part)
    if placement.cell != cell.name:
        raise PlacementError(f"{cell.name}: the placement is named {placement.cell}")
    if tuple(placement.ports) != tuple(cell.ports(part)):
        raise PlacementError(f"{cell.name}: the placement's ports {' '.join(placement.ports)} differ from the "
                             f"cell's {' '.join(cell.ports(part))}")
    known = {leaf.name for leaf in cell.leaves(part)}
    if isinstance(placement, Floorplan):
        unknown = [name for name in placement.leaves() if name not in known]
        if unknown:
            raise PlacementError(f"{cell.name}: the floors use leaves {', '.join(unknown)} that the cell does not draw")
        return placement
    if not placement.grid or not placement.grid[0] or len({len(line) for line in placement.grid}) != 1:
        raise PlacementError(f"{cell.name}: the placement grid is empty or not rectangular")
    unknown = [name for name in placement.leaves() if name not in known]
    if unknown:
        raise PlacementError(f"{cell.name}: the placement uses leaves {', '.join(unknown)} that the cell does not draw")
    sizes = {group: len(spots) for group, spots in placement.groups().items()}
    if len(set(sizes.values())) > 1:
        raise PlacementError(f"{cell.name}: groups of unequal size {sizes}")
    return placement
