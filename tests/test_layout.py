import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from athwart_sizer import devices, layout, placement
from athwart_sizer.devices import units_of
from athwart_sizer.placement import LayoutError
from athwart_sizer.sizing_file import SizingError, load_sizing

CASES = Path(__file__).resolve().parent / "cases"
INVERTER = CASES / "layout_inverter.json"
COMPARATOR = CASES / "layout_comparator.json"
MATCHED = (("FN", "FP"), ("OUTP", "OUTN"), ("INP", "INN"))


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    devices.build(INVERTER, folder / "devices")
    return folder


@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    """Both comparator cells, and the core with M2 at half width, from one device folder."""
    folder = tmp_path_factory.mktemp("comparator")
    data = json.loads(COMPARATOR.read_text())
    for device in data["cells"]["double_tail"]["devices"]:
        if device["name"] == "M2":
            device["w"] = device["w"] / 2
    half = folder / "half_width.json"
    half.write_text(json.dumps(data))
    devices.build(half, folder / "devices")
    plans = {path.stem: plan for path, plan in layout.build(COMPARATOR, folder / "devices", folder / "gds")}
    return folder, half, plans


# SIZING FILE

@pytest.mark.parametrize("case, words", [
    ("layout_garbled.json", "not valid JSON"),
    ("layout_width_text.json", "devices[0].w"),
    ("layout_length_under_minimum.json", "under the kit minimum"),
    ("layout_unknown_type.json", "devices[0].type"),
    ("layout_missing_gate.json", "devices[0].g"),
    ("layout_zero_units.json", "devices[0].units"),
    ("layout_length_off_grid.json", "off the 0.005 um manufacturing grid"),
])
def test_bad_sizing_file_names_the_fault(case, words):
    with pytest.raises(SizingError) as error:
        load_sizing(CASES / case)
    assert words in str(error.value)
    assert case in str(error.value)


def test_missing_sizing_file_fails_both_steps(tmp_path, capsys):
    missing = tmp_path / "absent.json"
    assert devices.main(["--sizing", str(missing), "--out", str(tmp_path / "devices")]) == 1
    assert "absent.json: sizing file not found" in capsys.readouterr().err
    assert layout.main(["--sizing", str(missing), "--devices", str(tmp_path), "--out", str(tmp_path / "gds")]) == 1
    assert "absent.json: sizing file not found" in capsys.readouterr().err


def test_layout_without_devices_says_what_to_run(tmp_path):
    with pytest.raises(LayoutError, match="athwart_sizer devices"):
        layout.build(INVERTER, tmp_path / "devices", tmp_path / "gds")


def test_device_names_follow_sizes():
    assert devices.device_cell("nfet", 0.42, 0.15) == "nfet_w0p42_l0p15"
    assert devices.device_cell("pfet", 10.0, 2.0) == "pfet_w10_l2"


# PLACEMENT

def pair(units):
    cell = {"ports": ["A"], "devices": [
        {"name": name, "type": "nfet", "d": d, "g": g, "s": "TAIL", "b": "VSS", "w": 2.0, "l": 1.0,
         "units": units, "group": "input_pair"}
        for name, d, g in (("M1", "FN", "INP"), ("M2", "FP", "INN"))
    ] + [{"name": "MD", "type": "nfet", "d": "VSS", "g": "VSS", "s": "VSS", "b": "VSS", "w": 2.0, "l": 1.0,
          "units": 2, "group": "input_pair", "dummy": True}]}
    return units_of(cell)


def test_input_pair_in_common_centroid():
    order = [(unit.device, flip) for unit, flip in placement.centroid_order(pair(2))]
    assert [name for name, _ in order] == ["MD", "M1", "M2", "M2", "M1", "MD"]
    # each drain faces a drain of the other device across a shared ring bar
    assert [flip for _, flip in order[1:5]] == [True, False, True, False]


@pytest.mark.parametrize("units", [2, 4])
def test_matched_units_share_one_centroid(units):
    order = [unit.device for unit, _ in placement.centroid_order(pair(units))]
    centre = {name: sum(i for i, other in enumerate(order) if other == name) / units for name in ("M1", "M2")}
    assert centre["M1"] == centre["M2"] == (len(order) - 1) / 2


def test_complementary_ports_seed_the_mirror():
    assert placement.port_pairs(["VDD", "VSS", "CLK", "INP", "INN", "Q", "QB"]) == {
        "INP": "INN", "INN": "INP", "Q": "QB", "QB": "Q"}


def test_mirror_pairs_of_the_core():
    cell = load_sizing(COMPARATOR)["double_tail"]
    seeds = placement.seeds_of(dict(cell, name="double_tail"), {})
    partner, mirror = placement.mirror_map(cell["devices"], seeds)
    for first, second in (("M1", "M2"), ("MP1", "MP2"), ("MN3", "MN4"), ("MN5", "MN6"), ("MP3", "MP4")):
        assert partner[first] == second and partner[second] == first
    for name in ("MT1", "MT2", "MCP", "MCN", "MD"):
        assert partner[name] == name
    assert [mirror[net] for net in ("FN", "OUTP", "INP", "TAIL", "PTAIL", "CLKB")] == [
        "FP", "OUTN", "INN", "TAIL", "PTAIL", "CLKB"]


def test_latch_devices_get_a_row_of_their_own():
    cell = load_sizing(COMPARATOR)["double_tail"]
    partner, _ = placement.mirror_map(cell["devices"], placement.seeds_of(dict(cell, name="double_tail"), {}))
    rows = placement.split_rows(units_of(cell), partner)
    assert [(row.name, row.mirrored) for row, _ in rows] == [("n", True), ("n_inner", False), ("p", True)]
    names = [{unit.device for unit in units} for _, units in rows]
    assert names[0] == {"M1", "M2", "MD"}
    assert {"MN3", "MN4", "MN5", "MN6"} <= names[1]
    assert {"MP3", "MP4"} <= names[2]


def test_cross_coupled_pairs_sit_innermost():
    cell = load_sizing(COMPARATOR)["double_tail"]
    partner, _ = placement.mirror_map(cell["devices"], placement.seeds_of(dict(cell, name="double_tail"), {}))
    pfets = [unit for unit in units_of(cell) if unit.type == "pfet"]
    _, _, left, right = placement.row_plan(pfets, partner)
    assert (left[0][0].device, right[0][0].device) == ("MP3", "MP4")


def test_half_width_partner_is_left_unpaired():
    cell = load_sizing(COMPARATOR)["double_tail"]
    devices_ = [dict(device, w=device["w"] / 2) if device["name"] == "M2" else device for device in cell["devices"]]
    partner, mirror = placement.mirror_map(devices_, placement.seeds_of(dict(cell, name="double_tail"), {}))
    assert "M1" not in partner and "M2" not in partner
    assert partner["MN5"] == "MN6" and mirror["FN"] == "FP"


# GENERATED DEVICES

def test_terminals_of_generated_device(inverter):
    target = db.Layout()
    target.read(str(inverter / "devices" / "nfet_w0p42_l0p15.gds"))
    device = placement.classify(target, target.cell("nfet_w0p42_l0p15"))
    left, right = device.source_drain
    assert left.right < right.left
    assert device.gate.bottom > max(left.top, right.top)
    assert device.bulk.top < min(left.bottom, right.bottom)
    assert device.bars[0] < left.left and device.bars[1] > right.right
    assert device.gate_li.contains(device.gate.center())
    assert device.ring.contains(device.gate.center())


def test_inverter_layout_labels_every_port(inverter):
    written = layout.build(INVERTER, inverter / "devices", inverter / "gds")
    path, plan = written[0]
    result = db.Layout()
    result.read(str(path))
    top = result.top_cell()
    assert top.name == "inverter"
    labels = {shape.text_string for shape in top.shapes(result.layer(71, 5)).each() if shape.is_text()}
    assert labels == {"VDD", "VSS", "A", "Y"}
    assert plan.area_um2 > 0
    first = path.read_bytes()
    layout.build(INVERTER, inverter / "devices", inverter / "gds")
    assert path.read_bytes() == first


def test_port_without_device_fails(inverter, tmp_path):
    with pytest.raises(LayoutError, match="port EN reaches no device"):
        layout.build(CASES / "layout_floating_port.json", inverter / "devices", tmp_path)


def test_floor_port_used_above_its_subcell_fails(inverter, tmp_path):
    with pytest.raises(LayoutError, match="net Y leaves X1 through its floor"):
        layout.build(CASES / "layout_floor_port_used.json", inverter / "devices", tmp_path)


def test_cell_with_its_own_floorplan_bypasses_the_row_placer(inverter, tmp_path, monkeypatch):
    """The same buffer that the row placer refuses, drawn by a floorplan of its own."""
    seen = {}

    def floorplan(target, cell, devices, plans, cells):
        seen.update(name=cell["name"], subcells=set(plans))
        drawn = target.create_cell(cell["name"])
        (instance,) = cell["instances"]
        drawn.insert(db.CellInstArray(plans[instance["cell"]].cell.cell_index(), db.Trans()))
        return placement.CellPlan(name=cell["name"], cell=drawn, columns={}, ceiling=0, doubled_axis=0, mirror={})

    monkeypatch.setitem(layout.BY_NAME, "buffer", SimpleNamespace(floorplan=floorplan))
    layout.build(CASES / "layout_floor_port_used.json", inverter / "devices", tmp_path)
    assert seen == {"name": "buffer", "subcells": {"pulldown"}}
    result = db.Layout()
    result.read(str(tmp_path / "buffer.gds"))
    assert [result.cell(index).name for index in result.top_cell().each_child_cell()] == ["pulldown"]


# SYMMETRY

def test_matched_nets_have_equal_routed_lengths(comparator):
    _, _, plans = comparator
    lengths = placement.wire_lengths(plans["double_tail"])
    for first, second in MATCHED:
        assert lengths[first] == lengths[second], (first, second)
        assert lengths[first]["met3"] > 0
    lengths = placement.wire_lengths(plans["main_comparator"])
    for first, second in (("Q", "QB"), ("QM", "QBM"), ("OUTP", "OUTN")):
        assert lengths[first] == lengths[second], (first, second)


def test_matched_tracks_are_mirror_images(comparator):
    _, _, plans = comparator
    for plan in plans.values():
        tracks = {(track.channel, track.net): track for track in plan.tracks}
        for first, second in plan.pairs:
            for (channel, net), track in tracks.items():
                if net != first:
                    continue
                other = tracks[(channel, second)]
                assert (other.left, other.right) in ((track.left, track.right),
                                                     (plan.doubled_axis - track.right, plan.doubled_axis - track.left))
                if other.level != track.level:
                    assert (other.left, other.right) == (track.left, track.right)
                    assert other.reach_level == track.reach_level


def drawn(folder, name):
    result = db.Layout()
    result.read(str(folder / "gds" / f"{name}.gds"))
    return result, result.cell(name)


def test_matched_units_sit_mirrored(comparator):
    _, _, plans = comparator
    for plan in plans.values():
        units = units_of(load_sizing(COMPARATOR)[plan.name])
        paired = [unit for unit in units if plan.partner.get(unit.device, unit.device) != unit.device]
        assert paired
        for name in {unit.device for unit in paired}:
            own = sorted(plan.centres[unit.name] for unit in units if unit.device == name)
            twin = sorted(plan.centres[unit.name] for unit in units if unit.device == plan.partner[name])
            mirrored = sorted(2 * plan.doubled_axis - centre for centre in own)
            # common-centroid units mirror onto their own device, the others onto the partner
            assert mirrored in (own, twin), name


def test_no_strap_crosses_the_input_pair(comparator):
    folder, _, _ = comparator
    layout_, cell = drawn(folder, "double_tail")
    pair_cell = devices.device_cell("nfet", *next((device["w"], device["l"]) for device in
                                                  load_sizing(COMPARATOR)["double_tail"]["devices"]
                                                  if device["name"] == "M1"))
    rings = db.Region([instance.bbox() for instance in cell.each_inst()
                       if layout_.cell(instance.cell_index).name == pair_cell])
    assert rings.count() == 6
    straps = db.Region(cell.shapes(layout_.layer(71, 20)))
    assert straps.interacting(rings).is_empty()


def row_of(track):
    return track.channel.removesuffix("_gate").removesuffix("_source_drain")


def test_latch_nets_stay_over_the_latch(comparator):
    _, _, plans = comparator
    plan = plans["double_tail"]
    rows = {row_of(track) for track in plan.tracks if track.net in ("OUTP", "OUTN")}
    assert rows == {"n_inner", "p"}
    left = min(plan.spans[row][0] for row in rows)
    right = max(plan.spans[row][1] for row in rows)
    for track in plan.tracks:
        if track.net in ("OUTP", "OUTN"):
            assert left <= track.left and track.right <= right, track
    for net in ("OUTP", "OUTN", "FN", "FP"):
        assert len([x for strap_net, x in plan.straps if strap_net == net]) == 1, net


def test_straps_pass_only_rows_they_serve(comparator):
    """A strap over a row without a terminal of its net couples to that row's nets."""
    _, _, plans = comparator
    for plan in plans.values():
        served = {}
        for track in plan.tracks:
            served.setdefault(track.net, set()).add(row_of(track))
        heights = {}
        for track in plan.tracks:
            low, high = heights.get(row_of(track), (track.y, track.y))
            heights[row_of(track)] = (min(low, track.y), max(high, track.y))
        for (net, x), (bottom, top) in plan.straps.items():
            for row, (left, right) in plan.spans.items():
                low, high = heights[row]
                if left < x < right and bottom < low and top > high:
                    assert row in served.get(net, set()), (plan.name, net, row)


def test_input_ports_leave_through_the_floor(comparator):
    folder, _, plans = comparator
    for plan in plans.values():
        assert plan.floor_exits == {"INP", "INN"}
        for net in ("INP", "INN"):
            assert [bottom for (strap_net, _), (bottom, _) in plan.straps.items() if strap_net == net] == [0]
    assert placement.wire_lengths(plans["main_comparator"])["INP"]["met4"] == placement.PORT_PATCH
    layout_, cell = drawn(folder, "main_comparator")
    labels = {shape.text_string: shape.text_pos.y for shape in cell.shapes(layout_.layer(71, 5)).each()
              if shape.is_text()}
    assert set(labels) == {"VDD", "VSS", "CLK", "INP", "INN", "Q", "QB"}
    assert labels["INP"] < placement.PORT_PATCH and labels["INN"] < placement.PORT_PATCH


def test_half_width_core_still_builds(comparator):
    folder, half, _ = comparator
    written = layout.build(half, folder / "devices", folder / "half_gds", ["double_tail"])
    path, plan = written[0]
    assert path.is_file() and plan.devices == 18
    lengths = placement.wire_lengths(plan)
    assert lengths["OUTP"] == lengths["OUTN"]


# BROKEN INPUTS

@pytest.mark.parametrize("name", ["nfet_w0p42_l0p15.gds", "pfet_w0p84_l0p15.gds"])
def test_truncated_device_gds_fails_in_one_line(inverter, tmp_path, name, capsys):
    folder = tmp_path / "devices"
    shutil.copytree(inverter / "devices", folder)
    data = (folder / name).read_bytes()
    (folder / name).write_bytes(data[: len(data) // 2])
    assert layout.main(["--sizing", str(INVERTER), "--devices", str(folder), "--out", str(tmp_path / "gds")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith(f"layout: {folder / name}: not a readable GDS")


def test_devices_with_a_bad_kit_keep_the_old_gds(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "devices"
    folder.mkdir()
    old = {name: f"old {name}\n" for name in ("nfet_w0p42_l0p15.gds", "pfet_w0p84_l0p15.gds")}
    for name, text in old.items():
        (folder / name).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert devices.main(["--sizing", str(INVERTER), "--out", str(folder)]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
    assert {path.name: path.read_text() for path in folder.iterdir()} == old


# RESISTORS

LADDER = CASES / "layout_ladder.json"
UNIT_RESISTOR = "res_xhigh_po_w2p85_l3p3"


@pytest.mark.parametrize("case, words", [
    ("layout_resistor_width.json", "devices[0].w: 2.84 um is not a kit body width"),
    ("layout_resistor_length_under_minimum.json", "devices[0].l: 0.495 um is under the kit minimum"),
    ("layout_resistor_series_zero.json", "devices[0].series: 0 is not a positive whole number"),
    ("layout_resistor_series_text.json", "devices[0].series: '3' is not a positive whole number"),
    ("layout_resistor_missing_end.json", "devices[0].n: None is not a net name"),
    ("layout_resistor_series_and_units.json", "devices[0].series: a resistor has series units or parallel units"),
    ("layout_resistor_dummy_open.json", "devices[0].dummy: a dummy resistor has p, n and b on one net"),
    ("layout_resistor_inner_net.json", "devices[0].series: inner net R1_1 is used elsewhere"),
])
def test_bad_resistor_entry_names_the_field(case, words):
    with pytest.raises(SizingError) as error:
        load_sizing(CASES / case)
    assert words in str(error.value)
    assert case in str(error.value)


def test_resistor_at_the_kit_limits_loads(tmp_path):
    data = json.loads((CASES / "layout_resistor_width.json").read_text())
    data["cells"]["ladder"]["devices"][0].update(w=0.35, l=0.5)
    path = tmp_path / "limits.json"
    path.write_text(json.dumps(data))
    assert load_sizing(path)["ladder"]["devices"][0]["l"] == 0.5


@pytest.fixture(scope="module")
def resistors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistors")
    devices.build(LADDER, folder / "devices")
    return folder


def test_resistor_is_drawn_without_a_guard_ring():
    script = devices.script_text([{"cell": UNIT_RESISTOR, "type": "res_xhigh_po", "w": 2.85, "l": 3.3,
                                   "model": "sky130_fd_pr__res_xhigh_po_2p85"}], Path("devices"))
    assert "sky130::sky130_fd_pr__res_xhigh_po_2p85 unit w 2.85 l 3.3 m 1 nx 1 snake 0 guard 0 vias 1" in script


def test_ends_of_generated_resistor(resistors):
    manifest = json.loads((resistors / "devices" / devices.MANIFEST).read_text())
    assert {"cell": UNIT_RESISTOR, "type": "res_xhigh_po", "model": "sky130_fd_pr__res_xhigh_po_2p85",
            "w": 2.85, "l": 3.3} in manifest["devices"]
    target = db.Layout()
    target.read(str(resistors / "devices" / f"{UNIT_RESISTOR}.gds"))
    unit = placement.classify_resistor(target, target.cell(UNIT_RESISTOR))
    bottom, top = unit.ends
    assert bottom.top < unit.body.center().y < top.bottom
    assert unit.body.width() == 2850
    assert unit.place.contains(unit.body.p1) and unit.place.contains(unit.body.p2)


def test_resistor_row_keeps_the_kit_spacing(resistors):
    target = db.Layout()
    target.dbu = 0.001
    loaded = layout.load_devices(target, resistors / "devices", {"ladder": load_sizing(LADDER)["ladder"]})
    units = devices.resistor_units_of(load_sizing(LADDER)["ladder"])[:3]
    sequence = [(unit, unit.n, unit.p) if index % 2 == 0 else (unit, unit.p, unit.n) for index, unit in enumerate(units)]
    placed = placement.place_resistor_row(sequence, loaded, left=1000, bottom=500)
    assert [item.body.left for item in placed] == [1000, 1000 + 2850 + 480, 1000 + 2 * (2850 + 480)]
    assert {item.body.bottom for item in placed} == {500}
    assert placed[0].nets == ("R1_1", "VOUT")
    centres = [item.end(0).center().x for item in placed]
    assert centres == [2425, 5755, 9085]
    assert placement.resistor_channel(placed, 0) == ({"R1_1": (2425 - 200, 5755 + 200)}, {"R1_1": 0})
    spans, levels = placement.resistor_channel(placed, 1, reach={"VOUT": [12000]})
    assert spans == {"R1_2": (5755 - 200, 9085 + 200), "VOUT": (2425 - 200, 12000 + 200)}
    assert levels == {"VOUT": 0, "R1_2": 1}
