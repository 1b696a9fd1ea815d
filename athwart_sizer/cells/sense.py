import math
from dataclasses import dataclass, field

import klayout.db as db

from athwart_sizer import placement
from athwart_sizer.cells import double_tail, ladder as ladder_cell, main_comparator, ring_clock
from athwart_sizer.devices import resistor_units_of, units_of
from athwart_sizer.estimates import SizingError
from athwart_sizer.placement import (STRAP_PITCH, STRAP_WIDTH, TRACK_OVERHANG, TRACK_PITCH, TRACK_WIDTH, VIA1_PAD_LONG,
                                     CellPlan, LayoutError, Painter, Wire, snap)
from athwart_sizer.sizing_file import is_resistor
from athwart_sizer.technology import MET1, MET3, MET4

NAME = "sense"
PORTS = ["VDD", "VSS", "CLK", "VOUT", "VREF", "Q", "QB"]
INNER_NETS = ["VH", "VFB", "VL", "VREFC"]

# DECOUPLING
DECOUPLING_WIDTH = 6.0
DECOUPLING_LENGTHS = (8.0, 6.0, 4.0, 2.0)
CAPACITANCE_SLACK = 0.95  # fewer, larger devices within this share of the most decoupling
TAU_SHARE = 0.25  # of the steady clock period at each corner
# the two inputs' capacitances differ by wiring and the ladder's own body capacitance
WIRING_ASYMMETRY = 0.01
DEAD_BAND = 1.0e-3  # trip shift towards the last decision, at the comparator input


def steady_periods(spec):
    """Steady clock period by corner, the specification's steady rate scaled by each corner's ceiling. The ring's
    own steady rates are slower at every corner (doc/ring_clock.rst), so this bound is the tighter one."""
    nominal = spec.corner("tt").clock_ceiling_mhz
    return {corner.name: 1.0 / (spec.steady_clock_hz * corner.clock_ceiling_mhz / nominal) for corner in spec.corners}


def refuse_faster_ring(spec, sized):
    """The decoupling's bound holds for the ring only where the ring's steady period is no shorter"""
    ring = sized.get(ring_clock.NAME, {}).get("prediction", {}).get("ring_clock", {}).get("steady_mhz")
    if not ring:
        return
    for name, period in steady_periods(spec).items():
        if 1e-6 / ring[name] < period:
            raise SizingError(f"clock.steady_mhz: the ring's steady rate at {name} ({ring[name]:g} MHz) is faster "
                              f"than the {1e-6 / period:.3g} MHz that the input decoupling is bounded against")


def thevenin(units, unit_ohm):
    above = units[0] + units[1]
    below = units[2] + units[3]
    return above * below / (above + below) * unit_ohm


def pair_gate(tables, corner, comparator):
    width, length = comparator["input_pair"]
    return tables.cgg_per_um2(corner, "nfet", length) * width * length * comparator["input_units"]


def settled_charge(spec, tables, corner, comparator):
    """Charge that one input gives up over a decision. At its end FN, FP and the common source are all at
    ground, so the pair's channel is inverted at the full VREF."""
    length = comparator["input_pair"][1]
    return pair_gate(tables, corner, comparator) * max(spec.vref - tables.vt(corner, "nfet", length), 0.0)


def decision_charge(spec, tables, corner, comparator, tail_voltage):
    """The part already drawn while the pair integrates: the common source falls from a source follower's
    level with the tail off to the tail voltage."""
    length = comparator["input_pair"][1]
    resting = spec.vref / 2
    for _ in range(4):
        resting = spec.vref - tables.vt(corner, "nfet", length, vsb=min(max(resting, 0.1), 0.6))
    return pair_gate(tables, corner, comparator) * max(resting - tail_voltage, 0.0)


def decoupling_unit(tables, corner, length, gate_voltage):
    return tables.mos_capacitance(corner, gate_voltage, length) * DECOUPLING_WIDTH * length


def size_inputs(spec, tables, ladder, comparator, tail_voltages):
    """RREF from the ladder's units, and the most MOS decoupling that keeps each input's time constant
    within its share of the steady period at every corner. The fastest corner binds. Then the kick."""
    periods = steady_periods(spec)
    names = list(periods)
    unit_ohm = {name: ladder_unit(tables, name, ladder) for name in names}
    tap = {name: thevenin(ladder["units"], unit_ohm[name]) for name in names}
    reference_units = ladder_cell.reference_units(ladder["units"])
    reference = {name: reference_units * unit_ohm[name] for name in names}
    resistance = {name: max(tap[name], reference[name]) for name in names}
    vref = spec.vref

    def nodes(length, count):
        return {name: count * decoupling_unit(tables, name, length, vref) + pair_gate(tables, name, comparator)
                for name in names}

    choices = []
    for length in DECOUPLING_LENGTHS:
        count = 0
        while all(resistance[name] * node <= TAU_SHARE * periods[name]
                  for name, node in nodes(length, count + 1).items()):
            count += 1
        if count:
            choices.append((-nodes(length, count)["tt"], count * length, length, count))
    if not choices:
        raise SizingError(f"clock.steady_mhz: the tap's {tap['tt'] / 1e3:.1f} kOhm with the input pair's gate alone "
                          f"exceeds {TAU_SHARE:g} of the steady period, so no decoupling fits")
    most = -min(choices)[0]
    count, _, length = min((count, -length, length) for capacitance, _, length, count in choices
                           if -capacitance >= CAPACITANCE_SLACK * most)
    node = nodes(length, count)
    tau = {name: resistance[name] * node[name] for name in names}
    settled = {name: settled_charge(spec, tables, name, comparator) for name in names}
    early = {name: decision_charge(spec, tables, name, comparator, tail_voltages[name]) for name in names}
    kick = {name: settled[name] / node[name] for name in names}
    fraction = {name: early[name] / settled[name] for name in names}
    # each edge's charge comes back through RREF and the tap, whose difference leaves an average offset
    drop = {name: settled[name] / periods[name] * abs(tap[name] - reference[name]) for name in names}
    left = {name: kick[name] * fraction[name] * WIRING_ASYMMETRY + drop[name] for name in names}
    share = kick_share(spec) * spec.ladder.tap_ratio
    worst = max(names, key=lambda name: left[name])
    if left[worst] > share:
        raise SizingError(f"accuracy.systematic_mv: matched RC leaves {left[worst] * 1e3:.2f} mV of kick at the "
                          f"comparator input at {worst}, over the {share * 1e3:.2f} mV that its share allows, "
                          f"and neutralising capacitors are not built")
    return {
        "reference_units": reference_units,
        "decoupling": (DECOUPLING_WIDTH, length),
        "decoupling_units": count,
        "tap_ohm": tap,
        "reference_ohm": reference,
        "node_f": node,
        "tau_s": tau,
        "tau_bound_s": {name: TAU_SHARE * periods[name] for name in names},
        "kick_v": kick,
        "decision_fraction": fraction,
        "kick_left_v": left,
        "kick_bound_v": min(kick_bound(spec, tables, name, share, fraction[name]) for name in names),
        "cure": "matched RC",
    }


def kick_bound(spec, tables, corner, share, fraction):
    """The largest kick whose part at the decision keeps the difference left within its share and the pair
    in strong inversion"""
    headroom = spec.vref - double_tail.strong_inversion_floor(tables, corner)
    return min(share / WIRING_ASYMMETRY, headroom) / fraction


def kick_share(spec):
    """Systematic share at VOUT that the kick may take, after the dead band"""
    return (spec.accuracy.systematic_mv * 1e-3 - DEAD_BAND / spec.ladder.tap_ratio) / 2


def ladder_unit(tables, corner, ladder):
    return ladder_cell.unit_resistance(tables, corner, ladder["width"], ladder["length"])


# SIZING


def size(spec, tables, sized):
    ladder = sized[ladder_cell.NAME]["sizes"]
    comparator = sized[double_tail.NAME]["sizes"]
    tails = {corner.name: double_tail.tail_point(spec, tables, corner.name, comparator)[0] for corner in spec.corners}
    refuse_faster_ring(spec, sized)
    inputs = size_inputs(spec, tables, ladder, comparator, tails)
    period = 1.0 / spec.steady_clock_hz
    comparator_sigma = sized[double_tail.NAME]["prediction"]["offset_sigma_mv"] / spec.ladder.tap_ratio
    ladder_sigma = sized[ladder_cell.NAME]["prediction"]["ladder"]["sigma_vout_mv"]
    trip_sigma = math.hypot(comparator_sigma, ladder_sigma)
    sizes = {"ladder": ladder, "reference_units": inputs["reference_units"], "decoupling": inputs["decoupling"],
             "decoupling_units": inputs["decoupling_units"]}
    milli = {name: round(value * 1e3, 3) for name, value in inputs["kick_v"].items()}
    prediction = {
        "trip_sigma_mv": round(trip_sigma, 3),
        "sense": {
            "tap_kohm": {name: round(value / 1e3, 2) for name, value in inputs["tap_ohm"].items()},
            "reference_kohm": {name: round(value / 1e3, 2) for name, value in inputs["reference_ohm"].items()},
            "input_pf": {name: round(value * 1e12, 3) for name, value in inputs["node_f"].items()},
            "tau_ns": {name: round(value * 1e9, 2) for name, value in inputs["tau_s"].items()},
            "tau_bound_ns": {name: round(value * 1e9, 2) for name, value in inputs["tau_bound_s"].items()},
            "decision_fraction": {name: round(value, 3) for name, value in inputs["decision_fraction"].items()},
            "kick_mv": milli,
            "kick_left_mv": {name: round(value * 1e3, 3) for name, value in inputs["kick_left_v"].items()},
            "kick_bound_mv": round(inputs["kick_bound_v"] * 1e3, 1),
            # the step lands a quarter period before an edge, and the decision must follow within its high phase
            "follow_lead_ns": round(period / 4 * 1e9, 2),
            "follow_bound_ns": round(3 * period / 4 * 1e9, 2),
            "cure": inputs["cure"],
        },
    }
    return sizes, prediction, report(spec, sized, sizes, prediction)


def budget(spec, sized, prediction):
    """Accuracy at VOUT: three sigma of the trip, the dead band, the kick left and half the ripple"""
    ratio = spec.ladder.tap_ratio
    rows = [
        ("Trip, 3 sigma (comparator and ladder)", 3 * prediction["trip_sigma_mv"]),
        ("Dead band towards the last decision", DEAD_BAND * 1e3 / ratio),
        ("Kick left at the worst corner", max(prediction["sense"]["kick_left_mv"].values()) / ratio),
        ("Half the ripple at the lightest load (share)", spec.accuracy.half_ripple_mv),
    ]
    return rows


def report(spec, sized, sizes, prediction):
    figures = prediction["sense"]
    ratio = spec.ladder.tap_ratio
    width, length = sizes["decoupling"]
    ladder = sizes["ladder"]
    lines = [
        "## Sense",
        "",
        f"VREF reaches the comparator's INN through RREF, {sizes['reference_units']} ladder units in series, "
        f"close to the VFB tap's Thevenin resistance. Both inputs carry {sizes['decoupling_units']} nfet_01v8 "
        f"MOS capacitors of W {width} um and L {length} um, so the input pair's kick is common-mode to first "
        f"order. The decoupling is the most that keeps each input's time constant within {TAU_SHARE:g} of the "
        f"steady period at every corner, taking the steady clock at each corner in proportion to its ceiling. "
        f"The ring clock runs slower than that at every corner, so the bound holds against its steady periods "
        f"with room. The fastest corner binds. Matched RC meets both this bound and the kick's "
        f"share, so no neutralising capacitor is used.",
        "",
        "| Corner | Tap (kOhm) | RREF (kOhm) | Input (pF) | Tau (ns) | Bound (ns) | Kick (mV) | At the decision | Kick left (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name in figures["tau_ns"]:
        lines.append(f"| {name} | {figures['tap_kohm'][name]} | {figures['reference_kohm'][name]} | "
                     f"{figures['input_pf'][name]} | {figures['tau_ns'][name]} | {figures['tau_bound_ns'][name]} | "
                     f"{figures['kick_mv'][name]} | {figures['decision_fraction'][name]} | "
                     f"{figures['kick_left_mv'][name]} |")
    lines += [
        "",
        f"The kick is the charge that the pair's gate takes over a whole decision (its channel inverted at the "
        f"full VREF) over the input capacitance, as the tap sees it against an ideal VREF. Only the share drawn "
        f"while the pair integrates (the common source falling to the tail voltage) reaches the decision. The "
        f"kick left is that share times {WIRING_ASYMMETRY:.0%}, for the difference of the two inputs' wiring and "
        f"the ladder's own capacitance, plus the average offset that each edge's charge leaves through RREF and "
        f"the tap where they differ. The own check holds the kick on the extracted cell under "
        f"{figures['kick_bound_mv']} mV, the most that keeps the part at the decision within the kick's share "
        f"and the input pair in strong inversion, and a "
        f"step of 10 mV at VOUT must be followed within {figures['follow_bound_ns']} ns when it lands "
        f"{figures['follow_lead_ns']} ns before a rising edge.",
        "",
        "| Accuracy at VOUT | mV |",
        "|---|---|",
    ]
    rows = budget(spec, sized, prediction)
    for label, value in rows:
        lines.append(f"| {label} | {value:.2f} |")
    used = sum(value for _, value in rows)
    lines += [
        f"| Sum | {used:.2f} |",
        f"| Remaining of the {spec.targets.vout_accuracy_mc_mv:g} mV limit | {spec.targets.vout_accuracy_mc_mv - used:.2f} |",
        "",
        f"Predicted trip sigma at VOUT: {prediction['trip_sigma_mv']} mV, the comparator's "
        f"{sized[double_tail.NAME]['prediction']['offset_sigma_mv']} mV divided by the tap ratio {ratio:g} with the "
        f"ladder's {sized[ladder_cell.NAME]['prediction']['ladder']['sigma_vout_mv']} mV.",
    ]
    return "\n".join(lines)


# TOPOLOGY


def topology(sizes):
    ladder = sizes["ladder"]
    width, length = sizes["decoupling"]
    count = sizes["decoupling_units"]
    return {
        "ports": PORTS,
        "instances": [
            {"name": "XLAD", "cell": ladder_cell.NAME, "pins": {port: port for port in ladder_cell.PORTS}},
            {"name": "XCMP", "cell": main_comparator.NAME,
             "pins": {"VDD": "VDD", "VSS": "VSS", "CLK": "CLK", "INP": "VFB", "INN": "VREFC", "Q": "Q", "QB": "QB"}},
        ],
        "devices": [
            {"name": "RREF", "type": "res_xhigh_po", "p": "VREF", "n": "VREFC", "b": "VSS", "w": ladder["width"],
             "l": ladder["length"], "series": sizes["reference_units"], "group": "reference"},
            {"name": "MCF", "type": "nfet", "d": "VSS", "g": "VFB", "s": "VSS", "b": "VSS", "w": width, "l": length,
             "units": count, "group": "decoupling"},
            {"name": "MCR", "type": "nfet", "d": "VSS", "g": "VREFC", "s": "VSS", "b": "VSS", "w": width, "l": length,
             "units": count, "group": "decoupling"},
        ],
    }


# FLOORPLAN

INSTANCES = {"XLAD": "ladder", "XCMP": "main_comparator"}
DECOUPLING = {"VFB": "MCF", "VREFC": "MCR"}
COMPARATOR_INPUTS = {"VFB": "INP", "VREFC": "INN"}

# LABEL LAYERS AND THE METAL UNDER THEM
LABELS = {(67, 5): (67, 20), (68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}
PINS = {(67, 20): (67, 16), (68, 20): (68, 16), (69, 20): (69, 16), (70, 20): (70, 16), (71, 20): (71, 16)}

# SPACING, nm
BLOCK_GAP = 2000
JOG_DROP = 1000
FEED_GAP = 1200
BRIDGE = 200
SIDE_GAP = 2000
EDGE_PATCH = 1000
GROUND_STUB = 6000
VIA_PAD = 370
RING_CLEARANCE = 1000
RING_STUB = 1500


@dataclass
class SensePlan(CellPlan):
    axis: int = 0
    inputs: dict = field(default_factory=dict)
    feeds: dict = field(default_factory=dict)


# SIZING ENTRY

def check_entry(name, cell, cells):
    found = {instance["name"]: instance for instance in cell.get("instances", [])}
    for instance_name, child in INSTANCES.items():
        if instance_name not in found:
            raise LayoutError(f"{name}: no instance {instance_name} of {child}")
        if found[instance_name]["cell"] != child:
            raise LayoutError(f"{name}: instance {instance_name} is a {found[instance_name]['cell']}, not a {child}")
    extra = sorted(set(found) - set(INSTANCES))
    if extra:
        raise LayoutError(f"{name}: instance {', '.join(extra)} has no place in the sense floorplan")
    if cell["ports"] != PORTS:
        raise LayoutError(f"{name}: ports {' '.join(cell['ports'])}, expected {' '.join(PORTS)}")
    comparator = found["XCMP"]["pins"]
    for net, pin in COMPARATOR_INPUTS.items():
        if comparator[pin] != net:
            raise LayoutError(f"{name}: XCMP.{pin} is on {comparator[pin]}, expected {net}")
    devices = {device["name"]: device for device in cell.get("devices", [])}
    for net, device_name in DECOUPLING.items():
        device = devices.get(device_name)
        if device is None:
            raise LayoutError(f"{name}: no decoupling device {device_name}")
        if (device["type"], device["g"], device["d"], device["s"], device["b"]) != ("nfet", net, "VSS", "VSS", "VSS"):
            raise LayoutError(f"{name}: {device_name} is not an nfet with its gate on {net} and the rest on VSS")
    reference = devices.get("RREF")
    if reference is None or not is_resistor(reference):
        raise LayoutError(f"{name}: no reference resistor RREF")
    if (reference["p"], reference["n"]) != ("VREF", "VREFC"):
        raise LayoutError(f"{name}: RREF runs from {reference['p']} to {reference['n']}, expected VREF to VREFC")
    ladder_units = {(device["type"], device["w"], device["l"]) for device in cells["ladder"].get("devices", [])
                    if is_resistor(device)}
    if ladder_units != {(reference["type"], reference["w"], reference["l"])}:
        raise LayoutError(f"{name}: RREF is not made of the ladder's unit resistor")
    first, second = (devices[device_name] for device_name in DECOUPLING.values())
    if [first[key] for key in ("w", "l", "units")] != [second[key] for key in ("w", "l", "units")]:
        raise LayoutError(f"{name}: MCF and MCR differ in size or units, so the kickback would not be common-mode")
    return found, devices


# PORT SHAPES

def port_shapes(layout, cell):
    """Labelled metal of a cell's top level: name to (drawing layer, box), the first label of each name."""
    shapes = {}
    for label_layer, metal_layer in LABELS.items():
        label_index = layout.find_layer(*label_layer)
        metal_index = layout.find_layer(*metal_layer)
        if label_index is None or metal_index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(metal_index)).merged()
        for shape in cell.shapes(label_index).each():
            if not shape.is_text() or shape.text_string in shapes:
                continue
            point = shape.text_pos
            under = [polygon for polygon in metal.each() if polygon.inside(point) or polygon.bbox().contains(point)]
            if not under:
                raise LayoutError(f"{cell.name}: label {shape.text_string} lies on no {metal_layer} metal")
            shapes[shape.text_string] = (metal_layer, under[0].bbox())
    return shapes


def shape_of(shapes, cell_name, port, trans):
    if port not in shapes:
        raise LayoutError(f"{cell_name}: port {port} is not labelled on metal")
    metal_layer, box = shapes[port]
    return metal_layer, trans * box


# DECOUPLING BLOCK

def decoupling_block(layout, device, units, name):
    """One column of MOS capacitors sharing ring bars, right bar centred on x = 0, with a gate spine on met2."""
    cell = layout.create_cell(name)
    paint = Painter(layout, cell)
    pitch = device.ring.height() - device.bar_width
    shift = -device.bars[1]
    gates = []
    for index in range(units):
        trans = db.Trans(db.Trans.R0, shift, index * pitch)
        cell.insert(db.CellInstArray(device.index, trans))
        for strip in (0, 1):
            paint.box(MET1, trans * device.strip_tie(strip))
        point = trans * device.gate_via()
        paint.via1(point, True)
        gates.append(point)
    bottom = shift + device.place.bottom
    top = (units - 1) * pitch + device.place.top
    rails = [db.Trans(db.Trans.R0, shift, index * pitch) * device.bulk for index in range(units)]
    return cell, gates, db.Box(shift + device.place.left, bottom, shift + device.place.right, top), rails


# DRAWING

def label_layers(metal_layer):
    label = next(label for label, metal in LABELS.items() if metal == metal_layer)
    return label, PINS[metal_layer]


def label(paint, net, metal_layer, box):
    """Pin shape and text of a net in the top cell, over metal that is already there."""
    text_layer, pin_layer = label_layers(metal_layer)
    paint.box(metal_layer, box)
    paint.box(pin_layer, box)
    paint.cell.shapes(paint.layout.layer(*text_layer)).insert(db.Text(net, db.Trans(box.center())))


# REFERENCE RESISTOR

def reference_sequence(entry):
    """RREF's units left to right with their bottom and top nets, VREF at the top left and VREFC at the right,
    at the bottom for an odd count and at the top for an even one."""
    sequence = []
    for index, unit in enumerate(resistor_units_of({"devices": [entry]})):
        sequence.append((unit, unit.n, unit.p) if index % 2 == 0 else (unit, unit.p, unit.n))
    return sequence


def reference_block(layout, entry, devices, name):
    """RREF's units in one row with its series links in both channels, inside a tap ring."""
    cell = layout.create_cell(name)
    paint = Painter(layout, cell)
    sequence = reference_sequence(entry)
    placed = placement.place_resistor_row(sequence, devices)
    placement.draw_resistor_row(paint, placed)
    extent = db.Box()
    for item in placed:
        extent += item.place
    for side in (0, 1):
        spans, levels = placement.resistor_channel(placed, side)
        heights = placement.draw_resistor_channel(paint, placed, side, spans, levels)
        for net, y in heights.items():
            extent += db.Box(spans[net][0], y - VIA1_PAD_LONG, spans[net][1], y + VIA1_PAD_LONG)
    inner = extent.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = inner.enlarged(placement.TAP_WIDTH + placement.TAP_IMPLANT, placement.TAP_WIDTH + placement.TAP_IMPLANT)
    placement.tap_ring(paint, ring)
    first, last = placed[0], placed[-1]
    # with an even count both ends of the chain lie on one side of the row
    ends = {net: db.Point(snap(point.x), snap(point.y))
            for net, point in ((entry["p"], first.end(first.nets.index(entry["p"])).center()),
                               (entry["n"], last.end(last.nets.index(entry["n"])).center()))}
    for point in ends.values():
        placement.via_stack(paint, point, 1)
    return cell, ends, ring


# FLOORPLAN

def floorplan(layout, cell_entry, devices, plans, cells):
    name = cell_entry["name"]
    _, sizing_devices = check_entry(name, cell_entry, cells)
    comparator_plan = plans["main_comparator"]
    ladder_plan = plans["ladder"]

    cell = layout.create_cell(name)
    paint = Painter(layout, cell)

    # COMPARATOR
    cell.insert(db.CellInstArray(comparator_plan.cell.cell_index(), db.Trans()))
    comparator = port_shapes(layout, comparator_plan.cell)
    inputs = {net: shape_of(comparator, "main_comparator", pin, db.Trans())[1]
              for net, pin in COMPARATOR_INPUTS.items()}
    axis = (inputs["VFB"].center().x + inputs["VREFC"].center().x) // 2
    if inputs["VFB"].center().x - axis != axis - inputs["VREFC"].center().x:
        raise LayoutError(f"{name}: INP and INN of main_comparator are not mirror images")
    comparator_box = comparator_plan.cell.bbox()
    _, ground = shape_of(comparator, "main_comparator", "VSS", db.Trans())
    ground_straps = sorted({snap(ground.center().x), 2 * axis - snap(ground.center().x)})
    comparator_metal = db.Region(comparator_plan.cell.begin_shapes_rec(layout.layer(*MET4)))
    for x in ground_straps:
        foot = db.Region(db.Box(x - 1, comparator_box.bottom, x + 1, comparator_box.bottom + 1))
        if comparator_metal.interacting(foot).is_empty():
            raise LayoutError(f"{name}: main_comparator has no VSS strap at its foot at x = {x} nm")

    # DECOUPLING
    units = units_of({"devices": [sizing_devices[DECOUPLING["VFB"]]]})
    device = devices[units[0].cell]
    block, gates, block_box, rails = decoupling_block(layout, device, len(units), f"{name}_decoupling")
    jog_y = comparator_box.bottom - JOG_DROP
    block_y = jog_y - BLOCK_GAP - block_box.top
    placements = {"VREFC": db.Trans(db.Trans.R0, axis, block_y), "VFB": db.Trans(db.Trans.M90, axis, block_y)}
    for trans in placements.values():
        cell.insert(db.CellInstArray(block.cell_index(), trans))
    for rail in rails:
        moved = placements["VREFC"] * rail
        paint.box(MET1, db.Box(axis - BRIDGE, moved.bottom, axis + BRIDGE, moved.top))

    # MATCHED INPUT WIRING
    shield_y = block_y + block_box.bottom - FEED_GAP
    tracks = {"VFB": shield_y - TRACK_PITCH, "VREFC": shield_y - 2 * TRACK_PITCH}
    lower_shield_y = shield_y - 3 * TRACK_PITCH
    input_wires, feed_wires = {}, {}
    for net, trans in placements.items():
        top_gate, bottom_gate = trans * gates[-1], trans * gates[0]
        paint.stub(top_gate.x, bottom_gate.y, jog_y)
        paint.via2(db.Point(top_gate.x, jog_y))
        riser_x = inputs[net].center().x
        left, right = sorted((top_gate.x, riser_x))
        paint.track(jog_y, left - TRACK_WIDTH // 2, right + TRACK_WIDTH // 2)
        paint.via3(db.Point(riser_x, jog_y))
        paint.strap(riser_x, jog_y - TRACK_WIDTH // 2, inputs[net].top)
        input_wires[net] = [Wire(net, "met2", jog_y - top_gate.y), Wire(net, "met3", right - left + TRACK_WIDTH),
                            Wire(net, "met4", inputs[net].top - jog_y + TRACK_WIDTH // 2)]
        # run both spines down to the lowest track, so that each crosses the other's
        bottom = min(tracks.values()) - VIA_PAD // 2
        paint.stub(bottom_gate.x, bottom, bottom_gate.y)
        paint.via2(db.Point(bottom_gate.x, tracks[net]))
        feed_wires[net] = [Wire(net, "met2", bottom_gate.y - bottom)]
    for x in (axis - GROUND_STUB, axis + GROUND_STUB):
        rail = placements["VREFC"] * rails[0]
        paint.via1(db.Point(x, rail.center().y), True)
        paint.stub(x, rail.center().y, shield_y)
        paint.via2(db.Point(x, shield_y))

    # LADDER
    # turn the ladder upright beside the comparator, its top level with the comparator's
    ladder_box = ladder_plan.cell.bbox()
    ladder = port_shapes(layout, ladder_plan.cell)
    shapes = {net: shape_of(ladder, "ladder", net, db.Trans(db.Trans.R90, 0, 0))
              for net in cells["ladder"]["ports"]}
    for net, (metal_layer, box) in shapes.items():
        if metal_layer != MET4 or box.width() <= box.height():
            raise LayoutError(f"{name}: the ladder's {net} is not a met4 strap across the ladder")
    targets = {"VFB": tracks["VFB"], "VSS": lower_shield_y}
    ranked = sorted(targets, key=lambda net: -shapes[net][1].center().y)
    columns_right = ground_straps[0] - STRAP_WIDTH // 2 - SIDE_GAP - STRAP_WIDTH // 2
    columns = {net: columns_right - rank * STRAP_PITCH for rank, net in enumerate(ranked)}
    ladder_right = min(columns.values()) - STRAP_WIDTH // 2 - SIDE_GAP
    turned = db.Box(-ladder_box.top, ladder_box.left, -ladder_box.bottom, ladder_box.right)
    ladder_trans = db.Trans(db.Trans.R90, ladder_right - turned.right, comparator_box.top - turned.top)
    cell.insert(db.CellInstArray(ladder_plan.cell.cell_index(), ladder_trans))
    shapes = {net: (metal_layer, box.moved(ladder_trans.disp))
              for net, (metal_layer, box) in shapes.items()}
    for net, target in targets.items():
        _, bar = shapes[net]
        if bar.center().y <= target:
            raise LayoutError(f"{name}: the ladder's {net} lies below its track, which this floorplan does not route")
        x = columns[net]
        paint.box(MET4, db.Box(bar.right - STRAP_WIDTH, bar.bottom, x + STRAP_WIDTH // 2, bar.top))
        paint.strap(x, target - TRACK_WIDTH // 2, bar.top)
        paint.via3(db.Point(x, target))
        if net in feed_wires:
            feed_wires[net] += [Wire(net, "met4", x + STRAP_WIDTH // 2 - bar.right),
                                Wire(net, "met4", bar.center().y - target + TRACK_WIDTH // 2)]

    # REFERENCE RESISTOR
    # turn the row like the ladder, so that every unit lies the same way and VREFC leaves at the top
    reference, ends, ring = reference_block(layout, sizing_devices["RREF"], devices, f"{name}_reference")
    # VREFC must leave on the right, clear of the comparator's ground straps, so an even count is mirrored
    turn = db.Trans.M45 if ends["VREFC"].y > ring.center().y else db.Trans.R90
    turned = db.Trans(turn, 0, 0) * ring
    reference_trans = db.Trans(turn, ladder_right + SIDE_GAP - turned.left,
                               lower_shield_y - TRACK_WIDTH // 2 - FEED_GAP - turned.top)
    cell.insert(db.CellInstArray(reference.cell_index(), reference_trans))
    reference_box = reference_trans * ring
    vrefc = reference_trans * ends["VREFC"]
    paint.strap(vrefc.x, vrefc.y - TRACK_WIDTH // 2, tracks["VREFC"] + TRACK_WIDTH // 2)
    paint.via3(db.Point(vrefc.x, tracks["VREFC"]))
    feed_wires["VREFC"].append(Wire("VREFC", "met4", tracks["VREFC"] - vrefc.y + TRACK_WIDTH))
    rail = reference_box.top - placement.TAP_IMPLANT - placement.TAP_WIDTH // 2
    # ground stubs on the side away from VREFC's riser
    far_side = (reference_box.left + RING_STUB if vrefc.x > reference_box.center().x
                else reference_box.right - RING_STUB)
    reference_stubs = (far_side, reference_box.center().x)
    for x in reference_stubs:
        paint.via1(db.Point(x, rail), True)
        paint.stub(x, rail, lower_shield_y)
        paint.via2(db.Point(x, lower_shield_y))

    # FEED PAIR BETWEEN TWO GROUND TRACKS
    spines = [(trans * gates[0]).x for trans in placements.values()]
    left = min(columns["VFB"], vrefc.x) - TRACK_OVERHANG
    right = max(spines) + TRACK_OVERHANG
    for net, y in tracks.items():
        paint.track(y, left, right)
        feed_wires[net].append(Wire(net, "met3", right - left))
    shield_left = min(left, columns["VSS"], *reference_stubs) - TRACK_OVERHANG
    shield_right = max(right, ground_straps[-1] + TRACK_OVERHANG)
    for y in (shield_y, lower_shield_y):
        paint.track(y, shield_left, shield_right)
        for x in ground_straps:
            paint.via3(db.Point(x, y))
    for x in ground_straps:
        paint.strap(x, lower_shield_y - TRACK_WIDTH // 2, comparator_box.bottom + EDGE_PATCH)

    # PORTS AND LABELS
    bounds = cell.bbox()
    for port in ("VDD", "VSS", "CLK", "Q", "QB"):
        metal_layer, box = shape_of(comparator, "main_comparator", port, db.Trans())
        label(paint, port, metal_layer, db.Box(box.left, box.top - EDGE_PATCH, box.right, bounds.top))
    vref = reference_trans * ends["VREF"]
    paint.strap(vref.x, bounds.bottom, vref.y + TRACK_WIDTH // 2)
    label(paint, "VREF", MET4, db.Box(vref.x - STRAP_WIDTH // 2, bounds.bottom,
                                      vref.x + STRAP_WIDTH // 2, bounds.bottom + EDGE_PATCH))
    for net in ("VOUT", "VH", "VL"):
        _, bar = shapes[net]
        label(paint, net, MET4, db.Box(bar.left, bar.bottom, bar.left + EDGE_PATCH, bar.top))
    for net, y in tracks.items():
        label(paint, net, MET3, db.Box(left, y - TRACK_WIDTH // 2, left + EDGE_PATCH, y + TRACK_WIDTH // 2))

    wires = [wire for group in (input_wires, feed_wires) for net_wires in group.values() for wire in net_wires]
    bounds = cell.bbox()
    return SensePlan(name=name, cell=cell, columns={}, ceiling=bounds.top, doubled_axis=2 * axis, mirror={},
                     wires=wires, area_um2=bounds.width() * bounds.height() * layout.dbu ** 2,
                     devices=len(units_of(cell_entry)) + len(resistor_units_of(cell_entry)),
                     axis=axis, inputs=input_wires, feeds=feed_wires)
