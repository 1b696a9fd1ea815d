import json
import re
import subprocess
import sys
from pathlib import Path

import pytest
from scipy import stats

from athwart_sizer import paths
from athwart_sizer.checks import (command as checks_command, common, kick as kick_checks, ladder as ladder_checks,
                                  offset as offset_checks, trip as trip_checks, trip_runs)
from athwart_sizer.checks.common import CheckError
from athwart_sizer.spec import load_spec

CASES = Path(__file__).parent / "cases"
SIZING = CASES / "sense_checks_sizing.json"
LIBRARY = "/kit/sky130A/libs.tech/combined/sky130.lib.spice"


def case(name):
    return CASES / f"sense_checks_{name}"


def run_main(*arguments):
    return checks_command.main([str(argument) for argument in arguments])


# GENERATED CASES


def test_cases_equal_what_their_generator_writes(tmp_path):
    subprocess.run([sys.executable, str(CASES / "sense_checks_cases.py"), str(tmp_path)], check=True)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    assert written
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# LADDER TAPS


def ladder(name):
    return ladder_checks.check_ladder(sizing=SIZING, netlist=case(f"{name}.spice"))


def test_ladder_with_the_right_taps_passes():
    rows = ladder("ladder")
    assert [row.tap for row in rows] == ["VH", "VFB", "VL"]
    assert all(row.passed for row in rows)
    # the kit resistor's substrate coefficient lifts every tap by about 0.05 mV
    assert all(abs(row.error_mv) < 0.1 for row in rows)


def test_ladder_with_vh_and_vl_swapped_fails():
    rows = {row.tap: row for row in ladder("ladder_swapped")}
    assert rows["VH"].error_mv == pytest.approx(-48.9, abs=0.2)
    assert rows["VL"].error_mv == pytest.approx(48.9, abs=0.2)
    assert not rows["VH"].passed and not rows["VL"].passed
    assert rows["VFB"].passed


# R4 at 34 of 35 units moves VH by -4.4, VFB by -4.95 and VL by -5.5 mV, and a
# unit missing from any shorter segment moves the taps further
def test_ladder_one_unit_short_fails():
    rows = {row.tap: row for row in ladder("ladder_unit_short")}
    assert rows["VH"].error_mv == pytest.approx(-4.4, abs=0.1)
    assert rows["VFB"].error_mv == pytest.approx(-4.95, abs=0.1)
    assert rows["VL"].error_mv == pytest.approx(-5.5, abs=0.1)
    assert not any(row.passed for row in rows.values())


@pytest.mark.parametrize("error_mv, passed", [
    (-1.001, False), (-1.0, False), (-0.999, True), (0.999, True), (1.0, False), (1.001, False),
])
def test_ladder_tap_tolerance(error_mv, passed):
    assert ladder_checks.TapRow("VFB", 0.88 + error_mv * 1e-3, 0.88).passed is passed


@pytest.mark.parametrize("name, words", [
    ("ladder_no_vfb.spice", "subcircuit ladder in"),
    ("ladder_absent.spice", "sense_checks_ladder_absent.spice is missing"),
    ("stand_in.spice", "defines no subcircuit ladder"),
])
def test_ladder_bad_netlist_fails_naming_the_problem(name, words, capsys):
    assert run_main("ladder", "--sizing", SIZING, "--netlist", case(name)) == 1
    error = capsys.readouterr().err
    assert words in error and len(error.strip().splitlines()) == 1


def test_ladder_missing_tap_names_it(capsys):
    assert run_main("ladder", "--sizing", SIZING, "--netlist", case("ladder_no_vfb.spice")) == 1
    assert "has no port VFB" in capsys.readouterr().err


def test_ladder_output_missing_a_tap_fails():
    output = "tap_vh = 9.044e-01\ntap_vfb = 8.800e-01\n"
    with pytest.raises(CheckError, match="measure tap_vl failed or is missing"):
        ladder_checks.parse_taps(output)


def test_ladder_prediction_must_hold_each_tap():
    with pytest.raises(CheckError, match="prediction.ladder.taps_v.VL is missing"):
        ladder_checks.predicted_taps({"ladder": {"taps_v": {"VH": 0.9, "VFB": 0.88}}})


def test_ladder_deck_drives_the_ports_in_the_netlist_order(tmp_path):
    netlist = tmp_path / "ladder.spice"
    netlist.write_text(".subckt ladder VSS VL VFB\n+ VH VOUT\nR1 VOUT VSS 1k\n.ends\n")
    ports = common.subcircuit(netlist, "ladder", ladder_checks.LADDER_PORTS)
    spec = load_spec(paths.SPEC)
    deck = ladder_checks.ladder_deck(spec, spec.corner("tt"), netlist, LIBRARY, ports)
    assert f"\n.lib {LIBRARY} tt\n" in deck
    assert "\nVOUT VOUT 0 1.1\n" in deck
    assert "\nXDUT VSS VL VFB VH VOUT ladder\n" in deck


def test_ladder_extra_port_fails(tmp_path):
    netlist = tmp_path / "ladder.spice"
    netlist.write_text(".subckt ladder VOUT VH VFB VL VSS VTEST\n.ends\n")
    with pytest.raises(CheckError, match="port VTEST that the check does not drive"):
        common.subcircuit(netlist, "ladder", ladder_checks.LADDER_PORTS)


def test_ladder_table_names_each_failure():
    table = ladder_checks.ladder_table([ladder_checks.TapRow("VH", 0.9, 0.90444),
                                        ladder_checks.TapRow("VFB", 0.88005, 0.88)])
    lines = table.splitlines()
    assert lines[1].split()[:4] == ["VH", "0.90000", "0.90444", "-4.440"] and "off by 1 mV" in lines[1]
    assert lines[2].endswith("pass")


# TRIP SIGMA


def trip(name):
    return trip_checks.check_trip(case(f"trip_{name}") / "report.json", SIZING)


def test_trip_good_report_passes():
    result = trip("good")
    assert result.samples == 40
    assert result.measured_mv == pytest.approx(2.2)
    assert result.ratio == pytest.approx(0.88)
    assert result.passed


@pytest.mark.parametrize("name, ratio", [("below_band", 0.69), ("above_band", 1.41), ("twice", 2.0), ("half", 0.5)])
def test_trip_outside_the_band_fails(name, ratio):
    result = trip(name)
    assert result.ratio == pytest.approx(ratio)
    assert not result.passed


@pytest.mark.parametrize("sigma, passed", [
    (1.749, False), (1.75, False), (1.751, True), (3.499, True), (3.5, False), (3.501, False),
])
def test_trip_band_limits(sigma, passed):
    assert offset_checks.SigmaResult(sigma, 2.5, 40, trip_checks.TRIP_SIGMA_RATIO).passed is passed


# A 40-sample sigma lies within 0.78 to 1.22 of the true one for 95 % of seeds.
# The band holds an exact prediction over that spread and refuses a factor of 2
# over it. The offset band would not, since 1.22 / 2 lies above its 0.6.
def test_trip_band_catches_a_factor_of_two_over_the_sample_spread():
    low, high = (float((stats.chi2.ppf(share, 39) / 39) ** 0.5) for share in (0.025, 0.975))
    assert (round(low, 2), round(high, 2)) == (0.78, 1.22)
    for spread in (low, 1.0, high):
        assert offset_checks.SigmaResult(2.5 * spread, 2.5, 40, trip_checks.TRIP_SIGMA_RATIO).passed
        assert not offset_checks.SigmaResult(2.5 * spread, 5.0, 40, trip_checks.TRIP_SIGMA_RATIO).passed
        assert not offset_checks.SigmaResult(2.5 * spread, 1.25, 40, trip_checks.TRIP_SIGMA_RATIO).passed
    assert offset_checks.SigmaResult(2.5 * high, 5.0, 40).passed


@pytest.mark.parametrize("name, words", [
    ("short", "covers 39 samples, not 40"),
    ("verdict_error", "report.verdict is 'ERROR'"),
    ("no_row", "no row vout_accuracy_mc"),
    ("garbled", "not valid JSON"),
    ("row_failed", "status is 'fail', not 'pass'"),
    ("values_missing", "values.csv are missing"),
    ("values_garbled", "value is not a number: 'garbled'"),
    ("values_disagree", "as the greatest value"),
    ("absent", "is missing"),
])
def test_trip_bad_report_fails_naming_the_problem(name, words, capsys):
    assert run_main("trip", case(f"trip_{name}") / "report.json", "--sizing", SIZING) == 1
    captured = capsys.readouterr()
    assert words in captured.err
    assert len(captured.err.strip().splitlines()) == 1
    assert "pass" not in captured.out


def test_trip_missing_prediction_fails(capsys):
    sizing = CASES / "checks_sizing.json"
    assert run_main("trip", case("trip_good") / "report.json", "--sizing", sizing) == 1
    assert "prediction.trip_sigma_mv is missing" in capsys.readouterr().err


def test_trip_command_prints_a_table(capsys):
    assert run_main("trip", case("trip_good") / "report.json", "--sizing", SIZING) == 0
    output = capsys.readouterr().out
    assert re.search(r"trip sigma, 40 samples\s+2\.200\s+2\.500\s+0\.88\s+pass", output)


# KICK AND TRIP POINT

ESTIMATE_V = 1.1


def steady(below_mv, above_mv, undecided=""):
    figures = trip_runs.TripFigures(below_mv, above_mv, max(below_mv, above_mv, key=abs), undecided)
    return trip_runs.SignoffTrip("tt", figures, 11)


@pytest.mark.parametrize("below_mv, above_mv, trip_mv, dead_band_mv", [
    (-1.0, -1.0, -1.0, 0.0),
    (0.5, -0.5, 0.0, 1.0),
    (-0.5, 0.5, 0.0, -1.0),
])
def test_trip_point_from_both_ways(below_mv, above_mv, trip_mv, dead_band_mv):
    trip, dead_band = kick_checks.trip_point(ESTIMATE_V, steady(below_mv, above_mv), 1.1)
    assert (trip - 1.1) * 1e3 == pytest.approx(trip_mv)
    assert dead_band * 1e3 == pytest.approx(dead_band_mv)


# the search spans 8 mV each side of the ladder's estimate, and a trip on its edge lies outside
@pytest.mark.parametrize("below_mv, above_mv, words", [
    (-8.0, -1.0, "trip from below at 1.0920 V lies more than 8 mV below"),
    (-1.0, -8.0, "trip from above at 1.0920 V lies more than 8 mV below"),
    (8.0, 1.0, "trip from below at 1.1080 V lies more than 8 mV above"),
    (1.0, 8.0, "trip from above at 1.1080 V lies more than 8 mV above"),
])
def test_trip_point_outside_the_search_fails(below_mv, above_mv, words):
    with pytest.raises(kick_checks.NoTripPoint, match=words):
        kick_checks.trip_point(ESTIMATE_V, steady(below_mv, above_mv), 1.1)


@pytest.mark.parametrize("below_mv, above_mv", [(-7.99, 7.99), (7.99, -7.99)])
def test_trip_point_just_inside_the_search_is_found(below_mv, above_mv):
    trip, _ = kick_checks.trip_point(ESTIMATE_V, steady(below_mv, above_mv), 1.1)
    assert trip == pytest.approx(1.1)


def test_undecided_steady_trip_has_no_trip_point():
    with pytest.raises(kick_checks.NoTripPoint, match="undecided, the search at the steady rate took all"):
        kick_checks.trip_point(ESTIMATE_V, steady(-1.125, -1.375, "the search at the steady rate took all 32"), 1.1)


def kick_output(kicks=(0.041, 0.043, 0.042), rises=(0.003, 0.003, 0.003), drop=None):
    lines = ["estimate = 1.099940e+00"]
    for edge, kick, rise in zip(kick_checks.KICK_EDGES, kicks, rises):
        lines += [f"vfb_before_{edge}        =  8.82e-01",
                  f"vfb_high_{edge}          =  {0.882 + rise:.6e} at=  3.1e-07",
                  f"vfb_low_{edge}           =  {0.882 - kick:.6e} at=  3.1e-07",
                  f"split_before_{edge}      =  -1.0e-04",
                  f"split_high_{edge}        =  7.0e-04 at=  3.1e-07",
                  f"split_low_{edge}         =  -9.0e-04 at=  3.4e-07"]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop + " "))) + "\n"


@pytest.mark.parametrize("kicks", [(0.041, 0.043, 0.042), (0.043, 0.042, 0.041)])
def test_kick_takes_the_greatest_kick_in_either_order(kicks):
    kick, split, estimate = kick_checks.parse_kick(kick_output(kicks))
    assert kick == pytest.approx(0.043)
    assert split == pytest.approx(0.0008)
    assert estimate == pytest.approx(1.09994)


def test_kick_takes_a_rise_greater_than_the_fall():
    kick = kick_checks.parse_kick(kick_output(kicks=(0.01, 0.01, 0.01), rises=(0.002, 0.03, 0.004)))[0]
    assert kick == pytest.approx(0.03)


@pytest.mark.parametrize("drop, words", [
    ("vfb_low_3", "measure vfb_low_3 failed or is missing"),
    ("split_before_4", "measure split_before_4 failed or is missing"),
    ("estimate", "measure estimate failed or is missing"),
])
def test_kick_log_missing_a_figure_fails(drop, words):
    with pytest.raises(CheckError, match=words):
        kick_checks.parse_kick(kick_output(drop=drop))


def test_kick_deck_holds_the_estimate_and_stops_after_the_last_window():
    spec = load_spec(paths.SPEC)
    values = kick_checks.kick_values(spec, spec.corner("ff_hot"), CASES / "absent.spice", LIBRARY,
                                     list(kick_checks.SENSE_PORTS), 0.88)
    period = 1 / spec.steady_clock_hz
    assert [index for index, _, _ in values["windows"]] == list(kick_checks.KICK_EDGES)
    for index, start, end in values["windows"]:
        assert start == pytest.approx(period / 2 + index * period) and end == pytest.approx(start + period / 2)
    assert values["stop_time"] == values["windows"][-1][2]
    deck = kick_checks.kick_deck(spec, spec.corner("ff_hot"), CASES / "absent.spice", LIBRARY,
                                 list(kick_checks.SENSE_PORTS), 0.88)
    # ff_hot's low resistors and capacitors, as signoff loads them
    assert "\n.temp 85\n" in deck and "res_low__cap_low" in deck and "res_typical__cap_typical" not in deck
    assert "\nVREF VREF 0 0.88\n" in deck and "\nVOUT VOUT 0 {centre}\n" in deck
    assert "\nXDUT VDD VSS CLK VOUT VREF Q QB sense\n" in deck
    assert re.search(r"^tran \S+ 6\.25e-07 0 2\.5e-10$", deck, re.MULTILINE)
    assert "decision" not in deck


# FOLLOW PARSING

FOLLOW_OUTPUT = "\n".join([
    "q_before_up         =  2.616437e-03",
    "follow_up           =  6.296387e-08 targ=  1.190464e-06 trig=  1.127500e-06",
    "qb_before_down      =  2.553896e-03",
    "follow_down         =  6.300479e-08 targ=  1.690505e-06 trig=  1.627500e-06",
]) + "\n"


def test_follow_reads_both_steps():
    assert kick_checks.parse_follow(FOLLOW_OUTPUT, 1.2) == (6.296387e-08, 6.300479e-08)


@pytest.mark.parametrize("old, new, words", [
    ("qb_before_down      =  2.553896e-03", "qb_before_down      =  1.19e+00", "qb_before_down is 1.190 V"),
    ("follow_up           =  6.296387e-08", "follow_up           =  failed", "follow_up is not a number"),
    ("follow_down ", "other ", "follow_down failed or is missing"),
    ("follow_up           =  6.296387e-08", "follow_up           =  -1.0e-09", "not a positive time"),
])
def test_follow_bad_log_fails(old, new, words):
    with pytest.raises(CheckError, match=words):
        kick_checks.parse_follow(FOLLOW_OUTPUT.replace(old, new), 1.2)


def test_follow_deck_steps_the_lead_before_an_edge():
    spec = load_spec(paths.SPEC)
    values = kick_checks.follow_values(spec, spec.corner("tt"), CASES / "absent.spice", LIBRARY,
                                       list(kick_checks.SENSE_PORTS), 0.88, 1.1, 60e-9)
    period = 1 / spec.steady_clock_hz
    for time in (values["up_time"], values["down_time"]):
        edge = round((time + 60e-9 - values["first_edge"]) / period)
        assert values["first_edge"] + edge * period - time == pytest.approx(60e-9)
    levels = [level for _, level in values["vout_points"]]
    assert levels == pytest.approx([1.095, 1.095, 1.105, 1.105, 1.095])
    assert values["stop_time"] > values["down_time"] + kick_checks.FOLLOW_CYCLES * period - 60e-9


# KICK DECISION

PREDICTION = kick_checks.SensePrediction(0.88, {"tt": 40.0, "ss_cold": 40.0, "ff_hot": 40.0}, 80.0, 60.0, 80.0)


def row(corner="tt", kick=40.0, follow_up=63.0, follow_down=63.0, **more):
    return kick_checks.SenseRow(corner, kick, 0.8, PREDICTION, 1.099, 0.0, follow_up, follow_down, **more)


@pytest.mark.parametrize("kick, in_band", [
    (27.9, False), (28.0, False), (28.1, True), (55.9, True), (56.0, False), (56.1, False),
])
def test_kick_ratio_band_at_tt(kick, in_band):
    assert row(kick=kick).in_band is in_band
    assert row(corner="ss_cold", kick=kick).in_band


# stand-in at tt, simulated and predicted kick in mV
@pytest.mark.parametrize("factor, passed", [(1.0, True), (2.0, False), (0.5, False)])
def test_kick_band_catches_a_factor_of_two(factor, passed):
    prediction = kick_checks.SensePrediction(0.88, {"tt": 40.0 * factor}, 80.0, 60.0, 80.0)
    assert kick_checks.SenseRow("tt", 41.272, 0.859, prediction).in_band is passed


@pytest.mark.parametrize("kick, held", [(79.9, True), (80.0, False), (80.1, False)])
def test_kick_bound(kick, held):
    assert row(corner="ff_hot", kick=kick).kick_held is held


@pytest.mark.parametrize("up, down, held", [
    (79.9, 63.0, True), (63.0, 79.9, True), (80.0, 63.0, False), (63.0, 80.1, False),
])
def test_follow_bound_takes_the_slower_step(up, down, held):
    assert row(follow_up=up, follow_down=down).follow_held is held


def test_kick_row_without_a_trip_point_fails():
    missing = kick_checks.SenseRow("tt", 40.0, 0.8, PREDICTION, no_trip="Q was still low")
    assert not missing.passed and not missing.follow_held
    assert kick_checks.kick_verdict(missing) == "Q was still low"


def test_kick_table_names_each_failure():
    rows = [row(), row(corner="ss_cold", kick=90.0, follow_up=190.0),
            kick_checks.SenseRow("ff_hot", 120.0, 91.4, PREDICTION, no_trip="Q was still low at 1.1079 V")]
    table = kick_checks.kick_table(rows, {"tt": CheckError("ngspice exited with 1")}, PREDICTION).splitlines()
    assert table[0].split()[:4] == ["corner", "kick", "mV", "predicted"]
    assert table[1].split()[:5] == ["tt", "40.000", "40.000", "1.00", "0.800"] and table[1].endswith("pass")
    assert table[2].endswith("kick over its bound, follow over its bound")
    assert table[3].endswith("Q was still low at 1.1079 V, kick over its bound")
    assert table[4].startswith("tt") and table[4].endswith("FAIL, ngspice exited with 1")
    assert table[5] == "Kick bound 80 mV, and the ratio band 0.7 to 1.4 at tt only."


@pytest.mark.parametrize("change, words", [
    (lambda sense: sense["kick_mv"].pop("ss_cold"), "prediction.sense.kick_mv.ss_cold is missing"),
    (lambda sense: sense.update(follow_lead_ns=125.0), "not shorter than the steady clock's period of 125 ns"),
    (lambda sense: sense.update(follow_bound_ns=60.0), "follow_bound_ns is not longer than follow_lead_ns"),
    (lambda sense: sense.update(kick_bound_mv="80"), "not a finite number: '80'"),
])
def test_kick_prediction_must_hold_each_figure(change, words):
    document = json.loads(SIZING.read_text())
    change(document["prediction"]["sense"])
    with pytest.raises(CheckError, match=re.escape(words)):
        kick_checks.sense_prediction(document, ["tt", "ss_cold", "ff_hot"], 125.0)


def test_kick_prediction_needs_vref():
    document = json.loads(SIZING.read_text())
    del document["vref_v"]
    with pytest.raises(CheckError, match="vref_v is missing"):
        kick_checks.sense_prediction(document, ["tt"], 125.0)


@pytest.mark.parametrize("name, words", [
    ("stand_in_absent.spice", "is missing"),
    ("ladder.spice", "defines no subcircuit sense"),
])
def test_kick_bad_netlist_fails_without_simulating(name, words, capsys):
    assert run_main("kick", "--sizing", SIZING, "--netlist", case(name)) == 1
    assert words in capsys.readouterr().err


def test_kick_netlist_without_vrefc_fails(tmp_path, capsys):
    netlist = tmp_path / "sense.spice"
    netlist.write_text(case("stand_in.spice").read_text().replace("VREFC", "VREFD"))
    assert run_main("kick", "--sizing", SIZING, "--netlist", netlist) == 1
    assert "has no net VREFC" in capsys.readouterr().err


def test_kick_without_signoff_runs_fails_before_simulating(tmp_path, capsys):
    assert run_main("kick", "--sizing", SIZING, "--netlist", case("stand_in.spice"), "--trips", tmp_path) == 1
    assert f"signoff trip deck {tmp_path / 'tt' / 'run.sp'} is missing" in capsys.readouterr().err


def test_kick_missing_sizing_fails(capsys):
    assert run_main("kick", "--sizing", CASES / "sense_checks_absent.json",
                    "--netlist", case("stand_in.spice")) == 1
    assert "sizing file" in capsys.readouterr().err


# KICK SIMULATION

# in place of signoff's runs, the stand-in's trip point of the sense checks note, none without decoupling on VFB
STAND_IN_TRIPS = {
    "stand_in": steady(-1.0, -1.2),
    "stand_in_bare_vfb": steady(-250.0, -250.0, "the search at the steady rate found no trip from below"),
    "stand_in_heavy": steady(-1.0, -1.2),
}


def stand_in_row(variant):
    """Row of a stand-in at tt, the one corner where the kick ratio is judged too"""
    rows, errors, _ = kick_checks.check_kick(sizing=SIZING, netlist=case(f"{variant}.spice"),
                                             trips={"tt": STAND_IN_TRIPS[variant]}, jobs=1, corners=("tt",))
    assert not errors, errors
    (row,) = rows
    assert row.corner == "tt"
    return row


@pytest.mark.slow
def test_kick_stand_in_passes():
    result = stand_in_row("stand_in")
    assert result.passed, kick_checks.kick_verdict(result)
    assert result.trip_v == pytest.approx(1.0989)


@pytest.mark.slow
def test_kick_stand_in_without_decoupling_on_vfb_fails_the_kick_bound():
    result = stand_in_row("stand_in_bare_vfb")
    assert not result.kick_held
    assert not result.passed
    assert result.no_trip.startswith("signoff's trip at the steady rate is undecided")


@pytest.mark.slow
def test_kick_stand_in_with_ten_times_the_decoupling_fails_the_follow_bound():
    result = stand_in_row("stand_in_heavy")
    assert result.kick_held
    assert not result.follow_held
    assert not result.passed
