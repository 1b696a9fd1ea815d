import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from athwart_sizer import benches, sizing_file, technology

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "offset.sp"
NETLIST = ROOT / "build" / "netlist" / "main_comparator.spice"

SHIFT_MV = 20
BEYOND_MV = 300
SEARCH_END_MV = -250
TOLERANCE_MV = 1.0
JOBS = 2
RUN_TIMEOUT_S = 120
FINE_STEP_MV = 0.3
# a hundredth of the 20 ns period at the tt ceiling
STEP_LIMIT_S = 0.2e-9


def netlist():
    # BUILD VIEWS when absent, since make test runs before make build
    if not NETLIST.is_file():
        subprocess.run([sys.executable, "-m", "athwart_sizer", "views"], cwd=ROOT, check=True,
                       capture_output=True, text=True)
    assert NETLIST.is_file(), f"{NETLIST} was not built"
    return NETLIST


def deck(shift_mv):
    """The committed bench with a nominal tt header and shift_mv in series with INP."""
    title, *body = BENCH.read_text().splitlines()
    header = [
        f".lib {technology.model_library()} tt",
        ".temp 27",
        ".param vdd=1.2",
        f".include {netlist()}",
    ]
    instances = [index for index, line in enumerate(body) if line.split()[:1] == ["XDUT"]]
    assert len(instances) == 1, "the bench must hold one XDUT"
    words = body[instances[0]].split()
    assert words[1:8] == ["VDD", "VSS", "CLK", "INP", "INN", "Q", "QB"]
    if shift_mv:
        words[4] = "INP_SHIFTED"
        body[instances[0]] = " ".join(words)
        body.insert(instances[0], f"VSHIFT INP_SHIFTED INP DC {shift_mv * 1e-3:g}")
    return "\n".join([title, *header, *body]) + "\n"


def printed_offset(output, where="the log"):
    """offset_mv printed once as a finite number, or the run fails"""
    found = re.findall(r"^offset_mv\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(found) == 1, f"offset_mv printed {len(found)} times, see {where}"
    try:
        value = float(found[0])
    except ValueError:
        raise AssertionError(f"offset_mv = {found[0]} is not a number, see {where}") from None
    assert math.isfinite(value), f"offset_mv = {found[0]} is not finite, see {where}"
    return value


def offset_mv(folder, shift_mv):
    folder.mkdir()
    (folder / "run.sp").write_text(deck(shift_mv))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=RUN_TIMEOUT_S, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}, see {folder / 'run.log'}"
    return printed_offset(output, folder / "run.log")


def search_ends_mv(passes=benches.OFFSET_PASSES):
    """The figures of a search whose first decisions are all high, and of one that never crosses"""
    start = -sum(span for _, _, span, _ in passes)
    end = sum(span - benches.ramp_step(span, decisions) / 2 for _, _, span, decisions in passes)
    return start * 1e3, end * 1e3


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    root = tmp_path_factory.mktemp("offset_bench")
    netlist()
    shifts = {"plain": 0, "raised": SHIFT_MV, "lowered": -SHIFT_MV, "beyond": BEYOND_MV, "beyond_end": -BEYOND_MV}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(offset_mv, root / name, shift) for name, shift in shifts.items()}
        return {name: future.result() for name, future in futures.items()}


def test_plain_offset_leaves_room_for_the_shifts(offsets):
    assert abs(offsets["plain"]) + SHIFT_MV < -SEARCH_END_MV


def test_raised_input_moves_offset_down(offsets):
    assert offsets["raised"] - offsets["plain"] == pytest.approx(-SHIFT_MV, abs=TOLERANCE_MV)


def test_lowered_input_moves_offset_up(offsets):
    assert offsets["lowered"] - offsets["plain"] == pytest.approx(SHIFT_MV, abs=TOLERANCE_MV)


def test_offset_beyond_the_search_prints_its_end(offsets):
    assert offsets["beyond"] <= SEARCH_END_MV + TOLERANCE_MV
    assert offsets["beyond"] == pytest.approx(search_ends_mv()[0], abs=TOLERANCE_MV)


def test_offset_beyond_the_other_end_prints_that_end(offsets):
    assert offsets["beyond_end"] >= -SEARCH_END_MV - TOLERANCE_MV
    assert offsets["beyond_end"] == pytest.approx(search_ends_mv()[1], abs=TOLERANCE_MV)


@pytest.mark.parametrize("case", ["offset_missing.log", "offset_garbled.log", "offset_twice.log", "offset_nan.log"])
def test_garbled_or_missing_output_fails(case):
    with pytest.raises(AssertionError, match="offset_mv"):
        printed_offset((CASES / case).read_text(), case)


def test_printed_offset_is_read():
    assert printed_offset((CASES / "offset_good.log").read_text()) == -0.537219


# SEARCH PLAN

def test_fine_step_is_at_most_three_tenths_of_a_millivolt():
    *_, (_, _, span, decisions) = benches.OFFSET_PASSES
    assert benches.ramp_step(span, decisions) * 1e3 <= FINE_STEP_MV


def test_every_pass_limits_its_step_to_a_hundredth_of_a_period():
    runs = [line.split() for line in BENCH.read_text().splitlines() if line.startswith("tran ")]
    assert len(runs) == len(benches.OFFSET_PASSES)
    assert all(float(words[4]) <= STEP_LIMIT_S for words in runs)


def with_span(plan, index, span):
    name, centre, _, decisions = plan[index]
    return (*plan[:index], (name, centre, span, decisions), *plan[index + 1:])


def test_a_span_of_the_step_before_is_taken_and_one_just_under_is_refused():
    plan = benches.OFFSET_PASSES
    _, _, span, decisions = plan[0]
    step = benches.ramp_step(span, decisions)
    benches.check_offset_passes(with_span(plan, 1, step))
    with pytest.raises(ValueError, match="less than the 27.027 mV step of wide"):
        benches.check_offset_passes(with_span(plan, 1, step * 0.999))


def test_a_pass_centred_on_another_than_the_one_before_is_refused():
    wide, middle, fine = benches.OFFSET_PASSES
    with pytest.raises(ValueError, match="fine centres on wide, not on the pass before it"):
        benches.check_offset_passes((wide, middle, (fine[0], "wide", *fine[2:])))


def test_an_empty_search_is_refused():
    with pytest.raises(ValueError, match="no pass"):
        benches.render_offset(0.88, 50e6, 1.2, passes=())


@pytest.mark.parametrize("value", [None, "0.88", True, -0.1, float("nan")])
def test_benches_refuse_a_sizing_without_a_reference_voltage(value):
    document = {"vref_v": value} if value is not None else {}
    with pytest.raises(sizing_file.SizingError, match="vref_v: "):
        benches.sense_reference(document, "design/sizing.json")


def test_benches_take_the_reference_voltage_of_the_sizing_file():
    assert benches.sense_reference({"vref_v": 0.8848}, "design/sizing.json") == 0.8848
