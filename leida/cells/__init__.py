"""Cell registry."""

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

LEAF_FOLDER = Path(__file__).resolve().parents[2] / "layout" / "leaf"


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Leaf:
    """One Magic run: the generator script and the parameters it reads."""
    name: str
    generator: Path
    parameters: dict


@dataclass(frozen=True)
class Cell:
    """A cell of the library.

    part takes the cell's own record out of the sizes, or None when the design has no such block.
    The other callables take that record. A cell with no leaves is not drawn yet, and a drawn cell
    with no placement is its single leaf, named as the cell.
    """
    name: str
    part: Callable
    ports: Callable
    title: Callable
    schematic: Callable
    includes: tuple = ()
    leaves: Callable | None = None
    placement: Callable | None = None
    datasheet: Callable | None = None
    schematic_uses_placement: bool = True

    @property
    def drawn(self):
        return self.leaves is not None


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
from leida.cells import dac, opamp  # noqa: E402,F401
