import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from athwart_sizer import checks, paths
from athwart_sizer.spec import load_spec

CASES = Path(__file__).parent / "cases"
SIZING = CASES / "checks_sizing.json"


def offset(name):
    return checks.check_offset(CASES / name, SIZING)


# OFFSET SIGMA


def test_offset_good_report_passes():
    result = offset("checks_report_good.json")
    assert result.samples == 40
    assert result.measured_mv == pytest.approx(1.1712849634)
    assert result.ratio == pytest.approx(0.5856, abs=1e-3)
    assert result.passed


@pytest.mark.parametrize("name", ["checks_report_below_band.json", "checks_report_above_band.json"])
def test_offset_just_past_a_limit_fails(name):
    assert not offset(name).passed


@pytest.mark.parametrize("sigma, passed", [
    (2.0 * checks.SIGMA_RATIO[0] * 0.999, False),
    (2.0 * checks.SIGMA_RATIO[0], False),
    (2.0 * checks.SIGMA_RATIO[0] * 1.001, True),
    (2.0 * checks.SIGMA_RATIO[1] * 0.999, True),
    (2.0 * checks.SIGMA_RATIO[1], False),
    (2.0 * checks.SIGMA_RATIO[1] * 1.001, False),
])
def test_offset_band_limits(sigma, passed):
    assert checks.SigmaResult(sigma, 2.0, 40).passed is passed


@pytest.mark.parametrize("path, words", [
    ("checks_report_no_spec.json", "report.checks.spec is missing"),
    ("checks_report_no_figure.json", "spec.comparator_offset_sigma is missing"),
    ("checks_report_no_row.json", "no row comparator_offset_sigma"),
    ("checks_report_four_samples.json", "4 samples, not 40"),
    ("checks_report_garbled.json", "not valid JSON"),
    ("checks_report_text_sigma.json", "not a finite number: '1.17'"),
    ("checks_report_absent.json", "is missing"),
])
def test_offset_bad_report_fails_naming_the_problem(path, words, capsys):
    assert checks.main(["offset", str(CASES / path), "--sizing", str(SIZING)]) == 1
    assert words in capsys.readouterr().err


def test_offset_missing_sizing_fails(capsys):
    absent = CASES / "checks_sizing_absent.json"
    assert checks.main(["offset", str(CASES / "checks_report_good.json"), "--sizing", str(absent)]) == 1
    assert "sizing file" in capsys.readouterr().err


def test_offset_command_prints_a_table(capsys):
    assert checks.main(["offset", str(CASES / "checks_report_good.json"), "--sizing", str(SIZING)]) == 0
    output = capsys.readouterr().out
    assert re.search(r"offset sigma, 40 samples\s+1\.171\s+2\.000\s+0\.59\s+pass", output)


# DELAY PARSING


def ngspice_output(delays, levels=None):
    levels = levels or [0.0] * len(delays)
    lines = ["No. of Data Rows : 17146"]
    for cycle, (delay, level) in enumerate(zip(delays, levels), start=2):
        lines.append(f"level_{cycle}             =  {level}")
        lines.append(f"delay_{cycle}             =  {delay} targ=  1.5e-08 trig=  1.0e-08")
    return "\n".join(lines) + "\n"


CYCLES = range(2, 5)


@pytest.mark.parametrize("delays", [
    ["4.3e-09", "4.2e-09", "4.1e-09"],
    ["4.1e-09", "4.2e-09", "4.3e-09"],
])
def test_delay_picks_the_greatest_in_either_order(delays):
    parsed = checks.parse_delays(ngspice_output(delays), 0.6, CYCLES)
    assert parsed == [float(value) for value in delays]
    assert checks.greatest_delay(parsed) == pytest.approx(4.3e-9)


def test_delay_failed_measure_fails():
    output = ngspice_output(["4.1e-09", "4.2e-09", "4.3e-09"]).replace("delay_3 ", "other_3 ")
    with pytest.raises(checks.CheckError, match="delay_3 failed or is missing"):
        checks.parse_delays(output, 0.6, CYCLES)


def test_delay_unreset_outputs_fail():
    output = ngspice_output(["4.1e-09", "4.2e-09", "4.3e-09"], levels=[0.0, 1.27, 0.0])
    with pytest.raises(checks.CheckError, match="not reset at clock edge 3"):
        checks.parse_delays(output, 0.6, CYCLES)


@pytest.mark.parametrize("value", ["nan", "failed", "-4.1e-09"])
def test_delay_bad_number_fails(value):
    with pytest.raises(checks.CheckError, match="delay_2"):
        checks.parse_delays(ngspice_output([value, "4.2e-09", "4.3e-09"]), 0.6, CYCLES)


def test_delay_no_cycle_fails():
    with pytest.raises(checks.CheckError):
        checks.greatest_delay([])


# DELAY DECISION

PREDICTED = {"tt": 2.0}
WIDE = {"tt": 100.0}


@pytest.mark.parametrize("simulated, passed", [
    (2.0 * checks.DELAY_RATIO[0] * 0.999, False),
    (2.0 * checks.DELAY_RATIO[0], False),
    (2.0 * checks.DELAY_RATIO[0] * 1.001, True),
    (2.0 * checks.DELAY_RATIO[1] * 0.999, True),
    (2.0 * checks.DELAY_RATIO[1], False),
    (2.0 * checks.DELAY_RATIO[1] * 1.001, False),
])
def test_delay_ratio_band(simulated, passed):
    (row,) = checks.judge_delays({"tt": simulated}, PREDICTED, WIDE)
    assert row.in_high_phase
    assert row.passed is passed


@pytest.mark.parametrize("high_phase, passed", [
    (2.0 / checks.HIGH_PHASE_SHARE * 1.001, True),
    (2.0 / checks.HIGH_PHASE_SHARE, False),
    (2.0 / checks.HIGH_PHASE_SHARE * 0.999, False),
])
def test_delay_half_high_phase(high_phase, passed):
    (row,) = checks.judge_delays({"tt": 2.0}, PREDICTED, {"tt": high_phase})
    assert row.in_band
    assert row.passed is passed


def test_delay_table_names_each_failure():
    rows = checks.judge_delays({"tt": 4.2, "ff_hot": 4.1}, {"tt": 2.5, "ff_hot": 2.0}, {"tt": 10.0, "ff_hot": 7.143})
    table = checks.delay_table(rows, {"ss_cold": checks.CheckError("no decision")}).splitlines()
    assert table[1].split()[:4] == ["tt", "4.200", "2.500", "1.68"] and table[1].endswith("pass")
    assert "ratio outside" in table[2] and "high phase" in table[2]
    assert table[3].startswith("ss_cold") and table[3].endswith("FAIL, no decision")


def test_delay_prediction_must_cover_each_corner():
    with pytest.raises(checks.CheckError, match="prediction.delay_ns.ss_cold is missing"):
        checks.predicted_delays({"delay_ns": {"tt": 2.5}}, ["tt", "ss_cold"])
    with pytest.raises(checks.CheckError, match="not a finite number"):
        checks.predicted_delays({"delay_ns": {"tt": "2.5"}}, ["tt"])


def test_delay_deck_alternates_the_input():
    spec = load_spec(paths.SPEC)
    corner = spec.corner("ss_cold")
    deck = checks.delay_deck(spec, corner, CASES / "absent.spice", "/kit/sky130A/libs.tech/combined/sky130.lib.spice")
    assert "\n.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice ss\n" in deck
    assert "\n.temp -40\n" in deck
    points = re.search(r"^VINP INP 0 PWL\((.*)\)$", deck, re.MULTILINE).group(1).split()
    levels = [float(value) for value in points[1::2]]
    signs = [round((level - spec.vref) / spec.decision_input) for level in levels[0::2]]
    assert signs == [1 if cycle % 2 else -1 for cycle in range(1, checks.CYCLES + 1)]
    cycles = [int(cycle) for cycle in re.findall(r"^meas tran delay_(\d+) ", deck, re.MULTILINE)]
    assert cycles == list(range(checks.FIRST_MEASURED, checks.CYCLES + 1))


def test_delay_missing_netlist_fails_without_simulating(capsys):
    absent = CASES / "checks_absent.spice"
    assert checks.main(["delay", "--netlist", str(absent), "--sizing", str(SIZING)]) == 1
    assert "checks_absent.spice is missing" in capsys.readouterr().err


def test_delay_missing_sizing_fails(capsys):
    absent = CASES / "checks_sizing_absent.json"
    assert checks.main(["delay", "--sizing", str(absent)]) == 1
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
    assert checks.parse_supply(supply_output(), WINDOW) == pytest.approx(3.456795e-6)


def test_supply_failed_measure_fails():
    output = "Error: measure  supply  avg(TRIG) : no such vector as 'vdd_current'\n" \
             " meas tran supply avg vdd_current from=3.125000e-07 to=1.062500e-06 failed!\n"
    with pytest.raises(checks.CheckError, match="measure supply failed or is missing"):
        checks.parse_supply(output, WINDOW)


@pytest.mark.parametrize("value", ["failed", "nan", "inf"])
def test_supply_non_number_fails(value):
    with pytest.raises(checks.CheckError, match="measure supply is not"):
        checks.parse_supply(supply_output(value), WINDOW)


@pytest.mark.parametrize("value", ["0.000000e+00", "-3.456795e-06"])
def test_supply_current_into_vdd_fails(value):
    with pytest.raises(checks.CheckError, match="not a current drawn from VDD"):
        checks.parse_supply(supply_output(value), WINDOW)


@pytest.mark.parametrize("start, end", [
    ("3.125000e-07", "1.000000e-06"),
    ("3.000000e-06", "1.062500e-06"),
    ("3.125000e-07", "garbled"),
])
def test_supply_clipped_window_fails(start, end):
    with pytest.raises(checks.CheckError, match="whole periods|window"):
        checks.parse_supply(supply_output(start=start, end=end), WINDOW)


def test_supply_deck_averages_whole_periods_after_two_cycles():
    spec = load_spec(paths.SPEC)
    for figure, hertz in checks.supply_clocks(spec).items():
        deck = checks.supply_deck(spec, hertz, CASES / "absent.spice", "/kit/sky130A/libs.tech/combined/sky130.lib.spice")
        assert "\n.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt\n" in deck
        assert "\n.temp 27\n" in deck
        pulse = re.search(r"^VCLK CLK 0 PULSE\((.*)\)$", deck, re.MULTILINE).group(1).split()
        first_edge, rise, period = float(pulse[2]), float(pulse[3]), float(pulse[6])
        assert period == pytest.approx(1 / hertz) and rise == checks.SUPPLY_EDGE_S
        start, end = (float(value) for value in
                      re.search(r"^meas tran supply AVG vdd_current FROM=(\S+) TO=(\S+)$", deck, re.MULTILINE).groups())
        assert (start - first_edge) / period == pytest.approx(checks.SKIPPED_CYCLES)
        assert (end - start) / period == pytest.approx(checks.CYCLES - checks.SKIPPED_CYCLES)
        stop = float(re.search(r"^tran \S+ (\S+)$", deck, re.MULTILINE).group(1))
        assert stop >= end
        points = re.search(r"^VINP INP 0 PWL\((.*)\)$", deck, re.MULTILINE).group(1).split()
        levels = [float(value) for value in points[1::2]]
        signs = [round((level - spec.vref) / spec.decision_input) for level in levels[0::2]]
        assert signs == [1 if cycle % 2 else -1 for cycle in range(1, checks.CYCLES + 1)]


# SUPPLY DECISION

CLOCKS = {"supply_ua_steady": 8e6}


@pytest.mark.parametrize("simulated, passed", [
    (1.35 * checks.SUPPLY_RATIO[0] * 0.999, False),
    (1.35 * checks.SUPPLY_RATIO[0], False),
    (1.35 * checks.SUPPLY_RATIO[0] * 1.001, True),
    (1.35 * checks.SUPPLY_RATIO[1] * 0.999, True),
    (1.35 * checks.SUPPLY_RATIO[1], False),
    (1.35 * checks.SUPPLY_RATIO[1] * 1.001, False),
])
def test_supply_ratio_band(simulated, passed):
    (row,) = checks.judge_supplies({"supply_ua_steady": simulated}, {"supply_ua_steady": 1.35}, CLOCKS)
    assert row.passed is passed


def test_supply_table_names_each_failure():
    clocks = {"supply_ua_steady": 8e6, "supply_ua_ceiling_tt": 50e6}
    rows = checks.judge_supplies({"supply_ua_steady": 2.0}, {"supply_ua_steady": 1.35}, clocks)
    table = checks.supply_table(rows, {"supply_ua_ceiling_tt": checks.CheckError("measure supply failed")},
                                clocks).splitlines()
    assert table[1].split()[:5] == ["supply_ua_steady", "8.000", "2.000", "1.350", "1.48"]
    assert table[1].endswith("pass")
    assert table[2].startswith("supply_ua_ceiling_tt") and "50.000" in table[2]
    assert table[2].endswith("FAIL, measure supply failed")


@pytest.mark.parametrize("predicted, words", [
    ({"supply_ua_steady": 1.35}, "prediction.supply_ua_ceiling_tt is missing"),
    ({"supply_ua_steady": "1.35", "supply_ua_ceiling_tt": 8.44}, "not a finite number: '1.35'"),
    ({"supply_ua_steady": 0.0, "supply_ua_ceiling_tt": 8.44}, "prediction.supply_ua_steady is not positive"),
])
def test_supply_prediction_must_hold_each_figure(predicted, words):
    with pytest.raises(checks.CheckError, match=re.escape(words)):
        checks.predicted_supplies(predicted, ["supply_ua_steady", "supply_ua_ceiling_tt"])


def test_supply_missing_sizing_figure_fails_without_simulating(capsys):
    assert checks.main(["supply", "--sizing", str(SIZING), "--netlist", str(CASES / "checks_absent.spice")]) == 1
    assert "prediction.supply_ua_steady is missing" in capsys.readouterr().err


def test_supply_missing_sizing_fails(capsys):
    assert checks.main(["supply", "--sizing", str(CASES / "checks_sizing_absent.json")]) == 1
    assert "sizing file" in capsys.readouterr().err


def test_supply_missing_netlist_fails_without_simulating(capsys):
    absent = CASES / "checks_absent.spice"
    assert checks.main(["supply", "--netlist", str(absent), "--sizing", str(SUPPLY_SIZING)]) == 1
    assert "checks_absent.spice is missing" in capsys.readouterr().err


# SUPPLY SIMULATION

REAL_RUN_LIMIT_S = 20
NETLIST = Path(__file__).resolve().parents[1] / "build" / "netlist" / "main_comparator.spice"


def test_supply_check_simulates_both_clocks_in_time():
    # BUILD VIEWS when absent, since make test runs before make build
    if not NETLIST.is_file():
        subprocess.run([sys.executable, "-m", "athwart_sizer", "views"], cwd=NETLIST.parents[2], check=True,
                       capture_output=True, text=True)
    start = time.monotonic()
    rows, errors, clocks = checks.check_supply(sizing=SUPPLY_SIZING, netlist=NETLIST, timeout=REAL_RUN_LIMIT_S)
    elapsed = time.monotonic() - start
    assert not errors
    assert elapsed < REAL_RUN_LIMIT_S
    currents = {row.figure: row.simulated_ua for row in rows}
    assert list(currents) == list(clocks)
    assert 0 < currents["supply_ua_steady"] < currents["supply_ua_ceiling_tt"]
