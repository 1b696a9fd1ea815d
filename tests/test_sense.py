import json
from pathlib import Path

import klayout.db as db
import pytest

from athwart_sizer import devices, layout, placement
from athwart_sizer.cells import sense
from athwart_sizer.devices import device_cell
from athwart_sizer.layout import LayoutError

CASES = Path(__file__).resolve().parent / "cases"
SENSE = CASES / "layout_sense.json"
# mirrored wiring is drawn on the 5 nm grid, so both inputs may differ by one step
TOLERANCE_NM = 5


def case():
    return json.loads(SENSE.read_text())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sense")
    devices.build(SENSE, folder / "devices")
    plans = {path.stem: plan for path, plan in layout.build(SENSE, folder / "devices", folder / "gds")}
    drawn = db.Layout()
    drawn.read(str(folder / "gds" / "sense.gds"))
    return plans["sense"], drawn, drawn.cell("sense")


# SIZING ENTRY

@pytest.mark.parametrize("missing, child", [("XLAD", "ladder"), ("XCMP", "main_comparator")])
def test_sense_without_an_instance_is_refused_by_name(missing, child):
    data = case()
    entry = data["cells"]["sense"]
    entry["instances"] = [instance for instance in entry["instances"] if instance["name"] != missing]
    with pytest.raises(LayoutError, match=f"sense: no instance {missing} of {child}"):
        sense.check_entry("sense", entry, data["cells"])


def test_instance_of_the_wrong_cell_is_refused():
    data = case()
    entry = data["cells"]["sense"]
    entry["instances"][0]["cell"] = "main_comparator"
    with pytest.raises(LayoutError, match="XLAD is a main_comparator, not a ladder"):
        sense.check_entry("sense", entry, data["cells"])


@pytest.mark.parametrize("larger", ["MCF", "MCR"])
def test_unequal_decoupling_is_refused(larger):
    data = case()
    entry = data["cells"]["sense"]
    for device in entry["devices"]:
        if device["name"] == larger:
            device["units"] += 1
    with pytest.raises(LayoutError, match="MCF and MCR differ"):
        sense.check_entry("sense", entry, data["cells"])


def test_decoupling_gate_on_the_wrong_net_is_refused():
    data = case()
    entry = data["cells"]["sense"]
    for device in entry["devices"]:
        if device["name"] == "MCR":
            device["g"] = "VFB"
    with pytest.raises(LayoutError, match="MCR is not an nfet with its gate on VREFC"):
        sense.check_entry("sense", entry, data["cells"])


def test_comparator_inputs_swapped_are_refused():
    data = case()
    entry = data["cells"]["sense"]
    pins = entry["instances"][1]["pins"]
    pins["INP"], pins["INN"] = pins["INN"], pins["INP"]
    with pytest.raises(LayoutError, match="XCMP.INP is on VREFC, expected VFB"):
        sense.check_entry("sense", entry, data["cells"])


@pytest.mark.parametrize("change, words", [
    ({"l": 3.5}, "RREF is not made of the ladder's unit resistor"),
    ({"w": 1.41}, "RREF is not made of the ladder's unit resistor"),
    ({"n": "VFB"}, "RREF runs from VREF to VFB"),
    ({"type": "nfet"}, "no reference resistor RREF"),
])
def test_bad_reference_resistor_is_refused(change, words):
    data = case()
    entry = data["cells"]["sense"]
    for device in entry["devices"]:
        if device["name"] == "RREF":
            device.update(change)
    with pytest.raises(LayoutError, match=words):
        sense.check_entry("sense", entry, data["cells"])


def test_unlabelled_port_fails():
    with pytest.raises(LayoutError, match="ladder: port VFB is not labelled on metal"):
        sense.shape_of({}, "ladder", "VFB", db.Trans())


def test_label_on_no_metal_fails():
    drawn = db.Layout()
    cell = drawn.create_cell("probe")
    cell.shapes(drawn.layer(71, 20)).insert(db.Box(0, 0, 400, 1000))
    cell.shapes(drawn.layer(71, 5)).insert(db.Text("VFB", db.Trans(200, 500)))
    cell.shapes(drawn.layer(71, 5)).insert(db.Text("VREFC", db.Trans(2000, 500)))
    with pytest.raises(LayoutError, match="label VREFC lies on no"):
        sense.port_shapes(drawn, cell)


# LABELS

def test_every_port_and_inner_net_is_labelled_on_metal(built):
    _, drawn, cell = built
    found = {}
    for text_layer, metal_layer in sense.LABELS.items():
        index = drawn.find_layer(*text_layer)
        if index is None:
            continue
        metal = db.Region(cell.shapes(drawn.layer(*metal_layer)))
        for shape in cell.shapes(index).each():
            if shape.is_text():
                spot = db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1))
                assert not metal.interacting(spot).is_empty(), shape.text_string
                found[shape.text_string] = metal_layer
    assert sorted(found) == sorted(sense.PORTS + sense.INNER_NETS)


def test_ports_reach_the_cell_edge(built):
    plan, drawn, cell = built
    bounds = cell.bbox()
    shapes = sense.port_shapes(drawn, cell)
    for port in sense.PORTS:
        _, box = shapes[port]
        assert box.top == bounds.top or box.bottom == bounds.bottom or box.left == bounds.left \
            or box.right == bounds.right, port


# SYMMETRY

def decoupling_units(drawn, cell):
    entry = case()["cells"]["sense"]
    size = next((device["w"], device["l"]) for device in entry["devices"] if device["name"] == "MCF")
    unit = drawn.cell(device_cell("nfet", *size))
    boxes = []
    iterator = cell.begin_shapes_rec(drawn.layer(65, 20))
    while not iterator.at_end():
        if iterator.cell().cell_index() == unit.cell_index():
            boxes.append(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    return boxes


def test_decoupling_blocks_mirror_about_the_comparator_axis(built):
    plan, drawn, cell = built
    boxes = decoupling_units(drawn, cell)
    edges = [(box.left, box.bottom, box.right, box.top) for box in boxes]
    left = sorted(edge for edge in edges if edge[0] + edge[2] < plan.doubled_axis)
    right = sorted(edge for edge in edges if edge[0] + edge[2] > plan.doubled_axis)
    units = next(device["units"] for device in case()["cells"]["sense"]["devices"] if device["name"] == "MCF")
    assert len(left) == len(right) == units
    mirrored = sorted((plan.doubled_axis - right_, bottom, plan.doubled_axis - left_, top)
                      for left_, bottom, right_, top in right)
    assert mirrored == left


def test_input_wires_are_equal_by_layer(built):
    plan, _, _ = built
    lengths = {net: {wire.layer: wire.length for wire in wires} for net, wires in plan.inputs.items()}
    assert sorted(lengths) == ["VFB", "VREFC"]
    for metal in ("met2", "met3", "met4"):
        assert lengths["VFB"][metal] > 0
        assert abs(lengths["VFB"][metal] - lengths["VREFC"][metal]) <= TOLERANCE_NM, metal


def test_wiring_between_decoupling_and_inputs_is_its_own_mirror(built):
    """Every top-level wire between the blocks and the comparator, neighbours included, mirrors onto itself."""
    plan, drawn, cell = built
    comparator = next(instance for instance in cell.each_inst() if instance.cell.name == "main_comparator")
    axis = plan.doubled_axis // 2
    half = max(axis - comparator.bbox().left, comparator.bbox().right - axis) + placement.TRACK_PITCH
    window = db.Box(axis - half, max(box.top for box in decoupling_units(drawn, cell)),
                    axis + half, comparator.bbox().bottom)
    mirror = db.Trans(db.Trans.M90, plan.doubled_axis, 0)
    for layer in ((69, 20), (69, 44), (70, 20), (70, 44), (71, 20)):
        shapes = db.Region(cell.shapes(drawn.layer(*layer))) & db.Region(window)
        assert not shapes.is_empty() or layer == (69, 44), layer
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), layer
