import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from athwart_sizer import benches, sizing_file, technology

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "offset.sp"
NETLIST = ROOT / "build" / "netlist" / "main_comparator.spice"

SHIFT_MV = 20
BEYOND_MV = 300
SEARCH_END_MV = -250
TOLERANCE_MV = 1.0
JOBS = 2
RUN_TIMEOUT_S = 120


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


def offset_mv(folder, shift_mv):
    folder.mkdir()
    (folder / "run.sp").write_text(deck(shift_mv))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=RUN_TIMEOUT_S, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}, see {folder / 'run.log'}"
    found = re.findall(r"^offset_mv\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(found) == 1, f"no offset_mv printed, see {folder / 'run.log'}"
    return float(found[0])


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    root = tmp_path_factory.mktemp("offset_bench")
    netlist()
    shifts = {"plain": 0, "raised": SHIFT_MV, "lowered": -SHIFT_MV, "beyond": BEYOND_MV}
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


@pytest.mark.parametrize("value", [None, "0.88", True, -0.1, float("nan")])
def test_benches_refuse_a_sizing_without_a_reference_voltage(value):
    document = {"vref_v": value} if value is not None else {}
    with pytest.raises(sizing_file.SizingError, match="vref_v: "):
        benches.sense_reference(document, "design/sizing.json")


def test_benches_take_the_reference_voltage_of_the_sizing_file():
    assert benches.sense_reference({"vref_v": 0.8848}, "design/sizing.json") == 0.8848
