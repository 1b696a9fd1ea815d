import json
import re
from pathlib import Path

import pytest

from athwart_sizer import benches, paths
from athwart_sizer.checks import ceiling as ceiling_checks, command as checks_command
from athwart_sizer.checks.common import CheckError
from athwart_sizer.spec import load_spec

CASES = Path(__file__).parent / "cases"
SIZING = CASES / "sense_ceiling_sizing.json"
STAND_IN = CASES / "sense_checks_stand_in.spice"
LIBRARY = "/kit/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def run_main(*arguments):
    return checks_command.main([str(argument) for argument in arguments])


# PREDICTION


def test_ceilings_are_read_by_corner():
    document = json.loads(SIZING.read_text())
    assert ceiling_checks.ring_ceilings(document, CORNERS) == {"tt": 50.0, "ss_cold": 29.0, "ff_hot": 70.0}


@pytest.mark.parametrize("change, words", [
    (lambda prediction: prediction.pop("ring_clock"), "prediction.ring_clock is missing"),
    (lambda prediction: prediction["ring_clock"].pop("ceiling_mhz"), "prediction.ring_clock.ceiling_mhz is missing"),
    (lambda prediction: prediction["ring_clock"]["ceiling_mhz"].pop("ff_hot"),
     "prediction.ring_clock.ceiling_mhz.ff_hot is missing"),
    (lambda prediction: prediction["ring_clock"]["ceiling_mhz"].update(tt="50"), "not a finite number: '50'"),
    (lambda prediction: prediction["ring_clock"]["ceiling_mhz"].update(ss_cold=0), "ss_cold is not positive"),
    (lambda prediction: prediction["ring_clock"].update(ceiling_mhz=[29, 50, 70]), "ceiling_mhz is not a table"),
])
def test_ceilings_missing_or_garbled_fail(change, words):
    document = json.loads(SIZING.read_text())
    change(document["prediction"])
    with pytest.raises(CheckError, match=re.escape(words)):
        ceiling_checks.ring_ceilings(document, CORNERS)


def test_command_without_ring_prediction_fails_naming_the_key(capsys):
    assert run_main("ceiling", "--sizing", CASES / "sense_checks_sizing.json", "--netlist", STAND_IN) == 1
    captured = capsys.readouterr()
    assert "prediction.ring_clock is missing" in captured.err
    assert "pass" not in captured.out


def test_command_with_garbled_sizing_fails(tmp_path, capsys):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(SIZING.read_text()[:-40])
    assert run_main("ceiling", "--sizing", sizing, "--netlist", STAND_IN) == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_command_with_missing_netlist_fails(capsys):
    assert run_main("ceiling", "--sizing", SIZING, "--netlist", CASES / "sense_ceiling_absent.spice") == 1
    assert "sense_ceiling_absent.spice is missing" in capsys.readouterr().err


# LEVEL HOLD


@pytest.mark.parametrize("ceiling_mhz, hold", [(8, 2), (29, 4), (50, 6), (70, 8)])
def test_hold_for_the_placeholder_ceilings(ceiling_mhz, hold):
    assert ceiling_checks.ceiling_hold(8e6, ceiling_mhz * 1e6) == hold


# four cycles let a level stand 3.5 ceiling periods, the steady bench's 93.75 ns up to 37.33 MHz
@pytest.mark.parametrize("ceiling_mhz, hold", [(37.33, 4), (37.34, 5)])
def test_hold_just_past_a_step(ceiling_mhz, hold):
    assert ceiling_checks.ceiling_hold(8e6, ceiling_mhz * 1e6) == hold


def test_hold_past_its_limit_fails():
    assert ceiling_checks.ceiling_hold(8e6, 250e6) == 24
    with pytest.raises(CheckError, match="more than 24 cycles"):
        ceiling_checks.ceiling_hold(8e6, 251e6)


# TRIP DECK


def deck_lines(clock_hz, hold, corner="ff_hot"):
    spec = load_spec(paths.SPEC)
    ports = ["VSS", "VDD", "CLK", "VOUT", "VREF", "QB", "Q"]
    return ceiling_checks.trip_deck(spec, spec.corner(corner), CASES / "absent.spice", LIBRARY, ports, 0.88, clock_hz,
                                    hold).splitlines()


def clock_of(lines):
    words = next(line for line in lines if line.startswith("VCLK ")).split("(")[1].rstrip(")").split()
    return [float(words[index]) for index in (2, 3, 5, 6)]


def test_trip_deck_at_the_steady_rate_is_the_trip_bench():
    bench = benches.render_trip(1.1, 0.88, 8e6).splitlines()
    lines = deck_lines(8e6, None)
    assert lines[0] == bench[0]
    kept = [line for line in bench if not line.startswith(("XDUT ", ".endc"))]
    assert [line for line in lines if line in kept] == kept
    assert "XDUT VSS VDD CLK VOUT VREF QB Q sense" in lines
    assert ".temp 85" in lines and ".param vdd = 1.2" in lines
    assert lines.index("print middle_mv") == lines.index(".endc") - 1


@pytest.mark.parametrize("clock_hz, hold", [(70e6, 8), (50e6, 7)])
def test_trip_deck_at_the_ceiling_holds_each_level(clock_hz, hold):
    lines = deck_lines(clock_hz, hold)
    period = 1 / clock_hz
    level_period = hold * period
    first_level_edge = level_period / 4
    delay, edge, high, clock_period = clock_of(lines)
    assert clock_period == pytest.approx(period) and high == pytest.approx(period / 2 - edge)
    changes = [float(line.split()[1]) for line in lines if line.startswith("+ ") and "{vout" in line]
    assert len(changes) == 2 * 13
    for index in range(13):
        read_end = first_level_edge + index * level_period + level_period / 2
        # a ceiling high phase ends where the decision is read, and VOUT changes then
        cycles = (read_end - delay - high - edge) / period
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
        assert changes[2 * index] == pytest.approx(read_end, rel=1e-5)
        assert changes[2 * index + 1] == pytest.approx(read_end + edge, rel=1e-5)
    # the next level stands hold - 0.5 ceiling periods before the edge that samples it
    sampling_edge = first_level_edge + level_period + level_period / 2 - period / 2
    assert (sampling_edge - changes[0]) / period == pytest.approx(hold - 0.5)
    steps = [float(line.split()[4]) for line in lines if line.startswith("tran ")]
    assert len(steps) == 4 and steps == pytest.approx([0.2 * period] * 4)


def test_trip_deck_refuses_a_bench_without_its_clock():
    with pytest.raises(CheckError, match="0 lines beginning 'VCLK'"):
        ceiling_checks.replace_line("title\nVDD VDD 0 1.2\n", "VCLK ", "VCLK CLK 0 0")


# TRIP FIGURES

TRIP_OUTPUT = "\n".join([
    "trip_below_mv = -2.153850000e-01",
    "trip_above_mv = 3.4615000000e-02",
    "vout_error_mv = -2.153850000e-01",
    "middle_mv = 1.700000000e+00",
]) + "\n"


def test_trip_output_is_read():
    figures = ceiling_checks.TripFigures(-0.215385, 0.034615, -0.215385)
    assert ceiling_checks.parse_trip(TRIP_OUTPUT, "the ceiling") == figures


@pytest.mark.parametrize("old, new, words", [
    ("trip_above_mv = 3.4615000000e-02", "", "measure trip_above_mv failed or is missing"),
    ("middle_mv = 1.700000000e+00", "", "measure middle_mv failed or is missing"),
    ("vout_error_mv = -2.153850000e-01", "vout_error_mv = nan", "vout_error_mv is not finite"),
    ("trip_below_mv = -2.153850000e-01", "trip_below_mv = garbled", "trip_below_mv is not a number"),
    ("vout_error_mv = -2.153850000e-01", "vout_error_mv = 3.4615000000e-02", "not the farther"),
])
def test_trip_output_bad_fails(old, new, words):
    with pytest.raises(CheckError, match=re.escape(words)):
        ceiling_checks.parse_trip(TRIP_OUTPUT.replace(old, new), "the ceiling")


# the below pass at the end of its 3.1 mV range about the middle one, the above pass 2 mV from the below one
@pytest.mark.parametrize("old, new, words", [
    ("middle_mv = 1.700000000e+00", "middle_mv = 2.884615e+00", "the below pass at the ceiling printed -0.215 mV"),
    ("trip_above_mv = 3.4615000000e-02", "trip_above_mv = 1.784615e+00", "the above pass at the ceiling printed"),
])
def test_trip_output_at_a_range_end_is_undecided(old, new, words):
    output = TRIP_OUTPUT.replace(old, new)
    if "1.784615" in new:
        output = output.replace("vout_error_mv = -2.153850000e-01", "vout_error_mv = 1.784615e+00")
    figures = ceiling_checks.parse_trip(output, "the ceiling")
    assert figures.undecided.startswith(words)
    result = row(figures)
    assert not result.passed
    assert ceiling_checks.ceiling_verdict(result).startswith(words)


def test_trip_output_just_inside_a_range_is_decided():
    figures = ceiling_checks.parse_trip(TRIP_OUTPUT.replace("middle_mv = 1.700000000e+00", "middle_mv = 2.8846e+00"),
                                        "the ceiling")
    assert figures.below_mv == pytest.approx(-0.215385) and not figures.undecided


# SHIFT, KICK AND FOLLOW

STEADY = ceiling_checks.TripFigures(-2.0, -2.5, -2.5)


def row(ceiling=None, kick=50.0, split=1.0, up=12.0, down=12.0):
    return ceiling_checks.CeilingRow("tt", 50.0, 6, STEADY, ceiling or ceiling_checks.TripFigures(-1.0, -1.5, -1.5),
                                     kick, split, up, down, 267.1, 3.0, 93.75)


@pytest.mark.parametrize("ceiling, shift", [
    (ceiling_checks.TripFigures(0.5, -2.0, 0.5), 3.0),
    (ceiling_checks.TripFigures(-2.5, 0.5, 0.5), 3.0),
    (ceiling_checks.TripFigures(-1.0, -5.0, -5.0), -2.5),
    (ceiling_checks.TripFigures(-5.0, -1.0, -5.0), -3.0),
    # the figure changes sides of the steady approaches
    (ceiling_checks.TripFigures(-0.5, 1.0, 1.0), 3.5),
])
def test_shift_takes_the_greatest_move_in_either_order(ceiling, shift):
    assert ceiling_checks.greatest_shift(STEADY, ceiling) == pytest.approx(shift)


def test_shift_on_a_tie_takes_the_trip_from_below():
    assert ceiling_checks.greatest_shift(STEADY, ceiling_checks.TripFigures(-1.0, -3.5, -3.5)) == pytest.approx(1.0)


@pytest.mark.parametrize("shift, held", [
    (2.999, True), (3.0, False), (3.001, False), (-2.999, True), (-3.0, False), (-3.001, False),
])
def test_trip_shift_limit(shift, held):
    ceiling = ceiling_checks.TripFigures(STEADY.below_mv + shift, STEADY.above_mv, STEADY.error_mv)
    assert row(ceiling).trip_held is held


@pytest.mark.parametrize("kick, split, held", [
    (267.0, 1.0, True), (267.1, 1.0, False), (267.2, 1.0, False),
    (1.0, 267.0, True), (1.0, 267.1, False), (1.0, 267.2, False),
])
def test_kick_bound_takes_the_greater_move(kick, split, held):
    assert row(kick=kick, split=split).kick_held is held


# at 50 MHz the step comes 5 ns before an edge, and the decision must follow within the sizer's bound
@pytest.mark.parametrize("up, down, held", [
    (93.74, 12.0, True), (12.0, 93.74, True), (93.75, 12.0, False), (12.0, 93.75, False), (93.76, 93.76, False),
])
def test_follow_bound_takes_the_slower_step(up, down, held):
    result = row(up=up, down=down)
    assert result.lead_ns == pytest.approx(5.0) and result.follow_bound_ns == pytest.approx(93.75)
    assert result.follow_held is held
    assert result.passed is held


def test_table_names_each_failure():
    rows = [row(), row(ceiling=ceiling_checks.TripFigures(1.5, -1.5, 1.5), kick=300.0, up=95.0)]
    table = ceiling_checks.ceiling_table(rows, {"ff_hot": CheckError("ngspice exited with 1")}).splitlines()
    assert table[0].split()[:3] == ["corner", "MHz", "hold"]
    assert table[1].split()[:8] == ["tt", "50.0", "6", "-2.000", "-2.500", "-1.000", "-1.500", "1.000"]
    assert table[1].endswith("pass")
    assert table[2].endswith("trip moved 3 mV or more, kick over its bound, follow over its bound")
    assert table[3].startswith("ff_hot") and table[3].endswith("FAIL, ngspice exited with 1")
