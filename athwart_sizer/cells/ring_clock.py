from dataclasses import dataclass

import klayout.db as db

from athwart_sizer import placement
from athwart_sizer.devices import units_of
from athwart_sizer.placement import (LayoutError, Painter, TRACK_OVERHANG, TRACK_PITCH, TRACK_WIDTH,
                                     VIA1_PAD_LONG, VIA1_PAD_SHORT, snap)
from athwart_sizer.technology import LI, MET1, NWELL, PSDM
from athwart_sizer.topology import device

NAME = "ring_clock"
PORTS = ["VDD", "VSS", "VREF", "VH", "VL", "UNDER", "OVER", "EN", "CLK"]
STAGES = 11

# UNIT STAGE
# Every ring current is a whole number of VREF-gated units. The pull-down of
# each stage is its own units at VREF, and the pull-up mirrors the reference
# and boost units through PB.
CURRENT_UNIT = (0.42, 4.0)  # nfet_01v8, gate at VREF
PULL_UP = (0.5, 0.15)  # pfet_01v8 starving device and PB diode, 1:1
INVERTER_P = (4.0, 0.15)
INVERTER_N = (1.0, 0.5)
ENABLE_P = (0.42, 0.15)  # stage 1 held high while EN is low
ENABLE_N = (2.0, 0.15)  # in series with the stage 1 inverter nfet
SWITCH_N = (1.0, 0.15)
SWITCH_P = (1.0, 0.15)
BOOST_PAIR = (1.0, 1.0)
LOGIC_P = (1.0, 0.15)
LOGIC_N = (0.5, 0.15)
BUFFER = ((1.0, 0.5), (4.0, 2.0), (16.0, 8.0))  # (pfet, nfet) widths at L 0.15, from the ring node out
TAPPED_STAGE = STAGES  # CLK is taken from the last stage's output


def node(stage):
    return f"N{(stage - 1) % STAGES + 1}"


# TOPOLOGY


def stage_devices(stage, sizes):
    """Current-starved inverter. Stage 1 is a NAND with EN, so EN low holds N1 high and the ring still."""
    inp, out = node(stage - 1), node(stage)
    up, down = f"SP{stage}", f"SN{stage}"
    group = f"stage{stage}"
    devices = [
        device(f"MPS{stage}", "pfet", up, "PB", "VDD", sizes["pull_up"], group, sizes["pull_up_units"]),
        device(f"MPI{stage}", "pfet", out, inp, up, sizes["inverter_p"], group),
    ]
    if stage == 1:
        devices += [
            device("MPEN", "pfet", out, "EN", "VDD", sizes["enable_p"], group),
            device(f"MNI{stage}", "nfet", out, inp, "SE", sizes["inverter_n"], group),
            device("MNEN", "nfet", "SE", "EN", down, sizes["enable_n"], group),
        ]
    else:
        devices.append(device(f"MNI{stage}", "nfet", out, inp, down, sizes["inverter_n"], group))
    devices.append(device(f"MNS{stage}", "nfet", down, "VREF", "VSS", sizes["current_unit"], group,
                          sizes["pull_down_units"]))
    return devices


def topology(sizes):
    """Eleven current-starved stages, the VREF-gated reference mirrored into the pull-ups through PB, the two
    boost pairs, the enable logic and the CLK buffer. CLK is the last stage's output through three inverters."""
    unit, switch_n, switch_p = sizes["current_unit"], sizes["switch_n"], sizes["switch_p"]
    devices = []
    for stage in range(1, STAGES + 1):
        devices += stage_devices(stage, sizes)
    devices += [
        # reference and mirror
        device("MREF", "nfet", "REFD", "VREF", "VSS", unit, "mirror", sizes["reference_units"]),
        device("MREFS", "nfet", "PB", "EN", "REFD", switch_n, "mirror"),
        device("MPD", "pfet", "PB", "PB", "PBS", sizes["pull_up"], "mirror", sizes["pull_up_units"]),
        device("MPDS", "pfet", "PBS", "ENB", "VDD", switch_p, "mirror"),
        device("MPBOFF", "nfet", "PB", "ENB", "VSS", switch_n, "mirror"),
        # undershoot boost, VH below VREF
        device("MTU", "nfet", "TU1", "VREF", "VSS", unit, "boost", sizes["tail_units"]),
        device("MSU1", "nfet", "TU2", "UNDER", "TU1", switch_n, "boost"),
        device("MSU2", "nfet", "TUS", "EN", "TU2", switch_n, "boost"),
        device("MU1", "nfet", "PB", "VREF", "TUS", sizes["boost_pair"], "boost"),
        device("MU2", "nfet", "VDD", "VH", "TUS", sizes["boost_pair"], "boost"),
        # overshoot boost, VL above VREF
        device("MTO", "nfet", "TO1", "VREF", "VSS", unit, "boost", sizes["tail_units"]),
        device("MSO1", "nfet", "TO2", "OVER", "TO1", switch_n, "boost"),
        device("MSO2", "nfet", "TOS", "EN", "TO2", switch_n, "boost"),
        device("MO1", "nfet", "PB", "VL", "TOS", sizes["boost_pair"], "boost"),
        device("MO2", "nfet", "VDD", "VREF", "TOS", sizes["boost_pair"], "boost"),
        # enable
        device("MENP", "pfet", "ENB", "EN", "VDD", sizes["logic_p"], "logic"),
        device("MENN", "nfet", "ENB", "EN", "VSS", sizes["logic_n"], "logic"),
    ]
    # CLK buffer
    nets = [node(TAPPED_STAGE), "B1", "B2", "CLK"]
    for index, (p_width, n_width) in enumerate(sizes["buffer"], start=1):
        devices += [
            device(f"MBP{index}", "pfet", nets[index], nets[index - 1], "VDD", (p_width, 0.15), "buffer"),
            device(f"MBN{index}", "nfet", nets[index], nets[index - 1], "VSS", (n_width, 0.15), "buffer"),
        ]
    return {"ports": PORTS, "devices": devices}


# SIZING


def first_sizes():
    return {
        "current_unit": CURRENT_UNIT,
        "pull_up": PULL_UP,
        "pull_up_units": 1,
        "pull_down_units": 2,
        "reference_units": 1,
        "tail_units": 4,
        "inverter_p": INVERTER_P,
        "inverter_n": INVERTER_N,
        "enable_p": ENABLE_P,
        "enable_n": ENABLE_N,
        "switch_n": SWITCH_N,
        "switch_p": SWITCH_P,
        "boost_pair": BOOST_PAIR,
        "logic_p": LOGIC_P,
        "logic_n": LOGIC_N,
        "buffer": [list(pair) for pair in BUFFER],
    }


def size(spec, tables, sized):
    return first_sizes(), {}, None


# FLOORPLAN

NSDM = (93, 44)
ROW = f"{NAME}_stages"
DEVICE_GAP = 300  # between the tap rings of neighbouring devices
SECTION_GAP = 1000  # nfet rings to pfet rings
LANE_PITCH = 440
TRACK_CLEARANCE = 600
TRACK_GAP = 400
IMPLANT_CLOSING = 250  # fills implant gaps under twice this
WELL_CLOSING = 700
BRIDGE = 170
ROW_PORTS = ["VDD", "VSS", "VREF", "PB", "EN", node(TAPPED_STAGE)]


def ring_order(count=STAGES):
    """Stages from left to right, first and last interleaved, so that every link spans at most two columns."""
    order, low, high = [], 1, count
    while low <= high:
        order.append(low)
        if high != low:
            order.append(high)
        low, high = low + 1, high - 1
    return order


# PARTS

@dataclass
class Part:
    unit: object
    device: placement.Device
    x: int
    y: int

    def moved(self, box):
        return box.moved(self.x, self.y)

    @property
    def ring(self):
        return self.moved(self.device.ring)

    @property
    def place(self):
        return self.moved(self.device.place)

    @property
    def bulk(self):
        return self.moved(self.device.bulk)

    @property
    def gate(self):
        return self.moved(self.device.gate)

    def strip(self, index):
        return self.moved(self.device.source_drain[index])

    def strip_x(self, index):
        return snap(self.strip(index).center().x)

    @property
    def gate_x(self):
        return snap(self.gate.center().x)

    @property
    def gate_y(self):
        return snap(self.gate.center().y)


def put(unit, devices, left, bottom):
    device = devices[unit.cell]
    return Part(unit, device, left - device.ring.left, bottom - device.ring.bottom)


def stack(units, devices, left, bottom):
    """Identical units one above the other, sharing their ring bars."""
    device = devices[units[0].cell]
    pitch = device.ring.height() - device.bar_width
    return [put(unit, devices, left, bottom + index * pitch) for index, unit in enumerate(units)]


def top(parts):
    return max(part.ring.top for part in parts)


def right(parts):
    return max(part.ring.right for part in parts)


class Quiet(Painter):
    def box(self, layer, box):
        pass


# WIRING

class Router:
    """Lanes on met2 from device terminals to met3 tracks: fixed tracks by net, and band tracks packed by span."""

    def __init__(self, paint, fixed, band_levels=None, band_bottom=0):
        self.paint = paint
        self.fixed = fixed
        self.band_levels = band_levels or {}
        self.band_bottom = band_bottom
        self.reach = {}
        self.parts = []

    def track_y(self, net):
        if net in self.fixed:
            return self.fixed[net]
        level = self.band_levels.get(net, 0)
        return self.band_bottom + TRACK_WIDTH // 2 + level * TRACK_PITCH

    def strip_via(self, part, index, high=False):
        box = part.strip(index)
        y = box.top - VIA1_PAD_LONG // 2 if high else box.bottom + VIA1_PAD_LONG // 2
        point = db.Point(part.strip_x(index), y)
        self.paint.via1(point, False)
        return point

    def gate_via(self, part, x=None):
        x = part.gate_x if x is None else x
        gate, y = part.gate, part.gate_y
        if x != part.gate_x:
            self.paint.box(MET1, db.Box(min(gate.left, x), y - VIA1_PAD_SHORT // 2, max(gate.right, x),
                                        y + VIA1_PAD_SHORT // 2))
        point = db.Point(x, y)
        self.paint.via1(point, True)
        return point

    def bulk_via(self, part, x):
        point = db.Point(x, snap(part.bulk.center().y))
        self.paint.via1(point, True)
        return point

    def lane(self, first, second):
        if first.y != second.y:
            self.paint.stub(first.x, first.y, second.y)

    def join(self, net, point):
        """Lane from point to the track of net."""
        y = self.track_y(net)
        if y != point.y:
            self.paint.stub(point.x, point.y, y)
        self.paint.via2(db.Point(point.x, y))
        self.reach.setdefault(net, []).append(point.x)

    def tie(self, part, index):
        self.paint.box(MET1, part.moved(part.device.strip_tie(index)))

    def jumper(self, first, first_index, second, second_index):
        """Met1 between two strips at the height they share."""
        low = max(first.strip(first_index).bottom, second.strip(second_index).bottom)
        x0, x1 = sorted((first.strip_x(first_index), second.strip_x(second_index)))
        width = first.strip(first_index).width()
        self.paint.box(MET1, db.Box(x0 - width // 2, low, x1 + width // 2, low + VIA1_PAD_LONG))

    def diode(self, part, index):
        """Gate pad to one strip, on met1."""
        box, gate = part.strip(index), part.gate
        self.paint.box(MET1, db.Box(box.left, box.top - VIA1_PAD_LONG, box.right, gate.top))
        self.paint.box(MET1, db.Box(min(box.left, gate.left), gate.bottom, max(box.right, gate.right), gate.top))

    def bridge(self, lower, upper):
        """Li across the gap between two rings of one bulk, at their shared left bars or bottom bars."""
        a, b = lower.ring, upper.ring
        if a.top <= b.bottom:
            left = max(a.left, b.left)
            self.paint.box(LI, db.Box(left, a.top - BRIDGE, left + BRIDGE, b.bottom + BRIDGE))
        else:
            bottom = max(a.bottom, b.bottom)
            self.paint.box(LI, db.Box(a.right - BRIDGE, bottom, b.left + BRIDGE, bottom + BRIDGE))


def pack(spans):
    """Lowest free level of each span, left edge first."""
    levels, ends = {}, []
    for net, (left, right_edge) in sorted(spans.items(), key=lambda entry: (entry[1][0], entry[1][1], entry[0])):
        for level, end in enumerate(ends):
            if end + TRACK_GAP <= left:
                ends[level] = right_edge
                levels[net] = level
                break
        else:
            levels[net] = len(ends)
            ends.append(right_edge)
    return levels


# COLUMNS

def stage_column(router, units, devices, stage, left, pfet_bottom):
    """Starved stage: pull-down units stacked under the inverter nfet, pull-up units beside the inverter pfet.

    Left strips of the stacks face up the column. Stage 1 adds the enable nfet under and pfet beside its
    inverter."""
    inp, out = node(stage - 1), node(stage)
    pull_down = stack(units[f"MNS{stage}"], devices, left, 0)
    tier = top(pull_down) + DEVICE_GAP
    nfets, pfets = list(pull_down), []
    if stage == 1:
        enable_n = put(units["MNEN"][0], devices, left, tier)
        inverter_n = put(units["MNI1"][0], devices, enable_n.ring.right + DEVICE_GAP, tier)
        nfets += [enable_n, inverter_n]
    else:
        inverter_n = put(units[f"MNI{stage}"][0], devices, left, tier)
        nfets.append(inverter_n)
    pull_up = stack(units[f"MPS{stage}"], devices, left, pfet_bottom)
    inverter_p_left = right(pull_up) + DEVICE_GAP
    if stage == 1:
        # inverter pfet drain over the inverter nfet drain, so N1 runs straight up
        device = devices[units["MPI1"][0].cell]
        shift = inverter_n.strip_x(1) - (inverter_p_left - device.ring.left + device.source_drain[1].center().x)
        inverter_p_left += max(0, snap(shift))
    inverter_p = put(units[f"MPI{stage}"][0], devices, inverter_p_left, pfet_bottom)
    pfets += pull_up + [inverter_p]

    # pull-down
    for part in pull_down:
        router.tie(part, 1)
        router.join("VREF", router.gate_via(part))
    router.lane(router.gate_via(pull_down[0]), router.gate_via(pull_down[-1]))
    router.join("VSS", router.bulk_via(pull_down[0], pull_down[0].strip_x(0) + 2 * LANE_PITCH))
    down = [router.strip_via(part, 0) for part in pull_down]
    first = inverter_n if stage != 1 else enable_n
    router.lane(down[0], router.strip_via(first, 0))

    # inverter nfet and enable
    if stage == 1:
        router.jumper(enable_n, 1, inverter_n, 0)
        router.join("EN", router.gate_via(enable_n))
    router.join(out, router.strip_via(inverter_n, 1, high=True))
    gate_n = router.gate_via(inverter_n, inverter_n.strip_x(0))
    router.join(inp, gate_n)

    # pull-up
    for part in pull_up:
        router.tie(part, 0)
        router.join("PB", router.gate_via(part, part.strip_x(0) - LANE_PITCH))
    up = [router.strip_via(part, 1) for part in pull_up]
    router.lane(up[0], up[-1])
    router.jumper(pull_up[0], 1, inverter_p, 0)
    router.join("VDD", router.bulk_via(pull_up[0], pull_up[0].strip_x(1) + LANE_PITCH))

    # inverter pfet
    drain_p = router.strip_via(inverter_p, 1)
    if stage == 1:
        router.lane(drain_p, router.strip_via(inverter_n, 1, high=True))
        gate_p = router.gate_via(inverter_p, gate_n.x)
        router.lane(gate_n, gate_p)
        enable_p = put(units["MPEN"][0], devices, inverter_p.ring.right + DEVICE_GAP, pfet_bottom)
        pfets.append(enable_p)
        router.tie(enable_p, 1)
        router.join(out, router.strip_via(enable_p, 0))
        router.join("EN", router.gate_via(enable_p, enable_p.strip_x(1)))
        router.bridge(inverter_p, enable_p)
        router.bridge(enable_n, inverter_n)
    else:
        router.join(out, drain_p)
        router.join(inp, router.gate_via(inverter_p, inverter_p.strip_x(1) + LANE_PITCH))
    router.bridge(pull_down[-1], first)
    router.bridge(pull_up[0], inverter_p)
    return nfets, pfets


# STAGE ROW

def fill(paint, layer, places, rings, closing):
    """Implant or well over the gaps between neighbouring devices, which would otherwise leave slivers."""
    region = db.Region()
    for box in places:
        region.insert(box)
    region = region.merged().sized(closing).sized(-closing)
    holes = db.Region()
    for box in rings:
        holes.insert(box)
    for polygon in (region - holes).each():
        paint.cell.shapes(paint.layout.layer(*layer)).insert(polygon)


def build_columns(router, units, devices, pfet_bottom):
    left, nfets, pfets = 0, [], []
    for stage in ring_order():
        column_n, column_p = stage_column(router, units, devices, stage, left, pfet_bottom)
        nfets += column_n
        pfets += column_p
        left = max(right(column_n), right(column_p)) + DEVICE_GAP
    return nfets, pfets


def stage_row(layout, cell_entry, devices):
    """The eleven stages in one row, interleaved, with VSS and VREF under the nfets, VDD and PB over the
    pfets, and the links and EN in a band between them."""
    name = cell_entry["name"]
    units = {}
    for unit in units_of(cell_entry):
        units.setdefault(unit.device, []).append(unit)
    needed = [f"{prefix}{stage}" for stage in range(1, STAGES + 1) for prefix in ("MPS", "MPI", "MNI", "MNS")]
    missing = [device for device in needed + ["MPEN", "MNEN"] if device not in units]
    if missing:
        raise LayoutError(f"{name}: no {', '.join(missing)} in the stage row")
    cell = layout.create_cell(name)

    # MEASURE
    probe = Router(Quiet(layout, cell), {"VSS": 0, "VREF": 0, "VDD": 0, "PB": 0})
    nfets, pfets = build_columns(probe, units, devices, 0)
    fixed = {"VSS": snap(nfets[0].bulk.center().y), "VREF": nfets[0].gate_y}
    spans = {net: (min(xs) - TRACK_OVERHANG, max(xs) + TRACK_OVERHANG) for net, xs in probe.reach.items()
             if net not in ("VSS", "VREF", "VDD", "PB")}
    levels = pack(spans)
    band_bottom = top(nfets) + TRACK_CLEARANCE
    band_top = band_bottom + (max(levels.values(), default=0) + 1) * TRACK_PITCH + TRACK_CLEARANCE
    pfet_bottom = snap(max(top(nfets) + SECTION_GAP, band_top))
    fixed["VDD"] = pfet_bottom + snap(pfets[0].bulk.center().y)
    fixed["PB"] = pfet_bottom + top(pfets) + TRACK_CLEARANCE + TRACK_WIDTH // 2

    # DRAWING
    paint = Painter(layout, cell)
    router = Router(paint, fixed, levels, band_bottom)
    nfets, pfets = build_columns(router, units, devices, pfet_bottom)
    for part in nfets + pfets:
        cell.insert(db.CellInstArray(part.device.index, db.Trans(db.Trans.R0, part.x, part.y)))
    fill(paint, PSDM, [part.place for part in nfets], [part.ring for part in nfets], IMPLANT_CLOSING)
    fill(paint, NSDM, [part.place for part in pfets], [part.ring for part in pfets], IMPLANT_CLOSING)
    fill(paint, NWELL, [part.moved(part.device.nwell) for part in pfets], [], WELL_CLOSING)

    # TRACKS AND PORT STRAPS
    row_left = min(part.ring.left for part in nfets + pfets)
    row_right = max(part.ring.right for part in nfets + pfets)
    ceiling = fixed["PB"] + TRACK_WIDTH // 2 + TRACK_CLEARANCE
    used, columns, straps = [], {}, {}
    for port in cell_entry["ports"]:
        xs = router.reach[port]
        low, high = (row_left, row_right) if port in fixed else (min(xs), max(xs))
        x = placement.find_column((low + high) / 2, lambda x, low=low, high=high: low <= x <= high, used)
        used.append(x)
        columns[port] = [x]
        router.reach[port].append(x)
    for net, xs in router.reach.items():
        left, right_edge = (row_left, row_right) if net in fixed else (min(xs) - TRACK_OVERHANG, max(xs) + TRACK_OVERHANG)
        paint.track(router.track_y(net), left, right_edge)
    for port, (x,) in columns.items():
        y = router.track_y(port)
        paint.via3(db.Point(x, y))
        paint.strap(x, y - TRACK_WIDTH // 2, ceiling)
        straps[(port, x)] = (y - TRACK_WIDTH // 2, ceiling)

    bounds = cell.bbox()
    return placement.CellPlan(name=name, cell=cell, columns=columns, ceiling=ceiling,
                              doubled_axis=bounds.left + bounds.right, mirror={port: port for port in columns},
                              area_um2=bounds.width() * bounds.height() * layout.dbu ** 2,
                              devices=len(nfets) + len(pfets), straps=straps,
                              centres={part.unit.name: part.ring.left + part.ring.right for part in nfets + pfets},
                              spans={"stages": (row_left, row_right)})


# FLOORPLAN

def floorplan(layout, cell, devices, plans, cells):
    """The stage row as a subcell, with the mirror, boost pairs, enable inverter and CLK buffer above it."""
    stages = [entry for entry in cell["devices"] if entry["group"].startswith("stage")]
    rest = [entry for entry in cell["devices"] if not entry["group"].startswith("stage")]
    plans[ROW] = stage_row(layout, {"name": ROW, "ports": ROW_PORTS, "devices": stages}, devices)
    entry = {"name": cell["name"], "ports": cell["ports"], "devices": rest,
             "instances": [{"name": "XSTAGES", "cell": ROW, "pins": {port: port for port in ROW_PORTS}}]}
    return placement.place_rows(layout, entry, devices, plans)
