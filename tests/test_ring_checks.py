import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from athwart_sizer import benches, equations
from athwart_sizer.checks import command as checks_command, common, ring as ring_checks
from athwart_sizer.checks.common import CheckError
from athwart_sizer.simulate import run_ngspice
from athwart_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SPEC = ROOT / "specs" / "dldo.toml"
SIZING = CASES / "ring_checks_sizing.json"
DECISIONS = CASES / "ring_checks_decision.csv"
LOAD = (150e-15, "a stated capacitor")

# stand-in pulses, from tests/cases/ring_checks_cases.py
STAND_IN = {"steady_mhz": 10.0, "high_ns": 55.0, "steady_high_ns": 55.0, "duty": 0.55, "t_pu_ns": 6.0,
            "t_pd_ns": 4.0, "supply_ua": 1.2}


def case(name):
    return CASES / f"ring_checks_{name}.spice"


def simulate(name, corner="tt"):
    spec = load_spec(SPEC)
    netlist = case(name)
    ports = common.subcircuit(netlist, "ring_clock", benches.RING_PORTS, ("N5", "N6"))
    deck = ring_checks.ring_deck(spec, spec.corner(corner), netlist, ports, 0.88, *LOAD)
    return ring_checks.parse_ring(run_ngspice(deck, prefix="test_ring_"))


@pytest.fixture(scope="module")
def rings():
    """Figures of both ideal-current rings at tt"""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, name) for name in ("pull_down_strong", "pull_up_strong")}
        return {name: future.result() for name, future in futures.items()}


def prediction(t_pu=7.7, t_pd=4.87, steady=(6.0, 8.0), ceiling=7.5):
    return ring_checks.RingPrediction(t_pu, t_pd, steady[0], steady[1], ceiling)


def row(figures=None, predicted=None, decision=(20.0, 0.5)):
    base = {"steady_mhz": 7.1, "boost_mhz": 7.1, "boost_over_mhz": 7.1, "ceiling_mhz": 7.1, "high_ns": 73.7,
            "steady_high_ns": 73.7, "duty": 0.52, "supply_ua": 5.7, "t_pu_ns": 7.7, "t_pd_ns": 4.87}
    return ring_checks.RingRow("tt", {**base, **(figures or {})}, predicted or prediction(),
                               ring_checks.Decision(*decision))


def exact_row(t_pu=7.7, t_pd=4.87, period_ratio=1.0, duty_ratio=1.0):
    """A row whose steady rate and duty lie at the given ratios to equation (6)"""
    high, low = equations.ring_phases(t_pu, t_pd)
    period = (high + low) * period_ratio
    figures = {"steady_mhz": 1e3 / period, "duty": high / (high + low) * duty_ratio, "t_pu_ns": t_pu,
               "t_pd_ns": t_pd}
    return row(figures, prediction(t_pu, t_pd, steady=(1e3 / period - 1, 1e3 / period + 1)))


def write_sizing(tmp_path, change):
    document = json.loads(SIZING.read_text())
    change(document["prediction"]["ring_clock"])
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(document))
    return path


# GENERATED CASES


def test_cases_equal_what_their_generator_writes(tmp_path):
    subprocess.run([sys.executable, str(CASES / "ring_checks_cases.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# BENCH


def test_bench_drives_the_ports_and_the_reference():
    deck = benches.render_ring(0.9, 8e6, *LOAD)
    lines = deck.splitlines()
    assert lines[0].startswith("ring_clock rate")
    assert "XDUT VDD VSS VREF VH VL UNDER OVER EN CLK ring_clock" in lines
    assert ".param vref = 0.9" in lines
    assert "CLOAD CLK 0 1.5e-13" in lines
    for figure in benches.RING_FIGURES:
        assert f"print {figure}" in lines
    assert [line for line in lines if line.startswith("tran ")] and len([line for line in lines
                                                                         if line.startswith("tran ")]) == 4


def test_bench_places_the_flags_of_each_case():
    values = benches.ring_values(0.88, 8e6, *LOAD)
    cases = {case["name"]: case for case in values["cases"]}
    assert cases["steady"]["high"] == pytest.approx(0.904) and cases["steady"]["low"] == pytest.approx(0.856)
    assert cases["undershoot"]["high"] == pytest.approx(0.78) and cases["undershoot"]["under"] == 1
    assert cases["overshoot"]["low"] == pytest.approx(0.98) and cases["overshoot"]["over"] == 1
    assert cases["ceiling"]["high"] == 0 and cases["ceiling"]["low"] == 0 and cases["ceiling"]["under"] == 1
    assert all(case["stop"] > case["start"] for case in cases.values())


def test_bench_load_comes_from_the_sizing_file_once_stated():
    assert benches.ring_load({"prediction": {}})[0] == benches.RING_CLK_LOAD_F
    load, source = benches.ring_load({"prediction": {"ring_clock": {"clk_load_ff": 90}}})
    assert load == pytest.approx(90e-15) and "sizing file" in source
    with pytest.raises(benches.sizing_file.SizingError, match="not a positive capacitance"):
        benches.ring_load({"prediction": {"ring_clock": {"clk_load_ff": "90"}}})


def test_bench_reads_known_pulses_exactly():
    figures = simulate("stand_in")
    for name, value in STAND_IN.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name
    assert figures["ceiling_mhz"] == pytest.approx(10.0, rel=1e-3)


def test_bench_prints_zero_for_a_ring_that_stops():
    figures = simulate("stopped")
    assert all(figures[name] == 0 for name in benches.RING_FIGURES)


# R17, UNEQUAL CURRENTS IN BOTH ORDERS


def test_stage_delays_follow_the_stronger_current(rings):
    pull_down, pull_up = rings["pull_down_strong"], rings["pull_up_strong"]
    assert pull_down["t_pu_ns"] > 1.3 * pull_down["t_pd_ns"]
    assert pull_up["t_pd_ns"] > 1.1 * pull_up["t_pu_ns"]
    # the slower pull-up lengthens the low phase of N11, so the high phase of CLK
    assert pull_down["duty"] > 0.5 > pull_up["duty"]


@pytest.mark.parametrize("name", ["pull_down_strong", "pull_up_strong"])
def test_each_ring_passes_its_own_prediction_and_fails_the_swap(rings, name):
    figures = rings[name]
    own = prediction(figures["t_pu_ns"], figures["t_pd_ns"], steady=(1, 20), ceiling=20)
    swapped = prediction(figures["t_pd_ns"], figures["t_pu_ns"], steady=(1, 20), ceiling=20)
    assert row(figures, own).passed
    held = row(figures, swapped)
    # the period is blind to the swap and the duty nearly so
    assert held.equation_held
    assert not held.stages_held and not held.passed


def test_the_other_ring_fails_the_stage_check(rings):
    predicted = json.loads(SIZING.read_text())["prediction"]["ring_clock"]
    own = prediction(predicted["t_pu_ns"]["tt"], predicted["t_pd_ns"]["tt"])
    assert row(rings["pull_down_strong"], own).passed
    other = row(rings["pull_up_strong"], own)
    assert not other.stages_held
    assert other.pull_up.ratio < ring_checks.STAGE_RATIO[0]


# BANDS


@pytest.mark.parametrize("ratio, held", [(0.749, False), (0.751, True), (1.299, True), (1.301, False)])
def test_period_band_edges(ratio, held):
    assert exact_row(period_ratio=ratio).equation_held is held


@pytest.mark.parametrize("ratio, held", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)])
def test_duty_band_edges(ratio, held):
    assert exact_row(duty_ratio=ratio).equation_held is held


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_in_the_period_fails(factor):
    assert not exact_row(period_ratio=factor).equation_held


@pytest.mark.parametrize("ratio, passed", [(0.799, False), (0.801, True), (1.249, True), (1.251, False)])
def test_stage_band_edges(ratio, passed):
    delay = ring_checks.StageDelay(7.7 * ratio, 7.7, 2.0)
    assert delay.passed is passed


@pytest.mark.parametrize("measured, own, other, passed", [
    (6.0, 6.3, 5.0, True),
    (6.0, 5.0, 6.3, False),
    (5.5, 6.0, 5.2, False),
    (5.5, 5.2, 6.0, True),
    (5.0, 5.0, 5.0, False),
])
def test_stage_delay_must_lie_nearer_its_own_prediction_in_both_orders(measured, own, other, passed):
    assert ring_checks.StageDelay(measured, own, other).passed is passed


@pytest.mark.parametrize("steady, held", [(0.0, False), (5.999, True), (8.0, True), (8.001, False)])
def test_steady_upper_bound(steady, held):
    assert row({"steady_mhz": steady}).steady_held is held


@pytest.mark.parametrize("steady, held", [(5.999, False), (6.0, True), (9.0, True)])
def test_startup_least_rate(steady, held):
    assert row({"steady_mhz": steady}).startup_held is held


def test_startup_table_names_the_slow_corner():
    table = ring_checks.startup_table([row({"steady_mhz": 5.0}), row({"steady_mhz": 7.0})],
                                      {"ff_hot": ring_checks.CheckError("ngspice exited with 1")}).splitlines()
    assert table[1].endswith("steady rate under the start-up estimate's least")
    assert table[2].endswith("pass")
    assert table[3].startswith("ff_hot") and "FAIL" in table[3]


@pytest.mark.parametrize("ceiling, held", [(7.5, True), (7.501, False), (0.0, False)])
def test_ceiling_bound(ceiling, held):
    assert row({"ceiling_mhz": ceiling}).ceiling_held is held


@pytest.mark.parametrize("high, held", [(20.499, False), (20.5, True)])
def test_high_phase_against_decision_and_setup(high, held):
    assert row({"high_ns": high}).high_phase_held is held


def test_decision_and_setup_add_in_both_orders():
    assert row({"high_ns": 20.4}, decision=(20.0, 0.5)).high_phase_held is False
    assert row({"high_ns": 20.4}, decision=(0.5, 20.0)).high_phase_held is False
    assert row({"high_ns": 20.6}, decision=(0.5, 20.0)).high_phase_held is True


def test_a_stopped_ring_fails_naming_it():
    stopped = row({name: 0.0 for name in benches.RING_FIGURES})
    assert not stopped.passed
    assert ring_checks.ring_verdict(stopped) == "the ring does not oscillate in every case"


def test_equation_six_sums_to_eleven_stage_pairs():
    predicted = prediction(6.0, 4.0)
    assert predicted.period_ns == pytest.approx(110.0)
    assert predicted.duty == pytest.approx(56 / 110)


# INPUTS


def test_prediction_is_read_by_corner():
    predicted = ring_checks.ring_prediction(json.loads(SIZING.read_text()), ("tt", "ff_hot"))
    assert predicted["tt"] == prediction()


@pytest.mark.parametrize("change, words", [
    (lambda table: table.clear(), "prediction.ring_clock.t_pu_ns is missing"),
    (lambda table: table["t_pd_ns"].pop("ss_cold"), "prediction.ring_clock.t_pd_ns.ss_cold is missing"),
    (lambda table: table["ceiling_max_mhz"].update(tt="fast"), "ceiling_max_mhz.tt is not a finite number"),
    (lambda table: table["t_pu_ns"].update(ff_hot=0), "t_pu_ns.ff_hot is not positive"),
    (lambda table: table["steady_min_mhz"].update(tt=9.0), "steady_min_mhz is not below steady_max_mhz"),
])
def test_bad_prediction_fails_naming_it(tmp_path, change, words):
    document = json.loads(write_sizing(tmp_path, change).read_text())
    with pytest.raises(CheckError, match=words.replace(".", r"\.").replace("(", r"\(")):
        ring_checks.ring_prediction(document, ring_checks.CORNERS)


def test_sizing_file_without_the_ring_prediction_fails(capsys):
    arguments = ["ring", "--spec", SPEC, "--sizing", CASES / "sense_checks_sizing.json", "--netlist",
                 case("pull_down_strong"), "--decisions", DECISIONS]
    assert checks_command.main([str(argument) for argument in arguments]) == 1
    assert "prediction.ring_clock is missing" in capsys.readouterr().err


def test_decision_table_is_read_by_corner():
    found = ring_checks.read_decisions(DECISIONS, ring_checks.CORNERS)
    assert found["ss_cold"].needed_ns == pytest.approx(30.8)


@pytest.mark.parametrize("text, words", [
    ("corner,decision_ns\ntt,20\n", "has no column setup_ns"),
    ("corner,decision_ns,setup_ns\ntt,20,0.5\nss_cold,30,fast\nff_hot,15,0.4\n", "setup_ns at ss_cold is not a number"),
    ("corner,decision_ns,setup_ns\ntt,20,0.5\nff_hot,15,0.4\n", "has no row for ss_cold"),
    ("corner,decision_ns,setup_ns\ntt,20,0.5\ntt,20,0.5\n", "lists corner tt twice"),
    ("corner,decision_ns,setup_ns\ntt,-1,0.5\n", "is not a positive time"),
    ("# generator only\n", "holds no rows"),
])
def test_bad_decision_table_fails_naming_it(tmp_path, text, words):
    path = tmp_path / "decision.csv"
    path.write_text(text)
    with pytest.raises(CheckError, match=words):
        ring_checks.read_decisions(path, ring_checks.CORNERS)


def test_absent_decision_table_fails_naming_the_file(tmp_path, capsys):
    absent = tmp_path / "decision.csv"
    arguments = ["ring", "--spec", SPEC, "--sizing", SIZING, "--netlist", case("pull_down_strong"),
                 "--decisions", absent]
    assert checks_command.main([str(argument) for argument in arguments]) == 1
    error = capsys.readouterr().err
    assert f"decision table {absent} is missing" in error and len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("name, words", [
    ("stand_in_absent", "is missing"),
    ("stopped", "has no net N6"),
])
def test_bad_netlist_fails_naming_it(tmp_path, name, words, capsys):
    netlist = case(name)
    if name == "stopped":
        netlist = tmp_path / "ring.spice"
        netlist.write_text(case("stopped").read_text().replace("RN6 N6 VSS", "RN7 N7 VSS"))
    arguments = ["ring", "--spec", SPEC, "--sizing", SIZING, "--netlist", netlist, "--decisions", DECISIONS]
    assert checks_command.main([str(argument) for argument in arguments]) == 1
    assert words in capsys.readouterr().err


def test_output_missing_a_figure_fails():
    output = "\n".join(f"{name} = 1.0" for name in benches.RING_FIGURES if name != "duty")
    with pytest.raises(CheckError, match="measure duty failed or is missing"):
        ring_checks.parse_ring(output)


def test_garbled_figure_fails():
    output = "\n".join(f"{name} = {'nan' if name == 'high_ns' else '1.0'}" for name in benches.RING_FIGURES)
    with pytest.raises(CheckError, match="high_ns"):
        ring_checks.parse_ring(output)


# WHOLE CHECK


def test_check_passes_the_ring_it_was_sized_for_at_tt():
    rows, errors = ring_checks.check_ring(SPEC, SIZING, case("pull_down_strong"), DECISIONS, corners=("tt",))
    assert not errors
    (found,) = rows
    assert found.passed, ring_checks.ring_verdict(found)
    assert "pass" in ring_checks.ring_table(rows, errors)


def test_check_fails_the_stopped_ring_at_tt():
    rows, errors = ring_checks.check_ring(SPEC, SIZING, case("stopped"), DECISIONS, corners=("tt",))
    assert not errors and not rows[0].passed


def test_make_check_runs_the_ring_check_on_the_fresh_extraction():
    lines = [line.strip().removeprefix("$(TIMED) ")
             for line in (ROOT / "Makefile").read_text().split("\ncheck:\n", 1)[1].split("\n\n")[0].splitlines()]
    extract = lines.index("signoff extract $(SIGNOFF) ring_clock")
    check = next(index for index, line in enumerate(lines) if "athwart_sizer checks ring" in line)
    assert check == extract + 1
    assert "--netlist build/extracted/ring_clock.spice" in lines[check] and "--spec $(SPEC)" in lines[check]
