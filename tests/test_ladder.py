from pathlib import Path

import klayout.db as db
import pytest

from athwart_sizer import devices, layout, placement
from athwart_sizer.cells import ladder
from athwart_sizer.layout import LayoutError
from athwart_sizer.sizing_file import load_sizing

CASES = Path(__file__).resolve().parent / "cases"
LADDER = CASES / "layout_ladder.json"
TAPS = {"VOUT", "VH", "VFB", "VL", "VSS"}
PITCH = 2850 + placement.RESISTOR_SPACING


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ladder")
    devices.build(LADDER, folder / "devices")
    (path, plan), = layout.build(LADDER, folder / "devices", folder / "gds", ["ladder"])
    return path, plan


def entry(counts, dummies=2):
    nets = ["VOUT", "VH", "VFB", "VL", "VSS"]
    resistors = [{"name": f"R{index + 1}", "type": "res_xhigh_po", "p": nets[index], "n": nets[index + 1], "b": "VSS",
                  "w": 2.85, "l": 3.3, "series": count, "group": "ladder"} for index, count in enumerate(counts)]
    if dummies:
        resistors.append({"name": "RD", "type": "res_xhigh_po", "p": "VSS", "n": "VSS", "b": "VSS", "w": 2.85,
                          "l": 3.3, "units": dummies, "group": "dummy", "dummy": True})
    return {"ports": nets, "devices": resistors}


def centroid(positions):
    return sum(positions) / len(positions)


# DRAWN CELL

def test_every_tap_is_labelled_on_metal_in_the_top_cell(built):
    path, _ = built
    result = db.Layout()
    result.read(str(path))
    top = result.top_cell()
    assert top.name == "ladder"
    pins = db.Region(top.shapes(result.layer(71, 16)))
    labels = [shape for shape in top.shapes(result.layer(71, 5)).each() if shape.is_text()]
    assert {label.text_string for label in labels} == TAPS
    for label in labels:
        assert not pins.interacting(db.Region(db.Box(label.text_pos, label.text_pos).enlarged(1, 1))).is_empty()


def test_halves_share_one_centroid(built):
    _, plan = built
    above = [centre for name, centre in plan.centres.items() if name.startswith(("R1", "R2"))]
    below = [centre for name, centre in plan.centres.items() if name.startswith(("R3", "R4"))]
    assert (len(above), len(below)) == (9, 37)
    # centres are doubled
    assert abs(centroid(above) - centroid(below)) < 2 * PITCH


def test_dummies_sit_at_both_ends(built):
    _, plan = built
    order = sorted(plan.centres, key=plan.centres.get)
    assert order[0].startswith("RD_") and order[-1].startswith("RD_")
    assert not any(name.startswith("RD_") for name in order[1:-1])


def test_middle_segments_sit_beside_the_axis(built):
    _, plan = built
    for name in ("R2", "R3"):
        assert abs(plan.centres[name] - plan.doubled_axis) < 2 * PITCH


def test_every_unit_keeps_one_pitch(built):
    _, plan = built
    centres = sorted(plan.centres.values())
    assert {second - first for first, second in zip(centres, centres[1:])} == {2 * PITCH}
    assert plan.devices == 48


# INTERLEAVE

@pytest.mark.parametrize("counts", [(8, 1, 1, 36), (36, 1, 1, 8), (9, 2, 1, 30), (30, 1, 2, 9)])
def test_interleave_balances_the_halves_in_both_orders(counts):
    slots = ladder.interleave(list(counts), 2)
    assert [slots.count(segment) for segment in range(4)] == list(counts)
    above = [position for position, segment in enumerate(slots) if segment < 2]
    below = [position for position, segment in enumerate(slots) if segment >= 2]
    assert abs(centroid(above) - centroid(below)) < 1
    smaller = 0 if counts[0] < counts[3] else 3
    spread = [position for position, segment in enumerate(slots) if segment == smaller]
    mirrored = [len(slots) - 1 - position for position in spread]
    # an odd count leaves one unit without a mirror partner
    assert len(set(spread) - set(mirrored)) == len(spread) % 2


def test_interleave_mirrors_when_the_halves_swap():
    first = ladder.interleave([8, 1, 1, 36], 2)
    second = ladder.interleave([36, 1, 1, 8], 2)
    assert [position for position, segment in enumerate(first) if segment == 0] == [
        position for position, segment in enumerate(second) if segment == 3]


def test_each_link_lies_in_one_channel():
    sequence = ladder.row_sequence("ladder", entry([8, 1, 1, 36]))
    sides = {}
    for unit, bottom, top in sequence:
        if unit.dummy:
            continue
        sides.setdefault(bottom, set()).add(0)
        sides.setdefault(top, set()).add(1)
    assert all(len(found) == 1 for found in sides.values())
    assert sides["VOUT"] == sides["VH"] == {1} and sides["VFB"] == {0}


# REFUSED LADDERS

def test_ladder_without_dummies_is_refused():
    with pytest.raises(LayoutError, match="0 dummy units, the row needs one at each end"):
        ladder.row_sequence("ladder", entry([8, 1, 1, 36], dummies=0))


def test_broken_chain_is_refused():
    cell = entry([8, 1, 1, 36])
    cell["devices"][2]["p"] = "VX"
    with pytest.raises(LayoutError, match="0 resistors start at VFB"):
        ladder.row_sequence("ladder", cell)


def test_ladder_without_feedback_tap_is_refused():
    cell = entry([8, 1, 1, 36])
    cell["ports"][2] = "VMID"
    for device in cell["devices"]:
        for terminal in ("p", "n"):
            if device[terminal] == "VFB":
                device[terminal] = "VMID"
    with pytest.raises(LayoutError, match="no tap VFB between two resistors"):
        ladder.row_sequence("ladder", cell)


def test_garbled_resistor_entry_stops_the_layout_step(tmp_path, capsys):
    case = CASES / "layout_resistor_series_text.json"
    assert layout.main(["--sizing", str(case), "--devices", str(tmp_path), "--out", str(tmp_path / "gds")]) == 1
    assert "devices[0].series: '3' is not a positive whole number" in capsys.readouterr().err
    assert load_sizing(LADDER)["ladder"]["ports"] == ["VOUT", "VH", "VFB", "VL", "VSS"]
