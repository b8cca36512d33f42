"""Array tiler."""

import klayout.db as db

from leida.cells.arrangement import centroid_errors
from leida.layout.canvas import Canvas, CanvasError, Leaf, open_leaf, take_labels
from leida.tech import (LI, LICON, LICON_SIZE, MCON, MCON_SIZE, MET1, MET1_LABEL, MET1_PIN, MET2, MET3, MET3_LABEL,
                        MET3_PIN, PSDM, PSDM_TAP_ENCLOSURE, TAP, VIA1, VIA1_MET1_ENCLOSURE, VIA1_SIZE, VIA2, VIA2_SIZE,
                        snap)

# Pitches and clearances of the array in um
GAP = 0.5
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.5
BUS_WIDTH = 0.4
BUS_PITCH = 0.8
RING_WIDTH = 0.5
RING_CLEARANCE = 1.0
CONTACT_PITCH = 0.5
CHANNEL_CLEARANCE = 1.0
PAD_MARGIN = 0.13
SIDE_STEP = 0.05


class TilerError(CanvasError):
    pass


def read_leaf(path, name):
    """Read a leaf, keep its pads and drop its labels."""
    layout, top = open_leaf(path, TilerError)
    labels = take_labels(path, layout, top, MET1_LABEL, MET1_PIN, TilerError)
    if not labels:
        raise TilerError(f"{path}: no port labels on metal1")
    return Leaf(name=name, layout=layout, box=top.dbbox(), pads=dict(labels))


class Tiler(Canvas):
    """Tiles a placement's leaves on a grid, wires every column to its buses and rings the array."""

    def __init__(self, placement, leaves):
        super().__init__(placement.cell, leaves)
        self.placement = placement
        self.routing = placement.routing
        self.origins = {}
        self.tracks = {}
        if self.routing is None:
            raise TilerError(f"{placement.cell}: the placement gives no routing")
        missing = [name for name in placement.leaves() if name not in leaves]
        if missing:
            raise TilerError(f"no leaf named {', '.join(missing)}")

    def square(self, spec, x, y, size):
        half = size / 2.0
        self.box(spec, x - half, y - half, x + half, y + half)

    def label(self, spec_label, spec_pin, name, box):
        self.top.shapes(self.layer(spec_pin)).insert(box)
        self.top.shapes(self.layer(spec_label)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))

    def spot_leaf(self, row, column):
        return self.leaves[self.placement.grid[row][column].leaf]

    def place(self):
        """Place every leaf on a grid sized by the largest leaf in each row and column."""
        widths = [0.0] * self.placement.columns
        heights = [0.0] * self.placement.rows
        for row, column, spot in self.placement.cells():
            box = self.leaves[spot.leaf].box
            widths[column] = max(widths[column], box.width())
            heights[row] = max(heights[row], box.height())
        self.column_x = [snap(sum(widths[:index]) + GAP * index) for index in range(len(widths))]
        self.row_y = [snap(sum(heights[:index]) + GAP * index) for index in range(len(heights))]
        self.width = self.column_x[-1] + widths[-1]
        self.height = self.row_y[-1] + heights[-1]
        margin = RING_CLEARANCE + RING_WIDTH
        self.ring_box = db.DBox(-margin, -margin, self.width + margin, self.height + margin)

        for row, column, spot in self.placement.cells():
            leaf = self.leaves[spot.leaf]
            dx = snap(self.column_x[column] - leaf.box.left)
            dy = snap(self.row_y[row] - leaf.box.bottom)
            self.origins[(row, column)] = (dx, dy)
            cell = self.leaf_cell(leaf.name)
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))

    def pad(self, row, column, name):
        leaf = self.spot_leaf(row, column)
        if name not in leaf.pads:
            raise TilerError(f"leaf {leaf.name} has no pad {name}")
        dx, dy = self.origins[(row, column)]
        return leaf.pads[name].moved(db.DVector(dx, dy))

    def assign_tracks(self):
        """Give every net of each column a vertical metal2 track over its pads."""
        routing = self.routing
        grouped = next((spot for _, _, spot in self.placement.cells() if spot.group is not None), None)
        if grouped is None:
            raise TilerError(f"{self.placement.cell}: no grouped spot to take the track zone from")
        leaf = self.leaves[grouped.leaf]
        pads = leaf.pads
        missing = [name for name in routing.slot_pads + routing.centred_pads + routing.side_pads if name not in pads]
        if missing:
            raise TilerError(f"leaf {leaf.name} lacks pads {', '.join(missing)}")

        # Find the slots that every slot pad spans
        zone_left = max(pads[name].left for name in routing.slot_pads) + PAD_MARGIN + TRACK_WIDTH / 2
        zone_right = min(pads[name].right for name in routing.slot_pads) - PAD_MARGIN - TRACK_WIDTH / 2
        slots = []
        x = zone_left
        while x <= zone_right + 1e-9:
            slots.append(snap(x))
            x += TRACK_PITCH
        if not slots:
            raise TilerError(f"leaf {leaf.name}: the slot pads leave no room for a track")
        fixed = {name: snap(pads[name].center().x) for name in routing.centred_pads}

        # Find free places for the side pads beyond the slots
        taken = slots + list(fixed.values())
        for name in routing.side_pads:
            x = slots[-1] + TRACK_PITCH
            pad = pads[name]
            while True:
                inside = pad.left + PAD_MARGIN + TRACK_WIDTH / 2 <= x <= pad.right - PAD_MARGIN - TRACK_WIDTH / 2
                clear = all(abs(x - other) >= TRACK_PITCH - 1e-9 for other in taken)
                if inside and clear:
                    break
                x += SIDE_STEP
                if x > pad.right:
                    raise TilerError(f"no room for the {name} track on its pad")
            fixed[name] = snap(x)
            taken.append(fixed[name])

        # Assign per column, relative to the leaf box, the ring net first
        offset = leaf.box.left
        shared = [routing.ring_net] + [name for name in routing.centred_pads + routing.side_pads
                                       if name != routing.ring_net]
        for column in range(self.placement.columns):
            spots = [self.placement.grid[row][column] for row in range(self.placement.rows)]
            groups = []
            for spot in spots:
                if spot.group is not None and spot.group not in [group for group, _ in groups]:
                    groups.append((spot.group, spot))
            if len(routing.slot_pads) * len(groups) > len(slots):
                raise TilerError(f"column {column} needs {len(routing.slot_pads) * len(groups)} tracks, "
                                 f"the pads hold {len(slots)}")
            base = self.column_x[column] - offset
            tracks = {}
            for name in shared:
                nets = {spot.nets[name] for spot in spots if name in spot.nets}
                if len(nets) > 1:
                    raise TilerError(f"column {column}: pad {name} carries {', '.join(sorted(nets))}")
                if nets:
                    tracks[nets.pop()] = base + fixed[name]
            for index, (_, spot) in enumerate(groups):
                for slot, name in enumerate(routing.slot_pads):
                    tracks[spot.nets[name]] = base + slots[len(routing.slot_pads) * index + slot]
            self.tracks[column] = {net: snap(x) for net, x in tracks.items()}

    def connect(self):
        """Drop a via from each pad to its track."""
        for row, column, spot in self.placement.cells():
            for pad_name, net in spot.nets.items():
                pad = self.pad(row, column, pad_name)
                if net not in self.tracks[column]:
                    raise TilerError(f"net {net} has no track in column {column}")
                x = self.tracks[column][net]
                half = VIA1_SIZE / 2 + VIA1_MET1_ENCLOSURE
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
            self.top.shapes(self.layer(PSDM)).insert(side.enlarged(PSDM_TAP_ENCLOSURE, PSDM_TAP_ENCLOSURE))

        # Contact the ring along each side, clear of the corners
        middle = RING_WIDTH / 2
        for x in self.contact_steps(left + RING_WIDTH, right - RING_WIDTH):
            for y in (bottom + middle, top - middle):
                self.square(LICON, x, y, LICON_SIZE)
                self.square(MCON, x, y, MCON_SIZE)
        for y in self.contact_steps(bottom + RING_WIDTH, top - RING_WIDTH):
            for x in (left + middle, right - middle):
                self.square(LICON, x, y, LICON_SIZE)
                self.square(MCON, x, y, MCON_SIZE)

    @staticmethod
    def contact_steps(start, end):
        count = int((end - start - 0.3) / CONTACT_PITCH) + 1
        first = (start + end) / 2 - (count - 1) * CONTACT_PITCH / 2
        return [snap(first + index * CONTACT_PITCH) for index in range(count)]

    def wire(self):
        """Run the tracks, the buses below and above the ring, and the ground straps."""
        ring = self.ring_box
        half = TRACK_WIDTH / 2
        low = {name: snap(ring.bottom - CHANNEL_CLEARANCE - BUS_WIDTH / 2 - BUS_PITCH * index)
               for index, name in enumerate(self.routing.below)}
        high = {name: snap(ring.top + CHANNEL_CLEARANCE + BUS_WIDTH / 2 + BUS_PITCH * index)
                for index, name in enumerate(self.routing.above)}
        reach = {name: [] for name in list(low) + list(high)}
        ring_middle_low = ring.bottom + RING_WIDTH / 2
        ring_middle_high = ring.top - RING_WIDTH / 2

        for column, tracks in self.tracks.items():
            for net, x in tracks.items():
                if net == self.routing.ring_net:
                    end = VIA1_SIZE / 2 + 0.1
                    self.box(MET2, x - half, ring_middle_low - end, x + half, ring_middle_high + end)
                    self.square(VIA1, x, ring_middle_low, VIA1_SIZE)
                    self.square(VIA1, x, ring_middle_high, VIA1_SIZE)
                elif net in high:
                    y = high[net]
                    self.box(MET2, x - half, 0.0, x + half, y + 0.25)
                    self.square(VIA2, x, y, VIA2_SIZE)
                    reach[net].append(x)
                elif net in low:
                    y = low[net]
                    self.box(MET2, x - half, y - 0.25, x + half, self.height)
                    self.square(VIA2, x, y, VIA2_SIZE)
                    reach[net].append(x)
                else:
                    raise TilerError(f"net {net} has no bus")

        # Draw each bus from the label end to its last track
        start = ring.left - 2.0
        for net, y in list(low.items()) + list(high.items()):
            if not reach[net]:
                raise TilerError(f"net {net} has no track")
            end = max(reach[net]) + 0.3
            self.box(MET3, start, y - BUS_WIDTH / 2, end, y + BUS_WIDTH / 2)
            self.label(MET3_LABEL, MET3_PIN, net, db.DBox(start, y - BUS_WIDTH / 2, start + 1.0, y + BUS_WIDTH / 2))
        self.label(MET1_LABEL, MET1_PIN, self.routing.ring_net,
                   db.DBox(ring.left, ring.bottom, ring.left + 1.0, ring.bottom + RING_WIDTH))

    def centroids(self):
        box = self.leaves[self.placement.grid[0][0].leaf].box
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
