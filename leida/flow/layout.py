"""Layout step."""

import shutil

from leida import cells
from leida.cells.arrangement import Floorplan, pattern_table
from leida.cells.cell import CellError
from leida.layout import router
from leida.layout.compiler import place
from leida.layout.leaves import build_leaves
from leida.layout.render import render
from leida.layout.tiler import Tiler, read_leaf


def drawn(sizes, names=None):
    """Every drawn cell that the sizes hold, or those named, with its part of them."""
    found = [(cell, part) for cell, part in cells.present(sizes) if cell.drawn]
    if names is None:
        return found
    unknown = sorted(set(names) - {cell.name for cell, _ in found})
    if unknown:
        raise CellError(f"no drawn cell named {', '.join(unknown)} in the sizes, which draw "
                        f"{', '.join(cell.name for cell, _ in found)}")
    return [(cell, part) for cell, part in found if cell.name in names]


def leaves_of(sizes, names=None):
    """The leaves of every drawn cell, or of those named, each once."""
    leaves = {}
    for cell, part in drawn(sizes, names):
        for leaf in cell.leaves(part):
            if leaf.name in leaves and leaves[leaf.name] != leaf:
                raise CellError(f"leaf {leaf.name} of {cell.name} is drawn elsewhere with other parameters")
            leaves[leaf.name] = leaf
    return list(leaves.values())


def build(sizes, design, outputs, source, log=print, names=None):
    """Draw the leaves, tile every array and write each drawn cell's GDS and datasheet.

    names limits the drawing to those cells, and every other cell keeps what was built before.
    """
    paths = build_leaves(leaves_of(sizes, names), design.kit_path, outputs.leaf, source, log)
    outputs.gds.mkdir(parents=True, exist_ok=True)
    written = {}
    for cell, part in drawn(sizes, names):
        target = outputs.gds / f"{cell.name}.gds"

        # Copy a single-leaf cell as drawn
        if cell.placement is None:
            names = [leaf.name for leaf in cell.leaves(part)]
            if names != [cell.name]:
                raise CellError(f"{cell.name} has no placement, so it must be one leaf named {cell.name}, "
                                f"not {', '.join(names)}")
            shutil.copyfile(paths[cell.name], target)
            log(f"layout: wrote {outputs.shown(target)}")
            written[cell.name] = target
            continue

        # Stack and route the floors of a block, or tile an array
        placement = place(cell, part)
        if isinstance(placement, Floorplan):
            drawing = router.Router(placement, {name: router.read_leaf(paths[name], name)
                                                for name in placement.leaves()}).build()
        else:
            drawing = Tiler(placement, {name: read_leaf(paths[name], name) for name in placement.leaves()}).build()
        log(f"layout: wrote {outputs.shown(drawing.write(target))}")
        written[cell.name] = target
        if isinstance(placement, Floorplan):
            log(f"layout: drew {outputs.shown(render(target, target.with_suffix('.png')))}")
        else:
            for row in pattern_table(placement):
                log(f"layout: {cell.name} pattern {row}")

        # Record what the drawing gave
        if cell.datasheet is not None:
            sheet = outputs.datasheet(cell.name)
            sheet.write_text(cell.datasheet(part, placement, drawing, design.name))
            log(f"layout: wrote {outputs.shown(sheet)}")
    return written
