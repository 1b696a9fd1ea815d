import os
from pathlib import Path

import pytest

from athwart_sizer import views

ROOT = Path(__file__).resolve().parent.parent


def pytest_collection_modifyitems(items):
    # LONGEST FIRST
    # start the long simulations first, so that no worker runs one alone at the end
    items.sort(key=lambda item: item.get_closest_marker("slow") is None)
    # WORKER GROUPS
    # keep the users of a module fixture on one worker, so that its simulations run once
    for item in items:
        if any(definitions[-1].scope == "module" for definitions in item._fixtureinfo.name2fixturedefs.values()):
            item.add_marker(pytest.mark.xdist_group(item.path.name))


@pytest.fixture(scope="session")
def built_views(tmp_path_factory):
    """Views of the committed sizing, built once by each worker in its own folder"""
    out = tmp_path_factory.mktemp("views")
    assert views.main(["--sizing", str(ROOT / "design" / "sizing.json"), "--out", str(out)]) == 0
    return out


@pytest.fixture
def child_cpu():
    """CPU seconds that the test's finished child processes took since it began"""
    def seconds():
        times = os.times()
        return times.children_user + times.children_system

    start = seconds()
    return lambda: seconds() - start
