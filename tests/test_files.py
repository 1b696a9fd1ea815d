import json
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from athwart_sizer import __main__ as command
from athwart_sizer import benches, sizing_file
from athwart_sizer.checks import command as checks_command
from athwart_sizer.sizing_file import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """The specifications and the committed sizing file with its report."""
    shutil.copytree(ROOT / "specs", tmp_path / "specs")
    (tmp_path / "design").mkdir()
    for name in ("sizing.json", "sizing_report.md"):
        shutil.copy(ROOT / "design" / name, tmp_path / "design" / name)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def flattened(data, name=""):
    if isinstance(data, dict):
        return {key: value for item, entry in data.items()
                for key, value in flattened(entry, f"{name}.{item}" if name else item).items()}
    if isinstance(data, list):
        return {key: value for index, entry in enumerate(data)
                for key, value in flattened(entry, f"{name}[{index}]").items()}
    return {name: float(data) if isinstance(data, int) else data}


# SPEC STEP

def test_spec_step_prints_every_field(capsys):
    assert command.main(["spec", str(ROOT / "specs/dldo.toml")]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ", 1) for line in lines)
    assert len(printed) == len(lines)
    expected = flattened(tomllib.loads((ROOT / "specs/dldo.toml").read_text()))
    assert {name: json.loads(value) for name, value in printed.items()} == expected
    assert "corner[2].clock_ceiling_mhz" in printed


@pytest.mark.parametrize("case, words", [
    ("spec_missing_field.toml", "missing"),
    ("spec_garbled.toml", "not valid TOML"),
    ("spec_absent.toml", "no such file"),
])
def test_spec_step_refuses_a_bad_file(case, words, capsys):
    assert command.main(["spec", str(CASES / case)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("spec: ") and case in output.err and words in output.err


# SIZING FILE AGAINST ITS SPECIFICATION

def other_spec(text):
    Path("specs/other.toml").write_text(text)
    return "specs/other.toml"


@pytest.mark.parametrize("change", [
    lambda text: text + "\n",
    lambda text: text.replace("comparator_sigma_mv = 2.0", "comparator_sigma_mv = 1.8"),
])
def test_steps_refuse_a_sizing_of_another_specification(project, change, capsys):
    spec = other_spec(change(Path("specs/dldo.toml").read_text()))
    assert benches.main([spec]) == 1
    assert checks_command.main(["delay", "--spec", spec, "--netlist", "absent.spice"]) == 1
    assert checks_command.main(["supply", "--spec", spec, "--netlist", "absent.spice"]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 3
    for error in errors:
        assert "design/sizing.json was written from specs/dldo.toml" in error and f"not from {spec}" in error
    assert not Path("build").exists()


def test_make_passes_the_specification_to_every_step_that_takes_one():
    lines = [line for line in (ROOT / "Makefile").read_text().splitlines()
             if re.search(r"athwart_sizer (size|benches|checks (delay|supply|ladder|kick|ring))\b", line)]
    assert len(lines) == 11
    for line in lines:
        assert re.search(r"athwart_sizer (size|benches) \$\(SPEC\)|--spec \$\(SPEC\)", line), line


def test_same_specification_under_another_name_is_taken(project):
    spec = other_spec(Path("specs/dldo.toml").read_text())
    sizing_file.check_specification("design/sizing.json", spec)
    assert benches.main([spec]) == 0


def test_missing_specification_is_refused(project, capsys):
    assert benches.main(["specs/absent.toml"]) == 1
    assert "specs/absent.toml: no such file" in capsys.readouterr().err
    with pytest.raises(SizingError, match="absent.toml: cannot be read"):
        sizing_file.check_specification("design/sizing.json", "specs/absent.toml")


# COMMITTED BENCHES

def test_benches_commit_writes_the_built_deck(project):
    assert benches.main(["specs/dldo.toml", "--commit"]) == 0
    for name in ("offset.sp", "ring.sp", "trip.sp"):
        assert Path("benches", name).read_bytes() == Path("build/benches", name).read_bytes()
    assert sorted(path.name for path in Path("benches").iterdir()) == ["offset.sp", "ring.sp", "trip.sp"]


def test_failed_benches_commit_keeps_the_old_deck(project, monkeypatch):
    Path("benches").mkdir()
    Path("benches/offset.sp").write_text("old\n")

    def failed(handle):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(os, "fsync", failed)
    with pytest.raises(OSError):
        benches.main(["specs/dldo.toml", "--commit"])
    assert Path("benches/offset.sp").read_text() == "old\n"
    assert [path.name for path in Path("benches").iterdir()] == ["offset.sp"]
