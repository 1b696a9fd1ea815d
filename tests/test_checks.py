import re
from pathlib import Path

import pytest

from athwart_sizer import checks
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
    spec = load_spec(checks.SPEC)
    corner = spec.corner("ss_cold")
    deck = checks.delay_deck(spec, corner, CASES / "absent.spice", "/kit")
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
