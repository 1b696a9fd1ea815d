import math

import klayout.db as db

from athwart_sizer import equations, placement
from athwart_sizer.devices import resistor_units_of, units_of
from athwart_sizer.estimates import SizingError

NAME = "ladder"
PORTS = ["VOUT", "VH", "VFB", "VL", "VSS"]
SEGMENTS = ("R1", "R2", "R3", "R4")
TAPS = ("VOUT", "VH", "VFB", "VL", "VSS")

# COUNT SEARCH
MIDDLE_UNITS = (1, 2, 3)  # units of VH-VFB and of VFB-VL
MAX_UNITS = 200
RATIO_TOLERANCE = 0.5e-3  # volts of VREF
WINDOW_TOLERANCE = 0.15  # share of the half-width
THEVENIN_TOLERANCE = 0.005  # RREF from whole units against the VFB tap

# UNIT RESISTOR
LENGTH_GRID = 0.01
MIN_LENGTH = 1.0
MAX_LENGTH = 40.0
DUMMIES = 2


def counts(spec):
    """Unit counts of R1 to R4 with the tap ratio within a fraction of a millivolt of VREF and both window
    half-widths at VOUT near the target. Preferred are a VFB tap whose Thevenin resistance is a whole number
    of units, so that RREF matches it, then the fewest units, then the window nearest the target."""
    target = spec.ladder.tap_ratio
    half_width = spec.ladder.window_half_width_mv * 1e-3
    best = None
    for middle in MIDDLE_UNITS:
        for total in range(2 * middle + 2, MAX_UNITS + 1):
            bottom = round(target * total) - middle
            top = total - bottom - 2 * middle
            if bottom < 1 or top < 1:
                continue
            found = (top, middle, middle, bottom)
            if abs(ratio_of(found) - target) * spec.vout > RATIO_TOLERANCE:
                continue
            low, high = window_edges(found, spec.vout)
            miss = max(abs(spec.vout - low - half_width), abs(high - spec.vout - half_width)) / half_width
            if miss > WINDOW_TOLERANCE:
                continue
            key = (thevenin_miss(found) > THEVENIN_TOLERANCE, total, miss)
            if best is None or key < best[0]:
                best = (key, found)
    if best is None:
        raise SizingError(f"ladder.window_half_width_mv: no ladder of up to {MAX_UNITS} equal units gives a tap "
                          f"ratio of {target:g} and window edges within {WINDOW_TOLERANCE:.0%} of "
                          f"{spec.ladder.window_half_width_mv:g} mV")
    return best[1]


def thevenin_units(units):
    return equations.tap_resistance(units, "VFB")


def reference_units(units):
    return max(1, round(thevenin_units(units)))


def thevenin_miss(units):
    return abs(reference_units(units) / thevenin_units(units) - 1)


def ratio_of(units):
    return equations.ladder_taps(units, 1.0)[1]


def window_edges(units, vout):
    """VOUT at which VH and VL reach the VREF that VFB gives at vout: the window's low and high edges."""
    vref = ratio_of(units) * vout
    high_tap, _, low_tap = equations.ladder_taps(units, 1.0)
    return vref / high_tap, vref / low_tap


def body_resistance(row, width, length):
    return row["sheet_ohm"] * (length - row["length_shrink_um"]) / width


def unit_resistance(tables, corner, width, length):
    row = tables.resistor(corner, width)
    return body_resistance(row, width, length) + row["head_ohm"]


def unit_sigma(tables, corner, width, length):
    """Relative sigma of one unit: body Pelgrom and head mismatch"""
    row = tables.resistor(corner, width)
    body = body_resistance(row, width, length)
    total = body + row["head_ohm"]
    body_sigma = row["body_pelgrom_pct_um"] / 100 / math.sqrt(width * length)
    head_sigma = row["head_mismatch_pct"] / 100
    return math.hypot(body / total * body_sigma, row["head_ohm"] / total * head_sigma)


def vout_sigma(spec, tables, units, width, length, corner="tt"):
    """Trip sigma at VOUT from the ladder alone: the ratio's spread with independent units"""
    above = units[0] + units[1]
    below = units[2] + units[3]
    total = above + below
    return spec.vout * unit_sigma(tables, corner, width, length) * math.sqrt(above / (below * total))


def corners(spec):
    return [corner.name for corner in spec.corners]


def choose_unit(spec, tables, units):
    """The kit width of least area whose unit, at the length that keeps the ladder current inside its
    share at every corner, also holds the ladder's sigma share at VOUT"""
    total = sum(units)
    least_unit = spec.vout / (spec.quiescent.ladder_ua * 1e-6 * total)
    share = spec.accuracy.ladder_sigma_mv * 1e-3
    choices = []
    for width in tables.resistor_widths():
        rows = [tables.resistor(name, width) for name in corners(spec)]
        length = max((least_unit - row["head_ohm"]) * width / row["sheet_ohm"] + row["length_shrink_um"]
                     for row in rows)
        length = max(MIN_LENGTH, math.ceil(round(length / LENGTH_GRID, 6)) * LENGTH_GRID)
        while vout_sigma(spec, tables, units, width, length) > share and length < MAX_LENGTH:
            length = round(length + LENGTH_GRID, 3)
        if vout_sigma(spec, tables, units, width, length) <= share:
            choices.append((width * length, width, round(length, 3)))
    if not choices:
        raise SizingError(f"accuracy.ladder_sigma_mv: no res_xhigh_po width of the kit holds {share * 1e3:g} mV "
                          f"at VOUT with {total} units up to L {MAX_LENGTH:g} um")
    _, width, length = min(choices)
    return width, length


def size(spec, tables, sized):
    units = counts(spec)
    width, length = choose_unit(spec, tables, units)
    names = corners(spec)
    unit_ohm = {name: unit_resistance(tables, name, width, length) for name in names}
    current = {name: spec.vout / (sum(units) * unit_ohm[name]) for name in names}
    taps = equations.ladder_taps(units, spec.vout)
    low, high = window_edges(units, spec.vout)
    sizes = {"units": list(units), "width": width, "length": length, "vref_v": round(taps[1], 6)}
    prediction = {
        "ladder": {
            "units": list(units),
            "taps_v": {name: round(value, 6) for name, value in zip(TAPS[1:4], taps)},
            "unit_ohm": {name: round(value, 1) for name, value in unit_ohm.items()},
            "current_ua": {name: round(value * 1e6, 3) for name, value in current.items()},
            "sigma_vout_mv": round(vout_sigma(spec, tables, units, width, length) * 1e3, 3),
            "window_v": [round(low, 5), round(high, 5)],
        },
    }
    return sizes, prediction, report(spec, sizes, prediction["ladder"])


def report(spec, sizes, figures):
    units = sizes["units"]
    rows = [
        "## Ladder",
        "",
        f"Four segments of equal res_xhigh_po units, W {sizes['width']} um and L {sizes['length']} um, with "
        f"{DUMMIES // 2} dummy at each end. VREF is the VFB tap at VOUT {spec.vout:g} V, equation (1).",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Units R1 (VOUT-VH), R2 (VH-VFB), R3 (VFB-VL), R4 (VL-VSS) | {', '.join(str(count) for count in units)} |",
        f"| Tap ratio VFB/VOUT | {ratio_of(units):.5f} (specification {spec.ladder.tap_ratio:g}) |",
        f"| VREF | {sizes['vref_v']:.4f} V |",
        f"| Taps VH, VFB, VL at VOUT {spec.vout:g} V | "
        + ", ".join(f"{value:.4f}" for value in figures["taps_v"].values()) + " V |",
        f"| Ladder sigma at VOUT | {figures['sigma_vout_mv']} mV (share {spec.accuracy.ladder_sigma_mv:g} mV) |",
        "",
        "Window edges are the VOUT at which VH or VL meets VREF, from equation (1) with each corner's "
        "resistances. Every segment is made of the same unit, so the edges move only with mismatch.",
        "",
        "| Corner | Unit (Ohm) | Total (kOhm) | Current at VOUT (uA) | Window low edge (V) | Window high edge (V) |",
        "|---|---|---|---|---|---|",
    ]
    for name, value in figures["unit_ohm"].items():
        low, high = equations.window_edges([count * value for count in units], sizes["vref_v"])
        rows.append(f"| {name} | {value} | {value * sum(units) / 1e3:.1f} | {figures['current_ua'][name]} | "
                    f"{low:.4f} | {high:.4f} |")
    rows += ["", f"The ladder's share of the quiescent budget is {spec.quiescent.ladder_ua:g} uA."]
    return "\n".join(rows)


def topology(ladder):
    width, length = ladder["width"], ladder["length"]
    devices = []
    for index, (segment, count) in enumerate(zip(SEGMENTS, ladder["units"])):
        devices.append({"name": segment, "type": "res_xhigh_po", "p": TAPS[index], "n": TAPS[index + 1], "b": "VSS",
                        "w": width, "l": length, "series": count, "group": "ladder"})
    devices.append({"name": "RD", "type": "res_xhigh_po", "p": "VSS", "n": "VSS", "b": "VSS", "w": width,
                    "l": length, "units": DUMMIES, "group": "dummy", "dummy": True})
    return {"ports": PORTS, "devices": devices}


# FLOORPLAN

FEEDBACK = "VFB"
RING_MARGIN = 1000  # nm from the implants and tracks to the tap ring


# CHAIN

def chain(name, cell_entry):
    """Resistor devices from the first port to the last, end to end, and the count above the feedback tap."""
    if units_of(cell_entry) or cell_entry.get("instances"):
        raise placement.LayoutError(f"{name}: a ladder holds resistors only")
    ports = cell_entry["ports"]
    remaining = [device for device in cell_entry["devices"] if not device.get("dummy")]
    segments, net = [], ports[0]
    while remaining:
        following = [device for device in remaining if device["p"] == net]
        if len(following) != 1:
            raise placement.LayoutError(f"{name}: {len(following)} resistors start at {net}, a ladder needs one")
        segments.append(following[0])
        remaining.remove(following[0])
        net = following[0]["n"]
    if net != ports[-1]:
        raise placement.LayoutError(f"{name}: the resistors run from {ports[0]} to {net}, not to {ports[-1]}")
    above = [index for index, device in enumerate(segments) if device["n"] == FEEDBACK]
    if not above or above[0] + 1 >= len(segments):
        raise placement.LayoutError(f"{name}: no tap {FEEDBACK} between two resistors")
    return segments, above[0] + 1


# INTERLEAVE

def nearest_free(slots, target, pair):
    """Free position nearest to target, whose mirror is free too when pair is set."""
    count = len(slots)
    for position in sorted(range(count), key=lambda position: (abs(position - target), position)):
        mirror = count - 1 - position
        if slots[position] is None and (not pair or (mirror != position and slots[mirror] is None)):
            return position
    raise placement.LayoutError("no free position left in the ladder row")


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
        raise placement.LayoutError(f"{name}: {len(dummies)} dummy units, the row needs one at each end")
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
        spans, levels = placement.resistor_channel(placed, side, skip={ring}, reach=(reach or {}).get(side))
        tracks[side] = (spans, levels)
    return tracks


def content(placed, tracks):
    box = db.Box()
    for item in placed:
        box += item.place
    for side, (spans, levels) in tracks.items():
        for net, (left, right) in spans.items():
            y = placement.track_y(placed, side, levels[net])
            box += db.Box(left, y - placement.VIA1_PAD_LONG // 2, right, y + placement.VIA1_PAD_LONG // 2)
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
            found = [(side, pad) for side in (0, 1) for net, pads in placement.resistor_pads(placed, side).items()
                     if net == port for pad in pads]
            if len({side for side, _ in found}) != 1:
                raise placement.LayoutError(f"{name}: tap {port} must lie in one channel")
            sides[port] = found[0][0]
            xs = [pad.center().x for _, pad in found]
            low, high = min(xs) - placement.STRAP_PITCH * 4, max(xs) + placement.STRAP_PITCH * 4
            target = (min(xs) + max(xs)) / 2
        x = placement.find_column(target, lambda x, low=low, high=high: low <= x <= high, used)
        used.append(x)
        columns[port] = x
    return columns, sides


def floorplan(target, cell_entry, devices, plans, cells):
    name = cell_entry["name"]
    ports = cell_entry["ports"]
    sequence = row_sequence(name, cell_entry)
    rings = {unit.b for unit, _, _ in sequence}
    if len(rings) != 1 or rings != {ports[-1]}:
        raise placement.LayoutError(f"{name}: resistor bodies on {', '.join(sorted(rings))}, the tap ring is {ports[-1]}")
    ring = ports[-1]

    # PLACEMENT
    # measure at the origin, then move the row clear of negative coordinates
    placed = placement.place_resistor_row(sequence, devices)
    columns, sides = strap_columns(name, placed, ports, ring)
    reach = {side: {port: [columns[port]] for port, where in sides.items() if where == side} for side in (0, 1)}
    grow = RING_MARGIN + placement.TAP_WIDTH + placement.TAP_IMPLANT
    outer = content(placed, channels(placed, ring, reach)).enlarged(grow, grow)
    placed = placement.place_resistor_row(sequence, devices, -outer.left, -outer.bottom)
    columns = {port: x - outer.left for port, x in columns.items()}
    reach = {side: {port: [columns[port]] for port, where in sides.items() if where == side} for side in (0, 1)}
    tracks = channels(placed, ring, reach)
    outer = outer.moved(-outer.left, -outer.bottom)

    # DRAWING
    cell = target.create_cell(name)
    paint = placement.Painter(target, cell)
    placement.draw_resistor_row(paint, placed)
    inner = placement.tap_ring(paint, outer)
    heights, wires = {}, []
    for side, (spans, levels) in tracks.items():
        heights[side] = placement.draw_resistor_channel(paint, placed, side, spans, levels)
        wires += [placement.Wire(net, "met2", right - left) for net, (left, right) in spans.items()]
        bar = inner.top + placement.TAP_WIDTH // 2 if side else inner.bottom - placement.TAP_WIDTH // 2
        placement.tie_resistor_ends(paint, placed, ring, side, bar)
    straps = {}
    for port in ports:
        x = columns[port]
        if port == ring:
            for y in (inner.bottom - placement.TAP_WIDTH // 2, inner.top + placement.TAP_WIDTH // 2):
                placement.via_stack(paint, db.Point(x, y), low=1)
        else:
            placement.via_stack(paint, db.Point(x, heights[sides[port]][port]), low=2)
        box = paint.strap(x, outer.bottom, outer.top)
        paint.port(port, box)
        straps[(port, x)] = (outer.bottom, outer.top)
        wires.append(placement.Wire(port, "met4", outer.height()))

    bounds = cell.bbox()
    return placement.CellPlan(name=name, cell=cell, columns={port: [columns[port]] for port in ports}, ceiling=outer.top,
                    doubled_axis=outer.left + outer.right, mirror={port: port for port in ports}, wires=wires,
                    centres={item.unit.name: item.body.left + item.body.right for item in placed},
                    area_um2=bounds.width() * bounds.height() * target.dbu ** 2, devices=len(placed),
                    spans={"ladder": (inner.left, inner.right)}, straps=straps)
