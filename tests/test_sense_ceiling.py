import json
import re
from pathlib import Path

import pytest

from athwart_sizer import benches, paths
from athwart_sizer.checks import ceiling as ceiling_checks, command as checks_command, trip_runs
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


# WIDE PASS FROM THE STEADY RATE


def test_ceiling_deck_sets_the_wide_pass_from_the_steady_rate():
    spec = load_spec(paths.SPEC)
    ports = list(ceiling_checks.SENSE_PORTS)
    lines = ceiling_checks.trip_deck(spec, spec.corner("tt"), CASES / "absent.spice", LIBRARY, ports, 0.88, 18.4e6, 3,
                                     {"wide": -19.230769230769234}).splitlines()
    wide = f"set wide_v = {-19.230769230769234 / 1e3!r}"
    assert wide in lines
    assert not any(line.startswith("* WIDE, VOUT") for line in lines)
    assert [line for line in lines if line.startswith("tran ")] == [line for line in deck_lines(18.4e6, 3, "tt")
                                                                    if line.startswith("tran ")][1:]
    assert lines.index(wide) < lines.index("alterparam centre = $wide_v")


def test_known_pass_must_be_in_the_bench():
    with pytest.raises(CheckError, match="no single wide pass"):
        ceiling_checks.known_pass("title\n.control\nset middle_v = $&estimate\n.endc\n", "wide", 0.0)


# SIGNOFF'S NOMINAL TRIP RUNS

HEADERS = {
    "tt": ("tt", "typical", 27),
    "ss_cold": ("ss", "high", -40),
    "ff_hot": ("ff", "low", 85),
}
# what each pass printed in mV, from signoff's runs of this release, and the trip at the ceiling at tt
STEADY_RESULTS = {"wide": 0.0, "middle": -2.6, "below": -2.123076923076923, "above": -2.373076923076923}
CEILING_RESULTS = {"wide": 0.0, "middle": -2.6, "below": -1.1692307692307693, "above": -0.9192307692307693}


def run_deck(corner, bench=None):
    process, passives, temperature = HEADERS[corner]
    kit = "/kit/sky130A/libs.tech/combined"
    header = [f"* run at {process}, 1.2 V, {temperature} C", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
              f".include {kit}/continuous/parameters_fet_{process}.spice", f".include {kit}/corners/{process}.spice",
              f".include {kit}/rescap/res_{passives}__cap_{passives}.spice", ".option seed=1",
              f".temp {temperature}", ".param vdd=1.2", ".include cells.spice"]
    body = (bench or benches.render_trip(1.1, 0.88, 8e6)).split("\n")[1:]
    return "\n".join(header + [line for line in body if not line.startswith("*") and line.strip()
                               and line != ".end"] + [".param vdd=1.2", ".end"]) + "\n"


def printed(value):
    # ngspice prints six digits
    return f"{float(f'{value:.6g}'):.9e}"


def run_log(results=STEADY_RESULTS, vout=1.1):
    tables = []
    for trip_pass in trip_runs.PASSES:
        centre = 0.0 if trip_pass.centre == "nominal" else results[trip_pass.centre]
        start = vout + trip_pass.start(centre) / 1e3
        tables.append("\n".join(["Initial Transient Solution", "--------------------------", "",
                                 "Node                                   Voltage",
                                 "----                                   -------", "vdd        1.2",
                                 "xdut.vfb__label9xt3        0.680638", f"vout       {start:.6g}", "q     0.686177",
                                 "", f"No. of Data Rows : 1321"]))
    below, above = results["below"], results["above"]
    farther = below if abs(below) >= abs(above) else above
    figures = [f"trip_below_mv = {printed(below)}", f"trip_above_mv = {printed(above)}",
               f"vout_error_mv = {printed(farther)}"]
    return "\n".join(["", "Note: Compatibility modes selected: hs a", "", *tables, *figures,
                      "Note: Simulation executed from .control section"]) + "\n"


def signoff_folder(root, corners=("tt", "ss_cold", "ff_hot"), results=STEADY_RESULTS):
    for corner in corners:
        run = root / corner
        run.mkdir(parents=True)
        (run / "run.sp").write_text(run_deck(corner))
        (run / "cells.spice").write_text("* The cells of bench trip\n" + STAND_IN.read_text())
        (run / "run.log").write_text(run_log(results))
    return root


def read_run(root, corner="tt"):
    return trip_runs.signoff_trip(root, corner, benches.render_trip(1.1, 0.88, 8e6), 1.2, 1.1, STAND_IN)


def test_signoff_run_is_read(tmp_path):
    found = read_run(signoff_folder(tmp_path))
    assert found.figures == trip_runs.TripFigures(STEADY_RESULTS["below"], STEADY_RESULTS["above"],
                                                  STEADY_RESULTS["above"])
    assert found.results_mv == pytest.approx(STEADY_RESULTS, abs=1e-12)
    assert found.offset_v == pytest.approx(-2.248076923e-3)


# the farther approach is the figure, from above here and from below in the second
@pytest.mark.parametrize("results, error", [
    (STEADY_RESULTS, STEADY_RESULTS["above"]),
    (CEILING_RESULTS, CEILING_RESULTS["below"]),
])
def test_signoff_run_takes_the_farther_approach_in_either_order(tmp_path, results, error):
    found = read_run(signoff_folder(tmp_path, results=results))
    assert found.figures.error_mv == pytest.approx(error, abs=1e-12)
    assert not found.figures.undecided


def test_signoff_runs_are_read_at_every_corner(tmp_path):
    found = trip_runs.signoff_trips(signoff_folder(tmp_path), ["tt", "ss_cold", "ff_hot"],
                                    benches.render_trip(1.1, 0.88, 8e6), 1.2, 1.1, STAND_IN)
    assert list(found) == ["tt", "ss_cold", "ff_hot"]


def test_signoff_run_with_the_below_pass_at_its_end_is_undecided(tmp_path):
    results = dict(STEADY_RESULTS, below=0.5, above=0.25)
    found = read_run(signoff_folder(tmp_path, results=results))
    assert found.figures.undecided.startswith("the below pass at the steady rate printed 0.500 mV, an end of its")


def change(root, corner, name, old, new):
    path = root / corner / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("name, old, new, words", [
    ("run.log", "trip_below_mv = -2.123080000e+00", "trip_below_mv = garbled", "trip_below_mv is not a number"),
    ("run.log", "trip_above_mv = -2.373080000e+00", "trip_above_mv = nan", "trip_above_mv is not finite"),
    ("run.log", "trip_above_mv = -2.373080000e+00\n", "", "log prints no trip_above_mv"),
    ("run.log", "vout_error_mv = -2.373080000e+00", "vout_error_mv = -2.373080000e+00\nvout_error_mv = 1",
     "prints vout_error_mv 2 times"),
    ("run.log", "vout_error_mv = -2.373080000e+00", "vout_error_mv = -2.123080000e+00", "not the farther of"),
    ("run.log", "trip_below_mv = -2.123080000e+00", "trip_below_mv = -2.600000000e+00",
     "prints trip_below_mv as -2.6000 mV, but the next pass starts from -2.1231 mV"),
    ("run.log", "trip_below_mv = -2.123080000e+00", "trip_below_mv = -2.200000000e+00", "pass about -2.6000 mV cannot print"),
    ("run.log", "vout       0.85\n", "vout       0.86\n", "starts the wide pass -240.0000 mV from the nominal VOUT, not -250"),
    ("run.log", "vout       1.0943", "vout       1.0950", "the middle pass result is -1.9000 mV, which the middle pass"),
    ("run.log", "vout       1.0943", "vout       low", "VOUT at the start of pass 3, is not a number"),
    ("run.log", "Initial Transient Solution", "Initial solution", "holds 3 initial transient solutions, not 4"),
    ("run.log", "Note: Simulation", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\nNote: Simulation",
     "failed, its log says 'doAnalyses: TRAN:  Timestep too small"),
    ("run.log", "Note: Simulation", "Error: no such vector estimate\nNote: Simulation",
     "failed, its log says 'Error: no such vector estimate'"),
    ("run.log", "Note: Simulation", "tran simulation(s) aborted\nNote: Simulation", "failed, its log says 'tran simulation"),
    ("run.sp", ".temp 27", ".temp 85", "did not run with 27 C"),
    ("run.sp", ".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", "did not run with mismatch off"),
    ("run.sp", "corners/tt.spice", "corners/ff.spice", "did not include the tt models, it has no corners/tt.spice"),
    ("run.sp", "res_typical__cap_typical", "res_high__cap_high", "it has no rescap/res_typical__cap_typical.spice"),
    ("run.sp", ".param vdd=1.2", ".param vdd=1.1", "did not run with VDD at 1.2 V"),
    ("run.sp", "1.25e-07)", "1e-07)", "ran another deck than the trip bench of this specification"),
    ("run.sp", "alterparam span = 0.0031", "alterparam span = 0.0041", "without 'alterparam span = 0.0031'"),
    ("cells.spice", "l=4", "l=5", "ran another sense than netlist"),
    ("cells.spice", ".subckt sense", ".subckt other", "defines subcircuit sense 0 times"),
])
def test_signoff_run_missing_garbled_failed_or_another_is_refused(tmp_path, name, old, new, words):
    root = signoff_folder(tmp_path, ("tt",))
    change(root, "tt", name, old, new)
    with pytest.raises(CheckError, match=re.escape(words)):
        read_run(root)


@pytest.mark.parametrize("name, words", [
    ("run.log", "signoff trip log"),
    ("run.sp", "signoff trip deck"),
    ("cells.spice", "signoff trip cells"),
])
def test_signoff_run_missing_a_file_is_refused(tmp_path, name, words):
    root = signoff_folder(tmp_path, ("tt",))
    (root / "tt" / name).unlink()
    with pytest.raises(CheckError, match=re.escape(f"{words} {root / 'tt' / name} is missing")):
        read_run(root)


def test_signoff_runs_missing_a_corner_are_refused(tmp_path):
    root = signoff_folder(tmp_path, ("tt", "ff_hot"))
    with pytest.raises(CheckError, match=re.escape(f"{root / 'ss_cold' / 'run.sp'} is missing")):
        trip_runs.signoff_trips(root, ["tt", "ss_cold", "ff_hot"], benches.render_trip(1.1, 0.88, 8e6), 1.2, 1.1,
                                STAND_IN)


def test_command_without_signoff_runs_fails_before_simulating(tmp_path, capsys):
    assert run_main("ceiling", "--sizing", SIZING, "--netlist", STAND_IN, "--trips", tmp_path / "absent") == 1
    captured = capsys.readouterr()
    assert "signoff trip deck" in captured.err and "absent/tt/run.sp is missing" in captured.err
    assert "pass" not in captured.out
