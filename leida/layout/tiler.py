"""DAC array tiler."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from leida.layout.compiler import centroid_errors

# SKY130 GDS layers
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
PSDM = (94, 20)

# Pitches and clearances in um
GAP = 0.5
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.5
VIA1_SIZE = 0.15
VIA2_SIZE = 0.2
BUS_WIDTH = 0.4
BUS_PITCH = 0.8
RING_WIDTH = 0.5
RING_CLEARANCE = 1.0
CONTACT_PITCH = 0.5
CHANNEL_CLEARANCE = 1.0
PAD_MARGIN = 0.13
GRID = 0.005

UNIT_PADS = ("d", "db", "iop", "ion", "vbias", "vss")
TOP_NETS = ("vbias", "iop", "ion")


class TilerError(RuntimeError):
    pass


@dataclass
class Leaf:
    name: str
    layout: db.Layout
    box: db.DBox
    pads: dict = field(default_factory=dict)


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def read_leaf(path, name):
    """Read a leaf, keep its pads and drop its labels."""
    path = Path(path)
    if not path.is_file():
        raise TilerError(f"{path}: leaf GDS missing")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TilerError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    label = layout.find_layer(*MET1_LABEL)
    pin = layout.find_layer(*MET1_PIN)
    if label is None or pin is None:
        raise TilerError(f"{path}: no port labels on metal1")

    # Pair each label with the pin box under it
    boxes = [shape.dbox for shape in top.shapes(pin).each() if shape.is_box()]
    pads = {}
    for shape in top.shapes(label).each():
        if not shape.is_text():
            continue
        text = shape.dtext
        point = db.DPoint(text.x, text.y)
        under = [box for box in boxes if box.contains(point)]
        if not under:
            raise TilerError(f"{path}: label {text.string} has no pin box under it")
        pads[text.string] = under[0]
    top.shapes(label).clear()
    top.shapes(pin).clear()
    return Leaf(name=name, layout=layout, box=top.dbbox(), pads=pads)


class ArrayTiler:
    def __init__(self, placement, leaves, cell_of, name="dac_array"):
        self.placement = placement
        self.leaves = leaves
        self.cell_of = cell_of
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.copies = {}
        self.origins = {}
        self.tracks = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, left, bottom, right, top):
        self.top.shapes(self.layer(spec)).insert(db.DBox(left, bottom, right, top))

    def square(self, spec, x, y, size):
        half = size / 2.0
        self.box(spec, x - half, y - half, x + half, y + half)

    def label(self, spec_label, spec_pin, name, box):
        self.top.shapes(self.layer(spec_pin)).insert(box)
        self.top.shapes(self.layer(spec_label)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))

    def leaf_cell(self, name):
        if name not in self.copies:
            if name not in self.leaves:
                raise TilerError(f"no leaf named {name}")
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.leaves[name].layout.top_cell())
            self.copies[name] = cell
        return self.copies[name]

    def place(self):
        """Place every leaf on a grid sized by the largest leaf in each row and column."""
        widths = [0.0] * self.placement.columns
        heights = [0.0] * self.placement.rows
        for row, column, unit in self.placement.cells():
            box = self.leaves[self.cell_of(unit)].box
            widths[column] = max(widths[column], box.width())
            heights[row] = max(heights[row], box.height())
        self.column_x = [snap(sum(widths[:index]) + GAP * index) for index in range(len(widths))]
        self.row_y = [snap(sum(heights[:index]) + GAP * index) for index in range(len(heights))]
        self.width = self.column_x[-1] + widths[-1]
        self.height = self.row_y[-1] + heights[-1]
        margin = RING_CLEARANCE + RING_WIDTH
        self.ring_box = db.DBox(-margin, -margin, self.width + margin, self.height + margin)

        for row, column, unit in self.placement.cells():
            leaf = self.leaves[self.cell_of(unit)]
            dx = snap(self.column_x[column] - leaf.box.left)
            dy = snap(self.row_y[row] - leaf.box.bottom)
            self.origins[(row, column)] = (dx, dy)
            cell = self.leaf_cell(leaf.name)
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))

    def pad(self, row, column, net):
        leaf = self.leaves[self.cell_of(self.placement.grid[row][column])]
        if net not in leaf.pads:
            raise TilerError(f"leaf {leaf.name} has no pad {net}")
        dx, dy = self.origins[(row, column)]
        return leaf.pads[net].moved(db.DVector(dx, dy))

    def assign_tracks(self):
        """Give every net of each column a vertical metal2 track over its pads."""
        unit_leaf = next(self.leaves[self.cell_of(unit)] for _, _, unit in self.placement.cells()
                         if unit is not None)
        pads = unit_leaf.pads
        missing = [net for net in UNIT_PADS if net not in pads]
        if missing:
            raise TilerError(f"leaf {unit_leaf.name} lacks pads {', '.join(missing)}")
        zone_left = max(pads["d"].left, pads["db"].left) + PAD_MARGIN + TRACK_WIDTH / 2
        zone_right = min(pads["d"].right, pads["db"].right) - PAD_MARGIN - TRACK_WIDTH / 2
        slots = []
        x = zone_left
        while x <= zone_right + 1e-9:
            slots.append(snap(x))
            x += TRACK_PITCH
        fixed = {"iop": snap(pads["iop"].center().x), "ion": snap(pads["ion"].center().x)}

        # Find free places for the wide pads beyond the slots
        taken = slots + list(fixed.values())
        for net in ("vbias", "vss"):
            x = slots[-1] + TRACK_PITCH
            pad = pads[net]
            while True:
                inside = pad.left + PAD_MARGIN + TRACK_WIDTH / 2 <= x <= pad.right - PAD_MARGIN - TRACK_WIDTH / 2
                clear = all(abs(x - other) >= TRACK_PITCH - 1e-9 for other in taken)
                if inside and clear:
                    break
                x += 0.05
                if x > pad.right:
                    raise TilerError(f"no room for the {net} track on its pad")
            fixed[net] = snap(x)
            taken.append(fixed[net])

        # Assign per column, relative to the leaf box
        offset = unit_leaf.box.left
        for column in range(self.placement.columns):
            units = []
            for row in range(self.placement.rows):
                unit = self.placement.grid[row][column]
                if unit is not None and unit not in units:
                    units.append(unit)
            if 2 * len(units) > len(slots):
                raise TilerError(f"column {column} needs {2 * len(units)} tracks, the pads hold {len(slots)}")
            base = self.column_x[column] - offset
            tracks = {"vss": base + fixed["vss"]}
            if units:
                for net in ("iop", "ion", "vbias"):
                    tracks[net] = base + fixed[net]
                for index, unit in enumerate(units):
                    tracks[f"d{unit}"] = base + slots[2 * index]
                    tracks[f"db{unit}"] = base + slots[2 * index + 1]
            self.tracks[column] = {net: snap(x) for net, x in tracks.items()}

    def connect(self):
        """Drop a via from each pad to its track."""
        for row, column, unit in self.placement.cells():
            nets = {"vss": "vss"}
            if unit is not None:
                nets.update({"iop": "iop", "ion": "ion", "vbias": "vbias", "d": f"d{unit}", "db": f"db{unit}"})
            for pad_name, net in nets.items():
                pad = self.pad(row, column, pad_name)
                x = self.tracks[column][net]
                half = VIA1_SIZE / 2 + 0.055
                if not (pad.left + half <= x <= pad.right - half):
                    raise TilerError(f"track {net} at x {x:.3f} misses the {pad_name} pad of row {row} column {column}")
                self.square(VIA1, x, pad.center().y, VIA1_SIZE)

    def ring(self):
        """Draw the p-tap guard ring around the whole array."""
        left, bottom = self.ring_box.left, self.ring_box.bottom
        right, top = self.ring_box.right, self.ring_box.top
        sides = [
            db.DBox(left, bottom, right, bottom + RING_WIDTH),
            db.DBox(left, top - RING_WIDTH, right, top),
            db.DBox(left, bottom, left + RING_WIDTH, top),
            db.DBox(right - RING_WIDTH, bottom, right, top),
        ]
        for side in sides:
            for spec in (TAP, LI, MET1):
                self.top.shapes(self.layer(spec)).insert(side)
            self.top.shapes(self.layer(PSDM)).insert(side.enlarged(0.125, 0.125))

        # Contact the ring along each side, clear of the corners
        middle = RING_WIDTH / 2
        for x in self.contact_steps(left + RING_WIDTH, right - RING_WIDTH):
            for y in (bottom + middle, top - middle):
                self.square(LICON, x, y, 0.17)
                self.square(MCON, x, y, 0.17)
        for y in self.contact_steps(bottom + RING_WIDTH, top - RING_WIDTH):
            for x in (left + middle, right - middle):
                self.square(LICON, x, y, 0.17)
                self.square(MCON, x, y, 0.17)

    @staticmethod
    def contact_steps(start, end):
        count = int((end - start - 0.3) / CONTACT_PITCH) + 1
        first = (start + end) / 2 - (count - 1) * CONTACT_PITCH / 2
        return [snap(first + index * CONTACT_PITCH) for index in range(count)]

    def wire(self):
        """Run the tracks, the buses below and above the ring, and the ground straps."""
        ring = self.ring_box
        half = TRACK_WIDTH / 2
        bus_names = [f"d{unit}" for unit in range(self.placement.units)]
        bus_names += [f"db{unit}" for unit in range(self.placement.units)]
        low = {name: snap(ring.bottom - CHANNEL_CLEARANCE - BUS_WIDTH / 2 - BUS_PITCH * index)
               for index, name in enumerate(bus_names)}
        high = {name: snap(ring.top + CHANNEL_CLEARANCE + BUS_WIDTH / 2 + BUS_PITCH * index)
                for index, name in enumerate(TOP_NETS)}
        reach = {name: [] for name in list(low) + list(high)}
        ring_middle_low = ring.bottom + RING_WIDTH / 2
        ring_middle_high = ring.top - RING_WIDTH / 2

        for column, tracks in self.tracks.items():
            for net, x in tracks.items():
                if net == "vss":
                    end = VIA1_SIZE / 2 + 0.1
                    self.box(MET2, x - half, ring_middle_low - end, x + half, ring_middle_high + end)
                    self.square(VIA1, x, ring_middle_low, VIA1_SIZE)
                    self.square(VIA1, x, ring_middle_high, VIA1_SIZE)
                elif net in high:
                    y = high[net]
                    self.box(MET2, x - half, 0.0, x + half, y + 0.25)
                    self.square(VIA2, x, y, VIA2_SIZE)
                    reach[net].append(x)
                else:
                    y = low[net]
                    self.box(MET2, x - half, y - 0.25, x + half, self.height)
                    self.square(VIA2, x, y, VIA2_SIZE)
                    reach[net].append(x)

        # Draw each bus from the label end to its last track
        start = ring.left - 2.0
        for net, y in list(low.items()) + list(high.items()):
            if not reach[net]:
                raise TilerError(f"net {net} has no track")
            end = max(reach[net]) + 0.3
            self.box(MET3, start, y - BUS_WIDTH / 2, end, y + BUS_WIDTH / 2)
            self.label(MET3_LABEL, MET3_PIN, net, db.DBox(start, y - BUS_WIDTH / 2, start + 1.0, y + BUS_WIDTH / 2))
        self.label(MET1_LABEL, MET1_PIN, "vss",
                   db.DBox(ring.left, ring.bottom, ring.left + 1.0, ring.bottom + RING_WIDTH))

    def centroids(self):
        box = next(iter(self.leaves.values())).box
        return centroid_errors(self.placement,
                               lambda column: self.column_x[column] + box.width() / 2,
                               lambda row: self.row_y[row] + box.height() / 2)

    def build(self):
        self.place()
        self.assign_tracks()
        self.connect()
        self.ring()
        self.wire()
        return self

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
        return path
