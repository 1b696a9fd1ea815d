import json
import tomllib
from pathlib import Path

import pytest

from athwart_sizer import __main__ as command

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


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
