"""Cell records."""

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

    @property
    def drawn(self):
        return self.leaves is not None
