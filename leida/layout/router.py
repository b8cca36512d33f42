"""Floor tiler and channel router."""

from dataclasses import dataclass

import klayout.db as db

from leida.layout.canvas import Canvas, CanvasError, Leaf, open_leaf, take_labels
from leida.tech import (MET2_LABEL, MET3, MET4, MET4_LABEL, MET4_PIN, PIN_LAYERS, SLOT_PITCH, STUB_WIDTH, VIA2,
                        VIA2_SIZE, VIA3, VIA3_SIZE, WIDE_CUTS, WIDE_SLOTS, snap)

# Pitches and clearances in um
FLOOR_GAP = 2.0
TRACK_PITCH = 0.8
CHANNEL_MARGIN = 1.0
PAD_MARGIN = 0.3
TRUNK_CLEARANCE = 2.0
VIA_STEP = 0.4

# Layers a leaf may carry that the tiled cell drops
DROPPED = ((235, 4),)


class RouterError(CanvasError):
    pass


@dataclass
class Pad:
    net: str
    box: db.DBox
    up: bool


def read_leaf(path, name):
    """Read a leaf, keep its labelled pads with the side each faces, and drop its labels."""
    layout, top = open_leaf(path, RouterError)
    for spec in DROPPED:
        index = layout.find_layer(*spec)
        if index is not None:
            for cell in layout.each_cell():
                cell.shapes(index).clear()
    box = top.dbbox()
    middle = box.center().y
    pads = []
    for label_spec, pin_spec in PIN_LAYERS:
        for net, pad in take_labels(path, layout, top, label_spec, pin_spec, RouterError):
            if label_spec != MET2_LABEL:
                raise RouterError(f"{path}: label {net} is not on metal2, where the router takes pads")
            pads.append(Pad(net, pad, pad.center().y > middle))
    if not pads:
        raise RouterError(f"{path}: no port labels")
    return Leaf(name=name, layout=layout, box=box, pads=pads)


class Router(Canvas):
    """Stacks the floors with a routing channel under, between and over them, and wires every net.

    Each pad takes a metal3 stub out to a metal4 track of its net in the channel it faces. A net
    with tracks in more than one channel joins them on a metal3 trunk beside the floors.
    """

    def __init__(self, floorplan, leaves):
        super().__init__(floorplan.cell, leaves)
        self.plan = floorplan
        self.pads = []
        self.mirror = {}
        for first, second in floorplan.pairs:
            self.mirror[first] = second
            self.mirror[second] = first
        missing = [name for name in floorplan.leaves() if name not in leaves]
        if missing:
            raise RouterError(f"no leaf named {', '.join(missing)}")
        if len(set(floorplan.leaves())) != len(floorplan.leaves()):
            raise RouterError(f"{floorplan.cell}: a leaf is placed twice")

    def is_wide(self, net):
        return net in self.plan.wide

    # Channels

    def facing(self):
        """The nets of the pads facing each channel, channel 0 under the bottom floor."""
        channels = [[] for _ in range(len(self.plan.floors) + 1)]
        for index, floor in enumerate(self.plan.floors):
            for name in floor:
                for pad in self.leaves[name].pads:
                    channel = index + 1 if pad.up else index
                    if pad.net not in channels[channel]:
                        channels[channel].append(pad.net)
        return channels

    def order(self, nets):
        """Tracks of a channel: paired nets side by side, wide nets first."""
        ordered = []
        for net in sorted(nets, key=lambda item: (not self.is_wide(item), nets.index(item))):
            if net in ordered:
                continue
            ordered.append(net)
            partner = self.mirror.get(net)
            if partner in nets and partner not in ordered:
                ordered.append(partner)
        return ordered

    def place(self):
        """Stack channels and floors, each floor centred on x = 0."""
        self.channel_nets = [self.order(nets) for nets in self.facing()]
        heights = [max(self.leaves[name].box.height() for name in floor) for floor in self.plan.floors]
        self.track_y = []
        y = 0.0
        floor_origins = []
        for index, nets in enumerate(self.channel_nets):
            tracks = {}
            y += CHANNEL_MARGIN
            for net in nets:
                levels = WIDE_SLOTS if self.is_wide(net) else 1
                tracks[net] = snap(y + TRACK_PITCH * levels / 2)
                y += TRACK_PITCH * levels
            y += CHANNEL_MARGIN
            self.track_y.append(tracks)
            if index < len(self.plan.floors):
                floor_origins.append(snap(y))
                y += heights[index]
        self.height = y

        # Put the leaves side by side and centre each floor
        self.half_width = 0.0
        self.floor_half = []
        for index, floor in enumerate(self.plan.floors):
            widths = [self.leaves[name].box.width() for name in floor]
            total = sum(widths) + FLOOR_GAP * (len(floor) - 1)
            x = -total / 2
            self.half_width = max(self.half_width, total / 2)
            self.floor_half.append(total / 2)
            for name, width in zip(floor, widths):
                leaf = self.leaves[name]
                dx = snap(x - leaf.box.left)
                dy = snap(floor_origins[index] + (heights[index] - leaf.box.height()) / 2 - leaf.box.bottom)
                self.top.insert(db.DCellInstArray(self.leaf_cell(name).cell_index(), db.DTrans(dx, dy)))
                for pad in leaf.pads:
                    channel = index + 1 if pad.up else index
                    self.pads.append((channel, name, Pad(pad.net, pad.box.moved(db.DVector(dx, dy)), pad.up)))
                x += width + FLOOR_GAP

    # Stubs

    def slots_on(self, pad, wide):
        """Slot numbers whose stub lands fully on the pad."""
        half = (STUB_WIDTH + (SLOT_PITCH * (WIDE_SLOTS - 1) if wide else 0.0)) / 2
        first = int((pad.box.left + PAD_MARGIN + half) // SLOT_PITCH) - 1
        last = int((pad.box.right - PAD_MARGIN - half) // SLOT_PITCH) + 1
        found = []
        for slot in range(first, last + 1):
            x = self.slot_x(slot, wide)
            if pad.box.left + PAD_MARGIN + half <= x <= pad.box.right - PAD_MARGIN - half:
                found.append(slot)
        return found

    @staticmethod
    def slot_x(slot, wide):
        return snap(slot * SLOT_PITCH + (SLOT_PITCH * (WIDE_SLOTS - 1) / 2 if wide else 0.0))

    @staticmethod
    def taken_by(slot, wide):
        return set(range(slot, slot + WIDE_SLOTS)) if wide else {slot}

    def assign_sides(self):
        """The side of each net's trunk: a net with pads facing more than one channel needs one."""
        self.channels_of = {}
        for channel, _, pad in self.pads:
            self.channels_of.setdefault(pad.net, set()).add(channel)
        self.sides = {}
        for first, second in self.plan.pairs:
            self.sides[first] = -1
            self.sides[second] = 1
        self.sides = {net: self.sides.get(net, 1) for net, channels in self.channels_of.items() if len(channels) > 1}

    def preference(self, pad, wide):
        """Slots of a pad, best first: toward the net's trunk, or nearest the pad's middle for a net without one."""
        slots = self.slots_on(pad, wide)
        side = self.sides.get(pad.net)
        if side is not None:
            return sorted(slots, key=lambda slot: -side * slot)
        centre = pad.box.center().x
        return sorted(slots, key=lambda slot: abs(self.slot_x(slot, wide) - centre))

    def assign_stubs(self):
        """Give every pad a stub slot free in its channel, mirrored for paired nets."""
        taken = [set() for _ in self.channel_nets]
        self.stubs = []
        pending = list(self.pads)
        mirrored = {id(pad) for _, _, pad in pending if pad.net in self.mirror}

        def take(channel, pad, slot):
            wide = self.is_wide(pad.net)
            taken[channel] |= self.taken_by(slot, wide)
            self.stubs.append((channel, pad, self.slot_x(slot, wide)))

        def free(channel, slot, wide):
            return not (self.taken_by(slot, wide) & taken[channel])

        # Paired nets first, each pad with its mirror image
        done = set()
        for channel, name, pad in pending:
            if id(pad) not in mirrored or id(pad) in done:
                continue
            partner = self.mirror[pad.net]
            image = next((other for other_channel, other_name, other in pending
                          if other_channel == channel and other_name == name and other.net == partner
                          and id(other) not in done), None)
            if image is None:
                continue
            chosen = None
            for slot in self.preference(pad, False):
                if -slot in self.slots_on(image, False) and slot != -slot \
                        and free(channel, slot, False) and free(channel, -slot, False):
                    chosen = slot
                    break
            if chosen is None:
                continue
            take(channel, pad, chosen)
            take(channel, image, -chosen)
            done |= {id(pad), id(image)}

        # Every other pad on its best free slot, the pads with the fewest slots first
        rest = [(channel, name, pad) for channel, name, pad in pending if id(pad) not in done]
        rest.sort(key=lambda item: len(self.slots_on(item[2], self.is_wide(item[2].net))))
        for channel, name, pad in rest:
            wide = self.is_wide(pad.net)
            chosen = next((slot for slot in self.preference(pad, wide) if free(channel, slot, wide)), None)
            if chosen is None:
                raise RouterError(f"no free stub slot for {pad.net} of leaf {name} in channel {channel}")
            take(channel, pad, chosen)
            done.add(id(pad))

    # Trunks

    def assign_trunks(self):
        """Put each trunk just clear of the floors beside its span, paired nets as mirror images."""
        self.trunks = {}
        placed = []
        nets = sorted(self.order(sorted(self.sides)), key=lambda net: net not in self.mirror)
        for net in nets:
            if net in self.trunks:
                continue
            partner = self.mirror.get(net)
            group = [net, partner] if partner in self.sides and partner not in self.trunks else [net]
            channels = set().union(*(self.channels_of[item] for item in group))
            low, high = min(channels), max(channels)
            floors = self.plan.floors[max(low - 1, 0):high + 1]
            reach = max(self.floor_half[self.plan.floors.index(floor)] for floor in floors)
            step = SLOT_PITCH * (WIDE_SLOTS if any(self.is_wide(item) for item in group) else 1)
            x = snap(reach + TRUNK_CLEARANCE + step / 2)
            while not all(self.trunk_free(placed, self.sides[item] * x, low, high, step) for item in group):
                x = snap(x + SLOT_PITCH / 2)
            for item in group:
                self.trunks[item] = snap(self.sides[item] * x)
                placed.append((self.trunks[item], low, high, step))

    @staticmethod
    def trunk_free(placed, x, low, high, step):
        for other, other_low, other_high, other_step in placed:
            if other_low <= high and low <= other_high and abs(other - x) < (step + other_step) / 2 - 1e-9:
                return False
        return True

    # Drawing

    def width(self, net):
        return STUB_WIDTH + (SLOT_PITCH * (WIDE_SLOTS - 1) if self.is_wide(net) else 0.0)

    def cuts(self, spec, size, x, y, net):
        """One via, or a row of them across a wide net."""
        count = WIDE_CUTS if self.is_wide(net) else 1
        offsets = [(index - (count - 1) / 2) * VIA_STEP for index in range(count)]
        for offset in offsets:
            half = size / 2
            self.box(spec, x + offset - half, y - half, x + offset + half, y + half)

    def draw(self):
        """Draw stubs, tracks, trunks and their vias, and label every net."""
        spans = {}
        for channel, pad, x in self.stubs:
            net = pad.net
            y_pad = pad.box.center().y
            y_track = self.track_y[channel][net]
            half = self.width(net) / 2
            end = 0.2
            self.box(MET3, x - half, min(y_pad, y_track) - end, x + half, max(y_pad, y_track) + end)
            self.cuts(VIA2, VIA2_SIZE, x, y_pad, net)
            self.cuts(VIA3, VIA3_SIZE, x, y_track, net)
            spans.setdefault((channel, net), []).append(x)

        # Tracks reach to their trunks
        for (channel, net), xs in spans.items():
            if net in self.trunks:
                xs = xs + [self.trunks[net]]
            y = self.track_y[channel][net]
            half = self.width(net) / 2
            reach = 0.3 + ((WIDE_CUTS - 1) / 2 * VIA_STEP if self.is_wide(net) else 0.0)
            self.box(MET4, min(xs) - reach, y - half, max(xs) + reach, y + half)
            if net in self.trunks:
                self.cuts(VIA3, VIA3_SIZE, self.trunks[net], y, net)
        for net, x in self.trunks.items():
            ys = [self.track_y[channel][net] for channel in self.channels_of[net]]
            half = self.width(net) / 2
            self.box(MET3, x - half, min(ys) - 0.3, x + half, max(ys) + 0.3)

        # Label every net on its lowest track, with a pin under the ports only
        nets = {net for _, net in spans}
        for port in self.plan.ports:
            if port not in nets:
                raise RouterError(f"port {port} has no pad in any leaf")
        for net in list(self.plan.ports) + sorted(nets - set(self.plan.ports)):
            channel = min(channel for channel, item in spans if item == net)
            xs = spans[(channel, net)]
            y = self.track_y[channel][net]
            half = self.width(net) / 2
            pin = db.DBox(min(xs) - 0.3, y - half, min(xs) + 0.7, y + half)
            if net in self.plan.ports:
                self.top.shapes(self.layer(MET4_PIN)).insert(pin)
            self.top.shapes(self.layer(MET4_LABEL)).insert(db.DText(net, db.DTrans(pin.center().x, pin.center().y)))

        # Nets with a single pad and no port are open
        for net in nets:
            count = sum(1 for _, pad, _ in self.stubs if pad.net == net)
            if count < 2 and net not in self.plan.ports:
                raise RouterError(f"net {net} reaches one pad only")

    def build(self):
        self.place()
        self.assign_sides()
        self.assign_stubs()
        self.assign_trunks()
        self.draw()
        return self
