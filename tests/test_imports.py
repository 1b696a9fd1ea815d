import ast
from collections import deque
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "athwart_sizer"


def module_name(path, root):
    parts = path.relative_to(root).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(target):
    """A dotted import and the packages that run on the way to it"""
    parts = target.split(".")
    return {".".join(parts[:end]) for end in range(1, len(parts) + 1)}


def import_graph(package):
    """Modules of the package that each module imports, at the top or inside a function"""
    files = {module_name(path, package.parent): path for path in sorted(package.rglob("*.py"))}
    graph = {}
    for name, path in files.items():
        own = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    parts = own.split(".")
                    base = ".".join(parts[:len(parts) - node.level + 1] + ([base] if base else []))
                targets = [base] + [f"{base}.{alias.name}" for alias in node.names]
            else:
                continue
            for target in targets:
                found |= imported(target)
        # a package's own __init__ runs before any of its modules, so it is no cycle
        ancestors = imported(name) - {name}
        graph[name] = sorted((found & files.keys()) - ancestors - {name})
    return graph


def cycle(graph):
    """One import cycle as its modules, the first repeated at the end, or None"""
    state, stack = {}, []

    def visit(name):
        state[name] = "open"
        stack.append(name)
        for other in graph[name]:
            if state.get(other) == "open":
                return stack[stack.index(other):] + [other]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        stack.pop()
        state[name] = "done"
        return None

    for name in graph:
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def path_into(graph, start, prefix):
    """Shortest chain of imports from start to a module under prefix, or None"""
    before = {start: None}
    queue = deque([start])
    while queue:
        name = queue.popleft()
        if name != start and (name == prefix or name.startswith(prefix + ".")):
            chain = [name]
            while before[chain[-1]] is not None:
                chain.append(before[chain[-1]])
            return chain[::-1]
        for other in graph[name]:
            if other not in before:
                before[other] = name
                queue.append(other)
    return None


def write(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "kit_pkg"


# THE PACKAGE


def test_the_package_has_no_import_cycle():
    found = cycle(import_graph(PACKAGE))
    assert found is None, " -> ".join(found)


def test_no_cell_reaches_the_checks():
    graph = import_graph(PACKAGE)
    cells = [name for name in graph if name.startswith("athwart_sizer.cells")]
    assert "athwart_sizer.cells.ring_clock" in cells
    for cell in cells:
        chain = path_into(graph, cell, "athwart_sizer.checks")
        assert chain is None, " -> ".join(chain)


def test_simulate_stands_on_technology_and_paths_only():
    graph = import_graph(PACKAGE)
    allowed = {"athwart_sizer.technology", "athwart_sizer.paths"}
    assert set(graph["athwart_sizer.simulate"]) <= allowed
    for name in allowed:
        assert graph[name] == []


def test_the_checks_run_ngspice_through_simulate():
    graph = import_graph(PACKAGE)
    for name in ("delay", "supply", "ladder", "kick", "ceiling", "decision", "ring"):
        assert "athwart_sizer.simulate" in graph[f"athwart_sizer.checks.{name}"]
    assert "athwart_sizer.simulate" in graph["athwart_sizer.characterise"]


# THE WALK


def test_the_walk_finds_a_cycle_through_an_import_inside_a_function(tmp_path):
    package = write(tmp_path, {
        "kit_pkg/__init__.py": "",
        "kit_pkg/first.py": "from kit_pkg import second\n",
        "kit_pkg/second.py": "def late():\n    from kit_pkg import first\n    return first\n",
    })
    assert cycle(import_graph(package)) == ["kit_pkg.first", "kit_pkg.second", "kit_pkg.first"]


def test_the_walk_reads_relative_imports(tmp_path):
    package = write(tmp_path, {
        "kit_pkg/__init__.py": "",
        "kit_pkg/checks/__init__.py": "",
        "kit_pkg/checks/common.py": "from ..cells import unit\n",
        "kit_pkg/cells/__init__.py": "",
        "kit_pkg/cells/unit.py": "from ..checks.common import figure\n",
    })
    found = cycle(import_graph(package))
    assert found is not None and "kit_pkg.cells.unit" in found and "kit_pkg.checks.common" in found


def test_a_package_and_its_own_modules_are_no_cycle(tmp_path):
    package = write(tmp_path, {
        "kit_pkg/__init__.py": "",
        "kit_pkg/cells/__init__.py": "from kit_pkg.cells import first, second\n",
        "kit_pkg/cells/first.py": "",
        "kit_pkg/cells/second.py": "from kit_pkg.cells import first\n",
    })
    assert cycle(import_graph(package)) is None


def test_the_walk_finds_a_cell_reaching_the_checks_directly_or_through_another_module(tmp_path):
    package = write(tmp_path, {
        "kit_pkg/__init__.py": "",
        "kit_pkg/neutral.py": "import kit_pkg.checks.band\n",
        "kit_pkg/checks/__init__.py": "",
        "kit_pkg/checks/band.py": "",
        "kit_pkg/cells/__init__.py": "",
        "kit_pkg/cells/direct.py": "from kit_pkg.checks import band\n",
        "kit_pkg/cells/indirect.py": "from kit_pkg import neutral\n",
        "kit_pkg/cells/clean.py": "import math\n",
    })
    graph = import_graph(package)
    assert path_into(graph, "kit_pkg.cells.direct", "kit_pkg.checks") == ["kit_pkg.cells.direct", "kit_pkg.checks"]
    assert path_into(graph, "kit_pkg.cells.indirect", "kit_pkg.checks") == [
        "kit_pkg.cells.indirect", "kit_pkg.neutral", "kit_pkg.checks"]
    assert path_into(graph, "kit_pkg.cells.clean", "kit_pkg.checks") is None
