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


def ring_tables(stages=(), currents=()):
    return Tables([], [], ring_stage_rows=stages, ring_current_rows=currents)


def stage_row(pull_up, unit, t_pu, t_pd, units=2, corner="tt", pull_up_gate=0.4, pull_down_gate=0.85):
    return {"corner": corner, "process": "tt", "temperature_c": 27.0, "supply_v": 1.2, "pull_down_units": units,
            "unit_ua": unit, "pull_up_ua": pull_up, "pull_down_ua": units * unit, "t_pu_ns": t_pu, "t_pd_ns": t_pd,
            "period_ns": 11 * (t_pu + t_pd), "supply_ua": 1.0, "pull_up_gate_v": pull_up_gate,
            "pull_down_gate_v": pull_down_gate}


def current_row(vgs, vds, current, corner="tt"):
    return {"corner": corner, "process": "tt", "temperature_c": 27.0, "type": "nfet", "width_um": 0.42,
            "length_um": 4.0, "vgs_v": vgs, "vds_v": vds, "current_ua": current}


# A two by two grid at pull-up 1 and 4 uA and pull-down 2 and 8 uA (units 2 of 1 and 4 uA)
STAGE_GRID = [stage_row(1.0, 1.0, 8.0, 6.0), stage_row(4.0, 1.0, 2.0, 5.0),
              stage_row(1.0, 4.0, 9.0, 1.5), stage_row(4.0, 4.0, 3.0, 1.0)]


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


# RING STAGE

def test_ring_stage_at_a_listed_point(tables):
    row = next(row for row in tables.ring_stages
               if (row["corner"], row["pull_down_units"], row["unit_ua"], row["pull_up_ua"]) == ("tt", 2, 1.0, 1.0))
    assert tables.ring_stage("tt", 1.0, 2.0, 2) == pytest.approx((row["t_pu_ns"], row["t_pd_ns"]))
    assert tables.at(1.2).ring_stage("tt", 1.0, 2.0, 2) == tables.ring_stage("tt", 1.0, 2.0, 2)


def test_ring_stage_interpolates_by_hand_in_either_row_order():
    """Pull-up 2 uA is halfway between 1 and 4 uA in the logarithm, and pull-down 4 uA between 2 and 8 uA,
    so each delay is the geometric mean of its four corners."""
    t_pu = (8.0 * 2.0 * 9.0 * 3.0) ** 0.25
    t_pd = (6.0 * 5.0 * 1.5 * 1.0) ** 0.25
    for order in (STAGE_GRID, STAGE_GRID[::-1]):
        assert ring_tables(order).ring_stage("tt", 2.0, 4.0, 2) == pytest.approx((t_pu, t_pd))
        # on the pull-up edge at 1 uA, a quarter of the way from 2 to 8 uA
        assert ring_tables(order).ring_stage("tt", 1.0, 2.0 * 4 ** 0.25, 2) == pytest.approx(
            (8.0 ** 0.75 * 9.0 ** 0.25, 6.0 ** 0.75 * 1.5 ** 0.25))


def test_ring_stage_refuses_a_point_off_the_grid():
    tables = ring_tables(STAGE_GRID)
    assert tables.ring_stage("tt", 4.0, 8.0, 2) == pytest.approx((3.0, 1.0))
    for pull_up in (0.999, 4.001):
        with pytest.raises(ValueError, match=rf"ring pull-up current .*, {pull_up:g} uA lies outside the "
                                             "characterised 1 to 4 uA"):
            tables.ring_stage("tt", pull_up, 4.0, 2)
    for pull_down in (1.999, 8.001):
        with pytest.raises(ValueError, match=rf"ring pull-down current .*, {pull_down:g} uA lies outside the "
                                             "characterised 2 to 8 uA"):
            tables.ring_stage("tt", 2.0, pull_down, 2)
    with pytest.raises(ValueError, match="a stage of 3 pull-down units is not in the ring_stage table"):
        tables.ring_stage("tt", 2.0, 4.0, 3)
    with pytest.raises(ValueError, match="corner nokit is not in the ring_stage table"):
        tables.ring_stage("nokit", 2.0, 4.0, 2)


def test_ring_stage_refuses_a_bias_outside_the_rails():
    """PB just below VSS at pull-up 4 uA and pull-down 8 uA refuses every point that leans on that row, and
    NB just above VDD does the same."""
    for damaged in (dict(pull_up_gate=-0.001), dict(pull_down_gate=1.201)):
        rows = STAGE_GRID[:3] + [stage_row(4.0, 4.0, 3.0, 1.0, **damaged)]
        with pytest.raises(ValueError, match="pull-up 4 uA and pull-down 8 uA .* outside the rails"):
            ring_tables(rows).ring_stage("tt", 2.0, 4.0, 2)
        assert ring_tables(rows).ring_stage("tt", 1.0, 4.0, 2) == pytest.approx(((8.0 * 9.0) ** 0.5, 3.0))
    edge = STAGE_GRID[:3] + [stage_row(4.0, 4.0, 3.0, 1.0, pull_up_gate=0.0, pull_down_gate=1.2)]
    assert ring_tables(edge).ring_stage("tt", 4.0, 8.0, 2) == pytest.approx((3.0, 1.0))


def test_ring_stage_refuses_a_delay_that_is_not_positive():
    """A slow input lets a strong edge cross VDD/2 before its input does, so its delay is negative."""
    for delays in ((-0.01, 1.0), (3.0, 0.0)):
        rows = STAGE_GRID[:3] + [stage_row(4.0, 4.0, *delays)]
        with pytest.raises(ValueError, match="pull-up 4 uA and pull-down 8 uA .* a delay that is not positive"):
            ring_tables(rows).ring_stage("tt", 2.0, 4.0, 2)
        assert ring_tables(rows).ring_stage("tt", 4.0, 2.0, 2) == pytest.approx((2.0, 5.0))
    rows = STAGE_GRID[:3] + [stage_row(4.0, 4.0, 0.01, 1.0)]
    assert ring_tables(rows).ring_stage("tt", 4.0, 8.0, 2) == pytest.approx((0.01, 1.0))


def test_ring_stage_refuses_an_incomplete_grid_or_another_supply():
    with pytest.raises(ValueError, match="no row at pull-up 4 uA and pull-down 8 uA"):
        ring_tables(STAGE_GRID[:3]).ring_stage("tt", 1.0, 2.0, 2)
    assert Tables([], [], 1.2, ring_stage_rows=STAGE_GRID).ring_stage("tt", 1.0, 2.0, 2) == pytest.approx((8.0, 6.0))
    with pytest.raises(ValueError, match="holds VDD 1.2 V, not the bound 1.1 V"):
        Tables([], [], 1.1, ring_stage_rows=STAGE_GRID).ring_stage("tt", 1.0, 2.0, 2)


# RING CURRENT

CURRENT_GRID = [current_row(0.8, 0.2, 0.5), current_row(0.82, 0.2, 2.0),
                current_row(0.8, 0.6, 1.0), current_row(0.82, 0.6, 8.0)]


def test_ring_unit_current_at_a_listed_point(tables):
    row = next(row for row in tables.ring_currents
               if (row["corner"], row["vgs_v"], row["vds_v"]) == ("ss_cold", 0.88, 0.4))
    assert tables.ring_unit_current("ss_cold", 0.88, 0.4) == pytest.approx(row["current_ua"])


def test_ring_unit_current_interpolates_by_hand_in_either_row_order():
    """Halfway in VGS the current is the geometric mean on each VDS, 1 uA at 0.2 V and 2.828 uA at 0.6 V,
    and a quarter of the way in VDS lies linearly between them."""
    for order in (CURRENT_GRID, CURRENT_GRID[::-1]):
        tables = ring_tables(currents=order)
        assert tables.ring_unit_current("tt", 0.81, 0.2) == pytest.approx(1.0)
        assert tables.ring_unit_current("tt", 0.81, 0.3) == pytest.approx(1.0 + 0.25 * (8 ** 0.5 - 1.0))


def test_ring_unit_current_refuses_a_point_off_the_grid():
    tables = ring_tables(currents=CURRENT_GRID)
    for vgs in (0.799, 0.821):
        with pytest.raises(ValueError, match=rf"VGS of the ring current unit at corner tt, {vgs:g} V lies outside"):
            tables.ring_unit_current("tt", vgs, 0.4)
    for vds in (0.199, 0.601):
        with pytest.raises(ValueError, match=rf"VDS of the ring current unit at corner tt, {vds:g} V lies outside"):
            tables.ring_unit_current("tt", 0.81, vds)
    with pytest.raises(ValueError, match="corner ss_cold is not in the ring_current table"):
        tables.ring_unit_current("ss_cold", 0.81, 0.4)


# LOADING

@pytest.mark.parametrize("name", ["resistor.csv", "mos_capacitance.csv", "ring_stage.csv", "ring_current.csv"])
def test_load_fails_without_a_table(tmp_path, name):
    shutil.copytree(KIT, tmp_path / "kit")
    (tmp_path / "kit" / name).unlink()
    with pytest.raises(ValueError, match=name):
        Tables.load(tmp_path / "kit")
