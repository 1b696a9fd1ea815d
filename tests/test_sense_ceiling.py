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


def deck_number(lines, pattern):
    return float(next(re.search(pattern, line).group(1) for line in lines if re.search(pattern, line)))


def test_trip_deck_at_the_steady_rate_is_the_trip_search():
    bench = benches.render_trip_search(1.1, 0.88, 8e6).splitlines()
    lines = deck_lines(8e6, None)
    assert lines[0] == bench[0]
    kept = [line for line in bench if not line.startswith("XDUT ")]
    assert [line for line in lines if line in kept] == kept
    assert "XDUT VSS VDD CLK VOUT VREF QB Q sense" in lines
    assert ".temp 85" in lines and ".param vdd = 1.2" in lines


@pytest.mark.parametrize("clock_hz, hold", [(70e6, 8), (50e6, 7)])
def test_trip_deck_at_the_ceiling_holds_each_level(clock_hz, hold):
    lines = deck_lines(clock_hz, hold)
    period = 1 / clock_hz
    level_period = hold * period
    first_level_edge = level_period / 4
    delay, edge, high, clock_period = clock_of(lines)
    assert clock_period == pytest.approx(period) and high == pytest.approx(period / 2 - edge)
    assert edge == pytest.approx(period / 200)
    # VOUT steps where a ceiling high phase ends, right after the decision is read
    step = deck_number(lines, r"corner gt 0\) \* \((\S+) \+ step_index")
    assert step == pytest.approx(first_level_edge + level_period / 2, rel=1e-5)
    cycles = (step - delay - high - edge) / period
    assert cycles == pytest.approx(round(cycles), abs=1e-4)
    # the next level stands hold - 0.5 ceiling periods before the edge that samples it
    sampling_edge = step + level_period - period / 2
    assert (sampling_edge - step) / period == pytest.approx(hold - 0.5)
    # both reads in the last 2 % of the level period, the one that picks the next level first
    steer = deck_number(lines, r"^stop when time > (\S+)$")
    window = deck_number(lines, r"let until = (\S+) \+ cycle")
    assert steer == pytest.approx(first_level_edge + 0.48 * level_period, rel=1e-5)
    assert window == pytest.approx(first_level_edge + 0.49 * level_period, rel=1e-5)
    assert step - window < period / 2 - edge
    maximum = [float(line.split()[4]) for line in lines if line.startswith("tran ")]
    assert maximum == pytest.approx([0.2 * period])


def test_trip_deck_refuses_a_bench_without_its_clock():
    with pytest.raises(CheckError, match="0 lines beginning 'VCLK'"):
        ceiling_checks.replace_line("title\nVDD VDD 0 1.2\n", "VCLK ", "VCLK CLK 0 0")


# TRIP FIGURES


def search_output(below=-2.125, above=-2.375, error=None, decisions=11):
    error = (below if abs(below) >= abs(above) else above) if error is None else error
    stops = [f"{index + 1} : condition met: stop  when time > {index * 6.25e-8:g}" for index in range(2 * decisions)]
    return "\n".join([*stops, f"trip_below_mv = {below:.9e}", f"trip_above_mv = {above:.9e}",
                      f"vout_error_mv = {error:.9e}"]) + "\n"


def test_trip_output_is_read():
    figures = ceiling_checks.search_figures(search_output(), "the ceiling")
    assert figures == ceiling_checks.TripFigures(-2.125, -2.375, -2.375)


# the farther approach is the figure, from above in the first and from below in the second
@pytest.mark.parametrize("below, above, error", [(-2.125, -2.375, -2.375), (-1.125, -0.875, -1.125)])
def test_trip_output_takes_the_farther_approach_in_either_order(below, above, error):
    assert ceiling_checks.search_figures(search_output(below, above), "the ceiling").error_mv == error


@pytest.mark.parametrize("old, new, words", [
    ("trip_above_mv = -2.375000000e+00\n", "", "prints no trip_above_mv"),
    ("vout_error_mv = -2.375000000e+00", "vout_error_mv = nan", "vout_error_mv is not finite"),
    ("trip_below_mv = -2.125000000e+00", "trip_below_mv = garbled", "trip_below_mv is not a number"),
    ("vout_error_mv = -2.375000000e+00", "vout_error_mv = -2.125000000e+00", "not the farther"),
    ("trip_below_mv = -2.125000000e+00", "trip_below_mv = -2.200000000e+00",
     "trip_below_mv is -2.2 mV, not a midpoint of bounds on the 0.25 mV grid"),
    ("trip_below_mv = -2.125000000e+00", "trip_below_mv = -2.125000000e+00\ntrip_below_mv = 1",
     "prints trip_below_mv 2 times"),
    ("1 : condition met", "1 : condition unmet", "stopped 21 times, not twice for each decision"),
])
def test_trip_output_bad_fails(old, new, words):
    output = search_output()
    assert old in output
    with pytest.raises(CheckError, match=re.escape(words)):
        ceiling_checks.search_figures(output.replace(old, new, 1), "the ceiling")


def test_trip_output_with_no_stop_fails():
    with pytest.raises(CheckError, match="stopped 0 times"):
        ceiling_checks.search_figures(search_output(decisions=0), "the ceiling")


def test_trip_output_past_the_most_decisions_fails():
    with pytest.raises(CheckError, match="took 33 decisions, more than the search's 32"):
        ceiling_checks.search_figures(search_output(decisions=33), "the ceiling")


# no crossing within the range, bounds two steps apart in both orders, and every decision taken
@pytest.mark.parametrize("output, words", [
    (search_output(250.0, 250.0), "the search at the ceiling found no trip from below within +-250 mV"),
    (search_output(-1.125, -250.0), "the search at the ceiling found no trip from above within +-250 mV"),
    (search_output(-2.0, -2.375), "left the trip from below at -2 mV between bounds more than 0.25 mV apart"),
    (search_output(-2.125, -2.25), "left the trip from above at -2.25 mV between bounds more than 0.25 mV apart"),
    (search_output(decisions=32), "took all 32 decisions"),
])
def test_trip_output_undecided(output, words):
    figures = ceiling_checks.search_figures(output, "the ceiling")
    assert words in figures.undecided
    result = row(figures)
    assert not result.passed
    assert words in ceiling_checks.ceiling_verdict(result)


@pytest.mark.parametrize("output", [search_output(249.875, 249.875), search_output(decisions=31)])
def test_trip_output_just_inside_the_range_and_decisions_is_decided(output):
    assert not ceiling_checks.search_figures(output, "the ceiling").undecided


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


# SIGNOFF'S NOMINAL TRIP RUNS

HEADERS = {
    "tt": ("tt", "typical", 27),
    "ss_cold": ("ss", "high", -40),
    "ff_hot": ("ff", "low", 85),
}


def run_deck(corner):
    process, passives, temperature = HEADERS[corner]
    kit = "/kit/sky130A/libs.tech/combined"
    header = [f"* run at {process}, 1.2 V, {temperature} C", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
              f".include {kit}/continuous/parameters_fet_{process}.spice", f".include {kit}/corners/{process}.spice",
              f".include {kit}/rescap/res_{passives}__cap_{passives}.spice", ".option seed=1",
              f".temp {temperature}", ".param vdd=1.2", ".include cells.spice"]
    body = benches.render_trip_search(1.1, 0.88, 8e6).split("\n")[1:]
    return "\n".join(header + [line for line in body if not line.startswith("*") and line.strip()
                               and line != ".end"] + [".param vdd=1.2", ".end"]) + "\n"


def run_log(below=-2.125, above=-2.375, decisions=11):
    return "\n".join(["", "Note: Compatibility modes selected: hs a", "", "Initial Transient Solution",
                      "vout       1.1", "No. of Data Rows : 20", search_output(below, above, decisions=decisions),
                      "Note: Simulation executed from .control section"]) + "\n"


def signoff_folder(root, corners=("tt", "ss_cold", "ff_hot"), below=-2.125, above=-2.375):
    for corner in corners:
        run = root / corner
        run.mkdir(parents=True)
        (run / "run.sp").write_text(run_deck(corner))
        (run / "cells.spice").write_text("* The cells of bench trip\n" + STAND_IN.read_text())
        (run / "run.log").write_text(run_log(below, above))
    return root


def read_run(root, corner="tt"):
    return trip_runs.signoff_trip(root, corner, benches.render_trip_search(1.1, 0.88, 8e6), 1.2, STAND_IN)


def test_signoff_run_is_read(tmp_path):
    found = read_run(signoff_folder(tmp_path))
    assert found.figures == trip_runs.TripFigures(-2.125, -2.375, -2.375)
    assert found.decisions == 11
    assert found.offset_v == pytest.approx(-2.25e-3)


# the farther approach is the figure, from above in the first and from below in the second
@pytest.mark.parametrize("below, above, error", [(-2.125, -2.375, -2.375), (-1.125, -0.875, -1.125)])
def test_signoff_run_takes_the_farther_approach_in_either_order(tmp_path, below, above, error):
    found = read_run(signoff_folder(tmp_path, below=below, above=above))
    assert found.figures.error_mv == error and not found.figures.undecided


def test_signoff_runs_are_read_at_every_corner(tmp_path):
    found = trip_runs.signoff_trips(signoff_folder(tmp_path), ["tt", "ss_cold", "ff_hot"],
                                    benches.render_trip_search(1.1, 0.88, 8e6), 1.2, STAND_IN)
    assert list(found) == ["tt", "ss_cold", "ff_hot"]


def test_signoff_run_without_a_crossing_is_undecided(tmp_path):
    found = read_run(signoff_folder(tmp_path, below=-250.0, above=-250.0))
    assert found.figures.undecided == "the search at the steady rate found no trip from below within +-250 mV"


def change(root, corner, name, old, new):
    path = root / corner / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("name, old, new, words", [
    ("run.log", "trip_below_mv = -2.125000000e+00", "trip_below_mv = garbled", "trip_below_mv is not a number"),
    ("run.log", "trip_above_mv = -2.375000000e+00", "trip_above_mv = nan", "trip_above_mv is not finite"),
    ("run.log", "trip_above_mv = -2.375000000e+00\n", "", "log prints no trip_above_mv"),
    ("run.log", "vout_error_mv = -2.375000000e+00", "vout_error_mv = -2.375000000e+00\nvout_error_mv = 1",
     "prints vout_error_mv 2 times"),
    ("run.log", "vout_error_mv = -2.375000000e+00", "vout_error_mv = -2.125000000e+00", "not the farther of"),
    ("run.log", "trip_below_mv = -2.125000000e+00", "trip_below_mv = -2.200000000e+00", "not a midpoint of bounds"),
    ("run.log", "1 : condition met", "1 : condition unmet", "stopped 21 times, not twice for each decision"),
    ("run.log", "Note: Simulation", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\nNote: Simulation",
     "failed, its log says 'doAnalyses: TRAN:  Timestep too small"),
    ("run.log", "Note: Simulation", "Error: no such vector estimate\nNote: Simulation",
     "failed, its log says 'Error: no such vector estimate'"),
    ("run.log", "Note: Simulation", "tran simulation(s) aborted\nNote: Simulation",
     "failed, its log says 'tran simulation"),
    ("run.sp", ".temp 27", ".temp 85", "did not run with 27 C"),
    ("run.sp", ".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", "did not run with mismatch off"),
    ("run.sp", "corners/tt.spice", "corners/ff.spice", "did not include the tt models, it has no corners/tt.spice"),
    ("run.sp", "res_typical__cap_typical", "res_high__cap_high", "it has no rescap/res_typical__cap_typical.spice"),
    ("run.sp", ".param vdd=1.2", ".param vdd=1.1", "did not run with VDD at 1.2 V"),
    ("run.sp", "1.25e-07)", "1e-07)", "ran another deck than the trip bench of this specification"),
    ("run.sp", "option reltol=0.0001", "option reltol=0.001", "without 'option reltol=0.0001'"),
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
        trip_runs.signoff_trips(root, ["tt", "ss_cold", "ff_hot"], benches.render_trip_search(1.1, 0.88, 8e6), 1.2,
                                STAND_IN)


PIECES = """.subckt sense VDD VSS CLK VOUT VREF Q QB
X39 VSS__label1xt6 OUTN Q__label3xt1 VSS__label1xt5 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X61 VSS__label1xt23 QB__label4xt3 Q__label3xt2 VSS__label1xt22 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Rw48 Q__label3xn1 Q__label3xt2 238.078
.ends sense
"""


def test_signoff_cell_with_its_pieces_numbered_otherwise_is_the_same(tmp_path):
    netlist, cells = tmp_path / "sense.spice", tmp_path / "cells.spice"
    netlist.write_text(PIECES)
    cells.write_text(PIECES.replace("Q__label3xt1", "Q__label3xtX").replace("Q__label3xt2", "Q__label3xt1")
                     .replace("Q__label3xtX", "Q__label3xt2"))
    trip_runs.check_cell(cells, netlist, "sense", "run")
    cells.write_text(PIECES.replace("Rw48 Q__label3xn1 Q__label3xt2", "Rw48 Q__label3xn1 QB__label4xt2"))
    with pytest.raises(CheckError, match="run ran another sense than netlist"):
        trip_runs.check_cell(cells, netlist, "sense", "run")


def test_command_without_signoff_runs_fails_before_simulating(tmp_path, capsys):
    assert run_main("ceiling", "--sizing", SIZING, "--netlist", STAND_IN, "--trips", tmp_path / "absent") == 1
    captured = capsys.readouterr()
    assert "signoff trip deck" in captured.err and "absent/tt/run.sp is missing" in captured.err
    assert "pass" not in captured.out
