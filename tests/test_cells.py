import pkgutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from athwart_sizer import cells, sizing
from athwart_sizer.cells import double_tail, main_comparator
from athwart_sizer.spec import load_spec
from athwart_sizer.tables import Tables

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def sized():
    result, _, _ = sizing.size(load_spec(ROOT / "specs/dldo.toml"), Tables.load(ROOT / "kit"))
    return result


def test_every_cell_module_is_in_the_order():
    modules = {info.name for info in pkgutil.iter_modules(cells.__path__)}
    assert modules == {cell.NAME for cell in cells.ORDER}
    assert len(cells.ORDER) == len(cells.BY_NAME)


def test_every_cell_follows_its_subcells(sized):
    entries = cells.topologies(sized)
    assert list(entries) == [cell.NAME for cell in cells.ORDER]
    for index, cell in enumerate(cells.ORDER):
        earlier = {other.NAME for other in cells.ORDER[:index]}
        assert {instance["cell"] for instance in entries[cell.NAME].get("instances", [])} <= earlier


def test_every_cell_gives_the_interface():
    for cell in cells.ORDER:
        assert isinstance(cell.NAME, str) and cell.PORTS
        for function in ("size", "topology", "floorplan"):
            assert callable(getattr(cell, function)), (cell.NAME, function)


def test_parent_before_its_child_is_refused(sized):
    with pytest.raises(cells.OrderError, match="main_comparator comes before its subcell double_tail"):
        cells.topologies(sized, [main_comparator, double_tail])


def test_order_without_a_child_is_refused(sized):
    with pytest.raises(cells.OrderError, match="or the order lacks it"):
        cells.topologies(sized, [main_comparator])


def test_repeated_prediction_figure_is_refused():
    def size(spec, tables, sized):
        return {}, {"offset_sigma_mv": 0.0}, None

    again = SimpleNamespace(NAME="again", size=size)
    with pytest.raises(cells.OrderError, match="again: prediction offset_sigma_mv already given"):
        sizing.size(load_spec(ROOT / "specs/dldo.toml"), Tables.load(ROOT / "kit"), [double_tail, again])
