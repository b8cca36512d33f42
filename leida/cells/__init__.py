"""Cell registry."""

from leida.cells import dac, opamp
from leida.cells.cell import LEAF_FOLDER, Cell, CellError, Leaf  # noqa: F401

_cells = {}


def register(cell):
    if cell.name in _cells:
        raise CellError(f"cell {cell.name} is registered twice")
    _cells[cell.name] = cell
    return cell


def unregister(name):
    if name not in _cells:
        raise CellError(f"no cell named {name}")
    del _cells[name]


def get(name):
    if name not in _cells:
        raise CellError(f"no cell named {name}, the registry holds {', '.join(_cells)}")
    return _cells[name]


def every():
    return list(_cells.values())


def present(sizes):
    """Each registered cell that the sizes hold, with its part of them."""
    found = []
    for cell in _cells.values():
        part = cell.part(sizes)
        if part is not None:
            found.append((cell, part))
    return found


# Register the project's cells
for _cell in (dac.UNIT, dac.ARRAY, opamp.CELL):
    register(_cell)
