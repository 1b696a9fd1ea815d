import klayout.db as db

from athwart_sizer import layout
from athwart_sizer.devices import resistor_units_of, units_of
from athwart_sizer.layout import CellPlan, LayoutError, Painter, Wire

FEEDBACK = "VFB"
RING_MARGIN = 1000  # nm from the implants and tracks to the tap ring


# CHAIN

def chain(name, cell_entry):
    """Resistor devices from the first port to the last, end to end, and the count above the feedback tap."""
    if units_of(cell_entry) or cell_entry.get("instances"):
        raise LayoutError(f"{name}: a ladder holds resistors only")
    ports = cell_entry["ports"]
    remaining = [device for device in cell_entry["devices"] if not device.get("dummy")]
    segments, net = [], ports[0]
    while remaining:
        following = [device for device in remaining if device["p"] == net]
        if len(following) != 1:
            raise LayoutError(f"{name}: {len(following)} resistors start at {net}, a ladder needs one")
        segments.append(following[0])
        remaining.remove(following[0])
        net = following[0]["n"]
    if net != ports[-1]:
        raise LayoutError(f"{name}: the resistors run from {ports[0]} to {net}, not to {ports[-1]}")
    above = [index for index, device in enumerate(segments) if device["n"] == FEEDBACK]
    if not above or above[0] + 1 >= len(segments):
        raise LayoutError(f"{name}: no tap {FEEDBACK} between two resistors")
    return segments, above[0] + 1


# INTERLEAVE

def nearest_free(slots, target, pair):
    """Free position nearest to target, whose mirror is free too when pair is set."""
    count = len(slots)
    for position in sorted(range(count), key=lambda position: (abs(position - target), position)):
        mirror = count - 1 - position
        if slots[position] is None and (not pair or (mirror != position and slots[mirror] is None)):
            return position
    raise LayoutError("no free position left in the ladder row")


def interleave(counts, split):
    """Segment index at every position of the row, dummies aside.

    The two segments beside the feedback tap share the middle. The outer
    segments of the side with fewer units spread evenly over the row in mirror
    pairs, and the other side's outer segments fill what is left, so both
    halves have one centroid."""
    total = sum(counts)
    slots = [None] * total
    middle = [split - 1] * counts[split - 1] + [split] * counts[split]
    start = (total - len(middle)) // 2
    for offset, segment in enumerate(middle):
        slots[start + offset] = segment
    above = [segment for segment in range(split - 1) for _ in range(counts[segment])]
    below = [segment for segment in range(split + 1, len(counts)) for _ in range(counts[segment])]
    spread, fill = (above, below) if len(above) <= len(below) else (below, above)
    for index in range(len(spread) // 2):
        target = (index + 0.5) * total / len(spread) - 0.5
        position = nearest_free(slots, target, pair=True)
        slots[position] = spread[index]
        slots[total - 1 - position] = spread[len(spread) - 1 - index]
    if len(spread) % 2:
        slots[nearest_free(slots, (total - 1) / 2, pair=False)] = spread[len(spread) // 2]
    fill = iter(fill)
    return [next(fill) if segment is None else segment for segment in slots]


def row_sequence(name, cell_entry):
    """(unit, bottom net, top net) from left to right: dummies at both ends, the chain interleaved between."""
    segments, split = chain(name, cell_entry)
    units = resistor_units_of(cell_entry)
    dummies = [unit for unit in units if unit.dummy]
    if len(dummies) < 2:
        raise LayoutError(f"{name}: {len(dummies)} dummy units, the row needs one at each end")
    by_segment = [[unit for unit in units if unit.device == device["name"]] for device in segments]
    slots = interleave([len(members) for members in by_segment], split)
    positions = {}
    for position, segment in enumerate(slots):
        positions.setdefault(segment, []).append(position)
    placed = [None] * len(slots)
    for segment, members in enumerate(by_segment):
        for unit, position in zip(members, positions[segment], strict=True):
            placed[position] = unit
    # alternate the ends along the chain, so each link lies in one channel
    along = [unit for members in by_segment for unit in members]
    sequence = [None] * len(slots)
    for index, unit in enumerate(along):
        ends = (unit.n, unit.p) if index % 2 == 0 else (unit.p, unit.n)
        sequence[placed.index(unit)] = (unit, *ends)
    left, right = dummies[: len(dummies) // 2], dummies[len(dummies) // 2:]
    return ([(unit, unit.p, unit.n) for unit in left] + sequence + [(unit, unit.p, unit.n) for unit in right])


# FLOORPLAN

def channels(placed, ring, reach=None):
    tracks = {}
    for side in (0, 1):
        spans, levels = layout.resistor_channel(placed, side, skip={ring}, reach=(reach or {}).get(side))
        tracks[side] = (spans, levels)
    return tracks


def content(placed, tracks):
    box = db.Box()
    for item in placed:
        box += item.place
    for side, (spans, levels) in tracks.items():
        for net, (left, right) in spans.items():
            y = layout.track_y(placed, side, levels[net])
            box += db.Box(left, y - layout.VIA1_PAD_LONG // 2, right, y + layout.VIA1_PAD_LONG // 2)
    return box


def strap_columns(name, placed, ports, ring):
    """Port straps, each over its own track or, for the ring net, over the middle of the row."""
    row = db.Box()
    for item in placed:
        row += item.body
    used, columns, sides = [], {}, {}
    for port in ports:
        if port == ring:
            target, low, high = row.center().x, row.left, row.right
        else:
            found = [(side, pad) for side in (0, 1) for net, pads in layout.resistor_pads(placed, side).items()
                     if net == port for pad in pads]
            if len({side for side, _ in found}) != 1:
                raise LayoutError(f"{name}: tap {port} must lie in one channel")
            sides[port] = found[0][0]
            xs = [pad.center().x for _, pad in found]
            low, high = min(xs) - layout.STRAP_PITCH * 4, max(xs) + layout.STRAP_PITCH * 4
            target = (min(xs) + max(xs)) / 2
        x = layout.find_column(target, lambda x, low=low, high=high: low <= x <= high, used)
        used.append(x)
        columns[port] = x
    return columns, sides


def build_cell(target, name, cells, devices, plans):
    cell_entry = cells[name]
    ports = cell_entry["ports"]
    sequence = row_sequence(name, cell_entry)
    rings = {unit.b for unit, _, _ in sequence}
    if len(rings) != 1 or rings != {ports[-1]}:
        raise LayoutError(f"{name}: resistor bodies on {', '.join(sorted(rings))}, the tap ring is {ports[-1]}")
    ring = ports[-1]

    # PLACEMENT
    # measure at the origin, then move the row clear of negative coordinates
    placed = layout.place_resistor_row(sequence, devices)
    columns, sides = strap_columns(name, placed, ports, ring)
    reach = {side: {port: [columns[port]] for port, where in sides.items() if where == side} for side in (0, 1)}
    grow = RING_MARGIN + layout.TAP_WIDTH + layout.TAP_IMPLANT
    outer = content(placed, channels(placed, ring, reach)).enlarged(grow, grow)
    placed = layout.place_resistor_row(sequence, devices, -outer.left, -outer.bottom)
    columns = {port: x - outer.left for port, x in columns.items()}
    reach = {side: {port: [columns[port]] for port, where in sides.items() if where == side} for side in (0, 1)}
    tracks = channels(placed, ring, reach)
    outer = outer.moved(-outer.left, -outer.bottom)

    # DRAWING
    cell = target.create_cell(name)
    paint = Painter(target, cell)
    layout.draw_resistor_row(paint, placed)
    inner = layout.tap_ring(paint, outer)
    heights, wires = {}, []
    for side, (spans, levels) in tracks.items():
        heights[side] = layout.draw_resistor_channel(paint, placed, side, spans, levels)
        wires += [Wire(net, "met2", right - left) for net, (left, right) in spans.items()]
        bar = inner.top + layout.TAP_WIDTH // 2 if side else inner.bottom - layout.TAP_WIDTH // 2
        layout.tie_resistor_ends(paint, placed, ring, side, bar)
    straps = {}
    for port in ports:
        x = columns[port]
        if port == ring:
            for y in (inner.bottom - layout.TAP_WIDTH // 2, inner.top + layout.TAP_WIDTH // 2):
                layout.via_stack(paint, db.Point(x, y), low=1)
        else:
            layout.via_stack(paint, db.Point(x, heights[sides[port]][port]), low=2)
        box = paint.strap(x, outer.bottom, outer.top)
        paint.port(port, box)
        straps[(port, x)] = (outer.bottom, outer.top)
        wires.append(Wire(port, "met4", outer.height()))

    bounds = cell.bbox()
    return CellPlan(name=name, cell=cell, columns={port: [columns[port]] for port in ports}, ceiling=outer.top,
                    doubled_axis=outer.left + outer.right, mirror={port: port for port in ports}, wires=wires,
                    centres={item.unit.name: item.body.left + item.body.right for item in placed},
                    area_um2=bounds.width() * bounds.height() * target.dbu ** 2, devices=len(placed),
                    spans={"ladder": (inner.left, inner.right)}, straps=straps)
