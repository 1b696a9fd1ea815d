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


# ONE RUN FOR BOTH INPUTS


def test_decision_reads_each_input_by_its_name():
    output = decision_output().replace("level_", "large_level_").replace("rise_", "large_rise_").replace(
        "fall_", "large_fall_").replace("outp_", "large_outp_").replace("outn_", "large_outn_")
    output += decision_output(rise=(12e-9, 14e-9)).replace("level_", "small_level_").replace(
        "rise_", "small_rise_").replace("fall_", "small_fall_").replace("outp_", "small_outp_").replace(
        "outn_", "small_outn_")
    assert decision.parse_decision(output, VDD, 20e-9, name="large").seconds == 9e-9
    assert decision.parse_decision(output, VDD, 20e-9, name="small").seconds == 14e-9
    with pytest.raises(CheckError, match="tiny_level_2 failed or is missing"):
        decision.parse_decision(output, VDD, 20e-9, name="tiny")


def bench_corner():
    return decision.BenchCorner("tt", "tt", 27.0, VDD, "typ", 10e-9)


def test_decision_deck_loads_the_cells_once_and_stops_after_the_last_read():
    spec = common.load_specification(paths.SPEC)
    deck = decision.decision_deck(spec, bench_corner(), "main_comparator.spice", "cells.spice", decision.BUFFER,
                                  (-4.7e-4, -4.9e-4), decision.CHECK_INPUTS_V).splitlines()
    assert sum(line.startswith("XMUXQ") for line in deck) == 2 * decision.SELECT_PINS
    assert [line for line in deck if line.startswith("tran ")] == ["tran 1e-10 1.3e-07", "tran 1e-10 2.9e-07"]
    # the 0.1 mV input's clock has a high phase six times the low phase of 10 ns
    assert "alter @vclk[pulse] = [ 0 1.2 1e-08 1e-10 1e-10 5.99e-08 7e-08 ]" in deck
    assert sum(line.startswith("alter @vinp[pwl]") for line in deck) == 1
    # the probe of edge 4 at 8.6 ns, and both selects of the rising decision within 10 % of their rails
    stops = [line for line in deck if line.startswith("stop when")]
    assert stops == ["stop when time > 1.086e-07 when v(SELECTQ) > 1.08 when v(SELECTQB) < 0.12",
                     "stop when time > 2.286e-07 when v(SELECTQ) > 1.08 when v(SELECTQB) < 0.12"]
    assert deck.index("delete all") > deck.index(stops[0])
    assert "meas tran small_rise_4 TRIG v(CLK) VAL=0.6 RISE=4 TARG v(SELECTQ) VAL=1.08 TD=2.2e-07 RISE=1" in deck


def test_unknown_input_has_no_decision_run():
    with pytest.raises(CheckError, match="no decision run for an input of 0.002 V"):
        decision.decision_run(common.load_specification(paths.SPEC), bench_corner(), (0.0, 0.0), 2e-3)


def bracketed_output(states, direction="rising", early=7.28e-9, late=7.30e-9, settled=7.5e-9):
    return setup_output(states, direction, early, late, settled)


def test_bracketed_setup_bisects_between_its_ends():
    output = bracketed_output([0.0, VDD] + [VDD, 0.0, VDD, 0.0])
    setup = decision.parse_setup(output, VDD, "rising", iterations=4, bracketed=True)
    assert setup == pytest.approx(7.30e-9 + decision.EDGE_S / 2 - 7.5e-9)


def test_bracketed_setup_taken_at_its_early_end_lies_under_the_bracket():
    assert decision.parse_setup(bracketed_output([VDD, VDD]), VDD, "rising", iterations=4, bracketed=True) is None
    assert decision.parse_setup(bracketed_output([0.0, 0.0], "falling"), VDD, "falling", iterations=4,
                                bracketed=True) is None


@pytest.mark.parametrize("states, message", [
    ([0.0, 0.0, 0.0, 0.0, 0.0, 0.0], "rising setup is more than 0.25 ns over the committed one"),
    ([VDD, VDD, VDD], "ran 3 attempts after its early end took the new value"),
    ([0.0, VDD, VDD], "ran 3 of 6 attempts"),
    ([0.0], "ran 1 attempts, not even both ends"),
])
def test_bad_bracketed_setup_fails(states, message):
    with pytest.raises(CheckError, match=message):
        decision.parse_setup(bracketed_output(states), VDD, "rising", iterations=4, bracketed=True)


def both_searches(rising, falling):
    return f"search = rising\n{rising}search = falling\n{falling}"


# rising bisected to 0.05 ns and falling to 0.80 ns, each in either order
@pytest.mark.parametrize("rising_late, falling_late, worst", [
    (7.30e-9, 8.05e-9, 0.60e-9),
    (8.05e-9, 7.30e-9, 0.60e-9),
])
def test_worst_setup_takes_the_later_direction_in_either_order(rising_late, falling_late, worst):
    rising = bracketed_output([0.0, VDD, VDD, 0.0, VDD, 0.0], early=rising_late - 20e-12, late=rising_late)
    falling = bracketed_output([VDD, 0.0, 0.0, VDD, 0.0, VDD], "falling", early=falling_late - 20e-12,
                               late=falling_late)
    setup = decision.worst_setup(both_searches(rising, falling), VDD, 0.5e-9)
    assert setup == pytest.approx(max(rising_late, falling_late) + decision.EDGE_S / 2 - 7.5e-9)
    assert setup == pytest.approx(worst)


@pytest.mark.parametrize("rising_early_taken", [True, False])
def test_worst_setup_leaves_out_a_direction_under_the_bracket(rising_early_taken):
    bisected = [0.0, VDD, VDD, 0.0, VDD, 0.0]
    rising = bracketed_output([VDD, VDD] if rising_early_taken else bisected)
    falling = bracketed_output([0.0, 0.0] if not rising_early_taken else [VDD, 0.0, 0.0, VDD, 0.0, VDD], "falling")
    assert decision.worst_setup(both_searches(rising, falling), VDD, -0.2e-9) == pytest.approx(
        7.30e-9 + decision.EDGE_S / 2 - 7.5e-9)


def test_worst_setup_with_both_directions_under_the_bracket_fails():
    output = both_searches(bracketed_output([VDD, VDD]), bracketed_output([0.0, 0.0], "falling"))
    with pytest.raises(CheckError, match="every setup lies more than 0.25 ns under the committed 1.038 ns"):
        decision.worst_setup(output, VDD, 1.038e-9)


@pytest.mark.parametrize("output, message", [
    ("search = rising\n", "searched rising, not rising, falling"),
    ("search = falling\nsearch = rising\n", "searched falling, rising, not rising, falling"),
    ("", "searched nothing"),
])
def test_setup_run_without_both_searches_fails(output, message):
    with pytest.raises(CheckError, match=message):
        decision.worst_setup(output, VDD, 1e-9)


def test_setup_deck_searches_both_directions_about_the_committed_setup():
    deck = decision.setup_deck(bench_corner(), "cells.spice", decision.BUFFER, decision.DIRECTIONS,
                               1.038e-9).splitlines()
    assert [line for line in deck if line.startswith("echo \"search")] == ['echo "search = rising"',
                                                                        'echo "search = falling"']
    assert "alter @vdrive[pwl] = [ 0 1.2 4e-09 1.2 4.1e-09 0 ]" in deck
    assert deck.count("stop when v(SELECT) > 1.08") == 1 and deck.count("stop when v(SELECT) < 0.12") == 1
    # a quarter nanosecond either side of the take at the committed setup, half an edge before it
    assert deck.count("let early = $select_settled + 7.38e-10") == 2
    assert deck.count("let late = $select_settled + 1.238e-09") == 2
    assert deck.count("  repeat 4") == 2


def test_setup_deck_for_the_table_runs_the_full_search():
    deck = decision.setup_deck(bench_corner(), "cells.spice", decision.BUFFER).splitlines()
    assert deck.count("let early = 4e-09") == 2 and deck.count("let late = 1.2e-08") == 2
    assert deck.count("  repeat 8") == 2 and not any(line.startswith("stop when") for line in deck)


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
