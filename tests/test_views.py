import json
import os
import re
from collections import Counter
from pathlib import Path

import pytest

from athwart_sizer import paths, technology, views
from athwart_sizer.devices import resistor_units_of
from athwart_sizer.technology import MODELS

CASES = Path(__file__).parent / "cases"


def read_subcircuits(path):
    """Ports and element lines of every .subckt in a netlist."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found, current = {}, None
    for line in text.splitlines():
        words = re.findall(r"(?:'[^']*'|\S)+", line)
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1], {"ports": words[2:], "elements": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return found


def expected_devices(cell):
    return Counter((MODELS[device["type"]], device["d"], device["g"], device["s"], device["b"], device["w"], device["l"])
                   for device in cell["devices"] for _ in range(device["units"]))


def netlisted_devices(elements):
    devices = Counter()
    for words in elements:
        if words[-1] in MODELS.values() or any(word in MODELS.values() for word in words):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            assert values["nf"] == "1" and values["mult"] == "1"
            devices[(nodes[4], *nodes[:4], float(values["W"]), float(values["L"]))] += 1
    return devices


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("first")
    assert views.main(["--out", str(out)]) == 0
    return out


def test_netlist_holds_the_sizing_devices(built):
    # the comparator's cells, all transistors; the resistor cells have tests of their own
    cells = {name: cell for name, cell in json.loads(paths.SIZING.read_text())["cells"].items()
             if name in ("double_tail", "main_comparator")}
    subcircuits = read_subcircuits(built / "netlist" / "main_comparator.spice")
    assert sorted(subcircuits) == sorted(cells)

    for name, cell in cells.items():
        netlisted = subcircuits[name]
        assert netlisted["ports"] == cell["ports"]
        assert netlisted_devices(netlisted["elements"]) == expected_devices(cell)
        calls = [words for words in netlisted["elements"] if words[-1] in cells]
        assert len(calls) + sum(netlisted_devices(netlisted["elements"]).values()) == len(netlisted["elements"])
        for instance, words in zip(cell.get("instances", []), calls, strict=True):
            inner = cells[instance["cell"]]["ports"]
            assert words == [instance["name"], *(instance["pins"][port] for port in inner), instance["cell"]]


def test_two_builds_are_byte_equal(built, tmp_path):
    assert views.main(["--out", str(tmp_path)]) == 0
    first = sorted(path.relative_to(built) for path in built.rglob("*") if path.is_file())
    second = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    # five netlists, five schematics and the symbols of the three subcells
    assert first == second and len(first) == 13
    for path in first:
        text = (tmp_path / path).read_bytes()
        assert text == (built / path).read_bytes(), path
        assert str(tmp_path).encode() not in text, path


@pytest.mark.parametrize("case, problem", [
    ("absent.json", "sizing file not found"),
    ("views_truncated_sizing.json", "not valid JSON"),
    ("views_missing_length.json", ".l: None is not a number"),
    ("views_unknown_subcell.json", "'core' is not a cell of the sizing file"),
])
def test_bad_sizing_file_fails(case, problem, tmp_path, capsys):
    assert views.main(["--sizing", str(CASES / case), "--out", str(tmp_path)]) == 1
    assert problem in capsys.readouterr().err
    assert not (tmp_path / "netlist").exists()


# COMMITTED VIEWS

def built_views(tmp_path):
    out = tmp_path / "build"
    files = []
    for name, text in (("xschem/cell.sch", "schematic\n"), ("netlist/cell.spice", "* netlist\n")):
        path = out / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        files.append(path)
    return out, files


def test_commit_copies_the_built_views(tmp_path):
    out, files = built_views(tmp_path)
    copied = views.commit(files, out, tmp_path / "design")
    assert copied == [tmp_path / "design/xschem/cell.sch", tmp_path / "design/netlist/cell.spice"]
    for source, target in zip(files, copied):
        assert target.read_bytes() == source.read_bytes()


def test_failed_commit_keeps_the_committed_view(tmp_path, monkeypatch):
    out, files = built_views(tmp_path)
    committed = tmp_path / "design/xschem/cell.sch"
    committed.parent.mkdir(parents=True)
    committed.write_text("committed\n")

    def failed(handle):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(os, "fsync", failed)
    with pytest.raises(OSError):
        views.commit(files, out, tmp_path / "design")
    assert committed.read_text() == "committed\n"
    assert [path.name for path in committed.parent.iterdir()] == ["cell.sch"]


# RESISTORS

LADDER = CASES / "layout_ladder.json"


@pytest.fixture(scope="module")
def ladder_views(tmp_path_factory):
    out = tmp_path_factory.mktemp("ladder")
    assert views.main(["--sizing", str(LADDER), "--out", str(out)]) == 0
    return out


def resistor_lines(elements):
    """Name, ends, body and parameters of every kit resistor line."""
    found = {}
    for words in elements:
        if words[-1] in technology.resistor_models() or any(word in technology.resistor_models() for word in words):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = {"ends": {nodes[0], nodes[1]}, "b": nodes[2], "model": nodes[3], **values}
    return found


def test_series_entry_expands_to_chained_units(ladder_views):
    lines = resistor_lines(read_subcircuits(ladder_views / "netlist" / "ladder.spice")["ladder"]["elements"])
    nets = ["VOUT", *(f"R1_{index}" for index in range(1, 8)), "VH"]
    for index in range(8):
        assert lines[f"XR1_{index}"]["ends"] == {nets[index], nets[index + 1]}
    assert lines["XR2"]["ends"] == {"VH", "VFB"} and lines["XR3"]["ends"] == {"VFB", "VL"}
    assert lines["XR4_0"]["ends"] == {"VL", "R4_1"} and lines["XR4_35"]["ends"] == {"R4_35", "VSS"}
    assert lines["XRD_0"]["ends"] == lines["XRD_1"]["ends"] == {"VSS"}
    assert len(lines) == 8 + 1 + 1 + 36 + 2
    for line in lines.values():
        assert line["b"] == "VSS" and line["model"] == "sky130_fd_pr__res_xhigh_po_2p85"
        assert (line["L"], line["mult"], line["m"]) == ("3.3", "1", "1")


def test_series_units_follow_the_sizing_names():
    cell = {"ports": ["A", "B"], "devices": [
        {"name": "RX", "type": "res_xhigh_po", "p": "A", "n": "B", "b": "B", "w": 0.35, "l": 1.0, "series": 3}]}
    units = resistor_units_of(cell)
    assert [(unit.name, unit.p, unit.n) for unit in units] == [("RX_0", "A", "RX_1"), ("RX_1", "RX_1", "RX_2"),
                                                               ("RX_2", "RX_2", "B")]
    assert technology.resistor_model("res_xhigh_po", 0.35) == "sky130_fd_pr__res_xhigh_po_0p35"


def test_resistor_ports_are_passive(ladder_views):
    cells = views.load_sizing(LADDER)
    assert set(views.port_kinds(cells, "ladder").values()) == {"iopin"}
    assert views.port_kinds(cells, "main_comparator")["INP"] == "ipin"


def test_netlist_check_takes_kit_resistors_only():
    line = "XR1 A B VSS sky130_fd_pr__res_xhigh_po_2p85 L=3.3 mult=1 m=1"
    views.check_netlist("cell", f".subckt cell A B VSS\n{line}\n.ends\n")
    with pytest.raises(views.ViewError, match="unknown device"):
        views.check_netlist("cell", f".subckt cell A B VSS\n{line.replace('2p85', '2p84')}\n.ends\n")


# TWO SUBCELLS

SENSE = CASES / "layout_sense.json"


def test_cell_with_two_subcells_and_own_devices(tmp_path):
    assert views.main(["--sizing", str(SENSE), "--out", str(tmp_path)]) == 0
    cells = json.loads(SENSE.read_text())["cells"]
    subcircuits = read_subcircuits(tmp_path / "netlist" / "sense.spice")
    assert sorted(subcircuits) == sorted(cells)
    netlisted = subcircuits["sense"]
    assert netlisted["ports"] == cells["sense"]["ports"]
    calls = [words for words in netlisted["elements"] if words[-1] in cells]
    for instance, words in zip(cells["sense"]["instances"], calls, strict=True):
        inner = cells[instance["cell"]]["ports"]
        assert words == [instance["name"], *(instance["pins"][port] for port in inner), instance["cell"]]
    lines = resistor_lines(netlisted["elements"])
    nets = ["VREF", *(f"RREF_{index}" for index in range(1, 7)), "VREFC"]
    assert sorted(lines) == [f"XRREF_{index}" for index in range(7)]
    for index in range(7):
        assert lines[f"XRREF_{index}"]["ends"] == {nets[index], nets[index + 1]}
    transistors = [device for device in cells["sense"]["devices"] if device["type"] == "nfet"]
    assert netlisted_devices(netlisted["elements"]) == expected_devices({"devices": transistors})
    assert len(calls) + len(lines) + sum(netlisted_devices(netlisted["elements"]).values()) == len(netlisted["elements"])
