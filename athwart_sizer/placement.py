from dataclasses import dataclass, field

import klayout.db as db

from athwart_sizer.devices import units_of
from athwart_sizer.sizing_file import TERMINALS
from athwart_sizer.technology import (DIFF, GRID, LI, LICON, MCON, MET1, MET2, MET3, MET4, MET4_LABEL, MET4_PIN, NPC,
                                      NWELL, POLY, PSDM, TAP, URPM, VIA1, VIA2, VIA3)

# RULES AND PITCHES, nm
VIA1_SIZE = 150
VIA2_SIZE = 200
VIA3_SIZE = 200
VIA1_PAD_LONG = 320
VIA1_PAD_SHORT = 260
VIA2_PAD_WIDTH = 280
VIA2_PAD_HEIGHT = 370
STUB_WIDTH = 260
TRACK_WIDTH = 400
TRACK_PITCH = 800
TRACK_OVERHANG = 300
TRACK_MINIMUM = 1000
SPLIT_GAP = 400
STRAP_WIDTH = 400
STRAP_PITCH = 800
STRAP_SEARCH = 100
SINGLE_STRAP_SPREAD = 4000
KEEPOUT_MARGIN = 500
ROW_MARGIN = 500
ROW_GAP = 2000
CELL_GAP = 1000
STRAP_OVERLAP = 500
PORT_PATCH = 1000
TIE_OVERLAP = 100
RESISTOR_SPACING = 480
RESISTOR_STUB_WIDTH = 320
RESISTOR_TRACK_WIDTH = 600
RESISTOR_TRACK_PITCH = 900
RESISTOR_TRACK_GAP = 300
RESISTOR_TRACK_OVERHANG = 200
RESISTOR_CHANNEL_MARGIN = 500
TAP_WIDTH = 410
TAP_CONTACT = 170
TAP_CONTACT_PITCH = 510
TAP_IMPLANT = 125
MET3_PAD = 500


@dataclass(frozen=True)
class Row:
    """One row of units."""
    name: str
    kind: str
    turned: bool = False

    @property
    def mirrored(self):
        """Source/drain channel above the row, as for an unturned pfet row."""
        return (self.kind == "pfet") != self.turned

    @property
    def source_drain(self):
        return f"{self.name}_source_drain"

    @property
    def gate(self):
        return f"{self.name}_gate"

    @property
    def channels(self):
        return (self.gate, self.source_drain) if self.mirrored else (self.source_drain, self.gate)


class LayoutError(RuntimeError):
    pass


def snap(value):
    return int(round(value / GRID)) * GRID


def centred(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


# DEVICE TERMINALS

@dataclass
class Device:
    """Terminals of one generated device in its own frame, in nm."""
    cell: str
    index: int
    source_drain: list
    gate: db.Box
    gate_li: db.Box
    bulk: db.Box
    ring: db.Box
    place: db.Box
    nwell: db.Box | None
    bars: tuple
    bar_width: int

    def source_drain_via(self, strip):
        box = self.source_drain[strip]
        return db.Point(snap(box.center().x), box.bottom + VIA1_PAD_LONG // 2)

    def gate_via(self):
        return db.Point(snap(self.gate.center().x), snap(self.gate.center().y))

    def bulk_vias(self):
        return [db.Point(x, snap(self.bulk.center().y)) for x in self.bars]

    def strip_tie(self, strip):
        box = self.source_drain[strip]
        return db.Box(box.left, self.bulk.center().y, box.right, box.bottom + TIE_OVERLAP)

    def gate_tie(self):
        return db.Box(self.gate_li.left, self.gate_li.bottom, self.gate_li.right, self.ring.top - self.bar_width // 2)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def classify(layout, cell):
    """Finds the source/drain strips, gate pad and bulk bar on met1 of a generated device."""
    name = cell.name
    met1 = region(layout, cell, MET1).merged()
    diffusion = region(layout, cell, DIFF)
    tap = region(layout, cell, TAP).merged()
    poly = region(layout, cell, POLY)
    licon = region(layout, cell, LICON)
    li = region(layout, cell, LI).merged()
    if diffusion.is_empty() or tap.is_empty() or met1.is_empty():
        raise LayoutError(f"{name}: no diffusion, tap or met1, not a generated device with a guard ring")
    diffusion_contacts = licon & diffusion
    poly_contacts = (licon & poly) - diffusion
    source_drain = sorted((polygon.bbox() for polygon in met1.interacting(diffusion_contacts).each()),
                          key=lambda box: box.left)
    gates = [polygon.bbox() for polygon in met1.interacting(poly_contacts).not_interacting(diffusion_contacts).each()]
    gate_li = [polygon.bbox() for polygon in li.interacting(poly_contacts).not_interacting(diffusion_contacts).each()]
    bulks = [polygon.bbox() for polygon in met1.interacting(tap).each()]
    if len(source_drain) != 2:
        raise LayoutError(f"{name}: {len(source_drain)} met1 strips over diffusion contacts, expected 2 (nf=1)")
    if not gates or len(gate_li) != 1:
        raise LayoutError(f"{name}: no single met1 and li pad over the poly contact")
    if len(bulks) != 1:
        raise LayoutError(f"{name}: {len(bulks)} met1 shapes over the tap ring, expected 1")
    ring = tap.bbox()
    middle = ring.center().y
    bars = sorted((tap & db.Region(db.Box(ring.left, middle - 1, ring.right, middle + 1))).each(),
                  key=lambda polygon: polygon.bbox().left)
    if len(bars) < 2:
        raise LayoutError(f"{name}: the tap is not a closed ring")
    gate = max(gates, key=lambda box: box.top)
    if gate.bottom <= max(box.top for box in source_drain) or bulks[0].top >= min(box.bottom for box in source_drain):
        raise LayoutError(f"{name}: gate pad not above or bulk bar not below the source/drain strips")
    everything = db.Region()
    nwell_index = layout.find_layer(*NWELL)
    for index in layout.layer_indexes():
        if index != nwell_index:
            everything += db.Region(cell.begin_shapes_rec(index))
    nwell = region(layout, cell, NWELL)
    return Device(cell=name, index=cell.cell_index(), source_drain=source_drain, gate=gate, gate_li=gate_li[0],
                  bulk=bulks[0], ring=ring, place=everything.bbox(),
                  nwell=None if nwell.is_empty() else nwell.bbox(),
                  bars=(snap(bars[0].bbox().center().x), snap(bars[-1].bbox().center().x)),
                  bar_width=bars[0].bbox().width())


# RESISTORS

@dataclass
class Resistor:
    """Ends of one generated unit resistor in its own frame, in nm."""
    cell: str
    index: int
    ends: tuple
    body: db.Box
    place: db.Box


@dataclass
class PlacedResistor:
    """A unit resistor in a row, with the nets of its bottom and top ends."""
    unit: object
    device: Resistor
    nets: tuple
    transform: db.Trans

    def end(self, side):
        return self.transform * self.device.ends[side]

    @property
    def body(self):
        return self.transform * self.device.body

    @property
    def place(self):
        return self.transform * self.device.place


def classify_resistor(layout, cell):
    """Finds the body and the two met1 end pads of a generated unit resistor."""
    name = cell.name
    poly = region(layout, cell, POLY).merged()
    met1 = region(layout, cell, MET1).merged()
    if poly.count() != 1 or met1.count() != 2:
        raise LayoutError(f"{name}: {poly.count()} poly bodies and {met1.count()} met1 pads, "
                          "expected one body with a met1 pad at each end")
    ends = tuple(sorted((polygon.bbox() for polygon in met1.each()), key=lambda box: box.bottom))
    body = poly.bbox()
    if not (ends[0].top < body.center().y < ends[1].bottom):
        raise LayoutError(f"{name}: the met1 pads are not at the two ends of the body")
    everything = db.Region()
    for index in layout.layer_indexes():
        everything += db.Region(cell.begin_shapes_rec(index))
    return Resistor(cell=name, index=cell.cell_index(), ends=ends, body=body, place=everything.bbox())


def place_resistor_row(sequence, devices, left=0, bottom=0):
    """Units side by side at the kit's body spacing, bodies upright, from (left, bottom).

    sequence holds (unit, bottom net, top net) from left to right."""
    kinds = {unit.cell for unit, _, _ in sequence}
    if len(kinds) != 1:
        raise LayoutError(f"a resistor row holds one unit size, found {', '.join(sorted(kinds)) or 'none'}")
    device = devices[kinds.pop()]
    pitch = device.body.width() + RESISTOR_SPACING
    placed = []
    for index, (unit, bottom_net, top_net) in enumerate(sequence):
        transform = db.Trans(db.Trans.R0, left + index * pitch - device.body.left, bottom - device.body.bottom)
        placed.append(PlacedResistor(unit=unit, device=device, nets=(bottom_net, top_net), transform=transform))
    return placed


def draw_resistor_row(paint, placed):
    """The units, with each implant of theirs drawn as one box over the whole row.

    Neighbouring units leave their implants closer than the implants' own
    spacing rules allow, so fill those gaps in one piece."""
    for item in placed:
        paint.cell.insert(db.CellInstArray(item.device.index, item.transform))
    layout, device = paint.layout, placed[0].device
    for layer in (PSDM, URPM, NPC):
        shapes = region(layout, layout.cell(device.index), layer)
        if shapes.is_empty():
            continue
        cover = db.Box()
        for item in placed:
            cover += item.transform * shapes.bbox()
        paint.box(layer, cover)


def resistor_pads(placed, side):
    """Centre x and end pad of every unit end on one side (0 bottom, 1 top), by net."""
    pads = {}
    for item in placed:
        pads.setdefault(item.nets[side], []).append(item.end(side))
    return pads


def pack_levels(spans):
    """Lowest free level of each net's span, left-edge first."""
    levels, ends = {}, []
    for net, (left, right) in sorted(spans.items(), key=lambda entry: (entry[1][0], entry[1][1], entry[0])):
        for level, end in enumerate(ends):
            if end + RESISTOR_TRACK_GAP <= left:
                ends[level] = right
                levels[net] = level
                break
        else:
            levels[net] = len(ends)
            ends.append(right)
    return levels


def resistor_channel(placed, side, skip=(), reach=None):
    """Track levels of one channel: a met2 track per net over its pads' centres and reach's x."""
    reach = reach or {}
    spans = {}
    for net, pads in resistor_pads(placed, side).items():
        if net in skip:
            continue
        positions = [pad.center().x for pad in pads] + list(reach.get(net, []))
        if len(positions) > 1:
            spans[net] = (min(positions) - RESISTOR_TRACK_OVERHANG, max(positions) + RESISTOR_TRACK_OVERHANG)
    return spans, pack_levels(spans)


def channel_edge(placed, side):
    """The outer edge of a row's pads on one side, where its channel starts."""
    pads = [item.end(side) for item in placed]
    return max(pad.top for pad in pads) if side else min(pad.bottom for pad in pads)


def track_y(placed, side, level):
    sign = 1 if side else -1
    return channel_edge(placed, side) + sign * (RESISTOR_CHANNEL_MARGIN + level * RESISTOR_TRACK_PITCH)


def draw_resistor_channel(paint, placed, side, spans, levels):
    """Met1 stubs from the pads out to their net's met2 track, via1 at the track. Returns each track's y."""
    heights = {net: track_y(placed, side, level) for net, level in levels.items()}
    sign = 1 if side else -1
    for net, (left, right) in spans.items():
        y = heights[net]
        paint.box(MET2, db.Box(left, y - RESISTOR_TRACK_WIDTH // 2, right, y + RESISTOR_TRACK_WIDTH // 2))
    for net, pads in resistor_pads(placed, side).items():
        if net not in heights:
            continue
        y = heights[net]
        for pad in pads:
            x = snap(pad.center().x)
            inner = pad.top - TIE_OVERLAP if side else pad.bottom + TIE_OVERLAP
            outer = y + sign * VIA1_PAD_LONG // 2
            paint.box(MET1, db.Box(x - RESISTOR_STUB_WIDTH // 2, min(inner, outer), x + RESISTOR_STUB_WIDTH // 2,
                                   max(inner, outer)))
            paint.box(VIA1, centred(x, y, VIA1_SIZE, VIA1_SIZE))
    return heights


def tie_resistor_ends(paint, placed, net, side, y):
    """Met1 from every pad of net on one side straight out to y, such as a tap bar on met1."""
    for pad in resistor_pads(placed, side).get(net, []):
        x = snap(pad.center().x)
        inner = pad.top - TIE_OVERLAP if side else pad.bottom + TIE_OVERLAP
        paint.box(MET1, db.Box(x - RESISTOR_STUB_WIDTH // 2, min(inner, y), x + RESISTOR_STUB_WIDTH // 2, max(inner, y)))


def tap_ring(paint, bounds):
    """Substrate tap ring just inside bounds: tap in p+ implant, contacts, li and met1 all round.

    Returns the box inside the tap."""
    outer = bounds.enlarged(-TAP_IMPLANT, -TAP_IMPLANT)
    inner = outer.enlarged(-TAP_WIDTH, -TAP_WIDTH)
    bars = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    for box in bars:
        for layer in (TAP, LI, MET1):
            paint.box(layer, box)
        paint.box(PSDM, box.enlarged(TAP_IMPLANT, TAP_IMPLANT))
        horizontal = box.width() > box.height()
        length = box.width() if horizontal else box.height()
        count = max(1, (length - TAP_CONTACT) // TAP_CONTACT_PITCH)
        start = (length - (count - 1) * TAP_CONTACT_PITCH) // 2
        for index in range(count):
            offset = start + index * TAP_CONTACT_PITCH
            x = box.left + offset if horizontal else box.center().x
            y = box.center().y if horizontal else box.bottom + offset
            for layer in (LICON, MCON):
                paint.box(layer, centred(snap(x), snap(y), TAP_CONTACT, TAP_CONTACT))
    return inner


def via_stack(paint, point, low):
    """Vias from met1 (low 1) or met2 (low 2) up to met4 at one point, with their pads."""
    if low == 1:
        paint.box(VIA1, centred(point.x, point.y, VIA1_SIZE, VIA1_SIZE))
        paint.box(MET2, centred(point.x, point.y, VIA2_PAD_WIDTH, VIA2_PAD_HEIGHT))
    paint.box(VIA2, centred(point.x, point.y, VIA2_SIZE, VIA2_SIZE))
    paint.box(MET3, centred(point.x, point.y, MET3_PAD, MET3_PAD))
    paint.via3(point)


# MIRROR PAIRS

def port_pairs(ports):
    """Ports named as complements: a final P and N, or a name and the name with B."""
    names = set(ports)
    pairs = {}
    for port in ports:
        other = None
        if port.endswith("P") and port[:-1] + "N" in names:
            other = port[:-1] + "N"
        elif port + "B" in names:
            other = port + "B"
        if other and port not in pairs and other not in pairs:
            pairs[port] = other
            pairs[other] = port
    return pairs


def mirror_map(devices, seeds):
    """Partner of each device and the net swap, grown from the seeds."""
    mirror = dict(seeds)
    partner = {}

    def signature(device):
        return (device["type"], device["w"], device["l"], device.get("units", 1), device.get("dummy", False))

    def trial(first, second):
        found = {}
        for terminal in TERMINALS:
            net, image = first[terminal], second[terminal]
            known = mirror.get(net, found.get(net))
            if known is not None:
                if known != image:
                    return None
            elif image in mirror or found.get(image, net) != net:
                return None
            else:
                found[net] = image
                found[image] = net
        return found

    def step(strict):
        for first in devices:
            if first["name"] in partner:
                continue
            candidates = []
            for second in devices:
                if second["name"] in partner or signature(second) != signature(first):
                    continue
                found = trial(first, second)
                if found is not None:
                    candidates.append((second, found))
            if len(candidates) != 1:
                continue
            second, found = candidates[0]
            # a device that only matches itself fixes new nets only once nothing else moves
            if strict and second is first and found:
                continue
            partner[first["name"]] = second["name"]
            partner[second["name"]] = first["name"]
            mirror.update(found)
            return True
        return False

    while step(True) or step(False):
        pass
    return partner, mirror


def seeds_of(cell_entry, plans):
    seeds = {}
    for instance in cell_entry.get("instances", []):
        plan = plans[instance["cell"]]
        for port, net in instance["pins"].items():
            seeds[net] = instance["pins"][plan.mirror.get(port, port)]
    for port, other in port_pairs(cell_entry["ports"]).items():
        seeds.setdefault(port, other)
        seeds.setdefault(other, port)
    for port in cell_entry["ports"]:
        seeds.setdefault(port, port)
    for net, other in list(seeds.items()):
        if seeds.get(other) != net:
            raise LayoutError(f"{cell_entry.get('name', 'cell')}: nets {net} and {other} do not mirror each other")
    return seeds


# PLACEMENT

@dataclass
class Placed:
    unit: object
    device: Device
    x: int
    flip: bool
    transform: db.Trans | None = None

    def net_of_strip(self, strip):
        first, second = ("s", "d") if self.flip else ("d", "s")
        return self.unit.net(first if strip == 0 else second)


def centroid_order(members):
    """Common-centroid sequence of two matched devices, each unit with its flip."""
    real = [name for name in dict.fromkeys(unit.device for unit in members if not unit.dummy)]
    dummies = [unit for unit in members if unit.dummy]
    if len(real) != 2:
        return None
    first = [unit for unit in members if unit.device == real[0]]
    second = [unit for unit in members if unit.device == real[1]]
    if len(first) != len(second) or first[0].type != second[0].type:
        return None
    middle = []
    first_units, second_units = list(first), list(second)
    while first_units:
        if len(first_units) >= 2:
            middle += [first_units.pop(0), second_units.pop(0), second_units.pop(0), first_units.pop(0)]
        else:
            middle += [first_units.pop(0), second_units.pop(0)]
    left = dummies[: len(dummies) // 2]
    right = dummies[len(dummies) // 2:]
    # alternate the drain side, so that each drain faces a drain of the other device
    return ([(unit, False) for unit in left] + [(unit, index % 2 == 0) for index, unit in enumerate(middle)]
            + [(unit, True) for unit in right])


def centroid_groups(units, partner):
    """Groups drawn in common centroid: two matched devices with dummies."""
    groups = {}
    for unit in units:
        groups.setdefault(unit.group, []).append(unit)
    found = []
    for members in groups.values():
        sequence = centroid_order(members)
        real = {unit.device for unit in members if not unit.dummy}
        has_dummies = any(unit.dummy for unit in members)
        # only a pair with dummies is interleaved, other matched devices are mirrored
        if sequence is not None and has_dummies and all(partner.get(name) in real | {None} for name in real):
            found.append(sequence)
    return found


def cross_coupled(first, second):
    return first.g in (second.d, second.s) and second.g in (first.d, first.s)


def row_plan(units, partner, pull=None):
    """Self-symmetric blocks, then the left and right members of the mirror pairs, inner first."""
    by_device = {}
    for unit in units:
        by_device.setdefault(unit.device, []).append(unit)
    blocks = centroid_groups(units, partner)
    taken = {unit.device for block in blocks for unit, _ in block}
    centroids = len(blocks)
    pairs = []
    for name, members in by_device.items():
        if name in taken:
            continue
        other = partner.get(name, name)
        taken.add(name)
        if other != name and other in by_device and other not in taken:
            taken.add(other)
            if pull and pull.get(name, 0) > pull.get(other, 0):
                members, other_members = by_device[other], members
            else:
                other_members = by_device[other]
            pairs.append((members, other_members))
        else:
            blocks.append([(unit, False) for unit in members])
    pulled = {name for name, value in (pull or {}).items() if value}
    pairs.sort(key=lambda pair: (pair[0][0].device not in pulled, not cross_coupled(pair[0][0], pair[1][0])))
    left = [(unit, False) for members, _ in pairs for unit in members]
    right = [(unit, True) for _, members in pairs for unit in members]
    return blocks, centroids, left, right


def split_rows(units, partner):
    """Rows from bottom to top, nfets below pfets."""
    rows = []
    for kind, outer, inner in (("nfet", "n", "n_inner"), ("pfet", "p", "p_inner")):
        members = [unit for unit in units if unit.type == kind]
        if not members:
            continue
        group = [unit for block in centroid_groups(members, partner) for unit, _ in block]
        rest = [unit for unit in members if unit not in group]
        if group and rest:
            split = [(Row(outer, kind, turned=True), group), (Row(inner, kind), rest)]
        else:
            split = [(Row(outer, kind), members)]
        rows += split if kind == "nfet" else split[::-1]
    return rows


def place_row(units, partner, devices, pull=None):
    """Placements, doubled axis and common-centroid extents of one mirror-symmetric row."""
    if not units:
        return [], 0, []
    blocks, centroids, left, right = row_plan(units, partner, pull)
    placed = []

    def put(unit, flip, ring_left):
        device = devices[unit.cell]
        placed.append(Placed(unit=unit, device=device, x=ring_left - device.ring.left, flip=flip))
        return ring_left + device.ring.width()

    centre, ends = blocks[:centroids], blocks[centroids:]
    if not centre and not left:
        centre, ends = ends[:1], ends[1:]
    keepout = []
    if centre:
        edge = 0
        for index, block in enumerate(centre):
            start = edge
            for unit, flip in block:
                right_edge = put(unit, flip, edge)
                edge = right_edge - devices[unit.cell].bar_width
            if index < centroids:
                keepout.append((start, right_edge))
        low, doubled_axis = 0, right_edge
    else:
        low, doubled_axis = 0, devices[left[0][0].cell].bar_width
    for (unit, flip), (other, other_flip) in zip(left, right):
        device = devices[unit.cell]
        edge = low + device.bar_width
        low = edge - device.ring.width()
        put(unit, flip, low)
        put(other, other_flip, doubled_axis - edge)
    high = doubled_axis - low
    for index, block in enumerate(ends):
        for unit, flip in (block if index % 2 == 0 else reversed(block)):
            device = devices[unit.cell]
            if index % 2 == 0:
                high = put(unit, flip, high - device.bar_width)
            else:
                low = low + device.bar_width - device.ring.width()
                put(unit, flip, low)
    return placed, doubled_axis, keepout


def shift_row(placed, shift):
    for item in placed:
        item.x += shift


def rail(placed):
    """Met1 along the bottom ring bars of a row."""
    boxes = [item.transform * item.device.bulk for item in placed]
    heights = {(box.bottom, box.top) for box in boxes}
    if len(heights) != 1:
        raise LayoutError("the bulk bars of a row are not aligned")
    bottom, top = heights.pop()
    return db.Box(min(box.left for box in boxes), bottom, max(box.right for box in boxes), top)


def set_row_y(placed, mirrored, source_drain_edge):
    """Aligns the source/drain side of every unit on source_drain_edge."""
    for item in placed:
        place = item.device.place
        if mirrored:
            item.transform = db.Trans(db.Trans.M0, item.x, source_drain_edge + place.bottom)
        else:
            item.transform = db.Trans(db.Trans.R0, item.x, source_drain_edge - place.bottom)


# ROUTING

@dataclass
class Stub:
    net: str
    x: int
    y: int
    channel: str
    kind: str


@dataclass
class Track:
    net: str
    channel: str
    positions: list
    side: str = "X"
    links: list = field(default_factory=list)
    left: int = 0
    right: int = 0
    level: int = 0
    y: int = 0
    reach_level: int = 0
    shield: bool = False


def row_terminals(placed, source_drain_channel, gate_channel):
    """Stubs to route and ties drawn in place."""
    stubs, ties, bars = [], [], {}
    for item in placed:
        device = item.device
        for strip in (0, 1):
            net = item.net_of_strip(strip)
            if net == item.unit.b:
                ties.append((MET1, item.transform * device.strip_tie(strip)))
            else:
                point = item.transform * device.source_drain_via(strip)
                stubs.append(Stub(net, point.x, point.y, source_drain_channel, "source_drain"))
        if item.unit.g == item.unit.b:
            # the bare gate pad of a small device is under the met1 minimum area
            point = item.transform * device.gate_via()
            ties.append((LI, item.transform * device.gate_tie()))
            ties.append((MET1, centred(point.x, point.y, VIA1_PAD_LONG, VIA1_PAD_SHORT)))
        else:
            point = item.transform * device.gate_via()
            stubs.append(Stub(item.unit.g, point.x, point.y, gate_channel, "gate"))
        for via in device.bulk_vias():
            point = item.transform * via
            bars.setdefault(point.x, Stub(item.unit.b, point.x, point.y, source_drain_channel, "bulk"))
    return stubs + [bars[x] for x in sorted(bars)], ties


def side_of(positions, doubled_axis):
    if 2 * max(positions) < doubled_axis:
        return "L"
    if 2 * min(positions) > doubled_axis:
        return "R"
    return "X"


def pair_order(cell_entry, mirror):
    """Each swapped pair once, first member first, in the order the devices name them."""
    pairs = []
    seen = set()
    nets = [device[terminal] for device in cell_entry.get("devices", []) for terminal in ("d", "g", "s")]
    nets += list(cell_entry["ports"])
    for net in nets:
        other = mirror.get(net, net)
        if other != net and net not in seen:
            seen.update((net, other))
            pairs.append((net, other))
    return pairs


def hull(positions):
    return min(positions), max(positions)


def find_column(target, allowed, used):
    """Nearest free strap position to target on the search grid."""
    target = snap(target)
    for step in range(0, 4000):
        for x in ((target,) if step == 0 else (target - step * STRAP_SEARCH, target + step * STRAP_SEARCH)):
            if allowed(x) and all(abs(x - other) >= STRAP_PITCH for other in used):
                return x
    raise LayoutError("no free strap position")


# DRAWING

class Painter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, box):
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def via1(self, point, gate):
        width, height = (VIA1_PAD_LONG, VIA1_PAD_SHORT) if gate else (VIA1_PAD_SHORT, VIA1_PAD_LONG)
        self.box(MET1, centred(point.x, point.y, width, height))
        self.box(VIA1, centred(point.x, point.y, VIA1_SIZE, VIA1_SIZE))
        self.box(MET2, centred(point.x, point.y, VIA1_PAD_SHORT, VIA1_PAD_LONG))

    def via2(self, point):
        self.box(MET2, centred(point.x, point.y, VIA2_PAD_WIDTH, VIA2_PAD_HEIGHT))
        self.box(VIA2, centred(point.x, point.y, VIA2_SIZE, VIA2_SIZE))

    def via3(self, point):
        self.box(VIA3, centred(point.x, point.y, VIA3_SIZE, VIA3_SIZE))

    def stub(self, x, y_from, y_to):
        low, high = sorted((y_from, y_to))
        self.box(MET2, db.Box(x - STUB_WIDTH // 2, low, x + STUB_WIDTH // 2, high))

    def track(self, y, left, right):
        self.box(MET3, db.Box(left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2))

    def strap(self, x, bottom, top):
        box = db.Box(x - STRAP_WIDTH // 2, bottom, x + STRAP_WIDTH // 2, top)
        self.box(MET4, box)
        return box

    def port(self, name, box):
        self.box(MET4_PIN, box)
        text = db.Text(name, db.Trans(db.Trans.R0, box.center().x, box.top - STRAP_WIDTH))
        self.cell.shapes(self.layout.layer(*MET4_LABEL)).insert(text)


# CELLS

@dataclass
class Wire:
    net: str
    layer: str
    length: int


@dataclass
class CellPlan:
    name: str
    cell: db.Cell
    columns: dict
    ceiling: int
    doubled_axis: int
    mirror: dict
    pairs: list = field(default_factory=list)
    partner: dict = field(default_factory=dict)
    centres: dict = field(default_factory=dict)
    tracks: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    area_um2: float = 0.0
    devices: int = 0
    floor_exits: set = field(default_factory=set)
    spans: dict = field(default_factory=dict)
    straps: dict = field(default_factory=dict)


def wire_lengths(plan):
    """Drawn length in nm of each net's stubs (met2), tracks (met3) and straps (met4)."""
    result = {}
    for wire in plan.wires:
        lengths = result.setdefault(wire.net, {"met2": 0, "met3": 0, "met4": 0})
        lengths[wire.layer] += wire.length
    return result


@dataclass
class Routing:
    """Tracks, straps and the mirror of one cell, shared by the routing steps."""
    doubled_axis: int
    mirror: dict
    pairs: list
    ports: list
    tracks: dict
    child_columns: dict
    bulk_nets: dict
    keepouts: dict
    rows: dict
    order: dict
    down: set = field(default_factory=set)
    strapped: set = field(default_factory=set)
    columns: dict = field(default_factory=dict)
    exits: dict = field(default_factory=dict)

    def flip(self, x):
        return self.doubled_axis - x

    def matched(self, net):
        return self.mirror.get(net, net) != net

    def own(self, net):
        return [track for track in self.tracks.values() if track.net == net]

    def channel(self, channel):
        return {net: track for (where, net), track in self.tracks.items() if where == channel}


def arrange_rows(rows, partner, devices, child_doubled_axis, pull=None):
    """Every row about one axis (the subcell's, if any), shifted clear of negative x."""
    placed_rows, axes, keepouts = {}, {}, {}
    for row, units in rows:
        placed_rows[row.name], axes[row.name], keepouts[row.name] = place_row(units, partner, devices, pull)
    filled = [row.name for row, _ in rows if placed_rows[row.name]]
    doubled_axis = child_doubled_axis if child_doubled_axis is not None else (axes[filled[0]] if filled else 0)
    # a row whose axis is off by an odd grid step stays 2.5 nm off the common axis
    offsets = {name: snap((doubled_axis - axes[name]) / 2) for name in filled}
    lowest = min((offsets[name] + item.x + item.device.place.left for name in filled for item in placed_rows[name]),
                 default=0)
    shift = snap(-lowest) if lowest < 0 else 0
    for name in filled:
        shift_row(placed_rows[name], offsets[name] + shift)
        keepouts[name] = [(left + offsets[name] + shift, right + offsets[name] + shift)
                          for left, right in keepouts[name]]
    return placed_rows, doubled_axis + 2 * shift, keepouts, shift


def connect_sides(routing):
    """Turns one track of a cross-coupled net into a crossing one, which joins its two straps."""
    for first, second in routing.pairs:
        if first not in routing.strapped or first in routing.child_columns:
            continue
        own = routing.own(first)
        sides = {track.side for track in own}
        if {"L", "R"} <= sides and "X" not in sides:
            busy = {track.channel for track in routing.tracks.values()
                    if track.side == "X" and routing.matched(track.net)}
            chosen = min(own, key=lambda track: (track.channel not in busy, routing.order[track.channel]))
            chosen.side = "X"
            routing.tracks[(chosen.channel, second)].side = "X"


def keepout(routing, net, sides):
    """Common-centroid blocks under a strap of net that links tracks of the given sides."""
    spots = [routing.order[track.channel] for track in routing.own(net) if track.side in sides]
    if net in routing.ports:
        spots.append(-1 if net in routing.down else len(routing.order))
    spots += [-1] if net in routing.child_columns else []
    spots += [routing.order[channel] for channel, bulk in routing.bulk_nets.items() if bulk == net]
    if not spots:
        return []
    low, high = min(spots), max(spots)
    return [zone for name, row in routing.rows.items() if low < routing.order[row.channels[0]] + 0.5 < high
            for zone in routing.keepouts[name]]


def clear_of(x, zones):
    reach = STRAP_WIDTH // 2 + KEEPOUT_MARGIN
    return all(x + reach <= left or x - reach >= right for left, right in zones)


def place_columns(routing):
    """Strap positions of every strapped net."""
    columns = {net: list(positions) for net, positions in routing.child_columns.items()}
    used = [x for positions in columns.values() for x in positions]
    doubled_axis, flip = routing.doubled_axis, routing.flip

    def free(x, extra=()):
        return all(abs(x - other) >= STRAP_PITCH for other in list(used) + list(extra))

    for first, second in routing.pairs:
        if first not in routing.strapped or first in columns:
            continue
        own = routing.own(first)
        wanted = []
        for side in ("L", "R"):
            positions = [x for track in own if track.side == side for x in track.positions]
            if positions:
                wanted.append((side, sum(positions) / len(positions)))
        if not wanted:
            positions = [x for track in own for x in track.positions] or [doubled_axis / 2 - STRAP_PITCH]
            mean = sum(positions) / len(positions)
            wanted.append(("L" if 2 * mean < doubled_axis else "R", mean))
        elif len(wanted) == 2 and wanted[1][1] - wanted[0][1] < SINGLE_STRAP_SPREAD:
            # one strap, where a second would run beside the first, on the side whose crossing
            # tracks need the fewest new shields (a channel's bulk track is one already)
            def shields(side):
                crossing = {track.channel for track in own
                            if any((2 * x < doubled_axis) != (side == "L") for x in track.positions)}
                return sum(1 for channel in crossing
                           if (channel, routing.bulk_nets.get(channel)) not in routing.tracks)

            positions = [x for track in own for x in track.positions]
            wanted = [(min(("L", "R"), key=shields), sum(positions) / len(positions))]
        columns[first], columns[second] = [], []
        for side, target in wanted:
            zones = keepout(routing, first, {side, "X"} if len(wanted) > 1 else {"L", "R", "X"})
            sign = -1 if side == "L" else 1
            x = find_column(target, lambda x: (sign * (2 * x - doubled_axis) >= STRAP_PITCH and clear_of(x, zones)
                                               and free(flip(x))), used)
            columns[first].append(x)
            columns[second].append(flip(x))
            used += [x, flip(x)]
        routing.exits[first], routing.exits[second] = columns[first][:1], columns[second][:1]
    self_nets = [net for net in list(routing.ports) + sorted(routing.strapped - set(routing.ports))
             if net in routing.strapped and not routing.matched(net)]
    for net in dict.fromkeys(self_nets):
        if net in columns:
            continue
        centre = doubled_axis // 2
        zones = keepout(routing, net, {"L", "R", "X"})
        if doubled_axis % (2 * GRID) == 0 and clear_of(centre, zones) and free(centre):
            columns[net] = [centre]
            used.append(centre)
            continue
        x = find_column(doubled_axis / 2 - STRAP_PITCH,
                        lambda x: (2 * x <= doubled_axis - STRAP_PITCH and clear_of(x, zones)
                                   and free(flip(x), [x])), used)
        columns[net] = [x, flip(x)]
        used += [x, flip(x)]
    for net, positions in columns.items():
        routing.exits.setdefault(net, positions)
    routing.columns = columns


def track_span(routing, track, other):
    """Extent of a track over its stubs and straps, and over the mirror of its partner's."""
    positions = track.positions + track.links
    if other is not None:
        positions += [routing.flip(x) for x in other.positions + other.links]
    left, right = hull(positions)
    left, right = left - TRACK_OVERHANG, right + TRACK_OVERHANG
    short = TRACK_MINIMUM - (right - left)
    if short > 0:
        if track.side == "L":
            left -= short
        elif track.side == "R":
            right += short
        else:
            left -= snap(short / 2 + GRID / 2)
            right += snap(short / 2 + GRID / 2)
    return left, right


def set_spans(routing):
    doubled_axis, tracks = routing.doubled_axis, routing.tracks
    for track in tracks.values():
        reach = routing.columns.get(track.net, [])
        if track.side == "L":
            track.links = [x for x in reach if 2 * x <= doubled_axis]
        elif track.side == "R":
            track.links = [x for x in reach if 2 * x >= doubled_axis]
        if not track.links:
            track.links = list(reach)
            if (routing.matched(track.net) and track.links
                    and track.side != side_of(track.positions + track.links, doubled_axis)):
                track.side = "X"
    second_members = {second for _, second in routing.pairs}
    for (channel, net), track in tracks.items():
        other = routing.mirror.get(net, net)
        if net in second_members and (channel, other) in tracks:
            continue
        partner_track = tracks.get((channel, other))
        track.left, track.right = track_span(routing, track, partner_track)
        if other != net and partner_track is not None:
            partner_track.left, partner_track.right = routing.flip(track.right), routing.flip(track.left)
    # a self net needs its mirror half only beside matched tracks
    for channel in routing.order:
        here = routing.channel(channel).values()
        matched = [track for track in here if routing.matched(track.net)]
        low = min((track.left for track in matched), default=None)
        high = max((track.right for track in matched), default=None)
        for track in here:
            if routing.matched(track.net):
                continue
            left, right = track_span(routing, track, None)
            if matched:
                left, right = min(left, max(track.left, low)), max(right, min(track.right, high))
            track.left, track.right = left, right


def set_levels(routing):
    """Level of each track outwards from its row, and the level count per channel."""
    counts = {}
    for channel in routing.order:
        bulk = routing.bulk_nets.get(channel)
        here = routing.channel(channel)
        crossing, split = [], []
        for net, other in routing.pairs:
            if net in here and other in here:
                first, last = sorted((here[net], here[other]), key=lambda track: track.left)
                if last.left - first.right < SPLIT_GAP:
                    # one span for both, so that every crossing stub or strap meets both
                    left, right = min(first.left, last.left), max(first.right, last.right)
                    for track in (here[net], here[other]):
                        track.left, track.right = left, right
                    crossing.append((here[net], here[other]))
                else:
                    split.append((here[net], here[other]))
        paired = {track.net for pair in crossing + split for track in pair}
        singles = [track for net, track in here.items() if net not in paired and net != bulk]
        order = []
        # nest crossing pairs between two bulk tracks, so that both members see the same neighbours
        if crossing:
            shields = []
            for index in range(2):
                if index == 0 and bulk in here:
                    shields.append(here[bulk])
                else:
                    shield = Track(bulk, channel, [], shield=True, links=list(routing.columns[bulk]))
                    routing.tracks[(channel, f"{bulk}#{index}")] = shield
                    shields.append(shield)
            positions = [x for pair in crossing for track in pair for x in (track.left, track.right)]
            positions += [x + sign * TRACK_OVERHANG for x in routing.columns[bulk] for sign in (-1, 1)]
            left, right = hull(positions)
            for track in shields:
                track.left, track.right = (left, right) if track.shield else (min(left, track.left), max(right, track.right))
            inner = ([first_track for first_track, _ in crossing]
                     + [second_track for _, second_track in reversed(crossing)])
            order = [[shields[0]]] + [[track] for track in inner] + [[shields[1]]]
            for index, (first_track, second_track) in enumerate(crossing):
                first_track.reach_level = second_track.reach_level = len(order) - 2 - index
        elif bulk in here:
            order = [[here[bulk]]]
        order += [list(pair) for pair in split]
        order += [[track] for track in singles]
        for level, members in enumerate(order):
            for track in members:
                track.level = level
                if not track.reach_level:
                    track.reach_level = level
        counts[channel] = len(order)
    return counts


def stack(rows, placed_rows, counts, floor):
    """Row heights, channel bases and directions, and the ceiling."""
    bases = {}
    y = floor
    below = None
    for row in rows:
        placed = placed_rows[row.name]
        if not placed:
            continue
        lower, upper = row.channels
        bottom = y + TRACK_WIDTH // 2 + max(counts[lower] - 1, 0) * TRACK_PITCH + ROW_MARGIN
        if below is not None:
            bottom += TRACK_PITCH - TRACK_WIDTH
            if below[0] != row.kind:
                bottom = max(bottom, below[1] + ROW_GAP)
        top = bottom + max(item.device.place.height() for item in placed)
        set_row_y(placed, row.mirrored, top if row.mirrored else bottom)
        bases[lower] = (bottom - ROW_MARGIN, -1)
        bases[upper] = (top + ROW_MARGIN, +1)
        y = top + ROW_MARGIN + max(counts[upper] - 1, 0) * TRACK_PITCH + TRACK_WIDTH // 2
        below = (row.kind, top)
    return bases, y + TRACK_WIDTH


def draw_rows(paint, rows, ties):
    for row in rows:
        for item in row:
            paint.cell.insert(db.CellInstArray(item.device.index, item.transform))
        if row:
            paint.box(MET1, rail(row))
    for layer, box in ties:
        paint.box(layer, box)
    wells = [item.transform * item.device.nwell for row in rows for item in row
             if item.unit.type == "pfet" and item.device.nwell is not None]
    if wells:
        cover = wells[0]
        for box in wells[1:]:
            cover += box
        paint.box(NWELL, cover)


def draw_routing(paint, routing, stubs, bases):
    wires = []
    for stub in stubs:
        track = routing.tracks[(stub.channel, stub.net)]
        base, direction = bases[stub.channel]
        reach = base + direction * track.reach_level * TRACK_PITCH
        paint.via1(db.Point(stub.x, stub.y), stub.kind == "gate")
        paint.stub(stub.x, stub.y, reach)
        paint.via2(db.Point(stub.x, track.y))
        wires.append(Wire(stub.net, "met2", abs(reach - stub.y)))
    for track in routing.tracks.values():
        for x in track.links:
            paint.via3(db.Point(x, track.y))
        paint.track(track.y, track.left, track.right)
        wires.append(Wire(track.net, "met3", track.right - track.left))
    return wires


def draw_straps(paint, routing, ceiling, child_ceiling):
    """Met4 straps, and the extent of each by net and x."""
    reaches = {}
    for track in routing.tracks.values():
        for x in track.links:
            low, high = reaches.get((track.net, x), (track.y, track.y))
            reaches[(track.net, x)] = (min(low, track.y), max(high, track.y))
    ports = routing.ports
    straps = {}
    for net, positions in routing.columns.items():
        for x in positions:
            if (net, x) not in reaches and net not in ports:
                continue
            if net in routing.down:
                # a port that leaves through the floor, or a subcell's such port labelled at its foot,
                # at least PORT_PATCH long for the met4 minimum area
                low, high = reaches.get((net, x), (0, 0))
                straps[(net, x)] = (0, max(high + TRACK_WIDTH // 2, PORT_PATCH))
                continue
            low, high = reaches.get((net, x), (ceiling, ceiling))
            bottom, top = low - TRACK_WIDTH // 2, high + TRACK_WIDTH // 2
            if net in routing.child_columns:
                bottom = min(bottom, child_ceiling - STRAP_OVERLAP)
            if net in ports and x in routing.exits[net]:
                top = ceiling
            straps[(net, x)] = (bottom, top)
    for (net, x), (bottom, top) in list(straps.items()):
        twin = (routing.mirror.get(net, net), routing.flip(x))
        if twin in straps and twin != (net, x):
            other = straps[twin]
            straps[(net, x)] = (min(bottom, other[0]), max(top, other[1]))
    for net in ports:
        labelled = False
        for x in routing.exits[net]:
            if (net, x) in straps:
                box = paint.strap(x, *straps[(net, x)])
                if not labelled:
                    paint.port(net, box)
                    labelled = True
    for (net, x), (bottom, top) in straps.items():
        if net not in ports or x not in routing.exits[net]:
            paint.strap(x, bottom, top)
    return straps


def place_rows(layout, cell_entry, devices, plans):
    """Mirror-symmetric rows of units, nfets below pfets, above at most one subcell already in plans."""
    name = cell_entry["name"]
    instances = cell_entry.get("instances", [])
    if len(instances) > 1:
        raise LayoutError(f"{name}: one subcell instance per cell is supported, found {len(instances)}")
    child = (instances[0], plans[instances[0]["cell"]]) if instances else None

    units = units_of(cell_entry)
    for kind in ("nfet", "pfet"):
        bulks = sorted({unit.b for unit in units if unit.type == kind})
        if len(bulks) > 1:
            raise LayoutError(f"{name}: {kind} bulks on {', '.join(bulks)}, but a row shares one guard ring")
    partner, mirror = mirror_map(cell_entry.get("devices", []), seeds_of(cell_entry, plans))
    rows = split_rows(units, partner)
    pull = {}
    if child:
        # a subcell port that leaves through one strap pulls the devices on it to that side
        instance, plan = child
        single = {net: plan.columns[port][0] for port, net in instance["pins"].items() if len(plan.columns[port]) == 1}
        pull = {device["name"]: sum(2 * single[device[terminal]] - plan.doubled_axis for terminal in TERMINALS
                                    if device[terminal] in single)
                for device in cell_entry.get("devices", [])}
    child_axis = child[1].doubled_axis if child else None
    placed_rows, doubled_axis, keepouts, child_shift = arrange_rows(rows, partner, devices, child_axis, pull)
    rows = [row for row, _ in rows if placed_rows[row.name]]
    order = {channel: index for index, channel in enumerate(channel for row in rows for channel in row.channels)}

    cell = layout.create_cell(name)
    paint = Painter(layout, cell)
    floor = 0
    child_columns = {}
    child_ceiling = None
    if child:
        instance, plan = child
        cell.insert(db.CellInstArray(plan.cell.cell_index(), db.Trans(db.Trans.R0, child_shift, 0)))
        floor = plan.ceiling + CELL_GAP
        child_ceiling = plan.ceiling
        for child_port, net in instance["pins"].items():
            positions = [x + child_shift for x in plan.columns[child_port]]
            if net in child_columns and child_columns[net] != positions:
                raise LayoutError(f"{name}: net {net} joins two ports of {instance['name']}, which this router does not do")
            child_columns[net] = positions

    # TRACKS
    for row in rows:
        set_row_y(placed_rows[row.name], row.mirrored, 0)
    tracks = {}
    stubs = [stub for row in rows for stub in row_terminals(placed_rows[row.name], row.source_drain, row.gate)[0]]
    for stub in sorted(stubs, key=lambda stub: stub.x):
        track = tracks.setdefault((stub.channel, stub.net), Track(stub.net, stub.channel, []))
        track.positions.append(stub.x)
    for track in tracks.values():
        track.side = side_of(track.positions, doubled_axis) if mirror.get(track.net, track.net) != track.net else "X"
    channels_of = {}
    for (channel, net) in tracks:
        channels_of.setdefault(net, []).append(channel)
    ports = cell_entry["ports"]
    for port in ports:
        if port not in channels_of and port not in child_columns:
            raise LayoutError(f"{name}: port {port} reaches no device and no subcell")
    routing = Routing(doubled_axis=doubled_axis, mirror=mirror, pairs=pair_order(cell_entry, mirror), ports=ports,
                      tracks=tracks, child_columns=child_columns, keepouts=keepouts,
                      bulk_nets={channel: placed_rows[row.name][0].unit.b for row in rows for channel in row.channels},
                      rows={row.name: row for row in rows}, order=order)
    if child:
        routing.down = {net for port, net in child[0]["pins"].items() if port in child[1].floor_exits}
        for net in sorted(routing.down):
            if net in channels_of or net not in ports:
                raise LayoutError(f"{name}: net {net} leaves {child[0]['name']} through its floor, "
                                  "where only a port of the same name can meet it")
    else:
        # a port of the lowest channel alone leaves through the floor
        routing.down = {port for port in ports if port in channels_of and port not in routing.bulk_nets.values()
                        and all(order[channel] == 0 for channel in channels_of[port])}
    strapped = set(ports) | set(child_columns) | set(routing.bulk_nets.values())
    strapped |= {net for net, found in channels_of.items() if len(found) > 1}
    routing.strapped = strapped | {mirror.get(net, net) for net in strapped}

    # ROUTING
    connect_sides(routing)
    place_columns(routing)
    set_spans(routing)
    counts = set_levels(routing)
    bases, ceiling = stack(rows, placed_rows, counts, floor)
    for track in tracks.values():
        base, direction = bases[track.channel]
        track.y = base + direction * track.level * TRACK_PITCH
    stubs, ties = [], []
    for row in rows:
        more, more_ties = row_terminals(placed_rows[row.name], row.source_drain, row.gate)
        stubs += more
        ties += more_ties

    # DRAWING
    placed = [placed_rows[row.name] for row in rows]
    draw_rows(paint, placed, ties)
    wires = draw_routing(paint, routing, stubs, bases)
    straps = draw_straps(paint, routing, ceiling, child_ceiling)
    wires += [Wire(net, "met4", top - bottom) for (net, x), (bottom, top) in straps.items()]

    bounds = cell.bbox()
    spans = {row.name: hull([item.x + item.device.ring.left for item in placed_rows[row.name]]
                            + [item.x + item.device.ring.right for item in placed_rows[row.name]]) for row in rows}
    plan = CellPlan(name=name, cell=cell, columns={port: routing.exits[port] for port in ports}, ceiling=ceiling,
                    doubled_axis=doubled_axis, mirror={port: mirror.get(port, port) for port in ports},
                    pairs=routing.pairs, partner=partner, tracks=list(tracks.values()), wires=wires,
                    centres={item.unit.name: 2 * item.x + item.device.ring.left + item.device.ring.right
                             for row in placed for item in row},
                    area_um2=bounds.width() * bounds.height() * layout.dbu ** 2, devices=len(units),
                    floor_exits=routing.down & set(ports), spans=spans, straps=straps)
    return plan
