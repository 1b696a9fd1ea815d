import copy
import dataclasses
import json
import re
from pathlib import Path

import pytest

from athwart_sizer import paths
from athwart_sizer.checks import (command as checks_command, delay as delay_checks, offset as offset_checks,
                                  supply as supply_checks)
from athwart_sizer.checks.common import CheckError
from athwart_sizer.spec import Corner, load_spec

CASES = Path(__file__).parent / "cases"
SIZING = CASES / "checks_sizing.json"


def offset(name):
    return offset_checks.check_offset(CASES / name, SIZING)


# OFFSET SIGMA


def test_offset_good_report_passes():
    result = offset("checks_report_good.json")
    assert result.samples == 40
    assert result.measured_mv == pytest.approx(1.7654282637)
    assert result.ratio == pytest.approx(0.8827, abs=1e-3)
    assert result.passed


@pytest.mark.parametrize("name", ["checks_report_below_band.json", "checks_report_above_band.json"])
def test_offset_just_past_a_limit_fails(name):
    assert not offset(name).passed


@pytest.mark.parametrize("sigma, passed", [
    (1.19, False),
    (1.2, False),
    (1.21, True),
    (2.69, True),
    (2.7, False),
    (2.71, False),
])
def test_offset_band_limits(sigma, passed):
    assert offset_checks.SigmaResult(sigma, 2.0, 40).passed is passed


# a 40-sample sigma lies within 0.78 to 1.22 of the true one for 95 % of seeds
@pytest.mark.parametrize("spread", [0.78, 1.0, 1.22])
def test_offset_band_catches_a_factor_of_two_over_the_sample_spread(spread):
    measured = 1.77 * spread
    assert offset_checks.SigmaResult(measured, 2.00, 40).passed
    assert not offset_checks.SigmaResult(measured, 2.00 * 2, 40).passed
    assert not offset_checks.SigmaResult(measured, 2.00 / 2, 40).passed


@pytest.mark.parametrize("path, words", [
    ("checks_report_no_spec.json", "report.checks.spec is missing"),
    ("checks_report_no_figure.json", "spec.comparator_offset_sigma is missing"),
    ("checks_report_no_row.json", "no row comparator_offset_sigma"),
    ("checks_report_four_samples.json", "4 samples, not 40"),
    ("checks_report_garbled.json", "not valid JSON"),
    ("checks_report_text_sigma.json", "not a finite number: '1.17'"),
    ("checks_report_absent.json", "is missing"),
    ("checks_report_verdict_error.json", "report.verdict is 'ERROR'"),
    ("checks_report_no_verdict.json", "report.verdict is missing"),
    ("checks_report_row_failed.json", "status is 'fail', not 'pass'"),
    ("checks_report_text_disagrees.json", "text gives 1.76543 mV but"),
    ("checks_report_binary.json", "is not UTF-8 text"),
])
def test_offset_bad_report_fails_naming_the_problem(path, words, capsys):
    assert checks_command.main(["offset", str(CASES / path), "--sizing", str(SIZING)]) == 1
    captured = capsys.readouterr()
    assert words in captured.err
    assert len(captured.err.strip().splitlines()) == 1
    assert "pass" not in captured.out


def good_report(value=None, text=None):
    report = json.loads((CASES / "checks_report_good.json").read_text())
    spec = report["checks"]["spec"]
    if value is not None:
        spec["figures"]["spec.comparator_offset_sigma"]["value"] = value
    if text is not None:
        spec["items"][0]["text"] = text
    return report


# the text prints 1.765428, so it stands for 1.7654275 to 1.7654285
@pytest.mark.parametrize("value, agrees", [
    (1.7654274, False),
    (1.7654276, True),
    (1.7654284, True),
    (1.7654286, False),
])
def test_offset_text_must_round_to_the_figure(value, agrees):
    report = good_report(value)
    if agrees:
        assert offset_checks.report_sigma(report) == (value, 40)
    else:
        with pytest.raises(CheckError, match="text gives 1.76543 mV"):
            offset_checks.report_sigma(report)


@pytest.mark.parametrize("text", ["sigma of 40 samples, 1.765428 mV", "1.765428 uV, sigma of 40 samples"])
def test_offset_text_without_a_leading_figure_fails(text):
    with pytest.raises(CheckError, match="begins with no figure in mV"):
        offset_checks.report_sigma(good_report(text=text))


@pytest.mark.parametrize("verdict", ["PASS", "OPEN", "PARTIAL", "FAIL"])
def test_offset_reads_any_judged_verdict(verdict):
    report = good_report()
    report["verdict"] = verdict
    assert offset_checks.report_sigma(report)[0] == pytest.approx(1.7654282637)


def test_offset_twice_listed_row_fails():
    report = good_report()
    items = report["checks"]["spec"]["items"]
    items.append(copy.deepcopy(items[0]))
    with pytest.raises(CheckError, match="2 rows comparator_offset_sigma"):
        offset_checks.report_sigma(report)


def test_offset_missing_sizing_fails(capsys):
    absent = CASES / "checks_sizing_absent.json"
    assert checks_command.main(["offset", str(CASES / "checks_report_good.json"), "--sizing", str(absent)]) == 1
    assert "sizing file" in capsys.readouterr().err


def test_offset_command_prints_a_table(capsys):
    assert checks_command.main(["offset", str(CASES / "checks_report_good.json"), "--sizing", str(SIZING)]) == 0
    output = capsys.readouterr().out
    assert "meas/pred" in output.splitlines()[0]
    assert re.search(r"offset sigma, 40 samples\s+1\.765\s+2\.000\s+0\.88\s+pass", output)


# DELAY PARSING

PERIOD = 2e-8


def ngspice_output(rises, falls=None, levels=None):
    falls = falls or ["1e-09"] * len(rises)
    levels = levels or [0.0] * len(rises)
    lines = ["No. of Data Rows : 17146"]
    for cycle, (rise, fall, level) in enumerate(zip(rises, falls, levels), start=2):
        lines.append(f"level_{cycle}             =  {level}")
        lines.append(f"rise_{cycle}              =  {rise} targ=  1.5e-08 trig=  1.0e-08")
        lines.append(f"fall_{cycle}              =  {fall} targ=  1.5e-08 trig=  1.0e-08")
    return "\n".join(lines) + "\n"


CYCLES = range(2, 5)


@pytest.mark.parametrize("delays", [
    ["4.3e-09", "4.2e-09", "4.1e-09"],
    ["4.1e-09", "4.2e-09", "4.3e-09"],
])
def test_delay_picks_the_greatest_cycle_in_either_order(delays):
    parsed = delay_checks.parse_delays(ngspice_output(delays), 0.6, PERIOD, CYCLES)
    assert parsed == [float(value) for value in delays]
    assert delay_checks.greatest_delay(parsed) == pytest.approx(4.3e-9)


def test_delay_takes_the_later_of_q_and_qb_in_either_order():
    output = ngspice_output(["3.1e-09", "4.5e-09", "3.3e-09"], ["4.0e-09", "3.5e-09", "3.3e-09"])
    assert delay_checks.parse_delays(output, 0.6, PERIOD, CYCLES) == [4.0e-9, 4.5e-9, 3.3e-9]


@pytest.mark.parametrize("measure", ["rise_3", "fall_3"])
def test_delay_output_short_of_its_level_fails(measure):
    output = ngspice_output(["4.1e-09", "4.2e-09", "4.3e-09"]).replace(f"{measure} ", "other ")
    with pytest.raises(CheckError, match=f"{measure} failed or is missing"):
        delay_checks.parse_delays(output, 0.6, PERIOD, CYCLES)


@pytest.mark.parametrize("value, settled", [("1.99e-08", True), ("2.0e-08", False), ("3.1e-08", False)])
def test_delay_crossing_in_a_later_cycle_fails(value, settled):
    output = ngspice_output(["4.1e-09", "4.2e-09", "4.3e-09"], ["4.1e-09", value, "4.3e-09"])
    if settled:
        assert delay_checks.parse_delays(output, 0.6, PERIOD, CYCLES)[1] == float(value)
    else:
        with pytest.raises(CheckError, match="did not settle in cycle 3"):
            delay_checks.parse_delays(output, 0.6, PERIOD, CYCLES)


def test_delay_unreset_outputs_fail():
    output = ngspice_output(["4.1e-09", "4.2e-09", "4.3e-09"], levels=[0.0, 1.27, 0.0])
    with pytest.raises(CheckError, match="not reset at clock edge 3"):
        delay_checks.parse_delays(output, 0.6, PERIOD, CYCLES)


@pytest.mark.parametrize("value", ["nan", "failed", "-4.1e-09", "0"])
def test_delay_bad_number_fails(value):
    with pytest.raises(CheckError, match="rise_2"):
        delay_checks.parse_delays(ngspice_output([value, "4.2e-09", "4.3e-09"]), 0.6, PERIOD, CYCLES)


def test_delay_no_cycle_fails():
    with pytest.raises(CheckError):
        delay_checks.greatest_delay([])


# DELAY CORNERS


def test_delay_corners_add_the_skews_at_the_tt_clock():
    spec = load_spec(paths.SPEC)
    corners = delay_checks.delay_corners(spec)
    assert [corner.name for corner in corners] == ["tt", "ss_cold", "ff_hot", "sf", "fs"]
    for corner in corners[3:]:
        assert (corner.process, corner.temperature_c, corner.clock_ceiling_mhz) == (corner.name, 27.0, 50.0)


def test_delay_corners_keep_a_skew_the_specification_names():
    spec = load_spec(paths.SPEC)
    own = Corner("sf", "sf", 85.0, 60.0)
    spec = dataclasses.replace(spec, corners=spec.corners + (own,))
    corners = delay_checks.delay_corners(spec)
    assert [corner.name for corner in corners] == ["tt", "ss_cold", "ff_hot", "sf", "fs"]
    assert corners[3] == own


def test_delay_corners_need_the_tt_clock():
    spec = load_spec(paths.SPEC)
    spec = dataclasses.replace(spec, corners=(spec.corner("ss_cold"),))
    with pytest.raises(CheckError, match="no corner tt"):
        delay_checks.delay_corners(spec)


# DELAY DECISION

PREDICTED = {"tt": 2.0}
WIDE = {"tt": 100.0}

# make check on the schematic netlist: simulated and predicted ns
DELAYS = {
    "tt": (2.847, 2.884),
    "ss_cold": (3.895, 3.663),
    "ff_hot": (2.559, 2.742),
    "sf": (2.901, 2.647),
    "fs": (2.933, 3.234),
}


@pytest.mark.parametrize("simulated, passed", [
    (1.49, False),
    (1.5, False),
    (1.51, True),
    (2.59, True),
    (2.6, False),
    (2.61, False),
])
def test_delay_ratio_band(simulated, passed):
    (row,) = delay_checks.judge_delays({"tt": simulated}, PREDICTED, WIDE)
    assert row.in_high_phase
    assert row.passed is passed


@pytest.mark.parametrize("corner", DELAYS)
def test_delay_band_catches_a_factor_of_two(corner):
    simulated, predicted = DELAYS[corner]
    for factor, passed in ((1.0, True), (2.0, False), (0.5, False)):
        (row,) = delay_checks.judge_delays({corner: simulated}, {corner: predicted * factor}, {corner: 100.0})
        assert row.in_band is passed


@pytest.mark.parametrize("high_phase, passed", [
    (4.01, True),
    (4.0, False),
    (3.99, False),
])
def test_delay_half_high_phase(high_phase, passed):
    (row,) = delay_checks.judge_delays({"tt": 2.0}, PREDICTED, {"tt": high_phase})
    assert row.in_band
    assert row.passed is passed


def test_delay_table_names_each_failure():
    rows = delay_checks.judge_delays({"tt": 2.6, "ff_hot": 4.1, "sf": 3.0}, {"tt": 2.5, "ff_hot": 2.0, "sf": 2.8},
                                     {"tt": 10.0, "ff_hot": 7.143, "sf": 10.0})
    table = delay_checks.delay_table(rows, {"ss_cold": CheckError("no decision")}).splitlines()
    assert table[0].split()[:8] == ["corner", "clock", "MHz", "simulated", "ns", "predicted", "ns", "sim/pred"]
    assert table[1].split()[:5] == ["tt", "50.000", "2.600", "2.500", "1.04"] and table[1].endswith("pass")
    assert "ratio outside" in table[2] and "high phase" in table[2]
    assert table[3].split()[:2] == ["sf", "50.000"] and table[3].endswith("pass")
    assert table[4].startswith("ss_cold") and table[4].endswith("FAIL, no decision")
    assert "later of Q and QB within 10 % of its rail" in table[5]
    assert table[6] == "sf and fs are not corners of the specification and run at the tt ceiling clock."


def test_delay_prediction_must_cover_each_corner():
    with pytest.raises(CheckError, match="prediction.delay_ns.ss_cold is missing"):
        delay_checks.predicted_delays({"delay_ns": {"tt": 2.5}}, ["tt", "ss_cold"])
    with pytest.raises(CheckError, match="not a finite number"):
        delay_checks.predicted_delays({"delay_ns": {"tt": "2.5"}}, ["tt"])


def test_delay_deck_alternates_the_input():
    spec = load_spec(paths.SPEC)
    corner = spec.corner("ss_cold")
    deck = delay_checks.delay_deck(spec, corner, CASES / "absent.spice",
                                   "/kit/sky130A/libs.tech/combined/sky130.lib.spice")
    assert "\n.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice ss\n" in deck
    assert "\n.temp -40\n" in deck
    points = re.search(r"^VINP INP 0 PWL\((.*)\)$", deck, re.MULTILINE).group(1).split()
    levels = [float(value) for value in points[1::2]]
    signs = [round((level - spec.vref) / spec.decision_input) for level in levels[0::2]]
    assert signs == [1 if cycle % 2 else -1 for cycle in range(1, delay_checks.CYCLES + 1)]
    rises = re.findall(r"^meas tran rise_(\d+) .* RISE=\1 TARG v\((\w+)\) VAL=(\S+) TD=\S+ RISE=1$", deck, re.MULTILINE)
    falls = re.findall(r"^meas tran fall_(\d+) .* RISE=\1 TARG v\((\w+)\) VAL=(\S+) TD=\S+ FALL=1$", deck, re.MULTILINE)
    cycles = range(delay_checks.FIRST_MEASURED, delay_checks.CYCLES + 1)
    assert rises == [(str(cycle), "Q" if cycle % 2 else "QB", "1.08") for cycle in cycles]
    assert falls == [(str(cycle), "QB" if cycle % 2 else "Q", "0.12") for cycle in cycles]


def test_delay_deck_runs_a_skew_at_the_tt_clock():
    spec = load_spec(paths.SPEC)
    corner = delay_checks.delay_corners(spec)[-1]
    deck = delay_checks.delay_deck(spec, corner, CASES / "absent.spice",
                                   "/kit/sky130A/libs.tech/combined/sky130.lib.spice")
    assert "\n.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice fs\n" in deck
    assert "\n.temp 27\n" in deck
    pulse = re.search(r"^VCLK CLK 0 PULSE\((.*)\)$", deck, re.MULTILINE).group(1).split()
    assert float(pulse[6]) == pytest.approx(20e-9)


def test_delay_missing_netlist_fails_without_simulating(capsys):
    absent = CASES / "checks_absent.spice"
    assert checks_command.main(["delay", "--netlist", str(absent), "--sizing", str(SIZING)]) == 1
    assert "checks_absent.spice is missing" in capsys.readouterr().err


def test_delay_missing_sizing_fails(capsys):
    absent = CASES / "checks_sizing_absent.json"
    assert checks_command.main(["delay", "--sizing", str(absent)]) == 1
    assert "sizing file" in capsys.readouterr().err


# SUPPLY PARSING

SUPPLY_SIZING = CASES / "checks_supply_sizing.json"
WINDOW = (3.125e-07, 1.0625e-06)


def supply_output(value="3.456795e-06", start="3.125000e-07", end="1.062500e-06"):
    return "\n".join([
        "No. of Data Rows : 17162",
        f"supply              =  {value} from=  {start} to=  {end}",
        "Note: Simulation executed from .control section",
    ]) + "\n"


def test_supply_reads_the_average():
    assert supply_checks.parse_supply(supply_output(), WINDOW) == pytest.approx(3.456795e-6)


def test_supply_failed_measure_fails():
    output = "Error: measure  supply  avg(TRIG) : no such vector as 'vdd_current'\n" \
             " meas tran supply avg vdd_current from=3.125000e-07 to=1.062500e-06 failed!\n"
    with pytest.raises(CheckError, match="measure supply failed or is missing"):
        supply_checks.parse_supply(output, WINDOW)


@pytest.mark.parametrize("value", ["failed", "nan", "inf"])
def test_supply_non_number_fails(value):
    with pytest.raises(CheckError, match="measure supply is not"):
        supply_checks.parse_supply(supply_output(value), WINDOW)


@pytest.mark.parametrize("value", ["0.000000e+00", "-3.456795e-06"])
def test_supply_current_into_vdd_fails(value):
    with pytest.raises(CheckError, match="not a current drawn from VDD"):
        supply_checks.parse_supply(supply_output(value), WINDOW)


@pytest.mark.parametrize("start, end", [
    ("3.125000e-07", "1.000000e-06"),
    ("3.000000e-06", "1.062500e-06"),
    ("3.125000e-07", "garbled"),
])
def test_supply_clipped_window_fails(start, end):
    with pytest.raises(CheckError, match="whole periods|window"):
        supply_checks.parse_supply(supply_output(start=start, end=end), WINDOW)


def test_supply_deck_averages_whole_periods_after_two_cycles():
    spec = load_spec(paths.SPEC)
    for figure, hertz in supply_checks.supply_clocks(spec).items():
        deck = supply_checks.supply_deck(spec, hertz, CASES / "absent.spice",
                                         "/kit/sky130A/libs.tech/combined/sky130.lib.spice")
        assert "\n.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt\n" in deck
        assert "\n.temp 27\n" in deck
        pulse = re.search(r"^VCLK CLK 0 PULSE\((.*)\)$", deck, re.MULTILINE).group(1).split()
        first_edge, rise, period = float(pulse[2]), float(pulse[3]), float(pulse[6])
        assert period == pytest.approx(1 / hertz) and rise == supply_checks.SUPPLY_EDGE_S
        start, end = (float(value) for value in
                      re.search(r"^meas tran supply AVG vdd_current FROM=(\S+) TO=(\S+)$", deck, re.MULTILINE).groups())
        assert (start - first_edge) / period == pytest.approx(supply_checks.SKIPPED_CYCLES)
        assert (end - start) / period == pytest.approx(delay_checks.CYCLES - supply_checks.SKIPPED_CYCLES)
        stop = float(re.search(r"^tran \S+ (\S+)$", deck, re.MULTILINE).group(1))
        assert stop >= end
        points = re.search(r"^VINP INP 0 PWL\((.*)\)$", deck, re.MULTILINE).group(1).split()
        levels = [float(value) for value in points[1::2]]
        signs = [round((level - spec.vref) / spec.decision_input) for level in levels[0::2]]
        assert signs == [1 if cycle % 2 else -1 for cycle in range(1, delay_checks.CYCLES + 1)]


# SUPPLY DECISION

CLOCKS = {"supply_ua_steady": 8e6}

# make check: simulated and predicted uA, schematic then extracted netlist
SUPPLIES = [(2.763, 2.90), (16.205, 18.12), (3.519, 2.90), (20.629, 18.12)]


@pytest.mark.parametrize("simulated, passed", [
    (1.49, False),
    (1.5, False),
    (1.51, True),
    (2.89, True),
    (2.9, False),
    (2.91, False),
])
def test_supply_ratio_band(simulated, passed):
    (row,) = supply_checks.judge_supplies({"supply_ua_steady": simulated}, {"supply_ua_steady": 2.0}, CLOCKS)
    assert row.passed is passed


@pytest.mark.parametrize("simulated, predicted", SUPPLIES)
def test_supply_band_catches_a_factor_of_two(simulated, predicted):
    for factor, passed in ((1.0, True), (2.0, False), (0.5, False)):
        (row,) = supply_checks.judge_supplies({"supply_ua_steady": simulated},
                                              {"supply_ua_steady": predicted * factor}, CLOCKS)
        assert row.passed is passed


def test_supply_table_names_each_failure():
    clocks = {"supply_ua_steady": 8e6, "supply_ua_ceiling_tt": 50e6}
    rows = supply_checks.judge_supplies({"supply_ua_steady": 2.0}, {"supply_ua_steady": 1.45}, clocks)
    table = supply_checks.supply_table(rows, {"supply_ua_ceiling_tt": CheckError("measure supply failed")},
                                       clocks).splitlines()
    assert "sim/pred" in table[0]
    assert table[1].split()[:5] == ["supply_ua_steady", "8.000", "2.000", "1.450", "1.38"]
    assert table[1].endswith("pass")
    assert table[2].startswith("supply_ua_ceiling_tt") and "50.000" in table[2]
    assert table[2].endswith("FAIL, measure supply failed")


@pytest.mark.parametrize("predicted, words", [
    ({"supply_ua_steady": 1.35}, "prediction.supply_ua_ceiling_tt is missing"),
    ({"supply_ua_steady": "1.35", "supply_ua_ceiling_tt": 8.44}, "not a finite number: '1.35'"),
    ({"supply_ua_steady": 0.0, "supply_ua_ceiling_tt": 8.44}, "prediction.supply_ua_steady is not positive"),
])
def test_supply_prediction_must_hold_each_figure(predicted, words):
    with pytest.raises(CheckError, match=re.escape(words)):
        supply_checks.predicted_supplies(predicted, ["supply_ua_steady", "supply_ua_ceiling_tt"])


def test_supply_missing_sizing_figure_fails_without_simulating(capsys):
    assert checks_command.main(["supply", "--sizing", str(SIZING), "--netlist",
                                str(CASES / "checks_absent.spice")]) == 1
    assert "prediction.supply_ua_steady is missing" in capsys.readouterr().err


def test_supply_missing_sizing_fails(capsys):
    assert checks_command.main(["supply", "--sizing", str(CASES / "checks_sizing_absent.json")]) == 1
    assert "sizing file" in capsys.readouterr().err


def test_supply_missing_netlist_fails_without_simulating(capsys):
    absent = CASES / "checks_absent.spice"
    assert checks_command.main(["supply", "--netlist", str(absent), "--sizing", str(SUPPLY_SIZING)]) == 1
    assert "checks_absent.spice is missing" in capsys.readouterr().err


# SUPPLY SIMULATION

REAL_RUN_LIMIT_S = 20
INVERTER = CASES / "checks_supply_inverter.spice"
INVERTER_LOAD_F = 1e-12


@pytest.mark.slow
def test_supply_check_measures_the_charge_per_cycle_times_the_clock():
    vdd = load_spec(paths.SPEC).vin
    rows, errors, clocks = supply_checks.check_supply(sizing=SUPPLY_SIZING, netlist=INVERTER)
    assert not errors
    assert [row.figure for row in rows] == list(clocks)
    for row in rows:
        assert row.simulated_ua == pytest.approx(INVERTER_LOAD_F * vdd * row.clock_hz * 1e6, rel=0.15)


@pytest.mark.slow
def test_supply_check_simulates_both_clocks_in_time(built_views, child_cpu):
    netlist = built_views / "netlist" / "main_comparator.spice"
    rows, errors, clocks = supply_checks.check_supply(sizing=SUPPLY_SIZING, netlist=netlist)
    assert not errors
    # count CPU time, since the other workers on the cores stretch the wall clock
    assert child_cpu() < len(clocks) * REAL_RUN_LIMIT_S
    currents = {row.figure: row.simulated_ua for row in rows}
    assert list(currents) == list(clocks)
    assert 0 < currents["supply_ua_steady"] < currents["supply_ua_ceiling_tt"]
