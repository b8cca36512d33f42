"""Layout canvas."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


class CanvasError(RuntimeError):
    pass


@dataclass
class Leaf:
    """A drawn leaf, its box and the pads that its port labels mark."""
    name: str
    layout: db.Layout
    box: db.DBox
    pads: object = field(default_factory=dict)


def open_leaf(path, error=CanvasError):
    """A leaf's layout and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: leaf GDS missing")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def take_labels(path, layout, top, label_spec, pin_spec, error=CanvasError):
    """Each label of one layer with the pin box under it, the labels and pins then cleared from the cell."""
    label = layout.find_layer(*label_spec)
    if label is None:
        return []
    pin = layout.find_layer(*pin_spec)
    boxes = [shape.dbox for shape in top.shapes(pin).each() if shape.is_box()] if pin is not None else []
    found = []
    for shape in top.shapes(label).each():
        if not shape.is_text():
            continue
        text = shape.dtext
        point = db.DPoint(text.x, text.y)
        under = [box for box in boxes if box.contains(point)]
        if not under:
            raise error(f"{path}: label {text.string} has no pin box under it")
        found.append((text.string, under[0]))
    top.shapes(label).clear()
    if pin is not None:
        top.shapes(pin).clear()
    return found


class Canvas:
    """A top cell that places copies of leaves and draws boxes on kit layers."""

    def __init__(self, cell, leaves):
        self.leaves = leaves
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.copies = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, left, bottom, right, top):
        self.top.shapes(self.layer(spec)).insert(db.DBox(left, bottom, right, top))

    def leaf_cell(self, name):
        if name not in self.copies:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.leaves[name].layout.top_cell())
            self.copies[name] = cell
        return self.copies[name]

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
        return path
