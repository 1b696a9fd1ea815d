from pathlib import Path

import klayout.db as db
import pytest

from athwart_sizer import devices, layout
from athwart_sizer.devices import SizingError, load_sizing, units_of
from athwart_sizer.layout import LayoutError

CASES = Path(__file__).resolve().parent / "cases"
INVERTER = CASES / "layout_inverter.json"


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    devices.build(INVERTER, folder / "devices")
    return folder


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
    order = [unit.device for unit, _ in layout.row_order(pair(2))]
    assert order == ["MD", "M1", "M2", "M2", "M1", "MD"]


@pytest.mark.parametrize("units", [2, 4])
def test_matched_units_share_one_centroid(units):
    order = [unit.device for unit, _ in layout.row_order(pair(units))]
    centre = {name: sum(i for i, other in enumerate(order) if other == name) / units for name in ("M1", "M2")}
    assert centre["M1"] == centre["M2"] == (len(order) - 1) / 2


# GENERATED DEVICES

def test_terminals_of_generated_device(inverter):
    target = db.Layout()
    target.read(str(inverter / "devices" / "nfet_w0p42_l0p15.gds"))
    device = layout.classify(target, target.cell("nfet_w0p42_l0p15"))
    left, right = device.sd
    assert left.right < right.left
    assert device.gate.bottom > max(left.top, right.top)
    assert device.bulk.top < min(left.bottom, right.bottom)
    assert device.bar_x < left.left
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
