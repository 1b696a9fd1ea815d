import argparse
import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from athwart_sizer.devices import BUILD, MANIFEST, SIZING, SizingError, load_sizing, units_of

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)

# RULES AND PITCHES, nm
GRID = 5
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
STRAP_WIDTH = 400
STRAP_PITCH = 800
ROW_MARGIN = 700
ROW_GAP = 2000
COLUMN_MARGIN = 1000
CELL_GAP = 2000
STRAP_OVERLAP = 500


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
    sd: list
    gate: db.Box
    bulk: db.Box
    ring: db.Box
    place: db.Box
    nwell: db.Box | None
    bar_x: int
    bar_width: int

    def sd_via(self, strip):
        box = self.sd[strip]
        return db.Point(snap(box.center().x), box.bottom + VIA1_PAD_LONG // 2)

    def gate_via(self):
        return db.Point(snap(self.gate.center().x), snap(self.gate.center().y))

    def bulk_via(self):
        return db.Point(self.bar_x, snap(self.bulk.center().y))


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def classify(layout, cell):
    """Finds the source/drain strips, gate pad and bulk bar on met1 of a generated device."""
    name = cell.name
    met1 = region(layout, cell, MET1).merged()
    diff = region(layout, cell, DIFF)
    tap = region(layout, cell, TAP).merged()
    poly = region(layout, cell, POLY)
    licon = region(layout, cell, LICON)
    if diff.is_empty() or tap.is_empty() or met1.is_empty():
        raise LayoutError(f"{name}: no diffusion, tap or met1, not a generated device with a guard ring")
    diff_contacts = licon & diff
    poly_contacts = (licon & poly) - diff
    sd = sorted((polygon.bbox() for polygon in met1.interacting(diff_contacts).each()), key=lambda box: box.left)
    gates = [polygon.bbox() for polygon in met1.interacting(poly_contacts).not_interacting(diff_contacts).each()]
    bulks = [polygon.bbox() for polygon in met1.interacting(tap).each()]
    if len(sd) != 2:
        raise LayoutError(f"{name}: {len(sd)} met1 strips over diffusion contacts, expected 2 (nf=1)")
    if not gates:
        raise LayoutError(f"{name}: no met1 over a poly contact")
    if len(bulks) != 1:
        raise LayoutError(f"{name}: {len(bulks)} met1 shapes over the tap ring, expected 1")
    ring = tap.bbox()
    middle = ring.center().y
    bars = sorted((tap & db.Region(db.Box(ring.left, middle - 1, ring.right, middle + 1))).each(),
                  key=lambda polygon: polygon.bbox().left)
    if len(bars) < 2:
        raise LayoutError(f"{name}: the tap is not a closed ring")
    everything = db.Region()
    nwell_index = layout.find_layer(*NWELL)
    for index in layout.layer_indexes():
        if index != nwell_index:
            everything += db.Region(cell.begin_shapes_rec(index))
    nwell = region(layout, cell, NWELL)
    return Device(cell=name, index=cell.cell_index(), sd=sd, gate=max(gates, key=lambda box: box.top),
                  bulk=bulks[0], ring=ring, place=everything.bbox(),
                  nwell=None if nwell.is_empty() else nwell.bbox(),
                  bar_x=snap(bars[0].bbox().center().x), bar_width=bars[0].bbox().width())


# PLACEMENT

@dataclass
class Placed:
    unit: object
    device: Device
    x: int
    flip: bool
    trans: db.Trans | None = None

    def net_of_strip(self, strip):
        first, second = ("s", "d") if self.flip else ("d", "s")
        return self.unit.net(first if strip == 0 else second)


@dataclass
class Stub:
    net: str
    x: int
    y: int
    channel: str
    kind: str


@dataclass
class CellPlan:
    name: str
    cell: db.Cell
    columns: dict
    ceiling: int
    area_um2: float = 0.0
    devices: int = 0


def centroid_order(members):
    """Common centroid of two matched devices, dummies split to both ends."""
    real = [name for name in dict.fromkeys(unit.device for unit in members if not unit.dummy)]
    dummies = [unit for unit in members if unit.dummy]
    if len(real) != 2:
        return None
    first = [unit for unit in members if unit.device == real[0]]
    second = [unit for unit in members if unit.device == real[1]]
    if len(first) != len(second) or first[0].type != second[0].type:
        return None
    middle = []
    a, b = list(first), list(second)
    while a:
        if len(a) >= 2:
            middle += [a.pop(0), b.pop(0), b.pop(0), a.pop(0)]
        else:
            middle += [a.pop(0), b.pop(0)]
    left = dummies[: len(dummies) // 2]
    right = dummies[len(dummies) // 2:]
    return left + middle + right


def row_order(units):
    """Units of one row, group by group, with matched pairs in common centroid."""
    groups = {}
    for unit in units:
        groups.setdefault(unit.group, []).append(unit)
    ordered = []
    for members in groups.values():
        sequence = centroid_order(members)
        if sequence is None:
            dummies = [unit for unit in members if unit.dummy]
            real = [unit for unit in members if not unit.dummy]
            half = len(dummies) // 2
            ordered += [(unit, False) for unit in dummies[:half] + real + dummies[half:]]
        else:
            ordered += [(unit, position >= len(sequence) / 2) for position, unit in enumerate(sequence)]
    return ordered


def place_row(units, devices, x0):
    """Lays each unit's left ring bar over its neighbour's right bar; returns placements and the row's right edge."""
    placed = []
    ring_right = None
    right = x0
    for unit, flip in units:
        device = devices[unit.cell]
        if ring_right is None:
            x = x0 - device.place.left
        else:
            x = ring_right - device.bar_width - device.ring.left
        placed.append(Placed(unit=unit, device=device, x=x, flip=flip))
        ring_right = x + device.ring.right
        right = max(right, x + device.place.right)
    return placed, right


def rail(placed):
    """Met1 along the bottom ring bars of a row, which stop short of each other."""
    boxes = [item.trans * item.device.bulk for item in placed]
    heights = {(box.bottom, box.top) for box in boxes}
    if len(heights) != 1:
        raise LayoutError("the bulk bars of a row are not aligned")
    bottom, top = heights.pop()
    return db.Box(min(box.left for box in boxes), bottom, max(box.right for box in boxes), top)


def set_row_y(placed, mirrored, sd_edge):
    """Aligns the source/drain side of every unit on sd_edge."""
    for item in placed:
        place = item.device.place
        if mirrored:
            item.trans = db.Trans(db.Trans.M0, item.x, sd_edge + place.bottom)
        else:
            item.trans = db.Trans(db.Trans.R0, item.x, sd_edge - place.bottom)


def stubs_of(placed, sd_channel, gate_channel):
    result = []
    for item in placed:
        device = item.device
        for strip in (0, 1):
            point = item.trans * device.sd_via(strip)
            result.append(Stub(item.net_of_strip(strip), point.x, point.y, sd_channel, "sd"))
        point = item.trans * device.gate_via()
        result.append(Stub(item.unit.g, point.x, point.y, gate_channel, "gate"))
        point = item.trans * device.bulk_via()
        result.append(Stub(item.unit.b, point.x, point.y, sd_channel, "bulk"))
    return result


def channel_nets(stubs, channel):
    return list(dict.fromkeys(stub.net for stub in sorted(stubs, key=lambda stub: stub.x) if stub.channel == channel))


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
        if right - left < TRACK_MINIMUM:
            right = left + TRACK_MINIMUM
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

def load_devices(layout, folder, cells):
    manifest = folder / MANIFEST
    if not manifest.is_file():
        raise LayoutError(f"{manifest}: not found, run python -m athwart_sizer devices first")
    try:
        listed = {entry["cell"] for entry in json.loads(manifest.read_text())["devices"]}
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise LayoutError(f"{manifest}: unreadable ({error}), run python -m athwart_sizer devices again") from None
    devices = {}
    needed = sorted({unit.cell for cell in cells.values() for unit in units_of(cell)})
    stale = [name for name in needed if name not in listed]
    if stale:
        raise LayoutError(f"{manifest}: no {', '.join(stale)}, run python -m athwart_sizer devices again")
    for name in needed:
        path = folder / f"{name}.gds"
        if not path.is_file():
            raise LayoutError(f"{path}: device GDS not found, run python -m athwart_sizer devices first")
        before = {cell.name for cell in layout.each_cell()}
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None or name in before:
            raise LayoutError(f"{path}: holds no cell named {name}")
        devices[name] = classify(layout, cell)
    return devices


def build_cell(layout, name, cells, devices, plans):
    if name in plans:
        return plans[name]
    spec = cells[name]
    instances = spec.get("instances", [])
    if len(instances) > 1:
        raise LayoutError(f"{name}: one subcell instance per cell is supported, found {len(instances)}")
    children = [(instance, build_cell(layout, instance["cell"], cells, devices, plans)) for instance in instances]

    cell = layout.create_cell(name)
    paint = Painter(layout, cell)
    floor = 0
    child_columns = {}
    child_right = 0
    for instance, plan in children:
        cell.insert(db.CellInstArray(plan.cell.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
        floor = plan.ceiling + CELL_GAP
        for child_port, net in instance["pins"].items():
            if net in child_columns and child_columns[net][0] != plan.columns[child_port]:
                raise LayoutError(f"{name}: net {net} joins two ports of {instance['name']}, which this router does not do")
            child_columns.setdefault(net, (plan.columns[child_port], plan.ceiling))
        child_right = plan.cell.bbox().right

    units = units_of(spec)
    for kind in ("nfet", "pfet"):
        bulks = sorted({unit.b for unit in units if unit.type == kind})
        if len(bulks) > 1:
            raise LayoutError(f"{name}: {kind} bulks on {', '.join(bulks)}, but a row shares one guard ring")
    nfets = row_order([unit for unit in units if unit.type == "nfet"])
    pfets = row_order([unit for unit in units if unit.type == "pfet"])
    n_row, n_right = place_row(nfets, devices, 0)
    p_row, p_right = place_row(pfets, devices, 0)

    count = {}
    for row, prefix in ((n_row, "n"), (p_row, "p")):
        count[f"{prefix}_sd"] = len({item.unit.net(terminal) for item in row for terminal in ("d", "s", "b")})
        count[f"{prefix}_gate"] = len({item.unit.g for item in row})

    # VERTICAL STACK
    tracks_base = {}
    y = floor
    n_height = max((item.device.place.height() for item in n_row), default=0)
    p_height = max((item.device.place.height() for item in p_row), default=0)
    if n_row:
        n_bottom = y + TRACK_WIDTH // 2 + (count["n_sd"] - 1) * TRACK_PITCH + ROW_MARGIN
        set_row_y(n_row, False, n_bottom)
        n_top = n_bottom + n_height
        tracks_base["n_sd"] = (n_bottom - ROW_MARGIN, -1)
        tracks_base["n_gate"] = (n_top + ROW_MARGIN, +1)
        y = n_top + ROW_MARGIN + (count["n_gate"] - 1) * TRACK_PITCH + TRACK_WIDTH // 2
    if p_row:
        p_bottom = y + TRACK_WIDTH // 2 + (count["p_gate"] - 1) * TRACK_PITCH + ROW_MARGIN
        if n_row:
            p_bottom = max(p_bottom + TRACK_PITCH - TRACK_WIDTH, n_top + ROW_GAP)
        p_top = p_bottom + p_height
        set_row_y(p_row, True, p_top)
        tracks_base["p_gate"] = (p_bottom - ROW_MARGIN, -1)
        tracks_base["p_sd"] = (p_top + ROW_MARGIN, +1)
        y = p_top + ROW_MARGIN + (count["p_sd"] - 1) * TRACK_PITCH + TRACK_WIDTH // 2
    ceiling = y + TRACK_WIDTH

    stubs = stubs_of(n_row, "n_sd", "n_gate") + stubs_of(p_row, "p_sd", "p_gate")
    track_y = {}
    for channel, (base, direction) in tracks_base.items():
        for rank, net in enumerate(channel_nets(stubs, channel)):
            track_y[(channel, net)] = base + direction * rank * TRACK_PITCH

    # DEVICES AND WELLS
    for item in n_row + p_row:
        cell.insert(db.CellInstArray(item.device.index, item.trans))
    for row in (n_row, p_row):
        if row:
            paint.box(MET1, rail(row))
    if p_row:
        wells = [item.trans * item.device.nwell for item in p_row if item.device.nwell is not None]
        if wells:
            cover = wells[0]
            for box in wells[1:]:
                cover += box
            paint.box(NWELL, cover)

    # COLUMNS
    ports = spec["ports"]
    channels_of = {}
    for (channel, net) in track_y:
        channels_of.setdefault(net, []).append(channel)
    strapped = [net for net in ports if net in channels_of or net in child_columns]
    strapped += [net for net in channels_of if net not in strapped and (len(channels_of[net]) > 1 or net in child_columns)]
    for port in ports:
        if port not in channels_of and port not in child_columns:
            raise LayoutError(f"{name}: port {port} reaches no device and no subcell")
    next_column = max(n_right, p_right, child_right) + COLUMN_MARGIN
    columns = {}
    for net in strapped:
        if net in child_columns:
            columns[net] = child_columns[net][0]
        else:
            columns[net] = next_column
            next_column += STRAP_PITCH

    # STUBS AND TRACKS
    for stub in stubs:
        point = db.Point(stub.x, stub.y)
        target = track_y[(stub.channel, stub.net)]
        paint.via1(point, stub.kind == "gate")
        paint.stub(stub.x, stub.y, target)
        paint.via2(db.Point(stub.x, target))
    for (channel, net), ty in track_y.items():
        xs = [stub.x for stub in stubs if stub.channel == channel and stub.net == net]
        if net in columns:
            xs.append(columns[net])
            paint.via3(db.Point(columns[net], ty))
        paint.track(ty, min(xs) - TRACK_OVERHANG, max(xs) + TRACK_OVERHANG)

    # STRAPS AND PORTS
    for net in strapped:
        ys = [ty for (channel, other), ty in track_y.items() if other == net]
        bottom = min(ys, default=ceiling) - TRACK_WIDTH // 2
        top = max(ys, default=floor) + TRACK_WIDTH // 2
        if net in child_columns:
            bottom = min(bottom, child_columns[net][1] - STRAP_OVERLAP)
        if net in ports:
            top = ceiling
        box = paint.strap(columns[net], bottom, top)
        if net in ports:
            paint.port(net, box)

    bbox = cell.bbox()
    plan = CellPlan(name=name, cell=cell, columns={port: columns[port] for port in ports}, ceiling=ceiling,
                    area_um2=bbox.width() * bbox.height() * layout.dbu ** 2, devices=len(units))
    plans[name] = plan
    return plan


def build(sizing, devices_folder, out_folder, names=None):
    cells = load_sizing(sizing)
    names = names or list(cells)
    for name in names:
        if name not in cells:
            raise LayoutError(f"{sizing}: no cell {name}")
    layout = db.Layout()
    layout.dbu = 0.001
    devices = load_devices(layout, devices_folder, cells)
    plans = {}
    out_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        plan = build_cell(layout, name, cells, devices, plans)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = name
        options.select_cell(plan.cell.cell_index())
        path = out_folder / f"{name}.gds"
        layout.write(str(path), options)
        written.append((path, plan))
    return written


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m athwart_sizer layout",
                                     description="Place and route the cells of the sizing file with klayout.db.")
    parser.add_argument("--sizing", type=Path, default=SIZING, help="sizing file (default design/sizing.json)")
    parser.add_argument("--devices", type=Path, default=BUILD / "devices", help="device folder (default build/devices)")
    parser.add_argument("--out", type=Path, default=BUILD / "gds", help="GDS folder (default build/gds)")
    parser.add_argument("cells", nargs="*", help="cells to write (default every cell of the sizing file)")
    options = parser.parse_args(argv)
    start = time.monotonic()
    try:
        written = build(options.sizing, options.devices, options.out, options.cells or None)
    except (SizingError, LayoutError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    for path, plan in written:
        print(f"{path}  {plan.devices} devices  {plan.area_um2:.1f} um2")
    print(f"layout: {len(written)} cells in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
