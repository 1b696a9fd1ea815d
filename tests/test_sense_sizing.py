import dataclasses
import math
from pathlib import Path

import pytest

from athwart_sizer import sizing
from athwart_sizer.cells import ladder, sense
from athwart_sizer.spec import load_spec
from athwart_sizer.tables import Tables
from test_sizing import data, refusal  # the specification fixture and the refusal helper

ROOT = Path(__file__).resolve().parent.parent
SPEC = load_spec(ROOT / "specs/dldo.toml")
TABLES = Tables.load(ROOT / "kit")


@pytest.fixture(scope="module")
def sized():
    return sizing.size(SPEC, TABLES)


def with_ladder(spec, **changes):
    return dataclasses.replace(spec, ladder=dataclasses.replace(spec.ladder, **changes))


# COUNTS

def test_counts_give_the_tap_ratio_and_a_whole_unit_thevenin_resistance():
    units = ladder.counts(SPEC)
    assert units == (9, 1, 1, 39)
    # 40 of 50 units below VFB, and 10 times 40 over 50 units of Thevenin resistance
    assert ladder.ratio_of(units) == pytest.approx(0.8)
    assert ladder.thevenin_units(units) == pytest.approx(8.0)
    low, high = ladder.window_edges(units, 1.1)
    assert low == pytest.approx(0.88 / 0.82) and high == pytest.approx(0.88 / 0.78)


def test_fewer_units_win_when_no_ladder_has_a_whole_unit_thevenin_resistance():
    spec = dataclasses.replace(SPEC, supply=dataclasses.replace(SPEC.supply, vin_v=1.1, vout_v=1.05))
    units = ladder.counts(with_ladder(spec, tap_ratio=0.88 / 1.05))
    assert ladder.thevenin_miss(units) > ladder.THEVENIN_TOLERANCE
    assert ladder.ratio_of(units) * 1.05 == pytest.approx(0.88, abs=ladder.RATIO_TOLERANCE)


@pytest.mark.parametrize("half_width", [1.0, 200.0])
def test_a_window_that_no_ladder_gives_is_refused_by_name(data, half_width):
    data["ladder"]["window_half_width_mv"] = half_width
    assert refusal(data).startswith("ladder.window_half_width_mv: no ladder of up to 200 equal units")


def test_window_edges_within_the_tolerance():
    half_width = SPEC.ladder.window_half_width_mv * 1e-3
    low, high = ladder.window_edges(ladder.counts(SPEC), SPEC.vout)
    for edge in (SPEC.vout - low, high - SPEC.vout):
        assert abs(edge - half_width) <= ladder.WINDOW_TOLERANCE * half_width


# UNIT

def test_ladder_sigma_by_hand():
    # one unit of W 2.85 L 4.32 at tt: body 2040.1 * (4.32 - 0.059367) / 2.85, heads 89.452
    row = TABLES.resistor("tt", 2.85)
    body = row["sheet_ohm"] * (4.32 - row["length_shrink_um"]) / 2.85
    unit = math.hypot(body / (body + row["head_ohm"]) * row["body_pelgrom_pct_um"] / 100 / math.sqrt(2.85 * 4.32),
                      row["head_ohm"] / (body + row["head_ohm"]) * row["head_mismatch_pct"] / 100)
    expected = 1.1 * unit * math.sqrt(10 / (40 * 50))
    assert ladder.vout_sigma(SPEC, TABLES, (9, 1, 1, 39), 2.85, 4.32) == pytest.approx(expected)
    assert 0.9e-3 < expected < 1.0e-3


def test_unit_meets_both_shares_just_past_the_step_below(sized):
    entry = sized[0]["ladder"]["sizes"]
    units, width, length = entry["units"], entry["width"], entry["length"]
    assert ladder.vout_sigma(SPEC, TABLES, units, width, length) <= SPEC.accuracy.ladder_sigma_mv * 1e-3
    assert ladder.vout_sigma(SPEC, TABLES, units, width, length - ladder.LENGTH_GRID) > 1e-3
    for corner in ("tt", "ss_cold", "ff_hot"):
        current = SPEC.vout / (sum(units) * ladder.unit_resistance(TABLES, corner, width, length))
        assert current <= SPEC.quiescent.ladder_ua * 1e-6


def test_a_sigma_share_that_no_width_holds_is_refused_by_name(data):
    data["accuracy"]["ladder_sigma_mv"] = 0.05
    assert refusal(data).startswith("accuracy.ladder_sigma_mv: no res_xhigh_po width")


# DECOUPLING AND KICK

def test_time_constant_within_a_quarter_of_the_steady_period_at_every_corner(sized):
    figures = sized[1]["sense"]
    for corner, tau in figures["tau_ns"].items():
        assert tau <= figures["tau_bound_ns"][corner]
    # ff_hot's steady clock is 8 MHz times 70 over 50
    assert figures["tau_bound_ns"]["ff_hot"] == pytest.approx(0.25e3 / 11.2, abs=0.01)


def test_one_more_decoupling_unit_breaks_the_time_constant(sized):
    sizes = sized[0]["sense"]["sizes"]
    width, length = sizes["decoupling"]
    count = sizes["decoupling_units"] + 1
    figures = sized[1]["sense"]
    node = count * sense.decoupling_unit(TABLES, "ff_hot", length, SPEC.vref) + sense.pair_gate(
        TABLES, "ff_hot", sized[0]["double_tail"]["sizes"])
    assert figures["tap_kohm"]["ff_hot"] * 1e3 * node * 1e9 > figures["tau_bound_ns"]["ff_hot"]


def test_settled_kick_by_hand(sized):
    comparator = sized[0]["double_tail"]["sizes"]
    width, length = comparator["input_pair"]
    gate = TABLES.cgg_per_um2("tt", "nfet", length) * width * length * comparator["input_units"]
    charge = gate * (SPEC.vref - TABLES.vt("tt", "nfet", length))
    figures = sized[1]["sense"]
    assert figures["kick_mv"]["tt"] == pytest.approx(charge / (figures["input_pf"]["tt"] * 1e-12) * 1e3, rel=2e-3)
    # about 50 fC, the architecture note's hand estimate of 55 fC
    assert 40e-15 < charge < 60e-15


def test_reference_resistor_matches_the_tap(sized):
    figures = sized[1]["sense"]
    assert sized[0]["sense"]["sizes"]["reference_units"] == 8
    assert figures["reference_kohm"] == figures["tap_kohm"]


def test_follow_bound_is_the_lead_and_a_high_phase(sized):
    figures = sized[1]["sense"]
    assert figures["follow_lead_ns"] == pytest.approx(31.25)
    assert figures["follow_bound_ns"] == pytest.approx(93.75)


def test_no_decoupling_that_fits_is_refused_by_name(data, monkeypatch):
    monkeypatch.setattr(sense, "TAU_SHARE", 0.001)
    assert refusal(data).startswith("clock.steady_mhz: the tap's")


def test_kick_over_its_share_is_refused_by_name(data):
    data["accuracy"]["systematic_mv"] = 1.3
    assert refusal(data).startswith("accuracy.systematic_mv: matched RC leaves")


def test_trip_sigma_joins_comparator_and_ladder(sized):
    prediction = sized[1]
    comparator = prediction["offset_sigma_mv"] / SPEC.ladder.tap_ratio
    assert prediction["trip_sigma_mv"] == pytest.approx(math.hypot(comparator, prediction["ladder"]["sigma_vout_mv"]),
                                                        abs=1e-3)


def test_the_sizing_file_holds_vref(sized):
    assert sizing.operating_point(sized[0]) == {"vref_v": 0.88}
    assert sizing.operating_point({"double_tail": sized[0]["double_tail"]}) == {}
