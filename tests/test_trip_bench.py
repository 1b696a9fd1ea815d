import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from athwart_sizer import benches, technology
from athwart_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SPEC = ROOT / "specs" / "dldo.toml"
SIZING = CASES / "trip_sizing.json"
COMPARATOR = ROOT / "design" / "netlist" / "main_comparator.spice"
SCHEMATIC_SENSE = CASES / "trip_sense.spice"
BEHAVIOURAL_SENSE = CASES / "trip_sense_behavioural.spice"

FIGURES = ("trip_below_mv", "trip_above_mv", "vout_error_mv")
PORTS = ["VDD", "VSS", "CLK", "VOUT", "VREF", "Q", "QB"]
SHIFT_MV = 15
TOLERANCE_MV = 1.0
JOBS = 2
RUN_TIMEOUT_S = 300

# (trip from below, trip from above) of the behavioural sense, mV at VOUT
UNEQUAL_TRIPS = {
    "lower_from_above": (-5.0, -6.2),
    "lower_from_below": (-6.2, -5.0),
    "upper_from_above": (5.0, 6.2),
    "upper_from_below": (6.2, 5.0),
    "negative_across_zero": (0.6, -1.0),
    "positive_across_zero": (1.0, -0.6),
}
BEYOND_MV = 300
# far enough from 1.1 V that the search widens its probe, one on each side
EITHER_SIDE_TRIPS = {
    "far_above_nominal": (37.3, 36.1),
    "far_below_nominal": (-123.4, -124.2),
}
# a trip within this of 1.1 V is found in at most NEAR_DECISIONS
NEAR_MV = 8
NEAR_DECISIONS = 16
STOP_MESSAGE = re.compile(r"condition met: stop\s+when time >")


# BENCH AND RUNS

def rendered(folder):
    """trip.sp as the benches step writes it for the sizing case."""
    document = json.loads(SIZING.read_text())
    written = benches.write_benches(load_spec(SPEC), document, SIZING, folder)
    (deck,) = [path for path in written if path.name == "trip.sp"]
    return deck.read_text()


def deck(bench, header, shift_mv=0):
    """The bench with header after its title and shift_mv in series with the cell's VOUT."""
    title, *body = bench.splitlines()
    instances = [index for index, line in enumerate(body) if line.split()[:1] == ["XDUT"]]
    assert len(instances) == 1, "the bench must hold one XDUT"
    words = body[instances[0]].split()
    assert words[1:] == [*PORTS, "sense"]
    if shift_mv:
        words[4] = "VOUT_SHIFTED"
        body[instances[0]] = " ".join(words)
        body.insert(instances[0], f"VSHIFT VOUT_SHIFTED VOUT DC {shift_mv * 1e-3:g}")
    return "\n".join([title, *header, *body]) + "\n"


def schematic_header():
    return [f".lib {technology.model_library()} tt", ".temp 27", ".param vdd=1.2",
            f".include {COMPARATOR}", f".include {SCHEMATIC_SENSE}"]


def behavioural_header(below_mv, above_mv):
    return [".param vdd=1.2",
            f".param trip_nominal_v=1.1 trip_from_below_mv={below_mv:g} trip_from_above_mv={above_mv:g}",
            f".include {BEHAVIOURAL_SENSE}"]


def figures(output, where="the log"):
    """Each figure printed once as a finite number, or the run fails."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
        assert len(values) == 1, f"{name} printed {len(values)} times, see {where}"
        try:
            value = float(values[0])
        except ValueError:
            raise AssertionError(f"{name} = {values[0]} is not a number, see {where}") from None
        assert math.isfinite(value), f"{name} = {values[0]} is not finite, see {where}"
        found[name] = value
    return found


def decisions(output, where="the log"):
    """Decisions that the search took, from the two stops that each one makes."""
    stops = len(STOP_MESSAGE.findall(output))
    assert stops > 0 and stops % 2 == 0, f"{stops} stops, not two for each decision, see {where}"
    return stops // 2


def run(folder, text):
    """Figures of one run, with the decisions that the search took."""
    folder.mkdir()
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=RUN_TIMEOUT_S, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}, see {folder / 'run.log'}"
    found = figures(output, folder / "run.log")
    found["decisions"] = decisions(output, folder / "run.log")
    return found


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return rendered(tmp_path_factory.mktemp("trip_benches"))


@pytest.fixture(scope="module")
def schematic(bench, tmp_path_factory):
    root = tmp_path_factory.mktemp("trip_schematic")
    shifts = {"plain": 0, "raised": SHIFT_MV, "lowered": -SHIFT_MV}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(run, root / name, deck(bench, schematic_header(), shift))
                   for name, shift in shifts.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.fixture(scope="module")
def behavioural(bench, tmp_path_factory):
    root = tmp_path_factory.mktemp("trip_behavioural")
    trips = {**UNEQUAL_TRIPS, **EITHER_SIDE_TRIPS,
             "beyond_above": (BEYOND_MV, BEYOND_MV), "beyond_below": (-BEYOND_MV, -BEYOND_MV)}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(run, root / name, deck(bench, behavioural_header(*pair)))
                   for name, pair in trips.items()}
        return {name: future.result() for name, future in futures.items()}


# SEARCH

SEARCH = benches.TRIP_SEARCH
RESOLUTION_MV = SEARCH["resolution"] * 1e3
RANGE_MV = SEARCH["range"] * 1e3


def test_resolution_is_at_most_a_quarter_millivolt():
    assert RESOLUTION_MV <= 0.25


@pytest.mark.parametrize("change, words", [
    ({"resolution": 0.0}, "resolution 0.0 is not positive"),
    ({"memory": 2.1e-3}, "memory 0.0021 is not a whole number"),
    ({"range": 0.1e-3}, "range 0.0001 is not a whole number"),
    ({"near_probe": 0.3e-3}, "near_probe 0.0003 is not a whole number"),
    ({"decisions": 23}, "decisions 23 are fewer than the 24"),
])
def test_search_without_room_is_refused(change, words):
    with pytest.raises(ValueError, match=words):
        benches.trip_search_values(1.1, 0.885, 8e6, **change)


def test_search_with_just_enough_decisions_is_written():
    assert benches.trip_search_values(1.1, 0.885, 8e6, decisions=24)["decisions"] == 24


def test_vout_steps_a_quarter_period_after_each_rising_edge():
    values = benches.trip_search_values(1.1, 0.885, 8e6)
    assert values["first_step"] - values["first_edge"] == pytest.approx(values["period"] / 4)


def test_search_reads_the_latch_before_the_step_and_keeps_the_registers_window():
    values = benches.trip_search_values(1.1, 0.885, 8e6)
    period, first_edge = values["period"], values["first_edge"]
    assert first_edge < values["steer_time"] < values["first_step"]
    assert 0.48 * period <= values["window_time"] - first_edge < 0.5 * period
    assert values["stop_time"] >= first_edge + values["decisions"] * period + period / 2


def test_bench_takes_vref_from_the_sizing_file(bench):
    assert ".param vref = 0.885" in bench.splitlines()


# SCHEMATIC STAND-IN

def test_plain_trip_leaves_room_for_the_shifts(schematic):
    assert abs(schematic["plain"]["vout_error_mv"]) + SHIFT_MV < RANGE_MV


def test_plain_search_is_short(schematic):
    assert schematic["plain"]["decisions"] <= NEAR_DECISIONS


@pytest.mark.parametrize("name, moved_mv", [("raised", -SHIFT_MV), ("lowered", SHIFT_MV)])
def test_shift_at_vout_is_measured_back(schematic, name, moved_mv):
    for figure in FIGURES:
        assert schematic[name][figure] - schematic["plain"][figure] == pytest.approx(moved_mv, abs=TOLERANCE_MV)


# BEHAVIOURAL STAND-IN

HALF_STEP_MV = RESOLUTION_MV / 2 * 1.001


@pytest.mark.parametrize("name", UNEQUAL_TRIPS)
def test_farther_approach_is_the_figure(behavioural, name):
    below_mv, above_mv = UNEQUAL_TRIPS[name]
    found = behavioural[name]
    assert found["trip_below_mv"] == pytest.approx(below_mv, abs=HALF_STEP_MV)
    assert found["trip_above_mv"] == pytest.approx(above_mv, abs=HALF_STEP_MV)
    farther = "trip_below_mv" if abs(below_mv) > abs(above_mv) else "trip_above_mv"
    assert found["vout_error_mv"] == found[farther]


@pytest.mark.parametrize("name", EITHER_SIDE_TRIPS)
def test_search_holds_a_far_trip_on_either_side(behavioural, name):
    below_mv, above_mv = EITHER_SIDE_TRIPS[name]
    found = behavioural[name]
    assert found["trip_below_mv"] == pytest.approx(below_mv, abs=HALF_STEP_MV)
    assert found["trip_above_mv"] == pytest.approx(above_mv, abs=HALF_STEP_MV)
    assert found["decisions"] < SEARCH["decisions"]


@pytest.mark.parametrize("name", [name for name, pair in UNEQUAL_TRIPS.items() if max(map(abs, pair)) < NEAR_MV])
def test_search_near_the_nominal_vout_is_short(behavioural, name):
    assert behavioural[name]["decisions"] <= NEAR_DECISIONS


@pytest.mark.parametrize("name, sign", [("beyond_above", 1), ("beyond_below", -1)])
def test_search_without_crossing_prints_its_range_end(behavioural, name, sign):
    found = behavioural[name]
    for figure in FIGURES:
        assert found[figure] == pytest.approx(sign * RANGE_MV, abs=1e-3)
    assert found["decisions"] < SEARCH["decisions"]


# REFUSALS AND FAILURES

@pytest.fixture
def project(tmp_path, monkeypatch):
    shutil.copytree(ROOT / "specs", tmp_path / "specs")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def sizing_case(change):
    document = json.loads(SIZING.read_text())
    change(document)
    Path("sizing.json").write_text(json.dumps(document))
    return "sizing.json"


def test_sizing_with_sense_writes_the_trip_bench(project):
    assert benches.main(["specs/dldo.toml", "--sizing", sizing_case(lambda document: None)]) == 0
    assert sorted(path.name for path in Path("build/benches").iterdir()) == ["offset.sp", "trip.sp"]


def test_sizing_without_sense_writes_no_trip_bench(project):
    Path("build/benches").mkdir(parents=True)
    Path("build/benches/trip.sp").write_text("stale\n")
    assert benches.main(["specs/dldo.toml", "--sizing", sizing_case(lambda document: document["cells"].pop("sense"))]) == 0
    assert sorted(path.name for path in Path("build/benches").iterdir()) == ["offset.sp"]


@pytest.mark.parametrize("change, words", [
    (lambda document: document.pop("vref_v"), "vref_v: missing"),
    (lambda document: document.update(vref_v="0.885 V"), "vref_v: '0.885 V' is not a positive voltage"),
    (lambda document: document.update(vref_v=-0.885), "vref_v: -0.885 is not a positive voltage"),
])
def test_sense_without_a_reference_is_refused(project, capsys, change, words):
    assert benches.main(["specs/dldo.toml", "--sizing", sizing_case(change)]) == 1
    (line,) = capsys.readouterr().err.splitlines()
    assert line.startswith("athwart_sizer benches: sizing.json: ") and words in line
    assert not Path("build").exists()


@pytest.mark.parametrize("log", [
    "trip_below_mv = -1.0\ntrip_above_mv = -1.5\n",
    "trip_below_mv = -1.0\ntrip_above_mv = -1.5\nvout_error_mv = -1.5\nvout_error_mv = -1.5\n",
    "trip_below_mv = -1.0\ntrip_above_mv = -1.5\nvout_error_mv = -1.5e\n",
    "trip_below_mv = -1.0\ntrip_above_mv = nan\nvout_error_mv = -1.0\n",
    "",
])
def test_log_without_every_figure_fails_the_helper(log):
    with pytest.raises(AssertionError):
        figures(log)


@pytest.mark.parametrize("log", [
    "trip_below_mv = -1.0\n",
    "1 : condition met: stop  when time > 6.125e-08\n",
])
def test_log_without_two_stops_a_decision_fails_the_helper(log):
    with pytest.raises(AssertionError):
        decisions(log)


def test_failed_run_fails_the_helper(bench, tmp_path):
    with pytest.raises(AssertionError, match="ngspice exited"):
        run(tmp_path / "no_cell", deck(bench, [".param vdd=1.2"]))
