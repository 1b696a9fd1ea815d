import math
from pathlib import Path

import pytest

from athwart_sizer import paths
from athwart_sizer.checks import common, decision
from athwart_sizer.checks.common import CheckError

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def case(name):
    return CASES / f"decision_{name}"


def row(corner="tt", large=8.0, small=13.0, tiny=18.0, setup=1.0):
    return decision.Row(corner, VDD, decision.BUFFER, decision.load_text(), -0.47, -0.49, large, small, tiny, setup)


# TABLE


def test_good_table_is_read_by_corner():
    table = decision.read_table(case("good.csv"))
    assert list(table) == ["tt", "ss_cold", "ff_hot"]
    assert table["ss_cold"]["decision_ns"] == 20.5
    assert table["tt"]["buffer"] == "buf_8"


@pytest.mark.parametrize("name, message", [
    ("missing.csv", "is missing"),
    ("no_corner.csv", "no corner ff_hot"),
    ("no_column.csv", "no column setup_ns"),
    ("garbled.csv", "ss_cold: decision_small_ns is not a number"),
    ("infinite.csv", "tt: setup_ns is not finite"),
    ("no_generator.csv", "does not name its generator"),
    ("twice.csv", "corner tt twice"),
    ("short_line.csv", "line 5 has 11 fields"),
])
def test_bad_table_is_refused_by_name(name, message):
    with pytest.raises(CheckError, match=message):
        decision.read_table(case(name))


def test_undecided_tiny_input_is_read_as_none():
    table = decision.read_table(case("undecided.csv"))
    assert table["ss_cold"]["decision_tiny_ns"] is None
    assert table["ss_cold"]["regeneration_ratio"] is None
    assert table["ss_cold"]["decision_small_ns"] == 30.0


def test_undecided_is_refused_where_a_figure_is_required():
    with pytest.raises(CheckError, match="ss_cold: decision_ns is not a number: 'undecided'"):
        decision.read_table(case("undecided_large.csv"))


def test_undecided_row_is_written_and_fails_regeneration(tmp_path):
    undecided = row("ss_cold", tiny=None)
    assert undecided.regeneration_ratio is None
    assert not undecided.regenerates
    path = tmp_path / "decision.csv"
    decision.write_table(path, [row("tt"), undecided, row("ff_hot")])
    assert decision.read_table(path)["ss_cold"]["decision_tiny_ns"] is None


def test_written_table_reads_back(tmp_path):
    path = tmp_path / "decision.csv"
    rows = [row(name) for name in decision.SPEC_CORNERS]
    decision.write_table(path, rows)
    assert path.read_text().splitlines()[0] == f"# {decision.COMMAND}"
    table = decision.read_table(path)
    assert table["ff_hot"]["tau_ns"] == pytest.approx(rows[2].tau_ns, rel=1e-3)
    assert table["tt"]["load"] == "40 mux2_1 S pins and 120 fF wiring"


def test_committed_table_has_every_corner():
    table = decision.read_table(paths.DESIGN / "decision.csv")
    assert all(figures["buffer"] == decision.BUFFER for figures in table.values())


# REGENERATION


def test_tau_is_the_step_over_ln_10():
    assert row(large=8.0, small=13.0).tau_ns == pytest.approx(5.0 / math.log(10))


@pytest.mark.parametrize("tiny, regenerates", [(17.01, True), (16.99, False), (19.24, True), (19.26, False)])
def test_regeneration_ratio_band(tiny, regenerates):
    # a step of 5 ns from 1 mV to 0.1 mV, so the band is 4 to 6.25 ns from 0.1 mV to 10 uV
    assert row(large=8.0, small=13.0, tiny=tiny).regenerates is regenerates


# TRIP OUTPUT


def trip_output(highs=(1.2, 1.2), lows=(1e-6, 2e-6), fall=-4.7e-4, rise=-4.9e-4):
    lines = [f"setting_high = {high}\nsetting_low = {low}" for high, low in zip(highs, lows)]
    return "\n".join(lines) + f"\ntrip_fall = {fall}\ntrip_rise = {rise}\n"


def test_trip_is_read():
    assert decision.parse_trip(trip_output(), VDD, iterations=2) == (-4.7e-4, -4.9e-4)


@pytest.mark.parametrize("output, message", [
    (trip_output(fall=-1.9999e-3), "trip_fall is at the end of the search"),
    (trip_output(rise=1.9999e-3), "trip_rise is at the end of the search"),
    (trip_output(highs=(1.2, 1.0)), "after the upward setting step"),
    (trip_output(lows=(0.0, 0.2)), "after the downward setting step"),
    (trip_output(highs=(1.2,), lows=(0.0,)), "ran 1 of 2 passes"),
    (trip_output().replace("trip_rise = -0.00049", "trip_rise = nan"), "trip_rise is not finite"),
    (trip_output().replace("trip_fall = -0.00047", "trip_fall = low"), "trip_fall is not a number"),
    ("", "printed no setting_high"),
])
def test_bad_trip_output_fails(output, message):
    with pytest.raises(CheckError, match=message):
        decision.parse_trip(output, VDD, iterations=2, span=2e-3)


# DECISION OUTPUT


def decision_output(level=(0.01, 0.01), rise=(8e-9, 9e-9), fall=(7e-9, 6e-9)):
    lines = []
    for index, cycle in enumerate((2, 4)):
        lines += [f"level_{cycle} = {level[index]}", f"rise_{cycle} = {rise[index]}", f"fall_{cycle} = {fall[index]}",
                  f"outp_{cycle} = 0.6", f"outn_{cycle} = 0.5"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("rise, fall, worst", [
    ((8e-9, 9e-9), (7e-9, 6e-9), 9e-9),
    ((9e-9, 8e-9), (6e-9, 7e-9), 9e-9),
    ((5e-9, 6e-9), (10e-9, 7e-9), 10e-9),
    ((6e-9, 5e-9), (7e-9, 10e-9), 10e-9),
])
def test_decision_is_the_worst_of_both_selects_and_both_signs(rise, fall, worst):
    assert decision.parse_decision(decision_output(rise=rise, fall=fall), VDD, 20e-9).seconds == worst


@pytest.mark.parametrize("output, message", [
    (decision_output(level=(0.01, 0.61)), "not reset at clock edge 4"),
    (decision_output(rise=(8e-9, 20.01e-9)), "past the next clock edge"),
    (decision_output().replace("fall_2 = 7e-09\n", ""), "fall_2 failed or is missing"),
    (decision_output().replace("rise_4 = 9e-09", "rise_4 = failed"), "rise_4 is not a number"),
])
def test_bad_decision_output_fails(output, message):
    with pytest.raises(CheckError, match=message):
        decision.parse_decision(output, VDD, 20e-9)


def test_decision_just_inside_the_high_phase_passes():
    assert decision.parse_decision(decision_output(rise=(8e-9, 19.99e-9)), VDD, 20e-9).seconds == 19.99e-9


# SETUP OUTPUT


def setup_output(states, direction="rising", early=7.28e-9, late=7.30e-9, settled=7.5e-9, old=None):
    old = (0.0 if direction == "rising" else VDD) if old is None else old
    takes = [4e-9, 9e-9] + [7e-9] * (len(states) - 2)
    lines = [f"attempt = {take} settled = {settled} old = {old} state = {state}" for take, state in zip(takes, states)]
    return "\n".join(lines) + f"\nearly = {early}\nlate = {late}\n"


def test_setup_is_from_the_settled_select_to_the_clock_at_half_swing():
    output = setup_output([0.0, VDD, VDD, 0.0])
    setup = decision.parse_setup(output, VDD, "rising", iterations=2)
    assert setup == pytest.approx(7.30e-9 + decision.EDGE_S / 2 - 7.5e-9)


def test_falling_setup_reads_the_low_state():
    output = setup_output([VDD, 0.0, 0.0, VDD], "falling", settled=6.7e-9)
    setup = decision.parse_setup(output, VDD, "falling", iterations=2)
    assert setup == pytest.approx(7.30e-9 + decision.EDGE_S / 2 - 6.7e-9)


@pytest.mark.parametrize("output, message", [
    (setup_output([VDD, VDD, VDD, 0.0]), "before the select moved, took the new value"),
    (setup_output([0.0, 0.0, VDD, 0.0]), "did not take the new value"),
    (setup_output([0.0, VDD, VDD, 0.0], old=0.6), "not the old value"),
    (setup_output([0.0, VDD, VDD]), "ran 3 of 4 attempts"),
    (setup_output([0.0, VDD, VDD, 0.0], late=7.331e-9), "ended 51 ps wide"),
    (setup_output([0.0, VDD, VDD, 0.0]).replace("state = 1.2", "state = high", 1), "is not a number"),
])
def test_bad_setup_output_fails(output, message):
    with pytest.raises(CheckError, match=message):
        decision.parse_setup(output, VDD, "rising", iterations=2)


def test_setup_resolution_just_inside_passes():
    output = setup_output([0.0, VDD, VDD, 0.0], late=7.329e-9)
    assert decision.parse_setup(output, VDD, "rising", iterations=2)


# CHECK


def test_missing_ring_clock_prediction_fails_naming_it():
    with pytest.raises(CheckError, match=r"prediction\.ring_clock is missing"):
        decision.check_decision(sizing=case("sizing_no_ring.json"), table_path=case("good.csv"))


def test_missing_high_phase_fails_naming_it():
    with pytest.raises(CheckError, match=r"prediction\.ring_clock\.high_ns\.ss_cold is missing"):
        decision.high_phases(case("sizing_no_high.json"), paths.SPEC, decision.SPEC_CORNERS)


def test_the_project_sizing_gives_every_high_phase():
    high = decision.high_phases(paths.SIZING, paths.SPEC, decision.SPEC_CORNERS)
    assert sorted(high) == sorted(decision.SPEC_CORNERS) and min(high.values()) > 0


def test_missing_table_fails_before_any_run():
    with pytest.raises(CheckError, match="decision table .* is missing"):
        decision.check_decision(sizing=case("sizing.json"), table_path=case("missing.csv"))


def committed(decision_ns=8.0, small_ns=13.0, setup_ns=1.0):
    return {"decision_ns": decision_ns, "decision_small_ns": small_ns,
            "tau_ns": (small_ns - decision_ns) / math.log(10), "setup_ns": setup_ns}


@pytest.mark.parametrize("table_ns, matches", [(8.0 / 1.099, True), (8.0 / 1.101, False),
                                               (8.0 / 0.901, True), (8.0 / 0.899, False)])
def test_decision_against_the_table_band(table_ns, matches):
    measured = row(large=8.0, small=13.0, tiny=18.0)
    table = committed(decision_ns=table_ns, small_ns=13.0 - 8.0 + table_ns)
    assert decision.CheckRow(measured, table, 20.0).matches is matches


@pytest.mark.parametrize("table_ns, matches", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_setup_against_the_table(table_ns, matches):
    assert decision.CheckRow(row(), committed(setup_ns=table_ns), 20.0).matches is matches


@pytest.mark.parametrize("high_ns, fits", [(9.01, True), (8.99, False)])
def test_decision_and_setup_against_the_high_phase(high_ns, fits):
    checked = decision.CheckRow(row(large=8.0, setup=1.0), committed(), high_ns)
    assert checked.fits is fits
    assert checked.passed is fits


def test_judge_pairs_each_corner_with_its_own_figures():
    rows = [row("ss_cold", large=20.0, small=30.0, tiny=40.0, setup=2.0), row("tt")]
    table = decision.read_table(case("good.csv"))
    high = decision.high_phases(case("sizing.json"), paths.SPEC, decision.SPEC_CORNERS)
    judged = decision.judge(rows, table, high)
    assert [(item.measured.corner, item.high_ns, item.committed["setup_ns"]) for item in judged] == [
        ("ss_cold", 30.0, 2.0), ("tt", 12.0, 1.03)]
    assert judged[0].budget_ns == 22.0


# CELLS AND DECKS


def test_cell_text_refuses_a_missing_cell(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X\n.ends\n")
    with pytest.raises(CheckError, match="no sky130_fd_sc_hd__dfrtn_1"):
        decision.cell_text(library, ("mux2_1", "dfrtn_1"))


def test_cell_text_takes_only_the_named_cells(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__a A\nX1 A\n.ends\n.subckt sky130_fd_sc_hd__b B\nX2 B\n.ends\n")
    assert decision.cell_text(library, ("b",)) == ".subckt sky130_fd_sc_hd__b B\nX2 B\n.ends\n"


def test_unknown_setup_direction_is_refused():
    corner = decision.BenchCorner("tt", "tt", 27.0, VDD, "typ", 10e-9)
    with pytest.raises(CheckError, match="select direction 'sideways'"):
        decision.setup_values(corner, "cells.spice", decision.BUFFER, "sideways")


def test_crossing_corners_take_the_ceiling_of_their_process():
    spec = common.load_specification(paths.SPEC)
    corners = {corner.name: corner for corner in decision.crossing_corners(spec)}
    assert corners["ss_hot"].low_phase_s == decision.low_phase_s(spec, "ss_cold")
    assert corners["ff_hot_low_vin"].low_phase_s == decision.low_phase_s(spec, "ff_hot")
    assert corners["sf"].low_phase_s == decision.low_phase_s(spec, "tt")
    assert corners["ff_hot_low_vin"].vdd == 1.1
    assert corners["ss_cold_low"].passives == "low"


def test_inputs_step_in_the_middle_of_the_low_phase():
    corner = decision.BenchCorner("tt", "tt", 27.0, VDD, "typ", 10e-9)
    timing = decision.clock(corner, 20e-9)
    points = decision.steps(timing, corner, [1.0, 2.0])
    assert points == [(0.0, 1.0), (35e-9, 1.0), (35e-9 + decision.EDGE_S, 2.0)]
