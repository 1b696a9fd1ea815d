import json
from types import SimpleNamespace

import klayout.db as db
import pytest

from athwart_sizer import devices, layout
from athwart_sizer.cells import ring_clock
from athwart_sizer.layout import LayoutError
from athwart_sizer.sizing_file import load_sizing
from athwart_sizer.technology import DBU_UM

PORTS = {"VDD", "VSS", "VREF", "VH", "VL", "UNDER", "OVER", "EN", "CLK"}


def sizing(folder, **changes):
    sizes = dict(ring_clock.first_sizes(), **changes)
    path = folder / "sizing.json"
    path.write_text(json.dumps({"cells": {"ring_clock": ring_clock.topology(sizes)}}))
    return path


def draw(folder, **changes):
    path = sizing(folder, **changes)
    devices.build(path, folder / "devices")
    (gds, plan), = layout.build(path, folder / "devices", folder / "gds", ["ring_clock"])
    cells = load_sizing(path)
    target = db.Layout()
    target.dbu = DBU_UM
    found = layout.load_devices(target, folder / "devices", cells)
    plans = {}
    ring_clock.floorplan(target, dict(cells["ring_clock"], name="ring_clock"), found, plans, cells)
    return gds, plan, plans[ring_clock.ROW]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("ring"))


@pytest.fixture(scope="module")
def resized(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("ring_resized"), pull_down_units=3, pull_up_units=2, reference_units=2,
                tail_units=3)


def column_centre(row, stage):
    return row.centres[f"MNI{stage}"]


# DRAWN CELL

def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    path, _, _ = built
    result = db.Layout()
    result.read(str(path))
    top = result.top_cell()
    assert top.name == "ring_clock"
    pins = db.Region(top.shapes(result.layer(71, 16)))
    labels = [shape for shape in top.shapes(result.layer(71, 5)).each() if shape.is_text()]
    assert {label.text_string for label in labels} == PORTS
    for label in labels:
        assert not pins.interacting(db.Region(db.Box(label.text_pos, label.text_pos).enlarged(1, 1))).is_empty()


def test_stages_sit_in_ring_order(built):
    _, _, row = built
    by_x = sorted(range(1, ring_clock.STAGES + 1), key=lambda stage: column_centre(row, stage))
    assert by_x == [1, 11, 2, 10, 3, 9, 4, 8, 5, 7, 6]
    assert by_x == ring_clock.ring_order()


def test_return_link_is_one_column(built):
    _, _, row = built
    order = sorted(range(1, ring_clock.STAGES + 1), key=lambda stage: column_centre(row, stage))
    pitch = column_centre(row, order[2]) - column_centre(row, order[1])
    assert abs(column_centre(row, 11) - column_centre(row, 1)) <= pitch


def test_a_size_change_is_followed(built, resized):
    _, plan, row = built
    _, resized_plan, resized_row = resized
    for stage in range(1, ring_clock.STAGES + 1):
        assert sum(name.startswith(f"MNS{stage}_") for name in row.centres) == 2
        assert sum(name.startswith(f"MNS{stage}_") for name in resized_row.centres) == 3
        assert f"MPS{stage}" in row.centres
        assert sum(name.startswith(f"MPS{stage}_") for name in resized_row.centres) == 2
    assert resized_row.devices == row.devices + 2 * ring_clock.STAGES
    assert resized_row.ceiling > row.ceiling
    assert plan.devices == 86
    assert resized_plan.devices == plan.devices + 2 * ring_clock.STAGES + (2 - 1) + (2 - 1) + 2 * (3 - 4)


# ORDER AND PACKING

@pytest.mark.parametrize("count", [5, 11, 12])
def test_every_link_spans_at_most_two_columns(count):
    order = ring_clock.ring_order(count)
    assert sorted(order) == list(range(1, count + 1))
    place = {stage: index for index, stage in enumerate(order)}
    for stage in range(1, count + 1):
        assert abs(place[stage % count + 1] - place[stage]) <= 2


def test_packing_shares_a_level_only_past_the_gap():
    apart = {"A": (0, 1000), "B": (1000 + ring_clock.TRACK_GAP, 3000)}
    assert ring_clock.pack(apart) == {"A": 0, "B": 0}
    close = {"A": (0, 1000), "B": (1000 + ring_clock.TRACK_GAP - 5, 3000)}
    assert ring_clock.pack(close) == {"A": 0, "B": 1}
    assert ring_clock.pack({"B": close["A"], "A": close["B"]}) == {"B": 0, "A": 1}


def test_row_without_enable_nfet_is_refused():
    entry = ring_clock.topology(ring_clock.first_sizes())
    stages = [device for device in entry["devices"] if device["group"].startswith("stage") and device["name"] != "MNEN"]
    with pytest.raises(LayoutError, match="no MNEN"):
        ring_clock.stage_row(db.Layout(), {"name": "row", "ports": ring_clock.ROW_PORTS, "devices": stages}, {})


# SUPPORT BLOCK

def test_support_block_stands_left_of_the_row_within_its_height(built):
    path, plan, row = built
    result = db.Layout()
    result.read(str(path))
    cells = {cell.name: cell.bbox() for cell in result.each_cell()}
    assert plan.spans["support"][1] + ring_clock.BLOCK_GAP <= plan.spans["stages"][0]
    assert cells["ring_clock"].top == cells[ring_clock.ROW].top
    assert cells[ring_clock.ROW].bottom - cells["ring_clock"].bottom <= 200
    assert plan.area_um2 < 2500


@pytest.mark.parametrize("pair", [("MENN", "MENP"), ("MBN1", "MBP1"), ("MBN2", "MBP2"), ("MPBOFF", "MPDS")])
def test_inverter_and_switch_pairs_share_a_column(built, pair):
    _, plan, _ = built
    lower, upper = pair
    assert plan.centres[lower] == plan.centres[upper]


def test_tails_share_a_column_at_any_count(built, resized):
    for _, plan, _ in (built, resized):
        assert plan.centres["MTU_0"] == plan.centres["MTO_0"]


def fake_unit(name, kind, d, g, s, cell="narrow"):
    return SimpleNamespace(name=name, device=name, type=kind, d=d, g=g, s=s, cell=cell)


def fake_device(height):
    return SimpleNamespace(source_drain=[db.Box(455, 475, 685, 975), db.Box(895, 475, 1125, 975)],
                           gate=db.Box(645, 1180, 935, 1410), ring=db.Box(-85, -85, 1665, height - 85),
                           bar_width=170)


FRAME = SimpleNamespace(pfet_bottom=6000, pfet_top=8000)


def test_sharing_refuses_two_nets_on_one_lane_in_either_order():
    units = {"MN": [fake_unit("MN", "nfet", "A", "EN", "VSS")], "MP": [fake_unit("MP", "pfet", "B", "PB", "VDD")]}
    devices = {"narrow": fake_device(2000)}
    assert ring_clock.sharing(units, devices, ("MN", "MP"), FRAME) is None
    units["MP"] = [fake_unit("MP", "pfet", "A", "EN", "VDD")]
    assert ring_clock.sharing(units, devices, ("MN", "MP"), FRAME) == [False, False]
    units["MP"] = [fake_unit("MP", "pfet", "C", "EN", "A")]
    assert ring_clock.sharing(units, devices, ("MN", "MP"), FRAME) == [False, True]
    units["MN"], units["MP"] = [fake_unit("MN", "nfet", "B", "PB", "VSS")], [fake_unit("MP", "pfet", "A", "EN", "VDD")]
    assert ring_clock.sharing(units, devices, ("MN", "MP"), FRAME) is None
    units["MN"] = [fake_unit("MN", "nfet", "A", "EN", "VSS")]
    assert ring_clock.sharing(units, devices, ("MP", "MN"), FRAME) is None


def test_sharing_refuses_a_pfet_just_past_the_band():
    units = {"MN": [fake_unit("MN", "nfet", "A", "EN", "VSS")], "MP": [fake_unit("MP", "pfet", "A", "EN", "VDD", "tall")]}
    devices = {"narrow": fake_device(2000), "tall": fake_device(2000)}
    assert ring_clock.sharing(units, devices, ("MN", "MP"), FRAME) == [False, False]
    devices["tall"] = fake_device(2005)
    assert ring_clock.sharing(units, devices, ("MN", "MP"), FRAME) is None


def test_sharing_refuses_an_nfet_just_under_the_section_gap():
    units = {"MN": [fake_unit("MN", "nfet", "A", "EN", "VSS", "low")], "MP": [fake_unit("MP", "pfet", "A", "EN", "VDD")]}
    top = FRAME.pfet_bottom - ring_clock.SECTION_GAP
    devices = {"low": fake_device(top), "narrow": fake_device(2000)}
    assert ring_clock.sharing(units, devices, ("MN", "MP"), FRAME) == [False, False]
    devices["low"] = fake_device(top + 5)
    assert ring_clock.sharing(units, devices, ("MN", "MP"), FRAME) is None


def test_packing_keeps_clear_of_taken_spans():
    taken = {0: [(0, 1000)]}
    assert ring_clock.pack({"A": (1000 + ring_clock.TRACK_GAP, 3000)}, taken) == {"A": 0}
    assert ring_clock.pack({"A": (1000 + ring_clock.TRACK_GAP - 5, 3000)}, taken) == {"A": 1}
    assert ring_clock.pack({"A": (-3000, -ring_clock.TRACK_GAP)}, taken) == {"A": 0}
    assert ring_clock.pack({"A": (-3000, -ring_clock.TRACK_GAP + 5)}, taken) == {"A": 1}


def test_support_block_without_a_tail_is_refused():
    entry = ring_clock.topology(ring_clock.first_sizes())
    rest = [device for device in entry["devices"] if not device["group"].startswith("stage") and device["name"] != "MTU"]
    with pytest.raises(LayoutError, match="no MTU"):
        ring_clock.support_units({"name": "ring_clock", "devices": rest})


def test_support_block_with_an_unknown_device_is_refused():
    entry = ring_clock.topology(ring_clock.first_sizes())
    rest = [device for device in entry["devices"] if not device["group"].startswith("stage")]
    rest.append(dict(rest[0], name="MEXTRA"))
    with pytest.raises(LayoutError, match="also MEXTRA"):
        ring_clock.support_units({"name": "ring_clock", "devices": rest})


def test_tails_too_tall_for_one_column_stand_in_two(tmp_path):
    _, plan, _ = draw(tmp_path, tail_units=8)
    assert plan.centres["MTU_0"] != plan.centres["MTO_0"]
    assert plan.centres["MENN"] == plan.centres["MENP"]
