import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from athwart_sizer import benches, sizing
from athwart_sizer.benches import render_offset
from athwart_sizer.spec import load_spec
from athwart_sizer.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def project(tmp_path, monkeypatch):
    for folder in ("specs", "kit"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "design").mkdir()
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_committed_sizing_is_what_the_sizer_writes(project):
    assert sizing.main(["specs/dldo.toml"]) == 0
    assert (project / "design/sizing.json").read_text() == (ROOT / "design/sizing.json").read_text()
    assert (project / "design/sizing_report.md").read_text() == (ROOT / "design/sizing_report.md").read_text()


def test_pair_meets_the_sigma_share():
    spec = load_spec(ROOT / "specs/dldo.toml")
    sizes, prediction = sizing.size(spec, Tables.load(ROOT / "kit"))
    assert prediction["offset_sigma_mv"] <= spec.accuracy.comparator_sigma_mv
    assert sizes["input_pair"][0] >= 0.42
    for corner, value in prediction["delay_ns"].items():
        assert value <= sizing.DELAY_MARGIN * prediction["high_phase_ns"][corner]


def test_tighter_share_is_met(project):
    text = Path("specs/dldo.toml").read_text().replace("comparator_sigma_mv = 2.0", "comparator_sigma_mv = 1.8")
    Path("specs/tight.toml").write_text(text)
    _, prediction = sizing.size(load_spec("specs/tight.toml"), Tables.load("kit"))
    assert prediction["offset_sigma_mv"] <= 1.8


def test_pair_is_the_fixed_point_of_its_own_overdrive():
    spec = load_spec(ROOT / "specs/dldo.toml")
    tables = Tables.load(ROOT / "kit")
    sizes, _ = sizing.size(spec, tables)
    width = sizes["input_pair"][0]
    assert sizing.required_width(spec, tables, sizes, width) <= width
    assert sizing.required_width(spec, tables, sizes, width - 0.05) > width - 0.05


def test_unreachable_share_names_the_field(project):
    text = Path("specs/dldo.toml").read_text().replace("comparator_sigma_mv = 2.0", "comparator_sigma_mv = 0.2")
    Path("specs/bad.toml").write_text(text)
    with pytest.raises(sizing.SizingError, match="comparator_sigma_mv|clock_ceiling_mhz"):
        sizing.size(load_spec("specs/bad.toml"), Tables.load("kit"))


@pytest.mark.parametrize("case", ["spec_missing_field.toml", "spec_garbled.toml", "spec_vout_equal_vin.toml"])
def test_bad_specification_writes_nothing(project, case, capsys):
    shutil.copy(CASES / case, "specs/bad.toml")
    assert sizing.main(["specs/bad.toml"]) == 1
    assert not Path("design/sizing.json").exists()
    assert not Path("design/sizing_report.md").exists()
    assert "athwart_sizer size:" in capsys.readouterr().out


def test_missing_table_writes_nothing(project, capsys):
    os.remove("kit/drive.csv")
    assert sizing.main(["specs/dldo.toml"]) == 1
    assert not Path("design/sizing.json").exists()
    assert "drive.csv" in capsys.readouterr().out


def test_garbled_table_writes_nothing(project, capsys):
    Path("kit/pelgrom.csv").write_text("type,w_um\nnfet,abc\n")
    assert sizing.main(["specs/dldo.toml"]) == 1
    assert not Path("design/sizing.json").exists()
    assert "pelgrom.csv" in capsys.readouterr().out


def test_failed_run_keeps_the_old_sizing(project):
    Path("design/sizing.json").write_text('{"old": true}\n')
    os.remove("kit/pelgrom.csv")
    assert sizing.main(["specs/dldo.toml"]) == 1
    assert json.loads(Path("design/sizing.json").read_text()) == {"old": True}


def test_offset_bench_is_deterministic_and_spans_the_search():
    first = render_offset(0.88, 50e6, 1.2)
    assert first == render_offset(0.88, 50e6, 1.2)
    assert ".param span = 0.25" in first
    assert "print offset_mv" in first
    assert "XDUT VDD VSS CLK INP INN Q QB main_comparator" in first


# BENCHES


def test_benches_refuse_a_bad_specification(project, capsys):
    shutil.copy(CASES / "spec_vin_120.toml", "specs/bad.toml")
    assert benches.main(["specs/bad.toml"]) == 1
    (line,) = capsys.readouterr().err.splitlines()
    assert line.startswith("athwart_sizer benches: specs/bad.toml: supply.vin_v: ")
    assert not Path("build").exists()


@pytest.mark.parametrize("case", ["spec_vin_120.toml", "spec_garbled.toml", "spec_byte_order_mark.toml"])
def test_benches_command_gives_one_line(project, case):
    shutil.copy(CASES / case, "specs/bad.toml")
    result = subprocess.run([sys.executable, "-m", "athwart_sizer", "benches", "specs/bad.toml", "--commit"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "Traceback" not in result.stderr
    assert not Path("build").exists()
    assert not Path("benches").exists()
