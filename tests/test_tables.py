import shutil
from pathlib import Path

import pytest

from athwart_sizer.tables import Tables

KIT = Path(__file__).resolve().parent.parent / "kit"


@pytest.fixture(scope="module")
def tables():
    return Tables.load(KIT)


def passive_tables(resistors=(), capacitances=()):
    return Tables([], [], resistor_rows=resistors, mos_capacitance_rows=capacitances)


def capacitance_row(gate, value, corner="tt", length=4.0):
    return {"corner": corner, "process": "tt", "temperature_c": 27.0, "type": "nfet", "width_um": 6.0,
            "length_um": length, "gate_v": gate, "capacitance_ff_per_um2": value}


# RESISTOR

def test_resistor_gives_the_row_of_its_corner_and_width(tables):
    row = tables.resistor("ss_cold", 2.85)
    assert (row["corner"], row["width_um"], row["res"]) == ("ss_cold", 2.85, "high")
    assert row["sheet_ohm"] > tables.resistor("tt", 2.85)["sheet_ohm"] > tables.resistor("ff_hot", 2.85)["sheet_ohm"]


def test_resistor_survives_binding_a_supply(tables):
    assert tables.at(1.2).resistor("tt", 1.41) == tables.resistor("tt", 1.41)


def test_resistor_refuses_a_missing_width(tables):
    with pytest.raises(ValueError, match="width 2 um is not in the resistor table"):
        tables.resistor("tt", 2.0)
    with pytest.raises(ValueError, match="width 2.85001 um"):
        tables.resistor("tt", 2.85001)


def test_resistor_refuses_a_corner_not_in_the_table(tables):
    with pytest.raises(ValueError, match="corner sf is not in the resistor table"):
        tables.resistor("sf", 2.85)


def test_resistor_refuses_an_empty_table():
    with pytest.raises(ValueError, match="corner tt is not in the resistor table"):
        passive_tables().resistor("tt", 2.85)


# MOS CAPACITANCE

def test_mos_capacitance_at_a_listed_point(tables):
    row = next(row for row in tables.mos_capacitances
               if (row["corner"], row["length_um"], row["gate_v"]) == ("tt", 8.0, 0.9))
    assert tables.mos_capacitance("tt", 0.9, 8.0) == pytest.approx(row["capacitance_ff_per_um2"] * 1e-15)


def test_mos_capacitance_interpolates_in_either_row_order():
    rows = [capacitance_row(0.6, 6.0), capacitance_row(0.65, 7.0), capacitance_row(0.7, 7.5)]
    for order in (rows, rows[::-1]):
        assert passive_tables(capacitances=order).mos_capacitance("tt", 0.625, 4.0) == pytest.approx(6.5e-15)
        assert passive_tables(capacitances=order).mos_capacitance("tt", 0.69, 4.0) == pytest.approx(7.4e-15)


def test_mos_capacitance_holds_the_ends_and_refuses_past_them(tables):
    assert tables.mos_capacitance("ff_hot", 0.6, 2.0) > 0
    assert tables.mos_capacitance("ff_hot", 1.1, 2.0) > tables.mos_capacitance("ff_hot", 0.6, 2.0)
    for gate in (0.599, 1.101):
        refusal = rf"at corner ff_hot and L 2 um, {gate:g} V lies outside the characterised 0.6 to 1.1 V"
        with pytest.raises(ValueError, match=refusal):
            tables.mos_capacitance("ff_hot", gate, 2.0)


def test_mos_capacitance_refuses_a_length_or_corner_not_in_the_table(tables):
    with pytest.raises(ValueError, match="nfet length 5 um is not in the mos_capacitance table at corner tt"):
        tables.mos_capacitance("tt", 0.88, 5.0)
    with pytest.raises(ValueError, match="corner nokit is not in the mos_capacitance table"):
        tables.mos_capacitance("nokit", 0.88, 4.0)


# LOADING

@pytest.mark.parametrize("name", ["resistor.csv", "mos_capacitance.csv"])
def test_load_fails_without_a_passive_table(tmp_path, name):
    shutil.copytree(KIT, tmp_path / "kit")
    (tmp_path / "kit" / name).unlink()
    with pytest.raises(ValueError, match=name):
        Tables.load(tmp_path / "kit")
