import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tests" / "faults" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_half_width_patch_follows_the_sizing_file():
    generated = load("comparator_half_width").patch_text()
    assert (ROOT / "tests/faults/comparator_half_width.patch").read_text() == generated


def test_half_width_patch_says_it_is_a_test_bug():
    first = (ROOT / "tests/faults/comparator_half_width.patch").read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")
